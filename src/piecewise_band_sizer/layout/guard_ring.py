# Guard ring check for the input pair
import json
import os
import sys

import gdstk

ACTIV, PSD, CONT, M1 = (1, 0), (14, 0), (6, 0), (8, 0)
DEFAULT_DEVICES = ("Q1", "Q2")
MIN_CONTACTS = 8


class RingError(Exception):
    pass


def pair_names(devices_json):
    if devices_json is None:
        return list(DEFAULT_DEVICES)
    if not os.path.isfile(devices_json):
        raise RingError("no devices file %s" % devices_json)
    with open(devices_json) as handle:
        design = json.load(handle)
    names = [d["name"] for d in design["devices"] if d.get("group") == "core"]
    if not names:
        raise RingError("%s has no device in group core" % devices_json)
    return names


def top_cell(library):
    tops = library.top_level()
    if len(tops) != 1:
        raise RingError("expected one top cell, found %d" % len(tops))
    return tops[0]


def device_boxes(top, names):
    """Find each device's bounding box from the reference to its dev_NAME cell."""
    boxes = {}
    for reference in top.references:
        cell = reference.cell
        if isinstance(cell, gdstk.Cell) and cell.name.startswith("dev_") and cell.name[4:] in names:
            (x0, y0), (x1, y1) = reference.bounding_box()
            boxes[cell.name[4:]] = (x0, y0, x1, y1)
    missing = [n for n in names if n not in boxes]
    if missing:
        raise RingError("no placed cell for %s" % ", ".join("dev_" + n for n in missing))
    return boxes


def layer(top, key):
    return top.get_polygons(layer=key[0], datatype=key[1])


def encloses(shapes, box):
    """True if the shapes keep the box's centre apart from the far outside."""
    if not shapes:
        return False
    (sx0, sy0), (sx1, sy1) = bounds(shapes)
    frame = gdstk.rectangle((min(sx0, box[0]) - 1, min(sy0, box[1]) - 1), (max(sx1, box[2]) + 1, max(sy1, box[3]) + 1))
    (fx0, fy0), (fx1, fy1) = frame.bounding_box()
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    for piece in gdstk.boolean(frame, shapes, "not"):
        if not piece.contain(centre):
            continue
        (px0, py0), (px1, py1) = piece.bounding_box()
        return px0 > fx0 and py0 > fy0 and px1 < fx1 and py1 < fy1
    return False


def bounds(shapes):
    boxes = [s.bounding_box() for s in shapes]
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


def overlaps(shape, box):
    clip = gdstk.rectangle((box[0], box[1]), (box[2], box[3]))
    return bool(gdstk.boolean(shape, clip, "and"))


def check(gds_path, devices_json=None):
    if not os.path.isfile(gds_path):
        raise RingError("no GDS %s" % gds_path)
    names = pair_names(devices_json)
    top = top_cell(gdstk.read_gds(gds_path))
    boxes = device_boxes(top, names)
    diffusion = gdstk.boolean(layer(top, ACTIV), layer(top, PSD), "and")
    metal = gdstk.boolean(layer(top, M1), [], "or")
    contacts = layer(top, CONT)

    # keep the tap rings: p+ diffusion with contacts under a closed Metal1 loop
    found = {}
    for ring in gdstk.boolean(diffusion, [], "or"):
        if any(overlaps(ring, box) for box in boxes.values()):
            continue
        inside = [c for c in contacts if all(ring.contain(p) for p in c.points)]
        if len(inside) < MIN_CONTACTS:
            continue
        cover = gdstk.boolean(metal, ring, "and")
        for name, box in boxes.items():
            if encloses([ring], box) and encloses(cover, box):
                found[name] = len(inside)
    missing = [n for n in names if n not in found]
    if missing:
        raise RingError("no closed contacted ptap ring around %s" % ", ".join(missing))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python -m piecewise_band_sizer.layout.guard_ring GDS [DEVICES_JSON]", file=sys.stderr)
        return 2
    try:
        found = check(argv[0], argv[1] if len(argv) > 1 else None)
    except RingError as error:
        print("guard_ring: FAIL: %s" % error)
        return 1
    for name, count in sorted(found.items()):
        print("guard_ring: %s enclosed by a ptap ring with %d contacts" % (name, count))
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
