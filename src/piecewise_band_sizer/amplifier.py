"""Amplifier small-signal model"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, fields
from pathlib import Path
from typing import Mapping

import numpy as np
import scipy.linalg

from . import equations as eq
from . import fit, netlist, solver
from .kit import Kit
from .ngspice import SIGNOFF_OPTIONS
from .ngspice import run as ngspice_run

TEMP_C = 27.0
TRIM_CODE = 4
SOURCE_OHM = 50.0
LOAD_F = 100e-15
SWEEP_FILE = "amplifier_ac.dat"

# every npn13G2 of the cell, as the bench names it inside xdut
TRANSISTORS = ("xq1", "xq2", "xq3", "xd3a", "xd3b", "xq1r", "xq2r")
TRIM_BITS = 3
SWITCHES = tuple(f"xmt{bit}" for bit in range(TRIM_BITS))

# The kit's npn13G2 is VBIC (level 9) in this ngspice, so the op quantities are VBIC's. cbcp is the
# collector-substrate junction (the parasitic pnp's base-collector junction in VBIC's terms).
OPERATING = ("gm", "gx", "gpi", "gmu", "go", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "beta", "ic", "vbe",
             "vbc")
MODEL_CARD = ("re", "rbx", "rbi", "rcx", "rci", "rbp", "rs", "cbeo", "cbco", "rth", "cth")

# trim switches: drain conductance, and the drain's overlap, junction and intrinsic capacitance
SWITCH_QUANTITIES = ("gds", "cgdol", "cjd", "cdd")

# the substrate network that the kit's npn13G2 subcircuit places under the VBIC device
SUBSTRATE = {"rsub": "@r.xdut.{name}.rsub[resistance]", "csub": "@c.xdut.{name}.csub[capacitance]"}

# rppd's own capacitance to the substrate, per end, from the kit's r3_cmc card (ca, cp, the contact
# head and its resistance rzspec/w)
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_PERIMETER_F_PER_UM = 25e-18
RPPD_HEAD_UM = 0.86
RPPD_HEAD_OHM_UM = 35.0

GROUND = "0"
AC_GROUNDS = ("vcc", "vss")

SHOWMOD_LINE = re.compile(r"^\s*([a-z]\w*)\s+([-+0-9.eE]+)\s*$")
MARKER = "amplifier model of"


class AmplifierError(ValueError):
    pass


# Element values

@dataclass(frozen=True)
class Values:
    """Element values of the amplifier in ohm and farad, every bypassed supply taken as ac ground."""
    source_ohm: float
    load_f: float
    rd1_ohm: float
    rb1_ohm: float
    cd1_f: float
    rc1_ohm: float
    re1_drawn_ohm: float
    rc2_ohm: float
    re2_ohm: float
    cc_f: float
    ce_f: float
    cd_f: float
    ca_f: float
    rb3_ohm: float
    cd3_f: float
    trim_off_ohm: Mapping[str, float] = field(default_factory=dict)
    rppd_node_f: Mapping[str, float] = field(default_factory=dict)


MODEL_NODES = ("in", "c1", "e1", "c2", "e2", "ncc", "nce", "c3", "d3", "out")


def _sizing_entry(sizing: dict, *keys: str):
    entry = sizing
    for depth, key in enumerate(keys):
        if not isinstance(entry, dict) or key not in entry:
            raise AmplifierError(f"sizing view: {'.'.join(keys[:depth]) or 'the view'} has no {key!r}")
        entry = entry[key]
    return entry


def _rppd(sizing: dict, key: str) -> float:
    entry = _sizing_entry(sizing, "resistors", key)
    try:
        return solver.drawn(entry)
    except (KeyError, TypeError, ZeroDivisionError):
        raise AmplifierError(f"sizing view: resistors.{key} needs w_um and l_um, got {entry!r}") from None


def _cmim(sizing: dict, key: str) -> float:
    entry = _sizing_entry(sizing, "capacitors", key)
    try:
        return eq.cmim_capacitance(entry["w_um"] * 1e-6, entry["l_um"] * 1e-6)
    except (KeyError, TypeError):
        raise AmplifierError(f"sizing view: capacitors.{key} needs w_um and l_um, got {entry!r}") from None


def _units(sizing: dict, *keys: str) -> int:
    count = _sizing_entry(sizing, *keys)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise AmplifierError(f"sizing view: {'.'.join(keys)} must be a whole number of at least 1, got {count!r}")
    return count


def rppd_end_f(width_um: float, length_um: float) -> float:
    """Capacitance to the substrate at one end of an unbent rppd, with its far end held.

    The r3_cmc card puts ca a + cp p at each end, but ngspice's .ac shows a share of it, near
    2 R_head/R, coupled to the far end instead. Against ngspice's admittance for 23 geometries (0.5 to
    10 um wide, 0.5 to 32 um long) this is within 0.06 fF, and within 0.2 % from 4 um long.
    """
    length = length_um + RPPD_HEAD_UM
    end = RPPD_AREA_F_PER_UM2 * 0.5 * length * width_um + RPPD_PERIMETER_F_PER_UM * (length + width_um)
    resistance = eq.rppd_resistance(width_um * 1e-6, length_um * 1e-6)
    return end * (1.0 - 2.0 * RPPD_HEAD_OHM_UM / width_um / resistance)


def rppd_node_capacitance(sizing: dict, nodes: tuple[str, ...]) -> dict[str, float]:
    """rppd capacitance lumped at the given nodes; ends at ac ground or at other nets are dropped."""
    lumped: dict[str, float] = {}
    try:
        device_list = netlist.devices(sizing)
    except netlist.NetlistError as error:
        raise AmplifierError(str(error)) from None
    for device in device_list:
        if device["type"] != "rppd":
            continue
        width, length = (float(device["params"][key].rstrip("u")) for key in ("w", "l"))
        for terminal in ("1", "2"):
            net = device["nets"][terminal]
            if net in nodes:
                lumped[net] = lumped.get(net, 0.0) + rppd_end_f(width, length)
    return lumped


def values_from_sizing(sizing: dict, *, source_ohm: float = SOURCE_OHM, load_f: float = LOAD_F,
                       schematic: bool = False) -> Values:
    """Drawn values of a sizing view, as the schematic netlist builds them, with C_D and C_A from its figures.

    re1_drawn_ohm is the whole drawn network between e2 and nce at the sizing's trim code: the main
    resistor with its switched branches and the switches' on resistance as the solver measured it.
    trim_off_ohm holds the branches whose switch is off, by their switch node, because their rppd and
    the switch's drain capacitance load e2 at high frequency. With schematic, C_D and C_A are zero,
    as in the schematic netlist, which has neither.
    """
    code = _sizing_entry(sizing, "trim", "code")
    try:
        networks = netlist.trim_network_views(sizing)
    except netlist.NetlistError as error:
        raise AmplifierError(str(error)) from None
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(networks):
        raise AmplifierError(f"sizing view: trim.code must be a code from 0 to {len(networks) - 1}, got {code!r}")

    trim_off = {f"x{bit}": _rppd(sizing, f"rt{bit}") for bit in range(TRIM_BITS) if not code >> bit & 1}
    rc2 = _rppd(sizing, "unit_c") * _units(sizing, "resistors", "rc2_units")
    re2 = _rppd(sizing, "unit_e") * _units(sizing, "resistors", "re2_units")
    cc = _cmim(sizing, "unit_cc") * _units(sizing, "capacitors", "cc_units")
    ce = _cmim(sizing, "unit_ce") * _units(sizing, "capacitors", "ce_units")
    values = Values(
        source_ohm=source_ohm, load_f=load_f,
        rd1_ohm=_rppd(sizing, "rd1"), rb1_ohm=_rppd(sizing, "rb1"), cd1_f=_cmim(sizing, "cd1"),
        rc1_ohm=_rppd(sizing, "rc1"), re1_drawn_ohm=networks[code], rc2_ohm=rc2, re2_ohm=re2,
        cc_f=cc, ce_f=ce,
        cd_f=0.0 if schematic else _sizing_entry(sizing, "figures", "cd_f"),
        ca_f=0.0 if schematic else _sizing_entry(sizing, "figures", "ca_f"),
        rb3_ohm=_rppd(sizing, "rb3"), cd3_f=_cmim(sizing, "cd3"), trim_off_ohm=trim_off,
        rppd_node_f=rppd_node_capacitance(sizing, MODEL_NODES + tuple(trim_off)))
    check_values(values)
    return values


def _finite(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AmplifierError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def check_values(values: Values) -> None:
    for item in fields(values):
        if item.name in ("trim_off_ohm", "rppd_node_f"):
            continue
        value = _finite(getattr(values, item.name), f"values.{item.name}")
        if item.name.endswith("_ohm") and value <= 0:
            raise AmplifierError(f"values.{item.name}: a resistance must be positive, got {value!r}")
        if item.name.endswith("_f") and value < 0:
            raise AmplifierError(f"values.{item.name}: a capacitance must not be negative, got {value!r}")
    for node, value in values.trim_off_ohm.items():
        if node not in [f"x{bit}" for bit in range(TRIM_BITS)]:
            raise AmplifierError(f"values.trim_off_ohm: {node!r} is not a trim switch node")
        if _finite(value, f"values.trim_off_ohm[{node}]") <= 0:
            raise AmplifierError(f"values.trim_off_ohm[{node}]: a resistance must be positive, got {value!r}")
    for node, value in values.rppd_node_f.items():
        if node not in MODEL_NODES + tuple(values.trim_off_ohm):
            raise AmplifierError(f"values.rppd_node_f: {node!r} is not a node of the model")
        if _finite(value, f"values.rppd_node_f[{node}]") < 0:
            raise AmplifierError(f"values.rppd_node_f[{node}]: a capacitance must not be negative, got {value!r}")


# Device table

def _bench_deck(kit: Kit, cell: str, vdd: float, trim_code: int, analyses: list[str]) -> str:
    title = "embedded_amp small-signal device table, generated by piecewise_band_sizer.amplifier"
    trim = [f"vt{bit} t{bit} 0 {vdd:g}" if trim_code >> bit & 1 else f"vt{bit} t{bit} 0 0" for bit in range(TRIM_BITS)]
    lines = [title] + kit.lib_lines() + [f".temp {TEMP_C:g}", f".option {SIGNOFF_OPTIONS}", cell.rstrip(),
                                         "", "* supply and trim", f"vcc vcc 0 {vdd:g}", "vvss vss 0 0"]
    lines += trim + ["", "* source on a copy of the input reference", "vsig sig 0 dc 0 ac 1",
                     "eref src sig vref_in 0 1", f"rsrc src in {SOURCE_OHM:g}", "",
                     "xdut in out vref_in vcc vss t0 t1 t2 embedded_amp", f"cload out 0 {LOAD_F:g}", ""]

    # Keep the bench's fallback for an operating point that Newton and stepping miss, so that both
    # solve alike.
    control = ["set num_threads=1", "optran 1 1 1 100n 100u 2u", "set wr_singlescale", "set wr_vecnames",
               "set numdgt=12", "op"]
    for name in TRANSISTORS:
        device = f"@q.xdut.{name}.qnpn13g2"
        for quantity in OPERATING:
            control.append(f"let {name}_{quantity} = {device}[{quantity}]")
        for quantity, vector in SUBSTRATE.items():
            control.append(f"let {name}_{quantity} = {vector.format(name=name)}")
        control.append("print " + " ".join(f"{name}_{quantity}" for quantity in OPERATING + tuple(SUBSTRATE)))
    for name in SWITCHES:
        for quantity in SWITCH_QUANTITIES:
            control.append(f"let {name}_{quantity} = @n.xdut.{name}.nsg13_hv_nmos[{quantity}]")
        control.append("print " + " ".join(f"{name}_{quantity}" for quantity in SWITCH_QUANTITIES))
    for name in TRANSISTORS:
        control += [f"echo {MARKER} {name}", f"showmod q.xdut.{name}.qnpn13g2 : {' '.join(MODEL_CARD)}"]
    control.append(f"echo {MARKER} end")
    return "\n".join(lines + [".control"] + control + analyses + [".endc", ".end", ""])


def _model_cards(log: str, folder: Path) -> dict[str, dict[str, float]]:
    """The showmod block of every transistor, between the deck's own markers."""
    cards: dict[str, dict[str, float]] = {}
    current = None
    for line in log.splitlines():
        if line.startswith(MARKER):
            current = line[len(MARKER):].strip()
            cards[current] = {}
            continue
        match = SHOWMOD_LINE.match(line)
        if current is not None and match:
            cards[current][match.group(1)] = float(match.group(2))
    for name in TRANSISTORS:
        card = cards.get(name)
        if card is None:
            raise AmplifierError(f"{folder}: showmod printed no model card for {name}")
        missing = [key for key in MODEL_CARD if key not in card]
        if missing:
            raise AmplifierError(f"{folder}: showmod printed no {' '.join(missing)} for {name}")
    return cards


