# ==========================================================================
# layout_png.py  KLayout view of chosen layers saved as PNG
# ==========================================================================

import os
import sys

import pya


# Removes an old PNG first, so a failed drawing never leaves one behind.
def start(png, source, missing):
    if os.path.exists(png):
        os.remove(png)
    if not os.path.isfile(source):
        print(f"plot: no {missing} at {source}")
        sys.exit(1)
    print("plot: reading " + source)


# layers: ((GDS layer, datatype), colour) pairs, bottom up
def save(view, index, layers, png, width, height):
    view.clear_layers()
    for (layer, datatype), colour in layers:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
    print("plot: wrote " + png)
