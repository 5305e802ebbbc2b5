"""Copy a cell's .mag with one edge feature moved, for the abutment matrix test. Never writes IN.mag.

  python3 tests/damage/abut_damage.py IN.mag OUT.mag band [lvtn_bot=UM] [lvtn_side_top=UM]
  python3 tests/damage/abut_damage.py IN.mag OUT.mag poly_end UM
  python3 tests/damage/abut_damage.py IN.mag OUT.mag cut TYPE UM [MARGIN]

band: the lvtn band (MASKHINTS_LVTN). As tech/sky130A/template.tsv draws it, W the cell width
  (FIXED_BBOX), H = cell_h:
    full width  lvtn_bot .. lvtn_side_top
    x lvtn_inset .. W - lvtn_inset:  lvtn_side_top .. lvtn_top   (over the gates)
  and its mirror about H/2 in the top half. IN.mag's band must be exactly that (as a set of
  rectangles) -- otherwise "just past the limit" would not mean what the test says -- and OUT.mag
  gets the band with the given values instead of the template's (lvtn_bot=0 lvtn_side_top=1.07
  gives the bands to the VGND edge that release 1 had).
poly_end: the poly rectangle nearest the bottom VGND edge gets its bottom at UM from that edge
  (a poly end a neighbour across the rail meets; Magic and KLayout both check poly.2).
cut: the longest rectangle of the .mag type TYPE (poly, locali, ...) lying wholly MARGIN um
  (default 1.51: nwell's reach 1.27 plus the rails' 0.24 overhang, flow/abut/reach.tsv) or more
  inside every edge is cut across its middle, leaving a gap of UM: a spacing error in the cell's
  interior, beyond every layer's reach of its edges (no unit key sees it; the per-cell check must).
Values in um, written in .mag units of 0.005 um. Prints what changed; exits 1 when the input is
not as expected or nothing changed.
"""
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")
U = 0.005


def die(msg):
    # NOGATE: fails only when the input is not as expected (the case cannot be made)
    print("ABUT_DAMAGE: FAIL " + msg)
    sys.exit(1)


def template():
    t = {}
    with open(os.path.join(ROOT, "tech/sky130A/template.tsv")) as f:
        for line in f:
            p = line.rstrip("\n").split("\t")
            if len(p) >= 2 and not p[0].startswith("#"):
                t[p[0]] = p[1]
    return t


def units(um, what):
    v = round(float(um) / U)
    if abs(v * U - float(um)) > 1e-9:
        die("%s = %s um is not on the 0.005 um grid" % (what, um))
    return v


def band_rects(w, h, bot, side, inset, top):
    """Set of rectangles (x0, y0, x1, y1) in .mag units; empty ones dropped."""
    r = [(0, bot, w, side), (inset, side, w - inset, top)]
    r += [(x0, h - y1, x1, h - y0) for x0, y0, x1, y1 in r]
    return {b for b in r if b[2] > b[0] and b[3] > b[1]}


def band(lines, w, h, args):
    t = template()
    val = {k: t.get(k) for k in ("lvtn_bot", "lvtn_side_top", "lvtn_inset", "lvtn_top")}
    if None in val.values():
        die("template.tsv lacks one of %s" % ", ".join(val))
    new = dict(val)
    for a in args:
        k, _, v = a.partition("=")
        if k not in ("lvtn_bot", "lvtn_side_top"):
            die("unknown band value " + a)
        new[k] = v
    li = [i for i, l in enumerate(lines) if l.startswith("string MASKHINTS_LVTN ")]
    if len(li) != 1:
        die("need one MASKHINTS_LVTN line")
    v = list(map(int, lines[li[0]].split()[2:]))
    have = {tuple(v[i:i + 4]) for i in range(0, len(v) - len(v) % 4, 4)}
    mk = lambda d: band_rects(w, h, *(units(d[k], k) for k in ("lvtn_bot", "lvtn_side_top", "lvtn_inset", "lvtn_top")))
    if have != mk(val) or len(v) % 4:
        die("MASKHINTS_LVTN %s is not the template's band %s" % (sorted(have), sorted(mk(val))))
    want = mk(new)
    if want == have:
        die("no change: give lvtn_bot= or lvtn_side_top= different from the template")
    lines[li[0]] = "string MASKHINTS_LVTN " + " ".join("%d %d %d %d" % b for b in sorted(want))
    return lines[li[0]]


