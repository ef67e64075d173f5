# HBT terminal stub resistance
import json
import math
import os
import re
import sys
import time

import gdstk
import numpy as np
import yaml
from scipy import ndimage, sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import LinearOperator, cg, splu, spsolve

TECH_FILE = os.path.join("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
TYPICAL_VARIANTS = "(),(lvs)"

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "metal6": (126, 0),
    "metal7": (134, 0),
}
VIAS = {
    "via1": ((19, 0), "metal1", "metal2"),
    "via2": ((29, 0), "metal2", "metal3"),
    "via3": ((49, 0), "metal3", "metal4"),
    "via4": ((66, 0), "metal4", "metal5"),
    "via5": ((125, 0), "metal5", "metal6"),
    "via6": ((133, 0), "metal6", "metal7"),
}
LABEL_TEXTTYPE = 25
PIN_DATATYPE = 2
TERMINALS = ("c", "b", "e")

# grid in nanometres
PITCH = 50
HALF = PITCH // 2
MARGIN = 40000
WINDOW_LIMIT = 160000
LABEL_RADIUS = 250

# solver
DIRECT_LIMIT = 20000
JACOBI_WEIGHT = 0.6
SMOOTHING = 1
CG_TOLERANCE = 1e-10
CG_ITERATIONS = 400

FOUR_NEIGHBOURS = np.array([[0, 1, 0], [1, 1, 1], [0, 1, 0]])


class StubError(Exception):
    pass


def default_tech_path():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return os.path.join(root, TECH_FILE)


