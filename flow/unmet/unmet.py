#!/usr/bin/env python3
"""The one list of unmet figures, reports/unmet.tsv, and the checks that keep it true.

A row is a figure not yet met: figure, scope (a cell or a wider scope), target, measured value,
the command that measures it, and why it is missed. A check that measures a figure compares
with the list: a miss that is not listed fails, and so does a listed row that the latest
measurement meets (stale). Every row must belong to a figure some check measures.

usage:
  unmet.py print                      the list and its row count (the end of .ci/run)
  unmet.py rows                       the number of rows (make release refuses any)
  unmet.py check [--cells DIR] [--speed FILE]
                                      the figures measured from files: timing/targets.tsv and
                                      timing/targets_fo4.tsv against reports/speed.tsv (or FILE),
                                      timing/targets_sites.tsv against the generated cells (DIR/NAME.sym)
  unmet.py expect FIGURE SCOPE --target T --measured M --met 0|1 --command C
                                      one figure measured by a test (e.g. tests/set_test.sh)
Options: --list FILE (default reports/unmet.tsv).
"""
import argparse
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COLUMNS = ["figure", "scope", "target", "measured", "command", "why"]
# figures and the check that measures each; a row naming another figure is an error
OWNERS = {
    "delay_ratio_max": "check", "delay_ratio_aim": "check", "balance_max": "check",
    "energy_ratio_aim": "check", "sites_max": "check",
    "fo4_delay_max": "check", "fo4_energy_max": "check", "cin_max": "check",
    "replica_cut_qcrit": "tests/set_test.sh",
    # measured by benchmarks and runs outside CI: their rows carry the latest run's figure
    "ci_minutes_2core": "flow/ci/larger.sh",
}


def read_tsv(path):
    """Rows of a tab-separated file with a header; '#' lines are comments."""
    with open(path) as f:
        lines = [l for l in f if l.strip() and not l.startswith("#")]
    return list(csv.DictReader(lines, delimiter="\t"))


def read_list(path):
    with open(path) as f:
        head = f.readline().rstrip("\n").split("\t")
    if head != COLUMNS:
        raise SystemExit(f"unmet: {path}: header must be {' '.join(COLUMNS)}, not {' '.join(head)}")
    rows = read_tsv(path)
    for i, r in enumerate(rows, 2):
        if any(not (r.get(c) or "").strip() for c in COLUMNS) or None in r:
            raise SystemExit(f"unmet: {path} row {i}: every one of the {len(COLUMNS)} columns must be filled")
        if r["figure"] not in OWNERS:
            raise SystemExit(f"unmet: {path} row {i}: unknown figure '{r['figure']}' (known: {', '.join(OWNERS)})")
    keys = [(r["figure"], r["scope"]) for r in rows]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise SystemExit(f"unmet: {path}: rows listed twice: {dup}")
    return rows


# NOGATE: read_list fails only on a malformed list (header, empty column, unknown figure, a row
# listed twice); the gates are the comparisons below.
def compare(rows, measured, owner):
    """measured: (figure, scope, target, value, met, command) of every figure this owner measured.
    Returns the problems: misses not listed, listed rows now met (stale), rows never measured."""
    listed = {(r["figure"], r["scope"]): r for r in rows if OWNERS[r["figure"]] == owner}
    problems, seen = [], set()
    # a row must carry the latest measurement, so that the list printed by CI is true
    for fig, scope, target, value, met, command in measured:
        seen.add((fig, scope))
        row = listed.get((fig, scope))
        if not met and row is None:  # GATE: unmet_listed
            problems.append(f"MISS NOT LISTED: {fig} {scope}: target {target}, measured {value} ({command}); "
                            "add a row to reports/unmet.tsv or meet it")
        elif met and row is not None:  # GATE: unmet_stale
            problems.append(f"STALE ROW: {fig} {scope}: target {target}, measured {value} now meets it; "
                            "remove the row from reports/unmet.tsv")
        elif row is not None and (row["measured"], row["target"]) != (value, target):  # GATE: unmet_latest
            problems.append(f"OUTDATED ROW: {fig} {scope}: the list says target {row['target']}, measured "
                            f"{row['measured']}; the latest measurement is target {target}, measured {value}")
    for key, row in listed.items():
        if key not in seen and owner == "check":  # GATE: unmet_unmeasured
            problems.append(f"UNMEASURED ROW: {key[0]} {key[1]}: no measurement of it was found")
    return problems


# (target file, figure, speed.tsv column, target column): every limit is "measured <= target"
SPEED_LIMITS = [
    ("targets.tsv", "delay_ratio_max", "delay_ratio", "delay_max"),
    ("targets.tsv", "delay_ratio_aim", "delay_ratio", "delay_aim"),
    ("targets.tsv", "balance_max", "balance", "balance_max"),
    ("targets.tsv", "energy_ratio_aim", "energy_ratio", "energy_aim"),
    ("targets_fo4.tsv", "fo4_delay_max", "fo4_delay_ratio", "fo4_delay_max"),
    ("targets_fo4.tsv", "fo4_energy_max", "fo4_energy_ratio", "fo4_energy_max"),
    ("targets_fo4.tsv", "cin_max", "cin_ratio", "cin_max"),
]