def _run(kit: Kit, folder: Path, cell_path: Path, vdd: float, trim_code: int, analyses: list[str]):
    if isinstance(trim_code, bool) or not isinstance(trim_code, int) or not 0 <= trim_code < 2 ** TRIM_BITS:
        raise AmplifierError(f"trim_code: expected a code from 0 to {2 ** TRIM_BITS - 1}, got {trim_code!r}")
    cell_path = Path(cell_path)
    if not cell_path.is_file():
        raise AmplifierError(f"cell netlist {cell_path} does not exist")
    cell = cell_path.read_text()
    if ".subckt embedded_amp " not in cell:
        raise AmplifierError(f"cell netlist {cell_path} holds no .subckt embedded_amp")
    operating = OPERATING + tuple(SUBSTRATE)
    wanted = [f"{name}_{quantity}" for name in TRANSISTORS for quantity in operating]
    wanted += [f"{name}_{quantity}" for name in SWITCHES for quantity in SWITCH_QUANTITIES]
    result = ngspice_run(_bench_deck(kit, cell, vdd, trim_code, analyses), Path(folder), wanted, kit.root)
    cards = _model_cards(result.log, Path(folder))

    # transistors, then switches with the on resistance of those the trim code closes
    table: dict[str, dict[str, float]] = {}
    for name in TRANSISTORS:
        table[name] = {quantity: result.figures[f"{name}_{quantity}"] for quantity in operating}
        table[name].update({key: cards[name][key] for key in MODEL_CARD})
    for bit, name in enumerate(SWITCHES):
        table[name] = {quantity: result.figures[f"{name}_{quantity}"] for quantity in SWITCH_QUANTITIES}
        table[name]["drain_f"] = sum(table[name][key] for key in ("cgdol", "cjd", "cdd"))
        if trim_code >> bit & 1:
            if not table[name]["gds"] > 0:
                raise AmplifierError(f"{folder}: trim switch {name} is on but its gds is {table[name]['gds']!r}")
            table[name]["ron"] = 1.0 / table[name]["gds"]
    for name, quantities in table.items():
        for quantity, value in quantities.items():
            if not math.isfinite(value):
                raise AmplifierError(f"{folder}: {name} {quantity} is {value}")
    return table, result


