"""Schematic, device list and testbenches from the sizing view"""
from __future__ import annotations

import contextlib
import json
import math
from pathlib import Path

import jinja2
import yaml

from . import benches, measure, nodesets
from .files import replaced

TEMPLATES = Path(__file__).parent / "templates"
CELL = "embedded_amp"
PORTS = ["in", "out", "vref_in", "vcc", "vss", "t0", "t1", "t2"]
TRIM_BITS = 3

# input levels of the benches: the small step, the dc slope's half-span and the sine amplitude
SMALL_STEP_V = 0.02
DC_STEP_V = 0.002
SINE_V = 0.001

# the benches run on KLU below this temperature and on Sparse 1.3 above it (finding 14 of the design review)
KLU_BELOW_C = 65

# tail bench edges, 10.1 us apart from 1 ns
TAIL_FIRST_EDGE_S = 1e-9
TAIL_EDGE_SPACING_S = 10.1e-6
TAIL_RAMP_S = 1e-12
# The short form lets the breakpoints bound the tail bench's step (ngspice's own cap is 10 ns, tstep); the
# long form keeps that cap, which spent half of its 3,627 points at typ and 27 C on the settled levels
TAIL_TSTEP_S = 10e-9
TAIL_MAX_STEP_S = {"short": 1e-6, "long": None}

# step bench edges: the full swing holds each level 200 ns, the small step 1.5 ns
STEP_FIRST_EDGE_S = 1e-9
STEP_RAMP_S = 1e-12
STEP_FULL_HOLD_S = 200e-9
STEP_SMALL_HOLD_S = 1.5e-9

# Bound the short form's time step by breakpoints after each edge, from 1 ps after its 1 ps ramp to the
# next edge, because a fixed step fine enough for the edge spends most of its points on the settled level
STEP_FIRST_BREAKPOINT_S = 2e-12
# 20 a decade keep the full swing's supply current within 0.01 % of a fixed 5 ps step
STEP_FULL_PER_DECADE = 20
# 50 a decade keep the small step's 10-90 % times within 0.05 % of a fixed 0.1 ps step
STEP_SMALL_PER_DECADE = 50

# time steps of the full swing and the small step, in the short form and in the fixed-step long form
STEP_FULL_TSTEP_S = {"short": 10e-9, "long": 100e-12}
STEP_SMALL_TSTEP_S = {"short": 100e-12, "long": 1e-12}

# sines from a decade below the slowest corner to where .ac meets the transient again
SINE_LOW_SHARE = 0.1
SINE_HIGH_FACTOR = 3.5
SINES_PER_DECADE = 5
# the fewest points a period that measure.py accepts (100): at typ and 27 C the deviation came to 0.12147,
# 0.124706, 0.122682 and 0.12152 dB at 100, 150, 300 and 600 points a period, so the sines move by
# about 0.003 dB with their step whatever it is, and 100 came nearest to 600
SINE_POINTS_PER_PERIOD = measure.SINE_POINTS_PER_PERIOD
SINE_SHORTEST_PERIODS = 2
SINE_SHORTEST_WINDOW_S = 20e-9
# settling before the fitted window, in the slowest time constant; the fit takes out what drift is left
SINE_SETTLE_TAUS = 4


class NetlistError(ValueError):
    pass


def _um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def _field(table: dict, key: str, where: str):
    if not isinstance(table, dict) or key not in table:
        raise NetlistError(f"sizing view: {where} has no {key!r}")
    return table[key]


def _positive(table: dict, key: str, where: str) -> float:
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise NetlistError(f"sizing view: {where}.{key} must be a positive number, got {value!r}")
    return float(value)


def _count(table: dict, key: str, where: str) -> int:
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetlistError(f"sizing view: {where}.{key} must be a whole number of at least 1, got {value!r}")
    return value


