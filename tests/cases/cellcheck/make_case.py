"""Make one case of the cell-check gates (tests/cases/cellcheck/run.py) from a generated cell.
Never writes its inputs; prints one line saying what it changed; exits 1 when it cannot.

  make_case.py prop  IN.mag OUT.mag NAME VALUE|-    set property NAME (as `string NAME VALUE`)
                                                    or, with -, delete it
  make_case.py bbox  IN.mag OUT.mag DX0 DY0 DX1 DY1 move the FIXED_BBOX corners by D um
                                                    (0.005 um steps, the .mag unit)
  make_case.py shape IN.mag CTX.gds OUT.mag LAYER RULE DELTA
        one rectangle on LAYER (li1 or met1) added to the cell at RULE + DELTA um from an edge
        of the same layer, orthogonally facing it (the edge runs straight RULE + 0.1 um past
        both ends of the shape; nothing of that layer in front of it within RULE + 0.1 um).
        The place is searched in CTX.gds (the cell's test array that flow/klayout/arrays.py
        made of the unchanged cell) so that the neighbours count too; the search depends on
        RULE only, so DELTA = 0 and DELTA = -0.005 give the same shape one grid step apart.
  make_case.py cdl   IN.cdl OUT.cdl DEV PROP FACTOR  PROP (w or l) of device DEV changed so that
        the value netgen compares (the sum over DEV's parallel group for w, netgen's
        `parallel {w add}`; DEV's own l) becomes FACTOR times what it was
  make_case.py model IN.cdl OUT.cdl DEV MODEL        device DEV's model replaced by MODEL
"""
# NOGATE: fails only when a case cannot be made (bad input)
import os
import re
import sys

U = 0.005                       # .mag unit, um
LAYERS = {  # GDS layer, .mag type, width across the gap, length along it (width, area >= the rule's)
    "li1": ((67, 20), "locali", 0.17, 0.40),    # li.1 0.17, li.6 area 0.0561
    "met1": ((68, 20), "metal1", 0.20, 0.50),   # m1.1 0.14, m1.6 area 0.083
}
CLEAR = 0.1                     # the cleared zone around the new shape: RULE + CLEAR


def die(msg):
    print("MAKE_CASE: FAIL " + msg)
    sys.exit(1)


def read(path):
    with open(path) as f:
        return f.read().split("\n")


def write(path, lines):
    with open(path, "w") as f:
        f.write("\n".join(lines))


def prop(src, out, name, value):
    lines = read(src)
    if "<< properties >>" not in lines:
        die("no << properties >> in " + src)
    keep = [l for l in lines if not re.match(r"^string %s( |$)" % re.escape(name), l)]
    if value == "-":
        if len(keep) == len(lines):
            die("%s has no property %s" % (src, name))
        what = "deleted"
    else:
        keep.insert(keep.index("<< properties >>") + 1, "string %s %s" % (name, value))
        what = "set to " + value
    write(out, keep)
    print("MAKE_CASE prop: %s %s" % (name, what))


def units(um):
    v = round(float(um) / U)
    if abs(v * U - float(um)) > 1e-9:
        die("%s um is not on the 0.005 um grid" % um)
    return v


def bbox(src, out, d):
    lines = read(src)
    for k, l in enumerate(lines):
        t = l.split()
        if t[:2] == ["string", "FIXED_BBOX"] and len(t) == 6:
            old = [int(v) for v in t[2:]]
            new = [v + units(x) for v, x in zip(old, d)]
            lines[k] = "string FIXED_BBOX %d %d %d %d" % tuple(new)
            write(out, lines)
            print("MAKE_CASE bbox: FIXED_BBOX %s -> %s (um: %s)"
                  % (old, new, " ".join("%.3f" % (v * U) for v in new)))
            return
    die("no 4-value FIXED_BBOX property in " + src)


