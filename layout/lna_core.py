#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib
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
    "NWell": (31, 0),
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

# CURRENT RATINGS
# 11-year averages at 105 C from the kit's technology LEF and process specification
RATING = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}  # mA/um
CUT_RATING = 0.4  # mA a cut, Via1 to Via4
MARGIN = 1.5

# Worst DC branch currents in mA, from the idle bench at ff_hot on the schematic
# (signoff sim signoff/lna.toml idle --corner ff_hot --samples 0 --schematic -j 1),
# run again by hand from its deck with zero-volt sources in series with each branch.
CURRENTS = {
    "i1": 2.068,  # Q1's emitter through R_E1
    "ic1": 2.071,  # Q1's collector through R_C1
    "ib1": 0.001,  # into b1
    "ib2": 0.004,  # into b2x
    "ie2": 5.575,  # out of e2
    "ic2": 5.567,  # into col, through Q3 and Q2
    "icb": 0.261,  # through R_cb
    "vdd": 2.732,  # into the core's VDD
    "vss": 2.724,  # out of the core's VSS
    # The detectors draw only in test mode, so their supply was read from the core's
    # schematic alone at ff_hot with EN and TEST high (100 uA at ff_cold, none with TEST low).
    "vdd_det": 0.119,  # into vdd_det
}
CORE_CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "lna_core.toml"
CHECKS = {}  # what: (mA, rated mA), for every strap and cut array checked
STRAPS = {}  # port: (metals, width, length) in um, as drawn

# From the kit's technology LEF, in um and ohm per square
THICKNESS = {"Metal1": 0.40, "Metal2": 0.45, "Metal3": 0.45, "Metal4": 0.45, "Metal5": 0.45}
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}

GRID = 0.005
VIA_PITCH = 0.48  # cut and space, Via1 to Via4
MIN_AREA = 0.15  # above M2.d to M5.d
NPN_PITCH = 7.11  # pSD height of an npn13G2, so neighbours in a column share pSD
DETECTOR_RAIL = 1.5  # vdd_det on Metal2 along the top edge
DETECTOR_RAIL_SPACE = 1.0  # above the bias block

# SIZES
# Every size that the input network's tuning may move, as in design/darlington.sp,
# design/cascode.sp and design/bias.sp. Lengths are in um. LVS fails on any mismatch.
PAIR = {
    "q1": (6, 8),  # npn13G2 Nx, instances
    "q2": (5, 8),
    "q3": (5, 8),
    "cx1": None,  # cap_cmim side, None where there is none
    "cx2": 15.5,
    "cvc1": 45.0,
    "cdec": 45.0,
    "re1": (2.4, 3.34),  # rppd w, l
    "rc1": (2.0, 2.28),
    "rcb": (1.0, 10.35),
    "rb2": (10.0, 0.5),  # rsil w, l
    "rdec": (4.0, 2.0),
}
REPLICA = {
    "rhc": (1.0, 17.63),
    "roffset": (1.84, 23.0),  # in the loop bars' length
    "rloop": (2.0, 23.0),  # each of xrloop1 to xrloop3
    "re1r": (2.4, 50.27),
    "helper": 3,  # npn13G2 Nx of the eight helper units
    "rfeed": (0.5, 20.0),  # xrfeed and xrhb1 to xrhb13
    "rhb_last": 9.0,  # xrhb14
}


def snap(value):
    """Onto the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class DrawError(Exception):
    pass


def carry(what, current, metals=(), width=0.0, cuts=0):
    """Stops the drawing unless a strap of width on each of metals, or an array of
    cuts, carries MARGIN times current (mA)."""
    rating = width * sum(RATING[metal] for metal in metals) + cuts * CUT_RATING
    CHECKS[what] = (current, rating)
    if rating < MARGIN * current - 1e-9:
        raise DrawError(f"{what} is rated {rating:.2f} mA, under {MARGIN} x {current:.3f} mA")
    return rating


def pair_window():
    """Upper end of the pair_current row, which the pair's straps must carry as well."""
    if not CORE_CONFIG.is_file():
        raise DrawError(f"no {CORE_CONFIG}, so the straps cannot be held to the pair_current row")
    rows = [row for row in tomllib.loads(CORE_CONFIG.read_text()).get("spec", [])
            if row.get("name") == "pair_current"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise DrawError(f"{CORE_CONFIG} has no single pair_current row with a max")
    return float(rows[0]["max"])


def cut_grid(shape, size, space, enclosure):
    """Cuts across and along a box. A thin bar takes one row with the least side
    enclosure (V1.c, Vn.c), as long as the ends keep the full one (V1.c1, Vn.c1)."""
    counts = []
    for extent, across in ((shape.width(), shape.height()), (shape.height(), shape.width())):
        count = math.floor((extent - 2 * enclosure + space) / (size + space) + 1e-9)
        if count < 1 and size < 0.4 and extent >= size + 0.02 and across >= size + 2 * enclosure:
            count = 1
        counts.append(count)
    return counts


def cut_count(shape, lower, upper):
    """Cuts of the thinnest level of a stack over one box."""
    low, high = sorted((METALS.index(lower), METALS.index(upper)))
    counts = []
    for level in range(low, high):
        _, size, space, below, above = CUTS[level]
        nx, ny = cut_grid(shape, size, space, max(below, above))
        counts.append(nx * ny)
    return min(counts)


class Cell:
    def __init__(self, layout, name, labelled=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.labelled = labelled
        self.labels = []
        self.placed = []
        self.wires = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, layer, shape):
        if layer in MIN_WIDTH and min(shape.width(), shape.height()) < MIN_WIDTH[layer] - 1e-9:
            raise DrawError(f"{self.name}: {layer} {shape} is narrower than {MIN_WIDTH[layer]} um")
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    # DEVICES
    def place(self, device, x, y, mirror=False, tie=False):
        """Mirror turns the device upside down about its own origin. A tie may overlap
        the joining metal of the devices that it serves."""
        trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)

        # MIMs may lie over devices, but never over each other, nor devices over devices
        level = "top" in device.terminals
        outline = device.bbox.transformed(trans).enlarged(-0.001, -0.001)
        if not tie:
            for other_level, other in self.placed:
                if other_level == level and outline.overlaps(other):
                    raise DrawError(f"{self.name}: {device.cell.name} at {outline} overlaps {other}")
            self.placed.append((level, outline))
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        return {name: (layer, shape.transformed(trans)) for name, (layer, shape) in device.terminals.items()}

    # NETS
    def claim(self, net, layer, shape):
        """Metal of one net that no other net's wire may come near."""
        space = 0.25 if layer == "Metal1" else 0.3
        grown = shape.enlarged(space - 0.001, space - 0.001)
        for other_net, other in self.wires.get(layer, []):
            if other_net != net and grown.overlaps(other):
                raise DrawError(f"{self.name}: {net} on {layer} at {shape} is too near {other_net} at {other}")
        self.wires.setdefault(layer, []).append((net, shape))
        return shape

    def wire(self, net, layer, shape):
        self.claim(net, layer, shape)
        return self.rect(layer, shape)

    def via(self, net, shape, lower, upper):
        """A stack whose pads belong to one net."""
        for layer, pad in self.stack(shape, lower, upper):
            self.claim(net, layer, pad)

    def drop(self, net, terminal, x, y, width=0.5):
        """From a terminal up to Metal3 at x, then along Metal3 to height y, where it
        lands on Metal4. A terminal already on Metal3 is only extended."""
        layer, shape = terminal
        half = width / 2
        if layer != "Metal3":
            self.via(net, box(x - half, shape.bottom, x + half, shape.top), layer, "Metal3")
        self.wire(net, "Metal3", box(x - half, min(shape.bottom, y - half), x + half, max(shape.top, y + half)))
        self.via(net, box(x - half, y - half, x + half, y + half), "Metal3", "Metal4")

    def track(self, net, y, drops, width=0.5, line=0.5, reach=()):
        """Terminals, each with its x, joined by one Metal4 track of width line at
        height y, which runs on to every x in reach."""
        for terminal, x in drops:
            self.drop(net, terminal, x, y, width)
        xs = [x for _, x in drops] + list(reach)
        return self.wire(net, "Metal4", box(min(xs) - width / 2, y - line / 2, max(xs) + width / 2, y + line / 2))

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
        pads = []
        for level in range(min(low, high), max(low, high) + 1):
            pads.append((METALS[level], self.rect(METALS[level], pad if level > 0 else shape)))
        return pads

    def cuts(self, shape, layer, size, space, enclosure):
        nx, ny = cut_grid(shape, size, space, enclosure)
        if min(nx, ny) < 1:
            raise DrawError(f"{self.name}: no room for a {size} um cut in {shape}")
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

    def label_all(self, rows):
        for net, metal, shape in rows:
            self.label(net, metal, shape)

    def label(self, net, metal, shape):
        self.labels.append((net, metal, shape))
        if not self.labelled:
            return
        self.cell.shapes(self.layer(metal, PIN_PURPOSE)).insert(shape)
        self.cell.shapes(self.layer(metal, PIN_PURPOSE)).insert(db.DText(net, shape.center().x, shape.center().y))


