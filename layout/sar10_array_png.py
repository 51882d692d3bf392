#!/usr/bin/env python3
"""Picture of the drawn array for the documents, from the GDS that layout/sar10_array.py writes."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer: fill colour, drawn from the bottom up
COLOURS = {
    (10, 0): 0xb040c0,   # Metal2, bit tracks
    (30, 0): 0x20b0b0,   # Metal3, jogs and bit buses
    (50, 0): 0x707070,   # Metal4, channel shields
    (67, 0): 0x3050e0,   # Metal5, lower plates and the vssa ring
    (36, 0): 0x30c030,   # MIM
    (126, 0): 0xe03030,  # TopMetal1, midpoint straps and top pads
    (134, 0): 0xf0a000,  # TopMetal2, top-plate lines
}

SCALE_UM = 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = properties.frame_color = colour
            properties.dither_pattern = 0
            properties.transparent = True
        view.set_layer_properties(node, properties)
        node.next()

    # scale bar under the lower left corner
    extent = view.active_cellview().cell.dbbox()
    gap = 0.08 * extent.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(extent.left, extent.bottom - gap)
    ruler.p2 = db.DPoint(extent.left + SCALE_UM, extent.bottom - gap)
    ruler.style = lay.Annotation.StyleCrossBoth
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f"{SCALE_UM:.0f} um"
    ruler.main_position = lay.Annotation.PositionCenter
    ruler.main_yalign = lay.Annotation.AlignTop
    view.set_config("ruler-color", "#000000")
    view.insert_annotation(ruler)

    # a resolution of a third draws the bar's label three times the screen size, the layout unchanged
    frame = extent.enlarged(0.02 * extent.width(), 0.02 * extent.height())
    frame += db.DPoint(extent.left, extent.bottom - 2.5 * gap)
    view.save_image_with_options(args.png, args.width, args.height, 1, 1, 1 / 3, frame, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
