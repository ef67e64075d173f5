"""piecewise-band-sizer command line"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import netlist, solver
from .kit import Kit, KitError
from .ngspice import NgspiceError
from .spec import SpecError, load_spec

SIZING = Path("sizing/embedded_amp.yaml")
PARASITICS = Path("specs/embedded_amp_parasitics.yaml")
DEVICES = Path("build/layout/embedded_amp_devices.json")
GDS = Path("build/gds/embedded_amp.gds")


def progress(text: str) -> None:
    print(text, flush=True)


def load_parasitics(path: Path) -> dict:
    if not path.is_file():
        raise SystemExit(f"error: parasitics file {path} does not exist")
    data = yaml.safe_load(path.read_text())
    for key in ("c_d_f", "c_a_f", "source", "run"):
        if not isinstance(data, dict) or key not in data:
            raise SystemExit(f"error: {path} has no {key}")
    for key in ("c_d_f", "c_a_f"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 10e-12:
            raise SystemExit(f"error: {path}: {key} must be a capacitance from 0 to 10 pF, got {value!r}")
    return data


def command_size(arguments) -> int:
    spec = load_spec(arguments.spec)
    kit = Kit(name=spec.kit)
    parasitics = load_parasitics(PARASITICS)
    progress(f"size: {arguments.spec}, parasitics from {PARASITICS} ({parasitics['source']})")
    start = time.monotonic()
    out = getattr(arguments, "out", None) or SIZING
    sizing = solver.solve(spec, kit, parasitics, Path("build/size"), progress)
    solver.write(sizing, out, str(arguments.spec), str(PARASITICS))
    figures = sizing["figures"]
    progress(f"size: wrote {out} in {time.monotonic() - start:.1f} s: R_E1 {figures['whole_re1_ohm']:.2f} ohm, "
             f"R_C1 {figures['rc1_ohm']:.2f} ohm, tau {figures['tau_c_s'] * 1e9:.2f} ns, "
             f"VCE {sizing['bias']['vce_gain_v']:.3f} V")
    return 0


def command_netlist(arguments) -> int:
    spec = load_spec(arguments.spec)
    for path in netlist.write_all(SIZING, spec, Path(getattr(arguments, "root", None) or ".")):
        progress(f"netlist: wrote {path}")
    return 0


def command_layout(arguments) -> int:
    if not DEVICES.is_file():
        command_netlist(arguments)
    from .layout import place
    place.build(str(DEVICES), str(GDS))
    progress(f"layout: wrote {GDS}")
    return 0


def command_all(arguments) -> int:
    for step in (command_size, command_netlist, command_layout):
        step(arguments)
    return 0


def command_unbuilt(arguments) -> int:
    print(f"error: `{arguments.command}` is not built yet; signoff/pending lists it", file=sys.stderr)
    return 1


COMMANDS = {
    "size": (command_size, "solve the sizing at the typical corner and write sizing/embedded_amp.yaml"),
    "netlist": (command_netlist, "write cells/embedded_amp.spice, the device list and benches/*.sp"),
    "layout": (command_layout, "lay out build/gds/embedded_amp.gds from the device list"),
    "all": (command_all, "size, netlist and lay out"),
    "parasitics": (command_unbuilt, "refresh specs/embedded_amp_parasitics.yaml from an extraction"),
    "trim": (command_unbuilt, "write the trim table from the sensor's readings"),
    "qcheck": (command_unbuilt, "compare predicted poles and Q with a fit of the dense sweep"),
    "report": (command_unbuilt, "write the datasheet from the last sign-off run"),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="piecewise-band-sizer",
                                     description="Size, netlist and lay out the embedded amplifier on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        sub = commands.add_parser(name, help=text, description=text)
        sub.add_argument("spec", type=Path, help="specification YAML, e.g. specs/embedded_amp.yaml")
        if name == "size":
            sub.add_argument("--out", type=Path, help=f"sizing view to write (default {SIZING})")
        if name == "netlist":
            sub.add_argument("--root", type=Path, help="folder to write cells/, benches/ and build/ under "
                                                       "(default the project's root)")
    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command][0](arguments)
    except (SpecError, KitError, NgspiceError, solver.SolverError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
