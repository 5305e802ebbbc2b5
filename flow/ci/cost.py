#!/usr/bin/env python3
"""make ci-cost (flow/ci/cost.mk): how each stage of CI grows with the cell list. A benchmark, not a test.

  cost.py init [--a "NAMES"] [--b "NAMES"]   build/cost/{A,B,C}/list.json (empty: A = release 1,
                                              B = release 1 + flow/ci/cost_cells.list; C = B's cells
                                              that A does not hold)
  cost.py run A|B|C STAGE                     one measured row of flow/ci/cost_stages.tsv on that list
  cost.py table                               the table: stdout, build/cost/cost.tsv, build/cost/cost.md

`run` writes build/cost/X/STAGE.tsv: stage, status (ok or FAIL), wall s, CPU s (user + system of the
command and everything it started, as flow/ci/stage.py measures), unit, count, exit status. It exits 0
when the stage fails (the next stages still run); `table` prints a failed or missing stage as failed
and then exits 1. Two growths: per unit = (CPU B / CPU A) / (count B / count A), 1.0 linear in the
stage's unit, 2.0 quadratic for a doubling, which also moves with how hard B's cells are against A's;
and added = CPU B / (CPU A + CPU C), what B costs against its two parts A and C measured apart: 1.0 for
work that adds up cell by cell, 2.0 for work over every pair of cells when A and C are as large. The
verdict is the added growth's (it does not mistake harder cells for faster growth).
"""
import argparse
import json
import os
import platform
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))  # flow/: runinfo
sys.path.insert(0, os.path.join(ROOT, "timing"))
from stage import stages as ci_stages, table as read_table  # noqa: E402  (flow/ci/stages.tsv)
import runinfo  # noqa: E402  (flow/runinfo.py: the processor)

TABLE = os.path.join(HERE, "cost_stages.tsv")
EXTRA = os.path.join(HERE, "cost_cells.list")
OUT = os.path.join(ROOT, "build", "cost")
LISTS = ("A", "B", "C")
FIELDS = ("stage", "unit", "count", "command")
# growth at or below this is "linear": per-unit CPU varies by some percent between cell mixes and runs
LINEAR = 1.15
HEAD = ("stage", "unit", "count A", "count B", "count C", "wall A", "wall B", "wall C", "CPU A", "CPU B", "CPU C",
        "per unit", "added", "verdict")


def refuse(msg):
    """Bad input: one line, exit 2."""
    print(msg, file=sys.stderr)
    sys.exit(2)


def rows():
    """cost_stages.tsv as dicts, in order; exits 2 on a malformed row."""
    return read_table(TABLE, FIELDS, "cost")


def names(path):
    with open(path) as f:
        return [w for line in f for w in line.split("#")[0].split()]


def bash(cmd, env=None, **kw):
    return subprocess.run(["/bin/bash", "-o", "pipefail", "-c", cmd], cwd=ROOT, env=env, **kw)


def jobs():
    """The -jN that make gave this benchmark (its jobserver's slots), from MAKEFLAGS."""
    m = re.search(r"(?:^|\s)-j(\d*)", os.environ.get("MAKEFLAGS", ""))
    return (m.group(1) or "unlimited") if m else "1"


def init(a, b):
    """Checks both lists (one line and exit 2), then makes build/cost/{A,B} anew with their list.json."""
    import benchlib
    checked()
    release = list(benchlib.release_cells())
    lists = {}
    for x, given in (("A", a.split()), ("B", b.split()), ("C", None)):
        if x == "C":
            cells = [c for c in lists["B"]["cells"] if c not in lists["A"]["cells"]]
            gen, source = None, "B less A"
            if not cells or len(cells) + len(lists["A"]["cells"]) != len(lists["B"]["cells"]):
                refuse("cost: list B must hold every cell of A and more")
        elif given:
            cells, gen, source = given, None, "COST_%s" % x
        elif x == "A":
            cells, gen, source = release, "--all", "release 1"
        else:
            cells = release + [c for c in names(EXTRA) if c not in release]
            gen, source = None, "release 1 + flow/ci/cost_cells.list"
        if len(set(cells)) != len(cells):
            refuse("cost: list %s names a cell twice" % x)
        # the kit cell of each cell's nearest drive (it names a name that is no cell, exit 2)
        r = subprocess.run([sys.executable, "verify/figures.py", "kits"] + cells, cwd=ROOT,
                           capture_output=True, text=True)
        if r.returncode:
            refuse("cost: list %s: %s" % (x, (r.stderr or r.stdout).strip()))
        kits = sorted({p.split(":", 1)[1] for p in r.stdout.split()})
        lists[x] = {"cells": cells, "gen": gen or "--cell " + ",".join(cells), "kits": kits, "source": source}
    subprocess.run(["rm", "-rf", OUT], check=True)
    for x, lst in lists.items():
        os.makedirs(os.path.join(OUT, x, "log"))
        with open(os.path.join(OUT, x, "list.json"), "w") as f:
            json.dump(lst, f, indent=1)
        print("cost: list %s: %d cells (%s), %d kit cells of their nearest drives"
              % (x, len(lst["cells"]), lst["source"], len(lst["kits"])))
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    with open(os.path.join(OUT, "run.json"), "w") as f:
        json.dump({"jobs": jobs(), "commit": commit or "?", "machine": machine(),
                   "started": time.strftime("%Y-%m-%d %H:%M:%S")}, f, indent=1)


