#!/usr/bin/env python3
# ============================================================================
# plot_gds.py  -  PNG view of a drawn cell
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def plot(gds, png, width, height):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_gds: no such file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SystemExit(f"plot_gds: cannot read {gds}: {error}")
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"plot_gds: {gds} has {len(layout.top_cells())} top cells, expected one")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), *LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=720)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    plot(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    sys.exit(main())
