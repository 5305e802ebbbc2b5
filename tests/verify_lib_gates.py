#!/usr/bin/env python3
"""Cases of the gates of verify/check.py: the damaged copies of tests/damage/liberty_damage.py (a factor
of 2, a swap, ...) and the cases at each gate's limit of tests/cases/verifylib/limits.tsv, each run
through the very check CI applies (verify/check.py's main, in this process) and recorded with
tests/gates/record.py (runner "verifylib").

  verify_lib_gates.py run   [--vdir build/verify] [--libdir lib]    every case; exit 1 if any decided
                                                                   other than expected
  verify_lib_gates.py table                                        the rows of tests/gates/cases.tsv

NOGATE: a case runner: it fails when a case decides other than expected (the gates are in
verify/check.py and verify/bench.py).
Needs the bench's measurements (make -f flow/verify.mk verify-meas); simulates nothing.
A damaged copy must fail on its entry type. A case at the limit must fail on its entry (and on
nothing else) or pass the whole check; the check's own dump (full precision) must show the entry at
the value the case placed, so that the case really sits where it says (F = 0.05 of tol past or inside).
"""
import argparse
import contextlib
import io
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "verify"))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
sys.path.insert(0, os.path.join(ROOT, "tests", "damage"))
import bench    # noqa: E402
import check    # noqa: E402
import liberty_damage as damage   # noqa: E402
import record   # noqa: E402

RUNNER = "verifylib"
LIMITS = os.path.join(ROOT, "tests", "cases", "verifylib", "limits.tsv")
F = 0.05                       # how far past or inside the limit, as a share of the tolerance
TT = "tt_025C_1v80"
REPS = ["classic_inv_1", "st_inv_2", "pst_inv_4", "fold_inv_8", "pst_buf_16", "pst_clkbuf_4"]
# the check's entry type -> the gate (tests/gates/gates.tsv)
GATE = {"delay": "verify_delay", "transition": "verify_transition", "power": "verify_power",
        "capacitance": "verify_capacitance", "leakage": "verify_leakage",
        "cell_leakage_power": "verify_cell_leakage_power", "max_transition": "verify_max_transition",
        "input_slew": "verify_input_slew", "max_transition_top": "verify_max_transition_top",
        "max_capacitance": "verify_max_capacitance", "max_transition_index": "verify_max_transition_index",
        "maxcap_transition": "verify_maxcap_transition",
        "default_max_transition": "verify_max_transition_index", "area": "verify_area",
        "driver_waveform": "verify_driver_waveform", "normalized_driver_waveform": "verify_driver_waveform",
        "units": "verify_header", "thresholds": "verify_header", "operating_conditions": "verify_header",
        "switching_power_split_model": "verify_header", "library": "verify_header",
        "function": "verify_function", "output_level": "verify_output_level",
        "timing_sense": "verify_timing_sense", "leakage_when": "verify_leakage_when",
        "clock": "verify_pin_entries", "power_down_function": "verify_pin_entries", "cell": "verify_cells"}
# gates with a side only (a string is not above or below): their cases are all "upper"
ONE_SIDED = {"verify_function", "verify_timing_sense", "verify_leakage_when", "verify_pin_entries",
             "verify_cells", "verify_max_transition_top", "verify_maxcap_transition"}
KIND = {"verify_delay": "delay", "verify_transition": "transition", "verify_power": "power",
        "verify_capacitance": "capacitance", "verify_leakage": "leakage",
        "verify_cell_leakage_power": "leakage", "verify_max_transition": "transition",
        "verify_input_slew": "transition", "verify_max_transition_top": "transition",
        "verify_output_level": "flag", "verify_cells": "count", "verify_bench_settle": "flag",
        "verify_maxcap_transition": "capacitance"}


def short(corner):
    return corner.split("_")[0]


