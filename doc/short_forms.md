<!-- Not generated. The step figures come from two runs of `taskset -c 2,3 signoff sim signoff/embedded_amp.toml step --samples 0` on 755f93c with the step bench's short form not yet committed (git describe 755f93c-dirty). The tail bench's step cap and the ac bench's sines were compared on the run folders of `signoff run signoff/embedded_amp.toml --only pex,spec` on e8bce31 with `.option klu pivrel=0.01` added to every bench, each deck run again outside signoff as the sections say. -->
# Short-form benches

A short-form bench bounds ngspice's time step by breakpoints in its input source instead of by a fixed
maximum step. The breakpoints are dense just after each edge, where the output moves fast, and spread
out evenly in log time towards the next edge, so the settled levels are crossed in a few long steps.
Sign-off runs the short form. Every short-form bench keeps its long form, which
`netlist.bench_context(..., long_form=True)` renders, so that you can run the two side by side and see
that no row's figure moves.

## Step bench

The step bench runs two transients after its operating point. Every edge is 1 ps long.

| Transient | Rows | Edges | Long form | Short form |
|---|---|---|---|---|
| Full swing | supply_current, vce_max, full_swing_step | rising at 1 ns, falling at 201 ns, end at 401 ns | `tran 100p 401n` | `tran 10n 401n`, 20 breakpoints a decade |
| Small step (20 mVpp) | rise_time (stretch) | rising at 1 ns, falling at 2.5 ns, end at 4 ns | `tran 1p 4n` | `tran 100p 4n`, 50 breakpoints a decade |

In the short form the first breakpoint after an edge is placed 2 ps after the edge starts (1 ps after
its ramp ends), and the last one falls at least a ramp before the next edge or the end of the run. The
offset and the two densities are `STEP_FIRST_BREAKPOINT_S`, `STEP_FULL_PER_DECADE` and
`STEP_SMALL_PER_DECADE` in `netlist.py`. The tail bench's breakpoints come from the same helper
(`netlist.unit_step`).

### Against fine fixed steps

Both forms and a run with fine fixed steps were run once with ngspice, outside the tool, at the typical corner and
27 C, on the extracted netlist of the last sign-off run, with the models, seed and options of that run's
deck. The fine run used the long form's sources with `tran 5p 401n 0 5p` and `tran 0.1p 4n 0 0.1p`.

| Figure | Short form | Long form | Fine fixed steps |
|---|---|---|---|
| isupply_ma | 5.70072 | 5.70232 | 5.70088 |
| vce_max_v | 1.28522 | 1.28522 | 1.28522 |
| swing_vpp | 0.429071 | 0.429071 | 0.429071 |
| out_rise_ps | 54.7862 | 54.7706 | 54.7774 |
| out_fall_ps | 53.5386 | 53.5085 | 53.5268 |

