# embedded_amp layout

The layout of `embedded_amp` is generated from `build/layout/embedded_amp_devices.json`, which the netlister writes from the sizing view together with `cells/embedded_amp.spice`. Every device is an SG13_dev PCell (npn13G2, rppd, cmim, nmosHV, pmosHV, ptap1 and ntap1), so a change of sizes or unit counts only needs a rebuild.

## Floorplan

The devices are placed in two columns. The left column holds one row for each group in the order of the JSON file (bias, core, follower, cell, trim, ladder, output), and a long group wraps onto further rows. The right column holds the groups that contain only MIM capacitors, as an array of unit cells (about 68 um square in the current sizing view). The number of units in a row is chosen to give the smallest bounding box whose sides are no more than 3.5:1, so it changes with the unit count.

Inside a row the devices keep the JSON order. The ladder row therefore keeps the common-centroid interleave of the R_C2 and R_E2 units with a dummy at each end, 1 um apart, and both ends of each dummy are routed to vss. A resistor is mirrored when that lets its nets stay in a channel they already use, which turns the ladder into a local serpentine.

Q1 and Q2 (group core) sit inside a closed ptap ring of Activ, pSD, contacts and Metal1, tied to vss at its lower left corner. Every other HBT has a ptap1 beside it, and each HV transistor has its own body tap. A PMOS gets an ntap at each end to stay within the latch-up rule LU.a.

## Routing

`pcells.py` brings every terminal up to a Metal3 pad on the top or bottom edge of its device. Between two rows there is a channel of horizontal Metal2 tracks, one for each net, and a Metal3 stub runs from each pad to its track. The tracks are ordered so that a stub from the row below never meets a stub from the row above. A net that uses more than one channel gets a vertical Metal3 spine at the left edge of its column, and the nets that both columns use are joined by a channel above them. The vcc and vss tracks are 2 um wide and their spines 3 um. The MIM plates stay on Metal5 and TopMetal1, and `pcells.py` brings both plates down to Metal3.

Every port and every net on an HBT collector, base or emitter is labelled on its Metal2 track with datatype 25 in the top cell.

## Running it

You build the GDS from the project root with:

```
PYTHONPATH=src python -m piecewise_band_sizer.layout.place build/layout/embedded_amp_devices.json build/gds/embedded_amp.gds
```

From Python you can call `piecewise_band_sizer.layout.place.build(devices_json, out_gds)`. It runs `pcells.py` in `klayout -zz` with the SG13G2 technology, which writes `devices.gds` and `pins.json` beside the devices file, and then places and routes. KLayout and the PDK under `$PDK_ROOT` must be present, otherwise the build stops with an error.

To check the guard ring, run:

```
PYTHONPATH=src python -m piecewise_band_sizer.layout.guard_ring build/gds/embedded_amp.gds build/layout/embedded_amp_devices.json
```

It looks for a ring of p+ diffusion, with at least 8 contacts and a closed Metal1 loop, that encloses every device of group core without touching it. Without the devices file it checks Q1 and Q2. It exits with 1 and a message when the ring is missing, open or uncontacted, or when the GDS can't be read.

DRC, LVS and extraction are run by `signoff run signoff/embedded_amp.toml --only drc,lvs,pex`.

## Planted faults

Each patch under `tests/faults/` applies with `patch -p1` to the project root and breaks the layout generator in one way. Each is a `[[fault]]` entry in `signoff/embedded_amp.toml`, so every `signoff run` applies it to a copy of the project, rebuilds the GDS with `make layout` and requires the check below to fail.

| Patch | Change | Check that fails |
|---|---|---|
| `rc1_shorted_layout.patch` | Metal3 strap across R_C1 (c2 to ncc) | lvs |
| `follower_bias_open.patch` | No stub to terminal 1 of RB1 (e1 open) | lvs |
| `hbt_spacing_cut.patch` | Metal1 square 0.1 um from the collector strip of Q2 | drc (M1.b) |
| `guard_ring_removed.patch` | No ptap ring around Q1 and Q2 | guard ring check |

## Limits

A tripled C_E array (48 units, the planted fault of the sizing view) still builds and passes LVS, but DRC then reports MIM.gR, because the total MIM area exceeds the 174800 um2 recommended for a chip. That fault is judged on its spec rows, which are simulated on its extracted netlist. The channel router stops with an error if two nets need each other above and below in the same channel. This has not been seen with the current sizes.
