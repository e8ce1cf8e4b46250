# ============================================================================
# test_layout_rules.py  -  tests of the LU.b and wide-line spacing script
# ============================================================================

import math

import klayout.db as db
import pytest

from gds_cases import (ACTIV, IND, KIT_FIGURES, METAL1, METAL2, METAL3, METAL4, METAL5,
                       TOPMETAL2, check, check_boxes, lines, nmos, tie, tie_ring, well, write_gds)

# a tie far from every test line, so that a metal case holds active area
CORNER_TIE = tie(-50.0, -50.0)

EVERY_RULE = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
              "M5.e", "M5.f", "TM2.bR"]


def place(rest):
    """The x and y printed after 'at'."""
    inside = rest.split("at (", 1)[1].split(")", 1)[0]
    return tuple(float(value) for value in inside.split(","))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("distance, verdict", [(19.0, "PASS"), (20.0, "PASS"), (21.0, "FAIL")])
def test_nmos_distance_to_tie(tmp_path, distance, verdict):
    # far end of the N+ at the distance from the tie's edge
    result, found = check_boxes(tmp_path, tie(-1.0, 0.0) + nmos(distance - 2.0, 0.0))
    worst, limit, printed, _ = found["case", "LU.b"]
    assert worst == pytest.approx(distance, abs=0.001)
    assert limit == 20.0
    assert printed == verdict
    assert (result.returncode != 0) == (verdict == "FAIL")


@pytest.mark.parametrize("left, right, worst, verdict", [
    (15.0, 18.0, 18.0, "PASS"),
    (18.0, 15.0, 18.0, "PASS"),
    (19.0, 21.0, 21.0, "FAIL"),
    (21.0, 19.0, 21.0, "FAIL"),
    (21.0, 24.0, 24.0, "FAIL"),
    (24.0, 21.0, 24.0, "FAIL"),
])
def test_farther_nmos_sets_the_worst(tmp_path, left, right, worst, verdict):
    boxes = tie(-0.5, 0.0) + nmos(-0.5 - left, 0.0) + nmos(right - 1.5, 0.0)
    _, found = check_boxes(tmp_path, boxes)
    figure, _, printed, rest = found["case", "LU.b"]
    assert figure == pytest.approx(worst, abs=0.001)
    assert printed == verdict
    far_end = -0.5 - left if left > right else right + 0.5
    assert place(rest)[0] == pytest.approx(far_end, abs=0.01)


@pytest.mark.parametrize("corner, verdict", [((12.0, 15.0), "PASS"), ((15.0, 15.0), "FAIL")])
def test_reach_is_euclidean(tmp_path, corner, verdict):
    # far corner of the N+ at (dx, dy) from the tie's corner
    dx, dy = corner
    _, found = check_boxes(tmp_path, tie(0.0, 0.0) + nmos(dx - 1.0, dy, length=2.0))
    figure, _, printed, _ = found["case", "LU.b"]
    assert math.hypot(dx, dy) <= figure <= math.hypot(dx, dy) + 0.003
    assert printed == verdict


def test_every_part_of_long_nplus_counts(tmp_path):
    result, found = check_boxes(tmp_path, nmos(0.0, 0.0, length=40.0) + tie(-2.0, 0.0))
    figure, _, printed, rest = found["case", "LU.b"]
    assert figure == pytest.approx(41.0, abs=0.001)
    assert printed == "FAIL"
    assert place(rest)[0] == pytest.approx(40.0, abs=0.01)
    assert result.returncode != 0


@pytest.mark.parametrize("half, verdict", [(15.0, "PASS"), (25.0, "FAIL")])
def test_nmos_inside_a_tie_ring(tmp_path, half, verdict):
    _, found = check_boxes(tmp_path, tie_ring(half) + nmos(-1.0, -0.5))
    figure, _, printed, _ = found["case", "LU.b"]
    assert figure == pytest.approx(half, abs=0.001)
    assert printed == verdict


def test_nplus_in_nwell_is_not_counted(tmp_path):
    boxes = nmos(0.0, 0.0) + well(-1.0, -1.0, 3.0, 2.0) + tie(40.0, 0.0)
    result, found = check_boxes(tmp_path, boxes)
    figure, _, printed, rest = found["case", "LU.b"]
    assert figure is None
    assert printed == "PASS"
    assert "no N+" in rest
    assert result.returncode == 0


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = nmos(0.0, 0.0) + tie(5.0, 0.0) + well(4.0, -1.0, 7.0, 2.0)
    result, found = check_boxes(tmp_path, boxes)
    _, _, printed, rest = found["case", "LU.b"]
    assert printed == "FAIL"
    assert "no substrate tie" in rest
    assert result.returncode != 0


