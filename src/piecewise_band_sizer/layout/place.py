# Placement and routing of embedded_amp
import json
import os
import subprocess
import sys

import gdstk

M1, M2, M3 = (8, 0), (10, 0), (30, 0)
V1, V2 = (19, 0), (29, 0)
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
LABEL = 25
GRID = 0.005

SUPPLIES = ("vcc", "vss")
ROW_WIDTH = 480.0
ASPECT = 3.5
EDGE = 3.0

# gaps beside a device, by type
GAP = {"npn13G2": 3.0, "rppd": 2.0, "cap_cmim": 3.0, "sg13_hv_nmos": 3.0, "sg13_hv_pmos": 3.0}
LADDER_GAP = 1.0
TAP_GAP = 1.5
RING_GAP = 1.6
RING_WIDTH = 0.6

# channel tracks
TRACK = {"signal": 0.5, "supply": 2.0}
TRACK_SPACE = 0.6
STUB_MAX = {"signal": 0.6, "supply": 2.0}
CLEAR = 1.0
SPINE = {"signal": 0.6, "supply": 3.0}
SPINE_SPACE = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def kind_of(net):
    return "supply" if net in SUPPLIES else "signal"


class Layout:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, key, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=key[0], datatype=key[1]))

    def vias(self, key, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.06):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        count_x = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        count_y = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        start_x = x0 + (x1 - x0 - count_x * size - (count_x - 1) * space) / 2
        start_y = y0 + (y1 - y0 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                vx = snap(start_x + i * (size + space))
                vy = snap(start_y + j * (size + space))
                self.rect(key, vx, vy, vx + size, vy + size)

    def label(self, key, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=key[0], texttype=LABEL))


class Item:
    """One placed thing in a row: a device cell, a substrate tap or the core ring."""

    def __init__(self, name, bbox, access, cell=None):
        self.name = name
        self.bbox = bbox
        self.access = access
        self.cell = cell
        self.origin = (0.0, 0.0)
        self.members = []
        self.type = None
        self.gap = 0.0
        self.flip = False
        self.base = (list(bbox), [dict(pad) for pad in access])

    def orient(self, flip):
        """Mirror the item about its x axis, which swaps its top and bottom pads."""
        bbox, access = self.base
        self.flip = flip
        if not flip:
            self.bbox, self.access = list(bbox), [dict(pad) for pad in access]
            return
        self.bbox = [bbox[0], -bbox[3], bbox[2], -bbox[1]]
        self.access = [dict(pad, y=-pad["y"], side="bottom" if pad["side"] == "top" else "top") for pad in access]

    def width(self):
        return self.bbox[2] - self.bbox[0]

    def height(self):
        return self.bbox[3] - self.bbox[1]


def load_design(devices_json):
    if not os.path.isfile(devices_json):
        raise SystemExit("place: no devices file %s" % devices_json)
    with open(devices_json) as handle:
        design = json.load(handle)
    for key in ("cell", "ports", "devices"):
        if key not in design:
            raise SystemExit("place: %s has no '%s'" % (devices_json, key))
    return design


def make_pcells(devices_json, devices_gds, pins_json):
    # set the kit explicitly, because PDK in the shell may name another kit
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment["KLAYOUT_PATH"] = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout")
    if os.path.exists(pins_json):
        os.remove(pins_json)
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
    command = ["klayout", "-zz", "-rd", "devices=" + devices_json, "-rd", "out=" + devices_gds,
               "-rd", "pins=" + pins_json, "-r", script]
    print("place: running pcells.py in klayout", flush=True)
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or not os.path.isfile(pins_json):
        sys.stderr.write(result.stderr)
        raise SystemExit("place: pcells.py failed (exit %d)" % result.returncode)


def device_items(design, pins, library):
    """Wrap each device into an item with its access pads tagged by net."""
    items = {}
    for device in design["devices"]:
        name = device["name"]
        if name not in pins:
            raise SystemExit("place: pins.json has no entry for %s" % name)
        entry = pins[name]
        access = []
        for pad in entry["access"]:
            net = device["nets"].get(pad["terminal"])
            if net is None:
                raise SystemExit("place: %s has no net on terminal %s" % (name, pad["terminal"]))
            access.append(dict(pad, net=net))
        items[name] = Item(name, list(entry["bbox"]), access, library[entry["cell"]])
    return items


