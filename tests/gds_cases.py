# ============================================================================
# gds_cases.py  -  small GDS layouts for the layout rule tests
# ============================================================================

import klayout.db as db

from conftest import ROOT, figures, run_script

RULES = ROOT / "layout" / "rules.py"

# ----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
TOPMETAL2 = (134, 0)


# ----------------------------------------------------------------------------
# Devices and lines, as (layer, box in um)
# ----------------------------------------------------------------------------

def nmos(x, y, length=2.0):
    """N+ active with a gate across it, lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + length, y + 1.0)),
            (GATPOLY, (x + length / 2 - 0.1, y - 0.2, x + length / 2 + 0.1, y + 1.2))]


def tie(x, y):
    """Substrate tie of 1 um square, lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def well(x1, y1, x2, y2):
    return [(NWELL, (x1, y1, x2, y2))]


def lines(layer, gap, run, width=1.0, other=None, end=3.0):
    """Two vertical lines side by side, offset along y so that they share exactly the run."""
    other = width if other is None else other
    return [(layer, (0.0, 0.0, width, run + end)),
            (layer, (width + gap, end, width + gap + other, 2 * end + run))]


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


def check(*paths):
    """Run the rule script, returning the process and its printed counts."""
    result = run_script(RULES, *paths)
    return result, figures(result.stdout)


def check_boxes(tmp_path, boxes, name="case"):
    return check(write_gds(tmp_path / f"{name}.gds", boxes, name))
