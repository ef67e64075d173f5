"""Embedded amplifier sizing"""
from __future__ import annotations

import copy
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml
from scipy.optimize import brentq, minimize_scalar

from . import equations as eq
from . import invariants
from .files import replaced
from .kit import Kit
from .ngspice import SIGNOFF_OPTIONS
from .ngspice import run as ngspice_run
from .parasitics import ROUTES
from .spec import CHARACTERISED_C, LOCKED_ROWS, STEP_TAIL_MAX_PCT, STEP_TAIL_ROW

GRID_UM = 0.005
NOMINAL_TEMP_C = 27.0

# fixed choices of the topology
FOLLOWER_NX = 1
REPLICA_NX = 1
OUTPUT_NX = 4
OUTPUT_CURRENT_A = 1.0e-3
NOMINAL_VBE_V = 0.85
FOLLOWER_VCE_V = 1.0
WIDE_UM = 10.0
# the kit's rppd PCell draws no body shorter than 0.5 um (Rppd.e); ngspice met a singular matrix
# in a 0.51 um unit, so the ladder keeps 0.1 um above that
UNIT_MIN_LENGTH_UM = 0.6
BIAS_UM = 1.0
TRIM_UM = 0.5
OUTPUT_BIAS_UM = 2.0
CMIM_MAX_AREA_UM2 = 5625.0
CMIM_UNIT_SIDE_UM = 73.0
BYPASS_SIDE_UM = 26.0
MIRROR = {"w_um": 100.0, "l_um": 0.6, "ng": 20}
SWITCH = {"w_um": 8.0, "l_um": 0.45, "ng": 4}

# share of the 2 % step tail given to the fast path's compression on the worse edge, at the corner
# table's least cell current. 0.6 % there asks for R_E1 = 153 ohm, which leaves R_E2 at 58 ohm and
# 196,150 um2 of MIM, above the kit's 174,800 um2 a chip (MIM.gR); 0.75 % gives 139 ohm and 157,300 um2.
COMPRESSION_BUDGET = 0.0075
# the kit's largest recommended MIM area a chip (MIM.gR)
MIM_TOTAL_MAX_UM2 = 174800.0
# estimates made before R_E2 and the output level are known: the input follower's loss into the
# cell, the output's dc level as a share of the supply, and R_E1 + R_E2 as a multiple of R_E1
INPUT_FOLLOWER_LOSS = 0.97
OUTPUT_LEVEL_SHARE = 0.25
DC_EMITTER_SHARE = 1.6

PASSES = 8
CENTRING_BOUNDS = (0.94, 1.06)
CENTRING_XATOL = 5e-4
CENTRING_RUNS = 16
# the trim network's resistance steps are not equal, so a step that the spread's ends just fill is
# widened by this factor until every point of the corner table has a code within half a step
TRIM_WIDENING = 1.02
TRIM_WIDENINGS = 40


class SolverError(ValueError):
    pass


@dataclass(frozen=True)
class TrimPoint:
    """One point of the corner table, as the trim sees it, against the table's typical point."""
    name: str
    rppd_scale: float
    fixed_delta_ohm: float
    ron_delta_ohm: float


@dataclass(frozen=True)
class Spreads:
    """What the corner table gives the sizing: each figure's extreme and the point where it occurs."""
    current_low: float
    current_low_at: str
    vce_below_v: float
    vce_below_at: str
    vce_above_v: float
    vce_above_at: str
    tau_low: float
    tau_low_at: str
    tau_high: float
    tau_high_at: str
    trim_points: tuple


@dataclass
class Devices:
    """Operating-point parameters that ngspice reports at the typical corner."""
    values: dict = field(default_factory=dict)

    def __getitem__(self, key: str) -> float:
        if key not in self.values:
            raise SolverError(f"device parameter {key} was not measured")
        return self.values[key]


# Device characterisation

SHOWMOD = re.compile(r"^\s*(re|rbx|rbi|rth|cth)\s+([-+0-9.eE]+)\s*$")
SHOWMOD_KEYS = ("re", "rbx", "rbi", "rth", "cth")


def characterise(kit: Kit, folder: Path, supply_v: float, i_gain: float, nx_gain: int, i_follower: float,
                 i_reference: float, v_in: float, v_nce: float) -> Devices:
    """One operating-point run of every device at its bias in the amplifier."""
    lines = [f"characterisation of the embedded amplifier's devices at {NOMINAL_TEMP_C:g} C"]
    lines += kit.lib_lines() + [f".option {SIGNOFF_OPTIONS}"]
    circuits = {
        "q2": (nx_gain, i_gain, 1.0),
        "q1": (FOLLOWER_NX, i_follower, FOLLOWER_VCE_V),
        "qr": (REPLICA_NX, i_reference, None),
        "q3": (OUTPUT_NX, OUTPUT_CURRENT_A, 1.0),
        "qd": (OUTPUT_NX, OUTPUT_CURRENT_A, None),
    }
    for name, (nx, current, vce) in circuits.items():
        if vce is None:
            # diode-connected
            lines.append(f"x{name} b{name} b{name} e{name} 0 npn13G2 Nx={nx}")
            lines.append(f"i{name} 0 b{name} dc {current:.6g}")
            lines.append(f"v{name} e{name} 0 0")
        else:
            lines.append(f"x{name} c{name} 0 e{name} 0 npn13G2 Nx={nx}")
            # the base sits at ground and the emitter near -0.85 V
            lines.append(f"vc{name} c{name} 0 {vce - NOMINAL_VBE_V:.6g}")
            lines.append(f"i{name} e{name} 0 dc {current:.6g}")

    # mirror: diode side fed from a current sink, output side held at the input level
    mirror = f"w={MIRROR['w_um']}u l={MIRROR['l_um']}u ng={MIRROR['ng']}"
    lines.append(f"vdd vdd 0 {supply_v:.6g}")
    lines.append(f"xmp1 g g vdd vdd sg13_hv_pmos {mirror}")
    lines.append(f"ir g 0 dc {i_reference:.6g}")
    lines.append(f"xmp2 dm g vdd vdd sg13_hv_pmos {mirror}")
    lines.append(f"vdm dm 0 {v_in:.6g}")

    # trim switch on, 10 mV across it
    switch = f"w={SWITCH['w_um']}u l={SWITCH['l_um']}u ng={SWITCH['ng']}"
    lines.append(f"vgs gs 0 {supply_v:.6g}")
    lines.append(f"vss ss 0 {v_nce:.6g}")
    lines.append(f"vds ds 0 {v_nce + 0.01:.6g}")
    lines.append(f"xmt ds gs ss 0 sg13_hv_nmos {switch}")

    control = ["set num_threads=1", "op"]
    for name, (nx, current, vce) in circuits.items():
        q = f"@q.x{name}.qnpn13g2"
        for quantity in ("gm", "gx", "cbe", "cbc", "beta", "ic"):
            control.append(f"let {name}_{quantity} = {q}[{quantity}]")
            control.append(f"print {name}_{quantity}")

        # take VBE at the terminals, so that it carries the drops on r_b and the ohmic r_E
        base = f"v(b{name})" if vce is None else "0"
        control.append(f"let {name}_vbe = {base} - v(e{name})")
        control.append(f"print {name}_vbe")
    control += ["let vsg = v(vdd) - v(g)", "print vsg",
                "let mirror_ratio = i(vdm) / " + f"{i_reference:.6g}", "print mirror_ratio",
                "let ron = 0.01 / i(vds) * -1", "print ron"]
    for name in circuits:
        control.append(f"showmod q.x{name}.qnpn13g2 : {' '.join(SHOWMOD_KEYS)}")
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end", ""])

    wanted = [f"{name}_{q}" for name in circuits for q in ("gm", "gx", "vbe", "cbe", "cbc", "beta", "ic")]
    wanted += ["vsg", "mirror_ratio", "ron"]
    result = ngspice_run(deck, folder, wanted, kit.root)
    values = dict(result.figures)

    # ohmic resistances from the model cards, in the order the devices were listed
    found = [(m.group(1), float(m.group(2))) for m in map(SHOWMOD.match, result.log.splitlines()) if m]
    keys = len(SHOWMOD_KEYS)
    expected = len(circuits) * keys
    if len(found) != expected:
        raise SolverError(f"showmod printed {len(found)} of {expected} model parameters in {folder}")
    for index, name in enumerate(circuits):
        listed = found[keys * index:keys * index + keys]
        if tuple(key for key, _ in listed) != SHOWMOD_KEYS:
            raise SolverError(f"showmod printed {' '.join(key for key, _ in listed)} for {name} in {folder}, "
                              f"not {' '.join(SHOWMOD_KEYS)}")
        for key, value in listed:
            values[f"{name}_{key}"] = value
    for key, value in values.items():
        if not math.isfinite(value):
            raise SolverError(f"device parameter {key} is {value}")
    return Devices(values)


