#!/usr/bin/env python3
# ============================================================================
# sweep_plot.py  -  error after calibration against input offset
# ============================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from curve_plot import DPI, title  # noqa: E402
from sweep import CAL_FIELDS, SPEC_MV, SweepError, read_csv  # noqa: E402


def corner_curves(rows):
    """Offsets and errors at 5 mA of each corner, in the table's order."""
    curves = {}
    for row in rows:
        try:
            offset = float(row["offset_mv"])
            error = float(row["error_full_mv"])
        except ValueError:
            raise SweepError(f"row {row['index']} of {row['corner']} holds a value that is not a number") from None
        offsets, errors = curves.setdefault(row["corner"], ([], []))
        offsets.append(offset)
        errors.append(error)
    for corner, (offsets, _) in curves.items():
        if len(offsets) < 2 or any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
            raise SweepError(f"the offsets of {corner} do not rise")
    return curves


def plot(table, output, text):
    curves = corner_curves(read_csv(table, CAL_FIELDS))
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner, (offsets, errors) in curves.items():
        axes.plot(offsets, errors, linewidth=0.7, label=corner)
    for limit in (-SPEC_MV, SPEC_MV):
        axes.axhline(limit, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input offset added to the amplifier (mV)")
    axes.set_ylabel("VOUT error at 5 mA (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    title(axes, text)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Error after calibration from a calibration sweep")
    parser.add_argument("table", help="cal.csv of the calibration sweep")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run and its netlists")
    args = parser.parse_args(argv)
    try:
        plot(args.table, args.output, args.title)
    except SweepError as error:
        print(f"sweep_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
