# BOBLET test layouts
#
# usage: $PYTHON_EXE tests/cases/draw_gds.py OUT.gds < boxes
# Each input line is "layer datatype x1 y1 x2 y2" in um; one top cell, "test".

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("test")
for number, line in enumerate(sys.stdin, 1):
    words = line.split()
    if not words:
        continue
    if len(words) != 6:
        sys.exit(f"draw_gds: line {number} is not 'layer datatype x1 y1 x2 y2'")
    layer, datatype = int(words[0]), int(words[1])
    x1, y1, x2, y2 = (float(word) for word in words[2:])
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