# Spreads over the corner table

def point_name(row: dict) -> str:
    return f"{row['corner']} {row['temp_c']:g} C {row['vdd_v']:g} V"


def fixed_emitter(row: dict, source_ohm: float) -> float:
    """The part of R_E1 that rppd does not scale: the gain transistor's 1/gm and ohmic r_E, and its
    base drive reflected through beta + 1."""
    drive = 1.0 / row["q1_gm_s"] + row["q1_re_ohm"] + (source_ohm + row["q1_rb_ohm"]) / (row["q1_beta"] + 1.0)
    return 1.0 / row["q2_gm_s"] + row["q2_re_ohm"] + (drive + row["q2_rb_ohm"]) / (row["q2_beta"] + 1.0)


def extreme(rows: list, value, pick) -> tuple[float, str]:
    """The least or greatest value over the rows and the first point that gives it."""
    best = None
    for row in rows:
        figure = value(row)
        if not math.isfinite(figure):
            raise SolverError(f"the corner table gives a non-finite figure at {point_name(row)}")
        if best is None or pick(figure, best[0]):
            best = (figure, point_name(row))
    if best is None:
        raise SolverError("the corner table has no point at the nominal supply")
    return best


def spreads(table, spec) -> Spreads:
    """Each choice's extreme over the corner table, against its typical point (typ, 27 C, nominal supply)."""
    typical = table.typical
    nominal = [row for row in table.rows if row["vdd_v"] == typical["vdd_v"]]
    lower = lambda a, b: a < b
    higher = lambda a, b: a > b

    # cell current and the gain transistor's static VCE, at the supply the rows are signed off at
    current, current_at = extreme(nominal, lambda row: row["q2_ic_a"] / typical["q2_ic_a"], lower)
    vce_low, vce_low_at = extreme(nominal, lambda row: row["q2_vce_v"], lower)
    vce_high, vce_high_at = extreme(nominal, lambda row: row["q2_vce_v"], higher)

    # crossover time constant: an rppd resistor times a cmim capacitor
    def tau(row):
        return row["rppd_scale"] * row["cmim_scale"] / (typical["rppd_scale"] * typical["cmim_scale"])

    tau_low, tau_low_at = extreme(nominal, tau, lower)
    tau_high, tau_high_at = extreme(nominal, tau, higher)

    # the trim sees every point, the supply's ends too
    fixed_typical = fixed_emitter(typical, spec.source_resistance_ohm)
    points = tuple(TrimPoint(point_name(row), row["rppd_scale"] / typical["rppd_scale"],
                             fixed_emitter(row, spec.source_resistance_ohm) - fixed_typical,
                             row["ron_ohm"] - typical["ron_ohm"])
                   for row in table.rows)
    return Spreads(current, current_at, typical["q2_vce_v"] - vce_low, vce_low_at, vce_high - typical["q2_vce_v"],
                   vce_high_at, tau_low, tau_low_at, tau_high, tau_high_at, points)


# Rounding to the layout grid

def snap(value_um: float) -> float:
    return round(round(value_um / GRID_UM) * GRID_UM, 4)


def rppd(ohm: float, width_um: float) -> dict:
    try:
        length = snap(eq.rppd_length(ohm, width_um * 1e-6) * 1e6)
    except ValueError as error:
        raise SolverError(str(error)) from None
    return {"w_um": width_um, "l_um": length,
            "ohm": round(eq.rppd_resistance(width_um * 1e-6, length * 1e-6), 4)}


def ladder_unit(ohm: float) -> dict:
    """A unit of the R_C2 and R_E2 ladder, widened where a 10 um one would fall under the kit's shortest rppd."""
    width = WIDE_UM
    while width <= 2 * WIDE_UM:
        # A unit below the heads of a narrow rppd can still fit a wider one, whose heads are smaller
        try:
            unit = rppd(ohm, width)
        except SolverError:
            unit = None
        if unit is not None and unit["l_um"] >= UNIT_MIN_LENGTH_UM:
            return unit
        width = round(width + 0.5, 3)
    raise SolverError(f"a ladder unit of {ohm:.2f} ohm is shorter than {UNIT_MIN_LENGTH_UM:g} um, or below the "
                      f"contact heads, at every width up to {2 * WIDE_UM:g} um")


