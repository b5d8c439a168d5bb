#!/usr/bin/env python3
"""Interpolator layout plot: draws build/layout/interp.gds to interp_layout.png beside this script."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

from layout_image import add_layers, read_top, save_with_scale_bar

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
    layout, top = read_top(args.gds, "interp", "layout")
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
    add_layers(view, LAYERS, 1)
    node = lay.LayerPropertiesNode()
    node.source = f"{LEGEND_TEXT[0]}/{LEGEND_TEXT[1]}@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    # draw the cell and the legend with a scale bar
    save_with_scale_bar(view, bbox, layout.dbu, 10.0, 2.5, (1.0, 5.0, 14.0, 1.0), args.width, args.output)

if __name__ == "__main__":
    main()