def add_rect(lines, layer, r):
    """rect r (.mag units) into section << layer >> (a new section before << labels >> if none)"""
    text = "rect %d %d %d %d" % tuple(r)
    if "<< %s >>" % layer in lines:
        lines.insert(lines.index("<< %s >>" % layer) + 1, text)
        return
    at = next(i for i, l in enumerate(lines) if l in ("<< labels >>", "<< properties >>", "<< end >>"))
    lines[at:at] = ["<< %s >>" % layer, text]


def shape(src, ctx, out, layer, rule, delta):
    import klayout.db as db
    if layer not in LAYERS:
        die("layer %s is not one of %s" % (layer, ", ".join(LAYERS)))
    (ln, dt), magtype, thick, along = LAYERS[layer]
    cell = os.path.splitext(os.path.basename(src))[0]
    cl = db.Layout()
    cl.read(ctx)
    top = cl.top_cell()
    inst = [i for i in top.each_inst() if i.cell.name == cell]
    if len(inst) != 1:
        die("%s: %d instances of %s in its top cell" % (ctx, len(inst), cell))
    tr = inst[0].trans                       # cell -> context
    if tr.rot != 0 or tr.is_mirror():
        die("%s: %s is not placed R0" % (ctx, cell))
    li = cl.find_layer(ln, dt)
    bl = cl.find_layer(235, 4)
    if li is None or bl is None:
        die("%s: no layer %d/%d or no prBoundary" % (ctx, ln, dt))
    R = db.Region(top.begin_shapes_rec(li))
    R.merge()
    bound = inst[0].cell.bbox_per_layer(bl).transformed(tr)
    um = lambda v: int(round(v / cl.dbu))
    s, t, a, c = um(rule), um(thick), um(along), um(rule + CLEAR)
    d = um(delta)
    step = um(0.05)
    # candidates: every edge, both orientations, positions along it; first valid one in a fixed order
    cands = []
    for poly in R.each():
        for e in poly.each_edge():
            if e.dx() and e.dy():
                continue
            if e.dy() == 0:        # horizontal edge at y, spans x
                lo, hi, pos = min(e.x1, e.x2), max(e.x1, e.x2), e.y1
                dirs = ((0, 1), (0, -1))
            else:
                lo, hi, pos = min(e.y1, e.y2), max(e.y1, e.y2), e.x1
                dirs = ((1, 0), (-1, 0))
            for dx, dy in dirs:
                # outside: a thin strip over the edge on this side is not in R
                probe = (db.Box(lo, pos, hi, pos + dy) if dy else db.Box(pos, lo, pos + dx, hi))
                if not (db.Region(probe) - R).merged().area() == probe.area():
                    continue
                x = lo + c
                while x + a + c <= hi:
                    cands.append((pos, lo, x, dx, dy))
                    x += step
    cands.sort(key=lambda k: (abs(k[3]), k[0], k[2], k[3], k[4]))

    def box_at(pos, x, dx, dy, gap):
        if dy:
            y0 = pos + gap if dy > 0 else pos - gap - t
            return db.Box(x, y0, x + a, y0 + t)
        x0 = pos + gap if dx > 0 else pos - gap - t
        return db.Box(x0, x, x0 + t, x + a)

    for pos, lo, x, dx, dy in cands:
        nb = box_at(pos, x, dx, dy, s - um(U))      # the closer of the two shapes decides the search
        if not bound.contains(nb.p1) or not bound.contains(nb.p2):
            continue
        z = nb.enlarged(c, c)
        # in front of the edge line (within the cleared zone) nothing of this layer
        if dy:
            front = db.Box(z.left, pos, z.right, z.top) if dy > 0 else db.Box(z.left, z.bottom, z.right, pos)
            strip = db.Box(x - c, pos - dy * um(U), x + a + c, pos)
        else:
            front = db.Box(pos, z.bottom, z.right, z.top) if dx > 0 else db.Box(z.left, z.bottom, pos, z.top)
            strip = db.Box(pos - dx * um(U), x - c, pos, x + a + c)
        if not (R & db.Region(front)).is_empty():
            continue
        # behind it the edge runs straight across the shape's span and the clearance on both sides
        if not (db.Region(strip) - R).is_empty():
            continue
        new = box_at(pos, x, dx, dy, s + d).transformed(tr.inverted())
        mu = um(U)
        r = [new.left, new.bottom, new.right, new.top]
        if any(v % mu for v in r):
            die("shape %s is off the .mag grid" % new)
        lines = read(src)
        add_rect(lines, magtype, [v // mu for v in r])
        write(out, lines)
        side = {(0, 1): "above", (0, -1): "below", (1, 0): "right of", (-1, 0): "left of"}[(dx, dy)]
        print("MAKE_CASE shape: %s %s in %s, %.3f um %s the edge at %s %.3f"
              % (layer, new.to_dtype(cl.dbu), cell, (s + d) * cl.dbu, side,
                 "y" if dy else "x", (pos - (tr.disp.y if dy else tr.disp.x)) * cl.dbu))
        return
    die("no place for a %s shape at %.3f um from one edge and clear of the rest in %s" % (layer, rule, cell))


def cdl(src, out, dev, p, factor):
    lines = read(src)
    devs = []
    for k, l in enumerate(lines):
        t = l.split()
        if t and t[0][:1] in "Xx" and len(t) >= 6 and not l.startswith("*"):
            kv = dict(w.split("=", 1) for w in t[6:] if "=" in w)
            devs.append((k, t, {q.lower(): v for q, v in kv.items()}))
    me = [x for x in devs if x[1][0] == dev]
    if len(me) != 1:
        die("device %s found %d times in %s" % (dev, len(me), src))
    k, t, kv = me[0]
    if p not in kv:
        die("device %s has no %s= in %s" % (dev, p, src))
    own = float(kv[p])
    if p == "w":
        # netgen merges devices with the same terminals (d/s permutable), model and l; w adds up
        key = lambda t, kv: (t[5], t[2], t[4], frozenset((t[1], t[3])), kv.get("l"))
        group = [x for x in devs if key(x[1], x[2]) == key(t, kv)]
        total = sum(float(x[2]["w"]) for x in group)
    else:
        group, total = [me[0]], own
    new = own + (factor - 1) * total
    if new <= 0:
        die("%s %s would be %g" % (dev, p, new))
    for j, w in enumerate(t):
        if w.lower().startswith(p + "="):
            t[j] = "%s=%.6g" % (w.split("=", 1)[0], new)
    lines[k] = " ".join(t)
    write(out, lines)
    print("MAKE_CASE cdl: %s %s %g -> %.6g (compared value %g -> %.6g, x%s; %d device(s) in parallel)"
          % (dev, p, own, new, total, total - own + new, factor, len(group)))


def model(src, out, dev, name):
    lines = read(src)
    hit = [k for k, l in enumerate(lines) if l.split()[:1] == [dev]]
    if len(hit) != 1:
        die("device %s found %d times in %s" % (dev, len(hit), src))
    t = lines[hit[0]].split()
    old, t[5] = t[5], name
    if old == name:
        die("%s is already %s" % (dev, name))
    lines[hit[0]] = " ".join(t)
    write(out, lines)
    print("MAKE_CASE model: %s %s -> %s" % (dev, old, name))


def main():
    a = sys.argv[1:]
    n_in = 2 if a[:1] == ["shape"] else 1          # inputs before the output
    if len(a) > n_in + 1 and os.path.abspath(a[n_in + 1]) in [os.path.abspath(p) for p in a[1:n_in + 1]]:
        die("output would overwrite an input")
    if a[:1] == ["prop"] and len(a) == 5:
        prop(*a[1:])
    elif a[:1] == ["bbox"] and len(a) == 7:
        bbox(a[1], a[2], a[3:7])
    elif a[:1] == ["shape"] and len(a) == 7:
        shape(a[1], a[2], a[3], a[4], float(a[5]), float(a[6]))
    elif a[:1] == ["cdl"] and len(a) == 6:
        cdl(a[1], a[2], a[3], a[4].lower(), float(a[5]))
    elif a[:1] == ["model"] and len(a) == 5:
        model(*a[1:])
    else:
        die("bad arguments: " + " ".join(a) + "\n" + __doc__)


main()