def drawn(entry: dict) -> float:
    return eq.rppd_resistance(entry["w_um"] * 1e-6, entry["l_um"] * 1e-6)


# Sizing

def choose_ratio(target_gain: float, follower_loss: float) -> tuple[int, int]:
    """Smallest unit counts whose ratio, with the followers' loss, lands nearest the gain."""
    best = None
    for emitter_units in range(1, 5):
        for collector_units in range(emitter_units, 6 * emitter_units + 1):
            if math.gcd(collector_units, emitter_units) != 1:
                continue
            miss = abs(eq.db(collector_units / emitter_units * follower_loss) - eq.db(target_gain))
            if best is None or miss < best[0] - 1e-9:
                best = (miss, collector_units, emitter_units)
    return best[1], best[2]


def trim_network(main: float, lsb_branch: float, code: int, bits: int) -> float:
    conductance = 1.0 / main
    for bit in range(bits):
        if code >> bit & 1:
            conductance += 2 ** bit / lsb_branch
    return 1.0 / conductance


def vce_target(spec, spread: Spreads) -> float:
    """Typical VCE of the gain transistor that centres its lowest and highest over the table in the window."""
    low, high = spec.gain_transistor.vce_min_v, spec.gain_transistor.vce_max_v
    if spread.vce_below_v < 0 or spread.vce_above_v < 0:
        raise SolverError("gain_transistor: the corner table's typical VCE lies outside its own least and greatest")
    if spread.vce_below_v + spread.vce_above_v > high - low:
        raise SolverError(f"gain_transistor: the static VCE spreads over {spread.vce_below_v + spread.vce_above_v:.3f} V "
                          f"across the corner table (least at {spread.vce_below_at}, greatest at "
                          f"{spread.vce_above_at}), wider than {low:g} to {high:g} V")
    return 0.5 * (low + high) + 0.5 * (spread.vce_below_v - spread.vce_above_v)


def crossover_tau(spec, spread: Spreads) -> float:
    """Typical crossover time constant that keeps the table's least at the specification's lowest."""
    tau = spec.crossover.tau_min_s / spread.tau_low
    if tau * spread.tau_high > spec.crossover.tau_max_s:
        raise SolverError(f"crossover: tau moves by {spread.tau_low:.3f} ({spread.tau_low_at}) to "
                          f"{spread.tau_high:.3f} ({spread.tau_high_at}) over the corner table, wider than "
                          f"{spec.crossover.tau_min_s * 1e9:g} to {spec.crossover.tau_max_s * 1e9:g} ns")
    return tau


def parallel_network(main: float, branches: list, code: int) -> float:
    conductance = 1.0 / main
    for bit, branch in enumerate(branches):
        if code >> bit & 1:
            conductance += 1.0 / branch
    return 1.0 / conductance


def relation_scale(point: TrimPoint, rc1_drawn: float, slow: tuple) -> float:
    """R_C1 R_E2 / R_C2 at a point against the typical one: the drawn parts scale with rppd, the routes do not."""
    collector_fast, rc2_drawn, collector_slow, re2_drawn, emitter_slow = slow

    def relation(scale: float) -> float:
        return ((scale * rc1_drawn + collector_fast) * (scale * re2_drawn + emitter_slow)
                / (scale * rc2_drawn + collector_slow))

    return relation(point.rppd_scale) / relation(1.0)


def trim_step(spread: Spreads, whole_re1: float, network: float, fixed: float, rc1_drawn: float, slow: tuple,
              code: int, bits: int) -> float:
    """Step whose codes reach every point's gain equality: 2^(bits-1) steps up from the middle code and
    one fewer down, each with half a step beyond."""
    shifts = []
    for point in spread.trim_points:
        wanted = whole_re1 * relation_scale(point, rc1_drawn, slow) - fixed - point.fixed_delta_ohm
        shifts.append(wanted / point.rppd_scale - network)
    up = code + 0.5
    down = 2 ** bits - 1 - code + 0.5
    step = max(max(shifts) / up, -min(shifts) / down)
    if not step > 0:
        raise SolverError("trim: the corner table shows no spread of R_E1's fixed part, so no step can be sized")
    return step


def trim_resistors(network: float, step_ohm: float, ron: float, code: int, bits: int) -> dict:
    def network_error(main: float) -> float:
        return trim_network(main, main ** 2 / step_ohm, code, bits) - network

    main = brentq(network_error, network, 4 * network, xtol=1e-9)
    lsb = main ** 2 / step_ohm
    resistors = {"re1": rppd(main, WIDE_UM)}
    for bit in range(bits):
        branch = lsb / 2 ** bit - ron
        if branch <= 0:
            raise SolverError(f"trim branch {bit} needs {lsb / 2 ** bit:.0f} ohm, below the switch's {ron:.0f} ohm")
        resistors[f"rt{bit}"] = rppd(branch, TRIM_UM)
    return resistors


def trim_coverage(spread: Spreads, resistors: dict, ron: float, step_ohm: float, code: int, fixed: float,
                  rc1_drawn: float, slow: tuple, bits: int) -> tuple[float, str]:
    """The largest distance, in steps, from any point's gain equality to its nearest code, and that point."""
    typical = [drawn(resistors[f"rt{bit}"]) + ron for bit in range(bits)]
    whole = parallel_network(drawn(resistors["re1"]), typical, code) + fixed
    worst = None
    for point in spread.trim_points:
        scale = point.rppd_scale
        branches = [scale * drawn(resistors[f"rt{bit}"]) + ron + point.ron_delta_ohm for bit in range(bits)]
        wanted = whole * relation_scale(point, rc1_drawn, slow)
        miss = min(abs(parallel_network(scale * drawn(resistors["re1"]), branches, trim_code) + fixed
                       + point.fixed_delta_ohm - wanted) for trim_code in range(2 ** bits)) / (scale * step_ohm)
        if worst is None or miss > worst[0]:
            worst = (miss, point.name)
    return worst