def load_sizing(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"sizing view {path} does not exist; run `piecewise-band-sizer size` first")
    try:
        sizing = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise NetlistError(f"sizing view {path} is not YAML: {error}") from None
    if sizing is None:
        raise NetlistError(f"sizing view {path} is empty")
    if not isinstance(sizing, dict):
        raise NetlistError(f"sizing view {path} is not a mapping")
    return sizing


def devices(sizing: dict) -> list[dict]:
    """Every kit device of the cell, with its terminal nets and a placement group."""
    npn = _field(sizing, "npn", "sizing")
    res = _field(sizing, "resistors", "sizing")
    cap = _field(sizing, "capacitors", "sizing")
    mos = _field(sizing, "mos", "sizing")
    out: list[dict] = []

    def q(name, key, c, b, e, group):
        nx = _count(_field(npn, key, "npn"), "nx", f"npn.{key}")
        out.append({"name": name, "type": "npn13G2", "params": {"Nx": nx},
                    "nets": {"c": c, "b": b, "e": e, "sub": "vss"}, "group": group})

    def r(name, key, a, b, group):
        entry = _field(res, key, "resistors")
        w, l = _positive(entry, "w_um", f"resistors.{key}"), _positive(entry, "l_um", f"resistors.{key}")
        out.append({"name": name, "type": "rppd", "params": {"w": _um(w), "l": _um(l), "b": 0},
                    "nets": {"1": a, "2": b, "sub": "vss"}, "group": group})

    def c(name, key, plus, minus, group):
        entry = _field(cap, key, "capacitors")
        w, l = _positive(entry, "w_um", f"capacitors.{key}"), _positive(entry, "l_um", f"capacitors.{key}")
        out.append({"name": name, "type": "cap_cmim", "params": {"w": _um(w), "l": _um(l)},
                    "nets": {"PLUS": plus, "MINUS": minus}, "group": group})

    def m(name, key, kind, d, g, s, b, group):
        entry = _field(mos, key, "mos")
        w, l = _positive(entry, "w_um", f"mos.{key}"), _positive(entry, "l_um", f"mos.{key}")
        ng = _count(entry, "ng", f"mos.{key}")
        out.append({"name": name, "type": kind, "params": {"w": _um(w), "l": _um(l), "ng": ng},
                    "nets": {"d": d, "g": g, "s": s, "b": b}, "group": group})

    # input reference: hv PMOS mirror and the replica of the input follower and emitter stack
    m("MP1", "mirror", "sg13_hv_pmos", "g", "g", "vcc", "vcc", "bias")
    m("MP2", "mirror", "sg13_hv_pmos", "vref_in", "g", "vcc", "vcc", "bias")
    r("RREF", "rref", "g", "vss", "bias")
    q("Q1R", "q1r", "vref_in", "vref_in", "er1", "bias")
    q("Q2R", "q2r", "er1", "er1", "er2", "bias")
    r("RREP", "rrep", "er2", "vss", "bias")

    # input follower and gain cell, inside the guard ring
    q("Q1", "q1", "c1", "in", "e1", "core")
    q("Q2", "q2", "c2", "e1", "e2", "core")
    r("RD1", "rd1", "vcc", "c1", "follower")
    r("RB1", "rb1", "e1", "vss", "follower")
    c("CD1", "cd1", "c1", "vss", "follower")

    # gain cell resistors and the trim of R_E1
    r("RC1", "rc1", "c2", "ncc", "cell")
    r("RE1", "re1", "e2", "nce", "cell")
    for bit in range(TRIM_BITS):
        r(f"RT{bit}", f"rt{bit}", "e2", f"x{bit}", "trim")
        m(f"MT{bit}", "switch", "sg13_hv_nmos", f"x{bit}", f"t{bit}", "nce", "vss", "trim")

    # R_C2 and R_E2: interleaved units between shorted dummies
    pattern = interleave(_count(res, "rc2_units", "resistors"), _count(res, "re2_units", "resistors"))
    chains = {"C": ("ncc", "vcc", "nc"), "E": ("nce", "vss", "ne")}
    placed = {"C": 0, "E": 0}
    totals = {"C": pattern.count("C"), "E": pattern.count("E")}
    for slot, kind in enumerate(["D"] + pattern + ["D"]):
        if kind == "D":
            r(f"RDUM{slot}", "unit_e", "vss", "vss", "ladder")
            continue
        top, bottom, inner = chains[kind]
        index = placed[kind]
        a = top if index == 0 else f"{inner}{index}"
        b = bottom if index == totals[kind] - 1 else f"{inner}{index + 1}"
        r(f"R{kind}2_{index}", "unit_" + kind.lower(), a, b, "ladder")
        placed[kind] += 1

    # C_C and C_E: arrays of equal units
    for index in range(_count(cap, "cc_units", "capacitors")):
        c(f"CC{index}", "unit_cc", "ncc", "vcc", "mim")
    for index in range(_count(cap, "ce_units", "capacitors")):
        c(f"CE{index}", "unit_ce", "nce", "vss", "mim")

    # output follower with its diode drop
    q("Q3", "q3", "c3", "c2", "out", "output")
    q("D3A", "d3", "vcc", "vcc", "d3", "output")
    q("D3B", "d3", "d3", "d3", "c3", "output")
    r("RB3", "rb3", "out", "vss", "output")
    c("CD3", "cd3", "c3", "vss", "output")
    return out


