#!/usr/bin/env python3
"""Our own measurement of SG13G2's LU.b and wide-metal spacing rules on a GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)

LU_B_UM = 20.0

# (layer name, GDS layer, space um, a line wider than this um, parallel run above this um)
SPACING = [
    ("Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("Metal1", (8, 0), 0.6, 10.0, 10.0),
    *[(name, spec, space, wide, run)
      for name, spec in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0)))
      for space, wide, run in ((0.24, 0.39, 1.0), (0.6, 10.0, 10.0))],
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = layout.cell(tops[0])
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    """A polygon just outside a circle of radius (dbu), for a Euclidean reach."""
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, top):
    """Parts of N+ active outside every n-well that lie over 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        return db.Region()
    psd = region(layout, top, PSD)
    pwell = (activ + region(layout, top, NWELL)).bbox()
    pwell = db.Region(pwell).sized(1) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = round(LU_B_UM / layout.dbu)
    covered = ties.minkowski_sum(disc(reach)).merged() if not ties.is_empty() else db.Region()
    return n_active - covered


def spacing(layout, top, spec, space_um, wide_um, run_um):
    """Edge pairs closer than space_um where one side belongs to a line wider than
    wide_um and the two run in parallel for more than run_um."""
    metal = region(layout, top, spec)
    if metal.is_empty():
        return []
    um = 1 / layout.dbu
    half = math.floor(wide_um * um / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space_um * um), False, db.Region.Euclidian, None,
                              math.floor(run_um * um) + 1, None)
    touching = wide.sized(1)
    return [pair for pair in pairs.each()
            if any(not db.Edges([edge]).inside_part(touching).is_empty() for edge in (pair.first, pair.second))]


def measure(path, cell_name=None):
    layout, top = load(path, cell_name)
    if layout.find_layer(*ACTIV) is None and all(layout.find_layer(*rule[1]) is None for rule in SPACING):
        raise LayoutError(f"{path}: none of the rules' layers is drawn")
    lines = []
    lu = latchup(layout, top)
    for polygon in lu.each():
        box = polygon.bbox()
        lines.append(f"LU.b: N+ active over {LU_B_UM:g} um from a substrate tie at "
                     f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
    violations = {"lu_b": lu.count(), "spacing": 0}
    for name, spec, space_um, wide_um, run_um in SPACING:
        for pair in spacing(layout, top, spec, space_um, wide_um, run_um):
            box = pair.bbox()
            violations["spacing"] += 1
            lines.append(f"{name}: space under {space_um:g} um beside a line wider than {wide_um:g} um at "
                         f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
    return violations, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    try:
        violations, lines = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"lu_b_violations = {violations['lu_b']}")
    print(f"spacing_violations = {violations['spacing']}")
    return 1 if any(violations.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
