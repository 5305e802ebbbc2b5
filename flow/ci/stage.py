#!/usr/bin/env python3
"""Run one stage of CI (flow/ci/stages.tsv) and record what it cost.

  python3 flow/ci/stage.py NAME

Runs the stage's command from the top of the checkout with its output in a log, then its count
command, and writes build/ci/NAME.tsv: stage, status (ok or FAIL), wall seconds, CPU seconds (user +
system of the command and everything it started), unit, count. Prints a start line, the whole log
when the stage ends (so that stages running side by side do not mix their lines), and one line with
the figures. Exit status: the command's (a count that cannot be read is written as "?" and fails
the stage: a stage whose work cannot be counted has not shown what it did).
"""
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
TABLE = os.path.join(ROOT, "flow", "ci", "stages.tsv")
OUT = os.path.join(ROOT, "build", "ci")
FIELDS = ("stage", "after", "unit", "count", "command")


def table(path, fields, tag):
    """The rows of a tab-separated table (no header row) as dicts, in order; a malformed row: one line
    naming it, exit 2."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.startswith("#"):
                continue
            p = line.rstrip("\n").split("\t")
            if len(p) != len(fields) or not all(p):
                print("%s: %s line %d: %d fields, want %d (%s)" % (tag, path, n, len(p), len(fields), " ".join(fields)),
                      file=sys.stderr)
                sys.exit(2)
            rows.append(dict(zip(fields, p)))
    return rows


def stages():
    """The rows of stages.tsv as dicts, in order."""
    return table(TABLE, FIELDS, "ci")


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    # NOGATE: a runner: its status is the stage command's (the gates are in the stages' own scripts)
    if len(sys.argv) != 2:
        sys.exit("usage: stage.py NAME")
    name = sys.argv[1]
    row = next((r for r in stages() if r["stage"] == name), None)
    if row is None:
        sys.exit("ci: no stage %r in %s" % (name, TABLE))
    print("=== %s: started: %s" % (name, row["command"]), flush=True)
    # the log lives outside build/ while the stage runs: the first stage (make) makes build/
    fd, tmp = tempfile.mkstemp(prefix="ci-%s-" % name, suffix=".log")
    t0, c0 = time.monotonic(), cpu_children()
    with os.fdopen(fd, "w") as log:
        rc = subprocess.call(row["command"], shell=True, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, executable="/bin/bash")
    wall, cpu = time.monotonic() - t0, cpu_children() - c0
    os.makedirs(OUT, exist_ok=True)
    logpath = os.path.join(OUT, name + ".log")
    shutil.move(tmp, logpath)
    count = subprocess.run(row["count"], shell=True, cwd=ROOT, capture_output=True, text=True,
                           executable="/bin/bash").stdout.strip()
    if not count.isdigit():
        count = "?"
    status = "ok" if rc == 0 and count != "?" else "FAIL"
    with open(os.path.join(OUT, name + ".tsv"), "w") as f:
        f.write("\t".join([name, status, "%.0f" % wall, "%.0f" % cpu, row["unit"], count]) + "\n")
    with open(logpath, errors="replace") as f:
        sys.stdout.write(f.read())
    print("=== %s: %s %.0f s (CPU %.0f s), %s %s%s" % (
        name, status, wall, cpu, count, row["unit"],
        "" if rc else (" (no count: %s)" % row["count"] if count == "?" else "")), flush=True)
    sys.exit(rc if rc else (0 if status == "ok" else 1))


if __name__ == "__main__":
    main()
