#!/usr/bin/env python3
# ============================================================================
# extblock.py  -  add EXTBlock over every rppd body in a GDS
# ============================================================================
"""Magic writes IHP's rppd without EXTBlock (111/0), which the kit needs to
see the resistor as a device. The block copies the body marker (128/0) onto
EXTBlock in every cell that has one and rewrites the file in place."""

import sys

import klayout.db as db

BODY = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    body = layout.find_layer(*BODY)
    if body is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        shapes = cell.shapes(body)
        if shapes.is_empty():
            continue
        cell.shapes(extblock).insert(db.Region(shapes).merged())
        count += 1
    layout.write(path)
    return count


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: extblock.py FILE.gds")
    print(f"extblock: {add_extblock(argv[1])} cells marked")


if __name__ == "__main__":
    main(sys.argv)
