#!/usr/bin/env python3
"""Shows that simcheck can fail: damaged copies of one extracted inverter must FAIL, the intact copy PASS.

usage: selftest.py CORNER CASE [--cells build/cells] [--ext build/extract] [--out build/sim/selftest]
CASE is one of: intact, no_pullup, nfet_pullup, wrong_model. Exit 0 when the verdict is the expected one.
NOGATE: the decisions are simcheck.py's; tests/cases/simset/sim_cases.py records these copies as cases
of its gates (no_pullup, wrong_model: simcheck_function; nfet_pullup: simcheck_level).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import benchlib as bl

CELL = "classic_inv_2"
EXPECT = {
    "intact": "PASS",
    "no_pullup": "FAIL",      # every pfet removed: Y cannot rise
    "nfet_pullup": "FAIL",    # pfets turned into always-on nfets: Y rises only to VDD - Vt (reduced swing)
    "wrong_model": "FAIL",    # Verilog model says buf instead of not
}


def damage(case, netlist_text, v_text):
    if case == "no_pullup":
        netlist_text = "\n".join(l for l in netlist_text.splitlines() if "pfet_01v8" not in l) + "\n"
    elif case == "nfet_pullup":
        # each pfet becomes an nfet with its gate on VPWR (body VNB): Y is pulled up only to VDD - Vt
        netlist_text = re.sub(r"^(X\S+ \S+) \S+ (\S+) \S+ sky130_fd_pr__pfet_01v8 ", r"\1 VPWR \2 VNB sky130_fd_pr__nfet_01v8_lvt ",
                              netlist_text, flags=re.M)
    elif case == "wrong_model":
        v_text = v_text.replace("not (Y, A);", "buf (Y, A);")
    return netlist_text, v_text


def main():
    p = argparse.ArgumentParser()
    p.add_argument("corner")
    p.add_argument("case", choices=sorted(EXPECT))
    p.add_argument("--cells", default=os.path.join(bl.ROOT, "build/cells"))
    p.add_argument("--ext", default=os.path.join(bl.ROOT, "build/extract"))
    p.add_argument("--out", default=os.path.join(bl.ROOT, "build/sim/selftest"))
    a = p.parse_args()
    base = os.path.join(a.out, a.case)
    cdir, edir = os.path.join(base, "cells"), os.path.join(base, "ext", CELL)
    shutil.rmtree(base, ignore_errors=True)
    os.makedirs(cdir)
    os.makedirs(edir)
    for ext in (".sym", ".lef"):
        shutil.copy(os.path.join(a.cells, CELL + ext), cdir)
    net = open(bl.netlist(CELL, a.ext)).read()
    v = open(os.path.join(a.cells, CELL + ".v")).read()
    net2, v2 = damage(a.case, net, v)
    if a.case != "intact" and (net2, v2) == (net, v):
        print(f"SELFTEST FAIL {a.case}: the damage did not change anything")
        return 1
    open(os.path.join(edir, CELL + "_rc.spice"), "w").write(net2)
    open(os.path.join(cdir, CELL + ".v"), "w").write(v2)
    r = subprocess.run([sys.executable, os.path.join(bl.BENCH, "simcheck.py"), CELL, a.corner, "--cells", cdir,
                        "--ext", os.path.join(base, "ext"), "--out", os.path.join(base, "out")],
                       capture_output=True, text=True)
    got = "PASS" if r.returncode == 0 and "SIMCHECK PASS" in r.stdout else "FAIL"
    ok = got == EXPECT[a.case]
    first = r.stdout.strip().splitlines()
    print(f"SELFTEST {'PASS' if ok else 'FAIL'} {a.case} {a.corner}: simcheck said {got}, expected {EXPECT[a.case]}"
          + (f" ({first[1].strip()})" if len(first) > 1 else f" ({first[0]})" if first else ""))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