def device_table(kit: Kit, folder: Path, cell_path: Path, *, vdd: float = 3.3,
                 trim_code: int = TRIM_CODE) -> dict[str, dict[str, float]]:
    """Op quantities of every npn13G2 and trim switch of the cell in the ac bench."""
    table, _ = _run(kit, folder, cell_path, vdd, trim_code, [])
    return table


def schematic_sweep(kit: Kit, folder: Path, cell_path: Path, *, vdd: float = 3.3, trim_code: int = TRIM_CODE,
                    points_per_decade: int = 200, start_hz: float = 10.0, stop_hz: float = 100e9):
    """The device table and the .ac gain v(out)/v(sig) of one run, so both come from the same op."""
    analyses = [f"ac dec {points_per_decade} {start_hz:g} {stop_hz:g}",
                "let gain_re = real(v(out) / v(sig))", "let gain_im = imag(v(out) / v(sig))",
                f"wrdata {SWEEP_FILE} gain_re gain_im"]
    table, result = _run(kit, folder, cell_path, vdd, trim_code, analyses)
    frequency, gain = fit.read_sweep(result.folder / SWEEP_FILE)
    return table, frequency, gain


# Nodal equations

FORMS = ("vbic", "lumped")
NEEDED = {
    "vbic": ("gm", "go", "gpi", "gmu", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "cbeo", "cbco",
             "re", "rbx", "rcx", "rci", "rbp", "rs", "rsub", "csub"),
    "lumped": ("gm", "go", "gpi", "gmu", "gx", "cbe", "cbc", "cbep", "cbcp", "cbeo", "cbco", "re", "rbx",
               "rsub", "csub"),
}
POSITIVE = ("gm", "gx", "re", "rbx", "rcx", "rci", "rbp", "rs", "rsub")

