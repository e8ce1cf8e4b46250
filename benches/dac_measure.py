#!/usr/bin/env python3
# ============================================================================
# dac_measure.py  -  trim DAC step and range at VOUT
# ============================================================================

import argparse
import sys

import numpy as np

from wrdata import MeasureError, bare_name, default_path, read_table

TABLE_FILE = "dac.dat"
COLUMNS = ("code", "cal", "offset_mv")
CODES = 32

# TAP is taken after 18 of the divider's 20 units, so an offset at INN
# moves VOUT by its value over 0.9 once the loop is closed.
FEEDBACK = 18 / 20


# ----------------------------------------------------------------------------
# Transfer table
# ----------------------------------------------------------------------------

def read_transfer(path):
    """Offsets at INN with CAL high by code, and the CAL-low rows as (code, offset)."""
    header, table = read_table(path, CODES + 2, "DAC transfer")
    names = [bare_name(name) for name in header]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    code, cal, offset = (table[:, names.index(name)] for name in COLUMNS)

    if np.any(code != np.round(code)) or np.any((code < 0) | (code >= CODES)):
        raise MeasureError(f"{path} holds a code outside 0 to {CODES - 1}")
    if np.any((cal != 0) & (cal != 1)):
        raise MeasureError(f"{path} holds a CAL level other than 0 or 1")

    high = cal == 1
    found = np.sort(code[high]).astype(int)
    if not np.array_equal(found, np.arange(CODES)):
        raise MeasureError(f"{path} does not hold every code exactly once with CAL high")
    transfer = np.empty(CODES)
    transfer[code[high].astype(int)] = offset[high]

    low = [(int(value), float(level)) for value, level in zip(code[~high], offset[~high])]
    if not low:
        raise MeasureError(f"{path} holds no run with CAL low")
    return transfer, low


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(transfer, low):
    """Step and range at VOUT in mV, with the input-referred pair beside them.

    A rising code lowers the balancing offset at INN, so a step is the fall
    from one code to the next. A DAC wired the other way round gives a
    negative step and a negative range.
    """
    steps = transfer[:-1] - transfer[1:]
    mean_step = (transfer[0] - transfer[-1]) / (CODES - 1)
    if mean_step == 0:
        raise MeasureError("the offset at code 31 equals that at code 0")
    range_input = min(transfer[0], -transfer[-1])
    half_code, half_offset = low[0]
    shift = half_offset - transfer[half_code]
    return {
        "step_mv": float(np.max(steps) / FEEDBACK),
        "step_min_mv": float(np.min(steps) / FEEDBACK),
        "step_mean_mv": float(mean_step / FEEDBACK),
        "range_low_mv": float(transfer[0] / FEEDBACK),
        "range_high_mv": float(transfer[-1] / FEEDBACK),
        "range_mv": float(range_input / FEEDBACK),
        "step_in_mv": float(np.max(steps)),
        "range_in_mv": float(range_input),
        "half_fraction": float(-shift / mean_step),
        "worst_code": int(np.argmax(steps)),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim DAC figures from a wrdata table")
    parser.add_argument("--file", help=f"transfer table (default $SIGNOFF_DIR/{TABLE_FILE})")
    args = parser.parse_args(argv)

    try:
        path = default_path(args.file, TABLE_FILE, "dac_measure")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        transfer, low = read_transfer(path)
        result = figures(transfer, low)
    except MeasureError as error:
        print(f"dac_measure: {error}", file=sys.stderr)
        return 1

    for code, offset in enumerate(transfer):
        print(f"code {code:2d}: INN {offset:+.3f} mV, VOUT {offset / FEEDBACK:+.3f} mV")
    print(f"code {low[0][0]:2d}, CAL low: INN {low[0][1]:+.3f} mV")
    print(f"largest step from code {result['worst_code']} to {result['worst_code'] + 1}")
    for name in ("step_mv", "step_min_mv", "step_mean_mv", "step_in_mv"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("range_low_mv", "range_high_mv", "range_mv", "range_in_mv"):
        print(f"{name} = {result[name]:.3f}")
    print(f"half_fraction = {result['half_fraction']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
