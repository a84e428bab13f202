#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py -- small PNG picture of a GDS layout
# -----------------------------------------------------------------------------
"""Draws the top cell of a GDS file, every level flattened, in the kit's layer
colours. Runs under a Python that has the klayout module."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# implants, markers and cuts, which hide the wiring in a small picture
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    parser.add_argument("--layers", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: no layout {args.gds}")
    if not args.layers.is_file():
        sys.exit(f"layout_png: no layer colours {args.layers}")

    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {args.gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.load_layer_props(str(args.layers))
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    height = round(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
