"""piecewise-band-sizer command line"""
from __future__ import annotations

import argparse
import errno
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path


from . import benches, budget, crosscheck, netlist, parasitics, report, solver
from .files import replaced
from .kit import Kit, KitError
from .ngspice import NgspiceError
from .spec import SpecError, load_spec

SIZING = Path("sizing/embedded_amp.yaml")
PARASITICS = Path("specs/embedded_amp_parasitics.yaml")
CORNER_TABLE = Path("specs/embedded_amp_corners.csv")
DEVICES = Path("build/layout/embedded_amp_devices.json")
GDS = Path("build/gds/embedded_amp.gds")
EXTRACTED = Path("build/extracted/embedded_amp.spice")
DATASHEET = Path("doc/embedded_amp_datasheet.md")
LEF = Path("build/lef/embedded_amp.lef")
TAIL_BUDGET = Path("doc/tail_budget.md")
CROSSCHECK = Path("doc/crosscheck.md")
SIGNED_NETLIST = Path("build/signoff/embedded_amp/netlists/embedded_amp.spice")
DERIVATION = Path("doc/derivation.md")
WORKED_EXAMPLE = Path("doc/worked_example.md")
BENCHMARK = Path("doc/sizing_benchmark.md")


def progress(text: str) -> None:
    print(text, flush=True)


# Outputs
def netlist_outputs(root: Path) -> list[tuple[Path, bool]]:
    root = Path(root)
    files = [root / "cells" / f"{netlist.CELL}.spice", root / DEVICES]
    files += [root / "benches" / f"{name}.sp" for name in benches.BENCHES]
    return [(path, False) for path in files]


def layout_outputs() -> list[tuple[Path, bool]]:
    made = [] if DEVICES.is_file() else netlist_outputs(Path("."))
    return made + [(DEVICES.parent, True), (GDS, False), (LEF, False)]


def outputs(arguments) -> list[tuple[Path, bool]]:
    """Every file (False) and work folder (True) that the command will write."""
    command = arguments.command
    if command == "size":
        return [(arguments.out or SIZING, False), (Path("build/size"), True)]
    if command == "netlist":
        return netlist_outputs(arguments.root or Path("."))
    if command == "layout":
        return layout_outputs()
    if command == "all":
        return [(SIZING, False), (Path("build/size"), True)] + netlist_outputs(Path(".")) + layout_outputs()
    if command == "parasitics":
        made = [] if GDS.is_file() else layout_outputs()
        return made if arguments.check else made + [(PARASITICS, False)]
    if command == "report":
        return [(DATASHEET, False)]
    if command == "benchmark":
        return [(BENCHMARK, False), (Path("build/benchmark"), True)]
    if command == "tail-budget":
        return [(TAIL_BUDGET, False), (Path("build/budget"), True)]
    if command == "crosscheck":
        return [(CROSSCHECK, False), (Path("build/crosscheck"), True)]
    if command == "qcheck":
        return [(Path("build/qcheck"), True)]
    if command == "derivation":
        return [(DERIVATION, False), (Path("build/derivation"), True)]
    if command == "worked-example":
        return [(WORKED_EXAMPLE, False), (Path("build/worked_example"), True)]
    if command == "op-study":
        from .opstudy import DOC, WORK
        return [(DOC, False), (WORK, True)]
    if command == "signoff-time":
        from .signoff_time import DOCUMENT, SOLVER_RUNS
        return [(DOCUMENT, False)] + [(SOLVER_RUNS, True)] * arguments.solvers
    return []


def require_writable(path: Path, folder: bool) -> None:
    """Refuse an output that cannot be written, before any work is done for it."""
    path = Path(path)
    if path.exists() and path.is_dir() != folder:
        code = errno.ENOTDIR if folder else errno.EISDIR
        raise OSError(code, "is a folder" if not folder else "is not a folder", str(path))

    # Find the folder that a new file or folder would be made in
    existing = path if folder and path.is_dir() else path.parent
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir():
        raise OSError(errno.ENOTDIR, f"cannot be made, because {existing} is a file", str(path))

    # Probe with a real file, because os.access answers yes to root on a read-only folder
    try:
        descriptor, probe = tempfile.mkstemp(dir=existing, prefix=".write-check.")
    except OSError as error:
        raise OSError(error.errno, f"cannot be written, because the folder {existing} takes no new file "
                                   f"({error.strerror})", str(path)) from None
    os.close(descriptor)
    os.unlink(probe)
    if path.is_file():
        try:
            os.close(os.open(path, os.O_WRONLY | os.O_APPEND))
        except OSError as error:
            raise OSError(error.errno, f"cannot be written ({error.strerror})", str(path)) from None


