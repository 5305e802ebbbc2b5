#!/usr/bin/env python3
"""Collect the simcheck results of every release cell at every corner.

usage: simcheck_summary.py [--res build/sim/check] [--out build/sim/simcheck.md]
A missing result counts as a failure. Exit 1 unless every cell passed at every corner. The table names
its run (flow/runinfo.py): the command, the commit, the cores, the date, and when the results were written.
NOGATE: relays the verdicts of simcheck.py (its gates: simcheck_function, simcheck_level,
simcheck_tie_level); fails on a FAIL it reads or a result that is missing.
"""
import argparse
import os
import sys

import benchlib as bl

sys.path.insert(0, os.path.join(bl.ROOT, "flow"))
import runinfo                       # noqa: E402


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--res", default=os.path.join(bl.ROOT, "build/sim/check"))
    p.add_argument("--out", default=os.path.join(bl.ROOT, "build/sim/simcheck.md"))
    p.add_argument("--cells", help="a cell list (space-separated; default: the release)")
    a = p.parse_args()
    cells, corners = (a.cells.split() if a.cells else bl.release_cells()), bl.corners()
    rows, bad, found = [], 0, []
    for cell in cells:
        for corner in corners:
            path = os.path.join(a.res, f"{cell}_{corner}.res")
            if not os.path.exists(path):
                rows.append((cell, corner, "FAIL", "no result"))
                bad += 1
                continue
            found.append(path)
            lines = open(path).read().splitlines()
            head = lines[0].split(" ", 4) if lines else ["", "FAIL", cell, corner, "empty result"]
            status = head[1] if head[0] == "SIMCHECK" and head[2:4] == [cell, corner] else "FAIL"
            detail = head[4] if len(head) > 4 else ""
            detail += "".join(" / " + l.strip() for l in lines[1:])
            bad += status != "PASS"
            rows.append((cell, corner, status, detail))
    with open(a.out, "w") as f:
        f.write("# Functional and swing check of the extracted cells (timing/simcheck.py)\n\n")
        f.write("Corners: " + ", ".join(f"{k} ({v['vdd']} V, {v['temp']:g} C)" for k, v in corners.items())
                + f". {len(cells)} cells, {len(rows) - bad}/{len(rows)} passed.\n\n")
        f.write(f"Run: {runinfo.run_line(runinfo.command('flow/timing.mk', 'simcheck', 'timing/simcheck_summary.py'))}; "
                f"the results it reads (timing/simcheck.py, one ngspice session per cell and corner, the seconds "
                f"below) written {runinfo.file_times(found)}.\n\n")
        f.write("| cell | corner | result | detail |\n|---|---|---|---|\n")
        for r in rows:
            f.write("| " + " | ".join(r) + " |\n")
    for r in rows:
        if r[2] != "PASS":
            print(f"FAIL {r[0]} {r[1]}: {r[3]}")
    print(f"SIMCHECK: {'PASS' if bad == 0 else 'FAIL'} {len(rows) - bad}/{len(rows)} cell-corners ({a.out})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
