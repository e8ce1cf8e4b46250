#!/usr/bin/env python3
# ============================================================================
# limit_measure.py  -  onset and short current of the static load line
# ============================================================================

import argparse
import sys

import numpy as np

from wrdata import MeasureError, bare_name, default_path, read_table

SWEEP_FILE = "limit.dat"
COLUMNS = ("vout", "gload", "i(vsup)")
MIN_POINTS = 20
LIGHT_A = 0.1e-3
ONSET_DROP_V = 0.010
SHORT_SIEMENS = 1.0
SHORT_TOLERANCE = 0.01


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Load current, VOUT and VIN current into the regulator, in sweep order."""
    header, table = read_table(path, MIN_POINTS + 1, "load sweep")
    names = [bare_name(name) for name in header]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    vout, gload, supply = (table[:, names.index(name)] for name in COLUMNS)

    if np.any(np.diff(gload) <= 0):
        raise MeasureError(f"{path} load conductance does not rise")

    # i(vsup) counts current into the source's positive node, so the
    # current delivered to VIN is its negative
    return vout * gload, vout, -supply, gload


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def crossing(x, y, index, level):
    """x where y crosses level between samples index - 1 and index."""
    fraction = (level - y[index - 1]) / (y[index] - y[index - 1])
    return float(x[index - 1] + fraction * (x[index] - x[index - 1]))


def measure(load, vout, supply, gload):
    # light point, interpolated in load
    heavier = np.flatnonzero(load >= LIGHT_A)
    if heavier.size == 0 or heavier[0] == 0:
        raise MeasureError(f"the sweep starts at {load[0] * 1e3:.4f} mA, not below 0.1 mA")
    light_index = heavier[0]
    vout_light = crossing(vout, load, light_index, LIGHT_A)

    # onset, the first fall of 10 mV past the light point
    level = vout_light - ONSET_DROP_V
    below = np.flatnonzero((np.arange(vout.size) >= light_index) & (vout < level))
    if below.size == 0:
        raise MeasureError(f"VOUT never falls below {level * 1e3:.3f} mV, 10 mV under its 0.1 mA level")
    onset = crossing(load, vout, below[0], level)

    # short end
    if abs(gload[-1] - SHORT_SIEMENS) > SHORT_TOLERANCE * SHORT_SIEMENS:
        raise MeasureError(f"the sweep ends at {1 / gload[-1]:.4g} Ohm, not at a 1 Ohm short")
    if supply[-1] <= 0:
        raise MeasureError(f"the VIN current at the short is {supply[-1] * 1e3:.4f} mA, "
                           "not into the regulator")

    return {
        "onset": onset,
        "sweep_short": float(supply[-1]),
        "vout_light": vout_light,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Current limit figures from a wrdata load sweep")
    parser.add_argument("--file", help=f"load sweep (default $SIGNOFF_DIR/{SWEEP_FILE})")
    args = parser.parse_args(argv)

    try:
        path = default_path(args.file, SWEEP_FILE, "limit_measure")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        result = measure(*read_sweep(path))
    except MeasureError as error:
        print(f"limit_measure: {error}", file=sys.stderr)
        return 1

    print(f"onset_ma = {result['onset'] * 1e3:.4f}")
    print(f"sweep_short_ma = {result['sweep_short'] * 1e3:.4f}")
    print(f"vout_light_mv = {result['vout_light'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