def tap_item(pins, library, name):
    entry = pins["_ptap"]
    access = [dict(pad, net="vss") for pad in entry["access"]]
    return Item(name, list(entry["bbox"]), access, library[entry["cell"]])


def ring_item(members, name):
    """Lay the members side by side inside a ptap ring and return the group as one item."""
    x = 0.0
    for index, member in enumerate(members):
        if index:
            x += GAP["npn13G2"]
        member.origin = (x - member.bbox[0], 0.0)
        x += member.width()
    bottom = min(m.bbox[1] for m in members)
    top = max(m.bbox[3] for m in members)
    inner = (-RING_GAP, bottom - RING_GAP, x + RING_GAP, top + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    access = []
    for member in members:
        for pad in member.access:
            access.append(dict(pad, x0=pad["x0"] + member.origin[0], x1=pad["x1"] + member.origin[0]))

    # ring tie to vss at the lower left corner, clear of the members' pads
    tie = (outer[0], outer[0] + RING_WIDTH)
    access.append({"terminal": "ring", "net": "vss", "x0": tie[0], "x1": tie[1], "y": outer[1] + RING_WIDTH,
                   "side": "bottom"})
    item = Item(name, list(outer), access)
    item.members = members
    item.ring = (outer, inner)
    return item


def draw_ring(layout, outer, inner):
    """Draw a closed ptap ring from four abutting sides: Activ, pSD, contacts, Metal1."""
    width = RING_WIDTH
    sides = [
        (outer[0], outer[1], inner[0], outer[3]),
        (inner[2], outer[1], outer[2], outer[3]),
        (inner[0], outer[1], inner[2], inner[1]),
        (inner[0], inner[3], inner[2], outer[3]),
    ]
    for x0, y0, x1, y1 in sides:
        layout.rect(ACTIV, x0, y0, x1, y1)
    inset = 0.12
    layout.rect(M1, outer[0] + inset, outer[1] + inset, inner[0] - inset, outer[3] - inset)
    layout.rect(M1, inner[2] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    layout.rect(M1, inner[0] - inset, outer[1] + inset, inner[2] + inset, inner[1] - inset)
    layout.rect(M1, inner[0] - inset, inner[3] + inset, inner[2] + inset, outer[3] - inset)
    layout.rect(PSD, outer[0] - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[1] + width + 0.1)
    layout.rect(PSD, outer[0] - 0.1, outer[3] - width - 0.1, outer[2] + 0.1, outer[3] + 0.1)
    layout.rect(PSD, outer[0] - 0.1, outer[1] - 0.1, outer[0] + width + 0.1, outer[3] + 0.1)
    layout.rect(PSD, outer[2] - width - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[3] + 0.1)

    # contacts along each side
    pitch = 0.16 + 0.22
    for x0, y0, x1, y1 in sides:
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 0.5 + 0.22) / pitch))
        start = ((x0 if horizontal else y0) + (length - count * pitch + 0.22) / 2)
        for k in range(count):
            p = start + k * pitch
            if horizontal:
                cy = (y0 + y1) / 2 - 0.08
                layout.rect(CONT, p, cy, p + 0.16, cy + 0.16)
            else:
                cx = (x0 + x1) / 2 - 0.08
                layout.rect(CONT, cx, p, cx + 0.16, p + 0.16)

    # ring tie up to Metal3 at the lower left corner
    x0, y0 = outer[0], outer[1]
    layout.rect(M2, x0 + 0.12, y0 + 0.12, x0 + width - 0.12, y0 + width - 0.12 + 0.4)
    layout.rect(M1, x0 + 0.12, y0 + 0.12, x0 + width - 0.12, y0 + width - 0.12 + 0.4)
    layout.vias(V1, x0 + 0.12, y0 + 0.12, x0 + width - 0.12, y0 + width - 0.12 + 0.4, 0.19, 0.22, 0.05)
    layout.vias(V2, x0 + 0.12, y0 + 0.12, x0 + width - 0.12, y0 + width - 0.12 + 0.4, 0.19, 0.22, 0.05)
    layout.rect(M3, x0 + 0.12, y0 + 0.12, x0 + width - 0.12, y0 + width - 0.12 + 0.4)


