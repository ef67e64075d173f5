# embedded_amp layout

The layout of `embedded_amp` is generated from `build/layout/embedded_amp_devices.json`, which the netlister writes from the sizing view together with `cells/embedded_amp.spice`. Every device is an SG13_dev PCell (npn13G2, rppd, cmim, nmosHV, pmosHV, ptap1 and ntap1), so a change of sizes or unit counts only needs a rebuild. The block is signed off on an RC extraction, so the route resistance of every net is part of what the benches see, and the layout is drawn to keep it low where the gain relation feels it.

## Floorplan

The devices are placed in a column of rows on the left, from the bottom up: bias, follower, trim, ladder, core and output. The crossover capacitors C_E and C_C form two unit arrays on the right, C_E below and C_C above, with as many units a row as give the smallest bounding box no more than 3.5:1. The arrays are placed so that one C_E row lies level with R_E1.

The core holds Q1 and Q2 inside a closed ptap ring, R_E1 beside Q2's emitter outside the ring and R_C1 over Q2's collector outside the ring. Its wiring is drawn directly rather than through the channels:

| Net | Route |
|---|---|
| e2 | Q2's emitter bar on Metal2 to Metal4, straight into the lower terminal of R_E1 |
| e1 | Q1's emitter bar across the gap onto Q2's base pad on Metal2 |
| c2 | Q2's collector pad on Metal2 and Metal3 up over the ring into the lower terminal of R_C1 |
| nce, ncc | a stack from Metal1 to TopMetal1 on the far terminal of R_E1 and of R_C1, then a TopMetal1 strap (16 um and 10 um wide) into the array |
| vss | a stack from Metal1 to TopMetal2 on the ring's lower left corner, then a TopMetal2 strap to the bar under C_E |
| vcc | a stack from Metal3 to TopMetal2 on the top of the column's vcc spine, then a TopMetal2 strap to the bar over C_C |

Inside each array the top plates (TopMetal1) and the bottom plates (Metal5) of neighbouring units are joined across the gaps. The bottom plates of C_E meet a Metal5 bar below the array, stacked up to TopMetal2, and those of C_C a bar above it. The straps on the top metals cross the device column freely, but the generator refuses a strap that crosses another or the TopMetal1 plate of a bypass capacitor (CD1, CD3), because that shorts the bypass capacitor to the strap.

Each HBT terminal pad is grown 1 um beyond the kit's terminal strip, and each wide rppd terminal 0.6 um, so that the via arrays over them hold many cuts. The kit draws an HBT's emitter bar on Metal2 0.235 um above its base strip, so on Metal2 and Metal3 the base pad stops 0.24 um below the bar, the space that rule Mn.e asks beside a line wider than 0.39 um over a run of more than 1 um. A diode-connected HBT has its base joined to its collector on Metal2 beside the strips. Via arrays drawn over the same area keep 0.29 um from the cuts already placed, so overlapping arrays never merge.

## Routing

The other nets run as before, in channels of horizontal Metal2 tracks between the rows, with Metal3 stubs from the pads and Metal3 spines at the left edge. Tracks are 0.5 um wide for ordinary signals, 1.5 um for c2, 3 um for e1, e2, nce, ncc, out, er1, d3, c3 and the ladder's inner nets, and 4 um for vcc and vss. The c2 track is kept narrower than the other wide nets, because its capacitance sets the dominant pole.

## Labels

Every net that an npn13G2 terminal touches is labelled on the kit pin of its first HBT in the device list, on the pin's own metal. Magic attaches every npn13G2 terminal to its net's label and extracts no metal between them, so a label on the pin makes that stretch zero and leaves the rest of the route in the extraction. The labels of vss, nce and ncc sit on their landings in the core, and t0 to t2 on their tracks.

## Route resistance

The figures below are from `python -m piecewise_band_sizer.parasitics routes build/signoff/embedded_amp/netlists/embedded_amp.spice` on the RC extraction of `signoff run signoff/embedded_amp.toml` at commit 33604f8, from each net's label to every device terminal on the net, each terminal alone. The first layout's figures are from the same command on the RC extraction of that layout (commit c453a67).

| Net | Terminals | First layout, median and greatest (ohm) | This layout, median and greatest (ohm) |
|---|---|---|---|
| e2 | 5 | 79.0, 83.4 | 33.4, 34.1 (to the trim branches RT0 to RT2; R_E1 itself is 1.13) |
| c2 | 3 | 0, 43.9 | 0, 0.89 |
| e1 | 3 | 0, 52.2 | 0, 24.9 (to RB1) |
| nce | 38 | 166.2, 259.2 | 0.32, 30.4 (to a trim switch) |
| ncc | 11 | 70.3, 167.3 | 0.61, 4.63 (to the R_C2 ladder) |
| out | 2 | 10.5, 20.9 | 3.6, 7.3 |
| vcc | 93 | 29.4, 55.8 | 18.7, 41.8 |
| vss | 77 | 39.2, 1977 (substrate) | 4.3, 2951 (substrate) |

