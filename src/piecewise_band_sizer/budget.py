"""Step tail budget of the embedded amplifier"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import benches, measure, netlist, parasitics, report, solver
from .kit import Kit
from .ngspice import SIGNOFF_OPTIONS
from .ngspice import run as ngspice_run

LIMIT_PCT = 2.0


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    corner: dict
    temp: float = 27.0
    code: int | None = None
    self_heating: bool = True
    ce_units: int = 0


TYPICAL = {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt"}
CASES = [
    Case("typical", "as signed off, typ, 27 C", TYPICAL),
    Case("no_self_heating", "selft = 0 in every npn13G2", TYPICAL, self_heating=False),
    Case("code_down", "trim code one below the nominal", TYPICAL, code=-1),
    Case("code_up", "trim code one above the nominal", TYPICAL, code=+1),
    Case("cold", "typ, -40 C", TYPICAL, temp=-40.0),
    Case("hot", "typ, 125 C", TYPICAL, temp=125.0),
    Case("res_high_cap_low", "resistors wcs, capacitors bcs", dict(TYPICAL, res="wcs", cap="bcs")),
    Case("res_low_cap_high", "resistors bcs, capacitors wcs", dict(TYPICAL, res="bcs", cap="wcs")),
    Case("hbt_slow_res_low", "HBT wcs, resistors bcs, MOS sf", dict(TYPICAL, hbt="wcs", res="bcs", mos="sf")),
    Case("hbt_fast_res_high", "HBT bcs, resistors wcs, MOS fs", dict(TYPICAL, hbt="bcs", res="wcs", mos="fs")),
    Case("ce_minus_two", "two C_E units left out", TYPICAL, ce_units=-2),
    Case("ce_plus_one", "one C_E unit added", TYPICAL, ce_units=+1),
]


class BudgetError(RuntimeError):
    pass


def without_self_heating(cell: str) -> str:
    lines = []
    for line in cell.splitlines():
        if re.search(r"\snpn13G2\s", line):
            line += " selft=0"
        lines.append(line)
    return "\n".join(lines)


def ce_units(sizing: dict) -> int:
    capacitors = sizing.get("capacitors") if isinstance(sizing, dict) else None
    units = capacitors.get("ce_units") if isinstance(capacitors, dict) else None
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise BudgetError(f"sizing view: capacitors.ce_units must be a whole number of units, got {units!r}")
    return units


def with_ce_units(sizing: dict, offset: int) -> dict:
    """A copy of the sizing view with C_E moved by whole units."""
    units = ce_units(sizing)
    if units + offset < 1:
        raise BudgetError(f"sizing view: C_E has {units} units, so {offset:+d} leaves none")
    return dict(sizing, capacitors=dict(sizing["capacitors"], ce_units=units + offset))


def run_case(case: Case, spec, sizing: dict, kit: Kit, folder: Path) -> dict[str, float]:
    if case.ce_units:
        sizing = with_ce_units(sizing, case.ce_units)
    device_list = netlist.devices(sizing)
    context = netlist.bench_context(spec, sizing, device_list, long_form=True)
    if case.code is not None:
        context["trim_code"] = context["trim_code"] + case.code
    deck = benches.render_benches(context, folder / "decks")[2].read_text()
    title, rest = deck.split("\n", 1)
    cell = solver.with_routes(netlist.render_cell(device_list, "sizing/embedded_amp.yaml"), sizing["figures"])
    if not case.self_heating:
        cell = without_self_heating(cell)
    text = "\n".join([title] + kit.lib_lines(**case.corner)
                     + [f".temp {case.temp:g}", f".option {SIGNOFF_OPTIONS}", cell,
                        rest.replace("{vdd}", f"{spec.supply.nominal_v:g}")])
    ngspice_run(text, folder, [], kit.root)
    try:
        figures = measure.measure_tail_long(folder)
        figures["rise_signed"], figures["fall_signed"] = measure.edge_tails(folder / "tail_full.dat")
    except measure.MeasureError as error:
        raise BudgetError(f"{case.name}: {error}") from None
    return figures


def route_spread(sizing: dict, spread: float = 0.2) -> float:
    """Tail, in % of the step, of every route resistance moved together by the given share."""
    committed = {key: sizing["figures"][key] for key in parasitics.ROUTES}
    return max(parasitics.route_share_pct(committed, {key: value * scale for key, value in committed.items()},
                                          sizing["figures"]) for scale in (1 - spread, 1 + spread))


def edges(results: dict, name: str) -> tuple[float, float]:
    figures = results.get(name)
    values = tuple(figures.get(key) if isinstance(figures, dict) else None for key in ("rise_signed", "fall_signed"))
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{name}: no signed tail on both edges, got {figures!r}")
    return values


def shift(results: dict, name: str) -> float:
    """Largest change of either edge's full-swing tail against the typical case."""
    typical, other = edges(results, "typical"), edges(results, name)
    return max(abs(other[0] - typical[0]), abs(other[1] - typical[1]))


