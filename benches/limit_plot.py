#!/usr/bin/env python3
# ============================================================================
# limit_plot.py  -  VOUT against load current up to a short
# ============================================================================

import sys

from matplotlib.ticker import FuncFormatter

from curve_plot import new_figure, parser, run_main, save, title
from limit_measure import LIGHT_A, measure, read_sweep
from wrdata import MeasureError


def curve(path):
    """Load current in mA, VOUT in V and the onset in mA of one limit run."""
    load, vout, supply, gload = read_sweep(path)
    try:
        onset = measure(load, vout, supply, gload)["onset"]
    except MeasureError as error:
        raise MeasureError(f"in {path}, {error}") from None
    keep = load >= LIGHT_A
    return load[keep] * 1e3, vout[keep], onset * 1e3


def plot(args):
    curves = [(label, *curve(path)) for path, label in args.run]

    figure, axes = new_figure()
    for label, load, vout, onset in curves:
        axes.plot(load, vout, label=f"{label}, onset {onset:.1f} mA")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    title(axes, args.title)
    save(figure, args.output)


def main(argv=None):
    return run_main("limit_plot", plot, parser("VOUT against load current of limit runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
