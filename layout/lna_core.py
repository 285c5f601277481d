#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True
if "PDK_ROOT" not in os.environ:
    sys.exit("error: PDK_ROOT is not set, so the kit's PCells cannot be found")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TEXT": (63, 0),
}
PIN_PURPOSE = 2
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

# Cut between METALS[i] and METALS[i + 1]: layer, size, space, enclosure below, enclosure above.
# Via spaces are those of arrays (V1.b1, Vn.b1), so any array size is legal.
CUTS = [
    ((19, 0), 0.19, 0.29, 0.05, 0.05),
    ((29, 0), 0.19, 0.29, 0.05, 0.05),
    ((49, 0), 0.19, 0.29, 0.05, 0.05),
    ((66, 0), 0.19, 0.29, 0.05, 0.05),
    ((125, 0), 0.42, 0.42, 0.10, 0.42),
]

GRID = 0.005
MIN_AREA = 0.15  # above M2.d to M5.d
NPN_PITCH = 7.11  # pSD height of an npn13G2, so neighbours in a column share pSD


def snap(value):
    """Onto the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class DrawError(Exception):
    pass


class Cell:
    def __init__(self, layout, name, labelled=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.labelled = labelled
        self.labels = []
        self.placed = []

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, layer, shape):
        if layer in MIN_WIDTH and min(shape.width(), shape.height()) < MIN_WIDTH[layer] - 1e-9:
            raise DrawError(f"{self.name}: {layer} {shape} is narrower than {MIN_WIDTH[layer]} um")
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    # DEVICES
    def place(self, device, x, y):
        trans = db.DCplxTrans(1.0, 0.0, False, x, y)

        # MIMs may lie over devices, but never over each other, nor devices over devices
        level = "top" in device.terminals
        outline = device.bbox.transformed(trans).enlarged(-0.001, -0.001)
        for other_level, other in self.placed:
            if other_level == level and outline.overlaps(other):
                raise DrawError(f"{self.name}: {device.cell.name} at {outline} overlaps {other}")
        self.placed.append((level, outline))
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        return {name: (layer, shape.transformed(trans)) for name, (layer, shape) in device.terminals.items()}

    # VIAS
    def stack(self, shape, lower, upper):
        """Cuts and pads from metal lower up to metal upper, all over one box."""
        low, high = METALS.index(lower), METALS.index(upper)
        for level in range(min(low, high), max(low, high)):
            layer, size, space, below, above = CUTS[level]
            self.cuts(shape, layer, size, space, max(below, above))
        pad = shape
        if pad.area() < MIN_AREA:
            grow = (MIN_AREA / min(pad.width(), pad.height()) - max(pad.width(), pad.height())) / 2
            grow = snap(grow + GRID)
            pad = pad.enlarged(grow, 0) if pad.width() >= pad.height() else pad.enlarged(0, grow)
        for level in range(min(low, high), max(low, high) + 1):
            self.rect(METALS[level], pad if level > 0 else shape)

    def cuts(self, shape, layer, size, space, enclosure):
        # A thin bar takes one row with the least side enclosure (V1.c, Vn.c), as
        # long as the ends keep the full one (V1.c1, Vn.c1).
        counts = []
        for extent, across in ((shape.width(), shape.height()), (shape.height(), shape.width())):
            count = math.floor((extent - 2 * enclosure + space) / (size + space) + 1e-9)
            if count < 1 and size < 0.4 and extent >= size + 0.02 and across >= size + 2 * enclosure:
                count = 1
            if count < 1:
                raise DrawError(f"{self.name}: no room for a {size} um cut in {shape}")
            counts.append(count)
        nx, ny = counts
        x0 = snap(shape.center().x - (nx * size + (nx - 1) * space) / 2)
        y0 = snap(shape.center().y - (ny * size + (ny - 1) * space) / 2)
        shapes = self.cell.shapes(self.layout.layer(*layer))
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * (size + space))
                y = snap(y0 + j * (size + space))
                shapes.insert(db.DBox(x, y, x + size, y + size))

    # BLOCKS AND LABELS
    def instance(self, block, x, y, names):
        """A block placed unturned, with its labels lifted to this cell under new names.
        Labels left out of names are not lifted, so no two nets share one."""
        trans = db.DCplxTrans(1.0, 0.0, False, x, y)
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), trans))
        for net, metal, shape in block.labels:
            if net in names:
                self.label(names[net], metal, shape.transformed(trans))
        return trans

    def label(self, net, metal, shape):
        self.labels.append((net, metal, shape))
        if not self.labelled:
            return
        self.cell.shapes(self.layer(metal, PIN_PURPOSE)).insert(shape)
        self.cell.shapes(self.layer(metal, PIN_PURPOSE)).insert(db.DText(net, shape.center().x, shape.center().y))


class Device:
    """A PCell variant of SG13_dev with its terminals in its own coordinates."""

    def __init__(self, layout, pcell, **params):
        self.cell = layout.create_cell(pcell, "SG13_dev", params)
        if self.cell is None:
            raise DrawError(f"SG13_dev has no PCell {pcell}")
        self.bbox = self.cell.dbbox()
        self.terminals = {}
        named = []
        texts = [(shape.text.string, db.DPoint(shape.dtext.x, shape.dtext.y))
                 for shape in self.cell.shapes(layout.layer(*LAYERS["TEXT"])).each() if shape.is_text()]
        for metal in ("Metal1", "Metal2", "GatPoly"):
            number, _ = LAYERS[metal]
            for shape in self.cell.shapes(layout.layer(number, PIN_PURPOSE)).each():
                pin = shape.dbbox()
                name = next((text for text, point in texts
                             if pin.contains(point) and len(text) == 1), None)
                named.append((name, metal, pin))
        ends = sorted((pin.bottom, pin.left, metal, pin) for name, metal, pin in named
                      if name is None and metal != "GatPoly")
        for index, (_, _, metal, pin) in enumerate(ends):
            self.terminals[str(index + 1)] = (metal, pin)
        for name, metal, pin in named:
            if name is None and metal == "GatPoly":
                self.terminals["G"] = (metal, pin)
        for name, metal, pin in named:
            if name is not None:
                self.terminals[name] = (metal, pin)
        for plate, metal in (("bottom", "Metal5"), ("top", "TopMetal1")):
            for shape in self.cell.shapes(layout.layer(*LAYERS[metal])).each():
                self.terminals[plate] = (metal, shape.dbbox())


# DEVICE GROUPS
def npn_column(cell, device, count, x, y, emitter, collector, base):
    """Units stacked at one pitch. Emitter and collector go up to Metal3 straps, the
    base out to the left onto a Metal2 strap, all given as (left, right) from x."""
    units = [cell.place(device, x, y + k * NPN_PITCH) for k in range(count)]
    for unit in units:
        _, bar = unit["E"]
        cell.stack(box(x + emitter[0], bar.bottom, x + emitter[1], bar.top), "Metal2", "Metal3")
        _, bar = unit["C"]
        cell.stack(bar, "Metal1", "Metal2")
        cell.stack(box(max(bar.left, x + collector[0]), bar.bottom, min(bar.right, x + collector[1]), bar.top),
                   "Metal2", "Metal3")
        _, bar = unit["B"]
        cell.rect("Metal1", box(x + base[0], bar.bottom, bar.left, bar.top))
        middle = bar.center().y
        cell.stack(box(x + base[0], middle - 0.22, x + base[1], middle + 0.22), "Metal1", "Metal2")

    bottom = y + device.bbox.bottom
    top = y + (count - 1) * NPN_PITCH + device.bbox.top
    return units, bottom, top


def substrate_tie(cell, x, bottom, top, bridge=None):
    """A ptap1 strip from bottom to top with x at its left Activ edge. A bridge of pSD
    back to x = bridge merges its pSD with a device's ring, to avoid a pSD notch."""
    tie = Device(cell.layout, "ptap1", w="1u", l=f"{top - bottom - 0.06:.3f}u")
    terminals = cell.place(tie, x, bottom + 0.03)
    if bridge is not None:
        cell.rect("pSD", box(bridge, bottom, x, top))
    return terminals["1"][1]


