# ============================================================================
# test_dac_measure.py  -  tests of the trim DAC measurement script
# ============================================================================

import numpy as np
import pytest

from conftest import CASES, figures, run_script

CODES = np.arange(32)
FEEDBACK = 0.9


# ----------------------------------------------------------------------------
# Synthetic transfers
# ----------------------------------------------------------------------------

def linear(top_mv=20.1, step_mv=1.2):
    return top_mv - step_mv * CODES


def write_table(path, transfer, half_shift_mv=-0.6, header="code cal offset_mv", reverse=False):
    rows = [(code, 1, offset) for code, offset in zip(CODES, transfer)]
    rows.append((16, 0, transfer[16] + half_shift_mv))
    if reverse:
        rows.reverse()
    lines = [f" {header}"] + [f" {code:.10e} {cal:.10e} {offset:.10e}" for code, cal, offset in rows]
    path.write_text("\n".join(lines) + "\n")


def measure(tmp_path, transfer, **options):
    write_table(tmp_path / "dac.dat", transfer, **options)
    result = run_script("dac_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    return result, figures(result.stdout)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_linear_transfer(tmp_path, reverse):
    result, printed = measure(tmp_path, linear(), reverse=reverse)
    assert result.returncode == 0, result.stderr
    assert printed["step_in_mv"] == pytest.approx(1.2, abs=1e-4)
    assert printed["step_mv"] == pytest.approx(1.2 / FEEDBACK, abs=1e-4)
    assert printed["step_min_mv"] == pytest.approx(1.2 / FEEDBACK, abs=1e-4)
    assert printed["range_low_mv"] == pytest.approx(20.1 / FEEDBACK, abs=1e-3)
    assert printed["range_high_mv"] == pytest.approx(-17.1 / FEEDBACK, abs=1e-3)
    assert printed["range_mv"] == pytest.approx(19.0, abs=1e-3)
    assert printed["range_in_mv"] == pytest.approx(17.1, abs=1e-3)
    assert printed["half_fraction"] == pytest.approx(0.5, abs=1e-3)


def test_reversed_dac_goes_negative(tmp_path):
    result, printed = measure(tmp_path, -linear(), half_shift_mv=0.6)
    assert result.returncode == 0, result.stderr
    assert printed["step_mv"] == pytest.approx(-1.2 / FEEDBACK, abs=1e-4)
    assert printed["range_mv"] < -18


# ----------------------------------------------------------------------------
# Worst step and narrow end, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("wide_code, narrow_code", [(3, 26), (26, 3)])
def test_worst_step_either_end(tmp_path, wide_code, narrow_code):
    steps = np.full(31, 1.2)
    steps[wide_code] = 1.5
    steps[narrow_code] = 0.9
    transfer = 18.6 - np.concatenate(([0.0], np.cumsum(steps)))
    result, printed = measure(tmp_path, transfer)
    assert result.returncode == 0, result.stderr
    assert printed["step_mv"] == pytest.approx(1.5 / FEEDBACK, abs=1e-4)
    assert printed["step_min_mv"] == pytest.approx(0.9 / FEEDBACK, abs=1e-4)
    assert f"largest step from code {wide_code} to {wide_code + 1}" in result.stdout


@pytest.mark.parametrize("top_mv, narrow_mv", [(14.0, 14.0), (23.0, 14.2)])
def test_range_takes_the_narrow_end(tmp_path, top_mv, narrow_mv):
    result, printed = measure(tmp_path, linear(top_mv))
    assert result.returncode == 0, result.stderr
    assert printed["range_in_mv"] == pytest.approx(narrow_mv, abs=1e-3)
    assert printed["range_mv"] == pytest.approx(narrow_mv / FEEDBACK, abs=1e-3)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    result = run_script("dac_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "no DAC transfer file" in result.stderr


def test_no_run_folder_fails():
    result = run_script("dac_measure.py", env={"SIGNOFF_DIR": ""})
    assert result.returncode != 0


@pytest.mark.parametrize("case", ["dac_truncated.txt", "dac_garbled.txt"])
def test_broken_case_fails(case):
    result = run_script("dac_measure.py", "--file", CASES / case)
    assert result.returncode != 0
    assert "step_mv" not in result.stdout


def test_missing_column_fails(tmp_path):
    result, printed = measure(tmp_path, linear(), header="code cal balance")
    assert result.returncode != 0
    assert "lacks offset_mv" in result.stderr
    assert not printed


def test_repeated_code_fails(tmp_path):
    transfer = linear()
    path = tmp_path / "dac.dat"
    write_table(path, transfer)
    text = path.read_text().replace(f" {8:.10e} ", f" {7:.10e} ", 1)
    path.write_text(text)
    result = run_script("dac_measure.py", "--file", path)
    assert result.returncode != 0
    assert "every code exactly once" in result.stderr


def test_flat_transfer_fails(tmp_path):
    result, printed = measure(tmp_path, np.zeros(32))
    assert result.returncode != 0
    assert not printed
