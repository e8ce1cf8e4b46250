# ============================================================================
# gds_cases.py  -  small GDS layouts for the layout rule tests
# ============================================================================

import json
import os
import re
from pathlib import Path

import klayout.db as db

from conftest import ROOT, run_script

RULES = ROOT / "layout" / "rules.py"

# ----------------------------------------------------------------------------
# Kit layers and rule figures
# ----------------------------------------------------------------------------
DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

# The cases take their layers from the kit's DRC deck, not from the layer map
# that the script reads, so that a wrong reading of the map shows.
DECK_LAYERS = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(
    r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", (DECK / "layers_def.drc").read_text(), re.M)}

ACTIV     = DECK_LAYERS["activ_drw"]
GATPOLY   = DECK_LAYERS["gatpoly_drw"]
CONT      = DECK_LAYERS["cont_drw"]
METAL1    = DECK_LAYERS["metal1_drw"]
METAL2    = DECK_LAYERS["metal2_drw"]
METAL3    = DECK_LAYERS["metal3_drw"]
METAL4    = DECK_LAYERS["metal4_drw"]
METAL5    = DECK_LAYERS["metal5_drw"]
TOPMETAL2 = DECK_LAYERS["topmetal2_drw"]
PSD       = DECK_LAYERS["psd_drw"]
NWELL     = DECK_LAYERS["nwell_drw"]
IND       = DECK_LAYERS["ind_drw"]

KIT_FIGURES = json.loads((DECK / "sg13g2_tech_default.json").read_text())["drc_rules"]

RESULT = re.compile(r"^(\S+)\s+(\S+)\s+worst\s+(\S+)(?: um)?\s+limit\s+(\S+) um\s+(PASS|FAIL)(.*)$")


# ----------------------------------------------------------------------------
# Devices and lines, as (layer, box in um)
# ----------------------------------------------------------------------------

def nmos(x, y, length=2.0):
    """N+ active of 1 um height with a gate across it, lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + length, y + 1.0)),
            (GATPOLY, (x + length / 2 - 0.1, y - 0.2, x + length / 2 + 0.1, y + 1.2))]


def tie(x, y, contact=True, metal=True):
    """Substrate tie of 1 um square, lower left corner at (x, y)."""
    boxes = [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contact:
        boxes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    if metal:
        boxes.append((METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7)))
    return boxes


def tie_ring(half, width=1.0):
    """Square ring of substrate tie around the origin, inner half size given."""
    outer = half + width
    boxes = []
    for x1, y1, x2, y2 in ((-outer, -outer, outer, -half), (-outer, half, outer, outer),
                           (-outer, -half, -half, half), (half, -half, outer, half)):
        boxes += [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]
    middle = half + width / 2
    boxes += [(CONT, (middle - 0.08, -0.08, middle + 0.08, 0.08)),
              (METAL1, (middle - 0.2, -0.2, middle + 0.2, 0.2))]
    return boxes


def well(x1, y1, x2, y2):
    return [(NWELL, (x1, y1, x2, y2))]


def lines(layer, gap, run, width=1.0, other=None, end=3.0, x=0.0):
    """Two vertical lines side by side, offset along y so that they share exactly the run."""
    other = width if other is None else other
    return [(layer, (x, 0.0, x + width, run + end)),
            (layer, (x + width + gap, end, x + width + gap + other, 2 * end + run))]


# ----------------------------------------------------------------------------
# Files and runs
# ----------------------------------------------------------------------------

def write_gds(path, boxes, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def results(output):
    """Printed lines by (cell, rule), as worst figure or None, limit, verdict and the rest."""
    found = {}
    for text in output.splitlines():
        match = RESULT.match(text)
        if match:
            cell, rule, worst, limit, verdict, rest = match.groups()
            figure = None if worst == "none" else float(worst)
            found[cell, rule] = (figure, float(limit), verdict, rest.strip())
    return found


def check(*paths, env=None):
    """Run the rule script, returning the process and its printed results."""
    result = run_script(RULES, *paths, env=env)
    return result, results(result.stdout)


def check_boxes(tmp_path, boxes, name="case"):
    return check(write_gds(tmp_path / f"{name}.gds", boxes, name))
