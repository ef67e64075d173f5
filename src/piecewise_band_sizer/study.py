"""Gain cell and self-heating study"""
from __future__ import annotations

import math
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import sympy as sp
import yaml

from . import cellbench, crosscheck, derivation, fit, measure
from .files import CommitError, commit_name, replaced
from .kit import Kit, KitError
from .ngspice import NgspiceError
from .ngspice import run as ngspice_run
from .spec import SpecError, load_spec

GENERATOR = "piecewise-band-sizer derivation"
CELL_NETLIST = Path("cells/embedded_amp.spice")
AC_BENCH = Path("benches/ac.sp")

# a form matches when every fitted singularity has a predicted one this close and Q agrees this well
POLE_TOLERANCE = 0.15
Q_TOLERANCE = 0.08

# fitted poles within this share of 1/(2 pi rth cth) are the thermal doublet, and zeros within
# ZERO_PARTNER of a dropped pole go with it
THERMAL_SHARE = 0.25
ZERO_PARTNER = 0.10

# the sines below the bench's own, and the ambient step that gives dV_BE/dT at constant current
LOW_SINES_HZ = (1e5, 3e5)
PHI_STEP_K = 10.0

# largest gap between the isothermal .ac and its own sines for it to stand as the isothermal reference
ISOTHERMAL_AGREEMENT_DB = 0.002

# the slow band of the amplifier's fits
SLOW_TOP_HZ = 1e9

# a root whose imaginary part is below this share of its magnitude is real
REAL_SHARE = 1e-6

NPN_LINE = re.compile(r"^(X\S+) .* npn13G2 Nx=\d+$", re.M)
GAIN_TRANSISTOR = "XQ2"


class StudyError(RuntimeError):
    pass


# Inputs

@dataclass(frozen=True)
class Inputs:
    spec_path: Path
    sizing_path: Path
    kit_name: str
    paper_source_ohm: float
    nx: int
    current_a: float
    vce_v: float
    rs_ohm: float
    whole_re1_ohm: float
    fixed_re1_ohm: float
    re2_ohm: float
    whole_rc1_ohm: float
    rc2_ohm: float
    tau_e_s: float
    tau_c_s: float


SIZING_NUMBERS = {
    "current_a": "bias.i_gain_a", "vce_v": "bias.vce_gain_v", "rs_ohm": "figures.rs_ohm",
    "whole_re1_ohm": "figures.whole_re1_ohm", "fixed_re1_ohm": "figures.fixed_re1_ohm",
    "re2_ohm": "figures.re2_ohm", "whole_rc1_ohm": "figures.whole_rc1_ohm", "rc2_ohm": "figures.rc2_ohm",
    "tau_e_s": "figures.tau_e_s", "tau_c_s": "figures.tau_c_s",
}


def _lookup(tree, dotted: str, path: Path):
    node = tree
    for key in dotted.split("."):
        if not isinstance(node, dict) or key not in node:
            raise StudyError(f"{path}: {dotted} is missing")
        node = node[key]
    return node


