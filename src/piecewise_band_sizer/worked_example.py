"""Worked example of section III"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, fields
from pathlib import Path

import jinja2
import numpy as np

from . import derivation, equations, fit
from .files import CommitError, commit_name, replaced
from .ngspice import run as ngspice_run

TEMPLATES = Path(__file__).parent / "templates"
ROOT = Path(__file__).resolve().parents[2]
COMMAND = "piecewise-band-sizer worked-example"
GENERATOR = "src/piecewise_band_sizer/worked_example.py"

# sweep and its readings
POINTS_PER_DECADE = 200
START_HZ = 10.0
STOP_HZ = 20e9
BAND_HZ = 10e6
DC_STEP_V = 1e-3
SWEEP_FILE = "worked_example_ac.dat"
DEVICES = {"q1": ("vcc", "e1"), "q2": ("vcc", "e2"), "q3": ("c3", "e3"), "q4": ("vcc", "e4"), "q5": ("vcc", "out")}
OP_FIGURES = [f"{kind}_{device}_{unit}" for device in DEVICES for kind, unit in (("ic", "a"), ("vce", "v"))]
FIGURES = OP_FIGURES + ["gm_q3_s", "cpi_q3_f", "cmu_q3_f", "ft_q3_hz", "gain_slope", "gain_dc_db",
                        "gain_band_db", "peak_db", "peak_hz", "f3db_hz"]

# ngspice's meas and this module's reading of the same sweep must agree this well; ngspice takes the
# peak on the grid, so its frequency may be one step (1.16 % at 200 a decade) off
READING_DB = 0.01
READING_SHARE = 10 ** (1 / POINTS_PER_DECADE) - 1 + 1e-3

# the -3 dB edge is the half-power point, as the fit takes it
HALF_POWER_DB = 20 * math.log10(fit.BANDWIDTH_DROP)

# a rise above the band gain smaller than this is ripple, not a peak
PEAK_FLOOR_DB = 0.01

# resonance of Fig. 9 of the paper
FIG9_RESONANCE_HZ = 2e9

# termination supply below the planned output level, so that the load sets the last follower's current
TERMINATION_DROP_V = 0.5


class WorkedExampleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Example:
    """The paper's figures and the values chosen where it gives none."""
    ft_hz: float = 4e9
    cob_f: float = 0.25e-12
    rc1_ohm: float = 100.0
    re1_ohm: float = 30.0
    re2_ohm: float = 1000.0
    crossover_hz: float = 3e3
    gain_db: float = 8.0
    beta: float = 50.0
    base_ohm: float = 20.0
    emitter_ohm: float = 1.0
    collector_ohm: float = 10.0
    is_a: float = 1e-15
    cje_f: float = 0.5e-12
    vje_v: float = 0.8
    mje: float = 0.4
    vjc_v: float = 0.7
    mjc: float = 0.33
    supply_v: float = 12.0
    cell_a: float = 2e-3
    input_first_a: float = 2e-3
    input_second_a: float = 5e-3
    output_first_a: float = 2e-3
    load_ohm: float = 50.0
    temp_c: float = 27.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "temp_c":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or not value > 0:
                raise ValueError(f"example: {field.name} must be a positive number, got {value!r}")


# Where each value comes from: symbol, field, scale and unit, and the paper's section or the reason
ASSUMPTIONS = [
    ("f_T", "ft_hz", 1e9, "GHz", "Section III. Set through TF at the gain transistor's bias."),
    ("C_ob", "cob_f", 1e-12, "pF", "Section III. Set through CJC so that C_mu is C_ob at the gain "
                                   "transistor's V_CB."),
    ("tau_alpha", None, None, "ps", "Section III gives tau_alpha = 1/omega_T."),
    ("R_C1", "rc1_ohm", 1, "ohm", "Section III, for a stage gain of 8 dB."),
    ("Whole R_E1", "re1_ohm", 1, "ohm", "Section III, including the dynamic emitter resistance. The drawn part "
                                        "is what is left after V_T/I_E and the ohmic emitter resistance."),
    ("R_E2", "re2_ohm", 1, "ohm", "Section III gives the order of 1000 ohm."),
    ("R_C2", None, None, "ohm", "Gain equality of section II, R_C2 = R_E2 R_C1/R_E1."),
    ("Crossover", "crossover_hz", 1e3, "kHz", "Section III. tau_C = tau_E = 1/(2 pi 3 kHz) sets C_C and C_E."),
    ("beta", "beta", 1, "", "Not given. A mid value for a small microwave npn, held constant (no IKF, no ISE)."),
    ("r_b", "base_ohm", 1, "ohm", "Not given. r_b C_ob is then 5 ps, and R_s lies near R_E1, the Butterworth "
                                  "point that section III designs to."),
    ("Ohmic r_E", "emitter_ohm", 1, "ohm", "Not given. Small against R_E1."),
    ("Ohmic r_C", "collector_ohm", 1, "ohm", "Not given. Small against R_C1."),
    ("I_S", "is_a", 1e-15, "fA", "Not given. Moves only the dc levels."),
    ("C_je at zero bias", "cje_f", 1e-12, "pF", "Not given. With TF it splits C_pi, and f_T holds either way."),
    ("V_je, m_je", None, None, "", "Not given. Common figures for an emitter junction."),
    ("V_jc, m_jc", None, None, "", "Not given. A graded collector junction."),
    ("Early voltage", None, None, "", "Not given. Left out, so the collector sees only R_C1 and its load."),
    ("Supply", "supply_v", 1, "V", "Not given. Gain equality drops G times the emitter's voltage on the "
                                   "collector side, so 12 V leaves the cell about 3 V of V_CE."),
    ("Gain transistor I_C", "cell_a", 1e-3, "mA", "Not given. Puts about 2 V across R_E2 for a defined "
                                                  "quiescent point."),
    ("Input followers I_C", None, None, "mA", "Not given. The second runs higher, in front of the cell, to keep "
                                              "R_s low."),
    ("Output followers I_C", None, None, "mA", "Not given. The second carries what the load draws."),
    ("Load", "load_ohm", 1, "ohm", "Not given. A measurement system's load, returned to a termination supply "
                                   "0.5 V below the output, which sets the last follower's current."),
    ("Source", None, None, "", "Not given. An ideal source on the input pin. The gain is V(out)/V(in), which a "
                               "50 ohm generator would not change."),
    ("Temperature", "temp_c", 1, "C", "Not given. ngspice's nominal 27 C."),
]


