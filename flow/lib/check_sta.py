#!/usr/bin/env python3
"""OpenSTA check of a Liberty file (OpenSTA's exit status says nothing about warnings).

  check_sta.py LIB NETLIST TOP NCELLS

Runs flow/lib/sta.tcl and fails (exit 1) unless: no line mentions a warning or an error,
the library has NCELLS cells, and the max and min paths list every instance of NETLIST that
has a timing arc, each with a finite delay, and end in a finite positive arrival time.
Prints "STA: PASS|FAIL reason".
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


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
    with open(netlist) as f:
        insts = set(re.findall(r"^\s*\w+\s+(u\d+)\s*\(\s*\.A\(", f.read(), re.M))
    reports = out.split("Path Type: ")[1:]
    # GATE: lib_sta_paths (a max and a min path through every instance, finite, arriving after 0)
    if len(reports) != 2:
        return fail(f"expected a max and a min path report, got {len(reports)}")
    for rep in reports:
        kind = rep.split()[0]
        seen = {}
        for line in rep.splitlines():
            mm = re.search(r"(\S+)\s+(\S+)\s+[\^v] (u\d+)/\w+ \(", line)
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