class Ctx:
    def __init__(self, vdir, libdir, work, extdir):
        self.vdir, self.libdir, self.work, self.extdir = vdir, libdir, work, extdir
        os.makedirs(work, exist_ok=True)
        self.text = {}
        self.lists = measured_cells()

    def lib(self, corner):
        if corner not in self.text:
            with open(os.path.join(self.libdir, f"mazebufgen__{corner}.lib")) as f:
                self.text[corner] = f.read()
        return self.text[corner]

    def json(self, corner, cell):
        return os.path.join(self.vdir, corner, cell + ".json")

    def check(self, lib, corner, jsons, extra=()):
        """verify/check.py on LIB (a path) and the measurements: (status, FAIL lines, dump rows)."""
        dump = os.path.join(self.work, "dump.tsv")
        argv = ["--lib", lib, "--lef", os.path.join(self.libdir, "mazebufgen.lef"), "--corner", corner,
                "--dump", dump, *extra, *jsons]
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            st = check.main(argv)
        fails = [l for l in out.getvalue().splitlines() if l.startswith("VERIFY") and l.endswith("FAIL")]
        rows = []
        if os.path.exists(dump):
            for line in open(dump):
                if not line.startswith("#"):
                    e, w, l, m = line.rstrip("\n").split("\t")
                    rows.append((e, w, float(l), float(m)))
            os.unlink(dump)
        return st, fails, rows, out.getvalue()

    def write(self, name, text):
        p = os.path.join(self.work, name)
        with open(p, "w") as f:
            f.write(text)
        return p

    def write_lib(self, what, text):
        """A Liberty copy for one case, its first line saying it is a deliberate test change."""
        return self.write("case.lib", f"/* a deliberate test change (tests/verify_lib_gates.py): {what} */\n" + text)


def measured_cells():
    """corner -> cells measured there (flow/verify.mk verify-list, as CI measures them)."""
    out = subprocess.run(["make", "--no-print-directory", "-s", "-f", "flow/verify.mk", "verify-list"],
                         cwd=ROOT, capture_output=True, text=True, check=True).stdout
    cells = {}
    for line in out.splitlines():
        k, c = line.split()
        cells.setdefault(k, []).append(c)
    return cells


# ---- the damaged copies of tests/damage/liberty_damage.py (factor 2, swaps, ...) ----

def damage_cases(lists):
    """(case, entry, cell, corner): the damage cases tests/verify_lib_test.sh ran before the cases at the limit."""
    arcs = [c for c in lists[TT] if not c.startswith("tie_")]
    for case, (_, entry, scope) in damage.CASES.items():
        cells = {"reps": REPS, "reps+tie": REPS + ["tie_1"], "tie": ["tie_1"], "header": ["-"],
                 "arcs": arcs}[scope]
        for c in cells:
            yield case, entry, c, TT
        if scope == "arcs":             # the swaps at the other corners too
            for k in sorted(lists):
                if k != TT:
                    for c in lists[k]:
                        if not c.startswith("tie_"):
                            yield case, entry, c, k


def damage_side(case, gate):
    if gate in ONE_SIDED:
        return "upper"
    low = ("half", "_min", "slew_threshold_10", "nom_voltage_tt")
    return "lower" if any(w in case for w in low) else "upper"


def damage_row(case, entry, cell, corner):
    gate = GATE[entry]
    name = f"{case}/{cell}/{short(corner)}"
    what = (f"tests/damage/liberty_damage.py {case} on {'the header' if cell == '-' else cell} of lib/mazebufgen__{corner}.lib "
            f"(a copy written at run time); must fail on {entry}")
    return gate, name, damage_side(case, gate), KIND.get(gate, "equality"), "fail", what