def _positive_field(tree, dotted: str, path: Path) -> float:
    value = _lookup(tree, dotted, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{path}: {dotted} must be a positive number, got {value!r}")
    return float(value)


def load_inputs(spec_path: Path, sizing_path: Path) -> Inputs:
    spec_path, sizing_path = Path(spec_path), Path(sizing_path)
    try:
        spec = load_spec(spec_path)
    except SpecError as error:
        raise StudyError(str(error)) from None

    # read the sizing view
    try:
        sizing = yaml.safe_load(sizing_path.read_text())
    except OSError as error:
        raise StudyError(f"{sizing_path}: cannot read ({error.strerror or error})") from None
    except (UnicodeDecodeError, yaml.YAMLError) as error:
        raise StudyError(f"{sizing_path}: not a YAML sizing view ({error})") from None
    if not isinstance(sizing, dict):
        raise StudyError(f"{sizing_path}: must hold a mapping of sizing fields, got {type(sizing).__name__}")

    nx = _lookup(sizing, "npn.q2.nx", sizing_path)
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise StudyError(f"{sizing_path}: npn.q2.nx must be a whole number of at least 1, got {nx!r}")
    numbers = {name: _positive_field(sizing, dotted, sizing_path) for name, dotted in SIZING_NUMBERS.items()}
    if numbers["fixed_re1_ohm"] >= numbers["whole_re1_ohm"]:
        raise StudyError(f"{sizing_path}: figures.fixed_re1_ohm ({numbers['fixed_re1_ohm']:g} ohm) is not below "
                         f"figures.whole_re1_ohm ({numbers['whole_re1_ohm']:g} ohm)")
    return Inputs(spec_path=spec_path, sizing_path=sizing_path, kit_name=spec.kit,
                  paper_source_ohm=spec.source_resistance_ohm, nx=nx, **numbers)


class Runner:
    """Counts the ngspice runs and reports each one."""

    def __init__(self, progress, planned: int, root: Path | None = None):
        self.progress = progress
        self.planned = planned
        self.root = root
        self.count = 0

    def __call__(self, name: str, job):
        start = time.monotonic()

        # clear the run's folder, so that no file of an earlier run (a bench's sines) is read again
        if self.root is not None:
            shutil.rmtree(self.root / name, ignore_errors=True)
        result = job()
        self.count += 1
        self.progress(f"derivation: run {self.count} of {self.planned}, {name} done in "
                      f"{time.monotonic() - start:.1f} s")
        return result


# Fitted and predicted singularities

@dataclass
class Singularities:
    poles: list = field(default_factory=list)
    zeros: list = field(default_factory=list)
    thermal: list = field(default_factory=list)
    dropped: list = field(default_factory=list)
    above: int = 0


def upper(values) -> list[complex]:
    """Real values and the upper member of each conjugate pair, by magnitude."""
    kept = []
    for value in map(complex, values):
        if abs(value.imag) <= REAL_SHARE * abs(value):
            kept.append(complex(value.real, 0.0))
        elif value.imag > 0:
            kept.append(value)
    return sorted(kept, key=abs)


def cell_singularities(result: fit.Fit, thermal_hz: float, stop_hz: float) -> Singularities:
    """The fit's poles and zeros inside the sweep, with the thermal and low-residue doublets set apart."""
    found = Singularities()
    set_apart = []
    for pole, residue in result.modes:
        if pole.imag < 0:
            continue
        pole = upper([pole])[0]
        if abs(pole) > stop_hz:
            found.above += 1
        elif abs(abs(pole) / thermal_hz - 1) <= THERMAL_SHARE:
            found.thermal.append(("pole", pole))
            set_apart.append(pole)
        elif result.relative_residue(pole, residue) < fit.RESIDUE_FLOOR:
            found.dropped.append(("pole", pole))
            set_apart.append(pole)
        else:
            found.poles.append(pole)
    for zero in upper(result.zeros):
        if abs(zero) > stop_hz:
            found.above += 1
            continue
        partner = min(set_apart, key=lambda pole: abs(pole - zero), default=None)
        if partner is not None and abs(partner - zero) <= ZERO_PARTNER * abs(partner):
            kind = "thermal" if any(partner == p for _, p in found.thermal) else "dropped"
            getattr(found, kind).append(("zero", zero))
        else:
            found.zeros.append(zero)
    found.poles.sort(key=abs)
    return found


def miss(predicted: complex, fitted: complex) -> float:
    return abs(predicted - fitted) / abs(fitted)


def match(fitted: list, predicted: list) -> list[tuple]:
    """Each fitted value with the nearest unused predicted one, then any predicted value left over."""
    left = list(predicted)
    rows = []
    for value in fitted:
        nearest = min(left, key=lambda candidate: miss(candidate, value), default=None)
        if nearest is None:
            rows.append((value, None, math.inf))
            continue
        left.remove(nearest)
        rows.append((value, nearest, miss(nearest, value)))
    rows += [(None, value, math.inf) for value in left]
    return rows


def pair_q(poles: list) -> float | None:
    """Q of the lowest pole pair, from the upper members of a sorted list."""
    if not poles:
        return None
    if poles[0].imag != 0:
        return fit.pair_q((poles[0], poles[0].conjugate()))
    if len(poles) < 2:
        return None
    return fit.pair_q((poles[0], poles[1]))


@dataclass(frozen=True)
class Comparison:
    form: str
    poles: list
    zeros: list
    q_fitted: float | None
    q_predicted: float | None
    q_miss: float | None
    largest_miss: float
    matches: bool

    @property
    def missing(self) -> int:
        return sum(1 for row in self.poles + self.zeros if math.isinf(row[2]))

    @property
    def largest_found(self) -> float:
        finite = [row[2] for row in self.poles + self.zeros if not math.isinf(row[2])]
        return max(finite + [abs(self.q_miss) if self.q_miss is not None else 0.0])


def compare(form: str, prediction, found: Singularities, stop_hz: float) -> Comparison:
    predicted_poles = [p for p in upper(prediction.poles) if abs(p) <= stop_hz]
    predicted_zeros = [z for z in upper(prediction.zeros) if abs(z) <= stop_hz]
    poles = match(found.poles, predicted_poles)
    zeros = match(found.zeros, predicted_zeros)
    q_fitted = pair_q(found.poles)
    q_predicted = prediction.q
    q_miss = None if q_fitted is None or q_predicted is None else q_predicted / q_fitted - 1
    largest = max([row[2] for row in poles + zeros] + [abs(q_miss) if q_miss is not None else 0.0])
    q_agrees = (q_fitted is None and q_predicted is None) or (q_miss is not None and abs(q_miss) <= Q_TOLERANCE)
    agrees = all(row[2] <= POLE_TOLERANCE for row in poles + zeros) and q_agrees
    return Comparison(form=form, poles=poles, zeros=zeros, q_fitted=q_fitted, q_predicted=q_predicted,
                      q_miss=q_miss, largest_miss=largest, matches=agrees)


def matching_form(comparisons: dict[str, list[Comparison]]) -> str | None:
    """The form that matches in every run, and of several the one whose largest miss is least."""
    matching = [form for form, runs in comparisons.items() if all(run.matches for run in runs)]
    if not matching:
        return None
    return min(matching, key=lambda form: max(run.largest_miss for run in comparisons[form]))


# Cell runs

@dataclass(frozen=True)
class CellCase:
    name: str
    title: str
    rs_ohm: float
    whole_re1_ohm: float
    run: cellbench.CellRun
    fit: fit.Fit
    found: Singularities
    comparisons: dict
    narrow: Comparison


def narrow_cell(run: cellbench.CellRun) -> derivation.Cell:
    """The cell that the op's gx and cbc alone give, without rbx and the extrinsic capacitances."""
    devices = run.devices
    return derivation.Cell(source_ohm=run.cell.source_ohm, base_ohm=1.0 / devices["q2_gx"],
                           emitter_ohm=run.cell.emitter_ohm, ohmic_emitter_ohm=run.cell.ohmic_emitter_ohm,
                           gm_s=run.cell.gm_s, cpi_f=devices["q2_cbe"], cmu_f=devices["q2_cbc"], beta=run.cell.beta)


def cell_cases(kit: Kit, inputs: Inputs, folder: Path, runner: Runner) -> list[CellCase]:
    bias = {"nx": inputs.nx, "current_a": inputs.current_a, "vce_v": inputs.vce_v}

    # Probe the transistor at the bias first. Its op does not depend on the drawn resistors, because
    # the bench holds I_C and VCE, so the probe's r_b, r_E and 1/gm set the drawn values.
    probe = runner("cell_probe", lambda: cellbench.run_cell(
        kit, folder / "cell_probe", source_ohm=inputs.paper_source_ohm, emitter_ohm=inputs.paper_source_ohm,
        **bias))
    cases = []
    paper = inputs.paper_source_ohm
    for name, title, rs, re1 in (
            ("cell_paper", f"Paper case, R_s = R_E1 = {paper:g} ohm", paper, paper),
            ("cell_amplifier", "Amplifier case, its own R_s and R_E1", inputs.rs_ohm, inputs.whole_re1_ohm)):
        source, emitter = cellbench.drawn_values(probe.devices, rs, re1)
        run = runner(name, lambda: cellbench.run_cell(kit, folder / name, source_ohm=source, emitter_ohm=emitter,
                                                      **bias))
        result = fit.fit_sweep(run.frequency_hz, run.response)
        thermal_hz = 1 / (2 * math.pi * run.devices["rth"] * run.devices["cth"])
        found = cell_singularities(result, thermal_hz, cellbench.STOP_HZ)
        comparisons = {form: compare(form, derivation.predict(form, run.cell), found, cellbench.STOP_HZ)
                       for form in derivation.FORMS}
        narrow = compare("hybrid_pi", derivation.predict("hybrid_pi", narrow_cell(run)), found, cellbench.STOP_HZ)
        cases.append(CellCase(name, title, rs, re1, run, result, found, comparisons, narrow))
        runner.progress(f"derivation: {name}: fit error {result.error:.2e}, "
                        + ", ".join(f"{form} misses by up to {c.largest_found:.1%} with {c.missing} missing"
                                    for form, c in comparisons.items()))
    return cases


# Self-heating

def thermal_change_db(frequency_hz, *, phi_v_per_k: float, rth_k_per_w: float, cth_j_per_k: float, vce_v: float,
                      current_a: float, emitter_ohm, load_ohm) -> np.ndarray:
    """Gain change in dB that the derivation's electrothermal term gives, with complex emitter and load impedances."""
    values = {derivation.phi: phi_v_per_k, derivation.R_th: rth_k_per_w, derivation.C_th: cth_j_per_k,
              derivation.V_CE: vce_v, derivation.I_C: current_a}
    term = sp.lambdify((derivation.s, derivation.R_load), derivation.electrothermal_transfer().subs(values), "numpy")
    frequency = np.asarray(frequency_hz, dtype=float)
    delta = np.asarray(term(2j * math.pi * frequency, np.asarray(load_ohm, dtype=complex)), dtype=complex)
    emitter = np.asarray(emitter_ohm, dtype=complex)
    return 20 * np.log10(np.abs(emitter / (emitter + delta)))


def amplifier_impedances(inputs: Inputs, frequency_hz) -> tuple[np.ndarray, np.ndarray]:
    """Whole emitter impedance and the load outside the transistor, with C_E and C_C across R_E2 and R_C2."""
    omega = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    emitter_two = inputs.re2_ohm / (1 + omega * inputs.tau_e_s)
    collector_two = inputs.rc2_ohm / (1 + omega * inputs.tau_c_s)
    emitter = inputs.whole_re1_ohm + emitter_two
    load = inputs.whole_rc1_ohm + collector_two + (inputs.whole_re1_ohm - inputs.fixed_re1_ohm) + emitter_two
    return emitter, load


def isothermal_netlist(cell: str, rises: dict[str, float]) -> str:
    """The netlist with self-heating off and every npn13G2 held at its self-heated temperature."""
    names = NPN_LINE.findall(cell)
    if sorted(names) != sorted(rises):
        raise StudyError(f"the netlist's npn13G2 are {' '.join(names)}, the op gave rises for {' '.join(rises)}")

    def held(line: re.Match) -> str:
        return f"{line.group(0)} selft=0 dtemp={rises[line.group(1)]:.6g}"

    return NPN_LINE.sub(held, cell)


@dataclass(frozen=True)
class ThermalRow:
    hz: float
    sine_db: float
    ac_db: float
    isothermal_db: float
    predicted_db: float


@dataclass(frozen=True)
class CellHeating:
    """The gain cell's dc slope and .ac at 10 Hz over its .ac at 1 GHz, and the ratio the term predicts."""
    dc_ratio: float
    ac_ratio: float
    predicted_ratio: float


@dataclass(frozen=True)
class Thermal:
    rows: list
    dc_db: float
    dc_ac_db: float
    dc_isothermal_db: float
    dc_predicted_db: float
    dc_check_db: float
    phi_v_per_k: float
    rth_k_per_w: float
    cth_j_per_k: float
    q2_current_a: float
    q2_vce_v: float
    q2_rise_k: float
    isothermal_gap_db: float
    ac_fit: fit.Fit
    isothermal_fit: fit.Fit
    crossover: list
    cell: CellHeating


def read_bench(folder: Path) -> tuple[np.ndarray, np.ndarray, float, list]:
    table = measure.read_table(folder / "ac.dat")
    frequency = np.array(measure.scale(table))
    gain = np.array(measure.column(table, "gain_re")) + 1j * np.array(measure.column(table, "gain_im"))
    dc_db = 20 * math.log10(abs(measure.dc_slope(measure.read_table(folder / "ac_dc.dat"), folder / "ac_dc.dat")))
    return frequency, gain, dc_db, measure.bench_sines(folder)


def gain_at(frequency, gain, hz: float) -> float:
    logs = [math.log10(f) for f in frequency]
    return measure.interpolate(logs, list(20 * np.log10(np.abs(gain))), math.log10(hz), ".ac gain (log10 Hz)")


def bench_deck(head: str, bench: str) -> str:
    return head + "\n" + bench.split("\n", 1)[1].replace("{vdd}", "3.3")


def amplifier_runs(kit: Kit, cell: str, bench: str, folder: Path, runner: Runner) -> dict:
    """Rises and the gain transistor's op, then the self-heated and isothermal benches and the low sines."""
    circuit, settings, _ = crosscheck.bench_parts(bench)
    head = "\n".join(crosscheck.header(kit, cell, "self-heating study on the amplifier"))
    names = NPN_LINE.findall(cell)
    if GAIN_TRANSISTOR not in names:
        raise StudyError(f"the schematic netlist has no {GAIN_TRANSISTOR} npn13G2 (has {' '.join(names) or 'none'})")

    # read each device's temperature rise and the gain transistor's bias
    lines = ["op"]
    for name in names:
        lines += [f"let rise_{name.lower()} = v(xdut.{name.lower()}.t)", f"print rise_{name.lower()}"]
    lines += [f"let q2_ic = @q.xdut.{GAIN_TRANSISTOR.lower()}.qnpn13g2[ic]", "let q2_vce = v(xdut.c2) - v(xdut.e2)",
              "print q2_ic q2_vce"]
    wanted = [f"rise_{name.lower()}" for name in names] + ["q2_ic", "q2_vce"]
    printed = runner("amplifier_op", lambda: ngspice_run(crosscheck.own_deck(head, circuit, settings, lines),
                                                         folder / "amplifier_op", wanted, kit.root).figures)
    rises = {name: printed[f"rise_{name.lower()}"] for name in names}

    # the bench as committed, and sines below its lowest
    runner("amplifier_bench", lambda: ngspice_run(bench_deck(head, bench), folder / "amplifier_bench", [], kit.root))
    for hz in LOW_SINES_HZ:
        deck = crosscheck.own_deck(head, circuit, settings, crosscheck.sine_lines(hz))
        runner(low_sine(hz), lambda: ngspice_run(deck, folder / low_sine(hz), [], kit.root))

    # the same bench, isothermal at the self-heated temperatures
    cold = "\n".join(crosscheck.header(kit, isothermal_netlist(cell, rises), "isothermal reference"))
    runner("amplifier_isothermal", lambda: ngspice_run(bench_deck(cold, bench), folder / "amplifier_isothermal", [],
                                                       kit.root))
    return {"current_a": printed["q2_ic"], "vce_v": printed["q2_vce"], "rise_k": rises[GAIN_TRANSISTOR]}


def low_sine(hz: float) -> str:
    return f"amplifier_sine_{hz / 1e3:g}k"


def phi_at(kit: Kit, inputs: Inputs, case: CellCase, bias: dict, folder: Path, runner: Runner) -> float:
    """dV_BE/dT at constant current, from two gain cell runs at the amplifier's own bias."""
    vbe = {}
    for temp_c in (cellbench.TEMP_C, cellbench.TEMP_C + PHI_STEP_K):
        name = f"cell_phi_{temp_c:g}c"
        vbe[temp_c] = runner(name, lambda: cellbench.run_cell(
            kit, folder / name, source_ohm=case.run.source_ohm, emitter_ohm=case.run.emitter_ohm, nx=inputs.nx,
            current_a=bias["current_a"], vce_v=bias["vce_v"], temp_c=temp_c)).devices["bias_vbe"]
    return (vbe[cellbench.TEMP_C + PHI_STEP_K] - vbe[cellbench.TEMP_C]) / PHI_STEP_K


def cell_heating(case: CellCase, inputs: Inputs, phi: float) -> CellHeating:
    """In the gain cell the emitter moves and the collector does not, so dP/dI_C = VCE - I_C R_drawn."""
    run = case.run
    logs = np.log10(run.frequency_hz)
    middle = abs(complex(np.interp(9.0, logs, run.response.real), np.interp(9.0, logs, run.response.imag)))
    whole = run.cell.emitter_ohm + run.cell.rs_ohm / (run.cell.beta + 1)
    delta = derivation.electrothermal(
        [0.0], phi_v_per_k=phi, rth_k_per_w=run.devices["rth"], cth_j_per_k=run.devices["cth"], vce_v=inputs.vce_v,
        current_a=inputs.current_a, load_ohm=run.emitter_ohm, emitter_ohm=whole).dc_delta_emitter_ohm
    return CellHeating(dc_ratio=run.dc_slope_s * run.cell.emitter_ohm / middle,
                       ac_ratio=abs(run.response[0]) / middle, predicted_ratio=whole / (whole + delta))


def amplifier_thermal(kit: Kit, inputs: Inputs, cell_path: Path, bench_path: Path, folder: Path, runner: Runner,
                      case: CellCase) -> Thermal:
    bias = amplifier_runs(kit, Path(cell_path).read_text(), Path(bench_path).read_text(), folder, runner)
    phi = phi_at(kit, inputs, case, bias, folder, runner)

    # gains of both benches, with the low sines first
    frequency, gain, dc_db, sines = read_bench(folder / "amplifier_bench")
    sines = [(hz, crosscheck.sine_gain(folder / low_sine(hz), hz)) for hz in LOW_SINES_HZ] + sines
    cold_frequency, cold_gain, cold_dc_db, cold_sines = read_bench(folder / "amplifier_isothermal")
    gap = max(abs(sine_db - gain_at(cold_frequency, cold_gain, hz))
              for hz, sine_db in cold_sines + [(cold_frequency[0], cold_dc_db)])
    if gap > ISOTHERMAL_AGREEMENT_DB:
        raise StudyError(f"the isothermal bench's .ac differs from its own sines or dc slope by {gap:.4f} dB, more "
                         f"than {ISOTHERMAL_AGREEMENT_DB:g} dB, so it cannot stand as the isothermal reference")

    # the derivation's term for the gain transistor at its op in the amplifier
    devices = case.run.devices
    terms = {"phi_v_per_k": phi, "rth_k_per_w": devices["rth"], "cth_j_per_k": devices["cth"],
             "vce_v": bias["vce_v"], "current_a": bias["current_a"]}
    hz = np.array([0.0] + [hz for hz, _ in sines])
    emitter_z, load_z = amplifier_impedances(inputs, hz)
    predicted = thermal_change_db(hz, emitter_ohm=emitter_z, load_ohm=load_z, **terms)
    check = derivation.electrothermal([0.0], load_ohm=load_z[0].real, emitter_ohm=emitter_z[0].real, **terms)
    rows = [ThermalRow(hz=f, sine_db=sine_db, ac_db=gain_at(frequency, gain, f),
                       isothermal_db=gain_at(cold_frequency, cold_gain, f), predicted_db=float(p))
            for (f, sine_db), p in zip(sines, predicted[1:])]

    # slow singularities of both .ac sweeps
    band, cold_band = frequency <= SLOW_TOP_HZ, cold_frequency <= SLOW_TOP_HZ
    crossing = derivation.crossover(inputs.whole_re1_ohm, inputs.re2_ohm, inputs.whole_rc1_ohm, inputs.rc2_ohm,
                                    inputs.tau_e_s, inputs.tau_c_s)
    return Thermal(rows=rows, dc_db=dc_db, dc_ac_db=gain_at(frequency, gain, frequency[0]),
                   dc_isothermal_db=cold_dc_db, dc_predicted_db=float(predicted[0]),
                   dc_check_db=check.dc_gain_change_db, phi_v_per_k=phi, rth_k_per_w=devices["rth"],
                   cth_j_per_k=devices["cth"], q2_current_a=bias["current_a"], q2_vce_v=bias["vce_v"],
                   q2_rise_k=bias["rise_k"], isothermal_gap_db=gap,
                   ac_fit=fit.fit_sweep(frequency[band], gain[band]),
                   isothermal_fit=fit.fit_sweep(cold_frequency[cold_band], cold_gain[cold_band]),
                   crossover=crossing, cell=cell_heating(case, inputs, phi))


# Document

def revision() -> str:
    try:
        return commit_name()
    except CommitError as error:
        raise StudyError(f"{error}, so the document cannot name its runs") from None


def ghz(value: complex | None) -> str:
    if value is None:
        return "none"
    if abs(value.imag) < 1e-9 * abs(value):
        return f"{value.real / 1e9:.4g}"
    return f"{value.real / 1e9:.4g} {'+' if value.imag >= 0 else '-'} {abs(value.imag) / 1e9:.4g}j"


def mhz(value: complex) -> str:
    if abs(value.imag) < 1e-9 * abs(value):
        return f"{value.real / 1e6:.4g}"
    return f"{value.real / 1e6:.4g} {'+' if value.imag >= 0 else '-'} {abs(value.imag) / 1e6:.4g}j"


def percent(value: float | None) -> str:
    if value is None:
        return "n/a"
    if math.isinf(value):
        return "missing"
    return f"{value:+.1%}" if value < 0 else f"{value:.1%}"


def device_table(cases: list[CellCase]) -> list[str]:
    lines = ["| Value | " + " | ".join(case.title for case in cases) + " |",
             "|---|" + "---|" * len(cases)]
    rows = [
        ("Drawn source resistance (ohm)", lambda c: f"{c.run.source_ohm:.3f}"),
        ("Drawn emitter resistance (ohm)", lambda c: f"{c.run.emitter_ohm:.3f}"),
        ("r_b = rbx + 1/gx (ohm)", lambda c: f"{c.run.cell.base_ohm:.3f}"),
        ("R_s = drawn + r_b (ohm)", lambda c: f"{c.run.cell.rs_ohm:.3f}"),
        ("Whole R_E1 = drawn + r_E + 1/g_m (ohm)", lambda c: f"{c.run.cell.emitter_ohm:.3f}"),
        ("I_C (mA)", lambda c: f"{c.run.devices['q2_ic'] * 1e3:.4f}"),
        ("g_m (mS)", lambda c: f"{c.run.cell.gm_s * 1e3:.3f}"),
        ("beta = g_m/g_pi", lambda c: f"{c.run.cell.beta:.1f}"),
        ("C_pi = cbe + cbeo (fF)", lambda c: f"{c.run.cell.cpi_f * 1e15:.2f}"),
        ("C_mu = cbc + cbep + cbco (fF)", lambda c: f"{c.run.cell.cmu_f * 1e15:.2f}"),
        ("tau_alpha (ps)", lambda c: f"{c.run.cell.tau_alpha() * 1e12:.4f}"),
        ("Junction rise (K)", lambda c: f"{c.run.devices['q2_rise_k']:.3f}"),
    ]
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(value(case) for case in cases) + " |")
    return lines


