#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing of a drawn block."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers of the kit
LAYERS = {
    "Activ": (1, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# largest distance from N+ outside a well to a substrate tie, um
TIE_DISTANCE = 20.0

# wide-line spacing: rule, layers, width above, parallel run above, least space (um)
MIDDLE = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE_RULES = [
    ("M1.e", ("Metal1",), 0.30, 1.0, 0.22),
    ("M1.f", ("Metal1",), 10.0, 10.0, 0.60),
    ("Mn.e", MIDDLE, 0.39, 1.0, 0.24),
    ("Mn.f", MIDDLE, 10.0, 10.0, 0.60),
    ("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
]

# sides of the polygon that stands in for the tie circle
CIRCLE_SIDES = 128


class RuleError(Exception):
    pass


def load(path):
    """Read a GDS and return the layout and its one top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, need one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: the top cell {top.name} is empty")
    return layout, top


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    """Polygon inside a circle of the given radius, so a point it covers is truly within reach."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup(layout, top):
    """Parts of N+ active outside a well that lie more than TIE_DISTANCE from a substrate tie."""
    dbu = layout.dbu
    frame = db.Region(top.bbox().enlarged(db.Vector(1, 1)))
    pwell = frame - region(layout, top, "NWell") - region(layout, top, "PWell_block")
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nplus = (activ - psd - region(layout, top, "nSD_block")) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(circle(TIE_DISTANCE / dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    return [polygon.bbox().to_dtype(dbu) for polygon in far.each()]


def wide_spacing(layout, top):
    """Spaces beside wide lines that are closer than their rule allows."""
    dbu = layout.dbu
    found = []
    for rule, names, width, run, space in WIDE_RULES:
        half = round(width / 2 / dbu)
        for name in names:
            metal = region(layout, top, name)
            if metal.is_empty():
                continue
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            boundary = wide.edges()
            pairs = metal.space_check(round(space / dbu), False, db.Region.Projection,
                                      None, round(run / dbu) + 1, None)
            for pair in pairs.each():
                if any(not (db.Edges([edge]) & boundary).is_empty() for edge in (pair.first, pair.second)):
                    found.append((rule, name, pair.distance() * dbu, pair.bbox().to_dtype(dbu)))
    return found


def check_netlist(path, cell):
    """Make sure the netlist under test was extracted from this cell."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})")
    names = [line.split()[1] for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell not in names:
        raise RuleError(f"{path}: no subcircuit {cell}, the layout's top cell")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="netlist of the same cell, which must hold a subcircuit of its name")
    args = parser.parse_args(argv)
    try:
        print(f"layout_rules: reading {args.gds}", file=sys.stderr)
        layout, top = load(args.gds)
        if args.netlist:
            check_netlist(args.netlist, top.name)
        print(f"layout_rules: checking LU.b on {top.name}", file=sys.stderr)
        far = latchup(layout, top)
        for box in far:
            print(f"layout_rules: LU.b N+ beyond {TIE_DISTANCE} um of a tie at {box}", file=sys.stderr)
        print(f"layout_rules: checking wide-line spacing on {top.name}", file=sys.stderr)
        close = wide_spacing(layout, top)
        for rule, name, distance, box in close:
            print(f"layout_rules: {rule} on {name} space {distance:.3f} um at {box}", file=sys.stderr)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_violations = {len(far)}")
    print(f"wide_space_violations = {len(close)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