def run_damage(ctx, case, entry, cell, corner):
    """The damage applied to a copy of the committed file written here, then verify/check.py on it."""
    jsons = [ctx.json(corner, c) for c in ctx.lists[corner]]
    with open(os.path.join(ctx.libdir, f"mazebufgen__{corner}.lib")) as f:
        text = f.read()
    try:
        new = damage.CASES[case][0](text, cell)
    except (KeyError, damage.NoDamage, ValueError, AttributeError) as e:
        return None, f"no damaged copy: {e.__class__.__name__} {e}"
    if new == text:
        return None, "no damaged copy: the damage leaves the file as it was"
    lib = ctx.write(f"damaged_{corner}.lib", f"/* a deliberate test bug: tests/damage/liberty_damage.py {case} on {cell} */\n" + new)
    st, fails, _, out = ctx.check(lib, corner, jsons)
    if st not in (0, 1):
        return None, f"check.py did not decide: {out.strip().splitlines()[-1]}"
    hit = [l for l in fails if l.startswith(f"VERIFY {corner} {entry} ")]
    if st == 0:
        return "pass", "the damaged copy passes"
    if not hit:
        return "pass", f"fails, but not on {entry}: {fails[0] if fails else out.strip()[-100:]}"
    return "fail", hit[0][len(f"VERIFY {corner} "):]


# ---- the cases at the limit (tests/cases/verifylib/limits.tsv) ----

def limit_rows():
    for line in open(LIMITS):
        if line.startswith("#") or not line.strip():
            continue
        gate, name, corner, cell, entry, target, kind, term = line.rstrip("\n").split("\t")
        yield dict(gate=gate, set=name, corner=corner, cell=cell, entry=entry, target=target,
                   kind=kind, term=term)


def unit6(v, sign=1):
    """One unit of the 6th significant digit of v (the file's printed precision), on the side of
    the change: below a power of ten (1 -> 0.999999) the unit is ten times smaller."""
    return 10.0 ** (math.floor(math.log10(abs(v) * (1 - 1e-12 if sign < 0 else 1))) - 5)


def limit_cases(r):
    """(case name, side, expect, how: a value function or a string, description) of one row."""
    k, n, tg = r["kind"], r["set"], r["target"]
    if k == "tol":
        for side, sg in (("upper", 1), ("lower", -1)):
            yield f"{n}_{side}_past", side, "fail", ("tol", sg * (1 + F)), f"{tg}: measured {'+-'[sg < 0]} tol x {1 + F:g}"
            yield f"{n}_{side}_inside", side, "pass", ("tol", sg * (1 - F)), f"{tg}: measured {'+-'[sg < 0]} tol x {1 - F:g}"
    elif k in ("unit", "exact"):
        for side, sg in (("upper", 1), ("lower", -1)):
            yield f"{n}_{side}_1unit", side, "fail", ("unit", sg), f"{tg} {'+-'[sg < 0]}1 unit of the 6th digit"
            if k == "unit":
                yield f"{n}_{side}_0.45unit", side, "pass", ("unit", sg * 0.45), f"{tg} {'+-'[sg < 0]}0.45 unit of the 6th digit"
        if k == "exact":
            yield f"{n}_unchanged", "upper", "pass", ("unit", 0), f"{tg} as committed"
    elif k == "top":
        yield f"{n}_1unit", "upper", "fail", ("unit", 1), f"{tg} +1 unit of the 6th digit above the last slew index"
        yield f"{n}_0.45unit", "upper", "pass", ("unit", 0.45), f"{tg} +0.45 unit (equal to 6 digits)"
        yield f"{n}_unchanged", "upper", "pass", ("unit", 0), f"{tg} as committed (equal to the last slew index)"
    elif k.startswith("str:"):
        yield f"{n}_changed", "upper", "fail", ("str", k[4:]), f"{tg} set to {k[4:]}"
        yield f"{n}_unchanged", "upper", "pass", ("unit", 0), f"{tg} as committed"
    elif k == "level":
        for side, sg in (("upper", 1), ("lower", -1)):
            yield f"{n}_{side}_past", side, "fail", ("level", sg * (1 + F)), f"{tg}: rail {'+-'[sg < 0]} 0.1 VDD x {1 + F:g}"
            yield f"{n}_{side}_inside", side, "pass", ("level", sg * (1 - F)), f"{tg}: rail {'+-'[sg < 0]} 0.1 VDD x {1 - F:g}"
    elif k == "settle":
        for side, sg in (("upper", 1), ("lower", -1)):
            yield f"{n}_{side}_past", side, "fail", ("settle", sg * (1 + F)), f"{tg} end level: rail {'+-'[sg < 0]} 0.01 VDD x {1 + F:g}"
            yield f"{n}_{side}_inside", side, "pass", ("settle", sg * (1 - F)), f"{tg} end level: rail {'+-'[sg < 0]} 0.01 VDD x {1 - F:g}"
    elif k == "cells":
        yield f"{n}_one_unmeasured", "upper", "fail", ("cells", 1), "check --all-cells on every measured cell but one"
        yield f"{n}_none_unmeasured", "upper", "pass", ("cells", 0), "check --all-cells on every measured cell"
        yield f"{n}_none_measured", "lower", "fail", ("nomeas", 1), "check (no --all-cells) given no measurement file"
        yield f"{n}_one_measured", "lower", "pass", ("nomeas", 0), "check (no --all-cells) given one cell's measurement"
    elif k == "cells:part":     # a corner measured in part (verify/ci.tsv): no --all-cells
        yield f"{n}_one_not_in_file", "upper", "fail", ("partcells", 1), "check on every cell measured there, the Liberty without CELL (measured but not in the file)"
        yield f"{n}_all_in_file", "upper", "pass", ("partcells", 0), "check on every cell measured there, the Liberty as committed"
        yield f"{n}_none_measured", "lower", "fail", ("nomeas", 1), "check given no measurement file"
        yield f"{n}_one_measured", "lower", "pass", ("nomeas", 0), "check given CELL's measurement"
    elif k in ("maxcap", "maxcap:swap"):
        sw = " (rise and fall transition tables swapped: the worse edge is fall)" if k.endswith("swap") else ""
        lim = "L = min(the check's crossing, the last load index)"
        yield f"{n}_plus1pct", "upper", "fail", ("maxcap", "plus1pct"), f"{tg} = L x 1.01, {lim}{sw}"
        yield f"{n}_1unit", "upper", "fail", ("maxcap", "1unit"), f"{tg} as written + 1 unit of the 6th digit{sw}"
        yield f"{n}_minus1pct", "upper", "pass", ("maxcap", "minus1pct"), f"{tg} = L x 0.99, {lim}{sw}"
        yield f"{n}_at", "upper", "pass", ("maxcap", "at"), f"{tg} = L (every digit), {lim}{sw}"
        yield f"{n}_unchanged", "upper", "pass", ("maxcap", "unchanged"), f"{tg} as written{sw}"
    else:
        raise ValueError(f"{LIMITS}: unknown kind {k!r}")


