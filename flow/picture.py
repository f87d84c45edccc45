#!/usr/bin/env python3
# =============================================================================
# picture.py    PNG of the routed control logic from the flow's GDS
# =============================================================================
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Drawing layers of the routing metals M2 to M5 in the kit's GDS numbers
COLOURS = {(20, 0): 0x4a90e2, (30, 0): 0xe2574a, (40, 0): 0x50c878, (50, 0): 0xf0c040}


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed control logic")
    parser.add_argument("gds", type=Path, help="6_final.gds of a flow run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "routed_logic.png")
    parser.add_argument("--pixels", type=int, default=480)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"picture: missing {arguments.gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.is_file():
        print(f"picture: missing {layers} (FLOW_HOME)", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
        view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), arguments.pixels, arguments.pixels)
    size = arguments.out.stat().st_size
    print(f"picture: {arguments.out} {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
