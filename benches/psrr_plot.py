#!/usr/bin/env python3
# ============================================================================
# psrr_plot.py  -  supply rejection against frequency
# ============================================================================

import sys

from curve_plot import at_frequency, new_figure, parser, read_sweep, run_main, save, title

SPOT_HZ = 1e6


def curve(path):
    """Frequency in Hz and rejection in dB of one psrr run."""
    frequency, columns = read_sweep(path, ("rej",), "a PSRR sweep")
    return frequency, columns["rej"]


def plot(args):
    curves = [(label, *curve(path)) for path, label in args.run]

    figure, axes = new_figure()
    for label, frequency, rejection in curves:
        spot = at_frequency(frequency, rejection, SPOT_HZ)
        axes.semilogx(frequency, rejection, label=f"{label}, {spot:.1f} dB at 1 MHz")
    axes.axvline(SPOT_HZ, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, VIN to VOUT (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    title(axes, args.title)
    save(figure, args.output)


def main(argv=None):
    return run_main("psrr_plot", plot, parser("PSRR curves of psrr runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
