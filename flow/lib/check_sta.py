#!/usr/bin/env python3
"""OpenSTA check of a Liberty file (OpenSTA's exit status says nothing about warnings).

  check_sta.py LIB NETLIST TOP NCELLS

Runs flow/lib/sta.tcl and fails (exit 1) unless: no line mentions a warning or an error,
the library has NCELLS cells, and the max and min paths list every instance of NETLIST that
has a timing arc (an input pin A), each with a finite delay, and end in a finite positive arrival
time. Every instance of NETLIST must connect its pins by name (else its arcs cannot be told), and
at least one must have an arc (else there is no path to hold).
Prints "STA: PASS|FAIL reason".
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECL = {"module", "macromodule", "input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1",
        "assign", "parameter", "localparam", "timescale"}


def main():
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    lib, netlist, top, ncells = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])

    def fail(msg):
        print(f"STA: FAIL {msg}")
        return 1
    if not os.path.exists(lib):         # NOGATE: a missing input, no limit
        return fail(f"missing {lib}")
    env = dict(os.environ, LIB=lib, NETLIST=netlist, TOP=top)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "sta.tcl")],
                       capture_output=True, text=True, env=env)
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    if bad:                             # GATE: lib_sta_msgs (no warning, no error)
        return fail("OpenSTA says: " + " | ".join(bad[:5]))
    if p.returncode != 0:               # NOGATE: the tool did not finish
        return fail(f"sta exit status {p.returncode}")
    m = re.search(r"^LIBCELLS (\d+)$", out, re.M)
    if not m or int(m.group(1)) != ncells:      # GATE: lib_sta_cells (exactly NCELLS)
        return fail(f"library has {m.group(1) if m else 'no'} cells, expected {ncells}")
    # every statement of the netlist that is no declaration is an instance "CELL NAME (.PIN(net), ...)"
    with open(netlist) as f:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", f.read(), flags=re.S)
    insts, blind = set(), []
    for st in (t.strip() for t in text.split(";")):
        st = re.sub(r"^endmodule\b", "", st).strip()
        if not st or st.split()[0] in DECL:
            continue
        m = re.match(r"^(\w+)\s+(\S+)\s*\((.*)\)$", st, re.S)
        pins = re.findall(r"\.\s*(\w+)\s*\(", m.group(3)) if m else []
        if not pins:
            blind.append(m.group(2) if m else " ".join(st.split())[:40])
        elif "A" in pins:
            insts.add(m.group(2))
    # GATE: lib_sta_matched (flag: every instance read by pin name, and one at least with an arc)
    if blind:
        return fail(f"{netlist}: {blind[:5]} not read as instances with pins by name: their arcs cannot be told")
    if not insts:
        return fail(f"{netlist}: no instance with an input pin A: no path to check")
    reports = out.split("Path Type: ")[1:]
    # GATE: lib_sta_paths (a max and a min path through every instance, finite, arriving after 0)
    if len(reports) != 2:
        return fail(f"expected a max and a min path report, got {len(reports)}")
    for rep in reports:
        kind = rep.split()[0]
        seen = {}
        for line in rep.splitlines():
            mm = re.search(r"(\S+)\s+(\S+)\s+[\^v] (\S+)/\w+ \(", line)
            if mm:
                seen[mm.group(3)] = float(mm.group(1))
        missing = insts - set(seen)
        if missing:
            return fail(f"{kind} path misses {sorted(missing)}")
        nonfinite = [k for k, v in seen.items() if not math.isfinite(v)]
        if nonfinite:
            return fail(f"{kind} path: non-finite delay at {nonfinite}")
        a = re.search(r"^\s*(\S+)\s+data arrival time", rep, re.M)
        if not a or not math.isfinite(float(a.group(1))) or float(a.group(1)) <= 0:
            return fail(f"{kind} path: bad arrival time {a.group(1) if a else None}")
        print(f"STA {kind}: {len(seen)} stages, arrival {float(a.group(1)):.4f} ns")
    print(f"STA: PASS {lib}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