# VBIC's derivative capacitances can come out a few zeptofarad below zero where they are nil
NEGLIGIBLE_F = 1e-21


class Network:
    """Conductance and capacitance matrices of a linear network, with vss and vcc at ac ground."""

    def __init__(self):
        self.nodes: dict[str, int] = {}
        self.g: list[tuple[int | None, int | None, float]] = []
        self.c: list[tuple[int | None, int | None, float]] = []
        self.sources: list[tuple[int | None, int | None, int | None, int | None, float]] = []

    def index(self, node: str) -> int | None:
        if node == GROUND or node in AC_GROUNDS:
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def conductance(self, a: str, b: str, siemens: float) -> None:
        self.g.append((self.index(a), self.index(b), siemens))

    def resistor(self, a: str, b: str, ohm: float) -> None:
        self.conductance(a, b, 1.0 / ohm)

    def capacitor(self, a: str, b: str, farad: float) -> None:
        self.c.append((self.index(a), self.index(b), farad))

    def transconductance(self, plus: str, minus: str, control_plus: str, control_minus: str, siemens: float) -> None:
        """A current of siemens * v(control) flowing out of plus and into minus through the source."""
        self.sources.append((self.index(plus), self.index(minus), self.index(control_plus),
                             self.index(control_minus), siemens))

    def matrices(self) -> tuple[np.ndarray, np.ndarray]:
        size = len(self.nodes)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
        for matrix, entries in ((conductance, self.g), (capacitance, self.c)):
            for a, b, value in entries:
                for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if row is not None and column is not None:
                        matrix[row, column] += sign * value
        for plus, minus, control_plus, control_minus, value in self.sources:
            for row, row_sign in ((plus, 1), (minus, -1)):
                for column, column_sign in ((control_plus, 1), (control_minus, -1)):
                    if row is not None and column is not None:
                        conductance[row, column] += row_sign * column_sign * value
        return conductance, capacitance