def interleave(collector_units: int, emitter_units: int) -> list[str]:
    """Spread the emitter units evenly among the collector units, symmetric about the middle."""
    total = collector_units + emitter_units
    slots = ["C"] * total
    for index in range(emitter_units):
        slots[round((index + 0.5) * total / emitter_units - 0.5)] = "E"
    if slots.count("E") != emitter_units:
        raise NetlistError(f"cannot interleave {collector_units} and {emitter_units} units")
    return slots


def npn_probes(device_list: list[dict]) -> list[dict]:
    """Collector, base and emitter of every npn13G2 as the testbenches name them."""
    def node(net):
        return net if net in PORTS else f"xdut.{net}"
    return [{"name": f"x{d['name'].lower()}", "c": node(d["nets"]["c"]), "b": node(d["nets"]["b"]),
             "e": node(d["nets"]["e"])} for d in device_list if d["type"] == "npn13G2"]


def render_cell(device_list: list[dict], source: str) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(f"{CELL}.spice.j2").render(
        cell=CELL, ports=PORTS, devices=device_list, source=source)


def write_all(sizing_path: Path, spec, root: Path, progress=print) -> list[Path]:
    sizing = load_sizing(sizing_path)
    device_list = devices(sizing)
    root = Path(root)

    # Name the sizing view as seen from the root, so that a rebuild under another root gives the same cell
    source = Path(sizing_path)
    try:
        source = source.resolve().relative_to(root.resolve())
    except ValueError:
        pass
    texts = {
        root / "cells" / f"{CELL}.spice": render_cell(device_list, source.as_posix()),
        root / "build" / "layout" / f"{CELL}_devices.json":
            json.dumps({"cell": CELL, "ports": PORTS, "devices": device_list}, indent=1) + "\n",
    }
    # Render the benches once to find their nodesets on the schematic, then again with them
    context = bench_context(spec, sizing, device_list)
    first = benches.render_texts(context)
    context["nodesets"] = nodesets.schematic_nodesets(first, texts[root / "cells" / f"{CELL}.spice"],
                                                      nodesets.labelled_nodes(device_list, PORTS),
                                                      Path("build") / "nodesets", progress)
    bench_texts = benches.render_texts(context)
    texts.update({root / "benches" / name: text for name, text in bench_texts.items()})

    # Write every view beside itself and rename them only when all are written, so that a failed
    # write leaves the old views whole
    with contextlib.ExitStack() as stack:
        for target, text in texts.items():
            stack.enter_context(replaced(target)).write_text(text)
    return list(texts)


