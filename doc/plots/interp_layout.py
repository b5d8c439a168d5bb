#!/usr/bin/env python3
"""Interpolator layout plot: draws build/layout/interp.gds to interp_layout.png beside this script."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of the kit (GDS layer, datatype), fill and frame colours, dither pattern
LAYERS = [
    ("nwell", 64, 20, 0xC8E6C9, 0x43A047, 1),
    ("diffusion", 65, 20, 0xFFCC80, 0xEF6C00, 0),
    ("tap", 65, 44, 0xBCAAA4, 0x5D4037, 0),
    ("poly", 66, 20, 0xE53935, 0xB71C1C, 0),
    ("li", 67, 20, 0xCE93D8, 0x8E24AA, 5),
    ("metal1", 68, 20, 0x64B5F6, 0x1565C0, 9),
    ("metal2", 69, 20, 0xBA68C8, 0x6A1B9A, 13),
    ("metal3", 70, 20, 0x4DB6AC, 0x00695C, 17),
    ("metal4", 71, 20, 0xFFD54F, 0xF57F17, 21),
    ("MIM", 89, 44, 0x795548, 0x3E2723, 2),
]
LEGEND_TEXT = (230, 0)


def add_legend(layout, top, bbox):
    # boxes of every layer to the right of the cell, each named by a text
    dbu = layout.dbu
    size = int(1.6 / dbu)
    x = bbox.right + int(3.0 / dbu)
    text_layer = layout.layer(*LEGEND_TEXT)
    for row, (name, layer, datatype, *_) in enumerate(LAYERS):
        y = bbox.top - row * int(2.6 / dbu) - size
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(x, y, x + size, y + size))
        top.shapes(text_layer).insert(db.Text(name, db.Trans(x + size + int(0.8 / dbu), y + size // 2)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/interp.gds", help="interpolator GDS")
    parser.add_argument("--output", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "interp_layout.png"))
    parser.add_argument("--width", type=int, default=560, help="image width in pixels")
    args = parser.parse_args()

    # read the layout
    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds}: no such layout, run make layout first")
    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "interp":
        sys.exit(f"{args.gds}: expected one top cell named interp, found {[cell.name for cell in tops]}")
    top = tops[0]
    bbox = top.bbox()
    print(f"read {args.gds}: {bbox.width() * layout.dbu:.2f} by {bbox.height() * layout.dbu:.2f} um")

    # flatten, so that the view draws every level, and add the legend
    top.flatten(True)
    add_legend(layout, top, bbox)

    # set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.0")
    view.set_config("ruler-color", "#000000")
    index = view.show_layout(layout, False)
    view.max_hier()
    for name, layer, datatype, fill, frame, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{LEGEND_TEXT[0]}/{LEGEND_TEXT[1]}@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    # scale bar under the cell
    dbu = layout.dbu
    ruler = lay.Annotation()
    left = bbox.left * dbu
    below = bbox.bottom * dbu - 2.5
    ruler.p1 = db.DPoint(left, below)
    ruler.p2 = db.DPoint(left + 10.0, below)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = "10 um"
    view.insert_annotation(ruler)

    # draw the cell, the legend and the scale bar at the image's own aspect ratio
    target = db.DBox(bbox.left * dbu - 1.0, bbox.bottom * dbu - 5.0, bbox.right * dbu + 14.0, bbox.top * dbu + 1.0)
    height = int(args.width * target.height() / target.width())
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0, target, False)
    print(f"wrote {args.output}, {args.width} by {height} pixels, {os.path.getsize(args.output) // 1024} KB")

if __name__ == "__main__":
    main()
