# ============================================================================
# test_limit_measure.py  -  tests of the load sweep script and its plot
# ============================================================================

import re

import numpy as np
import pytest

import limit_plot
from conftest import CASES, figures, run_script
from wrdata import MeasureError

PNG = b"\x89PNG\r\n\x1a\n"
NAMES = ("v(vout)", "v(gload)", "i(vsup)")
FIGURES = {"onset_ma", "sweep_short_ma", "vout_light_mv"}

# regulator of 1.25 Ohm up to 10 mA, then a limit rising 2 mA/V toward
# 0 V, on 0.38 mA of quiescent current
LEVEL_V = 1.0012
OUTPUT_OHM = 1.25
KNEE_A = 10e-3
LIMIT_SLOPE = 2e-3
QUIESCENT_A = 0.38e-3


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

def regulator(gload):
    """VOUT where the load line of each conductance meets the characteristic."""
    regulated = LEVEL_V / (1 + OUTPUT_OHM * gload)
    knee_v = LEVEL_V - OUTPUT_OHM * KNEE_A
    limited = (KNEE_A + LIMIT_SLOPE * knee_v) / (gload + LIMIT_SLOPE)
    return np.where(regulated * gload <= KNEE_A, regulated, limited)


def sweep(first=-4.2, last=0.0, steps=841, shape=regulator):
    gload = 10 ** np.linspace(first, last, steps)
    vout = shape(gload)
    return gload, vout, -(vout * gload + QUIESCENT_A)


def write_sweep(path, gload, vout, supply, names=NAMES):
    table = np.column_stack([np.log10(gload), vout, gload, supply])
    header = " ".join(("v-sweep",) + names)
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


def measure(tmp_path, *columns, **options):
    write_sweep(tmp_path / "limit.dat", *columns, **options)
    result = run_script("limit_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    return result, figures(result.stdout)


def only_figures(output):
    lines = output.splitlines()
    assert all(re.fullmatch(r"[a-z_]+ = -?[0-9.]+", line) for line in lines), output
    assert {line.split(" = ")[0] for line in lines} == FIGURES


def failed(result, message):
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith("limit_measure: ")
    assert message in result.stderr
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_knee_and_limit(tmp_path):
    # 10 mV under the 0.1 mA level lies 8 mA further on the 1.25 Ohm line
    result, printed = measure(tmp_path, *sweep())
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    short_v = regulator(np.array([1.0]))[0]
    assert printed["vout_light_mv"] == pytest.approx((LEVEL_V - OUTPUT_OHM * 0.1e-3) * 1e3, abs=1e-3)
    assert printed["onset_ma"] == pytest.approx(8.1, abs=1e-3)
    assert printed["sweep_short_ma"] == pytest.approx((short_v + QUIESCENT_A) * 1e3, abs=1e-3)
    assert 12.3 < printed["sweep_short_ma"] < 12.4


def test_onset_is_first_fall(tmp_path):
    # a 15 mV dip near 2 mA comes before the knee and is the onset
    def dipped(gload):
        dip = 0.015 * np.exp(-((np.log10(gload) + 2.7) / 0.05) ** 2)
        return regulator(gload) - dip

    result, printed = measure(tmp_path, *sweep(shape=dipped))
    assert result.returncode == 0, result.stderr
    assert 1.5 < printed["onset_ma"] < 2.0


def test_hand_written_case():
    # 0.1 mA between 0.05005 and 0.20008 mA gives 1000.800 mV, the 990.800 mV
    # level between 7.96 and 9.3575 mA gives 8.5469 mA, 12.1 + 0.38 mA at 1 Ohm
    result = run_script("limit_measure.py", "--file", CASES / "limit_known.txt")
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    printed = figures(result.stdout)
    assert printed["vout_light_mv"] == pytest.approx(1000.800, abs=1e-3)
    assert printed["onset_ma"] == pytest.approx(8.5469, abs=1e-4)
    assert printed["sweep_short_ma"] == pytest.approx(12.48, abs=1e-4)


def test_column_order(tmp_path):
    gload, vout, supply = sweep()
    path = tmp_path / "limit.dat"
    table = np.column_stack([np.log10(gload), supply, gload, vout])
    np.savetxt(path, table, fmt="%.12e", header="v-sweep i(vsup) v(gload) v(vout)", comments="")
    result = run_script("limit_measure.py", "--file", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["onset_ma"] == pytest.approx(8.1, abs=1e-3)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_supply_current_sign_fails(tmp_path):
    gload, vout, supply = sweep()
    result, _ = measure(tmp_path, gload, vout, -supply)
    failed(result, "not into the regulator")


def test_sweep_from_heavy_end_fails(tmp_path):
    gload, vout, supply = sweep()
    result, _ = measure(tmp_path, gload[::-1], vout[::-1], supply[::-1])
    failed(result, "does not rise")


def test_sweep_starts_above_light_load_fails(tmp_path):
    result, _ = measure(tmp_path, *sweep(first=-3.5))
    failed(result, "not below 0.1 mA")


def test_sweep_stops_short_of_one_ohm_fails(tmp_path):
    result, _ = measure(tmp_path, *sweep(last=-0.5))
    failed(result, "not at a 1 Ohm short")


def test_vout_never_falls_fails(tmp_path):
    result, _ = measure(tmp_path, *sweep(shape=lambda gload: np.full_like(gload, LEVEL_V)))
    failed(result, "never falls")


def test_no_file_or_run_dir_fails():
    result = run_script("limit_measure.py", env={"SIGNOFF_DIR": ""})
    assert result.returncode == 2
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script("limit_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    failed(result, "no load sweep file")


@pytest.mark.parametrize("damage, message", [
    ("number", "not a number"),
    ("row", "unequal length"),
    ("supply", "lacks i(vsup)"),
    ("conductance", "lacks gload"),
    ("no_header", "lacks vout"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    path = tmp_path / "limit.dat"
    names = {"supply": ("v(vout)", "v(gload)", "i(vdd)"),
             "conductance": ("v(vout)", "v(g)", "i(vsup)")}.get(damage, NAMES)
    write_sweep(path, *sweep(), names=names)

    # damage one line
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[300] = lines[300].replace(lines[300].split()[1], "low")
    elif damage == "row":
        lines[300] = lines[300].rsplit(" ", 1)[0]
    elif damage == "no_header":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")

    failed(run_script("limit_measure.py", "--file", path), message)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def test_plot_writes_png(tmp_path):
    first = write_sweep(tmp_path / "first.dat", *sweep())
    output = tmp_path / "limit.png"
    assert limit_plot.main([str(output), "--run", str(first), "one", "--run",
                            str(CASES / "limit_known.txt"), "two", "--title", "limit bench"]) == 0
    assert output.read_bytes().startswith(PNG)


def test_plot_curve_starts_at_light_load(tmp_path):
    load, vout, onset = limit_plot.curve(write_sweep(tmp_path / "limit.dat", *sweep()))
    assert load[0] >= 0.1
    assert load[0] < 0.102
    assert onset == pytest.approx(8.1, abs=1e-3)


def test_plot_without_onset_fails(tmp_path):
    path = write_sweep(tmp_path / "flat.dat", *sweep(shape=lambda gload: np.full_like(gload, LEVEL_V)))
    with pytest.raises(MeasureError, match="never falls"):
        limit_plot.curve(path)
    result = run_script("limit_plot.py", tmp_path / "limit.png", "--run", path, "flat", "--title", "limit bench")
    assert result.returncode == 1
    assert not (tmp_path / "limit.png").exists()
