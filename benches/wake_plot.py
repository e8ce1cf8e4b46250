#!/usr/bin/env python3
# ============================================================================
# wake_plot.py  -  VOUT, GATE and trim code of a wake run
# ============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wake_measure import SIGNALS  # noqa: E402
from wrdata import MeasureError, read_transient  # noqa: E402

BITS = ("t4", "t3", "t2", "t1", "t0")


def plot(path, output, vdd, title):
    time, waves = read_transient(path, SIGNALS + ("xdut.gate",), "a transient")
    gate = waves["xdut.gate"]
    code = sum((waves[name] > vdd / 2).astype(int) << (4 - index) for index, name in enumerate(BITS))
    micro = time * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(micro, waves["vout"], label="VOUT")
    top.plot(micro, gate, label="GATE")
    top.axhspan(0.99, 1.01, color="0.85", label="1% band")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=9)

    bottom.step(micro, code, where="post", color="C2")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1, 32)
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of a wake run")
    parser.add_argument("file", help="wake.dat written by the wake bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.26, help="logic supply in V")
    parser.add_argument("--title", default="wake at tt_27C_1v26")
    args = parser.parse_args(argv)

    try:
        plot(args.file, args.output, args.vdd, args.title)
    except MeasureError as error:
        print(f"wake_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
