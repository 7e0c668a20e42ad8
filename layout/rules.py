#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing of a drawn IHP SG13G2 cell.

Usage: rules.py GDS CELL

LU.b: every part of an N+ area outside an NWell must lie within 20 um of a
substrate tie (contacted P+ active outside an NWell). The figure is the
largest distance from any N+ point to its nearest tie, to 0.01 um.

Wide lines: the space beside a metal part wider than a threshold, over a
parallel run longer than a threshold, must be at least the rule's value.
The figure is the count of edge pairs below it and the smallest of them.

Exit code 0 when every rule holds, 1 when one does not, 2 when the layout
cannot be read.
"""

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

LU_B_LIMIT = 20.0

# name, metal, wider than, run longer than, space at least (um)
WIDE_RULES = [
    ("m1_wide", "m1", 0.30, 1.0, 0.22),
    ("m2_wide", "m2", 0.39, 1.0, 0.24),
    ("m3_wide", "m3", 0.39, 1.0, 0.24),
    ("m4_wide", "m4", 0.39, 1.0, 0.24),
    ("m5_wide", "m5", 0.39, 1.0, 0.24),
    ("m2_very_wide", "m2", 10.0, 10.0, 0.60),
    ("m3_very_wide", "m3", 10.0, 10.0, 0.60),
    ("m4_very_wide", "m4", 10.0, 10.0, 0.60),
    ("m5_very_wide", "m5", 10.0, 10.0, 0.60),
    ("tm2_wide", "tm2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}")
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell_name} of {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# latch-up tie distance

def circle(radius, dbu, sides=64):
    """Polygon inscribed in a circle, so a Minkowski sum never reaches past the radius."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def reach(ties, radius, dbu):
    if radius <= 0:
        return ties
    return ties.minkowski_sum(circle(radius, dbu)).merged()


def lu_b_worst(layout, cell, upper=200.0, step=0.01):
    """Largest distance from any N+ point outside an NWell to a substrate tie, in um.

    Returns 0 where there is no N+ area and infinity where there is N+ but
    no tie within the upper bound.
    """
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    nplus = (activ - psd - nwell).merged()
    if nplus.is_empty():
        return 0.0
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if ties.is_empty() or not (nplus - reach(ties, upper, dbu)).is_empty():
        return math.inf
    low, high = 0.0, upper
    while high - low > step:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


# wide-line spacing

def wide_parts(metal, width, dbu):
    """Parts of the metal wider than width, by an opening of half of it."""
    half = round(width / 2 / dbu) + 1
    return metal.sized(-half).sized(half) & metal


def wide_space(layout, cell, layer, width, run, space):
    """Edge pairs closer than space beside parts wider than width over a run longer than run.

    Returns the count and the smallest distance in um (None where there is none).
    """
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    wide = wide_parts(metal, width, dbu)
    if wide.is_empty():
        return 0, None
    near = wide.sized(2)
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    count = 0
    smallest = None
    for pair in pairs.each():
        touches = False
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            if not near.interacting(db.Region(db.Box(middle, middle).enlarged(1))).is_empty():
                touches = True
        if touches:
            count += 1
            distance = pair.distance() * dbu
            smallest = distance if smallest is None else min(smallest, distance)
    return count, smallest


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS CELL", file=sys.stderr)
        return 2
    path, cell_name = argv[1], argv[2]
    print(f"rules: reading {path}, cell {cell_name}", flush=True)
    try:
        layout, cell = load(path, cell_name)
    except LayoutError as error:
        print(f"rules: error: {error}")
        return 2

    failed = []
    worst = lu_b_worst(layout, cell)
    print(f"lu_b_worst_um = {worst:.2f}", flush=True)
    if worst > LU_B_LIMIT:
        failed.append("LU.b")

    for name, layer, width, run, space in WIDE_RULES:
        count, smallest = wide_space(layout, cell, layer, width, run, space)
        print(f"{name}_violations = {count}", flush=True)
        if count:
            print(f"{name}_worst_um = {smallest:.3f}", flush=True)
            failed.append(name)

    if failed:
        print(f"rules: FAIL {' '.join(failed)}")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
