# Device cells for embedded_amp
import json

import pya

UM = 1000
PCELL = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim",
         "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
STUB = 0.3
# growth of HBT and resistor pads beyond the kit's terminal strips
PAD_GROWTH = 1.0
RESISTOR_GROWTH = 0.6
# kit rule Mn.e: a Metal(n) line wider than 0.39 um keeps 0.24 um from its neighbour over a run of more
# than 1.0 um
WIDE_SPACE = 0.24


def nm(value):
    # snap to the 5 nm drawing grid
    return int(round(value * UM / 5)) * 5


def box(x0, y0, x1, y1):
    return pya.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Builder:
    def __init__(self, layout):
        self.layout = layout
        self.layers = {}

    def layer(self, number, datatype=0):
        key = (number, datatype)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(number, datatype)
        return self.layers[key]

    def rect(self, cell, key, x0, y0, x1, y1):
        cell.shapes(self.layer(*key)).insert(box(x0, y0, x1, y1))

    def vias(self, cell, key, x0, y0, x1, y1, size, space, margin):
        # fill the region with a centred via array
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
        sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                vx = round((sx + i * (size + space)) * 200) / 200
                vy = round((sy + j * (size + space)) * 200) / 200
                self.rect(cell, key, vx, vy, vx + size, vy + size)


M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
CONT, ACTIV, POLY, PSD, NWELL, TGO = (6, 0), (1, 0), (5, 0), (14, 0), (31, 0), (44, 0)


def stack(builder, cell, x0, y0, x1, y1, start):
    # drop vias from the start metal up to Metal3 over one pad
    if start == M1:
        builder.rect(cell, M1, x0, y0, x1, y1)
        builder.vias(cell, V1, x0, y0, x1, y1, 0.19, 0.22, 0.05)
    # grow short pads to the Metal2 and Metal3 minimum area
    grow = max(0.0, (0.16 / (x1 - x0) - (y1 - y0)) / 2)
    builder.rect(cell, M2, x0, y0 - grow, x1, y1 + grow)
    builder.vias(cell, V2, x0, y0, x1, y1, 0.19, 0.22, 0.05)
    builder.rect(cell, M3, x0, y0 - grow, x1, y1 + grow)


def pin_boxes(layout, cell, key):
    index = layout.find_layer(key[0], 2)
    if index is None:
        return []
    found = []
    for shape in cell.each_shape(index):
        b = shape.bbox()
        found.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
    return found


def pad_stack(builder, cell, x0, y0, x1, y1, top, upper_top=None):
    # stack Metal1 up to the given metal over one pad, with via arrays at the array pitch; upper_top
    # lowers the top edge of the vias and of the metals above Metal1
    metals, vias = (M1, M2, M3), (V1, V2)
    builder.rect(cell, M1, x0, y0, x1, y1)
    y1 = y1 if upper_top is None else min(y1, upper_top)
    for level in range(1, metals.index(top) + 1):
        builder.vias(cell, vias[level - 1], x0, y0, x1, y1, 0.19, 0.29, 0.06)
        builder.rect(cell, metals[level], x0, y0, x1, y1)


