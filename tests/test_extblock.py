# ============================================================================
# test_extblock.py  -  tests of the EXTBlock step on rppd
# ============================================================================

import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import extblock  # noqa: E402

UM = 1000


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))


def resistor(layout, cell, x, length=10.0):
    """An rppd as Magic writes it: PolyRes body, GatPoly heads."""
    cell.shapes(layout.layer(128, 0)).insert(box(x, 0, x + 0.5, length))
    cell.shapes(layout.layer(5, 0)).insert(box(x, -0.4, x + 0.5, 0))
    cell.shapes(layout.layer(5, 0)).insert(box(x, length, x + 0.5, length + 0.4))


def write(path, xs, gate=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("res")
    for x in xs:
        resistor(layout, child, x)
    if gate:
        top.shapes(layout.layer(5, 0)).insert(box(20, 0, 20.13, 1))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(3000, 2000))))
    layout.write(str(path))


def blocks(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(layout.layer(111, 0))).merged()
        if not region.is_empty():
            found[cell.name] = [polygon.bbox() for polygon in region.each()]
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_block_encloses_body_and_heads_by_018(tmp_path):
    gds = tmp_path / "one.gds"
    write(gds, [0.0])
    assert extblock.add_extblock(str(gds)) == 1
    assert blocks(gds) == {"res": [box(-0.18, -0.58, 0.68, 10.58)]}


def test_block_sits_in_the_resistor_cell_not_the_top(tmp_path):
    gds = tmp_path / "gate.gds"
    write(gds, [0.0], gate=True)
    extblock.add_extblock(str(gds))
    assert list(blocks(gds)) == ["res"]


def test_close_resistors_share_one_block(tmp_path):
    gds = tmp_path / "close.gds"
    write(gds, [0.0, 0.98])
    extblock.add_extblock(str(gds))
    assert blocks(gds)["res"] == [box(-0.18, -0.58, 1.66, 10.58)]


def test_far_resistors_keep_their_own_blocks(tmp_path):
    gds = tmp_path / "far.gds"
    write(gds, [0.0, 3.0])
    extblock.add_extblock(str(gds))
    assert sorted(blocks(gds)["res"], key=lambda b: b.left) == [
        box(-0.18, -0.58, 0.68, 10.58), box(2.82, -0.58, 3.68, 10.58)]


def test_layout_without_rppd_is_left_alone(tmp_path):
    gds = tmp_path / "none.gds"
    write(gds, [])
    before = gds.read_bytes()
    assert extblock.add_extblock(str(gds)) == 0
    assert gds.read_bytes() == before


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02not a stream file")
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(gds))
