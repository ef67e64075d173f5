# Operating points at 125 C

This file is written by `piecewise-band-sizer op-study specs/embedded_amp.yaml --netlist build/signoff/embedded_amp/netlists/embedded_amp.spice --reorderings 50 --methods baseline,continuation,nodeset,nodeset-typ,gminfactor:12,itl:12,source-steps:12` at commit 755f93c with uncommitted changes, from the extracted netlist `build/signoff/embedded_amp/netlists/embedded_amp.spice` (sha256 b67e8aa0b2942456). Run the same command to make it again. The rows of as-rendered come from `piecewise-band-sizer op-study specs/embedded_amp.yaml --netlist build/opstudy/signoff_full_embedded_amp.spice --reorderings 50 --methods as-rendered --add` at commit a99ebb0 with uncommitted changes, added to that run's.

## The study

Each sign-off bench is cut down to the operating point that its first analysis solves at 125 C, and that point is solved on up to 50 reorderings of the extracted netlist at each of the 7 corners of `signoff/embedded_amp.limits.toml`. A reordering shuffles the order of the extraction's elements and renames its internal nodes among themselves with a fixed seed, as Magic does from one extraction to the next. Seed 0 is the netlist as extracted. The ports and the nets labelled in the top cell (c1, c2, c3, d3, e1, e2, er1, er2, in, ncc, nce, out, t0, t1, t2, vcc, vref_in, vss) keep their names.

The deck's header is the one signoff writes for the corner (the kit's corner libraries and the bondpad library), with `.option klu reltol=1e-4 seed=1`, `.temp 125` and `.param vdd=3.3`. Each deck runs one analysis on one thread and prints the output voltage and the supply current. The sources are set to their values at the point, because `op` is run in place of each bench's own analysis:

| Bench | Point |
|---|---|
| ac | the first point of its dc sweep (vsig = -0.002 V) |
| step | the transient's start (t = 0) |
| tail | the transient's start (t = 0) |
| op | its first analysis (op) |
| trim | its first analysis (op) |

The step and tail points are the start of the transient (t = 0), which `tran` solves first. The step bench's own `op` comes before its transient and solves the same circuit as the op bench, so it is not run again here. The later operating points of each bench (the ac bench's `ac`, the step bench's small step, the trim bench's eight codes) are not counted.

ngspice reads the kit's `.spiceinit` in each run folder. Points whose decks are equal apart from the title line share one run, because ngspice on one thread gives equal decks equal results, so the 10010 points took 9908 runs. The op and trim decks are equal for every method that does not use the bench's own lines, so their counts repeat.

## Methods

Every method runs under KLU and keeps the ramped transient (`optran`) as its last resort.

