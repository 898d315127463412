#!/usr/bin/env python3
# ==============================================================================
# layout_plot.py          picture of the drawn core for the datasheet
# ==============================================================================
"""Renders build/layout/apareg_core.gds into doc/core_layout.png.

Usage: layout_plot.py [--gds build/layout/apareg_core.gds]   (make plots runs it)
Needs the klayout module (requirements.txt) and a GDS from make layout.
"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 layer/datatype and fill colour, lowest first
LAYERS = [
    ("64/18", 0x555555),   # deep n-well
    ("64/20", 0x8a8a20),   # n-well
    ("65/20", 0x20a0a0),   # diffusion
    ("66/20", 0xd03030),   # poly
    ("67/20", 0x4060ff),   # local interconnect
    ("68/20", 0x6080ff),   # metal1
    ("69/20", 0xd040d0),   # metal2
    ("70/20", 0x30b030),   # metal3
    ("89/44", 0xffa020),   # MIM top plate
    ("71/20", 0x9060ff),   # metal4
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for source, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/apareg_core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--size", default="1100x520")
    args = parser.parse_args(argv)
    width, height = (int(value) for value in args.size.split("x"))
    try:
        render(args.gds, args.out, width, height)
    except RuntimeError as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
