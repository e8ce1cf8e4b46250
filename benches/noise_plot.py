#!/usr/bin/env python3
# ============================================================================
# noise_plot.py  -  output noise density against frequency
# ============================================================================

import sys

from curve_plot import at_frequency, new_figure, parser, read_sweep, run_main, save, title
from wrdata import MeasureError

SPOT_HZ = 1e6


def curve(path):
    """Frequency in Hz and output noise in nV/rtHz of one noise run."""
    frequency, columns = read_sweep(path, ("onoise_spectrum",), "a noise spectrum")
    density = columns["onoise_spectrum"]
    if (density <= 0).any():
        raise MeasureError(f"{path} holds a noise density that is not positive")
    return frequency, density * 1e9


def plot(args):
    curves = [(label, *curve(path)) for path, label in args.run]

    figure, axes = new_figure()
    for label, frequency, density in curves:
        spot = at_frequency(frequency, density, SPOT_HZ)
        axes.loglog(frequency, density, label=f"{label}, {spot:.1f} nV/rtHz at 1 MHz")
    axes.axvline(SPOT_HZ, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    title(axes, args.title)
    save(figure, args.output)


def main(argv=None):
    return run_main("noise_plot", plot, parser("Output noise spectra of noise runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