@pytest.mark.parametrize("contact, metal", [(False, True), (True, False)])
def test_tie_needs_contact_and_metal1(tmp_path, contact, metal):
    # an open tie 1 um from the N+, a tied one 12 um from its far end
    boxes = nmos(0.0, 0.0) + tie(3.0, 0.0, contact, metal) + tie(-11.0, 0.0)
    _, found = check_boxes(tmp_path, boxes)
    figure, _, printed, _ = found["case", "LU.b"]
    assert figure == pytest.approx(12.0, abs=0.001)
    assert printed == "PASS"


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

# rule, layer, wider than, run above, least space, kit's key, width and run of a plain case
WIDE_RULES = [
    ("M1.e",   METAL1,     0.30,   1.0,   0.22,  "M1_e",    1.0,   2.0),
    ("M1.f",   METAL1,    10.0,   10.0,   0.60,  "M1_f",   12.0,  12.0),
    ("M2.e",   METAL2,     0.39,   1.0,   0.24,  "Mn_e",    1.0,   2.0),
    ("M2.f",   METAL2,    10.0,   10.0,   0.60,  "Mn_f",   12.0,  12.0),
    ("M3.e",   METAL3,     0.39,   1.0,   0.24,  "Mn_e",    1.0,   2.0),
    ("M3.f",   METAL3,    10.0,   10.0,   0.60,  "Mn_f",   12.0,  12.0),
    ("M4.e",   METAL4,     0.39,   1.0,   0.24,  "Mn_e",    1.0,   2.0),
    ("M4.f",   METAL4,    10.0,   10.0,   0.60,  "Mn_f",   12.0,  12.0),
    ("M5.e",   METAL5,     0.39,   1.0,   0.24,  "Mn_e",    1.0,   2.0),
    ("M5.f",   METAL5,    10.0,   10.0,   0.60,  "Mn_f",   12.0,  12.0),
    ("TM2.bR", TOPMETAL2,  5.0,   50.0,   5.00,  "TM2_bR",  6.0,  60.0),
]

LIMITS = {row[0]: row[4] for row in WIDE_RULES}
STEP   = 0.005


def wide_cases():
    """Space at and below the limit, then run and width at and just past their thresholds."""
    for rule, layer, width, run, space, _, plain_width, plain_run in WIDE_RULES:
        below = space - STEP
        yield rule, layer, plain_width,  plain_run,   space, space, "PASS"
        yield rule, layer, plain_width,  plain_run,   below, below, "FAIL"
        yield rule, layer, plain_width,  run,         below, None,  "PASS"
        yield rule, layer, plain_width,  run + STEP,  below, below, "FAIL"
        yield rule, layer, width,        plain_run,   below, None,  "PASS"
        yield rule, layer, width + STEP, plain_run,   below, below, "FAIL"


@pytest.mark.parametrize("rule, width, run, space, key", [
    (rule, width, run, space, key) for rule, _, width, run, space, key, _, _ in WIDE_RULES])
def test_figures_agree_with_the_kit(rule, width, run, space, key):
    assert (KIT_FIGURES[f"{key}_w"], KIT_FIGURES[f"{key}_cr"], KIT_FIGURES[key]) == (width, run, space)


def test_tie_reach_agrees_with_the_kit():
    assert KIT_FIGURES["LU_b"] == 20.0


@pytest.mark.parametrize("rule, layer, width, run, gap, worst, verdict", list(wide_cases()))
def test_wide_line_space(tmp_path, rule, layer, width, run, gap, worst, verdict):
    result, found = check_boxes(tmp_path, lines(layer, gap, run, width) + CORNER_TIE)
    figure, limit, printed, rest = found["case", rule]
    assert figure == (None if worst is None else pytest.approx(worst, abs=1e-6))
    assert limit == pytest.approx(LIMITS[rule])
    assert printed == verdict
    assert (result.returncode != 0) == (verdict == "FAIL")
    if figure is not None:
        assert place(rest)[0] == pytest.approx(width + gap / 2, abs=0.001)


@pytest.mark.parametrize("gap, worst", [(0.40, 0.40), (0.45, None)])
def test_margin_is_shown_up_to_twice_the_limit(tmp_path, gap, worst):
    result, found = check_boxes(tmp_path, lines(METAL1, gap, 2.0) + CORNER_TIE)
    figure, _, printed, _ = found["case", "M1.e"]
    assert figure == (None if worst is None else pytest.approx(worst, abs=1e-6))
    assert printed == "PASS"
    assert result.returncode == 0


def test_topmetal2_in_inductor_is_left_out(tmp_path):
    boxes = lines(TOPMETAL2, 4.995, 60.0, 6.0) + [(IND, (-1.0, -1.0, 20.0, 70.0))] + CORNER_TIE
    result, found = check_boxes(tmp_path, boxes)
    assert found["case", "TM2.bR"][0] is None
    assert result.returncode == 0


@pytest.mark.parametrize("width, other", [(1.0, 0.2), (0.2, 1.0)])
def test_one_wide_line_is_enough(tmp_path, width, other):
    _, found = check_boxes(tmp_path, lines(METAL1, 0.215, 2.0, width, other) + CORNER_TIE)
    assert found["case", "M1.e"][:3] == (pytest.approx(0.215), 0.22, "FAIL")