def npn(builder, wrapper, device_cell, device):
    """Pads and stubs of one HBT; returns its accesses and the top of its base pad above Metal1."""
    layout = builder.layout
    collector, base = sorted(pin_boxes(layout, device_cell, M1), key=lambda b: -b[1])
    emitter = pin_boxes(layout, device_cell, M2)[0]
    nets = device["nets"]
    access = []

    # collector pad over the upper strip, grown upwards for a wide via array
    cx0, cy0, cx1, cy1 = collector
    top = cy1 + PAD_GROWTH
    pad_stack(builder, wrapper, cx0, cy0, cx1, top, M3)
    access.append(("c", cx0, cx1, top, "top"))

    # base pad over the lower strip, grown downwards. The kit draws the emitter bar on Metal2 0.235 um
    # above the base strip, so on Metal2 and Metal3 the pad stops WIDE_SPACE below the bar
    bx0, by0, bx1, by1 = base
    ex0, ey0, ex1, ey1 = emitter
    bottom = by0 - PAD_GROWTH
    pad_top = min(by1, ey0 - WIDE_SPACE)
    if device["group"] == "core":
        # the gain core draws its own base and emitter wiring, up to the same top
        pad_stack(builder, wrapper, bx0, bottom, bx1, by1, M2, pad_top)
        return access, pad_top
    split = bx0 + 0.45 * (bx1 - bx0)
    pad_stack(builder, wrapper, bx0, bottom, bx1, by1, M2, pad_top)
    if nets["b"] == nets["c"]:
        # diode: join base and collector on Metal2 beside the strips, one access for both
        builder.rect(wrapper, M2, bx0 - 1.2, bottom, bx0 + 0.1, pad_top)
        builder.rect(wrapper, M2, bx0 - 1.2, cy0, cx0 + 0.1, top)
        builder.rect(wrapper, M2, bx0 - 1.2, bottom, bx0 - 0.3, top)
    else:
        builder.vias(wrapper, V2, bx0, bottom, split, pad_top, 0.19, 0.29, 0.06)
        builder.rect(wrapper, M3, bx0, bottom, split, pad_top)
        access.append(("b", bx0, split, bottom, "bottom"))

    # emitter through the whole bar, then down past the base pad on its right
    builder.vias(wrapper, V2, ex0, ey0, ex1, ey1, 0.19, 0.29, 0.05)
    builder.rect(wrapper, M3, ex0, ey0, ex1, ey1)
    stub = (split + 0.3, max(ex1, bx1) + 0.8)
    builder.rect(wrapper, M3, stub[0], bottom, stub[1], ey1)
    access.append(("e", stub[0], stub[1], bottom, "bottom"))
    return access, pad_top


def rppd(builder, wrapper, device_cell):
    strips = sorted(pin_boxes(builder.layout, device_cell, M1), key=lambda b: b[1])
    access = []
    for terminal, strip, side in (("1", strips[0], "bottom"), ("2", strips[1], "top")):
        inset = 0.1 if strip[2] - strip[0] > 0.6 else 0.0
        x0, x1 = strip[0] + inset, strip[2] - inset
        if side == "bottom":
            y0, y1 = strip[1] - RESISTOR_GROWTH, strip[3]
        else:
            y0, y1 = strip[1], strip[3] + RESISTOR_GROWTH
        if x1 - x0 < 0.6:
            stack(builder, wrapper, x0, y0, x1, y1, M1)
        else:
            pad_stack(builder, wrapper, x0, y0, x1, y1, M3)
        access.append((terminal, x0, x1, y0 if side == "bottom" else y1, side))
    return access


def cmim(builder, wrapper, device_cell):
    mim = device_cell.bbox()
    width = (mim.right - mim.left) / UM - 1.2
    length = (mim.top - mim.bottom) / UM - 1.2
    centre = width / 2
    access = []

    # top plate through TopVia1 onto an island beyond the bottom plate
    x0, x1 = centre - 1.2, centre + 1.2
    island = (length + 1.2, length + 2.84)
    builder.rect(wrapper, TM1, x0, length - 1.0, x1, island[1])
    builder.rect(wrapper, M5, x0, island[0], x1, island[1])
    builder.vias(wrapper, TV1, x0, island[0], x1, island[1], 0.42, 0.42, 0.57)
    for metal, via in ((M4, V4), (M3, V3)):
        builder.rect(wrapper, metal, x0, island[0], x1, island[1])
        builder.vias(wrapper, via, x0, island[0], x1, island[1], 0.19, 0.29, 0.1)
    access.append(("PLUS", x0, x1, island[0], "top"))

    # bottom plate through a Metal5 tab
    tab = (-2.4, -0.6)
    builder.rect(wrapper, M5, x0, tab[0], x1, tab[1] + 0.1)
    for metal, via in ((M4, V4), (M3, V3)):
        builder.rect(wrapper, metal, x0, tab[0], x1, tab[1])
        builder.vias(wrapper, via, x0, tab[0], x1, tab[1], 0.19, 0.29, 0.1)
    access.append(("MINUS", x0, x1, tab[1], "bottom"))
    return access