# Operating point by hand

@dataclass(frozen=True)
class Bias:
    collector_a: float
    base_a: float
    emitter_a: float
    vbe_v: float
    dynamic_ohm: float
    gm_s: float


@dataclass(frozen=True)
class Plan:
    example: Example
    devices: dict
    input_v: float
    e1_v: float
    e2_v: float
    c3_v: float
    e4_v: float
    output_v: float
    termination_v: float
    r1_ohm: float
    r2_ohm: float
    re1_drawn_ohm: float
    rc2_ohm: float
    r4_ohm: float
    ce_f: float
    cc_f: float
    vcb_cell_v: float
    cje_cell_f: float
    cjc_f: float
    tf_s: float
    vce_v: dict

    @property
    def tau_s(self) -> float:
        return 1 / (2 * math.pi * self.example.ft_hz)

    @property
    def output_second_a(self) -> float:
        return self.devices["q5"].collector_a


def bias(example: Example, collector_a: float) -> Bias:
    vt = equations.thermal_voltage(example.temp_c)
    emitter_a = collector_a * (example.beta + 1) / example.beta
    return Bias(collector_a=collector_a, base_a=collector_a / example.beta, emitter_a=emitter_a,
                vbe_v=vt * math.log(collector_a / example.is_a), dynamic_ohm=vt / emitter_a, gm_s=collector_a / vt)


def terminal_vbe(example: Example, device: Bias) -> float:
    return device.vbe_v + device.base_a * example.base_ohm + device.emitter_a * example.emitter_ohm


def emitter_junction_f(example: Example, vbe_v: float, share: float = 0.5) -> float:
    """Gummel-Poon emitter depletion capacitance, linear above share * V_je as ngspice's FC = 0.5 makes it."""
    if vbe_v < share * example.vje_v:
        return example.cje_f * (1 - vbe_v / example.vje_v) ** -example.mje
    return example.cje_f / (1 - share) ** (1 + example.mje) * (
        1 - share * (1 + example.mje) + example.mje * vbe_v / example.vje_v)


def plan(example: Example = Example()) -> Plan:
    cell = bias(example, example.cell_a)
    first_out = bias(example, example.output_first_a)

    # gain cell
    re1_drawn = example.re1_ohm - example.emitter_ohm - cell.dynamic_ohm
    if re1_drawn <= 0:
        raise WorkedExampleError(f"example: re1_ohm {example.re1_ohm} leaves no drawn R_E1 beside the ohmic r_E "
                                 f"and V_T/I_E of {cell.dynamic_ohm:.2f} ohm")
    rc2 = example.re2_ohm * example.rc1_ohm / example.re1_ohm
    emitter_v = cell.emitter_a * (re1_drawn + example.re2_ohm)
    e2_v = emitter_v + terminal_vbe(example, cell)
    c3_v = example.supply_v - (example.rc1_ohm + rc2) * (cell.collector_a + first_out.base_a)
    tau = 1 / (2 * math.pi * example.crossover_hz)

    # input followers, back from the cell's base
    second_in = bias(example, example.input_second_a)
    r2 = e2_v / (second_in.emitter_a - cell.base_a)
    e1_v = e2_v + terminal_vbe(example, second_in)
    first_in = bias(example, example.input_first_a)
    r1 = e1_v / (first_in.emitter_a - second_in.base_a)
    input_v = e1_v + terminal_vbe(example, first_in)

    # output followers, with the load setting the last one's current
    e4_v = c3_v - terminal_vbe(example, first_out)
    second_out = bias(example, TERMINATION_DROP_V / example.load_ohm * example.beta / (example.beta + 1))
    output_v = e4_v - terminal_vbe(example, second_out)
    r4 = e4_v / (first_out.emitter_a - second_out.base_a)
    termination_v = output_v - TERMINATION_DROP_V

    # junctions at the gain transistor's bias
    base_internal = e2_v - cell.base_a * example.base_ohm
    vcb = c3_v - cell.collector_a * example.collector_ohm - base_internal
    if vcb <= 0:
        raise WorkedExampleError(f"example: the gain transistor is saturated (V_CB {vcb:.2f} V); raise supply_v")
    cjc = example.cob_f * (1 + vcb / example.vjc_v) ** example.mjc
    cje = emitter_junction_f(example, cell.vbe_v)
    tf = 1 / (2 * math.pi * example.ft_hz) - (cje + example.cob_f) / cell.gm_s
    if tf <= 0:
        raise WorkedExampleError(f"example: C_je and C_ob alone hold f_T below {example.ft_hz:.3g} Hz at "
                                 f"{example.cell_a * 1e3:g} mA")

    devices = {"q1": first_in, "q2": second_in, "q3": cell, "q4": first_out, "q5": second_out}
    vce = {"q1": example.supply_v - e1_v, "q2": example.supply_v - e2_v, "q3": c3_v - emitter_v,
           "q4": example.supply_v - e4_v, "q5": example.supply_v - output_v}
    return Plan(example=example, devices=devices, input_v=input_v, e1_v=e1_v, e2_v=e2_v, c3_v=c3_v, e4_v=e4_v,
                output_v=output_v, termination_v=termination_v, r1_ohm=r1, r2_ohm=r2, re1_drawn_ohm=re1_drawn,
                rc2_ohm=rc2, r4_ohm=r4, ce_f=tau / example.re2_ohm, cc_f=tau / rc2, vcb_cell_v=vcb,
                cje_cell_f=cje, cjc_f=cjc, tf_s=tf, vce_v=vce)


