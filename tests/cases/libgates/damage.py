#!/usr/bin/env python3
"""Cases at the limits of the library gates (tests/lib_test.sh): each writes a copy of a committed
or generated input with one change, placed just past or just inside a gate's limit. The gate
itself (resim.py, check_sta.py, check_lef.py, check_corners.py, check_gds.py, lib-equal) decides.

  damage.py table LIB MEASURED CELL KEY FACTOR OUT     scale CELL's KEY table (first arc) so that
            its bilinear value at the re-simulated point is FACTOR x the simulated value
  damage.py leak LIB MEASURED CELL FACTOR OFFSET OUT   cell_leakage_power = sim x FACTOR + OFFSET
            x the simulator's resolution (resim.py's floor)
  damage.py addleak LIB CELL OUT                       append a cell without arcs (t_leak) to LIB
  damage.py digit FILE PATTERN STEP OUT                the first number matched by PATTERN (a regex
            whose group 1 is the number) moved by STEP units of its last digit
  damage.py sub FILE OLD NEW OUT [AFTER]               the first OLD (after the first AFTER) -> NEW
  damage.py dropcell LIB CELL OUT                      the cell group removed
  damage.py dupcell LIB CELL NEW OUT                   the cell group copied under the name NEW
  damage.py notiming LIB CELL OUT                      the cell's first timing group removed
  damage.py gds GDS CASE OUT                           a library GDS copy (see gds_case)
Prints what it placed.
NOGATE: makes cases; it fails only on an input it cannot change (no such cell, table or value).
"""
import json
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
import libparse  # noqa: E402
import nldm      # noqa: E402
import resim     # noqa: E402

NUM = re.compile(r"-?[0-9]+\.?[0-9]*(?:e[-+]?[0-9]+)?")


def read(p):
    with open(p) as f:
        return f.read()


def write(p, t):
    with open(p, "w") as f:
        f.write(t)


def block(t, start):
    """End (exclusive) of the brace group whose header starts at `start`."""
    d, i = 0, t.index("{", start)
    while True:
        if t[i] == "{":
            d += 1
        elif t[i] == "}":
            d -= 1
            if d == 0:
                return i + 1
        i += 1


def cell_span(t, cell):
    i = t.index(f'cell ("{cell}")')
    i = t.rfind("\n", 0, i) + 1          # the whole line
    j = block(t, i)
    return i, j + 1 if t[j:j + 1] == "\n" else j


def table(lib, measured, cell, key, factor, out):
    m = json.loads(read(measured))
    p, sim = m["plan"][cell], m["sim"][cell][key]
    t = read(lib)
    xs, ys, rows = resim.arc_tables(resim.lib_cells(lib)[cell])[3][key]
    tv = nldm.interp2(xs, ys, rows, p["sl"], p["cl"])
    f = sim * factor / tv
    c0, c1 = cell_span(t, cell)
    k = t.index("timing () {", c0)
    g = t.index(f"{key} (", k)
    v0 = t.index("values(", g) + len("values(")
    v1 = t.index(");", v0)
    vals = NUM.sub(lambda x: "%.12g" % (float(x.group(0)) * f), t[v0:v1])
    write(out, t[:v0] + vals + t[v1:])
    xs, ys, rows = resim.arc_tables(resim.lib_cells(out)[cell])[3][key]
    got = nldm.interp2(xs, ys, rows, p["sl"], p["cl"])
    print(f"{cell} {key}: table {got:.9g} ns = sim {sim:.9g} x {got / sim:.6f} (asked {factor})")


def leak(lib, measured, cell, factor, offset, out):
    m = json.loads(read(measured))
    sim = m["sim"][cell]["leakage"]
    vdd = nldm.read_corners()[m["corner"]]["vdd"]
    floor = resim.ABSTOL_A * vdd * 1e9
    val = sim * factor + offset * floor
    t = read(lib)
    c0, c1 = cell_span(t, cell)
    seg = re.sub(r"cell_leakage_power : [^;]+;", f"cell_leakage_power : {val!r};", t[c0:c1], count=1)
    write(out, t[:c0] + seg + t[c1:])
    print(f"{cell} leakage: table {val:.9g} nW = sim {sim:.9g} x {factor} + {offset} x {floor:.6g} nW")


def addleak(lib, cell, out):
    """A cell without arcs; its leakage is placed by `leak` (the value here is a placeholder)."""
    t = read(lib)
    i = t.rstrip().rindex("}")
    g = (f'    cell ("{cell}") {{\n        area : 5.0048;\n        cell_leakage_power : 1;\n'
         f'        pin ("HI") {{\n            direction : "output";\n            function : "1";\n'
         f'        }}\n    }}\n')
    write(out, t[:i] + g + t[i:])


def digit(path, pattern, step, out):
    t = read(path)
    m = re.search(pattern, t, re.M)
    s = m.group(1)
    mant, _, exp = s.partition("e")
    dec = len(mant.split(".")[1]) if "." in mant else 0
    new = f"{float(mant) + int(step) * 10 ** -dec:.{dec}f}" + (f"e{exp}" if exp else "")
    write(out, t[:m.start(1)] + new + t[m.end(1):])
    print(f"{path}: {s} -> {new}")


def sub(path, old, new, out, after=None):
    t = read(path)
    i = t.index(old, t.index(after) if after else 0)
    write(out, t[:i] + new + t[i + len(old):])
    print(f"{path}: {old!r} -> {new!r}")


def dropcell(lib, cell, out):
    t = read(lib)
    c0, c1 = cell_span(t, cell)
    write(out, t[:c0] + t[c1:])


def dupcell(lib, cell, new, out):
    t = read(lib)
    c0, c1 = cell_span(t, cell)
    write(out, t[:c1] + t[c0:c1].replace(f'cell ("{cell}")', f'cell ("{new}")', 1) + t[c1:])


def notiming(lib, cell, out):
    t = read(lib)
    c0, _ = cell_span(t, cell)
    k = t.index("timing () {", c0)
    k0 = t.rfind("\n", 0, k) + 1
    write(out, t[:k0] + t[block(t, k) + 1:])


def gds(path, case, out):
    """A copy of the library GDS with one change: `drop:CELL` (a top cell deleted), `extra` (one
    more top cell), `bound:CELL:DX0:DY0:DX1:DY1` (CELL's prBoundary 235/4 edges moved by the
    given database units: left, bottom, right, top)."""
    import klayout.db as db
    lay = db.Layout()
    lay.read(path)
    what = case.split(":")
    if what[0] == "drop":
        lay.delete_cell(lay.cell(what[1]).cell_index())
    elif what[0] == "extra":
        lay.create_cell("extra_top")
    elif what[0] == "bound":
        c = lay.cell(what[1])
        li = lay.find_layer(235, 4)
        boxes = list(c.shapes(li).each())
        assert len(boxes) == 1, f"{what[1]}: {len(boxes)} prBoundary shapes"
        b = boxes[0].box
        d = [int(x) for x in what[2:]]
        boxes[0].box = db.Box(b.left + d[0], b.bottom + d[1], b.right + d[2], b.top + d[3])
    else:
        raise SystemExit(f"gds: unknown case {case}")
    lay.write(out)
    print(f"{path}: {case}")


def main(a):
    cmd, args = a[0], a[1:]
    if cmd == "table":
        table(args[0], args[1], args[2], args[3], float(args[4]), args[5])
    elif cmd == "leak":
        leak(args[0], args[1], args[2], float(args[3]), float(args[4]), args[5])
    elif cmd in ("addleak", "digit", "sub", "dropcell", "dupcell", "notiming", "gds"):
        globals()[cmd](*args)
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
