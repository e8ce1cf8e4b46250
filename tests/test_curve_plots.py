# ============================================================================
# test_curve_plots.py  -  tests of the datasheet curve plots
# ============================================================================

import numpy as np
import pytest

import dac_plot
import loop_plot
import noise_plot
import psrr_plot
import short_plot
import step_plot
from conftest import CASES, run_script
from wrdata import MeasureError

PNG = b"\x89PNG\r\n\x1a\n"

# Known answers of the case files:
#   psrr_known.txt   50 dB at 10 kHz falling 10 dB a decade, so 30 dB at 1 MHz
#   noise_known.txt  15 nV/rtHz at 1 MHz
#   tian_known.txt   v1 = T / (1 + T), T = 1000 / ((1 + jf/1 kHz)(1 + jf/1 MHz))
#   step_known.txt   VOUT 1.002 V, a 20 mV dip 29 ns after the rise, a 20 mV rise after the release
#   dac_known.txt    offset at INN 18.0 - 1.2 code mV, so 1.2 / 0.9 mV a step at VOUT
CASE_FILES = {
    "psrr_plot.py": "psrr_known.txt",
    "noise_plot.py": "noise_known.txt",
    "loop_plot.py": "tian_known.txt",
    "step_plot.py": "step_known.txt",
    "dac_plot.py": "dac_known.txt",
}

# synthetic short, removed at the mid crossing of the SCTL fall
SHORT_ON_S  = 2e-6
REMOVAL_S   = 5.001e-6
END_S       = 9e-6
SHORT_V     = 0.03
RECOVERY_S  = 0.3e-6


# ----------------------------------------------------------------------------
# Synthetic short
# ----------------------------------------------------------------------------

def write_short(path, removed=True, names=("time", "v(vout)", "v(sctl)")):
    """short.dat with 1 ns steps, VOUT at 30 mV under the short and an exponential return."""
    time = np.arange(0, END_S + 0.5e-9, 1e-9)
    off = REMOVAL_S + 1e-9 if removed else END_S + 1e-6
    control = np.interp(time, [SHORT_ON_S, SHORT_ON_S + 2e-9, off - 2e-9, off], [0, 1, 1, 0])
    vout = np.where(time < SHORT_ON_S, 1.0, SHORT_V)
    after = time > off
    vout[after] = 1 - (1 - SHORT_V) * np.exp(-(time[after] - off) / RECOVERY_S)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, vout, control)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_psrr_at_1mhz():
    frequency, rejection = psrr_plot.curve(CASES / "psrr_known.txt")
    assert frequency[0] == 1e4 and frequency[-1] == 1e8
    assert psrr_plot.at_frequency(frequency, rejection, 1e6) == pytest.approx(30.0)
    assert psrr_plot.at_frequency(frequency, rejection, 2e6) == pytest.approx(26.99, abs=0.01)


def test_noise_in_nv():
    frequency, density = noise_plot.curve(CASES / "noise_known.txt")
    assert noise_plot.at_frequency(frequency, density, 1e6) == pytest.approx(15.0)
    assert density[0] == pytest.approx(100.0)


def test_loop_gain_and_phase():
    frequency, gain_db, phase_deg, result = loop_plot.curve(CASES / "tian_known.txt")
    assert gain_db[0] == pytest.approx(60.0, abs=0.01)
    assert gain_db[3] == pytest.approx(60.0 - 3.01, abs=0.01)
    assert phase_deg[3] == pytest.approx(-45.06, abs=0.01)
    assert phase_deg[-1] < -170
    assert 1e5 < result["ugf_hz"] < 1e6


def test_step_windows():
    windows = step_plot.curve(CASES / "step_known.txt")
    time, deviation = windows["rise"]
    assert deviation[0] == pytest.approx(2.0, abs=1e-6)
    assert deviation.min() == pytest.approx(-20.0, abs=1e-6)
    assert time[np.argmin(deviation)] == pytest.approx(29.0, abs=0.01)
    time, deviation = windows["release"]
    assert deviation.max() == pytest.approx(20.0, abs=1e-6)
    assert deviation[0] == pytest.approx(-1.0, abs=1e-6)


def test_dac_step_at_vout():
    codes, offset, steps = dac_plot.curve(CASES / "dac_known.txt")
    assert list(codes) == list(range(32))
    assert offset[0] == pytest.approx(20.0)
    assert steps.size == 31
    assert steps == pytest.approx(np.full(31, 1.2 / 0.9))


