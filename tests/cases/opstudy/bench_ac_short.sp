embedded_amp ac testbench, cut short for the operating-point study's tests

vcc vcc 0 {vdd}
vvss vss 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}
vsig sig 0 dc 0 ac 1 sin(0 0.001 1.402e+06)
eref src sig vref_in 0 1
rsrc src in 50.0
xdut in out vref_in vcc vss t0 t1 t2 embedded_amp
cload out 0 1e-13

.control
set num_threads=1
optran 1 1 1 100n 100u 2u
dc vsig -0.002 0.002 0.002
wrdata ac_dc.dat v(sig) v(out)
.endc
.end
