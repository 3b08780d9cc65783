#!/usr/bin/env python3
# =============================================================================
# render_layout.py  PNG of a GDS cell with the kit's layer colours
# =============================================================================
# Needs KLayout's Python module, which $PYTHON_EXE carries.

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600, help="image width in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area in um, the whole cell if left out")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"render_layout: no file {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    if args.window:
        box = db.DBox(*args.window)
    else:
        box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
