"""Build fake "our" cells out of kit cells, to prove that flow/klayout/kitxor.py fails on copies and
traced copies and holds its limit MIN_DIFF exactly.

  python3 tests/damage/kit_copies.py OUTDIR

Reads the kit GDS from $PDK_ROOT at run time (nothing of the kit is kept in the repo)
and writes OUTDIR/NAME.gds, each with one flat cell NAME, W x 5.44 um, and a prBoundary 235/4
like the cells Magic writes for us:
  copy_stack     inv_1 R0 at y=0 + inv_1 MX at y=5.44     (expected: stack)
  copy_stack_my  the same, mirrored in x                   (expected: stack_my)
  copy_bottom    inv_1 R0 below, buf_1 MX above            (expected: bot_R0 inv_1, top_R0 buf_1)
  copy_moved     copy_stack with one shape of inv_1 (its output li1) moved one grid step
                 (0.005 um) in x in both rows: a traced copy  (expected: stack)
  copy_dbl       the double-height lpflow_lsbuf_lh_isowell_4 as it is  (expected: R0)
  near_below     copy_stack with one met1 rectangle added to inv_1 (both rows) sized so that the
                 smallest difference is MIN_DIFF - E       (expected: a row, bot_R0)
  near_above     the same at MIN_DIFF + E                 (expected: pass)
The near_* rectangles are sized with kitxor.check() itself (the value the gate compares), in
free met1 of the bottom row, so they sit E from the limit as the gate measures it.
Prints one line "NAME fail|pass EXPECT_TEXT" per cell for the caller.
"""
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../flow/klayout"))
import kitxor  # noqa: E402

H = 2720
E = 0.001            # a hundredth of MIN_DIFF (README: at most a tenth)
STEP = 5             # dbu: the 0.005 um grid
KIT = kitxor.KIT
INV = "sky130_fd_sc_hd__inv_1"
STACK = [("inv_1", db.Trans()), ("inv_1", db.Trans(db.Trans.M0, 0, 2 * H))]
CASES = {
    "copy_stack":    (1380, STACK, None, "fail", INV + " (stack)"),
    "copy_stack_my": (1380, [("inv_1", db.Trans(db.Trans.M90, 1380, 0)),
                             ("inv_1", db.Trans(db.Trans.R180, 1380, 2 * H))],
                      None, "fail", INV + " (stack_my)"),
    "copy_bottom":   (1380, [("inv_1", db.Trans()), ("buf_1", db.Trans(db.Trans.M0, 0, 2 * H))],
                      None, "fail", INV + " (bot_R0)"),
    "copy_moved":    (1380, STACK, "move", "fail", INV + " (stack)"),
    "copy_dbl":      (7360, [("lpflow_lsbuf_lh_isowell_4", db.Trans())], None, "fail",
                      "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (R0)"),
    "near_below":    (1380, STACK, -E, "fail", INV + " (bot_R0)"),
    "near_above":    (1380, STACK, +E, "pass", ""),
}
RECT_X = (100, 1280)     # dbu: the free met1 of inv_1's bottom row, between its rails
RECT_Y0 = 700
RECT_HMAX = 1500      # dbu: up to y 2.20, below the VPWR rail (2.48)


def die(msg):
    # NOGATE: fails only when a case cannot be made (no kit cell, a case not placed at its value)
    print("KIT_COPIES: FAIL " + msg)
    sys.exit(1)


def build(name, w, parts, kit, edit=None):
    """Flat cell NAME of the kit cells PARTS; edit(ly, cell) changes the kit inv_1 first, so both
    rows of a stack carry the change (a row left as the kit's would be caught as a row copy)."""
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(kit)
    note = edit(ly, ly.cell(INV)) if edit else ""
    top = ly.create_cell(name)
    for k, t in parts:
        kc = ly.cell("sky130_fd_sc_hd__" + k)
        if kc is None or kc.bbox().empty():
            die("no kit cell " + k)
        top.insert(db.CellInstArray(kc.cell_index(), t))
    top.flatten(True)
    top.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, w, 2 * H))
    return ly, top, note


def move_one(ly, cell):
    """inv_1's tallest li1 polygon (its output) moved one grid step in x."""
    li = ly.layer(67, 20)
    r = db.Region(cell.shapes(li)).merged()
    inner = [p for p in r.each() if p.bbox().bottom > 0 and p.bbox().top < H]
    if not inner:
        die("no li1 shape inside inv_1's row")
    p = max(inner, key=lambda q: q.bbox().height())
    r2 = (r - db.Region(p)) + db.Region(p.moved(STEP, 0))
    cell.shapes(li).clear()
    cell.shapes(li).insert(r2)
    return "li1 %s moved %d nm in x" % (p.bbox(), STEP)


def add_met1(h):
    """-> edit adding a met1 rectangle of height h (dbu) in inv_1's free met1."""
    def edit(ly, cell):
        m1 = ly.layer(68, 20)
        box = db.Box(RECT_X[0], RECT_Y0, RECT_X[1], RECT_Y0 + h)
        if not (db.Region(cell.shapes(m1)) & db.Region(box)).is_empty():
            die("the met1 rectangle %s meets kit met1" % box)
        cell.shapes(m1).insert(box)
        return "met1 %s added" % box
    return edit


def closest(path, name, by_w):
    """The smallest difference the gate finds (kitxor.compare, the comparison it applies)."""
    return min(kitxor.compare(name, path, by_w)[0])[0]


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], KIT)
    by_w = None
    for name, (w, parts, mod, expect, text) in CASES.items():
        path = os.path.join(out, name + ".gds")
        if mod is None or mod == "move":
            ly, top, note = build(name, w, parts, kit, move_one if mod else None)
        else:
            # the met1 rectangle adds its area to XOR and union alike, so d rises monotonically
            # with its height h: take the h (dbu) whose d is nearest MIN_DIFF + mod
            if by_w is None:
                by_w, _ = kitxor.kit_cells(os.environ["PDK_ROOT"])
            want = kitxor.MIN_DIFF + mod
            lo, hi, best = 1, RECT_HMAX, None
            while lo <= hi:
                h = (lo + hi) // 2
                ly, top, note = build(name, w, parts, kit, add_met1(h))
                top.write(path)
                d = closest(path, name, by_w)
                if best is None or abs(d - want) < abs(best[0] - want):
                    best = (d, h)
                if d < want:
                    lo = h + 1
                else:
                    hi = h - 1
            d, h = best
            # the case must sit on its side of the limit, within E/5 of MIN_DIFF +- E
            if abs(d - want) > E / 5:
                die("%s: d %.5f, wanted %.5f" % (name, d, want))
            ly, top, note = build(name, w, parts, kit, add_met1(h))
            note += ": d %.5f (MIN_DIFF %.2f %+.3f)" % (d, kitxor.MIN_DIFF, mod)
        top.write(path)
        print(name, expect, text)
        if note:
            print("#", name, note, file=sys.stderr)


main()
