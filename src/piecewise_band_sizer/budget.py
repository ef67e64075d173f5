"""Step tail budget of the embedded amplifier"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path


from . import benches, measure, netlist, parasitics, report, solver
from .kit import Kit
from .ngspice import SIGNOFF_OPTIONS, NgspiceError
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


def case_deck(case: Case, spec, sizing: dict, kit: Kit, folder: Path, bench: str = "tail") -> str:
    """One bench's deck on the schematic with the routes lumped in, at the case's corner and temperature."""
    if case.ce_units:
        sizing = with_ce_units(sizing, case.ce_units)
    device_list = netlist.devices(sizing)
    context = netlist.bench_context(spec, sizing, device_list, long_form=True)
    if case.code is not None:
        context["trim_code"] = context["trim_code"] + case.code
    deck = benches.render_benches(context, folder / "decks")[benches.BENCHES.index(bench)].read_text()
    title, rest = deck.split("\n", 1)
    cell = solver.with_routes(netlist.render_cell(device_list, "sizing/embedded_amp.yaml"), sizing["figures"])
    if not case.self_heating:
        cell = without_self_heating(cell)
    return "\n".join([title] + kit.lib_lines(**case.corner)
                      + [f".temp {case.temp:g}", f".option {SIGNOFF_OPTIONS}", cell,
                         rest.replace("{vdd}", f"{spec.supply.nominal_v:g}")])


def run_case(case: Case, spec, sizing: dict, kit: Kit, folder: Path) -> dict[str, float]:
    ngspice_run(case_deck(case, spec, sizing, kit, folder), folder, [], kit.root)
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


def render(results: dict[str, dict[str, float]], sizing: dict, source: str, kappa: KappaBudget) -> str:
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
        f"The centring of R_C1 in the sizing view left a worst full-swing tail of "
        f"{sizing['figures']['centred_tail_pct']:.3f} % over the locked corners at -40 and 125 C on the schematic, "
        f"at {sizing['figures']['centred_tail_at']}. The sensor's trim table is meant to bring the temperature and HBT terms down toward "
        "half a trim step; the sensor is not built, so no run shows that yet.",
        "",
    ]
    lines += render_kappa(kappa, sizing)
    return "\n".join(lines)


def write(spec, sizing: dict, kit: Kit, folder: Path, out: Path, progress=print) -> Path:
    results = {}
    for case in CASES:
        results[case.name] = run_case(case, spec, sizing, kit, Path(folder) / case.name)
        progress(f"tail-budget: {case.name}: rising {results[case.name]['rise_signed']:+.3f} %, falling "
                 f"{results[case.name]['fall_signed']:+.3f} %")
    kappa = kappa_budget(spec, sizing, kit, folder, progress)
    progress(f"tail-budget: {len(CASES) + kappa.runs} ngspice runs ({len(CASES)} cases, {kappa.runs} for kappa)")
    Path(out).write_text(render(results, sizing, report.commit(), kappa))
    return Path(out)


# Kappa term by term

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN_OFFSET = 273.15
OPERATING_DEVICES = ("xq1", "xq2", "xq3")
OPERATING_QUANTITIES = ("gm", "ic", "beta", "gx", "cbe", "cbc")
OPERATING_MODEL = ("re", "rbx")
# R_C1's 5 nm grid is 0.13 ohm, and the centring stops at xatol 5e-4 of the relation's value
KAPPA_RESOLUTION = 0.0005
# the start of the tail window, 1 ns, as a frequency
TAIL_START_HZ = 1 / (2 * math.pi * 1e-9)
SHOWMOD = re.compile(r"^\s*(re|rbx)\s+([-+0-9.eE]+)\s*$")


@dataclass(frozen=True)
class Centring:
    name: str
    about: str
    self_heating: bool
    key: str


CENTRINGS = [
    Centring("measured", "full-swing tail, as built", True, "tail_pct"),
    Centring("isothermal", "full-swing tail, selft = 0", False, "tail_pct"),
    Centring("isothermal_small", "20 mVpp tail, selft = 0", False, "tail_small_pct"),
]


@dataclass(frozen=True)
class Centred:
    kappa: float
    rc1_ohm: float
    tail_pct: float
    evaluations: int


@dataclass(frozen=True)
class KappaBudget:
    sized: float
    centred: dict
    operating: dict
    isothermal_operating: dict
    load_f: float
    runs: int


def kappa_of(figures: dict) -> float:
    try:
        return solver.kappa_of(figures)
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise BudgetError(f"sizing view: figures cannot give kappa ({error!r})") from None


def sized_kappa(sizing: dict) -> float:
    figures = sizing.get("figures", {})
    if "kappa" in figures:
        value = figures["kappa"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.5 < value < 1.5:
            raise BudgetError(f"sizing view: figures.kappa must be a ratio near 1, got {value!r}")
        return float(value)
    return kappa_of(figures)


def least_run(tried: list) -> tuple:
    """The trial with the least tail; the first of equals."""
    try:
        return solver.least_tail(tried)
    except solver.SolverError:
        raise BudgetError("the centring made no run") from None


def centre(sizing: dict, figures_of, key: str, name: str, count: int = solver.CENTRING_RUNS) -> Centred:
    """Move R_C1 from the relation to the least worse-edge tail, by the search that solver.solve uses over its
    corners."""
    relation = sizing["figures"].get("rc1_relation_ohm")
    if isinstance(relation, bool) or not isinstance(relation, (int, float)) or not relation > 0:
        raise BudgetError(f"sizing view: figures.rc1_relation_ohm must be a resistance, got {relation!r}")

    def tail(scale: float) -> tuple[float, dict]:
        trial = solver.with_rc1(sizing, relation * scale)
        figures = figures_of(trial)
        value = figures.get(key) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{name}: no {key} at R_C1 = {trial['figures']['rc1_ohm']:.2f} ohm, got {value!r}")
        return value, trial["figures"]

    try:
        (_, least, figures), evaluations = solver.centre_search(tail, relation, name, count)
    except solver.SolverError as error:
        raise BudgetError(str(error)) from None
    return Centred(kappa_of(figures), figures["rc1_ohm"], least, evaluations)


class TailRuns:
    """Counted tail runs, one folder each, with R_C1 repeats taken from the runs already made."""

    def __init__(self, spec, kit: Kit, folder: Path, progress=print):
        self.spec, self.kit, self.folder, self.progress = spec, kit, Path(folder), progress
        self.made = {}

    def figures(self, sizing: dict, centring: Centring) -> dict[str, float]:
        rc1 = sizing["figures"]["rc1_ohm"]
        key = (centring.self_heating, round(rc1, 4))
        if key not in self.made:
            case = Case(centring.name, centring.about, TYPICAL, self_heating=centring.self_heating)
            folder = self.folder / f"centre{len(self.made)}"
            self.made[key] = run_case(case, self.spec, sizing, self.kit, folder)
            self.progress(f"tail-budget: centring run {len(self.made)} ({centring.name}): R_C1 {rc1:.2f} ohm, "
                          f"full swing {self.made[key]['tail_pct']:.4f} %, 20 mVpp "
                          f"{self.made[key]['tail_small_pct']:.4f} %")
        return self.made[key]


def operating_point(spec, sizing: dict, kit: Kit, folder: Path, self_heating: bool) -> dict[str, float]:
    """gm, I_C, beta, r_b and capacitances of the followers and the gain transistor at typ, 27 C."""
    case = Case("operating", "typ, 27 C", TYPICAL, self_heating=self_heating)
    deck = case_deck(case, spec, sizing, kit, folder, bench="op")
    probes = []
    for device in OPERATING_DEVICES:
        for quantity in OPERATING_QUANTITIES:
            probes += [f"let {device}_{quantity} = @q.xdut.{device}.qnpn13g2[{quantity}]",
                       f"print {device}_{quantity}"]
    probes += [f"showmod q.xdut.{device}.qnpn13g2 : {' '.join(OPERATING_MODEL)}" for device in OPERATING_DEVICES]
    head, tail = deck.rsplit(".endc", 1)
    wanted = [f"{device}_{quantity}" for device in OPERATING_DEVICES for quantity in OPERATING_QUANTITIES]
    try:
        run = ngspice_run(head + "\n".join(probes) + "\n.endc" + tail, folder, wanted, kit.root)
    except NgspiceError as error:
        raise BudgetError(f"operating point: {error}") from None
    values = dict(run.figures)

    # ohmic resistances from the model cards, in the order asked
    found = [(match.group(1), float(match.group(2))) for match in map(SHOWMOD.match, run.log.splitlines()) if match]
    if [key for key, _ in found] != list(OPERATING_MODEL) * len(OPERATING_DEVICES):
        raise BudgetError(f"operating point: showmod printed {' '.join(key for key, _ in found) or 'nothing'} in "
                          f"{folder}, not {' '.join(OPERATING_MODEL)} for each of {', '.join(OPERATING_DEVICES)}")
    for index, (key, value) in enumerate(found):
        values[f"{OPERATING_DEVICES[index // len(OPERATING_MODEL)]}_{key}"] = value
    return values


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN_OFFSET)


def emitter_gap_share(gm: float, ic: float, temp_c: float, whole_re1: float) -> float:
    """Share of R_C1 by which a relation on V_T/I_C sits below one on 1/gm."""
    if not (gm > 0 and ic > 0 and whole_re1 > 0):
        raise BudgetError(f"gm {gm!r} S, I_C {ic!r} A and R_E1 {whole_re1!r} ohm must be positive")
    return (1.0 / gm - thermal_voltage(temp_c) / ic) / whole_re1


def kappa_for(ratio: float, re1: float, re2: float) -> float:
    """kappa at which G_hf equals G_dc when the loading leaves the dc gain this share of the high-frequency gain.

    With G_hf = R_C1/R_E1 times a and G_dc = (R_C1 + R_C2)/(R_E1 + R_E2) times b, equality needs
    (R_C1/R_E1) / ((R_C1 + R_C2)/(R_E1 + R_E2)) = b/a, which is the ratio given here."""
    return ratio * re2 / (re2 + (1.0 - ratio) * re1)


def follower_input(operating: dict, prefix: str, frequency: float, load_ohm: float, load_f: float) -> complex:
    """Input impedance of an emitter follower: r_b + z_pi + (1 + gm z_pi) Z_E, with C_mu to ac ground beside it."""
    omega = 2 * math.pi * frequency
    gm = operating[f"{prefix}_gm"]
    r_pi = operating[f"{prefix}_beta"] / gm
    z_pi = r_pi / (1 + 1j * omega * r_pi * operating[f"{prefix}_cbe"])
    z_load = load_ohm / (1 + 1j * omega * load_ohm * load_f)
    z_emitter = operating[f"{prefix}_re"] + z_load
    inner = z_pi + (1 + gm * z_pi) * z_emitter
    if operating[f"{prefix}_cbc"] > 0 and omega > 0:
        inner = 1 / (1 / inner + 1j * omega * operating[f"{prefix}_cbc"])
    return operating[f"{prefix}_rbx"] + 1 / operating[f"{prefix}_gx"] + inner


def output_loading(operating: dict, figures: dict, load_ohm: float, load_f: float, frequency: float) -> dict:
    """The output follower across the collector node: gain kept at dc and at the given frequency, and kappa."""
    whole_rc1 = figures["whole_rc1_ohm"]
    dc_collector = whole_rc1 + figures["rc2_ohm"]
    input_dc = follower_input(operating, "xq3", 0.0, load_ohm, load_f)
    input_hf = follower_input(operating, "xq3", frequency, load_ohm, load_f)
    kept_dc = abs(input_dc / (input_dc + dc_collector))
    kept_hf = abs(input_hf / (input_hf + whole_rc1))
    return {"input_dc_ohm": abs(input_dc), "input_hf_ohm": abs(input_hf), "kept_dc": kept_dc, "kept_hf": kept_hf,
            "kappa": kappa_for(kept_dc / kept_hf, figures["whole_re1_ohm"], figures["re2_ohm"])}


def input_drive(operating: dict, figures: dict, bias_ohm: float) -> dict:
    """The input follower's drive: the part of its output resistance that the relation's rs/(beta + 1) leaves out.

    The solver counts the follower's r_E, 1/gm and source share in R_s but not R_B1 beside them."""
    base = operating["xq2_rbx"] + 1 / operating["xq2_gx"]
    drive = figures["rs_ohm"] - base
    beside = drive * bias_ohm / (drive + bias_ohm)
    left_out = (drive - beside) / (operating["xq2_beta"] + 1)
    re1, re2 = figures["whole_re1_ohm"], figures["re2_ohm"]
    ratio = ((re1 + re2) / (re1 + re2 - left_out)) / (re1 / (re1 - left_out))
    return {"drive_ohm": drive, "reflected_ohm": figures["rs_ohm"] / (operating["xq2_beta"] + 1),
            "left_out_ohm": left_out, "kappa": kappa_for(ratio, re1, re2)}