# Gain and its losses

@dataclass(frozen=True)
class Term:
    name: str
    ratio: float
    note: str

    @property
    def db(self) -> float:
        return equations.db(self.ratio)


def follower_output_ohm(example: Example, device: Bias, source_ohm: float) -> float:
    return example.emitter_ohm + device.dynamic_ohm + (source_ohm + example.base_ohm) / (example.beta + 1)


def follower_input_ohm(example: Example, device: Bias, load_ohm: float) -> float:
    return example.base_ohm + (example.beta + 1) * (device.dynamic_ohm + example.emitter_ohm + load_ohm)


def source_ohm(plan: Plan) -> tuple[float, float]:
    """Thevenin resistances behind the two input followers, driven from the input pin."""
    example, devices = plan.example, plan.devices
    first = equations.parallel(plan.r1_ohm, follower_output_ohm(example, devices["q1"], 0.0))
    second = equations.parallel(plan.r2_ohm, follower_output_ohm(example, devices["q2"], first))
    return first, second


def losses(plan: Plan, emitter_ohm: float, collector_ohm: float) -> list[Term]:
    """Terms from the ideal collector-to-emitter ratio to V(out)/V(in); their product is the gain."""
    example, devices = plan.example, plan.devices
    beta = example.beta
    first_source, second_source = source_ohm(plan)
    rs = second_source + example.base_ohm
    cell_input = (beta + 1) * emitter_ohm
    first_output = follower_output_ohm(example, devices["q1"], 0.0)
    second_output = follower_output_ohm(example, devices["q2"], first_source)
    last_input = follower_input_ohm(example, devices["q5"], example.load_ohm)
    first_load = equations.parallel(plan.r4_ohm, last_input)
    collector_load = follower_input_ohm(example, devices["q4"], first_load)
    out_first = follower_output_ohm(example, devices["q4"], 0.0)
    out_second = follower_output_ohm(example, devices["q5"], 0.0)
    return [
        Term("alpha_0", beta / (beta + 1), f"beta/(beta + 1) at beta = {beta:g}"),
        Term("First input follower", plan.r1_ohm / (plan.r1_ohm + first_output),
             f"{first_output:.2f} ohm against its {plan.r1_ohm:.0f} ohm emitter resistor"),
        Term("Second input follower", plan.r2_ohm / (plan.r2_ohm + second_output),
             f"{second_output:.2f} ohm against its {plan.r2_ohm:.0f} ohm emitter resistor"),
        Term("Source division", cell_input / (cell_input + rs),
             f"R_s = {rs:.1f} ohm against (beta + 1) R_E1 = {cell_input:.0f} ohm"),
        Term("Loading of the collector", collector_load / (collector_load + collector_ohm),
             f"{collector_ohm:.0f} ohm against the follower's {collector_load / 1e3:.1f} kohm"),
        Term("First output follower", first_load / (first_load + out_first),
             f"{out_first:.2f} ohm against {first_load:.0f} ohm"),
        Term("Second output follower", example.load_ohm / (example.load_ohm + out_second),
             f"{out_second:.2f} ohm against the {example.load_ohm:.0f} ohm load"),
        Term("Self-heating", 1.0, "none in the band, above the thermal corner, and none in the generic model"),
    ]


def band_terms(plan: Plan) -> list[Term]:
    return losses(plan, plan.example.re1_ohm, plan.example.rc1_ohm)


def dc_terms(plan: Plan) -> list[Term]:
    example = plan.example
    return losses(plan, example.re1_ohm + example.re2_ohm, example.rc1_ohm + plan.rc2_ohm)


def gain(ratio_ohm: float, terms: list[Term]) -> float:
    return ratio_ohm * math.prod(term.ratio for term in terms)


def band_gain(plan: Plan) -> float:
    return gain(plan.example.rc1_ohm / plan.example.re1_ohm, band_terms(plan))


def dc_gain(plan: Plan) -> float:
    example = plan.example
    return gain((example.rc1_ohm + plan.rc2_ohm) / (example.re1_ohm + example.re2_ohm), dc_terms(plan))


# Pair of the gain cell

@dataclass(frozen=True)
class Pair:
    name: str
    rs_ohm: float
    q: float
    f0_hz: float
    first_order: float
    second_order: float