def poly_end(lines, um):
    sec, best = None, None
    for i, l in enumerate(lines):
        m = re.match(r"^<< (\S+) >>$", l)
        if m:
            sec = m.group(1)
        elif sec == "poly" and l.startswith("rect "):
            r = list(map(int, l.split()[1:5]))
            if best is None or r[1] < best[1][1]:
                best = (i, r)
    if best is None:
        die("no poly rect")
    i, r = best
    y = units(um, "poly_end")
    if y >= r[1]:
        die("poly already ends at %g um from the edge" % (r[1] * U))
    lines[i] = "rect %d %d %d %d" % (r[0], y, r[2], r[3])
    return "poly %s -> %s" % (" ".join(map(str, r)), lines[i])


def cut(lines, w, h, typ, um, margin):
    g, m = units(um, "cut"), units(margin, "margin")
    sec, best = None, None
    for i, l in enumerate(lines):
        t = re.match(r"^<< (\S+) >>$", l)
        if t:
            sec = t.group(1)
        elif sec == typ and l.startswith("rect "):
            r = list(map(int, l.split()[1:5]))
            size = max(r[2] - r[0], r[3] - r[1])
            if r[0] >= m and r[1] >= m and r[2] <= w - m and r[3] <= h - m and size > g + 2 * 30 and \
                    (best is None or size > best[2]):
                best = (i, r, size)
    if best is None:
        die("no %s rect %s um inside every edge, longer than the gap and two 0.15 um ends" % (typ, margin))
    i, (x0, y0, x1, y1), _ = best
    if x1 - x0 >= y1 - y0:
        c = (x0 + x1 - g) // 2
        new = ["rect %d %d %d %d" % (x0, y0, c, y1), "rect %d %d %d %d" % (c + g, y0, x1, y1)]
    else:
        c = (y0 + y1 - g) // 2
        new = ["rect %d %d %d %d" % (x0, y0, x1, c), "rect %d %d %d %d" % (x0, c + g, x1, y1)]
    old = lines[i]
    lines[i:i + 1] = new
    return "%s %s -> %s" % (typ, old, " + ".join(new))


def main():
    if len(sys.argv) < 4 or sys.argv[3] not in ("band", "poly_end", "cut"):
        die("usage: abut_damage.py IN.mag OUT.mag band [lvtn_bot=UM] [lvtn_side_top=UM] | poly_end UM | cut TYPE UM [MARGIN]")
    src, dst, op = sys.argv[1:4]
    lines = open(src).read().split("\n")
    bb = [l for l in lines if l.startswith("string FIXED_BBOX ")]
    if len(bb) != 1:
        die("%s: need one FIXED_BBOX line" % src)
    x0, y0, w, h = map(int, bb[0].split()[2:6])
    if (x0, y0, h) != (0, 0, units(template()["cell_h"], "cell_h")):
        die("%s: FIXED_BBOX %s" % (src, bb[0]))
    if op == "band":
        what = band(lines, w, h, sys.argv[4:])
    elif op == "cut":
        if len(sys.argv) not in (6, 7):
            die("cut needs TYPE UM [MARGIN]")
        what = cut(lines, w, h, sys.argv[4], sys.argv[5], sys.argv[6] if len(sys.argv) == 7 else "1.51")
    else:
        if len(sys.argv) != 5:
            die("poly_end needs UM")
        what = poly_end(lines, sys.argv[4])
    with open(dst, "w") as f:
        f.write("\n".join(lines))
    print("ABUT_DAMAGE: %s -> %s: %s" % (os.path.basename(src), dst, what))


main()
