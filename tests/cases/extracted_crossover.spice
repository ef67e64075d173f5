* small extracted netlist for the crossover node sums
.subckt embedded_amp in out vref_in vcc vss t0 t1 t2
X1 ncc vcc cap_cmim l=67.825u w=67.86u
X2 nce vss cap_cmim l=67.86u w=67.86u
Cw0 c2 ncc 100f
Cw1 ncc vss 0.2p
Cw2 ncc nce 5e-14
Cw3 nce vss 300e-15
Cw4 c1 e1 7f
.ends
