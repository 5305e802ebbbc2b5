"""Result of the abutment matrix: which pairs of cells fail which rules, counts per position kind.

  python3 flow/abut/report.py OUTDIR

Reads OUTDIR/islands.tsv (flow/abut/matrix.py) and, for every shard abut_<i> named there, its GDS
(for the cell instances) and the three checks' outputs:
  abut_<i>.klayout.txt + kl/abut_<i>.lyrdb    flow/check_drc_klayout.sh (sky130A_mr.drc)
  abut_<i>.magic.txt                          flow/check_drc_magic.sh, then MAGIC_BOX lines
                                              (flow/magic/drc.tcl with BOXES=1)
  abut_<i>.implants.txt + imp/abut_<i>.lyrdb  flow/klayout/implants.py
A shard passes a check only on that check's PASS line; a missing output, or a FAIL without
markers, is a failure; an islands.tsv without a placement (nothing was checked) fails the run.

Each marker is put on the cells it involves: an edge pair's two edges each on the cell that holds
the shape the edge belongs to (see geometry(); ours before a kit cell where boundaries still
meet), a box or polygon on the cells it overlaps (a Magic box grown by its rule's distance, and
only cells with shapes of that rule's layers there: flow/abut/rule_layers.tsv). The pair's kind
follows from where the two cells sit (beside, stacked across a VGND rail, diagonal; kit or ours),
so a failure at an island's row-end tap or fill is named as what it is (our cell beside a kit
tap) and counted under that kind. A placement fails when a marker involves two of its own cells.
Prints per kind: placements checked and failing, distinct failing pairs with rules and the first
few; writes every failing pair to OUTDIR/failures.tsv and every failing placement to
OUTDIR/failing.tsv (flow/abut/compare.py); ends with "ABUT: PASS|FAIL".
"""
import collections
import os
import re
import sys
import xml.etree.ElementTree as ET
import klayout.db as db

CHECKS = (("klayout", "KLAYOUT_DRC", "kl"), ("magic", "MAGIC_DRC", None), ("implants", "IMPLANTS", "imp"))
KIT = "sky130_fd_sc_hd__"
SHOW = 6            # failing pairs printed per kind (all are in failures.tsv)
EPS = 0.0005        # um
NUDGE = 0.002       # um
MAGIC_REACH = 1.27  # um: the farthest rule between neighbours (nwell spacing)
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../tech/sky130A/template.tsv")
SITE = float(next(l.split("\t")[1] for l in open(TEMPLATE) if l.startswith("site_w\t")))   # um
NUM = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


class Inst:
    def __init__(self, name, orient, box, cell, trans):
        self.name, self.orient, self.cell, self.trans = name, orient, cell, trans
        self.x0, self.y0, self.x1, self.y1 = box
        self.ours = not name.startswith(KIT)

    def label(self):
        return "%s %s" % (self.name.replace(KIT, "kit:"), self.orient)


def instances(gds, top):
    """Placed boundary box and orientation of every instance in the shard's top cell."""
    ly = db.Layout()
    ly.read(gds)
    t = ly.cell(top)
    if t is None:
        return ly, None
    bound = {}
    for l, d in ((235, 4), (81, 4)):          # ours: prBoundary; kit: areaid.sc
        li = ly.find_layer(l, d)
        if li is None:
            continue
        for c in ly.each_cell():
            b = c.bbox_per_layer(li)
            if c.cell_index() not in bound and not b.empty():
                bound[c.cell_index()] = b
    out = []
    for inst in t.each_inst():
        tr = inst.trans
        b = (tr * bound[inst.cell_index]).to_dtype(ly.dbu)
        o = {(False, 0): "N", (True, 2): "FN", (True, 0): "FS", (False, 2): "S"}[(tr.is_mirror(), tr.angle)]
        out.append(Inst(inst.cell.name, o, (b.left, b.bottom, b.right, b.top), inst.cell, inst.dcplx_trans))
    return ly, out


def has_shapes(ly, inst, layers, box):
    """Does inst have a shape on one of layers touching box (um, top coordinates)?"""
    b = inst.trans.inverted() * db.DBox(*box)
    for l, d in layers:
        li = ly.find_layer(l, d)
        if li is not None and not inst.cell.begin_shapes_rec_touching(li, b).at_end():
            return True
    return False


def relation(a, b):
    """Where b sits from a: beside / stacked / diagonal, or None when they do not touch."""
    xo = min(a.x1, b.x1) - max(a.x0, b.x0)
    yo = min(a.y1, b.y1) - max(a.y0, b.y0)
    if xo < -EPS or yo < -EPS:
        return None
    if yo > EPS:
        return "right" if b.x0 >= a.x1 - EPS else "left" if b.x1 <= a.x0 + EPS else "overlap"
    up = b.y0 >= a.y1 - EPS
    if xo > EPS:
        return "above" if up else "below"
    return ("above-" if up else "below-") + ("right" if b.x0 >= a.x1 - EPS else "left")


