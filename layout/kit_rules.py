#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
HALO_VERTICES = 256  # on the 20 um circle, so the halo never reaches past it

# Rule, layer, (layer, datatype), least space, width to exceed, run to exceed, all in um.
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


def load(gds, top_name):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(top_name):
        raise CheckError(f"{gds} has no cell {top_name}")
    top = layout.cell(top_name)
    if top.bbox().empty():
        raise CheckError(f"cell {top_name} of {gds} is empty")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


# LU.B
# A tie is pSD Activ outside every well that carries a contact and lies outside the
# bipolar marker. The kit's deck also counts the outer pSD ring of an npn13G2, which
# passes the N+ collector contact inside it. The PCell draws that ring without a
# contact, so it ties the substrate to nothing, and here every npn13G2 needs a
# contacted tie within 20 um of its collector.
def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    well = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    n_plus = (activ - flat(layout, top, PSD) - flat(layout, top, NSD_BLOCK) - well).merged()
    p_plus = (activ & flat(layout, top, PSD)) - well
    ties = p_plus.merged().interacting(flat(layout, top, CONT)).not_interacting(flat(layout, top, TRANS))

    radius = TIE_REACH_UM / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / HALO_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / HALO_VERTICES)))
        for k in range(HALO_VERTICES)
    ])
    halo = (ties + ties.minkowski_sum(circle)).merged()
    beyond = (n_plus - halo).merged()

    found = []
    for part in beyond.each():
        found.append(f"Activ N+ {part.area() * dbu * dbu:.2f} um2 farther than {TIE_REACH_UM:g} um "
                     f"from a substrate tie at {place(part.bbox(), dbu)}")
    return found


# WIDE-METAL SPACING
# Shielding is off, because with it on, two wide lines that face each other hide
# their own edges and a space between them goes unseen.
def wide_metal(layout, top, layer_name, layer, space, width, run):
    dbu = layout.dbu
    metal = flat(layout, top, layer)
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False)

    seen = set()
    found = []
    for pair in pairs.each():
        key = tuple(sorted((pair.first.bbox().to_s(), pair.second.bbox().to_s())))
        if key in seen:
            continue
        seen.add(key)
        found.append(f"{layer_name} space {pair.distance() * dbu:.3f} um beside a line wider than "
                     f"{width:g} um at {place(pair.bbox(), dbu)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing of a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = [("LU.b", latchup(layout, top))]
    for rule, layer_name, layer, space, width, run in WIDE_METAL_RULES:
        results.append((rule, wide_metal(layout, top, layer_name, layer, space, width, run)))

    for rule, found in results:
        for line in found:
            print(f"{rule} {line}")
    total = 0
    for rule, found in results:
        total += len(found)
        print(f"{rule}: {len(found)} violation{'' if len(found) == 1 else 's'}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