def pin_of(text, cell, pin):
    lp = [p for c in check.libread.parse(text).all("cell") if c.name == cell for p in c.all("pin") if p.name == pin]
    if len(lp) != 1:
        raise ValueError(f"{len(lp)} pins {cell}.{pin}")
    return lp[0]


def maxcap_copy(ctx, r, which, text):
    """A copy of the Liberty file with one output's max_capacitance placed against L = min(the
    crossing, the last load index), from verify/check.py's output_limits on the file as committed.
    Kind maxcap:swap first swaps the output's rise and fall transition tables (the worse edge is then
    fall): the copy's crossing must be the same load, now reached by the fall transition.
    Returns (path, what was placed)."""
    cell, pin = r["cell"], r["target"].split(":")[1]
    lim = check.output_limits(pin_of(text, cell, pin))
    L = min(lim["crossing"], lim["last_load"])
    swap = r["kind"].endswith("swap")
    if swap:
        a, b = damage.pin_span(text, cell, pin)
        text = damage.swap_tables(text, a, b, "rise_transition", "fall_transition")
        lim2 = check.output_limits(pin_of(text, cell, pin))
        want = {"rise_transition": "fall_transition", "fall_transition": "rise_transition"}[lim["edge"]]
        if lim2["crossing"] != lim["crossing"] or lim2["edge"] != want:
            raise ValueError(f"swapped copy: crossing {lim2['crossing']!r} by {lim2['edge']}, "
                             f"not {lim['crossing']!r} by {want}")
    written = pin_of(text, cell, pin).num("max_capacitance")
    value = {"plus1pct": L * 1.01, "minus1pct": L * 0.99, "at": L, "unchanged": written,
             "1unit": written + unit6(written)}[which]
    if which == "1unit" and not value > L:
        raise ValueError(f"{value!r} is not past L = {L!r}")
    new = damage.edit(text, cell, r["target"], lambda s: repr(value))
    lw = lim2 if swap else lim
    what = (f"{r['set']}_{which}: {cell}.{pin} max_capacitance {value!r} pF, L {L!r} pF "
            f"({lw['edge']} at the last slew reaches {lw['tmax']!r} ns at {lw['crossing']!r}; "
            f"last load {lw['last_load']!r})" + (", transition tables swapped" if swap else ""))
    return ctx.write_lib(what, new), what


