"""Sizing benchmark against a brute-force grid"""
from __future__ import annotations

import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from . import secondpass, solver
from .files import commit_name, replaced
from .spec import CHARACTERISED_C

# shares of the sizing's whole R_E1 and follower current, and the R_C1 step over the centring's bounds
GRID_RE1 = (0.97, 1.0, 1.03)
GRID_FOLLOWER = (0.97, 1.0, 1.03)
GRID_RC1_STEP = 0.002
# the grid must come this close to the sizing's worst tail, in percent of the step
REACH_PCT = 0.05
PROGRESS_EVERY = 200


class BenchmarkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Method:
    name: str
    runs: int
    seconds: float
    tail_pct: float
    where: str
    choice: str
    # the grid's least worst tail at each follower current and whole R_E1: (follower share, R_E1 share,
    # least worst tail in %, where, R_C1 in ohm)
    slices: tuple = ()


def rc1_scales(step: float) -> list[float]:
    low, high = solver.CENTRING_BOUNDS
    if not step > 0:
        raise BenchmarkError(f"the R_C1 step {step:g} does not divide the centring's bounds {low:g} to {high:g}")
    count = int(round((high - low) / step))
    if count < 1 or abs(count * step - (high - low)) > 1e-9:
        raise BenchmarkError(f"the R_C1 step {step:g} does not divide the centring's bounds {low:g} to {high:g}")
    return [round(low + index * step, 9) for index in range(count + 1)]


def grid_run(spec, kit, trial: dict, corner: str, temp_c: float, folder: Path) -> float:
    """One tail run of the grid; its folder goes at once, because the grid makes thousands."""
    tail = solver.step_tail(spec, kit, trial, corner, temp_c, folder)
    shutil.rmtree(folder, ignore_errors=True)
    return tail


def grid(spec, kit, parasitics: dict, spread: solver.Spreads, sizing: dict, folder: Path, executor,
         rc1_step: float, progress=print) -> Method:
    """Every grid point's worst tail over the centring's corners and temperatures, and the least of them."""
    start = time.monotonic()
    bias = sizing["bias"]
    nx2 = sizing["npn"]["q2"]["nx"]
    i2 = spec.gain_transistor.current_a
    v_nce = bias["v_e2_v"] - bias["i_gain_a"] * solver.drawn(sizing["resistors"]["re1"])
    whole = sizing["figures"]["whole_re1_ohm"]
    points = [(corner.name, temp) for corner in secondpass.CORNERS for temp in CHARACTERISED_C]
    scales = rc1_scales(rc1_step)

    # grid of sizings: characterise at each follower current, size at each whole R_E1, move R_C1
    trials = []
    runs = 0
    for follower_share in GRID_FOLLOWER:
        follower = bias["i_follower_a"] * follower_share
        devices = solver.characterise(kit, folder / f"follower_{follower_share:g}", spec.supply.nominal_v, i2, nx2,
                                      follower, i2 / nx2 * solver.REPLICA_NX, bias["v_in_v"], v_nce)
        runs += 1
        for re1_share in GRID_RE1:
            base = solver.size(spec, devices, parasitics, spread, whole_re1=whole * re1_share)
            relation = base["figures"]["rc1_ohm"]
            for scale in scales:
                trial = solver.with_rc1(base, relation * scale)
                trials.append((f"follower {follower * 1e3:.4f} mA, R_E1 {base['figures']['whole_re1_ohm']:.2f} ohm, "
                               f"R_C1 {trial['figures']['rc1_ohm']:.2f} ohm", trial, (follower_share, re1_share)))
    total = len(trials) * len(points)
    progress(f"benchmark: grid of {len(trials)} sizings ({len(GRID_FOLLOWER)} follower currents, {len(GRID_RE1)} "
             f"R_E1, {len(scales)} R_C1), {total} tail runs")

    # tail runs in the same order as the trials, each trial's corners together
    columns = [[], [], [], [], [], []]
    for index, (_, trial, _) in enumerate(trials):
        for corner, temp in points:
            for column, value in zip(columns, (spec, kit, trial, corner, temp,
                                               folder / "runs" / f"{index}_{corner}_{temp:g}")):
                column.append(value)
    tails = []
    results = executor.map(grid_run, *columns) if executor is not None else map(grid_run, *columns)
    best = None
    slices = {}
    for tail in results:
        tails.append(tail)
        runs += 1
        if len(tails) % len(points) == 0:
            trial_index = len(tails) // len(points) - 1
            worst, where = solver.worst_tail(tails[-len(points):], [f"{c} {t:g} C" for c, t in points])
            if best is None or worst < best[0]:
                best = (worst, where, trials[trial_index][0])
            label, trial, key = trials[trial_index]
            if key not in slices or worst < slices[key][0]:
                slices[key] = (worst, where, trial["figures"]["rc1_ohm"])
        if len(tails) % PROGRESS_EVERY == 0 or len(tails) == total:
            progress(f"benchmark: grid run {len(tails)}/{total}, least worst tail so far {best[0]:.4f} % "
                     f"({best[2]})")
    if best is None:
        raise BenchmarkError("the grid made no run")
    return Method("brute-force grid", runs, time.monotonic() - start, best[0], best[1], best[2],
                  tuple((key[0], key[1]) + slices[key] for key in sorted(slices)))