def crossover_slope(results: dict, sizing: dict) -> tuple[float, str]:
    """Largest change of the typical tail per % of C_E, in % of the step, and the case that gave it."""
    units = ce_units(sizing)
    slopes = [(shift(results, case.name) * units / (100 * abs(case.ce_units)), case.name)
              for case in CASES if case.ce_units]
    if not slopes:
        raise BudgetError("no case moves C_E")
    return max(slopes)


def render(results: dict[str, dict[str, float]], sizing: dict, source: str) -> str:
    typical = results["typical"]
    units = ce_units(sizing)
    slope, steepest = crossover_slope(results, sizing)
    lines = [
        f"<!-- generated by piecewise-band-sizer tail-budget (src/piecewise_band_sizer/budget.py) on {source} -->",
        "# Step tail budget",
        "",
        "The step tail is the largest departure from the final value, 1 ns to 10 us after a step, as a share "
        f"of the step. The limit is {LIMIT_PCT:g} %. Each case below is one ngspice run of the `tail` "
        "testbench (its full-swing and 20 mVpp transients) on the schematic (`cells/embedded_amp.spice`) "
        "with the layout's six route resistances lumped in, as the solver sizes it, one thread, trim code "
        f"{sizing['trim']['code']} and {units} C_E units unless the case says otherwise. The runs were made on "
        f"{source} with `piecewise-band-sizer tail-budget specs/embedded_amp.yaml`.",
        "",
        "| Case | Conditions | Rising % | Falling % | Worse % | 20 mVpp, worse % |",
        "|---|---|---|---|---|---|",
    ]
    for case in CASES:
        figures = results[case.name]
        lines.append(f"| {case.name} | {case.about} | {figures['rise_signed']:+.3f} | "
                     f"{figures['fall_signed']:+.3f} | {figures['tail_pct']:.3f} | {figures['tail_small_pct']:.3f} |")

    compression = abs(typical["tail_pct"] - typical["tail_small_pct"])
    terms = [
        ("Compression of the full swing", compression, "typical, full swing against 20 mVpp"),
        ("Self-heating", shift(results, "no_self_heating"), "typical against no_self_heating"),
        ("Half a trim step", max(shift(results, "code_down"), shift(results, "code_up")) / 2,
         "code_down and code_up"),
        ("Temperature at the fixed code", max(shift(results, "cold"), shift(results, "hot")), "cold and hot"),
        ("Resistor and capacitor corners",
         max(shift(results, "res_high_cap_low"), shift(results, "res_low_cap_high")),
         "res_high_cap_low and res_low_cap_high"),
        ("HBT corners", max(shift(results, "hbt_slow_res_low"), shift(results, "hbt_fast_res_high")),
         "hbt_slow_res_low and hbt_fast_res_high"),
        ("Crossover mismatch, for each % of C_E", slope,
         f"{steepest}, the larger change per % of C_E of ce_minus_two and ce_plus_one"),
    ]
    lines += [
        "",
        "A positive tail lies above the final value, after either edge, as a share of that edge's step. "
        "The terms are the largest change of either edge's tail against the typical case, except compression, "
        "which is the typical full-swing tail less the 20 mVpp tail, and the crossover mismatch, which is given "
        "for each % of C_E. The terms overlap (the HBT corners also "
        "move the resistors), so their sum is an upper bound, not a prediction.",
        "",
        "| Term | Share of the step % | From |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {value:.3f} | {origin} |" for name, value, origin in terms]
    lines += [
        "| Parasitics against the committed extraction | at most 0.25 | the limit of `make parasitics-check` |",
        f"| Route resistance 20 % off the typical extraction | {route_spread(sizing):.3f} | gain equality with "
        "every route of `specs/embedded_amp_parasitics.yaml` scaled by 0.8 and 1.2 (metal and contact corners, "
        "which the typical extraction does not simulate) |",
        "| Mismatch | see the `step_tail_mc` row | 40 fixed-seed samples in `signoff run` |",
        "",
        f"One C_E unit is {100 / units:.2f} % of C_E. Leaving two out moved the typical tail by "
        f"{shift(results, 'ce_minus_two'):.3f} % of the step and adding one by "
        f"{shift(results, 'ce_plus_one'):.3f} %. A C_E off its value moves the emitter side's crossover time "
        "constant away from the collector side's and leaves a slow doublet in the step response. The crossover "
        "mismatch term is the larger of the two changes, each divided by the share of C_E that moved.",
        "",
        f"The centring of R_C1 in the sizing view left {sizing['figures']['centred_tail_pct']:.3f} % at the "
        "typical corner. The sensor's trim table is meant to bring the temperature and HBT terms down toward "
        "half a trim step; the sensor is not built, so no run shows that yet.",
        "",
    ]
    return "\n".join(lines)


def write(spec, sizing: dict, kit: Kit, folder: Path, out: Path, progress=print) -> Path:
    results = {}
    for case in CASES:
        results[case.name] = run_case(case, spec, sizing, kit, Path(folder) / case.name)
        progress(f"tail-budget: {case.name}: rising {results[case.name]['rise_signed']:+.3f} %, falling "
                 f"{results[case.name]['fall_signed']:+.3f} %")
    Path(out).write_text(render(results, sizing, report.commit()))
    return Path(out)
