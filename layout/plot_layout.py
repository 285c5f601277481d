#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Device parameter texts of the PCells and pin texts would cover the picture.
HIDDEN = {(63, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a drawn cell with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        print(f"error: no GDS at {args.gds}", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        print(f"error: no layer properties at {properties} (is PDK_ROOT set?)", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or not layer.visible:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(4.0, 4.0)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"wrote {args.png}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
