# BOBLET layout: EXTBlock over the rppd bars
#
# usage: $PYTHON_EXE layout/extblock.py LAYOUT.gds
# Magic leaves EXTBlock (111/0) out of the GDS it writes, and the kit's
# extraction needs it to see an rppd as a resistor: it is drawn here over
# each rppd cell's poly and resistor body, 0.18 um beyond them.

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
    if body.is_empty():
        sys.exit(f"extblock: {cell.name} has no poly")
    cell.shapes(extblock).insert(body.sized(grow))
    count += 1
layout.write(sys.argv[1])
print(f"extblock: {count} rppd cells in {sys.argv[1]}")
