"""Gain cell testbench"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import derivation, fit, measure
from .kit import Kit
from .ngspice import SIGNOFF_OPTIONS
from .ngspice import run as ngspice_run

TEMPLATES = Path(__file__).parent / "templates"
TEMPLATE = "gain_cell.sp.j2"
TEMP_C = 27.0
POINTS_PER_DECADE = 200
START_HZ = 10.0
STOP_HZ = 1e12
BIAS_STEPS = 12
NOMINAL_VBE_V = 0.85
DC_STEP_V = 1e-3
MODEL_KEYS = ("re", "rbx", "rbi", "rth", "cth", "cbeo", "cbco", "nf", "ikf")
PRINTED = ("bias_ic", "bias_vce", "bias_vbase", "bias_vbe", "q2_gm", "q2_gx", "q2_gpi", "q2_cbe", "q2_cbc",
           "q2_cbep", "q2_beta", "q2_ic", "q2_rise_k")

# bias that the Newton steps must reach, against the deck's reltol of 1e-4
CURRENT_TOLERANCE = 1e-4
VCE_TOLERANCE_V = 1e-4

SHOWMOD = re.compile(r"^\s*([a-z]+)\s+([-+0-9.eE]+)\s*$")


class CellBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class CellRun:
    """One run: I_C R_E1 / V_s over frequency, the dc slope in siemens, and the op's values and Cell."""
    folder: Path
    frequency_hz: np.ndarray
    response: np.ndarray
    dc_slope_s: float
    cell: derivation.Cell
    devices: dict
    source_ohm: float
    emitter_ohm: float
    temp_c: float


