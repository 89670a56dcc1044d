#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd and rhigh of a GDS written by Magic, which leaves it out,
and nSD (7/0) over every rhigh, which Magic also leaves out."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
# the kit asks for 0.18 um around the resistor's poly
MARGIN_UM = 0.2
# nSD follows pSD, which Magic draws 0.18 um around the resistor's poly
NSD_MARGIN_UM = 0.18


def add_extblock(source, target, rhigh_width_um=None):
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
    rhigh = 0
    if rhigh_width_um is not None:
        # The GDS does not tell rhigh from rppd, so a body of the given width is taken as rhigh.
        width = int(round(rhigh_width_um / layout.dbu))
        bodies = db.Region([polygon for polygon in marker.merged().each()
                            if min(polygon.bbox().width(), polygon.bbox().height()) == width])
        if bodies.is_empty():
            raise ValueError(f"{source}: no resistor body {rhigh_width_um} um wide for rhigh")
        selected = resistors.interacting(bodies)
        nsd = selected.sized(int(round(NSD_MARGIN_UM / layout.dbu))).merged()
        top.shapes(layout.layer(*NSD)).insert(nsd)
        rhigh = selected.count()
    layout.write(target)
    return resistors.count(), rhigh


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", help="default: rewrite the input")
    parser.add_argument("--rhigh-width", type=float, metavar="UM",
                        help="resistor bodies of this width are rhigh and get nSD")
    args = parser.parse_args(argv)
    try:
        count, rhigh = add_extblock(args.gds, args.output or args.gds, args.rhigh_width)
    except (RuntimeError, ValueError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    print(f"extblock: {count} resistors covered, {rhigh} of them rhigh")
    return 0


if __name__ == "__main__":
    sys.exit(main())
