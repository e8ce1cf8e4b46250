# ============================================================================
# test_model_extract.py  -  tests of the model parameter extraction
# ============================================================================

import math

import numpy as np
import pytest

import model_extract as extract
from wrdata import MeasureError


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def test_crossing_between_points():
    x = np.linspace(0, 1, 11)
    assert extract.crossing(x, 2 * (x - 0.33), 0.0, "line") == pytest.approx(0.33)


def test_crossing_missing_or_repeated():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="never reaches"):
        extract.crossing(x, x + 1, 0.0, "line")
    with pytest.raises(MeasureError, match="2 times"):
        extract.crossing(x, (x - 0.25) * (x - 0.75), 0.0, "parabola")


def test_garbled_sweep():
    x = np.linspace(0, 1, 11)
    y = x.copy()
    y[4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        extract.crossing(x, y, 0.5, "line")
    with pytest.raises(MeasureError, match="does not rise"):
        extract.crossing(x[::-1], x, 0.5, "line")
    with pytest.raises(MeasureError, match="too few"):
        extract.crossing(x[:2], x[:2], 0.5, "line")


# ----------------------------------------------------------------------------
# Divider and pass device
# ----------------------------------------------------------------------------

def test_divider():
    values = extract.divider(1.0, 0.9, 1e-4)
    assert values["ratio"] == pytest.approx(0.9)
    assert values["r_divider"] == pytest.approx(10e3)
    with pytest.raises(MeasureError):
        extract.divider(1.0, 0.9, -1e-4)


def test_pass_point():
    # square law below a 1.2 V source, 0.3 V threshold, output conductance 5 mS
    gate = np.arange(0, 1.2, 0.5e-3)
    nominal = 0.05 * np.clip(0.9 - gate, 0, None) ** 2
    high = nominal - 5e-3 * 2e-3
    level, gm, g_out = extract.pass_point(gate, nominal, high, 2e-3, 5e-3, "pass")
    assert level == pytest.approx(0.9 - math.sqrt(0.1), abs=1e-5)
    assert gm == pytest.approx(2 * 0.05 * math.sqrt(0.1), rel=1e-3)
    assert g_out == pytest.approx(5e-3, rel=1e-3)


def test_pass_point_wrong_direction():
    gate = np.arange(0, 1.2, 0.5e-3)
    rising = 0.05 * gate ** 2
    with pytest.raises(MeasureError, match="rises with GATE"):
        extract.pass_point(gate, rising, rising, 2e-3, 5e-3, "pass")
    nominal = 0.05 * np.clip(0.9 - gate, 0, None) ** 2
    # VOUT raised must lower the current, not raise it
    with pytest.raises(MeasureError, match="output conductance"):
        extract.pass_point(gate, nominal, nominal + 1e-5, 2e-3, 5e-3, "pass")


# ----------------------------------------------------------------------------
# Current limit
# ----------------------------------------------------------------------------

def load_sweep(limit=12e-3, r_divider=5e3, quiescent=0.3e-3, extra=0.2e-3, stop=0.0):
    """A regulator at 1.000 V, 1 mV lower per 10 mA, under a pass-current ceiling."""
    conductance = 10 ** np.arange(-4.2, stop + 1e-9, 0.005)
    g_total = conductance + 1 / r_divider
    vout = np.minimum(1.0 / (1 + 0.1 * g_total), limit / g_total)
    passing = g_total * vout
    limited = np.clip((passing - 0.999 * limit) / (0.001 * limit), 0, 1) * (1 - vout)
    return conductance, vout, passing + quiescent + extra * limited


def test_load_line():
    conductance, vout, supply = load_sweep()
    values = extract.load_line(conductance, vout, supply, 5e3, 100e-6, 0.01, 1.0)
    # VOUT is 0.99 V at 1.000 V less 1%, where the pass current reaches 12 mA
    assert values["limit_vout"] == pytest.approx(0.99 * 1.0 / (1 + 0.1 * (100e-6 + 0.2e-3)), abs=1e-6)
    assert values["limit_onset"] == pytest.approx(12e-3, rel=2e-3)
    assert values["onset_load"] == pytest.approx(12e-3 - 0.99 / 5e3, rel=2e-3)
    assert values["short_vout"] == pytest.approx(12e-3 / 1.0002, rel=1e-6)
    assert values["limit_short"] == pytest.approx(12e-3, rel=1e-6)
    assert values["i_quiescent"] == pytest.approx(0.3e-3, rel=1e-6)
    assert values["limit_extra"] == pytest.approx(0.2e-3 * (1 - 12e-3 / 1.0002), rel=1e-6)
    assert values["short_supply"] == pytest.approx(values["limit_short"] + 0.3e-3 + values["limit_extra"])


def test_load_line_without_limit_or_short():
    conductance, vout, supply = load_sweep()
    with pytest.raises(MeasureError, match="never falls"):
        extract.load_line(conductance, np.ones_like(vout), supply, 5e3, 100e-6, 0.01, 1.0)
    conductance, vout, supply = load_sweep(stop=-0.5)
    with pytest.raises(MeasureError, match="not at 1 S"):
        extract.load_line(conductance, vout, supply, 5e3, 100e-6, 0.01, 1.0)
    # the light point must lie inside the sweep
    conductance, vout, supply = load_sweep()
    with pytest.raises(MeasureError, match="not below"):
        extract.load_line(conductance[200:], vout[200:], supply[200:], 5e3, 100e-6, 0.01, 1.0)


def test_load_line_garbled():
    conductance, vout, supply = load_sweep()
    # VIN current with the source's sign, out of the regulator
    with pytest.raises(MeasureError, match="at the short"):
        extract.load_line(conductance, vout, -supply, 5e3, 100e-6, 0.01, 1.0)
    broken = supply.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        extract.load_line(conductance, vout, broken, 5e3, 100e-6, 0.01, 1.0)
    with pytest.raises(MeasureError, match="unequal length"):
        extract.load_line(conductance, vout, supply[:-1], 5e3, 100e-6, 0.01, 1.0)
    with pytest.raises(MeasureError, match="does not rise"):
        extract.load_line(conductance[::-1], vout, supply, 5e3, 100e-6, 0.01, 1.0)


# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------

def test_input_offset_and_gain():
    vin = np.arange(-20e-3, 20e-3, 10e-6)
    split = 11.0 * (vin - 0.4e-3)
    offset, gain = extract.input_offset(vin, split, "A - B")
    assert offset == pytest.approx(0.4e-3, abs=1e-8)
    assert gain == pytest.approx(11.0, rel=1e-6)
    with pytest.raises(MeasureError, match="falls"):
        extract.input_offset(vin, -split, "A - B")


def test_gate_level():
    vin = np.arange(-20e-3, 20e-3, 10e-6)
    assert extract.gate_level(vin, 0.3 * (vin + 0.69e-3), "GATE") == pytest.approx(-0.69e-3, abs=1e-8)


def test_transconductance_and_order():
    # 0.5 uA each way moves the balance by 1.5 mV: 0.667 mS
    assert extract.transconductance(0.75e-3, -0.75e-3, 0.5e-6) == pytest.approx(0.5e-6 / 0.75e-3)
    with pytest.raises(MeasureError):
        extract.transconductance(-0.75e-3, 0.75e-3, 0.5e-6)


def test_first_stage_limit():
    vin = np.arange(-0.25, 0.25, 1e-3)
    gm1, gain, current = 0.6e-3, 11.0, 25e-6
    r_load = gain / gm1
    split = r_load * current * np.tanh(gm1 * vin / current)
    assert extract.first_stage_limit(vin, split, gm1, gain) == pytest.approx(current, rel=1e-3)
    # a sweep too narrow to clip is refused
    with pytest.raises(MeasureError, match="linear"):
        narrow = vin / 100
        extract.first_stage_limit(narrow, r_load * current * np.tanh(gm1 * narrow / current), gm1, gain)


@pytest.mark.parametrize("positive, negative", [(25e-6, 20e-6), (20e-6, 25e-6)])
def test_first_stage_limit_takes_the_smaller_end(positive, negative):
    vin = np.arange(-0.25, 0.25, 1e-3)
    gm1, gain = 0.6e-3, 11.0
    r_load = gain / gm1
    limit = np.where(vin > 0, positive, negative)
    split = r_load * limit * np.tanh(gm1 * vin / limit)
    assert extract.first_stage_limit(vin, split, gm1, gain) == pytest.approx(20e-6, rel=1e-3)


def test_pole_time():
    freq = np.logspace(3, 9, 121)
    pole = 2.3e6
    magnitude = 11.0 / np.sqrt(1 + (freq / pole) ** 2)
    assert extract.pole_time(freq, magnitude, "pole") == pytest.approx(1 / (2 * math.pi * pole), rel=2e-3)
    with pytest.raises(MeasureError, match="already falls"):
        extract.pole_time(freq[60:], magnitude[60:], "pole")


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

def dac_states(unit=0.3e-6, half=0.15e-6, leak=1e-12):
    total = 31 * unit + half
    states = {(0, 1): (total - leak, leak), (0, 0): (total - half - leak, half + leak)}
    for bit in range(5):
        states[(1 << bit, 1)] = (total - (1 << bit) * unit - leak, (1 << bit) * unit + leak)
    return states


def test_dac_currents():
    values = extract.dac_currents(dac_states())
    assert values["i_bits"] == pytest.approx([0.3e-6 * (1 << bit) for bit in range(5)], rel=1e-6)
    assert values["i_half"] == pytest.approx(0.15e-6, rel=1e-6)
    assert values["i_total"] == pytest.approx(31 * 0.3e-6 + 0.15e-6, rel=1e-6)


def test_dac_missing_or_reversed():
    states = dac_states()
    del states[(4, 1)]
    with pytest.raises(MeasureError, match="no currents"):
        extract.dac_currents(states)
    # half unit steered the wrong way
    states = dac_states()
    states[(0, 0)] = (states[(0, 1)][0] + 0.15e-6, 0.0)
    with pytest.raises(MeasureError, match="not all sinks"):
        extract.dac_currents(states)


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def latch_waves(threshold, delay, vdd=1.26, span=4e-3, steps=16, fall_delay=None):
    """Clock, ramp through the threshold and back, and an ideal latch output."""
    period = 500e-9
    start = 0.75e-6
    stop = start + 2 * steps * period + period
    time = np.arange(0, stop, 1e-9)
    phase = (time - 250e-9) % period
    clk = np.where((time >= 250e-9) & (phase < 250e-9), vdd, 0.0)
    rise_end = start + steps * period
    split = np.interp(time, [0, start, rise_end, rise_end + steps * period],
                      [-span / 2, -span / 2, span / 2, -span / 2])
    out = np.zeros_like(time)
    level = 0.0
    falls = np.flatnonzero((clk[:-1] > vdd / 2) & (clk[1:] <= vdd / 2)) + 1
    for index in falls:
        new_level = vdd if split[index] > threshold else 0.0
        late = delay if new_level or fall_delay is None else fall_delay
        if new_level != level:
            out[np.searchsorted(time, time[index] + late):] = new_level
        level = new_level
    return time, clk, split, out


def test_latch_threshold_and_delay():
    time, clk, split, out = latch_waves(0.3e-3, 5e-9)
    decisions = extract.latch_decisions(time, clk, split, out, 1.26, 200e-9)
    offset, up_down, turns = extract.latch_threshold(decisions)
    # one decision every 0.5 mV, so the threshold is found to 0.25 mV
    assert offset == pytest.approx(0.3e-3, abs=0.25e-3)
    assert abs(up_down) < 0.6e-3
    assert extract.latch_delay(time, out, 1.26, turns) == pytest.approx(5e-9, abs=1.5e-9)


@pytest.mark.parametrize("rise, fall", [(5e-9, 12e-9), (12e-9, 5e-9)])
def test_latch_delay_takes_the_longer(rise, fall):
    time, clk, split, out = latch_waves(0.3e-3, rise, fall_delay=fall)
    _, _, turns = extract.latch_threshold(extract.latch_decisions(time, clk, split, out, 1.26, 200e-9))
    assert extract.latch_delay(time, out, 1.26, turns) == pytest.approx(12e-9, abs=1.5e-9)


def test_latch_negative_threshold():
    time, clk, split, out = latch_waves(-1.1e-3, 5e-9)
    offset, _, _ = extract.latch_threshold(extract.latch_decisions(time, clk, split, out, 1.26, 200e-9))
    assert offset == pytest.approx(-1.1e-3, abs=0.25e-3)


def test_latch_inverted_or_stuck():
    time, clk, split, out = latch_waves(0.3e-3, 5e-9)
    with pytest.raises(MeasureError):
        extract.latch_threshold(extract.latch_decisions(time, clk, split, 1.26 - out, 1.26, 200e-9))
    with pytest.raises(MeasureError):
        extract.latch_threshold(extract.latch_decisions(time, clk, split, np.zeros_like(out), 1.26, 200e-9))
