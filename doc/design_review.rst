Design review record
====================

This table keeps the findings of the plan's design review and of the second review of the plan,
each with the fix that the design carries, the test or run that covers it and that run's result.
A finding whose covering part is not built yet names that part, which is also a row of
``signoff/pending``.

Device figures quoted below come from the kit's npn13G2 model at ``hbt_typ`` unless a run is named.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its result
   * - 1
     - A fixed input dc level cannot bias the cell over temperature, so the gain transistor's VCE
       leaves 0.8 V to 1.2 V at one end of the range.
     - Serious
     - The cell contains its input reference ``vref_in``: an hv PMOS mirror feeds a replica of the
       input follower and the gain transistor (npn13G2, Nx = 1 each, at one eighth of the gain
       transistor's current) over ``RREP``, and every testbench drives the input at V(vref_in)
       through 50 ohm. The specification refuses any other input level.
     - The ``op`` bench (``benches/op.sp``) at every locked corner and at -40, 27 and 125 C
       (``signoff sim signoff/embedded_amp.toml op --schematic --at temp=-40,27,125``, 21 runs on
       the schematic) gives the gain transistor's static VCE from 0.90 V (fast, 125 C) to 1.11 V
       (slow, -40 C) and its current from 2.66 mA to 3.47 mA. Every other npn13G2 stays between
       0.71 V and 1.13 V. The ``vce_max`` row on the extracted netlist is met with 1.40 V at slow
       -40 C.
       ``signoff sim`` on the extracted netlist gives the same figures. ``tests/test_spec.py``
       refuses an input level other than ``vref_in``. The project's row ``gain_vce_static`` holds the
       gain transistor's static VCE between 0.8 V and 1.2 V in every ``signoff run``.
   * - 2
     - Gain equality and the Butterworth condition cannot both hold after trim at the resistor
       corners.
     - Serious
     - The trim holds gain equality only. Butterworth holds on the nominal solve.
     - Not built yet: the trim test at 234 and 286 ohm/sq belongs to the trim table
       (``tsensor:trim_table``). The tail row runs at ``res_high_cap_low`` and
       ``res_low_cap_high`` with the fixed code in every ``signoff run``. On the extracted netlist of
       ``signoff run signoff/embedded_amp.toml`` on b49a170 it is met at every corner and temperature
       with 1.2463 % at worst (``hbt_slow_res_low``, 125 C), and under mismatch with 1.3892 % (typ,
       125 C, sample 27).
   * - 3
     - The first sensor could not see the HBT's ohmic emitter resistance.
     - Serious
     - Gain transistor Nx = 8. The spread monitor's replica is not built.
     - Not built yet (``tsensor:spread_monitor``, ``tsensor:trim_table``).
   * - 4
     - Self-heating leaves a thermal tail near 5 ns.
     - Serious
     - Nx = 8. Since 366c12e the solver centres the worst full-swing tail over the locked corners
       at -40 and 125 C on the schematic by moving R_C1 from the relation (from 363.38 ohm to
       352.98 ohm in the sizing view), which absorbs the self-heating and the followers' terms that
       the relations leave out (finding 10 of the review of the study, corner and sensor parts).
     - ``doc/tail_budget.md`` (``piecewise-band-sizer tail-budget``, run on c629bb9) runs the tail
       testbench at the typical corner and 27 C with the kit's self-heating and with selft = 0 in
       every npn13G2. Self-heating moves the tail by 1.048 % of the step there, and the centred R_C1
       takes it up: the tail is 0.511 % with self-heating and 1.314 % without it. The first sizing,
       centred at typ alone, gave 0.51 % and 1.54 % (1.29 % of the step).
   * - 5
     - The planted faults were not reachable as planned.
     - Serious
     - Value faults patch the sizing view after the solver's invariant gate, and ``make netlist
       layout`` rebuilds the schematic and the layout from the patched view. Every npn13G2's
       collector, base and emitter net is labelled in the top cell. R_s counts r_b.
     - The ``[[fault]]`` entries in ``signoff/embedded_amp.toml``: C_E scaled by 3 (two entries),
       R_D1 cut to a third (``spec:vce_max``), and the layout faults. Their results are in the
       closing run's ``faults`` check. The ``qcheck`` part is not built
       (``amplifier:study:qcheck``, ``amplifier:study:solver_fault``).
   * - 6
     - A large output step is large-signal for the gain cell.
     - Serious
     - The specification gives 0.4 Vpp at the output. The ``step`` and ``tail`` benches step by
       that swing on both edges. The tail of a 20 mVpp step, which no row reads, is printed by the
       tail bench's long form, which ``tail-budget`` and ``crosscheck`` run. Since 366c12e the solver
       sets the whole R_E1 from the compression of the worse edge (0.75 % of the step) at the corner
       table's least cell current (hbt_wcs_res_wcs_cap_typ, -40 C), which gives 138.66 ohm; 0.6 %
       gave 153 ohm and more MIM than the kit's rule MIM.gR allows.
     - ``tests/test_solver.py::test_swing_the_bias_cannot_carry_is_refused`` (1.6 Vpp is refused)
       passes. On the schematic the centred full-swing tail is 0.511 % on the worse edge at typ and
       27 C (``doc/tail_budget.md``, run on c629bb9) and 1.0807 % at worst over the locked corners at
       -40 and 125 C, at fast -40 C (``piecewise-band-sizer size`` on 366c12e).
   * - 7
     - Brute-force sizing in CI does not fit the time budget.
     - Serious
     - The corner table (``specs/embedded_amp_corners.csv``, 145 runs over 29 corners and 5
       temperatures, 3 supplies in each) is a committed input that ``make corners`` refreshes and
       ``make corners-check`` spot-checks at 5 points in CI. One sizing reads it, centres R_C1 on the
       worst tail over the locked corners at -40 and 125 C and runs a second pass of the sign-off
       benches on the schematic, with a run counter. Its output ``sizing/embedded_amp.yaml`` is
       committed; ``make rebuilt`` sizes again under ``build/rebuilt`` and the ``rebuilt`` check
       compares both.
     - ``make rebuilt`` on 366c12e took 1 min 49 s under ``taskset -c 0,1`` (325 ngspice runs) and
       gave the committed view byte for byte. In ``make benchmark`` on ee42c81 (``doc/sizing_benchmark.md``, 8 runs at a time on 8
       cores) one sizing took 325 runs and 50.3 s; a brute-force grid over the follower current,
       the whole R_E1 and R_C1 at the same 14 corner points took 7,689 runs and 624.5 s, 23.7 times
       the runs and 12.4 times the wall time. At the sizing's own follower current and R_E1 the
       grid's best worst tail is 1.1035 % against the centring's 1.0807 %. With R_E1 3 % above the
       compression budget's the grid reaches 0.9587 %, a point the sizing does not search and whose
       other rows were not run.
   * - 8
     - The planned Q check rested on a misprint of the paper.
     - Serious
     - The derivation (``doc/derivation.md``, written by ``make derivation``) shows with sympy that the
       printed denominator mixes dimensions and that its second-order form follows only from the base
       loading R_E1/(1 - alpha)^2. On the gain-cell testbench the hybrid-pi form (r_b = rbx + 1/gx,
       every base-collector capacitance in C_mu) matches ngspice within 13.4 % at 50 ohm and 0.9 % at the
       amplifier's own R_s: two real poles and a right-half-plane zero, Q 0.35 and 0.32 where the
       paper's form predicts 0.707. ``qcheck`` holds the cell's fitted poles and zeros to that form,
       with R_E1 set to the R_s of the device table, within 15 %.
     - ``make qcheck`` on 085c4d8: the cell's pole 63.82 GHz against 63.26 GHz predicted, its
       right-half-plane zero 65.56 GHz against 67.83 GHz, ``qcheck: PASS``. With the planted fault
       ``tests/faults/solver_re1_twice_rs.patch`` the same run gives 127.2 GHz against 101.3 GHz (+25.6 %)
       and ``qcheck: FAIL``, and ``tests/test_qcheck.py`` applies that patch to a copy and requires the
       fail.
   * - 9
     - Sized values depended on an extraction that is never committed.
     - Serious
     - The solver reads only committed inputs. C_D and C_A come from
       ``specs/embedded_amp_parasitics.yaml``, which ``make parasitics`` fills from ``signoff extract``
       and which names that run. ``make parasitics-check``, part of ``make test``, fails when a fresh
       extraction would move the step tail by more than 0.25 % of the step.
     - In a fresh clone, ``make rebuilt`` and ``signoff run signoff/embedded_amp.toml --only
       rebuilt``, once without ``build/`` and once with the first run's ``build/`` present:
       the ``rebuilt`` check passed 6 of 6 items both times (run on this machine against the commit that added this table). The first extraction gave C_D = 197 fF and C_A = 471 fF
       against the estimates of 150 fF and 250 fF, a change worth 0.04 % of the step. The committed
       file holds 266 fF and 542 fF, and the layout of the sizing made from them extracts within
       0.006 % of the step.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Status
   * - 1
     - With R_E1 = R_s near 3 mA the falling edge compresses by several percent, and a tail taken
       on one edge hides it.
     - Held. The ``tail`` bench measures both edges and reports the worse as ``tail_pct``, with
       each edge beside it. The whole R_E1 is set by the compression of the worse edge and is
       138.66 ohm in the sizing view of 366c12e, well above the 50 ohm source. In the amplifier the
       follower drives the cell, so the resistance that drives the gain transistor's base is
       138.78 ohm and the Butterworth relation holds there too. A gain-cell testbench from 50 ohm, where R_E1 = R_s, is not built.
   * - 2
     - A spread monitor that reads VBE cannot tell process spread of the emitter resistance.
     - Held for the plan. The sensor is not built; the rule is in ``tsensor:spread_monitor``.
   * - 3
     - A sensor that never starts passes the start-up row.
     - Held for the plan. The rule is in ``tsensor:schematic``.
   * - 4
     - No check holds the sensor's npn13G2 devices to 1.5 V.
     - Held for the plan. The rule is in ``tsensor:vce_max``.
   * - 5
     - A replica at the gain transistor's density uses up the sensor's 300 uA.
     - Held for the plan. The rule is in ``tsensor:supply_current``.

Findings of the review of the signed-off amplifier
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Status
   * - 13
     - The first sign-off extracted capacitance only. The same layout extracted with wire
       resistance lost 1.5 dB of gain at dc, 2.4 GHz of bandwidth and had a step tail of 9.5 %
       at typ and 27 C, because its 0.5 um channel tracks and single vias put tens of ohms on
       e2, c2 and e1 and up to 259 ohm between R_E1 and the C_E units.
     - Held. ``parasitics = "rc"`` is set for ``embedded_amp``. The gain core is wired directly
       on wide metal, the crossover arrays are joined on their own plates and reached over the top
       metals, every HBT net is labelled on an HBT pin, and the solver counts six route
       resistances from ``specs/embedded_amp_parasitics.yaml`` (1.13 ohm from Q2's emitter to
       R_E1, 2.04 ohm from R_E1 through C_E to vss). Each ladder's units make up what its routes
       do not, so the whole R_C2/R_E2 stays the unit ratio. ``make stubs`` bounds the HBT terminal
       wires that Magic leaves out. Covering run: ``signoff run signoff/embedded_amp.toml`` on the
       RC netlist of commit 36070b4 met every row at every corner and temperature, with gain at dc
       7.39 dB at worst (hbt_slow_res_low, 125 C), bandwidth 4.40 GHz at worst (slow, 125 C),
       step tail 1.32 % and 1.27 % under mismatch. ``doc/layout.md`` gives each net's
       route resistance before and after.
   * - 14
     - A clean-clone CI run on two cores at commit 36070b4 failed ``step_tail_mc``: at typ,
       125 C, mismatch sample 31, ngspice found no operating point for the 20 mVpp transient of
       the tail bench, so the run gave no value. The same sample had passed in the run on eight
       cores of the same commit. Once every bench selected KLU, the sign-off run of b0acedc lost 7
       operating points at 125 C, 5 of them at res_low_cap_high.
     - Mended in part. Two causes were found by runs, not by reading the tools' source. Magic
       names the nodes of the RC netlist differently from run to run on the same GDS (six runs
       of ``signoff run signoff/embedded_amp.toml --only pex`` gave five different netlists with
       the same route resistances), so the order of ngspice's matrix changes between runs. And
       the kit's npn13G2 in ngspice 45 fails direct Newton iteration above about 65 C, even as
       one diode-connected device fed through 1 kohm or 3 kohm from 3.3 V, under KLU and Sparse
       alike, so every run at 85 C and 125 C rests on gmin stepping. At 125 C the 1 kohm case
       prints that the temperature limiting function received NaN, and dynamic gmin stepping
       finds the point (``tests/test_opstudy.py`` holds it). ``piecewise-band-sizer op-study
       specs/embedded_amp.yaml`` solves the operating point that each bench's first analysis
       needs at 125 C (for step and tail the start of the transient) on 50 reorderings of the
       last sign-off run's extraction at the 7 corners, 1750 points for each method. With the
       ramped last resort alone (``optran 1 1 1 100n 100u 2u``), as the benches had it, 110 of
       1750 points were lost, 96 of them at res_low_cap_high, where the op and trim points were
       lost on 45 of 50 reorderings. The netlist as extracted lost the op point there, as the
       sign-off run of that extraction did, and gave the same stage as that run at the other six
       corners. The ramped transient found 14 points. Nodesets on the labelled nets from the
       schematic at typ and 125 C lost none of 1750, and so did nodesets from the schematic at
       each corner and a sweep of the temperature from 27 C, which needs a second run to hand
       its point to a bench. On 12 reorderings (420 points), where the ramped last resort alone
       lost 20, a gmin factor of 2 lost 2, ten times the iteration limits lost 12 and 40 fixed
       source steps lost 20. Every bench now starts its operating point from the nodesets at typ
       and 125 C, which ``make netlist`` takes from the schematic and rounds to 1 mV. The ac, step
       and tail benches also raise KLU's pivot threshold from 1e-3 to 0.1, because with the default
       the step bench of the ``follower_vce_over`` copy stalled for 30 minutes a run after its
       operating point at typ, -40 C and 0 C in the sign-off run of b0acedc, and the fault timed
       out. That deck alone ran past 300 s with the default threshold, in 11.5 s with 0.1, 26 s with
       0.01, 70 s with 0.003 and 35 s on Sparse. With the threshold at 0.1 in every bench, the
       benches as rendered lost 6 of 1750 points (op and trim at slow on reordering 31 and at typ
       on 40 and 43), and at 0.01 they lost 6 as well (op and trim at slow on 14 and 30 and at typ
       on 43), with no loss in the ac, step and tail benches either time. The op and trim benches,
       which run no transient, therefore keep the default. The benches so rendered (a99ebb0) lost
       none of 1750 points, and the ramped transient found 10 of them. Yet the clean-clone CI run of
       a99ebb0 under ``taskset -c 0,1`` lost 6 points at 125 C on its own extraction: the ac bench at
       slow (2 runs), the step bench's transient at hbt_fast_res_high (a time step too small at
       1.005 ns), two tail samples at typ and a trim code at hbt_fast_res_high. Sparse found all four
       decks that were run again, as it had found the 7 points that the run of b0acedc lost. The
       benches therefore run on Sparse again, with the nodesets, from 38fdaec on. The nodesets were
       counted at 125 C only and under KLU only, and the later operating points of each bench (the ac bench's ``ac``, the step
       bench's small step and the trim codes) were not counted, so a CI run can still meet a lost
       point. Before this study, with Sparse, 1 of 658 tail operating points at 125 C over seven
       extractions had failed every method, and the clean-clone CI run of 85899f8 lost a step
       operating point at hbt_fast_res_high and 125 C in the ``follower_vce_over`` copy. The
       counts are in Operating points at 125 C, section Counts. A third sign-off run on KLU, of
       e8bce31 with ``.option klu pivrel=0.01`` added to every bench and the nodesets kept, on its
       own extraction on 8 cores (``signoff run signoff/embedded_amp.toml --only pex,spec``), gave no
       value in 2 runs at 125 C: tail sample 4 at typ, where Newton, both gmin steppings, source
       stepping and the ramped transient failed, and one of the nine operating points of the trim
       bench at typ. Sparse ran both decks. Under KLU the logs print ``singular matrix: check
       node`` at inner nodes of the rppd resistors (the r3_cmc model) during gmin stepping, in 67
       of the 75 runs at 125 C, 21 of 28 at 85 C and 8 of 178 at -40, 0 and 27 C. The Sparse
       sign-off run of e8bce31 printed none, and needed gmin stepping in every run at 85 and 125 C
       and in 15 of the 178 below. The three runs on KLU lost runs at 125 C only. KLU's default pivot
       threshold of 0.001 also made the ac bench's sines at 69 and 107 MHz take 13.6 and 18.4 Newton
       iterations a time point (typ, 27 C), against 2.0 under Sparse and under KLU at 0.01, 0.1, 0.5
       or 1, so those two sines took three quarters of the ac bench's time. At 0.01 the full swing
       of the step bench in the ``follower_vce_over`` copy took 17,656 Newton iterations at typ and
       27 C, against 2,475 at 0.1, 0.5 and 1 and under Sparse (341,989 at 0.001); 0.1 was the
       fastest of those. From this change on, every bench selects KLU with a pivot threshold of 0.1
       in ``.control`` below 65 C, where a lone npn13G2 still converges by Newton, and keeps Sparse at
       85 C, where every run needs gmin stepping, and at 125 C. There the benches leave Newton out
       of the operating point (``optran 0 1 1``), because it failed in every run at 85 and 125 C,
       and at typ and 125 C the failed attempt took 0.38 s of the 0.82 s of an operating point under
       Sparse. After the change, the clean-clone CI runs of 5d49163 and 7b46c36 on 2 cores and three
       runs of ``signoff run signoff/embedded_amp.toml --only pex,spec`` on 7b46c36 on 8 cores, each on
       its own extraction, gave a value in each of their 281 bench runs, and the CI runs in each
       fault run as well. In each of the five, 14 or 15 of the 178 runs below 65 C needed gmin
       stepping under KLU and 8 or 9 of them printed a singular matrix, and Sparse printed one in 1
       to 7 of the 103 runs at 85 and 125 C; every one of them went on to its operating point. No run
       below 65 C has been lost on KLU in the ten sign-off runs that used it there, but such a
       loss is not ruled out.
   * - 15
     - The amplifier was compared at typ and 27 C with a second simulation. The kit's npn13G2
       heats itself, and the small-signal model that .ac uses does not follow that, so .ac read
       the gain at dc about 0.2 dB high, the bandwidth was taken 3 dB below that reading, and the
       gain deviation showed an electrical doublet without its thermal counterpart. The rise time
       was the output's fall only. The tail bench's 10 ns print step let ngspice step 5 to 10 ns
       within 20 ns of the edge. The full step was sized from the design gain, so the output swung
       0.395 Vpp at typ and less at low-gain corners. The solver and the tail budget ran ngspice at
       its default tolerance, while sign-off sets ``reltol=1e-4``.
     - Mended. The ac bench takes the gain at dc from operating points 2 mV either side of the
       input level and measures the bandwidth 3 dB below it. Eleven transient sines, from a
       decade below the slowest crossover or thermal time constant (11.35 ns, Nx = 1) to 3.5 times
       the fastest (5.2 ns, Nx = 4), correct .ac below the last sine, where the two must agree
       within 0.01 dB. The step bench measures both output edges and reports the worse. The tail
       bench's source carries breakpoints 50 to a decade through each tail window, and the
       measurement refuses a coarser window. The full step is sized for 0.4 Vpp at 7 dB, and the
       rows ``full_swing`` and ``full_swing_step`` hold the swing. The solver, the tail budget and
       the second-method check run with the sign-off's options; the centring then moved R_C1 from
       347.14 to 347.92 ohm. The tool's ngspice runner now accepts a
       singular-matrix warning when ngspice reports a completed gmin or source stepping right
       after it, because the hot case of the tail budget met one at sign-off's tolerance and
       finished. Covering run: ``signoff run signoff/embedded_amp.toml`` on the RC netlist of the
       tree committed as 8d15234 met every row, with gain at dc 7.165 dB at worst (hbt_slow_res_low,
       125 C; .ac would have read 7.396 dB there), gain deviation 0.229 dB (0.414 dB by .ac
       alone), bandwidth 4.580 GHz (slow, 125 C), step tail 1.301 % with a swing of 0.407 Vpp at
       hbt_slow_res_low, 125 C, and rise time 74.7 ps (the output's rise; its fall is 72.8 ps).
       ``doc/crosscheck.md`` gives the second methods at typ, 27 C.
   * - 16
     - The ``trim_network`` row measures each code's R_E1 network against the sizing view, scaled
       at code 4. On the schematic it stays within 0.114 steps; on the RC extraction, codes far
       from 4 come out short by up to 0.373 steps at hbt_slow_res_low, 125 C, and the error grows
       with temperature. The extraction puts 54 to 80 ohm between nce and the trim switches'
       source fingers and about 28 ohm at the e2 end of RT2, in series with the branches, which
       the solver does not count. About 1.2 ohm of route at e2 and 0.6 ohm at nce also lie
       between the probe points.
     - Held, with 0.13 steps of margin to the half-step bound, in the covering run of finding 15.
       The corner-first sizing of 366c12e sizes the trim step (2.0019 ohm) and range from the corner
       table's spreads but still leaves the branches' routes out, and in ``signoff run
       signoff/embedded_amp.toml`` on b49a170 the row reads 0.45645 steps at hbt_slow_res_low,
       125 C: held, with 0.044 steps of margin.
   * - 25
     - The datasheet let the 50 ohm source return to the high-impedance ``vref_in`` pin and named
       seven corners for the mismatch row, which is sampled at typ only.
     - Mended in the datasheet. Samples at the other six corners are not run
       (``amplifier:mismatch:corners``).

Findings of the review of the study, corner and sensor parts
------------------------------------------------------------

Finding 12 of that review concerns the trim table, which is not built (``tsensor:trim_table``); the
corner-first sizing of 366c12e already sizes the trim range from 1/gm and the supply ends, as finding
10 below says. Findings 21 to 24 came up while the study was built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Status
   * - 10
     - The centring placed R_C1 3.3 % below the gain-equality relation (351.55 against 363.51 ohm in
       the first sizing), while the 0.1 % gate and the trim's target still used the relation. The gate
       compared the relation with itself, so it passed a cell that far off, and equality on the built
       R_C1 asked for a whole R_E1 of 131.8 ohm, below the trim range of 132.4 to 141.9 ohm. At the
       code where equality pointed the tail was about three times the centred one (1.47 % against
       0.51 % at typ and 27 C), and 2.15 % at hbt_fast_res_high, -40 C.
     - Mended on 366c12e for the sizing; the trim table's part waits for ``tsensor:trim_table``. The
       solver centres R_C1 on the worst full-swing tail over the locked corners at -40 and 125 C and
       records the built ratio kappa = (R_C1/R_E1)/(R_C2/R_E2), 0.971946 in the sizing view of
       366c12e (R_C1 352.98 ohm against the relation's 363.38 ohm). ``invariants.gain_equality`` holds
       the built R_C1 to kappa and nothing else: ``tests/test_invariants.py`` moves R_C1 just inside
       and just past 0.1 % on either side at kappa 1, 0.967 and 1.02, and refuses the first sizing's
       cell against kappa 1 with 3.290 % apart. The trim range is centred on kappa at code 4 and sized
       from the corner table's spread of 1/gm, ohmic r_E and R_on at 3.135, 3.3 and 3.465 V
       (``tests/test_solver.py::test_trim_step_by_hand`` and ``test_trim_coverage_by_hand``); every
       one of the table's 435 points lies within 0.4624 steps of a code, worst at
       hbt_wcs_res_bcs_cap_typ, 125 C, 3.135 V. ``doc/tail_budget.md`` ("Why kappa is below 1") gives
       kappa - 1 term by term: self-heating -0.03279, large signal +0.00212, the output follower
       -0.00086, the input drive -0.00003 and a residual of -0.00036, with 1/gm against V_T/I_C
       counted inside the relation. In ``signoff run signoff/embedded_amp.toml`` on b49a170 the
       extracted ``step_tail`` row is at most 1.2463 % at code 4 (hbt_slow_res_low, 125 C). The trim
       table's residual per corner against kappa and the tail row with the table applied are not
       built (``tsensor:trim_table``, ``amplifier:trim:fixed_code``).
   * - 11
     - The Q rule of the plan took the two poles nearest the origin, which were a crossover pole
       and the slower of the high-frequency poles. That gave Q = 0.055, far below any bound, whatever
       the real pair did. A fit of the typical sweep on positive frequencies alone met its error with
       3.5e-11 and still had a right-half-plane pole at 391 Hz and a complex pole without its conjugate.
       A doublet predicted at 1/tau lay 54 % from its fitted place, because the doublet lies at
       (R_E1 + R_E2)/(R_E1 tau_E) and (R_C1 + R_C2)/(R_C1 tau_C).
     - Mended. ``fit.py`` fits the sweep and its mirror image and refits the residues with real
       coefficients, so every complex pole has its conjugate, and a right-half-plane pole is an error.
       Poles within ten times the predicted crossover singularities and pole-zero pairs below 1e-2
       relative residue are left out. The dominant pair is the slowest two of the remaining poles
       whose relative residue is at least 0.1 (finding 23 gives why not the largest residues). Each of
       its poles must lie within a decade of the measured -3 dB frequency, and the kept poles must give
       that frequency within 5 %, measured from the gain above the crossover. ``qcheck`` compares each
       side of the crossover, swept isothermal, with (R_E1 + R_E2)/(R_E1 tau_E), 1/tau_E,
       (R_C1 + R_C2)/(R_C1 tau_C) and 1/tau_C. Covering tests: ``tests/test_fit.py`` takes known RLC
       decks with Q = 0.5, 0.707 and 2 and one with a doublet back within 2 %, refuses a response with a
       pole at +391 Hz, refuses the pair of 22.3 MHz and 7.29 GHz (Q = 0.055) and finds the 7.29 GHz pair
       (Q = 0.50) of the same crossover. ``make qcheck`` on 085c4d8 gives each side's lead and lag within
       0.2 %, and with ``tests/faults/solver_ce_times_three.patch`` the emitter side's pole at 7.57 MHz
       against 22.6 MHz, ``qcheck: FAIL``.
   * - 21
     - The solver's R_s took the gain transistor's and the follower's r_b as 1/gx, which in ngspice's
       VBIC is the internal base resistance alone. The model card's rbx (3.59 ohm at Nx = 8,
       25.9 ohm at Nx = 1) was left out, so R_s was 140.0 ohm against a whole R_E1 of 136.3 ohm.
     - Mended on 085c4d8. The solver counts rbx + 1/gx for both transistors, which moved the follower
       from 0.297 mA to 0.310 mA, and ``tests/test_solver.py`` checks R_s by hand.
   * - 22
     - ngspice's .ac moves the gain by the npn13G2's self-heating in the sense opposite to the dc
       transfer and the transient. Below the thermal corner the amplifier's .ac therefore reads about
       twice the self-heating above the dc slope, not the self-heating alone.
     - Recorded in ``doc/derivation.md`` (section on self-heating), with an isothermal reference of
       the same bench. The gain at dc is taken from the dc slope and the low frequencies from sines
       since finding 15, so no figure of a row rests on .ac below the corner. ``qcheck`` sweeps the
       crossover with self-heating off, because the thermal doublets lie within 5 % of 1/tau.
   * - 23
     - The dominant pair by largest residue is unstable on this amplifier. Above the crossover its
       response holds one pole near 6 GHz, a pole near 9.5 GHz with a zero beside it, and a pair near
       27 GHz with Q = 0.5, whose residues nearly tie at -40 C. A tight fit also splits a pair into close
       real poles with cancelling residues (7.9, 10.2 and 10.6 GHz on the schematic). A bandwidth check
       of the pair taken from the gain at 10 Hz missed by up to 8 %, because the crossover and small
       doublets near 1 to 3 GHz move that reference.
     - Mended in ``fit.py``. The loosest AAA tolerance that meets the error bound is taken, the pair is
       the slowest two large poles, and the bandwidth check is taken from the gain at ten times the
       crossover. In ``signoff run signoff/embedded_amp.toml`` on 085c4d8 every one of the 35 extracted
       sweeps printed ``q``, from 0.474 to 0.492 (0.476 to 0.492 over the row's 21), with a pair of real
       poles near 5 to 7 GHz and 9 to 11 GHz, a largest fit error of 6.5e-4, and the kept poles within
       1.7 % of the -3 dB frequency. The 35 schematic sweeps of ``signoff sim signoff/embedded_amp.toml ac
       --schematic`` on 5cf59ec gave Q from 0.473 to 0.493 and 1.7 % at most by the same fit.
   * - 24
     - On the schematic netlist the gain transistor runs at 3.31 mA, 10 % above the sizing view, and
       the crossover sits up to 21 % from its design, because that netlist holds neither the route
       resistances that the solver counts in R_E2 and R_C2 nor C_D and C_A.
     - Held. Sign-off simulates the RC extraction, which carries both. ``qcheck`` lumps the committed
       routes and node capacitances into its netlist. The derivation's thermal comparison runs on the
       schematic as committed and says so.

Survivors of the random fault draw
----------------------------------

A random draw took 10 value faults from a catalogue of 89 with seed 20261222 on commit c453a67. Each
fault was built with ``make netlist layout`` and judged with ``signoff run signoff/embedded_amp.toml
--only drc,lvs,pex,spec``. Five were caught. The issue does not name them, so they are not listed
here. Five survived, and the issue gives their worst figures against a baseline of 1.34 % step tail
and 7.39 dB gain at dc. The draw itself was not run again.

Commit c453a67 predates the RC sign-off. Its sign-off extracted capacitance only, and its sizing view
had other values of R_C1, R_E1, the trim branches and the ladder units. C_E (24 units), Q3 (Nx = 4)
and CD3 (26 um by 26 um) are the same as at 29d753d, whose sizing view and cell are those of the RC
sign-off of 36070b4 (finding 13). Every run below was made on a copy of 29d753d. The fault was
written into the copy's sizing view, ``make netlist`` rewrote its cell, and ``signoff sim
signoff/embedded_amp.toml ac step tail --schematic --samples 0 -j 2`` ran the benches. A copy without
the fault ran the same.

The schematic of each copy was run twice. As written, it ran at typ and hbt_slow_res_low at 27 C and
125 C. With the sizing view's six route resistances lumped in, as the solver and the tail budget run
it, it ran at the seven locked corners and every temperature of the rows. The figures below come from
the second. The plain schematic leaves out the routes that the ladders were sized to make up, so even
the copy without a fault misses the tail row there (2.33 % at hbt_slow_res_low, 125 C). Without the
routes, tau_E (8.71 ns from the drawn R_E2 and C_E) lies 5.9 % below tau_C (9.26 ns), so added C_E
units brought the plain schematic's tail down at all four points. The gain at dc, the bandwidth, the
supply current and the tail under the other faults moved the same way on both. With the routes, the
copy without a fault gives a tail of 1.25 % and a gain at dc of 7.38 dB at hbt_slow_res_low, 125 C,
against the 1.32 % and 7.39 dB of the RC sign-off of 36070b4.

.. list-table::
   :header-rows: 1
   :widths: 4 12 54 30

   * - #
     - Fault
     - Runs and figures
     - Conclusion
   * - 17
     - ``ce_units`` 24 to 25, and 24 to 22
     - C_E sets the emitter side's crossover time constant tau_E = R_E2 (C_E + C_A) against the
       collector side's tau_C = R_C2 (C_C + C_D), and one unit is 4.17 % of C_E. With gain equality
       held, a relative mismatch delta of tau_E against tau_C leaves the doublet
       G_dc delta (exp(-t/tau) - exp(-t/(a tau))) in the step response, where
       a = R_E1/(R_E1 + R_E2) = 0.64 from the whole 136.3 ohm and 76.7 ohm. Its largest value is
       0.163 delta, near 0.8 tau (9 ns). The 20 mVpp tail at typ, 27 C follows this. It moves by
       0.167 % of the step for each % of C_E from 22 to 26 units and stays within 0.023 % of a
       straight line. The full-swing tail at hbt_slow_res_low, 125 C went from 1.25 % to 1.07 % with
       25 units and to 1.68 % with 22 units, a change of 0.43 points against the 0.44 of the issue.
       At typ, 27 C the same faults give 0.86 % and 1.33 % against 0.43 %, so the worst corner
       understates the sensitivity. The table below gives the whole sweep.
     - Tolerated within the specification. The tail row measures the change and is met from 22 to
       26 units and missed at 21 and 27, so this is no blind spot and no fault entry is added. The
       step tail budget carries the sensitivity as its crossover mismatch term. Its generator gave
       0.325 % of the step for each % of C_E from its own full-swing runs with 22 and 25 units, in a
       copy of 29d753d, and 0.284 % in ``doc/tail_budget.md`` as regenerated on 8d15234 with the
       sign-off's tolerance and the full step sized for 7 dB.
   * - 18
     - ``rt1`` length doubled (trim branch of bit 1)
     - Every bench sets trim code 4, so only the switch of bit 2 conducts. R_T1 hangs from e2 on a
       switch that is off in every bench, so no row can see its value. No run was made.
     - A real blind spot, because the trim table that would select the other codes is not built.
       The row ``trim_network`` and the fixed fault ``rt1_doubled``, which must fail it, were added
       for it. In the sign-off run of the tree committed as 8d15234 the row was met with 0.373
       steps at worst (finding 16), and the fault missed it at all 35 points, with 0.871 to 0.903
       steps against the bound of 0.5.
   * - 19
     - ``q3`` Nx 4 to 2
     - Q3 is the output follower from c2 to out, with about 1 mA into RB3 (812.7 ohm) and the
       100 fF load. Operating points at typ, 27 C (``show`` in the step bench's deck) give 1/g_m
       29.3 ohm, an ohmic r_E of 7.13 ohm and r_b of 28.9 ohm at Nx = 4, and 32.4, 14.26 and
       55.9 ohm at Nx = 2, where its thermal resistance rises from 3260 to 6083 K/W. The follower's
       output resistance goes from 36.9 to 47.2 ohm, so the divider into RB3 loses 0.104 dB more.
       The runs give a gain at dc of 7.816 dB before and 7.710 dB after at typ, 27 C, and 7.379 dB
       and 7.236 dB at hbt_slow_res_low, 125 C, the worst point. Q3's junction capacitance on c2
       about halves (C_be from 17.8 to 12.0 fF), so the bandwidth rises from 8.48 to 8.89 GHz at
       typ, 27 C, and from 6.09 to 6.35 GHz at its worst point (slow, 125 C). Q3's VCE rises by
       32 mV at typ, 125 C, and the worst of the vce_max row (1.396 V at slow, -40 C) does not move.
       The tail went from 1.25 % to 1.28 %. With Nx = 1 the gain at dc is 6.97 dB at
       hbt_slow_res_low, 125 C, which misses its row at that one point of 35.
     - Tolerated within the specification. The gain at dc kept 0.24 dB to its 7 dB limit by the
       .ac reading of these runs, and the row catches a follower of a quarter of the size. With the
       gain at dc taken from the dc slope (finding 15), Nx = 2 on the RC netlist of b8f28ac gives
       7.035 dB at hbt_slow_res_low, 125 C (``signoff sim`` of the ac bench at that point only),
       against 7.165 dB with Nx = 4, so the margin is 0.035 dB. No fault entry is added.
   * - 20
     - ``cd3`` area doubled
     - CD3 bypasses c3, the follower's collector, which D3A and D3B (npn13G2, Nx = 4) hold two VBE
       below vcc. The stack is about 73 ohm at 1 mA, and CD3 is 1.018 pF before and 2.034 pF after
       (from the operating point), so c3 is bypassed above about 2.1 GHz before and 1.1 GHz after,
       well below the bandwidth. c3 reaches the output only through Q3's C_bc and output
       conductance. The runs moved the bandwidth by 0.6 % (8.476 to 8.531 GHz at typ, 27 C, and
       6.092 to 6.126 GHz at slow, 125 C) and left the gain at dc, the tail (1.251 % and 1.250 % at
       hbt_slow_res_low, 125 C) and vce_max unchanged to three digits. The supply current's peak at
       the step's edge rose by 0.17 mA (6.32 to 6.49 mA at fast, 125 C, against 8 mA), because the
       stack's current follows c3 with the time constant of its own resistance and CD3.
     - Tolerated within the specification, and a larger bypass is no defect. No fault entry is
       added.

The sweep of C_E below was run as described above. The 20 mVpp tail is signed and taken on the rising
edge at typ, 27 C. The tail row's worst is taken over the seven locked corners at -40, 0, 27, 85 and
125 C.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 14 18 30

   * - C_E units
     - Change of C_E %
     - 20 mVpp tail, rising % (typ, 27 C)
     - Tail % (typ, 27 C)
     - Tail % (hbt_slow_res_low, 125 C)
     - Tail row, worst %
   * - 20
     - -16.7
     - -2.810
     - 2.855
     - 3.077
     - 3.077 (hbt_slow_res_low, 125 C), missed at 35 of 35
   * - 21
     - -12.5
     - -2.033
     - 2.075
     - 2.300
     - 2.324 (slow, 125 C), missed at 29 of 35
   * - 22
     - -8.3
     - -1.278
     - 1.334
     - 1.679
     - 1.679 (hbt_slow_res_low, 125 C)
   * - 23
     - -4.2
     - -0.547
     - 0.632
     - 1.445
     - 1.445 (hbt_slow_res_low, 125 C)
   * - 24
     - 0
     - +0.161
     - 0.432
     - 1.251
     - 1.251 (hbt_slow_res_low, 125 C)
   * - 25
     - +4.2
     - +0.845
     - 0.863
     - 1.072
     - 1.252 (fast, -40 C)
   * - 26
     - +8.3
     - +1.508
     - 1.522
     - 1.400
     - 1.855 (fast, -40 C)
   * - 27
     - +12.5
     - +2.148
     - 2.160
     - 2.023
     - 2.512 (fast, -40 C), missed at 29 of 35

The tail budget's generator ran ngspice at its default tolerance for these runs, while the sign-off
configuration sets ``reltol=1e-4``. The generator's deck for the typical case gave a falling-edge tail
of -0.505 % as generated and -0.432 % with ``reltol=1e-4`` added, which is the figure of the
``signoff sim`` run above. Its runs with 22 and 25 units differed from the ``signoff sim`` runs on the
rising edge by 0.15 % and 0.11 % of the step. The solver's characterisation and centring runs, the
tail budget and the second-method check have since run with the sign-off configuration's options
(finding 15), and ``doc/tail_budget.md`` was regenerated with them.