def comparison_table(case: CellCase) -> list[str]:
    forms = derivation.FORMS
    lines = ["| Singularity | Fit (GHz) | " + " | ".join(f"{form} (GHz) | {form} miss" for form in forms) + " |",
             "|---|---|" + "---|---|" * len(forms)]

    def cells(row) -> str:
        return f"{ghz(row[1])} | {percent(row[2])}" if row is not None else " | "

    # matched rows in the fitted order, then what each form predicts beyond the fit
    for kind in ("poles", "zeros"):
        fitted = getattr(case.found, kind)
        rows = {form: getattr(case.comparisons[form], kind) for form in forms}
        for index, value in enumerate(fitted):
            lines.append(f"| {kind[:-1]} | {ghz(value)} | "
                         + " | ".join(cells(rows[form][index]) for form in forms) + " |")
        extra = {form: rows[form][len(fitted):] for form in forms}
        for index in range(max(len(values) for values in extra.values())):
            lines.append(f"| {kind[:-1]} | none | " + " | ".join(
                cells(extra[form][index] if index < len(extra[form]) else None) for form in forms) + " |")

    fitted_q = case.comparisons[forms[0]].q_fitted
    q_cells = [f"{c.q_predicted:.4f} | {percent(c.q_miss)}" if c.q_predicted is not None else "no pair | n/a"
               for c in (case.comparisons[form] for form in forms)]
    lines.append(f"| Q | {f'{fitted_q:.4f}' if fitted_q is not None else 'no pair'} | " + " | ".join(q_cells) + " |")
    return lines


