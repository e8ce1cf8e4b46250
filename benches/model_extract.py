# ============================================================================
# model_extract.py  -  model parameters from the block runs
# ============================================================================

import math

import numpy as np

from wrdata import MeasureError

BITS = 5


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def _checked(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError(f"{what}: too few points or columns of unequal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the swept value does not rise")
    return x, y


def crossing(x, y, level, what):
    """The x where y passes level, which must happen exactly once."""
    x, y = _checked(x, y, what)
    side = y > level
    changes = np.flatnonzero(side[:-1] != side[1:])
    if changes.size == 0:
        raise MeasureError(f"{what}: never reaches {level:g} between {y.min():.4g} and {y.max():.4g}")
    if changes.size > 1:
        raise MeasureError(f"{what}: passes {level:g} {changes.size} times")
    index = changes[0]
    return float(x[index] + (level - y[index]) / (y[index + 1] - y[index]) * (x[index + 1] - x[index]))


def slope_at(x, y, where, what, span=2):
    """Least-squares slope of y over the SPAN points on each side of WHERE."""
    x, y = _checked(x, y, what)
    index = int(np.searchsorted(x, where))
    low, high = index - span, index + span
    if low < 0 or high > x.size:
        raise MeasureError(f"{what}: {where:g} lies too near the end of the sweep")
    return float(np.polyfit(x[low:high], y[low:high], 1)[0])


# ----------------------------------------------------------------------------
# Divider and pass device
# ----------------------------------------------------------------------------

def divider(top_v, tap_v, current):
    if not (top_v > 0 and current > 0 and 0 < tap_v < top_v):
        raise MeasureError(f"divider: TOP {top_v:g} V, TAP {tap_v:g} V and {current:g} A make no divider")
    return {"ratio": tap_v / top_v, "r_divider": top_v / current}


def pass_point(gate, current, current_high, step_v, target, what):
    """GATE level for TARGET at VOUT, its transconductance and output conductance.

    CURRENT is the pass current at the nominal VOUT, CURRENT_HIGH the same
    sweep with VOUT STEP_V higher.
    """
    gate, current = _checked(gate, current, what)
    _, current_high = _checked(gate, current_high, what)
    if np.any(np.diff(current) > 0):
        raise MeasureError(f"{what}: the pass current rises with GATE")
    level = crossing(gate, current, target, what)
    gm = -slope_at(gate, current, level, what)
    # output conductance at the level, from the sweep with VOUT raised
    g_out = (np.interp(level, gate, current) - np.interp(level, gate, current_high)) / step_v
    if gm <= 0 or g_out <= 0:
        raise MeasureError(f"{what}: transconductance {gm:g} S and output conductance {g_out:g} S at GATE {level:.4f} V")
    return level, gm, g_out


# ----------------------------------------------------------------------------
# Current limit
# ----------------------------------------------------------------------------

def load_line(conductance, vout, supply, r_divider, light, drop, short_conductance):
    """Onset and short point of the current limit from a load sweep.

    The load conductance rises along the sweep and SUPPLY is the VIN
    current. The onset is where VOUT has fallen by the fraction DROP of its
    level at the LIGHT load current, and the sweep must end on
    SHORT_CONDUCTANCE. The pass current is that of the load and the divider,
    and the rest of the VIN current is the regulator's own.
    """
    conductance, vout = _checked(conductance, vout, "load sweep")
    _, supply = _checked(conductance, supply, "load sweep")
    if conductance[0] <= 0 or r_divider <= 0:
        raise MeasureError(f"load sweep: conductance from {conductance[0]:g} S with a divider of {r_divider:g} Ohm")
    load = vout * conductance
    passing = load + vout / r_divider
    own = supply - passing

    def between(values, index, fraction):
        return float(values[index - 1] + fraction * (values[index] - values[index - 1]))

    # light point
    heavier = np.flatnonzero(load >= light)
    if heavier.size == 0 or heavier[0] == 0:
        raise MeasureError(f"load sweep: starts at {load[0]:g} A, not below {light:g} A")
    start = heavier[0]
    fraction = (light - load[start - 1]) / (load[start] - load[start - 1])
    vout_light = between(vout, start, fraction)
    quiescent = between(own, start, fraction)

    # onset
    level = (1 - drop) * vout_light
    below = np.flatnonzero(vout[start:] < level)
    if below.size == 0:
        raise MeasureError(f"load sweep: VOUT never falls below {level:.4f} V")
    index = start + below[0]
    fraction = (level - vout[index - 1]) / (vout[index] - vout[index - 1])
    onset = between(load, index, fraction)

    # short
    if abs(conductance[-1] - short_conductance) > 0.01 * short_conductance:
        raise MeasureError(f"load sweep: ends at {conductance[-1]:g} S, not at {short_conductance:g} S")
    if not (0 < vout[-1] < level and passing[-1] > 0 and supply[-1] > passing[-1]):
        raise MeasureError(f"load sweep: VOUT {vout[-1]:g} V and VIN current {supply[-1]:g} A at the short")
    return {"onset_load": onset, "limit_vout": level, "limit_onset": onset + level / r_divider,
            "short_vout": float(vout[-1]), "limit_short": float(passing[-1]), "short_supply": float(supply[-1]),
            "i_quiescent": quiescent, "limit_extra": float(own[-1]) - quiescent}


# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------

def input_offset(vin, split, what):
    """Input voltage where A - B is zero, and the gain A1 there."""
    offset = crossing(vin, split, 0.0, what)
    gain = slope_at(vin, split, offset, what)
    if gain <= 0:
        raise MeasureError(f"{what}: A - B falls as INN rises, gain {gain:g}")
    return offset, gain


def gate_level(vin, gate_current, what):
    """Input voltage where the held GATE source carries no current."""
    return crossing(vin, gate_current, 0.0, what)


def transconductance(offset_from_a, offset_from_b, split_current):
    """gm1 from the shift of the balance point for a current moved from A to B.

    OFFSET_FROM_A is the balance with I(A) - I(B) = SPLIT_CURRENT sunk by
    the bench, OFFSET_FROM_B the balance with I(B) - I(A) = SPLIT_CURRENT.
    Sinking from B lowers B, so the balance moves to a lower INN.
    """
    shift = offset_from_a - offset_from_b
    if split_current <= 0 or shift <= 0:
        raise MeasureError(f"a differential current of {split_current:g} A moved the balance by {shift:g} V")
    return 2 * split_current / shift


def first_stage_limit(vin, split, gm1, gain):
    """Largest differential current of the first stage, from its clipped ends."""
    _checked(vin, split, "first stage limit")
    r_load = gain / gm1
    swing = min(abs(split[0]), abs(split[-1]))
    # the ends must be clipped, not on the linear slope
    if swing > 0.5 * gain * min(abs(vin[0]), abs(vin[-1])):
        raise MeasureError(f"first stage limit: A - B of {swing:g} V at the ends is still linear")
    return swing / r_load


def pole_time(freq, magnitude, what):
    """Time constant of the first pole, where the gain falls 3 dB from its start."""
    freq, magnitude = _checked(freq, magnitude, what)
    start = magnitude[0]
    if start <= 0:
        raise MeasureError(f"{what}: no gain at {freq[0]:g} Hz")
    if np.any(magnitude[:3] < 0.99 * start):
        raise MeasureError(f"{what}: the gain already falls at the start of the sweep")
    corner = math.exp(crossing(np.log(freq), magnitude - start / math.sqrt(2), 0.0, what))
    return 1 / (2 * math.pi * corner)


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

def dac_currents(states):
    """Bit and half-unit currents from the DAC's sinks.

    STATES maps (code, cal) to the currents (from A, from B): (0, 1), each
    single bit with CAL high, and (0, 0).
    """
    needed = [(0, 1), (0, 0)] + [(1 << bit, 1) for bit in range(BITS)]
    missing = [key for key in needed if key not in states]
    if missing:
        raise MeasureError(f"DAC: no currents for code and CAL {missing}")
    base_a, base_b = states[(0, 1)]
    total = base_a + base_b
    bits = []
    for bit in range(BITS):
        from_a, from_b = states[(1 << bit, 1)]
        bits.append(from_b - base_b)
        if abs(from_a + from_b - total) > 0.01 * total:
            raise MeasureError(f"DAC: bit {bit} changes the total current, {from_a + from_b:g} against {total:g} A")
    half = states[(0, 0)][1] - base_b
    if total <= 0 or min(bits) <= 0 or half <= 0:
        raise MeasureError(f"DAC: unit currents {bits} and half unit {half:g} A, not all sinks")
    return {"i_bits": bits, "i_half": half, "i_total": total, "i_rest_b": base_b}


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def edges(time, values, level, rising):
    above = values > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        if above[index + 1] != rising:
            continue
        low, high = values[index], values[index + 1]
        found.append(time[index] + (level - low) / (high - low) * (time[index + 1] - time[index]))
    return found


def latch_decisions(time, clk, split, out, vdd, hold):
    """Input A - B at each falling CLK edge and the output HOLD later."""
    time, clk = _checked(time, clk, "latch clock")
    _, split = _checked(time, split, "latch input")
    _, out = _checked(time, out, "latch output")
    decisions = []
    for moment in edges(time, clk, vdd / 2, rising=False):
        if moment + hold > time[-1]:
            break
        decided = float(np.interp(moment + hold, time, out)) > vdd / 2
        decisions.append((moment, float(np.interp(moment, time, split)), decided))
    return decisions


def latch_threshold(decisions):
    """Offset of the latch (A - B where it turns), and the up less the down threshold.

    The input rises through the threshold and falls back, so exactly one
    low-to-high and one high-to-low change must be seen. The mean of the two
    thresholds cancels the lag of the input filter.
    """
    if len(decisions) < 4:
        raise MeasureError(f"latch: {len(decisions)} decisions, too few")
    turns = [index for index in range(1, len(decisions)) if decisions[index][2] != decisions[index - 1][2]]
    if len(turns) != 2 or decisions[0][2] or not decisions[turns[0]][2]:
        raise MeasureError(f"latch: the decisions change {len(turns)} times, not once up and once down")
    up, down = turns
    rising = (decisions[up - 1][1] + decisions[up][1]) / 2
    falling = (decisions[down - 1][1] + decisions[down][1]) / 2
    if not decisions[up][1] > decisions[up - 1][1] or not decisions[down][1] < decisions[down - 1][1]:
        raise MeasureError("latch: the input does not rise through the first change and fall through the second")
    return (rising + falling) / 2, rising - falling, (decisions[up][0], decisions[down][0])


def latch_delay(time, out, vdd, clock_edges):
    """Longest time from a deciding CLK edge to the output's change."""
    time, out = _checked(time, out, "latch output")
    delays = []
    for moment in clock_edges:
        later = [edge for edge in edges(time, out, vdd / 2, True) + edges(time, out, vdd / 2, False)
                 if edge > moment]
        if not later:
            raise MeasureError(f"latch: no output change after the CLK edge at {moment:g} s")
        delays.append(min(later) - moment)
    return max(delays)
