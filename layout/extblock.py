#!/usr/bin/env python3
# ============================================================================
# extblock.py  -  add the EXTBlock that Magic leaves off rppd
# ============================================================================
"""Cover every rppd body of a GDS with EXTBlock (111/0), in place.

Magic writes IHP's rppd resistors without EXTBlock, which the kit's DRC deck
needs around the whole poly of the resistor (Rppd.d, 0.18 um), and which
signoff's extraction needs to see an rppd at all. The poly of an rppd is the
PolyRes body with the GatPoly heads that touch it.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18
MERGE = 0.155


def add_extblock(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"extblock: cannot read {path}: {error}")
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"extblock: {path} has {len(layout.top_cells())} top cells, expected one")

    # The block goes into the cell that holds the resistor, because Magic
    # reads each cell of a GDS on its own and finds no rppd otherwise.
    polyres = layout.layer(*POLYRES)
    grow = round((ENCLOSURE + MERGE) / layout.dbu)
    shrink = round(MERGE / layout.dbu)
    found = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        body = db.Region(cell.begin_shapes_rec(polyres))
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
        resistors = (poly + body).merged().interacting(body)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(grow).sized(-shrink))
        found += resistors.count()

    if found:
        layout.write(path)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: extblock.py GDS")
    add_extblock(argv[0])


if __name__ == "__main__":
    main()