def test_short_window(tmp_path):
    time, vout = short_plot.curve(write_short(tmp_path / "short.dat"))
    assert time[0] == pytest.approx(-1.0, abs=2e-3)
    assert time[-1] == pytest.approx(2.0, abs=2e-3)

    # A window on the rise of SCTL would hold 1 V before its zero.
    assert vout[time < -1e-3] == pytest.approx(SHORT_V)
    assert vout[-1] == pytest.approx(1 - (1 - SHORT_V) * np.exp(-2e-6 / RECOVERY_S), abs=1e-3)


# ----------------------------------------------------------------------------
# Whole scripts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", sorted(CASE_FILES))
def test_plot_written(tmp_path, script):
    output = tmp_path / "curve.png"
    result = run_script(script, output, "--run", CASES / CASE_FILES[script], "case", "--title", "case")
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == PNG
    assert output.stat().st_size < 80_000


@pytest.mark.parametrize("script", sorted(CASE_FILES))
def test_missing_file_fails(tmp_path, script):
    output = tmp_path / "curve.png"
    result = run_script(script, output, "--run", tmp_path / "absent.dat", "case", "--title", "case")
    assert result.returncode == 1
    assert "absent.dat" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("script", sorted(CASE_FILES))
def test_garbled_file_fails(tmp_path, script):
    lines = (CASES / CASE_FILES[script]).read_text().splitlines()
    fields = lines[4].split()
    fields[1] = "1.0e-0x"
    lines[4] = " ".join(fields)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    output = tmp_path / "curve.png"
    result = run_script(script, output, "--run", garbled, "case", "--title", "case")
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not output.exists()


def test_swapped_psrr_columns_fail(tmp_path):
    lines = (CASES / "psrr_known.txt").read_text().splitlines()
    swapped = tmp_path / "swapped.dat"
    swapped.write_text("\n".join(" ".join(reversed(line.split())) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="header"):
        psrr_plot.curve(swapped)


def test_negative_noise_fails(tmp_path):
    text = (CASES / "noise_known.txt").read_text().replace("1.5000000000e-08", "-1.5000000000e-08")
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match="not positive"):
        noise_plot.curve(path)


def test_step_without_release_fails(tmp_path):
    lines = (CASES / "step_known.txt").read_text().splitlines()
    path = tmp_path / "step.dat"
    path.write_text("\n".join(lines[:9]) + "\n")
    with pytest.raises(MeasureError, match="no load release"):
        step_plot.curve(path)


def test_short_plot_written(tmp_path):
    output = tmp_path / "short.png"
    result = run_script("short_plot.py", output, "--run", write_short(tmp_path / "short.dat"), "case",
                        "--run", write_short(tmp_path / "other.dat"), "other", "--title", "case")
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == PNG
    assert output.stat().st_size < 80_000


def test_short_missing_file_fails(tmp_path):
    output = tmp_path / "short.png"
    result = run_script("short_plot.py", output, "--run", write_short(tmp_path / "short.dat"), "case",
                        "--run", tmp_path / "absent.dat", "absent", "--title", "case")
    assert result.returncode == 1
    assert "absent.dat" in result.stderr
    assert not output.exists()


def test_short_garbled_file_fails(tmp_path):
    path = write_short(tmp_path / "short.dat")
    lines = path.read_text().splitlines()
    fields = lines[4].split()
    fields[1] = "1.0e-0x"
    lines[4] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    output = tmp_path / "short.png"
    result = run_script("short_plot.py", output, "--run", path, "case", "--title", "case")
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not output.exists()


def test_short_without_sctl_fails(tmp_path):
    path = write_short(tmp_path / "short.dat", names=("time", "v(vout)", "v(ctl)"))
    with pytest.raises(MeasureError, match="lacks sctl"):
        short_plot.curve(path)


def test_short_never_removed_fails(tmp_path):
    output = tmp_path / "short.png"
    path = write_short(tmp_path / "short.dat", removed=False)
    result = run_script("short_plot.py", output, "--run", path, "case", "--title", "case")
    assert result.returncode == 1
    assert "short.dat" in result.stderr and "never removed" in result.stderr
    assert not output.exists()
