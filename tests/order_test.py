#!/usr/bin/env python3
"""Every worst, least or greatest value fed unequal inputs in one order and then the other
(runner `order`): a value that takes the least for the greatest, or that depends on the order of
its inputs, fails.

  python3 tests/order_test.py [OUT]          (default build/order)

Runs every case of tests/gates/cases.tsv whose runner is `order`. A case is VALUE/ORDER or
VALUE/ORDER/FAULT: the function that computes VALUE in the product, fed the written inputs of
tests/cases/order/ in ORDER (ab: as written; ba: the other order, below), or, with FAULT, the same
function from a copy of its file patched by tests/cases/order/FAULT.patch (a planted fault: min for
max, or an order dependence). The value must equal the expected one of the inputs' file, to 6
significant digits; a failing case must miss it on its own side (lower: below it, upper: above it),
or the runner fails (a fault that broke something else proves nothing). Every decision is recorded
(tests/gates/record.py order). No kit, no simulation: a second or less.

Values (gate: inputs; ab / ba):
  order_max_transition: liberty_cells.json, two results put through char/liberty.py's write_liberty
    (ab: the cell with the smaller last slew index first, the largest transition in rise_transition;
    ba: the other cell first, rise and fall transition tables swapped). input_max_transition (every
    input pin and default_max_transition), largest_transition (an output's max_transition under its
    last slew index), output_max_transition (one above it, held to the index); check_* the same two
    from verify/check.py's output_limits on the written file; measured_* from its max_transition_want
    on the tables' last-slew, last-load transitions (rise then fall) as the measurements.
  order_max_load: tables.tsv through char/nldm.py's read_tables and max_load, each row of
    max_load.tsv (ab: the drives in rising order; ba: a copy with the load rows reversed).
  order_simcheck_levels: levels.tsv through timing/simcheck.py's levels, vol and voh (ab: the
    states as written; ba: in reverse order).
  order_worst_agreement: agreement.tsv through verify/check.py's Checker.near (verify_worst) and
    verify/figures.py's keep_worst (figures_worst) (ab: as written; ba: reversed).
Prints one line per case and "ORDER: PASS|FAIL"; exit 1 when a case decides otherwise than it
expects or fails for another reason, 2 when the table names a case this runner cannot make.
"""
import copy
import csv
import importlib.util
import json
import os
import shutil
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
for d in ("char", "timing", "verify", os.path.join("tests", "gates")):
    sys.path.insert(0, os.path.join(ROOT, d))
import record  # noqa: E402

RUNNER = "order"
CASES = os.path.join(ROOT, "tests", "cases", "order")
ORDERS = ("ab", "ba")


class Setup(Exception):
    """an input of the cases could not be made (exit 2 or 1, never a recorded decision)"""


def tsv(path):
    with open(path) as f:
        return [r for r in csv.reader((l for l in f if l.strip() and not l.startswith("#")),
                                      delimiter="\t", quoting=csv.QUOTE_NONE)]


# ---- the product's modules, or a copy with a planted fault ------------------------------------------

def patch_target(fault):
    """(header gate, repository path) of tests/cases/order/FAULT.patch"""
    path = os.path.join(CASES, fault + ".patch")
    if not os.path.isfile(path):
        raise Setup(f"no planted fault {path}")
    text = open(path).read().splitlines()
    gate = text[0].split("gate ", 1)[1].split(")", 1)[0] if "gate " in text[0] else None
    target = next((l[4:].split("/", 1)[1] for l in text if l.startswith("+++ ")), None)
    if not text[0].startswith("deliberate test bug") or target is None:
        raise Setup(f"{path}: not a deliberate test bug's patch (its first line says so; +++ names the file)")
    return gate, target


