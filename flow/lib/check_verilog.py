#!/usr/bin/env python3
"""The merged Verilog of a cell list against the specify table it was generated from (flow/cells.mk).

  check_verilog.py LIB.v SPECIFY.tsv NAME...

Fails (exit 1) unless every NAME has one module in LIB.v whose specify block holds exactly the arcs of
SPECIFY.tsv's rows of NAME (each input => output as often as the table has it), each with the table's
rise and fall delays as the generator writes them (4 decimals, ns), and no line of those modules marks
an estimated or placeholder delay (ESTIMATE, PLACEHOLDER: `gen` writes them for a cell the table
lacks). Prints "VERILOG: PASS|FAIL ...".
"""
import re
import sys

ARC = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)\s*;")


def modules(text):
    """{name: [lines]} of every module; a name defined twice maps to None"""
    out, name = {}, None
    for line in text.splitlines():
        m = re.match(r"^\s*module\s+(\w+)", line)
        if m:
            name = m.group(1)
            out[name] = None if name in out else []
        elif re.match(r"^\s*endmodule\b", line):
            name = None
        elif name and out[name] is not None:
            out[name].append(line)
    return out


def table(path):
    """{cell: [(input, output, rise, fall)]} of a specify table (tab-separated, '#' comments)"""
    rows = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.startswith("#"):
                continue
            r = line.rstrip("\n").split("\t")
            if len(r) < 5:
                raise ValueError(f"{path}:{n}: not cell, input, output, rise_ns, fall_ns")
            rows.setdefault(r[0], []).append((r[1], r[2], float(r[3]), float(r[4])))
    return rows


def check(vpath, spath, cells):
    """'' when the Verilog holds the table's delays, else the first problem"""
    mods = modules(open(vpath).read())
    rows = table(spath)
    for c in cells:
        body = mods.get(c)
        # GATE: lib_verilog_specify (one module per cell, its arcs those of the table: as many, equal delays)
        if body is None:
            return f"{c}: {'no module' if c not in mods else 'two modules'} in {vpath}"
        # GATE: lib_verilog_estimate (no estimated or placeholder delay left)
        marked = [l.strip() for l in body if re.search(r"\b(ESTIMATE|PLACEHOLDER)\b", l)]
        if marked:
            return f"{c}: not characterised delay in {vpath}: {marked[0]}"
        have = [ARC.match(l).groups() for l in body if ARC.match(l)]
        want = rows.get(c, [])
        if len(have) != len(want):
            return f"{c}: {len(have)} specify arcs in {vpath}, {len(want)} rows in {spath}"
        left = list(have)
        for i, o, r, f in want:
            text = ("%.4f" % r, "%.4f" % f)
            hit = next((h for h in left if h[:2] == (i, o) and h[2:] == text), None)
            if hit is None:
                got = [h for h in left if h[:2] == (i, o)]
                return (f"{c}: ({i} => {o}) = ({', '.join(text)}) in {spath}, "
                        + (f"({', '.join(got[0][2:])}) in {vpath}" if got else f"no such arc in {vpath}"))
            left.remove(hit)
    return ""


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        bad = check(argv[0], argv[1], argv[2:])
    except (OSError, ValueError) as e:   # NOGATE: a missing or unreadable input, no limit
        print(f"VERILOG: FAIL {e}")
        return 1
    if bad:
        print(f"VERILOG: FAIL {bad}")
        return 1
    print(f"VERILOG: PASS {len(argv) - 2} cells of {argv[0]} hold the delays of {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