| Method | What it does | Lines in `.control` |
|---|---|---|
| baseline | ngspice as the templates set it | `optran 1 1 1 100n 100u 2u` |
| continuation | a dc sweep of the temperature from 27 C in 7 C steps | `optran 1 1 1 100n 100u 2u`<br>`dc temp 27 125 7` |
| nodeset | nodesets on the labelled nets from the schematic at the same corner | `optran 1 1 1 100n 100u 2u` |
| nodeset-typ | nodesets on the labelled nets from the schematic at typ, at every corner | `optran 1 1 1 100n 100u 2u` |
| gminfactor | gmin stepped by a factor of 2 instead of 10 | `option gminfactor=2`<br>`optran 1 1 1 100n 100u 2u` |
| itl | ten times ngspice's iteration limits for the operating point and each step | `option itl1=1000 itl2=500`<br>`optran 1 1 1 100n 100u 2u` |
| source-steps | 40 fixed source steps in place of adaptive source stepping | `optran 1 1 40 100n 100u 2u` |
| as-rendered | each bench's own lines from .control to its first analysis | `(each bench's own)` |

A point is counted under the stage that found it: Newton, dynamic gmin stepping, true gmin stepping (ngspice 45 tries it when dynamic gmin stepping fails), spice3 gmin stepping, source stepping or the ramped transient. For the continuation the stage is the last one that any step of the sweep needed. A point is lost when every stage failed. A found point is odd when its output lies more than 1 mV from the median of every found point of its bench and corner, because the ramped transient can end on a state that is not the circuit's operating point.

## Counts

A method run on N reorderings has 35 N points (5 benches, 7 corners).

| Method | Reorderings | Newton | dynamic gmin | true gmin | spice3 gmin | source stepping | ramped transient | lost | odd | runs a point | CPU s a point |
|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline | 50 | 0 | 449 | 1177 | 0 | 0 | 14 | 110 | 0 | 1.00 | 2.61 |
| continuation | 50 | 1742 | 4 | 4 | 0 | 0 | 0 | 0 | 0 | 2.00 | 0.51 |
| nodeset | 50 | 0 | 439 | 1302 | 0 | 0 | 9 | 0 | 0 | 1.02 | 1.14 |
| nodeset-typ | 50 | 0 | 2 | 1736 | 0 | 0 | 12 | 0 | 0 | 1.00 | 1.28 |
| gminfactor | 12 | 0 | 0 | 418 | 0 | 0 | 0 | 2 | 0 | 1.00 | 1.74 |
| itl | 12 | 0 | 100 | 289 | 0 | 0 | 19 | 12 | 0 | 1.00 | 5.37 |
| source-steps | 12 | 0 | 107 | 287 | 0 | 0 | 6 | 20 | 0 | 1.00 | 2.25 |
| as-rendered | 50 | 0 | 0 | 1740 | 0 | 0 | 10 | 0 | 0 | 1.00 | 1.48 |

On the first 12 reorderings, which every method was run on:

| Method | Points | lost | odd |
|---|---|---|---|
| baseline | 420 | 20 | 0 |
| continuation | 420 | 0 | 0 |
| nodeset | 420 | 0 | 0 |
| nodeset-typ | 420 | 0 | 0 |
| gminfactor | 420 | 2 | 0 |
| itl | 420 | 12 | 0 |
| source-steps | 420 | 20 | 0 |
| as-rendered | 420 | 0 | 0 |

Lost points by bench:

| Method | ac | step | tail | op | trim |
|---|---|---|---|---|---|
| baseline | 4 | 7 | 7 | 46 | 46 |
| continuation | 0 | 0 | 0 | 0 | 0 |
| nodeset | 0 | 0 | 0 | 0 | 0 |
| nodeset-typ | 0 | 0 | 0 | 0 | 0 |
| gminfactor | 0 | 1 | 1 | 0 | 0 |
| itl | 0 | 0 | 0 | 6 | 6 |
| source-steps | 2 | 0 | 0 | 9 | 9 |
| as-rendered | 0 | 0 | 0 | 0 | 0 |

Lost points by corner:

| Method | typ | slow | fast | res_low_cap_high | res_high_cap_low | hbt_slow_res_low | hbt_fast_res_high |
|---|---|---|---|---|---|---|---|
| baseline | 4 | 0 | 10 | 96 | 0 | 0 | 0 |
| continuation | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| nodeset | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| nodeset-typ | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gminfactor | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| itl | 0 | 0 | 0 | 12 | 0 | 0 | 0 |
| source-steps | 1 | 0 | 0 | 19 | 0 | 0 | 0 |
| as-rendered | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

ngspice printed "The temperature limiting function received NaN" in 8155 of 10010 points.

## Choice

The method that loses the smallest share of its points, and among equals takes the fewest runs, is `as-rendered`. Its lines for the operating-point block of the templates are:

```
(each bench's own)
```

Note that ngspice starts every later `op`, `dc` or `tran` from its own initial guesses, so the continuation's point reaches a bench's analyses only as nodesets written by one run and read by a second. It is counted as two runs a point for that reason.

## Lost points

| Method | Bench | Corner | Seeds |
|---|---|---|---|
| baseline | ac | res_low_cap_high | 8, 49 |
| baseline | ac | typ | 8, 49 |
| baseline | op | res_low_cap_high | 0, 1, 2, 3, 4, 6, 7, 8, 10, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 36, 37, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49 |
| baseline | op | typ | 49 |
| baseline | step | fast | 20, 32, 35, 45, 48 |
| baseline | step | res_low_cap_high | 24, 32 |
| baseline | tail | fast | 20, 32, 35, 45, 48 |
| baseline | tail | res_low_cap_high | 24, 32 |
| baseline | trim | res_low_cap_high | 0, 1, 2, 3, 4, 6, 7, 8, 10, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 36, 37, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49 |
| baseline | trim | typ | 49 |
| gminfactor | step | res_low_cap_high | 6 |
| gminfactor | tail | res_low_cap_high | 6 |
| itl | op | res_low_cap_high | 1, 3, 4, 7, 9, 10 |
| itl | trim | res_low_cap_high | 1, 3, 4, 7, 9, 10 |
| source-steps | ac | res_low_cap_high | 8 |
| source-steps | ac | typ | 8 |
| source-steps | op | res_low_cap_high | 0, 1, 2, 3, 4, 6, 7, 8, 10 |
| source-steps | trim | res_low_cap_high | 0, 1, 2, 3, 4, 6, 7, 8, 10 |
