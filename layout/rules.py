# BOBLET layout rules: LU.b and wide-metal spacing
#
# usage: $PYTHON_EXE layout/rules.py LAYOUT.gds [CELL]
# Prints one line per rule as "name = count" and every violation's box, and
# exits 1 if any rule is violated, 2 if the layout cannot be read.

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# name, layers, wider than (um), parallel run above (um), space (um)
SPACING = [
    ("M1.e", ["metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["topmetal2"], 5.0, 50.0, 5.0),
]
LU_B_UM = 20.0


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def lu_b(layout, cell):
    """Parts of N+ active outside NWell farther than 20 um from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    # grow in 0.5 um steps with octagonal corners, close to a true distance
    reach = ties.dup()
    step = int(round(0.5 / layout.dbu))
    for _ in range(int(round(LU_B_UM / 0.5))):
        reach = reach.sized(step, step, 2)
    return (nplus - reach).merged()


def wide_space(layout, cell, layers, wider, run, space):
    """Facing edges closer than space, over a run above run, where one side is wider than wider."""
    dbu = layout.dbu
    found = db.Region()
    for name in layers:
        metal = region(layout, cell, METALS[name]).merged()
        # an opening by half the width keeps exactly the parts wider than it
        half = int(round(wider / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection,
                                  None, int(round(run / dbu)) + 1, None)
        found += pairs.polygons(1).interacting(wide)
    return found.merged()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        print(f"rules: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 2
    if len(argv) == 3:
        cell = layout.cell(argv[2])
        if cell is None:
            print(f"rules: no cell {argv[2]} in {argv[1]}", file=sys.stderr)
            return 2
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"rules: {argv[1]} has {len(tops)} top cells, name one", file=sys.stderr)
            return 2
        cell = tops[0]
    print(f"rules: {cell.name} in {argv[1]}")

    results = [("LU.b", lu_b(layout, cell))]
    for name, layers, wider, run, space in SPACING:
        results.append((name, wide_space(layout, cell, layers, wider, run, space)))

    failed = 0
    for name, violations in results:
        count = violations.count()
        print(f"{name} = {count}")
        for polygon in violations.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"  {name} at ({box.left:.3f}, {box.bottom:.3f}) - ({box.right:.3f}, {box.top:.3f}) um")
        failed += count
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
