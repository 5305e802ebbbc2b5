#!/usr/bin/env python3
"""The one list of what is not met, reports/unmet.tsv, and the checks that keep it true.

A row is one of three kinds, each measured, never asserted:
- a figure not yet met (delay_ratio_max ... sites_max, replica_cut_qcrit, ci_minutes_2core): figure,
  scope (a cell or a wider scope), target, measured value, the command that measures it, why;
- not_built: a cell, option, bench or fault of the specification that is not built yet. Its command
  is the try: run by `check` (bash, in the repository, LC_ALL=C, {tmp} a fresh folder), its measured
  value the try's outcome, "exit N: LAST LINE" (the folder written {tmp}, the repository's path left
  out). A try that exits 0 has built the thing: the row is stale, as a met figure is;
- known_miss: a miss of the checks themselves (what a check cannot see or does not cover). Those a
  check measures from the committed files (KNOWN_MISSES) carry the latest measurement; one that
  nothing measures says so: measured "not measured", command "none", and why says how one would.
A check that measures a figure compares with the list: a miss that is not listed fails, and so does
a listed row that the latest measurement meets (stale) or whose value is not the latest. Every row
must belong to a figure some check measures, or be a known miss that says nothing measures it.

usage:
  unmet.py print                      the list, its row count by kind (the end of .ci/run)
  unmet.py rows                       the number of rows (make release refuses any)
  unmet.py check [--cells DIR] [--speed FILE] [--verify DIR] [--lib DIR]
                                      what is measured from files and tries: timing/targets.tsv and
                                      timing/targets_fo4.tsv against reports/speed.tsv (or FILE),
                                      timing/targets_sites.tsv against the generated cells (DIR/NAME.sym),
                                      every not_built row's try (and gen's try of each cell and
                                      option of spec/releases.tsv that no row names and, for a
                                      cell, no topology offers),
                                      and the known misses measured from
                                      verify/ (or DIR: ci.tsv, points.tsv, figures_cells.tsv,
                                      figures_qcrit.tsv, tolerances.tsv), lib/*.lib (or DIR) and
                                      reports/set/qcrit_tt.csv
  unmet.py expect FIGURE SCOPE --target T --measured M --met 0|1 --command C
                                      one figure measured by a test (e.g. tests/set_test.sh)
Options: --list FILE (default reports/unmet.tsv).
"""
import argparse
import csv
import glob
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COLUMNS = ["figure", "scope", "target", "measured", "command", "why"]
# figures and the check that measures each; a row naming another figure is an error
OWNERS = {
    "delay_ratio_max": "check", "delay_ratio_aim": "check", "balance_max": "check",
    "balance_max_ss": "check", "balance_max_ff": "check",
    "energy_ratio_aim": "check", "sites_max": "check",
    "fo4_delay_max": "check", "fo4_energy_max": "check", "cin_max": "check",
    "replica_cut_qcrit": "tests/set_test.sh",
    # measured by benchmarks and runs outside CI: their rows carry the latest run's figure
    "ci_minutes_2core": "flow/ci/larger.sh",
    # the specification's things not built yet (the row's command is the try) and the checks' misses
    "not_built": "check", "known_miss": "check",
}
BUILT = "builds (exit 0)"          # the target of every not_built row
NOT_MEASURED = "not measured"      # the measured value of a known miss that nothing measures ...
NO_COMMAND = "none"                # ... and its command


def read_tsv(path):
    """Rows of a tab-separated file with a header; '#' lines are comments."""
    with open(path) as f:
        lines = [l for l in f if l.strip() and not l.startswith("#")]
    return list(csv.DictReader(lines, delimiter="\t"))