def one_line(error: OSError) -> str:
    names = " -> ".join(str(name) for name in (error.filename, error.filename2) if name is not None)
    text = f"{names}: {error.strerror}" if names and error.strerror else str(error)
    return " ".join(text.split())


def command_size(arguments) -> int:
    from . import corners
    spec = load_spec(arguments.spec)
    kit = Kit(name=spec.kit)
    values = parasitics.load(PARASITICS)
    table = corners.load_table(CORNER_TABLE, spec)
    progress(f"size: {arguments.spec}, parasitics from {PARASITICS} ({values['source']}), corner table "
             f"{CORNER_TABLE} ({len(table.rows)} points)")
    start = time.monotonic()
    out = getattr(arguments, "out", None) or SIZING
    jobs = getattr(arguments, "jobs", None) or len(os.sched_getaffinity(0))
    with corners.make_executor(jobs, getattr(arguments, "scheduler", None)) as executor:
        sizing = solver.solve(spec, kit, values, table, Path("build/size"), executor, progress)
    solver.write(sizing, out, str(arguments.spec), str(PARASITICS), str(CORNER_TABLE))
    figures = sizing["figures"]
    progress(f"size: wrote {out} in {time.monotonic() - start:.1f} s and {sizing['runs']} ngspice runs: "
             f"R_E1 {figures['whole_re1_ohm']:.2f} ohm, R_C1 {figures['rc1_ohm']:.2f} ohm, kappa "
             f"{figures['kappa']:.4f}, tau {figures['tau_c_s'] * 1e9:.2f} ns, VCE {sizing['bias']['vce_gain_v']:.3f} V")
    for row, result in sizing["second_pass"]["rows"].items():
        progress(f"size: second pass {row}: worst {result['worst']:.5g} at {result['corner']} {result['temp_c']:g} C")
    return 0


def command_netlist(arguments) -> int:
    spec = load_spec(arguments.spec)
    sizing = getattr(arguments, "sizing", None) or SIZING
    progress(f"netlist: {arguments.spec}, sizing from {sizing}")
    for path in netlist.write_all(sizing, spec, Path(getattr(arguments, "root", None) or ".")):
        progress(f"netlist: wrote {path}")
    return 0


def command_layout(arguments) -> int:
    if not DEVICES.is_file():
        command_netlist(arguments)
    from .layout import lef, place
    with replaced(GDS) as temporary:
        place.build(str(DEVICES), str(temporary))
    progress(f"layout: wrote {GDS}")
    with replaced(LEF) as temporary:
        lef.write(str(GDS), netlist.PORTS, str(temporary))
    progress(f"layout: wrote {LEF}")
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
    with replaced(PARASITICS) as temporary:
        parasitics.write(temporary, fresh, run)
    progress(f"parasitics: wrote {PARASITICS}")
    return 0


def command_report(arguments) -> int:
    with replaced(DATASHEET) as temporary:
        report.write(SIZING, Path("build/signoff/embedded_amp/spec"), temporary)
    progress(f"report: wrote {DATASHEET}")
    return 0


def command_tail_budget(arguments) -> int:
    spec = load_spec(arguments.spec)
    with replaced(TAIL_BUDGET) as temporary:
        budget.write(spec, netlist.load_sizing(SIZING), Kit(name=spec.kit), Path("build/budget"), temporary,
                     progress)
    progress(f"tail-budget: wrote {TAIL_BUDGET}")
    return 0


def command_crosscheck(arguments) -> int:
    spec = load_spec(arguments.spec)
    with replaced(CROSSCHECK) as temporary:
        _, agree = crosscheck.write(spec, netlist.load_sizing(SIZING), Kit(name=spec.kit), SIGNED_NETLIST,
                                    Path("build/crosscheck"), temporary, arguments.jobs, progress)
    if not agree:
        print(f"error: a bench figure disagrees with its second method; see {CROSSCHECK}", file=sys.stderr)
        return 1
    return 0


def command_qcheck(arguments) -> int:
    from . import qcheck
    spec = load_spec(arguments.spec)
    values = parasitics.load(PARASITICS)
    passed = qcheck.run(spec, arguments.spec, Kit(name=spec.kit), values, Path("build/qcheck"), progress)
    return 0 if passed else 1


def command_derivation(arguments) -> int:
    from . import study
    study.write_derivation(arguments.spec, SIZING, DERIVATION, Path("build/derivation"), progress)
    return 0


def command_worked_example(arguments) -> int:
    from . import worked_example
    worked_example.write(WORKED_EXAMPLE, Path("build/worked_example"), progress)
    return 0