def device_values(devices: Mapping[str, Mapping[str, float]], name: str, needed: tuple[str, ...]) -> dict[str, float]:
    if name not in devices:
        raise AmplifierError(f"devices: no entry for {name}")
    quantities = devices[name]
    checked = {}
    for quantity in needed:
        if quantity not in quantities:
            raise AmplifierError(f"devices.{name}.{quantity}: missing")
        value = _finite(quantities[quantity], f"devices.{name}.{quantity}")
        if quantity in POSITIVE and value <= 0:
            raise AmplifierError(f"devices.{name}.{quantity}: must be positive, got {value!r}")
        if (quantity.startswith("c") or quantity.endswith("_f")) and value < -NEGLIGIBLE_F:
            raise AmplifierError(f"devices.{name}.{quantity}: a capacitance must not be negative, got {value!r}")
        checked[quantity] = value
    return checked


def vbic_stamp(network: Network, name: str, collector: str, base: str, emitter: str, device: dict) -> None:
    """One npn13G2 on VBIC's own internal nodes, isothermal, with the subcircuit's substrate network.

    go is VBIC's dI_C/dV_BC at constant V_BE, so it is negative and the output conductance is -go.
    rci is taken as linear, which holds outside quasi-saturation.
    """
    def node(label: str) -> str:
        return f"{name}.{label}"

    # ohmic resistances
    network.resistor(collector, node("cx"), device["rcx"])
    network.resistor(node("cx"), node("ci"), device["rci"])
    network.resistor(base, node("bx"), device["rbx"])
    network.resistor(node("bx"), node("bi"), 1.0 / device["gx"])
    network.resistor(emitter, node("ei"), device["re"])
    network.resistor(node("bp"), node("cx"), device["rbp"])

    # intrinsic junctions and transport current
    network.conductance(node("bi"), node("ei"), device["gpi"])
    network.capacitor(node("bi"), node("ei"), device["cbe"])
    network.capacitor(node("bx"), node("ei"), device["cbex"])
    network.conductance(node("bi"), node("ci"), device["gmu"])
    network.capacitor(node("bi"), node("ci"), device["cbc"])
    network.capacitor(node("bi"), node("cx"), device["cbcx"])
    network.transconductance(node("ci"), node("ei"), node("bi"), node("ei"), device["gm"])
    network.transconductance(node("ci"), node("ei"), node("bi"), node("ci"), device["go"])

    # extrinsic base-collector junction, overlaps, then collector-substrate and Rsub || Csub to vss
    network.capacitor(node("bx"), node("bp"), device["cbep"])
    network.capacitor(base, emitter, device["cbeo"])
    network.capacitor(base, collector, device["cbco"])
    network.capacitor(node("si"), node("bp"), device["cbcp"])
    network.resistor(node("si"), node("s"), device["rs"])
    network.resistor(node("s"), GROUND, device["rsub"])
    network.capacitor(node("s"), GROUND, device["csub"])