def speed_figures(speed=None):
    """timing/targets.tsv (per style and kind) and timing/targets_fo4.tsv (per drive, '*' = all)
    against the latest speed measurement (reports/speed.tsv, or a copy: tests/unmet_test.sh)."""
    speed = speed or os.path.join(ROOT, "reports/speed.tsv")
    if not os.path.exists(speed):
        raise SystemExit(f"unmet: {speed} is missing (make -f flow/timing.mk datasheets writes it)")
    cmd = "make -f flow/timing.mk -j8 datasheets"
    tables = {f: read_tsv(os.path.join(ROOT, "timing", f)) for f in {l[0] for l in SPEED_LIMITS}}
    out = []
    rows = read_tsv(speed)
    # every release cell that a target table names (by style and kind) must have its row: a cell left
    # out of the speed table would otherwise never be measured against its targets
    sys.path.insert(0, os.path.join(ROOT, "timing"))
    import benchlib
    have = {r["cell"] for r in rows}
    for t in benchlib.topologies(os.path.join(ROOT, "topologies")):
        if not any((r["style"], r["kind"]) == (t["style"], t["kind"]) for rs in tables.values() for r in rs):
            continue
        for d in t["drives"]:
            cell = t["name"].replace("{D}", d)
            if cell not in have:  # GATE: unmet_speed_rows
                raise SystemExit(f"unmet: {speed} has no row for release cell {cell} "
                                 "(make -f flow/timing.mk datasheets writes it)")
    for r in rows:
        for file, fig, col, key in SPEED_LIMITS:
            for t in tables[file]:
                if (t["style"], t["kind"]) != (r["style"], r["kind"]) or t.get("drive", "*") not in ("*", r["drive"]):
                    continue
                if t.get(key, "-") in ("-", ""):
                    continue
                if col not in r:
                    raise SystemExit(f"unmet: {speed} has no column {col} (make -f flow/timing.mk datasheets writes it)")
                v, lim = float(r[col]), float(t[key])
                out.append((fig, r["cell"], f"<= {lim:g}", f"{v:.4g}", v <= lim, cmd))  # GATE: unmet_speed
    return out


def site_figures(celldir):
    """timing/targets_sites.tsv against the generated cells' width in sites."""
    out = []
    for t in read_tsv(os.path.join(ROOT, "timing/targets_sites.tsv")):
        sym = os.path.join(celldir, t["cell"] + ".sym")
        if not os.path.exists(sym):
            raise SystemExit(f"unmet: {sym} is missing (make builds the cells)")
        with open(sym) as f:
            sites = [int(l.split()[1]) for l in f if l.startswith("sites ")]
        if len(sites) != 1:
            raise SystemExit(f"unmet: {sym}: no single 'sites' line")
        lim = int(t["sites_max"])
        out.append(("sites_max", t["cell"], f"<= {lim}", str(sites[0]), sites[0] <= lim, "make"))  # GATE: unmet_sites
    return out


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--list", default=os.path.join(ROOT, "reports/unmet.tsv"))
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("print")
    sub.add_parser("rows")
    c = sub.add_parser("check")
    c.add_argument("--cells", default=os.path.join(ROOT, "build/cells"))
    c.add_argument("--speed", default=None, help="speed table (default reports/speed.tsv)")
    e = sub.add_parser("expect")
    e.add_argument("figure")
    e.add_argument("scope")
    for o in ("--target", "--measured", "--command"):
        e.add_argument(o, required=True)
    e.add_argument("--met", required=True, choices=["0", "1"])
    a = p.parse_args()
    rows = read_list(a.list)
    if a.cmd == "rows":
        print(len(rows))
        return 0
    if a.cmd == "print":
        print(f"--- unmet figures ({os.path.relpath(a.list, ROOT)}): {len(rows)} row(s)")
        for r in rows:
            print(f"  {r['figure']:18} {r['scope']:16} target {r['target']:8} measured {r['measured']:10} "
                  f"[{r['command']}] {r['why']}")
        print(f"--- {len(rows)} unmet figure(s); no release while the list holds a row")
        return 0
    if a.cmd == "check":
        measured = speed_figures(a.speed) + site_figures(a.cells)
        problems = compare(rows, measured, "check")
        missed = sum(1 for m in measured if not m[4])
        print(f"unmet check: {len(measured)} figures measured, {missed} missed, "
              f"{len([r for r in rows if OWNERS[r['figure']] == 'check'])} listed")
    else:
        if a.figure not in OWNERS:
            raise SystemExit(f"unmet: unknown figure '{a.figure}'")
        measured = [(a.figure, a.scope, a.target, a.measured, a.met == "1", a.command)]
        problems = compare(rows, measured, OWNERS[a.figure])
        listed = any((r["figure"], r["scope"]) == (a.figure, a.scope) for r in rows)
        print(f"unmet expect: {a.figure} {a.scope}: {'met' if a.met == '1' else 'missed'} "
              f"(measured {a.measured}), {'listed' if listed else 'not listed'}")
    for pr in problems:
        print("FAIL " + pr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