def apply_patch(fault, dest):
    """the patched copy of the fault's file under DEST: each hunk's old lines found exactly once"""
    text = open(os.path.join(CASES, fault + ".patch")).read().splitlines()
    _, target = patch_target(fault)
    hunks = []
    for line in text:
        if line.startswith("@@"):
            hunks.append(([], []))
        elif hunks and line[:1] in (" ", "-", "+") and not line.startswith(("--- ", "+++ ")):
            old, new = hunks[-1]
            if line[0] != "+":
                old.append(line[1:])
            if line[0] != "-":
                new.append(line[1:])
    lines = open(os.path.join(ROOT, target)).read().split("\n")
    for old, new in hunks:
        at = [i for i in range(len(lines) - len(old) + 1) if lines[i:i + len(old)] == old]
        if len(at) != 1:
            raise Setup(f"{fault}.patch: a hunk found {len(at)} times in {target}, not once")
        lines[at[0]:at[0] + len(old)] = new
    # the file's whole folder beside it (the data it reads beside itself: char/limits.tsv, ...)
    folder = os.path.join(dest, os.path.dirname(target))
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(os.path.join(ROOT, os.path.dirname(target)), folder,
                    ignore=shutil.ignore_patterns("__pycache__"))
    path = os.path.join(dest, target)
    open(path, "w").write("\n".join(lines))
    return path


class Code:
    """the modules a case runs: the product's, but the fault's file from its patched copy"""
    def __init__(self, out, fault=None):
        self.fault, self.patched = fault, {}
        if fault:
            _, target = patch_target(fault)
            self.patched[target] = apply_patch(fault, os.path.join(out, "faults", fault))

    def __call__(self, rel):
        if rel not in self.patched:
            return __import__(os.path.splitext(os.path.basename(rel))[0])
        spec = importlib.util.spec_from_file_location(f"order_{self.fault}", self.patched[rel])
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        return mod


PRODUCT = None      # Code() of the product, made in main


# ---- order_max_transition ----------------------------------------------------------------------------

def liberty_input():
    return json.load(open(os.path.join(CASES, "liberty_cells.json")))


def results(order):
    """cell name -> (role, result) of liberty_cells.json in ORDER"""
    doc = liberty_input()
    names = {"ab": ("below", "capped"), "ba": ("capped", "below")}[order]
    out = {}
    for name, role in zip(("order_a", "order_b"), names):
        r = copy.deepcopy(doc["roles"][role])
        r.update(cell=name, corner=doc["corner"])
        if order == "ba":
            for a in r["arcs"]:
                a["rise_transition"], a["fall_transition"] = a["fall_transition"], a["rise_transition"]
        out[name] = (role, r)
    return out


def written_liberty(order, code, out):
    """write_liberty of CODE's char/liberty.py on the results in ORDER -> (libread tree, roles)"""
    tag = f"{order}_{code.fault or 'product'}"
    d = os.path.join(out, "liberty", tag)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    res, paths = results(order), []
    for name, (_, r) in res.items():
        paths.append(os.path.join(d, name + ".json"))
        json.dump(r, open(paths[-1], "w"), indent=1)
    lib = os.path.join(d, "order.lib")
    code("char/liberty.py").write_liberty(liberty_input()["corner"]["name"], paths, lib)
    return PRODUCT("verify/libread.py").read(lib), {n: role for n, (role, _) in res.items()}


def pins(lib, roles, role, direction):
    return [(c.name, p) for c in lib.all("cell") if roles.get(c.name) == role
            for p in c.all("pin") if p.attrs.get("direction") == direction]


def number(node, attr):
    v = node.attrs.get(attr)
    return None if v is None else float(v)


def input_max_transition(order, code, out):
    lib, roles = written_liberty(order, code, out)
    got = [(f"{c}.{p.name} max_transition", number(p, "max_transition"))
           for role in ("below", "capped") for c, p in pins(lib, roles, role, "input")]
    got.append(("default_max_transition", number(lib, "default_max_transition")))
    return got, liberty_input()["expect"]["input_max_transition"]


def output_max_transition_of(role, key):
    def value(order, code, out):
        lib, roles = written_liberty(order, code, out)
        return ([(f"{c}.{p.name} max_transition", number(p, "max_transition"))
                 for c, p in pins(lib, roles, role, "output")], liberty_input()["expect"][key])
    return value


def check_tmax_of(role, key):
    """verify/check.py's output_limits (tmax) on the product's Liberty of the results in ORDER"""
    def value(order, code, out):
        lib, roles = written_liberty(order, PRODUCT, out)
        check = code("verify/check.py")
        return ([(f"{c}.{p.name} output_limits tmax", check.output_limits(p)["tmax"])
                 for c, p in pins(lib, roles, role, "output")], liberty_input()["expect"][key])
    return value


