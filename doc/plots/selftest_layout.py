# ==========================================================================
# selftest_layout.py  PNG of the routed self-test logic
# ==========================================================================
# Usage: klayout -zz -rd def=RUN/results/ihp-sg13g2/selftest/base/6_final.def
#        -rd png=doc/plots/selftest_layout.png -r doc/plots/selftest_layout.py
# RUN is a folder of the flow bench. The cells are drawn as their LEF
# abstracts, with the routing and the power grid over them.

import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_png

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

def_file = globals()["def"]
layout_png.start(png, def_file, "routed self-test DEF")
view = pya.LayoutView()
index = view.load_layout(def_file, options, "", False)
layout_png.save(view, index, layers, png, 640, 640)