def size(spec, devices: Devices, parasitics: dict, spread: Spreads, whole_re1: float | None = None) -> dict:
    """One pass from the specification, measured device parameters and the corner table to component values.
    A whole R_E1 given here replaces the compression budget's, for the benchmark's grid."""
    chosen_re1 = whole_re1
    vcc = spec.supply.nominal_v
    i2 = devices["q2_ic"]
    nx2 = spec.gain_transistor.nx_min
    vce2 = vce_target(spec, spread)
    bits = spec.trim.bits
    code = 2 ** (bits - 1)

    # device terms
    re_dyn2 = 1.0 / devices["q2_gm"]
    re_ohm2 = devices["q2_re"]
    rb2 = base_resistance(devices, "q2")
    beta2 = devices["q2_beta"]
    ie2 = i2 * (1.0 + 1.0 / beta2)
    i1 = devices["q1_ic"]
    drive = 1.0 / devices["q1_gm"] + devices["q1_re"] + \
        (spec.source_resistance_ohm + base_resistance(devices, "q1")) / (devices["q1_beta"] + 1.0)
    rs = drive + rb2
    reflected = rs / (beta2 + 1.0)

    # thermal time constants of the model cards
    thermal = [devices[f"{name}_rth"] * devices[f"{name}_cth"] for name in ("q1", "q2", "qr", "q3", "qd")]

    # follower losses and the unit ratio of R_C2 to R_E2
    out_load = vcc * OUTPUT_LEVEL_SHARE / OUTPUT_CURRENT_A
    loss = eq.follower_gain(1.0 / devices["q3_gm"] + devices["q3_re"], out_load) * INPUT_FOLLOWER_LOSS
    collector_units, emitter_units = choose_ratio(10 ** (spec.gain_dc_db / 20), loss)
    ratio = collector_units / emitter_units
    require_gain_window(spec, ratio * loss, "the nearest unit ratio")

    # whole R_E1 from the compression budget on the worse edge, at the table's least cell current
    step_v = spec.output_swing_vpp / (ratio * loss)
    i_low = i2 * spread.current_low

    def compression(whole: float) -> float:
        if step_v / 2 / (DC_EMITTER_SHARE * whole) >= i_low:
            raise SolverError(f"the bias cannot carry {spec.output_swing_vpp:g} Vpp: the cell current of "
                              f"{i_low * 1e3:.2f} mA at {spread.current_low_at} would be cut off with "
                              f"R_E1 = {whole:.1f} ohm")
        return max(map(abs, eq.compression_error(whole, i_low, step_v, DC_EMITTER_SHARE * whole))) \
            - COMPRESSION_BUDGET

    # start the search just above the R_E1 at which the swing would cut the cell current off
    cut_off = step_v / 2 / (DC_EMITTER_SHARE * i_low)
    whole_re1 = chosen_re1 if chosen_re1 is not None else \
        brentq(compression, max(20.0, 1.001 * cut_off), 2000.0, xtol=1e-6)

    # route resistances of the layout: the fast path's and the slow path's share of each side
    fixed = re_dyn2 + re_ohm2 + reflected
    route = routes_of(parasitics)
    emitter_fast = route["r_e2_ohm"] + route["r_e_hf_ohm"]
    collector_fast = route["r_c2_ohm"] + route["r_c_hf_ohm"]
    emitter_slow = route["r_e_dc_ohm"] - route["r_e_hf_ohm"]
    collector_slow = route["r_c_dc_ohm"] - route["r_c_hf_ohm"]

    # whole R_E2 from the gain transistor's headroom; each ladder's drawn units make up what its routes do
    # not, so that the whole ratio of R_C2 to R_E2 stays the unit ratio
    def headroom(re2_whole: float) -> float:
        v_c2 = vcc - i2 * ratio * (whole_re1 + re2_whole)
        v_e2 = ie2 * (whole_re1 - fixed + re2_whole)
        return v_c2 - v_e2 - vce2

    low = max(emitter_slow, collector_slow / ratio) + 1.0
    if headroom(low) <= 0:
        raise SolverError(f"the bias cannot carry {spec.output_swing_vpp:g} Vpp: {vcc:g} V has no room for "
                          f"R_E1 = {whole_re1:.1f} ohm at {i2 * 1e3:.2f} mA with VCE {vce2:g} V")
    re2_whole = brentq(headroom, low, 5000.0, xtol=1e-9)
    try:
        unit_e = ladder_unit((re2_whole - emitter_slow) / emitter_units)
        unit_c = ladder_unit((ratio * re2_whole - collector_slow) / collector_units)
    except SolverError as error:
        raise SolverError(f"gain_dc_db: {spec.gain_dc_db:g} dB needs {collector_units} R_C2 units to {emitter_units} "
                          f"R_E2 units, and the units of R_E2 = {re2_whole:.1f} ohm (its routes included) are too "
                          f"small to draw: {error}") from None
    re2_drawn = drawn(unit_e) * emitter_units
    rc2_drawn = drawn(unit_c) * collector_units
    re2 = re2_drawn + emitter_slow
    rc2 = rc2_drawn + collector_slow

    # trim of R_E1: binary branches across the main resistor, the middle code at the typical point
    network = whole_re1 - fixed - emitter_fast
    if network <= 0:
        raise SolverError(f"R_E1 = {whole_re1:.1f} ohm leaves no drawn resistance beside {fixed:.1f} ohm of the "
                          f"transistor and {emitter_fast:.1f} ohm of routes")
    ron = devices["ron"]
    slow = (collector_fast, rc2_drawn, collector_slow, re2_drawn, emitter_slow)
    step_ohm = trim_step(spread, whole_re1, network, fixed + emitter_fast, rc2 / re2 * whole_re1 - collector_fast,
                         slow, code, bits)
    for _ in range(TRIM_WIDENINGS):
        resistors = trim_resistors(network, step_ohm, ron, code, bits)
        worst = trim_coverage(spread, resistors, ron, step_ohm, code, fixed + emitter_fast,
                              rc2 / re2 * whole_re1 - collector_fast, slow, bits)
        if worst[0] <= 0.5:
            break
        step_ohm *= TRIM_WIDENING
    else:
        raise SolverError(f"trim: {worst[1]} has no code within half a step of the gain equality "
                          f"({worst[0]:.3f} steps) after {TRIM_WIDENINGS} widenings of the step")
    branches = [drawn(resistors[f"rt{bit}"]) + ron for bit in range(bits)]

    def network_at(trim_code: int) -> float:
        return parallel_network(drawn(resistors["re1"]), branches, trim_code)

    whole_re1 = network_at(code) + fixed + emitter_fast

    # R_C1 last, so that its rounding is the only error of the gain equality
    resistors["rc1"] = rppd(rc2 / re2 * whole_re1 - collector_fast, WIDE_UM)
    rc1 = drawn(resistors["rc1"])

    # bias voltages
    v_e2 = ie2 * (network_at(code) + emitter_fast + re2)
    v_e1 = devices["q2_vbe"] + v_e2
    v_in = v_e1 + devices["q1_vbe"]
    v_c2 = vcc - (i2 + OUTPUT_CURRENT_A / devices["q3_beta"]) * (rc1 + collector_fast + rc2)
    v_out = v_c2 - devices["q3_vbe"]

    # input follower: its current makes the drive resistance equal to R_E1 (checked by the caller)
    resistors["rb1"] = rppd(v_e1 / (i1 * (1 + 1 / devices["q1_beta"]) - i2 / beta2), BIAS_UM)
    resistors["rd1"] = rppd((vcc - v_e1 - FOLLOWER_VCE_V) / i1, BIAS_UM)

    # input reference: replica stack at an eighth of the density of the gain transistor
    i_reference = devices["qr_ic"]
    resistors["rrep"] = rppd((v_in - 2 * devices["qr_vbe"]) / i_reference, BIAS_UM)
    resistors["rref"] = rppd((vcc - devices["vsg"]) / (i_reference / devices["mirror_ratio"]), TRIM_UM)
    resistors["rb3"] = rppd(v_out / OUTPUT_CURRENT_A, OUTPUT_BIAS_UM)
    resistors["unit_e"] = unit_e
    resistors["unit_c"] = unit_c
    resistors["rc2_units"] = collector_units
    resistors["re2_units"] = emitter_units

    # crossover: C_E units square, C_C units sized so that both time constants agree
    tau = crossover_tau(spec, spread)
    cd, ca = parasitics["c_d_f"], parasitics["c_a_f"]
    ce_total = tau / re2 - ca
    area = min(CMIM_UNIT_SIDE_UM ** 2, CMIM_MAX_AREA_UM2)
    groups = math.ceil(ce_total / (collector_units * eq.cmim_capacitance(math.sqrt(area) * 1e-6,
                                                                        math.sqrt(area) * 1e-6)))
    ce_units, cc_units = groups * collector_units, groups * emitter_units
    ce_unit_f = ce_total / ce_units
    side = snap(brentq(lambda s: eq.cmim_capacitance(s * 1e-6, s * 1e-6) - ce_unit_f, 1.0, 200.0))
    ce = eq.cmim_capacitance(side * 1e-6, side * 1e-6) * ce_units
    tau = (ce + ca) * re2
    cc_unit_f = (tau / rc2 - cd) / cc_units
    cc_length = snap(brentq(lambda s: eq.cmim_capacitance(side * 1e-6, s * 1e-6) - cc_unit_f, 1.0, 200.0))
    cc = eq.cmim_capacitance(side * 1e-6, cc_length * 1e-6) * cc_units
    for name, (w, l) in {"CE": (side, side), "CC": (side, cc_length)}.items():
        if w * l > CMIM_MAX_AREA_UM2:
            raise SolverError(f"{name} unit of {w:g} x {l:g} um exceeds the MIM area limit")
    require_mim_area(ce_units * side * side + cc_units * side * cc_length + 2 * BYPASS_SIDE_UM ** 2,
                     tau, re2, rc2)

    return {
        "npn": {"q1": {"nx": FOLLOWER_NX}, "q2": {"nx": nx2}, "q3": {"nx": OUTPUT_NX},
                "d3": {"nx": OUTPUT_NX}, "q1r": {"nx": REPLICA_NX}, "q2r": {"nx": REPLICA_NX}},
        "resistors": resistors,
        "capacitors": {"unit_ce": {"w_um": side, "l_um": side}, "unit_cc": {"w_um": side, "l_um": cc_length},
                       "cc_units": cc_units, "ce_units": ce_units,
                       "cd1": {"w_um": BYPASS_SIDE_UM, "l_um": BYPASS_SIDE_UM},
                       "cd3": {"w_um": BYPASS_SIDE_UM, "l_um": BYPASS_SIDE_UM}},
        "mos": {"mirror": dict(MIRROR), "switch": dict(SWITCH)},
        "corners": {
            "cell_current_low_a": round(i_low, 9), "cell_current_low_at": spread.current_low_at,
            "vce_gain_low_v": round(vce2 - spread.vce_below_v, 5), "vce_gain_low_at": spread.vce_below_at,
            "vce_gain_high_v": round(vce2 + spread.vce_above_v, 5), "vce_gain_high_at": spread.vce_above_at,
            "tau_low_s": round(tau * spread.tau_low, 13), "tau_low_at": spread.tau_low_at,
            "tau_high_s": round(tau * spread.tau_high, 13), "tau_high_at": spread.tau_high_at,
            "trim_worst_steps": round(worst[0], 4), "trim_worst_at": worst[1],
        },
        "trim": {"code": code, "bits": bits, "step_ohm": round(step_ohm, 4),
                 "whole_re1_ohm": [round(network_at(c) + fixed + emitter_fast, 4) for c in range(2 ** bits)]},
        "bias": {"i_gain_a": i2, "i_follower_a": i1, "i_reference_a": i_reference,
                 "i_output_a": OUTPUT_CURRENT_A, "v_in_v": round(v_in, 5), "v_e2_v": round(v_e2, 5),
                 "v_c2_v": round(v_c2, 5), "v_out_v": round(v_out, 5),
                 "vce_gain_v": round(v_c2 - v_e2, 5), "vce_follower_v": FOLLOWER_VCE_V},
        "figures": {
            "gain_dc": round((rc1 + collector_fast + rc2) / (whole_re1 + re2) * loss, 5),
            # the relation's target until the centring measures kappa
            "kappa": 1.0,
            "whole_re1_ohm": round(whole_re1, 4), "rs_ohm": round(rs, 4),
            "fixed_re1_ohm": round(fixed, 4), "rc1_ohm": round(rc1, 4),
            "whole_rc1_ohm": round(rc1 + collector_fast, 4),
            "rc2_ohm": round(rc2, 4), "re2_ohm": round(re2, 4),
            "rc2_drawn_ohm": round(rc2_drawn, 4), "re2_drawn_ohm": round(re2_drawn, 4),
            **{key: round(value, 4) for key, value in route.items()},
            "cc_f": cc, "ce_f": ce, "cd_f": cd, "ca_f": ca,
            "tau_c_s": (cc + cd) * rc2, "tau_e_s": (ce + ca) * re2,
            "step_v": round(step_v, 5),
            "tau_th_min_s": min(thermal), "tau_th_max_s": max(thermal),
        },
    }