def render(values: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(TEMPLATE).render(values)


def _positive(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CellBenchError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def deck_values(kit: Kit, *, source_ohm: float, emitter_ohm: float, nx: int, current_a: float,
                vce_v: float, temp_c: float = TEMP_C) -> dict:
    source_ohm = _positive(source_ohm, "source_ohm")
    emitter_ohm = _positive(emitter_ohm, "emitter_ohm")
    current_a = _positive(current_a, "current_a")
    vce_v = _positive(vce_v, "vce_v")
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise CellBenchError(f"nx must be a whole number of at least 1, got {nx!r}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise CellBenchError(f"temp_c must be a number, got {temp_c!r}")
    emitter_v = current_a * emitter_ohm
    return {
        "libraries": kit.lib_lines(),
        "temp_c": f"{temp_c:g}",
        "options": SIGNOFF_OPTIONS,
        "source_ohm": source_ohm,
        "emitter_ohm": emitter_ohm,
        "nx": nx,
        "current_a": current_a,
        "vce_v": vce_v,
        "base_guess_v": emitter_v + NOMINAL_VBE_V,
        "collector_guess_v": emitter_v + vce_v,
        "bias_steps": BIAS_STEPS,
        "dc_step_v": f"{DC_STEP_V:g}",
        "model_keys": MODEL_KEYS,
        "points_per_decade": POINTS_PER_DECADE,
        "start_hz": f"{START_HZ:g}",
        "stop_hz": f"{STOP_HZ:g}",
    }


def model_values(log: str, folder: Path) -> dict[str, float]:
    """The showmod block of the gain transistor's model card, every key once and in order."""
    found = [(m.group(1), float(m.group(2))) for m in map(SHOWMOD.match, log.splitlines()) if m]
    keys = tuple(key for key, _ in found)
    if keys != MODEL_KEYS:
        raise CellBenchError(f"showmod printed {' '.join(keys) or 'nothing'} in {folder}, "
                             f"not {' '.join(MODEL_KEYS)}")
    values = dict(found)
    for key, value in values.items():
        if not math.isfinite(value):
            raise CellBenchError(f"model value {key} is {value} in {folder}")
    return values


def check_bias(devices: dict, current_a: float, vce_v: float, folder: Path) -> None:
    miss = devices["bias_ic"] / current_a - 1
    if not abs(miss) <= CURRENT_TOLERANCE:
        raise CellBenchError(f"the bias steps reached {devices['bias_ic'] * 1e3:.6g} mA, {miss:+.2e} from "
                             f"{current_a * 1e3:.6g} mA, in {folder}")
    if not abs(devices["bias_vce"] - vce_v) <= VCE_TOLERANCE_V:
        raise CellBenchError(f"VCE is {devices['bias_vce']:.6g} V, not {vce_v:.6g} V, in {folder}")


def cell_of(devices: dict, source_ohm: float, emitter_ohm: float) -> derivation.Cell:
    """The hybrid-pi cell of one op, with the drawn source and emitter resistances."""
    gm = devices["q2_gm"]

    # VBIC's gx is the modulated rbi alone, so r_b takes the model card's rbx beside it. Every
    # base-collector capacitance goes into C_mu and the base-emitter overlap into C_pi, because the
    # collector is an ac short. beta is the small-signal gm/gpi that r_pi needs.
    return derivation.Cell(
        source_ohm=source_ohm,
        base_ohm=devices["rbx"] + 1.0 / devices["q2_gx"],
        emitter_ohm=emitter_ohm + devices["re"] + 1.0 / gm,
        ohmic_emitter_ohm=devices["re"],
        gm_s=gm,
        cpi_f=devices["q2_cbe"] + devices["cbeo"],
        cmu_f=devices["q2_cbc"] + devices["q2_cbep"] + devices["cbco"],
        beta=gm / devices["q2_gpi"],
    )


def dc_slope(path: Path) -> float:
    table = measure.read_table(path)
    sweep, current = measure.scale(table), measure.column(table, "cell_i", path)
    if len(sweep) != 3 or not sweep[2] > sweep[0]:
        raise CellBenchError(f"{path}: expected three rising points of the dc sweep, got {len(sweep)}")
    slope = (current[2] - current[0]) / (sweep[2] - sweep[0])
    if not slope > 0:
        raise CellBenchError(f"{path}: the collector current does not rise with the source ({slope:g} S)")
    return slope


def run_cell(kit: Kit, folder: Path, *, source_ohm: float, emitter_ohm: float, nx: int, current_a: float,
             vce_v: float, temp_c: float = TEMP_C) -> CellRun:
    """Sweep the gain cell with drawn source and emitter resistances at the given bias."""
    folder = Path(folder)
    values = deck_values(kit, source_ohm=source_ohm, emitter_ohm=emitter_ohm, nx=nx, current_a=current_a,
                         vce_v=vce_v, temp_c=temp_c)
    result = ngspice_run(render(values), folder, list(PRINTED), kit.root)
    devices = dict(result.figures)
    devices.update(model_values(result.log, folder))
    check_bias(devices, current_a, vce_v, folder)

    # scale the sweep by the whole R_E1, so that it starts near 1
    cell = cell_of(devices, values["source_ohm"], values["emitter_ohm"])
    try:
        frequency, admittance = fit.read_sweep(folder / "cell.dat")
        fit.check_sweep(frequency, admittance, POINTS_PER_DECADE)
    except fit.FitError as error:
        raise CellBenchError(str(error)) from None
    try:
        slope = dc_slope(folder / "cell_dc.dat")
    except measure.MeasureError as error:
        raise CellBenchError(str(error)) from None
    return CellRun(folder=folder, frequency_hz=frequency, response=admittance * cell.emitter_ohm,
                   dc_slope_s=slope, cell=cell, devices=devices, source_ohm=values["source_ohm"],
                   emitter_ohm=values["emitter_ohm"], temp_c=float(temp_c))


def drawn_values(devices: dict, rs_ohm: float, whole_re1_ohm: float) -> tuple[float, float]:
    """Drawn source and emitter resistances that give the paper's R_s and the whole R_E1 with this transistor."""
    rs_ohm = _positive(rs_ohm, "rs_ohm")
    whole_re1_ohm = _positive(whole_re1_ohm, "whole_re1_ohm")
    source = rs_ohm - devices["rbx"] - 1.0 / devices["q2_gx"]
    emitter = whole_re1_ohm - devices["re"] - 1.0 / devices["q2_gm"]
    if source <= 0:
        raise CellBenchError(f"R_s = {rs_ohm:g} ohm is below the transistor's own r_b")
    if emitter <= 0:
        raise CellBenchError(f"R_E1 = {whole_re1_ohm:g} ohm is below the transistor's ohmic r_E and 1/gm")
    return source, emitter
