#!/usr/bin/env python3
"""The strike bench's and the tie's greatest and least values, each from unequal inputs given in one
order and then in the other (runner `order_strike`, tests/gates/cases.tsv).

  python3 tests/order_strike_test.py [OUT]          (default build/gates/order_strike)

Each value goes through the very function that computes it, and a case holds when the result is the
right extreme of the inputs; it must hold in both orders (cases NAME_ab, NAME_ba). Beside each, a
copy of that function's file with min and max exchanged in it (a deliberate test bug, written to OUT)
must fail the same case in both orders (NAME_ab_swapped, NAME_ba_swapped), and only for that reason:
its result is the other extreme. The values:
- flow/strike/summary.py: largest_charge, longest_tsw (per state), top_amplitude;
- verify/figures.py tie_rmin (measure_tie's smallest R that powers up right);
- timing/characterise.py tie_resistances (the datasheet's smallest R that powers up right, the
  largest that does not);
- tests/cases/set/replica.py, as tests/set_test.sh calls it: `worst` (the replica-cut check's largest
  |cut - classic| and its verdict) and `smaller` (the replica share's smaller state);
- src/strike/result.cpp point_tally and tsw_max (timepoints_max, timepoint_share_max, the longest
  switching time per rise constant and of the run): tests/unit/test_main.cpp holds the product code
  to tests/cases/order_strike/strike_orders.h; here tests/cases/order_strike/driver.cpp runs the same
  cases, compiled (g++, no kit) with a copy of result.cpp whose two reducers take min for max.
The Python values' written inputs and extremes: tests/cases/order_strike/inputs.json. No kit, no
simulation: about 3.5 s on one core, 2.4 s of it the compile. Prints one line per case and
"ORDER_STRIKE: PASS|FAIL"; exit 1 when a case decides otherwise than it expects, fails for another
reason, is in the table but not made here, or is made here but not in the table.
"""
import csv
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import record  # noqa: E402

# the product files' own imports: runinfo (flow/), benchlib (timing/)
for d in ("flow", "timing"):
    sys.path.insert(1, os.path.join(ROOT, d))

RUNNER = "order_strike"
SUMMARY = "flow/strike/summary.py"
FIGURES = "verify/figures.py"
CHARACTERISE = "timing/characterise.py"
REPLICA = "tests/cases/set/replica.py"
RESULT = "src/strike/result.cpp"
DRIVER = "tests/cases/order_strike/driver.cpp"
INPUTS = "tests/cases/order_strike/inputs.json"
MINMAX = {"max(": "min(", "min(": "max("}


class Setup(Exception):
    """a case could not be made: the runner fails"""


def region(text, name, cpp):
    """(start, end) of function NAME's definition in TEXT"""
    head = rf"^\S[^\n]*\b{name}\(" if cpp else rf"^def {name}\("
    m = re.search(head, text, re.M)
    if not m:
        raise Setup(f"no function {name}")
    end = re.compile(r"^}\n" if cpp else r"^\S", re.M).search(text, m.end())
    e = (end.end() if cpp else end.start()) if end else len(text)
    return m.start(), e


def swapped_copy(rel, swaps, out):
    """a copy of REL at OUT whose functions exchange the strings of SWAPS ({function: {old: new}}), each
    old string at least once in its function; the copy's first line says it is a deliberate test bug"""
    text = open(os.path.join(ROOT, rel)).read()
    cpp = rel.endswith(".cpp")
    for fn, table in swaps.items():
        a, b = region(text, fn, cpp)
        body = text[a:b]
        # whole words only: tie_rmin( holds no min(
        pat = re.compile("|".join(r"(?<!\w)" + re.escape(k) for k in table))
        for k in table:
            if not re.search(r"(?<!\w)" + re.escape(k), body):
                raise Setup(f"{rel}: {fn} holds no '{k}' to exchange")
        text = text[:a] + pat.sub(lambda m: table[m.group(0)], body) + text[b:]
    c = "//" if cpp else "#"
    what = ", ".join(f"{fn}: " + ", ".join(f"{k} -> {v}" for k, v in t.items()) for fn, t in swaps.items())
    with open(out, "w") as f:
        f.write(f"{c} deliberate test bug: a copy of {rel} with min and max exchanged ({what}); "
                f"made by tests/order_strike_test.py\n" + text)
    return out


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def decide(want, swap, got):
    """(decided, for its own reason): pass when the result is the right extreme WANT; a failure counts
    only when the result is the other extreme SWAP (what a min-for-max swap gives)"""
    if want == swap:
        raise Setup(f"inputs not unequal: both extremes are {want!r}")
    # GATE: order_summary_max, order_figures_tie_rmin, order_timing_tie_r, order_set_replica_cut_worst, order_set_replica_share_min
    ok = got == want
    return ("pass" if ok else "fail"), (ok or got == swap), f"got {got!r}, want {want!r}"


