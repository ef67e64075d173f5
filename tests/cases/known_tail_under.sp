known answer: 1k || 4.5p over 1k || 5.5p divider, step response 1 - 0.1 exp(-t/5n), as written by the long form of the tail bench; the test fills in the tail bench's own breakpoints
vunit unit 0 pwl({breakpoints})
esig sig 0 unit 0 0.08
rupper sig out 1k
cupper sig out 4.5p
rlower out 0 1k
clower out 0 5.5p

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(sig) v(out)

tran 10n 20.2u
wrdata tail_full.dat v(sig) v(out)

alter esig gain = 0.004
tran 10n 20.2u
wrdata tail_small.dat v(sig) v(out)
.endc
.end
