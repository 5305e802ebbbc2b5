"""Readers shared by the case runners: the cases of one runner in tests/gates/cases.tsv, and a
runner's reasons table (gate, case, the regular expression of the one-line reason a failing case
must print)."""
import csv
import os
import re

# NOGATE: readers only; the runners decide

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


def rows(path):
    """The rows of a tab-separated file, '#' lines and blank lines left out, fields as written."""
    with open(path) as f:
        return list(csv.reader((l for l in f if l.strip() and not l.startswith("#")), delimiter="\t",
                               quoting=csv.QUOTE_NONE))


def runner_cases(runner, table=os.path.join(ROOT, "tests", "gates", "cases.tsv")):
    """The rows (gate case side kind expect runner what) of cases.tsv whose runner is RUNNER."""
    return [r for r in rows(table) if len(r) == 7 and r[5] == runner]


def reasons(path):
    """{(gate, case): compiled pattern} of a reasons table (its header row starts with 'gate')."""
    return {(r[0], r[1]): re.compile(r[2], re.M) for r in rows(path) if r[0] != "gate"}


def by_exit(key, rc, txt, reason):
    """A case's decision by the exit status, only when its reason's line is there: (pass|fail|None, line)."""
    m = reason.search(txt)
    return (("pass" if rc == 0 else "fail"), m.group(0)) if m else (None, None)


def judge(runner, script, table, got, reasons, decide=by_exit):
    """Records every case of TABLE (its runner's rows) from GOT {(gate, case): (exit status, output)}:
    decided by DECIDE with the case's reason, or an ERROR line (no such case, no reason, or its reason's
    line missing: a failure for another reason proves nothing); a case made but not in the table is an
    ERROR too. Prints one line a case; returns 1 when any case is an ERROR or decided otherwise."""
    import record
    bad = 0
    for gate, case, _, _, expect, _, _ in table:
        if (gate, case) not in got or (gate, case) not in reasons:
            print(f"CASE {gate} {case}: ERROR no such case in {script} or no reason in reasons.tsv")
            bad = 1
            continue
        rc, txt = got[(gate, case)]
        decided, line = decide((gate, case), rc, txt, reasons[(gate, case)])
        if decided is None:
            print(f"CASE {gate} {case}: ERROR exit {rc} without /{reasons[(gate, case)].pattern}/:\n{txt.rstrip()}")
            bad = 1
            continue
        ok = record.case(runner, gate, case, expect, decided)
        bad |= not ok
        print(f"CASE {gate} {case}: expected {expect}, got {decided} {'ok' if ok else 'WRONG'} ({line.strip()})")
    for gate, case in sorted(set(got) - {(r[0], r[1]) for r in table}):
        print(f"CASE {gate} {case}: ERROR made here but not in tests/gates/cases.tsv")
        bad = 1
    return bad
