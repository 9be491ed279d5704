# ------------------------------------------------------------------------------
# qvco_core.py             layout of the QVCO core from kit PCells
# ------------------------------------------------------------------------------

import os
import sys

import pya

# ==============================================================================
# Layers
# ==============================================================================

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":  (6, 0),    "m1":    (8, 0),
    "m2":     (10, 0),  "psd":    (14, 0),  "via1":  (19, 0),   "via2":  (29, 0),
    "m3":     (30, 0),  "nwell":  (31, 0),  "tgo":   (44, 0),   "via3":  (49, 0),
    "m4":     (50, 0),  "via4":   (66, 0),  "m5":    (67, 0),   "tv1":   (125, 0),
    "tm1":    (126, 0), "tv2":    (133, 0), "tm2":   (134, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2),
              "tm1": (126, 2), "tm2": (134, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "tv1", "tm1": "tv2"}

# cut size, cut space, enclosure below, enclosure above, least pad of the upper metal
CUT_RULES = {
    "via1": (0.19, 0.22, 0.05, 0.05, 0.70),
    "via2": (0.19, 0.22, 0.05, 0.05, 0.70),
    "via3": (0.19, 0.22, 0.05, 0.05, 0.70),
    "via4": (0.19, 0.22, 0.05, 0.05, 0.70),
    "tv1":  (0.42, 0.42, 0.10, 0.42, 1.64),
    "tv2":  (0.90, 1.06, 0.50, 0.50, 2.00),
}
LEAST_PAD = {"m1": 0.3, "m2": 0.7, "m3": 0.7, "m4": 0.7, "m5": 0.7, "tm1": 1.64, "tm2": 2.0}
WIDTH = {"m1": 0.30, "m2": 0.40, "m3": 0.40, "m4": 0.40, "m5": 0.40, "tm1": 1.64, "tm2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
PIN = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}

failures = []


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200.0


# ==============================================================================
# Shapes
# ==============================================================================

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def hwire(cell, layer, x1, x2, y, width=None):
    half = (width or WIDTH[layer]) / 2
    return rect(cell, layer, x1 - half, y - half, x2 + half, y + half)


def vwire(cell, layer, x, y1, y2, width=None):
    half = (width or WIDTH[layer]) / 2
    return rect(cell, layer, x - half, y1 - half, x + half, y2 + half)


