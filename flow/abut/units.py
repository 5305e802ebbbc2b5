"""Unit matrix: the placements of flow/abut/matrix.py cut into local units, each distinct unit
checked once, in whole islands chosen to hold every distinct unit.

  python3 flow/abut/units.py [--kinds K1,K2] OUTDIR SHARDS NAME.gds...

Builds the same islands as matrix.py (its build() and fill(): every kind, neighbour, offset and
flip). Each placement is cut along the boundaries between its own cells (A and B, or A and the kit
cell K): a shared vertical edge is one unit per quarter kit row (0.68 um), a shared horizontal
edge one unit per site column, two cells meeting only at a corner one unit. A unit's key is the
island's exact geometry near it: per layer, every shape within that layer's reach of the unit's
edge (flow/abut/reach.tsv; the larger reach of its "when" column where hvtp is that near), grown
by how far any nearby cell's shapes pass its boundary into a neighbour that has no shape of that
layer there (an overhang the neighbour covers changes nothing in the neighbour's box), and with
the layers of a hole rule (flow/abut/holes.tsv: met1.7) at that rule's reach where the unit's
window holds a hole smaller than its area (a hole is decided whole, not near the edge). A DRC error
across the edge depends only on that geometry, so units with one key pass or fail together. Keys are made of per-cell,
per-orientation fragments computed once (a cell's shapes in a window placed the same way relative
to the cell), so keying an island costs dictionary look-ups, not geometry operations.

A greedy cover picks real islands (whole, unclipped, with their taps and fill) that together hold
every distinct key, and matrix.py's write() puts them into SHARDS GDS files checked by the same
three checks as the full matrix. Writes, besides matrix.py's islands.tsv of the chosen islands:
  placements.tsv  every placement: id, kind, placement text, its cells of ours
  keys.tsv        every placement's units: placement id, key, pair kind and label (report.py's)
  units.tsv       every unit of the chosen islands: shard, key, the box a marker must touch to be
                  the unit's (um, shard coordinates), the boxes of the unit's two cells
Fails (ABUT_UNITS: FAIL) on a layer with shapes and no row in reach.tsv, or a met1 square of 1.5 um or wider
in a cell (met1.3a/3b's wide metal would no longer be decided near the edge).
"""
import collections
import heapq
import os
import sys
import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import matrix  # noqa: E402  (build, fill, load, write)
import report  # noqa: E402  (Inst, pair_kind: the labels of failures.tsv)

SITE, R = matrix.SITE, matrix.R
# a vertical edge is cut into tiles a quarter kit row high: its keys then see only the geometry
# near each stretch (release 1: 3320 islands to check instead of 3780 with whole edges)
VTILE = R // 4


def fail(msg):
    # NOGATE: the decisions are GATE abut_units_reach below; this is its exit
    print("ABUT_UNITS: FAIL " + msg)
    sys.exit(1)


def reach_table(path):
    """(layer, datatype) -> (reach in dbu or None for a layer no rule reads, (layer, reach) of its
    "when" column or None, the drawn layer its shapes count as)."""
    out = {}
    um = lambda v: int(round(float(v) * 1000))
    for row in matrix.table(path):
        l, d = map(int, row[0].split("/"))
        when = None
        if row[2] != "-":
            w, v = row[2].split(":")
            when = (tuple(map(int, w.split("/"))), um(v))
        as_ = tuple(map(int, row[3].split("/"))) if row[3] != "-" else (l, d)
        out[(l, d)] = (None if row[1] == "-" else um(row[1]), when, as_)
    return out


def region(cell, li):
    """A cell's drawn shapes on one layer (texts are labels: no rule of a deck measures them)."""
    it = cell.begin_shapes_rec(li)
    it.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    return db.Region(it)


