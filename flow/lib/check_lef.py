#!/usr/bin/env python3
"""OpenROAD check of the library LEF with the kit's technology LEF and our Liberty.

  check_lef.py TLEF LEF LIB NETLIST TOP

Runs flow/lib/lef.tcl and fails (exit 1) unless OpenROAD prints no error and no warning,
every LEF macro used has a Liberty cell (no ORD-2011), unithddbl rows 5.44 um high were made,
every instance of NETLIST is placed on a unithddbl row, and the macro of every instance is as
high as its site and a whole number of sites wide (OpenROAD places a macro 0.005 um off either
without a word). Prints "LEFCHECK: PASS|FAIL".
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
# warnings that come from the kit's tlef, not from our files
KIT_WARNINGS = ("DRT-0349",)


def main():
    if len(sys.argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    tlef, lef, lib, net, top = sys.argv[1:]

    def fail(msg):
        print(f"LEFCHECK: FAIL {msg}")
        return 1
    for f in (tlef, lef, lib, net):
        if not os.path.exists(f):
            # NOGATE: a missing input, no limit
            return fail(f"missing {f}")
    env = dict(os.environ, TLEF=tlef, LEF=lef, LIB=lib, NETLIST=net, TOP=top)
    p = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(HERE, "lef.tcl")],
                       capture_output=True, text=True, env=env)
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if re.search(r"\[(ERROR|WARNING)|^Error", l)
           and not any(k in l for k in KIT_WARNINGS)]
    # GATE: lib_lef_msgs
    if bad:
        return fail("OpenROAD says: " + " | ".join(bad[:5]))
    if p.returncode != 0 or "LEFCHECK DONE" not in out:   # NOGATE: the tool did not finish
        return fail(f"openroad exit status {p.returncode}, script did not finish")
    # GATE: lib_lef_rows (the rows, then every instance on one)
    dbl = [int(h) for n, h in re.findall(r"^ROW (\S+) (\d+)$", out, re.M) if n == "unithddbl"]
    if not dbl or set(dbl) != {5440}:
        return fail(f"no 5.44 um unithddbl rows (rows: {sorted(set(dbl))})")
    insts = re.findall(r"^INST (\S+) (\S+) (\S+) (\S+) (\S+) (\d+)$", out, re.M)
    with open(net) as f:
        want = len(re.findall(r"^\s*\w+\s+u\w*\s*\(", f.read(), re.M))
    if len(insts) != want:
        return fail(f"{len(insts)} instances placed, netlist has {want}")
    # a double-height row starts on a unithd row with VGND at its bottom: y = k * 5.44 + core y
    ys = sorted({int(i[5]) for i in insts})
    # GATE: lib_lef_rows
    wrong = [i for i in insts if i[4] != "PLACED" or i[3] != "unithddbl"
             or (int(i[5]) - ys[0]) % 5440]
    if wrong:
        return fail(f"not placed on unithddbl: {wrong[:3]}")
    # GATE: lib_lef_size (database units: an exact comparison)
    masters = re.findall(r"^MASTER (\S+) (\d+) (\d+) (\S+) (\d+) (\d+)$", out, re.M)
    if len(masters) != len({i[1] for i in insts}):
        return fail(f"{len(masters)} macro sizes printed for {len({i[1] for i in insts})} macros")
    off = [m for m in masters if int(m[2]) != int(m[5]) or int(m[1]) % int(m[4])]
    if off:
        return fail("macro size off its site: " + ", ".join(
            f"{m[0]} {int(m[1]) / 1000:.3f} x {int(m[2]) / 1000:.3f} (site {m[3]} "
            f"{int(m[4]) / 1000:.3f} x {int(m[5]) / 1000:.3f})" for m in off[:3]))
    print(f"LEFCHECK: PASS {len(insts)} instances on {len(dbl)} unithddbl rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