class Mos:
    """An nmosHV or pmosHV with its fingers joined: the gates on a contacted poly bar
    below the device with a Metal1 bus (G), the even strips up to a Metal1 bar reach
    above the active (A), the odd strips onto a Metal2 bar across the middle (B). The
    three are at least span wide, so drops can land side by side."""

    def __init__(self, layout, pcell, w, l, ng, reach=0.9, span=0.0):
        # The cache below is keyed on id(layout), so the layout is held here to keep a
        # later layout from taking the same id.
        self.layout = layout
        device = Device(layout, pcell, w=w, l=l, ng=ng)
        part = Cell(layout, f"{pcell}_{w}_{l}_{ng}_{reach:.2f}_{span:.2f}".replace(".", "p"), labelled=False)
        self.cell = part.cell
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DCplxTrans()))

        def shapes(name):
            found = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
            return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()),
                          key=lambda shape: shape.left)

        strips, gates = shapes("Metal1"), shapes("GatPoly")
        height = strips[0].height()
        centre = (strips[0].left + strips[-1].right) / 2
        half = max(strips[-1].right - strips[0].left, span) / 2
        left, right = centre - half, centre + half

        # GATE HEAD
        bottom = gates[0].bottom
        bar = box(gates[0].left, bottom - 0.5, gates[-1].right, bottom)
        part.rect("GatPoly", bar)
        for gate in gates:
            part.cuts(box(gate.left, bar.bottom, gate.right, bar.top), LAYERS["Cont"], 0.16, 0.18, 0.07)
        middle = bar.center().y
        gate_bus = part.rect("Metal1", box(left, middle - 0.15, right, middle + 0.15))
        oxide = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS["ThickGateOx"]))).bbox()
        oxide = oxide.to_dtype(layout.dbu)
        part.rect("ThickGateOx", box(oxide.left, bar.bottom - 0.34, oxide.right, oxide.top))

        # EVEN STRIPS UP
        even, odd = strips[0::2], strips[1::2]
        top = height + reach
        for strip in even:
            part.rect("Metal1", box(strip.left, strip.top, strip.right, top))
        a_bar = part.rect("Metal1", box(left, top, right, top + 0.4))

        # ODD STRIPS ACROSS
        across = min(height - 0.2, 1.0)
        low, high = height / 2 - across / 2, height / 2 + across / 2
        for strip in odd:
            middle = strip.center().x
            pad = box(middle - 0.145, low, middle + 0.145, high)
            part.rect("Metal1", pad)
            part.cuts(pad, CUTS[0][0], 0.19, 0.29, 0.05)
        b_bar = part.rect("Metal2", box(min(left, strips[0].left - 0.1), low, max(right, strips[-1].right + 0.1),
                                        high))

        # Wells and implants of neighbours may overlap, so only these layers count.
        self.bbox = db.DBox()
        for name in ("Activ", "GatPoly"):
            found = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
            self.bbox += found.bbox().to_dtype(layout.dbu)
        self.terminals = {"G": ("Metal1", gate_bus), "A": ("Metal1", a_bar), "B": ("Metal2", b_bar)}
        self.strips, self.gates, self.height = strips, gates, height


MOS_CELLS = {}


def mos(layout, pcell, w, l, ng, reach=0.9, span=0.0):
    key = (id(layout), pcell, w, l, ng, round(reach, 3), round(span, 3))
    if key not in MOS_CELLS:
        MOS_CELLS[key] = Mos(layout, pcell, w, l, ng, reach, span)
    return MOS_CELLS[key]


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
def npn_column(cell, device, count, x, y, emitter, collector, base, upper="Metal3", base_upper="Metal2"):
    """Units stacked at one pitch. Emitter and collector go up to straps on Metal3 (or
    up to metal upper), the base out to the left onto a strap on Metal2 (or up to
    base_upper), all given as (left, right) from x. Returns the fewest cuts of a unit's
    emitter and collector joints as well."""
    units = [cell.place(device, x, y + k * NPN_PITCH) for k in range(count)]
    fewest = {"E": math.inf, "C": math.inf}
    for unit in units:
        _, bar = unit["E"]
        joint = box(x + emitter[0], bar.bottom, x + emitter[1], bar.top)
        cell.stack(joint, "Metal2", upper)
        fewest["E"] = min(fewest["E"], cut_count(joint, "Metal2", upper))
        _, bar = unit["C"]
        cell.stack(bar, "Metal1", "Metal2")
        joint = box(max(bar.left, x + collector[0]), bar.bottom, min(bar.right, x + collector[1]), bar.top)
        cell.stack(joint, "Metal2", upper)
        fewest["C"] = min(fewest["C"], cut_count(bar, "Metal1", "Metal2"), cut_count(joint, "Metal2", upper))
        _, bar = unit["B"]
        cell.rect("Metal1", box(x + base[0], bar.bottom, bar.left, bar.top))
        middle = bar.center().y
        cell.stack(box(x + base[0], middle - 0.22, x + base[1], middle + 0.22), "Metal1", base_upper)

    bottom = y + device.bbox.bottom
    top = y + (count - 1) * NPN_PITCH + device.bbox.top
    return units, bottom, top, fewest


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


def microns(value):
    return float(value.rstrip("u"))


DROP_PITCH = 0.85  # Metal3 drops of 0.5 um side by side


def mos_row(cell, items, x, line, tie, mirror=False, align="gate", draw_tie=True, gap=1.0, tie_end=None):
    """Devices side by side from x in one orientation, each item (name, pcell, w, l, ng,
    tied, drops), with a tie strip (ntap1 or ptap1) along the row, on to tie_end where
    a longer row shares it. Unmirrored, the gates face down and the tie lies above.
    Actives line up on their gate side or on their tie side. A tied device has its even strips on the tie. Each device gets
    room for its Metal3 drops, whose places come back under "drops"."""
    heights = [microns(w) / ng for _, _, w, _, ng, _, _ in items]
    top = max(heights)
    tie_low = top + 1.2
    sign = -1 if mirror else 1
    devices, cursor = {}, x
    for (name, pcell, w, l, ng, tied, drops), height in zip(items, heights):
        base = 0.0 if align == "gate" else top - height
        reach = tie_low + 0.2 - base - height if tied else 0.5
        device = mos(cell.layout, pcell, w, l, ng, reach, DROP_PITCH * drops)
        width = device.strips[-1].right + 0.07
        slot = max(width, DROP_PITCH * drops)
        terminals = cell.place(device, snap(cursor + (slot - width) / 2), line + sign * base, mirror=mirror)
        terminals["drops"] = [snap(cursor + (slot - DROP_PITCH * drops) / 2 + DROP_PITCH * (k + 0.5))
                              for k in range(drops)]
        devices[name] = terminals
        cursor = snap(cursor + slot + gap)
    end = snap(cursor - gap)

    # TIE, OXIDE AND WELL
    tie_bottom = line + tie_low if not mirror else line - tie_low - 1.0
    strip = None
    if draw_tie:
        tap = Device(cell.layout, tie, w=f"{max(end, tie_end or end) - x:.3f}u", l="1u")
        strip = cell.place(tap, x, tie_bottom, tie=True)["1"][1]
    cell.rect("ThickGateOx", box(x - 0.62, line - sign * 1.05, end + 0.62, line + sign * (top + 0.52)))
    if items[0][1] == "pmosHV":
        far = tie_bottom + 1.62 if not mirror else tie_bottom - 0.62
        cell.rect("NWell", box(x - 0.62, line - sign * 1.05, end + 0.62, far))
    return devices, strip, end, (tie_bottom, tie_bottom + 1.0)


def span(cell, net, layer, shapes):
    """One wire over the bounding box of shapes that share a height."""
    whole = shapes[0]
    for shape in shapes[1:]:
        whole = whole + shape
    return cell.wire(net, layer, whole)


def strap(cell, net, x, terminals, width=0.5):
    """Metal3 at x down through terminals of one net, landing on each."""
    half = width / 2
    for layer, shape in terminals:
        if layer != "Metal3":
            cell.via(net, box(x - half, shape.bottom, x + half, shape.top), layer, "Metal3")
    low = min(shape.bottom for _, shape in terminals)
    high = max(shape.top for _, shape in terminals)
    return cell.wire(net, "Metal3", box(x - half, low, x + half, high))


def rppd_bar(cell, w, l, x, y):
    return cell.place(Device(cell.layout, "rppd", w=f"{w}u", l=f"{l}u", b=0), x, y)


def short(cell, bar):
    """Both heads of a dummy bar joined on Metal2, which LVS drops."""
    low, high = bar["1"][1], bar["2"][1]
    cell.stack(low, "Metal1", "Metal2")
    cell.stack(high, "Metal1", "Metal2")
    cell.rect("Metal2", box(low.left, low.bottom, low.right, high.top))


def jumper(cell, net, pin, target, metal, target_metal, grow=0.0):
    """From a Metal1 pin along metal at the pin's height onto the strap target."""
    cell.via(net, pin, "Metal1", metal)
    low, high = pin.bottom - grow, pin.top + grow
    cell.wire(net, metal, box(min(pin.left, target.left), low, max(pin.right, target.right), high))
    cell.via(net, box(target.left, low, target.right, high), target_metal, metal)


def stacked(cell, shape, lower, upper, ends=True):
    """One strap on every metal from lower to upper, joined by cuts at both ends
    unless the units along it join them."""
    for level in range(METALS.index(lower), METALS.index(upper) + 1):
        cell.rect(METALS[level], shape)
    if not ends:
        return shape
    end = 1.0
    if shape.height() >= shape.width():
        ends = (box(shape.left, shape.bottom, shape.right, shape.bottom + end),
                box(shape.left, shape.top - end, shape.right, shape.top))
    else:
        ends = (box(shape.left, shape.bottom, shape.left + end, shape.top),
                box(shape.right - end, shape.bottom, shape.right, shape.top))
    for part in ends:
        cell.stack(part, lower, upper)
    return shape


