#!/usr/bin/env python3
# ============================================================================
# dac_plot.py  -  trim DAC transfer and step at VOUT
# ============================================================================

import sys

import numpy as np

from curve_plot import new_figure, parser, run_main, save, title
from dac_measure import FEEDBACK, read_transfer


def curve(path):
    """Codes, balancing offset at VOUT and the step into each code, in mV.

    The step at code k is the fall of the offset from code k - 1 to k, so
    the step list starts at code 1.
    """
    transfer, _ = read_transfer(path)
    offset = transfer / FEEDBACK
    return np.arange(transfer.size), offset, -np.diff(offset)


def plot(args):
    curves = [(label, *curve(path)) for path, label in args.run]

    figure, (top, bottom) = new_figure(2, 1, height=4.6, sharex=True)
    for label, codes, offset, steps in curves:
        top.plot(codes, offset, marker=".", label=f"{label}, largest step {steps.max():.3f} mV")
        bottom.plot(codes[1:], steps, marker=".")

    top.set_ylabel("offset cancelled, at VOUT (mV)")
    top.legend(fontsize=8, loc="upper right")
    title(top, args.title)
    bottom.set_ylabel("step into code (mV)")
    bottom.set_xlabel("trim code")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(figure, args.output)


def main(argv=None):
    return run_main("dac_plot", plot, parser("Trim DAC transfer of dac runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