def lumped_stamp(network: Network, name: str, collector: str, base: str, emitter: str, device: dict) -> None:
    """Hybrid-pi with r_b = rbx + 1/gx, C_pi = cbe + cbeo and C_mu = cbc + cbep + cbco at the inner base."""
    inner_base, inner_emitter, substrate = f"{name}.b", f"{name}.e", f"{name}.s"
    network.resistor(base, inner_base, device["rbx"] + 1.0 / device["gx"])
    network.conductance(inner_base, inner_emitter, device["gpi"])
    network.capacitor(inner_base, inner_emitter, device["cbe"] + device["cbeo"])
    network.conductance(inner_base, collector, device["gmu"])
    network.capacitor(inner_base, collector, device["cbc"] + device["cbep"] + device["cbco"])
    network.transconductance(collector, inner_emitter, inner_base, inner_emitter, device["gm"])
    network.transconductance(collector, inner_emitter, inner_base, collector, device["go"])
    network.resistor(inner_emitter, emitter, device["re"])
    network.capacitor(collector, substrate, device["cbcp"])
    network.resistor(substrate, GROUND, device["rsub"])
    network.capacitor(substrate, GROUND, device["csub"])


STAMPS = {"vbic": vbic_stamp, "lumped": lumped_stamp}


def build(values: Values, devices: Mapping[str, Mapping[str, float]], form: str = "vbic") -> Network:
    """The amplifier's network; bypassed supplies and every dc source are ac ground."""
    if form not in FORMS:
        raise AmplifierError(f"form: expected one of {', '.join(FORMS)}, got {form!r}")
    check_values(values)
    network = Network()
    needed = NEEDED[form]

    def transistor(name: str, collector: str, base: str, emitter: str) -> None:
        STAMPS[form](network, name, collector, base, emitter, device_values(devices, name, needed))

    # source resistance from sig, which response drives as a Norton current into in
    network.resistor("in", GROUND, values.source_ohm)

    # input follower
    transistor("xq1", "c1", "in", "e1")
    network.resistor("c1", GROUND, values.rd1_ohm)
    network.capacitor("c1", GROUND, values.cd1_f)
    network.resistor("e1", GROUND, values.rb1_ohm)

    # gain cell and its embedding
    transistor("xq2", "c2", "e1", "e2")
    network.resistor("c2", "ncc", values.rc1_ohm)
    network.resistor("ncc", GROUND, values.rc2_ohm)
    network.capacitor("ncc", GROUND, values.cc_f + values.cd_f)
    network.resistor("e2", "nce", values.re1_drawn_ohm)
    network.resistor("nce", GROUND, values.re2_ohm)
    network.capacitor("nce", GROUND, values.ce_f + values.ca_f)

    # trim branches whose switch is off carry no dc, so they sit outside re1_drawn_ohm
    for switch_node, ohm in values.trim_off_ohm.items():
        switch = f"xmt{switch_node[1:]}"
        network.resistor("e2", switch_node, ohm)
        network.capacitor(switch_node, GROUND, device_values(devices, switch, ("drain_f",))["drain_f"])

    # output follower with its diode stack, and the load
    transistor("xq3", "c3", "c2", "out")
    transistor("xd3a", "vcc", "vcc", "d3")
    transistor("xd3b", "d3", "d3", "c3")
    network.capacitor("c3", GROUND, values.cd3_f)
    network.resistor("out", GROUND, values.rb3_ohm)
    network.capacitor("out", GROUND, values.load_f)

    # rppd bodies
    for node, farad in values.rppd_node_f.items():
        network.capacitor(node, GROUND, farad)
    return network


def _frequencies(frequency_hz) -> np.ndarray:
    try:
        frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    except (TypeError, ValueError):
        raise AmplifierError(f"frequency_hz: expected numbers, got {frequency_hz!r}") from None
    if frequency.ndim != 1 or frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency < 0):
        raise AmplifierError("frequency_hz: expected finite frequencies of 0 Hz or more")
    return frequency


def transfer(network: Network, source: str, source_ohm: float, output: str, frequency_hz) -> np.ndarray:
    """v(output) over the open-circuit source voltage behind source_ohm, which the network already holds."""
    frequency = _frequencies(frequency_hz)
    conductance, capacitance = network.matrices()
    drive = np.zeros(len(network.nodes), dtype=complex)
    drive[network.index(source)] = 1.0 / source_ohm
    omega = 2 * np.pi * frequency
    matrices = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
    solved = np.linalg.solve(matrices, np.broadcast_to(drive, (frequency.size, drive.size))[..., None])
    return solved[:, network.index(output), 0]