def cell(plan: Plan) -> derivation.Cell:
    """The gain transistor with tau_alpha = 1/omega_T, as section III takes it."""
    example = plan.example
    gm = plan.devices["q3"].gm_s
    return derivation.Cell(source_ohm=source_ohm(plan)[1], base_ohm=example.base_ohm, emitter_ohm=example.re1_ohm,
                           ohmic_emitter_ohm=example.emitter_ohm, gm_s=gm,
                           cpi_f=gm * plan.tau_s - example.cob_f, cmu_f=example.cob_f, beta=example.beta)


def paper_pair(plan: Plan) -> Pair:
    """Section III's form, 1 + 2 s tau + (1 + R_s/R_E1) s^2 tau^2, through the derivation module."""
    gain_cell = cell(plan)
    prediction = derivation.predict("paper", gain_cell)
    if prediction.q is None:
        raise WorkedExampleError("the paper's form gave no complex pair for the example")
    ratio = gain_cell.rs_ohm / gain_cell.emitter_ohm
    return Pair("paper", gain_cell.rs_ohm, prediction.q, prediction.f0_hz, 2.0, 1.0 + ratio)


def follower_pair(plan: Plan) -> Pair:
    """The cell driven through the second input follower, both with tau_alpha = 1/omega_T and alpha_0 = 1.

    The follower's output resistance rises with frequency, as r_e + R_b s tau/(1 + s tau), and meets the
    cell's input (1 + 1/(s tau)) R_E1. The result is R_C1/R_E1 (1 + s tau) over
    1 + (2 + R_a/R_E1) s tau + (1 + (R_a + R_b)/R_E1) s^2 tau^2, with R_a the resistance in series with the
    cell's base (its r_b and the follower's r_e) and R_b the one in front of the follower.
    """
    example, devices = plan.example, plan.devices
    series = example.base_ohm + example.emitter_ohm + devices["q2"].dynamic_ohm
    front = source_ohm(plan)[0] + example.base_ohm
    return pair_from_orders("follower", series + front, 2.0 + series / example.re1_ohm,
                            1.0 + (series + front) / example.re1_ohm, plan.tau_s)


def pair_from_orders(name: str, rs_ohm: float, first: float, second: float, tau_s: float) -> Pair:
    omega = 1 / (tau_s * math.sqrt(second))
    return Pair(name, rs_ohm, math.sqrt(second) / first, omega / (2 * math.pi), first, second)


def pair_response(pair: Pair, frequency_hz, tau_s: float):
    s_tau = 2j * math.pi * np.asarray(frequency_hz, dtype=float) * tau_s
    return (1 + s_tau) / (1 + pair.first_order * s_tau + pair.second_order * s_tau ** 2)


def collector_pole_hz(plan: Plan) -> float:
    """R_C1, loaded, against C_ob of the gain transistor and of the output follower."""
    loading = next(term for term in band_terms(plan) if term.name == "Loading of the collector")
    load = loading.ratio * plan.example.rc1_ohm
    return 1 / (2 * math.pi * load * 2 * plan.example.cob_f)


def predicted(plan: Plan, pair: Pair, frequency_hz):
    """V(out)/V(in) above the crossover: band gain, the cell's pair and the collector's pole."""
    frequency = np.asarray(frequency_hz, dtype=float)
    return band_gain(plan) * pair_response(pair, frequency, plan.tau_s) / (1 + 1j * frequency / collector_pole_hz(plan))


# Reading a sweep

@dataclass(frozen=True)
class Reading:
    gain_dc_db: float
    gain_band_db: float
    peaking_db: float | None
    peak_hz: float | None
    f3db_hz: float


