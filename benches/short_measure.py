#!/usr/bin/env python3
# ============================================================================
# short_measure.py  -  VOUT recovery after a released output short
# ============================================================================

import argparse
import sys

import numpy as np

from wrdata import MeasureError, default_path, read_transient, time_average

WAVE_FILE = "short.dat"
SIGNALS = ("vout", "sctl")
SUPPLY = "i(vsup)"
TARGET_V = 1.000
BAND_V = 0.010
MIN_SWING = 0.5
MIN_AFTER_S = 2e-6
SHORT_AVERAGE_S = 0.5e-6


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waves(path):
    """Return time, VOUT and SCTL from a wrdata file."""
    time, waves = read_transient(path, SIGNALS, "short")
    return time, waves["vout"], waves["sctl"]


def read_run(path):
    """Return time, VOUT, SCTL and the VIN current into the regulator."""
    time, waves = read_transient(path, SIGNALS + (SUPPLY,), "short")

    # i(vsup) counts current into the source's positive node, so the
    # current delivered to VIN is its negative
    return time, waves["vout"], waves["sctl"], -waves[SUPPLY]


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def control_edges(time, control):
    """Mid-level crossings of the control, as (time, rising) in order."""
    low, high = np.min(control), np.max(control)
    if high - low < MIN_SWING:
        return []
    level = (low + high) / 2
    above = control > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (level - control[index]) / (control[index + 1] - control[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(moment), bool(above[index + 1])))
    return found


def removal_edge(time, control):
    """Time of the one fall of SCTL, taken at its mid crossing."""
    falls = [moment for moment, rising in control_edges(time, control) if not rising]
    if not falls:
        raise MeasureError("SCTL never falls, so the short is never removed")
    if len(falls) > 1:
        listed = ", ".join(f"{moment * 1e6:.3f}" for moment in falls)
        raise MeasureError(f"SCTL falls {len(falls)} times (at {listed} us), one removal expected")
    return falls[0]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def band_entry(time, vout, start, low, high):
    """Last entry of VOUT into [low, high] after start."""
    inside = (vout >= low) & (vout <= high)
    if not inside[-1]:
        raise MeasureError(f"VOUT is {vout[-1]:.4f} V at the end of the run, "
                           f"outside {low:.3f} to {high:.3f} V")
    outside = np.flatnonzero((time >= start) & ~inside)
    if outside.size == 0:
        return start
    index = outside[-1]
    edge = high if vout[index] > high else low
    fraction = (edge - vout[index]) / (vout[index + 1] - vout[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def first_reach(time, vout, start, level):
    """First time from start at which VOUT reaches level."""
    if np.interp(start, time, vout) >= level:
        return start
    reached = np.flatnonzero((time > start) & (vout >= level))
    if reached.size == 0:
        raise MeasureError(f"VOUT never reaches {level:.3f} V after the removal at {start * 1e6:.3f} us")
    index = reached[0]
    fraction = (level - vout[index - 1]) / (vout[index] - vout[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def window(time, values, start, stop):
    """Samples from start to stop, with the values at both ends."""
    inside = (time > start) & (time < stop)
    return np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))


def measure(time, vout, sctl, supply):
    removal = removal_edge(time, sctl)
    if time[-1] - removal < MIN_AFTER_S:
        raise MeasureError(f"the run ends {(time[-1] - removal) * 1e6:.3f} us after the removal "
                           f"at {removal * 1e6:.3f} us, less than 2 us")

    # short held over the whole averaging window
    start = removal - SHORT_AVERAGE_S
    if start < time[0]:
        raise MeasureError("the run starts less than 0.5 us before the removal")
    level = (np.min(sctl) + np.max(sctl)) / 2
    if np.any(sctl[(time >= start) & (time <= removal)] < level):
        raise MeasureError(f"the short is on for less than 0.5 us before its removal at {removal * 1e6:.3f} us")

    # VIN current under the short
    short_current = time_average(time, supply, start, removal)
    if short_current <= 0:
        raise MeasureError(f"the VIN current under the short averages {short_current * 1e3:.4f} mA, "
                           "not into the regulator")

    # extremes
    # vmin starts where VOUT first reaches the lower band edge. The short
    # level and the recharge stay out of it, and a sag after the first return
    # still counts.
    low, high = TARGET_V - BAND_V, TARGET_V + BAND_V
    returned = first_reach(time, vout, removal, low)
    settled = band_entry(time, vout, removal, low, high)

    return {
        "recover": settled - removal,
        "vmin": float(np.min(window(time, vout, returned, time[-1]))),
        "vpeak": float(np.max(window(time, vout, removal, time[-1]))),
        "short_vout": time_average(time, vout, start, removal),
        "short_current": short_current,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Short recovery figures from a wrdata file")
    parser.add_argument("--file", help=f"waveforms (default $SIGNOFF_DIR/{WAVE_FILE})")
    args = parser.parse_args(argv)

    try:
        path = default_path(args.file, WAVE_FILE, "short_measure")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        result = measure(*read_run(path))
    except MeasureError as error:
        print(f"short_measure: {error}", file=sys.stderr)
        return 1

    print(f"recover_us = {result['recover'] * 1e6:.4f}")
    print(f"vmin_mv = {result['vmin'] * 1e3:.3f}")
    print(f"vpeak_mv = {result['vpeak'] * 1e3:.3f}")
    print(f"short_vout_mv = {result['short_vout'] * 1e3:.3f}")
    print(f"short_ma = {result['short_current'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
