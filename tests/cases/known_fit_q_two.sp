Known answer: series R and 1 nH into 1 pF, Q = 2 at 5.033 GHz
vsig sig 0 dc 0 ac 1
rser sig mid 15.8114
lser mid out 1n
cshunt out 0 1p

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 200 10 100G
let gain_re = real(v(out) / v(sig))
let gain_im = imag(v(out) / v(sig))
wrdata fit.dat gain_re gain_im
.endc
.end
