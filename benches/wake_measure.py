#!/usr/bin/env python3
# ============================================================================
# wake_measure.py  -  wake time, settled error and code from a wake run
# ============================================================================

import argparse
import os
import sys

import numpy as np

from wrdata import MeasureError, default_path, read_transient, time_average

WAVE_FILE = "wake.dat"
SIGNALS = ("vout", "ready", "cal", "en", "t4", "t3", "t2", "t1", "t0")
TARGET_V = 1.000
BAND_V = 0.010
AVERAGE_S = 1e-6


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waves(path):
    """Return time and a dict of the required signals from a wrdata file."""
    return read_transient(path, SIGNALS, "a transient")


# ----------------------------------------------------------------------------
# Crossings and averages
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising, after=-np.inf):
    """Times after `after` where values crosses level in one direction, in order."""
    above = values > level
    for index in np.flatnonzero(above[:-1] != above[1:]):
        if above[index + 1] != rising or time[index + 1] <= after:
            continue
        low, high = values[index], values[index + 1]
        moment = time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
        if moment > after:
            yield moment


def crossing(time, values, level, rising, after=-np.inf):
    """First time after `after` where values crosses level in one direction."""
    return next(crossings(time, values, level, rising, after), None)


def last_crossing(time, values, level, rising):
    """Last time where values crosses level in one direction."""
    found = None
    for found in crossings(time, values, level, rising):
        pass
    return found


def band_entry(time, vout, start, low, high):
    """Time of the last entry of vout into [low, high] after start."""
    inside = (vout >= low) & (vout <= high)
    late = time >= start
    if not inside[-1]:
        raise MeasureError(
            f"VOUT is {vout[-1]:.4f} V at the end of the run, outside {low:.3f} to {high:.3f} V")
    outside = np.flatnonzero(late & ~inside)
    if outside.size == 0:
        return start
    index = outside[-1]
    edge = high if vout[index] > high else low
    return time[index] + (edge - vout[index]) / (vout[index + 1] - vout[index]) * (time[index + 1] - time[index])


def final_average(time, values, window):
    """Average of values over the last window of the run."""
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError("the run is shorter than the averaging window")
    return time_average(time, values, start, time[-1])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(time, waves, vdd):
    half = vdd / 2
    low, high = TARGET_V - BAND_V, TARGET_V + BAND_V
    vout = waves["vout"]

    # a wake counts from the last rise of EN, so an EN pulse in the search
    # is followed by a whole wake
    enable = last_crossing(time, waves["en"], half, rising=True)
    if enable is None:
        raise MeasureError("EN never rises")
    if waves["en"][-1] < half:
        raise MeasureError("EN is low at the end of the run")
    ready = crossing(time, waves["ready"], half, rising=True, after=enable)
    if ready is None:
        raise MeasureError("READY never rises after EN")
    settled = band_entry(time, vout, enable, low, high)
    if time[-1] - enable < AVERAGE_S:
        raise MeasureError("the run ends less than 1 us after EN")
    cal_end = crossing(time, waves["cal"], half, rising=False, after=enable)
    if cal_end is None:
        raise MeasureError("CAL never falls after EN")

    code = 0
    for name in ("t4", "t3", "t2", "t1", "t0"):
        code = 2 * code + int(waves[name][-1] > half)

    searching = (time >= enable) & (time <= cal_end)
    return {
        "t_ready_us": (max(ready, settled) - enable) * 1e6,
        "vout_error_mv": (final_average(time, vout, AVERAGE_S) - TARGET_V) * 1e3,
        "code": code,
        "overshoot_mv": (np.max(vout[time >= cal_end]) - TARGET_V) * 1e3,
        "search_vout_mv": np.max(vout[searching]) * 1e3,
        "ready_us": (ready - enable) * 1e6,
        "settled_us": (settled - enable) * 1e6,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake figures from a wrdata file")
    parser.add_argument("--file", help=f"waveforms (default $SIGNOFF_DIR/{WAVE_FILE})")
    parser.add_argument("--vdd", type=float, help="logic supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        path = default_path(args.file, WAVE_FILE, "wake_measure")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("wake_measure: no --vdd and no usable SIGNOFF_VDD", file=sys.stderr)
            return 2

    try:
        time, waves = read_waves(path)
        result = measure(time, waves, vdd)
    except MeasureError as error:
        print(f"wake_measure: {error}", file=sys.stderr)
        return 1

    print(f"READY at {result['ready_us']:.3f} us, VOUT last enters the band at {result['settled_us']:.3f} us")
    print(f"t_ready_us = {result['t_ready_us']:.4f}")
    print(f"vout_error_mv = {result['vout_error_mv']:.4f}")
    print(f"code = {result['code']}")
    print(f"overshoot_mv = {result['overshoot_mv']:.3f}")
    print(f"search_vout_mv = {result['search_vout_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
