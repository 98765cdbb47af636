# ==========================================================================
# selftest_layout.py  PNG of the routed self-test logic
# ==========================================================================
# Usage: klayout -zz -rd def=RUN/results/ihp-sg13g2/selftest/base/6_final.def
#        -rd png=doc/plots/selftest_layout.png -r doc/plots/selftest_layout.py
# RUN is a folder of the flow bench. The cells are drawn as their LEF
# abstracts, with the routing and the power grid over them.

import os
import pya

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")

# ---- DEF with the kit's LEF and stream map
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.lef_files = [os.path.join(platform, "lef", "sg13g2_tech.lef"),
                    os.path.join(platform, "lef", "sg13g2_stdcell.lef")]
config.map_file = os.path.join(platform, "sg13g2.map")
config.read_lef_with_def = False
config.macro_resolution_mode = 1

# ---- layers shown, bottom up: GDS layer, colour
layers = [
    ((8, 4), 0xb8c8ff),    # Metal1 inside the cells
    ((8, 2), 0x8899ff),    # Metal1 pins
    ((8, 0), 0x3355ff),    # Metal1
    ((10, 0), 0xaa44cc),   # Metal2
    ((30, 0), 0x22aaaa),   # Metal3
    ((50, 0), 0xcc8800),   # Metal4
    ((67, 0), 0x777777),   # Metal5
    ((126, 0), 0xff66aa),  # TopMetal1
    ((134, 0), 0x66aa33),  # TopMetal2
]

view = pya.LayoutView()
index = view.load_layout(globals()["def"], options, "", False)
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
view.save_image_with_options(png, 640, 640, 0, 0, 0, pya.DBox(), False)
print("plot: wrote " + png)