def dump_where(r):
    """The dump row (entry, where-test) of a tolerance row's comparison."""
    cell, w = r["cell"], r["target"].split(":")
    if w[0] == "table":
        pin, key, i, j = w[1], w[2], w[3], w[4]
        return lambda where: (where.startswith(cell + " ") and f"->{pin} " in where and f" slew[{i}] " in where
                              and f" load[{j}] " in where and where.endswith(" " + key))
    if w[0] == "pin" and w[2] == "max_transition":
        return lambda where: where.startswith(f"{cell}.{w[1]} (min of ")
    if w[0] == "pin":
        return lambda where: where == f"{cell}.{w[1]} {w[2]}"
    if w[0] == "leak":
        return lambda where: where == f"{cell} when {w[1]}"
    if w[0] == "cell":
        return lambda where: where == cell
    if w[0] == "jslew":
        a, o, e, i, j = w[1:]
        return lambda where: where.startswith(f"{cell} {a}->{o} {e} slew[{i}] ") and f" load[{j}] " in where
    raise ValueError(f"no dump row for {r['target']}")


def find_row(rows, entry, test):
    hit = [x for x in rows if x[0] == entry and test(x[1])]
    if len(hit) != 1:
        raise ValueError(f"{len(hit)} comparisons of {entry} match")
    return hit[0]


def edit_json(path, target, value, work):
    with open(path) as f:
        m = json.load(f)
    w = target.split(":")
    if w[0] == "jslew":
        a, o, e, i, j = w[1], w[2], w[3], int(w[4]), int(w[5])
        ts = [t for t in m["transients"] if t["from"] == a and t["to"] == o and t["out_edge"] == e
              and t["i"] == i and t["j"] == j]
        if len(ts) != 1:
            raise ValueError(f"{len(ts)} transients match {target}")
        ts[0]["input_slew_ns"] = value
    elif w[0] == "jlevel":
        st = [s for s in m["states"] if "".join(str(s["inputs"][p]) for p in m["inputs"]) == w[2]]
        if len(st) != 1:
            raise ValueError(f"{len(st)} states match {target}")
        st[0]["outputs"][w[1]] = value
    p = os.path.join(work, os.path.basename(path))
    with open(p, "w") as f:
        json.dump(m, f)
    return p


def json_value(path, target):
    with open(path) as f:
        m = json.load(f)
    w = target.split(":")
    st = [s for s in m["states"] if "".join(str(s["inputs"][p]) for p in m["inputs"]) == w[2]][0]
    return st["outputs"][w[1]], m["corner"]["vdd"]