def routes_of(parasitics: dict) -> dict:
    """The six route resistances of the committed parasitics, checked for the order the solver assumes."""
    missing = [key for key in ROUTES if key not in parasitics]
    if missing:
        raise SolverError(f"the parasitics input has no {', '.join(missing)}")
    route = {key: float(parasitics[key]) for key in ROUTES}
    for side in ("e", "c"):
        if route[f"r_{side}_dc_ohm"] < route[f"r_{side}_hf_ohm"]:
            raise SolverError(f"r_{side}_dc_ohm ({route[f'r_{side}_dc_ohm']:.3f} ohm) is below r_{side}_hf_ohm "
                              f"({route[f'r_{side}_hf_ohm']:.3f} ohm); the lumped route model needs the slow "
                              f"path to carry at least the fast path's route")
    return route


def base_resistance(devices: Devices, name: str) -> float:
    """r_b of one transistor: the op's 1/gx is the internal base resistance alone, so the card's rbx is added."""
    return devices[f"{name}_rbx"] + 1.0 / devices[f"{name}_gx"]


def follower_current_for(devices: Devices, whole_re1: float, source_ohm: float) -> float:
    """Follower current whose drive resistance, with the gain transistor's r_b, equals R_E1."""
    rest = whole_re1 - base_resistance(devices, "q2") - devices["q1_re"] - \
        (source_ohm + base_resistance(devices, "q1")) / (devices["q1_beta"] + 1.0)
    if rest <= 0:
        raise SolverError(f"R_E1 = {whole_re1:.1f} ohm is below the follower's fixed resistances")
    # the follower's V_T/I_C scales as 1/gm at the last measured current
    return devices["q1_ic"] * (1.0 / devices["q1_gm"]) / rest


