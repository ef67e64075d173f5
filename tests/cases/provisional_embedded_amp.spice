* Provisional embedded_amp netlist, used to check that the testbenches parse and run
.subckt embedded_amp in out vref_in vcc vss t0 t1 t2
XQ1 c1 in e1 vss npn13G2 Nx=4
XQ2 c2 e1 e2 vss npn13G2 Nx=8
XQ3 c3 c2 out vss npn13G2 Nx=4
XQ1R vref_in vref_in er1 vss npn13G2 Nx=1
XQ2R er1 er1 er2 vss npn13G2 Nx=1
XRREP er2 vss vss rppd w=1u l=12u b=0
XRREF g vss vss rppd w=1u l=30u b=0
XRD1 vcc c1 vss rppd w=2u l=3u b=0
XRB1 e1 vss vss rppd w=2u l=6u b=0
XRD3 vcc c3 vss rppd w=2u l=7u b=0
XRB3 out vss vss rppd w=2u l=4u b=0
XRC1 c2 nc vss rppd w=2u l=1.6u b=0
XRE1 e2 x0 vss rppd w=4u l=1u b=0
XRT0 x0 x1 vss rppd w=4u l=0.5u b=0
XRT1 x1 x2 vss rppd w=4u l=1u b=0
XRT2 x2 ne vss rppd w=4u l=2u b=0
XRDUM0 vss vss vss rppd w=4u l=2u b=0
XRC2_0 nc nc1 vss rppd w=4u l=2u b=0
XRC2_1 nc1 nc2 vss rppd w=4u l=2u b=0
XRE2_0 ne ne1 vss rppd w=4u l=2u b=0
XRC2_2 nc2 nc3 vss rppd w=4u l=2u b=0
XRC2_3 nc3 nc4 vss rppd w=4u l=2u b=0
XRE2_1 ne1 ne2 vss rppd w=4u l=2u b=0
XRC2_4 nc4 nc5 vss rppd w=4u l=2u b=0
XRC2_5 nc5 nc6 vss rppd w=4u l=2u b=0
XRE2_2 ne2 vss vss rppd w=4u l=2u b=0
XRC2_6 nc6 nc7 vss rppd w=4u l=2u b=0
XRC2_7 nc7 vcc vss rppd w=4u l=2u b=0
XRDUM12 vss vss vss rppd w=4u l=2u b=0
XCC_0 nc vcc cap_cmim w=30u l=30u
XCC_1 nc vcc cap_cmim w=30u l=30u
XCC_2 nc vcc cap_cmim w=30u l=30u
XCC_3 nc vcc cap_cmim w=30u l=30u
XCC_4 nc vcc cap_cmim w=30u l=30u
XCC_5 nc vcc cap_cmim w=30u l=30u
XCC_6 nc vcc cap_cmim w=30u l=30u
XCC_7 nc vcc cap_cmim w=30u l=30u
XCC_8 nc vcc cap_cmim w=30u l=30u
XCC_9 nc vcc cap_cmim w=30u l=30u
XCC_10 nc vcc cap_cmim w=30u l=30u
XCC_11 nc vcc cap_cmim w=30u l=30u
XCE_0 ne vss cap_cmim w=30u l=30u
XCE_1 ne vss cap_cmim w=30u l=30u
XCE_2 ne vss cap_cmim w=30u l=30u
XCE_3 ne vss cap_cmim w=30u l=30u
XCE_4 ne vss cap_cmim w=30u l=30u
XCE_5 ne vss cap_cmim w=30u l=30u
XCE_6 ne vss cap_cmim w=30u l=30u
XCE_7 ne vss cap_cmim w=30u l=30u
XCE_8 ne vss cap_cmim w=30u l=30u
XCE_9 ne vss cap_cmim w=30u l=30u
XCE_10 ne vss cap_cmim w=30u l=30u
XCE_11 ne vss cap_cmim w=30u l=30u
XCE_12 ne vss cap_cmim w=30u l=30u
XCE_13 ne vss cap_cmim w=30u l=30u
XCE_14 ne vss cap_cmim w=30u l=30u
XCE_15 ne vss cap_cmim w=30u l=30u
XCE_16 ne vss cap_cmim w=30u l=30u
XCE_17 ne vss cap_cmim w=30u l=30u
XCE_18 ne vss cap_cmim w=30u l=30u
XCE_19 ne vss cap_cmim w=30u l=30u
XCE_20 ne vss cap_cmim w=30u l=30u
XCE_21 ne vss cap_cmim w=30u l=30u
XCE_22 ne vss cap_cmim w=30u l=30u
XCE_23 ne vss cap_cmim w=30u l=30u
XCE_24 ne vss cap_cmim w=30u l=30u
XCE_25 ne vss cap_cmim w=30u l=30u
XCE_26 ne vss cap_cmim w=30u l=30u
XCE_27 ne vss cap_cmim w=30u l=30u
XCE_28 ne vss cap_cmim w=30u l=30u
XCE_29 ne vss cap_cmim w=30u l=30u
XCD1 c1 vcc cap_cmim w=20u l=20u
XCD3 c3 vcc cap_cmim w=20u l=20u
XMT0 x0 t0 x1 vss sg13_hv_nmos w=20u l=0.45u ng=4
XMT1 x1 t1 x2 vss sg13_hv_nmos w=20u l=0.45u ng=4
XMT2 x2 t2 ne vss sg13_hv_nmos w=20u l=0.45u ng=4
XMP1 g g vcc vcc sg13_hv_pmos w=20u l=1u ng=4
XMP2 vref_in g vcc vcc sg13_hv_pmos w=20u l=1u ng=4
.ends embedded_amp
