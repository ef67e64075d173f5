"""Second pass over the locked corners"""
from __future__ import annotations

import math
import threading
from concurrent.futures import Executor, as_completed
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import benches, measure, netlist, nodesets
from .corners import LOCKED_CORNERS
from .kit import Kit, KitError
from .ngspice import KLU, SIGNOFF_OPTIONS, SPARSE, NgspiceError, parse_figures
from .ngspice import run as ngspice_run
from .solver import with_routes

EVERY_TEMP_C = (-40, 0, 27, 85, 125)
OP_TEMP_C = (-40, 27, 125)


class SecondPassError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    temps_c: tuple[int, ...]

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def key(self) -> str:
        return self.figure.split(".", 1)[1]


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"


# Binding rows of signoff/embedded_amp.limits.toml and signoff/embedded_amp.toml. The stretch rows
# (rise_time, q_factor) bind nothing. step_tail_mc is left out because it needs 40 mismatch samples
# a corner, which sign-off runs and this pass does not.
ROWS = (
    Row("gain_dc", "ac.gain_dc_db", 7.0, 9.0, "dB", EVERY_TEMP_C),
    Row("gain_deviation", "ac.gain_dev_db", None, 1.5, "dB", EVERY_TEMP_C),
    Row("bandwidth", "ac.bw_ghz", 4.0, None, "GHz", EVERY_TEMP_C),
    Row("supply_current", "step.isupply_ma", None, 8.0, "mA", EVERY_TEMP_C),
    Row("vce_max", "step.vce_max_v", None, 1.5, "V", EVERY_TEMP_C),
    Row("step_tail", "tail.tail_pct", None, 2.0, "%", EVERY_TEMP_C),
    Row("gain_vce_static", "op.vce_xq2_v", 0.8, 1.2, "V", OP_TEMP_C),
    Row("trim_network", "trim.trim_error_steps", None, 0.5, "steps", EVERY_TEMP_C),
    Row("full_swing", "tail.swing_vpp", 0.4, None, "Vpp", EVERY_TEMP_C),
    Row("full_swing_step", "step.swing_vpp", 0.4, None, "Vpp", EVERY_TEMP_C),
)
SKIPPED_ROWS = ("step_tail_mc",)
NOTES = ("step_tail_mc was not simulated: it takes 40 mismatch samples a corner, which only sign-off runs",)

# Locked corners, with the MOS corner of the bias devices and trim switches, as the corner table names them
CORNERS = tuple(Corner(name, mos, hbt=hbt, res=res, cap=cap) for name, (hbt, res, cap, mos) in LOCKED_CORNERS.items())
CORNER_BY_NAME = {corner.name: corner for corner in CORNERS}
BENCH_ORDER = ("op", "ac", "step", "tail", "trim")

# measure_ac reads the sizing for its q fit from measure.SIZING. Point it at the candidate's copy in
# the run folder for the call, under a lock because the name is shared by every thread of a process.
SIZING_LOCK = threading.Lock()
SIZING_COPY = "sizing.yaml"


def bench_keys(bench: str) -> list[str]:
    return [row.key for row in ROWS if row.bench == bench]


def runs_needed() -> list[tuple[str, str, int]]:
    """Every (bench, corner, temperature) that a binding row reads, corner by corner."""
    runs = []
    for corner in CORNERS:
        for bench in BENCH_ORDER:
            temps = sorted({temp for row in ROWS if row.bench == bench for temp in row.temps_c})
            runs += [(bench, corner.name, temp) for temp in temps]
    return runs


def run_folder(folder: Path, bench: str, corner: str, temp_c: float) -> Path:
    return Path(folder) / f"{bench}_{corner}_{temp_c:g}"


def bench_nodesets(spec, sizing: dict, folder: Path, progress=print) -> dict:
    """Each bench's nodesets for this sizing, found on its schematic at typ and 125 C as `make netlist` finds
    them for the committed benches."""
    device_list = netlist.devices(sizing)
    texts = benches.render_texts(netlist.bench_context(spec, sizing, device_list))
    cell = netlist.render_cell(device_list, "the second pass's candidate sizing")
    try:
        return nodesets.schematic_nodesets(texts, cell, nodesets.labelled_nodes(device_list, netlist.PORTS),
                                           Path(folder), progress)
    except nodesets.NodesetError as error:
        raise SecondPassError(f"nodesets: {error}") from None