def machine():
    return "%s, %s, %d cores (%d for this run)" % (platform.machine(), runinfo.processor(), os.cpu_count(),
                                                   len(os.sched_getaffinity(0)))


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(x, name):
    # NOGATE: a benchmark's runner: it records the stage's status, it decides nothing
    row = next((r for r in rows() if r["stage"] == name and r["command"] != "fixed"), None)
    if row is None or x not in LISTS:
        refuse("cost: no measured stage %r or list %r (%s)" % (name, x, TABLE))
    d = os.path.join(OUT, x)
    lst = json.load(open(os.path.join(d, "list.json")))
    log = os.path.join(d, "log", name + ".log")
    env = dict(os.environ, COST_D=os.path.relpath(d, ROOT), COST_CELLS=" ".join(lst["cells"]),
               COST_KITS=" ".join(lst["kits"]), COST_GEN=lst["gen"], COST_LOG=os.path.relpath(log, ROOT))
    print("cost: %s %s: started (%d cells)" % (x, name, len(lst["cells"])), flush=True)
    t0, c0 = time.monotonic(), cpu_children()
    with open(log, "w") as f:
        rc = bash(row["command"], env=env, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    wall, cpu = time.monotonic() - t0, cpu_children() - c0
    count = bash(row["count"], env=env, capture_output=True, text=True).stdout.strip()
    count = count if count.isdigit() and int(count) > 0 else "?"
    status = "ok" if rc == 0 and count != "?" else "FAIL"
    with open(os.path.join(d, name + ".tsv"), "w") as f:
        f.write("\t".join([name, status, "%.2f" % wall, "%.2f" % cpu, row["unit"], count, str(rc)]) + "\n")
    if status != "ok":
        with open(log, errors="replace") as f:
            sys.stdout.write("".join(f.readlines()[-15:]))
    print("cost: %s %s: %s %.0f s (CPU %.0f s), %s %s%s" % (
        x, name, status, wall, cpu, count, row["unit"],
        "" if status == "ok" else " (exit %d; log %s)" % (rc, os.path.relpath(log, ROOT))), flush=True)


def checked():
    """stages.tsv's rows by name and ours; refuses unless ours name each stage of CI once."""
    ci = {r["stage"]: r for r in ci_stages()}
    mine = rows()
    names_ = [r["stage"] for r in mine]
    unknown = sorted(set(ci) - set(names_))
    extra = sorted(set(names_) - set(ci)) + sorted({n for n in names_ if names_.count(n) > 1})
    if unknown or extra:
        refuse("cost: %s must name every stage of flow/ci/stages.tsv once (missing: %s; not in CI or twice: %s)"
               % (TABLE, " ".join(unknown) or "-", " ".join(extra) or "-"))
    return ci, mine


def record(x, name):
    p = os.path.join(OUT, x, name + ".tsv")
    if not os.path.isfile(p):
        return None
    s, status, wall, cpu, unit, count, rc = open(p).read().rstrip("\n").split("\t")
    return {"status": status, "wall": float(wall), "cpu": float(cpu), "count": count, "rc": rc}


def secs(s):
    return "%.1f" % s if s < 10 else "%.0f" % s


def sites(x):
    """The list's width in sites (its cells' .sym): how much layout the list holds besides its count."""
    d = os.path.join(OUT, x, "cells")
    n = 0
    for f in os.listdir(d) if os.path.isdir(d) else []:
        if f.endswith(".sym"):
            n += sum(int(l.split()[1]) for l in open(os.path.join(d, f)) if l.startswith("sites "))
    return n


def fixed_count(row):
    """The count of a fixed stage: its stages.tsv count command on this checkout ('-' when it cannot say)."""
    r = bash(row["count"], capture_output=True, text=True)
    c = r.stdout.strip()
    return c if r.returncode == 0 and c.isdigit() else "-"


def table():
    # NOGATE: a benchmark's report (exit 1 when a measured stage failed or did not run)
    run_info = json.load(open(os.path.join(OUT, "run.json")))
    lists = {x: json.load(open(os.path.join(OUT, x, "list.json"))) for x in LISTS}
    ci, mine = checked()
    out, bad, tot = [], [], {x: [0.0, 0.0] for x in LISTS}
    for r in mine:
        if r["command"] == "fixed":
            c = ci[r["stage"]]
            n = fixed_count(c)
            out.append((r["stage"], c["unit"], n, n, "-", "-", "-", "-", "-", "-", "-", "-", "-",
                        "fixed: does not read the cell list"))
            continue
        rec = {x: record(x, r["stage"]) for x in LISTS}
        cells = []
        for x in LISTS:
            if rec[x] is None:
                cells += ["?", "-", "-"]
            else:
                cells += [rec[x]["count"], secs(rec[x]["wall"]), secs(rec[x]["cpu"])]
                tot[x][0] += rec[x]["wall"]
                tot[x][1] += rec[x]["cpu"]
        failed = ["%s: %s" % (x, "did not run" if rec[x] is None else
                              "exit %s" % rec[x]["rc"] if rec[x]["rc"] != "0" else "no count")
                  for x in LISTS if rec[x] is None or rec[x]["status"] != "ok"]
        if failed:
            bad.append(r["stage"])
            growth, verdict = "-", "FAILED (%s)" % ", ".join(failed)
        elif rec["A"]["cpu"] <= 0 or rec["C"]["cpu"] <= 0:
            growth, added, verdict = "-", "-", "no CPU measured on A or C"
        else:
            g = (rec["B"]["cpu"] / rec["A"]["cpu"]) / (int(rec["B"]["count"]) / int(rec["A"]["count"]))
            ga = rec["B"]["cpu"] / (rec["A"]["cpu"] + rec["C"]["cpu"])
            growth, added = "%.2f" % g, "%.2f" % ga
            verdict = "linear" if ga <= LINEAR else "GROWS FASTER THAN LINEAR"
        out.append((r["stage"], r["unit"], cells[0], cells[3], cells[6], cells[1], cells[4], cells[7],
                    cells[2], cells[5], cells[8], growth, added, verdict))
    na, nb, nc = (len(lists[x]["cells"]) for x in LISTS)
    g = (tot["B"][1] / tot["A"][1]) / (nb / na) if tot["A"][1] > 0 else 0
    ga = tot["B"][1] / (tot["A"][1] + tot["C"][1]) if tot["A"][1] + tot["C"][1] > 0 else 0
    out.append(("total (measured)", "cells", str(na), str(nb), str(nc), secs(tot["A"][0]), secs(tot["B"][0]),
                secs(tot["C"][0]), secs(tot["A"][1]), secs(tot["B"][1]), secs(tot["C"][1]),
                "%.2f" % g if g else "-", "%.2f" % ga if ga else "-", ""))
    head = [
        "ci-cost: CPU and wall seconds per stage on list A (%d cells, %d sites: %s), list B (%d cells, %d sites: %s)"
        " and list C (%d cells, %d sites: %s)"
        % (na, sites("A"), lists["A"]["source"], nb, sites("B"), lists["B"]["source"], nc, sites("C"), lists["C"]["source"]),
        "make -j%s on %s; commit %s; started %s; one stage at a time, A, B, then C"
        % (run_info["jobs"], run_info["machine"], run_info["commit"], run_info["started"]),
        "per unit = (CPU B / CPU A) / (count B / count A); added = CPU B / (CPU A + CPU C): 1.0 when the work adds up"
        " cell by cell, 2.0 for work over every pair when A and C are as large; linear when added <= %.2f" % LINEAR,
        "fixed stages: unit and count of flow/ci/stages.tsv (its count command on this checkout; '-': no CI output here)",
    ]
    width = [max(len(str(r[i])) for r in [HEAD] + out) for i in range(len(HEAD))]
    print("\n".join(head))
    for r in [HEAD] + out:
        print("  ".join(str(v).rjust(w) if 2 <= i <= 12 else str(v).ljust(w) for i, (v, w) in enumerate(zip(r, width))).rstrip())
    with open(os.path.join(OUT, "cost.tsv"), "w") as f:
        f.write("".join("# %s\n" % h for h in head))
        f.write("".join("\t".join(r) + "\n" for r in [HEAD] + out))
    with open(os.path.join(OUT, "cost.md"), "w") as f:
        f.write("# CI cost per stage (`make ci-cost`)\n\n" + "".join("%s  \n" % h for h in head) + "\n")
        f.write("| " + " | ".join(HEAD) + " |\n|" + "---|" * len(HEAD) + "\n")
        f.write("".join("| " + " | ".join(r) + " |\n" for r in out))
    print("cost: %s/cost.tsv, cost.md%s" % (os.path.relpath(OUT, ROOT), "; FAILED: " + " ".join(bad) if bad else ""))
    sys.exit(1 if bad else 0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("init")
    p.add_argument("--a", default="")
    p.add_argument("--b", default="")
    p = sub.add_parser("run")
    p.add_argument("list")
    p.add_argument("stage")
    sub.add_parser("table")
    a = ap.parse_args()
    if a.cmd == "init":
        init(a.a, a.b)
    elif a.cmd == "run":
        run(a.list, a.stage)
    else:
        table()


if __name__ == "__main__":
    main()