def kappa_budget(spec, sizing: dict, kit: Kit, folder: Path, progress=print) -> KappaBudget:
    folder = Path(folder)
    runs = TailRuns(spec, kit, folder / "kappa", progress)
    centred = {}
    for centring in CENTRINGS:
        centred[centring.name] = centre(sizing, lambda trial, c=centring: runs.figures(trial, c),
                                        centring.key, centring.name)
        progress(f"tail-budget: {centring.name} centring: kappa {centred[centring.name].kappa:.4f}, R_C1 "
                 f"{centred[centring.name].rc1_ohm:.2f} ohm, tail {centred[centring.name].tail_pct:.4f} % after "
                 f"{centred[centring.name].evaluations} trials, {len(runs.made)} runs so far")
    operating = operating_point(spec, sizing, kit, folder / "kappa" / "op", True)
    isothermal = operating_point(spec, sizing, kit, folder / "kappa" / "op_isothermal", False)
    return KappaBudget(sized_kappa(sizing), centred, operating, isothermal, spec.load_capacitance_f,
                       len(runs.made) + 2)


def render_kappa(kappa: KappaBudget, sizing: dict) -> list[str]:
    figures, resistors = sizing["figures"], sizing["resistors"]
    measured, isothermal, small = (kappa.centred[name] for name in ("measured", "isothermal", "isothermal_small"))
    operating, cool = kappa.operating, kappa.isothermal_operating
    temp = 27.0
    inverse_gm = 1 / operating["xq2_gm"]
    thermal = thermal_voltage(temp) / operating["xq2_ic"]
    gap = emitter_gap_share(operating["xq2_gm"], operating["xq2_ic"], temp, figures["whole_re1_ohm"])
    load = output_loading(cool, figures, resistors["rb3"]["ohm"], kappa.load_f, TAIL_START_HZ)
    drive = input_drive(cool, figures, resistors["rb1"]["ohm"])
    low, high = solver.CENTRING_BOUNDS
    if figures.get("centred_tail_at"):
        where = f"over the locked corners at -40 and 125 C (worst at {figures['centred_tail_at']})"
    else:
        where = "at typ and 27 C"

    # terms of kappa - 1
    terms = [
        ("The sizing's centring against typ, 27 C alone", kappa.sized - measured.kappa,
         "sizing view against the measured centring"),
        ("Self-heating", measured.kappa - isothermal.kappa, "measured against isothermal centring"),
        ("Compression and large-signal behaviour", isothermal.kappa - small.kappa,
         "isothermal against isothermal_small centring"),
        ("1/gm against V_T/I_C", 0.0, f"counted by the relation, which uses 1/gm (a relation on V_T/I_C would "
                                      f"sit {100 * gap:.2f} % lower)"),
        ("Output follower across the collector node", load["kappa"] - 1,
         "hand calculation, isothermal operating point"),
        ("Input follower's drive", drive["kappa"] - 1, "hand calculation, isothermal operating point"),
    ]
    residual = small.kappa - 1 - (load["kappa"] - 1) - (drive["kappa"] - 1)
    terms.append(("Residual of the isothermal small-signal centring", residual,
                  "isothermal_small centring less the two follower terms"))
    whole = kappa.sized - 1
    named = sum(value for _, value, _ in terms[:-1])
    if abs(residual) <= KAPPA_RESOLUTION:
        verdict = (f"It lies within the centrings' resolution of about {KAPPA_RESOLUTION:g}, so the hand "
                   "figures account for the small-signal part to that resolution.")
    else:
        verdict = (f"It is larger than the centrings' resolution of about {KAPPA_RESOLUTION:g} and is not "
                   "explained by any figure here.")

    lines = [
        "## Why kappa is below 1",
        "",
        "The gain equality R_C1/R_E1 = R_C2/R_E2 is written in whole resistances, so R_E1 counts the gain "
        "transistor's 1/gm, its ohmic r_E, the trim network and the routes. It leaves out self-heating, "
        "compression of the full swing and the followers' loading of the cell. The solver therefore centres the "
        f"measured full-swing tail {where} by moving R_C1 from the relation, "
        f"which gives kappa = (R_C1/R_E1)/(R_C2/R_E2) = {kappa.sized:.4f} in the sizing view (R_C1 "
        f"{figures['rc1_ohm']:.2f} ohm against the relation's {figures['rc1_relation_ohm']:.2f} ohm).",
        "",
        "Each centring below moves R_C1 alone at typ and 27 C, from "
        f"{low:g} to {high:g} times the relation's value, with scipy's bounded minimize_scalar "
        f"(xatol {solver.CENTRING_XATOL:g}, at most {solver.CENTRING_RUNS} runs), and minimises the worse edge "
        "of one tail of the tail testbench. Every trial is one run of the same deck as the cases above, in its "
        "own folder, and a trial at an R_C1 already run is taken from that run. R_C1 is drawn on a 5 nm grid, "
        f"so kappa is resolved to about {KAPPA_RESOLUTION:g}. A centring whose least tail lies at a bound is refused.",
        "",
        "| Centring | Tail minimised | kappa | R_C1 ohm | Least tail % | Trials |",
        "|---|---|---|---|---|---|",
    ]
    for centring in CENTRINGS:
        result = kappa.centred[centring.name]
        lines.append(f"| {centring.name} | {centring.about} | {result.kappa:.4f} | {result.rc1_ohm:.2f} | "
                     f"{result.tail_pct:.3f} | {result.evaluations} |")
    lines += [
        "",
        "The difference between the measured and the isothermal centrings is the self-heating term, and the "
        "difference between the two isothermal centrings is the large-signal term. What is left of "
        "kappa - 1 in the isothermal 20 mVpp centring is small-signal and is compared with the hand figures "
        "below.",
        "",
        "### 1/gm against V_T/I_C",
        "",
        f"An operating-point run of the same schematic at typ and 27 C gives the gain transistor "
        f"I_C = {operating['xq2_ic'] * 1e3:.4f} mA and gm = {operating['xq2_gm'] * 1e3:.3f} mS, so "
        f"1/gm = {inverse_gm:.3f} ohm against V_T/I_C = {thermal:.3f} ohm with V_T = kT/q = "
        f"{thermal_voltage(temp) * 1e3:.3f} mV. The gap of {inverse_gm - thermal:.3f} ohm is "
        f"{100 * gap:.2f} % of the whole R_E1 ({figures['whole_re1_ohm']:.2f} ohm), so a relation written with "
        f"V_T/I_C would place R_C1 {100 * gap:.2f} % below one written with 1/gm. The solver counts 1/gm "
        "(`solver.size` takes the transistor's share of R_E1 as 1/gm + r_E + R_s/(beta + 1) from the "
        "characterisation run), so the gap is inside the relation and adds nothing to kappa. Note that a "
        "centring on a V_T/I_C relation would have had to move R_C1 that much less.",
        "",
        "### The followers",
        "",
        "The output follower's input impedance lies across the collector node, which carries "
        f"R_C1 + R_C2 = {figures['whole_rc1_ohm'] + figures['rc2_ohm']:.1f} ohm at dc and the whole R_C1 of "
        f"{figures['whole_rc1_ohm']:.1f} ohm above the crossover, where C_C shorts R_C2. Its input impedance is "
        "Z_in = r_b + z_pi + (1 + gm z_pi) (r_E + R_B3 || C_L), with z_pi = (beta/gm) || C_be and C_bc from the "
        "base to ac ground. With the isothermal operating point of Q3 (gm = "
        f"{cool['xq3_gm'] * 1e3:.2f} mS, beta = {cool['xq3_beta']:.0f}, C_be = {cool['xq3_cbe'] * 1e15:.1f} fF, "
        f"C_bc = {cool['xq3_cbc'] * 1e15:.2f} fF, r_b = {cool['xq3_rbx'] + 1 / cool['xq3_gx']:.1f} ohm, "
        f"r_E = {cool['xq3_re']:.2f} ohm), R_B3 = {resistors['rb3']['ohm']:.1f} ohm and C_L = "
        f"{kappa.load_f * 1e15:.0f} fF, |Z_in| is {load['input_dc_ohm'] / 1e3:.0f} kohm at dc and "
        f"{load['input_hf_ohm'] / 1e3:.0f} kohm at {TAIL_START_HZ / 1e6:.0f} MHz, the start of the tail window. "
        f"The collector keeps {100 * load['kept_dc']:.3f} % of its gain at dc and {100 * load['kept_hf']:.3f} % "
        "at that frequency. Gain equality under this loading needs "
        "(R_C1/R_E1)/((R_C1 + R_C2)/(R_E1 + R_E2)) = b/a, with a and b the shares kept at high frequency and at "
        "dc, which gives kappa = r R_E2/(R_E2 + (1 - r) R_E1) with r = b/a, here "
        f"{load['kappa']:.5f}.",
        "",
        f"The input follower drives the cell from R_s = {figures['rs_ohm']:.2f} ohm, of which "
        f"{drive['reflected_ohm']:.3f} ohm appears in R_E1 through the gain transistor's "
        f"beta of {cool['xq2_beta']:.0f}. The relation counts that term. It leaves out only R_B1 "
        f"({resistors['rb1']['ohm']:.0f} ohm) beside the follower's {drive['drive_ohm']:.1f} ohm, which is "
        f"{drive['left_out_ohm'] * 1e3:.2f} mohm in R_E1 and gives kappa = {drive['kappa']:.5f}.",
        "",
        "### Term by term",
        "",
        "| Term | Change of kappa | Share of kappa - 1 % | From |",
        "|---|---|---|---|",
    ]
    # add 0.0 to print a share that rounds to zero without its sign
    lines += [f"| {name} | {value:+.5f} | {round(100 * value / whole, 1) + 0.0:.1f} | {origin} |"
              for name, value, origin in terms]
    lines += [
        f"| Sum, kappa - 1 of the sizing view | {whole:+.5f} | 100.0 | |",
        "",
        f"The named terms add up to {named:+.5f} against kappa - 1 = {whole:+.5f} of the sizing view. The "
        f"residual of {residual:+.5f} ({round(100 * residual / whole, 1) + 0.0:.1f} % of kappa - 1) is the part of the "
        f"isothermal small-signal centring (kappa {small.kappa:.4f}) that the followers' loading and the input "
        f"drive do not explain by hand. {verdict}",
        "",
        f"The kappa budget took {kappa.runs} ngspice runs, {kappa.runs - 2} tail runs for the three centrings "
        "and two operating points.",
        "",
    ]
    return lines