def require_mim_area(area_um2: float, tau: float, re2: float, rc2: float) -> None:
    if area_um2 > MIM_TOTAL_MAX_UM2:
        raise SolverError(f"crossover: C_E, C_C and the bypass capacitors take {area_um2:,.0f} um2 of MIM for "
                          f"tau = {tau * 1e9:.2f} ns with R_E2 = {re2:.1f} ohm and R_C2 = {rc2:.1f} ohm, above the "
                          f"kit's {MIM_TOTAL_MAX_UM2:,.0f} um2 a chip (MIM.gR)")


def require_gain_window(spec, gain: float, source: str) -> None:
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
        raise SolverError(f"gain_dc_db: {source} gives no positive gain at dc, got {gain!r}")
    gain_db = eq.db(gain)
    low, high = spec.gain_dc_db - spec.gain_dc_tolerance_db, spec.gain_dc_db + spec.gain_dc_tolerance_db
    if not low <= gain_db <= high:
        raise SolverError(f"gain_dc_db: {source} gives {gain_db:.3f} dB at dc, outside the specification's "
                          f"{spec.gain_dc_db:g} dB +/- {spec.gain_dc_tolerance_db:g} dB")


def check(spec, sizing: dict) -> None:
    figures = sizing["figures"]
    require_gain_window(spec, figures.get("gain_dc"), "the sizing")

    # refuse with the invariant's own message, which begins with its name
    try:
        invariants.gain_equality(figures["whole_rc1_ohm"], figures["whole_re1_ohm"], figures["rc2_ohm"],
                                 figures["re2_ohm"], figures.get("kappa"))
        invariants.flat_crossover(figures["cc_f"], figures["cd_f"], figures["rc2_ohm"], figures["ce_f"],
                                  figures["ca_f"], figures["re2_ohm"])
        invariants.butterworth(figures["whole_re1_ohm"], figures["rs_ohm"])
    except invariants.InvariantError as error:
        raise SolverError(str(error)) from None

    tau = figures["tau_c_s"]
    if not spec.crossover.tau_min_s <= tau <= spec.crossover.tau_max_s:
        raise SolverError(f"crossover: tau_C = {tau * 1e9:.3g} ns lies outside {spec.crossover.tau_min_s * 1e9:g} "
                          f"to {spec.crossover.tau_max_s * 1e9:g} ns")
    bias = sizing["bias"]
    vce = bias["vce_gain_v"]
    if not spec.gain_transistor.vce_min_v - 1e-3 <= vce <= spec.gain_transistor.vce_max_v + 1e-3:
        raise SolverError(f"gain_transistor: VCE {vce:.3f} V lies outside {spec.gain_transistor.vce_min_v:g} to "
                          f"{spec.gain_transistor.vce_max_v:g} V")
    swing = spec.output_swing_vpp / 2
    if vce - swing * (1 + 1 / sizing["resistors"]["rc2_units"]) < 0.3 or vce + swing > spec.vce_limit_v:
        raise SolverError(f"output_swing_vpp: the bias cannot carry {spec.output_swing_vpp:g} Vpp: the gain "
                          f"transistor's VCE of {vce:.3f} V would swing past 0.3 V or {spec.vce_limit_v:g} V")
    if sizing["npn"]["q2"]["nx"] < spec.gain_transistor.nx_min:
        raise SolverError(f"gain_transistor.nx_min: Nx {sizing['npn']['q2']['nx']} is below "
                          f"{spec.gain_transistor.nx_min}")


def supply_current(bias: dict, mirror_ratio: float) -> float:
    """Static draw at the typical corner: the gain cell, both followers and both sides of the reference mirror."""
    reference = bias["i_reference_a"] * (1.0 + 1.0 / mirror_ratio)
    return bias["i_gain_a"] + bias["i_follower_a"] + bias["i_output_a"] + reference


def require_supply_current(spec, draw: float) -> None:
    if isinstance(draw, bool) or not isinstance(draw, (int, float)) or not math.isfinite(draw) or draw <= 0:
        raise SolverError(f"supply.current_max_a: the sizing gives no positive supply current, got {draw!r}")
    limit = spec.supply.current_max_a
    if draw > limit:
        raise SolverError(f"supply.current_max_a: the sizing draws {draw * 1e3:.4f} mA at {NOMINAL_TEMP_C:g} C, "
                          f"above the limit of {limit * 1e3:g} mA")


def require_step_tail(tail_pct: float, rc1_ohm: float) -> None:
    """The centring's best worse-edge tail against the locked step tail row."""
    row = f"{STEP_TAIL_ROW}: the centring"
    if isinstance(tail_pct, bool) or not isinstance(tail_pct, (int, float)) or not math.isfinite(tail_pct) \
            or tail_pct < 0:
        raise SolverError(f"{row} gives no tail, got {tail_pct!r}")
    if tail_pct > STEP_TAIL_MAX_PCT:
        raise SolverError(f"{row} leaves a worse-edge tail of {tail_pct:.4g} % (centred_tail_pct) at its best "
                          f"R_C1 of {rc1_ohm:.1f} ohm, above the row's {STEP_TAIL_MAX_PCT:g} % in {LOCKED_ROWS}")