def group_sequences(design, items, pins, library):
    """Split the devices by group into row sequences, with a tap after every HBT."""
    groups = {}
    for device in design["devices"]:
        groups.setdefault(device["group"], []).append(device)

    sequences = []
    taps = 0
    for group, devices in groups.items():
        sequence = []
        if group == "core":
            sequence.append(ring_item([items[d["name"]] for d in devices], "ring_" + group))
        else:
            for device in devices:
                sequence.append(items[device["name"]])
                if device["type"] == "npn13G2":
                    sequence.append(tap_item(pins, library, "tap%d" % taps))
                    taps += 1
        ladder = all(d["type"] == "rppd" for d in devices) and len(devices) > 4
        capacitors = all(d["type"] == "cap_cmim" for d in devices)
        sequences.append((sequence, ladder, capacitors))
    return sequences


def wrap(sequence, ladder, limit):
    rows, row, width = [], [], 0.0
    for entry in sequence:
        gap = 0.0 if not row else row_gap(row[-1], entry, ladder)
        if row and width + gap + entry.width() > limit:
            rows.append(row)
            row, width, gap = [], 0.0, 0.0
        entry.gap = gap
        row.append(entry)
        width += gap + entry.width()
    if row:
        rows.append(row)
    return rows


def row_gap(left, right, ladder):
    if right.name.startswith("tap"):
        return TAP_GAP
    if ladder:
        return LADDER_GAP
    return max(GAP.get(left.type, 3.0), GAP.get(right.type, 3.0))


class Channel:
    def __init__(self, index):
        self.index = index
        self.stubs = []
        self.tracks = {}


def plan_channel(channel):
    """Order the channel's nets bottom to top so no stub from below meets one from above."""
    nets = sorted({s["net"] for s in channel.stubs}, key=lambda n: (kind_of(n) == "signal", n))
    below = [s for s in channel.stubs if s["from"] == "below"]
    above = [s for s in channel.stubs if s["from"] == "above"]
    after = {n: set() for n in nets}
    for low in below:
        for high in above:
            if low["net"] == high["net"]:
                continue
            if low["x0"] < high["x1"] + TRACK_SPACE and high["x0"] < low["x1"] + TRACK_SPACE:
                after[low["net"]].add(high["net"])
    order, placed = [], set()
    while len(order) < len(nets):
        ready = [n for n in nets if n not in placed and not any(
            n in after[m] for m in nets if m not in placed and m != n)]
        if not ready:
            raise SystemExit("place: channel %d has a cyclic stub order among %s" % (
                channel.index, sorted(set(nets) - placed)))
        order.append(ready[0])
        placed.add(ready[0])
    return order


def stub_span(pad, net, x):
    width = min(pad["x1"] - pad["x0"], STUB_MAX[kind_of(net)])
    centre = x + (pad["x0"] + pad["x1"]) / 2
    return snap(centre - width / 2), snap(centre + width / 2)


