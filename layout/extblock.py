# klayout -zz -r layout/extblock.py -rd gds=build/layout/pa_core.gds
# Magic writes rppd without EXTBlock (111/0), which the kit's rules need over every poly resistor.
# In each cell the resistor's poly, its body on PolyRes (128/0) and the GatPoly heads that touch it,
# gets EXTBlock grown 0.18 um round it (Rppd.d), as the kit's own Magic rules draw it.
import sys

import klayout.db as db

path = globals().get("gds")
if not path:
    sys.exit("extblock: give the GDS as -rd gds=FILE")
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
block = layout.layer(111, 0)
grown = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(marker))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    if heads.is_empty():
        sys.exit(f"extblock: {cell.name} holds PolyRes with no GatPoly heads")
    cell.shapes(block).insert((heads + bodies).merged().sized(round(0.18 / layout.dbu)))
    grown += 1
if not grown:
    sys.exit(f"extblock: {path} holds no poly resistor")
layout.write(path)
print(f"extblock: EXTBlock over the poly resistors of {grown} cell(s) in {path}")
