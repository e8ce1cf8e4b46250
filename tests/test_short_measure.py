# ============================================================================
# test_short_measure.py  -  tests of the output short measurement script
# ============================================================================

import re

import numpy as np
import pytest

from conftest import CASES, figures, run_script

STEP_S = 1e-9
SHORT_ON_S = 2e-6
FALL_START_S = 5e-6
END_S = 9e-6
NAMES = ("v(vout)", "v(sctl)", "i(vsup)")

# sag after the removal
RUSH_S = 20e-9
SAG_S = 300e-9
SAG_V = 0.56

# overshoot after the removal
PEAK_S = 400e-9
PEAK_V = 1.06

# ring after the removal
RING_LOW_V = 0.97

# VIN current, 0.4 mA at rest and 44 to 40 mA under the short, 41 mA on
# average over the last 0.5 us
REST_A = 0.4e-3
SHORT_START_A = 44e-3
SHORT_END_A = 40e-3
SHORT_MEAN_A = 41e-3

FIGURES = {"recover_us", "vmin_mv", "vpeak_mv", "short_vout_mv", "short_ma"}


# ----------------------------------------------------------------------------
# Synthetic shorts
# ----------------------------------------------------------------------------

def sag(t, tau, rush_v=0.90):
    """VOUT after the removal: a rush, a sag to 0.56 V, an exponential return."""
    ramp = np.interp(t, [0, RUSH_S, SAG_S], [0.04, rush_v, SAG_V])
    return np.where(t < SAG_S, ramp, 1 - (1 - SAG_V) * np.exp(-(t - SAG_S) / tau))


def ring(t, tau):
    """VOUT after the removal: a jump to 1.06 V, a fall through the band to 0.97 V, an exponential return."""
    ramp = np.interp(t, [0, STEP_S, SAG_S], [0.04, PEAK_V, RING_LOW_V])
    return np.where(t < SAG_S, ramp, 1 - (1 - RING_LOW_V) * np.exp(-(t - SAG_S) / tau))


def stall(t):
    """VOUT after the removal: a rush to 0.98 V, held there."""
    return np.interp(t, [0, RUSH_S], [0.04, 0.98])


def overshoot(t, tau):
    """VOUT after the removal: a rush to 0.98 V, a rise to 1.06 V, an exponential return."""
    ramp = np.interp(t, [0, RUSH_S, PEAK_S], [0.04, 0.98, PEAK_V])
    return np.where(t < PEAK_S, ramp, 1 + (PEAK_V - 1) * np.exp(-(t - PEAK_S) / tau))


def build(after, end=END_S, ramp=2e-9, pulses=((SHORT_ON_S, FALL_START_S),), sign=-1):
    """VOUT, SCTL and i(vsup), with VOUT after the removal given relative to its mid crossing."""
    time = np.arange(round(end / STEP_S) + 1) * STEP_S
    control = [(0.0, 0.0)]
    for on, off in pulses:
        control += [(on, 0.0), (on + ramp, 1.0), (off, 1.0), (off + ramp, 0.0)]
    sctl = np.interp(time, *zip(*control))

    # short level rising 20 to 40 mV over the last 0.5 us, 30 mV on average
    removal = pulses[-1][1] + ramp / 2
    vout = np.interp(time, [0, SHORT_ON_S, SHORT_ON_S + ramp, removal - 0.5e-6, removal],
                     [1.0, 1.0, 0.02, 0.02, 0.04])
    late = time >= removal
    vout[late] = after(time[late] - removal)

    # supply falling 44 to 42 mA up to the last 0.5 us, then to 40 mA, so an
    # average taken a microsecond early reads about 1.5 mA high
    supply = np.interp(time, [0, SHORT_ON_S, SHORT_ON_S + ramp, removal - 0.5e-6, removal, removal + ramp],
                       [REST_A, REST_A, SHORT_START_A, 42e-3, SHORT_END_A, REST_A])
    return time, {"vout": vout, "sctl": sctl, "vsup": sign * supply}


def write_run(path, time, waves, names=NAMES):
    table = np.column_stack([time] + [waves[name[2:-1]] for name in names])
    np.savetxt(path, table, fmt="%.12e", header="time " + " ".join(names), comments="")


