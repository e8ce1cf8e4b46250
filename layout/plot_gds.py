#!/usr/bin/env python3
# ============================================================================
# plot_gds.py  -  PNG view of a drawn cell
# ============================================================================
"""Render the top cell of a GDS file to a small PNG with the kit's colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def plot(gds, png, width, height):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_gds: no such file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SystemExit(f"plot_gds: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_gds: {gds} has {len(tops)} top cells, expected one")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    plot(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    sys.exit(main())
