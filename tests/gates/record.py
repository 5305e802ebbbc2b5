#!/usr/bin/env python3
"""Record the outcome of one case of a gate (tests/gates/cases.tsv) for the completeness test.

Every case runner writes build/gates/results/RUNNER.tsv: a first line "# run TOKEN" naming the
run it belongs to, then one line per case it ran, "gate<TAB>case<TAB>expect<TAB>got" with expect and
got each "pass" or "fail" (got: what the gate decided on the case). The run is
build/gates/results/RUN, one token made fresh at the start of a CI run (`record.py --new-run`, .ci/run);
a runner started outside CI with no RUN there makes one. tests/gates/complete.py reads these files
after CI's stages and fails on a case of the table with no line, with got != expect, or in a file of
another run.

  record.py --new-run                           a new run: a fresh token in RUN
  record.py RUNNER --start                      empty RUNNER's file, stamped with the run (at the start of a runner)
  record.py RUNNER GATE CASE EXPECT GOT         add one line; exit 1 when GOT != EXPECT
From Python: sys.path.insert(0, "tests/gates"); import record; record.start(r); record.case(r, ...)
"""
import os
import secrets
import sys

# NOGATE: fails only on bad input (a name or outcome it cannot record) and when a case decided otherwise,
# which the runner that calls it reports

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
RESULTS = os.path.join(ROOT, "build", "gates", "results")
RUN = os.path.join(RESULTS, "RUN")
OUTCOMES = ("pass", "fail")


def path(runner):
    if not runner or "/" in runner or runner.startswith("."):
        raise ValueError(f"record: bad runner name {runner!r}")
    return os.path.join(RESULTS, runner + ".tsv")


def new_run():
    """a fresh random token into RUN (written whole: a reader never sees half of it)"""
    os.makedirs(RESULTS, exist_ok=True)
    token = secrets.token_hex(8)
    with open(RUN + ".tmp", "w") as f:
        f.write(token + "\n")
    os.replace(RUN + ".tmp", RUN)
    return token


def run_token():
    """this run's token; with no RUN yet, a new one (the first of runners started together wins)"""
    os.makedirs(RESULTS, exist_ok=True)
    tmp = f"{RUN}.{os.getpid()}"
    with open(tmp, "w") as f:
        f.write(secrets.token_hex(8) + "\n")
    try:
        os.link(tmp, RUN)                     # whole, and only where there is no RUN yet
    except FileExistsError:
        pass
    finally:
        os.remove(tmp)
    token = open(RUN).read().strip()
    if not token:
        raise ValueError(f"record: {RUN} holds no run token")
    return token


def start(runner):
    header = f"# run {run_token()}\n"
    with open(path(runner), "w") as f:
        f.write(header)


def case(runner, gate, name, expect, got):
    """Append one line; returns True when the gate decided as the case expects."""
    for v in (expect, got):
        if v not in OUTCOMES:
            raise ValueError(f"record: outcome {v!r} is not pass or fail")
    for v in (gate, name):
        if not v or any(ch in v for ch in "\t\n"):
            raise ValueError(f"record: bad gate or case name {v!r}")
    if not os.path.exists(path(runner)):       # a runner that never started: its file gets the run too
        start(runner)
    # one short write per line in append mode: lines of runners in parallel never interleave
    with open(path(runner), "a") as f:
        f.write(f"{gate}\t{name}\t{expect}\t{got}\n")
    return expect == got


def main(argv):
    if argv == ["--new-run"]:
        print(f"record: run {new_run()} ({RUN})")
        return 0
    if len(argv) == 2 and argv[1] == "--start":
        try:
            start(argv[0])
        except ValueError as e:
            print(e, file=sys.stderr)
            return 2
        return 0
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: record.py --new-run | record.py RUNNER --start | record.py RUNNER GATE CASE EXPECT GOT",
              file=sys.stderr)
        return 2
    try:
        return 0 if case(*argv) else 1
    except ValueError as e:
        print(e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
