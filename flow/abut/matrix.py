"""Abutment matrix: our cells against each other and against kit cells, in every relative position
a placed block allows, merged in KLayout from each cell's own GDS the way def2stream merges a block
(never through a Magic parent cell: Magic fills implant and LVTN gaps in a parent).

  python3 flow/abut/matrix.py [--kinds K1,K2] OUTDIR SHARDS NAME.gds...

NAME.gds: each cell of ours, written by flow/magic/gds.tcl (top cell NAME). Writes
OUTDIR/abut_<i>.gds (top cell abut_<i>, i = 0..SHARDS-1, so the decks can run in parallel) and
OUTDIR/islands.tsv: one line per placement with its shard, island, kind, the island's boundary,
the boundaries of the placement's own cells (um) and the cells with their orientations, which
flow/abut/report.py uses to tell a placement's own failures from those at row-end taps and fill.
--kinds: only these kinds of flow/abut/positions.tsv (default: all).

Each placement sits in its own island: kit tap columns at both ends of every row (Magic's nwell.4
and latch-up LU.2/LU.3 then hold, as in a block), kit fill in every free site, islands 3 um apart
(nwell spacing 1.27 um is the farthest-reaching rule besides latch-up). The two kit kinds put K
above and below A in one island: the two meet A's edges 5.44 um apart, out of each other's reach.

Symmetry (a whole arrangement mirrored is the same DRC problem, so each congruence class is
generated once). X: mirror about a horizontal line, Y: about a vertical line. Every double row
spans a kit R0 row and a kit MX row, and a tap column is symmetric under X, so:
  lr        A|B and its Y image B'|A' (both flipped) are one class. An MX row is the X image of
            an R0 row, so only R0 rows are built; A, B in N and FN.
  lr_kit    K right of A, A in N and FN (K left of A is the Y image); K N/FN below, S/FS above.
  stack_*   A below, B above, B.left = A.left + dx. X swaps A and B (dx -> -dx), Y flips both
            (dx -> wA - wB - dx, i.e. right edges aligned for dx = 0): the four images are one
            class. With every ordered pair and dx in {0, 1} this covers left and right edges
            aligned and staggered by one site either way.
  diag_*    B above-right of A; above-left is the Y image (both flipped). X then Y turns
            (A, B) into (B flipped, A flipped): one class.
  stack_kit, diag_kit  A in N/FN in an R0 double row; A in an MX row is the X image (its top
            and bottom halves swap, K below becomes K above). stack_kit: a row of K over all of A
            from A.left + dx (K meets A's edge at every x); the row from A.right is the Y image.
            diag_kit: K above-right; above-left is the Y image.
"""
import os
import sys
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.dirname(os.path.abspath(__file__))
KITGDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILLS = ["sky130_fd_sc_hd__fill_%d" % n for n in (8, 4, 2, 1)]
GAP = 3000        # dbu (1 nm) between island boundaries
ORIENT = {(False, False): "N", (False, True): "FN", (True, False): "FS", (True, True): "S"}


def fail(msg):
    # GATE: abut_input_refused: an input the matrix cannot be built from (a missing GDS, a cell GDS
    # without prBoundary or with a wrong one, no kit cell) fails in one line naming it
    print("ABUT_MATRIX: FAIL " + msg)
    sys.exit(1)


def template(key):
    with open(os.path.join(ROOT, "tech/sky130A/template.tsv")) as f:
        for line in f:
            p = line.rstrip("\n").split("\t")
            if p[0] == key:
                return float(p[1])
    fail("no %s in tech/sky130A/template.tsv" % key)


SITE = int(round(template("site_w") * 1000))
H = int(round(template("cell_h") * 1000))   # double row
R = H // 2                                  # kit row


def table(path):
    rows = []
    with open(path) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                rows.append(line.rstrip("\n").split("\t"))
    return rows


class Island:
    """rows: kit-row orientations bottom to top; items: (name, x_site, row, nrows, mx, fx)."""

    def __init__(self, kind, width, rows):
        self.kind, self.width, self.rows = kind, width, rows
        self.items, self.places = [], []   # places: (text, indexes of its cells in items)

    def put(self, name, x, row, nrows, mx, fx):
        self.items.append((name, x, row, nrows, mx, fx))
        return "%s %s" % (name, ORIENT[(mx, fx)])


