"""Implant rules of the kit that sky130A_mr.drc leaves out (it has only lvtn.1a and lvtn.2 for lvtn).

  python3 flow/klayout/implants.py IN.gds TOP REPORT.lyrdb

Stated as the PDK's older deck (libs.tech/klayout/drc/sky130A.lydrc) states them, with the values
from tech/sky130A/rules.tsv:
  lvtn.3a  lvtn spacing to a gate (diff and poly, not in uhvi) outside it        (euclidian)
  lvtn.4b  lvtn enclosure of a gate inside it; a gate lvtn only partly covers also
           fails (the enclosure check measures only edges inside lvtn)
  lvtn.9   lvtn spacing to hvtp; lvtn overlapping hvtp also fails (the separation
           check measures only edges outside each other)
Abutting cells of ours meet kit cells that carry hvtp from 1.25 um off their VGND edge to their
edge, so these are the rules a kit neighbour can break that neither deck sees.
Writes REPORT.lyrdb (items in TOP's coordinates, so flow/abut/report.py can place them) and prints
one line per violated rule, "RDB_ITEMS n" and "IMPLANTS TOP: PASS|FAIL". Exit 1 on any item.
"""
import os
import sys
import klayout.db as db
import klayout.rdb as rdb

RULES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../tech/sky130A/rules.tsv")


def fail(top, msg):
    print("IMPLANTS %s: FAIL %s" % (top, msg))
    sys.exit(1)


def rules(top, names):
    v = {}
    with open(RULES) as f:
        for line in f:
            p = line.rstrip("\n").split("\t")
            if len(p) >= 2 and p[0] in names:
                v[p[0]] = float(p[1])
    missing = [n for n in names if n not in v]
    if missing:
        fail(top, "no %s in %s" % (" ".join(missing), RULES))
    return v


def main():
    if len(sys.argv) != 4:
        print("usage: implants.py IN.gds TOP REPORT.lyrdb")
        return 2
    gds, top, report = sys.argv[1:4]
    v = rules(top, ["lvtn.3a", "lvtn.4b", "lvtn.9"])
    if os.path.exists(report):
        os.remove(report)
    if not os.path.isfile(gds):
        fail(top, "missing " + gds)
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        fail(top, "no cell %s in %s" % (top, gds))
    dss = db.DeepShapeStore()      # hierarchical: the matrix repeats the same cells many times
    dbu = ly.dbu

    def layer(l, d):
        return db.Region(cell.begin_shapes_rec(ly.layer(l, d)), dss)

    diff, poly, lvtn, hvtp, uhvi = layer(65, 20), layer(66, 20), layer(125, 44), layer(78, 44), layer(74, 22)
    # NOGATE: no rules file, no GDS, no cell or no lvtn is bad input (fail() above), not a limit
    if lvtn.is_empty():
        fail(top, "no lvtn (125/44) in %s: nothing to check" % gds)
    gate = (diff & poly) - uhvi
    um = lambda x: int(round(x / dbu))
    # (rule, description, result); a rule may have two results (see the module comment)
    # GATE: implants_lvtn3a -- lvtn spacing to a gate >= lvtn.3a (an item fails the run below)
    # GATE: implants_lvtn4b -- lvtn enclosure of a gate >= lvtn.4b, a partly covered gate fails
    # GATE: implants_lvtn9 -- lvtn spacing to hvtp >= lvtn.9, an overlap fails
    out = [
        ("lvtn.3a", "lvtn.3a : min. lvtn spacing to gate : %gum" % v["lvtn.3a"],
         lvtn.separation_check(gate, um(v["lvtn.3a"]), False, db.Metrics.Euclidian)),
        ("lvtn.4b", "lvtn.4b : min. lvtn enclosure of gate : %gum (a gate partly in lvtn fails)" % v["lvtn.4b"],
         lvtn.enclosing_check(gate, um(v["lvtn.4b"]), False, db.Metrics.Euclidian)),
        ("lvtn.4b", None, gate.interacting(lvtn).not_inside(lvtn) - lvtn),
        ("lvtn.9", "lvtn.9 : min. lvtn spacing to hvtp : %gum (overlap fails)" % v["lvtn.9"],
         lvtn.separation_check(hvtp, um(v["lvtn.9"]), False, db.Metrics.Euclidian)),
        ("lvtn.9", None, lvtn & hvtp),
    ]
    db_ = rdb.ReportDatabase("implants")
    db_.original_file = gds
    db_.top_cell_name = top
    rc = db_.create_cell(top)
    cats, counts = {}, {}
    for name, desc, res in out:
        if name not in cats:
            cats[name] = db_.create_category(name)
            cats[name].description = desc
            counts[name] = 0
        for shape in res.each():      # flat, in TOP's coordinates
            it = db_.create_item(rc.rdb_id(), cats[name].rdb_id())
            it.add_value(shape.to_dtype(dbu))
            counts[name] += 1
    db_.save(report)
    total = sum(counts.values())
    for name in sorted(counts):
        if counts[name]:
            print("  %d %s: %s" % (counts[name], name, cats[name].description))
    print("RDB_ITEMS %d" % total)
    if not os.path.isfile(report):
        fail(top, "no report " + report)
    if total:
        print("IMPLANTS %s: FAIL (%d items, see %s)" % (top, total, report))
        return 1
    print("IMPLANTS %s: PASS (0 items)" % top)
    return 0


sys.exit(main())
