embedded_amp tail testbench, cut short for the operating-point study's tests

* supply and trim
vcc vcc 0 {vdd}
vvss vss 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}

* source on a copy of the input reference
vunit unit 0 pwl(
+ 0 -1 1e-09 -1 1.001e-09 1 2e-09 1
+ 1.0101e-05 1 1.0101001e-05 -1 2.02e-05 -1
+ )
esig sig 0 unit 0 0.0893365
eref src sig vref_in 0 1
rsrc src in 50.0

xdut in out vref_in vcc vss t0 t1 t2 embedded_amp
cload out 0 1e-13

.control
set num_threads=1
* Operating point
optran 1 1 1 100n 100u 2u
set wr_singlescale

* full swing
tran 10n 2.02e-05
wrdata tail_full.dat v(sig) v(out)
.endc
.end
