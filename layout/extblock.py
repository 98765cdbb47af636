# ==========================================================================
# extblock.py  EXTBlock over the rppd resistors of a Magic GDS
# ==========================================================================
# Magic writes rppd without EXTBlock (111/0), and the kit's LVS deck then
# sees no resistor. The block is drawn as the PCell does: over the poly
# body and both contact heads, 0.2 um beyond the poly.
# Usage: klayout -zz -rd gds=build/gds/vcocore.gds -r layout/extblock.py

import pya

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.2 / layout.dbu))

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = pya.Region(cell.shapes(poly)) + pya.Region(cell.shapes(body))
    if region.is_empty():
        raise SystemExit(f"extblock: {cell.name} has no resistor body")
    cell.shapes(extblock).insert(region.bbox().enlarged(grow, grow))
    count += 1

if count == 0:
    raise SystemExit("extblock: no rppd cell in " + gds)
layout.write(gds)
print(f"extblock: {count} rppd cells in {gds}")