def both(rows):
    """the inputs in their order (ab) and reversed (ba)"""
    return (("ab", list(rows)), ("ba", list(reversed(rows))))


def python_cases(mod, inp, got, suffix):
    """the summary, figures and characterise cases on module set MOD (intact or swapped)"""
    s, fig, ch = mod["summary"], mod["figures"], mod["characterise"]
    v = inp["largest_charge"]    # summary.py: strike rows (q_fC)
    for o, rows in both(v["q_fC"]):
        got[(v["gate"], f"largest_charge_{o}{suffix}")] = decide(v["want"], v["swap"],
                                                                 s.largest_charge([{"q_fC": q} for q in rows]))
    v = inp["longest_tsw"]       # summary.py: qcrit.csv rows by (state, tau) (max_tsw_ps)
    for o, rows in both(v["rows"]):
        q = {(st, float(t)): {"max_tsw_ps": x} for st, t, x in rows}
        for st in ("high", "low"):
            got[(v["gate"], f"longest_tsw_{st}_{o}{suffix}")] = decide(v["want"][st], v["swap"][st], s.longest_tsw(q, st))
    v = inp["top_amplitude"]     # summary.py: noise rows (amp_uA)
    for o, rows in both(v["amp_uA"]):
        got[(v["gate"], f"top_amplitude_{o}{suffix}")] = decide(v["want"], v["swap"],
                                                                s.top_amplitude([{"amp_uA": a} for a in rows]))
    v = inp["tie_rmin"]          # the tie's levels (HI, LO) per R, kOhm (verify/figures.py)
    for o, rows in both(v["levels_kohm"]):
        got[(v["gate"], f"rmin_{o}{suffix}")] = decide(v["want"], v["swap"],
                                                       fig.tie_rmin({r: (h, l) for r, h, l in rows}, v["vdd"]))
    v = inp["tie_resistances"]   # the same per R in Ohm (timing/characterise.py)
    for o, rows in both(v["levels_ohm"]):
        res = dict(zip(("rmin_ok", "rmax_bad"), ch.tie_resistances({r: (h, l) for r, h, l in rows}, v["vdd"])))
        for k in ("rmin_ok", "rmax_bad"):
            got[(v["gate"], f"{k}_{o}{suffix}")] = decide(v["want"][k], v["swap"][k], res[k])


def replica_cases(script, inp, out, got, suffix):
    """tests/cases/set/replica.py (or its swapped copy SCRIPT) as set_test.sh calls it, on files"""
    def call(*args):
        r = subprocess.run([sys.executable, script] + list(args), capture_output=True, text=True)
        if r.returncode != 0:
            raise Setup(f"{os.path.basename(script)} {' '.join(args)}: exit {r.returncode}: {r.stderr.strip()}")
        return r.stdout.strip()
    v = inp["worst"]             # .q files of classic and of the cut copy (bisection Qcrit, 4th field)
    for o, rows in both(v["keys_classic_cut_fC"]):
        c, x = os.path.join(out, f"c_{o}{suffix}.q"), os.path.join(out, f"x_{o}{suffix}.q")
        with open(c, "w") as fc, open(x, "w") as fx:
            for k, q, cut in rows:
                fc.write(f"{k} 0 2 {q} 1\n")
                fx.write(f"{k} 0 2 {cut} 1\n")
        got[(v["gate"], f"worst_{o}{suffix}")] = decide(v["want"], v["swap"], call("worst", x, c, v["step"]))
    v = inp["smaller"]           # an info.csv with the two states' shares, then with them exchanged
    for o, (hi, lo) in both(v["share_high_low"]):
        info = os.path.join(out, f"info_{o}{suffix}.csv")
        with open(info, "w") as f:
            f.write(f"key,value\ncell,pst_inv_1\nreplica_share_high,{hi}\nreplica_share_low,{lo}\n")
        got[(v["gate"], f"smaller_{o}{suffix}")] = decide(v["want"], v["swap"], call("smaller", info))


