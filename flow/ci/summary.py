#!/usr/bin/env python3
"""CI's per-stage summary: every stage of flow/ci/stages.tsv with its status, wall and CPU seconds,
its unit of work and count (build/ci/NAME.tsv, written by flow/ci/stage.py), and the seconds per unit.
A stage with no record did not run (a stage it waits for failed, or CI stopped at the first failure).

  python3 flow/ci/summary.py [TOTAL_SECONDS]     exit 1 when a stage failed or did not run
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stage import OUT, stages  # noqa: E402


def main():
    # NOGATE: a summary of the stages' own statuses
    rows, bad, cpu = [], 0, 0.0
    for r in stages():
        p = os.path.join(OUT, r["stage"] + ".tsv")
        if not os.path.isfile(p):
            rows.append((r["stage"], "not run", "", "", "", r["unit"], ""))
            bad += 1
            continue
        name, status, wall, c, unit, count = open(p).read().rstrip("\n").split("\t")
        per = "%.2f" % (float(wall) / int(count)) if count.isdigit() and int(count) else ""
        rows.append((name, status, wall, c, count, unit, per))
        cpu += float(c)
        bad += status != "ok"
    print("--- CI stages (nproc=%d): wall s, CPU s, count, unit, wall s per unit" % len(os.sched_getaffinity(0)))
    for name, status, wall, c, count, unit, per in rows:
        print("%-11s %-7s %6s %7s %7s  %-34s %s" % (name, status, wall, c, count, unit, per))
    total = sys.argv[1] if len(sys.argv) > 1 else "?"
    print("total %s s wall, %.0f s CPU" % (total, cpu))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
