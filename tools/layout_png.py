#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py    renders a drawn cell's GDS to a small PNG
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--lyp", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.lyp)
    view.max_hier()

    # Height follows the cell's aspect ratio, with a small margin
    cell_view = view.active_cellview()
    box = cell_view.cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(1, int(round(args.width * box.height() / box.width())))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
