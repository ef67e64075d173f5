# Placement and routing of embedded_amp
import json
import os
import re
import subprocess
import sys
import tempfile

import gdstk

M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TM1, TM2 = (126, 0), (134, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
TV1, TV2 = (125, 0), (133, 0)
CUTS = {(6, 0), V1, V2, V3, V4, TV1, TV2}
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
LABEL = 25
GRID = 0.005

# via above each metal, with its cut size, space in a large array and enclosure
VIA_ABOVE = {M1: V1, M2: V2, M3: V3, M4: V4, M5: TV1, TM1: TV2}
VIA_RULES = {M1: (0.19, 0.29, 0.06), M2: (0.19, 0.29, 0.06), M3: (0.19, 0.29, 0.06), M4: (0.19, 0.29, 0.06),
             M5: (0.42, 0.42, 0.45), TM1: (0.9, 1.06, 0.5)}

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
PAD_GROWTH = 1.0

# channel tracks, by kind of net
TRACK = {"signal": 0.5, "medium": 1.5, "wide": 3.0, "supply": 4.0}
TRACK_SPACE = 0.6
STUB_MAX = {"signal": 0.6, "medium": 3.0, "wide": 10.0, "supply": 10.0}
CLEAR = 1.0
SPINE = {"signal": 0.6, "medium": 1.5, "wide": 3.0, "supply": 6.0}
SPINE_SPACE = 1.0

# nets whose route resistance enters the gain relation or joins two HBT terminals; c2 gets a
# narrower track, because its capacitance sets the dominant pole
WIDE = {"e1", "e2", "nce", "ncc", "out", "er1", "d3", "c3"}
MEDIUM = {"c2"}

# crossover arrays and the straps on the top metals
BANK_GAP = 3.0
BANK_SPACE = 12.0
LANE = 10.0
LANE_SPACE = 4.0
STRAP = 10.0
NCE_STRAP = 16.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def kind_of(net):
    if net in SUPPLIES:
        return "supply"
    if net in WIDE or re.fullmatch(r"n[ce]\d+", net):
        return "wide"
    if net in MEDIUM:
        return "medium"
    return "signal"


class Layout:
    def __init__(self, cell):
        self.cell = cell
        self.cuts = {}

    def register(self, cell, origin, flip=False):
        """Note the via cuts of a placed cell, so that arrays drawn later keep clear of them."""
        for polygon in cell.polygons:
            key = (polygon.layer, polygon.datatype)
            if key in CUTS:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if flip:
                    y0, y1 = -y1, -y0
                self.note(key, (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]))

    def note(self, key, box):
        buckets = self.cuts.setdefault(key, {})
        for bx in range(int(box[0] // 2) - 1, int(box[2] // 2) + 2):
            for by in range(int(box[1] // 2) - 1, int(box[3] // 2) + 2):
                buckets.setdefault((bx, by), []).append(box)

    def clear(self, key, box, space):
        for other in self.cuts.get(key, {}).get((int(box[0] // 2), int(box[1] // 2)), []):
            if overlaps(box, other, space - 1e-6):
                return False
        return True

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
                cut = (vx, vy, vx + size, vy + size)
                if self.clear(key, cut, max(space, 0.29)):
                    self.rect(key, *cut)
                    self.note(key, cut)

    def stack(self, x0, y0, x1, y1, bottom, top):
        """Fill one area with every metal from bottom to top and the via arrays between them."""
        order = [M1, M2, M3, M4, M5, TM1, TM2]
        for level in range(order.index(bottom), order.index(top) + 1):
            self.rect(order[level], x0, y0, x1, y1)
            if level > order.index(bottom):
                size, space, margin = VIA_RULES[order[level - 1]]
                self.vias(VIA_ABOVE[order[level - 1]], x0, y0, x1, y1, size, space, margin)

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

    # Give klayout its own temporary folder, because the kit's PCell library preprocesses its modules
    # into fixed names there and deletes them, so two layouts at once can remove each other's files
    with tempfile.TemporaryDirectory(prefix="place-klayout-") as scratch:
        environment["TMPDIR"] = scratch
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


def pin_box(pins, name, layer, which):
    """A kit pin of a device in its own frame: which picks the upper or lower of two, or the only one."""
    boxes = sorted((tuple(pin["box"]) for pin in pins[name]["pins"] if tuple(pin["layer"]) == layer),
                   key=lambda b: b[1])
    if not boxes:
        raise SystemExit("place: %s has no pin on layer %s" % (name, layer))
    return {"lower": boxes[0], "upper": boxes[-1], "only": boxes[0]}[which]


def base_pad_top(pins, name):
    if "base_pad_top" not in pins[name]:
        raise SystemExit("place: pins.json gives no base pad top for %s" % name)
    return pins[name]["base_pad_top"]


def moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def core_item(items, pins):
    """Q1 and Q2 in their ring with R_E1 beside Q2's emitter and R_C1 over its collector, wired directly."""
    q1, q2, re1, rc1 = items["Q1"], items["Q2"], items["RE1"], items["RC1"]
    ring = ring_item([q1, q2], "core")
    outer, inner = ring.ring
    shapes = []

    def rect(layer, box):
        shapes.append(("rect", layer, box))

    def stack(box, bottom, top):
        shapes.append(("stack", (bottom, top), box))

    # kit pins of both HBTs in the core's frame
    c1 = moved(pin_box(pins, "Q1", M1, "upper"), q1.origin)
    b1 = moved(pin_box(pins, "Q1", M1, "lower"), q1.origin)
    e1 = moved(pin_box(pins, "Q1", M2, "only"), q1.origin)
    c2 = moved(pin_box(pins, "Q2", M1, "upper"), q2.origin)
    b2 = moved(pin_box(pins, "Q2", M1, "lower"), q2.origin)
    e2 = moved(pin_box(pins, "Q2", M2, "only"), q2.origin)

    # tops of the base pads above Metal1, which pcells.py keeps the Mn.e space below the emitter bars
    top1 = base_pad_top(pins, "Q1") + q1.origin[1]
    top2 = base_pad_top(pins, "Q2") + q2.origin[1]

    # the kit's emitter bar is drawn 0.18 um past its pin on Metal2
    bar1 = (e1[0] - 0.18, e1[1], e1[2] + 0.18, e1[3])
    bar2 = (e2[0] - 0.18, e2[1], e2[2] + 0.18, e2[3])

    # R_E1 right of the ring, its lower terminal (e2) level with Q2's emitter
    low = pin_box(pins, "RE1", M1, "lower")
    high = pin_box(pins, "RE1", M1, "upper")
    re1.origin = (outer[2] + 2.0 - re1.bbox[0], -(low[1] + low[3]) / 2)
    re_low, re_high = moved(low, re1.origin), moved(high, re1.origin)
    bottom_e2 = re_low[1] - 1.5

    # R_C1 over Q2's collector, outside the ring
    low = pin_box(pins, "RC1", M1, "lower")
    high = pin_box(pins, "RC1", M1, "upper")
    rc1.origin = (c2[0] + 1.0 - low[0], outer[3] + 2.1 - low[1])
    rc_low, rc_high = moved(low, rc1.origin), moved(high, rc1.origin)
    top = rc_high[3] + 3.0
    bottom = min(outer[1] - 4.0, bottom_e2 - 1.0)

    # e2: Q2's emitter bar on Metal2 to Metal4 straight into R_E1's lower terminal
    stack((e2[0], bar2[1], bar2[2] - 1.0, bar2[3]), M2, M4)
    stack((bar2[2] - 1.0, bar2[1], re_low[0] - 0.3, bar2[3]), M2, M4)
    stack((b2[2] + 0.25, bottom_e2, re_low[0] - 0.3, bar2[3]), M2, M4)
    stack((re_low[0], bottom_e2, re_low[2], re_low[3]), M1, M4)
    stack((re_low[0] - 0.5, bottom_e2, re_low[0] + 0.1, re_low[3]), M2, M4)
    rect(M3, (re_low[0] + 0.5, bottom, re_low[0] + 3.0, bottom_e2 + 0.1))

    # e1: Q1's emitter bar across the gap onto Q2's base pad
    gap = (b1[2] + 0.25, b2[1] - PAD_GROWTH, bar2[0] - 0.25, bar1[3])
    rect(M2, (bar1[2] - 0.5, bar1[1], gap[2], bar1[3]))
    rect(M2, gap)
    rect(M2, (bar2[0] - 0.6, b2[1] - PAD_GROWTH, b2[0] + 0.6, top2))
    stack((gap[0] + 0.3, gap[1], gap[2] - 0.3, gap[3]), M2, M3)
    rect(M3, (gap[0] + 0.3, bottom, gap[2] - 0.3, gap[1] + 0.1))

    # in: Q1's base pad up to Metal3 and down to the edge
    stack((b1[0], b1[1] - PAD_GROWTH, b1[2], top1), M2, M3)
    rect(M3, (b1[0], bottom, b1[2], b1[1] - PAD_GROWTH + 0.1))

    # c1: Q1's collector pad up to the edge
    rect(M3, (c1[0], c1[3] + PAD_GROWTH - 0.1, c1[2], top))

    # c2: Q2's collector pad up over the ring into R_C1's lower terminal, and a branch to the edge
    stack((rc_low[0], rc_low[1] - 1.5, rc_low[2], rc_low[3]), M1, M3)
    rect(M2, (rc_low[0], c2[1], rc_low[2], rc_low[1] - 1.4))
    rect(M3, (rc_low[0], c2[1], rc_low[2], rc_low[1] - 1.4))
    branch = (rc_low[2] + 0.6, c2[3] + PAD_GROWTH - 0.5, c2[2], top)
    rect(M3, branch)

    # ncc and nce: landings from Metal1 to TopMetal1 on the far terminals, each with a branch to the edge
    landing_ncc = (rc_high[0], rc_high[1], rc_high[2], top)
    stack(landing_ncc, M1, TM1)
    landing_nce = (re_high[0], re_high[1], re_high[2], re_high[3] + 6.0)
    stack(landing_nce, M1, TM1)
    rect(M3, (re_high[0], landing_nce[3] - 0.1, re_high[2], top))

    # nce and ncc also down to the lower edge, towards the ladder: nce on Metal3 beside R_E1, ncc on Metal5
    down_nce = (re_high[2] + 0.6, bottom, re_high[2] + 3.6, landing_nce[3])
    rect(M3, down_nce)
    rect(M3, (re_high[2] - 0.5, landing_nce[1], down_nce[2], landing_nce[3]))
    down_ncc = (c2[0] + 5.0, bottom, c2[0] + 9.0, landing_ncc[3])
    rect(M5, down_ncc)
    stack((down_ncc[0], bottom, down_ncc[2], bottom + 3.0), M3, M5)

    # vss: a landing on the ring's lower left corner
    landing_vss = (outer[0], bottom, outer[0] + 4.0, outer[1] + RING_WIDTH)
    stack(landing_vss, M1, TM1)

    access = [
        {"terminal": "in", "net": "in", "x0": b1[0], "x1": b1[2], "y": bottom, "side": "bottom"},
        {"terminal": "e1", "net": "e1", "x0": gap[0] + 0.3, "x1": gap[2] - 0.3, "y": bottom, "side": "bottom"},
        {"terminal": "e2", "net": "e2", "x0": re_low[0] + 0.5, "x1": re_low[0] + 3.0, "y": bottom, "side": "bottom"},
        {"terminal": "vss", "net": "vss", "x0": landing_vss[0], "x1": landing_vss[2], "y": bottom, "side": "bottom"},
        {"terminal": "nce", "net": "nce", "x0": down_nce[0], "x1": down_nce[2], "y": bottom, "side": "bottom"},
        {"terminal": "ncc", "net": "ncc", "x0": down_ncc[0], "x1": down_ncc[2], "y": bottom, "side": "bottom"},
        {"terminal": "c1", "net": "c1", "x0": c1[0], "x1": c1[2], "y": top, "side": "top"},
        {"terminal": "c2", "net": "c2", "x0": branch[0], "x1": branch[2], "y": top, "side": "top"},
        {"terminal": "ncc", "net": "ncc", "x0": landing_ncc[0], "x1": landing_ncc[2], "y": top, "side": "top"},
        {"terminal": "nce", "net": "nce", "x0": re_high[0], "x1": re_high[2], "y": top, "side": "top"},
    ]
    right = down_nce[2] + 0.5
    item = Item("core", [outer[0], bottom, right, top], access)
    item.members = [q1, q2, re1, rc1]
    item.ring = (outer, inner)
    item.shapes = shapes
    item.landings = {"nce": landing_nce, "ncc": landing_ncc, "vss": landing_vss}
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


# device rows from the bottom up; the core takes R_E1 and R_C1 of group cell, and group mim forms the arrays
ROW_ORDER = ["bias", "follower", "trim", "ladder", "core", "output"]


def group_sequences(design, items, pins, library):
    """Split the devices by group into row sequences, with a tap after every HBT."""
    groups = {}
    for device in design["devices"]:
        groups.setdefault(device["group"], []).append(device)

    sequences = []
    taps = 0
    for group in ROW_ORDER:
        devices = groups.get(group, [])
        if not devices:
            continue
        sequence = []
        if group == "core":
            sequence.append(core_item(items, pins))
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
    nets = sorted({s["net"] for s in channel.stubs}, key=lambda n: (kind_of(n) != "supply", n))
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
                        key=lambda n: (kind_of(n) != "supply", n))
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
                        member.origin = (snap(origin[0] + member.origin[0]), snap(origin[1] + member.origin[1]))
                        top_cell.add(gdstk.Reference(member.cell, member.origin))
                        layout.register(member.cell, member.origin)
                    outer, inner = entry.ring
                    draw_ring(layout, shifted(outer, origin), shifted(inner, origin))
                    for kind, layer, box in getattr(entry, "shapes", []):
                        box = shifted(box, origin)
                        if kind == "stack":
                            layout.stack(*box, *layer)
                        else:
                            layout.rect(layer, *box)
                else:
                    top_cell.add(gdstk.Reference(entry.cell, origin, x_reflection=entry.flip))
                    layout.register(entry.cell, origin, entry.flip)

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
            choices = [False, True] if entry.type in ("rppd", "npn13G2") else [False]
            best = None
            for flip in choices:
                entry.orient(flip)
                pairs = {(pad["net"], index + (pad["side"] == "top")) for pad in entry.access}
                cost = len(pairs - used)
                if best is None or cost < best[0]:
                    best = (cost, flip, pairs)
            entry.orient(best[1])
            used |= best[2]


class Banks:
    """C_E and C_C as unit arrays, C_E at the bottom, plates joined on TopMetal1 and Metal5."""

    def __init__(self, design, items, library, count):
        self.arrays = {"nce": [], "ncc": []}
        for device in design["devices"]:
            if device["group"] == "mim":
                plus = device["nets"]["PLUS"]
                if plus not in self.arrays:
                    raise SystemExit("place: MIM unit %s has its top plate on %s, not nce or ncc" % (
                        device["name"], plus))
                self.arrays[plus].append(items[device["name"]])
        for net, units in self.arrays.items():
            if not units:
                raise SystemExit("place: no MIM unit on %s" % net)
        self.count = count
        self.plates = {}
        for unit in self.arrays["nce"] + self.arrays["ncc"]:
            self.plates[unit.name] = {layer: largest(unit.cell, layer) for layer in (M5, TM1)}
        self.pitch_x = max(u.width() for u in self.all()) + BANK_GAP
        self.pitch_y = max(u.height() for u in self.all()) + BANK_GAP
        self.rows = {net: -(-len(units) // count) for net, units in self.arrays.items()}
        self.bar = 20.0
        self.base = {"nce": self.bar, "ncc": self.bar + self.rows["nce"] * self.pitch_y - BANK_GAP + BANK_SPACE}
        self.width = count * self.pitch_x - BANK_GAP
        self.height = self.base["ncc"] + self.rows["ncc"] * self.pitch_y - BANK_GAP + self.bar

    def all(self):
        return self.arrays["nce"] + self.arrays["ncc"]

    def slot(self, net, index):
        return index // self.count, index % self.count

    def draw(self, top_cell, layout, left, bottom):
        self.left, self.bottom = left, bottom
        where = {}
        for net, units in self.arrays.items():
            for index, unit in enumerate(units):
                row, column = self.slot(net, index)
                x = left + column * self.pitch_x - unit.bbox[0]
                y = bottom + self.base[net] + row * self.pitch_y - unit.bbox[1]
                unit.origin = (snap(x), snap(y))
                top_cell.add(gdstk.Reference(unit.cell, unit.origin))
                layout.register(unit.cell, unit.origin)
                where[(net, row, column)] = unit

        # join neighbouring plates across the gaps
        for (net, row, column), unit in where.items():
            for step in ((0, 1), (1, 0)):
                other = where.get((net, row + step[0], column + step[1]))
                if other is None:
                    continue
                for layer, half in ((TM1, 15.0), (M5, 25.0)):
                    a = moved(self.plates[unit.name][layer], unit.origin)
                    b = moved(self.plates[other.name][layer], other.origin)
                    if step == (0, 1):
                        middle = (a[1] + a[3]) / 2
                        layout.rect(layer, a[2] - 1.0, middle - half, b[0] + 1.0, middle + half)
                    else:
                        middle = (a[0] + a[2]) / 2
                        layout.rect(layer, middle - half, a[3] - 1.0, middle + half, b[1] + 1.0)

        # bottom plates of C_E to a vss bar below, of C_C to a vcc bar above
        x0, x1 = left, left + self.width
        low = min(moved(self.plates[u.name][M5], u.origin)[1] for u in self.arrays["nce"])
        high = max(moved(self.plates[u.name][M5], u.origin)[3] for u in self.arrays["ncc"])
        layout.rect(M5, x0, low - self.bar, x1, low)
        self.vss_bar = (x0, low - self.bar, x1, low - 3.0)
        layout.stack(*self.vss_bar, M5, TM1)
        layout.rect(M5, x0, high, x1, high + self.bar)
        self.vcc_bar = (x0, high + 3.0, x1, high + self.bar)
        layout.stack(*self.vcc_bar, M5, TM2)
        return where

    def entry(self, net, y, half):
        """The first unit's top plate of the row of the array on net that holds a strap at height y."""
        for unit in self.arrays[net]:
            plate = moved(self.plates[unit.name][TM1], unit.origin)
            if plate[1] + half + 1.0 <= y <= plate[3] - half - 1.0 and plate[0] < self.left + self.pitch_x:
                return plate
        return None


def largest(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not boxes:
        raise SystemExit("place: %s has no shape on layer %s" % (cell.name, layer))
    (x0, y0), (x1, y1) = max(boxes, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return (x0, y0, x1, y1)


def strap(layout, layer, points, width):
    """A Manhattan strap of one width through the given points."""
    half = width / 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box = (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        layout.rect(layer, *box)
        boxes.append(box)
    return boxes


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def place(design, pins, devices_gds, out_gds):
    library = {cell.name: cell for cell in gdstk.read_gds(devices_gds).cells}
    items = device_items(design, pins, library)
    for device in design["devices"]:
        items[device["name"]].type = device["type"]
    unknown = sorted({d["group"] for d in design["devices"]} - set(ROW_ORDER) - {"cell", "mim"})
    if unknown:
        raise SystemExit("place: no place in the floorplan for group %s" % ", ".join(unknown))
    sequences = group_sequences(design, items, pins, library)

    # devices on the left, the crossover arrays on the right
    device_rows = []
    for sequence, ladder, capacitors in sequences:
        device_rows.extend(wrap(sequence, ladder, ROW_WIDTH))
    column = Column(device_rows)
    print("place: %d devices in %d rows" % (len(design["devices"]), len(column.rows)))
    top_cell = gdstk.Cell(design["cell"])
    layout = Layout(top_cell)
    spines, track_boxes = column.draw(top_cell, layout, 0.0, {})
    core = next(e for row in column.rows for e in row if e.name == "core")
    landings = {net: shifted(box, core.origin) for net, box in core.landings.items()}

    # arrays of the smallest bounding box no more than 3.5:1, with a C_E row level with the nce landing
    lane_ncc = column.width + LANE_SPACE
    left = lane_ncc + LANE + LANE_SPACE + LANE
    # the nce strap hangs from the top of its landing and the ncc strap stands on its own, to keep them apart
    y_nce = landings["nce"][3] - NCE_STRAP / 2
    units = sum(1 for d in design["devices"] if d["group"] == "mim")
    best = None
    for count in range(1, units + 1):
        trial = Banks(design, items, library, count)
        unit = trial.arrays["nce"][0]
        plate = trial.plates[unit.name][TM1]
        middle = (plate[1] + plate[3]) / 2 - unit.bbox[1] + trial.base["nce"]
        for row in range(trial.rows["nce"]):
            bottom = snap(y_nce - middle - row * trial.pitch_y)
            width = left + trial.width
            height = max(column.height, bottom + trial.height) - min(0.0, bottom)
            score = (max(width, height) > ASPECT * min(width, height), width * height)
            if best is None or score < best[0]:
                best = (score, count, bottom)
    banks = Banks(design, items, library, best[1])
    bottom = best[2]
    print("place: crossover arrays at %d units a row" % best[1])
    banks.draw(top_cell, layout, left, bottom)
    routes = {}

    # nce: straight along TopMetal1 into the C_E array
    plate = banks.entry("nce", y_nce, NCE_STRAP / 2)
    routes["nce"] = strap(layout, TM1, [(landings["nce"][0] + NCE_STRAP / 2, y_nce), (plate[0] + NCE_STRAP, y_nce)],
                          NCE_STRAP)

    # ncc: up a lane beside the arrays into the lowest C_C row
    y_ncc = landings["ncc"][1] + STRAP / 2
    target = None
    for unit in banks.arrays["ncc"]:
        row_plate = moved(banks.plates[unit.name][TM1], unit.origin)
        if target is None or row_plate[1] < target[1] or (row_plate[1] == target[1] and row_plate[0] < target[0]):
            target = row_plate
    y_target = (target[1] + target[3]) / 2
    x_lane = lane_ncc + LANE / 2
    routes["ncc"] = strap(layout, TM1, [(landings["ncc"][0] + STRAP / 2, y_ncc), (x_lane, y_ncc),
                                        (x_lane, y_target), (target[0] + STRAP, y_target)], STRAP)

    # vss: the core's landing down and across to the C_E bar
    y_bar = (banks.vss_bar[1] + banks.vss_bar[3]) / 2
    x_vss = (landings["vss"][0] + landings["vss"][2]) / 2
    path = [(x_vss, (landings["vss"][1] + landings["vss"][3]) / 2), (x_vss, y_bar), (banks.vss_bar[0] + STRAP, y_bar)]
    routes["vss"] = strap(layout, TM2, path, banks.vss_bar[3] - banks.vss_bar[1])
    layout.stack(*landings["vss"], TM1, TM2)
    layout.stack(*banks.vss_bar, TM1, TM2)

    # vcc: from the top of the column's vcc spine over TopMetal2 to the C_C bar
    spine = spines.get("vcc")
    if spine is None:
        raise SystemExit("place: the device column has no vcc spine to join the C_C array")
    spine_top = max(b[3] for b in track_boxes["vcc"])
    landing_vcc = (spine[0], spine_top - 12.0, spine[1], spine_top)
    layout.stack(*landing_vcc, M3, TM2)
    y_vcc = (banks.vcc_bar[1] + banks.vcc_bar[3]) / 2
    x_vcc = (spine[0] + spine[1]) / 2
    routes["vcc"] = strap(layout, TM2, [(x_vcc, spine_top - 6.0), (x_vcc, y_vcc), (banks.vcc_bar[0] + STRAP, y_vcc)],
                          STRAP)

    # refuse straps that cross each other or a bypass capacitor's TopMetal1 plate
    for net_a, net_b in (("nce", "ncc"), ("vss", "vcc")):
        for a in routes[net_a]:
            for b in routes[net_b]:
                if overlaps(a, b, 2.0):
                    raise SystemExit("place: the %s and %s straps cross" % (net_a, net_b))
    for entry in (e for row in column.rows for e in row if e.type == "cap_cmim"):
        plate = transformed(largest(entry.cell, TM1), entry.origin, entry.flip)
        for net in ("nce", "ncc"):
            if any(overlaps(box, plate, 2.0) for box in routes[net]):
                raise SystemExit("place: the %s strap crosses the top plate of %s" % (net, entry.name))
    for net, boxes in routes.items():
        track_boxes.setdefault(net, []).extend(boxes)
    for net in ("e1", "e2", "c2"):
        track_boxes.setdefault(net, []).append(shifted(core.bbox, core.origin))

    # labels: each HBT net on the kit pin of its first HBT, so that extraction starts there
    placed = {e.name: e for row in column.rows for e in row}
    for member in core.members:
        placed[member.name] = member
    labelled = set()
    for device in design["devices"]:
        if device["type"] != "npn13G2":
            continue
        item = placed[device["name"]]
        for terminal in ("c", "b", "e"):
            net = device["nets"][terminal]
            if net in labelled:
                continue
            layer = M2 if terminal == "e" else M1
            which = {"c": "upper", "b": "lower", "e": "only"}[terminal]
            box = transformed(pin_box(pins, device["name"], layer, which), item.origin, item.flip)
            layout.rect(layer, *box)
            layout.label(layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            labelled.add(net)
    for net in ("vss", "nce", "ncc"):
        box = landings[net]
        layout.label(M3, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        labelled.add(net)
    for net in design["ports"]:
        if net in labelled:
            continue
        if net not in track_boxes:
            raise SystemExit("place: net %s has no routed metal to label" % net)
        x0, y0, x1, y1 = track_boxes[net][0]
        layout.label(M2, net, (x0 + x1) / 2, (y0 + y1) / 2)

    # move the cell's lower left corner to the origin, as the LEF abstract needs
    (bx0, by0), _ = top_cell.bounding_box()
    dx, dy = snap(-bx0), snap(-by0)
    for polygon in top_cell.polygons:
        polygon.translate(dx, dy)
    for reference in top_cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    for label in top_cell.labels:
        label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))
    for boxes in track_boxes.values():
        boxes[:] = [shifted(b, (dx, dy)) for b in boxes]

    library_out = gdstk.Library(design["cell"] + "_lib", unit=1e-6, precision=1e-9)
    for cell in top_cell.dependencies(True):
        library_out.add(cell)
    library_out.add(top_cell)
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    library_out.write_gds(out_gds)
    (bx0, by0), (bx1, by1) = top_cell.bounding_box()
    print("place: wrote %s (%.1f x %.1f um, %d nets routed)" % (out_gds, bx1 - bx0, by1 - by0, len(track_boxes)))
    return track_boxes


def transformed(box, origin, flip):
    if flip:
        box = (box[0], -box[3], box[2], -box[1])
    return shifted(box, origin)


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