def read_sweep(frequency_hz, response, band_hz: float = BAND_HZ) -> Reading:
    """Gain at the lowest frequency and in the band, the peak above the band, and the -3 dB frequency."""
    frequency = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.shape != response.shape:
        raise WorkedExampleError(f"the sweep has {frequency.size} frequencies and {response.size} values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise WorkedExampleError("the sweep holds a zero or a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WorkedExampleError("the sweep's frequencies are not positive and increasing")
    if not frequency[0] <= band_hz < frequency[-1]:
        raise WorkedExampleError(f"the band frequency {band_hz:.4g} Hz lies outside the sweep, "
                                 f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    level = 20 * np.log10(np.abs(response))
    logf = np.log10(frequency)
    band_db = float(np.interp(math.log10(band_hz), logf, level))

    # peak above the band, refined with a parabola in log frequency
    above = np.nonzero(frequency >= band_hz)[0]
    top = int(above[np.argmax(level[above])])
    peaking = peak = None
    if top != above[0] and top != above[-1] and level[top] - band_db >= PEAK_FLOOR_DB:
        left, middle, right = level[top - 1:top + 2]
        step = logf[top + 1] - logf[top]
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
        peak = 10 ** (logf[top] + shift * step)
        peaking = float(middle - 0.25 * (left - right) * shift) - band_db

    # first fall through the half-power level
    edge = band_db + HALF_POWER_DB
    below = above[level[above] < edge]
    if below.size == 0:
        raise WorkedExampleError(f"the sweep does not fall 3 dB below its band gain by {frequency[-1]:.4g} Hz")
    index = int(below[0])
    share = (level[index - 1] - edge) / (level[index - 1] - level[index])
    f3db = 10 ** (logf[index - 1] + share * (logf[index] - logf[index - 1]))
    return Reading(float(level[0]), band_db, peaking, peak, float(f3db))


def check_readings(reading: Reading, figures: dict[str, float]) -> None:
    """ngspice's meas and this module's reading of the sweep must agree."""
    pairs = [("gain_dc_db", reading.gain_dc_db, False), ("gain_band_db", reading.gain_band_db, False),
             ("f3db_hz", reading.f3db_hz, True)]
    if reading.peaking_db is None:
        pairs.append(("peak_db", reading.gain_band_db, False))
    else:
        pairs += [("peak_db", reading.gain_band_db + reading.peaking_db, False), ("peak_hz", reading.peak_hz, True)]
    for name, own, relative in pairs:
        if name not in figures:
            raise WorkedExampleError(f"ngspice printed no {name}")
        other = figures[name]
        miss = abs(other / own - 1) if relative else abs(other - own)
        limit = READING_SHARE if relative else READING_DB
        if not miss <= limit:
            raise WorkedExampleError(f"{name}: ngspice's meas reads {other:.6g}, the sweep reads {own:.6g}")
    slope_db = equations.db(abs(figures["gain_slope"])) if figures.get("gain_slope") else None
    if slope_db is None or not abs(slope_db - reading.gain_dc_db) <= READING_DB:
        raise WorkedExampleError(f"gain_slope: the dc slope gives {slope_db} dB, the sweep at "
                                 f"{START_HZ:g} Hz {reading.gain_dc_db:.4f} dB")


# ngspice run

def deck(plan: Plan) -> str:
    example = plan.example
    model = {"is_a": f"{example.is_a:.4g}", "beta": f"{example.beta:g}", "base_ohm": f"{example.base_ohm:g}",
             "emitter_ohm": f"{example.emitter_ohm:g}", "collector_ohm": f"{example.collector_ohm:g}",
             "cje_f": f"{example.cje_f:.4g}", "vje_v": f"{example.vje_v:g}", "mje": f"{example.mje:g}",
             "cjc_f": f"{plan.cjc_f:.6g}", "vjc_v": f"{example.vjc_v:g}", "mjc": f"{example.mjc:g}",
             "tf_s": f"{plan.tf_s:.6g}"}
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    return environment.get_template("worked_example.sp.j2").render(
        model=model, temp_c=f"{example.temp_c:g}", supply_v=f"{example.supply_v:g}", input_v=round(plan.input_v, 6),
        termination_v=f"{plan.termination_v:.6f}", load_ohm=f"{example.load_ohm:g}", r1_ohm=f"{plan.r1_ohm:.4f}",
        r2_ohm=f"{plan.r2_ohm:.4f}", re1_drawn_ohm=f"{plan.re1_drawn_ohm:.4f}", re2_ohm=f"{example.re2_ohm:g}",
        ce_f=f"{plan.ce_f:.6g}", rc1_ohm=f"{example.rc1_ohm:g}", rc2_ohm=f"{plan.rc2_ohm:.4f}",
        cc_f=f"{plan.cc_f:.6g}", r4_ohm=f"{plan.r4_ohm:.4f}",
        devices=[{"name": name, "c": nodes[0], "e": nodes[1]} for name, nodes in DEVICES.items()], dc_step_v=DC_STEP_V,
        points_per_decade=POINTS_PER_DECADE, start_hz=f"{START_HZ:g}", stop_hz=f"{STOP_HZ:g}",
        band_hz=f"{BAND_HZ:g}", half_power_db=f"{HALF_POWER_DB:.6f}", sweep_file=SWEEP_FILE)


@dataclass(frozen=True)
class Simulated:
    figures: dict
    reading: Reading
    pair: fit.Pair
    fit_error: float
    seconds: float
    folder: Path


def crossover_hz(plan: Plan) -> list[float]:
    example = plan.example
    tau = 1 / (2 * math.pi * example.crossover_hz)
    found = derivation.crossover(example.re1_ohm, example.re2_ohm, example.rc1_ohm, plan.rc2_ohm, tau, tau)
    return [abs(value) for _, value in found]


def simulate(plan: Plan, folder: Path, progress=print) -> Simulated:
    folder = Path(folder)
    start = time.monotonic()
    progress(f"worked-example: ngspice in {folder}")
    run = ngspice_run(deck(plan), folder, FIGURES)
    seconds = time.monotonic() - start
    try:
        frequency, response = fit.read_sweep(folder / SWEEP_FILE)
    except fit.FitError as error:
        raise WorkedExampleError(f"{error}") from None
    reading = read_sweep(frequency, response)
    check_readings(reading, run.figures)
    progress(f"worked-example: ngspice took {seconds:.2f} s, gain at dc {reading.gain_dc_db:.3f} dB, "
             f"-3 dB at {reading.f3db_hz / 1e9:.3f} GHz; fitting the sweep")
    try:
        rational = fit.fit_sweep(frequency, response, POINTS_PER_DECADE)
        pair = fit.dominant_pair(rational, crossover_hz(plan), reading.f3db_hz)
    except fit.FitError as error:
        raise WorkedExampleError(f"fit of {folder / SWEEP_FILE}: {error}") from None
    return Simulated(run.figures, reading, pair, rational.error, seconds, folder)


# Document

def commit() -> str:
    try:
        return commit_name(ROOT)
    except CommitError as error:
        raise WorkedExampleError(str(error)) from None


def relative(value: float | None, reference: float | None) -> str:
    if value is None or reference is None:
        return "n/a"
    return f"{(value / reference - 1) * 100:+.2f} %"


def db_text(value: float | None) -> str:
    return "none" if value is None else f"{value:.3f} dB"


def ghz_text(value: float | None) -> str:
    return "none" if value is None else f"{value / 1e9:.3f} GHz"


def ratio_db(value: float) -> float:
    return 10 ** (value / 20)


def equations_reading(plan: Plan, pair: Pair) -> Reading:
    frequency = np.logspace(math.log10(START_HZ), math.log10(STOP_HZ),
                            int(round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ))) + 1)
    band = frequency >= BAND_HZ / 10
    reading = read_sweep(frequency[band], predicted(plan, pair, frequency[band]))
    return Reading(equations.db(dc_gain(plan)), reading.gain_band_db, reading.peaking_db, reading.peak_hz,
                   reading.f3db_hz)