def slow_table(thermal: Thermal) -> list[str]:
    """The isothermal .ac's slow singularities beside the crossover's and the self-heated .ac's."""
    def slow(values):
        return [v for v in upper(values) if abs(v) <= SLOW_TOP_HZ]

    predicted = {"pole": [v for kind, v in thermal.crossover if kind == "pole"],
                 "zero": [v for kind, v in thermal.crossover if kind == "zero"]}
    lines = ["| Kind | Isothermal .ac fit (MHz) | derivation.crossover (MHz) | Its miss | "
             "Self-heated .ac fit (MHz) | Shift from isothermal |",
             "|---|---|---|---|---|---|"]
    for kind, cold, hot in (("pole", slow(thermal.isothermal_fit.poles), slow(thermal.ac_fit.poles)),
                            ("zero", slow(thermal.isothermal_fit.zeros), slow(thermal.ac_fit.zeros))):
        crossing = {row[0]: row for row in match(cold, slow(predicted[kind])) if row[0] is not None}
        for reference, heated, shift in match(cold, hot):
            if reference is None:
                lines.append(f"| {kind} | none | | | {mhz(heated)} | new |")
                continue
            _, value, crossing_miss = crossing[reference]
            lines.append(f"| {kind} | {mhz(reference)} | {mhz(value) if value is not None else 'none'} | "
                         f"{percent(crossing_miss)} | {mhz(heated) if heated is not None else 'none'} | "
                         f"{percent(shift) if heated is not None else 'gone'} |")
    return lines


