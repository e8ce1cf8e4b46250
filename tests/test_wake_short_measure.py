# ============================================================================
# test_wake_short_measure.py  -  tests of the wake into a short script
# ============================================================================

import re

import numpy as np
import pytest

from conftest import CASES, figures, run_script

STEP_S = 0.5e-9
RELEASE_S = 2e-6
RUN_S = 4e-6
END_S = 5e-6
EDGE_S = 2e-9
NAMES = ("v(cal)", "v(soft)", "i(vsup)")
FIGURES = {"wake_short_ma", "wake_short_end_ma", "wake_short_peak_us"}

# VIN current: 0.2 mA held, 20 mA released, 25 mA on average over the
# last 0.5 us, and a 100 mA inrush at power-up that the release leaves out
HELD_A = 0.2e-3
RELEASED_A = 20e-3
END_MEAN_A = 25e-3
INRUSH_A = 100e-3


# ----------------------------------------------------------------------------
# Synthetic wakes
# ----------------------------------------------------------------------------

def pulse(time, start, width, height):
    """Pulse with 0.5 ns edges whose area is height times width."""
    return np.interp(time, [start, start + STEP_S, start + width, start + width + STEP_S], [0, height, height, 0])


def build(pulses=(), release=RELEASE_S, run=RUN_S, end=END_S, cal_falls=(RELEASE_S,), soft=None, sign=-1):
    """CAL, SOFT and i(vsup) of a wake, CAL falling and SOFT rising at the release."""
    time = np.arange(round(end / STEP_S) + 1) * STEP_S

    control = [(0.0, 0.0), (0.2e-6, 1.2)]
    for fall in cal_falls:
        control += [(fall, 1.2), (fall + EDGE_S, 0.0)]
    cal = np.interp(time, *zip(*control))
    if soft is None:
        soft = [(0.0, 0.0), (release, 0.0), (release + EDGE_S, 1.2), (run, 1.2), (run + EDGE_S, 0.0)]
    soft_wave = np.interp(time, *zip(*soft))

    last = end - 0.5e-6
    supply = np.interp(time, [0, release, release + EDGE_S, last - 1e-9, last, end],
                       [HELD_A, HELD_A, RELEASED_A, RELEASED_A, END_MEAN_A - 1e-3, END_MEAN_A + 1e-3])
    supply += pulse(time, 0.3e-6, 50e-9, INRUSH_A)
    for start, width, height in pulses:
        supply += pulse(time, start, width, height)
    return time, {"cal": cal, "soft": soft_wave, "vsup": sign * supply}


def write_run(path, time, waves, names=NAMES):
    table = np.column_stack([time] + [waves[name[2:-1]] for name in names])
    np.savetxt(path, table, fmt="%.12e", header="time " + " ".join(names), comments="")
    return path