def pairs(first, second):
    """(a, flipped a, b, flipped b) for every a of first and b of second, each unflipped and flipped."""
    for a in first:
        for fa in (False, True):
            for b in second:
                for fb in (False, True):
                    yield a, fa, b, fb


def build(kinds, ours, kit):
    """Yield the islands of each kind (see the module comment for the classes)."""
    F = (False, True)
    C = sorted(ours)
    for kind, _, offs, _ in kinds:
        dxs = [0] if offs == "-" else [int(v) for v in offs.split(",")]
        seen = set()

        def first(key, *images):
            c = min((key,) + images)
            if c in seen:
                return False
            seen.add(c)
            return True

        if kind == "lr":
            for a, fa, b, fb in pairs(C, C):
                if not first((a, fa, b, fb), (b, not fb, a, not fa)):
                    continue
                wa, wb = ours[a], ours[b]
                isl = Island(kind, wa + wb + 2, ["R0", "MX"])
                t = isl.put(a, 1, 0, 2, False, fa) + " | " + isl.put(b, 1 + wa, 0, 2, False, fb)
                isl.places.append((t, [0, 1]))
                yield isl
        elif kind == "lr_kit":
            for a, fa, k, fb in pairs(C, kit):
                for ft in F:
                    wa, wk = ours[a], kit[k]
                    isl = Island(kind, wa + wk + 2, ["R0", "MX"])
                    t = "%s | %s / %s" % (isl.put(a, 1, 0, 2, False, fa),
                                          isl.put(k, 1 + wa, 0, 1, False, fb),
                                          isl.put(k, 1 + wa, 1, 1, True, ft))
                    isl.places.append((t, [0, 1, 2]))
                    yield isl
        elif kind in ("stack_top", "stack_bot"):
            low_mx = kind == "stack_bot"          # lower row MX: bottom halves face
            for dx in dxs:
                for a, fa, b, fb in pairs(C, C):
                    wa, wb = ours[a], ours[b]
                    if not first((a, fa, b, fb, dx), (b, fb, a, fa, -dx),
                                 (a, not fa, b, not fb, wa - wb - dx),
                                 (b, not fb, a, not fa, wb - wa + dx)):
                        continue
                    x0 = 1 + max(0, -dx)
                    isl = Island(kind, 2 + max(wa, dx + wb) - min(0, dx), ["R0", "MX"] * 2)
                    t = "%s / above: %s dx=%d" % (isl.put(a, x0, 0, 2, low_mx, fa),
                                                  isl.put(b, x0 + dx, 2, 2, not low_mx, fb), dx)
                    isl.places.append((t, [0, 1]))
                    yield isl
        elif kind in ("diag_top", "diag_bot"):
            low_mx = kind == "diag_bot"
            for a, fa, b, fb in pairs(C, C):
                if not first((a, fa, b, fb), (b, not fb, a, not fa)):
                    continue
                wa, wb = ours[a], ours[b]
                isl = Island(kind, wa + wb + 2, ["R0", "MX"] * 2)
                t = "%s / above-right: %s" % (isl.put(a, 1, 0, 2, low_mx, fa),
                                              isl.put(b, 1 + wa, 2, 2, not low_mx, fb))
                isl.places.append((t, [0, 1]))
                yield isl
        elif kind == "stack_kit":
            # a row of K from A.left + dx over all of A (the last K may pass A's right edge), so
            # K meets every part of A's edge; fill over A's first dx sites
            for dx in dxs:
                for a, fa, k, fk in pairs(C, kit):
                    wa, wk = ours[a], kit[k]
                    if dx and dx >= wk:   # K at the same x relative to A as from dx - wK
                        continue
                    xs = list(range(1 + dx, 1 + wa, wk))     # sites; A spans 1 .. wa
                    isl = Island(kind, max(1 + wa, xs[-1] + wk) + 1, ["MX", "R0", "MX", "R0"])
                    ta = isl.put(a, 1, 1, 2, False, fa)
                    for row, mx, where in ((3, False, "above"), (0, True, "below")):
                        own = [0] + [len(isl.items) + i for i in range(len(xs))]
                        tk = [isl.put(k, x, row, 1, mx, fk) for x in xs][0]
                        isl.places.append(("%s / %s dx=%d: row of %d %s" % (ta, where, dx, len(xs), tk), own))
                    yield isl
        elif kind == "diag_kit":
            for a, fa, k, fk in pairs(C, kit):
                wa, wk = ours[a], kit[k]
                isl = Island(kind, 2 + wa + wk, ["MX", "R0", "MX", "R0"])
                ta = isl.put(a, 1, 1, 2, False, fa)
                isl.places.append(("%s / above-right: %s" % (ta, isl.put(k, 1 + wa, 3, 1, False, fk)), [0, 1]))
                isl.places.append(("%s / below-right: %s" % (ta, isl.put(k, 1 + wa, 0, 1, True, fk)), [0, 2]))
                yield isl
        else:
            fail("unknown kind %s in positions.tsv" % kind)