def bench_solver(temp_c: float) -> str:
    """The linear solver that the bench's .control block selects at this temperature."""
    return KLU if temp_c < netlist.KLU_BELOW_C else SPARSE


def deck_text(spec, kit: Kit, sizing: dict, bench: str, corner: str, temp_c: float,
              starts: dict | None = None) -> str:
    """The sign-off bench on the schematic with its routes, at one corner and temperature."""
    if corner not in CORNER_BY_NAME:
        raise SecondPassError(f"unknown corner {corner!r}, expected one of {', '.join(CORNER_BY_NAME)}")
    if bench not in BENCH_ORDER:
        raise SecondPassError(f"unknown bench {bench!r}, expected one of {', '.join(BENCH_ORDER)}")
    libraries = CORNER_BY_NAME[corner]

    # render the bench and the cell for this sizing
    device_list = netlist.devices(sizing)
    context = netlist.bench_context(spec, sizing, device_list)
    context["nodesets"] = starts or {}
    texts = benches.render_texts(context)
    title, rest = texts[f"{bench}.sp"].split("\n", 1)
    cell = with_routes(netlist.render_cell(device_list, "the second pass's candidate sizing"), sizing["figures"])

    # put the corner's libraries and the temperature above the cell
    lines = kit.lib_lines(hbt=libraries.hbt, res=libraries.res, cap=libraries.cap, mos=libraries.mos)
    return "\n".join([title] + lines + [f".temp {temp_c:g}", f".option {SIGNOFF_OPTIONS}", cell,
                                        rest.replace("{vdd}", f"{spec.supply.nominal_v:g}")])


