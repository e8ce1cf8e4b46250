#!/usr/bin/env python3
# ============================================================================
# plot_gds.py  -  PNG view of the top cell of a GDS file
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_COLOURS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, png, width, height):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SystemExit(f"plot_gds: cannot read {gds}: {error}")
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"plot_gds: {gds} has {len(layout.top_cells())} top cells, expected one")
    if height is None:
        extent = layout.top_cells()[0].dbbox()
        height = max(200, round(1.15 * width * extent.height() / extent.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_COLOURS)
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, help="default: the cell's aspect ratio")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        raise SystemExit(f"plot_gds: no such file {args.gds}")
    plot(args.gds, args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
