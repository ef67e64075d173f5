Known answer: a lag doublet near 1 MHz, buffered into the Q = 0.7071 network at 5.033 GHz
vsig sig 0 dc 0 ac 1
rlag sig lag 5
rlead lag lead 995
clead lead 0 159p
ebuf buf 0 lag 0 1
rser buf mid 44.7214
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