def head_joint(cell, name, pin, outward, upper, current):
    """Cuts from a resistor head up to metal upper, one row over the head's contacts
    and one on a Metal1 tab beyond it, checked for current."""
    if outward > 0:
        joint = box(pin.left, pin.bottom, pin.right, pin.top + VIA_PITCH)
    else:
        joint = box(pin.left, pin.bottom - VIA_PITCH, pin.right, pin.top)
    cell.stack(joint, "Metal1", upper)
    carry(f"{name} cuts to {upper}", current, cuts=cut_count(joint, "Metal1", upper))

    # The tab's row draws its half through the head's own Metal1
    carry(f"{name} head edge", current / 2, ["Metal1"], pin.width())
    return joint


def lower_end(shape, depth=1.0):
    return box(shape.left, shape.bottom, shape.right, shape.bottom + depth)


def upper_end(shape, depth=1.0):
    return box(shape.left, shape.top - depth, shape.right, shape.top)


# BLOCKS
def column_straps(device):
    """Emitter and collector strap spans over a column of this npn13G2, from its origin."""
    right = device.terminals["C"][1].right - 0.025
    usable = right + 0.9
    gap = 2.4 if usable >= 8.0 else 1.15
    emitter = snap((usable - gap) * 0.53)
    if emitter < 0.6 or usable - gap - emitter < 0.6:
        raise DrawError(f"npn13G2 of {device.bbox.width():.2f} um is too narrow for two straps")
    return (-0.9, -0.9 + emitter), (-0.9 + emitter + gap, right)


def pair_plan(layout):
    """Devices, column places and heights shared by the pair and the cascode."""
    plan = {name: Device(layout, "npn13G2", Nx=PAIR[name][0]) for name in ("q1", "q2", "q3")}
    plan["q1_x"] = 0.0
    plan["q2_x"] = snap(plan["q1"].bbox.right + 7.6)
    plan["q3_x"] = snap(plan["q2_x"] + plan["q2"].bbox.right + 7.6)
    units = max(PAIR[name][1] for name in ("q1", "q2", "q3"))
    plan["bottom"] = plan["q1"].bbox.bottom
    plan["top"] = (units - 1) * NPN_PITCH + plan["q1"].bbox.top
    plan["port"] = snap(plan["bottom"] - 5.67)
    longest = max(PAIR[name][1] for name in ("re1", "rc1", "rcb", "rdec"))
    plan["rail"] = snap(plan["top"] + 1.5 + longest + 1.5)
    plan["cvc1"] = plan["rail"] + 6.0  # MIM bottoms
    plan["cdec"] = plan["cvc1"] + PAIR["cvc1"] + 5.6
    # VC1's capacitor keeps its overlap with the cascode's above it as Q1 grows
    plan["cvc1_x"] = snap(max(BASE_STRAP[0], plan["q3_x"] - 36.95))
    return plan


BASE_STRAP = (-5.8, -3.8)


def darlington(layout, labelled=True):
    cell = Cell(layout, "darlington", labelled)
    plan = pair_plan(layout)
    q1, q2, q2_x, q3_x = plan["q1"], plan["q2"], plan["q2_x"], plan["q3_x"]
    port, rail = plan["port"], plan["rail"]
    units1, units2 = PAIR["q1"][1], PAIR["q2"][1]
    i1, i2 = CURRENTS["i1"], max(CURRENTS["ie2"], pair_window())

    # Q1 AND Q2 COLUMNS
    # Emitters and collectors on straps over each column, bases on straps of Metal2
    # to Metal4 to the left. Q2's straps are doubled on Metal4. The RF straps run down
    # to the port edge.
    e1_span, vc1_span = column_straps(q1)
    e2_span, c2_span = column_straps(q2)
    _, bottom, top1, q1_cuts = npn_column(cell, q1, units1, 0.0, 0.0, e1_span, vc1_span, BASE_STRAP)
    _, _, top2, q2_cuts = npn_column(cell, q2, units2, q2_x, 0.0, e2_span, c2_span, BASE_STRAP, upper="Metal4")
    ties = [substrate_tie(cell, q1.bbox.right + 0.15, bottom, top1, bridge=q1.bbox.right),
            substrate_tie(cell, q2_x + q2.bbox.right + 0.15, bottom, top2, bridge=q2_x + q2.bbox.right)]

    b1 = stacked(cell, box(BASE_STRAP[0], port, BASE_STRAP[1], top1 - 3.0), "Metal2", "Metal4")
    e1 = cell.rect("Metal3", box(e1_span[0], port, e1_span[1], top1))
    e1_port = cell.rect("Metal3", box(e1_span[0], port, vc1_span[1], bottom - 0.6))
    e2 = stacked(cell, box(q2_x + e2_span[0], port, q2_x + e2_span[1], top2), "Metal3", "Metal4", ends=False)
    c2 = stacked(cell, box(q2_x + c2_span[0], bottom - 3.5, q2_x + c2_span[1], top2), "Metal3", "Metal4", ends=False)

    # Q2's collectors meet the cascode emitters below the columns, clear of the ports
    e3_span, _ = column_straps(plan["q3"])
    c2_join = stacked(cell, box(c2.left, bottom - 3.5, q3_x + e3_span[1], bottom - 0.3), "Metal3", "Metal4",
                      ends=False)

    # SERIES BASE RESISTOR AT THE PORT EDGE
    rb2 = cell.place(Device(layout, "rsil", w=f"{PAIR['rb2'][0]}u", l=f"{PAIR['rb2'][1]}u"),
                     q2_x + BASE_STRAP[0], bottom - 2.6)
    inner, outer = rb2["2"][1], rb2["1"][1]
    cell.stack(box(q2_x + BASE_STRAP[0], inner.bottom, q2_x + BASE_STRAP[1], inner.top), "Metal1", "Metal2")
    b2 = stacked(cell, box(q2_x + BASE_STRAP[0], inner.bottom, q2_x + BASE_STRAP[1], top2 - 3.0), "Metal2", "Metal4")
    stub_right = q2_x + e2_span[0] - 0.6
    cell.stack(box(outer.left, outer.bottom, stub_right, outer.top), "Metal1", "Metal2")
    b2x = stacked(cell, box(outer.left, port, stub_right, outer.top), "Metal2", "Metal4")

    # BASE-EMITTER CAPACITORS OVER THE COLUMNS
    # The bottom plates drop onto the emitter straps, the top plates leave on a
    # TopMetal1 tab onto the base straps. A large cx1 moves up beside cx2.
    cx2 = cell.place(Device(layout, "cmim", w=f"{PAIR['cx2']}u", l=f"{PAIR['cx2']}u"), q2_x - 6.2, 8.0)
    plate = mim_box(cx2)
    cell.stack(box(q2_x + e2_span[0] + 0.1, plate.bottom + 0.4, q2_x + e2_span[1] - 0.1, plate.top - 1.6),
               "Metal4", "Metal5")
    top_plate_tab(cell, cx2["top"][1], plate, "bottom", q2_x - 4.8, "Metal2")
    if PAIR["cx1"]:
        cx1_y = 8.0 if -5.8 + PAIR["cx1"] + 1.2 <= cx2["bottom"][1].left - 0.6 else cx2["bottom"][1].top + 5.0
        cx1 = cell.place(Device(layout, "cmim", w=f"{PAIR['cx1']}u", l=f"{PAIR['cx1']}u"), -5.8, cx1_y)
        plate = mim_box(cx1)
        cell.stack(box(e1_span[0], plate.bottom + 0.4, e1_span[1], plate.top - 1.6), "Metal3", "Metal5")
        top_plate_tab(cell, cx1["top"][1], plate, "bottom", -4.8, "Metal2")

    # EMITTER AND COLLECTOR RESISTORS ABOVE Q1
    # Each head joins its strap through two rows of cuts, the second on a tab
    # beyond the head.
    re1 = rppd_bar(cell, PAIR["re1"][0], PAIR["re1"][1], e1_span[0] + 0.2, top1 + 1.5)
    rc1 = rppd_bar(cell, PAIR["rc1"][0], PAIR["rc1"][1], vc1_span[0], top1 + 1.5)
    for name, pin in (("e1", re1["1"][1]), ("vc1", rc1["1"][1])):
        span = e1_span if name == "e1" else vc1_span
        if pin.left < span[0] or pin.right > span[1]:
            raise DrawError(f"darlington: the resistor head on {name} overhangs its strap")
    joint = head_joint(cell, "R_E1 to e1", re1["1"][1], -1, "Metal3", i1)
    cell.rect("Metal3", box(e1_span[0], top1, e1_span[1], joint.top))
    joint = head_joint(cell, "R_C1 to vc1", rc1["1"][1], -1, "Metal3", CURRENTS["ic1"])

    # SUPPLY RAILS ABOVE THE COLUMNS
    # VDD on Metal2 under VSS on Metal1, both running on into the cascode. R_E1
    # reaches VSS on Metal1 under VDD and on Metal3 over it.
    vdd = cell.rect("Metal2", box(BASE_STRAP[0], rail, q3_x + BASE_STRAP[0], rail + 1.5))
    vss = cell.rect("Metal1", box(BASE_STRAP[0], rail + 2.0, q3_x + BASE_STRAP[0], rail + 3.5))
    pin = re1["2"][1]
    joint = head_joint(cell, "R_E1 to vss", pin, 1, "Metal3", i1)
    cell.rect("Metal1", box(pin.left, pin.bottom, pin.right, vss.top))
    landing = box(pin.left, vss.bottom + 0.2, pin.right, vss.top - 0.2)
    cell.rect("Metal3", box(pin.left, joint.bottom, pin.right, landing.top))
    cell.stack(landing, "Metal3", "Metal1")
    carry("R_E1 to vss, Metal3", i1, ["Metal3"], pin.width())
    carry("R_E1 to vss, cuts at the rail", i1, cuts=cut_count(landing, "Metal3", "Metal1"))
    pin = rc1["2"][1]
    joint = head_joint(cell, "R_C1 to vdd", pin, 1, "Metal2", CURRENTS["ic1"])
    cell.rect("Metal2", box(pin.left, pin.bottom, pin.right, vdd.top))
    carry("R_C1 to vdd, Metal2", CURRENTS["ic1"], ["Metal2"], pin.width())
    for tie in ties:
        cell.rect("Metal1", box(tie.left, tie.top, tie.right, vss.top))

    # VC1 DECOUPLING ABOVE THE RAILS
    # Its bottom plate comes down onto e2 over the shortest way, a riser on Metal3
    # and Metal5 from the top of Q2's column. The core's Metal4 tracks cross the
    # riser, so its upper joint lies under the plate, above them.
    cvc1 = cell.place(Device(layout, "cmim", w=f"{PAIR['cvc1']}u", l=f"{PAIR['cvc1']}u"), plan["cvc1_x"], plan["cvc1"])
    middle = (vc1_span[0] + vc1_span[1]) / 2
    pad = top_plate_tab(cell, cvc1["top"][1], mim_box(cvc1), "bottom", middle, "Metal3")
    vc1 = cell.rect("Metal3", box(vc1_span[0], bottom, vc1_span[1], pad.top))
    plate_bottom = cvc1["bottom"][1].bottom
    riser = box(e2.left, top2 - 1.0, e2.right, plate_bottom + 1.0)
    cell.rect("Metal3", riser)
    cell.rect("Metal5", riser)
    cell.stack(box(e2.left, top2 - 1.0, e2.right, top2), "Metal4", "Metal5")
    cell.stack(box(e2.left, plate_bottom - 1.0, e2.right, plate_bottom + 1.0), "Metal3", "Metal5")

    # CURRENT CHECKS
    carry("b1 strap", CURRENTS["ib1"], ["Metal2", "Metal3", "Metal4"], b1.width())
    carry("b2 strap", CURRENTS["ib2"], ["Metal2", "Metal3", "Metal4"], b2.width())
    carry("e1 strap", i1, ["Metal3"], e1.width())
    carry("vc1 strap", CURRENTS["ic1"], ["Metal3"], vc1.width())
    carry("e2 strap", i2, ["Metal3", "Metal4"], e2.width())
    carry("c2 strap over Q2", i2, ["Metal3", "Metal4"], c2.width())
    carry("c2 join", i2, ["Metal3", "Metal4"], c2_join.height())
    carry("Q1 unit emitter cuts", i1 / units1, cuts=q1_cuts["E"])
    carry("Q1 unit collector cuts", CURRENTS["ic1"] / units1, cuts=q1_cuts["C"])
    carry("Q2 unit emitter cuts", i2 / units2, cuts=q2_cuts["E"])
    carry("Q2 unit collector cuts", i2 / units2, cuts=q2_cuts["C"])

    # STRAPS TO THE PORTS
    # Metals, width and length from the port edge to the farthest unit
    STRAPS["b1"] = (("Metal2", "Metal3", "Metal4"), b1.width(), b1.height())
    STRAPS["e1"] = (("Metal3",), e1.width(), e1.height())
    STRAPS["b2x"] = (("Metal2", "Metal3", "Metal4"), b2.width(), b2.top - port)
    STRAPS["e2"] = (("Metal3", "Metal4"), e2.width(), e2.height())

    cell.label_all([
        ("b1", "Metal2", lower_end(b1)),
        ("e1", "Metal3", lower_end(e1_port)),
        ("b2x", "Metal2", lower_end(b2x)),
        ("e2", "Metal3", lower_end(e2)),
        ("c2", "Metal3", c2_join),
        ("vdd", "Metal2", vdd),
        ("vss", "Metal1", vss),
        ("vc1", "Metal3", box(vc1.left, top1 - 1.0, vc1.right, top1)),
        ("b2", "Metal2", upper_end(b2)),
    ])
    return cell