def run_settle(ctx, r, x):
    """verify/bench.py on a copy of the CI session's log with one transient's end level moved."""
    corner, cell, tag = r["corner"], r["cell"], r["target"]
    # the session's log: WORK/CELL_CORNER/CELL.log (verify/bench.py: a folder per session), or
    # WORK/CELL.log as bench.py wrote it before it gave each session its own folder
    logs = [os.path.join(ctx.vdir, corner, "work", f"{cell}_{corner}", cell + ".log"),
            os.path.join(ctx.vdir, corner, "work", cell + ".log")]
    log = next((p for p in logs if os.path.exists(p)), logs[0])
    lines = open(log).read().split("\n")
    hit = [k for k, l in enumerate(lines) if l.strip().startswith(f"VM {tag} vend ")]
    if len(hit) != 1:
        raise ValueError(f"{len(hit)} lines 'VM {tag} vend' in {log}")
    vdd = check.corner_row(corner)["vdd"]
    v = float(lines[hit[0]].split()[3])
    value = round(v / vdd) * vdd + x * 0.01 * vdd
    lines[hit[0]] = f"VM {tag} vend {value!r}"
    copy = ctx.write("case.log", "\n".join(lines))
    out = os.path.join(ctx.work, "bench.json")
    argv = ["--lib", os.path.join(ctx.libdir, f"mazebufgen__{corner}.lib"), "--cell", cell, "--corner", corner,
            "--netlist", os.path.join(ctx.extdir, cell, cell + "_rc.spice"), "--out", out, "--from-log", copy]
    err, so = io.StringIO(), io.StringIO()
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(so):
        st = bench.main(argv)
    msg = (err.getvalue() + so.getvalue()).strip()
    if st == 0:
        return "pass", f"bench passes (end {value!r} V)", None
    if f"{tag}: output did not settle" in msg:
        return "fail", msg.splitlines()[0], None
    return "fail", msg, "the bench failed on something else"


def run_limit(ctx, r, how, base):
    """Make one case and run the check on it: (got, detail, problem or None)."""
    corner, cell, target, entry = r["corner"], r["cell"], r["target"], r["entry"]
    if how[0] == "settle":
        return run_settle(ctx, r, how[1])
    libp = os.path.join(ctx.libdir, f"mazebufgen__{corner}.lib")
    jsons = [ctx.json(corner, cell)]
    extra = []
    want_row = None
    op, x = how
    text = ctx.lib(corner)
    if op == "tol":
        _, m = base
        rel, ab = check.tolerances()[entry.split("+")[0]]
        tol = max(rel * abs(m), ab)
        value = m + x * tol
        if target.startswith("j"):
            jsons = [edit_json(jsons[0], target, value, ctx.work)]
        else:
            libp = ctx.write_lib(f"{r['set']}: {target} of {cell} set to {value!r}",
                                 damage.edit(text, cell, target, lambda s: repr(value)))
        want_row = (value, m, tol, x)
    elif op == "level":
        level, vdd = json_value(jsons[0], target)
        rail = round(level / vdd) * vdd
        value = rail + x * 0.1 * vdd
        jsons = [edit_json(jsons[0], target, value, ctx.work)]
    elif op == "unit":
        if x:
            libp = ctx.write_lib(f"{r['set']}: {target} of {cell} moved by {x:g} unit of the 6th digit",
                                 damage.edit(text, cell, target, lambda s: repr(float(s) + x * unit6(float(s), x))))
    elif op == "str":
        libp = ctx.write_lib(f"{r['set']}: {target} of {cell} set to {x}", damage.edit(text, cell, target, lambda s: x))
    elif op == "cells":
        extra = ["--all-cells"]
        cells = ctx.lists[corner][:-1] if x else ctx.lists[corner]
        jsons = [ctx.json(corner, c) for c in cells]
    elif op == "nomeas":
        jsons = [] if x else jsons
    elif op == "partcells":
        jsons = [ctx.json(corner, c) for c in ctx.lists[corner]]
        if cell not in ctx.lists[corner] or len(jsons) < 2:
            raise ValueError(f"{cell} is not one of several cells measured at {corner}")
        if x:
            a, b = damage.cell_span(text, cell)
            libp = ctx.write_lib(f"{r['set']}: cell {cell} removed", text[:a] + text[b:])
    elif op == "maxcap":
        libp, placed = maxcap_copy(ctx, r, x, text)
    st, fails, rows, out = ctx.check(libp, corner, jsons, extra)
    if st not in (0, 1):
        return None, out.strip()[-200:], "the check did not run"
    got = "pass" if st == 0 else "fail"
    problem = None
    entry, *also = entry.split("+")          # entries that must fail too (a moved `when`)
    mine = [l for l in fails if l.startswith(f"VERIFY {corner} {entry} ")]
    if got == "fail" and len([l for l in fails if l.split()[2] in also]) + len(mine) != len(fails):
        problem = f"fails on another entry too: {[l for l in fails if l not in mine][0]}"
    if got == "fail" and not mine:
        got = "pass"          # this gate did not decide fail
    others = sorted({l.split()[2] for l in fails if l not in mine})
    detail = (mine[0][len(f"VERIFY {corner} "):] if mine else "check passes" if not fails
              else f"{entry} passes (the copy fails on {', '.join(others)} only)")
    if op == "maxcap":
        detail += f" [{placed}]"
    if want_row:
        value, m, tol, x = want_row
        _, _, l2, m2 = find_row(rows, entry, dump_where(r))
        ratio = (l2 - m2) / tol
        if l2 != value or m2 != m or abs(ratio - x) > 1e-6 * abs(x):
            problem = f"the check compared {l2!r} with {m2!r}, not {value!r} with {m!r}"
        # could the file's printed 6 digits hold this case? (the copy carries every digit anyway)
        r6 = (float(f"{value:.6g}") - m) / tol
        detail += f" [diff/tol {ratio:+.6f}; printed to 6 digits {r6:+.6f}" + (
            ", which 6 digits cannot express]" if (abs(r6) > 1) != (abs(x) > 1) else "]")
    return got, detail, problem


