#!/usr/bin/env python3
"""Draws a GDS to a PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"layout_png: {args.gds} does not exist", file=sys.stderr)
        return 1
    colours = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        print(f"layout_png: no layer properties at {colours}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(colours))
    view.set_config("grid-visible", "false")
    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox().enlarged(0.01 * cell.dbbox().width())
    height = int(round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    print(f"layout_png: {args.png}, {args.width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
