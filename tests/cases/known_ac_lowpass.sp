known answer: 50 ohm source into 150 ohm and 1 pF, as written by the ac bench
vsig sig 0 dc 0 ac 1
rsrc sig out 50
rload out 0 150
cload out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

ac dec 200 10 100G
let gain_re = real(v(out) / v(sig))
let gain_im = imag(v(out) / v(sig))
wrdata ac.dat gain_re gain_im
.endc
.end
