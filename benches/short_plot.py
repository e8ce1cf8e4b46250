#!/usr/bin/env python3
# ============================================================================
# short_plot.py  -  VOUT around the removal of an output short
# ============================================================================

import sys

from curve_plot import new_figure, parser, run_main, save, title
from short_measure import BAND_V, TARGET_V, read_waves, removal_edge
from wrdata import MeasureError

BEFORE_S = 1e-6
AFTER_S  = 2e-6


def curve(path):
    """Time from the removal in us and VOUT in V of one short run."""
    time, vout, control = read_waves(path)
    try:
        removal = removal_edge(time, control)
    except MeasureError as error:
        raise MeasureError(f"in {path}, {error}") from None
    keep = (time >= removal - BEFORE_S) & (time <= removal + AFTER_S)
    return (time[keep] - removal) * 1e6, vout[keep]


def plot(args):
    curves = [(label, *curve(path)) for path, label in args.run]

    figure, axes = new_figure()
    axes.axhspan(TARGET_V - BAND_V, TARGET_V + BAND_V, color="0.85",
                 label=f"{TARGET_V - BAND_V:.3f} to {TARGET_V + BAND_V:.3f} V")
    for label, time, vout in curves:
        axes.plot(time, vout, label=label)
    axes.axvline(0, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlim(-BEFORE_S * 1e6, AFTER_S * 1e6)
    axes.set_xlabel("time from the removal of the short (us)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    title(axes, args.title)
    save(figure, args.output)


def main(argv=None):
    return run_main("short_plot", plot, parser("VOUT around the removal of the short in short runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
