#!/usr/bin/env python3
"""Measures two rules of the SG13G2 layout rules on a GDS: latch-up tie distance (LU.b) and the
space beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_UM = 20.0
# a polygon of 128 sides inside the circle of the distance stands in for it, so distances read
# high by at most 1 - cos(pi / 128) of their value, 6 nm at 20 um
CIRCLE_SIDES = 128
BISECTION_UM = 0.001


@dataclass
class SpaceRule:
    name: str
    layers: tuple
    wider_um: float
    run_um: float
    space_um: float


SPACE_RULES = [
    SpaceRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    SpaceRule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpaceRule("M1.f Mn.f", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    SpaceRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
]


@dataclass
class Result:
    rule: str
    worst_um: float      # None: nothing to measure; math.inf: nothing within reach
    where: str
    violations: int
    limit: str


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, dbu):
    steps = max(1, int(round(radius / dbu)))
    points = [db.Point(int(round(steps * math.cos(2 * math.pi * k / CIRCLE_SIDES))),
                       int(round(steps * math.sin(2 * math.pi * k / CIRCLE_SIDES))))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return Result("LU.b", None, "no N+ active outside an n-well", 0, f"{LATCHUP_UM:g} um")
    if ties.is_empty():
        return Result("LU.b", math.inf, "no substrate tie", nplus.count(), f"{LATCHUP_UM:g} um")

    def beyond(distance):
        return nplus - ties.minkowski_sum(circle(distance, dbu))

    outside = beyond(LATCHUP_UM)
    violations = nplus.interacting(outside).count() if not outside.is_empty() else 0
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > BISECTION_UM:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    far = beyond(max(high - 2 * BISECTION_UM, 0.0)).bbox()
    where = f"N+ active near ({far.center().x * dbu:.2f}, {far.center().y * dbu:.2f})" if not far.empty() else ""
    return Result("LU.b", high, where, violations, f"{LATCHUP_UM:g} um")


def wide_space(layout, top, rule):
    dbu = layout.dbu
    half = int(round(rule.wider_um / 2 / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    reach_um = 2 * rule.space_um + 10.0
    reach = int(round(reach_um / dbu))
    limit = int(round(rule.space_um / dbu))
    worst, where, violations, any_wide = math.inf, f"nothing within {reach_um:g} um", 0, False
    for name in rule.layers:
        metal = region(layout, top, METAL[name])
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        any_wide = True
        sides = wide.edges() & metal.edges()
        pairs = sides.separation_check(metal.edges(), reach, False, db.Edges.Euclidian, None, run, None)
        for pair in pairs.each():
            distance = pair.distance()
            if distance < limit:
                violations += 1
            if distance * dbu < worst:
                worst = distance * dbu
                centre = pair.bbox().center()
                where = f"{name} near ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"
    if not any_wide:
        return Result(rule.name, None, f"no line wider than {rule.wider_um:g} um", 0, f"{rule.space_um:g} um")
    return Result(rule.name, worst, where, violations, f"{rule.space_um:g} um")


def measure(path):
    layout, top = load(path)
    return [latchup(layout, top)] + [wide_space(layout, top, rule) for rule in SPACE_RULES]


def describe(result):
    if result.worst_um is None:
        worst = f"nothing to measure ({result.where})"
    elif math.isinf(result.worst_um):
        worst = f"none ({result.where})"
    else:
        worst = f"{result.worst_um:.3f} um{' at ' + result.where if result.where else ''}"
    return f"{result.rule}: worst {worst}, limit {result.limit}, {result.violations} violations"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        results = measure(args.gds)
    except ValueError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(describe(result))
    failed = sum(result.violations for result in results)
    print(f"rules: {failed} violations in {args.gds}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
