* small RC netlist for the route resistance figures
.subckt embedded_amp in out vref_in vcc vss t0 t1 t2
XQ1 c1 in e1 vss npn13g2 nx=1
XQ2 c2 e1 e2 vss npn13g2 nx=8
XQ3 vcc c2 out vss npn13g2 nx=4
* R_E1 with one trim branch and its switch, R_C1
X1 nce__a1 e2__t1 vss rppd l=4.66u w=10u b=0 postsim=1
X2 x0__t0 e2__t2 vss rppd l=21.1u w=0.5u b=0 postsim=1
X3 x0 t0 nce vss sg13_hv_nmos w=2u l=0.45u
X4 ncc__a1 c2__t1 vss rppd l=13.26u w=10u b=0 postsim=1
* C_E and C_C units
X5 nce__p1 vss__m1 cap_cmim l=60u w=60u
X6 nce__p2 vss__m2 cap_cmim l=60u w=60u
X7 nce__p3 vss__m3 cap_cmim l=60u w=60u
X8 ncc__p1 vcc__m1 cap_cmim l=60u w=60u
X9 ncc__p2 vcc__m2 cap_cmim l=60u w=60u
* R_E2 in two units, a dummy, R_C2 in one unit
X10 nce__u1 ne1__u1 vss rppd l=0.715u w=10u b=0 postsim=1
X11 vss__u2 ne1__u2 vss rppd l=0.715u w=10u b=0 postsim=1
X12 vss__d1 vss__d2 vss rppd l=0.715u w=10u b=0 postsim=1
X13 ncc__u1 vcc__u1 vss rppd l=0.715u w=10u b=0 postsim=1
* bias resistors on e1 and out
X14 vss e1__t1 vss rppd l=18.6u w=1u b=0 postsim=1
X15 vss out__t1 vss rppd l=6u w=2u b=0 postsim=1
Rw1 e2 e2__n1 2
Rw2 e2__n1 e2__t1 3
Rw3 e2__n1 e2__t1 6
Rw4 e2__n1 e2__t2 5
Rw5 c2 c2__t1 10
Rw6 c2 c2__n1 4
Rw7 c2__n1 c2__t1 6
Rw8 nce__a1 nce__s1 1
Rw9 nce__s1 nce__p1 2
Rw10 nce__s1 nce__p2 4
Rw11 nce__p2 nce__p3 3
Rw12 nce__s1 nce__u1 5
Rw13 nce__u1 nce 7
Rw14 vss vss__m1 6
Rw15 vss vss__m2 12
Rw16 vss__m2 vss__m3 1
Rw17 vss vss__u2 8
Rw18 vss__u2 vss__d1 100
Rw19 vss__d1 vss__d2 1e8
Rw20 ne1__u1 ne1__u2 2
Rw21 ne1__u1 ne1__u2 2
Rw22 ncc__a1 ncc__p1 3
Rw23 ncc__a1 ncc__p2 3
Rw24 ncc__a1 ncc__u1 4
Rw25 ncc__u1 ncc 1
Rw26 vcc vcc__m1 9
Rw27 vcc vcc__m2 21
Rw28 vcc vcc__u1 6
Rw29 vcc vcc__u1 3
Rw30 e1 e1__t1 3
Rw31 out out__t1 2
Cw0 nce__p1 vss__m1 12f
Cw1 ncc vcc__m2 8f
Cw2 nce__a1 nce__s1 3f
Cw3 ncc__a1 nce__s1 0.5f
Rfloat0 net_1 0 1e15
.ends embedded_amp
