#!/usr/bin/env python3
# ============================================================================
# wake_short_measure.py  -  VIN current of a wake into a short
# ============================================================================

import argparse
import sys

import numpy as np

from short_measure import control_edges
from wrdata import MeasureError, default_path, read_transient, time_average

WAVE_FILE = "wake_short.dat"
SIGNALS = ("cal", "soft", "i(vsup)")
WINDOW_S = 20e-9
END_AVERAGE_S = 0.5e-6
GRID_S = 0.05e-9


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_run(path):
    """Return time, CAL, SOFT and the VIN current into the regulator."""
    time, waves = read_transient(path, SIGNALS, "wake into a short")

    # i(vsup) counts current into the source's positive node, so the
    # current delivered to VIN is its negative
    return time, waves["cal"], waves["soft"], -waves["i(vsup)"]


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def single_edge(time, control, name, rising):
    """Time of the one rise or fall of a control, at its mid crossing."""
    found = [moment for moment, up in control_edges(time, control) if up == rising]
    word = "rises" if rising else "falls"
    if not found:
        raise MeasureError(f"{name} never {word}")
    if len(found) > 1:
        listed = ", ".join(f"{moment * 1e6:.3f}" for moment in found)
        raise MeasureError(f"{name} {word} {len(found)} times (at {listed} us), once expected")
    return found[0]


def sequence(time, cal, soft):
    """Release (CAL falling) and run (SOFT falling), checked for order."""
    release = single_edge(time, cal, "CAL", rising=False)
    soft_on = single_edge(time, soft, "SOFT", rising=True)
    run = single_edge(time, soft, "SOFT", rising=False)
    if not soft_on < run:
        raise MeasureError(f"SOFT falls at {run * 1e6:.3f} us before it rises at {soft_on * 1e6:.3f} us")
    if not release < run:
        raise MeasureError(f"SOFT falls at {run * 1e6:.3f} us, before CAL falls at {release * 1e6:.3f} us")
    if time[-1] - END_AVERAGE_S < run:
        raise MeasureError(f"the run ends {(time[-1] - run) * 1e6:.3f} us after SOFT falls "
                           f"at {run * 1e6:.3f} us, less than 0.5 us")
    return release, run


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def largest_window(time, values, start, width):
    """Largest average of values over any window of the width from start to the end.

    The windows start on a 0.05 ns grid and at every sample and every sample
    less the width, so a pulse of a few samples is not stepped over.
    """
    stop = time[-1] - width
    if stop < start:
        raise MeasureError(f"the run ends less than {width * 1e9:.0f} ns after the release")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    starts = np.concatenate((np.arange(start, stop, GRID_S), time, time - width, [stop]))
    starts = starts[(starts >= start) & (starts <= stop)]
    averages = (np.interp(starts + width, time, area) - np.interp(starts, time, area)) / width
    best = int(np.argmax(averages))
    return float(averages[best]), float(starts[best])


def measure(time, cal, soft, supply):
    release, run = sequence(time, cal, soft)
    peak, peak_start = largest_window(time, supply, release, WINDOW_S)
    end = time_average(time, supply, time[-1] - END_AVERAGE_S, time[-1])
    if end <= 0:
        raise MeasureError(f"the VIN current over the last 0.5 us averages {end * 1e3:.4f} mA, "
                           "not into the regulator")
    return {
        "peak": peak,
        "peak_after": peak_start + WINDOW_S / 2 - release,
        "end": end,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="VIN current figures of a wake into a short")
    parser.add_argument("--file", help=f"waveforms (default $SIGNOFF_DIR/{WAVE_FILE})")
    args = parser.parse_args(argv)

    try:
        path = default_path(args.file, WAVE_FILE, "wake_short_measure")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        result = measure(*read_run(path))
    except MeasureError as error:
        print(f"wake_short_measure: {error}", file=sys.stderr)
        return 1

    print(f"wake_short_ma = {result['peak'] * 1e3:.4f}")
    print(f"wake_short_end_ma = {result['end'] * 1e3:.4f}")
    print(f"wake_short_peak_us = {result['peak_after'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
