# ============================================================================
# curve_plot.py  -  shared pieces of the datasheet curve plots
# ============================================================================

import argparse
import sys
import textwrap

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wrdata import MeasureError, read_table  # noqa: E402

DPI = 80


def read_sweep(path, names, what):
    """Frequency and the named real columns of an .ac or .noise wrdata table."""
    header, table = read_table(path, 3, what)
    expected = ["frequency"] + list(names)
    if header != expected:
        raise MeasureError(f"{path} header is {' '.join(header)}, expected {' '.join(expected)}")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path} frequencies are not positive and rising")
    return frequency, {name: table[:, 1 + index] for index, name in enumerate(names)}


def at_frequency(frequency, values, hz):
    """Value at hz, linear in log frequency; hz must lie inside the sweep."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise MeasureError(f"{hz:.3g} Hz lies outside the sweep, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.interp(np.log10(hz), np.log10(frequency), values))


def new_figure(rows=1, columns=1, height=3.4, **options):
    return plt.subplots(rows, columns, figsize=(6.4, height), **options)


def title(target, text):
    """Title wrapped to the figure width, on axes or on a whole figure."""
    wrapped = textwrap.fill(text, 88)
    if hasattr(target, "suptitle"):
        target.suptitle(wrapped, fontsize=8)
    else:
        target.set_title(wrapped, fontsize=8)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def parser(description):
    """Command line shared by the plots: output, runs with labels, title."""
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("output", help="PNG to write")
    arguments.add_argument("--run", nargs=2, action="append", required=True, metavar=("FILE", "LABEL"),
                           help="data file of one run and its legend label, repeated")
    arguments.add_argument("--title", required=True, help="names the runs and their netlists")
    return arguments


def run_main(tool, plot, arguments, argv):
    args = arguments.parse_args(argv)
    try:
        plot(args)
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0
