"""Merge the routed DEF with the cells' GDS into one GDS, the way def2stream does.

  python3 block/merge.py TOP DEF MAP OUT.gds LEF... -- GDS...
The DEF gives the top cell (routing, vias, pins); every instantiated cell is
then replaced by its layout from the GDS files (kit cells from $PDK_ROOT, ours
streamed by Magic). Fails (exit 1) when a cell has no GDS layout, when a GDS
cell would be left unused at top level, or when the output is not written.
NOGATE: it fails only on bad input (a cell without layout, an orphan cell), no limit.
"""
import os
import sys
import klayout.db as db


def fail(msg):
    print("MERGE: FAIL " + msg)
    sys.exit(1)


def main():
    if len(sys.argv) < 7 or "--" not in sys.argv:
        fail("usage: merge.py TOP DEF MAP OUT.gds LEF... -- GDS...")
    top, def_file, map_file, out = sys.argv[1:5]
    k = sys.argv.index("--")
    lefs, gdss = sys.argv[5:k], sys.argv[k + 1:]
    if not lefs or not gdss:
        fail("need LEF and GDS files")

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.abspath(map_file)  # else relative to the DEF
    cfg.read_lef_with_def = False
    cfg.lef_files = [os.path.abspath(f) for f in lefs]
    cfg.produce_cell_outlines = False
    cfg.dbu = 0.001
    lay = db.Layout()
    lay.read(def_file, opt)
    t = lay.cell(top)
    if t is None:
        fail("no cell %s in %s" % (top, def_file))
    # drop the LEF abstracts; keep DEF vias (generated VIA_ cells)
    for c in lay.each_cell():
        if c.cell_index() != t.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gdss:
        lay.read(g)

    res = db.Layout()
    res.dbu = lay.dbu
    rt = res.create_cell(top)
    rt.copy_tree(t)
    bad = 0
    for c in res.each_cell():
        if c.is_empty() and not c.name.startswith("VIA_"):
            print("MERGE: cell %s has no layout" % c.name)
            bad += 1
        if c.name != top and c.parent_cells() == 0:
            print("MERGE: orphan cell %s" % c.name)
            bad += 1
    if bad:
        fail("%d cells without layout or orphaned" % bad)
    res.write(out)
    n_inst = sum(1 for _ in rt.each_inst())
    print("MERGE: PASS %s (%d cells, %d instances at top)" % (out, res.cells(), n_inst))


main()