def cpp_swapped_cases(out, got):
    """strike_orders.h's cases through driver.cpp and a copy of result.cpp whose reducers take min"""
    src = swapped_copy(RESULT, {"point_tally": {"std::max(": "std::min("},
                                "tsw_max": {"std::max(": "std::min(", "v > m.tsw": "v < m.tsw"}},
                       os.path.join(out, "result_swapped.cpp"))
    exe = os.path.join(out, "driver_swapped")
    cmd = ["g++", "-std=c++17", "-O0", "-I", os.path.join(ROOT, "src"), os.path.join(ROOT, DRIVER), src, "-o", exe]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise Setup(f"cannot run g++: {e.strerror}")
    if r.returncode != 0:
        raise Setup(f"g++ {DRIVER} with {src}: exit {r.returncode}: " + (r.stderr.strip().splitlines() or [""])[0])
    r = subprocess.run([exe], capture_output=True, text=True)
    if r.returncode != 0:
        raise Setup(f"{exe}: exit {r.returncode}: {r.stderr.strip()}")
    n = 0
    for line in r.stdout.splitlines():
        w = line.split("\t")
        if len(w) != 6 or w[2] not in ("0", "1"):
            raise Setup(f"{exe}: not gate, case, holds, result, greatest, least: {line!r}")
        gate, name, holds, res, most, least = w
        # the decision is the header's (holds); a failure counts when the result is the least input
        got[(gate, name + "_swapped")] = ("pass" if holds == "1" else "fail", holds == "1" or res == least,
                                          f"got {res!r}, the greatest input is {most!r}")
        n += 1
    if not n:
        raise Setup(f"{exe} printed no case")


def main():
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gates/order_strike"))
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    table = []
    with open(os.path.join(ROOT, "tests/gates/cases.tsv")) as f:
        for row in csv.reader((l for l in f if l.strip() and not l.startswith("#")), delimiter="\t",
                              quoting=csv.QUOTE_NONE):
            if len(row) == 7 and row[5] == RUNNER:
                table.append(row)
    record.start(RUNNER)
    t0 = time.time()
    got = {}
    try:
        inp = json.load(open(os.path.join(ROOT, INPUTS)))
        intact = {"summary": load(os.path.join(ROOT, SUMMARY), "summary"),
                  "figures": load(os.path.join(ROOT, FIGURES), "figures"),
                  "characterise": load(os.path.join(ROOT, CHARACTERISE), "characterise")}
        python_cases(intact, inp, got, "")
        swapped = {
            "summary": load(swapped_copy(SUMMARY, {"largest_charge": {"max(": "min("}, "longest_tsw": {"max(": "min("},
                                                   "top_amplitude": {"max(": "min("}},
                                         os.path.join(out, "summary_swapped.py")), "summary_swapped"),
            "figures": load(swapped_copy(FIGURES, {"tie_rmin": {"min(": "max("}},
                                         os.path.join(out, "figures_swapped.py")), "figures_swapped"),
            "characterise": load(swapped_copy(CHARACTERISE, {"tie_resistances": MINMAX},
                                              os.path.join(out, "characterise_swapped.py")), "characterise_swapped")}
        python_cases(swapped, inp, got, "_swapped")
        replica_cases(os.path.join(ROOT, REPLICA), inp, out, got, "")
        replica_cases(swapped_copy(REPLICA, {"worst": {"d > w[0]": "d < w[0]"}, "smaller": {"min(": "max("}},
                                   os.path.join(out, "replica_swapped.py")), inp, out, got, "_swapped")
        cpp_swapped_cases(out, got)
    except (Setup, OSError, subprocess.SubprocessError, ImportError, ValueError, KeyError) as e:
        print(f"ORDER_STRIKE: FAIL (cannot make the cases: {e})")
        return 1
    bad = 0
    for gate, case, _, _, expect, _, _ in table:
        if (gate, case) not in got:
            print(f"CASE {gate} {case}: ERROR no such case in tests/order_strike_test.py")
            bad = 1
            continue
        decided, own, why = got[(gate, case)]
        if not own:
            # refused, but not with the other extreme: a failure for another reason proves nothing
            print(f"CASE {gate} {case}: ERROR {decided} for another reason: {why}")
            bad = 1
            continue
        ok = record.case(RUNNER, gate, case, expect, decided)
        bad |= not ok
        print(f"CASE {gate} {case}: expected {expect}, got {decided} {'ok' if ok else 'WRONG'} ({why})")
    for gate, case in sorted(set(got) - {(r[0], r[1]) for r in table}):
        print(f"CASE {gate} {case}: ERROR made here but not in tests/gates/cases.tsv")
        bad = 1
    print(f"ORDER_STRIKE: {'PASS' if not bad else 'FAIL'} ({len(table)} cases in {time.time() - t0:.1f} s)")
    return bad


if __name__ == "__main__":
    sys.exit(main())