def settle(spec, kit: Kit, parasitics: dict, spread: Spreads, folder: Path, progress=print,
           runs=None) -> tuple[Devices, dict]:
    """Characterise and size until the follower current settles."""
    i2 = spec.gain_transistor.current_a
    nx2 = spec.gain_transistor.nx_min
    follower = i2 / nx2 * REPLICA_NX
    v_in, v_nce = 2.3, 0.27
    for attempt in range(PASSES):
        devices = characterise(kit, Path(folder) / f"pass{attempt}", spec.supply.nominal_v, i2, nx2, follower,
                               i2 / nx2 * REPLICA_NX, v_in, v_nce)
        if runs is not None:
            runs.append(f"characterisation pass {attempt}")
        sizing = size(spec, devices, parasitics, spread)
        whole = sizing["figures"]["whole_re1_ohm"]
        wanted = follower_current_for(devices, whole, spec.source_resistance_ohm)
        progress(f"size: pass {attempt}: R_E1 {whole:.3f} ohm, R_s {sizing['figures']['rs_ohm']:.3f} ohm, "
                 f"follower {follower * 1e3:.4f} mA -> {wanted * 1e3:.4f} mA")
        if abs(wanted - follower) / follower < 1e-4:
            return devices, sizing
        follower = wanted
        v_in = sizing["bias"]["v_in_v"]
        v_nce = sizing["bias"]["v_e2_v"] - sizing["bias"]["i_gain_a"] * drawn(sizing["resistors"]["re1"])
    raise SolverError(f"follower current did not settle in {PASSES} passes")


def solve(spec, kit: Kit, parasitics: dict, table, folder: Path, executor=None, progress=print) -> dict:
    """Settle the bias on the corner table's spreads, centre the step tail over the locked corners at the
    temperature extremes, and simulate every binding row at every locked corner."""
    from . import secondpass
    folder = Path(folder)
    runs = []
    spread = spreads(table, spec)
    progress(f"size: from the corner table, cell current down to {spread.current_low:.4f} of typical "
             f"({spread.current_low_at}), gain VCE {spread.vce_below_v * 1e3:.1f} mV below typical "
             f"({spread.vce_below_at}) and {spread.vce_above_v * 1e3:.1f} mV above ({spread.vce_above_at})")
    devices, sizing = settle(spec, kit, parasitics, spread, folder, progress, runs)

    # refuse a supply limit below the settled bias before the centring runs
    draw = supply_current(sizing["bias"], devices["mirror_ratio"])
    progress(f"size: static supply current {draw * 1e3:.3f} mA against {spec.supply.current_max_a * 1e3:g} mA")
    require_supply_current(spec, draw)

    # centre the worst step tail over the locked corners by moving R_C1 from the relation
    relation = sizing["figures"]["rc1_ohm"]
    points = [(corner.name, temp) for corner in secondpass.CORNERS for temp in CHARACTERISED_C]
    trials = []

    def worse_tail(scale: float) -> tuple[float, str]:
        trial = with_rc1(sizing, relation * scale)
        index = len(trials)
        trials.append(scale)
        folders = [folder / f"centre{index}" / f"{corner}_{temp:g}" for corner, temp in points]
        tails = map_runs(executor, step_tail, [spec] * len(points), [kit] * len(points), [trial] * len(points),
                         [corner for corner, _ in points], [temp for _, temp in points], folders)
        runs.extend(f"centring {index} {corner} {temp:g} C" for corner, temp in points)
        tail, where = worst_tail(tails, [f"{corner} {temp:g} C" for corner, temp in points])
        progress(f"size: centring {index + 1}: R_C1 {relation * scale:.2f} ohm, worst tail {tail:.4f} % at "
                 f"{where} (run {len(runs)})")
        return tail, where

    (scale, least, where), _ = centre_search(worse_tail, relation, "the step tail centring")
    sizing = with_rc1(sizing, relation * scale)
    figures = sizing["figures"]
    figures["rc1_relation_ohm"] = relation
    figures["kappa"] = round(kappa_of(figures), 6)
    figures["centred_tail_pct"] = round(least, 4)
    figures["centred_tail_at"] = where
    require_step_tail(least, figures["rc1_ohm"])

    # the trim's reach again, with the centred R_C1
    worst = trim_reach(spread, sizing, devices["ron"])
    sizing["corners"]["trim_worst_steps"], sizing["corners"]["trim_worst_at"] = round(worst[0], 4), worst[1]
    if worst[0] > 0.5:
        raise SolverError(f"trim: {worst[1]} has no code within half a step of kappa = {figures['kappa']:.4f} "
                          f"({worst[0]:.3f} steps) with the centred R_C1")
    check(spec, sizing)

    # second pass: every binding row at every locked corner and temperature of the row
    try:
        result = secondpass.second_pass(spec, kit, sizing, folder / "second", executor, progress)
    except secondpass.SecondPassError as error:
        raise SolverError(f"second pass: {error}") from None
    # keep six digits of each measured figure in the view, so that a rebuild compares equal
    for row in result["rows"].values():
        row["worst"], row["left"] = float(f"{row['worst']:.6g}"), float(f"{row['left']:.6g}")
    sizing["second_pass"] = result
    runs.extend(["second pass"] * result["runs"])
    progress(f"size: {len(runs)} ngspice runs")
    sizing["runs"] = len(runs)
    return sizing


def worst_tail(tails: list, places: list) -> tuple[float, str]:
    """The greatest tail and its place; the first of equals."""
    if not tails or len(tails) != len(places):
        raise SolverError(f"the centring has {len(tails)} tails for {len(places)} corners")
    return max(zip(tails, places), key=lambda run: run[0])


def least_tail(tried: list) -> tuple:
    """The centring run with the least worst tail; the first of equals."""
    if not tried:
        raise SolverError("the step tail centring made no run")
    return min(tried, key=lambda run: run[1])