def pair_kind(a, b):
    """Kind of positions.tsv for the pair (a: ours), and its label."""
    r = relation(a, b)
    if r is None or r == "overlap":
        return "other", "%s and %s (%s)" % (a.label(), b.label(), r or "apart")
    kit = not b.ours
    if r in ("left", "right"):                     # left cell first
        if r == "left":
            a, b = b, a
        return ("lr_kit" if kit else "lr"), "%s | %s" % (a.label(), b.label())
    if not kit and r.startswith("below"):         # ours over ours: name the lower cell first
        a, b = b, a
        r = relation(a, b)
    lower = b if r.startswith("below") else a
    half = "bot" if lower.orient in ("FS", "S") else "top"
    if r in ("above", "below"):
        kind = "stack_kit" if kit else "stack_" + half
        dx = round((b.x0 - a.x0) / SITE)
        return kind, "%s / %s: %s dx=%d" % (a.label(), r, b.label(), dx)
    return ("diag_kit" if kit else "diag_" + half), "%s / %s: %s" % (a.label(), r, b.label())


def markers_rdb(path, top):
    """(rule, cell, value text) per item of a report database."""
    root = ET.parse(path).getroot()
    for it in root.iter("item"):
        rule = (it.findtext("category") or "?").strip().strip("'")
        cell = (it.findtext("cell") or top).strip()
        text = " ".join(v.text or "" for v in it.iter("value"))
        yield rule, cell, text


def geometry(text):
    """Edge-pair text -> two ('edge', point); other shapes -> one ('box', bbox). An edge keeps the
    orientation of the polygon it came from (inside on its right), so its middle nudged NUDGE to
    the right lies in the shape the edge belongs to -- and in that shape's cell, also where the
    edge runs along the boundary between two cells."""
    if text.lstrip().startswith("edge-pair"):
        out = []
        for part in re.split(r"[/|]", text.split(":", 1)[1]):
            v = [float(x) for x in NUM.findall(part)]
            if len(v) == 4:
                dx, dy = v[2] - v[0], v[3] - v[1]
                n = (dx * dx + dy * dy) ** 0.5 or 1.0
                out.append(("edge", ((v[0] + v[2]) / 2 + NUDGE * dy / n, (v[1] + v[3]) / 2 - NUDGE * dx / n)))
        if len(out) == 2:
            return out
    v = [float(x) for x in NUM.findall(text.split(":", 1)[-1])]
    if len(v) < 4:
        return []
    xs, ys = v[0::2], v[1::2]
    return [("box", (min(xs), min(ys), max(xs), max(ys)))]


