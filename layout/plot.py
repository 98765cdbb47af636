# ==========================================================================
# plot.py  PNG of the drawn master core
# ==========================================================================
# Usage: klayout -zz -rd gds=build/gds/vcocore.gds -rd png=doc/vcocore_layout.png -r layout/plot.py

import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots"))
import layout_png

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

layout_png.start(png, gds, "GDS of the master core")
view = pya.LayoutView()
index = view.load_layout(gds, False)
layout_png.save(view, index, layers, png, 560, 880)
