#!/usr/bin/env python3
"""Routed logic drawing"""

import os
import sys
from pathlib import Path

import klayout.db
import klayout.lay

WIDTH = 1600
# GDS layers of the kit's M2 to M7 and their colours, the only layers drawn, because the device
# layers fill every row
METALS = {20: 0x3b6fd8, 30: 0x3fae49, 40: 0xd9c23a, 50: 0xd8503b, 60: 0xb04fc4, 70: 0x3fc1c9}
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"


def main():
    if len(sys.argv) != 3:
        print("usage: plot_layout.py ROUTED.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"plot_layout: {gds} not found", file=sys.stderr)
        return 1

    # Load the routed layout with the kit's layer colours
    print(f"reading {gds}")
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # Show the routing layers only
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = props.source_layer in METALS
        if props.visible:
            props.fill_color = props.frame_color = METALS[props.source_layer]
            props.dither_pattern = 0
        view.set_layer_properties(layers, props)
        layers.next()

    # Draw the whole block at a fixed width, its height following the outline
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, round(WIDTH * box.height() / box.width()))
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