class Grid:
    def __init__(self, insts, step=5.0):
        self.step, self.cells = step, collections.defaultdict(list)
        for i in insts:
            for gx in range(int(i.x0 // step), int(i.x1 // step) + 1):
                for gy in range(int(i.y0 // step), int(i.y1 // step) + 1):
                    self.cells[(gx, gy)].append(i)

    def near(self, x0, y0, x1, y1, halo):
        s, seen = self.step, set()
        for gx in range(int((x0 - halo) // s), int((x1 + halo) // s) + 1):
            for gy in range(int((y0 - halo) // s), int((y1 + halo) // s) + 1):
                for i in self.cells.get((gx, gy), []):
                    if id(i) not in seen:
                        seen.add(id(i))
                        yield i


def involved(grid, geo):
    got = []
    for kind, g in geo:
        if kind == "edge":
            x, y = g
            cand = [i for i in grid.near(x, y, x, y, EPS)
                    if i.x0 - EPS <= x <= i.x1 + EPS and i.y0 - EPS <= y <= i.y1 + EPS]
            if not cand:       # an overhang (nwell, implant, rail) past the cell boundary
                cand = sorted(grid.near(x, y, x, y, 0.5), key=lambda i: max(i.x0 - x, x - i.x1, i.y0 - y, y - i.y1))[:1]
            cand.sort(key=lambda i: not i.ours)
            got += cand[:1]
        else:
            x0, y0, x1, y1 = g
            over = [i for i in grid.near(x0, y0, x1, y1, EPS)
                    if min(x1, i.x1) - max(x0, i.x0) > EPS and min(y1, i.y1) - max(y0, i.y0) > EPS]
            got += over or [i for i in grid.near(x0, y0, x1, y1, EPS)
                            if min(x1, i.x1) - max(x0, i.x0) >= -EPS and min(y1, i.y1) - max(y0, i.y0) >= -EPS]
    out = []
    for i in got:
        if i not in out:
            out.append(i)
    return out


def analyse(out, hook=None):
    """Map every marker of OUTDIR's shards to its cells. hook(shard, tool, rule, geo, cells), when
    given, sees every marker placed on cells (flow/abut/unit_report.py maps them to units).
    Returns (places, kinds, pairs, failing placement -> Counter of rules, other, ok)."""
    places = []                                  # (shard, kind, text, own boxes)
    with open(os.path.join(out, "islands.tsv")) as f:
        for line in f:
            if line.startswith("#"):
                continue
            p = line.rstrip("\n").split("\t")
            own = [tuple(round(float(v), 3) for v in b.split(",")) for b in p[7].split(";")]
            places.append((int(p[0]), p[2], p[8], own))
    kinds = list(dict.fromkeys(k for _, k, _, _ in places))
    layers = {}                                  # Magic rule -> [(layer, datatype)]
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "rule_layers.tsv")) as f:
        for line in f:
            p = line.rstrip("\n").split("\t")
            if len(p) == 2 and not line.startswith("#"):
                layers[p[0]] = [tuple(map(int, v.split("/"))) for v in p[1].split(",")]
    own_of = collections.defaultdict(list)       # (shard, box) -> placement ids
    for pid, (s, _, _, own) in enumerate(places):
        for b in own:
            own_of[(s, b)].append(pid)
    pairs = collections.defaultdict(collections.Counter)   # (kind, label) -> Counter("tool rule")
    failing = collections.defaultdict(collections.Counter)  # placement id -> Counter("tool rule")
    other = collections.Counter()
    ok = True
    for s in sorted({p[0] for p in places}):
        top = "abut_%d" % s
        gds = os.path.join(out, top + ".gds")
        ly, insts = instances(gds, top) if os.path.isfile(gds) else (None, None)
        if insts is None:
            other["%s: no GDS %s" % (top, gds)] += 1
            ok = False
            continue
        grid = Grid(insts)

        def hit(tool, rule, geo, layers=None):
            inv = involved(grid, geo)
            if layers and len(inv) > 1:
                inv = [i for i in inv if has_shapes(ly, i, layers, geo[0][1])] or inv
            if hook:
                hook(s, tool, rule, geo, inv)
            ours = [i for i in inv if i.ours]
            if not ours:
                other["%s %s %s: %s" % (top, tool, rule, " ".join(i.label() for i in inv) or "no cell")] += 1
                return
            if len(inv) == 1:
                pairs[("inside", "inside %s" % ours[0].label())]["%s %s" % (tool, rule)] += 1
                # a marker inside one cell of a placement's own fails that placement (its island holds it)
                a = ours[0]
                for pid in own_of.get((s, (round(a.x0, 3), round(a.y0, 3), round(a.x1, 3), round(a.y1, 3))), []):
                    failing[pid]["%s %s" % (tool, rule)] += 1
                return
            for a in ours:
                for b in inv:
                    if b is not a and (b.ours is False or inv.index(b) > inv.index(a)):
                        kind, label = pair_kind(a, b)
                        pairs[(kind, label)]["%s %s" % (tool, rule)] += 1
                        ka = own_of.get((s, (round(a.x0, 3), round(a.y0, 3), round(a.x1, 3), round(a.y1, 3))), [])
                        kb = own_of.get((s, (round(b.x0, 3), round(b.y0, 3), round(b.x1, 3), round(b.y1, 3))), [])
                        for pid in set(ka) & set(kb):
                            failing[pid]["%s %s" % (tool, rule)] += 1

        for tool, tag, sub in CHECKS:
            txt = os.path.join(out, "%s.%s.txt" % (top, tool))
            if not os.path.isfile(txt):  # GATE: abut_input_refused (a shard's check output missing fails)
                other["%s %s: no output %s" % (top, tool, txt)] += 1
                ok = False
                continue
            lines = open(txt).read().splitlines()
            if any(l.startswith("%s %s: PASS " % (tag, top)) for l in lines):
                continue
            ok = False
            n = 0
            if sub:
                rep = os.path.join(out, sub, top + ".lyrdb")
                try:
                    for rule, cell, text in markers_rdb(rep, top):
                        n += 1
                        if cell != top:
                            other["%s %s %s inside cell %s (all its instances)" % (top, tool, rule, cell)] += 1
                            # every placement of this shard that holds the cell fails with it
                            word = re.compile(r"(^|[\s|:])%s\s" % re.escape(cell))
                            for pid, (ps, _, text, _) in enumerate(places):
                                if ps == s and word.search(text):
                                    failing[pid]["%s %s" % (tool, rule)] += 1
                        else:
                            hit(tool, rule, geometry(text))
                except (OSError, ET.ParseError) as e:
                    other["%s %s: unreadable report %s (%s)" % (top, tool, rep, e)] += 1
            else:
                for line in lines:
                    if line.startswith("MAGIC_BOX "):
                        p = line.split(" ", 5)
                        m = re.search(r"\(([^()]*)\)\s*$", p[5])
                        # Magic marks one side of a spacing error: grow the box by the rule's
                        # distance to reach the other side (not latch-up's 15 um: one cell's)
                        d = re.search(r"(\d+(?:\.\d+)?)\s*um", p[5])
                        h = float(d.group(1)) if d and float(d.group(1)) <= MAGIC_REACH else 0.0
                        x0, y0, x1, y1 = map(float, p[1:5])
                        rule = m.group(1) if m else p[5]
                        hit(tool, rule, [("box", (x0 - h, y0 - h, x1 + h, y1 + h))], layers.get(rule.split(".")[0]))
                        n += 1
            if n == 0:
                other["%s %s: FAIL with no markers (see %s)" % (top, tool, txt)] += 1
    return places, kinds, pairs, failing, other, ok


def print_pairs(mine, out):
    """The first SHOW failing pairs of a kind, each with its markers, and how many more."""
    for label, c in mine[:SHOW]:
        print("    FAIL %s: %s" % (label, ", ".join("%s x%d" % kv for kv in sorted(c.items()))))
    if len(mine) > SHOW:
        print("    ... %d more in %s" % (len(mine) - SHOW, os.path.join(out, "failures.tsv")))


def write_failures(path, pairs, other):
    """failures.tsv: every failing pair with its markers, then the markers on no pair of ours."""
    with open(path, "w") as f:
        f.write("# kind\tpair (where the second cell sits from the first)\tmarkers (tool rule xN)\n")
        for (kind, label), c in sorted(pairs.items()):
            f.write("%s\t%s\t%s\n" % (kind, label, ", ".join("%s x%d" % kv for kv in sorted(c.items()))))
        for k, n in sorted(other.items()):
            f.write("other\t%s\tx%d\n" % (k, n))


def write_failing(path, rows):
    """failing.tsv: one row per failing placement (kind, placement, rules), for flow/abut/compare.py."""
    with open(path, "w") as f:
        f.write("# kind\tplacement (flow/abut/matrix.py)\tmarkers (tool rule xN)\n")
        for kind, text, c in sorted(rows, key=lambda r: r[:2]):
            f.write("%s\t%s\t%s\n" % (kind, text, ", ".join("%s x%d" % kv for kv in sorted(c.items()))))


def main():
    if len(sys.argv) != 2:
        print("usage: report.py OUTDIR")
        return 2
    out = sys.argv[1]
    places, kinds, pairs, failing, other, ok = analyse(out)
    # GATE: abut_placements_checked -- a matrix of no placement checked nothing: it fails
    if not places:
        print("ABUT: FAIL no placement in %s (nothing was checked)" % os.path.join(out, "islands.tsv"))
        return 1
    write_failing(os.path.join(out, "failing.tsv"), [(places[p][1], places[p][2], c) for p, c in failing.items()])
    write_failures(os.path.join(out, "failures.tsv"), pairs, other)
    for kind in kinds + sorted({k for k, _ in pairs if k not in kinds}):
        pids = [i for i, p in enumerate(places) if p[1] == kind]
        mine = sorted((l, c) for (k, l), c in pairs.items() if k == kind)
        rules = collections.Counter(r for _, c in mine for r in c)
        print("ABUT %-9s %5d placements, %5d failing; %5d failing pairs of this kind%s" % (
            kind, len(pids), len(set(failing).intersection(pids)), len(mine),
            (" (" + ", ".join("%s in %d" % kv for kv in sorted(rules.items())) + ")") if rules else ""))
        print_pairs(mine, out)
    for k, n in sorted(other.items()):
        print("ABUT other: %s x%d" % (k, n))
    # GATE: abut_lvtn_edge -- no sky130A_mr.drc marker (lvtn.2, lvtn.1a: the band >= 0.19 off a VGND edge)
    # GATE: abut_lvtn9 -- no implants.py marker (lvtn.9: the full-width band <= 0.87, kit hvtp from 1.25)
    # GATE: abut_magic -- no Magic full-DRC marker (poly.2 across the shared rail and the rest)
    # (on any placement; a missing or unreadable check output fails too, as bad input)
    if ok and not pairs and not other:
        print("ABUT: PASS %d placements in %d shards, clean in sky130A_mr.drc, Magic full DRC and implants.py"
              % (len(places), len({p[0] for p in places})))
        return 0
    print("ABUT: FAIL %d of %d placements fail, %d failing pairs%s (all: %s)" % (
        len(failing), len(places), len(pairs), ", %d other failures" % sum(other.values()) if other else "",
        os.path.join(out, "failures.tsv")))
    return 1


if __name__ == "__main__":
    sys.exit(main())
