# ============================================================================
# test_layout_rules.py  -  tests of the LU.b and wide-line spacing script
# ============================================================================

import klayout.db as db
import pytest

from gds_cases import (METAL1, METAL2, TOPMETAL2, check, check_boxes, lines, nmos, tie, well,
                       write_gds)

# a tie far from every test line, so that a metal case holds active area
CORNER_TIE = tie(-50.0, -50.0)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_nmos_distance_to_tie(tmp_path, distance, expected):
    # far end of the N+ at the distance from the tie's edge
    result, counts = check_boxes(tmp_path, tie(-1.0, 0.0) + nmos(distance - 2.0, 0.0))
    assert counts["case lu_b violations"] == expected
    assert counts["case wide_space violations"] == 0
    assert (result.returncode != 0) == bool(expected)


@pytest.mark.parametrize("left, right", [(19.0, 21.0), (21.0, 19.0)])
def test_farther_nmos_is_the_one_flagged(tmp_path, left, right):
    boxes = tie(-0.5, 0.0) + nmos(-0.5 - left, 0.0) + nmos(right - 1.5, 0.0)
    result, counts = check_boxes(tmp_path, boxes)
    assert counts["case lu_b violations"] == 1
    flagged = [line for line in result.stdout.splitlines() if "lu_b violation from" in line]
    expected = "from (-21.500, 0.000)" if left > right else "to (21.500, 1.000)"
    assert expected in flagged[0]


def test_every_part_of_long_nplus_counts(tmp_path):
    result, counts = check_boxes(tmp_path, nmos(0.0, 0.0, length=40.0) + tie(-2.0, 0.0))
    assert counts["case lu_b violations"] == 1
    assert "from (19.000, 0.000) to (40.000, 1.000)" in result.stdout
    assert result.returncode != 0


def test_nplus_in_nwell_is_not_counted(tmp_path):
    boxes = nmos(0.0, 0.0) + well(-1.0, -1.0, 3.0, 2.0) + tie(40.0, 0.0)
    result, counts = check_boxes(tmp_path, boxes)
    assert counts["case lu_b violations"] == 0
    assert result.returncode == 0


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = nmos(0.0, 0.0) + tie(5.0, 0.0) + well(4.0, -1.0, 7.0, 2.0)
    _, counts = check_boxes(tmp_path, boxes)
    assert counts["case lu_b violations"] == 1


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, gap, run, width, expected", [
    (METAL1,    0.21,  2.0,  1.0,  1),
    (METAL1,    0.23,  2.0,  1.0,  0),
    (METAL1,    0.21,  0.9,  1.0,  0),
    (METAL1,    0.21,  1.1,  1.0,  1),
    (METAL1,    0.21,  2.0,  0.35, 1),
    (METAL1,    0.20,  2.0,  0.25, 0),
    (METAL2,    0.23,  2.0,  1.0,  1),
    (METAL2,    0.25,  2.0,  1.0,  0),
    (METAL2,    0.23,  2.0,  0.35, 0),
    (METAL1,    0.55, 12.0, 12.0,  1),
    (METAL1,    0.65, 12.0, 12.0,  0),
    (METAL1,    0.55,  9.0, 12.0,  0),
    (TOPMETAL2, 4.9,  60.0,  6.0,  1),
    (TOPMETAL2, 5.1,  60.0,  6.0,  0),
    (TOPMETAL2, 4.9,  40.0,  6.0,  0),
])
def test_wide_line_space(tmp_path, layer, gap, run, width, expected):
    result, counts = check_boxes(tmp_path, lines(layer, gap, run, width) + CORNER_TIE)
    assert counts["case wide_space violations"] == expected
    assert counts["case lu_b violations"] == 0
    assert (result.returncode != 0) == bool(expected)
    if expected:
        assert f"space {gap:.3f} um" in result.stdout
        assert f"over {run:.3f} um" in result.stdout


@pytest.mark.parametrize("width, other", [(1.0, 0.2), (0.2, 1.0)])
def test_one_wide_line_is_enough(tmp_path, width, other):
    _, counts = check_boxes(tmp_path, lines(METAL1, 0.21, 2.0, width, other) + CORNER_TIE)
    assert counts["case wide_space violations"] == 1


def test_run_counts_only_beside_the_wide_part(tmp_path):
    # wide for 0.8 um, then 0.2 um wide along the neighbour for the rest of its 3 um
    boxes = [(METAL1, (0.0, 0.0, 1.0, 0.8)), (METAL1, (0.8, 0.0, 1.0, 3.0)),
             (METAL1, (1.21, 0.0, 1.41, 3.0))] + CORNER_TIE
    _, counts = check_boxes(tmp_path, boxes)
    assert counts["case wide_space violations"] == 0


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_several_files(tmp_path):
    good = write_gds(tmp_path / "good.gds", nmos(0.0, 0.0) + tie(5.0, 0.0), "good")
    bad = write_gds(tmp_path / "bad.gds", nmos(0.0, 0.0) + tie(30.0, 0.0), "bad")
    result, counts = check(good, bad)
    assert counts["good lu_b violations"] == 0
    assert counts["bad lu_b violations"] == 1
    assert result.returncode != 0


def test_missing_file(tmp_path):
    result, _ = check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)))
    result, _ = check(path)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result, _ = check(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_no_active_area(tmp_path):
    result, _ = check_boxes(tmp_path, lines(METAL1, 0.5, 2.0))
    assert result.returncode != 0
    assert "no active area" in result.stderr
