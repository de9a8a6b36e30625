# BOBLET layout: resistor marking layers that Magic leaves out
#
# usage: $PYTHON_EXE layout/extblock.py LAYOUT.gds
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# its nSD (7/0); the kit's extraction needs both to see the resistor. Each is
# drawn here into every rppd and rhigh cell, over its poly and resistor
# body, 0.18 um beyond them.

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))
count = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
    if body.is_empty():
        sys.exit(f"extblock: {cell.name} has no poly")
    cell.shapes(extblock).insert(body.sized(grow))
    if kind == "rhigh":
        cell.shapes(nsd).insert(db.Region(cell.shapes(polyres)).sized(grow))
    count += 1
layout.write(sys.argv[1])
print(f"extblock: {count} resistor cells in {sys.argv[1]}")