The small step of the short form at a fixed 0.1 ps step, as `crosscheck` builds it (`fine_rise`,
ngspice's own 10-90 % crossings), gave 54.7717 ps and 53.5285 ps in the same conditions. The short
form's output rise and fall times are within 0.03 % of it, against the 0.5 % that `crosscheck` allows.

### At every corner and temperature

Both forms were run at the 35 points of the rows (7 corners, 5 temperatures) on the extracted netlist,
each with `taskset -c 2,3 signoff sim signoff/embedded_amp.toml step --samples 0`.

| Form | Where it ran | Tree | `benches/step.sp` (md5) |
|---|---|---|---|
| Short | the project | 755f93c with the short form uncommitted | 541b815f637419e07fca89cdefee003a |
| Long | a copy of the same tree, its step bench rendered with `long_form=True` | the same | 933283f03b372fe2aad2a4b0811d130f |

The figures below are those that `measure.py step` printed in each run's `post.log`. The runs'
`spec/values.csv` holds none of them, because every row has one point without a value (see below).

| Row | Figure | Short form, worst | Long form, worst | Where, in both forms | Short minus long |
|---|---|---|---|---|---|
| supply_current | largest `isupply_ma` | 6.40127 mA | 6.40367 mA | fast, 125 C | -0.0024 mA (-0.04 %) |
| vce_max | largest `vce_max_v` | 1.38053 V | 1.38053 V | slow, -40 C | 0 |
| full_swing_step | smallest `swing_vpp` | 0.406857 Vpp | 0.406857 Vpp | hbt_slow_res_low, 125 C | 0 |
| rise_time (stretch, -40, 27 and 125 C) | largest `rise_ps` | 73.6478 ps | 73.6267 ps | slow, 125 C | +0.021 ps (+0.03 %) |

Point by point, the largest differences were -0.00285 mA (-0.045 %) in `isupply_ma` at
res_low_cap_high and 85 C, -0.00024 V (-0.019 %) in `vce_max_v` at res_high_cap_low and 85 C, and
+0.032 ps (+0.059 %) in `rise_ps` at hbt_slow_res_low and 27 C. `swing_vpp` agreed to all six printed
digits at every point.

### Points that fail in both forms

| Point | Log of both forms |
|---|---|
| res_low_cap_high, 125 C | `Error: Transient op failed, timestep too small`, then `Error: The operating point could not be simulated successfully.` |

ngspice found no operating point there, so each of the four rows is reported as not measured and
`signoff sim` exits 1 in both forms. The transients that follow start from an all-zero state and give no
figure. Note that from that state the long form's transients ran to the end, while the short form's
stopped with `Timestep too small` at 1.009 ns and 1.002 ns, just after the first edge. The short form
must therefore be run again at this point once its operating point is found. In the clean-clone CI run
of 38fdaec, on Sparse with the nodesets, the short form gave every figure at this point.

### Run time

| Form | Runs | ngspice, summed | Post script, summed | Wall time of the command |
|---|---|---|---|---|
| Short | 35 | 257 s | 8.2 s | 147 s |
| Long | 35 | 672 s | 8.8 s | 358 s |

Each run's time is the span from the creation of its `run.log` (or `post.log`) to its last change. Both
commands ran on cores 2 and 3 while other jobs used the other cores, so single runs took from 4.8 to
11.6 s in the short form and from 13.9 to 26.5 s in the long form.

### Running the long form

Render the long form in a copy of the project, never over the committed bench, because sign-off
compares `benches/step.sp` with the rebuilt one. In the copy, write `benches/step.sp` from
`benches.render_texts(netlist.bench_context(spec, sizing, devices, long_form=True))` and run the same
`signoff sim` command there.

## Tail bench

The tail bench's short form runs the full-swing transient alone. Its long form runs the 20 mVpp step
after it on the same source, and no row reads that step, so the rows' figures come from the same
transient in both forms. The two forms were compared at the typical corner, where both runs have
points.

| Run | Form | Commit | Solver | Points at typ |
|---|---|---|---|---|
| `signoff sim signoff/embedded_amp.toml tail --corner typ` | long | f7bf34d | Sparse 1.3 | 5 temperatures, 120 samples |
| the `spec` check of the clean-clone CI run | short | 38fdaec | Sparse 1.3, with nodesets | every point |

The two runs used different extractions of the same layout (Magic names their nodes differently), so
the figures differ in the sixth digit.

| Row | Points compared | Long form, worst | Short form, worst | Largest difference |
|---|---|---|---|---|
| step_tail | 5 | 0.926541 % (typ, 125 C) | 0.92654 % (typ, 125 C) | 1.1e-05 % |
| step_tail_mc | 120 | 1.41153 % (typ, 125 C, sample 35) | 1.41153 % (typ, 125 C, sample 35) | 1.5e-05 % |
| full_swing | 5 | 0.416056 Vpp (typ, 125 C) | 0.416056 Vpp (typ, 125 C) | 0 |

Over all 35 points of the short-form run, the worst step_tail is 1.30139 % and the smallest full_swing
0.406857 Vpp, both at hbt_slow_res_low and 125 C. The long form was not run at the other six corners.

### The cap on the time step

`tran 10n 2.02e-05` lets ngspice take steps of at most 10 ns (tstep), so the long form spends 1,074
points between 1 and 10 us after the rising edge, where the breakpoints allow steps of up to 560 ns.
The short form writes `tran 10n 2.02e-05 0 1u`: the breakpoints bound the step in both tail windows,
and the 1 us cap only where no window is open. At typ and 27 C the run fell from 3,627 to 1,882 points.

Both forms were run at all 155 points of the tail rows (7 corners at 5 temperatures, and the 120
mismatch samples), on the decks and extraction of the sign-off run named in the first line of this
page. In each deck the `.option klu pivrel=0.01` line was replaced by the lines of this change that
select KLU below 65 C with that threshold, and Sparse 1.3 above it; the forms differ in their `tran`
line alone. Each deck ran once with ngspice, four at a time on cores 4 to 7, and `measure.py tail`
read its output.

| Row | Points | Long form, worst | Short form, worst | Where, in both forms |
|---|---|---|---|---|
| step_tail | 35 | 1.30139 % | 1.30139 % | hbt_slow_res_low, 125 C |
| step_tail_mc | 120 | 1.41153 % | 1.41153 % | typ, 125 C, sample 35 |
| full_swing | 35 | 0.406857 Vpp | 0.406857 Vpp | hbt_slow_res_low, 125 C |

Point by point the largest difference was 1e-6 % in `tail_pct` (the sixth printed digit, at
res_low_cap_high and 27 C); `swing_vpp` agreed to every printed digit at every point. Every run of
both forms gave its figures. The ngspice runs took 474 core-seconds in the long form and 306 in the
short form below 65 C (101 runs), and 634 and 400 at 85 and 125 C (54 runs).

## Ac bench: points a period of the sines

The ac bench's sines were run with a step of a 150th of their period; they now run with a 100th,
the coarsest that `measure.py` accepts, rounded down to four digits. At typ and 27 C the same deck
gave these gain deviations with the sines at four step sizes (ngspice on KLU, one run each):

| Points a period | 100 | 150 | 300 | 600 |
|---|---|---|---|---|
| gain_dev_db | 0.12147 | 0.124706 | 0.122682 | 0.12152 |

The sines' gains move by about 0.003 dB with the step, with no trend towards the finer steps, and
100 points came nearest to 600. Both forms were then run at all 35 points of the ac rows on the
decks of the sign-off run named above, with the `.control` lines of this change as they stood then
(KLU with a pivot threshold of 0.01 below 65 C, Sparse 1.3 and no Newton above), the long form with
the 150-point steps. Each deck ran once with ngspice, four at a time on cores 4 to 7, and
`measure.py ac` was run from the project's root on each.

| Row | Points | Long form (150), worst | Short form (100), worst | Where, in both forms |
|---|---|---|---|---|
| gain_dc, lowest | 35 | 7.15969 dB | 7.15969 dB | hbt_slow_res_low, 125 C |
| gain_dc, highest | 35 | 7.95204 dB | 7.95204 dB | hbt_fast_res_high, -40 C |
| gain_deviation | 35 | 0.224661 dB | 0.222214 dB | slow, 125 C |
| bandwidth | 35 | 4.64409 GHz | 4.64409 GHz | slow, 125 C |
| q_factor (stretch, -40, 27 and 125 C) | 21 | 0.491898 | 0.491898 | fast, -40 C |

Only the gain deviation reads the sines. Its worst figure moved by 0.0024 dB, and point by point by
0.0038 dB at most (res_low_cap_high, -40 C), within the step's own 0.003 dB above and against a
limit of 1.5 dB. The other figures come from the dc slope and the `.ac` sweep, which the forms share,
and agreed to every printed digit. The ngspice runs took 202 and 144 core-seconds below 65 C (21 runs)
and 303 and 232 at 85 and 125 C (14 runs) in the long and the short form.
