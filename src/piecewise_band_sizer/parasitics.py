"""Crossover node parasitics"""
from __future__ import annotations

import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg
import yaml

NODES = {"c_d_f": "ncc", "c_a_f": "nce"}
ROUTES = ("r_e2_ohm", "r_c2_ohm", "r_e_hf_ohm", "r_c_hf_ohm", "r_e_dc_ohm", "r_c_dc_ohm")
ROUTE_LIMIT_OHM = 1000.0
REPORT_NETS = ("e2", "c2", "e1", "nce", "ncc", "out", "vcc", "vss")
CELL = "embedded_amp"

# terminal names of the kit devices, in netlist order
TERMINALS = {
    "npn13g2": ("c", "b", "e", "sub"),
    "rppd": ("1", "2", "sub"),
    "cap_cmim": ("PLUS", "MINUS"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}

# parasitics' share of the 2 % step tail: crossover time-constant mismatch plus route resistance
CROSSOVER_TAIL_SHARE_PCT = 0.25

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?$")


class ParasiticsError(ValueError):
    pass


def _value(text: str, where: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise ParasiticsError(f"{where}: {text!r} is not a capacitance")
    value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{where}: capacitance {text!r} is negative or not finite")
    return value


def node_capacitance(netlist: Path) -> dict[str, float]:
    """Sum every extracted capacitor on the crossover nets, to whatever other net it reaches."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParasiticsError(f"extracted netlist {netlist} does not exist")
    totals = {key: 0.0 for key in NODES}
    seen = {key: 0 for key in NODES}
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ParasiticsError(f"{netlist}:{number}: capacitor line has {len(fields)} fields: {line!r}")
        value = _value(fields[3], f"{netlist}:{number}")

        # match by net, because an RC extraction splits each net into subnodes
        nets = (net_of(fields[1]), net_of(fields[2]))
        if nets[0] == nets[1]:
            continue
        for key, node in NODES.items():
            if node in nets:
                totals[key] += value
                seen[key] += 1
    for key, node in NODES.items():
        if not seen[key]:
            raise ParasiticsError(f"{netlist}: no extracted capacitor on node {node}")
    return totals


def load(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"parasitics file {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise ParasiticsError(f"{path} is not YAML: {error}") from None
    if not isinstance(data, dict):
        raise ParasiticsError(f"{path} is not a mapping")
    for key in ("source", "run", *NODES, *ROUTES):
        if key not in data:
            raise ParasiticsError(f"{path} has no {key}")
    for key in NODES:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 10e-12:
            raise ParasiticsError(f"{path}: {key} must be a capacitance from 0 to 10 pF, got {value!r}")
    for key in ROUTES:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= ROUTE_LIMIT_OHM:
            raise ParasiticsError(f"{path}: {key} must be a resistance from 0 to 1000 ohm, got {value!r}")
    return data


def tail_share_pct(committed: dict, fresh: dict, figures: dict) -> float:
    """Step tail, in % of the step, that the change from committed to fresh parasitics would cause."""
    collector = (fresh["c_d_f"] - committed["c_d_f"]) / (figures["cc_f"] + committed["c_d_f"])
    emitter = (fresh["c_a_f"] - committed["c_a_f"]) / (figures["ce_f"] + committed["c_a_f"])
    weight = figures["re2_ohm"] / (figures["whole_re1_ohm"] + figures["re2_ohm"])
    return 100.0 * abs(collector - emitter) * weight


def route_share_pct(committed: dict, fresh: dict, figures: dict) -> float:
    """Step tail, in % of the step, that the change of route resistances would cause through gain equality."""
    change = {key: fresh[key] - committed[key] for key in ROUTES}
    emitter_1, collector_1 = figures["whole_re1_ohm"], figures["rc1_ohm"]
    emitter = emitter_1 + figures["re2_ohm"]
    collector = collector_1 + figures["rc2_ohm"]
    mismatch = (-(change["r_e2_ohm"] + change["r_e_hf_ohm"]) / emitter_1
                + (change["r_c2_ohm"] + change["r_c_hf_ohm"]) / collector_1
                + (change["r_e2_ohm"] + change["r_e_dc_ohm"]) / emitter
                - (change["r_c2_ohm"] + change["r_c_dc_ohm"]) / collector)
    return 100.0 * abs(mismatch)


def parasitics_share_pct(committed: dict, fresh: dict, figures: dict) -> float:
    """Capacitance and route shares of the step tail together, to compare with CROSSOVER_TAIL_SHARE_PCT."""
    return tail_share_pct(committed, fresh, figures) + route_share_pct(committed, fresh, figures)


def write(path: Path, values: dict, run: str) -> None:
    text = ("# generated by piecewise-band-sizer parasitics (src/piecewise_band_sizer/parasitics.py): "
            "parasitic capacitance at the crossover nodes and route resistance of the gain-cell resistors "
            "of embedded_amp\n")
    body = {"source": "extraction", "run": run}
    for key in (*NODES, *ROUTES):
        body[key] = float(f"{values[key]:.4g}")
    Path(path).write_text(text + yaml.safe_dump(body, sort_keys=False))


# route resistance from the RC extraction

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt]?)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple[tuple[str, str], ...]
    params: dict

    def node(self, terminal: str) -> str:
        return dict(self.nodes)[terminal]

    def net(self, terminal: str) -> str:
        return net_of(self.node(terminal))


@dataclass
class Extraction:
    path: Path
    resistors: list[tuple[str, str, str, float]]
    devices: list[Device]

    def nodes_on(self, nets) -> set[str]:
        found = set()
        for _, first, second, _ in self.resistors:
            found.update(node for node in (first, second) if net_of(node) in nets)
        for device in self.devices:
            found.update(node for _, node in device.nodes if net_of(node) in nets)
        return found


def net_of(node: str) -> str:
    return node.split("__", 1)[0]


def _number(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ParasiticsError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise ParasiticsError(f"{where}: {text!r} is not finite")
    return value


def _logical_lines(netlist: Path):
    """Yield (line number, fields) with SPICE continuation lines joined."""
    pending = None
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        fields = line.split()
        if fields and fields[0].startswith("+"):
            if pending is None:
                raise ParasiticsError(f"{netlist}:{number}: continuation line with nothing to continue")
            rest = [fields[0][1:]] if len(fields[0]) > 1 else []
            pending[1].extend(rest + fields[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, fields)
    if pending is not None:
        yield pending


def read_extraction(netlist: Path, cell: str = CELL) -> Extraction:
    """Read the metal resistors and kit devices of one cell from an RC-extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParasiticsError(f"extracted netlist {netlist} does not exist")
    extraction = Extraction(netlist, [], [])
    state = "before"
    for number, fields in _logical_lines(netlist):
        where = f"{netlist}:{number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if state != "inside":
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell and state == "before":
                state = "inside"
            elif keyword != ".end":
                raise ParasiticsError(f"{where}: unexpected line outside .subckt {cell}: {' '.join(fields)!r}")
            continue
        if keyword == ".ends":
            state = "after"
        elif keyword[0] == "r":
            if len(fields) != 4:
                raise ParasiticsError(f"{where}: resistor line has {len(fields)} fields: {' '.join(fields)!r}")
            ohms = _number(fields[3], where)
            if ohms < 0:
                raise ParasiticsError(f"{where}: resistor {fields[0]} is negative ({fields[3]})")
            extraction.resistors.append((fields[0], fields[1], fields[2], ohms))
        elif keyword[0] == "c":
            continue
        elif keyword[0] == "x":
            extraction.devices.append(_device(fields, where))
        else:
            raise ParasiticsError(f"{where}: unparsed line: {' '.join(fields)!r}")
    if state == "before":
        raise ParasiticsError(f"{netlist}: no .subckt {cell}")
    if state == "inside":
        raise ParasiticsError(f"{netlist}: .subckt {cell} has no .ends")
    return extraction


def _device(fields: list[str], where: str) -> Device:
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional:
        raise ParasiticsError(f"{where}: device {fields[0]} has no model")
    model = positional[-1].lower()
    if model not in TERMINALS:
        raise ParasiticsError(f"{where}: device {fields[0]} has unknown model {positional[-1]}")
    terminals = TERMINALS[model]
    if len(positional) - 1 != len(terminals):
        raise ParasiticsError(f"{where}: {model} {fields[0]} has {len(positional) - 1} nodes, "
                              f"expected {len(terminals)}")
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
    return Device(fields[0], model, tuple(zip(terminals, positional[:-1])), params)


def _resistances(extraction: Extraction, nets, root: str, targets, shorts=(), label: str = "") -> list[float]:
    """Resistance from root to each target node through the metal of nets, plus ideal shorts."""
    nets = set(nets)
    label = label or f"net {'+'.join(sorted(nets))}"
    nodes = extraction.nodes_on(nets)
    if root not in nodes:
        raise ParasiticsError(f"{extraction.path}: {label}: node {root} does not occur in the netlist")

    # group nodes joined by shorts and zero-ohm resistors
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    branches = []
    for name, first, second, ohms in extraction.resistors:
        inside = (net_of(first) in nets, net_of(second) in nets)
        if inside == (False, False):
            continue
        if inside != (True, True):
            raise ParasiticsError(f"{extraction.path}: resistor {name} joins {first} to {second}, "
                                  f"across the boundary of {label}")
        if ohms == 0:
            parent[find(first)] = find(second)
        else:
            branches.append((first, second, 1.0 / ohms))
    for first, second in shorts:
        parent[find(first)] = find(second)

    # build the Laplacian over the groups
    groups = sorted({find(node) for node in nodes})
    index = {group: position for position, group in enumerate(groups)}
    rows, columns, values = [], [], []
    for first, second, conductance in branches:
        a, b = index[find(first)], index[find(second)]
        if a == b:
            continue
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    size = len(groups)
    laplacian = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))

    # refuse a net whose nodes are not all joined
    count, labels = scipy.sparse.csgraph.connected_components(laplacian, directed=False)
    if count > 1:
        ground = labels[index[find(root)]]
        apart = sorted(node for node in nodes if labels[index[find(node)]] != ground)
        shown = ", ".join(apart[:8]) + (f" and {len(apart) - 8} more" if len(apart) > 8 else "")
        raise ParasiticsError(f"{extraction.path}: {label}: {len(apart)} node(s) with no path to {root}: {shown}")

    # ground the root and inject one ampere at each target
    for target in targets:
        if target not in nodes:
            raise ParasiticsError(f"{extraction.path}: {label}: node {target} does not occur in the netlist")
    keep = [position for position in range(size) if position != index[find(root)]]
    reduced_index = {position: row for row, position in enumerate(keep)}
    wanted = [reduced_index.get(index[find(target)]) for target in targets]
    if not keep or all(row is None for row in wanted):
        return [0.0 for _ in targets]
    reduced = laplacian[keep][:, keep].tocsc()
    solver = scipy.sparse.linalg.splu(reduced)
    columns_needed = sorted({row for row in wanted if row is not None})
    rhs = np.zeros((len(keep), len(columns_needed)))
    for column, row in enumerate(columns_needed):
        rhs[row, column] = 1.0
    voltages = solver.solve(rhs)
    result = []
    for row in wanted:
        value = 0.0 if row is None else float(voltages[row, columns_needed.index(row)])
        if not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"{extraction.path}: {label}: resistance to a node came out {value}")
        result.append(value)
    return result


