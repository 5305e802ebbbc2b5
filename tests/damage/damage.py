"""A deliberate test bug maker: one damaged copy of a cell view (a planted fault), for the damage
suite (tests/damage/run.sh). Never writes to the input files. A CDL copy starts with a `*` line and a
LEF copy with a `#` line saying it is a deliberate test bug and what was changed (a .mag copy has no
comment syntax: the suite's case table says it).

  damage.py spacing   IN.mag IN.gds OUT.mag        li1 edge moved to 0.12 um from another net (li.3: 0.17)
  damage.py nocontact IN.mag IN.gds OUT.mag        the only licon of a source/drain node removed
  damage.py cdl-net   IN.cdl OUT.cdl DEV TERM NET   terminal TERM (d|g|s|b) of device DEV moved to NET
  damage.py cdl-swap  IN.cdl OUT.cdl NET1 NET2      NET1 and NET2 exchanged in every device line
  damage.py lefpin    IN.lef OUT.lef PIN DX DY      every RECT of PIN moved by (DX, DY) um

IN.gds is the GDS Magic streams from IN.mag (flow/magic/gds.tcl); it is used only
to find nets (flow/klayout/lefcheck.py trace) -- the damage is made in the .mag.
Prints one line saying what was changed; exits 1 if the damage cannot be made.
"""
# NOGATE: fails only when a damage cannot be made (bad input)
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../flow/klayout"))

U = 5            # .mag unit (magscale 1 2) in nm
LI_SPACE = 170   # li.3, nm
CUT_GAP = 120    # gap left by the spacing damage, nm


def die(msg):
    print("DAMAGE: FAIL " + msg)
    sys.exit(1)


def read_mag(path):
    """-> list of lines; section(lines, name) gives indices of its rect lines"""
    with open(path) as f:
        return f.read().split("\n")


def rects(lines, layer):
    """-> [(index, [x1, y1, x2, y2])] of the rect lines in section << layer >>"""
    out, cur = [], None
    for i, l in enumerate(lines):
        m = re.match(r"^<< (\S+) >>$", l)
        if m:
            cur = m.group(1)
        elif cur == layer and l.startswith("rect "):
            out.append((i, [int(v) for v in l.split()[1:5]]))
    return out


def add_rect(lines, layer, r):
    """append rect r to section layer (create it before << labels >> if missing)"""
    text = "rect %d %d %d %d" % tuple(r)
    idx = [i for i, l in enumerate(lines) if l == "<< %s >>" % layer]
    if idx:
        lines.insert(idx[0] + 1, text)
        return
    at = next(i for i, l in enumerate(lines) if l in ("<< labels >>", "<< properties >>", "<< end >>"))
    lines[at:at] = ["<< %s >>" % layer, text]


def load_gds(gds, mag):
    import klayout.db as db
    from lefcheck import trace
    cell = os.path.splitext(os.path.basename(mag))[0]
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        die("no cell %s in %s" % (cell, gds))
    l2n, circ, L = trace(ly, top)
    return db, l2n, circ, L


def spacing(mag, gds, out):
    db, l2n, circ, L = load_gds(gds, mag)
    # li1 polygons with the id of their net
    polys = []
    for net in circ.each_net():
        r = l2n.shapes_of_net(net, L["li1"], True)
        if not r.is_empty():
            polys.append((net.cluster_id, net.expanded_name(), r))
    lines = read_mag(mag)
    best = None
    for i, r in rects(lines, "locali"):
        box = db.Box(*(v * U for v in r))
        own = [(c, n) for c, n, p in polys if not p.interacting(db.Region(box)).is_empty()]
        if not own:
            continue
        cid, name = own[0]
        # each direction: strip out from this edge over the rect's span
        for d, strip in (("+x", db.Box(box.right, box.bottom, box.right + 500, box.top)),
                         ("-x", db.Box(box.left - 500, box.bottom, box.left, box.top)),
                         ("+y", db.Box(box.left, box.top, box.right, box.top + 500)),
                         ("-y", db.Box(box.left, box.bottom - 500, box.right, box.bottom))):
            for c, n, p in polys:
                if c == cid:
                    continue
                hit = p & db.Region(strip)
                if hit.is_empty():
                    continue
                hb = hit.bbox()
                g = {"+x": hb.left - box.right, "-x": box.left - hb.right,
                     "+y": hb.bottom - box.top, "-y": box.bottom - hb.top}[d]
                if g >= LI_SPACE and (best is None or g < best[0]):
                    best = (g, i, r, d, name, n)
    if best is None:
        die("no li1 rectangle facing another net within 0.5 um in " + mag)
    g, i, r, d, a, b = best
    e = (g - CUT_GAP) // U
    r2 = list(r)
    k = {"+x": 2, "-x": 0, "+y": 3, "-y": 1}[d]
    r2[k] += e if d[0] == "+" else -e
    lines[i] = "rect %d %d %d %d" % tuple(r2)
    with open(out, "w") as f:
        f.write("\n".join(lines))
    print("DAMAGE spacing: li1 rect %s (net %s) edge %s moved %.3f um: gap to net %s %.3f -> %.3f um"
          % (r, a, d, e * U / 1000, b, g / 1000, (g - e * U) / 1000))


