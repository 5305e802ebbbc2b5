"""Originality check: XOR of our cells against every sky130_fd_sc_hd cell of the same width.

  python3 flow/klayout/kitxor.py OUT.txt CELL=CELL.gds [CELL=CELL.gds ...]

Layers compared: diff 65/20, tap 65/44, poly 66/20, li1 67/20, met1 68/20.
Size: ours from the prBoundary (235/4) Magic writes; the kit GDS has no 235/4, so
kit sizes come from the kit LEF (MACRO SIZE). Our cells are 5.44 high; 430 kit
cells are 2.72 high, 7 (lpflow level shifters) are 5.44 high.
For each 2.72-high kit cell K of the same width, these comparisons are made, each inside the
window x 0..W of the cell boundary (shapes outside the window are clipped away on
both sides, so a difference only outside the cell cannot hide a copy):
  stack      ours (0..5.44)  vs  K R0 at y=0 + K MX at y=5.44 (K stacked as our
             template stacks its rows: VGND outside, VPWR shared in the middle)
  stack_my   the same with K mirrored in x
  bot        our bottom row (y 0..2.72)             vs  K (R0 and MY)
  top        our top row mirrored back (y 2.72..5.44) vs K (R0 and MY)
  (K "as itself" against the whole double-height cell cannot be equal -- the
   heights differ -- so the rows are compared against K instead.)
A 5.44-high kit cell is compared as itself against ours in R0, MX, MY and R180.
Each comparison gives the difference d = XOR area / union area (summed over the five layers).
A cell fails when any comparison has d < MIN_DIFF: an exact copy (d = 0) and a traced copy with
small edits alike. MIN_DIFF = 0.10 from the kit itself: every pair of kit cells of one width that
is one design with a small edit (lpflow *kapwr* vs the plain cell <= 0.0875, *n/*p clock
variants <= 0.0892, tap variants <= 0.091, fahcin/fahcon 0.0951) lies below 0.10; distinct
functions start at 0.106 (dfsbp_2/dfstp_4), nand2_1/nor2_1 0.147. A kit copy with one shape
moved by one grid step (0.005 um) has d 0.006 (inv_1's output li1, tests/damage/kit_copies.py).
Our cells: fold_inv_1 0.1066 (its top row against fill_4: a sparse row holds mostly the rails
every cell shares), then classic_inv_2 0.245, the rest 0.42 and more.
The smallest d is reported per cell with its kit cell.
A cell of a width no kit cell has (no comparison could be made) fails, and so does the whole run when a
kit cell of the GDS has no MACRO SIZE in the kit LEF (it could not be sorted by width, so every cell
of its width would miss it).
Prints "KITXOR CELL: PASS|FAIL ..." per cell; exits 1 if any cell fails.
"""
import os
import sys
import klayout.db as db

