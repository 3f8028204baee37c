#!/usr/bin/env python3
"""Add EXTBlock to the rppd cells of a Magic GDS"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um of EXTBlock past the poly heads
HEAD_MARGIN_UM = 0.2


def extblock_box(layout, cell):
    poly = cell.bbox_per_layer(layout.find_layer(*GATPOLY))
    block = cell.bbox_per_layer(layout.find_layer(*SALBLOCK))
    if poly.empty() or block.empty():
        return None
    margin = int(round(HEAD_MARGIN_UM / layout.dbu))
    return db.Box(block.left, poly.bottom - margin, block.right, poly.top + margin)


def add_extblock(path, out_path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"add_extblock: cannot read {path}: {error}")

    if layout.find_layer(*GATPOLY) is None or layout.find_layer(*SALBLOCK) is None:
        raise SystemExit(f"add_extblock: {path} has no rppd layers")
    target = layout.layer(*EXTBLOCK)

    # Mark each resistor cell once
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        box = extblock_box(layout, cell)
        if box is None:
            continue
        cell.shapes(target).clear()
        cell.shapes(target).insert(box)
        count += 1
        print(f"add_extblock: {cell.name} gets 111/0 {box}")
    if count == 0:
        raise SystemExit(f"add_extblock: no rppd cell in {path}")

    layout.write(out_path)
    print(f"add_extblock: {count} cells marked, wrote {out_path}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", help="output GDS (default: rewrite the input)")
    args = parser.parse_args()
    add_extblock(args.gds, args.out or args.gds)


if __name__ == "__main__":
    sys.exit(main())