def measured(bench: str, folder: Path) -> dict[str, float]:
    """A finished run's figures, as the sign-off post scripts take them."""
    folder = Path(folder)
    if bench == "op":
        log = folder / "deck.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log} is missing")
        try:
            figures = parse_figures(log.read_text(), bench_keys("op"))
        except NgspiceError as error:
            raise measure.MeasureError(str(error)) from None
    elif bench == "ac":
        with SIZING_LOCK:
            saved = measure.SIZING
            measure.SIZING = folder / SIZING_COPY
            try:
                figures = measure.measure_ac(folder)
            finally:
                measure.SIZING = saved
    else:
        figures = measure.MEASUREMENTS[bench](folder)

    # require every figure a row reads, as a finite number
    for key in bench_keys(bench):
        value = figures.get(key)
        if value is None:
            raise measure.MeasureError(f"no figure {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasureError(f"figure {key} is not a finite number: {value!r}")
    return figures


def run_bench(spec, kit: Kit, sizing: dict, bench: str, corner: str, temp_c: float, folder: Path,
              starts: dict | None = None) -> dict[str, float]:
    """Run one bench at one corner and temperature in its own folder and measure it."""
    folder = Path(folder)
    where = f"{bench} at {corner} {temp_c:g} C in {folder}"
    try:
        deck = deck_text(spec, kit, sizing, bench, corner, temp_c, starts)
        folder.mkdir(parents=True, exist_ok=True)
        if bench == "ac":
            (folder / SIZING_COPY).write_text(yaml.safe_dump(sizing, sort_keys=False, width=100))
        ngspice_run(deck, folder, bench_keys(bench) if bench == "op" else [], kit.root,
                    solver=bench_solver(temp_c))
        return measured(bench, folder)
    except SecondPassError as error:
        raise SecondPassError(f"{where}: {error}") from None
    except (NgspiceError, measure.MeasureError, netlist.NetlistError, KitError, ValueError, KeyError,
            OSError) as error:
        raise SecondPassError(f"{where}: {type(error).__name__}: {error}") from None


def margin_left(row: Row, value: float) -> float:
    """Distance from the nearer limit, negative past it."""
    distances = []
    if row.min is not None:
        distances.append(value - row.min)
    if row.max is not None:
        distances.append(row.max - value)
    return min(distances)


def worst_of(row: Row, values: dict[tuple[str, int], float]) -> tuple[tuple[str, int], float]:
    """The (corner, temperature) and figure nearest the row's limits; the first of equals wins."""
    if not values:
        raise SecondPassError(f"{row.name}: no figure to judge")
    place = min(values, key=lambda where: margin_left(row, values[where]))
    return place, values[place]


def shortfall(row: Row, worst: float, margin: float) -> str | None:
    """What the worst figure misses, or None where it holds the margin."""
    if row.max is not None and worst > row.max - margin:
        return f"above the limit {row.max:g} {row.unit} less its margin {margin:g} {row.unit}"
    if row.min is not None and worst < row.min + margin:
        return f"below the limit {row.min:g} {row.unit} plus its margin {margin:g} {row.unit}"
    return None


def margins_of(spec) -> dict[str, float]:
    missing = [row.name for row in ROWS if row.name not in spec.signoff_margin]
    if missing:
        raise SecondPassError(f"signoff_margin gives no margin for {', '.join(missing)}")
    return {row.name: spec.signoff_margin[row.name] for row in ROWS}


def judge(figures: dict[tuple[str, str, int], dict[str, float]], margins: dict[str, float], runs: int) -> dict:
    """Worst figure of every row and the rows that miss their margin."""
    rows, misses = {}, []
    for row in ROWS:
        values = {(corner, temp): figures[(bench, corner, temp)][row.key]
                  for (bench, corner, temp) in figures if bench == row.bench and temp in row.temps_c}
        (corner, temp), worst = worst_of(row, values)
        rows[row.name] = {"figure": row.figure, "worst": worst, "corner": corner, "temp_c": temp,
                          "min": row.min, "max": row.max, "unit": row.unit, "margin": margins[row.name],
                          "left": margin_left(row, worst), "points": len(values)}
        missed = shortfall(row, worst, margins[row.name])
        if missed:
            misses.append(f"{row.name}: {worst:.4g} {row.unit} at {corner} {temp:g} C, {missed}")
    return {"rows": rows, "runs": runs, "notes": list(NOTES), "misses": misses}


def second_pass(spec, kit: Kit, sizing: dict, folder: Path, executor: Executor | None = None,
                progress=print) -> dict:
    """Simulate every binding row at every locked corner and temperature and refuse a miss."""
    margins = margins_of(spec)
    folder = Path(folder)
    runs = runs_needed()
    starts = bench_nodesets(spec, sizing, folder / "nodesets", progress)
    total = len(runs)

    # submit every run, or run them here one by one
    def arguments(run):
        bench, corner, temp = run
        return (spec, kit, sizing, bench, corner, temp, run_folder(folder, bench, corner, temp), starts)

    if executor is None:
        def finished():
            for run in runs:
                try:
                    yield run, run_bench(*arguments(run)), None
                except SecondPassError as error:
                    yield run, None, error
    else:
        futures = {executor.submit(run_bench, *arguments(run)): run for run in runs}

        def finished():
            for future in as_completed(futures):
                try:
                    yield futures[future], future.result(), None
                except SecondPassError as error:
                    yield futures[future], None, error

    # collect the figures, reporting each run as it ends
    figures, failures = {}, []
    for count, (run, result, error) in enumerate(finished(), start=1):
        bench, corner, temp = run
        label = f"second pass: run {count}/{total} {bench} {corner} {temp:g} C"
        if error is not None:
            failures.append(str(error))
            progress(f"{label}: error: {error}")
            continue
        figures[run] = result
        progress(f"{label}: " + ", ".join(f"{key} {result[key]:.4f}" for key in bench_keys(bench)))

    # refuse on any failed run, keeping the judgement of the runs that finished for the caller
    if failures:
        progress(f"second pass: {len(failures)} of {total} runs failed")
        error = SecondPassError(f"{len(failures)} of {total} second-pass runs failed:\n" + "\n".join(failures))
        try:
            error.result = judge(figures, margins, total + len(starts))
        except SecondPassError:
            error.result = None
        raise error

    # judge every row on its worst corner
    result = judge(figures, margins, total + len(starts))
    progress(f"second pass: {total} runs at {len(CORNERS)} corners, {len(ROWS) - len(result['misses'])} of "
             f"{len(ROWS)} binding rows held their margin; {'; '.join(NOTES)}")
    if result["misses"]:
        error = SecondPassError("the sizing misses its sign-off margin:\n" + "\n".join(result["misses"]))
        error.result = result
        raise error
    return result