class Shapes:
    """Every cell's shapes per layer in each of its four placements, in the frame of its placed
    box (origin at the box's lower left), and the fragments of them in unit windows."""

    def __init__(self, ly, width, ours, reach):
        self.ly, self.reach, self.frag, self.ids = ly, reach, {}, {}
        self.layers, self.shapes, self.drawn, self.bbox, self.cbox = [], {}, {}, {}, {}
        names = sorted(width)
        used = set()
        for name in names:
            cell = ly.cell(name)
            for li in ly.layer_indexes():
                if not region(cell, li).is_empty():
                    info = ly.get_info(li)
                    used.add((info.layer, info.datatype, li))
        # GATE: abut_units_reach -- every layer with shapes has a reach (a layer without one fails)
        missing = sorted("%d/%d" % (l, d) for l, d, _ in used if (l, d) not in reach)
        if missing:
            fail("layers with no row in flow/abut/reach.tsv: %s" % " ".join(missing))
        self.layers = sorted((l, d, li) for l, d, li in used if reach[(l, d)][0] is not None)
        self.as_ = {(l, d): reach[(l, d)][2] for l, d, _ in self.layers}
        # tier 0: the reach column; tier 1 (a "when" layer near the unit): the larger reach
        self.when = sorted({v[1][0] for k, v in reach.items() if v[1] and v[0] is not None})
        self.tiers = [{k: v[0] for k, v in reach.items()},
                      {k: v[1][1] if v[1] else v[0] for k, v in reach.items()}]
        reach = self.tiers[1]
        ox = oy = 0
        for name in names:
            cell = ly.cell(name)
            nrows = 2 if name in ours else 1
            cw, ch = width[name] * SITE, nrows * R
            m1 = ly.find_layer(68, 20)
            # GATE: abut_units_wide_met1 -- a met1 square of 1.5 um or wider in a cell fails (two of them
            # across an edge could form a 3 um square of wide metal, which no unit key holds); shrunk by
            # 0.749 um a 1.5 um square keeps 2 nm, one a grid step narrower (1.495) nothing
            if m1 is not None and not region(cell, m1).merged().sized(-749).is_empty():
                fail("%s has a met1 square of 1.5 um or wider (met1.3a/3b wide metal)" % name)
            for mx in (False, True):
                for fx in (False, True):
                    t = db.Trans(matrix.TRANS[(mx, fx)], cw if fx else 0, ch if mx else 0)
                    per, drawn = {}, {}
                    box = db.Box()
                    for l, d, li in self.layers:
                        r = region(cell, li).merged().transformed(t)
                        if not r.is_empty():
                            per[(l, d)] = r
                            a = self.as_[(l, d)]
                            drawn[a] = (drawn[a] + r).merged() if a in drawn else r
                            box += r.bbox()
                    self.shapes[(name, mx, fx)] = per
                    self.drawn[(name, mx, fx)] = drawn
                    self.bbox[(name, mx, fx)] = box
                    self.cbox[(name, mx, fx)] = db.Box(0, 0, cw, ch)
                    ox = max(ox, -box.left, box.right - cw)
                    oy = max(oy, -box.bottom, box.top - ch)
        self.omax = max(ox, oy)             # the farthest any shape reaches past its cell's boundary
        self.wmax = max(reach[(l, d)] for l, d, _ in self.layers) + self.omax
        self.cover, self.pairs, self.tiles, self.tileids, self.tilegeo = {}, {}, {}, {}, {}
        self.holes, self.holefrag, self.holegeo, self.holeunit = [], {}, {None: db.Region()}, {}
        for row in matrix.table(os.path.join(HERE, "holes.tsv")):
            layers = {tuple(map(int, v.split("/"))) for v in row[0].split(",")}
            self.holes.append((layers, int(round(float(row[1]) * 1000)), float(row[2]) * 1e6))
        self.raises = set()                 # fragments holding a "when" layer

    def tile(self, c, col, row):
        """Id of cell c's drawn shapes in one site-wide, kit-row-high tile of its frame."""
        key = (c, col, row)
        t = self.tiles.get(key)
        if t is None:
            box = db.Box(col * SITE, row * R, (col + 1) * SITE, (row + 1) * R)
            g = tuple((layer, tuple(sorted(str(p) for p in (r & db.Region(box)).moved(-box.left, -box.bottom).each())))
                      for layer, r in sorted(self.drawn[c].items()) if r.bbox().overlaps(box))
            t = self.tileids.setdefault(g, len(self.tileids))
            self.tilegeo[t] = {layer: db.Region([db.Polygon.from_s(p) for p in ps]) for layer, ps in g}
            self.tiles[key] = t
        return t

    def uncovered(self, i, j, dx, dy):
        """omax when cell i's shapes reach into cell j's box (j at (dx, dy) sites and kit rows
        from i) where j has no shape of that layer, else 0: an overhang j's own shapes cover
        changes nothing inside j's box (the merged geometry there is j's own). Compared per
        tile of j's box, so the cost grows with the distinct tiles, not the pairs of cells."""
        v = self.pairs.get((i, j, dx, dy))
        if v is None:
            v = self.pairs[(i, j, dx, dy)] = self.uncovered_tiles(i, j, dx, dy)
        return v

    def uncovered_tiles(self, i, j, dx, dy):
        ib, jb = self.bbox[i], self.cbox[j].moved(dx * SITE, dy * R)
        if not ib.overlaps(jb):
            return 0
        ov = ib & jb
        for col in range(ov.left // SITE, -(-ov.right // SITE)):
            for row in range(ov.bottom // R, -(-ov.top // R)):
                key = (self.tile(i, col, row), self.tile(j, col - dx, row - dy))
                v = self.cover.get(key)
                if v is None:
                    a, b = self.tilegeo[key[0]], self.tilegeo[key[1]]
                    v = self.omax if any(not (r - b.get(layer, db.Region())).is_empty()
                                         for layer, r in a.items()) else 0
                    self.cover[key] = v
                if v:
                    return v
        return 0

    def windows(self, unit):
        """Per layer, the unit's window (in the unit's frame: origin at its anchor)."""
        typ, a, o, tier, hole = unit
        out = []
        for l, d, _ in self.layers:
            r = self.tiers[tier][(l, d)]
            if hole:                        # a small hole near: its layers at the hole rule's reach
                r = max([r] + [h[1] for h in self.holes if (l, d) in h[0]])
            wx = wy = r + o
            if typ == "V":          # vertical edge x = 0, y 0 .. a
                out.append(((l, d), db.Box(-wx, -wy, wx, a + wy)))
            elif typ == "H":        # site column x 0 .. SITE of a horizontal edge y = 0
                out.append(((l, d), db.Box(-wx, -wy, SITE + wx, wy)))
            else:                   # corner point
                out.append(((l, d), db.Box(-wx, -wy, wx, wy)))
        return out

    def fragment(self, name, mx, fx, unit, dx, dy):
        """Id of the cell's geometry in the unit's windows, the cell placed at (dx, dy) from the
        unit's anchor; 0 when it has none there."""
        key = (name, mx, fx, unit, dx, dy)
        f = self.frag.get(key)
        if f is None:
            per = self.shapes[(name, mx, fx)]
            parts = []
            for layer, w in self.windows(unit):
                r = per.get(layer)
                if r is None:
                    continue
                clip = r & db.Region(w.moved(-dx, -dy))
                if not clip.is_empty():
                    polys = sorted(str(p) for p in clip.moved(dx, dy).each())
                    parts.append((layer, tuple(polys)))
            g = tuple(parts)
            f = self.ids.setdefault(g, len(self.ids) + 1) if g else 0
            if f and any(layer in self.when for layer, _ in parts):
                self.raises.add(f)
            self.frag[key] = f
        return f


    def small_hole(self, near, unit):
        """Is there a hole smaller than a hole rule's area in the merged shapes of the items near
        the unit (name, mx, fx, dx, dy), within the rule's reach of its edge?"""
        typ, a = unit[:2]
        for n, (layers, reach, area) in enumerate(self.holes):
            w = reach + unit[2]
            win = db.Box(-w, -w, (SITE if typ == "H" else 0) + w, (a if typ == "V" else 0) + w)
            ids = []
            for name, mx, fx, dx, dy in near:
                key = (n, name, mx, fx, typ, a, unit[2], dx, dy)
                f = self.holefrag.get(key)
                if f is None:
                    r = db.Region()
                    for layer in layers:
                        if layer in self.shapes[(name, mx, fx)]:
                            r += self.shapes[(name, mx, fx)][layer]
                    r = (r & db.Region(win.moved(-dx, -dy))).moved(dx, dy)
                    g = tuple(sorted(str(p) for p in r.merged().each()))
                    f = self.holefrag[key] = g or None
                    self.holegeo.setdefault(f, r)
                ids.append(f)
            k = (n, typ, a, unit[2], tuple(sorted(i for i in ids if i)))
            if k not in self.holeunit:
                r = db.Region()
                for f in ids:
                    r += self.holegeo[f]
                self.holeunit[k] = any(h.area() < area for h in r.merged().holes().each())
            if self.holeunit[k]:
                return True
        return False


def pair_units(a, b):
    """Units between two placed boxes (dbu): (unit, anchor x, anchor y) with unit (type, a, b)."""
    ax0, ay0, ax1, ay1 = a
    bx0, by0, bx1, by1 = b
    xo, yo = min(ax1, bx1) - max(ax0, bx0), min(ay1, by1) - max(ay0, by0)
    if yo > 0 and (ax1 == bx0 or bx1 == ax0):
        xb = ax1 if ax1 == bx0 else ax0
        y0 = max(ay0, by0)
        return [(("V", VTILE, 0), xb, y) for y in range(y0, y0 + yo, VTILE)]
    if xo > 0 and (ay1 == by0 or by1 == ay0):
        yb = ay1 if ay1 == by0 else ay0
        return [(("H", 0, 0), x, yb) for x in range(max(ax0, bx0), min(ax1, bx1), SITE)]
    if xo == 0 and yo == 0:
        return [(("C", 0, 0), ax1 if ax1 == bx0 else ax0, ay1 if ay1 == by0 else ay0)]
    return []


def main():
    argv = sys.argv[1:]
    want, reach = None, os.path.join(HERE, "reach.tsv")
    while argv[:1] == ["--kinds"] and len(argv) > 1:
        want = argv[1].split(",")
        argv = argv[2:]
    if len(argv) < 3 or not argv[1].isdigit() or int(argv[1]) < 1:
        fail("usage: units.py [--kinds K1,K2] OUTDIR SHARDS NAME.gds...")
    out, shards, gds = argv[0], int(argv[1]), argv[2:]
    ly, ours, kit, width, kinds = matrix.load(gds, want)
    islands = list(build_all(kinds, ours, kit, width))
    sh = Shapes(ly, width, ours, reach_table(reach))

    keys = {}                               # key tuple -> id
    places = []                             # (kind, text, our cells, [(key, pair kind, label)])
    for isl in islands:
        isl.units = []                      # (placement index, key, core box, box a, box b)
        boxes = []
        for name, sx, row, nrows, mx, fx in isl.items:
            x0, y0 = sx * SITE, row * R
            bb = sh.bbox[(name, mx, fx)]
            boxes.append(((x0, y0, x0 + width[name] * SITE, y0 + nrows * R), bb.moved(x0, y0)))
        # which item holds each (row, site): the items near a box are found without a scan
        occ = {}
        for i, (name, sx, row, nrows, mx, fx) in enumerate(isl.items):
            for r in range(row, row + nrows):
                for x in range(sx, sx + width[name]):
                    occ[(r, x)] = i

        def items_in(b):
            """Items whose shapes (within omax of their box) may touch box b (dbu)."""
            b = b.enlarged(sh.omax, sh.omax)
            return sorted({occ[(r, x)] for r in range(b.bottom // R, -(-b.top // R))
                           for x in range(b.left // SITE, -(-b.right // SITE)) if (r, x) in occ})

        over = {}

        def over_of(i):
            """The uncovered overhang into or out of item i (0: every overhang is covered)."""
            if i not in over:
                it, o = isl.items[i], 0
                for j in items_in(db.Box(*boxes[i][0])):
                    jt = isl.items[j]
                    dx, dy = jt[1] - it[1], jt[2] - it[2]        # sites, kit rows
                    if j != i and boxes[i][1].overlaps(db.Box(*boxes[j][0])):
                        o = max(o, sh.uncovered((it[0], it[4], it[5]), (jt[0], jt[4], jt[5]), dx, dy))
                    if j != i and boxes[j][1].overlaps(db.Box(*boxes[i][0])):
                        o = max(o, sh.uncovered((jt[0], jt[4], jt[5]), (it[0], it[4], it[5]), -dx, -dy))
                over[i] = o
            return over[i]

        for text, own in isl.places:
            mine = []
            a = own[0]
            for b in own[1:]:
                ia = report.Inst(isl.items[a][0], matrix.ORIENT[tuple(isl.items[a][4:6])],
                                 [v / 1e3 for v in boxes[a][0]], None, None)
                ib = report.Inst(isl.items[b][0], matrix.ORIENT[tuple(isl.items[b][4:6])],
                                 [v / 1e3 for v in boxes[b][0]], None, None)
                pk, label = report.pair_kind(ia, ib)
                for unit, ux, uy in pair_units(boxes[a][0], boxes[b][0]):
                    reachbox = db.Box(ux, uy, ux + (SITE if unit[0] == "H" else 0),
                                      uy + (unit[1] if unit[0] == "V" else 0)).enlarged(sh.wmax, sh.wmax)
                    near = [i for i in items_in(reachbox) if boxes[i][1].touches(reachbox)]
                    # grow the windows by the uncovered overhang of any cell near the unit
                    unit = (unit[0], unit[1], max([over_of(i) for i in near] + [0]), 0, False)
                    at = [(isl.items[i][0], isl.items[i][4], isl.items[i][5],
                           isl.items[i][1] * SITE - ux, isl.items[i][2] * R - uy) for i in near]
                    if sh.small_hole(at, unit):       # a small hole near: key its layers wider
                        unit = unit[:4] + (True,)
                    frags = [sh.fragment(isl.items[i][0], isl.items[i][4], isl.items[i][5], unit,
                                         isl.items[i][1] * SITE - ux, isl.items[i][2] * R - uy) for i in near]
                    if sh.raises.intersection(frags):   # hvtp near: the larger reach of "when"
                        unit = unit[:3] + (1, unit[4])
                        frags = [sh.fragment(isl.items[i][0], isl.items[i][4], isl.items[i][5], unit,
                                             isl.items[i][1] * SITE - ux, isl.items[i][2] * R - uy) for i in near]
                    frags = [f for f in frags if f]
                    k = keys.setdefault((unit, tuple(sorted(frags))), len(keys))
                    mine.append((k, pk, label))
                    # a marker is the unit's when it touches its edge's stretch (grown across
                    # the edge by the farthest window; report.py's box grows by the rule)
                    if unit[0] == "V":
                        core = db.Box(ux - sh.wmax, uy, ux + sh.wmax, uy + unit[1])
                    elif unit[0] == "H":
                        core = db.Box(ux, uy - sh.wmax, ux + SITE, uy + sh.wmax)
                    else:
                        core = db.Box(ux, uy, ux, uy).enlarged(sh.wmax, sh.wmax)
                    isl.units.append((len(places), k, core, boxes[a][0], boxes[b][0]))
            cells = sorted({isl.items[i][0] for i in own if isl.items[i][0] in ours})
            places.append((isl.kind, text, cells, mine))
        isl.keys = {u[1] for u in isl.units}

    # greedy cover: the island holding the most keys not yet held, until every key is held
    heap = [(-len(isl.keys), n) for n, isl in enumerate(islands)]
    heapq.heapify(heap)
    held, reps = set(), []
    while heap and len(held) < len(keys):
        g, n = heapq.heappop(heap)
        gain = len(islands[n].keys - held)
        if gain == 0:
            continue
        if heap and gain < -heap[0][0]:
            heapq.heappush(heap, (-gain, n))
            continue
        reps.append(n)
        held |= islands[n].keys
    if len(held) != len(keys):
        fail("the cover holds %d of %d keys" % (len(held), len(keys)))
    chosen = [islands[n] for n in sorted(reps)]
    counts = matrix.write(ly, chosen, out, shards, width)

    with open(os.path.join(out, "placements.tsv"), "w") as f:
        f.write("# id\tkind\tplacement (flow/abut/matrix.py)\tcells of ours\n")
        for pid, (kind, text, cells, _) in enumerate(places):
            f.write("%d\t%s\t%s\t%s\n" % (pid, kind, text, ",".join(cells)))
    with open(os.path.join(out, "keys.tsv"), "w") as f:
        f.write("# placement id\tkey\tpair kind\tpair (flow/abut/report.py's label)\n")
        for pid, (_, _, _, mine) in enumerate(places):
            for k, pk, label in mine:
                f.write("%d\t%d\t%s\t%s\n" % (pid, k, pk, label))
    with open(os.path.join(out, "units.tsv"), "w") as f:
        f.write("# shard\tkey\tcore x0,y0,x1,y1\tcell a\tcell b   (um, top cell abut_<shard>)\n")
        um = lambda b, x, y: "%.3f,%.3f,%.3f,%.3f" % ((b[0] + x) / 1e3, (b[1] + y) / 1e3, (b[2] + x) / 1e3, (b[3] + y) / 1e3)
        for isl in chosen:
            s, _, x, y = isl.at
            for _, k, core, a, b in isl.units:
                f.write("%d\t%d\t%s\t%s\t%s\n" % (s, k, um((core.left, core.bottom, core.right, core.top), x, y),
                                                  um(a, x, y), um(b, x, y)))
    for kind, _, _, _ in kinds:
        pk = [p for p in places if p[0] == kind]
        ks = {k for p in pk for k, _, _ in p[3]}
        print("ABUT_UNITS: %-10s %5d placements, %5d distinct units, %4d islands checked" % (
            kind, len(pk), len(ks), sum(1 for i in chosen if i.kind == kind)))
    grown = collections.Counter(k[0][2:] for k in keys)
    print("ABUT_UNITS: %d fragments; distinct units by window growth (uncovered overhang um, when-tier, small hole): %s" % (
        len(sh.ids), ", ".join("%.3f,%d,%s: %d" % (o / 1e3, t, h, n) for (o, t, h), n in sorted(grown.items()))))
    print("abut: %d placements, %d distinct units, %d islands checked (of %d)" % (
        len(places), len(keys), len(chosen), len(islands)))
    print("ABUT_UNITS: PASS %d cells, %d kit neighbours, %d placements in %d islands" % (
        len(ours), len(kit), sum(counts.values()), len(chosen)))


def build_all(kinds, ours, kit, width):
    for isl in matrix.build(kinds, ours, kit):
        matrix.fill(isl, width)
        yield isl


if __name__ == "__main__":
    main()
