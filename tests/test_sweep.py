# ============================================================================
# test_sweep.py  -  tests of the model calibration sweeps
# ============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "sweeps"))

import model  # noqa: E402
import model_at  # noqa: E402
import sweep  # noqa: E402
import sweep_plot  # noqa: E402

PARAMS = CASES / "sweep_params.args"

# DAC of the case, in mV at the input
STEP_MV = 2 * 0.31 / 0.66
LOW_MV = (-0.155 - 9.61) / 0.66 - 0.5
HIGH_MV = (-0.155 + 9.61) / 0.66 - 0.5


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_read_args():
    values = sweep.read_args(PARAMS)
    assert values["gm1"] == pytest.approx(0.66e-3)
    assert values["vref"] == pytest.approx(0.9)
    assert len(sweep.plusargs(values)) == len(sweep.PARAMETERS)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("+a1=11.3", "+a1=11.3x"), "not a \\+name=number"),
    (lambda text: text.replace("+gm1=0.66e-3\n", ""), "lacks gm1"),
    (lambda text: text + "+vos=0.1e-3\n", "vos given twice"),
    (lambda text: text.replace("+gm1=0.66e-3", "+gm1=-0.66e-3"), "not positive"),
])
def test_read_args_refuses(tmp_path, change, message):
    path = tmp_path / "model.args"
    path.write_text(change(PARAMS.read_text()))
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_args(path)


def test_read_args_missing_file(tmp_path):
    with pytest.raises(sweep.SweepError, match="no parameter file"):
        sweep.read_args(tmp_path / "model.args")


# ----------------------------------------------------------------------------
# DAC at the input
# ----------------------------------------------------------------------------

def test_dac_range():
    low, high, step = sweep.dac_range(sweep.read_args(PARAMS))
    assert low * 1e3 == pytest.approx(LOW_MV)
    assert high * 1e3 == pytest.approx(HIGH_MV)
    assert step * 1e3 == pytest.approx(STEP_MV)


def test_half_unit_raises_the_run_balance_by_half_a_step():
    values = sweep.read_args(PARAMS)
    for code in (0, 15, 31):
        moved = sweep.balance(values, code, False) - sweep.balance(values, code, True)
        assert moved * 1e3 == pytest.approx(STEP_MV / 2)


def test_static_code():
    values = sweep.read_args(PARAMS)
    for code in (0, 1, 15, 16, 30, 31):
        edge = sweep.balance(values, code, True)
        assert sweep.static_code(values, edge + 1e-6) == code
        assert sweep.static_code(values, edge - 1e-6) == max(code - 1, 0)
    assert sweep.static_code(values, -1.0) == 0
    assert sweep.static_code(values, 1.0) == 31

    # a latch that trips high keeps each bit down to a lower offset
    values["latch_offset"] = 0.5e-3
    edge = sweep.balance(values, 16, True)
    assert sweep.static_code(values, edge - 0.5e-3 / values["a1"] + 1e-6) == 16


def test_offset_grid():
    values = sweep.read_args(PARAMS)
    grid = sweep.offset_grid(values, 351, 2.0)
    assert len(grid) == 351
    assert grid[0] * 1e3 == pytest.approx(LOW_MV - 2 * STEP_MV)
    assert grid[-1] * 1e3 == pytest.approx(HIGH_MV + 2 * STEP_MV)
    assert sum(sweep.inside(values, offset) for offset in grid) == pytest.approx(351 * 31 / 35, abs=2)


# ----------------------------------------------------------------------------
# Model run output
# ----------------------------------------------------------------------------

def test_known_points():
    values = sweep.read_args(PARAMS)
    rows = sweep.parse_points((CASES / "sweep_known.log").read_text(), 3, "known")
    table = sweep.calibration_rows("case", values, rows)
    assert [row["code"] for row in table] == [12, 17, 20]
    assert [row["error_full_mv"] for row in table] == pytest.approx([+2.5, -4.0, 0.0])
    assert [row["error_light_mv"] for row in table] == pytest.approx([-3.0, +4.0, 0.0])
    assert [row["offset_mv"] for row in table] == pytest.approx([-2.0, 1.0, 4.0])

    # residual: offset less the run balance of the code found
    expected = 1.0 - (sweep.balance(values, 17, False) * 1e3)
    assert table[1]["residual_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("name, message", [("sweep_garbled.log", "garbled"),
                                           ("sweep_truncated.log", "without its sweep_points")])