def dummy_npn(cell, device, x, y, tie):
    """An npn13G2 with collector, base and emitter all on the substrate tie at its right."""
    unit = cell.place(device, x, y)
    for name in ("C", "B"):
        _, bar = unit[name]
        cell.rect("Metal1", box(bar.right, bar.bottom, tie.right, bar.top))
    _, emitter = unit["E"]
    middle = emitter.center().y
    cell.rect("Metal2", box(emitter.left, middle - 0.25, tie.right, middle + 0.25))
    cell.stack(box(tie.left, middle - 0.25, tie.right, middle + 0.25), "Metal1", "Metal2")


def top_plate_tab(cell, plate, mim, side, centre, lower, width=2.6):
    """TopMetal1 from a MIM top plate out past its Metal5 plate, down to metal lower."""
    reach = 0.6 + 0.6  # Metal5 margin of the MIM, then space to the landing pad
    half = width / 2
    if side == "bottom":
        pad = box(centre - half, mim.bottom - reach - width, centre + half, mim.bottom - reach)
        tab = box(centre - half, pad.bottom, centre + half, plate.bottom + 1.0)
    elif side == "top":
        pad = box(centre - half, mim.top + reach, centre + half, mim.top + reach + width)
        tab = box(centre - half, plate.top - 1.0, centre + half, pad.top)
    elif side == "left":
        pad = box(mim.left - reach - width, centre - half, mim.left - reach, centre + half)
        tab = box(pad.left, centre - half, plate.left + 1.0, centre + half)
    else:
        pad = box(mim.right + reach, centre - half, mim.right + reach + width, centre + half)
        tab = box(plate.right - 1.0, centre - half, pad.right, centre + half)
    cell.rect("TopMetal1", tab)
    cell.stack(pad, lower, "TopMetal1")
    return pad


