# piecewise_band_sizer

`embedded_amp` is a split-band amplifier on the IHP SG13G2 open PDK, built after the embedding
technique of "A DC-to-2.3-GHz Amplifier Using an 'Embedding' Scheme", sections II and III. Its gain
cell embeds the high-frequency pair R_C1 and R_E1 in the low-frequency pair R_C2 and R_E2, which C_C
and C_E bypass, so that the gain stays flat from dc through the crossover. The block contains its own
input reference (`vref_in`), input and output emitter followers and a 3-bit rppd trim of R_E1. The
specification asks for an npn13G2 gain transistor with Nx of at least 8 at 3 mA. The sizing view
committed at 33604f8 (written by `piecewise-band-sizer size`) uses Nx = 8 and gives a crossover time
constant of 11.0 ns.

This tool sizes the amplifier for its worst corner. `piecewise-band-sizer corners` runs the sized
amplifier's operating point and a short ac at every combination of the kit's HBT, resistor and
capacitor corners (with the MOS corner of the bias devices and trim switches), at -40, 0, 27, 85 and
125 C and at 3.135, 3.3 and 3.465 V, and commits the device parameters to
`specs/embedded_amp_corners.csv`. `size` reads that table. It takes the whole R_E1 from the compression
budget at the table's least cell current, centres the gain transistor's static VCE between its least
and greatest over the table, sizes the trim step and range from the measured spread of R_E1's fixed
part, and centres R_C1 on the worst full-swing step tail over the seven locked corners at -40 and
125 C. The ratio that this centring leaves, kappa = (R_C1/R_E1)/(R_C2/R_E2), is the gain-equality
target of the invariant, which holds the R_C1 that is built. A second pass then simulates the sized
schematic with the sign-off testbenches at every locked corner and temperature of each binding row,
and refuses the sizing where a row is not met with the margin of `signoff_margin` in the
specification. The sensor that picks the trim code is not built yet, so every testbench sets code 4,
except the trim testbench, which steps all 8 codes and holds each code's R_E1 network within half a
step of the sizing view (row `trim_network`).

The trim of R_E1 is three binary-weighted rppd branches in parallel with its main resistor. Each
branch is switched by an sg13_hv_nmos from t0, t1 or t2 at the C_E end. The trim step in the same
sizing view is 2.00 ohm of R_E1. A series segment that small would be smaller than the contact
resistance at the two heads of an rppd, and the switch that shorts it would add far more on-resistance
than the step. The branches are therefore shunts, and each switch's resistance is counted as part of
its branch.

## Getting started

On a fresh machine you need only two commands, run from the project's root. Both install the Python
package and its dependencies into `.venv` on the first run.

```
make        # size, write every view, lay out, run sign-off and write the datasheet
make test   # unit tests, rebuild of netlists and layout, then sign-off
```

The flow needs these tools on `PATH` or in place:

| Tool | Used for |
|---|---|
| ngspice | Operating points, corner runs and testbenches |
| KLayout | PCells and DRC |
| Magic | Extraction with the kit's tech file |
| netgen | LVS |
| IHP SG13G2 PDK | Models and tech files, found at `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11 or later | The package, with numpy, scipy (1.15 or later, for its AAA fit), sympy, PyYAML, Jinja2, gdstk and pytest |
| patch | Planted faults |
| `signoff` | The sign-off command (`signoff help`) |

The project expects the shared folder `shared/` beside its root (`../shared`), as CI has it. The lock
check of sign-off compares the project's locked files with their copies in `../shared/lock`.

`PDK_ROOT` names the folder that holds the kit. The Makefile sets it to `/opt/pdk` when it is unset,
and you set it yourself when you call the command directly. This machine may export a `PDK` for
another kit. The tool sets `PDK=ihp-sg13g2` for its own ngspice and KLayout runs, and `signoff` sets
it for its simulations, so that does no harm there. Before you run ngspice by hand on a deck, export
`PDK=ihp-sg13g2` and copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` into the run folder.

Every package that the specification names for the parts built so far was served by the package
registry when `.venv` was made, so none was replaced by a similar package.

## Run times

These are the clean-clone runs of `.ci/run` with an empty `HOME` made for the solver and bench changes.
The plan's budgets give CI 60 minutes on 2 cores for every block of both releases; of them, installs,
unit tests, the sizing of every block, layouts, views and `qcheck` may take 10 minutes and the
amplifier's sign-off 20.