def cascode(layout, labelled=True):
    cell = Cell(layout, "cascode", labelled)
    plan = pair_plan(layout)
    q3, shift = plan["q3"], plan["q3_x"]
    port, rail = plan["port"], plan["rail"]

    # Q3 COLUMN
    # Placed beside Q2, whose collector strap meets this emitter strap (c2) below the
    # columns. The collector strap runs down to the port edge beside e2.
    units = PAIR["q3"][1]
    i2 = max(CURRENTS["ic2"], pair_window())
    c2_span, col_span = column_straps(q3)
    _, bottom, top, cuts = npn_column(cell, q3, units, 0.0, 0.0, c2_span, col_span, BASE_STRAP, upper="Metal4")
    tie = substrate_tie(cell, q3.bbox.right + 0.15, bottom, top, bridge=q3.bbox.right)
    c2 = stacked(cell, box(c2_span[0], bottom - 3.5, c2_span[1], top), "Metal3", "Metal4")
    col = stacked(cell, box(col_span[0], port, col_span[1], top), "Metal3", "Metal4")
    carry("c2 strap over Q3", i2, ["Metal3", "Metal4"], c2.width())
    carry("col strap", i2, ["Metal3", "Metal4"], col.width())
    carry("Q3 unit emitter cuts", i2 / units, cuts=cuts["E"])
    carry("Q3 unit collector cuts", i2 / units, cuts=cuts["C"])
    STRAPS["col"] = (("Metal3", "Metal4"), col.width(), col.height())

    # BASE FEED AND DAMPED DECOUPLING ABOVE THE COLUMN
    rcb = rppd_bar(cell, PAIR["rcb"][0], PAIR["rcb"][1], -3.3, top + 1.0)
    rdec = cell.place(Device(layout, "rsil", w=f"{PAIR['rdec'][0]}u", l=f"{PAIR['rdec'][1]}u"),
                      -3.3 + PAIR["rcb"][0] + 0.7, top + 1.1)
    feed, damp = rcb["1"][1], rdec["1"][1]
    cell.rect("Metal1", box(BASE_STRAP[0], feed.bottom, damp.right, damp.top))
    cell.stack(box(BASE_STRAP[0], feed.bottom, BASE_STRAP[1], damp.top), "Metal1", "Metal2")
    icb = cell.rect("Metal2", box(BASE_STRAP[0], bottom, BASE_STRAP[1], damp.top))

    # SUPPLY RAILS
    vdd = cell.rect("Metal2", box(BASE_STRAP[0], rail, tie.right, rail + 1.5))
    vss = cell.rect("Metal1", box(BASE_STRAP[0], rail + 2.0, tie.right, rail + 3.5))
    cell.rect("Metal1", box(tie.left, tie.top, tie.right, vss.top))
    pin = rcb["2"][1]
    cell.stack(pin, "Metal1", "Metal2")
    cell.rect("Metal2", box(pin.left, pin.bottom, pin.right, vdd.top))
    carry("R_cb to vdd, cuts", CURRENTS["icb"], cuts=cut_count(pin, "Metal1", "Metal2"))

    # DECOUPLING ABOVE VC1'S
    # Its top plate comes down to the damping resistor under the VC1 capacitor, and
    # its bottom plate shares that capacitor's VSS plate.
    cdec = cell.place(Device(layout, "cmim", w=f"{PAIR['cdec']}u", l=f"{PAIR['cdec']}u"),
                      tie.right - PAIR["cdec"] - 0.6, plan["cdec"])
    end = rdec["2"][1]
    middle = end.center().x
    pad = top_plate_tab(cell, cdec["top"][1], mim_box(cdec), "bottom", middle, "Metal3")
    cell.stack(box(middle - 0.5, end.bottom, middle + 0.5, end.top), "Metal1", "Metal3")
    vcb_dec = cell.rect("Metal3", box(middle - 0.5, end.bottom, middle + 0.5, pad.top))
    below = plan["cvc1"] + PAIR["cvc1"] + 0.6 - 0.5  # into the VC1 capacitor's plate
    left = max(pad.right + 1.0, cdec["bottom"][1].left)
    right = min(left + 5.0, plan["cvc1_x"] - shift + PAIR["cvc1"] + 0.6)
    if right - left < 2.0:
        raise DrawError("cascode: the two decoupling plates do not overlap enough to be joined")
    cell.rect("Metal5", box(left, below, right, cdec["bottom"][1].bottom))

    carry("icb strap", CURRENTS["icb"], ["Metal2"], icb.width())
    carry("R_cb to vdd, Metal2", CURRENTS["icb"], ["Metal2"], pin.width())

    cell.label_all([
        ("col", "Metal3", lower_end(col)),
        ("c2", "Metal3", lower_end(c2)),
        ("icb", "Metal2", upper_end(icb)),
        ("vdd", "Metal2", vdd),
        ("vss", "Metal1", vss),
        ("vcb_dec", "Metal3", upper_end(vcb_dec)),
    ])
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

    # FOOT SWITCH
    # Upside down under the divider, so its source bar lands on the VSS rail.
    foot = cell.place(mos(layout, "nmosHV", "20u", "0.5u", 2, reach=0.7), -12.0, -2.0, mirror=True)
    low_end = bars[4]["1"][1]
    link = foot["B"][1]
    cell.rect("Metal1", box(low_end.left, link.bottom, low_end.right, low_end.top))
    cell.stack(box(low_end.left, link.bottom, low_end.right, link.top), "Metal1", "Metal2")
    cell.rect("Metal2", box(low_end.left, link.bottom, link.right, link.top))
    gate = foot["G"][1]
    cell.stack(box(-10.75, gate.bottom, -10.25, gate.top), "Metal1", "Metal3")
    cell.rect("Metal3", box(-10.75, ndet.bottom, -10.25, gate.top))
    cell.rect("Metal3", box(-10.75, ndet.bottom, ndet.right, ndet.top))
    cell.stack(ndet, "Metal1", "Metal3")

    # SUPPLY RAILS
    vss = cell.rect("Metal1", box(-16.5, -14.0, vss_drop.right, -13.0))
    vdd = cell.rect("Metal2", box(-8.0, 69.0, 1.5, 70.5))
    cell.stack(box(0.4, 69.0, 0.9, 70.5), "Metal2", "Metal3")
    top_end = bars[0]["2"][1]
    cell.rect("Metal1", box(top_end.left, top_end.bottom, top_end.right, 70.5))
    cell.stack(box(top_end.left, 69.0, top_end.right, 70.5), "Metal1", "Metal2")
    cell.rect("Metal1", box(tie.left, -13.0, tie.right, tie.bottom))
    cell.rect("Metal1", box(vss_drop.left, -13.0, vss_drop.right, vss_drop.bottom))

    cell.label_all([
        ("rf", "Metal3", rf),
        ("vdet", "Metal3", vdet),
        ("ndet", "Metal1", ndet),
        ("vdd", "Metal2", vdd),
        ("vss", "Metal1", vss),
        ("b", "Metal2", upper_end(b)),
        ("e", "Metal3", lower_end(e)),
    ])
    return cell


