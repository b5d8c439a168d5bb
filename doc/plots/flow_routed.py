#!/usr/bin/env python3
"""Routed logic plot: draws the flow's 6_final.gds of dq_logic to flow_routed.png beside this script."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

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
    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds}: no such layout, run make flow first")
    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "dq_logic":
        sys.exit(f"{args.gds}: expected one top cell named dq_logic, found {[cell.name for cell in tops]}")
    top = tops[0]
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
    for name, layer, datatype, fill, frame, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.width = 0
        view.insert_layer(view.end_layers(), node)

    # scale bar under the block
    ruler = lay.Annotation()
    left = bbox.left * dbu
    below = bbox.bottom * dbu - 12.0
    ruler.p1 = db.DPoint(left, below)
    ruler.p2 = db.DPoint(left + 100.0, below)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = "100 um"
    view.insert_annotation(ruler)

    # draw the block and the scale bar at the image's own aspect ratio
    target = db.DBox(bbox.left * dbu - 5.0, bbox.bottom * dbu - 25.0, bbox.right * dbu + 5.0, bbox.top * dbu + 5.0)
    height = int(args.width * target.height() / target.width())
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0, target, False)
    print(f"wrote {args.output}, {args.width} by {height} pixels, {os.path.getsize(args.output) // 1024} KB")


if __name__ == "__main__":
    main()
