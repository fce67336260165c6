#!/usr/bin/env python3
"""Picture of the routed calibration logic"""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Metal drawing layers M1 to M7 of the kit's GDS map, each with its own colour
METALS = {19: 0x5a6f8c, 20: 0xd04040, 30: 0x40b040, 40: 0x4060e0, 50: 0xe0a020, 60: 0xc040c0, 70: 0x40c0c0}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="the flow's final GDS")
    parser.add_argument("output", type=Path)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    arguments = parser.parse_args()

    properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")
    for path in (arguments.gds, properties):
        if not path.is_file():
            print(f"routed_png: no {path}", flush=True)
            return 1

    # Draw every level of the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Show the routing metals alone
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.source_layer in METALS and node.source_datatype == 0
        if node.visible:
            node.fill_color = METALS[node.source_layer]
            node.frame_color = METALS[node.source_layer]
            node.dither_pattern = 1
        layer.next()
    view.zoom_fit()
    view.set_config("background-color", "#000000")

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.output), arguments.size, arguments.size)
    print(f"routed_png: wrote {arguments.output} ({arguments.output.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