def command_signoff_time(arguments) -> int:
    from . import signoff_time
    spec = load_spec(arguments.spec)
    command = f"piecewise-band-sizer signoff-time {arguments.spec}"
    command += f" --cores {arguments.cores}" * (arguments.cores is not None) + " --solvers" * arguments.solvers
    for option, value, default in (("--core", arguments.core, 2), ("--run", arguments.run, signoff_time.RUN),
                                   ("--printed", arguments.printed, signoff_time.PRINTED)):
        command += f" {option} {value}" * (value != default)
    try:
        kit_root = Kit(name=spec.kit).root if arguments.solvers else None
        signoff_time.write(signoff_time.DOCUMENT, arguments.run, arguments.printed, Path("."), signoff_time.CONFIG,
                           arguments.cores, command, arguments.solvers, kit_root, arguments.core, progress)
    except signoff_time.SignoffTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def command_op_study(arguments) -> int:
    from . import opstudy
    Kit(name=load_spec(arguments.spec).kit)
    try:
        return opstudy.command(arguments, progress)
    except opstudy.OpStudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def command_benchmark(arguments) -> int:
    from . import benchmark, corners
    spec = load_spec(arguments.spec)
    kit = Kit(name=spec.kit)
    values = parasitics.load(PARASITICS)
    table = corners.load_table(CORNER_TABLE, spec)
    commit = benchmark.commit()
    cores = len(os.sched_getaffinity(0))
    progress(f"benchmark: {arguments.spec} on {commit}, {arguments.jobs} runs at a time on {cores} cores")
    with corners.make_executor(arguments.jobs, arguments.scheduler) as executor:
        sized, brute = benchmark.run(spec, kit, values, table, Path("build/benchmark"), executor, arguments.jobs,
                                     arguments.rc1_step, progress)
    benchmark.write(BENCHMARK, benchmark.document(sized, brute, arguments.jobs, cores, arguments.rc1_step, commit))
    progress(f"benchmark: wrote {BENCHMARK}: the grid took {brute.runs / sized.runs:.1f} times the runs and "
             f"{brute.seconds / sized.seconds:.1f} times the wall time")
    if not benchmark.reached(sized, brute):
        print(f"error: the grid's least worst tail {brute.tail_pct:.4f} % is not within {benchmark.REACH_PCT:g} % "
              f"of the sizing's {sized.tail_pct:.4f} %; give a finer --rc1-step", file=sys.stderr)
        return 1
    return 0


def command_all(arguments) -> int:
    for step in (command_size, command_netlist, command_layout):
        step(arguments)
    return 0


def command_unbuilt(arguments) -> int:
    print(f"error: `{arguments.command}` is not built yet; signoff/pending lists it", file=sys.stderr)
    return 1


COMMANDS = {
    "size": (command_size, "solve the sizing over the corner table, centre it over the locked corners, check "
                           "every binding row there and write it; without --out this rewrites the committed view "
                           "sizing/embedded_amp.yaml"),
    "netlist": (command_netlist, "write cells/embedded_amp.spice, the device list and benches/*.sp from a "
                                 "sizing view"),
    "layout": (command_layout, "lay out build/gds/embedded_amp.gds from the device list"),
    "all": (command_all, "size, netlist and lay out"),
    "parasitics": (command_parasitics, "refresh specs/embedded_amp_parasitics.yaml from an extraction"),
    "tail-budget": (command_tail_budget, "write doc/tail_budget.md from tail runs of the schematic"),
    "trim": (command_unbuilt, "write the trim table from the sensor's readings"),
    "qcheck": (command_qcheck, "size past the invariant gate and compare the poles and Q predicted from the "
                               "specification with a fit of the sized gain cell and amplifier; ends qcheck: PASS "
                               "or qcheck: FAIL"),
    "derivation": (command_derivation, "run the gain-cell testbench and the thermal comparison, and write "
                                       "doc/derivation.md"),
    "worked-example": (command_worked_example, "recompute the paper's worked example with the equations and "
                                               "one ngspice run, and write doc/worked_example.md"),
    "report": (command_report, "write doc/embedded_amp_datasheet.md from the last sign-off run"),
    "crosscheck": (command_crosscheck, "compare the bench figures at the typical corner with a second method, "
                                       "on the last sign-off run's extracted netlist, and write doc/crosscheck.md"),
    "op-study": (command_op_study, "count the operating points at 125 C that each method finds on reorderings of "
                                   "an extracted netlist, and write doc/op_study.md"),
    "benchmark": (command_benchmark, "size once and search a brute-force grid over the same corners, and write "
                                     "the runs and wall time of both to doc/sizing_benchmark.md"),
    "signoff-time": (command_signoff_time, "write doc/signoff_time.md, the runs and core-seconds of the last "
                                           "sign-off run from its folders, and with --solvers its benches on KLU "
                                           "and on Sparse"),
}


