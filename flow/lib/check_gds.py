#!/usr/bin/env python3
"""Check the library GDS: its top cells are exactly the given cells, each with a prBoundary
(235/4) at the origin, 5.44 um high and a whole number of 0.46 um sites wide.

  check_gds.py LIB.gds CELL...       prints "GDSCHECK: PASS|FAIL ..."; exit 1 on failure
"""
import sys

import klayout.db as db


def main():
    gds, cells = sys.argv[1], sorted(sys.argv[2:])
    lay = db.Layout()
    try:
        lay.read(gds)
    except Exception as e:          # klayout raises its own RuntimeError on a bad file
        # NOGATE: an unreadable file, bad input
        print(f"GDSCHECK: FAIL cannot read {gds}: {e}")
        return 1
    tops = sorted(c.name for c in lay.top_cells())
    if tops != cells:               # GATE: gds_cells (the top cells are exactly the cells)
        print(f"GDSCHECK: FAIL top cells {tops} != {cells}")
        return 1
    li = lay.find_layer(235, 4)
    for name in cells:
        c = lay.cell(name)
        box = db.Region(c.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
        w, h = box.width() * lay.dbu, box.height() * lay.dbu
        sites = w / 0.46
        # GATE: gds_boundary (at the origin, 5.44 um high, whole sites wide: 1e-6 um, below a dbu)
        if box.empty() or box.left != 0 or box.bottom != 0 or abs(h - 5.44) > 1e-6 \
                or abs(sites - round(sites)) > 1e-6:
            print(f"GDSCHECK: FAIL {name} prBoundary {box} (w {w:.3f}, h {h:.3f})")
            return 1
    print(f"GDSCHECK: PASS {len(cells)} cells in {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