def measure(tmp_path, **options):
    write_run(tmp_path / "wake_short.dat", *build(**options))
    result = run_script("wake_short_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    return result, figures(result.stdout)


def only_figures(output):
    lines = output.splitlines()
    assert all(re.fullmatch(r"[a-z_]+ = -?[0-9.]+", line) for line in lines), output
    assert {line.split(" = ")[0] for line in lines} == FIGURES


def failed(result, message):
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith("wake_short_measure: ")
    assert message in result.stderr
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_pulse_in_window(tmp_path):
    # 60 mA for 10 ns on 20 mA is 50 mA over the 20 ns window holding it,
    # and the inrush before the release is left out
    result, printed = measure(tmp_path, pulses=[(RELEASE_S + 100e-9, 10e-9, 60e-3)])
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    assert printed["wake_short_ma"] == pytest.approx(50.0, abs=0.002)
    assert printed["wake_short_end_ma"] == pytest.approx(END_MEAN_A * 1e3, abs=0.002)
    assert 0.09 < printed["wake_short_peak_us"] < 0.12


def test_narrow_spike_is_averaged(tmp_path):
    # 200 mA for 2 ns adds 20 mA to the window, not 200 mA
    result, printed = measure(tmp_path, pulses=[(RELEASE_S + 100e-9, 2e-9, 200e-3)])
    assert result.returncode == 0, result.stderr
    assert printed["wake_short_ma"] == pytest.approx(40.0, abs=0.002)


def test_long_pulse_is_its_level(tmp_path):
    # 10 mA for 40 ns fills a whole window
    result, printed = measure(tmp_path, pulses=[(RELEASE_S + 100e-9, 40e-9, 10e-3)])
    assert result.returncode == 0, result.stderr
    assert printed["wake_short_ma"] == pytest.approx(30.0, abs=0.002)


@pytest.mark.parametrize("first, second, peak_us", [(40e-3, 60e-3, 2.1), (60e-3, 40e-3, 0.1)])
def test_largest_of_two_pulses(tmp_path, first, second, peak_us):
    # one pulse after the release and one after SOFT falls, in both orders
    pulses = [(RELEASE_S + 100e-9, 10e-9, first), (RUN_S + 100e-9, 10e-9, second)]
    result, printed = measure(tmp_path, pulses=pulses)
    assert result.returncode == 0, result.stderr
    assert printed["wake_short_ma"] == pytest.approx(50.0, abs=0.002)
    assert printed["wake_short_peak_us"] == pytest.approx(peak_us, abs=0.015)


def test_pulse_at_release_counts(tmp_path):
    # a pulse starting 1 ns after the release counts in full
    result, printed = measure(tmp_path, pulses=[(RELEASE_S + EDGE_S / 2 + 1e-9, 10e-9, 60e-3)])
    assert result.returncode == 0, result.stderr
    assert printed["wake_short_ma"] == pytest.approx(50.0, abs=0.05)


def test_hand_written_case():
    # CAL falls at 1.001 us, 10 mA with 40 mA from 1.0505 to 1.0595 us, so
    # 23.5 mA over 20 ns; SOFT falls at 2.001 us, a 30 mA pulse on 12 mA
    # gives 21 mA; 12 to 13 mA over the last 0.5 us
    result = run_script("wake_short_measure.py", "--file", CASES / "wake_short_known.txt")
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    printed = figures(result.stdout)
    assert printed["wake_short_ma"] == pytest.approx(23.5, abs=1e-4)
    assert printed["wake_short_end_ma"] == pytest.approx(12.5, abs=1e-4)
    assert 0.04 < printed["wake_short_peak_us"] < 0.06


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_supply_current_sign_fails(tmp_path):
    result, _ = measure(tmp_path, sign=1)
    failed(result, "not into the regulator")


def test_cal_never_falls_fails(tmp_path):
    result, _ = measure(tmp_path, cal_falls=())
    failed(result, "CAL never falls")


def test_cal_falls_twice_fails(tmp_path):
    result, _ = measure(tmp_path, cal_falls=(1e-6, RELEASE_S))
    failed(result, "CAL falls 2 times")


@pytest.mark.parametrize("soft, message", [
    ([(0.0, 0.0), (RELEASE_S, 0.0), (RELEASE_S + EDGE_S, 1.2)], "SOFT never falls"),
    ([(0.0, 0.0), (1e-6, 0.0), (1e-6 + EDGE_S, 1.2), (1.5e-6, 1.2), (1.5e-6 + EDGE_S, 0.0)], "before CAL falls"),
    ([(0.0, 1.2), (RUN_S, 1.2), (RUN_S + EDGE_S, 0.0), (4.5e-6, 0.0), (4.5e-6 + EDGE_S, 1.2)], "before it rises"),
    ([(0.0, 0.0), (RELEASE_S, 0.0), (RELEASE_S + EDGE_S, 1.2), (4.7e-6, 1.2), (4.7e-6 + EDGE_S, 0.0)],
     "less than 0.5 us"),
])
def test_bad_soft_fails(tmp_path, soft, message):
    result, _ = measure(tmp_path, soft=soft)
    failed(result, message)


def test_no_file_or_run_dir_fails():
    result = run_script("wake_short_measure.py", env={"SIGNOFF_DIR": ""})
    assert result.returncode == 2
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script("wake_short_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    failed(result, "no wake into a short file")


@pytest.mark.parametrize("damage, message", [
    ("number", "not a number"),
    ("row", "unequal length"),
    ("supply", "lacks i(vsup)"),
    ("soft", "lacks soft"),
    ("backwards", "does not rise"),
    ("no_header", "time column"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    path = tmp_path / "wake_short.dat"
    names = {"supply": NAMES[:2], "soft": NAMES[::2]}.get(damage, NAMES)
    write_run(path, *build(), names=names)

    # damage one line
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[5003] = lines[5003].replace(lines[5003].split()[1], "low")
    elif damage == "row":
        lines[5003] = lines[5003].rsplit(" ", 1)[0]
    elif damage == "backwards":
        lines[5003], lines[5004] = lines[5004], lines[5003]
    elif damage == "no_header":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")

    failed(run_script("wake_short_measure.py", "--file", path), message)
