"""Result of the unit matrix (flow/abut/units.py): which placements fail which rules.

  python3 flow/abut/unit_report.py OUTDIR

Maps every marker of the checked islands to its cells as flow/abut/report.py does (its analyse()),
then to units: a marker on the two cells of a unit (units.tsv) that touches the unit's stretch of
their edge fails the unit's key (a marker on them that touches none fails the nearest of their
units). Every placement holding a failed key fails (keys.tsv): one row per failing pair in
OUTDIR/failures.tsv and per failing placement in OUTDIR/failing.tsv, in report.py's format. A
marker inside one cell of ours (or a deck's marker in the cell's own coordinates) is an interior
finding of that cell, attributed to every placement of the cell; a marker on our cell and a row-end tap or fill (no unit) is named as report.py names
it. Prints per position kind: placements, distinct units, islands checked, failing placements;
"abut: N placements, U distinct units, R islands checked"; ends with "ABUT: PASS|FAIL". An empty
placements.tsv or islands.tsv (nothing was checked) fails.
"""
import collections
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import report  # noqa: E402

EPS = 0.0005


def table(path):
    with open(path) as f:
        return [l.rstrip("\n").split("\t") for l in f if not l.startswith("#")]


def box(text):
    return tuple(round(float(v), 3) for v in text.split(","))


def touches(b, geo):
    """Does a marker's geometry (report.geometry()) touch box b?"""
    for kind, g in geo:
        x0, y0, x1, y1 = (g[0], g[1], g[0], g[1]) if kind == "edge" else g
        if min(x1, b[2]) - max(x0, b[0]) >= -EPS and min(y1, b[3]) - max(y0, b[1]) >= -EPS:
            return True
    return False


def gap(b, geo):
    d = []
    for kind, g in geo:
        x0, y0, x1, y1 = (g[0], g[1], g[0], g[1]) if kind == "edge" else g
        d.append(max(b[0] - x1, x0 - b[2], 0) + max(b[1] - y1, y0 - b[3], 0))
    return min(d) if d else 0


def main():
    if len(sys.argv) != 2:
        print("usage: unit_report.py OUTDIR")
        return 2
    out = sys.argv[1]
    places = table(os.path.join(out, "placements.tsv"))          # id kind text cells
    keys_of = collections.defaultdict(list)                        # pid -> [(key, pair kind, label)]
    for pid, k, pk, label in table(os.path.join(out, "keys.tsv")):
        keys_of[int(pid)].append((int(k), pk, label))
    units = collections.defaultdict(list)                          # (shard, box a, box b) -> [(core, key)]
    for s, k, core, a, b in table(os.path.join(out, "units.tsv")):
        u = (box(core), int(k))
        units[(int(s), box(a), box(b))].append(u)
        units[(int(s), box(b), box(a))].append(u)

    failed = collections.defaultdict(collections.Counter)          # key -> Counter("tool rule")
    interior = collections.defaultdict(collections.Counter)        # cell -> Counter("tool rule")
    edge = collections.defaultdict(collections.Counter)            # (kind, label) -> Counter: no unit's pair

    def hook(shard, tool, rule, geo, inv):
        tr = "%s %s" % (tool, rule)
        ours = [i for i in inv if i.ours]
        if len(inv) == 1 and ours:
            interior[ours[0].name][tr] += 1
            return
        for n, a in enumerate(inv):
            for b in inv[n + 1:]:
                if not (a.ours or b.ours):
                    continue
                us = units.get((shard, (round(a.x0, 3), round(a.y0, 3), round(a.x1, 3), round(a.y1, 3)),
                                (round(b.x0, 3), round(b.y0, 3), round(b.x1, 3), round(b.y1, 3))))
                if not us:
                    edge[report.pair_kind(a, b) if a.ours else report.pair_kind(b, a)][tr] += 1
                    continue
                hit = [k for core, k in us if touches(core, geo)] or [min(us, key=lambda u: gap(u[0], geo))[1]]
                for k in hit:
                    failed[k][tr] += 1

    islands, _, _, _, other, ok = report.analyse(out, hook)
    # GATE: abut_placements_checked -- no placement, or no island checked: nothing was checked, it fails
    for what, rows in (("placements.tsv", places), ("islands.tsv", islands)):
        if not rows:
            print("ABUT: FAIL no placement in %s (nothing was checked)" % os.path.join(out, what))
            return 1
    for k, n in other.items():            # a deck's marker in a cell's own coordinates: interior too
        m = re.match(r"abut_\d+ (\S+) (\S+) inside cell (\S+) \(all its instances\)$", k)
        if m:
            interior[m.group(3)]["%s %s" % m.group(1, 2)] += n
    checked = table(os.path.join(out, "islands.tsv"))

    pairs = collections.defaultdict(collections.Counter)
    failing = {}
    for pid, kind, text, cells in places:
        c = collections.Counter()
        for k, pk, label in keys_of[int(pid)]:
            if k in failed:
                pairs[(pk, label)].update(failed[k])
                c.update(failed[k])
        for cell in cells.split(","):
            if cell in interior:          # an interior finding fails every placement of the cell
                c.update({"interior " + r: n for r, n in interior[cell].items()})
        if c:
            failing[int(pid)] = (kind, text, c)
    for (kind, label), c in edge.items():
        pairs[(kind, label)].update(c)
    for cell, c in interior.items():
        pairs[("inside", "inside %s" % cell)].update(c)
    report.write_failing(os.path.join(out, "failing.tsv"), failing.values())
    report.write_failures(os.path.join(out, "failures.tsv"), pairs, other)

    kinds = list(dict.fromkeys(p[1] for p in places))
    for kind in kinds + sorted({k for k, _ in pairs if k not in kinds}):
        pids = [int(p[0]) for p in places if p[1] == kind]
        ks = {k for pid in pids for k, _, _ in keys_of[pid]}
        mine = sorted((l, c) for (k, l), c in pairs.items() if k == kind)
        print("ABUT %-9s %5d placements, %5d distinct units, %4d islands checked, %5d failing%s" % (
            kind, len(pids), len(ks), len({(p[0], p[1]) for p in checked if p[2] == kind}),
            sum(1 for p in pids if p in failing),
            (" (" + ", ".join("%s in %d" % kv for kv in sorted(collections.Counter(
                r for _, c in mine for r in c).items())) + ")") if mine else ""))
        report.print_pairs(mine, out)
    for k, n in sorted(other.items()):
        print("ABUT other: %s x%d" % (k, n))
    nkeys = len({k for v in keys_of.values() for k, _, _ in v})
    nisl = len({(p[0], p[1]) for p in checked})
    print("abut: %d placements, %d distinct units, %d islands checked" % (len(places), nkeys, nisl))
    # GATE: abut_lvtn_edge, abut_lvtn9, abut_magic -- as report.py, on the islands checked: any
    # marker (a failed unit, an interior finding, a row-end tap or fill, a missing output) fails
    # GATE: abut_unit_interior -- a marker inside one cell of ours (beyond every unit) fails the run
    if ok and not failed and not interior and not edge and not other:
        print("ABUT: PASS %d placements (%d distinct units in %d islands), clean in sky130A_mr.drc, "
              "Magic full DRC and implants.py" % (len(places), nkeys, nisl))
        return 0
    print("ABUT: FAIL %d of %d placements fail, %d failing pairs%s%s (all: %s)" % (
        len(failing), len(places), len(pairs),
        ", interior findings in %s" % " ".join(sorted(interior)) if interior else "",
        ", %d other failures" % sum(other.values()) if other else "", os.path.join(out, "failures.tsv")))
    return 1


if __name__ == "__main__":
    sys.exit(main())
