# ==========================================================================
# plot.py  PNG of the drawn master core
# ==========================================================================
# Usage: klayout -zz -rd gds=build/gds/vcocore.gds -rd png=doc/vcocore_layout.png -r layout/plot.py

import pya

# ---- layers shown, bottom up: GDS layer, colour
layers = [
    ((31, 0), 0xc8c8c8),   # NWell
    ((1, 0), 0x33aa33),    # Activ
    ((5, 0), 0xdd2222),    # GatPoly
    ((8, 0), 0x3355ff),    # Metal1
    ((10, 0), 0xaa44cc),   # Metal2
    ((30, 0), 0x22aaaa),   # Metal3
    ((50, 0), 0xcc8800),   # Metal4
    ((67, 0), 0x777777),   # Metal5
    ((36, 0), 0xeecc33),   # MIM
    ((126, 0), 0xff66aa),  # TopMetal1
]

view = pya.LayoutView()
index = view.load_layout(gds, False)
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
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 560, 880, 0, 0, 0, pya.DBox(), False)
print("plot: wrote " + png)
