#!/usr/bin/env python3
# ============================================================================
# step_plot.py  -  VOUT around the edges of a load step run
# ============================================================================

import sys

from curve_plot import new_figure, parser, run_main, save, title
from step_measure import load_edges, read_waves
from wrdata import MeasureError

NOMINAL_V = 1.0
BEFORE_S = 50e-9
AFTER_S = 300e-9


def curve(path):
    """Rise and release windows: time from the edge in ns and VOUT - 1 V in mV."""
    time, vout, control = read_waves(path)
    edges = load_edges(time, control)
    windows = {}
    for start, rising in edges:
        kind = "rise" if rising else "release"
        if kind in windows:
            continue
        keep = (time >= start - BEFORE_S) & (time <= start + AFTER_S)
        windows[kind] = ((time[keep] - start) * 1e9, (vout[keep] - NOMINAL_V) * 1e3)
    missing = [kind for kind in ("rise", "release") if kind not in windows]
    if missing:
        raise MeasureError(f"{path} holds no load {' or '.join(missing)}")
    return windows


def plot(args):
    curves = [(label, curve(path)) for path, label in args.run]

    figure, panels = new_figure(1, 2, height=3.4, sharey=True)
    for panel, kind, heading in zip(panels, ("rise", "release"), ("load rise", "load release")):
        for label, windows in curves:
            panel.plot(*windows[kind], label=label)
        panel.axvline(0, color="0.6", linewidth=0.6, linestyle=":")
        panel.set_xlabel(f"time from the {heading} (ns)")
        panel.grid(True, linewidth=0.3)
    panels[0].set_ylabel("VOUT - 1.000 V (mV)")
    panels[0].legend(fontsize=7)
    title(figure, args.title)
    save(figure, args.output)


def main(argv=None):
    return run_main("step_plot", plot, parser("VOUT around the load edges of step runs"), argv)


if __name__ == "__main__":
    sys.exit(main())