def bench_context(spec, sizing: dict, device_list: list[dict], long_form: bool = False) -> dict:
    """What the bench templates take; the long form adds the figures that no row reads."""
    trim = _field(sizing, "trim", "sizing")
    return {
        "long_form": long_form,
        "nodesets": {},
        "klu_below_c": KLU_BELOW_C,
        "cell": CELL,
        "ports": PORTS,
        "source_resistance_ohm": spec.source_resistance_ohm,
        "load_capacitance_f": spec.load_capacitance_f,
        "step_v": full_step_v(spec),
        "small_step_v": SMALL_STEP_V,
        "tail_pwl": tail_breakpoints(),
        "tail_tran": tail_tran(long_form),
        **step_sources(long_form),
        "dc_step_v": DC_STEP_V,
        "sine_v": SINE_V,
        "sines": sine_runs(_field(sizing, "figures", "sizing")),
        "trim_code": _field(trim, "code", "trim"),
        "npn": npn_probes(device_list),
        "trim_network_ohm": trim_network_views(sizing),
        "trim_step_ohm": _positive(trim, "step_ohm", "trim"),
    }


def trim_network_views(sizing: dict) -> list[float]:
    """Drawn R_E1 network (main resistor and switched branches) of every trim code, as sized."""
    trim = _field(sizing, "trim", "sizing")
    figures = _field(sizing, "figures", "sizing")
    wholes = _field(trim, "whole_re1_ohm", "trim")
    if not isinstance(wholes, list) or len(wholes) != 2 ** TRIM_BITS:
        raise NetlistError(f"sizing view: trim.whole_re1_ohm must list {2 ** TRIM_BITS} values, got {wholes!r}")

    # subtract what is not drawn: the transistor's share and the fast emitter routes
    outside = _positive(figures, "fixed_re1_ohm", "figures")
    for key in ("r_e2_ohm", "r_e_hf_ohm"):
        route = _field(figures, key, "figures")
        if isinstance(route, bool) or not isinstance(route, (int, float)) or not route >= 0:
            raise NetlistError(f"sizing view: figures.{key} must be a number of at least 0, got {route!r}")
        outside += route
    networks = []
    for code, whole in enumerate(wholes):
        network = _positive({code: whole}, code, "trim.whole_re1_ohm") - outside
        if network <= 0:
            raise NetlistError(f"sizing view: trim.whole_re1_ohm[{code}] = {whole} leaves no drawn network "
                               f"beside {outside:.4f} ohm")
        networks.append(round(network, 4))
    return networks


def full_step_v(spec) -> float:
    """Input step whose output swings the full swing at the lowest gain the specification allows."""
    lowest = 10 ** ((spec.gain_dc_db - spec.gain_dc_tolerance_db) / 20)
    return round(spec.output_swing_vpp / lowest, 6)


def unit_step(edges: tuple[float, float], stop: float, ramp: float, window=None,
              per_decade: int | None = None) -> list[tuple[float, int]]:
    """A unit step rising at the first edge and falling at the second, with breakpoints after each.

    With a window (first and last time after the edge) and per_decade, breakpoints at the new level
    are spaced evenly in log time through it, after the ramp and a ramp short of the next edge or the stop.
    """
    if per_decade is not None:
        start, end = window
        if not 0 < start < end or per_decade < 1:
            raise NetlistError(f"breakpoints from {start:g} to {end:g} s after an edge at {per_decade} a decade "
                               "cannot be placed")
        count = round(per_decade * math.log10(end / start))
    points = [(0.0, -1)]
    for edge, following, level in zip(edges, (edges[1], stop), (1, -1)):
        points += [(edge, -level), (edge + ramp, level)]
        if per_decade is None:
            continue
        times = [edge + start * 10 ** (k / per_decade) for k in range(count + 1)]
        points += [(time, level) for time in times if edge + ramp < time < following - ramp]
    points.append((stop, -1))
    return points