def flatness_db(run: cellbench.CellRun) -> float:
    """Largest departure of the cell's gain from its value at 1 GHz, between 1 GHz and the sweep's end."""
    logs = np.log10(run.frequency_hz)
    middle = abs(complex(np.interp(9.0, logs, run.response.real), np.interp(9.0, logs, run.response.imag)))
    above = np.abs(run.response[run.frequency_hz >= 1e9])
    return float(np.max(np.abs(20 * np.log10(above / middle))))


def crossover_miss(thermal: Thermal) -> float:
    misses = []
    for kind, fitted in (("pole", thermal.isothermal_fit.poles), ("zero", thermal.isothermal_fit.zeros)):
        slow = [v for v in upper(fitted) if abs(v) <= SLOW_TOP_HZ]
        predicted = [v for k, v in thermal.crossover if k == kind]
        misses += [row[2] for row in match(slow, predicted)]
    return max(misses)


def form_summary(name: str, cases: list[CellCase]) -> str:
    missing = sum(case.comparisons[name].missing for case in cases)
    fitted = sum(len(case.found.poles) + len(case.found.zeros) for case in cases)
    largest = max(case.comparisons[name].largest_found for case in cases)
    if missing:
        return (f"The {name} form has no counterpart for {missing} of the {fitted} fitted poles and zeros of the "
                f"two sweeps and misses the others by up to {largest:.1%}.")
    return f"The {name} form misses by up to {largest:.1%}."