def fill(isl, width):
    """Kit tap at both ends of every kit row; the free sites between take the widest kit fill
    that fits (FILLS, widest first: fewer instances, the same edges as fill_1)."""
    used = set()
    for name, x, row, nrows, mx, fx in isl.items:
        for r in range(row, row + nrows):
            for s in range(x, x + width[name]):
                if (r, s) in used or s <= 0 or s >= isl.width - 1:
                    fail("island %s: %s overlaps at row %d site %d" % (isl.kind, name, r, s))
                used.add((r, s))
    for r, orient in enumerate(isl.rows):
        mx = orient == "MX"
        isl.items += [(TAP, 0, r, 1, mx, False), (TAP, isl.width - 1, r, 1, mx, False)]
        s = 1
        while s < isl.width - 1:
            if (r, s) in used:
                s += 1
                continue
            run = 0
            while s + run < isl.width - 1 and (r, s + run) not in used:
                run += 1
            f = next(f for f in FILLS if width[f] <= run)
            isl.items.append((f, s, r, 1, mx, False))
            s += width[f]


def load(gds, want=None):
    """Read our cells' GDS and the kit cells into one layout. Returns (layout, our widths, kit
    neighbour widths, every cell's width in sites, the kinds of positions.tsv to build)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT not set")
    kinds = table(os.path.join(HERE, "positions.tsv"))
    if want:
        bad = [k for k in want if k not in [r[0] for r in kinds]]
        if bad:
            fail("unknown kinds %s" % bad)
        kinds = [r for r in kinds if r[0] in want]
    kitnames = [r[0] for r in table(os.path.join(HERE, "kit_neighbours.list"))]

    ly = db.Layout()
    ly.dbu = 0.001
    ours = {}
    for f in gds:
        name = os.path.basename(f)[:-4]
        if not f.endswith(".gds") or not os.path.isfile(f):
            fail("missing " + f)
        ly.read(f)
        c = ly.cell(name)
        if c is None:
            fail("no cell %s in %s" % (name, f))
        bl = ly.find_layer(235, 4)          # prBoundary, from FIXED_BBOX
        bb = c.bbox_per_layer(bl) if bl is not None else db.Box()
        if bb.empty():
            fail("%s: no prBoundary (235/4) in %s" % (name, f))
        if bb.left != 0 or bb.bottom != 0 or bb.height() != H or bb.width() % SITE:
            fail("%s boundary %s: expected (0,0) origin, height %d, width k*%d" % (name, bb, H, SITE))
        ours[name] = bb.width() // SITE
    kly = db.Layout()
    kly.read(os.path.join(pdk, KITGDS))
    width = dict(ours)                      # in sites
    sc = kly.find_layer(81, 4)              # areaid.sc: the kit cell's boundary
    for name in set(kitnames + [TAP] + FILLS):
        kc = kly.cell(name)
        if kc is None:
            fail("no %s in the kit GDS" % name)
        bb = kc.bbox_per_layer(sc)
        if bb.left != 0 or bb.bottom != 0 or bb.height() != R or bb.width() % SITE:
            fail("kit %s areaid.sc %s: expected (0,0) origin, height %d" % (name, bb, R))
        if ly.cell(name) is not None:
            fail("kit cell %s has the name of one of our cells" % name)
        ly.create_cell(name).copy_tree(kc)
        width[name] = bb.width() // SITE
    kit = {k: width[k] for k in kitnames}
    return ly, ours, kit, width, kinds


TRANS = {(False, False): db.Trans.R0, (False, True): db.Trans.M90,
         (True, False): db.Trans.M0, (True, True): db.Trans.R180}


def write(ly, islands, out, shards, width):
    """Islands into SHARDS GDS files (round robin keeps each kind spread over all shards; shelf
    packing within a shard) and OUT/islands.tsv. Returns placements per kind."""
    shards = min(shards, len(islands))
    os.makedirs(out, exist_ok=True)
    tsv = open(os.path.join(out, "islands.tsv.tmp"), "w")
    tsv.write("# shard\tisland\tkind\tx0\ty0\tx1\ty1\tcells (x0,y0,x1,y1;...)\tplacement   (um, top cell abut_<shard>)\n")
    counts = {}
    for s in range(shards):
        mine = islands[s::shards]
        top = ly.create_cell("abut_%d" % s)
        area = sum((i.width * SITE + GAP) * (len(i.rows) * R + GAP) for i in mine)
        shelf_w = max(int(area ** 0.5), max(i.width * SITE for i in mine))
        x = y = shelf_h = 0
        for n, isl in enumerate(sorted(mine, key=lambda i: len(i.rows))):
            w, h = isl.width * SITE, len(isl.rows) * R
            if x and x + w > shelf_w:
                x, y, shelf_h = 0, y + shelf_h + GAP, 0
            isl.at = (s, n, x, y)           # where the island went (units.py maps its units)
            for name, sx, row, nrows, mx, fx in isl.items:
                c = ly.cell(name)
                cw, ch = width[name] * SITE, nrows * R
                px, py = x + sx * SITE, y + row * R
                top.insert(db.CellInstArray(c.cell_index(),
                                            db.Trans(TRANS[(mx, fx)], px + (cw if fx else 0), py + (ch if mx else 0))))
            for text, own in isl.places:
                boxes = []
                for i in own:
                    name, sx, row, nrows = isl.items[i][:4]
                    boxes.append("%.3f,%.3f,%.3f,%.3f" % ((x + sx * SITE) / 1e3, (y + row * R) / 1e3,
                                                          (x + (sx + width[name]) * SITE) / 1e3,
                                                          (y + (row + nrows) * R) / 1e3))
                tsv.write("%d\t%d\t%s\t%.3f\t%.3f\t%.3f\t%.3f\t%s\t%s\n" % (
                    s, n, isl.kind, x / 1e3, y / 1e3, (x + w) / 1e3, (y + h) / 1e3, ";".join(boxes), text))
                counts[isl.kind] = counts.get(isl.kind, 0) + 1
            x += w + GAP
            shelf_h = max(shelf_h, h)
        path = os.path.join(out, "abut_%d.gds" % s)
        top.write(path)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail("no output " + path)
        print("ABUT_MATRIX: wrote %s (%d islands, %s um)" % (path, len(mine), top.bbox().to_dtype(ly.dbu)))
    tsv.close()
    os.replace(os.path.join(out, "islands.tsv.tmp"), os.path.join(out, "islands.tsv"))
    return counts


def main():
    argv = sys.argv[1:]
    want = None
    if argv[:1] == ["--kinds"] and len(argv) > 1:
        want, argv = argv[1].split(","), argv[2:]
    if len(argv) < 3 or not argv[1].isdigit() or int(argv[1]) < 1:
        fail("usage: matrix.py [--kinds K1,K2] OUTDIR SHARDS NAME.gds...")
    out, shards, gds = argv[0], int(argv[1]), argv[2:]
    ly, ours, kit, width, kinds = load(gds, want)
    islands = list(build(kinds, ours, kit))
    if not islands:
        fail("no placements")
    for isl in islands:
        fill(isl, width)
    counts = write(ly, islands, out, shards, width)
    for k, _, _, _ in kinds:
        print("ABUT_MATRIX: %-10s %5d placements" % (k, counts.get(k, 0)))
    print("ABUT_MATRIX: PASS %d cells, %d kit neighbours, %d placements in %d islands" % (
        len(ours), len(kit), sum(counts.values()), len(islands)))


if __name__ == "__main__":
    main()
