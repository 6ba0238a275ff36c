#!/usr/bin/env python3
# ============================================================================
# plot.py  PNG of a layout with the kit's layer colours
# ============================================================================

import argparse
import os
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Implants, wells and markers hide the devices at this size.
HIDDEN = {(64, 20), (93, 44), (94, 20), (125, 44), (95, 20), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description="render a GDS to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(PROPERTIES))
    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        node.visible = source not in HIDDEN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
