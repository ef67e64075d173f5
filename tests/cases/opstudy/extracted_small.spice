* embedded_amp, extracted by Magic
.subckt embedded_amp in out vref_in vcc vss t0 t1 t2
X0 c1__label1xt2 vss__label15xt57 cap_cmim l=26u w=26u
X1 c1 in e1 vss npn13g2 nx=1
X2 vcc__label5xt8 g__a_8040_10279t22 vref_in__label0xt6 vcc__label5xt0 sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
+ l=0.6u pre_layout=0
X3 net_61_6_200_235__a_12320_40047t0 e2__label9xn1 vss__label15xt5 rppd l=0.63u w=11.5u b=0 postsim=1
Rw0 c1 c1__label1xt2 37.68
Rw1 t2 t2__label14xt0 43.2948
Rw2 e1 e1__label8xn1 0.384566
Rw3 e2 e2__label9xn1 1.5
Rw4 vss vss__label15xt57 0.2
Rw5 vss vss__label15xt5 0.3
Rw6 vref_in vref_in__label0xt6 2.5
Rw7 vcc vcc__label5xt8 0.1
Rw8 vcc vcc__label5xt0 0.12
Rw9 g g__a_8040_10279t22 4.2
Cw0 c1__label1xt2 e1__label8xn1 1.12487e-15
Cw1 net_61_6_200_235__a_12320_40047t0 vss 7.73775e-17
Rfloat0 net_61_6_200_235 0 1e15
Rw10 net_61_6_200_235 net_61_6_200_235__a_12320_40047t0 12.5
.ends embedded_amp