The solver reads six route resistances from `specs/embedded_amp_parasitics.yaml`, written by `make parasitics` from the same extraction: 1.13 ohm from Q2's emitter to R_E1, 0.89 ohm from Q2's collector to R_C1, 2.04 ohm and 4.17 ohm from the far ends of R_E1 and R_C1 through the arrays to vss and vcc, and 17.7 ohm and 35.8 ohm of routes and rppd contacts in the dc paths through the R_E2 and R_C2 ladders. The ladder figures are dominated by the contacts of its 13 short units, about 1 ohm a terminal in Magic's extraction. The solver draws each ladder's units so that they make up what its routes do not, so the whole R_C2/R_E2 stays the unit ratio (8/3), and the R_C2 and R_E2 units differ slightly in width and length.

On commit 1fd8996 `make layout` draws a cell of 667.4 um x 483.7 um, and the area figure of its `signoff run signoff/embedded_amp.toml` is 3.2285e+05 um2, against 238,730 um2 for the first layout, which routed every net through the channels.

## Running it

You build the GDS from the project root with `make layout`, or from Python with `piecewise_band_sizer.layout.place.build(devices_json, out_gds)`. It runs `pcells.py` in `klayout -zz` with the SG13G2 technology, which writes `devices.gds` and `pins.json` beside the devices file, and then places and routes. KLayout and the PDK under `$PDK_ROOT` must be present, otherwise the build stops with an error. Two KLayout PCell runs at once can collide in the kit's temporary files, so build one layout at a time.

`make guard-ring` checks the ring. It looks for a ring of p+ diffusion, with at least 8 contacts and a closed Metal1 loop, that encloses every device of group core without touching it.

`make stubs` checks the metal between each npn13G2 terminal and its net's label, which the extraction leaves out. It rasterises the metal and via layers around the pin and the label on a 0.05 um grid, with the kit's typical sheet and via resistances from the Magic extraction file, and solves for the resistance. The bounds come from the sizing view:

| Terminal | Bound | Reason |
|---|---|---|
| Q2 emitter (e2) | a quarter of the trim step (0.37 ohm) | adds straight to the whole R_E1 |
| Q2 collector (c2) | the same share of R_C1 (0.93 ohm) | the same relative change of R_C1 |
| Q1 emitter, Q2 base (e1) | 1 % of R_s (1.36 ohm) | adds to R_s |
| every other terminal | 10 ohm | at the output follower's 1 mA, 10 mV moves 1/gm of Q2 by about 0.14 ohm |

A terminal whose label lies more than 160 um away, or has no metal path to it, fails. On this layout every terminal passes, and the largest is Q2R's base at 64 % of its bound.

`make wide-space` checks the space beside wide metal lines, rules M1.e, M1.f, Mn.e and Mn.f, on the flattened layout with the values of the kit's `sg13g2_tech_default.json`. It runs `wide_space.py` in `klayout -zz`, prints a row a rule with the places under its space and the least space found, and ends `wide_space: PASS` or `wide_space: FAIL`. The kit's deck, which signoff's `drc` check runs, does not report two wide lines too close to each other, so this check stands in for those rules.

DRC, LVS and extraction are run by `signoff run signoff/embedded_amp.toml --only drc,lvs,pex`.

## Planted faults

Each patch under `tests/faults/` applies with `patch -p1` to the project root and breaks the layout generator in one way. Each is a `[[fault]]` entry in `signoff/embedded_amp.toml`, so every `signoff run` applies it to a copy of the project, rebuilds the GDS with `make layout` and requires the check below to fail.

| Patch | Change | Check that fails |
|---|---|---|
| `rc1_shorted_layout.patch` | Metal3 strap over R_C1 (c2 to ncc) | lvs |
| `follower_bias_open.patch` | No stub to terminal 1 of RB1 (e1 open) | lvs |
| `hbt_spacing_cut.patch` | Metal1 square 0.1 um right of the collector strip of Q2 | drc (M1.b) |
| `guard_ring_removed.patch` | No ptap ring around Q1 and Q2 | guard ring check |
| `base_pad_wide_space.patch` | Each HBT base pad on Metal2 and Metal3 up to the top of the base strip, 0.235 um from the emitter bar | wide-space check (M2.e, M3.e) |

## Limits

Magic extracts no resistance in the wires to an npn13G2, and its extraction is made at the typical metal corner only, so the metal and contact spread of the routes (about 20 % on the sheets, and more on the vias) is not simulated at the corners. A tripled C_E array (72 units, the planted fault of the sizing view) exceeds the 174,800 um2 of MIM that the kit recommends for a chip, so DRC reports MIM.gR for it. That fault is judged on its spec rows.