def test_bad_points(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.parse_points((CASES / name).read_text(), 3, name)


def test_points_counted():
    text = (CASES / "sweep_known.log").read_text()
    with pytest.raises(sweep.SweepError, match="expected 4"):
        sweep.parse_points(text, 4, "short")
    lines = text.splitlines()
    with pytest.raises(sweep.SweepError, match="expected 3"):
        sweep.parse_points("\n".join(lines[:2] + lines[3:]), 3, "gap")
    with pytest.raises(sweep.SweepError, match="printed twice"):
        sweep.parse_points("\n".join(lines[:3] + lines[2:]), 3, "twice")


def test_unsettled_point():
    text = (CASES / "sweep_known.log").read_text().replace("1.000000e-09", "2.000000e-05")
    with pytest.raises(sweep.SweepError, match="still moves"):
        sweep.parse_points(text, 3, "unsettled")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([5.0, -6.0], -6.0), ([-6.0, 5.0], -6.0),
                                              ([-5.0, 6.0], 6.0), ([6.0, -5.0], 6.0),
                                              ([0.5, 7.0, -2.0], 7.0)])
def test_worst(values, expected):
    assert sweep.worst(values) == expected


def test_worst_of_nothing():
    with pytest.raises(sweep.SweepError):
        sweep.worst([])


def test_share_within():
    assert sweep.share_within([5.9, 6.1, -6.0, -7.0]) == pytest.approx(0.5)
    assert sweep.share_within([-0.1, 0.1]) == 1.0


def test_code_spans():
    offsets = [1, 2, 3, 4, 5, 6, 7]
    codes = [0, 0, 3, 0, 31, 31, 31]
    assert sweep.code_spans(offsets, codes, 0) == [(1, 2, 2), (4, 4, 1)]
    assert sweep.code_spans(offsets, codes, 31) == [(5, 7, 3)]
    assert sweep.code_spans(offsets, codes, 7) == []


def test_span_within():
    offsets = [-3.0, -2.0, -1.0, 0.1, 1.0, 2.0, 3.0]
    errors = [-7.0, 5.0, -6.0, 1.0, 6.5, 2.0, 1.0]
    assert sweep.span_within(offsets, errors) == (-2.0, 0.1)
    assert sweep.span_within(list(reversed(offsets)), list(reversed(errors))) == (-2.0, 0.1)
    assert sweep.span_within([0.0, 1.0], [-6.5, 0.0]) is None


def test_held_spans():
    table = [{"corner": "c", "inside": 1, "offset_mv": offset, "error_full_mv": full, "error_light_mv": light}
             for offset, full, light in ((-2.0, 1.0, -6.2), (-1.0, 1.0, 1.0), (0.0, 0.5, 0.5), (1.0, 5.9, 1.0),
                                         (2.0, 7.0, 1.0))]
    table.append({"corner": "c", "inside": 1, "offset_mv": 1.0, "error_full_mv": 2.0, "error_light_mv": -6.1})
    assert sweep.held_spans(table, ["c"]) == {"c": (-1.0, 0.0)}
    with pytest.raises(sweep.SweepError, match="no held offset"):
        sweep.held_spans(table, ["d"])


def test_csv_round_trip(tmp_path):
    path = tmp_path / "cal.csv"
    rows = [{name: 1.5 if name.endswith("_mv") else 1 for name in sweep.CAL_FIELDS}]
    sweep.write_csv(path, rows, sweep.CAL_FIELDS)
    assert sweep.read_csv(path, sweep.CAL_FIELDS)[0]["error_full_mv"] == "1.500000"
    path.write_text("corner,index\n")
    with pytest.raises(sweep.SweepError, match="lacks"):
        sweep.read_csv(path, sweep.CAL_FIELDS)


