"""One extra shape beside a shape of the routed block: at a rule's value and one grid step inside it.

  python3 tests/cases/block/extra_shape.py IN.gds TOP OUTDIR NAME REF BOX SPACE WIDTH LENGTH

REF and BOX are GDS layers "layer/datatype" (the shape on REF it is placed beside; the layer the
extra box is drawn on), SPACE the rule's spacing in um, WIDTH x LENGTH the box (um).
Writes OUTDIR/NAME_pass.gds (the box SPACE from the REF shape: the rule holds) and
OUTDIR/NAME_fail.gds (the same box 0.005 um, one grid step, closer: the rule is broken by one
step) and prints "BOX pass|fail x0 y0 x1 y1" in um (TOP's frame, which is the DEF's).
The place is chosen, the same way every run, as the first edge of a REF polygon (by its lower
left corner) with room for the box: nothing else on REF within SPACE + 1 um of the box, nothing on
BOX (when it differs from REF) within 1 um, and the REF polygon itself nowhere closer than SPACE.
Exit 1 when no edge has room.
NOGATE: it makes cases; it fails only when it cannot (no room, bad input).
"""
import os
import sys
import klayout.db as db

GRID = 0.005
MARGIN = 1.0


def layer(s):
    l, d = s.split("/")
    return int(l), int(d)


def main():
    if len(sys.argv) != 10:
        sys.exit(__doc__.strip().splitlines()[2])
    gds, top, outdir, name, ref_l, box_l = sys.argv[1:7]
    space, width, length = (float(v) for v in sys.argv[7:10])
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        sys.exit("extra_shape: no cell %s in %s" % (top, gds))
    dbu = ly.dbu
    um = lambda v: int(round(v / dbu))
    S, W, L, M, G = um(space), um(width), um(length), um(MARGIN), um(GRID)
    ref = db.Region(cell.begin_shapes_rec(ly.layer(*layer(ref_l))))
    ref.merge()
    same = layer(ref_l) == layer(box_l)
    other = db.Region() if same else db.Region(cell.begin_shapes_rec(ly.layer(*layer(box_l))))
    area = cell.bbox().enlarged(-M, -M)

    def boxes(e):
        """the box beside edge e on both sides, centred on it: (box, unit step toward the edge)"""
        x1, y1, x2, y2 = e.p1.x, e.p1.y, e.p2.x, e.p2.y
        if x1 == x2 and abs(y2 - y1) >= L:
            ym = (y1 + y2) // 2 // G * G
            yield db.Box(x1 + S, ym - L // 2, x1 + S + W, ym + L // 2), (-1, 0)
            yield db.Box(x1 - S - W, ym - L // 2, x1 - S, ym + L // 2), (1, 0)
        elif y1 == y2 and abs(x2 - x1) >= L:
            xm = (x1 + x2) // 2 // G * G
            yield db.Box(xm - L // 2, y1 + S, xm + L // 2, y1 + S + W), (0, -1)
            yield db.Box(xm - L // 2, y1 - S - W, xm + L // 2, y1 - S), (0, 1)

    polys = sorted(ref.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    for p in polys:
        me = db.Region(p)
        rest = ref - me
        for e in p.each_edge():
            for b, (dx, dy) in boxes(e):
                if not area.contains(b.p1) or not area.contains(b.p2):
                    continue
                if not (me & db.Region(b.enlarged(S - 1, S - 1))).is_empty():
                    continue          # the polygon comes closer than SPACE elsewhere
                if not (rest & db.Region(b.enlarged(S + M, S + M))).is_empty():
                    continue
                if not same and not (other & db.Region(b.enlarged(M, M))).is_empty():
                    continue
                write(ly, cell, gds, outdir, name, box_l, {"pass": b, "fail": b.moved(dx * G, dy * G)})
                return 0
    print("extra_shape: no %s edge of %s has room for a %gx%g box at %g um" % (ref_l, top, width, length, space))
    return 1


def write(ly, cell, gds, outdir, name, box_l, cases):
    os.makedirs(outdir, exist_ok=True)
    li = ly.layer(*layer(box_l))
    for case, b in cases.items():
        shape = cell.shapes(li).insert(b)
        ly.write(os.path.join(outdir, "%s_%s.gds" % (name, case)))
        cell.shapes(li).erase(shape)
        print("BOX %s %.3f %.3f %.3f %.3f" % (case, b.left * ly.dbu, b.bottom * ly.dbu,
                                              b.right * ly.dbu, b.top * ly.dbu))


sys.exit(main())
