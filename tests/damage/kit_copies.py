"""Build fake "our" cells out of kit cells, to prove that flow/klayout/kitxor.py can fail.

  python3 tests/damage/kit_copies.py OUTDIR

Reads the kit GDS from $PDK_ROOT at run time (nothing of the kit is kept in the repo)
and writes OUTDIR/NAME.gds, each with one flat cell NAME, 1.38 x 5.44 um, and a
prBoundary 235/4 like the cells Magic writes for us:
  copy_stack     inv_1 R0 at y=0 + inv_1 MX at y=5.44     (expected: stack)
  copy_stack_my  the same, mirrored in x                   (expected: stack_my)
  copy_bottom    inv_1 R0 below, buf_1 MX above            (expected: bot_R0 inv_1, top_R0 buf_1)
Prints one line "NAME EXPECT" per cell for the caller.
"""
import os
import sys
import klayout.db as db

H, W = 2720, 1380
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
CASES = {
    "copy_stack":    ([("inv_1", db.Trans()), ("inv_1", db.Trans(db.Trans.M0, 0, 2 * H))],
                      "sky130_fd_sc_hd__inv_1 (stack)"),
    "copy_stack_my": ([("inv_1", db.Trans(db.Trans.M90, W, 0)),
                       ("inv_1", db.Trans(db.Trans.R180, W, 2 * H))],
                      "sky130_fd_sc_hd__inv_1 (stack_my)"),
    "copy_bottom":   ([("inv_1", db.Trans()), ("buf_1", db.Trans(db.Trans.M0, 0, 2 * H))],
                      "sky130_fd_sc_hd__inv_1 (bot_R0)"),
}


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, (parts, expect) in CASES.items():
        ly = db.Layout()
        ly.dbu = 0.001
        ly.read(os.path.join(os.environ["PDK_ROOT"], KIT))
        top = ly.create_cell(name)
        for kit, t in parts:
            kc = ly.cell("sky130_fd_sc_hd__" + kit)
            if kc is None or kc.bbox().empty():
                print("KIT_COPIES: FAIL no kit cell " + kit)
                sys.exit(1)
            top.insert(db.CellInstArray(kc.cell_index(), t))
        top.flatten(True)
        top.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, W, 2 * H))
        top.write(os.path.join(out, name + ".gds"))
        print(name, expect)


main()