def _resistance(extraction, nets, first: str, second: str, shorts=(), label: str = "") -> float:
    return _resistances(extraction, nets, first, [second], shorts, label)[0]


def _rppd_between(extraction: Extraction, first: str, second: str) -> list[Device]:
    return [device for device in extraction.devices
            if device.model == "rppd" and {device.net("1"), device.net("2")} == {first, second}]


def _end_on(device: Device, net: str) -> str:
    """Terminal of a two-ended resistor that sits on net."""
    for terminal in ("1", "2"):
        if device.net(terminal) == net:
            return device.node(terminal)
    raise ParasiticsError(f"{device.name} has no end on net {net}")


def _width(device: Device) -> float:
    if "w" not in device.params:
        raise ParasiticsError(f"{device.model} {device.name} has no w")
    return _number(device.params["w"], f"w of {device.name}")


def _gain_resistor(extraction: Extraction, outer: str, inner: str) -> Device:
    candidates = _rppd_between(extraction, outer, inner)
    if outer == "e2":
        trims = [device for device in extraction.devices if device.model == "rppd"
                 and "e2" in (device.net("1"), device.net("2"))
                 and re.fullmatch(r"x\d+", device.net("2") if device.net("1") == "e2" else device.net("1"))]
        if trims:
            widest = max(_width(device) for device in trims)
            candidates = [device for device in candidates if _width(device) > widest]
    if len(candidates) != 1:
        found = ", ".join(device.name for device in candidates) or "none"
        raise ParasiticsError(f"{extraction.path}: expected exactly one rppd between {outer} and {inner}, "
                              f"found {found}")
    return candidates[0]


