#!/usr/bin/env python3
# ============================================================================
# layout_plot.py
# Picture of a drawn cell for the datasheet
# ============================================================================
"""Draws a GDS cell's main layers into a PNG with KLayout's LayoutView.

    $PYTHON_EXE scripts/layout_plot.py GDS PNG [WIDTH HEIGHT]

$PYTHON_EXE is a Python with the klayout module.
"""

import sys

import pya

# SKY130 layer and datatype, with the colour drawn
LAYERS = [
    ((64, 18), 0x9fd9e8),   # deep n-well
    ((64, 20), 0xe8d37a),   # n-well
    ((65, 20), 0x3f9f3f),   # diffusion
    ((66, 20), 0xc83232),   # poly
    ((67, 20), 0x8c8c8c),   # li
    ((68, 20), 0x2f4fd0),   # metal1
    ((69, 20), 0xc040c0),   # metal2
    ((70, 20), 0x20a0a0),   # metal3
    ((89, 44), 0xe06000),   # MIM
    ((71, 20), 0xa07020),   # metal4
]


def main(argv):
    gds, png = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) > 4 else (900, 760)

    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()

    for (layer, datatype), colour in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
