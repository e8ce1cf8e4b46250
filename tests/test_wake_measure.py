# ============================================================================
# test_wake_measure.py  -  tests of the wake measurement script
# ============================================================================

import numpy as np
import pytest

from conftest import figures, run_script

VDD = 1.26
NAMES = ("v(vout)", "v(ready)", "v(cal)", "v(en)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)")


# ----------------------------------------------------------------------------
# Synthetic wake
# ----------------------------------------------------------------------------

def wake(ready_at=13e-6, code=0b10110, vout_points=None, end=20e-6, en_at=1e-6, en_pulse=None):
    """Piecewise-linear waveforms on a grid that holds every breakpoint."""
    if vout_points is None:
        vout_points = [(0, 0), (en_at, 0), (5e-6, 0.08), (9e-6, 0.03), (9.5e-6, 0.98),
                       (10e-6, 1.025), (14e-6, 1.005), (end - 1e-6, 1.002), (end, 1.004)]
    logic = {
        "en": [(0, 0), (en_at, 0), (en_at + 2e-9, VDD), (end, VDD)] if en_pulse is None else
              [(0, 0), (en_at, 0), (en_at + 2e-9, VDD), (en_pulse[0], VDD), (en_pulse[0] + 2e-9, 0),
               (en_pulse[1], 0), (en_pulse[1] + 2e-9, VDD), (end, VDD)],
        "cal": [(0, VDD), (9e-6, VDD), (9e-6 + 2e-9, 0), (end, 0)],
        "ready": [(0, 0), (ready_at, 0), (ready_at + 2e-9, VDD), (end, VDD)] if ready_at else [(0, 0), (end, 0)],
    }
    for bit in range(5):
        level = VDD if code >> bit & 1 else 0
        logic[f"t{bit}"] = [(0, 0), (6e-6, 0), (6e-6 + 2e-9, level), (end, level)]
    breakpoints = {point for points in list(logic.values()) + [vout_points] for point, _ in points}

    # uneven steps, dense in the first half of the last microsecond
    grid = np.concatenate((np.arange(0, end - 1e-6, 10e-9), np.linspace(end - 1e-6, end - 0.5e-6, 400),
                           np.linspace(end - 0.5e-6, end, 5)))
    time = np.unique(np.round(np.concatenate((grid, list(breakpoints))) * 1e12) / 1e12)
    time = time[time <= end]

    def shape(points):
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    waves = {"vout": shape(vout_points)}
    waves.update({name: shape(points) for name, points in logic.items()})
    return time, waves


def write_waves(path, time, waves, names=NAMES):
    rows = ["time " + " ".join(names)]
    for index, moment in enumerate(time):
        values = [waves[name[2:-1] if name.startswith("v(") else name][index] for name in names]
        rows.append(" ".join(f"{value:.12e}" for value in [moment, *values]))
    path.write_text("\n".join(rows) + "\n")


def measure(tmp_path, **options):
    write_waves(tmp_path / "wake.dat", *wake(**options))
    result = run_script("wake_measure.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    return result, figures(result.stdout)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settling_after_ready(tmp_path):
    # VOUT enters at 9.5 us, overshoots out, and falls back through 1.010 V at 13 us
    result, printed = measure(tmp_path, ready_at=12e-6)
    assert result.returncode == 0, result.stderr
    assert printed["t_ready_us"] == pytest.approx(13.0 - 1.001, abs=0.002)
    assert printed["overshoot_mv"] == pytest.approx(25.0, abs=0.01)
    assert printed["search_vout_mv"] == pytest.approx(80.0, abs=0.01)


def test_ready_after_settling(tmp_path):
    result, printed = measure(tmp_path, ready_at=17e-6)
    assert result.returncode == 0, result.stderr
    assert printed["t_ready_us"] == pytest.approx(17.001 - 1.001, abs=0.002)


def test_settled_error_is_time_average(tmp_path):
    # VOUT ramps 1.002 V to 1.004 V over the last microsecond on uneven steps
    result, printed = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["vout_error_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("code", [0b10110, 0b01101, 0b00001])
def test_code_bit_order(tmp_path, code):
    result, printed = measure(tmp_path, code=code)
    assert result.returncode == 0, result.stderr
    assert printed["code"] == code


def test_entry_from_below(tmp_path):
    points = [(0, 0), (1e-6, 0), (9e-6, 0.05), (12e-6, 0.99), (15e-6, 0.999), (20e-6, 0.999)]
    result, printed = measure(tmp_path, ready_at=11e-6, vout_points=points)
    assert result.returncode == 0, result.stderr
    assert printed["t_ready_us"] == pytest.approx(12.0 - 1.001, abs=0.002)
    assert printed["overshoot_mv"] == pytest.approx(-1.0, abs=0.01)
    assert printed["vout_error_mv"] == pytest.approx(-1.0, abs=0.01)


def test_wake_counts_from_last_enable(tmp_path):
    # EN falls at 2 us and rises again at 3 us, so the wake counts from 3 us
    result, printed = measure(tmp_path, ready_at=17e-6, en_pulse=(2e-6, 3e-6))
    assert result.returncode == 0, result.stderr
    assert printed["t_ready_us"] == pytest.approx(17.001 - 3.001, abs=0.002)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_enable_low_at_end_fails(tmp_path):
    time, waves = wake()
    waves["en"] = np.where(time < 15e-6, waves["en"], 0.0)
    write_waves(tmp_path / "wake.dat", time, waves)
    result = run_script("wake_measure.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    assert result.returncode != 0
    assert "EN is low" in result.stderr
    assert "t_ready_us" not in figures(result.stdout)


def test_ready_never_rises_fails(tmp_path):
    result, printed = measure(tmp_path, ready_at=None)
    assert result.returncode != 0
    assert "READY" in result.stderr
    assert "t_ready_us" not in printed


def test_vout_never_enters_fails(tmp_path):
    points = [(0, 0), (1e-6, 0), (9e-6, 0.05), (12e-6, 0.95), (20e-6, 0.985)]
    result, printed = measure(tmp_path, vout_points=points)
    assert result.returncode != 0
    assert "t_ready_us" not in printed


def test_vout_leaves_band_at_end_fails(tmp_path):
    points = [(0, 0), (1e-6, 0), (9e-6, 0.05), (12e-6, 1.0), (19e-6, 1.0), (20e-6, 1.02)]
    result, printed = measure(tmp_path, vout_points=points)
    assert result.returncode != 0
    assert "t_ready_us" not in printed


def test_missing_file_fails(tmp_path):
    result = run_script("wake_measure.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_supply_fails(tmp_path):
    write_waves(tmp_path / "wake.dat", *wake())
    result = run_script("wake_measure.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": ""})
    assert result.returncode != 0


@pytest.mark.parametrize("damage", ["number", "column", "no_header"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "wake.dat"
    if damage == "column":
        write_waves(path, *wake(), names=[name for name in NAMES if name != "v(t2)"])
    else:
        write_waves(path, *wake())
        lines = path.read_text().splitlines()
        if damage == "number":
            lines[700] = lines[700].replace("e", "?", 1)
        else:
            lines = lines[1:]
        path.write_text("\n".join(lines) + "\n")
    result = run_script("wake_measure.py", "--file", path, "--vdd", VDD)
    assert result.returncode != 0
    assert " = " not in result.stdout