def bottom_plate_tab(cell, plate, side, centre, lower, width=2.6):
    """Metal5 out of a MIM bottom plate, down to metal lower."""
    half = width / 2
    if side == "bottom":
        pad = box(centre - half, plate.bottom - width, centre + half, plate.bottom)
    elif side == "top":
        pad = box(centre - half, plate.top, centre + half, plate.top + width)
    elif side == "left":
        pad = box(plate.left - width, centre - half, plate.left, centre + half)
    else:
        pad = box(plate.right, centre - half, plate.right + width, centre + half)
    cell.stack(pad, lower, "Metal5")
    return pad


def mim_box(terminals):
    """The MIM itself, 0.6 um inside the Metal5 plate that the PCell draws."""
    return terminals["bottom"][1].enlarged(-0.6, -0.6)


# BLOCKS
def darlington(layout, labelled=True):
    cell = Cell(layout, "darlington", labelled)
    q1 = Device(layout, "npn13G2", Nx=2)
    q2 = Device(layout, "npn13G2", Nx=5)
    q2_x = 12.8

    # Q1 AND Q2 COLUMNS
    # Metal3 straps for the emitter (e1, e2) and collector (vc1, c2) run over each
    # column, the bases (b1, b2) leave on Metal2 to the left.
    _, bottom, top = npn_column(cell, q1, 8, 0.0, 0.0, (-0.9, 0.6), (1.75, 2.75), (-5.5, -3.5))
    npn_column(cell, q2, 8, q2_x, 0.0, (-0.9, 2.7), (5.1, 8.3), (-5.8, -3.8))
    q1_tie = substrate_tie(cell, 5.35, bottom, top, bridge=5.2)
    q2_tie = substrate_tie(cell, q2_x + 10.9, bottom, top, bridge=q2_x + 10.75)

    b1 = cell.rect("Metal2", box(-5.5, -8.0, -3.5, top - 3.0))
    e1 = cell.rect("Metal3", box(-0.9, -7.77, 0.6, top))
    vc1 = cell.rect("Metal3", box(1.75, -8.42, 2.75, top))
    b2 = cell.rect("Metal2", box(q2_x - 5.8, -6.47, q2_x - 3.8, top - 3.0))
    e2 = cell.rect("Metal3", box(q2_x - 0.9, -9.5, q2_x + 2.7, top))
    c2 = cell.rect("Metal3", box(q2_x + 5.1, bottom, q2_x + 8.3, top + 3.0))

    # BASE-EMITTER CAPACITORS OVER THE COLUMNS
    cx1 = cell.place(Device(layout, "cmim", w="10.6u", l="10.6u"), -5.8, 8.0)
    cell.stack(box(-0.9, 9.0, 0.6, 17.6), "Metal3", "Metal5")
    top_plate_tab(cell, cx1["top"][1], mim_box(cx1), "bottom", -4.5, "Metal2")
    cx2 = cell.place(Device(layout, "cmim", w="24.2u", l="24.2u"), 6.6, 8.0)
    cell.stack(box(q2_x - 0.8, 9.0, q2_x + 2.6, 31.2), "Metal3", "Metal5")
    top_plate_tab(cell, cx2["top"][1], mim_box(cx2), "bottom", 8.3, "Metal2")

    # VC1 DECOUPLING
    cvc1 = cell.place(Device(layout, "cmim", w="45u", l="45u"), -52.6, -10.0)
    pad = top_plate_tab(cell, cvc1["top"][1], mim_box(cvc1), "right", 30.7, "Metal4")
    cell.rect("Metal4", box(pad.left, 30.1, 2.75, 31.3))
    cell.stack(box(1.75, 30.1, 2.75, 31.3), "Metal3", "Metal4")
    vss_drop = bottom_plate_tab(cell, cvc1["bottom"][1], "bottom", -30.0, "Metal1")

    # RESISTORS
    re1 = cell.place(Device(layout, "rppd", w="2u", l="4.1u", b=0), -1.0, -12.0)
    cell.stack(box(-0.9, re1["2"][1].bottom, 0.6, re1["2"][1].top), "Metal1", "Metal3")
    rc1 = cell.place(Device(layout, "rppd", w="2u", l="3.45u", b=0), 2.5, -12.0)
    cell.rect("Metal3", box(1.75, rc1["2"][1].bottom, rc1["2"][1].right, rc1["2"][1].top))
    cell.stack(rc1["2"][1], "Metal1", "Metal3")
    rb2 = cell.place(Device(layout, "rsil", w="10u", l="0.5u"), q2_x - 5.8, -7.0)
    cell.stack(box(q2_x - 5.8, rb2["2"][1].bottom, q2_x - 3.8, rb2["2"][1].top), "Metal1", "Metal2")

    # SUPPLY RAILS
    vss = cell.rect("Metal1", box(vss_drop.left, -15.0, q2_tie.right, -14.0))
    vdd = cell.rect("Metal2", box(-2.0, -18.0, 6.0, -16.5))
    cell.rect("Metal1", box(re1["1"][1].left, -14.0, re1["1"][1].right, re1["1"][1].top))
    cell.stack(rc1["1"][1], "Metal1", "Metal2")
    cell.rect("Metal2", box(rc1["1"][1].left, -16.5, rc1["1"][1].right, rc1["1"][1].top))
    cell.rect("Metal1", box(vss_drop.left, -14.0, vss_drop.right, vss_drop.bottom))
    for tie in (q1_tie, q2_tie):
        cell.rect("Metal1", box(tie.left, -14.0, tie.right, tie.bottom))

    # LABELS
    cell.label("b1", "Metal2", box(b1.left, b1.bottom, b1.right, b1.bottom + 1.0))
    cell.label("e1", "Metal3", box(e1.left, e1.bottom, e1.right, e1.bottom + 0.3))
    cell.label("b2x", "Metal1", rb2["1"][1])
    cell.label("e2", "Metal3", box(e2.left, e2.bottom, e2.right, e2.bottom + 1.0))
    cell.label("c2", "Metal3", box(c2.left, c2.top - 1.0, c2.right, c2.top))
    cell.label("vdd", "Metal2", vdd)
    cell.label("vss", "Metal1", vss)
    cell.label("vc1", "Metal3", box(vc1.left, top - 1.0, vc1.right, top))
    cell.label("b2", "Metal2", box(b2.left, b2.top - 1.0, b2.right, b2.top))
    return cell



