#!/usr/bin/env python3
# ============================================================================
# loop_plot.py  -  loop gain and phase from Tian probe runs
# ============================================================================

import sys

import numpy as np

from curve_plot import new_figure, parser, run_main, save, title
from tian import PROBE_VECTORS, loop_gain, margins, read_probe


def curve(path):
    """Frequency, gain in dB, phase in degrees and margins of one loop run."""
    frequency, columns = read_probe(path)
    gain = loop_gain(*(columns[name] for name in PROBE_VECTORS))
    result = margins(frequency, gain)
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))), result


def plot(args):
    curves = [(label, *curve(path)) for path, label in args.run]

    figure, (top, bottom) = new_figure(2, 1, height=4.6, sharex=True)
    for index, (label, frequency, gain_db, phase_deg, result) in enumerate(curves):
        color = f"C{index}"
        top.semilogx(frequency, gain_db, color=color,
                     label=f"{label}, PM {result['pm_deg']:.1f} deg at {result['ugf_hz'] / 1e6:.0f} MHz, "
                           f"GM {result['gm_db']:.1f} dB")
        bottom.semilogx(frequency, phase_deg, color=color)
        top.axvline(result["ugf_hz"], color=color, linewidth=0.6, linestyle=":")
        bottom.axvline(result["ugf_hz"], color=color, linewidth=0.6, linestyle=":")

    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    title(top, args.title)
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, args.output)


def main(argv=None):
    return run_main("loop_plot", plot, parser("Loop gain and phase of loop runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