def tail_breakpoints() -> list[tuple[float, int]]:
    """The tail bench's unit step, with points spaced evenly in log time through each tail window."""
    edges = (TAIL_FIRST_EDGE_S, TAIL_FIRST_EDGE_S + TAIL_EDGE_SPACING_S)
    return unit_step(edges, 2 * TAIL_EDGE_SPACING_S, TAIL_RAMP_S, measure.TAIL_WINDOW_S,
                     measure.TAIL_POINTS_PER_DECADE)


def tail_tran(long_form: bool) -> str:
    """The tail bench's tran line: the short form with a 1 us cap on the step, the long form with ngspice's own."""
    line = f"tran {spice_time(TAIL_TSTEP_S)} {2 * TAIL_EDGE_SPACING_S:.12g}"
    cap = TAIL_MAX_STEP_S["long" if long_form else "short"]
    return line if cap is None else f"{line} 0 {spice_time(cap)}"


def step_sources(long_form: bool) -> dict:
    """Unit steps and tran lines of the step bench's full swing and small step.

    The short form bounds the time step by breakpoints, the long form by a fixed step.
    """
    form = "long" if long_form else "short"
    sources = {}
    for name, hold, per_decade, tsteps in (("full", STEP_FULL_HOLD_S, STEP_FULL_PER_DECADE, STEP_FULL_TSTEP_S),
                                           ("small", STEP_SMALL_HOLD_S, STEP_SMALL_PER_DECADE, STEP_SMALL_TSTEP_S)):
        edges = (STEP_FIRST_EDGE_S, STEP_FIRST_EDGE_S + hold)
        points = unit_step(edges, STEP_FIRST_EDGE_S + 2 * hold, STEP_RAMP_S, (STEP_FIRST_BREAKPOINT_S, hold),
                           None if long_form else per_decade)
        sources[f"step_{name}_pwl"] = points
        sources[f"step_{name}_tran"] = f"tran {spice_time(tsteps[form])} {spice_time(points[-1][0])}"
    return sources


def spice_time(seconds: float) -> str:
    """A time with its SI prefix, as in tran 100p 401n."""
    for prefix, scale in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6)):
        if round(abs(seconds) / scale, 6) < 1000:
            return f"{seconds / scale:.6g}{prefix}"
    return f"{seconds:.6g}"


def sine_step(period: float, per_period: int = SINE_POINTS_PER_PERIOD) -> str:
    """The sine's largest time step to 4 digits, rounded down so that a period holds at least per_period steps."""
    step = period / per_period
    unit = 10 ** (math.floor(math.log10(step)) - 3)
    return f"{math.floor(step / unit + 1e-9) * unit:.4g}"


def sine_runs(figures: dict) -> list[dict]:
    """Sine frequencies from a decade below the slowest crossover or thermal corner to 3.5 times the fastest."""
    taus = [_positive(figures, key, "figures") for key in ("tau_c_s", "tau_e_s", "tau_th_min_s", "tau_th_max_s")]
    if SINE_SETTLE_TAUS * max(taus) > measure.SINE_SETTLE_S:
        raise NetlistError(f"a time constant of {max(taus) * 1e9:.3g} ns does not settle within the sines' "
                           f"{measure.SINE_SETTLE_S * 1e9:g} ns")
    low = SINE_LOW_SHARE / (2 * math.pi * max(taus))
    high = SINE_HIGH_FACTOR / (2 * math.pi * min(taus))
    count = math.ceil(SINES_PER_DECADE * math.log10(high / low))
    runs = []
    for k in range(count + 1):
        hz = float(f"{low * (high / low) ** (k / count):.4g}")
        period = 1 / hz
        periods = max(SINE_SHORTEST_PERIODS, math.ceil(SINE_SHORTEST_WINDOW_S / period))
        stop = (math.ceil(measure.SINE_SETTLE_S / period) + periods) * period
        runs.append({"hz": f"{hz:.4g}", "step": sine_step(period), "stop": f"{stop:.6g}"})
    return runs
