known answer: shelving divider (1k || 10p over 1k || 15p) from a 1 ohm source, as written by the ac bench
vsig sig 0 dc 0 ac 1 sin(0 1m 1e6)
rsrc sig top 1
rupper top out 1k
cupper top out 10p
rlower out 0 1k
clower out 0 15p

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

dc vsig -0.002 0.002 0.002
wrdata ac_dc.dat v(sig) v(out)

ac dec 200 10 1T
let gain_re = real(v(out) / v(sig))
let gain_im = imag(v(out) / v(sig))
wrdata ac.dat gain_re gain_im

alter @vsig[sin] = [ 0 1m 1e+06 ]
tran 5e-09 3.2e-06 0 5e-09
let freq_hz = v(sig) * 0 + 1e+06
wrdata ac_sine0.dat v(sig) v(out) freq_hz

alter @vsig[sin] = [ 0 1m 1e+07 ]
tran 5e-10 3.2e-07 0 5e-10
let freq_hz = v(sig) * 0 + 1e+07
wrdata ac_sine1.dat v(sig) v(out) freq_hz

alter @vsig[sin] = [ 0 1m 1e+08 ]
tran 5e-11 1.6e-07 0 5e-11
let freq_hz = v(sig) * 0 + 1e+08
wrdata ac_sine2.dat v(sig) v(out) freq_hz
.endc
.end