def cascode(layout, labelled=True):
    cell = Cell(layout, "cascode", labelled)
    q3 = Device(layout, "npn13G2", Nx=5)

    # Q3 COLUMN
    # Same straps as Q2, so the emitter strap (c2) meets Q2's collector strap when the
    # cell sits on the pair, 6 um to the right of Q2. Nothing else lies below.
    _, bottom, top = npn_column(cell, q3, 8, 0.0, 0.0, (-0.9, 2.7), (5.1, 8.3), (-5.8, -3.8))
    tie = substrate_tie(cell, 10.9, bottom, top, bridge=10.75)
    icb = cell.rect("Metal2", box(-5.8, bottom, -3.8, top - 3.0))
    c2 = cell.rect("Metal3", box(-0.9, -8.0, 2.7, top))
    col = cell.rect("Metal3", box(5.1, bottom, 8.3, top + 3.0))

    # BASE FEED
    rcb = cell.place(Device(layout, "rppd", w="1u", l="10.35u", b=0), -8.3, 20.0)
    feed = rcb["2"][1]
    cell.rect("Metal1", box(feed.left, feed.bottom, icb.right, feed.top))
    cell.stack(box(icb.left, feed.bottom, icb.right, feed.top), "Metal1", "Metal2")

    # DAMPED DECOUPLING
    rdec = cell.place(Device(layout, "rsil", w="4u", l="2u"), -14.0, 40.0)
    damp = rdec["2"][1]
    cell.rect("Metal1", box(damp.left, damp.bottom, icb.right, damp.top))
    cell.stack(box(icb.left, damp.bottom, icb.right, damp.top), "Metal1", "Metal2")
    cdec = cell.place(Device(layout, "cmim", w="45u", l="45u"), -62.0, 0.0)
    pad = top_plate_tab(cell, cdec["top"][1], mim_box(cdec), "right", rdec["1"][1].center().y, "Metal1")
    vcb_dec = cell.rect("Metal1", box(pad.left, rdec["1"][1].bottom, rdec["1"][1].right, rdec["1"][1].top))
    vss_drop = bottom_plate_tab(cell, cdec["bottom"][1], "bottom", -40.0, "Metal1")

    # SUPPLY RAILS
    vss = cell.rect("Metal1", box(vss_drop.left, -5.0, tie.right, -4.0))
    vdd = cell.rect("Metal2", box(-10.0, -7.5, -6.0, -6.0))
    cell.rect("Metal1", box(vss_drop.left, -4.0, vss_drop.right, vss_drop.bottom))
    cell.rect("Metal1", box(tie.left, -4.0, tie.right, tie.bottom))
    cell.stack(rcb["1"][1], "Metal1", "Metal2")
    cell.rect("Metal2", box(rcb["1"][1].left, -6.0, rcb["1"][1].right, rcb["1"][1].top))

    # LABELS
    cell.label("col", "Metal3", box(col.left, col.top - 1.0, col.right, col.top))
    cell.label("c2", "Metal3", box(c2.left, c2.bottom, c2.right, c2.bottom + 1.0))
    cell.label("icb", "Metal2", box(icb.left, icb.top - 1.0, icb.right, icb.top))
    cell.label("vdd", "Metal2", vdd)
    cell.label("vss", "Metal1", vss)
    cell.label("vcb_dec", "Metal1", vcb_dec)
    return cell