# ----------------------------------------------------------------------------
# Model in Icarus, calibrated and held
# ----------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_run_calibrated_and_held(tmp_path, monkeypatch):
    from test_model import expected_vout

    values = sweep.read_args(PARAMS)
    compiled = sweep.compile_bench(str(tmp_path))
    # offsets half a step clear of every search threshold
    offsets = [sweep.balance(values, code, True) + STEP_MV / 2 * 1e-3 for code in (3, 15, 28)]
    found = sweep.run_model(compiled, values, [(offset, -1) for offset in offsets], False, str(tmp_path), "cal")
    assert [row["code"] for row in found] == [3, 15, 28]
    for offset, row in zip(offsets, found):
        for load in ("full", "light"):
            load_a = sweep.FULL_LOAD if load == "full" else sweep.LIGHT_LOAD
            assert row[f"vout_{load}"] == pytest.approx(expected_vout(values, row["code"], load_a, offset), abs=10e-6)
        assert row["ready_us"] == pytest.approx(12.25, abs=0.01)

    held = sweep.run_model(compiled, values, [(offset, row["code"]) for offset, row in zip(offsets, found)],
                           True, str(tmp_path), "held")
    for before, after in zip(found, held):
        assert after["code"] == before["code"]
        assert after["vout_full"] == pytest.approx(before["vout_full"], abs=1e-6)

    # a long run split in two gives the same rows
    monkeypatch.setattr(sweep, "LONG_RUN", 2)
    split, = sweep.run_models(compiled, 2, [("split", values, [(offset, -1) for offset in offsets])], False,
                              str(tmp_path))
    assert (tmp_path / "split_1.log").is_file()
    assert split == found

    # a code one lower leaves VOUT one step higher, by the step over the divider ratio
    lower = sweep.run_model(compiled, values, [(offsets[1], 14)], True, str(tmp_path), "lower")
    moved = (lower[0]["vout_full"] - held[1]["vout_full"]) * 1e3
    assert moved == pytest.approx(STEP_MV / 0.9, rel=0.02)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_run_missing_parameter(tmp_path):
    values = sweep.read_args(PARAMS)
    del values["tau1"]
    compiled = sweep.compile_bench(str(tmp_path))
    with pytest.raises(sweep.SweepError, match="no value for tau1"):
        sweep.run_model(compiled, values, [(0.0, -1)], False, str(tmp_path), "cal")
    arguments = [argument for argument in sweep.plusargs(sweep.read_args(PARAMS)) if not argument.startswith("+tau1")]
    run = subprocess.run(["vvp", "-n", compiled, *arguments], cwd=tmp_path, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    assert "no +tau1" in run.stdout
    with pytest.raises(sweep.SweepError, match="without its sweep_points"):
        sweep.parse_points(run.stdout, 1, "no tau1")


# ----------------------------------------------------------------------------
# Header of a block run at another temperature and VIN
# ----------------------------------------------------------------------------

def test_header_at():
    text = (CASES / "sweep_header.spice").read_text()
    assert model_at.header_conditions(text) == (-40.0, 1.2)
    assert model_at.header_vref(text) == pytest.approx(0.9)
    moved = model_at.header_at(text, 105, 1.32)
    assert model_at.header_conditions(moved) == (105.0, 1.32)
    assert moved.splitlines()[0] == "* ss_m40C_1v20 at 105 C, VIN 1.32 V"
    assert "mos_ss" in moved and "seed=1" in moved


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".temp -40\n", ""), "0 .temp"),
    (lambda text: text + ".param vdd=1.32\n", "2 .param vdd"),
])
def test_header_refused(change, message):
    text = change((CASES / "sweep_header.spice").read_text())
    with pytest.raises(model.ModelError, match=message):
        model_at.header_at(text, 27, 1.26)


def test_model_at_without_corner_run(tmp_path, script):
    run = script("model_at.py", "--corner-run", tmp_path / "none", "--temp", 27, "--vin", 1.26,
                 "--out", tmp_path / "out")
    assert run.returncode == 1
    assert "no header.spice" in run.stderr


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def cal_table(path, error="0.5"):
    rows = []
    for corner in ("tt_27C_1v26", "ss_m40C_1v20"):
        for index in range(3):
            rows.append({"corner": corner, "index": index, "offset_mv": float(index), "inside": 1, "code": 15,
                         "static_code": 15, "residual_mv": 0.0, "error_full_mv": error, "error_light_mv": 0.2,
                         "ready_us": 12.25})
    sweep.write_csv(path, rows, sweep.CAL_FIELDS)


def test_plot(tmp_path):
    cal_table(tmp_path / "cal.csv")
    assert sweep_plot.main([str(tmp_path / "cal.csv"), str(tmp_path / "cal.png"), "--title", "case"]) == 0
    assert (tmp_path / "cal.png").stat().st_size > 1000


def test_plot_refuses(tmp_path):
    assert sweep_plot.main([str(tmp_path / "none.csv"), str(tmp_path / "cal.png"), "--title", "case"]) == 1
    cal_table(tmp_path / "cal.csv", error="x")
    assert sweep_plot.main([str(tmp_path / "cal.csv"), str(tmp_path / "cal.png"), "--title", "case"]) == 1
    assert not (tmp_path / "cal.png").exists()
