#!/usr/bin/env python3
"""Add the resistor marker layers that Magic leaves out of an SG13G2 GDS, in place."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18
# EXTB.b asks 0.31 um between EXTBlock shapes, so closer bodies share one shape.
SPACE_UM = 0.31


def region(cell, layout, spec):
    return db.Region(cell.shapes(layout.layer(*spec))).merged()


def replace(cell, layout, spec, shapes):
    layer = layout.layer(*spec)
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(shapes)


def mark(layout, rhigh_cells):
    def um(value):
        return int(round(value / layout.dbu))

    bodies_seen = 0
    for cell in layout.each_cell():
        bodies = region(cell, layout, POLYRES) & region(cell, layout, SALBLOCK)
        if bodies.is_empty():
            continue
        bodies_seen += bodies.count()
        poly = (region(cell, layout, GATPOLY) + region(cell, layout, POLYRES)).merged()
        resistors = poly.interacting(bodies)

        half = um(SPACE_UM) // 2 + 1
        # EXTBlock around the whole poly, heads included (Rppd.d, Rhi.e)
        block = resistors.sized(um(ENCLOSURE_UM)).sized(half).sized(-half)
        replace(cell, layout, EXTBLOCK, (region(cell, layout, EXTBLOCK) + block).merged())

        # Magic writes an rhigh with the same layers as an rppd, so only the
        # caller can say which cells hold rhigh. Their nSD copies the pSD.
        if cell.name in rhigh_cells:
            implant = region(cell, layout, PSD).interacting(bodies)
            replace(cell, layout, NSD, (region(cell, layout, NSD) + implant).merged())
    return bodies_seen


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS file, rewritten in place")
    parser.add_argument("--rhigh", action="append", default=[], metavar="CELL",
                        help="a cell whose resistors are rhigh (repeat for more)")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    missing = [name for name in args.rhigh if not layout.has_cell(name)]
    if missing:
        sys.exit(f"{args.gds} has no cell {', '.join(missing)}")

    bodies = mark(layout, set(args.rhigh))
    layout.write(args.gds)
    print(f"{args.gds}: EXTBlock over {bodies} resistor bodies")


if __name__ == "__main__":
    main()
