#!/usr/bin/env python3
# ============================================================================
# rules.py  -  latch-up reach and wide-line spacing on drawn GDS
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ----------------------------------------------------------------------------
# Rule values in um
# ----------------------------------------------------------------------------
TIE_REACH     = 20.0
CIRCLE_POINTS = 256

# layer name, GDS layer, wider than, run above, least space
WIDE_RULES = (
    ("Metal1",    (8, 0),    0.30,  1.0, 0.22),
    ("Metal1",    (8, 0),   10.0,  10.0, 0.60),
    ("Metal2",    (10, 0),   0.39,  1.0, 0.24),
    ("Metal2",    (10, 0),  10.0,  10.0, 0.60),
    ("Metal3",    (30, 0),   0.39,  1.0, 0.24),
    ("Metal3",    (30, 0),  10.0,  10.0, 0.60),
    ("Metal4",    (50, 0),   0.39,  1.0, 0.24),
    ("Metal4",    (50, 0),  10.0,  10.0, 0.60),
    ("Metal5",    (67, 0),   0.39,  1.0, 0.24),
    ("Metal5",    (67, 0),  10.0,  10.0, 0.60),
    ("TopMetal2", (134, 0),   5.0,  50.0, 5.00),
)


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path, names):
    """The layout in a GDS file and the cells to measure in it."""
    if not path.is_file():
        raise InputError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"unreadable ({str(error).splitlines()[0]})")

    if names:
        cells = [layout.cell(name) for name in names]
        missing = [name for name, cell in zip(names, cells) if cell is None]
        if missing:
            raise InputError(f"no cell named {', '.join(missing)}")
        return layout, cells

    tops = layout.top_cells()
    if not tops:
        raise InputError("no top cell")
    if len(tops) > 1:
        raise InputError(f"{len(tops)} top cells, name one with --cell")
    return layout, tops


def shapes(layout, cell, layer):
    """Every shape of one layer below the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b, N+ outside the n-well within reach of a substrate tie
# ----------------------------------------------------------------------------

def disc(radius):
    """Polygon inscribed in a circle, so whatever it covers is truly within the radius."""
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    active = shapes(layout, cell, ACTIV)
    if active.is_empty():
        raise InputError(f"cell {cell.name} holds no active area")

    # P-well, N+ and ties as the kit derives them
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = (active - psd - shapes(layout, cell, NSD_BLOCK)) - wells
    ties = (active & psd) - wells

    # N+ left over once every tie is grown by the reach
    reach = ties.minkowski_sum(disc(dbu(layout, TIE_REACH)))
    beyond = (nplus - reach).merged()

    found = []
    for polygon in beyond.each():
        box = polygon.bbox()
        found.append(f"{cell.name} lu_b violation from ({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}) "
                     f"to ({um(layout, box.right):.3f}, {um(layout, box.top):.3f}) um: "
                     f"N+ beyond {TIE_REACH:g} um of a substrate tie")
    return found


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def along(piece, edge):
    """Positions of a piece's ends along an edge, from 0 to the edge's length."""
    direction = edge.d()
    length = edge.length()
    starts = [((point - edge.p1).sprod(direction)) / length for point in (piece.p1, piece.p2)]
    return min(starts), max(starts)


def facing_run(edge, facing, sides):
    """Longest stretch of a wide line's sides on the edge, projected onto the facing edge."""
    longest = 0.0
    for side in sides:
        if not edge.coincident(side):
            continue
        low, high = along(side, edge)
        low, high = max(low, 0.0), min(high, edge.length())
        if high <= low:
            continue
        unit = edge.d().to_dtype() * (1 / edge.length())
        part = db.DEdge(edge.p1.to_dtype() + unit * low, edge.p1.to_dtype() + unit * high)
        start, end = along(part, facing.to_dtype())
        longest = max(longest, min(end, facing.length()) - max(start, 0.0))
    return longest


def wide_spacing(layout, cell):
    found = []
    for name, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue

        # The kit leaves TopMetal2 inside inductor regions out of this rule.
        lines = metal - shapes(layout, cell, IND) if name == "TopMetal2" else metal

        # parts wider than the width, and their sides on the metal outline
        half = dbu(layout, width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        sides = list((metal.edges() & wide.sized(1)).each())

        pairs = metal.space_check(dbu(layout, space), False, db.Metrics.Projection, None, None, None)
        for pair in pairs.each():
            parallel = max(facing_run(pair.first, pair.second, sides),
                           facing_run(pair.second, pair.first, sides))
            if um(layout, parallel) <= run:
                continue
            centre = pair.bbox().center()
            found.append(f"{cell.name} wide_space violation at ({um(layout, centre.x):.3f}, "
                         f"{um(layout, centre.y):.3f}) um: {name} space {um(layout, pair.distance()):.3f} um "
                         f"< {space:g} beside a line wider than {width:g} um over {um(layout, parallel):.3f} um")
    return found


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on GDS files")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", action="append", default=[],
                        help="cell to measure instead of the top cell (may repeat)")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            layout, cells = load(path, arguments.cell)
            for cell in cells:
                results = {"lu_b": latchup(layout, cell), "wide_space": wide_spacing(layout, cell)}
                for rule, found in results.items():
                    for line in found:
                        print(line)
                    print(f"{cell.name} {rule} violations = {len(found)}")
                    failed = failed or bool(found)
        except InputError as error:
            print(f"rules.py: {path}: {error}", file=sys.stderr)
            failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