def test_run_counts_only_beside_the_wide_part(tmp_path):
    # wide for 0.8 um, then 0.2 um wide along the neighbour for the rest of its 3 um
    boxes = [(METAL1, (0.0, 0.0, 1.0, 0.8)), (METAL1, (0.8, 0.0, 1.0, 3.0)),
             (METAL1, (1.21, 0.0, 1.41, 3.0))] + CORNER_TIE
    _, found = check_boxes(tmp_path, boxes)
    assert found["case", "M1.e"][0] is None


@pytest.mark.parametrize("left, right, worst, verdict", [
    (0.25, 0.23, 0.23, "PASS"),
    (0.23, 0.25, 0.23, "PASS"),
    (0.21, 0.215, 0.21, "FAIL"),
    (0.215, 0.21, 0.21, "FAIL"),
])
def test_nearer_neighbour_sets_the_worst(tmp_path, left, right, worst, verdict):
    # wide line from x 0 to 1 between two narrow ones
    boxes = [(METAL1, (0.0, 0.0, 1.0, 5.0)),
             (METAL1, (-left - 0.2, 0.0, -left, 5.0)),
             (METAL1, (1.0 + right, 0.0, 1.2 + right, 5.0))] + CORNER_TIE
    _, found = check_boxes(tmp_path, boxes)
    figure, _, printed, rest = found["case", "M1.e"]
    assert figure == pytest.approx(worst, abs=1e-6)
    assert printed == verdict
    near_gap = -worst / 2 if left < right else 1.0 + worst / 2
    assert place(rest)[0] == pytest.approx(near_gap, abs=0.001)


# ----------------------------------------------------------------------------
# Files and cells
# ----------------------------------------------------------------------------

def test_one_line_per_cell_and_rule(tmp_path):
    good = write_gds(tmp_path / "good.gds", nmos(0.0, 0.0) + tie(5.0, 0.0), "good")
    bad = write_gds(tmp_path / "bad.gds", nmos(0.0, 0.0) + tie(30.0, 0.0), "bad")
    result, found = check(good, bad)
    assert sorted(found) == sorted((cell, rule) for cell in ("good", "bad") for rule in EVERY_RULE)
    assert len(result.stdout.splitlines()) == 2 * len(EVERY_RULE)
    assert found["good", "LU.b"][2] == "PASS"
    assert found["bad", "LU.b"][2] == "FAIL"
    assert result.returncode != 0


def test_named_cell_of_two_tops(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, far in (("near", 5.0), ("far", 30.0)):
        cell = layout.create_cell(name)
        for layer, box in nmos(0.0, 0.0) + tie(far, 0.0):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    result, _ = check(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr

    result, found = check(path, "--cell", "near")
    assert result.returncode == 0
    assert list(found) == [("near", rule) for rule in EVERY_RULE]


def test_missing_file_after_a_good_one(tmp_path):
    good = write_gds(tmp_path / "good.gds", nmos(0.0, 0.0) + tie(5.0, 0.0), "good")
    result, found = check(good, tmp_path / "absent.gds")
    assert found["good", "LU.b"][2] == "PASS"
    assert result.returncode != 0
    assert "absent.gds: no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)))
    result, found = check(path)
    assert result.returncode != 0
    assert not found
    assert "unreadable" in result.stderr


def test_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", nmos(0.0, 0.0) + tie(5.0, 0.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    result, found = check(path)
    assert result.returncode != 0
    assert not found


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result, _ = check(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_no_active_area(tmp_path):
    result, _ = check_boxes(tmp_path, lines(METAL1, 0.5, 2.0))
    assert result.returncode != 0
    assert "no Activ" in result.stderr


def test_wrong_kit(tmp_path):
    path = write_gds(tmp_path / "good.gds", nmos(0.0, 0.0) + tie(5.0, 0.0))
    result, found = check(path, env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert not found
    assert "no layer map" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("<layer-properties><properties><name>Activ.drawing", "unreadable layer map"),
    ("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
     "</properties></layer-properties>", "lacks"),
])
def test_broken_layer_map(tmp_path, text, message):
    kit = tmp_path / "nokit"
    layer_map = kit / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    layer_map.parent.mkdir(parents=True)
    layer_map.write_text(text)
    path = write_gds(tmp_path / "good.gds", nmos(0.0, 0.0) + tie(5.0, 0.0))
    result, found = check(path, env={"PDK_ROOT": str(kit)})
    assert result.returncode != 0
    assert not found
    assert message in result.stderr


def test_layer_numbers_come_from_the_map(tmp_path):
    # active moved to a layer that the kit does not give it
    boxes = [((2, 0) if layer == ACTIV else layer, box)
             for layer, box in nmos(0.0, 0.0) + tie(5.0, 0.0)]
    result, _ = check_boxes(tmp_path, boxes)
    assert result.returncode != 0
    assert "no Activ" in result.stderr
