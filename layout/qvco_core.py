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

# cut size, cut space, enclosure by the metal below, by the metal above
CUT_RULES = {
    "via1": (0.19, 0.22, 0.05, 0.05),
    "via2": (0.19, 0.22, 0.05, 0.05),
    "via3": (0.19, 0.22, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.05, 0.05),
    "tv1":  (0.42, 0.42, 0.10, 0.42),
    "tv2":  (0.90, 1.06, 0.50, 0.50),
}

# pads of at least the minimum area (M2.d and up)
LEAST_PAD = {"m1": 0.3, "m2": 0.7, "m3": 0.7, "m4": 0.7, "m5": 0.7, "tm1": 1.64, "tm2": 2.0}
WIDTH = {"m1": 0.30, "m2": 0.40, "m3": 0.40, "m4": 0.40, "m5": 0.40, "tm1": 1.64, "tm2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
PIN = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}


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
    size, space, _, _ = CUT_RULES[cut]
    columns = max(1, int((x2 - x1 + space) / (size + space)))
    rows = max(1, int((y2 - y1 + space) / (size + space)))

    # arrays over 3 by 3 need a wider space (V3.b1), so they stop at 3 by 3
    if cut.startswith("via"):
        columns = min(columns, 3)
        rows = min(rows, 3)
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
        if index < len(chain) - 1:
            size, _, below, _ = CUT_RULES[CUTS[metal]]
            least = max(least, size + 2 * below)
        if index > 0:
            size, _, _, above = CUT_RULES[CUTS[chain[index - 1]]]
            least = max(least, size + 2 * above)
        pads[metal] = (max(width, least), max(height, least))
        w, h = pads[metal]
        rect(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for lower, upper in zip(chain, chain[1:]):
        _, _, below, above = CUT_RULES[CUTS[lower]]
        w = min(pads[lower][0] - 2 * below, pads[upper][0] - 2 * above)
        h = min(pads[lower][1] - 2 * below, pads[upper][1] - 2 * above)
        cuts(cell, CUTS[lower], x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(cell, layer, name, x1, y1, x2, y2):
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(PIN[layer]).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(PIN[layer]).insert(pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# ==============================================================================
# Kit PCells
# ==============================================================================

def pcell(name, params):
    """A kit PCell variant; the run stops when the kit's library is missing or
    the PCell draws nothing, because KLayout itself goes on."""
    if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
        raise RuntimeError("library SG13_dev is not loaded (KLAYOUT_PATH)")
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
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
    stripes to an M1 bar below, drain stripes to an M2 bar through the middle.
    (x, y) is the lower left corner of the active area."""

    def __init__(self, parent, kind, w, l, ng, x, y, tap=None, drain_width=0.5):
        self.parent = parent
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
            middle = snap((gate.left + gate.right) / 2)
            rect(parent, "cont", middle - 0.08, top + 0.35, middle + 0.08, top + 0.51)
        self.gate = rect(parent, "m1", gates[0].left, top + 0.30, gates[-1].right, top + 0.56)

        # source bar
        sources = stripes[0::2]
        for stripe in sources:
            rect(parent, "m1", stripe.left, bottom - 0.60, stripe.right, stripe.bottom + 0.01)
        self.source = rect(parent, "m1", sources[0].left, bottom - 0.60, sources[-1].right, bottom - 0.25)
        self.source_y = bottom - 0.425

        # drain bar
        drains = stripes[1::2]
        self.drain_y = snap((top + bottom) / 2)
        self.drain_width = drain_width
        count = max(1, int((drain_width - 0.1 + 0.22) / 0.41))
        reach = (count * 0.41 - 0.22) / 2
        for stripe in drains:
            middle = snap((stripe.left + stripe.right) / 2)
            rect(parent, "m1", middle - 0.145, self.drain_y - reach - 0.05, middle + 0.145, self.drain_y + reach + 0.05)
            for index in range(count):
                y = snap(self.drain_y - reach + 0.095 + index * 0.41)
                rect(parent, "via1", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
        self.drain = hwire(parent, "m2", drains[0].left, drains[-1].right, self.drain_y, drain_width)

        # thick oxide over the bars
        self.left = active.left - 0.62
        self.right = active.right + 0.62
        self.top = top + 1.0
        self.bottom = bottom - 0.9
        rect(parent, "tgo", active.left - 0.52, self.bottom, active.right + 0.52, self.top)

        # body tie beside the device
        self.tap = None
        if tap is not None:
            if kind == "pmosHV":
                tx = active.left - 2.0 if tap == "left" else active.right + 1.0
                self.tap = ntap(parent, tx, bottom, 1.0, top - bottom)
                well_left = min(self.left, tx - 0.62)
                well_right = max(self.right, tx + 1.62)
                rect(parent, "nwell", well_left, self.bottom, well_right, self.top)
                self.left = min(self.left, well_left)
                self.right = max(self.right, well_right)
            else:
                tx = active.left - 2.0 if tap == "left" else active.right + 1.0
                self.tap = ptap(parent, tx, bottom, 1.0, top - bottom)
                self.left = min(self.left, tx - 0.2)
                self.right = max(self.right, tx + 1.2)
        elif kind == "pmosHV":
            rect(parent, "nwell", self.left, self.bottom, self.right, self.top)

    def gate_tab(self, height=1.1, x=None):
        """M1 up from the gate bar; returns the point for a stack on it."""
        gx = snap((self.gate[0] + self.gate[2]) / 2) if x is None else x
        top = self.active.top
        rect(self.parent, "m1", gx - 0.35, top + 0.30, gx + 0.35, top + height + 0.35)
        return gx, top + height

    def source_to(self, x):
        hwire(self.parent, "m1", min(x, self.source[0]), max(x, self.source[2]), self.source_y, 0.35)
        return x, self.source_y

    def drain_to(self, x):
        hwire(self.parent, "m2", min(x, self.drain[0]), max(x, self.drain[2]), self.drain_y, self.drain_width)
        return x, self.drain_y


class Cap:
    """cap_cmim with its lower left MIM corner at (x, y): top plate on TM1
    (first terminal), bottom plate on M5."""

    def __init__(self, parent, side, x, y):
        self.cell = pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side})
        place(parent, self.cell, x, y)
        self.mim = (x, y, x + side, y + side)
        self.top_plate = (x + 0.46, y + 0.46, x + side - 0.46, y + side - 0.46)
        self.plate = (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
        self.parent = parent

    def to_bus(self, x, half=3.0):
        """TopVia2 from the top plate up to a tank bus centred at x."""
        left = max(self.top_plate[0], x - half) + 0.5
        right = min(self.top_plate[2], x + half) - 0.5
        cuts(self.parent, "tv2", left, self.top_plate[1] + 0.5, right, self.top_plate[3] - 0.5)


class Res:
    """rppd as an even number of upright segments in series, so both free
    ends come out at the bottom in M1. (x, y) is the lower left of the body."""

    def __init__(self, parent, length, segments, x, y, width=0.5):
        each = length / segments
        pitch = max(2.0, width + 1.5)
        self.cell = pcell("rppd", {"w": "%gu" % width, "l": "%gu" % each, "b": 0,
                                   "NumberOfSegments": segments, "SegmentSpacing": "%gu" % pitch})
        place(parent, self.cell, x, y)
        pins = [box.moved(x, y) for box in shapes_of(self.cell, "m1")]
        ends = sorted([box for box in pins if box.width() < width + 0.1 and box.top < y],
                      key=lambda box: box.left)
        self.ends = [ends[0], ends[-1]]
        self.pin_y = (ends[0].bottom + ends[0].top) / 2
        self.box = (x - 0.2, y - 0.61, x + pitch * (segments - 1) + width + 0.2, y + each + 0.61)


def res_width(segments, width=0.5):
    return max(2.0, width + 1.5) * (segments - 1) + width


def ptap(parent, x, y, w, l):
    cell = pcell("ptap1", {"w": "%gu" % w, "l": "%gu" % l})
    place(parent, cell, x, y)
    return (x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)


def ntap(parent, x, y, w, l):
    cell = pcell("ntap1", {"w": "%gu" % w, "l": "%gu" % l})
    place(parent, cell, x, y)
    return (x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)


def mid(end):
    return snap((end.left + end.right) / 2)


# ==============================================================================
# One core
# ==============================================================================

BIT_SIZES = [
    dict(cw=5.96, sw=32, sng=3),
    dict(cw=8.13, sw=60, sng=7),
    dict(cw=11.4, sw=118, sng=13),
    dict(cw=16.1, sw=235, sng=25),
    dict(cw=22.8, sw=470, sng=49),
]
COLUMN = 12.0            # half the widest plate, bit 4's
GAP = 3.0                # between rows
LU_REACH = 20.0          # LU.b: every part of N+Activ within 20 um of a substrate tie
BIT_SEGMENTS = 16        # 198 um plate resistors, 12.4 um a segment


class Core:
    """Cap columns under the tank buses (plus at x = 0, minus at x = xn),
    switches and varactors between them, every port line ending at the
    right edge, where the level above joins the two cores."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.ends = {}
        self.xp = 0.0
        self.widest = 49 * 0.83 + 0.5
        self.xn = snap(2 * (COLUMN + 4.5) + self.widest)
        self.xm = snap(self.xn / 2)
        self.resistor_left = -COLUMN - 2.0 - res_width(BIT_SEGMENTS)
        self.resistor_right = self.xn + COLUMN + 2.0
        self.edge = snap(self.resistor_right + res_width(BIT_SEGMENTS) + 14.0)
        self.y = 0.0
        self.ties = []           # tie strips that the level above drops to vss

    # line ends
    def to_edge(self, name, layer, x, y, width=None):
        wire = hwire(self.cell, layer, x, self.edge, y, width)
        self.ends.setdefault(name, []).append((layer, wire))
        return wire

    # cap pair with its plate resistors
    def plate_pair(self, y0, side, length, segments, bias):
        c = self.cell
        cp = Cap(c, side, self.xp - side / 2, y0 + 0.6)
        cn = Cap(c, side, self.xn - side / 2, y0 + 0.6)
        cp.to_bus(self.xp)
        cn.to_bus(self.xn)
        rw = res_width(segments)
        rp = Res(c, length, segments, cp.plate[0] - 2.2 - rw, y0 + 0.43)
        rn = Res(c, length, segments, cn.plate[2] + 2.2, y0 + 0.43)
        for res, cap, near in ((rp, cp, rp.ends[1]), (rn, cn, rn.ends[0])):
            x = cap.plate[0] + 0.35 if res is rp else cap.plate[2] - 0.35
            hwire(c, "m1", mid(near), x, res.pin_y, 0.3)
            stack(c, x, res.pin_y, "m1", "m5")
        for far in (rp.ends[0], rn.ends[1]):
            vwire(c, "m1", mid(far), y0 - 1.0, res.pin_y, 0.3)
            stack(c, mid(far), y0 - 1.0, "m1", "m2")
        self.to_edge(bias, "m2", mid(rp.ends[0]), y0 - 1.0, 0.4)
        return cp, cn, max(cp.plate[3], rp.box[3])

    # bank bit
    def bit(self, index):
        sizes = BIT_SIZES[index]
        c = self.cell
        y0 = self.y
        side = sizes["cw"]
        cp, cn, top = self.plate_pair(y0, side, 198.0, BIT_SEGMENTS, "drain%d" % index)
        width = (sizes["sng"]) * 0.83 + 0.5
        switch = Mos(c, "nmosHV", sizes["sw"], 0.45, sizes["sng"], snap(self.xm - width / 2), y0 + 1.6)
        ptap(c, switch.active.left - 2.0, switch.active.bottom, 1.0, switch.active.height())
        ptap(c, switch.active.right + 1.0, switch.active.bottom, 1.0, switch.active.height())

        # The side ties stand 1 um off the active, so they leave the middle of
        # a switch wider than 2 (LU_REACH - 1 um) out of reach (bit 4, 41.0 um
        # of active). A tie strip runs under its source bar: its active 0.3 um
        # clear of the thick oxide (TGO.b, 0.27 um), its centre 0.1 um under
        # the row, so the M2 pad of its drop stays 0.35 um clear of the drain
        # line. The level above takes the drop down to the vss line below the core.
        if switch.active.width() / 2 + 1.0 > LU_REACH:
            if y0 != 0.0:
                raise RuntimeError("a tie strip is dropped below the core only from the lowest bit")
            ptap(c, switch.active.left, y0 - 0.6, switch.active.width(), 1.0)
            self.ties.append((snap(switch.active.center().x), y0 - 0.1))

        # side_p and side_n
        x, y = switch.source_to(cp.plate[2] - 0.35)
        stack(c, x, y, "m1", "m5")
        x, y = switch.drain_to(cn.plate[0] + 0.35)
        stack(c, x, y, "m2", "m5")

        # gate line
        x, y = switch.gate_tab()
        stack(c, x, y, "m1", "m3")
        self.to_edge("gate%d" % index, "m3", x, y)
        self.y = max(top, y + 0.5) + GAP + 1.5

    # fixed tank cap, plus to minus
    def fixed(self):
        c = self.cell
        y0 = self.y
        side = 20.3
        cap = Cap(c, side, self.xp - side / 2, y0 + 0.6)
        cap.to_bus(self.xp)
        ym = snap(y0 + 0.6 + side / 2)
        hwire(c, "m5", cap.plate[2], self.xn, ym, 2.0)
        stack(c, self.xn, ym, "m5", "tm2", 2.0, 2.0)
        self.y = cap.plate[3] + GAP + 1.5

    # varactor slices
    def slice_row(self, kind, w, ng, plate=None, gate_to=None, sd_to=None):
        """One slice a side. plate = (side, resistor length, bias) puts a
        coupling cap and its resistor in the columns. gate_to and sd_to name
        where gate and channel go: plate, common, tank or couple."""
        c = self.cell
        y0 = self.y
        top = y0
        cp = cn = None
        if plate:
            cp, cn, top = self.plate_pair(y0, plate[0], plate[1], 2, plate[2])
        width = ng * 0.83 + 0.5
        devices = []
        for sign in (-1, 1):
            if sd_to in ("plate", "tank"):
                # near its column
                x = self.xp + COLUMN + 4.0 if sign < 0 else self.xn - COLUMN - 4.0 - width
                tap = "right" if sign < 0 else "left"
            else:
                # near the spine
                x = self.xm - 2.5 - width if sign < 0 else self.xm + 2.5
                tap = "left" if sign < 0 else "right"
            device = Mos(c, kind, w, 0.45, ng, snap(x), y0 + 1.6, tap=tap)
            devices.append(device)
            column_x = self.xp if sign < 0 else self.xn
            cap = cp if sign < 0 else cn

            # gate
            gx, gy = device.gate_tab(2.5 if gate_to == "tank" else 1.1)
            if gate_to == "plate":
                stack(c, gx, gy, "m1", "m5")
                px = cap.plate[2] - 1.0 if sign < 0 else cap.plate[0] + 1.0
                hwire(c, "m5", px, gx, gy, 0.7)
                vwire(c, "m5", px, min(gy, cap.plate[3] - 1), gy, 0.7)
            elif gate_to == "common":
                stack(c, gx, gy, "m1", "m4")
                hwire(c, "m4", gx, self.xm, gy, 0.5)
                self.spine.append(gy)
            elif gate_to == "tank":
                stack(c, gx, gy, "m1", "m5")
                stack(c, gx, gy, "m5", "tm1", 1.9, 1.9)
                hwire(c, "tm1", gx, column_x, gy, 1.9)
                stack(c, column_x, gy, "tm1", "tm2", 2.0, 2.0)

            # channel
            if sd_to == "plate":
                x = cap.plate[2] - 0.35 if sign < 0 else cap.plate[0] + 0.35
                stack(c, *device.source_to(x), "m1", "m5")
                stack(c, *device.drain_to(x), "m2", "m5")
            elif sd_to == "tank":
                x = column_x
                point = device.source_to(x)
                stack(c, *point, "m1", "m5")
                stack(c, *point, "m5", "tm2", 1.9, 1.9)
                point = device.drain_to(x)
                stack(c, *point, "m2", "m5")
                stack(c, *point, "m5", "tm2", 1.9, 1.9)
            elif sd_to in ("common", "couple"):
                high = "m4" if sd_to == "common" else "m3"
                stack(c, *device.source_to(self.xm), "m1", high)
                stack(c, *device.drain_to(self.xm), "m2", high)
                if sd_to == "common":
                    self.spine += [device.source_y, device.drain_y]

            # well tie
            if kind == "pmosHV":
                tx = snap((device.tap[0] + device.tap[2]) / 2)
                ty = snap(device.active.top - 0.6)
                stack(c, tx, ty, "m1", "m3", 0.7, 0.7)
        if sd_to == "couple":
            vwire(c, "m3", self.xm, devices[1].source_y, devices[1].drain_y, 0.7)
            self.to_edge("couple", "m3", self.xm, devices[1].drain_y)
        if kind == "pmosHV":
            ty = snap(devices[0].active.top - 0.6)
            tx = snap((devices[0].tap[0] + devices[0].tap[2]) / 2)
            self.to_edge("vdd", "m3", tx, ty)
        top = max(top, devices[0].top + 1.6)
        self.y = top + GAP + 1.5

    # tuning feed and common line
    def feed(self):
        c = self.cell
        y0 = self.y
        res = Res(c, 2.0, 2, self.xm - 0.35, y0 + 1.0, width=6.0)
        near, far = res.ends
        x = self.xm
        stack(c, x, res.pin_y, "m1", "m4")
        self.spine.append(res.pin_y)
        stack(c, mid(far), res.pin_y, "m1", "m3")
        self.to_edge("vtune", "m3", mid(far), res.pin_y)
        line_y = y0 - 1.0
        stack(c, x, line_y, "m3", "m4")
        self.spine.append(line_y)
        self.to_edge("common", "m3", x, line_y)
        vwire(c, "m4", x, min(self.spine), max(self.spine), 0.7)
        self.y = res.box[3] + GAP + 1.5

    # base drive caps, the pair and the tails
    def pair(self):
        c = self.cell
        y0 = self.y
        cp, cn, top = self.plate_pair(y0, 8.2, 15.6, 2, "base_bias")

        # pair, interleaved p n n p p n n p
        yq = snap(top + GAP + 4.0)
        pitch = 7.4
        order = "pnnppnnp"
        first = snap(self.xm - pitch * (len(order) - 1) / 2)
        npn = pcell("npn13G2", {"Nx": 1})
        xs = {"p": [], "n": []}
        for index, side in enumerate(order):
            x = first + pitch * index
            place(c, npn, x, yq)
            xs[side].append(x)
            high = "m3" if side == "p" else "m4"
            reach = 2.4 if side == "p" else 3.9
            rect(c, "m1", x - 0.35, yq + 1.01, x + 0.35, yq + reach)
            stack(c, x, yq + reach - 0.35, "m1", high)
            reach = 2.4 if side == "p" else 3.4
            rect(c, "m1", x - 0.35, yq - reach, x + 0.35, yq - 1.02)
            stack(c, x, yq - reach + 0.35, "m1", high)
        ptap(c, first - 5.5, yq - 3.0, 1.0, 6.0)
        ptap(c, first + pitch * (len(order) - 1) + 4.5, yq - 3.0, 1.0, 6.0)

        # collectors to the tank buses, wide for up to 3 mA a side
        hwire(c, "m3", self.xp, xs["p"][-1], yq + 2.05, 1.2)
        stack(c, self.xp, yq + 2.05, "m3", "tm2", 2.0, 2.0)
        hwire(c, "m4", xs["n"][0], self.xn, yq + 3.55, 1.2)
        stack(c, self.xn, yq + 3.55, "m4", "tm2", 2.0, 2.0)

        # bases to the drive caps across
        hwire(c, "m3", xs["p"][0], self.xn, yq - 2.05)
        stack(c, self.xn, yq - 2.05, "m3", "m5")
        vwire(c, "m5", self.xn, cn.plate[3] - 1.0, yq - 2.05, 0.7)
        hwire(c, "m4", self.xp, xs["n"][-1], yq - 3.05)
        stack(c, self.xp, yq - 3.05, "m4", "m5")
        vwire(c, "m5", self.xp, cp.plate[3] - 1.0, yq - 3.05, 0.7)

        # emitters
        self.to_edge("tail", "m2", first - 1.0, yq, 2.0)

        # tails: band3 step, main, band4 step
        yt = snap(yq + 7.5)
        tails = [("tail_gate3", 16, 2, 3.5), ("tail_gate", 72, 8, 2.3), ("tail_gate4", 32, 4, 1.1)]
        widths = [ng * 0.88 + 0.5 for _, _, ng, _ in tails]
        x = snap(self.xm - (sum(widths) + 2 * 4.0) / 2)
        devices = []
        for (gate, w, ng, height), span in zip(tails, widths):
            device = Mos(c, "nmosHV", w, 0.5, ng, x, yt, drain_width=2.0)
            devices.append((device, gate, height))
            x = snap(x + span + 4.0)
        row_top = max(device.active.top for device, _, _ in devices)
        for device, gate, height in devices:
            gx, gy = device.gate_tab(height + row_top - device.active.top)
            stack(c, gx, gy, "m1", "m3")
            self.to_edge(gate, "m3", gx, gy)

            # drain down to the emitters, between two devices of the pair
            dx = min(xs["p"] + xs["n"], key=lambda value: abs(value + pitch / 2 - (device.drain[0] + device.drain[2]) / 2))
            dx = snap(dx + pitch / 2)
            device.drain_to(dx)
            vwire(c, "m2", dx, yq, device.drain_y, 2.0)
        left = devices[0][0]
        right = devices[-1][0]
        ptap(c, left.active.left - 3.0, yt, 1.0, left.active.height())
        ptap(c, right.active.right + 2.0, yt, 1.0, right.active.height())
        rect(c, "m1", left.active.left - 3.0, yt - 2.6, left.active.left - 2.0, yt + 1.0)
        rect(c, "m1", right.active.right + 2.0, yt - 2.6, right.active.right + 3.0, yt + 1.0)

        # source strap and ground return, wide for up to 6 mA of tail current
        rect(c, "m1", left.active.left - 3.0, yt - 2.6, right.active.right + 3.0, yt - 0.25)
        self.to_edge("vss", "m1", left.active.left - 2.9, yt - 1.6, 2.0)
        self.y = row_top + 5.0

    def build(self):
        self.spine = []
        for index in (4, 3, 2, 1, 0):
            self.bit(index)
        self.fixed()
        self.slice_row("nmosHV", 72, 8, gate_to="tank", sd_to="couple")
        self.slice_row("nmosHV", 34, 3, plate=(15.3, 6.0, "bias_d"), gate_to="plate", sd_to="common")
        self.slice_row("nmosHV", 27, 3, plate=(14.6, 6.0, "bias_c"), gate_to="plate", sd_to="common")
        self.slice_row("pmosHV", 18, 3, plate=(12.9, 7.0, "bias_b"), gate_to="common", sd_to="plate")
        self.slice_row("pmosHV", 36, 4, gate_to="common", sd_to="tank")
        self.feed()
        self.pair()
        top = self.y
        bus_bottom = -2.0
        for name, x in (("plus", self.xp), ("minus", self.xn)):
            rect(self.cell, "tm2", x - 3.0, bus_bottom, x + 3.0, top)
            self.ends[name] = [("tm2", (x - 3.0, top - 4.0, x + 3.0, top))]

        # lines of one net join on a riser short of the edge
        riser = self.edge - 2.0
        for name, ends in sorted(self.ends.items()):
            if len(ends) < 2 or name in ("plus", "minus"):
                continue
            ys = [(box[1] + box[3]) / 2 for _, box in ends]
            for layer, box in ends:
                stack(self.cell, riser, (box[1] + box[3]) / 2, layer, "m4")
            vwire(self.cell, "m4", riser, min(ys), max(ys), 0.7)
            riser -= 1.5
        return self


# ==============================================================================
# Line fields above and below the cores
# ==============================================================================

class Band:
    """M3 lines, one a net, with a row of devices beside them. Every device
    pin drops to its line on its own M4 riser; up is +1 for the band above
    the cores, whose devices sit over the lines."""

    def __init__(self, cell, nets, y, up, avoid):
        self.cell = cell
        self.up = up
        self.lines = {}
        self.reach = {}
        for index, net in enumerate(nets):
            self.lines[net] = snap(y + up * 1.2 * index)
        self.row = snap(y + up * (1.2 * len(nets) + 2.5))
        self.avoid = avoid
        self.x = None

    def touch(self, net, x):
        self.reach.setdefault(net, []).append(x)
        return self.lines[net]

    def finish(self):
        """Each line runs between its outermost taps; returns the left ends."""
        ends = {}
        for net, line_y in self.lines.items():
            xs = self.reach.get(net, [])
            left = min(xs) if xs else self.x - 3.0
            right = max(xs) if xs else self.x + 1.0
            hwire(self.cell, "m3", left, right, line_y)
            ends[net] = (left, line_y)
        return ends

    def take(self, width):
        """The next free stretch of the row, clear of the centre buses."""
        x = self.x
        for left, right in self.avoid:
            if x < right and x + width > left:
                x = right
        self.x = snap(x + width + 3.0)
        return snap(x)

    def drop(self, net, x, y, layer):
        if layer != "m4":
            low, high = sorted([layer, "m4"], key=METALS.index)
            stack(self.cell, x, y, low, high)
        line_y = self.touch(net, x)
        vwire(self.cell, "m4", x, line_y, y, 0.5)
        stack(self.cell, x, line_y, "m3", "m4")

    def mos(self, kind, w, l, ng, drain, gate, source, body):
        finger = w / ng
        pitch = l + 0.38
        width = ng * pitch + 0.4 + 6.0
        x = self.take(width)
        y = self.row + 1.6 if self.up > 0 else self.row - 1.6 - finger
        tied = source == body
        device = Mos(self.cell, kind, w, l, ng, x + 2.5, y, tap="left" if tied else "right")
        gx, gy = device.gate_tab()
        self.drop(gate, gx, gy, "m1")
        if tied:
            tx = snap((device.tap[0] + device.tap[2]) / 2)
            device.source_to(tx)
            rect(self.cell, "m1", device.tap[0], device.source_y - 0.175, device.tap[2], device.tap[1] + 0.3)
            self.drop(source, tx, snap((device.tap[1] + device.tap[3]) / 2), "m1")
            dx = snap(device.active.right + 1.5)
        else:
            sx = snap(device.active.left - 1.5)
            device.source_to(sx)
            self.drop(source, sx, device.source_y, "m1")
            dx = snap(device.tap[2] + 1.2)
        device.drain_to(dx)
        self.drop(drain, dx, device.drain_y, "m2")
        return device

    def res(self, length, first, second, width=0.5):
        segments = max(2, 2 * int((length / 25.0 + 1.999) / 2))
        each = length / segments
        span = res_width(segments, width)
        x = self.take(span + 1.0)
        y = self.row + 1.6 if self.up > 0 else self.row - 1.6 - each
        res = Res(self.cell, length, segments, x + 0.5, y, width)
        self.drop(first, mid(res.ends[0]), res.pin_y, "m1")
        self.drop(second, mid(res.ends[1]), res.pin_y, "m1")
        return res

    def cap(self, side, top_net, bottom_net):
        """Only above the cores: both plates come out below the cap."""
        x = self.take(side + 1.2)
        cap = Cap(self.cell, side, x + 0.6, self.row + 4.6)
        cx = snap(x + 0.6 + side / 2)
        low = snap(cap.plate[1] - 2.4)
        cuts(self.cell, "tv2", cx - 1.5, cap.mim[1] + 1.5, cx + 1.5, cap.mim[1] + 4.5)
        rect(self.cell, "tm2", cx - 2.0, low - 1.0, cx + 2.0, cap.mim[1] + 5.0)
        stack(self.cell, cx, low, "m4", "tm2")
        self.drop(top_net, cx, low, "m4")
        tab = snap(cap.plate[0] + 0.85)
        rect(self.cell, "m5", tab - 0.35, low, tab + 0.35, cap.plate[1] + 0.5)
        self.drop(bottom_net, tab, low, "m5")
        return cap


# ==============================================================================
# Quadrature core
# ==============================================================================

SHARED = {"bias_c": "bias_var", "bias_k_i": "bias_k", "bias_k_q": "bias_k"}
CENTRE = 110.0           # between the two cores
CROSS = 19.0             # half width of the cross-coupling caps


def side_caps(cell, band, x_inner, top, mirror):
    """Three 5 pF halves of the varactor bias caps beside a core, stacked
    down from its top."""
    sign = -1 if mirror else 1
    side = 56.6
    nets = ["bias_b", "bias_var", "bias_d"]
    ground = snap(x_inner - sign * (side + 1.2 + 15.0))
    lowest = None
    for index, net in enumerate(nets):
        mim_top = top - index * (side + 1.2 + 3.0)
        x = x_inner - sign * 0.6 - (side if not mirror else 0.0)
        cap = Cap(cell, side, snap(x), snap(mim_top - side))
        cx, cy = centre_of(cap.mim)
        outer = cap.plate[0] if not mirror else cap.plate[2]
        riser = snap(outer - sign * (3.0 + 3.0 * index))
        cuts(cell, "tv2", cx - 2.5, cy - 2.5, cx + 2.5, cy + 2.5)
        # pad 3 um either side of the centre: every cut enclosed by 0.59 um (TV2.d, 0.5 um)
        rect(cell, "tm2", min(riser - 1.0, cx - 3.0), cy - 3.0, max(riser + 1.0, cx + 3.0), cy + 3.0)
        stack(cell, riser, cy, "m4", "tm2")
        band.drop(net, riser, cy, "m4")

        # bottom plate to ground on its own tab
        tab_y = snap(cap.plate[1] + 1.0)
        hwire(cell, "m5", min(outer, ground), max(outer, ground), tab_y, 0.7)
        stack(cell, ground, tab_y, "m4", "m5")
        lowest = tab_y
    band.drop("vss", ground, lowest, "m4")


def centre_of(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def quadrature():
    top = layout.create_cell("qvco_core")
    core = Core("qvco_core_cell").build()
    edge = core.edge
    axis = snap(edge + CENTRE / 2)
    place(top, core.cell, 0.0, 0.0)
    top.insert(pya.DCellInstArray(core.cell.cell_index(),
                                  pya.DCplxTrans(1.0, 180.0, True, pya.DVector(2 * edge + CENTRE, 0.0))))

    def mirror_x(x):
        return 2 * edge + CENTRE - x

    def line_y(name):
        return [snap((box[1] + box[3]) / 2) for _, box in core.ends[name]]

    # shared lines straight across
    for name, ends in core.ends.items():
        if name in ("plus", "minus", "tail", "common", "couple"):
            continue
        for layer, box in ends:
            rect(top, layer, edge - 0.1, box[1], edge + CENTRE + 0.1, box[3])

    # ----------------------------------------------------------------------
    # cross coupling: tail of each core to the other's common and couple nodes
    # ----------------------------------------------------------------------
    y_common = line_y("common")[0]
    y_couple = line_y("couple")[0]
    y_tail = line_y("tail")[0]
    pairs = []
    for side, y_line, far in ((26.0, y_common, "common"), (36.5, y_couple, "couple")):
        upper = Cap(top, side, snap(axis - side / 2), snap(y_line + 2.6))
        lower = Cap(top, side, snap(axis - side / 2), snap(y_line - 2.6 - side))
        pairs.append((upper, lower))

        # node lines cross: I's to the lower cap, Q's to the upper
        hwire(top, "m3", edge - 0.1, axis - 5.0, y_line)
        stack(top, axis - 5.0, y_line, "m3", "m5")
        vwire(top, "m5", axis - 5.0, lower.plate[3] - 0.5, y_line, 0.7)
        hwire(top, "m3", axis + 5.0, mirror_x(edge - 0.1), y_line)
        stack(top, axis + 5.0, y_line, "m3", "m5")
        vwire(top, "m5", axis + 5.0, y_line, upper.plate[1] + 0.5, 0.7)

    # tails: I's to both upper caps, Q's to both lower ones
    for sign, caps in ((-1, [pair[0] for pair in pairs]), (1, [pair[1] for pair in pairs])):
        riser = snap(axis + sign * 17.0)
        outer = edge - 0.1 if sign < 0 else mirror_x(edge - 0.1)
        hwire(top, "m2", min(outer, riser), max(outer, riser), y_tail, 1.2)
        stack(top, riser, y_tail, "m2", "tm2")
        # both straps run to the lowest cap, so the two tails see the same strap
        lowest = min(centre_of(cap.mim)[1] for pair in pairs for cap in pair)
        vwire(top, "tm2", riser, lowest, y_tail, 3.0)
        for cap in caps:
            cx, cy = centre_of(cap.mim)
            reach = snap(axis - sign * 3.0)
            rect(top, "tm2", min(riser, reach), cy - 3.0, max(riser, reach), cy + 3.0)
            cuts(top, "tv2", max(min(riser, reach) + 1.5, cap.top_plate[0] + 0.5), cy - 2.5,
                 min(max(riser, reach) - 1.5, cap.top_plate[2] - 0.5), cy + 2.5)

    # ----------------------------------------------------------------------
    # line fields and the buses that reach them
    # ----------------------------------------------------------------------
    left_field = [snap(edge + 8.0 + 1.5 * index) for index in range(18)]
    right_field = [snap(axis + CROSS + 1.5 + 1.5 * index) for index in range(10)]
    avoid = [(left_field[0] - 2.0, left_field[-1] + 2.0), (right_field[0] - 2.0, right_field[-1] + 2.0)]

    below_nets = ["vss", "vdd", "tail_gate", "tail_gate3", "tail_gate4"]
    below_nets += ["gate%d" % bit for bit in range(5)] + ["drain%d" % bit for bit in range(5)]
    below_nets += ["band%d" % bit for bit in range(5)]
    above_nets = ["vss", "vdd", "tail_gate", "base_bias", "bias_var", "bias_d", "bias_b", "bias_k",
                  "bias_tail", "enabled", "disabled", "enable", "diode", "follow", "bias_p", "vdd_cmos"]
    below = Band(top, below_nets, -3.6, -1, avoid)
    above = Band(top, above_nets, snap(core.y + 2.8), 1, avoid)

    buses = {}
    for index, name in enumerate(["gate0", "gate1", "gate2", "gate3", "gate4", "drain0", "drain1", "drain2",
                                  "drain3", "drain4", "tail_gate3", "tail_gate4", "tail_gate", "vdd",
                                  "bias_k_i"]):
        buses[name] = left_field[index]

    # the ground bus returns both tails, so it is wide and stands apart
    buses["vss"] = snap(left_field[-1] - 0.5)
    for index, name in enumerate(["base_bias", "bias_c", "bias_d", "bias_b", "bias_k_q"]):
        buses[name] = right_field[index]
    above_buses = ("base_bias", "bias_c", "bias_d", "bias_b", "bias_k_i", "bias_k_q")
    both = ("vss", "vdd", "tail_gate")
    for name, x in buses.items():
        net = SHARED.get(name, name)
        ys = []
        width = 2.0 if name == "vss" else 0.7
        for layer, box in core.ends.get(name, []):
            y = snap((box[1] + box[3]) / 2)
            stack(top, x, y, layer, "m5", width, min(box[3] - box[1], 1.0) if layer == "m1" else 0.7)
            ys.append(y)
        bands = (below, above) if name in both else (above,) if name in above_buses else (below,)
        for band in bands:
            y = band.touch(net, x)
            stack(top, x, y, "m3", "m5", width, 0.7)
            ys.append(y)
        buses[name] = (x, ys)

    # couple bias resistors at the core edges
    for sign in (-1, 1):
        rw = res_width(2, 1.0)
        x = snap(edge + 1.5) if sign < 0 else snap(mirror_x(edge + 1.5) - rw)
        res = Res(top, 1.1, 2, x, snap(y_couple + 1.6), width=1.0)
        node, bias = (res.ends[0], res.ends[1]) if sign < 0 else (res.ends[1], res.ends[0])
        stack(top, mid(node), res.pin_y, "m1", "m3")
        vwire(top, "m3", mid(node), y_couple, res.pin_y, 0.4)
        stack(top, mid(bias), res.pin_y, "m1", "m3")
        name = "bias_k_i" if sign < 0 else "bias_k_q"
        bx, ys = buses[name]
        hwire(top, "m3", min(mid(bias), bx), max(mid(bias), bx), res.pin_y)
        stack(top, bx, res.pin_y, "m3", "m5")
        ys.append(res.pin_y)
    for name, (x, ys) in buses.items():
        vwire(top, "m5", x, min(ys), max(ys), 2.0 if name == "vss" else 0.7)

    # ----------------------------------------------------------------------
    # band controls below the cores
    # ----------------------------------------------------------------------
    below.x = -40.0
    for bit in range(5):
        below.mos("nmosHV", 1.0, 0.45, 1, "drain%d" % bit, "band%d" % bit, "vss", "vss")
        below.res(396.0, "vdd", "drain%d" % bit)
        below.mos("nmosHV", 1.0, 0.45, 1, "gate%d" % bit, "drain%d" % bit, "vss", "vss")
        below.mos("pmosHV", 2.0, 0.40, 1, "gate%d" % bit, "drain%d" % bit, "vdd", "vdd")
    for bit in (3, 4):
        below.mos("nmosHV", 2.0, 0.45, 1, "tail_gate", "gate%d" % bit, "tail_gate%d" % bit, "vss")
        below.mos("nmosHV", 2.0, 0.45, 1, "tail_gate%d" % bit, "drain%d" % bit, "vss", "vss")

    # ----------------------------------------------------------------------
    # biasing above the cores
    # ----------------------------------------------------------------------
    above.x = -40.0
    above.mos("nmosHV", 4.0, 0.5, 1, "bias_tail", "bias_tail", "vss", "vss")
    above.res(1.8, "bias_tail", "tail_gate")
    above.cap(11.0, "tail_gate", "vss")
    above.mos("nmosHV", 2.0, 0.45, 1, "enabled", "disabled", "vss", "vss")
    above.mos("pmosHV", 8.0, 0.40, 2, "enabled", "disabled", "vdd", "vdd")
    above.cap(14.0, "enabled", "tail_gate")
    above.mos("nmosHV", 2.0, 0.45, 1, "tail_gate", "disabled", "vss", "vss")
    above.mos("nmosHV", 1.0, 0.45, 1, "disabled", "enable", "vss", "vss")
    above.res(396.0, "vdd", "disabled")
    above.res(5.9, "vdd", "base_bias")
    above.res(33.4, "base_bias", "vss")
    above.cap(26.0, "base_bias", "vss")
    above.res(53.2, "bias_var", "bias_d")
    above.res(28.1, "bias_d", "diode")
    above.mos("nmosHV", 4.0, 1.0, 1, "diode", "diode", "vss", "vss")
    above.mos("nmosHV", 20.0, 1.0, 5, "follow", "diode", "vss", "vss")
    above.res(8.6, "vdd", "bias_b")
    above.res(34.0, "bias_b", "follow")
    above.mos("nmosHV", 8.0, 1.0, 2, "bias_p", "diode", "vss", "vss")
    above.mos("pmosHV", 4.0, 1.0, 1, "bias_p", "bias_p", "vdd", "vdd")
    above.mos("pmosHV", 40.0, 1.0, 4, "bias_k", "bias_p", "vdd", "vdd")
    above.mos("pmosHV", 40.0, 0.45, 4, "vss", "follow", "bias_k", "bias_k")

    # tie strips of the cores to the vss line below them
    for x, y in core.ties:
        below.drop("vss", x, y, "m1")
        below.drop("vss", mirror_x(x), y, "m1")

    # varactor bias caps beside the cores
    side_caps(top, above, core.resistor_left - 3.0, core.y - 0.4, False)
    side_caps(top, above, mirror_x(core.resistor_left - 3.0), core.y - 0.4, True)

    # ----------------------------------------------------------------------
    # ports
    # ----------------------------------------------------------------------
    for name, net in (("plus", "tank_ip"), ("minus", "tank_in")):
        box = core.ends[name][0][1]
        label(top, "tm2", net, *box)
        label(top, "tm2", net.replace("_i", "_q"), mirror_x(box[2]), box[1], mirror_x(box[0]), box[3])
    y = line_y("vtune")[0]
    label(top, "m3", "vtune", axis - 1.0, y - 0.2, axis + 1.0, y + 0.2)
    x, ys = buses["vss"]
    label(top, "m5", "vss", x - 1.0, max(ys) - 4.0, x + 1.0, max(ys))
    for band, nets in ((below, ["band%d" % bit for bit in range(5)] + ["vdd"]),
                       (above, ["enable", "bias_tail", "bias_var", "vdd_cmos"])):
        ends = band.finish()
        for net in nets:
            x, y = ends[net]
            label(top, "m3", net, x - 0.2, y - 0.2, x + 1.8, y + 0.2)
    return top


# ==============================================================================
# Main
# ==============================================================================

def main():
    part = globals().get("part", "core")
    out = globals().get("out", "build/layout/qvco_core.gds")
    if part == "cell":
        core = Core("qvco_core_cell").build()
        for name, ends in core.ends.items():
            layer, box = ends[0]
            if name in ("plus", "minus"):
                label(core.cell, layer, name, *box)
            else:
                label(core.cell, layer, name, core.edge - 1.0, box[1], core.edge, box[3])
    elif part == "core":
        quadrature()
    else:
        raise SystemExit("unknown part %s" % part)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


try:
    main()
except Exception as error:
    print("qvco_core.py: %s" % error, file=sys.stderr)
    sys.exit(1)