def render(inputs: Inputs, cases: list[CellCase], thermal: Thermal, form: str | None, runs: int,
           seconds: float, commit: str, cell_path: Path, bench_path: Path) -> str:
    command = f"{GENERATOR} {inputs.spec_path}"
    forms = derivation.FORMS
    paper, own = cases
    own_pole = own.found.poles[0] if own.found.poles else None
    own_zero = next((z for z in own.found.zeros if z.real > 0), None)
    if form is None:
        verdict = "No form of the three matches ngspice on both sweeps."
    else:
        verdict = (f"The {form} form matches ngspice within "
                   f"{max(case.comparisons[form].largest_miss for case in cases):.1%} on both sweeps, and the "
                   "other two forms do not.")
    if own_pole is not None and own_zero is not None:
        verdict += (f" At the amplifier's own R_s and R_E1 the cell is close to all-pass, with a pole at "
                    f"{abs(own_pole) / 1e9:.1f} GHz and a right-half-plane zero at {abs(own_zero) / 1e9:.1f} GHz, "
                    f"and its gain stays within {flatness_db(own.run):.2f} dB of its value at 1 GHz up to 1 THz.")
    narrow = percent(max(case.narrow.poles[0][2] for case in cases))
    lines = [
        f"<!-- generated by {GENERATOR} (src/piecewise_band_sizer/study.py) from {runs} ngspice runs on {commit} -->",
        "# Gain cell transfer function",
        "",
        f"The gain cell is the npn13G2 gain transistor (Nx = {inputs.nx}) at the sizing view's bias of "
        f"{inputs.current_a * 1e3:.3f} mA and VCE {inputs.vce_v:.4f} V, driven from R_s and degenerated by R_E1. "
        + verdict,
        "",
        f"Every figure in this document comes from the {runs} ngspice runs that `{command}` made on {commit}, at "
        f"the typical corner and {cellbench.TEMP_C:g} C, in {seconds:.0f} s. You can make them again with the "
        "same command.",
        "",
        "## Derivation",
        "",
        derivation.demonstration().rstrip(),
        "",
        "## Testbench",
        "",
        "The gain cell testbench (templates/gain_cell.sp.j2) holds the gain transistor alone. An ideal source "
        "resistor drives its base, an ideal resistor takes its emitter to ground, and a dc source holds its "
        "collector at the bias VCE, which is an ac short. The control script sets the source's dc level with "
        f"{cellbench.BIAS_STEPS} Newton steps on an op, so that I_C reaches the bias within "
        f"{cellbench.CURRENT_TOLERANCE:g}, and moves the collector source with the emitter to keep VCE at its "
        "bias. The same op prints the device values, and the sweep "
        f"(`ac dec {cellbench.POINTS_PER_DECADE} 10 1T`) writes the collector current over the source voltage. "
        "The sweep is scaled by the whole R_E1 of the same op, so it starts near 1.",
        "",
        "The paper's R_s includes the transistor's r_b, and its whole R_E1 includes 1/g_m and the ohmic r_E. The "
        "drawn source is therefore R_s minus r_b, and the drawn emitter resistor is R_E1 minus r_E and 1/g_m. "
        "These are taken from a probe run at the same bias, whose op the later runs share because the bench holds "
        "I_C and VCE. Note that ngspice's gx of the VBIC model is the conductance of the modulated rbi alone, so "
        "r_b adds the model card's rbx to 1/gx. Every base-collector capacitance is lumped into C_mu and the "
        "base-emitter overlap into C_pi, because the collector is grounded at ac. The narrower reading "
        f"(r_b = 1/gx and C_mu = cbc) misses the first fitted pole by up to {narrow}.",
        "",
        f"The sizing view's R_s ({inputs.rs_ohm:.4f} ohm) takes r_b as rbx + 1/gx too, and its whole R_E1 "
        f"({inputs.whole_re1_ohm:.4f} ohm) also counts R_s/(beta + 1). The bench uses both figures as they stand.",
        "",
        *device_table(cases),
        "",
        "## Fitted and predicted singularities",
        "",
        "Each sweep is fitted with real coefficients by fit.fit_sweep, with a largest relative error of "
        f"{paper.fit.error:.2e} and {own.fit.error:.2e}. The tables keep the fitted poles and zeros inside the "
        f"sweep. Pole-zero pairs whose relative residue is below {fit.RESIDUE_FLOOR:g} are set apart, and so is "
        "the thermal doublet at 1/(2 pi rth cth), which is described under Self-heating. Each predicted value is "
        "matched with the nearest fitted one of its kind. Its miss is the distance between the two over the "
        "fitted magnitude, so a complex pair misses a real pole by its imaginary part as well. Q is taken from the "
        "two lowest poles, as |p|/(2 |Re p|) for a complex pair and sqrt(p1 p2)/(p1 + p2) for two real poles. "
        "Frequencies are s/(2 pi) in GHz, and only the upper member of a complex pair is listed. A form that "
        "predicts fewer values than the fit has no counterpart (missing) for the rest.",
        "",
    ]
    for case in cases:
        set_apart = ", ".join(f"{kind} {ghz(value)} GHz" for kind, value in case.found.dropped) or "none"
        thermal_pair = ", ".join(f"{kind} {mhz(value)} MHz" for kind, value in case.found.thermal) or "none"
        lines += [
            f"### {case.title}",
            "",
            *comparison_table(case),
            "",
            f"Set apart: {set_apart}. Thermal doublet: {thermal_pair}. The fit places {case.found.above} further "
            "poles and zeros above the sweep's 1 THz end, where the data do not fix them.",
            "",
        ]
    lines += ["## Matching form", ""]
    if form is None:
        lines += [f"No form matches both sweeps within {POLE_TOLERANCE:.0%} for every pole and zero and "
                  f"{Q_TOLERANCE:.0%} for Q. " + " ".join(form_summary(name, cases) for name in forms), ""]
    else:
        lines += [
            f"The {form} form is the one to use. A form matches when every fitted pole and zero has a predicted "
            f"one within {POLE_TOLERANCE:.0%} and Q agrees within {Q_TOLERANCE:.0%}, on both sweeps. "
            + " ".join(form_summary(name, cases) for name in forms),
            "",
        ]
    lines += [
        "The paper's loading R_E1/(1 - alpha)^2 predicts a complex pair with Q = 0.707 at R_s = R_E1, but the "
        "kit's npn13G2 gives two real poles and the right-half-plane zero of C_mu. The usual loading "
        "R_E1/(1 - alpha) gives a single pole and no zero.",
        "",
        "## Self-heating",
        "",
        f"The kit's npn13G2 self-heats through rth = {thermal.rth_k_per_w:.1f} K/W and cth = "
        f"{thermal.cth_j_per_k * 1e12:.3f} pJ/K at Nx = {inputs.nx}, which puts its thermal corner at "
        f"{1 / (2 * math.pi * thermal.rth_k_per_w * thermal.cth_j_per_k) / 1e6:.2f} MHz. The dc slope and a "
        "transient follow this feedback. The .ac analysis of ngspice places a doublet at the same corner, but "
        "with the opposite sense. In the gain cell at the amplifier's values, the dc slope reads "
        f"{thermal.cell.dc_ratio - 1:+.2%} from the .ac gain at 1 GHz, and the .ac gain at 10 Hz reads "
        f"{thermal.cell.ac_ratio - 1:+.2%}. The derivation's electrothermal term predicts "
        f"{thermal.cell.predicted_ratio - 1:+.2%}, with dV_BE/dT = {thermal.phi_v_per_k * 1e3:.4f} mV/K at "
        "constant current from two runs 10 K apart.",
        "",
        f"The amplifier's schematic netlist (`{cell_path}` with `{bench_path}`) shows the same. The table "
        "compares the bench's dc slope and sines with its .ac and with an isothermal reference. The reference is "
        "the same bench with self-heating off (selft=0) and every npn13G2 held at its self-heated temperature by "
        f"dtemp. Its .ac agrees with its own sines and dc slope within {thermal.isothermal_gap_db:.1e} dB, so "
        "the sine's gain over the reference is the gain that self-heating adds. The predicted column is the "
        "derivation's electrothermal term for the gain transistor alone, at its op in the amplifier "
        f"({thermal.q2_current_a * 1e3:.3f} mA, VCE {thermal.q2_vce_v:.4f} V and a rise of "
        f"{thermal.q2_rise_k:.2f} K), with C_E and C_C across R_E2 and R_C2 in both the emitter and the load. "
        f"Note that this op current is {thermal.q2_current_a / inputs.current_a - 1:+.1%} from the sizing view's "
        "bias, which the gain cell runs above use.",
        "",
        "| Frequency (MHz) | Sine or dc slope (dB) | .ac (dB) | .ac misses (dB) | Isothermal (dB) | "
        "Self-heating (dB) | Predicted (dB) |",
        "|---|---|---|---|---|---|---|",
        f"| dc | {thermal.dc_db:.4f} | {thermal.dc_ac_db:.4f} | {thermal.dc_db - thermal.dc_ac_db:+.4f} | "
        f"{thermal.dc_isothermal_db:.4f} | {thermal.dc_db - thermal.dc_isothermal_db:+.4f} | "
        f"{thermal.dc_predicted_db:+.4f} |",
    ]
    for row in thermal.rows:
        lines.append(f"| {row.hz / 1e6:.4g} | {row.sine_db:.4f} | {row.ac_db:.4f} | {row.sine_db - row.ac_db:+.4f} | "
                     f"{row.isothermal_db:.4f} | {row.sine_db - row.isothermal_db:+.4f} | {row.predicted_db:+.4f} |")
    first = thermal.rows[len(LOW_SINES_HZ)]
    measured = thermal.dc_db - thermal.dc_isothermal_db
    lines += [
        "",
        f"The dc row's prediction equals the dc figure of derivation.electrothermal ({thermal.dc_check_db:+.4f} dB). "
        f"The bench's lowest sine ({first.hz / 1e6:.4g} MHz) lies {first.sine_db - thermal.dc_db:+.4f} dB from the "
        f"dc slope, and the added sines at {' and '.join(f'{hz / 1e6:g}' for hz in LOW_SINES_HZ)} MHz reach the "
        f"plateau. Below the thermal corner .ac misses about twice the self-heating "
        f"({thermal.dc_db - thermal.dc_ac_db:+.4f} dB against {measured:+.4f} dB), because it applies the "
        f"feedback with the wrong sign. The gain transistor's term accounts for "
        f"{thermal.dc_predicted_db / measured:.0%} of the self-heating at dc. The rest belongs to the followers "
        "and the bias devices, which the prediction leaves out.",
        "",
        "### The slow doublet",
        "",
        "The .ac sweeps of both benches up to 1 GHz were fitted in the same way. The isothermal sweep carries "
        "the crossover alone, and the self-heated sweep adds ngspice's thermal doublets to it, so the shift "
        "between the two fits is the thermal part. The crossover's predicted singularities come from the sizing "
        "view's figures.",
        "",
        *slow_table(thermal),
        "",
        f"The crossover's predicted pairs lie up to {crossover_miss(thermal):.1%} from the fitted isothermal ones. "
        "Note that the schematic netlist holds neither the layout's route resistances, which the solver counts in "
        "R_E2 and R_C2, nor the crossover nodes' capacitance C_D and C_A, so its crossover sits away from the "
        "sizing view's. `piecewise-band-sizer qcheck` runs the crossover with both lumped in and compares each "
        "side's lead and lag with the prediction.",
        "",
        f"In gain, the crossover alone falls {thermal.dc_isothermal_db - thermal.rows[-1].isothermal_db:.4f} dB from "
        f"dc to {thermal.rows[-1].hz / 1e6:.4g} MHz in the isothermal column, and self-heating adds "
        f"{measured:+.4f} dB below the thermal corner and fades above it. The dip of the sines near the corner "
        "is the sum of the two.",
        "",
    ]
    return "\n".join(lines)