def cuts(cell, cut, x1, y1, x2, y2):
    """An array of cuts centred in a box, as many as fit."""
    size, space, _, _, _ = CUT_RULES[cut]
    columns = max(1, int((x2 - x1 + space) / (size + space)))
    rows = max(1, int((y2 - y1 + space) / (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0 = snap((x1 + x2 - width) / 2)
    y0 = snap((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


def stack(cell, x, y, low, high, width=0.7, height=0.7):
    """Vias from metal low to metal high at a point, each cut inside its pads."""
    chain = METALS[METALS.index(low):METALS.index(high) + 1]
    pads = {}
    for index, metal in enumerate(chain):
        least = LEAST_PAD[metal]
        for cut, enclosure in ((CUTS.get(metal), "below"), (CUTS.get(chain[index - 1]) if index else None, "above")):
            if cut and (enclosure == "below" and index < len(chain) - 1 or enclosure == "above"):
                size, _, below, above, _ = CUT_RULES[cut]
                least = max(least, size + 2 * (below if enclosure == "below" else above))
        pads[metal] = (max(width, least), max(height, least))
        w, h = pads[metal]
        rect(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for lower, upper in zip(chain, chain[1:]):
        cut = CUTS[lower]
        _, _, below, above, _ = CUT_RULES[cut]
        w = min(pads[lower][0] - 2 * below, pads[upper][0] - 2 * above)
        h = min(pads[lower][1] - 2 * below, pads[upper][1] - 2 * above)
        cuts(cell, cut, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(cell, layer, name, x1, y1, x2, y2):
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(PIN[layer]).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(PIN[layer]).insert(pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# ==============================================================================
# Kit PCells
# ==============================================================================

def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        failures.append("%s %s" % (name, params))
        raise RuntimeError("PCell %s did not instantiate with %s" % (name, params))
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
    parent.insert(pya.DCellInstArray(child.cell_index(), trans))
    return trans


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted([box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.merged().each())],
                  key=lambda box: (box.left, box.bottom))


class Mos:
    """An HV MOS PCell with its fingers tied: gate bar on top in M1, source
    stripes to an M1 bar below, drain stripes to an M2 bar through the middle."""

    def __init__(self, parent, kind, w, l, ng, x, y, drain_reach=(0.0, 0.0)):
        self.cell = pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
        place(parent, self.cell, x, y)
        stripes = [box.moved(x, y) for box in shapes_of(self.cell, "m1")]
        gates = [box.moved(x, y) for box in shapes_of(self.cell, "poly")]
        active = shapes_of(self.cell, "activ")[0].moved(x, y)
        self.active = active
        top = active.top
        bottom = active.bottom

        # gate bar
        rect(parent, "poly", gates[0].left, top + 0.25, gates[-1].right, top + 0.61)
        for gate in gates:
            rect(parent, "poly", gate.left, gate.top - 0.01, gate.right, top + 0.61)
            centre = snap((gate.left + gate.right) / 2)
            rect(parent, "cont", centre - 0.08, top + 0.35, centre + 0.08, top + 0.51)
        self.gate = rect(parent, "m1", gates[0].left, top + 0.30, gates[-1].right, top + 0.56)

        # source bar
        sources = stripes[0::2]
        for stripe in sources:
            rect(parent, "m1", stripe.left, bottom - 0.60, stripe.right, stripe.bottom + 0.01)
        self.source = rect(parent, "m1", sources[0].left, bottom - 0.60, sources[-1].right, bottom - 0.25)

        # drain bar
        drains = stripes[1::2]
        middle = snap((top + bottom) / 2)
        for stripe in drains:
            centre = snap((stripe.left + stripe.right) / 2)
            rect(parent, "m1", centre - 0.145, middle - 0.145, centre + 0.145, middle + 0.145)
            rect(parent, "via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        self.drain = rect(parent, "m2", drains[0].left - drain_reach[0], middle - 0.25,
                          drains[-1].right + drain_reach[1], middle + 0.25)

        # thick oxide over the bars
        rect(parent, "tgo", active.left - 0.52, bottom - 0.9, active.right + 0.52, top + 1.0)
        if kind == "pmosHV":
            rect(parent, "nwell", active.left - 0.62, bottom - 0.9, active.right + 0.62, top + 1.0)
        self.left = active.left - 0.62
        self.right = active.right + 0.62
        self.top = top + 1.0
        self.bottom = bottom - 0.9


class Cap:
    """cap_cmim: top plate on TM1 (first terminal), bottom plate on M5."""

    def __init__(self, parent, side, x, y):
        self.cell = pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side})
        place(parent, self.cell, x, y)
        self.side = side
        self.mim = (x, y, x + side, y + side)
        self.top_plate = (x + 0.46, y + 0.46, x + side - 0.46, y + side - 0.46)
        self.bottom_plate = (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)


class Res:
    """rppd drawn as an even number of upright segments in series, flipped so
    that both free ends come out on top in M1."""

    def __init__(self, parent, length, segments, x, y, width=0.5):
        each = length / segments
        self.cell = pcell("rppd", {"w": "%gu" % width, "l": "%gu" % each, "b": 0,
                                   "NumberOfSegments": segments, "SegmentSpacing": "2u"})
        trans = place(parent, self.cell, x, y + each, mirror=True)
        pins = [trans * box for box in shapes_of(self.cell, "m1")]
        ends = sorted([box for box in pins if box.width() < 1.0], key=lambda box: box.left)
        self.ends = [ends[0], ends[-1]]
        self.body = (x - 0.2, y - 0.61, x + 2.0 * (segments - 1) + width + 0.2, y + each + 0.61)


def ptap(parent, x, y, w, l):
    cell = pcell("ptap1", {"w": "%gu" % w, "l": "%gu" % l})
    place(parent, cell, x, y)
    return (x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)


def ntap(parent, x, y, w, l):
    cell = pcell("ntap1", {"w": "%gu" % w, "l": "%gu" % l})
    place(parent, cell, x, y)
    return (x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ==============================================================================
# Bank bit
# ==============================================================================

BIT_SIZES = {
    0: dict(cw=5.96, sw=32, sng=3),
    1: dict(cw=8.13, sw=60, sng=7),
    2: dict(cw=11.4, sw=118, sng=13),
    3: dict(cw=16.1, sw=235, sng=25),
    4: dict(cw=22.8, sw=470, sng=49),
}


def bank_bit(index):
    """One bit: cap, switch, cap in a row, a plate resistor under each cap.
    Returns the cell and the places of plus, minus, gate, drain and vss."""
    sizes = BIT_SIZES[index]
    cell = layout.create_cell("qvco_core_bit%d" % index)
    side = sizes["cw"]
    pins = {}

    # switch between the two caps
    switch = Mos(cell, "nmosHV", sizes["sw"], 0.45, sizes["sng"], 0.0, 0.0, drain_reach=(0.0, 3.0))
    c1 = Cap(cell, side, switch.left - 3.0 - side, switch.active.bottom)
    c2 = Cap(cell, side, switch.right + 3.0, switch.active.bottom)
    pins["plus"] = c1.top_plate
    pins["minus"] = c2.top_plate
    pins["gate"] = switch.gate

    # side_p: source bar to the left cap's plate
    sx = c1.bottom_plate[2] - 0.35
    sy = switch.source[1] + 0.175
    hwire(cell, "m1", sx, switch.source[2], sy, 0.35)
    stack(cell, sx, sy + 0.1, "m1", "m5")

    # side_n: drain bar to the right cap's plate
    dx = c2.bottom_plate[0] + 0.35
    dy = (switch.drain[1] + switch.drain[3]) / 2
    hwire(cell, "m2", switch.drain[0], dx, dy, 0.5)
    stack(cell, dx, dy, "m2", "m5")

    # plate resistors under the caps
    length = 198.0
    segments = 8
    ry = switch.bottom - 3.0 - length / segments - 0.61
    r1 = Res(cell, length, segments, c1.mim[0], ry)
    r2 = Res(cell, length, segments, c2.mim[0], ry)

    # r1 to side_p, r2 to side_n, the other ends to drain
    for res, plate in ((r1, c1), (r2, c2)):
        near = res.ends[0]
        x = (near.left + near.right) / 2
        vwire(cell, "m1", x, near.top - 0.1, plate.bottom_plate[1] - 0.5, 0.3)
        stack(cell, x, plate.bottom_plate[1] + 0.35, "m1", "m5")
        vwire(cell, "m1", x, plate.bottom_plate[1] - 0.5, plate.bottom_plate[1] + 0.35, 0.3)
    far1 = r1.ends[1]
    far2 = r2.ends[1]
    bus_y = ry + length / segments + 1.6
    for far in (far1, far2):
        x = (far.left + far.right) / 2
        vwire(cell, "m1", x, far.top - 0.1, bus_y, 0.3)
        stack(cell, x, bus_y, "m1", "m2")
    pins["drain"] = hwire(cell, "m2", (far1.left + far1.right) / 2, (far2.left + far2.right) / 2, bus_y, 0.7)

    # substrate ties under the switch
    tap = ptap(cell, switch.active.left, switch.bottom - 2.2, switch.active.right - switch.active.left, 1.0)
    pins["vss"] = tap
    return cell, pins


# ==============================================================================
# Main
# ==============================================================================

def main():
    part = globals().get("part", "core")
    out = globals().get("out", "build/layout/qvco_core.gds")
    if part.startswith("bit"):
        cell, pins = bank_bit(int(part[3:]))
        top = layout.create_cell("qvco_core_bit")
        place(top, cell, 0, 0)
        names = {"plus": "tm1", "minus": "tm1", "gate": "m1", "drain": "m2", "vss": "m1"}
        for name, layer in names.items():
            label(top, layer, name, *pins[name])
    else:
        raise SystemExit("unknown part %s" % part)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


try:
    main()
except Exception as error:
    print("qvco_core.py: %s" % error, file=sys.stderr)
    sys.exit(1)
if failures:
    sys.exit(1)