def centre_search(tail_of_scale, relation: float, name: str, count: int = CENTRING_RUNS) -> tuple[tuple, int]:
    """Move R_C1 between the centring's bounds of the relation to the least tail. tail_of_scale(scale) gives
    (tail, what to keep of that run). Returns the least run (scale, tail, kept) and the number of runs. A least
    tail at a bound is refused, because the centre may lie past it."""
    tried = []

    def tail(scale: float) -> float:
        value, kept = tail_of_scale(scale)
        tried.append((scale, value, kept))
        return value

    low, high = CENTRING_BOUNDS
    result = minimize_scalar(tail, bounds=(low, high), method="bounded",
                             options={"xatol": CENTRING_XATOL, "maxiter": count})
    if not result.success:
        raise SolverError(f"{name}: the centring did not converge in {count} runs: {result.message}")
    best = least_tail(tried)
    scale, least = best[0], best[1]
    if min(scale - low, high - scale) < 2 * CENTRING_XATOL:
        raise SolverError(f"{name}: the least tail ({least:.4f} %) lies at R_C1 = {relation * scale:.2f} ohm, at the "
                          f"bound {scale:.4f} of the relation's {relation:.2f} ohm")
    return best, len(tried)


def kappa_of(figures: dict) -> float:
    """kappa = (R_C1/R_E1)/(R_C2/R_E2) in whole resistances, the ratio that the centring leaves."""
    return figures["whole_rc1_ohm"] / figures["whole_re1_ohm"] / (figures["rc2_ohm"] / figures["re2_ohm"])


def map_runs(executor, function, *columns) -> list:
    if executor is None:
        return list(map(function, *columns))
    return list(executor.map(function, *columns))


def trim_reach(spread: Spreads, sizing: dict, ron: float) -> tuple[float, str]:
    """trim_coverage on a finished sizing, from its view."""
    figures, resistors, trim = sizing["figures"], sizing["resistors"], sizing["trim"]
    bits, code = trim["bits"], trim["code"]
    branches = [drawn(resistors[f"rt{bit}"]) + ron for bit in range(bits)]
    fixed = figures["whole_re1_ohm"] - parallel_network(drawn(resistors["re1"]), branches, code)
    slow = (figures["r_c2_ohm"] + figures["r_c_hf_ohm"], figures["rc2_drawn_ohm"],
            figures["r_c_dc_ohm"] - figures["r_c_hf_ohm"], figures["re2_drawn_ohm"],
            figures["r_e_dc_ohm"] - figures["r_e_hf_ohm"])
    return trim_coverage(spread, resistors, ron, trim["step_ohm"], code, fixed, drawn(resistors["rc1"]), slow, bits)


def with_rc1(sizing: dict, ohm: float) -> dict:
    trial = copy.deepcopy(sizing)
    trial["resistors"]["rc1"] = rppd(ohm, WIDE_UM)
    rc1 = drawn(trial["resistors"]["rc1"])
    collector_fast = sizing["figures"]["whole_rc1_ohm"] - sizing["figures"]["rc1_ohm"]
    trial["figures"]["rc1_ohm"] = round(rc1, 4)
    trial["figures"]["whole_rc1_ohm"] = round(rc1 + collector_fast, 4)
    rc = rc1 + collector_fast + trial["figures"]["rc2_ohm"]
    bias = trial["bias"]
    bias["v_c2_v"] = round(sizing["bias"]["v_c2_v"] - (rc1 - sizing["figures"]["rc1_ohm"]) * bias["i_gain_a"], 5)
    bias["vce_gain_v"] = round(bias["v_c2_v"] - bias["v_e2_v"], 5)
    bias["v_out_v"] = round(sizing["bias"]["v_out_v"] + bias["v_c2_v"] - sizing["bias"]["v_c2_v"], 5)
    trial["resistors"]["rb3"] = rppd(bias["v_out_v"] / OUTPUT_CURRENT_A, OUTPUT_BIAS_UM)
    trial["figures"]["gain_dc"] = round(sizing["figures"]["gain_dc"] * rc / (sizing["figures"]["whole_rc1_ohm"]
                                                                          + trial["figures"]["rc2_ohm"]), 5)
    return trial


def with_routes(cell: str, figures: dict) -> str:
    """The schematic with the layout's route resistances lumped in, for the solver's own runs only."""
    route = {key: figures[key] for key in ROUTES}
    lines, extra, found = [], [], set()
    for line in cell.splitlines():
        fields = line.split()
        name = fields[0].upper() if fields else ""
        if name == "XQ2":
            # split the gain transistor's collector and emitter from their nets
            fields[1], fields[3] = "c2_route", "e2_route"
            extra += [f"Rroute_c2 c2_route c2 {route['r_c2_ohm']:.6g}", f"Rroute_e2 e2_route e2 {route['r_e2_ohm']:.6g}"]
        elif name == "XRE1" and fields[2] == "nce":
            fields[2] = "nce_route"
            extra.append(f"Rroute_nce nce_route nce {route['r_e_hf_ohm']:.6g}")
        elif name == "XRC1" and fields[2] == "ncc":
            fields[2] = "ncc_route"
            extra.append(f"Rroute_ncc ncc_route ncc {route['r_c_hf_ohm']:.6g}")
        elif name.startswith("XRE2_") and fields[2] == "vss":
            fields[2] = "vss_route"
            extra.append(f"Rroute_vss vss_route vss {route['r_e_dc_ohm'] - route['r_e_hf_ohm']:.6g}")
        elif name.startswith("XRC2_") and fields[2] == "vcc":
            fields[2] = "vcc_route"
            extra.append(f"Rroute_vcc vcc_route vcc {route['r_c_dc_ohm'] - route['r_c_hf_ohm']:.6g}")
        else:
            lines.append(line)
            continue
        found.add(name if not name.startswith(("XRE2_", "XRC2_")) else name[:5])
        lines.append(" ".join(fields))
    missing = {"XQ2", "XRE1", "XRC1", "XRE2_", "XRC2_"} - found
    if missing:
        raise SolverError(f"the cell has no place for the routes at {', '.join(sorted(missing))}")
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def step_tail(spec, kit: Kit, sizing: dict, corner, temp_c: float, folder: Path) -> float:
    """Worse-edge full-swing tail of the schematic at one corner and temperature, from the sign-off bench."""
    from . import secondpass
    try:
        return secondpass.run_bench(spec, kit, sizing, "tail", corner, temp_c, Path(folder))["tail_pct"]
    except secondpass.SecondPassError as error:
        raise SolverError(f"step tail: {error}") from None


def write(sizing: dict, path: Path, spec_path: str, parasitics_path: str, table_path: str) -> None:
    header = (f"# generated by piecewise-band-sizer size (src/piecewise_band_sizer/solver.py) from {spec_path}, "
              f"{parasitics_path} and {table_path}\n")
    body = {"block": "embedded_amp", "grid_um": GRID_UM, **sizing}
    with replaced(path) as temporary:
        temporary.write_text(header + yaml.safe_dump(body, sort_keys=False, width=100))
