"""Data of the NLDM characteriser: corners, table indices, cell description, arcs, number format.

The benches themselves (stimulus, measurement, ngspice) are the timing engine's (timing.py).
Units in files: ns, pF, pJ, nW.
"""
import json
import math
import os
import re

from timing import TimingError

HERE = os.path.dirname(os.path.abspath(__file__))
FMT = "{:.6g}"       # every number written to a result or a Liberty file goes through this


def num(x):
    s = FMT.format(x)
    return "0" if s in ("-0", "0") else s


def rows(path):
    """Non-comment, non-empty lines of a tab/space separated file, split into fields."""
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if line:
                yield line.split()


CORNERS = os.path.join(os.path.dirname(HERE), "tech/sky130A/corners.tsv")


def read_corners(path=CORNERS):
    """Corners by Liberty name, from the project's corner table (header row names the columns)."""
    out, head = {}, None
    for r in rows(path):
        if head is None:
            head = r
            continue
        if len(r) != len(head):
            raise ValueError(f"{path}: row {r} does not match the header {head}")
        c = dict(zip(head, r))
        out[c["liberty"]] = {"name": c["liberty"], "section": c["section"], "temp": float(c["temp"]),
                             "vdd": float(c["vdd"])}
    return out


def read_tables(path=os.path.join(HERE, "tables.tsv")):
    t = {"slew": None, "min_load": None, "max_load": {}}
    for r in rows(path):
        if r[0] == "slew":
            t["slew"] = [float(x) for x in r[1:]]
        elif r[0] == "min_load":
            t["min_load"] = float(r[1])
        elif r[0] == "load":
            t["max_load"][(r[1], int(r[2]))] = float(r[3])
    return t


def max_load(tables, kind, drive):
    """The kind/drive's max_load (pF) of tables.tsv; a drive without a row (one the kit does not
    have, e.g. inv 3) interpolates linearly in the drive between the nearest rows of its kind below
    and above, and beyond the rows takes the nearest row's value (never extrapolated)."""
    rows = sorted((d, v) for (k, d), v in tables["max_load"].items() if k == kind)
    if not rows:
        raise TimingError(f"no load index for kind {kind} in tables.tsv")
    below = [r for r in rows if r[0] <= drive]
    above = [r for r in rows if r[0] >= drive]
    if not below:
        return above[0][1]
    if not above:
        return below[-1][1]
    (d0, v0), (d1, v1) = below[-1], above[0]
    return v0 if d0 == d1 else v0 + (v1 - v0) * (drive - d0) / (d1 - d0)


def loads_for(tables, kind, drive, n):
    """n loads (pF), geometric from min_load to the kind/drive's max_load, like the kit."""
    lo, hi = tables["min_load"], max_load(tables, kind, drive)
    if n == 1:
        return [hi]
    return [lo * (hi / lo) ** (i / (n - 1)) for i in range(n)]


def read_sym(path, cell):
    """Kind, drive, sites, pins and functions of a cell from the generator's .sym header."""
    if not os.path.exists(path):
        raise TimingError(f"{cell}: missing cell description {path}")
    info = {"name": cell, "pins": [], "func": {}}
    for r in rows(path):
        if r[0] == "cell":
            kv = dict(zip(r[2::2], r[3::2]))
            if r[1] != cell:
                raise TimingError(f"{cell}: {path} describes cell {r[1]}")
            info["kind"], info["drive"] = kv["kind"], int(kv["drive"])
        elif r[0] == "sites":
            info["sites"] = int(r[1])
        elif r[0] == "pin":
            info["pins"].append((r[1], r[2]))
        elif r[0] == "function":
            # "function Y = !A" -> Y: ("inv", A); "X = A" -> buf; "HI = 1" -> const
            out, expr = r[1], "".join(r[3:])
            if expr in ("0", "1"):
                info["func"][out] = ("const", int(expr))
            elif re.fullmatch(r"!\w+", expr):
                info["func"][out] = ("inv", expr[1:])
            elif re.fullmatch(r"\w+", expr):
                info["func"][out] = ("buf", expr)
            else:
                raise TimingError(f"{cell}: unsupported function '{out} = {expr}'")
    for k in ("kind", "sites"):
        if k not in info:
            raise TimingError(f"{cell}: {path} has no '{k}' line")
    outs = [p for p, d in info["pins"] if d == "output"]
    for o in outs:
        if o not in info["func"]:
            raise TimingError(f"{cell}: output {o} has no function in {path}")
    return info


def arcs_of(info):
    """(input, output, unate) for each timing arc; constant outputs have none."""
    arcs = []
    for o, (kind, src) in sorted(info["func"].items()):
        if kind in ("inv", "buf"):
            ins = [p for p, d in info["pins"] if d == "input"]
            if src not in ins:
                raise TimingError(f"{info['name']}: function of {o} uses {src}, not an input pin")
            arcs.append((src, o, "negative_unate" if kind == "inv" else "positive_unate"))
    return arcs


def load_json(path):
    with open(path) as f:
        return json.load(f)


def interp2(xs, ys, table, x, y):
    """Bilinear interpolation (extrapolation at the edges), as an STA tool does on NLDM."""
    def seg(v, a):
        i = 0
        while i < len(a) - 2 and v > a[i + 1]:
            i += 1
        return i, (v - a[i]) / (a[i + 1] - a[i])
    i, fx = seg(x, xs)
    j, fy = seg(y, ys)
    t00, t01 = table[i][j], table[i][j + 1]
    t10, t11 = table[i + 1][j], table[i + 1][j + 1]
    return (t00 * (1 - fx) * (1 - fy) + t10 * fx * (1 - fy) + t01 * (1 - fx) * fy + t11 * fx * fy)


def geo_mid(a, b):
    return math.sqrt(a * b)
