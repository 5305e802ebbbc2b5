#!/usr/bin/env python3
"""Record the outcome of one case of a gate (tests/gates/cases.tsv) for the completeness test.

Every case runner writes build/gates/results/RUNNER.tsv: one line per case it ran,
"gate<TAB>case<TAB>expect<TAB>got" with expect and got each "pass" or "fail" (got: what the
gate decided on the case). tests/gates/complete.py reads these files after CI's stages and
fails on a case of the table with no line, or with got != expect.

  record.py RUNNER --start                      empty RUNNER's file (at the start of a run)
  record.py RUNNER GATE CASE EXPECT GOT         add one line; exit 1 when GOT != EXPECT
From Python: sys.path.insert(0, "tests/gates"); import record; record.start(r); record.case(r, ...)
"""
import os
import sys

# NOGATE: fails only on bad input (a name or outcome it cannot record) and when a case decided otherwise,
# which the runner that calls it reports

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
RESULTS = os.path.join(ROOT, "build", "gates", "results")
OUTCOMES = ("pass", "fail")


def path(runner):
    if not runner or "/" in runner or runner.startswith("."):
        raise ValueError(f"record: bad runner name {runner!r}")
    return os.path.join(RESULTS, runner + ".tsv")


def start(runner):
    os.makedirs(RESULTS, exist_ok=True)
    open(path(runner), "w").close()


def case(runner, gate, name, expect, got):
    """Append one line; returns True when the gate decided as the case expects."""
    for v in (expect, got):
        if v not in OUTCOMES:
            raise ValueError(f"record: outcome {v!r} is not pass or fail")
    for v in (gate, name):
        if not v or any(ch in v for ch in "\t\n"):
            raise ValueError(f"record: bad gate or case name {v!r}")
    os.makedirs(RESULTS, exist_ok=True)
    # one short write per line in append mode: lines of runners in parallel never interleave
    with open(path(runner), "a") as f:
        f.write(f"{gate}\t{name}\t{expect}\t{got}\n")
    return expect == got


def main(argv):
    if len(argv) == 2 and argv[1] == "--start":
        start(argv[0])
        return 0
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: record.py RUNNER --start | record.py RUNNER GATE CASE EXPECT GOT", file=sys.stderr)
        return 2
    try:
        return 0 if case(*argv) else 1
    except ValueError as e:
        print(e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