def detector(layout, labelled=True):
    cell = Cell(layout, "detector", labelled)
    follower = Device(layout, "npn13G2", Nx=1)

    # FOLLOWER COLUMN
    # Collectors (vdd) and emitters (e) on Metal3, bases (b) on Metal2 to the left. A
    # dummy unit at each end gives the eight followers the same neighbours.
    npn_column(cell, follower, 8, 0.0, NPN_PITCH, (-0.9, 0.1), (0.4, 0.9), (-5.5, -3.5))
    bottom, top = follower.bbox.bottom, 9 * NPN_PITCH + follower.bbox.top
    tie = substrate_tie(cell, 3.5, bottom, top, bridge=3.35)
    for y in (0.0, 9 * NPN_PITCH):
        dummy_npn(cell, follower, 0.0, y, tie)
    b = cell.rect("Metal2", box(-5.5, -1.5, -3.5, 56.0))
    e = cell.rect("Metal3", box(-0.9, -10.0, 0.1, 8 * NPN_PITCH + follower.bbox.top))
    cell.rect("Metal3", box(0.4, NPN_PITCH + follower.bbox.bottom, 0.9, 70.5))

    # BASE DIVIDER
    # Five equal bars side by side, joined at alternate ends: vdd, b, bot1, bot2, bot3,
    # vss. A shorted dummy bar on each side gives the outer bars the same neighbours.
    rppd = Device(layout, "rppd", w="0.5u", l="39u", b=0)
    bars = [cell.place(rppd, -8.0 - 1.5 * i, 0.0) for i in range(5)]
    for left, right, end in ((0, 1, "1"), (1, 2, "2"), (2, 3, "1"), (3, 4, "2")):
        first, second = bars[left][end][1], bars[right][end][1]
        cell.rect("Metal1", first + second)
    joint = bars[0]["1"][1]
    cell.stack(joint, "Metal1", "Metal2")
    cell.rect("Metal2", box(joint.left, joint.bottom, b.right, joint.top))

    inner = cell.place(rppd, -6.5, 0.0)
    cell.stack(inner["1"][1], "Metal1", "Metal2")
    cell.rect("Metal1", box(inner["2"][1].left, inner["2"][1].bottom, b.right, inner["2"][1].top))
    cell.stack(box(b.left, inner["2"][1].bottom, b.right, inner["2"][1].top), "Metal1", "Metal2")
    outer = cell.place(rppd, -15.5, 0.0)
    outer_end = outer["2"][1]
    cell.rect("Metal1", box(-16.5, outer_end.bottom, outer_end.right, outer_end.top))
    cell.rect("Metal1", box(-16.5, -13.0, -16.0, outer_end.top))
    cell.rect("Metal1", box(outer["1"][1].left, -13.0, outer["1"][1].right, outer["1"][1].top))

    # RF COUPLING
    cin = cell.place(Device(layout, "cmim", w="18u", l="18u"), -21.0, 38.0)
    cell.stack(box(-5.4, 39.0, -3.6, 55.0), "Metal2", "Metal5")
    rf = top_plate_tab(cell, cin["top"][1], mim_box(cin), "top", -8.0, "Metal3")

    # HOLD AND OUTPUT CAPACITORS
    # Both bottom plates are vss and share one Metal5 plate.
    chold = cell.place(Device(layout, "cmim", w="36u", l="36u"), 7.5, -2.0)
    pad = top_plate_tab(cell, chold["top"][1], mim_box(chold), "left", 20.0, "Metal4")
    cell.rect("Metal4", box(e.left, 19.4, pad.left, 20.6))
    cell.stack(box(e.left, 19.4, e.right, 20.6), "Metal3", "Metal4")
    cout = cell.place(Device(layout, "cmim", w="20u", l="20u"), 7.5, 36.0)
    cell.rect("Metal5", box(chold["bottom"][1].left, chold["bottom"][1].top,
                            cout["bottom"][1].right, cout["bottom"][1].bottom))
    vdet = top_plate_tab(cell, cout["top"][1], mim_box(cout), "top", 17.5, "Metal3")
    vss_drop = bottom_plate_tab(cell, chold["bottom"][1], "bottom", 25.0, "Metal1")

    # OUTPUT FILTER RESISTOR
    rout = cell.place(Device(layout, "rppd", w="0.5u", l="4u", b=0), 5.3, 40.0)
    cell.stack(rout["1"][1], "Metal1", "Metal4")
    cell.rect("Metal4", box(e.left, rout["1"][1].bottom - 0.3, rout["1"][1].right, rout["1"][1].top + 0.3))
    cell.stack(box(e.left, rout["1"][1].bottom - 0.3, e.right, rout["1"][1].top + 0.3), "Metal3", "Metal4")
    cell.stack(rout["2"][1], "Metal1", "Metal3")
    cell.rect("Metal3", box(rout["2"][1].left, rout["2"][1].bottom, rout["2"][1].right, 59.0))
    cell.rect("Metal3", box(rout["2"][1].left, 58.0, vdet.left, 59.0))

    # CURRENT SINK
    # The PCell leaves the gate uncontacted, so a poly head with one contact is added
    # below the device, inside its own thick-oxide region.
    sink = cell.place(Device(layout, "nmosHV", w="2u", l="1u", ng=1), -3.0, -10.0)
    gate = sink["G"][1]
    cell.rect("GatPoly", box(gate.left, gate.bottom - 0.42, gate.right, gate.bottom))
    middle = gate.center().x
    cell.rect("Cont", box(middle - 0.08, gate.bottom - 0.29, middle + 0.08, gate.bottom - 0.13))
    ndet = cell.rect("Metal1", box(middle - 0.15, gate.bottom - 0.36, middle + 0.15, gate.bottom - 0.06))
    cell.rect("ThickGateOx", box(gate.left - 0.61, gate.bottom - 0.72, gate.right + 0.61, gate.top + 0.34))
    drain, source = sink["2"][1], sink["1"][1]
    cell.rect("Metal1", box(drain.left, drain.bottom, drain.right + 1.0, drain.top))
    cell.stack(box(drain.right + 0.05, drain.bottom + 0.1, drain.right + 0.95, drain.top - 0.1), "Metal1", "Metal3")
    cell.rect("Metal1", box(source.left - 0.3, -13.0, source.right, source.top))

    # SUPPLY RAILS
    vss = cell.rect("Metal1", box(-16.5, -14.0, vss_drop.right, -13.0))
    vdd = cell.rect("Metal2", box(-8.0, 69.0, 1.5, 70.5))
    cell.stack(box(0.4, 69.0, 0.9, 70.5), "Metal2", "Metal3")
    top_end = bars[0]["2"][1]
    cell.rect("Metal1", box(top_end.left, top_end.bottom, top_end.right, 70.5))
    cell.stack(box(top_end.left, 69.0, top_end.right, 70.5), "Metal1", "Metal2")
    low_end = bars[4]["1"][1]
    cell.rect("Metal1", box(low_end.left, -13.0, low_end.right, low_end.top))
    cell.rect("Metal1", box(tie.left, -13.0, tie.right, tie.bottom))
    cell.rect("Metal1", box(vss_drop.left, -13.0, vss_drop.right, vss_drop.bottom))

    # LABELS
    cell.label("rf", "Metal3", rf)
    cell.label("vdet", "Metal3", vdet)
    cell.label("ndet", "Metal1", ndet)
    cell.label("vdd", "Metal2", vdd)
    cell.label("vss", "Metal1", vss)
    cell.label("b", "Metal2", box(b.left, b.top - 1.0, b.right, b.top))
    cell.label("e", "Metal3", box(e.left, e.bottom, e.right, e.bottom + 1.0))
    return cell


