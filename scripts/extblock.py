#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves it out."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# the kit asks for 0.18 um around the resistor's poly
MARGIN_UM = 0.2


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if marker.is_empty():
        raise ValueError(f"{source}: no rppd body (128/0) in {top.name}")
    resistors = (poly + marker).merged().interacting(marker)
    block = resistors.sized(int(round(MARGIN_UM / layout.dbu))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    return resistors.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", help="default: rewrite the input")
    args = parser.parse_args(argv)
    try:
        count = add_extblock(args.gds, args.output or args.gds)
    except (RuntimeError, ValueError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    print(f"extblock: {count} resistors covered")
    return 0


if __name__ == "__main__":
    sys.exit(main())