def _chain(extraction: Extraction, start: str, end: str, exclude: Device) -> list[tuple[Device, str, str]]:
    """Follow the rppd units from net start to net end, as (unit, net entered from, net left to)."""
    units = [device for device in extraction.devices if device.model == "rppd" and device is not exclude
             and not device.net("1") == device.net("2") == end]
    chain, used, net = [], set(), start
    while net != end:
        onward = [device for device in units if device.name not in used
                  and net in (device.net("1"), device.net("2"))]
        if len(onward) != 1:
            found = ", ".join(device.name for device in onward) or "none"
            raise ParasiticsError(f"{extraction.path}: chain from {start} to {end} does not continue in exactly "
                                  f"one rppd at net {net} (found {found})")
        unit = onward[0]
        following = unit.net("2") if unit.net("1") == net else unit.net("1")
        if following == net:
            raise ParasiticsError(f"{extraction.path}: chain unit {unit.name} has both ends on {net}")
        used.add(unit.name)
        chain.append((unit, net, following))
        net = following
    return chain


def _caps_between(extraction: Extraction, top: str, bottom: str) -> list[Device]:
    return [device for device in extraction.devices
            if device.model == "cap_cmim" and device.net("PLUS") == top and device.net("MINUS") == bottom]


def _side_figures(extraction: Extraction, outer: str, inner: str, rail: str) -> tuple[float, float, float]:
    """Outer route, high-frequency return and dc route of one side of the gain cell."""
    resistor = _gain_resistor(extraction, outer, inner)
    outer_route = _resistance(extraction, [outer], outer, _end_on(resistor, outer))
    inner_node = _end_on(resistor, inner)

    # return through the capacitor array with every unit shorted
    units = _caps_between(extraction, inner, rail)
    if not units:
        raise ParasiticsError(f"{extraction.path}: no cap_cmim from {inner} to {rail}")
    shorts = [(unit.node("PLUS"), unit.node("MINUS")) for unit in units]
    high_frequency = _resistance(extraction, [inner, rail], rail, inner_node, shorts,
                                 f"nets {inner}+{rail} with {len(units)} cap_cmim shorted")

    # dc route through the chain, one net at a time
    chain = _chain(extraction, inner, rail, resistor)
    direct = _resistance(extraction, [inner], inner_node, _end_on(chain[0][0], inner))
    for (arriving, _, net), (leaving, _, _) in zip(chain, chain[1:]):
        direct += _resistance(extraction, [net], _end_on(arriving, net), _end_on(leaving, net))
    direct += _resistance(extraction, [rail], rail, _end_on(chain[-1][0], rail))
    return outer_route, high_frequency, direct


