# Placement and routing of embedded_amp
import json
import math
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


def make_rows(design, items, pins, library):
    """Group the devices into rows: one per group, long groups wrapped at ROW_WIDTH."""
    groups = {}
    for device in design["devices"]:
        groups.setdefault(device["group"], []).append(device)

    rows = []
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
        row, width = [], 0.0
        for entry in sequence:
            gap = 0.0 if not row else row_gap(row[-1], entry, ladder)
            if row and width + gap + entry.width() > ROW_WIDTH:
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
        self.y0 = 0.0
        self.y1 = 0.0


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
        for net in ready[:1]:
            order.append(net)
            placed.add(net)
    return order


def plan_spines(channels):
    """Give every net that uses more than one channel its own vertical Metal3 spine."""
    nets_in = {}
    for channel in channels:
        for stub in channel.stubs:
            nets_in.setdefault(stub["net"], set()).add(channel.index)
    spined = sorted([n for n, used in nets_in.items() if len(used) > 1],
                    key=lambda n: (kind_of(n) == "signal", n))
    spine_x = {}
    x = EDGE
    for net in spined:
        width = SPINE[kind_of(net)]
        spine_x[net] = (x, x + width)
        x += width + SPINE_SPACE
    return spine_x, x + EDGE


def route(layout, channels, spine_x):
    """Draw stubs, channel tracks and spines, and return where each net's tracks lie."""
    track_boxes = {}
    for channel in channels:
        for net, (y0, y1) in channel.tracks.items():
            xs = [s["x0"] for s in channel.stubs if s["net"] == net] + \
                 [s["x1"] for s in channel.stubs if s["net"] == net]
            x0, x1 = min(xs), max(xs)
            if net in spine_x:
                x0 = min(x0, spine_x[net][0])
                layout.vias(V2, spine_x[net][0], y0, spine_x[net][1], y1)
            layout.rect(M2, x0, y0, x1, y1)
            track_boxes.setdefault(net, []).append((x0, y0, x1, y1))
        for stub in channel.stubs:
            y0, y1 = channel.tracks[stub["net"]]
            if stub["from"] == "below":
                layout.rect(M3, stub["x0"], stub["y"], stub["x1"], y1)
            else:
                layout.rect(M3, stub["x0"], y0, stub["x1"], stub["y"])
            layout.vias(V2, stub["x0"], y0, stub["x1"], y1)

    for net, (x0, x1) in spine_x.items():
        ys = [b[1] for b in track_boxes[net]] + [b[3] for b in track_boxes[net]]
        layout.rect(M3, x0, min(ys), x1, max(ys))
    return track_boxes


def stub_span(pad, net, origin):
    width = min(pad["x1"] - pad["x0"], STUB_MAX[kind_of(net)])
    centre = origin[0] + (pad["x0"] + pad["x1"]) / 2
    return snap(centre - width / 2), snap(centre + width / 2)


def place(design, pins, devices_gds, out_gds):
    library = {cell.name: cell for cell in gdstk.read_gds(devices_gds).cells}
    items = device_items(design, pins, library)
    for device in design["devices"]:
        items[device["name"]].type = device["type"]
    rows = make_rows(design, items, pins, library)
    print("place: %d devices in %d rows" % (len(design["devices"]), len(rows)))

    # first pass: x positions and row heights, with channels sized from their nets
    channels = [Channel(k) for k in range(len(rows) + 1)]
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
                x0, x1 = stub_span(pad, pad["net"], (entry.x, 0.0))
                target = channels[index + 1] if pad["side"] == "top" else channels[index]
                target.stubs.append({"net": pad["net"], "x0": x0, "x1": x1, "y_local": pad["y"] + entry.shift,
                                     "row": index, "from": "below" if pad["side"] == "top" else "above",
                                     "device": entry.name})

    # second pass: channel heights and row y positions
    heights = [max(e.bbox[3] for e in row) - min(e.bbox[1] for e in row) for row in rows]
    y = EDGE
    row_y = []
    for index, channel in enumerate(channels):
        order = plan_channel(channel)
        channel.y0 = y
        y += CLEAR
        for net in order:
            width = TRACK[kind_of(net)]
            channel.tracks[net] = (snap(y), snap(y + width))
            y += width + TRACK_SPACE
        y += CLEAR - TRACK_SPACE if order else 0.0
        channel.y1 = y
        if index < len(rows):
            row_y.append(y)
            y += heights[index]
    top = y + EDGE

    # spines set the left edge of the rows
    spine_x, rows_left = plan_spines(channels)
    for channel in channels:
        for stub in channel.stubs:
            stub["x0"] += rows_left
            stub["x1"] += rows_left
            stub["y"] = row_y[stub["row"]] + stub["y_local"]

    top_cell = gdstk.Cell(design["cell"])
    layout = Layout(top_cell)
    for index, row in enumerate(rows):
        for entry in row:
            origin = (snap(rows_left + entry.x), snap(row_y[index] + entry.shift))
            entry.origin = origin
            if entry.members:
                for member in entry.members:
                    member.origin = (snap(origin[0] + member.origin[0]), origin[1])
                    top_cell.add(gdstk.Reference(member.cell, member.origin))
                outer, inner = entry.ring
                draw_ring(layout, shifted(outer, origin), shifted(inner, origin))
            else:
                top_cell.add(gdstk.Reference(entry.cell, origin))
    track_boxes = route(layout, channels, spine_x)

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

    right = max(rows_left + e.x + e.bbox[2] for row in rows for e in row) + EDGE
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