def planned_runs() -> int:
    cell = 3 + 2
    amplifier = 3 + len(LOW_SINES_HZ)
    return cell + amplifier


def write_derivation(spec_path, sizing_path, out_path, folder, progress=print, cell_path: Path = CELL_NETLIST,
                     bench_path: Path = AC_BENCH) -> Path:
    start = time.monotonic()
    inputs = load_inputs(spec_path, sizing_path)
    for path, what in ((cell_path, "schematic netlist"), (bench_path, "ac bench")):
        if not Path(path).is_file():
            raise StudyError(f"{path}: the {what} is missing")
    folder = Path(folder)
    runner = Runner(progress, planned_runs(), folder)
    progress(f"derivation: {planned_runs()} ngspice runs from {inputs.spec_path} and {inputs.sizing_path}")
    try:
        kit = Kit(name=inputs.kit_name)
        cases = cell_cases(kit, inputs, folder, runner)
        thermal = amplifier_thermal(kit, inputs, cell_path, bench_path, folder, runner, cases[1])
        form = matching_form({name: [case.comparisons[name] for case in cases] for name in derivation.FORMS})
        commit = revision()
        text = render(inputs, cases, thermal, form, runner.count, time.monotonic() - start, commit,
                      Path(cell_path), Path(bench_path))
    except (KitError, NgspiceError, cellbench.CellBenchError, fit.FitError, measure.MeasureError,
            derivation.DerivationError) as error:
        raise StudyError(str(error)) from None
    with replaced(out_path) as temporary:
        temporary.write_text(text)
    progress(f"derivation: wrote {out_path} from {runner.count} ngspice runs in {time.monotonic() - start:.1f} s, "
             f"matching form {form or 'none'}")
    return Path(out_path)