def route_resistances(source) -> dict[str, float]:
    """The six route resistances in the paths of the gain-cell resistors, in ohm."""
    extraction = source if isinstance(source, Extraction) else read_extraction(source)
    r_e2, r_e_hf, r_e_dc = _side_figures(extraction, "e2", "nce", "vss")
    r_c2, r_c_hf, r_c_dc = _side_figures(extraction, "c2", "ncc", "vcc")
    return {"r_e2_ohm": r_e2, "r_c2_ohm": r_c2, "r_e_hf_ohm": r_e_hf, "r_c_hf_ohm": r_c_hf,
            "r_e_dc_ohm": r_e_dc, "r_c_dc_ohm": r_c_dc}


def net_routes(source, net: str) -> dict:
    """Root-to-terminal resistance of every device terminal on net, each terminal alone."""
    extraction = source if isinstance(source, Extraction) else read_extraction(source)
    terminals = [(device, terminal, node) for device in extraction.devices
                 for terminal, node in device.nodes if net_of(node) == net]
    if not terminals:
        raise ParasiticsError(f"{extraction.path}: no device terminal on net {net}")
    values = _resistances(extraction, [net], net, [node for _, _, node in terminals])
    least = min(range(len(values)), key=values.__getitem__)
    greatest = max(range(len(values)), key=values.__getitem__)

    def place(position):
        device, terminal, node = terminals[position]
        return f"{device.model} {device.name} {terminal} ({node})"

    return {"net": net, "count": len(values), "least_ohm": values[least], "least_at": place(least),
            "median_ohm": statistics.median(values), "greatest_ohm": values[greatest],
            "greatest_at": place(greatest)}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "routes":
        print("usage: python -m piecewise_band_sizer.parasitics routes NETLIST", file=sys.stderr)
        return 2
    try:
        extraction = read_extraction(Path(argv[1]))
        print(f"routes: read {len(extraction.resistors)} resistors and {len(extraction.devices)} devices "
              f"from {argv[1]}")
        print(f"{'net':<5} {'count':>5} {'least ohm':>11} {'median ohm':>11} {'greatest ohm':>13}  "
              f"least at / greatest at")
        for net in REPORT_NETS:
            row = net_routes(extraction, net)
            print(f"{net:<5} {row['count']:>5} {row['least_ohm']:>11.4g} {row['median_ohm']:>11.4g} "
                  f"{row['greatest_ohm']:>13.4g}  {row['least_at']} / {row['greatest_at']}")
        for key, value in route_resistances(extraction).items():
            print(f"{key:<11} {value:.4g}")
    except (ParasiticsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
