#!/usr/bin/env python3
"""Routed logic plot: draws the flow's 6_final.gds of dq_logic to flow_routed.png beside this script."""

import argparse
import os

import klayout.lay as lay

from layout_image import add_layers, read_top, save_with_scale_bar

GDS = "build/flow/results/sky130hd/dq_logic/base/6_final.gds"

# routing layers of the kit (GDS layer, datatype), fill and frame colours, dither pattern
LAYERS = [
    ("metal1", 68, 20, 0x64B5F6, 0x1565C0, 9),
    ("metal2", 69, 20, 0xBA68C8, 0x6A1B9A, 13),
    ("metal3", 70, 20, 0x4DB6AC, 0x00695C, 17),
    ("metal4", 71, 20, 0xFFD54F, 0xF57F17, 21),
    ("metal5", 72, 20, 0xEF9A9A, 0xC62828, 25),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=GDS, help="routed GDS of the flow")
    parser.add_argument("--output", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "flow_routed.png"))
    parser.add_argument("--width", type=int, default=640, help="image width in pixels")
    args = parser.parse_args()

    # read the layout
    layout, top = read_top(args.gds, "dq_logic", "flow")
    bbox = top.bbox()
    dbu = layout.dbu
    print(f"read {args.gds}: {bbox.width() * dbu:.1f} by {bbox.height() * dbu:.1f} um")

    # set up the view on the routing layers only, every level of the hierarchy
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.show_layout(layout, False)
    view.max_hier()
    add_layers(view, LAYERS, 0)

    # draw the block with a scale bar
    save_with_scale_bar(view, bbox, dbu, 100.0, 12.0, (5.0, 25.0, 5.0, 5.0), args.width, args.output)


if __name__ == "__main__":
    main()
