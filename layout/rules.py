#!/usr/bin/env python3
# ============================================================================
# rules.py  -  LU.b and wide-line spacing on drawn GDS
# ============================================================================

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as xml
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Rules, lengths in um
# ----------------------------------------------------------------------------
LAYER_MAP = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

TIE_REACH     = 20.0
CIRCLE_POINTS = 256
SEARCH_FACTOR = 2.0

# rule, layer, wider than, run above, least space
WIDE_RULES = (
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,  0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,  0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,  0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,  0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,  0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,  5.00),
)

FRONT_LAYERS = ("Activ", "pSD", "NWell", "Cont", "nSD.block", "PWell.block", "IND")


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layer map
# ----------------------------------------------------------------------------

def kit_layers():
    """GDS layer and datatype of each layer used here, from the kit's KLayout layer map."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = Path(root) / LAYER_MAP
    if not path.is_file():
        raise InputError(f"no layer map at {path}")
    try:
        tree = xml.parse(path)
    except xml.ParseError as error:
        raise InputError(f"unreadable layer map {path} ({error})")

    found = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", entry.findtext("source") or "")
        if name and match:
            found[name] = (int(match[1]), int(match[2]))

    wanted = {name: name if "." in name else f"{name}.drawing"
              for name in FRONT_LAYERS + tuple(rule[1] for rule in WIDE_RULES)}
    missing = sorted(kit for kit in wanted.values() if kit not in found)
    if missing:
        raise InputError(f"layer map {path} lacks {', '.join(missing)}")
    return {name: found[kit] for name, kit in wanted.items()}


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


class Cell:
    """Merged, flattened shapes of one cell, layer by layer."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers

    def __getitem__(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.layout.dbu

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def where(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f})"


# ----------------------------------------------------------------------------
# LU.b, reach from N+ outside NWell to a substrate tie
# ----------------------------------------------------------------------------

def disc(radius):
    # Inscribed, so whatever it covers is truly within the radius. Off the
    # vertices the reach reads up to 2 nm long at 20 um.
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(cell):
    """Farthest distance from any part of N+ to a tie, with the place, or a reason for none."""
    active = cell["Activ"]
    if active.is_empty():
        raise InputError(f"cell {cell.cell.name} holds no Activ")

    # N+ and p+ taps as the kit derives them
    wells = cell["NWell"] + cell["PWell.block"]
    psd = cell["pSD"]
    nplus = active - psd - cell["nSD.block"] - wells
    ptap = (active & psd) - wells

    # A tap counts as a tie only with a contact under Metal1, which the kit's
    # deck does not ask, because a floating tap does not hold the substrate.
    ties = ptap.overlapping(cell["Cont"] & cell["Metal1"] & ptap)

    if nplus.is_empty():
        return None, None, "no N+ outside NWell"
    if ties.is_empty():
        return math.inf, nplus.bbox(), "no substrate tie"
    remainder = nplus - ties
    if remainder.is_empty():
        return 0.0, None, ""

    # smallest reach that covers every N+, to the database unit
    covered = cell.dbu(2 * TIE_REACH)
    while not (nplus - ties.minkowski_sum(disc(covered))).is_empty():
        covered *= 2
    short = 0
    while covered - short > 1:
        middle = (short + covered) // 2
        left = nplus - ties.minkowski_sum(disc(middle))
        if left.is_empty():
            covered = middle
        else:
            short, remainder = middle, left
    return cell.um(covered), next(remainder.each()).bbox(), ""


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


def wide_space(cell, layer, width, run, space):
    """Least space beside a wide line over a run above the threshold, with the place."""
    metal = cell[layer]

    # The kit leaves TopMetal2 inside inductor regions out of this rule.
    lines = metal - cell["IND"] if layer == "TopMetal2" else metal

    # parts wider than the width, and their sides on the metal outline
    half = cell.dbu(width / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None, None, f"no {layer} wider than {width:g} um"
    sides = list((metal.edges() & wide.sized(1)).each())

    # Pairs come from the metal alone. The kit's deck separates the metal from
    # its own wide part, and the coincident metal edge shields that pair, so the
    # deck's rule misses a plain pair of wide lines. Pairs are searched past
    # the limit so that a pass still shows its margin.
    search = cell.dbu(SEARCH_FACTOR * space)
    least, place = None, None
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, None, None)
    for pair in pairs.each():
        parallel = max(facing_run(pair.first, pair.second, sides),
                       facing_run(pair.second, pair.first, sides))
        if parallel < cell.dbu(run) + 0.5:
            continue
        if least is None or pair.distance() < least:
            least, place = pair.distance(), pair.bbox()

    if least is None:
        return None, None, f"no neighbour within {cell.um(search):.3f} um"
    return cell.um(least), place, ""


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def line(cell, rule, worst, limit, passed, place, note):
    if worst is None:
        figure = "    none   "
    elif worst == math.inf:
        figure = "     inf um"
    else:
        figure = f"{worst:8.3f} um"
    text = f"{cell.cell.name:<16} {rule:<7} worst {figure}  limit {limit:7.3f} um  "
    text += "PASS" if passed else "FAIL"
    if place is not None:
        text += f"  at {cell.where(place)} um"
    if note:
        text += f"  {note}"
    return text


def measure(cell):
    """One line per rule, and whether every rule passed."""
    lines = []
    worst, place, note = latchup(cell)
    passed = worst is None or worst <= TIE_REACH
    lines.append(line(cell, "LU.b", worst, TIE_REACH, passed, place, note))
    every = passed

    for rule, layer, width, run, space in WIDE_RULES:
        worst, place, note = wide_space(cell, layer, width, run, space)
        passed = worst is None or cell.dbu(worst) >= cell.dbu(space)
        lines.append(line(cell, rule, worst, space, passed, place, note))
        every = every and passed
    return lines, every


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on GDS files")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", action="append", default=[],
                        help="cell to measure instead of the top cell (may repeat)")
    arguments = parser.parse_args(argv)

    try:
        layers = kit_layers()
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    failed = False
    for path in arguments.gds:
        try:
            layout, cells = load(path, arguments.cell)
            for cell in cells:
                lines, passed = measure(Cell(layout, cell, layers))
                print("\n".join(lines))
                failed = failed or not passed
        except InputError as error:
            print(f"rules.py: {path}: {error}", file=sys.stderr)
            failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
