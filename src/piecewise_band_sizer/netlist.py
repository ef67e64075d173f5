"""Schematic, device list and testbenches from the sizing view"""
from __future__ import annotations

import json
from pathlib import Path

import jinja2
import yaml

from . import benches

TEMPLATES = Path(__file__).parent / "templates"
CELL = "embedded_amp"
PORTS = ["in", "out", "vref_in", "vcc", "vss", "t0", "t1", "t2"]
TRIM_BITS = 3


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


def write_all(sizing_path: Path, spec, root: Path) -> list[Path]:
    sizing = load_sizing(sizing_path)
    device_list = devices(sizing)
    root = Path(root)
    written = []

    cell_path = root / "cells" / f"{CELL}.spice"
    cell_path.parent.mkdir(parents=True, exist_ok=True)
    cell_path.write_text(render_cell(device_list, str(sizing_path)))
    written.append(cell_path)

    json_path = root / "build" / "layout" / f"{CELL}_devices.json"
    json_path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps({"cell": CELL, "ports": PORTS, "devices": device_list}, indent=1) + "\n")
    written.append(json_path)

    written += benches.render_benches(bench_context(spec, sizing, device_list), root / "benches")
    return written


def bench_context(spec, sizing: dict, device_list: list[dict]) -> dict:
    trim = _field(sizing, "trim", "sizing")
    return {
        "cell": CELL,
        "ports": PORTS,
        "source_resistance_ohm": spec.source_resistance_ohm,
        "load_capacitance_f": spec.load_capacitance_f,
        "step_v": round(spec.output_swing_vpp / _positive(_field(sizing, "figures", "sizing"),
                                                          "gain_dc", "figures"), 6),
        "small_step_v": 0.02,
        "trim_code": _field(trim, "code", "trim"),
        "npn": npn_probes(device_list),
    }