class Column:
    """Rows stacked with a routing channel between each pair and Metal3 spines on the left."""

    def __init__(self, rows, forced=()):
        self.rows = rows
        self.channels = [Channel(k) for k in range(len(rows) + 1)]
        orient_resistors(rows)

        # x within each row, and pads into the channels above and below
        for index, row in enumerate(rows):
            x = 0.0
            for entry in row:
                x += entry.gap
                entry.x = x - entry.bbox[0]
                x += entry.width()
            row_bottom = min(e.bbox[1] for e in row)
            for entry in row:
                entry.shift = -row_bottom
                for pad in entry.access:
                    x0, x1 = stub_span(pad, pad["net"], entry.x)
                    target = self.channels[index + 1] if pad["side"] == "top" else self.channels[index]
                    target.stubs.append({"net": pad["net"], "x0": x0, "x1": x1, "y": pad["y"] + entry.shift,
                                         "row": index, "from": "below" if pad["side"] == "top" else "above"})

        # channel tracks and row heights
        y = EDGE
        self.row_y = []
        for index, channel in enumerate(self.channels):
            order = plan_channel(channel)
            y += CLEAR
            for net in order:
                width = TRACK[kind_of(net)]
                channel.tracks[net] = (snap(y), snap(y + width))
                y += width + TRACK_SPACE
            y += CLEAR - TRACK_SPACE if order else 0.0
            if index < len(rows):
                self.row_y.append(snap(y))
                y += max(e.bbox[3] for e in rows[index]) - min(e.bbox[1] for e in rows[index])
        self.height = y

        # spines for nets in more than one channel or leaving the column
        self.nets = {}
        for channel in self.channels:
            for stub in channel.stubs:
                self.nets.setdefault(stub["net"], set()).add(channel.index)
        spined = sorted([n for n, used in self.nets.items() if len(used) > 1 or n in forced],
                        key=lambda n: (kind_of(n) == "signal", n))
        self.spine_x = {}
        x = EDGE
        for net in spined:
            width = SPINE[kind_of(net)]
            self.spine_x[net] = (x, x + width)
            x += width + SPINE_SPACE
        self.rows_left = x + EDGE
        self.width = self.rows_left + max(e.x + e.bbox[2] for row in rows for e in row)

    def draw(self, top_cell, layout, left, bridge):
        """Place the column with its left edge at x = left and route it."""
        for index, row in enumerate(self.rows):
            for entry in row:
                origin = (snap(left + self.rows_left + entry.x), snap(self.row_y[index] + entry.shift))
                entry.origin = origin
                if entry.members:
                    for member in entry.members:
                        member.origin = (snap(origin[0] + member.origin[0]), origin[1])
                        top_cell.add(gdstk.Reference(member.cell, member.origin))
                    outer, inner = entry.ring
                    draw_ring(layout, shifted(outer, origin), shifted(inner, origin))
                else:
                    top_cell.add(gdstk.Reference(entry.cell, origin, x_reflection=entry.flip))

        offset = left + self.rows_left
        spines = {net: (left + x0, left + x1) for net, (x0, x1) in self.spine_x.items()}
        boxes = {}
        for channel in self.channels:
            for net, (y0, y1) in channel.tracks.items():
                stubs = [s for s in channel.stubs if s["net"] == net]
                x0 = offset + min(s["x0"] for s in stubs)
                x1 = offset + max(s["x1"] for s in stubs)
                if net in spines:
                    x0 = min(x0, spines[net][0])
                    layout.vias(V2, spines[net][0], y0, spines[net][1], y1)
                layout.rect(M2, x0, y0, x1, y1)
                boxes.setdefault(net, []).append((x0, y0, x1, y1))
            for stub in channel.stubs:
                y0, y1 = channel.tracks[stub["net"]]
                y = self.row_y[stub["row"]] + stub["y"]
                x0, x1 = offset + stub["x0"], offset + stub["x1"]
                if stub["from"] == "below":
                    layout.rect(M3, x0, y, x1, y1)
                else:
                    layout.rect(M3, x0, y0, x1, y)
                layout.vias(V2, x0, y0, x1, y1)

        for net, (x0, x1) in spines.items():
            ys = [b[1] for b in boxes[net]] + [b[3] for b in boxes[net]]
            if net in bridge:
                ys += list(bridge[net])
                layout.vias(V2, x0, bridge[net][0], x1, bridge[net][1])
            layout.rect(M3, x0, min(ys), x1, max(ys))
        return spines, boxes


def orient_resistors(rows):
    """Turn each resistor so its nets reuse the channels they already have, row by row from the bottom."""
    used = set()
    for index, row in enumerate(rows):
        for entry in row:
            choices = [False, True] if entry.type == "rppd" else [False]
            best = None
            for flip in choices:
                entry.orient(flip)
                pairs = {(pad["net"], index + (pad["side"] == "top")) for pad in entry.access}
                cost = len(pairs - used)
                if best is None or cost < best[0]:
                    best = (cost, flip, pairs)
            entry.orient(best[1])
            used |= best[2]


def capacitor_rows(sequences, count):
    rows = []
    for sequence, ladder, capacitors in sequences:
        if capacitors:
            limit = sum(e.width() for e in sequence[:count]) + GAP["cap_cmim"] * (count - 1) + 0.01
            rows.extend(wrap(sequence, ladder, limit))
    return rows


