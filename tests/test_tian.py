# ============================================================================
# test_tian.py  -  tests of the Tian loop-gain script
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest

import tian
from conftest import CASES, figures, run_script

FREQUENCY = np.logspace(0, 9, 361)


# ----------------------------------------------------------------------------
# Synthetic probe data
# ----------------------------------------------------------------------------

def poles_gain(frequency, dc_gain, poles_hz):
    s = 2j * np.pi * frequency
    gain = np.full(frequency.shape, dc_gain, dtype=complex)
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def probe_runs(amplifier, source_ohm=1e3, load_ohm=9e3):
    """v1, i1, v2, i2 of a driver with source_ohm into a load_ohm sense side.

    The probe sits between the driver output x and the sense node, positive
    terminal at x, and the current is injected into x. Solved by hand from
    the two nodal equations, independently of the Tian formula.
    """
    a, zo, zi = amplifier, source_ohm, load_ohm
    det = zo + (1 + a) * zi
    v1 = (a * zi + zo) / det
    i1 = -1 / det
    v2 = zo * zi / det
    i2 = zo / det
    return v1, i1, v2, i2


def write_probe(path, frequency, runs):
    header = "frequency" + "".join(f" {name} {name}" for name in ("v1", "i1", "v2", "i2"))
    rows = [header]
    for index, value in enumerate(frequency):
        fields = [f"{value:.10e}"]
        for column in runs:
            fields += [f"{column[index].real:.10e}", f"{column[index].imag:.10e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def direct_runs(loop):
    """Runs that make the Tian formula return loop exactly."""
    zero = np.zeros_like(loop)
    return loop / (1 + loop), zero, zero, zero


def analytic_crossing(gain_function, low, high):
    """Unity-gain frequency by bisection in log frequency."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(gain_function(np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def second_pole_for(margin_deg, dc_gain, first_pole):
    """Second pole that gives margin_deg, by bisection."""
    low, high = 1e2, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        def gain(frequency, pole=middle):
            return poles_gain(frequency, dc_gain, [first_pole, pole])
        unity = analytic_crossing(gain, 1.0, 1e10)
        margin = 180 + np.degrees(np.angle(gain(np.array([unity]))[0]))
        if margin > margin_deg:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_formula_recovers_loaded_loop_gain():
    amplifier = poles_gain(FREQUENCY, 1000, [1e3, 1e5])
    expected = amplifier * 9e3 / (9e3 + 1e3)
    assert np.allclose(tian.loop_gain(*probe_runs(amplifier)), expected, rtol=1e-9)


def test_two_pole_margin(tmp_path):
    second = second_pole_for(52.0, 1000, 1e3)
    amplifier = poles_gain(FREQUENCY, 1000 * 10 / 9, [1e3, second])
    write_probe(tmp_path / "tian.dat", FREQUENCY, probe_runs(amplifier))

    result = run_script("tian.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    unity = analytic_crossing(lambda f: poles_gain(f, 1000, [1e3, second]), 1.0, 1e10)
    assert printed["pm_deg"] == pytest.approx(52.0, abs=1.0)
    assert printed["ugf_hz"] == pytest.approx(unity, rel=0.02)
    assert printed["gm_db"] > 40


def test_three_pole_gain_margin():
    poles = [1e3, 2e5, 3e6]
    loop = poles_gain(FREQUENCY, 1000, poles)
    result = tian.margins(FREQUENCY, loop)

    # phase -180 deg where the two upper poles give -90 deg between them
    low, high = 1e4, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        phase = sum(np.degrees(np.arctan(middle / pole)) for pole in poles)
        low, high = (middle, high) if phase < 180 else (low, middle)
    expected_gm = -20 * np.log10(abs(poles_gain(np.array([low]), 1000, poles)[0]))
    unity = analytic_crossing(lambda f: poles_gain(f, 1000, poles), 1.0, 1e10)
    expected_pm = 180 + np.degrees(np.angle(poles_gain(np.array([unity]), 1000, poles)[0]))

    assert result["gm_db"] == pytest.approx(expected_gm, abs=0.3)
    assert result["pm_deg"] == pytest.approx(expected_pm, abs=1.0)
    assert not result["gm_at_top"]


def test_phase_dip_of_conditional_loop(tmp_path):
    # two low poles take the phase near -180 deg, a zero lifts it before unity
    dc_gain, poles, zero = 1e6, [10.0, 100.0, 1e7], 1e4
    def loop(frequency):
        s = 2j * np.pi * frequency
        return poles_gain(frequency, dc_gain, poles) * (1 + s / (2 * np.pi * zero))
    write_probe(tmp_path / "tian.dat", FREQUENCY, direct_runs(loop(FREQUENCY)))

    result = run_script("tian.py", "--file", tmp_path / "tian.dat")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # brute force over a fine grid, phase summed from the arctangents
    fine = np.logspace(0, 9, 900001)
    phase = np.degrees(np.arctan(fine / zero) - sum(np.arctan(fine / pole) for pole in poles))
    above = np.abs(loop(fine)) > 1
    expected = np.min(180 + phase[above])
    assert 10 < expected < 15
    assert printed["dip_deg"] == pytest.approx(expected, abs=0.1)
    assert printed["pm_deg"] > 80


@pytest.mark.parametrize("depths_deg", [(10.0, 25.0), (25.0, 10.0)])
def test_worst_of_two_dips(depths_deg):
    # |T| falls through unity at 10 MHz, the dips sit at 100 Hz and 10 kHz
    log_frequency = np.log10(FREQUENCY)
    magnitude_db = np.interp(log_frequency, [0, 6, 7, 9], [80, 40, 0, -40])
    first, last = depths_deg[0] - 180, depths_deg[1] - 180
    phase = np.interp(log_frequency, [0, 1, 2, 3, 4, 5, 9], [0, -90, first, -90, last, -90, -150])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    result = tian.margins(FREQUENCY, loop)
    assert result["dip_deg"] == pytest.approx(10.0, abs=0.01)
    assert result["pm_deg"] == pytest.approx(60.0, abs=0.01)


def test_dip_below_unity_ignored():
    # unity at 316 kHz with the phase at -120 deg, then -178 deg at 10 MHz and -20 dB
    log_frequency = np.log10(FREQUENCY)
    magnitude_db = np.interp(log_frequency, [0, 3, 5.5, 7, 9], [60, 60, 0, -20, -60])
    phase = np.interp(log_frequency, [0, 3, 5, 6, 7, 8, 9], [0, -90, -120, -120, -178, -120, -120])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    result = tian.margins(FREQUENCY, loop)
    assert result["dip_deg"] == pytest.approx(60.0, abs=0.01)
    assert result["pm_deg"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("margins_deg", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_of_two_unity_crossings(margins_deg):
    # |T| falls through unity at 1 MHz, rises back at 3 MHz and falls again at 10 MHz
    log_frequency = np.log10(FREQUENCY)
    magnitude_db = np.interp(log_frequency, [0, 6, 6.2, 6.5, 6.8, 7, 9], [60, 0, -3, 0, 3, 0, -40])
    first, last = margins_deg[0] - 180, margins_deg[1] - 180
    phase = np.interp(log_frequency, [0, 5, 6.1, 6.3, 6.7, 6.9, 9], [0, first, first, -135, -135, last, last])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    result = tian.margins(FREQUENCY, loop)
    assert result["pm_deg"] == pytest.approx(30.0, abs=0.01)
    assert result["ugf_hz"] == pytest.approx(1e7, rel=0.01)


# ----------------------------------------------------------------------------
# Wrong sign and bad data
# ----------------------------------------------------------------------------

def test_phase_sign_flipped_fails(tmp_path):
    amplifier = poles_gain(FREQUENCY, 1000, [1e3, 1e5])
    runs = [np.conj(column) for column in probe_runs(amplifier)]
    write_probe(tmp_path / "tian.dat", FREQUENCY, runs)
    result = run_script("tian.py", "--file", tmp_path / "tian.dat")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
    assert "lead" in result.stderr


def test_wrong_sign_prints_failing_margins(tmp_path):
    poles = [1e3, 1e6]
    amplifier = poles_gain(FREQUENCY, -1000 * 10 / 9, poles)
    write_probe(tmp_path / "tian.dat", FREQUENCY, probe_runs(amplifier))

    result = run_script("tian.py", "--file", tmp_path / "tian.dat")
    assert result.returncode == 0, result.stderr
    assert "wrong sign" in result.stdout
    printed = figures(result.stdout)

    # |T| = 1 where (1 + f^2 / p1^2)(1 + f^2 / p2^2) = 1000^2, a quadratic in f^2
    a = 1 / (poles[0] * poles[1]) ** 2
    b = 1 / poles[0] ** 2 + 1 / poles[1] ** 2
    c = 1 - 1000.0 ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = sum(np.degrees(np.arctan(unity / pole)) for pole in poles)

    # -180 deg at DC, so the margin is minus the lag of the poles and the gain margin is at DC
    assert printed["ugf_hz"] == pytest.approx(unity, rel=0.01)
    assert printed["pm_deg"] == pytest.approx(-lag, abs=0.5)
    assert printed["gm_db"] == pytest.approx(-60.0, abs=0.05)
    assert printed["dip_deg"] == pytest.approx(0.0, abs=1e-6)


def test_wrong_sign_below_unity_prints_margin_at_dc(tmp_path):
    # a positive loop latched at a rail: gain 0.5 at DC, a pole at 10 Hz
    write_probe(tmp_path / "tian.dat", FREQUENCY, direct_runs(-poles_gain(FREQUENCY, 0.5, [10.0])))
    result = run_script("tian.py", "--file", tmp_path / "tian.dat")
    assert result.returncode == 0, result.stderr
    assert "wrong sign" in result.stdout
    assert "ugf_hz" not in result.stdout
    printed = figures(result.stdout)
    # -180 deg at DC less the lag of the pole at the first point, 1 Hz
    assert printed["pm_deg"] == pytest.approx(-np.degrees(np.arctan(0.1)), abs=0.01)
    assert printed["gm_db"] == pytest.approx(20 * np.log10(2 * np.sqrt(1.01)), abs=0.01)
    assert printed["dip_deg"] == 0.0


def test_wrong_sign_phase_flipped_fails(tmp_path):
    amplifier = poles_gain(FREQUENCY, -1000, [1e3, 1e5])
    runs = [np.conj(column) for column in probe_runs(amplifier)]
    write_probe(tmp_path / "tian.dat", FREQUENCY, runs)
    result = run_script("tian.py", "--file", tmp_path / "tian.dat")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
    assert "lead" in result.stderr


def test_no_unity_crossing_fails(tmp_path):
    write_probe(tmp_path / "tian.dat", FREQUENCY, direct_runs(poles_gain(FREQUENCY, 0.5, [1e3])))
    result = run_script("tian.py", "--file", tmp_path / "tian.dat")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script("tian.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_no_run_folder_fails():
    result = run_script("tian.py", env={"SIGNOFF_DIR": ""})
    assert result.returncode != 0


@pytest.mark.parametrize("damage", ["number", "header", "short_row", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "tian.dat"
    write_probe(path, FREQUENCY, probe_runs(poles_gain(FREQUENCY, 1000, [1e3, 1e5])))
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[50] = lines[50].replace("e", "x", 1)
    elif damage == "header":
        lines[0] = lines[0].replace("i1 i1", "i1")
    elif damage == "short_row":
        lines[50] = " ".join(lines[50].split()[:-1])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    result = run_script("tian.py", "--file", path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


# ----------------------------------------------------------------------------
# End to end through ngspice
# ----------------------------------------------------------------------------

def test_ngspice_two_pole_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "tian_twopole.sp"
    shutil.copy(CASES / "tian_twopole.sp", deck)
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    result = run_script("tian.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # values of the case deck: gain 1000, R1 C1, Rout Cout, Rload
    r1, c1, rout, cout, rload = 1e3, 159.155e-9, 1e3, 353.68e-12, 9e3
    def loop(frequency):
        s = 2j * np.pi * frequency
        return 1000 / (1 + s * r1 * c1) * rload / (rout + rload + s * rout * rload * cout)
    unity = analytic_crossing(loop, 1.0, 1e10)
    margin = 180 + np.degrees(np.angle(loop(np.array([unity]))[0]))
    assert printed["ugf_hz"] == pytest.approx(unity, rel=0.02)
    assert printed["pm_deg"] == pytest.approx(margin, abs=1.0)
