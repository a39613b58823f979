#!/usr/bin/env python3
"""Draws a GDS to a PNG with the kit's KLayout layer colours (run with a Python that has klayout)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = "/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "86/20", "75/20"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A" + LAYERS)
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        source = props.source.split("@")[0]
        props.visible = source in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    height = int(args.width * box.height() / max(box.width(), 1))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