LAYERS = [("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
H = 2720                      # kit row height, dbu (1 nm)
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KITLEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
# limit: spec/checks.tsv kitxor.min_diff
MIN_DIFF = 0.10               # XOR / union below this is a copy (see the module comment)


def regions(ly, cell):
    out = {}
    for name, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.merged()
    return out


def width(ly, cell):
    li = ly.find_layer(235, 4)
    if li is None:
        return None
    b = cell.bbox_per_layer(li)
    return None if b.empty() else b


def xform(regs, t):
    return {k: r.transformed(t) for k, r in regs.items()}


def clip(regs, box):
    return {k: (r & db.Region(box)) for k, r in regs.items()}


def diff(a, b):
    """-> (equal, xor area / union area)"""
    x = u = 0
    for k, _, _ in LAYERS:
        x += (a[k] ^ b[k]).area()
        u += (a[k] | b[k]).area()
    return x == 0, (x / u if u else 0.0)


def lef_sizes(path):
    """-> {macro: (w, h)} in dbu from MACRO ... SIZE w BY h"""
    sizes, macro = {}, None
    with open(path) as f:
        for line in f:
            t = line.split()
            if t[:1] == ["MACRO"]:
                macro = t[1]
            elif t[:1] == ["SIZE"] and macro:
                sizes[macro] = (int(round(float(t[1]) * 1000)), int(round(float(t[3]) * 1000)))
    return sizes


def kit_cells(pdk):
    """-> ({(w, h): [(name, regions)]}, [kit cells in the GDS without a LEF size])"""
    sizes = lef_sizes(os.path.join(pdk, KITLEF))
    ly = db.Layout()
    ly.read(os.path.join(pdk, KIT))
    by_size, nosize = {}, []
    for c in ly.each_cell():
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        if c.name not in sizes:
            nosize.append(c.name)
            continue
        by_size.setdefault(sizes[c.name], []).append((c.name, regions(ly, c)))
    return by_size, sorted(nosize)


class BadInput(Exception):
    pass


def compare(cell, gds, by_w):
    """-> ([(d, kit cell, mode)] of every comparison, width, kit cells of that width, of them
    double height). Raises BadInput on a GDS this check cannot judge."""
    # GATE: kitxor_inputs (flag: a cell GDS that is missing or KLayout cannot read whole fails the cell)
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:          # KLayout's reader: no file, a GDS cut short, not a GDS
        raise BadInput("cannot read %s: %s" % (gds, e))
    # NOGATE: a wrong dbu, a missing cell or boundary, an empty layer is malformed input, not a limit
    if abs(ly.dbu - 0.001) > 1e-9:
        raise BadInput("dbu %g, expected 0.001" % ly.dbu)
    c = ly.cell(cell)
    if c is None:
        raise BadInput("no cell %s in %s" % (cell, gds))
    b = width(ly, c)
    if b is None or b.left != 0 or b.bottom != 0 or b.height() != 2 * H:
        raise BadInput("boundary %s is not (0,0) W x 5.44" % b)
    w = b.width()
    ours = regions(ly, c)
    # a layer map mistake would make every XOR trivially non-empty
    for k in ("diff", "poly", "li1", "met1"):
        if ours[k].is_empty():
            raise BadInput("layer %s is empty (layer map?)" % k)
    kits = by_w.get((w, H), [])
    dbl = by_w.get((w, 2 * H), [])
    full = db.Box(0, 0, w, 2 * H)
    row = db.Box(0, 0, w, H)
    mine = {
        "full": clip(ours, full),
        "bot": clip(ours, row),
        # top row mirrored back onto y 0..2.72 (y' = 5.44 - y)
        "top": clip(xform(ours, db.Trans(db.Trans.M0, 0, 2 * H)), row),
    }
    my = db.Trans(db.Trans.M90, w, 0)            # mirror in x within 0..w
    found = []
    for kname, k in kits:
        for vn, kv in (("R0", k), ("MY", xform(k, my))):
            st = {n: kv[n] + kv[n].transformed(db.Trans(db.Trans.M0, 0, 2 * H)) for n in kv}
            kr = clip(kv, row)
            for mode, a, kb in (("stack" if vn == "R0" else "stack_my", mine["full"], clip(st, full)),
                                ("bot_" + vn, mine["bot"], kr), ("top_" + vn, mine["top"], kr)):
                found.append((diff(a, kb)[1], kname, mode))
    for kname, k in dbl:
        for mode, t in (("R0", db.Trans()), ("MY", my), ("MX", db.Trans(db.Trans.M0, 0, 2 * H)),
                        ("R180", db.Trans(db.Trans.R180, w, 2 * H))):
            found.append((diff(mine["full"], clip(xform(k, t), full))[1], kname, mode))
    return found, w, len(kits) + len(dbl), len(dbl)


def check(cell, gds, by_w):
    try:
        found, w, nk, nd = compare(cell, gds, by_w)
    except BadInput as e:
        return False, str(e)
    info = "width %.2f, %d kit cells of that width (%d double height)" % (w / 1000, nk, nd)
    # GATE: kitxor_compared -- a cell no kit cell shares a width with was compared with nothing: it fails
    if not found:
        return False, "no kit cell of width %.2f um: nothing to compare with" % (w / 1000)
    d, kname, mode = min(found)
    info += ", closest %s (%s) xor/union %.4f" % (kname, mode, d)
    # GATE: kitxor_copy -- a comparison closer than MIN_DIFF (d = 0: equal) fails the cell
    near = sorted(f for f in found if f[0] < MIN_DIFF)
    if near:
        return False, "within %.2f of %s; %s" % (MIN_DIFF, ", ".join(
            "%s (%s) %.4f" % (kname, mode, d) for d, kname, mode in near), info)
    return True, info


def finish(lines, bad):
    """print the lines and write them to OUT.txt (make -f flow/damage.mk kitxor shows that file)"""
    lines.append("KITXOR: %s" % ("FAIL" if bad else "PASS"))
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    with open(sys.argv[1], "w") as f:
        f.write(text)
    sys.exit(1 if bad else 0)


def main():
    if len(sys.argv) < 3:
        print("usage: kitxor.py OUT.txt CELL=CELL.gds ...")
        sys.exit(2)
    pdk = os.environ.get("PDK_ROOT")
    # GATE: kitxor_inputs (flag: a missing kit GDS or kit LEF fails the run: nothing to compare with)
    for f in (KIT, KITLEF):
        if not pdk or not os.path.isfile(os.path.join(pdk, f)):
            finish(["KITXOR: FAIL (no %s under $PDK_ROOT %s)" % (f, pdk or "(not set)")], True)
    # NOGATE: no kit cells is a setup failure, not a limit
    by_w, nosize = kit_cells(pdk)
    n = sum(len(v) for v in by_w.values())
    lines = ["KITXOR: %d kit cells read" % n]
    if n == 0:
        lines.append("KITXOR: FAIL (no kit cells)")
    # GATE: kitxor_kit_sized -- a kit cell of the GDS without a LEF MACRO SIZE would be compared with
    # nothing: the run fails
    if nosize:
        lines.append("KITXOR: FAIL (%d kit GDS cells without a MACRO SIZE in %s: %s)"
                     % (len(nosize), KITLEF, " ".join(nosize)))
    bad = n == 0 or bool(nosize)
    for arg in sys.argv[2:]:
        cell, _, gds = arg.partition("=")
        try:
            ok, msg = check(cell, gds, by_w)
        except Exception as e:           # a failure in the comparison itself
            ok, msg = False, str(e)
        bad |= not ok
        lines.append("KITXOR %s: %s (%s)" % (cell, "PASS" if ok else "FAIL", msg))
    finish(lines, bad)


if __name__ == "__main__":
    main()