def baseline(ctx, r):
    """The measured value of a tolerance row, from the check's dump of the unchanged file."""
    libp = os.path.join(ctx.libdir, f"mazebufgen__{r['corner']}.lib")
    st, fails, rows, out = ctx.check(libp, r["corner"], [ctx.json(r["corner"], r["cell"])])
    if st != 0:
        raise ValueError(f"the unchanged file fails: {fails[:1]}")
    entry = r["entry"].split("+")[0]          # the entry the case is placed on
    _, _, lib, m = find_row(rows, entry, dump_where(r))
    rel, ab = check.tolerances()[entry]
    term = "rel" if rel * abs(m) > ab else "abs"
    if term != r["term"]:
        raise ValueError(f"{r['set']}: at measured {m!r} the {term} term governs, not {r['term']}")
    return lib, m


def unreadable_index(ctx):
    """A copy of the tt file with fold_inv_8's first cell_rise index_1 unreadable ("0.01x"), checked
    with classic_inv_1's measurement only: must fail, naming that table."""
    text = ctx.lib(TT)
    a, b = damage.cell_span(text, "fold_inv_8")
    ts, te = damage.span_of_group(text, r'\bcell_rise \("[^"]*"\) \{', a, b)
    k = text.index('index_1("', ts, te) + len('index_1("')
    k = text.index(",", k)
    libp = ctx.write_lib("fold_inv_8's first cell_rise index_1: a number made unreadable", text[:k] + "x" + text[k:])
    st, fails, _, out = ctx.check(libp, TT, [ctx.json(TT, "classic_inv_1")])
    hit = [l for l in fails if l.startswith(f"VERIFY {TT} table fold_inv_8.Y cell_rise")]
    # GATE: verify_lib_input_refused (judged here: check.py fails naming the table it cannot read; a
    # failure on anything else decides nothing)
    if st == 1 and hit:
        return "fail", hit[0]
    if st == 0:
        return "pass", "status 0"
    return None, f"status {st}, not failed on the table: {fails[:1] or out.strip()[-120:]}"


def committed_index(ctx):
    """The tt file as committed, checked with classic_inv_1's measurement only: passes (the pair of
    unreadable_index)."""
    st, fails, _, out = ctx.check(os.path.join(ctx.libdir, f"mazebufgen__{TT}.lib"), TT, [ctx.json(TT, "classic_inv_1")])
    return ("pass" if st == 0 else "fail"), f"status {st}" + (f": {fails[:1] or out.strip()[-120:]}" if st else "")