def read_tech(tech_path=None):
    """Sheet resistance of each metal and resistance of one cut of each via, in ohm."""
    tech_path = tech_path or default_tech_path()
    if not os.path.isfile(tech_path):
        raise StubError("no extraction tech file %s" % tech_path)
    with open(tech_path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    # find the typical block
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["variants"] and "".join(words[1:]) == TYPICAL_VARIANTS:
            start = number + 1
            break
    if start is None:
        raise StubError("%s has no 'variants %s' block" % (tech_path, TYPICAL_VARIANTS))

    # collect resist and contact entries up to the next block
    found = {}
    for line in lines[start:]:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in ("variants", "end"):
            break
        if words[0] == "resist" and len(words) >= 2:
            match = re.fullmatch(r"\(allm(\d)\)/(metal\d)", words[1])
            if match is None or match.group(2) not in METALS:
                continue
            name = match.group(2)
        elif words[0] == "contact" and len(words) >= 2 and words[1] in VIAS:
            name = words[1]
        else:
            continue
        try:
            value = float(words[2])
        except (IndexError, ValueError):
            raise StubError("%s: unparsable value for %s: %r" % (tech_path, name, line.strip()))
        if not math.isfinite(value) or value <= 0:
            raise StubError("%s: value for %s must be positive, got %r" % (tech_path, name, words[2]))
        found[name] = value / 1000.0

    missing = [name for name in list(METALS) + list(VIAS) if name not in found]
    if missing:
        raise StubError("%s: typical block has no entry for %s" % (tech_path, ", ".join(missing)))
    return found


def read_figures(sizing_yaml):
    if not os.path.isfile(sizing_yaml):
        raise StubError("no sizing file %s" % sizing_yaml)
    try:
        with open(sizing_yaml) as handle:
            sizing = yaml.safe_load(handle)
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise StubError("%s is not readable YAML: %s" % (sizing_yaml, str(error).splitlines()[0]))
    figures = {}
    for section, key in (("trim", "step_ohm"), ("figures", "whole_re1_ohm"),
                         ("figures", "rc1_ohm"), ("figures", "rs_ohm")):
        block = sizing.get(section) if isinstance(sizing, dict) else None
        value = block.get(key) if isinstance(block, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise StubError("%s: %s.%s must be a positive number, got %r" % (sizing_yaml, section, key, value))
        figures[key] = float(value)
    return figures


BIAS_BOUND_OHM = 10.0


def bound_ohm(terminal, net, figures):
    quarter_step = figures["step_ohm"] / 4
    # Gain emitter: adds straight to the whole R_E1, which is trimmed in steps of step_ohm
    if terminal == "e" and net == "e2":
        return quarter_step
    # Gain collector: the same relative change of R_C1 as the emitter bound allows on R_E1
    if terminal == "c" and net == "c2":
        return quarter_step * figures["rc1_ohm"] / figures["whole_re1_ohm"]
    # Source path: the follower's emitter and the gain transistor's base add to R_s
    if net == "e1":
        return 0.01 * figures["rs_ohm"]
    # Bias and output follower paths carry at most the follower's 1 mA, so 10 ohm moves a node by
    # 10 mV and the gain transistor's 1/gm by about 0.14 ohm, under a tenth of a trim step
    return BIAS_BOUND_OHM


def read_devices(devices_json):
    if not os.path.isfile(devices_json):
        raise StubError("no devices file %s" % devices_json)
    try:
        with open(devices_json) as handle:
            design = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StubError("%s is not readable JSON: %s" % (devices_json, error))
    if not isinstance(design, dict) or not isinstance(design.get("cell"), str):
        raise StubError("%s has no cell name" % devices_json)
    if not isinstance(design.get("devices"), list):
        raise StubError("%s has no devices list" % devices_json)
    npns = []
    for device in design["devices"]:
        if not isinstance(device, dict) or device.get("type") != "npn13G2":
            continue
        nets = device.get("nets")
        if not isinstance(device.get("name"), str) or not isinstance(nets, dict) \
                or not all(isinstance(nets.get(t), str) for t in TERMINALS):
            raise StubError("%s: npn13G2 entry %r lacks a name or its c, b and e nets" % (devices_json, device.get("name")))
        npns.append(device)
    if not npns:
        raise StubError("%s lists no npn13G2" % devices_json)
    return design["cell"], npns


def to_nm(points):
    return np.round(np.asarray(points, dtype=float) * 1000.0)


def first_index(coordinate):
    """Index of the first grid cell whose centre is at or past the coordinate."""
    return np.ceil((np.asarray(coordinate, dtype=float) - HALF) / PITCH).astype(np.int64)


def spans(points):
    """Grid rows and column ranges [start, end) whose cell centres lie inside the polygon (nm)."""
    x, y = points[:, 0], points[:, 1]
    rows = np.arange(first_index(y.min()), first_index(y.max()))
    empty = np.zeros(0, dtype=np.int64)
    if rows.size == 0:
        return empty, empty, empty
    centres = rows * PITCH + HALF

    # fill rectangles directly
    if len(points) == 4 and len(set(x)) == 2 and len(set(y)) == 2:
        start, end = first_index(x.min()), first_index(x.max())
        if end <= start:
            return empty, empty, empty
        return rows, np.full(rows.size, start), np.full(rows.size, end)

    # cross edges with scan lines through the cell centres, even-odd rule
    x2, y2 = np.roll(x, -1), np.roll(y, -1)
    low, high = np.minimum(y, y2), np.maximum(y, y2)
    crossing = (low[None, :] <= centres[:, None]) & (centres[:, None] < high[None, :])
    with np.errstate(divide="ignore", invalid="ignore"):
        at = x[None, :] + (centres[:, None] - y[None, :]) * (x2 - x)[None, :] / (y2 - y)[None, :]
    at = np.sort(np.where(crossing, at, np.inf), axis=1)
    counts = crossing.sum(axis=1)
    pairs = at.shape[1] // 2
    starts, ends = at[:, 0:2 * pairs:2], at[:, 1:2 * pairs:2]
    valid = np.arange(pairs)[None, :] < (counts // 2)[:, None]
    row_of = np.broadcast_to(rows[:, None], starts.shape)[valid]
    start, end = first_index(starts[valid]), first_index(ends[valid])
    keep = end > start
    return row_of[keep], start[keep], end[keep]


def joined(parts, kind):
    return np.concatenate(parts) if parts else np.zeros(0, dtype=kind)


class Shapes:
    """Rasterised spans of every polygon of one layer, with each polygon's weight."""

    def __init__(self, polygons, weight_of=None):
        rows, starts, ends, weights = [], [], [], []
        for polygon in polygons:
            points = to_nm(polygon.points)
            row, start, end = spans(points)
            cells = int((end - start).sum())
            if cells == 0 and weight_of:
                # Give a cut that misses every cell centre the cell under its middle, so it still conducts.
                centre = (points.min(axis=0) + points.max(axis=0)) / 2
                column, row_index = np.floor(centre / PITCH).astype(np.int64)
                row, start, end = np.array([row_index]), np.array([column]), np.array([column + 1])
                cells = 1
            rows.append(row)
            starts.append(start)
            ends.append(end)
            weights.append(np.full(row.size, weight_of(cells) if weight_of else 1.0))
        self.rows = joined(rows, np.int64)
        self.starts = joined(starts, np.int64)
        self.ends = joined(ends, np.int64)
        self.weights = joined(weights, float)

    def clipped(self, window):
        column0, row0, column1, row1 = window
        keep = (self.rows >= row0) & (self.rows < row1) & (self.ends > column0) & (self.starts < column1)
        return (self.rows[keep] - row0, np.maximum(self.starts[keep], column0) - column0,
                np.minimum(self.ends[keep], column1) - column0, self.weights[keep])

    def cover(self, window):
        column0, row0, column1, row1 = window
        rows, starts, ends, _ = self.clipped(window)
        steps = np.zeros((row1 - row0, column1 - column0 + 1), dtype=np.int32)
        np.add.at(steps, (rows, starts), 1)
        np.add.at(steps, (rows, ends), -1)
        return np.cumsum(steps, axis=1)[:, :-1] > 0

    def conductance(self, window):
        column0, row0, column1, row1 = window
        rows, starts, ends, weights = self.clipped(window)
        grid = np.zeros((row1 - row0, column1 - column0))
        lengths = ends - starts
        cell_rows = np.repeat(rows, lengths)
        offsets = np.arange(lengths.sum()) - np.repeat(np.cumsum(lengths) - lengths, lengths)
        np.add.at(grid, (cell_rows, np.repeat(starts, lengths) + offsets), np.repeat(weights, lengths))
        return grid


class Layout:
    def __init__(self, gds_path, cell_name, tech):
        if not os.path.isfile(gds_path):
            raise StubError("no GDS %s" % gds_path)
        try:
            library = gdstk.read_gds(gds_path, unit=1e-6)
        except Exception as error:
            raise StubError("%s is not a readable GDS: %s" % (gds_path, error))
        tops = [c for c in library.cells if c.name == cell_name]
        if not tops:
            raise StubError("%s has no top cell %s" % (gds_path, cell_name))
        self.path = gds_path
        self.top = tops[0]
        self.metals = {name: Shapes(self.top.get_polygons(layer=key[0], datatype=key[1]))
                       for name, key in METALS.items()}
        self.vias = {}
        for name, (key, _, _) in VIAS.items():
            resistance = tech[name]
            self.vias[name] = Shapes(self.top.get_polygons(layer=key[0], datatype=key[1]),
                                     weight_of=lambda cells, r=resistance: 1.0 / (r * cells))
        self.labels = {}
        layer_names = {key[0]: name for name, key in METALS.items()}
        for label in self.top.labels:
            if label.texttype != LABEL_TEXTTYPE:
                continue
            if label.layer not in layer_names:
                raise StubError("%s: label %s is on layer %d, which is not a metal" % (gds_path, label.text, label.layer))
            self.labels.setdefault(label.text, []).append((layer_names[label.layer], to_nm(label.origin)))

    def pins(self, device):
        """Collector, base and emitter pin boxes of a placed npn13G2, in top-cell nm."""
        name = device["name"]
        placed = [r for r in self.top.references
                  if isinstance(r.cell, gdstk.Cell) and r.cell.name == "dev_" + name]
        if len(placed) != 1:
            raise StubError("%s: expected one reference to dev_%s, found %d" % (self.path, name, len(placed)))
        reference = placed[0]
        if reference.repetition.size > 1:
            raise StubError("%s: dev_%s is placed as an array" % (self.path, name))
        wrapper = reference.cell
        metal1 = wrapper.get_polygons(layer=METALS["metal1"][0], datatype=PIN_DATATYPE)
        metal2 = wrapper.get_polygons(layer=METALS["metal2"][0], datatype=PIN_DATATYPE)
        if len(metal1) != 2 or len(metal2) != 1:
            raise StubError("%s: dev_%s has %d Metal1 and %d Metal2 pin shapes, expected 2 and 1"
                            % (self.path, name, len(metal1), len(metal2)))

        # name the pins in the wrapper, then place them
        base, collector = sorted(metal1, key=lambda p: p.bounding_box()[0][1] + p.bounding_box()[1][1])
        found = {}
        for terminal, polygon, metal in (("c", collector, "metal1"), ("b", base, "metal1"), ("e", metal2[0], "metal2")):
            placed_pin = polygon.copy()
            placed_pin.transform(reference.magnification, reference.x_reflection, reference.rotation, reference.origin)
            found[terminal] = (metal, to_nm(placed_pin.points))
        return found


def window_around(points, label_point):
    low = np.minimum(points.min(axis=0), label_point) - MARGIN
    high = np.maximum(points.max(axis=0), label_point) + MARGIN
    column0, row0 = first_index(low)
    column1, row1 = first_index(high)
    return (int(column0), int(row0), int(column1), int(row1)), high - low


def box_distance(points, point):
    low, high = points.min(axis=0), points.max(axis=0)
    gap = np.maximum(np.maximum(low - point, point - high), 0)
    return float(np.hypot(*gap))


def resistance(layout, tech, pin_metal, pin_points, label_metal, label_point):
    """Resistance from the pin box to the label patch, or a reason it has none."""
    window, size = window_around(pin_points, label_point)
    if size.max() > WINDOW_LIMIT:
        return None, "label %.1f um from the pin, too far for the check (window %.0f x %.0f um)" % (
            box_distance(pin_points, label_point) / 1000, size[0] / 1000, size[1] / 1000), 0
    column0, row0, column1, row1 = window
    shape = (row1 - row0, column1 - column0)

    # rasterise the pin into its own metal
    pin_grid = np.zeros(shape, dtype=bool)
    rows, starts, ends = spans(pin_points)
    for row, start, end in zip(rows - row0, starts - column0, ends - column0):
        if 0 <= row < shape[0]:
            pin_grid[row, max(start, 0):max(end, 0)] = True
    if not pin_grid.any():
        return None, "pin box covers no grid cell", 0
    metal = {}
    for name, shapes in layout.metals.items():
        metal[name] = shapes.cover(window)
    metal[pin_metal] |= pin_grid

    # label connected pieces of each metal and join them through the vias
    pieces, offset = {}, 0
    for name in METALS:
        labelled, count = ndimage.label(metal[name], structure=FOUR_NEIGHBOURS)
        pieces[name] = np.where(labelled > 0, labelled + offset, 0)
        offset += count
    cuts, joins_a, joins_b = {}, [], []
    for name, (_, below, above) in VIAS.items():
        grid = layout.vias[name].conductance(window)
        grid[~(metal[below] & metal[above])] = 0.0
        cuts[name] = grid
        where = grid > 0
        joins_a.append(pieces[below][where])
        joins_b.append(pieces[above][where])
    joins_a, joins_b = np.concatenate(joins_a), np.concatenate(joins_b)
    graph = sparse.coo_matrix((np.ones(joins_a.size), (joins_a, joins_b)), shape=(offset + 1, offset + 1))
    _, group = connected_components(graph, directed=False)
    pin_group = group[pieces[pin_metal][pin_grid][0]]
    member = {name: (pieces[name] > 0) & (group[pieces[name]] == pin_group) for name in METALS}

    # find the label patch on the label's metal
    centres_y = (np.arange(row0, row1) * PITCH + HALF)[:, None]
    centres_x = (np.arange(column0, column1) * PITCH + HALF)[None, :]
    near = np.hypot(centres_x - label_point[0], centres_y - label_point[1]) <= LABEL_RADIUS
    label_grid = near & member[label_metal]
    if not label_grid.any():
        return None, "no metal path from the pin to the label within the window", 0
    if label_metal == pin_metal and (label_grid & pin_grid).any():
        return 0.0, "", int(pin_grid.sum())

    # number the cells, then fold the pin and label patches into two nodes
    ids, count, places = {}, 0, []
    for level, name in enumerate(METALS):
        numbers = np.full(shape, -1, dtype=np.int64)
        rows, columns = np.nonzero(member[name])
        numbers[rows, columns] = np.arange(count, count + rows.size)
        count += rows.size
        ids[name] = numbers
        places.append(np.stack([np.full(rows.size, level), rows, columns], axis=1))
    places = np.concatenate(places)
    role = np.zeros(count, dtype=np.int8)
    role[ids[pin_metal][pin_grid]] = 1
    role[ids[label_metal][label_grid]] = 2

    # collect sheet and via conductances
    ends_a, ends_b, values = [], [], []
    for name, numbers in ids.items():
        for left, right in ((numbers[:, :-1], numbers[:, 1:]), (numbers[:-1, :], numbers[1:, :])):
            both = (left >= 0) & (right >= 0)
            ends_a.append(left[both])
            ends_b.append(right[both])
            values.append(np.full(int(both.sum()), 1.0 / tech[name]))
    for name, (_, below, above) in VIAS.items():
        where = (cuts[name] > 0) & member[below]
        ends_a.append(ids[below][where])
        ends_b.append(ids[above][where])
        values.append(cuts[name][where])
    ends_a, ends_b, values = np.concatenate(ends_a), np.concatenate(ends_b), np.concatenate(values)

    # drive the pin at 1 V against the label at 0 V
    unknown = role == 0
    index = np.cumsum(unknown) - 1
    size = int(unknown.sum())
    rows, columns, entries = [], [], []
    feed = np.zeros(size)
    pin_edges = []
    for a, b in ((ends_a, ends_b), (ends_b, ends_a)):
        free = unknown[a]
        inner = free & unknown[b]
        driven = free & (role[b] == 1)
        rows += [index[a[free]], index[a[inner]]]
        columns += [index[a[free]], index[b[inner]]]
        entries += [values[free], -values[inner]]
        np.add.at(feed, index[a[driven]], values[driven])
        pin_edges.append((a[driven], values[driven]))
    direct = ((role[ends_a] == 1) & (role[ends_b] == 2)) | ((role[ends_a] == 2) & (role[ends_b] == 1))
    current = float(values[direct].sum())
    if size:
        matrix = sparse.csr_matrix((np.concatenate(entries), (np.concatenate(rows), np.concatenate(columns))),
                                   shape=(size, size))
        potential = solve(matrix, feed, places[unknown])
        if potential is None:
            return None, "solver did not converge", count
        for cells, conductance in pin_edges:
            current += float((conductance * (1.0 - potential[index[cells]])).sum())
    if not current > 0:
        return None, "no current from the pin to the label", count
    return 1.0 / current, "", count


def solve(matrix, feed, places):
    """Node potentials, directly for small meshes and by multigrid-preconditioned CG for large ones."""
    if matrix.shape[0] <= DIRECT_LIMIT:
        potential = spsolve(matrix.tocsc(), feed, permc_spec="MMD_AT_PLUS_A")
        return potential if np.all(np.isfinite(potential)) else None

    # aggregate 2 x 2 cells of one metal per coarser level
    levels = []
    while matrix.shape[0] > DIRECT_LIMIT:
        places = np.stack([places[:, 0], places[:, 1] // 2, places[:, 2] // 2], axis=1)
        span = places.max(axis=0) + 1
        keys = (places[:, 0] * span[1] + places[:, 1]) * span[2] + places[:, 2]
        keys, first, inverse = np.unique(keys, return_index=True, return_inverse=True)
        places = places[first]
        prolong = sparse.csr_matrix((np.ones(inverse.size), (np.arange(inverse.size), inverse)),
                                    shape=(inverse.size, keys.size))
        levels.append((matrix, 1.0 / matrix.diagonal(), prolong))
        matrix = (prolong.T @ matrix @ prolong).tocsr()
    bottom = splu(matrix.tocsc(), permc_spec="MMD_AT_PLUS_A")

    def cycle(depth, residual):
        if depth == len(levels):
            return bottom.solve(residual)
        fine, inverse_diagonal, prolong = levels[depth]
        guess = JACOBI_WEIGHT * inverse_diagonal * residual
        for _ in range(SMOOTHING - 1):
            guess += JACOBI_WEIGHT * inverse_diagonal * (residual - fine @ guess)
        guess += prolong @ cycle(depth + 1, prolong.T @ (residual - fine @ guess))
        for _ in range(SMOOTHING):
            guess += JACOBI_WEIGHT * inverse_diagonal * (residual - fine @ guess)
        return guess

    size = levels[0][0].shape[0]
    preconditioner = LinearOperator((size, size), matvec=lambda residual: cycle(0, residual))
    potential, info = cg(levels[0][0], feed, rtol=CG_TOLERANCE, maxiter=CG_ITERATIONS, M=preconditioner)
    return potential if info == 0 and np.all(np.isfinite(potential)) else None


def check(gds_path, devices_json, sizing_yaml, tech_path=None, progress=None):
    """One row per npn13G2 terminal: device, terminal, net, ohm, bound, passed, note."""
    cell_name, npns = read_devices(devices_json)
    figures = read_figures(sizing_yaml)
    tech = read_tech(tech_path)
    layout = Layout(gds_path, cell_name, tech)

    rows = []
    for device in npns:
        pins = layout.pins(device)
        for terminal in TERMINALS:
            net = device["nets"][terminal]
            pin_metal, pin_points = pins[terminal]
            row = {"device": device["name"], "terminal": terminal, "net": net, "ohm": None,
                   "bound": bound_ohm(terminal, net, figures), "passed": False, "note": "", "nodes": 0,
                   "seconds": 0.0}
            started = time.perf_counter()
            labels = layout.labels.get(net, [])
            if not labels:
                row["note"] = "net %s has no label" % net
            else:
                label_metal, label_point = min(labels, key=lambda item: box_distance(pin_points, item[1]))
                ohm, note, nodes = resistance(layout, tech, pin_metal, pin_points, label_metal, label_point)
                row.update(ohm=ohm, note=note, nodes=nodes)
                row["passed"] = ohm is not None and ohm <= row["bound"]
            row["seconds"] = time.perf_counter() - started
            rows.append(row)
            if progress:
                progress(row)
    return rows


def worst(rows):
    """The row with the greatest share of its bound; a row without a resistance counts as infinite."""
    def share(row):
        return math.inf if row["ohm"] is None else row["ohm"] / row["bound"]
    chosen = None
    for row in rows:
        if chosen is None or share(row) > share(chosen):
            chosen = row
    return chosen


def format_row(row):
    ohm = "-" if row["ohm"] is None else "%.4f" % row["ohm"]
    line = "%-6s %-8s %-8s %10s %10.4f  %s" % (row["device"], row["terminal"], row["net"], ohm, row["bound"],
                                               "PASS" if row["passed"] else "FAIL")
    return line + ("  " + row["note"] if row["note"] else "")


def summary(rows):
    lines = []
    chosen = worst(rows)
    if chosen is not None:
        share = "no resistance" if chosen["ohm"] is None else "%.0f %% of its bound" % (100 * chosen["ohm"] / chosen["bound"])
        lines.append("worst: %s %s (%s), %s" % (chosen["device"], chosen["terminal"], chosen["net"], share))
    failed = sum(not row["passed"] for row in rows)
    if rows and not failed:
        lines.append("stubs: PASS")
    else:
        lines.append("stubs: FAIL (%d of %d terminals)" % (failed, len(rows)))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m piecewise_band_sizer.layout.stubs GDS DEVICES_JSON SIZING_YAML", file=sys.stderr)
        return 1
    print("%-6s %-8s %-8s %10s %10s  %s" % ("device", "terminal", "net", "ohm", "bound_ohm", "result"))
    try:
        rows = check(*argv, progress=lambda row: print(format_row(row), flush=True))
    except StubError as error:
        print("stubs: error: %s" % error, file=sys.stderr)
        print("stubs: FAIL (error)")
        return 1
    slowest = max(rows, key=lambda row: row["seconds"])
    print("timing: %d terminals in %.1f s, slowest %s %s at %.1f s (%d cells)" % (
        len(rows), sum(row["seconds"] for row in rows), slowest["device"], slowest["terminal"],
        slowest["seconds"], slowest["nodes"]))
    for line in summary(rows):
        print(line)
    return 0 if rows and all(row["passed"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