def place(design, pins, devices_gds, out_gds):
    library = {cell.name: cell for cell in gdstk.read_gds(devices_gds).cells}
    items = device_items(design, pins, library)
    for device in design["devices"]:
        items[device["name"]].type = device["type"]
    sequences = group_sequences(design, items, pins, library)

    # devices on the left, the capacitor arrays on the right
    device_rows = []
    for sequence, ladder, capacitors in sequences:
        if not capacitors:
            device_rows.extend(wrap(sequence, ladder, ROW_WIDTH))
    units = max([len(s) for s, _, c in sequences if c] or [0])
    columns = [Column(device_rows)] if device_rows else []
    if units:
        # pick the units per row that gives the smallest bounding box no more than 3.5:1
        best = None
        for count in range(1, units + 1):
            trial = Column(capacitor_rows(sequences, count))
            width = sum(c.width for c in columns) + trial.width
            height = max([c.height for c in columns] + [trial.height])
            score = (max(width, height) > ASPECT * min(width, height), width * height)
            if best is None or score < best[0]:
                best = (score, count)
        columns.append(Column(capacitor_rows(sequences, best[1])))
        print("place: capacitor arrays at %d units a row" % best[1])
    if len(columns) == 2:
        shared = set(columns[0].nets) & set(columns[1].nets)
        columns = [Column(columns[0].rows, shared), Column(columns[1].rows, shared)]
    else:
        shared = set()
    print("place: %d devices in %d rows" % (len(design["devices"]), sum(len(c.rows) for c in columns)))

    # bridge channel above both columns for the nets they share
    y = max(c.height for c in columns) + CLEAR
    bridge = {}
    for net in sorted(shared, key=lambda n: (kind_of(n) == "signal", n)):
        bridge[net] = (snap(y), snap(y + TRACK[kind_of(net)]))
        y += TRACK[kind_of(net)] + TRACK_SPACE
    top = y + EDGE

    top_cell = gdstk.Cell(design["cell"])
    layout = Layout(top_cell)
    left = 0.0
    spines, track_boxes = [], {}
    for column in columns:
        column_spines, boxes = column.draw(top_cell, layout, left, bridge)
        spines.append(column_spines)
        for net, found in boxes.items():
            track_boxes.setdefault(net, []).extend(found)
        left += column.width
    for net, (y0, y1) in bridge.items():
        x0 = min(s[net][0] for s in spines)
        x1 = max(s[net][1] for s in spines)
        layout.rect(M2, x0, y0, x1, y1)
        track_boxes[net].append((x0, y0, x1, y1))

    # labels: ports and every HBT terminal net
    wanted = list(design["ports"])
    for device in design["devices"]:
        if device["type"] == "npn13G2":
            for terminal in ("c", "b", "e"):
                if device["nets"][terminal] not in wanted:
                    wanted.append(device["nets"][terminal])
    for net in wanted:
        if net not in track_boxes:
            raise SystemExit("place: net %s has no routed metal to label" % net)
        x0, y0, x1, y1 = track_boxes[net][0]
        layout.label(M2, net, (x0 + x1) / 2, (y0 + y1) / 2)

    right = left + EDGE
    library_out = gdstk.Library(design["cell"] + "_lib", unit=1e-6, precision=1e-9)
    for cell in top_cell.dependencies(True):
        library_out.add(cell)
    library_out.add(top_cell)
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    library_out.write_gds(out_gds)
    print("place: wrote %s (%.1f x %.1f um, %d nets routed)" % (out_gds, right, top, len(track_boxes)))
    return track_boxes


def shifted(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def build(devices_json, out_gds, work_dir=None):
    design = load_design(devices_json)
    work_dir = work_dir or os.path.dirname(os.path.abspath(devices_json))
    os.makedirs(work_dir, exist_ok=True)
    devices_gds = os.path.join(work_dir, "devices.gds")
    pins_json = os.path.join(work_dir, "pins.json")
    make_pcells(os.path.abspath(devices_json), devices_gds, pins_json)
    with open(pins_json) as handle:
        pins = json.load(handle)
    return place(design, pins, devices_gds, out_gds)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m piecewise_band_sizer.layout.place DEVICES_JSON OUT_GDS", file=sys.stderr)
        return 2
    build(argv[0], argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
