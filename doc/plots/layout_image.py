# Layout images through KLayout

import os
import sys

import klayout.db as db
import klayout.lay as lay


def read_top(path, name, target):
    if not os.path.isfile(path):
        sys.exit(f"{path}: no such layout, run make {target} first")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        sys.exit(f"{path}: expected one top cell named {name}, found {[cell.name for cell in tops]}")
    return layout, tops[0]


def add_layers(view, layers, frame_width):
    # layers as (name, GDS layer, datatype, fill colour, frame colour, dither pattern)
    for name, layer, datatype, fill, frame, dither in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.width = frame_width
        view.insert_layer(view.end_layers(), node)


def save_with_scale_bar(view, bbox, dbu, bar_um, bar_below_um, margins_um, width, output):
    # scale bar under the block, then the block at the image's own aspect ratio
    ruler = lay.Annotation()
    left = bbox.left * dbu
    below = bbox.bottom * dbu - bar_below_um
    ruler.p1 = db.DPoint(left, below)
    ruler.p2 = db.DPoint(left + bar_um, below)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar_um:g} um"
    view.insert_annotation(ruler)

    margin_left, margin_bottom, margin_right, margin_top = margins_um
    target = db.DBox(bbox.left * dbu - margin_left, bbox.bottom * dbu - margin_bottom,
                     bbox.right * dbu + margin_right, bbox.top * dbu + margin_top)
    height = int(width * target.height() / target.width())
    view.save_image_with_options(output, width, height, 0, 0, 0, target, False)
    print(f"wrote {output}, {width} by {height} pixels, {os.path.getsize(output) // 1024} KB")