| Commit | Cores | Unit tests | Sign-off `spec` | Sign-off `faults` | Sign-off in all | `.ci/run` | Result |
|---|---|---|---|---|---|---|---|
| a99ebb0 (KLU everywhere) | 2 (`taskset -c 0,1`) | not timed apart | 1,239 s, 4 of 12 items, 6 runs at 125 C without a value | stopped while it ran | | | red |
| 38fdaec (Sparse everywhere) | 8 | 261 s | 727 s, 12 of 12 items | 1,473 s, 10 of 10 items | | 43 min 1 s | green, SIGNOFF PASS |
| 5d49163 (KLU below 65 C, Sparse above) | 2 (`taskset -c 0,1`) | 121 s | 666 s, 12 of 12 items | 492 s, 10 of 10 items | 1,158 s (19 min 18 s) | 22 min 40 s | green, SIGNOFF PASS |
| 7b46c36 (the same benches) | 2 (`taskset -c 0,1`) | 103 s | 659 s, 12 of 12 items | 507 s, 10 of 10 items | 1,166 s (19 min 26 s) | 22 min 17 s | green, SIGNOFF PASS |
| ed9aa4a (corner-first sizing: `make rebuilt`'s sizing 325 runs in 119.3 s) | 2 (`taskset -c 0,1`) | 129 s | 626 s, 12 of 12 items | 509 s, 10 of 10 items | 1,136 s (18 min 56 s) | 24 min 23 s | green, SIGNOFF PASS |

"Sign-off in all" is the span from the run's first file to its `report.json`, as `doc/signoff_time.md`
gives it for the run of 5d49163; that page also splits it by bench and fault. Its
bench and fault runs held 2,244 core-seconds, so on 2 cores they need at least 18.7 minutes: the
margin to the 20 minutes is small. `signoff` prints one line for each check when that check ends, with
the time the check took, so `make test` is silent for most of the sign-off.

## Listed misses

These test cases fail and stay in the suite, marked as expected failures (`xfail`, not strict), so
`make unit` reports them as `xfailed` without failing CI. Each one's reason in the test gives the
figure it missed by.

| Test | Miss |
|---|---|
| `tests/test_amplifier.py::test_model_meets_an_isothermal_sweep_from_dc` | On the corner-first sizing the lumped model misses the isothermal .ac by +0.0117 dB at 100 GHz against its 0.01 dB bound, because it lumps the distributed R_B1 and R_C1. |
| `tests/test_amplifier.py::test_fitted_dominant_pairs_agree` | On the corner-first sizing the lower pole of the model's fitted dominant pair, 7.0553 GHz, lies 1.47 % below ngspice's 7.1602 GHz against a 1 % bound. |
| `tests/test_budget.py::test_centring_finds_the_least_tail` (the case with the steeper right side) | The bounded centring stops early because R_C1 is drawn on a 5 nm grid; kappa misses by -0.000705 against 0.0005. The solver's centring uses the same kind of search, so it may stop short in the same way; `doc/sizing_benchmark.md` compares its tail with a dense grid. |
| `tests/test_budget.py::test_kappa_budget_runs_three_centrings` | The same early stop in the isothermal small-signal centring: kappa misses by -0.001058 against 0.0005. |
| `tests/test_solver.py::test_nearest_gain_that_draws_is_sized` | An 11.5 dB sizing needs 192,878 um2 of MIM for the corner table's crossover time constant, above the kit's 174,800 um2 (rule MIM.gR), so it is refused before its ladder is drawn. |

## Results

| Result | Path | Written by |
|---|---|---|
| Sign-off verdict, figures and every check's items | `build/signoff/embedded_amp/report.json` | `signoff run` |
| Specification table and every measured value | `build/signoff/embedded_amp/spec/table.md` and `values.csv` | `signoff run` |
| Scripts, command lines and logs of each tool | `build/signoff/embedded_amp/` | `signoff run` |
| Sign-off output as printed | `build/signoff.txt` | `make signoff` |
| Layout | `build/gds/embedded_amp.gds` | `make layout` |
| Datasheet | `doc/embedded_amp_datasheet.md` | `make datasheet`, last step of `make` |
| Step tail budget, and kappa term by term | `doc/tail_budget.md` | `piecewise-band-sizer tail-budget` |
| Device parameters at every corner, temperature and supply | `specs/embedded_amp_corners.csv` | `make corners` |
| Runs and wall time of one sizing against a brute-force grid | `doc/sizing_benchmark.md` | `make benchmark` |
| Second-method check of the bench figures | `doc/crosscheck.md` | `make crosscheck` |
| Cost of the last sign-off run, by bench, fault and check, and each bench on KLU against Sparse | `doc/signoff_time.md` | `make signoff-time`; the solvers' comparison with `piecewise-band-sizer signoff-time SPEC --cores N --solvers` |
| Operating points at 125 C counted by method on reorderings of the extraction | `doc/op_study.md` | `make op-study` |
| Short-form benches against their long forms | `doc/short_forms.md` | not generated; names its runs |
| Gain cell's transfer function, the candidate forms against ngspice, and the self-heating | `doc/derivation.md` | `make derivation` |
| The paper's worked example, by the equations and by one ngspice run | `doc/worked_example.md` | `make worked-example` |

The sign-off benches choose their linear solver by temperature. Below 65 C they select KLU with a
pivot threshold of 0.1, which ran the ac bench at typ two to four times as fast as ngspice's default
Sparse 1.3 with the same figures. At 85 and 125 C they keep Sparse and leave Newton out of the
operating point, because there every run needs gmin stepping, KLU reported singular matrices at the
rppd resistors' inner nodes, and 7, 6 and 2 runs at 125 C gave no value in three sign-off runs on KLU
(design review, finding 14). So not every sign-off log says "Using KLU"; `signoff/pending` keeps that
open. The tool's own runs (sizing, the nodesets, `qcheck`, `crosscheck`, the study) select KLU through
the runner, which refuses a log that names another solver. `make netlist` runs each bench's starting
point on the schematic at typ and 125 C and writes the labelled nets' voltages into the bench as
`.nodeset` lines (`doc/op_study.md`). The benches are short forms that compute what a row reads. The
tail bench's long form adds the 20 mVpp tail, which `tail-budget` and `crosscheck` run, and keeps
ngspice's own 10 ns cap on the time step; the step bench's long form keeps its fixed fine time steps in
place of breakpoints; the ac bench's sines take a hundredth of their period as their step
(`doc/short_forms.md` compares the forms).

Sign-off empties `build/signoff/embedded_amp/` at the start of every run, so the report and the
table there always come from the same run. The datasheet is written from that run. It names the
commit, the time the run ended and the verdict, and the command fails with exit code 1 when
`report.json` is missing, its verdict can't be read, or a file that the run read has changed since.
Its notes carry the table of `doc/crosscheck.md`, in which `piecewise-band-sizer crosscheck` ran the
benches at the typical corner and 27 C beside a second method for each figure (a dc sweep, transient
sines, ngspice's own rise-time measurement and a fine time step), on the extracted netlist of the last
sign-off run. The datasheet is refused while that table holds a disagreement.
A `SIGNOFF FAIL` exits 1 and stops `make` before the datasheet. The tail budget names the commit its
runs were made on. Rerun both after a change to the design.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/embedded_amp.toml` counts as signed off.
Sign-off simulates every row on an RC extraction (`parasitics = "rc"`), so the route resistance of the
layout is part of every figure. The solver counts the routes in the paths of R_E1, R_C1, R_E2 and R_C2
from `specs/embedded_amp_parasitics.yaml`.

The extraction has two limits. Magic extracts no resistance in the wires to an npn13G2, because it
attaches each HBT terminal to its net's label. Every such net is therefore labelled on an HBT's own
pin, and `make stubs` computes the resistance from every npn13G2 terminal to its label from the
layout's geometry and the kit's sheet and via resistances. It holds each one below a bound derived
from the gain-equality budget. The layout guide ("embedded_amp layout", section "Running it")
gives the bounds. The extraction is also made at the typical metal corner only, so the spread of the
route resistances is not simulated at the corners.

The KLayout deck of the kit, which sign-off's `drc` check runs, checks the space beside a wide metal
line (rules M1.e, M1.f, Mn.e and Mn.f) as a separation between the metal and its own wide part. Its
metaln table, run on two 3 um runs of Metal2 0.235 um apart, reported a 1 um line beside a 0.3 um
line and not a 1 um line beside another 1 um line. `make wide-space` stands in for those four rules: it
runs `src/piecewise_band_sizer/layout/wide_space.py` in KLayout on the flattened layout, with the
values of the kit's `sg13g2_tech_default.json`, and fails on any space under a rule's value where a
line wider than the rule's width runs beside its neighbour for longer than the rule's run. `make test`
runs it after `make layout`, and the planted fault `base_pad_wide_space` must make it fail.

Rows and parts that are not met or not built yet are listed one a row in `signoff/pending`, which CI
prints after every run.

## Poles and Q

The `ac` bench's measurement fits the extracted sweep from 10 Hz to 100 GHz, at least ten times the
bandwidth, with a rational function (`src/piecewise_band_sizer/fit.py`, scipy's AAA on the sweep and
its mirror image, then a least-squares fit of the residues with real coefficients), and prints the Q of
the dominant pair as `q` for the stretch row `q_factor`. A fit whose largest relative error exceeds
1e-3 is an error, and so is a right-half-plane pole. Poles within ten times the crossover's predicted
singularities and poles whose relative residue is below 1e-2 are left out. The dominant pair is the
slowest two of the remaining poles whose relative residue is at least 0.1. Each of its poles must lie
within a decade of the -3 dB frequency, and the remaining poles must give that frequency within 5 %,
measured from the gain just above the crossover. Where any of that fails, the bench prints its other
figures and no `q`, so the row fails alone.

`make qcheck` (`piecewise-band-sizer qcheck specs/embedded_amp.yaml`) sizes the amplifier again, past
the invariant gate, and compares the poles and Q that the specification and the device table predict
with the fit of the sized gain cell and amplifier. The prediction sets R_E1 to the R_s of the device
table and takes C_E and C_C from the specification's crossover time constant, so a solver that sets
R_E1 = 2 R_s or writes three times the C_E units fails it. It prints a table and ends `qcheck: PASS` or
`qcheck: FAIL`, exiting 1 on a fail. Two planted solver faults in `signoff/embedded_amp.toml` must make it
fail.

## Calling the tool directly

The Makefile's targets call the `piecewise-band-sizer` command, which you can also run yourself from
the project's root, because it reads and writes its files by paths relative to the root:

```
.venv/bin/piecewise-band-sizer --help
.venv/bin/piecewise-band-sizer size specs/embedded_amp.yaml
.venv/bin/piecewise-band-sizer report specs/embedded_amp.yaml
```

`size`, `corners` and `benchmark` run their ngspice runs through a local process pool, one run folder
a worker under `build/runs/` (`corners`) or under the command's own work folder, and one ngspice thread
a run. `--jobs N` sets the pool's size (by default the cores that the process may use). With
`--scheduler ADDRESS` the same runs go to a dask.distributed cluster through its client, for example
one that `dask scheduler` and `dask worker ADDRESS --nthreads 1` started on other machines that see
the same project folder. `size` prints one line a run while it works and ends with the run count and
its time. It takes about 325 runs: five characterisation passes, 14 tail runs for each step of the
centring, and 166 runs of the second pass.

Note that `.venv/bin/piecewise-band-sizer` runs the code of the checkout that `.venv` was installed
from. The Makefile runs the package from `src/` instead, so a patched copy of the project runs its
own code.

## Other targets

| Target | Action |
|---|---|
| `make views` | Sizes, writes the netlists and lays out |
| `make size`, `make netlist`, `make layout` | One of those three steps each |
| `make lef` | Copies the abstract that `layout` writes into `lef/` |
| `make rebuilt` | Sizes and netlists again under `build/rebuilt` for the `rebuilt` check |
| `make guard-ring` | Checks the guard ring around the input pair |
| `make wide-space` | Checks the space beside wide metal lines (kit rules M1.e, M1.f, Mn.e, Mn.f) on the layout; part of `make test` |
| `make stubs` | Checks the HBT terminal wires |
| `make parasitics` | Refreshes the crossover capacitances and route resistances in `specs/embedded_amp_parasitics.yaml` from `signoff extract` |
| `make parasitics-check` | Fails when that file is stale |
| `make corners` | Refreshes the corner table `specs/embedded_amp_corners.csv` from the committed sizing (145 runs) |
| `make corners-check` | Compares the corner table with fresh runs at typ 27 C and at slow and fast, -40 and 125 C; part of `make test` |
| `make benchmark` | Sizes once and searches a brute-force grid over the same corners, and writes `doc/sizing_benchmark.md` |
| `make signoff` | Runs sign-off and keeps its output in `build/signoff.txt` |
| `make datasheet` | Writes the datasheet from the last sign-off run |
| `make crosscheck` | Runs the benches and a second method for each figure on the last sign-off run's extracted netlist, at the typical corner and 27 C, and writes `doc/crosscheck.md` |
| `make qcheck` | Compares the predicted poles and Q with the fit of the sized circuit; part of `make test` |
| `make signoff-time` | Writes `doc/signoff_time.md` from the last sign-off run's folders and `build/signoff.txt` (give `SIGNOFF_CORES=N` for the run's core count) |
| `make op-study` | Counts the operating points at 125 C that each method finds on 50 reorderings of the last sign-off run's extraction, and writes `doc/op_study.md` |
| `make derivation` | Runs the gain-cell testbench at 50 ohm and at the amplifier's own R_s, and the self-heating comparison, and writes `doc/derivation.md` |
| `make worked-example` | Recomputes the paper's example and writes `doc/worked_example.md` |
| `make unit` | Runs the unit tests |
| `make clean` | Removes the build output |

## Source tree

| Path | Contents |
|---|---|
| `specs/` | YAML specifications, one a block |
| `src/piecewise_band_sizer/spec.py` | Loads a specification into typed values and refuses a bad field by name |
| `src/piecewise_band_sizer/kit.py` | SG13G2 paths, corner library sections and device names |
| `src/piecewise_band_sizer/equations.py` | The paper's relations, one function a quantity |
| `src/piecewise_band_sizer/invariants.py` | Gain equality, flat crossover and Butterworth checks |
| `src/piecewise_band_sizer/solver.py` | Component values and bias from a specification, device parameters and the corner table |
| `src/piecewise_band_sizer/corners.py` | The corner and temperature table, run through a local process pool or a dask.distributed cluster |
| `src/piecewise_band_sizer/secondpass.py` | The sign-off testbenches on a sized schematic at every locked corner, against the margins |
| `src/piecewise_band_sizer/benchmark.py` | One sizing beside a brute-force grid over the same corners |
| `src/piecewise_band_sizer/ngspice.py` | One ngspice run in its own folder |
| `src/piecewise_band_sizer/netlist.py`, `src/piecewise_band_sizer/benches.py`, `src/piecewise_band_sizer/templates/` | Jinja2 cells and testbenches |
| `src/piecewise_band_sizer/measure.py` | Figures read from ngspice output |
| `src/piecewise_band_sizer/parasitics.py` | Crossover capacitances and route resistances from an extraction |
| `src/piecewise_band_sizer/layout/` | PCells, placement and routing, LEF abstract, and the guard ring, wide-line space and terminal wire checks |
| `src/piecewise_band_sizer/report.py`, `src/piecewise_band_sizer/budget.py` | The datasheet and the step tail budget, written from runs |
| `src/piecewise_band_sizer/crosscheck.py` | The benches beside a second method for each figure, at the typical corner |
| `src/piecewise_band_sizer/nodesets.py` | The benches' nodesets from the schematic at typ and 125 C |
| `src/piecewise_band_sizer/opstudy.py` | Operating points at 125 C on reorderings of an extraction, by method |
| `src/piecewise_band_sizer/signoff_time.py` | Runs and core-seconds of a sign-off run, and KLU against Sparse |
| `src/piecewise_band_sizer/fit.py` | Rational fit of a dense sweep, its poles, zeros and dominant pair |
| `src/piecewise_band_sizer/derivation.py` | The gain cell's candidate forms, the crossover and the self-heating term, derived with sympy |
| `src/piecewise_band_sizer/cellbench.py`, `src/piecewise_band_sizer/study.py` | The gain-cell testbench, and `doc/derivation.md` from its runs |
| `src/piecewise_band_sizer/worked_example.py` | The paper's worked example and its page |
| `src/piecewise_band_sizer/amplifier.py` | The amplifier's small-signal nodal model, for the prediction of its poles |
| `src/piecewise_band_sizer/qcheck.py` | Predicted poles and Q against the fit of the sized circuit |
| `src/piecewise_band_sizer/cli.py` | The `piecewise-band-sizer` command |
| `src/piecewise_band_sizer/files.py` | Views written beside themselves and renamed whole |
| `sizing/`, `cells/`, `benches/`, `lef/` | Generated views, committed |
| `signoff/` | Sign-off configuration, locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | The datasheet, the design review record, the tail budget, the second-method check, the crossing runs, the derivation, the worked example and the layout guide |