def nocontact(mag, gds, out):
    db, l2n, circ, L = load_gds(gds, mag)
    licon = L["licon"].dup()
    sd = L["sd"].merged()
    lines = read_mag(mag)
    # contact tiles of the .mag that make source/drain licons, with their lower layer
    tiles = []
    for ctype, lower in (("ndiffc", "ndiff"), ("pdiffc", "pdiff")):
        for i, r in rects(lines, ctype):
            tiles.append((i, r, ctype, lower))
    for node in sd.each():
        cuts = licon & db.Region(node)
        if cuts.count() != 1:
            continue
        cut = next(cuts.each()).bbox()
        # the contact must matter: its net reaches another source/drain node or a gate (a node
        # between two series gates that connects nothing else needs no contact at all)
        net = l2n.probe_net(L["licon"], cut.center())
        if net is None:
            continue
        others = l2n.shapes_of_net(net, L["sd"], True).merged() - db.Region(node)
        if others.is_empty() and l2n.shapes_of_net(net, L["poly"], True).is_empty():
            continue
        hit = [t for t in tiles if db.Box(*(v * U for v in t[1])).overlaps(cut)]
        if len(hit) != 1:
            continue
        i, r, ctype, lower = hit[0]
        # the licon goes; the diffusion and the li1 over it stay
        del lines[i]
        add_rect(lines, lower, r)
        add_rect(lines, "locali", r)
        with open(out, "w") as f:
            f.write("\n".join(lines))
        print("DAMAGE nocontact: %s %s (only contact of node %s) -> %s + locali"
              % (ctype, r, node.bbox().to_dtype(0.001), lower))
        return
    die("no source/drain node with exactly one contact that joins it to the rest of its net in " + mag)


def cdl_net(src, out, dev, term, net):
    pos = {"d": 1, "g": 2, "s": 3, "b": 4}[term]
    lines, done = open(src).read().split("\n"), 0
    for k, l in enumerate(lines):
        t = l.split()
        if t and t[0] == dev:
            old = t[pos]
            t[pos] = net
            lines[k] = " ".join(t)
            done += 1
    if done != 1:
        die("device %s found %d times in %s" % (dev, done, src))
    lines.insert(0, "* a deliberate test bug (tests/damage/damage.py): terminal %s of %s moved from %s to %s" % (term, dev, old, net))
    open(out, "w").write("\n".join(lines))
    print("DAMAGE cdl-net: %s %s %s -> %s" % (dev, term, old, net))


def cdl_swap(src, out, a, b):
    lines, n = open(src).read().split("\n"), 0
    for k, l in enumerate(lines):
        t = l.split()
        if t and t[0][:1] in "XxMm" and not l.startswith("*"):
            for j in range(1, 5):
                if t[j] in (a, b):
                    t[j] = b if t[j] == a else a
                    n += 1
            lines[k] = " ".join(t)
    if n == 0:
        die("nets %s/%s not in any device line of %s" % (a, b, src))
    lines.insert(0, "* a deliberate test bug (tests/damage/damage.py): nets %s and %s exchanged on every device" % (a, b))
    open(out, "w").write("\n".join(lines))
    print("DAMAGE cdl-swap: %s <-> %s on %d device terminals" % (a, b, n))


def lefpin(src, out, pin, dx, dy):
    lines, cur, n = open(src).read().split("\n"), None, 0
    for k, l in enumerate(lines):
        t = l.split()
        if t[:1] == ["PIN"]:
            cur = t[1]
        elif t[:1] == ["END"] and len(t) > 1 and t[1] == cur:
            cur = None
        elif t[:1] == ["RECT"] and cur == pin:
            v = [float(x) for x in t[1:5]]
            v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
            lines[k] = l[:len(l) - len(l.lstrip())] + "RECT %.3f %.3f %.3f %.3f ;" % tuple(v)
            n += 1
    if n == 0:
        die("pin %s has no RECT in %s" % (pin, src))
    lines.insert(0, "# a deliberate test bug (tests/damage/damage.py): every RECT of pin %s moved by (%g, %g) um" % (pin, dx, dy))
    open(out, "w").write("\n".join(lines))
    print("DAMAGE lefpin: %d RECTs of pin %s moved by (%g, %g) um" % (n, pin, dx, dy))


def main():
    a = sys.argv[1:]
    if not a:
        die(__doc__)
    for p in a[1:3]:
        if os.path.abspath(p) == os.path.abspath(a[-1]) and a[0] in ("spacing", "nocontact"):
            die("output would overwrite an input")
    if a[0] == "spacing" and len(a) == 4:
        spacing(*a[1:])
    elif a[0] == "nocontact" and len(a) == 4:
        nocontact(*a[1:])
    elif a[0] == "cdl-net" and len(a) == 6:
        cdl_net(*a[1:])
    elif a[0] == "cdl-swap" and len(a) == 5:
        cdl_swap(*a[1:])
    elif a[0] == "lefpin" and len(a) == 6:
        lefpin(a[1], a[2], a[3], float(a[4]), float(a[5]))
    else:
        die("bad arguments: " + " ".join(a))


main()
