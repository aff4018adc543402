#!/usr/bin/env python3
"""Render a GDS to a PNG with the kit's KLayout layer colours (run with $PYTHON_EXE)."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1400, help="pixels; the width follows the layout")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = round(args.height * box.width() / box.height())
    view.save_image_with_options(args.png, width, args.height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
