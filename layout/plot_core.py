#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/detector_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "2")
    view.load_layout(args.gds, 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()

    # only the layers that show the floorplan
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
        node.dither_pattern = 0
        node.transparent = True
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).cell.bbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.out, args.width, height, 0, 2, 0, db.DBox(), False)
    print(f"{sys.executable} layout/plot_core.py {args.gds} --out {args.out} --width {args.width}")


if __name__ == "__main__":
    main()