# Corner table
def command_corners(arguments) -> int:
    from . import corners
    from .files import CommitError, commit_name
    spec = load_spec(arguments.spec)
    kit = Kit(name=spec.kit)
    sizing_path = arguments.sizing or SIZING
    out = arguments.out or corners.TABLE
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    start = time.monotonic()
    try:
        sizing = netlist.load_sizing(sizing_path)
        with corners.make_executor(jobs, arguments.scheduler) as executor:
            if arguments.check:
                table = corners.load_table(out, spec)
                progress(f"corners-check: {out} against fresh runs of {sizing_path}")
                passed = corners.run_check(spec, kit, sizing, table, executor, corners.RUNS, progress)
                return 0 if passed else 1
            points = corners.points()
            progress(f"corners: {len(points)} runs of {sizing_path}, {jobs if not arguments.scheduler else 'dask'} "
                     f"at a time")
            rows = corners.build_table(spec, kit, sizing, points, executor, corners.RUNS, progress)
        corners.write_table(out, rows, str(sizing_path), commit_name())
    except (corners.CornerError, NgspiceError, netlist.NetlistError, CommitError) as error:
        print(f"error: {error}", file=sys.stderr)
        if arguments.check:
            progress("corners-check: FAIL")
        return 1
    progress(f"corners: {len(points)} runs in {time.monotonic() - start:.1f} s, wrote {out}")
    return 0


def corners_arguments(sub) -> None:
    sub.add_argument("--sizing", type=Path, help=f"sizing view to simulate (default {SIZING})")
    sub.add_argument("--out", type=Path, help="corner table to write or check (default "
                                              "specs/embedded_amp_corners.csv)")
    sub.add_argument("--jobs", type=int, help="ngspice runs at a time in the local pool (default the CPU affinity)")
    sub.add_argument("--scheduler", help="address of a dask.distributed scheduler to run on instead")
    sub.add_argument("--check", action="store_true", help="compare the table with fresh runs at the extremes; "
                                                          "ends corners-check: PASS or corners-check: FAIL")


COMMANDS["corners"] = (command_corners, "write the device parameters of every corner, temperature and supply to "
                                        "specs/embedded_amp_corners.csv, or check it with --check")

def study_errors() -> tuple[type, ...]:
    from . import benchmark, cellbench, corners, derivation, fit, secondpass, study, worked_example
    return (study.StudyError, worked_example.WorkedExampleError, cellbench.CellBenchError,
            derivation.DerivationError, fit.FitError, corners.CornerError, secondpass.SecondPassError,
            benchmark.BenchmarkError)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="piecewise-band-sizer",
                                     description="Size, netlist and lay out the embedded amplifier on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        sub = commands.add_parser(name, help=text, description=text)
        # the worked example is the paper's own, so it reads no specification
        if name != "worked-example":
            sub.add_argument("spec", type=Path, help="specification YAML, e.g. specs/embedded_amp.yaml")
        if name == "size":
            sub.add_argument("--out", type=Path, help=f"sizing view to write (default {SIZING}, the committed "
                                                      f"view, which is rewritten)")
            sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                             help="ngspice runs at a time in the local process pool (default: the usable cores)")
            sub.add_argument("--scheduler", help="address of a dask.distributed scheduler to run on instead")
        if name == "benchmark":
            sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                             help="ngspice runs at a time in the local process pool (default: the usable cores)")
            sub.add_argument("--scheduler", help="address of a dask.distributed scheduler to run on instead")
            sub.add_argument("--rc1-step", type=float, default=0.002,
                             help="the grid's step of R_C1 as a share of its relation (default 0.002)")
        if name == "parasitics":
            sub.add_argument("--check", action="store_true",
                             help="only compare the committed file with a fresh extraction")
        if name == "netlist":
            sub.add_argument("--root", type=Path, help="folder to write cells/, benches/ and build/ under "
                                                       "(default the project's root)")
            sub.add_argument("--sizing", type=Path, help=f"sizing view to read (default {SIZING})")
        if name == "crosscheck":
            sub.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (default 4)")
        if name == "op-study":
            from .opstudy import add_arguments as op_study_arguments
            op_study_arguments(sub)
        if name == "signoff-time":
            from .signoff_time import add_arguments
            add_arguments(sub)
        if name == "corners":
            corners_arguments(sub)
    arguments = parser.parse_args(argv)
    try:
        for path, folder in outputs(arguments):
            require_writable(path, folder)
        return COMMANDS[arguments.command][0](arguments)
    except (SpecError, KitError, NgspiceError, solver.SolverError, netlist.NetlistError,
            parasitics.ParasiticsError, report.ReportError, budget.BudgetError, crosscheck.CrosscheckError,
            *study_errors()) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