def sweep_of_ratios(plan: Plan, ratios) -> list[tuple[float, Pair, Reading]]:
    rows = []
    for value in ratios:
        pair = pair_from_orders("paper", value * plan.example.re1_ohm, 2.0, 1.0 + value, plan.tau_s)
        frequency = np.logspace(6, math.log10(STOP_HZ), 1200)
        rows.append((value, pair, read_sweep(frequency, pair_response(pair, frequency, plan.tau_s), 1e6)))
    return rows


def render(plan: Plan, simulated: Simulated, source: str) -> str:
    example, devices = plan.example, plan.devices
    terms = band_terms(plan)
    ideal = example.rc1_ohm / example.re1_ohm
    total = band_gain(plan)
    paper, follower = paper_pair(plan), follower_pair(plan)
    forms = (equations_reading(plan, paper), equations_reading(plan, follower))
    measured, figures, fitted = simulated.reading, simulated.figures, simulated.pair
    first_source, second_source = source_ohm(plan)
    series = example.base_ohm + example.emitter_ohm + devices["q2"].dynamic_ohm
    front = first_source + example.base_ohm
    in_front = pair_from_orders("paper", front, 2.0, 1.0 + front / example.re1_ohm, plan.tau_s)
    example_ratio = paper.rs_ohm / example.re1_ohm
    try:
        deck_path = (simulated.folder / "deck.sp").resolve().relative_to(ROOT)
    except ValueError:
        deck_path = simulated.folder / "deck.sp"

    lines = [
        f"<!-- generated by {COMMAND} ({GENERATOR}) on {source} -->",
        "# Worked example",
        "",
        "Section III of \"A DC-to-2.3-GHz Amplifier Using an 'Embedding' Scheme\" sizes its gain cell with "
        f"R_C1 = {example.rc1_ohm:g} ohm and a whole R_E1 of about {example.re1_ohm:g} ohm for a stage gain of "
        f"{example.gain_db:g} dB, on devices with f_T = {example.ft_hz / 1e9:g} GHz and C_ob = "
        f"{example.cob_f * 1e12:g} pF. The cell is embedded in R_C2 and R_E2 with a crossover near "
        f"{example.crossover_hz / 1e3:g} kHz and buffered by two emitter followers at the input and two at the "
        f"output (Fig. 3). The ratio {example.rc1_ohm:g}/{example.re1_ohm:g} alone is "
        f"{equations.db(ideal):.2f} dB, and the losses of the real circuit bring it toward the 8 dB.",
        "",
        f"Every figure on this page comes from one run of `{COMMAND}` on {source}. It computes the tool's "
        f"equations and runs ngspice once on the circuit below ({deck_path}, one thread, "
        f"{simulated.seconds:.2f} s).",
        "",
        "## Circuit and assumptions",
        "",
        "The testbench contains the five transistors of Fig. 3 as a generic Gummel-Poon npn, ideal resistors, "
        "capacitors and sources, and a 50 ohm load. Where the paper gives no value, the table says so and gives "
        "the value chosen. You can change any of them in `Example` and run the command again.",
        "",
        "| Quantity | Value | Source |",
        "|---|---|---|",
    ]
    special = {
        "tau_alpha": f"{plan.tau_s * 1e12:.2f}",
        "R_C2": f"{plan.rc2_ohm:.1f}",
        "V_je, m_je": f"{example.vje_v:g} V, {example.mje:g}",
        "V_jc, m_jc": f"{example.vjc_v:g} V, {example.mjc:g}",
        "Early voltage": "none",
        "Input followers I_C": f"{example.input_first_a * 1e3:g}, {example.input_second_a * 1e3:g}",
        "Output followers I_C": f"{example.output_first_a * 1e3:g}, {plan.output_second_a * 1e3:.2f}",
        "Source": "ideal",
    }
    for symbol, field, scale, unit, reason in ASSUMPTIONS:
        value = special[symbol] if field is None else f"{getattr(example, field) / scale:g}"
        suffix = f" {unit}" if unit and value not in ("none", "ideal") else ""
        lines.append(f"| {symbol} | {value}{suffix} | {reason} |")
    lines += [
        "",
        f"The model card follows from these. CJC is {plan.cjc_f * 1e12:.4f} pF, so that C_mu is "
        f"{example.cob_f * 1e12:g} pF at the gain transistor's V_CB of {plan.vcb_cell_v:.2f} V. TF is "
        f"{plan.tf_s * 1e12:.2f} ps, so that g_m/(C_pi + C_mu) is 2 pi {example.ft_hz / 1e9:g} GHz at "
        f"{example.cell_a * 1e3:g} mA with C_je at {plan.cje_cell_f * 1e12:.3f} pF. The drawn R_E1 is "
        f"{plan.re1_drawn_ohm:.2f} ohm, C_E is {plan.ce_f * 1e9:.2f} nF and C_C is {plan.cc_f * 1e9:.2f} nF. "
        "The model has no self-heating (no SELFT), so the gain that .ac reads at low frequency is the dc gain.",
        "",
        "## Gain",
        "",
        f"The band gain is the gain above the crossover and below the pair, read at {BAND_HZ / 1e6:g} MHz. Each "
        "term is computed by hand from the planned bias and the small-signal model, and the terms multiply, so "
        "their dB values add.",
        "",
        "| Term | dB | Ratio | Cause |",
        "|---|---|---|---|",
        f"| R_C1/R_E1 | {equations.db(ideal):+.3f} | {ideal:.4f} | the ratio that section III sizes |",
    ]
    lines += [f"| {term.name} | {term.db:+.3f} | {term.ratio:.4f} | {term.note} |" for term in terms]
    closing_re1 = example.rc1_ohm * (total / ideal) / ratio_db(example.gain_db)
    largest = min(terms, key=lambda term: term.ratio)
    lines += [
        f"| Band gain | {equations.db(total):+.3f} | {total:.4f} | product of the rows above |",
        "",
        f"The losses take {equations.db(ideal) - equations.db(total):.2f} dB of the "
        f"{equations.db(ideal) - example.gain_db:.2f} dB between the ratio and the paper's {example.gain_db:g} dB. "
        f"The largest loss is the {largest.name[0].lower() + largest.name[1:]} row ({largest.db:+.2f} dB). "
        "No term that the "
        f"example's figures give accounts for the rest. A whole R_E1 of about {closing_re1:.0f} ohm would, "
        "and section III gives R_E1 only as approximately 30 ohm. The paper's own measurements give the "
        "pulse gain as 8 to 10 dB and the insertion gain as about 2.6 (8.3 dB).",
        "",
        "At dc the same terms apply with R_E1 + R_E2 and R_C1 + R_C2 in place of R_E1 and R_C1. R_C2 from the "
        "gain equality leaves the loading out, which is heavier at the collector at dc and lighter at the cell's "
        f"base, so the equations give {equations.db(dc_gain(plan)):.3f} dB at dc against "
        f"{equations.db(total):.3f} dB in the band.",
        "",
        "## Poles of the gain cell",
        "",
        "Section III prints the base loading R_E1/(1 - alpha)^2, which is (beta + 1)^2 R_E1. That is the cell's "
        "input resistance (beta + 1) R_E1 seen through an emitter follower, whose current gain multiplies it "
        "once more. With alpha = 1/(1 + s tau_alpha) in both transistors, a follower without r_e driving a cell "
        "without r_b gives exactly the paper's denominator (with its s^2 term read as s^2 tau^2), "
        "1 + 2 s tau + (1 + R_s/R_E1) s^2 tau^2, where R_s is the resistance in front of the follower. With R_a "
        "for the resistance in series with the cell's base (its r_b and the follower's r_e) and R_b for the one "
        "in front of the follower, the denominator becomes 1 + (2 + R_a/R_E1) s tau + "
        "(1 + (R_a + R_b)/R_E1) s^2 tau^2, the follower form below.",
        "",
        "The paper form takes R_s at the cell's base, as the tool's derivation does. For the example that is "
        f"{paper.rs_ohm:.1f} ohm (the second follower's output resistance {second_source:.2f} ohm and the cell's "
        f"r_b of {example.base_ohm:g} ohm), so R_s/R_E1 is {example_ratio:.2f}. Read with R_s in front of the "
        f"follower instead ({front:.1f} ohm), it gives Q = {in_front.q:.3f} at {in_front.f0_hz / 1e9:.3f} GHz. "
        f"The follower form has R_a = {series:.1f} ohm and R_b = {front:.1f} ohm. All take tau_alpha = "
        f"1/omega_T = {plan.tau_s * 1e12:.2f} ps. "
        "Each form's response is the band gain times the form and a collector pole at "
        f"{collector_pole_hz(plan) / 1e9:.2f} GHz (R_C1 against C_ob of the gain transistor and of the output "
        "follower). Neither carries the feedback of C_mu from the collector to the cell's base, nor the "
        "followers' own f_T at their currents, and the run does.",
        "",
        "| Figure | Paper form | Follower form | ngspice | Paper form against ngspice | "
        "Follower form against ngspice |",
        "|---|---|---|---|---|---|",
    ]

    def row(name, values, reference, text, compare=relative):
        return f"| {name} | {text(values[0])} | {text(values[1])} | {text(reference)} | " \
               f"{compare(values[0], reference)} | {compare(values[1], reference)} |"

    def gain_relative(value, reference):
        return relative(ratio_db(value), ratio_db(reference))

    lines += [
        row("Gain at dc", [form.gain_dc_db for form in forms], measured.gain_dc_db, db_text, gain_relative),
        row(f"Gain at {BAND_HZ / 1e6:g} MHz", [form.gain_band_db for form in forms], measured.gain_band_db,
            db_text, gain_relative),
        row("f0 of the pair", [paper.f0_hz, follower.f0_hz], fitted.f0_hz, ghz_text),
        row("Q of the pair", [paper.q, follower.q], fitted.q, lambda value: f"{value:.3f}"),
        row("Peaking above the band gain", [form.peaking_db for form in forms], measured.peaking_db, db_text),
        row("Frequency of the peak", [form.peak_hz for form in forms], measured.peak_hz, ghz_text),
        row("-3 dB frequency", [form.f3db_hz for form in forms], measured.f3db_hz, ghz_text),
        "",
        "Gains are compared as ratios. A peak counts where the gain rises at least "
        f"{PEAK_FLOOR_DB:g} dB above the band gain. The run's f0 and Q are those of the dominant pair of a "
        f"rational fit of its sweep ({POINTS_PER_DECADE} points a decade from {START_HZ:g} Hz to "
        f"{STOP_HZ / 1e9:g} GHz, largest relative error {simulated.fit_error:.1e}), whose poles are "
        f"{fitted.poles[0].real / 1e9:.3f} {fitted.poles[0].imag / 1e9:+.3f}j GHz and its conjugate, and whose "
        f"-3 dB frequency is within {fit.BANDWIDTH_TOLERANCE:.0%} of the run's. The dc slope of the same run "
        f"gives {equations.db(abs(figures['gain_slope'])):.3f} dB, and ngspice's own meas of the sweep agrees "
        "with every reading above.",
        "",
        "## The resonance of Fig. 9",
        "",
        "In the paper form the pair's f0 and Q are tied together, f0 = f_T/sqrt(1 + R_s/R_E1) and "
        "Q = sqrt(1 + R_s/R_E1)/2, so that f0 Q = f_T/2. A pair at "
        f"{FIG9_RESONANCE_HZ / 1e9:g} GHz on devices of {example.ft_hz / 1e9:g} GHz therefore has Q = "
        f"{example.ft_hz / 2 / FIG9_RESONANCE_HZ:g}, which takes R_s = "
        f"{(4 * (example.ft_hz / 2 / FIG9_RESONANCE_HZ) ** 2 - 1):g} R_E1. At the Butterworth point R_s = R_E1 "
        f"the pair lies at f_T/sqrt(2) = {example.ft_hz / math.sqrt(2) / 1e9:.2f} GHz. The table gives the form "
        "alone, with its zero at 1/tau_alpha and without the collector pole.",
        "",
        "| R_s/R_E1 | f0 | Q | Peaking | Frequency of the peak | -3 dB frequency |",
        "|---|---|---|---|---|---|",
    ]
    for value, pair, reading in sweep_of_ratios(plan, sorted({1.0, 2.0, 3.0, round(example_ratio, 2)})):
        mark = " (example)" if value == round(example_ratio, 2) else ""
        lines.append(f"| {value:.2f}{mark} | {ghz_text(pair.f0_hz)} | {pair.q:.3f} | {db_text(reading.peaking_db)} | "
                     f"{ghz_text(reading.peak_hz)} | {ghz_text(reading.f3db_hz)} |")
    lines += [
        "",
        f"The example's own R_s/R_E1 of {example_ratio:.2f} gives Q = {paper.q:.2f} at {paper.f0_hz / 1e9:.2f} GHz, "
        f"and the run has its pair at {fitted.f0_hz / 1e9:.2f} GHz with Q = {fitted.q:.2f} and "
        f"{'no peak' if measured.peaking_db is None else f'{measured.peaking_db:.2f} dB of peaking'}. With "
        "the assumed base resistance, the figures of section III therefore do not put a resonance near 2 GHz "
        "through the cell's pair. Through the paper form, the resonance of Fig. 9 is what an R_s of about three "
        "times R_E1 gives, the supercritical Q that the paper proposes to remove with a lower R_s/R_E1. A "
        "larger base resistance than assumed here would raise R_s, but in the follower form it raises R_a as "
        "well and damps the pair. Resonances of the thin-film circuit itself, which the paper names for the "
        "deviations just below 2 GHz, are outside both forms and the testbench.",
        "",
        "## Operating point",
        "",
        "| Device | Planned I_C | ngspice I_C | Planned V_CE | ngspice V_CE |",
        "|---|---|---|---|---|",
    ]
    for name in DEVICES:
        lines.append(f"| {name} | {devices[name].collector_a * 1e3:.3f} mA | {figures[f'ic_{name}_a'] * 1e3:.3f} mA | "
                     f"{plan.vce_v[name]:.3f} V | {figures[f'vce_{name}_v']:.3f} V |")
    lines += [
        "",
        f"At its bias the gain transistor has g_m = {figures['gm_q3_s'] * 1e3:.2f} mS, C_pi = "
        f"{figures['cpi_q3_f'] * 1e12:.3f} pF and C_mu = {figures['cmu_q3_f'] * 1e12:.3f} pF in the run, so "
        f"f_T = {figures['ft_q3_hz'] / 1e9:.3f} GHz.",
        "",
    ]
    return "\n".join(lines)


def write(out_path: Path, folder: Path, progress=print) -> Path:
    """Run the example in folder and write the page to out_path, which stays as it was if anything fails."""
    source = commit()
    example_plan = plan()
    progress(f"worked-example: band gain by the equations {equations.db(band_gain(example_plan)):.3f} dB")
    simulated = simulate(example_plan, Path(folder), progress)
    text = render(example_plan, simulated, source)
    with replaced(Path(out_path)) as temporary:
        temporary.write_text(text)
    progress(f"worked-example: wrote {out_path} (ngspice f0 {simulated.pair.f0_hz / 1e9:.3f} GHz, "
             f"Q {simulated.pair.q:.3f})")
    return Path(out_path)
