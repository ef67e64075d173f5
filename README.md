# piecewise_band_sizer

`embedded_amp` is a split-band amplifier on the IHP SG13G2 open PDK, built after "A DC-to-2.3-GHz
Amplifier Using an 'Embedding' Scheme". Its gain cell embeds the high-frequency pair R_C1 and R_E1 in
the low-frequency pair R_C2 and R_E2, which C_C and C_E bypass, so that the gain stays flat from dc
through the crossover. The block contains its own input reference (`vref_in`), input and output
emitter followers and a 3-bit rppd trim of R_E1. The gain transistor is an npn13G2 with Nx = 8 at
3 mA, and the crossover time constant is 11 ns. This tool sizes the amplifier from
`specs/embedded_amp.yaml` at the typical corner, from operating points that ngspice gives for the
kit's devices, writes its netlists and layout, and the result is extracted and signed off at every
locked corner and temperature. The sensor that picks the trim code is not built yet, so every
testbench sets code 4.

The trim of R_E1 is three binary-weighted rppd branches in parallel with its main resistor, each
switched by an sg13_hv_nmos from t0, t1 or t2 at the C_E end. Series segments switched to short would
need steps of about 1.5 ohm, which is below an rppd's contact heads, and a switch's own resistance is
hundreds of ohms, so the branches are shunts and the switch resistance is part of each branch.

## Getting started

On a fresh machine you need only two commands. Both install the Python package and its dependencies
into `.venv` on the first run.

```
make        # size, write every view, lay out and run sign-off
make test   # unit tests, rebuild of netlists and layout, then sign-off
```

The flow needs these tools on `PATH` or in place:

| Tool | Used for |
|---|---|
| ngspice | Operating points, corner runs and testbenches |
| KLayout | PCells and DRC |
| Magic | Extraction with the kit's tech file |
| netgen | LVS |
| IHP SG13G2 PDK | Models and tech files, found at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| Python 3.11 or later | The package, with numpy, scipy, PyYAML, Jinja2, gdstk and pytest from PyPI |
| patch | Planted faults |
| `signoff` | The sign-off command (`signoff help`) |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/embedded_amp.toml` counts as signed off.
Sign-off simulates every row on an RC extraction (`parasitics = "rc"`), so the route resistance of the
layout is part of every figure, and the solver counts the routes in the paths of R_E1, R_C1, R_E2 and
R_C2 from `specs/embedded_amp_parasitics.yaml`.

The extraction has two limits. Magic extracts no resistance in the wires to an npn13G2: it attaches
each HBT terminal to its net's label. Every such net is therefore labelled on an HBT's own pin, and
`make stubs` computes the resistance from every npn13G2 terminal to its label from the layout's
geometry and the kit's sheet and via resistances, and holds it below a bound derived from the
gain-equality budget (`doc/layout.md` gives the bounds). The extraction is also made at the typical
metal corner only, so the spread of the route resistances is not simulated at the corners.
Figures that are not met yet are listed one a row in `signoff/pending`, which CI prints after every run.

## Source tree

| Path | Contents |
|---|---|
| `specs/` | YAML specifications, one a block |
| `src/piecewise_band_sizer/spec.py` | Loads a specification into typed values and refuses a bad field by name |
| `kit.py` | SG13G2 paths, corner library sections and device names |
| `equations.py` | The paper's relations, one function a quantity |
| `invariants.py` | Gain equality, flat crossover and Butterworth checks |
| `solver.py` | Component values and bias from a specification and device parameters |
| `ngspice.py` | One ngspice run in its own folder |
| `netlist.py`, `templates/` | Jinja2 cells and testbenches |
| `measure.py` | Figures read from ngspice output |
| `layout/` | PCells, placement and routing, guard ring check |
| `cli.py` | The `piecewise-band-sizer` command |
| `sizing/`, `cells/`, `benches/`, `lef/` | Generated views, committed |
| `signoff/` | Sign-off configuration, locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and outside files in `tests/fixtures/` |
| `report.py`, `budget.py` | The datasheet and the step tail budget, written from runs |
| `doc/` | The datasheet, the design review record, the tail budget, the crossing runs and the layout guide |

Other targets are `make size`, `make netlist`, `make layout`, `make lef` (copies the abstract that `layout` writes into `lef/`), `make views`, `make rebuilt` (sizes and
netlists again under `build/rebuilt` for the `rebuilt` check), `make guard-ring`, `make signoff`,
`make unit`, `make stubs` (the HBT terminal wires), `make parasitics` (refreshes the crossover capacitances and route
resistances in `specs/embedded_amp_parasitics.yaml` from `signoff extract`),
`make parasitics-check` (fails when that file is stale) and `make clean`. Every package the project needs could be had, so none is
replaced.

The datasheet (`doc/embedded_amp_datasheet.md`) is written by `piecewise-band-sizer report` from the last
`signoff run`, and the tail budget (`doc/tail_budget.md`) by `piecewise-band-sizer tail-budget`. Both
name the commit their runs were made on, so you rerun them after a change to the design.