# GATE: unmet_input_refused: a missing or malformed input (the list's header, an empty column, an
# unknown figure, a row listed twice, a not_built target, a known miss's "not measured" and "none" not
# together; reports/speed.tsv missing, a row cut or a value not a number; a .sym missing or without one
# `sites N` line) fails with one line naming the file (SystemExit: exit 1), never a pass or a traceback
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
        if r["figure"] == "not_built" and r["target"] != BUILT:
            raise SystemExit(f"unmet: {path} row {i}: a not_built row's target is '{BUILT}', not '{r['target']}'")
        if r["figure"] == "known_miss" and (r["measured"] == NOT_MEASURED) != (r["command"] == NO_COMMAND):
            raise SystemExit(f"unmet: {path} row {i}: a known miss is measured '{NOT_MEASURED}' with command "
                             f"'{NO_COMMAND}', or measured by its command; not one of the two")
    keys = [(r["figure"], r["scope"]) for r in rows]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise SystemExit(f"unmet: {path}: rows listed twice: {dup}")
    return rows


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
        # a known miss that nothing measures says so (read_list holds "not measured" to command "none")
        declared = row["figure"] == "known_miss" and row["measured"] == NOT_MEASURED
        if key not in seen and owner == "check" and not declared:  # GATE: unmet_unmeasured
            problems.append(f"UNMEASURED ROW: {key[0]} {key[1]}: no measurement of it was found"
                            + (f" (a known miss nothing measures is measured '{NOT_MEASURED}', command "
                               f"'{NO_COMMAND}')" if row["figure"] == "known_miss" else ""))
    return problems


def number(path, what, text):
    """TEXT as one finite number, else the input is refused naming PATH and WHAT (unmet_input_refused)"""
    try:
        v = float(text)
    except (TypeError, ValueError):
        v = math.nan
    if not math.isfinite(v):
        raise SystemExit(f"unmet: {path}: {what} is {text!r}, not a number")
    return v