def measure(tmp_path, after, **options):
    write_run(tmp_path / "short.dat", *build(after, **options))
    result = run_script("short_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    return result, figures(result.stdout)


def final(after):
    """VOUT at the last sample, 3.999 us after the removal."""
    return after(np.array([END_S - FALL_START_S - 1e-9]))[0]


def only_figures(output):
    lines = output.splitlines()
    assert all(re.fullmatch(r"[a-z_]+ = -?[0-9.]+", line) for line in lines), output
    assert {line.split(" = ")[0] for line in lines} == FIGURES


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_sag_recovers(tmp_path, tau):
    # the rush stays below the band, so VOUT first reaches 0.990 V on its
    # return from the sag and the sag is left out of vmin
    result, printed = measure(tmp_path, lambda t: sag(t, tau))
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    recover = SAG_S + tau * np.log((1 - SAG_V) / 0.01)
    assert printed["recover_us"] == pytest.approx(recover * 1e6, abs=0.002)
    assert printed["vmin_mv"] == pytest.approx(990.0, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(final(lambda t: sag(t, tau)) * 1e3, abs=0.001)
    assert printed["vpeak_mv"] < 1000
    assert printed["short_vout_mv"] == pytest.approx(30.0, abs=0.01)
    assert printed["short_ma"] == pytest.approx(SHORT_MEAN_A * 1e3, abs=0.01)


def test_sag_after_first_entry(tmp_path):
    # the rush to 1.05 V crosses the band before the sag, so the sag is vmin
    # and the rush is vpeak
    result, printed = measure(tmp_path, lambda t: sag(t, 0.6e-6, rush_v=1.05))
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    assert printed["recover_us"] == pytest.approx((SAG_S + 0.6e-6 * np.log(44)) * 1e6, abs=0.002)
    assert printed["vmin_mv"] == pytest.approx(SAG_V * 1e3, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(1050.0, abs=0.001)
    assert printed["short_vout_mv"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("tau", [0.25e-6, 0.5e-6])
def test_ring_recovers(tmp_path, tau):
    # VOUT jumps over the band within one sample, falls through it to
    # 0.97 V and returns from below
    result, printed = measure(tmp_path, lambda t: ring(t, tau))
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    recover = SAG_S + tau * np.log((1 - RING_LOW_V) / 0.01)
    assert printed["recover_us"] == pytest.approx(recover * 1e6, abs=0.002)
    assert printed["vmin_mv"] == pytest.approx(RING_LOW_V * 1e3, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(PEAK_V * 1e3, abs=0.001)
    assert printed["short_vout_mv"] == pytest.approx(30.0, abs=0.01)
    assert printed["short_ma"] == pytest.approx(SHORT_MEAN_A * 1e3, abs=0.01)


def test_overshoot_recovers(tmp_path):
    # VOUT enters the band on its way up, leaves it above and comes back
    # from above, so vmin is the lower band edge where it first enters
    result, printed = measure(tmp_path, lambda t: overshoot(t, 0.5e-6))
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    recover = PEAK_S + 0.5e-6 * np.log((PEAK_V - 1) / 0.01)
    assert printed["recover_us"] == pytest.approx(recover * 1e6, abs=0.002)
    assert printed["vpeak_mv"] == pytest.approx(PEAK_V * 1e3, abs=0.001)
    assert printed["vmin_mv"] == pytest.approx(990.0, abs=0.001)


def test_counts_from_mid_crossing(tmp_path):
    # a 400 ns fall crosses its mid level 200 ns after it starts
    # and VOUT is placed relative to that crossing, so a removal taken at the
    # start of the fall adds 200 ns to recover_us
    result, printed = measure(tmp_path, lambda t: ring(t, 0.5e-6), ramp=400e-9)
    assert result.returncode == 0, result.stderr
    assert printed["recover_us"] == pytest.approx((SAG_S + 0.5e-6 * np.log(3)) * 1e6, abs=0.002)
    assert printed["vmin_mv"] == pytest.approx(RING_LOW_V * 1e3, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(PEAK_V * 1e3, abs=0.001)


def test_inside_band_throughout(tmp_path):
    result, printed = measure(tmp_path, lambda t: np.full_like(t, 1.004))
    assert result.returncode == 0, result.stderr
    assert printed["recover_us"] == 0
    assert printed["vmin_mv"] == pytest.approx(1004.0, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(1004.0, abs=0.001)


def test_column_order(tmp_path):
    path = tmp_path / "short.dat"
    write_run(path, *build(lambda t: ring(t, 0.5e-6)), names=NAMES[::-1])
    result = run_script("short_measure.py", "--file", path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["vmin_mv"] == pytest.approx(RING_LOW_V * 1e3, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(PEAK_V * 1e3, abs=0.001)
    assert printed["short_ma"] == pytest.approx(SHORT_MEAN_A * 1e3, abs=0.01)


def test_hand_written_case():
    # removal at 5.001 us with VOUT at 465 mV, recharge down to 600 mV,
    # first at 990 mV at 6.5 us, sag to 985 mV at 7 us, peak of 1020 mV at
    # 7.3 us, back in the band for good at 7.55 us; VIN current 46 mA at
    # 4.5 us, 44 mA at 5 us and 10 mA at 5.002 us
    result = run_script("short_measure.py", "--file", CASES / "short_known.txt")
    assert result.returncode == 0, result.stderr
    only_figures(result.stdout)
    printed = figures(result.stdout)
    assert printed["recover_us"] == pytest.approx(2.549, abs=1e-4)
    assert printed["vmin_mv"] == pytest.approx(985.0, abs=0.001)
    assert printed["vpeak_mv"] == pytest.approx(1020.0, abs=0.001)
    assert printed["short_vout_mv"] == pytest.approx(30.435, abs=0.001)
    assert printed["short_ma"] == pytest.approx(44.9790, abs=1e-4)


def test_short_current_follows_removal(tmp_path):
    # the window moves with a removal 400 ns later, where a fixed window
    # would read about 42 mA
    result, printed = measure(tmp_path, lambda t: ring(t, 0.5e-6), pulses=((SHORT_ON_S, FALL_START_S + 0.4e-6),))
    assert result.returncode == 0, result.stderr
    assert printed["short_ma"] == pytest.approx(SHORT_MEAN_A * 1e3, abs=0.01)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def failed(result, message):
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith("short_measure: ")
    assert message in result.stderr
    assert " = " not in result.stdout


def test_vout_never_returns_fails(tmp_path):
    result, _ = measure(tmp_path, lambda t: sag(t, 3e-6))
    failed(result, "never reaches 0.990 V")


def test_vout_stops_below_band_fails(tmp_path):
    result, _ = measure(tmp_path, stall)
    failed(result, "never reaches 0.990 V after the removal at 5.001 us")


def test_vout_leaves_band_at_end_fails(tmp_path):
    result, _ = measure(tmp_path, lambda t: sag(t, 0.3e-6) + np.where(t > 3.9e-6, 0.02, 0.0))
    failed(result, "at the end of the run")


def test_run_ends_early_fails(tmp_path):
    result, _ = measure(tmp_path, lambda t: sag(t, 0.1e-6), end=6.5e-6)
    failed(result, "less than 2 us")


@pytest.mark.parametrize("pulses, message", [
    (((2e-6, END_S + 1e-6),), "never falls"),
    (((END_S + 1e-6, END_S + 2e-6),), "never falls"),
    (((1e-6, 2e-6), (3e-6, 5e-6)), "falls 2 times"),
    (((4.8e-6, 5e-6),), "less than 0.5 us"),
])
def test_bad_control_fails(tmp_path, pulses, message):
    result, _ = measure(tmp_path, lambda t: sag(t, 0.3e-6), pulses=pulses)
    failed(result, message)


def test_supply_current_sign_fails(tmp_path):
    # i(vsup) written as the current into VIN, the wrong way round for ngspice
    result, _ = measure(tmp_path, lambda t: sag(t, 0.3e-6), sign=1)
    failed(result, "not into the regulator")


def test_no_file_or_run_dir_fails():
    result = run_script("short_measure.py", env={"SIGNOFF_DIR": ""})
    assert result.returncode == 2
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script("short_measure.py", env={"SIGNOFF_DIR": str(tmp_path)})
    failed(result, "no short file")


@pytest.mark.parametrize("damage, message", [
    ("number", "not a number"),
    ("row", "unequal length"),
    ("column", "lacks sctl"),
    ("supply", "lacks i(vsup)"),
    ("backwards", "does not rise"),
    ("no_header", "time column"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    path = tmp_path / "short.dat"
    names = {"column": NAMES[:1], "supply": NAMES[:2]}.get(damage, NAMES)
    write_run(path, *build(lambda t: sag(t, 0.3e-6)), names=names)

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

    failed(run_script("short_measure.py", "--file", path), message)