def measured_of(role, key):
    """verify/check.py's max_transition_want on the transitions at the last slew and load, rise then
    fall, of the role's tables in ORDER (the measurements of a bench that agrees with the tables)"""
    def value(order, code, out):
        check = code("verify/check.py")
        got = []
        for name, (r_role, r) in results(order).items():
            if r_role != role:
                continue
            for a in r["arcs"]:
                top = [{"out_edge": e, "transition_ns": a[f"{e}_transition"][-1][-1]} for e in ("rise", "fall")]
                got.append((f"{name} {a['from']}->{a['to']} max_transition_want",
                            check.max_transition_want(top, a["slews"][-1])[1]))
        return got, liberty_input()["expect"][key]
    return value


# ---- order_max_load -----------------------------------------------------------------------------------

def tables_file(order, out):
    src = os.path.join(CASES, "tables.tsv")
    if order == "ab":
        return src
    lines = open(src).read().splitlines()
    loads = [l for l in lines if l.split("\t")[0] == "load"]
    rest = [l for l in lines if l.split("\t")[0] != "load" and not l.startswith("#")]
    path = os.path.join(out, "max_load", "tables_ba.tsv")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").write("# a copy of tests/cases/order/tables.tsv with its load rows in reverse order "
                          "(tests/order_test.py, order ba)\n" + "\n".join(rest + loads[::-1]) + "\n")
    return path


def max_load_of(kind, drive, want):
    def value(order, code, out):
        nldm = code("char/nldm.py")
        return [(f"max_load {kind} {drive}", nldm.max_load(nldm.read_tables(tables_file(order, out)), kind, drive))], want
    return value


# ---- order_simcheck_levels ----------------------------------------------------------------------------

def level_of(which):
    def value(order, code, out):
        rows = tsv(os.path.join(CASES, "levels.tsv"))
        states = [r[1:] for r in rows if r[0] == "state"]
        want = {(r[1], r[2]): float(r[3]) for r in rows if r[0] == "expect"}
        if order == "ba":
            states = states[::-1]
        expect, vals = [], {}
        for k, (o, _, bit, lo, hi) in enumerate(states):          # numbered in the order fed
            expect.append((o, k, f"state {k}", int(bit)))
            vals[f"{o}_{k}_min".lower()], vals[f"{o}_{k}_max".lower()] = float(lo), float(hi)
        outs = sorted({o for o, *_ in states})
        vol, voh = code("timing/simcheck.py").levels(expect, vals, outs)
        got = {"vol": vol, "voh": voh}[which]
        wants = [w for (v, o), w in want.items() if v == which]
        if len(wants) != 1:
            raise Setup(f"levels.tsv: {len(wants)} expect rows for {which}")
        return [(f"{which} {o}", got[o]) for o in outs], wants[0]
    return value


# ---- order_worst_agreement ----------------------------------------------------------------------------

def agreement_rows(bench, order):
    rows = [r for r in tsv(os.path.join(CASES, "agreement.tsv")) if r[0] == bench]
    wants = [float(r[6]) for r in rows if r[6] != "-"]
    if len(wants) != 1 or len({r[1] for r in rows}) != 1:
        raise Setup(f"agreement.tsv: {bench} rows must hold one key and one worst")
    return (rows if order == "ab" else rows[::-1]), wants[0]


def verify_worst(order, code, out):
    check = code("verify/check.py")
    rows, want = agreement_rows("verify", order)
    ck = check.Checker("order", check.tolerances(os.path.join(ROOT, "verify", "tolerances.tsv")), False)
    for _, key, _, where, lib, meas, _ in rows:
        ck.near(key, where, float(lib), float(meas))
    w = ck.worst.get(rows[0][1])
    return [(f"Checker.worst {rows[0][1]} ({w[3] if w else 'none'})", w[0] if w else None)], want


def figures_worst(order, code, out):
    figures = code("verify/figures.py")
    rows, want = agreement_rows("figures", order)
    worst = {}
    for _, key, scope, where, excess, _, _ in rows:
        figures.keep_worst(worst, (key, scope), float(excess), where, "-", 0.0)
    w = worst.get((rows[0][1], rows[0][2]))
    return [(f"keep_worst {rows[0][1]} {rows[0][2]} ({w[1] if w else 'none'})", w[0] if w else None)], want


