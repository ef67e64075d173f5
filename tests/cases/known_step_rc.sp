known answer: 1k and 20f low-pass with a 1k supply load, as written by the step bench
vcc vcc 0 3.3
vvss vss 0 0
rsupply vcc sig 1k
rdivider_top vcc half 10k
rdivider_bottom half vss 10k

vsig sig 0 dc 0 pwl(0 -0.08 1n -0.08 1.001n 0.08 201n 0.08 201.001n -0.08 401n -0.08)
rlow sig out 1k
clow out 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let isupply = -i(vcc)
let vce_qa = v(half) - v(vss)
let vce_qb = v(vcc) - v(sig)
wrdata step_op.dat isupply vce_qa vce_qb

tran 100p 401n
let isupply = -i(vcc)
let vce_qa = v(half) - v(vss)
let vce_qb = v(vcc) - v(sig)
wrdata step_full.dat v(sig) v(out) isupply vce_qa vce_qb

alter @vsig[pwl] = [ 0 -0.004 1n -0.004 1.001n 0.004 2.5n 0.004 2.501n -0.004 4n -0.004 ]
tran 1p 4n
wrdata step_small.dat v(sig) v(out)
.endc
.end