def case_rows(lists):
    for c in damage_cases(lists):
        yield damage_row(*c)
    # recorded by tests/verify_lib_test.sh (a bench session of its own)
    yield ("verify_timing_sense", "bench_noswitch/classic_inv_1/tt", "upper", "equality", "fail",
           "tests/verify_lib_test.sh: verify/bench.py on tests/cases/char/t_noswitch.spice (output behind "
           "1 Gohm, never switches) as classic_inv_1, then check.py: no arc expected where the Liberty has one")
    yield ("verify_input_refused", "netlist_missing", "upper", "flag", "fail",
           "tests/verify_lib_test.sh: verify/bench.py on classic_inv_1 at tt with --netlist naming a file that is not there")
    yield ("verify_lib_input_refused", "lib_as_committed/tt", "upper", "flag", "pass",
           "tests/verify_lib_gates.py: check.py on the tt Liberty as committed with classic_inv_1's measurement")
    yield ("verify_lib_input_refused", "lib_index_unreadable/fold_inv_8/tt", "upper", "flag", "fail",
           "tests/verify_lib_gates.py: the same on a copy with fold_inv_8's first cell_rise index_1 unreadable "
           "(0.01x; its first line says it is a deliberate test bug), a cell not measured")
    for r in limit_rows():
        for name, side, expect, how, what in limit_cases(r):
            yield (r["gate"], name, side, KIND.get(r["gate"], "equality"), expect,
                   f"{r['cell']} at {r['corner']}: {what}" + ("" if how[0] in ("cells", "nomeas", "level", "settle", "partcells") or r["target"].startswith("j")
                                                               else " (a copy of lib/, one entry set)"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["run", "table"])
    ap.add_argument("--vdir", default=os.path.join(ROOT, "build", "verify"))
    ap.add_argument("--libdir", default=os.path.join(ROOT, "lib"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "gates", "verifylib"))
    ap.add_argument("--extdir", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--only", help="run only the cases whose gate/name contains this (not recorded)")
    a = ap.parse_args()
    if a.what == "table":
        for g, n, side, kind, expect, what in case_rows(measured_cells()):
            print("\t".join((g, n, side, kind, expect, RUNNER, what)))
        return 0
    ctx = Ctx(a.vdir, a.libdir, a.work, a.extdir)
    if not a.only:
        record.start(RUNNER)
    ok = bad = 0

    def report(gate, name, expect, got, detail, problem=None):
        nonlocal ok, bad
        if got is not None and not a.only:       # a partial run (--only) records nothing
            record.case(RUNNER, gate, name, expect, got)
        good = got == expect and problem is None
        print(f"{'PASS' if good else 'FAIL'} {gate} {name}: expect {expect}, got {got}: {detail}"
              + (f" PROBLEM {problem}" if problem else ""), flush=True)
        ok, bad = ok + good, bad + (not good)

    for case, entry, cell, corner in damage_cases(ctx.lists):
        gate, name = GATE[entry], f"{case}/{cell}/{short(corner)}"
        if a.only and a.only not in f"{gate}/{name}":
            continue
        got, detail = run_damage(ctx, case, entry, cell, corner)
        report(gate, name, "fail", got, detail, None if got else detail)
    for r in limit_rows():
        cases = [c for c in limit_cases(r) if not a.only or a.only in f"{r['gate']}/{c[0]}"]
        if not cases:
            continue
        try:
            base = baseline(ctx, r) if r["kind"] == "tol" else None
        except ValueError as e:
            for name, side, expect, how, what in cases:
                report(r["gate"], name, expect, None, "", str(e))
            continue
        for name, side, expect, how, what in cases:
            try:
                got, detail, problem = run_limit(ctx, r, how, base)
            except (ValueError, OSError, damage.NoDamage) as e:
                got, detail, problem = None, "", f"{e.__class__.__name__} {e}"
            report(r["gate"], name, expect, got, f"{what}: {detail}", problem)
    # a Liberty index that cannot be read fails, also in a cell not measured (verify_lib_input_refused);
    # the file as committed passes
    if not a.only or "verify_lib_input_refused" in a.only:
        got, detail = committed_index(ctx)
        report("verify_lib_input_refused", "lib_as_committed/tt", "pass", got, detail)
        got, detail = unreadable_index(ctx)
        report("verify_lib_input_refused", "lib_index_unreadable/fold_inv_8/tt", "fail", got, detail, None if got else detail)
    print(f"verify gates: {ok} cases as expected, {bad} not")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