def values():
    """value -> (gate, function(order, code, out) -> ([(label, got)], want))"""
    v = {"input_max_transition": ("order_max_transition", input_max_transition),
         "largest_transition": ("order_max_transition", output_max_transition_of("below", "largest_transition")),
         "output_max_transition": ("order_max_transition", output_max_transition_of("capped", "output_max_transition")),
         "check_largest_transition": ("order_max_transition", check_tmax_of("below", "largest_transition")),
         "check_output_max_transition": ("order_max_transition", check_tmax_of("capped", "output_max_transition")),
         "measured_max_transition": ("order_max_transition", measured_of("below", "largest_transition")),
         "measured_cap": ("order_max_transition", measured_of("capped", "output_max_transition")),
         "vol": ("order_simcheck_levels", level_of("vol")),
         "voh": ("order_simcheck_levels", level_of("voh")),
         "verify_worst": ("order_worst_agreement", verify_worst),
         "figures_worst": ("order_worst_agreement", figures_worst)}
    for name, kind, drive, want, _ in tsv(os.path.join(CASES, "max_load.tsv")):
        v[name] = ("order_max_load", max_load_of(kind, int(drive), float(want)))
    return v


def same6(a, b):
    return float(f"{a:.6g}") == float(f"{b:.6g}")


def decide(got, want):
    """The gate's decision on one case: pass when every value equals the expected one to 6 significant
    digits; else fail, with the sides the misses fall on (none: no value) and a one-line reason."""
    # GATE: order_max_transition, order_max_load, order_simcheck_levels, order_worst_agreement
    miss = [(label, g) for label, g in got if g is None or not same6(g, want)]
    if not got or miss:
        sides = {"none" if g is None else "lower" if g < want else "upper" for _, g in miss} or {"none"}
        text = "; ".join(f"{label} {g!r}" for label, g in miss) or "no value"
        return "fail", sides, f"{text}, expected {want:g}"
    return "pass", set(), f"{len(got)} value(s) = {want:g}"


def main():
    global PRODUCT
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "order"))
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    PRODUCT = Code(out)
    table = [r for r in tsv(os.path.join(ROOT, "tests/gates/cases.tsv")) if len(r) == 7 and r[5] == RUNNER]
    vals = values()
    bad = []
    for gate, case, side, kind, expect, _, _ in table:
        p = case.split("/")
        try:
            fault_gate = patch_target(p[2])[0] if len(p) == 3 else gate
        except Setup:
            fault_gate = None
        if len(p) not in (2, 3) or p[0] not in vals or vals[p[0]][0] != gate or p[1] not in ORDERS or fault_gate != gate:
            bad.append(f"{gate} {case}")
    if bad or not table:
        print(f"ORDER: FAIL (cases this runner cannot make: {', '.join(bad) or 'none in tests/gates/cases.tsv'})")
        return 2
    record.start(RUNNER)
    t0, wrong = time.time(), 0
    for gate, case, side, kind, expect, _, _ in table:
        value, order, *fault = case.split("/")
        try:
            code = Code(out, fault[0]) if fault else PRODUCT
            got, want = vals[value][1](order, code, out)
            decided, sides, why = decide(got, want)
        except Setup as e:
            print(f"CASE {gate} {case}: ERROR cannot make the case: {e}")
            wrong += 1
            continue
        except Exception as e:            # the function raised: no value, a failure of the gate
            decided, sides, why = "fail", {"none"}, f"raised {e.__class__.__name__}: {e}"
        ok = record.case(RUNNER, gate, case, expect, decided)
        # a failing case must miss on its own side: a fault that broke something else proves nothing
        reason_ok = decided == "pass" or sides == {side}
        wrong += not (ok and reason_ok)
        note = "ok" if ok and reason_ok else "WRONG" if not ok else f"WRONG reason (missed {'/'.join(sorted(sides))}, the case says {side})"
        print(f"CASE {gate} {case}: expected {expect}, got {decided} {note} ({why})")
    print(f"ORDER: {'PASS' if not wrong else 'FAIL'} ({len(table)} cases in {time.time() - t0:.1f} s; "
          f"results {os.path.relpath(record.path(RUNNER), ROOT)})")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
