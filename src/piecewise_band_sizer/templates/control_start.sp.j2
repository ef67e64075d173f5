{# The start of every bench's .control block: the linear solver and the operating-point methods by temperature #}
* Linear solver: KLU, two to four times as fast, below {{ klu_below_c }} C, and ngspice's default Sparse 1.3
* above, where a lone npn13G2 no longer converges by Newton and every run needs gmin stepping. There
* KLU reported singular matrices at the rppd resistors' inner nodes, and 7, 6 and 2 runs at 125 C gave
* no value in three sign-off runs; Sparse ran all 13 of those decks that were run again. KLU's pivot
* threshold is 0.1: at its default of 0.001 the sines near 100 MHz took 14 to 18 Newton iterations a
* time point instead of 2, and at 0.01 the full swing of the follower_vce_over copy's step bench took
* 17,656 iterations instead of 2,475. Finding 14 of the design review gives the counts.

.control
set num_threads=1
* the temperature that .temp sets, or ngspice's default of 27 C
set solver_temp = 27
if $?temp
  set solver_temp = $temp
end