def detector_pair(layout, labelled=True):
    cell = Cell(layout, "detector_pair", labelled)
    unit = detector(layout, labelled=False)
    step = unit.cell.dbbox().width() + 2.0

    # TWO INSTANCES, ONE ORIENTATION
    names = {"in": {"rf": "det_a", "vdet": "vdet_in", "e": "xdet_in_e", "b": "xdet_in_b",
                    "ndet": "ndet", "vdd": "vdd_det", "vss": "vss"},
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


def ptat_array(cell, x, y):
    """QA and QB as rows of equal units, QA in the third and eighth of ten rows so both
    groups share one centroid. Returns the four straps and the top."""
    qa = Device(cell.layout, "npn13G2V", Nx=1, le="2.5u")
    qb = Device(cell.layout, "npn13G2V", Nx=4, le="2.5u")
    pitch_a, pitch_b = qa.bbox.width(), qb.bbox.width()
    width = max(16 * pitch_a, 8 * pitch_b)
    height = qa.bbox.height()
    rows = ["b", "b", "a", "b", "b", "b", "b", "a", "b", "b"]

    # Straps: ptat_base and ptat_collector on the left, ptat_emitter and vss on the right
    left_outer, left_inner = x - 4.0, x - 2.0
    right_inner, right_outer = x + width + 2.0, x + width + 4.0
    ends = {"ptat_base": left_outer, "ptat_collector": left_inner,
            "ptat_emitter": right_inner, "vss": right_outer}

    row_y, ties = y, []
    landings = {net: [] for net in ends}
    for index, kind in enumerate(rows):
        if index in (2, 4, 6, 8):
            tie = Device(cell.layout, "ptap1", w=f"{width:.3f}u", l="1u")
            ties.append(cell.place(tie, x, row_y + 0.5, tie=True)["1"][1])
            cell.rect("pSD", box(x, row_y, x + width, row_y + 2.0))
            row_y += 2.0
        device, count, pitch = (qa, 16, pitch_a) if kind == "a" else (qb, 8, pitch_b)
        start = x + (width - count * pitch) / 2
        units = [cell.place(device, start + k * pitch, row_y) for k in range(count)]
        collector, base, emitter = (units[0][name][1] + units[-1][name][1] for name in ("C", "B", "E"))
        if kind == "a":
            cell.rect("Metal1", collector)
            cell.rect("Metal1", box(left_outer - 0.5, base.bottom, base.right, base.top))
            cell.rect("Metal1", box(start + 0.9, base.bottom, start + 1.5, collector.top))
            cell.rect("Metal1", box(start + 0.9, collector.bottom, collector.left, collector.top))
            landings["ptat_base"].append(("Metal1", box(left_outer - 0.5, base.bottom, left_outer + 0.5, base.top)))
            cell.rect("Metal2", box(emitter.left, emitter.bottom, right_outer + 0.5, emitter.top))
            landings["vss"].append(("Metal2", box(right_outer - 0.5, emitter.bottom, right_outer + 0.5, emitter.top)))
        else:
            cell.rect("Metal1", box(left_inner - 0.5, collector.bottom, collector.right, collector.top))
            landings["ptat_collector"].append(("Metal1", box(left_inner - 0.5, collector.bottom, left_inner + 0.5,
                                                              collector.top)))
            cell.rect("Metal1", box(left_outer - 0.5, base.bottom, base.right, base.top))
            landings["ptat_base"].append(("Metal1", box(left_outer - 0.5, base.bottom, left_outer + 0.5, base.top)))
            cell.rect("Metal2", box(emitter.left, emitter.bottom, right_inner + 0.5, emitter.top))
            landings["ptat_emitter"].append(("Metal2", box(right_inner - 0.5, emitter.bottom, right_inner + 0.5,
                                                            emitter.top)))
        row_y += height
    for tie in ties:
        cell.rect("Metal1", box(tie.left, tie.bottom, right_outer + 0.5, tie.top))
        landings["vss"].append(("Metal1", box(right_outer - 0.5, tie.bottom, right_outer + 0.5, tie.top)))

    straps = {}
    for net, terminals in landings.items():
        straps[net] = strap(cell, net, ends[net], terminals, width=1.0)
    return straps, row_y, x + width + 4.5


def bias(layout, labelled=True):
    cell = Cell(layout, "bias", labelled)
    x0 = 10.0
    npn = Device(layout, "npn13G2", Nx=1)

    # REPLICA
    # Resistor bars, the feed string, then the helper and reference columns, which
    # face Q1 and Q2 across the right edge.
    rx = 104.0
    rhc = rppd_bar(cell, REPLICA["rhc"][0], REPLICA["rhc"][1], rx, 3.0)
    feed_w, feed_l = REPLICA["rfeed"]
    string_x = rx + 11.0
    bars = [rppd_bar(cell, feed_w, feed_l, string_x + 1.5 * k, 3.0) for k in range(14)]
    last = rppd_bar(cell, feed_w, REPLICA["rhb_last"], string_x + 1.5 * 14, 3.0 + feed_l - REPLICA["rhb_last"])
    dummies = [rppd_bar(cell, feed_w, feed_l, string_x - 1.5, 3.0),
               rppd_bar(cell, feed_w, feed_l, string_x + 1.5 * 15, 3.0)]
    rfeed, helper_string = bars[0], bars[1:] + [last]

    helper = Device(layout, "npn13G2", Nx=REPLICA["helper"])
    he, hc = column_straps(helper) if REPLICA["helper"] > 1 else ((-0.9, 0.1), (0.4, 0.9))
    xh = string_x + 1.5 * 16 + 5.5
    xr = xh + helper.bbox.right + 10.5 - npn.bbox.right
    npn_column(cell, helper, 8, xh, 5.0, he, hc, (-5.5, -3.5))
    _, bottom, top, _ = npn_column(cell, npn, 8, xr, 5.0, (-0.9, 0.1), (0.4, 0.9), (-5.5, -3.5))
    ties = [substrate_tie(cell, column + device.bbox.right + 0.15, bottom, top, bridge=column + device.bbox.right)
            for column, device in ((xh, helper), (xr, npn))]
    replica_right = xr + 4.5

    # The reference base line leaves xre1r's top end over the helper's base strap, so a
    # short xre1r is lifted until that end clears the strap.
    re1r_device = Device(layout, "rppd", w=f"{REPLICA['re1r'][0]}u", l=f"{REPLICA['re1r'][1]}u", b=0)
    re1r_y = max(3.0, snap(top - 2.0 - re1r_device.terminals["2"][1].bottom))
    re1r = cell.place(re1r_device, rx + 6.0, re1r_y)
    top_pin = re1r["2"][1]

    cell.wire("reference_base", "Metal3", box(xh + he[0], bottom, xh + he[1], top_pin.top))
    helper_collector = cell.wire("helper_collector", "Metal3", box(xh + hc[0], 1.3, xh + hc[1], top))
    helper_base = cell.wire("helper_base", "Metal2", box(xh - 5.5, bottom, xh - 3.5, top - 3.0))
    reference_emitter = cell.wire("reference_emitter", "Metal3", box(xr - 0.9, bottom, xr + 0.1, top))
    reference_collector = cell.wire("reference_collector", "Metal3", box(xr + 0.4, bottom, xr + 0.9, top))
    reference_base = cell.wire("reference_base", "Metal2", box(xr - 5.5, bottom, xr - 3.5, top_pin.top))

    # Reference base line over the top, from xre1r to both columns
    cell.via("reference_base", top_pin, "Metal1", "Metal2")
    base_line = cell.wire("reference_base", "Metal2", box(top_pin.left, top_pin.bottom, xr - 3.5, top_pin.top))
    cell.via("reference_base", box(xh + he[0], top_pin.bottom, xh + he[1], top_pin.top), "Metal2", "Metal3")

    # Collector resistor to the helper collectors
    jumper(cell, "helper_collector", rhc["1"][1], helper_collector, "Metal4", "Metal3", grow=0.1)

    # Feed string: alternate ends joined on Metal1, the short bar last
    for index in range(len(helper_string) - 1):
        end = "2" if index % 2 == 0 else "1"
        first, second = helper_string[index][end][1], helper_string[index + 1][end][1]
        cell.rect("Metal1", first + second)
    jumper(cell, "helper_base", last["1"][1], helper_base, "Metal4", "Metal2")
    feed_pin = rfeed["1"][1] + helper_string[0]["1"][1]
    cell.rect("Metal1", feed_pin)
    feed_node = ("Metal1", feed_pin)
    pin = rfeed["2"][1]
    cell.via("b1", pin, "Metal1", "Metal3")
    port_b1 = cell.wire("b1", "Metal3", box(pin.left, -4.0, pin.right, pin.top))

    # SUPPLY RAIL BELOW
    vss_rail = cell.wire("vss", "Metal1", box(0.0, -2.0, replica_right, -1.0))
    for tie in ties:
        cell.rect("Metal1", box(tie.left, -1.0, tie.right, tie.bottom))
    for bar in (re1r, *dummies):
        pin = bar["1"][1]
        cell.rect("Metal1", box(pin.left, -1.0, pin.right, pin.top))
    for dummy in dummies:
        short(cell, dummy)

    # NMOS ROW
    # Mirrored, so the gates face the channel above and the substrate tie lies below.
    nmos_items = [
        ("xmicb", "nmosHV", "38u", "2u", 19, True, 2),
        ("xmncb", "nmosHV", "2u", "2u", 1, True, 2),
        ("xmrelease", "nmosHV", "2u", "2u", 1, True, 2),
        ("xmclear", "nmosHV", "1u", "1u", 1, True, 2),
        ("xmstart", "nmosHV", "1u", "1u", 1, False, 3),
        ("xmstart_enable", "nmosHV", "1u", "0.5u", 1, False, 3),
        ("xmenable", "nmosHV", "8u", "0.5u", 1, False, 3),
        ("xmenable_n", "nmosHV", "1u", "0.5u", 1, True, 2),
        ("xmtest_n", "nmosHV", "1u", "0.5u", 1, False, 3),
        ("xmtest", "nmosHV", "2u", "0.5u", 1, False, 3),
        ("xmdischarge", "nmosHV", "1u", "0.5u", 1, True, 2),
        ("xmndet", "nmosHV", "2u", "1u", 1, True, 2),
        ("xmnbuf", "nmosHV", "5u", "1u", 1, True, 2),
    ]
    nmos, nmos_tie, nmos_end, _ = mos_row(cell, nmos_items, x0, 63.0, "ptap1", mirror=True, align="tie")
    if nmos_end > rx - 1.0:
        raise DrawError(f"bias: the NMOS row reaches {nmos_end}, into the replica")

    # FEED FOLLOWER
    # Its own well is its source, so its tie carries feed.
    follow = mos(layout, "pmosHV", "128u", "1u", 16, reach=1.6, span=3 * DROP_PITCH)
    follow_x = x0 + 8.0
    follower = cell.place(follow, follow_x, 32.0)
    width = follow.strips[-1].right + 0.07
    follow_tie = cell.place(Device(layout, "ntap1", w=f"{width:.3f}u", l="1u"), follow_x, 32.0 + 8.0 + 1.2,
                            tie=True)["1"][1]
    cell.rect("NWell", box(follow_x - 0.62, 32.0 - 1.05, follow_x + width + 0.62, 32.0 + 8.0 + 1.2 + 1.62))
    cell.rect("ThickGateOx", box(follow_x - 0.62, 32.0 - 1.05, follow_x + width + 0.62, 32.0 + 8.52))
    follow_drops = [follow_x + width / 2 + DROP_PITCH * k for k in (-1, 0, 1)]

    # COMPENSATION CAPACITOR OVER THE NMOS ROW
    ccomp = cell.place(Device(layout, "cmim", w="63u", l="63u"), 6.0, 0.5)
    comp_pad = top_plate_tab(cell, ccomp["top"][1], mim_box(ccomp), "left", 40.0, "Metal3", width=1.8)
    cell.claim("reference_collector", "Metal3", comp_pad)
    bottom_plate_tab(cell, ccomp["bottom"][1], "bottom", 30.0, "Metal1")

    # CHANNEL
    # One Metal4 track per net, joined by Metal3 drops to the rows above and below.
    channel_nets = ["vss", "feed", "reference_collector", "reference_base", "icb", "nbuf", "ndet", "reference_emitter",
                    "detector_feed", "test_mid", "start_tail", "start", "ncb", "test_off", "test", "en", "pbias",
                    "ptat_base", "ptat_collector", "vdd"]
    wide = {"vss": 1.0, "vdd": 1.0}
    tracks, level = {}, 66.0
    for net in channel_nets:
        line = wide.get(net, 0.5)
        tracks[net] = level + line / 2
        level += line + 0.5
    channel_top = level

    # PMOS ROWS
    # Two pairs of rows, each pair on one well tie. Every source is on VDD.
    p4_items = [
        ("xmoff", "pmosHV", "1u", "0.5u", 1, True, 2),
        ("xmtest_p", "pmosHV", "1u", "0.5u", 1, True, 2),
        ("xmenable_p", "pmosHV", "1u", "0.5u", 1, True, 2),
        ("xmpullup", "pmosHV", "0.5u", "20u", 1, True, 2),
        ("xmpcb", "pmosHV", "7.5u", "2u", 3, True, 2),
        ("xmpdet", "pmosHV", "16u", "2u", 8, True, 2),
        ("xmfeed", "pmosHV", "48u", "2u", 24, True, 1),
    ]
    p3_items = ([(f"xmpb{k}", "pmosHV", "2u", "4u", 1, True, 1) for k in range(1, 9)]
                + [("xminject", "pmosHV", "12u", "4u", 6, True, 1),
                   ("xmpbuf", "pmosHV", "34u", "2u", 17, True, 1)])
    p2_items = [(f"xmpr{k}", "pmosHV", "8u", "4u", 4, True, 1) for k in range(1, 9)]
    p1_items = [(f"xmpa{k}", "pmosHV", "8u", "4u", 4, True, 1) for k in range(1, 9)]
    line4 = channel_top + 1.5
    line3 = line4 + 2.5 + 1.2 + 1.0 + 2.0 + 1.2
    # xmfeed is too long for the upper row, so it ends the lower one, and the upper
    # row's tie runs on over it.
    p4, _, p4_end, _ = mos_row(cell, p4_items, x0 + 2.5, line4, "ntap1", draw_tie=False)
    p3, p4_tie, _, _ = mos_row(cell, p3_items, x0, line3, "ntap1", mirror=True, tie_end=p4_end)
    line2 = line3 + 2.0
    p2, p2_tie, p2_end, (_, tie_top) = mos_row(cell, p2_items, x0, line2, "ntap1")
    line1 = tie_top + 2.0 + 1.2
    p1, _, p1_end, _ = mos_row(cell, p1_items, x0, line1, "ntap1", mirror=True, draw_tie=False)

    # Shared gate lines and drain lines
    for row in (p1, p2, p3):
        span(cell, "pbias", "Metal1", [device["G"][1] for device in row.values()])
    span(cell, "pbias", "Metal2", [p3[f"xmpb{k}"]["B"][1] for k in range(1, 9)])
    span(cell, "reference_collector", "Metal2", [p2[f"xmpr{k}"]["B"][1] for k in range(1, 9)])
    ptat_base_line = span(cell, "ptat_base", "Metal2", [p1[f"xmpa{k}"]["B"][1] for k in range(1, 9)])
    span(cell, "pbias", "Metal1", [p4[name]["G"][1] for name in ("xmpcb", "xmpdet", "xmfeed")])
    x_pbias, x_vdd = x0 + 0.6, p4_end - 0.6
    strap(cell, "pbias", x_pbias, [p3["xmpb1"]["B"], p3["xmpb1"]["G"], p2["xmpr1"]["G"], p1["xmpa1"]["G"]])
    strap(cell, "vdd", x_vdd, [("Metal1", p4_tie), ("Metal1", p2_tie)])

    # PTAT CORE
    array_y = line1 + 3.0
    straps, array_top, array_right = ptat_array(cell, x0 + 14.0, array_y)
    cell.via("ptat_base", box(straps["ptat_base"].left, ptat_base_line.bottom, straps["ptat_base"].right,
                              ptat_base_line.top), "Metal2", "Metal3")
    cell.wire("ptat_base", "Metal3", box(straps["ptat_base"].left, ptat_base_line.bottom, straps["ptat_base"].right,
                                         straps["ptat_base"].top))

    # LOOP AND OFFSET RESISTORS
    # xroffset stands beside the three loop bars in their length, so their ratio
    # holds over the sheet and head resistance, and a shorted dummy bar closes each
    # end of the row. 1 % of that ratio moves I2 by about 5 %.
    loop_w, loop_l = REPLICA["rloop"]
    offset_w, offset_l = REPLICA["roffset"]
    if offset_l != loop_l:
        raise DrawError(f"bias: xroffset is {offset_l} um long, the loop bars {loop_l} um")
    row_x, row_y = array_right + 1.5, array_y + 2.0
    ends = [rppd_bar(cell, loop_w, loop_l, row_x, row_y), rppd_bar(cell, loop_w, loop_l, row_x + 15.0, row_y)]
    loop = [rppd_bar(cell, loop_w, loop_l, row_x + 3.0 * (k + 1), row_y) for k in range(3)]
    roffset = rppd_bar(cell, offset_w, offset_l, snap(row_x + 12.0 + (loop_w - offset_w) / 2), row_y)
    for first, second, end in ((loop[0], loop[1], "1"), (loop[1], loop[2], "2"), (loop[2], roffset, "1"),
                               (roffset, ends[1], "1")):
        cell.rect("Metal1", first[end][1] + second[end][1])
    for bar in ends:
        short(cell, bar)
    jumper(cell, "ptat_emitter", loop[0]["2"][1], straps["ptat_emitter"], "Metal4", "Metal3")
    jumper(cell, "vss", loop[2]["1"][1], straps["vss"], "Metal2", "Metal3")

    # Ramp capacitor over the QB rows at the emitter strap
    cramp = cell.place(Device(layout, "cmim", w="31u", l="31u"), straps["ptat_emitter"].right - 30.0,
                       array_y + 40.0)
    plate = mim_box(cramp)
    cell.via("ptat_emitter", box(straps["ptat_emitter"].left, plate.bottom + 1.0, straps["ptat_emitter"].right,
                                 plate.top - 1.0), "Metal3", "Metal5")
    ramp_pad = top_plate_tab(cell, cramp["top"][1], plate, "left", plate.center().y, "Metal3", width=1.8)
    cell.claim("vdd", "Metal3", ramp_pad)

    # CHANNEL DROPS
    def row_drop(row, name, terminal, index):
        return row[name][terminal], row[name]["drops"][index]

    n = nmos
    joins = {
        "vss": [(("Metal1", nmos_tie), x0 + 30.0), (("Metal3", straps["vss"]), straps["vss"].center().x),
                row_drop(p4, "xmpullup", "G", 1), (("Metal2", follower["B"][1]), follow_drops[2]),
                (("Metal1", vss_rail), 1.0)],
        "feed": [(feed_node, string_x + 1.7), row_drop(p4, "xmfeed", "B", 0), row_drop(n, "xmclear", "B", 1),
                 (follower["A"], follow_drops[0])],
        "reference_collector": [(("Metal3", reference_collector), xr + 0.65),
                                (("Metal3", comp_pad), comp_pad.center().x), (follower["G"], follow_drops[1]),
                                (p2["xmpr8"]["B"], p2["xmpr8"]["drops"][0])],
        "reference_emitter": [(("Metal3", reference_emitter), xr - 0.4),
                              (roffset["2"], roffset["2"][1].center().x)],
        "reference_base": [(("Metal2", base_line), xh - 2.5),
                           (p3["xminject"]["B"], p3["xminject"]["B"][1].left + 0.45)],
        "icb": [row_drop(n, "xmicb", "B", 0)],
        "nbuf": [row_drop(p3, "xmpbuf", "B", 0), row_drop(n, "xmnbuf", "B", 0), row_drop(n, "xmnbuf", "G", 1)],
        "ndet": [row_drop(n, "xmtest", "A", 0), row_drop(n, "xmndet", "B", 0), row_drop(n, "xmndet", "G", 1),
                 row_drop(n, "xmdischarge", "B", 0)],
        "detector_feed": [(p4["xmpdet"]["B"], p4["xmpdet"]["B"][1].left + 1.5), row_drop(n, "xmtest", "B", 1)],
        "test_mid": [row_drop(n, "xmtest_n", "A", 0), row_drop(n, "xmenable_n", "B", 0)],
        "start_tail": [row_drop(n, "xmstart", "A", 0), row_drop(n, "xmstart_enable", "B", 1)],
        "start": [row_drop(p4, "xmpullup", "B", 0), row_drop(n, "xmrelease", "B", 0), row_drop(n, "xmstart", "G", 2),
                  row_drop(n, "xmclear", "G", 0)],
        "ncb": [row_drop(p4, "xmpcb", "B", 1), row_drop(n, "xmncb", "B", 0), row_drop(n, "xmncb", "G", 1),
                row_drop(n, "xmrelease", "G", 1), row_drop(n, "xmicb", "G", 1)],
        "test_off": [row_drop(p4, "xmtest_p", "B", 0), row_drop(p4, "xmenable_p", "B", 0),
                     row_drop(n, "xmtest_n", "B", 1), row_drop(n, "xmdischarge", "G", 1)],
        "test": [row_drop(p4, "xmtest_p", "G", 1), row_drop(n, "xmtest", "G", 2), row_drop(n, "xmtest_n", "G", 2)],
        "en": [row_drop(p4, "xmoff", "G", 1), row_drop(p4, "xmenable_p", "G", 1), row_drop(n, "xmenable", "G", 2),
               row_drop(n, "xmstart_enable", "G", 2), row_drop(n, "xmenable_n", "G", 1)],
        "pbias": [(p3["xmpb1"]["G"], x_pbias), (p4["xmpdet"]["G"], p4["xmpdet"]["G"][1].left + 0.45),
                  row_drop(p4, "xmoff", "B", 0), row_drop(n, "xmenable", "B", 1)],
        "ptat_base": [(("Metal2", ptat_base_line), x0 + 16.0), row_drop(n, "xmstart_enable", "A", 0)],
        "ptat_collector": [(("Metal3", straps["ptat_collector"]), straps["ptat_collector"].center().x),
                           row_drop(n, "xmenable", "A", 0)],
        "vdd": [(("Metal1", p4_tie), x_vdd), row_drop(n, "xmstart", "B", 1), (rhc["2"], rx + 0.5),
                (("Metal3", ramp_pad), ramp_pad.center().x)],
    }

    # Ports on the channel's ends: controls and supplies left, outputs right
    right = max(p1_end, p2_end, replica_right) + 1.0
    left_ports, right_ports = ("en", "test", "vdd", "vss"), ("icb", "nbuf", "ndet")
    for net in channel_nets:
        reach = (0.25,) if net in left_ports else (right - 0.25,) if net in right_ports else ()
        track = cell.track(net, tracks[net], joins[net], line=wide.get(net, 0.5), reach=reach)
        if net in left_ports:
            cell.label(net, "Metal4", box(0.0, track.bottom, 1.0, track.top))
        elif net in right_ports:
            cell.label(net, "Metal4", box(right - 1.0, track.bottom, right, track.top))

    cell.label_all([
        ("b1", "Metal3", lower_end(port_b1)),
        ("feed", "Metal1", feed_pin),
        ("helper_base", "Metal2", lower_end(helper_base)),
        ("helper_collector", "Metal3", upper_end(helper_collector)),
        ("reference_base", "Metal2", lower_end(reference_base)),
        ("reference_emitter", "Metal3", lower_end(reference_emitter)),
        ("reference_collector", "Metal3", lower_end(reference_collector)),
        ("ptat_emitter", "Metal3", upper_end(straps["ptat_emitter"])),
    ])
    cell.anchors = {"replica_right": replica_right, "channel": (66.0, channel_top), "tracks": tracks,
                    "right": right}
    return cell



def lna_core(layout, labelled=True):
    cell = Cell(layout, "lna_core", labelled)
    plan = pair_plan(layout)
    bias_cell = bias(layout, labelled=False)
    pair = darlington(layout, labelled=False)
    stage = cascode(layout, labelled=False)
    detectors = detector_pair(layout, labelled=False)
    anchors = bias_cell.anchors
    tracks = anchors["tracks"]

    # FLOORPLAN
    # The RF ports leave the pair and cascode downwards on the bottom edge, the
    # replica sits at the bias block's lower right beside Q1, and the detectors take
    # the upper right with their ports on the top edge.
    pair_x, pair_y = snap(anchors["replica_right"] + 4.2 - BASE_STRAP[0]), 5.0
    cell.instance(bias_cell, 0.0, 0.0, {
        "en": "en", "test": "test", "feed": "xbias_feed", "helper_base": "xbias_helper_base",
        "helper_collector": "xbias_helper_collector", "reference_base": "xbias_reference_base",
        "reference_emitter": "xbias_reference_emitter", "reference_collector": "xbias_reference_collector",
        "ptat_emitter": "xbias_ptat_emitter"})
    cell.instance(pair, pair_x, pair_y, {"b1": "b1", "e1": "e1", "b2x": "b2x", "e2": "e2", "c2": "c2",
                                         "vc1": "xpair_vc1"})
    cell.instance(stage, pair_x + plan["q3_x"], pair_y, {"col": "col"})
    # The detectors' own supply runs along the top edge above the bias block
    top = bias_cell.cell.dbbox().top + DETECTOR_RAIL_SPACE + DETECTOR_RAIL
    detectors_x = snap(pair_x + plan["q3_x"] + plan["q3"].bbox.right + 14.0 - detectors.cell.dbbox().left)
    detectors_y = snap(top - detectors.cell.dbbox().top)
    shift = cell.instance(detectors, detectors_x, detectors_y, {
        "xdet_in_e": "xdet_in_e", "xdet_out_e": "xdet_out_e"})
    right = detectors_x + detectors.cell.dbbox().right
    ports = {net: (metal, shape.transformed(shift)) for net, metal, shape in detectors.labels}

    # SUPPLY RAILS
    # VDD on 5 um of Metal2 and VSS on 10 um of Metal1, about 10 mA each, from the left
    # edge under the bias channel, then through the pair's own rails to the right edge.
    # A taller pair lifts its rails, so the two parts meet in a step in the gap between
    # the bias block and Q1's base strap.
    low = anchors["channel"][0] + 2.4
    rail = pair_y + plan["rail"]
    if rail < low + 3.5:
        raise DrawError("lna_core: the pair's rails lie below the bias channel")
    step = pair_x + BASE_STRAP[0] - 0.4
    vdd = cell.wire("vdd", "Metal2", box(0.0, low, step, low + 5.0))
    vss = cell.wire("vss", "Metal1", box(0.0, low + 5.5, step, low + 15.5))
    cell.wire("vdd", "Metal2", box(step - 2.0, low, step, rail + 1.5))
    cell.wire("vss", "Metal1", box(step - 2.0, low + 5.5, step, rail + 12.0))
    cell.wire("vdd", "Metal2", box(step - 2.0, rail - 3.5, right, rail + 1.5))
    cell.wire("vss", "Metal1", box(step - 2.0, rail + 2.0, right, rail + 12.0))
    channel_vdd, channel_vss = tracks["vdd"], tracks["vss"]
    cell.via("vdd", box(6.5, channel_vdd - 0.5, 7.5, channel_vdd + 0.5), "Metal3", "Metal4")
    cell.wire("vdd", "Metal3", box(6.5, vdd.bottom, 7.5, channel_vdd + 0.5))
    cell.via("vdd", box(6.5, vdd.bottom + 0.5, 7.5, vdd.top - 0.5), "Metal2", "Metal3")
    # The bias block's own drop leaves a single cut on the VSS track, so a second
    # drop beside it takes the current.
    vss_drop = cell.wire("vss", "Metal3", box(0.5, channel_vss - 0.5, 2.5, vss.top - 0.5))
    vss_cuts = box(0.5, vss.bottom + 0.5, 2.5, vss.top - 0.5)
    track_cuts = box(1.5, channel_vss - 0.5, 2.5, channel_vss + 0.5)
    cell.via("vss", vss_cuts, "Metal1", "Metal3")
    cell.via("vss", track_cuts, "Metal3", "Metal4")

    # The bias block draws what the pair and the cascode leave of each supply
    bias_vdd = CURRENTS["vdd"] - CURRENTS["ic1"] - CURRENTS["icb"]
    bias_vss = CURRENTS["vss"] - CURRENTS["i1"]
    carry("vdd rail", CURRENTS["vdd"], ["Metal2"], vdd.height())
    carry("vss rail", CURRENTS["vss"], ["Metal1"], vss.height())
    carry("vdd drop to the bias channel", bias_vdd, ["Metal3"], 1.0)
    carry("vdd cuts to the bias channel", bias_vdd,
          cuts=cut_count(box(6.5, channel_vdd - 0.5, 7.5, channel_vdd + 0.5), "Metal3", "Metal4"))
    carry("vss drop to the bias channel", bias_vss, ["Metal3"], vss_drop.width())
    carry("vss cuts to the bias channel", bias_vss, cuts=cut_count(vss_cuts, "Metal1", "Metal3"))
    carry("vss cuts on the bias track", bias_vss, cuts=cut_count(track_cuts, "Metal3", "Metal4"))

    # VSS riser to the detector pair's rail, left of it
    riser = detectors_x + detectors.cell.dbbox().left - 6.0
    low_rail = ports["vss"][1]
    cell.rect("Metal1", box(riser + 2.5, rail + 2.0, riser + 4.5, low_rail.top))
    cell.rect("Metal1", box(riser + 2.5, low_rail.bottom, low_rail.left + 1.0, low_rail.top))

    # DETECTOR SUPPLY
    # vdd_det never meets vdd inside the core. The detector pair's rail is carried on
    # at its height to both edges.
    detector_rail = ports["vdd_det"][1]
    if abs(detector_rail.top - top) > 1e-6 or abs(detector_rail.height() - DETECTOR_RAIL) > 1e-6:
        raise DrawError("lna_core: the detector pair's supply rail is not on the top edge")
    vdd_det = cell.wire("vdd_det", "Metal2", box(0.0, detector_rail.bottom, right, detector_rail.top))
    carry("vdd_det rail", CURRENTS["vdd_det"], ["Metal2"], vdd_det.height())

    # BIAS OUTPUTS
    # icb down onto the cascode's base strap, nbuf out to the right edge, ndet up to
    # the detectors' sink line.
    edge = anchors["right"]
    icb_x = pair_x + plan["q3_x"] + (BASE_STRAP[0] + BASE_STRAP[1]) / 2
    strap_top = [shape for net, _, shape in stage.labels if net == "icb"][0]
    strap_top = strap_top.transformed(db.DCplxTrans(1.0, 0.0, False, pair_x + plan["q3_x"], pair_y))
    icb = cell.wire("icb", "Metal4", box(edge - 1.0, tracks["icb"] - 0.25, icb_x + 0.25, tracks["icb"] + 0.25))
    cell.drop("icb", ("Metal2", strap_top), icb_x, tracks["icb"])
    carry("icb track", CURRENTS["icb"], ["Metal4"], icb.height())
    carry("icb cuts at the track", CURRENTS["icb"],
          cuts=cut_count(box(icb_x - 0.25, icb.bottom, icb_x + 0.25, icb.top), "Metal3", "Metal4"))
    nbuf = cell.wire("nbuf", "Metal4", box(edge - 1.0, tracks["nbuf"] - 0.25, right, tracks["nbuf"] + 0.25))
    ndet_line = ports["ndet"][1]
    ndet_x = detectors_x + 10.0
    cell.wire("ndet", "Metal4", box(edge - 1.0, tracks["ndet"] - 0.25, ndet_x + 0.25, tracks["ndet"] + 0.25))
    cell.drop("ndet", ("Metal2", box(ndet_x - 0.25, ndet_line.bottom, ndet_x + 0.25, ndet_line.top)), ndet_x,
              tracks["ndet"])

    # FEED PORT BESIDE B1
    b1_port = [shape for net, _, shape in bias_cell.labels if net == "b1"][0]
    feed = cell.wire("feed", "Metal3", box(b1_port.left, b1_port.bottom, pair_x + BASE_STRAP[0] - 2.0,
                                           b1_port.bottom + 1.0))

    # DETECTOR PORTS UP TO THE TOP EDGE
    for net in ("det_a", "det_b", "vdet_in", "vdet_out"):
        pad = ports[net][1]
        stub = cell.wire(net, "Metal3", box(pad.left + 0.4, pad.bottom, pad.right - 0.4, top))
        cell.label(net, "Metal3", box(stub.left, top - 1.0, stub.right, top))

    # LABELS
    # VDD and VSS on both edges
    cell.label_all([
        ("feed", "Metal3", box(feed.right - 1.0, feed.bottom, feed.right, feed.top)),
        ("nbuf", "Metal4", box(right - 1.0, nbuf.bottom, right, nbuf.top)),
        ("vdd", "Metal2", box(0.0, vdd.bottom, 1.0, vdd.top)),
        ("vss", "Metal1", box(0.0, vss.bottom, 1.0, vss.top)),
        ("vdd", "Metal2", box(right - 1.0, rail - 3.5, right, rail + 1.5)),
        ("vss", "Metal1", box(right - 1.0, rail + 2.0, right, rail + 12.0)),
        ("vdd_det", "Metal2", box(0.0, vdd_det.bottom, 1.0, vdd_det.top)),
        ("vdd_det", "Metal2", box(right - 1.0, vdd_det.bottom, right, vdd_det.top)),
        ("icb", "Metal4", box(edge - 1.0, icb.bottom, edge, icb.top)),
        ("ndet", "Metal4", box(edge - 1.0, tracks["ndet"] - 0.25, edge, tracks["ndet"] + 0.25)),
    ])
    return cell


def strap_series(metals, width, length):
    """Series L (nH) and R (ohm) of a straight strap drawn on every one of metals.
    Stacked metals count as one strap as thick as all of them."""
    thickness = sum(THICKNESS[metal] for metal in metals)
    millimetres = length / 1000.0
    inductance = 0.2 * millimetres * (math.log(2 * length / (width + thickness)) + 0.5)
    resistance = length / width / sum(1.0 / SHEET[metal] for metal in metals)
    return inductance, resistance


def write_straps(path):
    lines = ["* Written by layout/lna_core.py --straps from the straps it draws; do not edit.",
             "* Series L and R of each on-core strap from its RF port to the farthest unit."]
    for port, (metals, width, length) in STRAPS.items():
        inductance, resistance = strap_series(metals, width, length)
        drawn = " and ".join([", ".join(metals[:-1]), metals[-1]] if len(metals) > 1 else metals)
        lines.append(f".param l_strap_{port}={inductance * 1e3:.1f}p r_strap_{port}={resistance:.3f}"
                     f"   ; {drawn}, {width:.3f} um wide, {length:.2f} um long")
    Path(path).write_text("\n".join(lines) + "\n")


BLOCKS = {"darlington": darlington, "cascode": cascode, "detector": detector, "detector_pair": detector_pair,
          "bias": bias, "lna_core": lna_core}


def main():
    parser = argparse.ArgumentParser(description="Draw the blocks of lna_core from SG13_dev PCells.")
    parser.add_argument("out", type=Path, help="folder for one GDS per block")
    parser.add_argument("blocks", nargs="*", metavar="block", help=f"any of {', '.join(BLOCKS)} (default all)")
    parser.add_argument("--straps", type=Path, help="write the straps' series L and R as SPICE parameters here")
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

    least = min(CHECKS, key=lambda what: CHECKS[what][1] / CHECKS[what][0])
    current, rating = CHECKS[least]
    print(f"current checks: {len(CHECKS)} straps and cut arrays carry {MARGIN} times their current or more, "
          f"the least {rating / current:.2f} times ({least}, {current:.3f} mA)")
    if args.straps:
        if set(STRAPS) != {"b1", "e1", "b2x", "e2", "col"}:
            print("error: --straps needs darlington and cascode drawn", file=sys.stderr)
            return 1
        write_straps(args.straps)
        print(f"wrote {args.straps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
