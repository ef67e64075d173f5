"""piecewise-band-sizer command line"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from pathlib import Path


from . import budget, netlist, parasitics, report, solver
from .kit import Kit, KitError
from .ngspice import NgspiceError
from .spec import SpecError, load_spec

SIZING = Path("sizing/embedded_amp.yaml")
PARASITICS = Path("specs/embedded_amp_parasitics.yaml")
DEVICES = Path("build/layout/embedded_amp_devices.json")
GDS = Path("build/gds/embedded_amp.gds")
EXTRACTED = Path("build/extracted/embedded_amp.spice")
DATASHEET = Path("doc/embedded_amp_datasheet.md")
LEF = Path("build/lef/embedded_amp.lef")
TAIL_BUDGET = Path("doc/tail_budget.md")


def progress(text: str) -> None:
    print(text, flush=True)


def command_size(arguments) -> int:
    spec = load_spec(arguments.spec)
    kit = Kit(name=spec.kit)
    values = parasitics.load(PARASITICS)
    progress(f"size: {arguments.spec}, parasitics from {PARASITICS} ({values['source']})")
    start = time.monotonic()
    out = getattr(arguments, "out", None) or SIZING
    sizing = solver.solve(spec, kit, values, Path("build/size"), progress)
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
    from .layout import lef, place
    place.build(str(DEVICES), str(GDS))
    progress(f"layout: wrote {GDS}")
    progress(f"layout: wrote {lef.write(str(GDS), netlist.PORTS, str(LEF))}")
    return 0


def command_parasitics(arguments) -> int:
    if not GDS.is_file():
        command_layout(arguments)
    progress("parasitics: signoff extract signoff/embedded_amp.toml")
    result = subprocess.run(["signoff", "extract", "signoff/embedded_amp.toml"], capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        print(f"error: signoff extract exited {result.returncode}", file=sys.stderr)
        return 1
    fresh = {**parasitics.node_capacitance(EXTRACTED), **parasitics.route_resistances(EXTRACTED)}
    routes = ", ".join(f"{key[:-4]} {fresh[key]:.3f}" for key in parasitics.ROUTES)
    progress(f"parasitics: C_D {fresh['c_d_f'] * 1e15:.1f} fF, C_A {fresh['c_a_f'] * 1e15:.1f} fF, "
             f"routes in ohm: {routes}")
    if arguments.check:
        committed = parasitics.load(PARASITICS)
        sizing = netlist.load_sizing(SIZING)
        share = parasitics.parasitics_share_pct(committed, fresh, sizing["figures"])
        progress(f"parasitics: the fresh extraction moves the step tail by {share:.4f} % of the step "
                 f"against {parasitics.CROSSOVER_TAIL_SHARE_PCT:g} %")
        if share > parasitics.CROSSOVER_TAIL_SHARE_PCT:
            print(f"error: {PARASITICS} is stale: the fresh extraction moves the step tail by {share:.4f} % "
                  f"(more than {parasitics.CROSSOVER_TAIL_SHARE_PCT:g} %); run make parasitics and size again",
                  file=sys.stderr)
            return 1
        return 0
    run = f"signoff extract signoff/embedded_amp.toml on the layout of {SIZING}, {time.strftime('%Y-%m-%d')}"
    parasitics.write(PARASITICS, fresh, run)
    progress(f"parasitics: wrote {PARASITICS}")
    return 0


def command_report(arguments) -> int:
    out = report.write(SIZING, Path("build/signoff/embedded_amp/spec"), DATASHEET)
    progress(f"report: wrote {out}")
    return 0


def command_tail_budget(arguments) -> int:
    spec = load_spec(arguments.spec)
    out = budget.write(spec, netlist.load_sizing(SIZING), Kit(name=spec.kit), Path("build/budget"), TAIL_BUDGET,
                       progress)
    progress(f"tail-budget: wrote {out}")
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
    "parasitics": (command_parasitics, "refresh specs/embedded_amp_parasitics.yaml from an extraction"),
    "tail-budget": (command_tail_budget, "write doc/tail_budget.md from tail runs of the schematic"),
    "trim": (command_unbuilt, "write the trim table from the sensor's readings"),
    "qcheck": (command_unbuilt, "compare predicted poles and Q with a fit of the dense sweep"),
    "report": (command_report, "write doc/embedded_amp_datasheet.md from the last sign-off run"),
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
        if name == "parasitics":
            sub.add_argument("--check", action="store_true",
                             help="only compare the committed file with a fresh extraction")
        if name == "netlist":
            sub.add_argument("--root", type=Path, help="folder to write cells/, benches/ and build/ under "
                                                       "(default the project's root)")
    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command][0](arguments)
    except (SpecError, KitError, NgspiceError, solver.SolverError, netlist.NetlistError,
            parasitics.ParasiticsError, report.ReportError, budget.BudgetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
