#!/usr/bin/env python3
"""A deliberate test bug maker: damaged copies (planted faults) of one extracted inverter and its
Verilog model, each put through the unchanged simcheck (timing/simcheck.py), which must FAIL them and
PASS the intact copy (tests/simcheck_test.sh).

usage: simcheck_damage.py CORNER CASE [--cells build/cells] [--ext build/extract] [--out build/gates/simcheck_damage]
CASE is one of: intact, no_pullup, nfet_pullup, wrong_model. Exit 0 when the verdict is the expected one.
Each damaged file's first line says it is a deliberate test bug and what was changed.
NOGATE: the decisions are simcheck.py's; tests/cases/simset/sim_cases.py records these copies as cases
of its gates (no_pullup, wrong_model: simcheck_function; nfet_pullup: simcheck_level).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "timing"))
import benchlib as bl  # noqa: E402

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
    p.add_argument("--out", default=os.path.join(bl.ROOT, "build/gates/simcheck_damage"))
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
        print(f"SIMCHECK_DAMAGE FAIL {a.case}: the damage did not change anything")
        return 1
    if a.case != "intact":
        what = {"no_pullup": "every pfet removed", "nfet_pullup": "every pfet turned into an always-on nfet",
                "wrong_model": "the Verilog model's not turned into buf"}[a.case]
        net2 = f"* a deliberate test bug (tests/damage/simcheck_damage.py {a.case}): {what}\n" + net2
        v2 = f"// a deliberate test bug (tests/damage/simcheck_damage.py {a.case}): {what}\n" + v2
    open(os.path.join(edir, CELL + "_rc.spice"), "w").write(net2)
    open(os.path.join(cdir, CELL + ".v"), "w").write(v2)
    r = subprocess.run([sys.executable, os.path.join(bl.BENCH, "simcheck.py"), CELL, a.corner, "--cells", cdir,
                        "--ext", os.path.join(base, "ext"), "--out", os.path.join(base, "out")],
                       capture_output=True, text=True)
    got = "PASS" if r.returncode == 0 and "SIMCHECK PASS" in r.stdout else "FAIL"
    ok = got == EXPECT[a.case]
    first = r.stdout.strip().splitlines()
    print(f"SIMCHECK_DAMAGE {'PASS' if ok else 'FAIL'} {a.case} {a.corner}: simcheck said {got}, expected {EXPECT[a.case]}"
          + (f" ({first[1].strip()})" if len(first) > 1 else f" ({first[0]})" if first else ""))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