def mos(builder, wrapper, device_cell, params, pmos):
    layout = builder.layout
    strips = []
    for shape in device_cell.each_shape(layout.find_layer(8, 0)):
        b = shape.bbox()
        strips.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
    strips.sort()
    gates = []
    for shape in device_cell.each_shape(layout.find_layer(5, 0)):
        b = shape.bbox()
        gates.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
    gates.sort()
    height = strips[0][3]
    bound = device_cell.bbox()
    left, right = bound.left / UM, bound.right / UM
    access = []

    # join the gate fingers above the channel
    gy0, gy1 = gates[0][3], gates[0][3] + 0.4
    builder.rect(wrapper, POLY, gates[0][0], gy0 - 0.01, gates[-1][2], gy1)
    for gate in gates:
        gx = (gate[0] + gate[2]) / 2
        builder.rect(wrapper, CONT, gx - 0.08, gy0 + 0.12, gx + 0.08, gy0 + 0.28)
    # gate pad left of the first finger, clear of the drain stub
    xg = gates[0][0] - 0.2 - STUB / 2
    builder.rect(wrapper, M1, xg - STUB / 2, gy0 + 0.05, gates[-1][2], gy1 - 0.05)
    builder.rect(wrapper, TGO, left, bound.bottom / UM, right, gy1 + 0.4)
    stack(builder, wrapper, xg - STUB / 2, gy0 + 0.05, xg + STUB / 2, gy1 - 0.05, M1)
    access.append(("g", xg - STUB / 2, xg + STUB / 2, gy0 + 0.05, "top"))

    # join the sources below the channel
    sources = strips[0::2]
    drains = strips[1::2]
    for strip in sources:
        builder.rect(wrapper, M1, strip[0], -0.9, strip[2], 0.1)
    builder.rect(wrapper, M1, sources[0][0], -0.9, sources[-1][2], -0.5)
    xs = (sources[0][0] + sources[0][2]) / 2
    stack(builder, wrapper, xs - STUB / 2, -0.9, xs + STUB / 2, -0.5, M1)
    access.append(("s", xs - STUB / 2, xs + STUB / 2, -0.5, "bottom"))

    # join the drains on Metal2 near the top
    dy0, dy1 = height - 0.45, height - 0.15
    for strip in drains:
        xm = (strip[0] + strip[2]) / 2
        builder.rect(wrapper, M1, xm - 0.155, dy0, xm + 0.155, dy1)
        builder.vias(wrapper, V1, xm - 0.155, dy0, xm + 0.155, dy1, 0.19, 0.22, 0.05)
    bar = [(drains[0][0] + drains[0][2]) / 2 - 0.155, (drains[-1][0] + drains[-1][2]) / 2 + 0.155]
    grow = max(0.0, (0.16 / (dy1 - dy0) - (bar[1] - bar[0])) / 2)
    builder.rect(wrapper, M2, bar[0] - grow, dy0, bar[1] + grow, dy1)
    xd = (drains[-1][0] + drains[-1][2]) / 2
    builder.rect(wrapper, M3, xd - STUB / 2, dy0, xd + STUB / 2, dy1)
    builder.vias(wrapper, V2, xd - STUB / 2, dy0, xd + STUB / 2, dy1, 0.19, 0.22, 0.05)
    access.append(("d", xd - STUB / 2, xd + STUB / 2, dy0, "top"))

    # body taps: one beside an NMOS, one at each end of a PMOS to keep within LU.a
    tap_name = "ntap1" if pmos else "ptap1"
    size = "1u" if pmos else "0.78u"
    tap = layout.create_cell(tap_name, "SG13_dev", {"w": size, "l": size})
    tap_metal = pin_boxes(layout, tap, M1)[0]
    places = [right + 0.4, left - 1.4] if pmos else [right + 0.6]
    for tx in places:
        wrapper.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(nm(tx), 0)))
        xt = tx + (tap_metal[0] + tap_metal[2]) / 2
        stack(builder, wrapper, xt - STUB / 2, tap_metal[1], xt + STUB / 2, tap_metal[3], M1)
        access.append(("b", xt - STUB / 2, xt + STUB / 2, tap_metal[1], "bottom"))

    # NWell reaches 1 um past the taps' nBuLay, because the deck grows nBuLay from NWell (NBL.a)
    if pmos:
        builder.rect(wrapper, NWELL, min(places) - 1.24, -1.3, max(places) + 2.24, gy1 + 0.4)
    return access


