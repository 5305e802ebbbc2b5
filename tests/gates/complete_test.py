#!/usr/bin/env python3
"""Cases of the completeness gate (tests/gates/complete.py check), made at run time from the small
committed table of tests/cases/gates/: each copy is one step short of complete (one gate row, one
failing case, one passing case, one NOGATE reason or one recorded outcome taken away, one outcome
flipped, one result the table does not name) and must fail; the unchanged copy must pass.
Records every case (runner `gates`, tests/gates/record.py). Exit 1 when a case decides otherwise.
"""
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import record  # noqa: E402

# NOGATE: a case runner; it fails when the completeness gate decides otherwise than a case expects

CASES = os.path.join(ROOT, "tests", "cases", "gates")
WORK = os.path.join(ROOT, "build", "gates", "complete_test")
RUNNER = "gates"
GATE = "gates_complete"


def lines(path):
    return open(path).read().splitlines(keepends=True)


def without(path, pred):
    """PATH's lines less the first that PRED picks (the damage must change the file)"""
    ls = lines(path)
    for i, l in enumerate(ls):
        if pred(l):
            return "".join(ls[:i] + ls[i + 1:])
    raise SystemExit(f"complete_test: no line to take from {path}")


def copy(name):
    """a fresh copy of the committed table, reached list and scripts under WORK/NAME"""
    d = os.path.join(WORK, name)
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(CASES, d)
    # the reached list names the copy's scripts (paths from the repository's root)
    rel = os.path.relpath(d, ROOT)
    with open(os.path.join(d, "reached.tsv"), "w") as f:
        for s in ("a.sh", "b.py"):
            f.write(f"x\t{rel}/{s}\n")
    return d


def damage(d, name):
    g, c, r = (os.path.join(d, x) for x in ("gates.tsv", "cases.tsv", os.path.join("results", "r.tsv")))
    rel = os.path.relpath(d, ROOT)
    # the gate's `where` names the copy's script
    text = open(g).read().replace(os.path.relpath(os.path.join(CASES, "a.sh"), ROOT), f"{rel}/a.sh")
    open(g, "w").write(text)
    edits = {
        "control": None,
        "gate_row_missing": (g, without(g, lambda l: l.startswith("g_one\t"))),
        "fail_case_missing": (c, without(c, lambda l: l.startswith("g_one\tlo_count\t"))),
        "pass_case_missing": (c, without(c, lambda l: l.startswith("g_one\tlo_in\t"))),
        "nogate_missing": (os.path.join(d, "b.py"),
                           without(os.path.join(d, "b.py"), lambda l: "NOGATE" in l)),
        "marker_missing": (os.path.join(d, "a.sh"),
                           without(os.path.join(d, "a.sh"), lambda l: "GATE: g_one" in l)),
        "result_missing": (r, without(r, lambda l: l.startswith("g_one\tup_in\t"))),
        "result_flipped": (r, open(r).read().replace("g_one\tup_count\tfail\tfail", "g_one\tup_count\tfail\tpass")),
        "result_unlisted": (r, open(r).read() + "g_one\tstray\tfail\tfail\n"),
    }
    # a case taken from the table leaves no result behind either (only the coverage can catch it)
    gone = {"fail_case_missing": "g_one\tlo_count\t", "pass_case_missing": "g_one\tlo_in\t"}
    if name in gone:
        edits[name] = [edits[name], (r, without(r, lambda l: l.startswith(gone[name])))]
    for path, text in ([] if edits[name] is None else
                       edits[name] if isinstance(edits[name], list) else [edits[name]]):
        if text == open(path).read():
            raise SystemExit(f"complete_test: case {name} changed nothing")
        open(path, "w").write(text)


# the problem each damaged copy must be failed for
WHY = {
    "gate_row_missing": "missing from",
    "fail_case_missing": "no case just past the limit on the lower side of kind count",
    "pass_case_missing": "no case just inside the limit on the lower side",
    "nogate_missing": "b.py: can fail in CI",
    "marker_missing": "no `GATE: g_one` marker",
    "result_missing": "up_in: not run",
    "result_flipped": "up_count: the gate decided pass, expected fail",
    "result_unlisted": "stray: run by r but missing from",
}


def main():
    record.start(RUNNER)
    bad = 0
    for name in ("control", "gate_row_missing", "fail_case_missing", "pass_case_missing", "nogate_missing",
                 "marker_missing", "result_missing", "result_flipped", "result_unlisted"):
        d = copy(name)
        damage(d, name)
        r = subprocess.run([sys.executable, os.path.join(HERE, "complete.py"), "check",
                            "--reached", os.path.join(d, "reached.tsv"), "--gates", os.path.join(d, "gates.tsv"),
                            "--cases", os.path.join(d, "cases.tsv"), "--results", os.path.join(d, "results")],
                           capture_output=True, text=True)
        got = {0: "pass", 1: "fail"}.get(r.returncode, "error")
        if got == "fail" and WHY.get(name, "") not in r.stdout:
            got = "error"  # failed, but not for the reason the case was made for
        expect = "pass" if name == "control" else "fail"
        last = (r.stdout.strip().splitlines() or ["(no output)"])[-1]
        if got == "error":
            print(f"CASE {GATE} {name}: ERROR exit {r.returncode}, expected a line with {WHY.get(name)!r}:")
            print(r.stdout + r.stderr)
            bad = 1
            continue
        ok = record.case(RUNNER, GATE, name, expect, got)
        bad |= not ok
        print(f"CASE {GATE} {name}: expected {expect}, got {got} {'ok' if ok else 'WRONG'} ({last})")
    print(f"complete_test: {'PASS' if not bad else 'FAIL'}")
    return bad


if __name__ == "__main__":
    sys.exit(main())
