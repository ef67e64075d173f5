known answer: shelving divider (1k || 10p over 1k || 15p) from a 1 ohm source, as written by the ac bench
vsig sig 0 dc 0 ac 1
rsrc sig top 1
rupper top out 1k
cupper top out 10p
rlower out 0 1k
clower out 0 15p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

ac dec 200 10 1T
let gain_re = real(v(out) / v(sig))
let gain_im = imag(v(out) / v(sig))
wrdata ac.dat gain_re gain_im
.endc
.end