def pcell_params(device):
    params = device["params"]
    if device["type"] == "npn13G2":
        return {"Nx": int(params.get("Nx", 1))}
    if device["type"] == "rppd":
        return {"w": params["w"], "l": params["l"], "b": int(params.get("b", 0))}
    if device["type"] == "cap_cmim":
        return {"w": params["w"], "l": params["l"]}
    return {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}


def build(devices_path, gds_path, pins_path):
    with open(devices_path) as handle:
        design = json.load(handle)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    builder = Builder(layout)
    report = {}

    for device in design["devices"]:
        kind = device["type"]
        if kind not in PCELL:
            raise SystemExit("pcells: unknown device type %s for %s" % (kind, device["name"]))
        variant = layout.create_cell(PCELL[kind], "SG13_dev", pcell_params(device))
        if variant is None or variant.bbox().empty():
            raise SystemExit("pcells: SG13_dev gave no %s for %s" % (PCELL[kind], device["name"]))
        wrapper = layout.create_cell("dev_" + device["name"])
        wrapper.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        extra = {}
        if kind == "npn13G2":
            access, extra["base_pad_top"] = npn(builder, wrapper, variant, device)
        elif kind == "rppd":
            access = rppd(builder, wrapper, variant)
        elif kind == "cap_cmim" and device["group"] == "mim":
            # units of the crossover arrays are joined on their own plates
            access = []
        elif kind == "cap_cmim":
            access = cmim(builder, wrapper, variant)
        else:
            access = mos(builder, wrapper, variant, device["params"], kind == "sg13_hv_pmos")
        bound = wrapper.bbox()
        pins = []
        for key in (M1, M2):
            for b in pin_boxes(layout, variant, key):
                pins.append({"layer": list(key), "box": list(b), "terminal": None})
        report[device["name"]] = {
            "cell": wrapper.name,
            "bbox": [bound.left / UM, bound.bottom / UM, bound.right / UM, bound.top / UM],
            "pins": pins,
            "access": [{"terminal": t, "layer": list(M3), "x0": x0, "x1": x1, "y": y, "side": side}
                       for t, x0, x1, y, side in access],
            **extra,
        }

    # substrate tap placed beside each HBT
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    wrapper = layout.create_cell("tap_ptap")
    wrapper.insert(pya.CellInstArray(tap.cell_index(), pya.Trans()))
    tap_metal = pin_boxes(layout, tap, M1)[0]
    xt = (tap_metal[0] + tap_metal[2]) / 2
    stack(builder, wrapper, xt - STUB / 2, tap_metal[1], xt + STUB / 2, tap_metal[3], M1)
    bound = wrapper.bbox()
    report["_ptap"] = {
        "cell": wrapper.name,
        "bbox": [bound.left / UM, bound.bottom / UM, bound.right / UM, bound.top / UM],
        "pins": [],
        "access": [{"terminal": "sub", "layer": list(M3), "x0": xt - STUB / 2, "x1": xt + STUB / 2,
                    "y": tap_metal[1], "side": "top"}],
    }

    # flatten the kit cells into each wrapper so the GDS is self-contained
    for name, entry in report.items():
        layout.cell(entry["cell"]).flatten(True)
    for cell in list(layout.each_cell()):
        if not cell.name.startswith(("dev_", "tap_")) and cell.parent_cells() == 0:
            layout.delete_cell(cell.cell_index())
    layout.write(gds_path)
    with open(pins_path, "w") as handle:
        json.dump(report, handle, indent=1)
    print("pcells: wrote %d device cells to %s" % (len(report), gds_path))


build(devices, out, pins)  # noqa: F821 (set by klayout -rd)
