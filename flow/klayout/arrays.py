"""Build test arrangements of a double-height cell by merging GDS, the way a
block merge (def2stream) does -- not through a Magic parent cell.

  python3 flow/klayout/arrays.py CELL IN.gds OUTDIR
  klayout -b -r flow/klayout/arrays.py -rd cell=CELL -rd gds=IN.gds -rd out=OUTDIR

Writes OUTDIR/CELL_tap.gds  (tap column | CELL | tap column, with a row of kit cells below
                              (MX, sharing VGND at y=0) and above (R0, sharing VGND at y=5.44):
                              kit cells put li1 and mcons on the shared rails at 0.23 + 0.46 k)
   and OUTDIR/CELL_arr.gds  (2x2: col 2 MY, row 2 MX sharing the VGND rail,
                              tap columns at both ends of each row).
The kit tap is referenced from $PDK_ROOT at run time (never copied to the repo).
A tap column = tap R0 in the bottom half (VGND y=0, VPWR y=2.72) and tap MX in
the top half (VPWR shared at 2.72, VGND at 5.44).
"""
import os
import sys
import klayout.db as db

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KITROW = ("sky130_fd_sc_hd__inv_1", 3)   # kit cell (and its width in sites) filling the rows
FILL = "sky130_fd_sc_hd__fill_1"
H = 5440          # cell height, dbu (1 nm)
SITE = 460        # site width


def fail(msg):
    # NOGATE: every failure but the GDS read and the boundary (marked below) is bad input (usage, no
    # kit, no cell, no prBoundary at all: gds.tcl's gds_fixed_bbox stops that first) or no output written
    print("ARRAYS: FAIL " + msg)
    sys.exit(1)


def args():
    g = globals()
    if "cell" in g and "gds" in g and "out" in g:   # klayout -rd
        return g["cell"], g["gds"], g["out"]
    if len(sys.argv) != 4:
        fail("usage: arrays.py CELL IN.gds OUTDIR")
    return sys.argv[1:4]


def main():
    cell, gds, out = args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT not set")
    kit = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    # GATE: gds_input_read (flag: a missing GDS, or one KLayout cannot read whole, fails)
    for f in (gds, kit):
        if not os.path.isfile(f):
            fail("missing " + f)
    os.makedirs(out, exist_ok=True)

    # one fresh layout per arrangement so each output holds only its own tree
    for kind in ("tap", "arr"):
        ly = db.Layout()
        ly.dbu = 0.001
        try:
            ly.read(gds)
        except RuntimeError as e:          # KLayout's reader: a GDS cut short, not a GDS
            fail("cannot read %s: %s" % (gds, e))
        c = ly.cell(cell)
        if c is None:
            fail("no cell %s in %s" % (cell, gds))
        bl = ly.find_layer(235, 4)   # prBoundary, from FIXED_BBOX
        if bl is None or c.bbox_per_layer(bl).empty():
            fail("%s has no prBoundary 235/4 (FIXED_BBOX?)" % cell)
        bb = c.bbox_per_layer(bl)
        w = bb.width()
        # GATE: cell_prboundary (length: origin 0,0, height 5.44, width k x 0.46, to the 1 nm dbu)
        if bb.left != 0 or bb.bottom != 0 or bb.height() != H or w % SITE:
            fail("%s boundary %s: expected (0,0) origin, height %d, width k*%d" % (cell, bb, H, SITE))

        kly = db.Layout()
        kly.read(kit)
        kt = kly.cell(TAP)
        if kt is None:
            fail("no %s in %s" % (TAP, kit))
        tap = ly.create_cell(TAP)
        tap.copy_tree(kt)
        kitcells = {}
        for name in (KITROW[0], FILL):
            kc = kly.cell(name)
            if kc is None:
                fail("no %s in %s" % (name, kit))
            kitcells[name] = ly.create_cell(name)
            kitcells[name].copy_tree(kc)

        top = ly.create_cell("%s_%s" % (cell, kind))

        def put(ci, rot, x, y):
            top.insert(db.CellInstArray(ci, db.Trans(rot, x, y)))

        def tapcol(x, y0):
            put(tap.cell_index(), db.Trans.R0, x, y0)       # bottom half R0
            put(tap.cell_index(), db.Trans.M0, x, y0 + H)   # top half MX

        ci = c.cell_index()
        def kitrow(y, rot, width):
            # tap, then kit cells, then fill_1 up to width, then tap (rows of single height)
            put(tap.cell_index(), rot, 0, y)
            x, n = SITE, KITROW[1] * SITE
            while x + n <= width - SITE:
                put(kitcells[KITROW[0]].cell_index(), rot, x, y)
                x += n
            while x < width - SITE:
                put(kitcells[FILL].cell_index(), rot, x, y)
                x += SITE
            put(tap.cell_index(), rot, width - SITE, y)

        if kind == "tap":
            tapcol(0, 0)
            put(ci, db.Trans.R0, SITE, 0)
            tapcol(SITE + w, 0)
            kitrow(0, db.Trans.M0, w + 2 * SITE)         # below: MX, its VGND on y=0
            kitrow(H, db.Trans.R0, w + 2 * SITE)         # above: R0, its VGND on y=5.44
        else:
            for row in (0, 1):
                y0 = row * H
                tapcol(0, y0)
                if row == 0:
                    put(ci, db.Trans.R0, SITE, 0)
                    put(ci, db.Trans.M90, SITE + 2 * w, 0)      # MY
                else:
                    put(ci, db.Trans.M0, SITE, 2 * H)           # MX, shares VGND at y=H
                    put(ci, db.Trans.R180, SITE + 2 * w, 2 * H)  # MX+MY
                tapcol(SITE + 2 * w, y0)
        path = os.path.join(out, "%s_%s.gds" % (cell, kind))
        top.write(path)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail("no output " + path)
        print("ARRAYS: wrote %s (%s)" % (path, top.bbox().to_dtype(ly.dbu)))
    print("ARRAYS: PASS " + cell)


main()