def natural_frequencies(network: Network) -> list[complex]:
    """Finite generalised eigenvalues of the network in Hz (s / 2 pi), slowest first."""
    conductance, capacitance = network.matrices()
    found = scipy.linalg.eigvals(-conductance, capacitance)
    finite = [complex(pole) / (2 * math.pi) for pole in found if np.isfinite(pole)]
    return sorted(finite, key=lambda pole: (abs(pole), pole.imag))


def response(values: Values, devices: Mapping[str, Mapping[str, float]], frequency_hz,
             form: str = "vbic") -> np.ndarray:
    """v(out)/v(sig) of the isothermal nodal equations, one complex solve per frequency."""
    frequency = _frequencies(frequency_hz)
    return transfer(build(values, devices, form), "in", values.source_ohm, "out", frequency)


def poles(values: Values, devices: Mapping[str, Mapping[str, float]], form: str = "vbic") -> list[complex]:
    """Natural frequencies of the isothermal nodal equations in Hz (s / 2 pi), slowest first."""
    return natural_frequencies(build(values, devices, form))


# Agreement with a sweep

# Largest miss that passes. The VBIC-node form met ngspice's .ac of the committed schematic within
# 0.008 dB and 0.07 %, and the lumped form missed by 0.2 dB and 2.6 %, so these limits tell the two apart.
MAGNITUDE_DB = 0.05
BANDWIDTH_SHARE = 0.005
# self-heating moves the .ac gain below this, and the isothermal model does not follow it
LOWEST_HZ = 100e6
TOP_BANDWIDTHS = 2.0


@dataclass(frozen=True)
class Agreement:
    worst_db: float
    worst_hz: float
    reference_bw_hz: float
    model_bw_hz: float
    points: int

    @property
    def bandwidth_miss(self) -> float:
        return self.model_bw_hz / self.reference_bw_hz - 1.0


def agreement(frequency_hz, reference, model, crossover_hz) -> Agreement:
    """Worst magnitude difference from 100 MHz to twice the reference's -3 dB frequency, and both -3 dB frequencies."""
    frequency = np.asarray(frequency_hz, dtype=float)
    reference = np.asarray(reference, dtype=complex)
    model = np.asarray(model, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != reference.shape or frequency.shape != model.shape:
        raise AmplifierError(f"agreement: {frequency.size} frequencies, {reference.size} reference and "
                             f"{model.size} model values")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))) or np.any(reference == 0) \
            or np.any(model == 0):
        raise AmplifierError("agreement: a response is zero or not finite")
    start = fit.above_crossover_hz(crossover_hz)
    try:
        reference_bw = fit.sweep_bandwidth(frequency, reference, start)
        model_bw = fit.sweep_bandwidth(frequency, model, start)
    except fit.FitError as error:
        raise AmplifierError(f"agreement: {error}") from None
    band = (frequency >= LOWEST_HZ) & (frequency <= TOP_BANDWIDTHS * reference_bw)
    if not band.any():
        raise AmplifierError(f"agreement: no point between {LOWEST_HZ:.3g} and {TOP_BANDWIDTHS * reference_bw:.4g} Hz")
    difference = 20 * np.log10(np.abs(model[band]) / np.abs(reference[band]))
    worst = int(np.argmax(np.abs(difference)))
    return Agreement(float(difference[worst]), float(frequency[band][worst]), reference_bw, model_bw,
                     int(band.sum()))


def check_agreement(found: Agreement) -> None:
    if abs(found.worst_db) > MAGNITUDE_DB:
        raise AmplifierError(f"the model's magnitude misses the sweep by {found.worst_db:+.3f} dB at "
                             f"{found.worst_hz:.4g} Hz, beyond {MAGNITUDE_DB:g} dB")
    if abs(found.bandwidth_miss) > BANDWIDTH_SHARE:
        raise AmplifierError(f"the model's -3 dB frequency {found.model_bw_hz:.4g} Hz misses the sweep's "
                             f"{found.reference_bw_hz:.4g} Hz by {found.bandwidth_miss:+.2%}, beyond "
                             f"{BANDWIDTH_SHARE:.1%}")