# (target file, figure, speed.tsv column, target column): every limit is "measured <= target"
SPEED_LIMITS = [
    ("targets.tsv", "delay_ratio_max", "delay_ratio", "delay_max"),
    ("targets.tsv", "delay_ratio_aim", "delay_ratio", "delay_aim"),
    ("targets.tsv", "balance_max", "balance", "balance_max"),        # tt
    ("targets.tsv", "balance_max_ss", "balance_ss", "balance_max"),
    ("targets.tsv", "balance_max_ff", "balance_ff", "balance_max"),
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
    for r in rows:  # a row cut short or with a field too many (csv gives None for what is not there)
        if None in r or None in r.values():  # GATE: unmet_input_refused
            raise SystemExit(f"unmet: {speed}: the row of {r.get('cell')} has a field missing or one too many "
                             f"(the header has {len([k for k in r if k is not None])} columns)")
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
                v = number(speed, f"{r['cell']} {col}", r[col])
                lim = number(os.path.join(ROOT, "timing", file), f"{t['style']} {t['kind']} {key}", t[key])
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
            said = [l.split() for l in f if l.split()[:1] == ["sites"]]
        sites = [int(w[1]) for w in said if len(w) == 2 and w[1].isdigit()]
        if len(said) != 1 or len(sites) != 1:  # GATE: unmet_input_refused
            raise SystemExit(f"unmet: {sym}: no single 'sites N' line (N a whole number of sites): "
                             f"{len(said)} 'sites' line(s){', ' + repr(' '.join(said[0])) if said else ''}")
        lim = int(t["sites_max"])
        out.append(("sites_max", t["cell"], f"<= {lim}", str(sites[0]), sites[0] <= lim, "make"))  # GATE: unmet_sites
    return out


# ---- not built: each row's command is the try ---------------------------------------------------
_TRIES = {}  # command -> (status, last line): one run per command and process (the cases run check often)


def run_try(command):
    """Run a not_built row's command: bash, in the repository, LC_ALL=C (tools' messages in one
    language), {tmp} a fresh folder removed afterwards. -> (status, the last non-empty line of its
    output, the folder written {tmp} and the repository's path left out)."""
    if command not in _TRIES:
        tmp = tempfile.mkdtemp(prefix="unmet_try_")
        try:
            p = subprocess.run(["bash", "-c", command.replace("{tmp}", shlex.quote(tmp))], cwd=ROOT,
                               env=dict(os.environ, LC_ALL="C"), stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as e:  # no bash: the try cannot run
            raise SystemExit(f"unmet: the try `{command}` cannot run: {e}")
        finally:
            shutil.rmtree(tmp, ignore_errors=True)
        said = [l.strip() for l in p.stdout.splitlines() if l.strip()]
        last = said[-1] if said else "(no output)"
        _TRIES[command] = (p.returncode, last.replace(tmp, "{tmp}").replace(ROOT + "/", "").replace("\t", " "))
    return _TRIES[command]


def not_built_figures(rows):
    """Every not_built row's try. -> (measured tuples for compare, problems): exit 0 is built (met); a
    try that cannot run (status 126 or 127: no such program or not executable; killed by a signal)
    is a problem, never a refusal."""
    out, problems = [], []
    for r in rows:
        if r["figure"] != "not_built":
            continue
        rc, last = run_try(r["command"])
        value = "exit 0" if rc == 0 else f"exit {rc}: {last}"
        print(f"try not_built {r['scope']}: {r['command']} -> {value}")
        if rc in (126, 127) or rc < 0:  # GATE: unmet_not_built (a try that cannot run)
            problems.append(f"TRY CANNOT RUN: not_built {r['scope']}: `{r['command']}` exit {rc}: {last}")
            continue
        out.append(("not_built", r["scope"], BUILT, value, rc == 0, r["command"]))  # GATE: unmet_not_built
    return out, problems


def spec_things():
    """What the specification asks gen for, from spec/releases.tsv: each release's cells (keys
    releaseN.NAME.drives: NAME_D) and its filter option (releaseN.filter.length_ratio: filter_Rx).
    -> [(scope, the try a not_built row of it runs)]"""
    path = os.path.join(ROOT, "spec/releases.tsv")
    if not os.path.exists(path):
        raise SystemExit(f"unmet: {path} is missing: the releases' cells and options come from it")
    out = []
    for r in read_tsv(path):
        m = re.fullmatch(r"release\d+\.(\w+)\.drives", r["key"])
        for d in r["value"].split() if m else []:
            out.append((f"{m.group(1)}_{d}", f"build/mazebufgen gen --cell {m.group(1)}_{d} --out {{tmp}}"))
        for x in r["value"].split() if re.fullmatch(r"release\d+\.filter\.length_ratio", r["key"]) else []:
            out.append((f"filter_{x}x", f"build/mazebufgen gen --kind buf --style pst --drives 2 --filter {x} --out {{tmp}}"))
    if not out:
        raise SystemExit(f"unmet: {path} names no cell (keys releaseN.NAME.drives)")
    return out


def spec_figures(rows):
    """Every cell and option of spec_things() that no not_built row names is tried as such a row would
    be: a refusal is a miss not listed. A cell that a topology offers (timing/benchlib.py find_cell,
    the name rule of gen --cell) is not tried: make builds it and every check of its release holds it."""
    on_path("timing")
    import benchlib
    listed = {r["scope"] for r in rows if r["figure"] == "not_built"}
    out = []
    for scope, command in spec_things():
        if scope in listed or benchlib.find_cell(scope, os.path.join(ROOT, "topologies")) is not None:
            continue
        rc, last = run_try(command)
        value = "exit 0" if rc == 0 else f"exit {rc}: {last}"
        print(f"try not_built {scope} (spec/releases.tsv, no row): {command} -> {value}")
        out.append(("not_built", scope, BUILT, value, rc == 0, command))  # GATE: unmet_not_built (the spec's)
    return out


# ---- known misses of the checks, measured from the committed files ------------------------------
# each reads its files with the reader of the check it measures (verify/bench.py, verify/check.py)
def on_path(sub):
    d = os.path.join(ROOT, sub)
    if d not in sys.path:
        sys.path.insert(0, d)


def verify_modules():
    on_path("verify")
    import bench
    import check
    import libread
    return bench, check, libread


_LIBS = {}  # (path, size, mtime) -> parsed Liberty file: the cases run check many times on the same files


def read_lib(path):
    _, _, libread = verify_modules()
    st = os.stat(path)
    key = (path, st.st_size, st.st_mtime_ns)
    if key not in _LIBS:
        _LIBS[key] = libread.read(path)
    return _LIBS[key]


def lib_files(libdir):
    files = sorted(glob.glob(os.path.join(libdir, "mazebufgen__*.lib")))
    if not files:
        raise SystemExit(f"unmet: no Liberty file {libdir}/mazebufgen__*.lib (make lib writes them)")
    return {os.path.basename(f)[len("mazebufgen__"):-len(".lib")]: f for f in files}


def release_cells():
    on_path("timing")
    import benchlib
    return benchlib.release_cells(os.path.join(ROOT, "topologies"))


def miss_lib_corners(vdir, libdir, cells):
    """verify-lib in CI measures the cells of verify/ci.tsv at each corner: every release cell at each
    corner of lib/? ("all" is every cell, as flow/verify.mk reads it)"""
    bench, _, _ = verify_modules()
    listed = {r[1]: r[2:] for r in bench.data_rows(os.path.join(vdir, "ci.tsv")) if r[0] == "corner" and len(r) > 1}
    have = {k: len(cells) if "all" in listed.get(k, []) else len(set(listed.get(k, [])) & set(cells))
            for k in lib_files(libdir)}
    value = ", ".join(f"{k} {n}" for k, n in sorted(have.items())) + f" of {len(cells)} cells"
    return f"{len(cells)} of {len(cells)} cells at each corner", value, all(n == len(cells) for n in have.values())


def miss_lib_points(vdir, libdir, cells):
    """verify-lib simulates the index points of verify/points.tsv (verify/bench.py points) of each
    timing table, every one at a corner it names in an "every" row (bench.every_point): all of them
    at every corner of the Liberty files?"""
    bench, _, libread = verify_modules()
    path = os.path.join(vdir, "points.tsv")
    pts, _ = bench.points(path)
    sizes = set()
    files = lib_files(libdir)
    for f in files.values():
        for c in read_lib(f).all("cell"):
            for t in (t for p in c.all("pin") for t in p.all("timing")):
                for tb in (k for k in t.kids if "values" in k.cplx and "index_2" in k.cplx):
                    i1, i2, _ = libread.table(tb)
                    sizes.add(len(i1) * len(i2))
    if not sizes:
        raise SystemExit(f"unmet: no timing table with index_1 and index_2 in {libdir}")
    n, k = max(sizes), len(set(pts))
    every = sorted(c for c in files if bench.every_point(c, path))
    part = sorted(c for c in files if c not in every)
    if not part:
        k = n
    measured = (f"{n} of {n} index points at {', '.join(every)}; " if every else "") + \
        (f"{k} of {n} at {', '.join(part)}" if part else f"{n} of {n} index points")
    return f"{n} of {n} index points per timing table at every corner", measured, k >= n or not part


def miss_figures_ss(vdir, libdir, cells):
    """verify-figures in CI checks the reported figures at ss of the cells with ss 1 in
    verify/figures_cells.tsv: every release cell?"""
    ss = {r["cell"] for r in read_tsv(os.path.join(vdir, "figures_cells.tsv")) if r["ss"] == "1"} & set(cells)
    return f"{len(cells)} of {len(cells)} cells at ss", f"{len(ss)} of {len(cells)} cells at ss", len(ss) == len(cells)


def miss_figures_ff(vdir, libdir, cells):
    """verify-figures in CI checks the reported figures at ff of the cells with ff 1 in
    verify/figures_cells.tsv: every release cell?"""
    ff = {r["cell"] for r in read_tsv(os.path.join(vdir, "figures_cells.tsv")) if r["ff"] == "1"} & set(cells)
    return f"{len(cells)} of {len(cells)} cells at ff", f"{len(ff)} of {len(cells)} cells at ff", len(ff) == len(cells)


def miss_qcrit(vdir, libdir, cells):
    """verify-figures checks Qcrit of the cells with qcrit 1 in verify/figures_cells.tsv at the rise
    constants of verify/figures_qcrit.tsv: every cell and rise constant of reports/set/qcrit_tt.csv?"""
    with open(os.path.join(ROOT, "reports/set/qcrit_tt.csv")) as f:
        q = list(csv.DictReader(f))
    if not q:
        raise SystemExit("unmet: reports/set/qcrit_tt.csv holds no row")
    qcells, qtaus = {r["cell"] for r in q}, {float(r["tau_ps"]) for r in q}
    cc = {r["cell"] for r in read_tsv(os.path.join(vdir, "figures_cells.tsv")) if r["qcrit"] == "1"} & qcells
    taus = [r["value"] for r in read_tsv(os.path.join(vdir, "figures_qcrit.tsv")) if r["key"] == "taus_ps"]
    if len(taus) != 1:
        raise SystemExit(f"unmet: {vdir}/figures_qcrit.tsv: no single taus_ps row")
    ct = {float(t) for t in taus[0].split(",")} & qtaus
    value = (f"{len(cc)} of {len(qcells)} cells at {len(ct)} of {len(qtaus)} rise constants "
             f"({', '.join(f'{t:g}' for t in sorted(ct))} ps)")
    return (f"{len(qcells)} of {len(qcells)} cells at {len(qtaus)} of {len(qtaus)} rise constants", value,
            len(cc) == len(qcells) and len(ct) == len(qtaus))


def miss_tie_leakage(vdir, libdir, cells):
    """A factor of 2 on tie_1's leakage moves it by the value itself; verify/check.py passes a copy
    while that change stays within its tolerance, max(rel x value, abs) of verify/tolerances.tsv (the
    bench measures the same value within solver noise). Seen at some corner?"""
    _, check, _ = verify_modules()
    tol = check.tolerances(os.path.join(vdir, "tolerances.tsv"))
    worst = None  # (value / tolerance, value, tolerance)
    for f in lib_files(libdir).values():
        c = next((c for c in read_lib(f).all("cell") if c.name == "tie_1"), None)
        if c is None:
            raise SystemExit(f"unmet: {f} has no cell tie_1")
        vals = [("cell_leakage_power", c.num("cell_leakage_power"))]
        vals += [("leakage", float(k.attrs["value"])) for k in c.all("leakage_power")]
        for entry, v in vals:
            rel, ab = tol[entry]
            t = max(rel * abs(v), ab)
            if worst is None or abs(v) / t > worst[0]:
                worst = (abs(v) / t, abs(v), t)
    return "x2 fails verify-lib: |leakage| > tolerance", f"{worst[1]:.4g} nW, tolerance {worst[2]:.4g} nW", worst[0] > 1


# scope -> measurement (vdir, libdir, cells) -> (target, measured value, met: the miss is gone)
KNOWN_MISSES = {
    "verify_lib_corners": miss_lib_corners,
    "verify_lib_points": miss_lib_points,
    "verify_figures_ss": miss_figures_ss,
    "verify_figures_ff": miss_figures_ff,
    "verify_qcrit": miss_qcrit,
    "tie_1_leakage_x2": miss_tie_leakage,
}


def known_miss_figures(vdir=None, libdir=None):
    """The known misses of KNOWN_MISSES measured from the committed files (or copies: the cases)."""
    vdir, libdir = vdir or os.path.join(ROOT, "verify"), libdir or os.path.join(ROOT, "lib")
    cells, out = release_cells(), []
    for scope, measure in KNOWN_MISSES.items():
        try:
            target, value, met = measure(vdir, libdir, cells)
        except (OSError, KeyError, ValueError, IndexError) as e:  # a file, column or entry missing: cannot measure
            raise SystemExit(f"unmet: known miss {scope} cannot be measured: {type(e).__name__}: {e}")
        print(f"known_miss {scope}: {value} (the check covers it when: {target})")
        out.append(("known_miss", scope, target, value, met, "make unmet"))  # GATE: unmet_known_miss
    return out


def kinds(rows):
    n = {k: sum(1 for r in rows if (r["figure"] if r["figure"] in ("not_built", "known_miss") else "figure") == k)
         for k in ("figure", "not_built", "known_miss")}
    return f"{n['figure']} figure(s) missed, {n['not_built']} not built, {n['known_miss']} known miss(es) of the checks"


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--list", default=os.path.join(ROOT, "reports/unmet.tsv"))
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("print")
    sub.add_parser("rows")
    c = sub.add_parser("check")
    c.add_argument("--cells", default=os.path.join(ROOT, "build/cells"))
    c.add_argument("--speed", default=None, help="speed table (default reports/speed.tsv)")
    c.add_argument("--verify", default=None, help="folder of the verify tables (default verify/)")
    c.add_argument("--lib", default=None, help="folder of the Liberty files (default lib/)")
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
        print(f"--- unmet list ({os.path.relpath(a.list, ROOT)}): {len(rows)} row(s), {kinds(rows)}")
        for r in rows:
            print(f"  {r['figure']:18} {r['scope']:16} target {r['target']:8} measured {r['measured']:10} "
                  f"[{r['command']}] {r['why']}")
        print(f"--- {len(rows)} row(s): {kinds(rows)}; no release while the list holds a row")
        return 0
    if a.cmd == "check":
        built, problems = not_built_figures(rows)
        built += spec_figures(rows)
        measured = speed_figures(a.speed) + site_figures(a.cells) + built + known_miss_figures(a.verify, a.lib)
        problems += compare(rows, measured, "check")
        missed = sum(1 for m in measured if not m[4])
        print(f"unmet check: {len(measured)} figures measured (of them {len(built)} tries of things not built, "
              f"{len(KNOWN_MISSES)} known misses), {missed} missed, "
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