def run(spec, kit, parasitics: dict, table, folder: Path, executor, jobs: int, rc1_step: float = GRID_RC1_STEP,
        progress=print) -> tuple[Method, Method]:
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    # one sizing, as `size` makes it
    start = time.monotonic()
    sizing = solver.solve(spec, kit, parasitics, table, folder / "sizing", executor, progress)
    figures = sizing["figures"]
    sized = Method("sizing (corner-first solver)", sizing["runs"], time.monotonic() - start,
                   figures["centred_tail_pct"], figures["centred_tail_at"],
                   f"follower {sizing['bias']['i_follower_a'] * 1e3:.4f} mA, R_E1 {figures['whole_re1_ohm']:.2f} ohm, "
                   f"R_C1 {figures['rc1_ohm']:.2f} ohm")
    progress(f"benchmark: sizing took {sized.runs} runs and {sized.seconds:.1f} s, worst tail {sized.tail_pct:.4f} %")

    brute = grid(spec, kit, parasitics, solver.spreads(table, spec), sizing, folder / "grid", executor, rc1_step,
                 progress)
    progress(f"benchmark: grid took {brute.runs} runs and {brute.seconds:.1f} s, least worst tail "
             f"{brute.tail_pct:.4f} %")
    return sized, brute


def reached(sized: Method, brute: Method) -> bool:
    return brute.tail_pct <= sized.tail_pct + REACH_PCT


def document(sized: Method, brute: Method, jobs: int, cores: int, rc1_step: float, commit: str) -> str:
    points = len(secondpass.CORNERS) * len(CHARACTERISED_C)
    if brute.tail_pct <= sized.tail_pct:
        verdict = "is at or below the sizing's, so the grid is fine enough to reach it"
    elif reached(sized, brute):
        verdict = f"comes within {REACH_PCT:g} % of the step of the sizing's"
    else:
        verdict = f"does not come within {REACH_PCT:g} % of the step of the sizing's"
    lines = [
        "<!-- generated by piecewise-band-sizer benchmark (src/piecewise_band_sizer/benchmark.py) -->",
        "# Sizing benchmark",
        "",
        f"The solver sizes the amplifier from the corner table and then centres R_C1 on the worst step tail over "
        f"the {len(secondpass.CORNERS)} locked corners at {' and '.join(f'{t:g}' for t in CHARACTERISED_C)} C, "
        f"which takes a few hundred ngspice runs with its second pass. A brute-force grid over the same corners and "
        f"temperatures searches the free choices instead. Both ran side by side in one run of "
        f"`piecewise-band-sizer benchmark` on {commit}, with {jobs} runs at a time on {cores} cores.",
        "",
        "| Method | ngspice runs | Wall time | Worst tail | Where | Choice |",
        "|---|---|---|---|---|---|",
    ]
    for method in (sized, brute):
        lines.append(f"| {method.name} | {method.runs:,} | {method.seconds:.1f} s | {method.tail_pct:.4f} % | "
                     f"{method.where} | {method.choice} |")
    lines += [
        "",
        f"The grid took {brute.runs / sized.runs:.1f} times the runs and {brute.seconds / sized.seconds:.1f} times "
        f"the wall time of the sizing. Its least worst tail {verdict}.",
        "",
    ]
    own = [entry for entry in brute.slices if entry[0] == 1.0 and entry[1] == 1.0]
    if own:
        lines += [
            f"At the sizing's own follower current and whole R_E1 the grid's least worst tail is {own[0][2]:.4f} % "
            f"({own[0][3]}) at R_C1 {own[0][4]:.2f} ohm, against the sizing's {sized.tail_pct:.4f} %, a difference "
            f"of {sized.tail_pct - own[0][2]:+.4f} % of the step from the centring's search alone.",
            "",
        ]
    if brute.tail_pct < sized.tail_pct - REACH_PCT:
        lines += [
            f"The grid's least worst tail lies {sized.tail_pct - brute.tail_pct:.4f} % of the step below the sizing's, "
            f"at a follower current or whole R_E1 that the sizing does not search: the solver takes the whole R_E1 "
            f"from the compression budget and the follower current from R_s = R_E1, and centres R_C1 alone. The grid "
            f"judges the tail alone; whether its point meets the other rows (supply current, swing, the kit's MIM "
            f"area rule MIM.gR) was not run.",
            "",
        ]
    if brute.slices:
        lines += [
            "| Follower current share | Whole R_E1 share | Least worst tail | Where | R_C1 |",
            "|---|---|---|---|---|",
        ]
        lines += [f"| {entry[0]:g} | {entry[1]:g} | {entry[2]:.4f} % | {entry[3]} | {entry[4]:.2f} ohm |"
                  for entry in brute.slices]
        lines.append("")
    lines += [
        "## The grid",
        "",
        f"The grid crosses {len(GRID_FOLLOWER)} input follower currents ({', '.join(f'{s:g}' for s in GRID_FOLLOWER)} "
        f"of the sizing's), {len(GRID_RE1)} whole R_E1 ({', '.join(f'{s:g}' for s in GRID_RE1)} of the sizing's) and "
        f"R_C1 from {solver.CENTRING_BOUNDS[0]:g} to {solver.CENTRING_BOUNDS[1]:g} of each point's relation in steps "
        f"of {rc1_step:g}. Each point is sized by the same equations with that R_E1 and follower current, and its "
        f"worst full-swing tail is taken over the same {points} corners and temperatures as the centring. The grid "
        f"runs also count the {len(GRID_FOLLOWER)} characterisations of the follower currents. The sizing's runs count "
        f"its characterisation passes, the centring and the second pass over every binding row, so the grid does "
        f"less work a point than the sizing does in all.",
        "",
    ]
    return "\n".join(lines)


def write(path: Path, text: str) -> None:
    with replaced(path) as temporary:
        temporary.write_text(text)


def commit() -> str:
    return commit_name()