def detector_pair(layout, labelled=True):
    cell = Cell(layout, "detector_pair", labelled)
    unit = detector(layout, labelled=False)
    step = unit.cell.dbbox().width() + 2.0

    # TWO INSTANCES, ONE ORIENTATION
    names = {"in": {"rf": "det_a", "vdet": "vdet_in", "e": "xdet_in_e", "b": "xdet_in_b",
                    "ndet": "ndet", "vdd": "vdd", "vss": "vss"},
             "out": {"rf": "det_b", "vdet": "vdet_out", "e": "xdet_out_e", "b": "xdet_out_b"}}
    shifts = [cell.instance(unit, 0.0, 0.0, names["in"]), cell.instance(unit, step, 0.0, names["out"])]

    # SHARED RAILS AND SINK GATE
    ports = {net: shape for net, _, shape in unit.labels}
    vss, vdd, ndet = ports["vss"], ports["vdd"], ports["ndet"]
    cell.rect("Metal1", box(vss.right, vss.bottom, vss.left + step, vss.top))
    cell.rect("Metal2", box(vdd.right, vdd.bottom, vdd.left + step, vdd.top))
    for shift in shifts:
        cell.stack(ndet.transformed(shift), "Metal1", "Metal2")
    cell.rect("Metal2", box(ndet.left, ndet.bottom, ndet.right + step, ndet.top))
    return cell


BLOCKS = {"darlington": darlington, "cascode": cascode, "detector": detector, "detector_pair": detector_pair}


def main():
    parser = argparse.ArgumentParser(description="Draw the blocks of lna_core from SG13_dev PCells.")
    parser.add_argument("out", type=Path, help="folder for one GDS per block")
    parser.add_argument("blocks", nargs="*", metavar="block", help=f"any of {', '.join(BLOCKS)} (default all)")
    args = parser.parse_args()
    for name in args.blocks:
        if name not in BLOCKS:
            parser.error(f"no block {name}")

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.blocks or BLOCKS:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        try:
            cell = BLOCKS[name](layout)
        except DrawError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        layout.write(str(args.out / f"{name}.gds"))
        area = cell.cell.dbbox()
        print(f"{name}: {area.width():.2f} x {area.height():.2f} um, {area.area():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
