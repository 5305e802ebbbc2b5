#!/usr/bin/env python3
"""Cases of the checks that must fail when they cannot run (runner `cannotrun`): a tool stopped
part-way, an input that leaves a check nothing to compare, a results folder of another run.

  python3 tests/cannotrun_test.py [OUT]          (default build/cannotrun/test)

Runs every case of tests/gates/cases.tsv whose runner is `cannotrun`, each made at run time from a
copy of a committed input or of the very script CI runs: copies of flow/magic/drc.tcl and
flow/klayout/drc_jobs.rb with the patches of tests/cases/cannotrun/ (a Magic run that never prints
its last line or is killed; a KLayout run that exits 3 or whose deck stops part-way), classic_inv_1
of build/cells with its prBoundary widened, a copy of the kit LEF without one macro, an abutment
result of classic_inv_1 with islands.tsv or placements.tsv emptied, copies of tests/cases/lib/sta_top.v,
a strike run of classic_inv_1 with its noise rows or file gone, and small trees with a copy of
tests/gates/complete.py (a make call it cannot expand, a dangling script, a failing git, results of
another run). The unchanged input passes beside each. A failing case must print the reason of
tests/cases/cannotrun/reasons.tsv; every decision is recorded (tests/gates/record.py cannotrun).
Needs `make` (build/cells, build/mazebufgen, the model library) and the extraction of classic_inv_1
(flow/extract.mk). Prints one line per case and "CANNOTRUN: PASS|FAIL"; exit 1 when a case decides
otherwise than it expects.
"""
# NOGATE: a case runner; the gates are in the scripts it runs (tests/gates/gates.tsv)
import csv
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import record  # noqa: E402
import table as gtable  # noqa: E402

RUNNER = "cannotrun"
CASES = os.path.join(ROOT, "tests", "cases", "cannotrun")
CELL = "classic_inv_1"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")]
KITLEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KITGDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


class Setup(Exception):
    """an input the cases are made from could not be made: the runner fails"""


def run(cmd, cwd=ROOT, env=None, out=None):
    """-> (exit status, stdout + stderr); the output also into OUT"""
    r = subprocess.run(cmd, cwd=cwd, env=dict(os.environ, **(env or {})), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    text = r.stdout + r.stderr
    if out:
        with open(out, "w") as f:
            f.write(text)
    return r.returncode, text


def fresh(*parts):
    d = os.path.join(*parts)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def copy(rel, dest_root):
    """a byte copy of the repository's file REL at the same path under DEST_ROOT"""
    dst = os.path.join(dest_root, rel)
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    shutil.copy2(os.path.join(ROOT, rel), dst)
    return dst


def apply_patch(patch, dest_root):
    """apply a unified diff of tests/cases/cannotrun to the copies under DEST_ROOT: each hunk's old
    lines must be found exactly once (a patch that no longer fits its file stops the runner)"""
    text = open(os.path.join(CASES, patch)).read().splitlines()
    target, hunks = None, []
    for line in text:
        if line.startswith("+++ "):
            target = os.path.join(dest_root, line[4:].split("/", 1)[1])
        elif line.startswith("@@"):
            hunks.append(([], []))
        elif hunks and line[:1] in (" ", "-", "+"):
            old, new = hunks[-1]
            if line[0] != "+":
                old.append(line[1:])
            if line[0] != "-":
                new.append(line[1:])
    if target is None or not hunks:
        raise Setup(f"{patch}: no file or no hunk")
    lines = open(target).read().split("\n")
    for old, new in hunks:
        at = [i for i in range(len(lines) - len(old) + 1) if lines[i:i + len(old)] == old]
        if len(at) != 1:
            raise Setup(f"{patch}: a hunk found {len(at)} times in {target}, not once")
        lines[at[0]:at[0] + len(old)] = new
    open(target, "w").write("\n".join(lines))


def note(folder, text):
    """a copy whose format has no room for a comment line says what it is in a file beside it"""
    with open(os.path.join(folder, "DELIBERATE_TEST_BUG.txt"), "w") as f:
        f.write("deliberate test bug (tests/cannotrun_test.py): " + text + "\n")


# ---- inputs ---------------------------------------------------------------------------------------

def cell_gds(out):
    """classic_inv_1's GDS (flow/magic/gds.tcl) and its tap array (flow/klayout/arrays.py)"""
    d = fresh(out, "cell")
    rc, t = run(MAGIC + [os.path.join(ROOT, "flow/magic/gds.tcl")], out=os.path.join(d, "gds.log"),
                env={"CELL": CELL, "CELLDIR": os.path.join(ROOT, "build/cells"), "OUT": d})
    if "GDS: PASS" not in t:
        raise Setup(f"flow/magic/gds.tcl on {CELL}: {t.strip().splitlines()[-1:]}")
    rc, t = run(["python3", os.path.join(ROOT, "flow/klayout/arrays.py"), CELL, os.path.join(d, CELL + ".gds"), d])
    if rc != 0 or not os.path.isfile(os.path.join(d, CELL + "_tap.gds")):
        raise Setup(f"flow/klayout/arrays.py on {CELL}: {t.strip().splitlines()[-1:]}")
    return d


def widened(gds, sites, out):
    """a copy of GDS whose prBoundary is SITES sites wide (the layout kept); its GDS library name says
    it is a deliberate test bug (a GDS file has no comment line)"""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(CELL)
    li = ly.find_layer(235, 4)
    c.shapes(li).clear()
    c.shapes(li).insert(db.Box(0, 0, sites * 460, 5440))
    c.name = "%s_w%d" % (CELL, sites)
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = "deliberate test bug: prBoundary %d sites (tests/cannotrun_test.py)" % sites
    path = os.path.join(out, c.name + ".gds")
    ly.write(path, opt)
    return c.name, path


# ---- the cases, by gate ---------------------------------------------------------------------------

def magic_cases(out, cell):
    """magic_drc_done: flow/check_drc_magic.sh with its drc.tcl as it is, without its last line, killed"""
    got = {}
    for case, patch in (("unchanged", None), ("no_done", "drc_no_done.patch"), ("killed", "drc_killed.patch")):
        d = fresh(out, "magic", case)
        script = copy("flow/check_drc_magic.sh", d)
        copy("flow/magic/drc.tcl", d)
        if patch:
            apply_patch(patch, d)
        gds = shutil.copy(os.path.join(cell, CELL + "_tap.gds"), d)
        got[case] = run([script, gds, CELL + "_tap"])
    return got


def klayout_cases(out, cell):
    """klayout_drc_ran: flow/check_drc_klayout.sh with drc_jobs.rb as it is, exiting 3, its deck stopped"""
    got = {}
    for case, patch in (("unchanged", None), ("exit_status", "drc_jobs_exit.patch"),
                        ("deck_stops", "drc_jobs_deck_stops.patch")):
        d = fresh(out, "klayout", case)
        script = copy("flow/check_drc_klayout.sh", d)
        copy("flow/klayout/drc_jobs.rb", d)
        copy("flow/klayout/rdbcount.py", d)
        if patch:
            apply_patch(patch, d)
        got[case] = run([script, os.path.join(cell, CELL + "_tap.gds"), CELL + "_tap", os.path.join(d, "kl")])
    return got


def kitxor_cases(out, cell):
    """kitxor_compared: classic_inv_1 and a copy 33 sites wide (kit cells of that width exist) in one
    run, a copy 34 sites wide (none) in another; kitxor_kit_sized: the first run (the kit as it is),
    and classic_inv_1 against a kit whose LEF lacks inv_1's macro"""
    d = fresh(out, "kitxor")
    kx = ["python3", os.path.join(ROOT, "flow/klayout/kitxor.py")]
    mine = "%s=%s" % (CELL, os.path.join(cell, CELL + ".gds"))
    w33, w34 = ("%s=%s" % widened(os.path.join(cell, CELL + ".gds"), sites, d) for sites in (33, 34))
    res = run(kx + [os.path.join(d, "kitxor.txt"), mine, w33])
    got = {c: res for c in ("unchanged", "width_33_sites", "kit_unchanged")}
    got["width_34_sites"] = run(kx + [os.path.join(d, "kitxor_w34.txt"), w34])
    # a kit of its own: the kit's GDS (a link to $PDK_ROOT) and a copy of its LEF less one macro
    kit = fresh(d, "pdk")
    pdk = os.environ["PDK_ROOT"]
    os.makedirs(os.path.dirname(os.path.join(kit, KITGDS)))
    os.symlink(os.path.join(pdk, KITGDS), os.path.join(kit, KITGDS))
    os.makedirs(os.path.dirname(os.path.join(kit, KITLEF)))
    lef, skip = ["# deliberate test bug (tests/cannotrun_test.py): MACRO sky130_fd_sc_hd__inv_1 left out\n"], False
    for line in open(os.path.join(pdk, KITLEF)):
        w = line.split()
        skip = skip or w == ["MACRO", "sky130_fd_sc_hd__inv_1"]
        if not skip:
            lef.append(line)
        skip = skip and w != ["END", "sky130_fd_sc_hd__inv_1"]
    open(os.path.join(kit, KITLEF), "w").writelines(lef)
    got["kit_macro_missing"] = run(kx + [os.path.join(d, "kitxor_kit.txt"), mine], env={"PDK_ROOT": kit})
    return got


def abut_cases(out):
    """abut_placements_checked: the unit matrix of classic_inv_1 beside itself (kind lr, one shard),
    then report.py and unit_report.py on copies of its result, as it is and with islands.tsv or
    placements.tsv emptied"""
    d = fresh(out, "abut")
    cells = fresh(d, "cells")
    for ext in (".mag", ".sym", ".cdl", ".lef", ".v"):
        shutil.copy(os.path.join(ROOT, "build/cells", CELL + ext), cells)
    rc, t = run(["make", "--no-print-directory", "-f", os.path.join(ROOT, "flow/abut.mk"), "abut",
                 "CELLDIR=" + cells, "ABUTDIR=" + os.path.join(d, "m"), "ABUT_SHARDS=1", "ABUT_KINDS=lr"],
                out=os.path.join(d, "abut.log"))
    if "ABUT: PASS" not in t:
        raise Setup(f"the unit matrix of {CELL}: {t.strip().splitlines()[-1:]} ({d}/abut.log)")
    got = {}
    for case, script, empty in (("report_unchanged", "report", None), ("report_islands_empty", "report", "islands.tsv"),
                                ("unit_unchanged", "unit_report", None), ("unit_islands_empty", "unit_report", "islands.tsv"),
                                ("unit_placements_empty", "unit_report", "placements.tsv")):
        c = os.path.join(d, case)
        shutil.rmtree(c, ignore_errors=True)
        shutil.copytree(os.path.join(d, "m"), c)
        if empty:
            head = open(os.path.join(c, empty)).readline()
            with open(os.path.join(c, empty), "w") as f:
                f.write("# deliberate test bug (tests/cannotrun_test.py): every row of this file left out\n" + head)
        got[case] = run(["python3", os.path.join(ROOT, "flow/abut", script + ".py"), c])
    return got


def sta_cases(out):
    """lib_sta_matched: flow/lib/check_sta.py on the tt Liberty with copies of tests/cases/lib/sta_top.v"""
    d = fresh(out, "sta")
    src = open(os.path.join(ROOT, "tests/cases/lib/sta_top.v")).read()
    copies = {
        "unchanged": None,
        "renamed": ("its instances renamed x1, x2, ... (the names the netlist reader once required)",
                    re.sub(r"(?m)^(\s*\w+\s+)u(\w+)(\s*\()", r"\1x\2\3", src)),
        "one_by_position": ("u1's pins connected by position",
                            re.sub(r"(?m)^(\s*classic_inv_1 u1 )\(\.A\(a\), \.Y\(n1\)\);", r"\1(a, n1);", src)),
        "no_arc": ("every instance with an input left out (the tie alone)",
                   re.sub(r"(?m)^\s*\w+\s+u\d+\s*\(\.A\(.*\n", "", src)),
    }
    got = {}
    for case, damage in copies.items():
        path = os.path.join(ROOT, "tests/cases/lib/sta_top.v")
        if damage:
            why, text = damage
            if text == src:
                raise Setup(f"sta case {case}: the copy equals tests/cases/lib/sta_top.v")
            path = os.path.join(d, case + ".v")
            open(path, "w").write("// deliberate test bug (tests/cannotrun_test.py): %s\n%s" % (why, text))
        got[case] = run(["python3", os.path.join(ROOT, "flow/lib/check_sta.py"),
                         os.path.join(ROOT, "lib/mazebufgen__tt_025C_1v80.lib"), path, "sta_top", "24"])
    return got


def summary_cases(out):
    """strike_noise_present: a coarse strike run of classic_inv_1 with one noise amplitude, and copies
    without its noise rows (with and without --noise none) or its noise file"""
    d = fresh(out, "summary")
    ext = os.path.join(ROOT, "build/extract", CELL, CELL + "_rc.spice")
    if not os.path.isfile(ext):
        raise Setup(f"no {ext} (make -f flow/extract.mk extract)")
    rc, t = run([os.path.join(ROOT, "build/mazebufgen"), "set", "--cell", CELL, "--taus", "2:2:2", "--charges",
                 "2:4:2", "--noise", "625", "--extract", os.path.join(ROOT, "build/extract"),
                 "--out", os.path.join(d, "run")], out=os.path.join(d, "set.log"))
    if rc != 0:
        raise Setup(f"mazebufgen set on {CELL}: exit {rc} ({d}/set.log)")
    got = {}
    noise = CELL + "_tt_noise.csv"
    for case, damage, extra in (("unchanged", None, []), ("noise_rows_missing", "rows", []),
                                ("noise_none", "rows", ["--set-args", "--noise none"]),
                                ("noise_file_missing", "file", [])):
        c = os.path.join(d, case)
        shutil.rmtree(c, ignore_errors=True)
        shutil.copytree(os.path.join(d, "run"), c, ignore=shutil.ignore_patterns("work"))
        if damage == "rows":
            head = open(os.path.join(c, noise)).readline()
            open(os.path.join(c, noise), "w").write(head)
            note(c, f"{noise} holds its header only (the noise rows left out)")
        elif damage == "file":
            os.remove(os.path.join(c, noise))
            note(c, f"{noise} left out")
        got[case] = run(["python3", os.path.join(ROOT, "flow/strike/summary.py"), c, "tt", "--cells", CELL] + extra)
    return got


def scan_tree(out, case, run_sh=None):
    """a small git tree: tests/gates/complete.py (a byte copy), one stage running tests/run.sh, which
    runs make on flow/t.mk, whose target runs tests/step.sh"""
    t = fresh(out, "scan", case)
    copy("tests/gates/complete.py", t)
    base = os.path.join(CASES, "scan")
    files = {"flow/ci/stages.tsv": "stages.tsv", "flow/t.mk": "t.mk", "tests/run.sh": "run.sh.in",
             "tests/step.sh": "step.sh.in"}
    for rel, name in files.items():
        os.makedirs(os.path.dirname(os.path.join(t, rel)), exist_ok=True)
        shutil.copy(os.path.join(base, name), os.path.join(t, rel))
    if run_sh:
        why, old, new = run_sh
        text = open(os.path.join(t, "tests/run.sh")).read()
        if old not in text:
            raise Setup(f"scan case {case}: no {old!r} in the tree's run.sh")
        open(os.path.join(t, "tests/run.sh"), "w").write(
            "#!/bin/sh\n# deliberate test bug (tests/cannotrun_test.py): %s\n%s" % (why, text.replace(old, new)))
    rc, txt = run(["git", "init", "-q", t])
    if rc != 0:
        raise Setup(f"git init {t}: {txt.strip()}")
    return t


def scan(t, env=None):
    return run(["python3", os.path.join(t, "tests/gates/complete.py"), "scan", "--ci",
                os.path.join(t, "flow/ci/stages.tsv"), "--reached", os.path.join(t, "reached.tsv")], env=env)


def scan_cases(out):
    """gates_scan_complete: complete.py scan on a small tree as it is, with a make call it cannot
    expand (a target make has no rule for; a target the script computes), with a dangling script, and
    with git failing"""
    got = {}
    t = scan_tree(out, "scan_unchanged")
    rc, txt = scan(t)
    reached = open(os.path.join(t, "reached.tsv")).read() if os.path.isfile(os.path.join(t, "reached.tsv")) else ""
    if rc == 0 and "\ttests/step.sh\n" not in reached:    # the make call was not followed
        rc, txt = 1, txt + "tests/step.sh not reached through flow/t.mk\n"
    got["scan_unchanged"] = (rc, txt)
    t = scan_tree(out, "make_no_target", ("a make target flow/t.mk has no rule for",
                                          "make -f flow/t.mk t", "make -f flow/t.mk no_such_target"))
    got["make_no_target"] = scan(t)
    t = scan_tree(out, "make_computed_word", ("a make target the script reads from a file",
                                              "make -f flow/t.mk t", 'make -f flow/t.mk "$(cat targets.txt)"'))
    open(os.path.join(t, "targets.txt"), "w").write("t\n")
    got["make_computed_word"] = scan(t)
    t = scan_tree(out, "unreadable")
    os.remove(os.path.join(t, "tests/step.sh"))
    os.symlink("no_such_file.sh", os.path.join(t, "tests/step.sh"))
    note(t, "tests/step.sh is a link to no file")
    got["unreadable"] = scan(t)
    t = scan_tree(out, "git_fails")
    note(t, "git is pointed at no repository (GIT_DIR)")
    got["git_fails"] = scan(t, env={"GIT_DIR": os.path.join(t, "no_such_git_dir")})
    return got


def identity_cases(out):
    """gates_run_identity: a small tree with copies of tests/gates/complete.py and record.py and the
    small table of tests/cases/gates: its results recorded by record.py in one run pass complete.py
    check; after a new run starts (record.py --new-run), the same results fail, as do results without
    their run line and a folder without RUN"""
    t = fresh(out, "identity")
    for rel in ("tests/gates/complete.py", "tests/gates/record.py"):
        copy(rel, t)
    table = os.path.join("tests", "cases", "gates")
    for name in ("gates.tsv", "cases.tsv", "a.sh", "b.py"):
        copy(os.path.join(table, name), t)
    # the tree's reached list names the table's two scripts (as complete.py scan would)
    with open(os.path.join(t, "reached.tsv"), "w") as f:
        f.writelines(f"x\t{table}/{name}\n" for name in ("a.sh", "b.py"))
    rec = ["python3", os.path.join(t, "tests/gates/record.py")]
    steps = [rec + ["--new-run"], rec + ["r", "--start"]]
    with open(os.path.join(t, table, "cases.tsv")) as f:
        for row in csv.reader((l for l in f if not l.startswith("#")), delimiter="\t"):
            if row and row[0] != "gate":
                steps.append(rec + ["r", row[0], row[1], row[4], row[4]])
    for s in steps:
        rc, txt = run(s)
        if rc != 0:
            raise Setup(f"{' '.join(s[1:])}: exit {rc}: {txt.strip()}")
    results = os.path.join(t, "build/gates/results")

    def check(folder):
        return run(["python3", os.path.join(t, "tests/gates/complete.py"), "check", "--reached",
                    os.path.join(t, "reached.tsv"), "--gates", os.path.join(t, table, "gates.tsv"),
                    "--cases", os.path.join(t, table, "cases.tsv"), "--results", folder])
    got = {"this_run": check(results)}
    for case in ("no_run_line", "no_run_file"):
        c = os.path.join(t, case)
        shutil.copytree(results, c)
        if case == "no_run_line":
            lines = open(os.path.join(c, "r.tsv")).read().splitlines(True)
            open(os.path.join(c, "r.tsv"), "w").writelines(
                ["# deliberate test bug (tests/cannotrun_test.py): the run line left out\n"] + lines[1:])
        else:
            os.remove(os.path.join(c, "RUN"))
            note(c, "RUN left out")
        got[case] = check(c)
    rc, txt = run(rec + ["--new-run"])
    if rc != 0:
        raise Setup(f"record.py --new-run: {txt.strip()}")
    note(results, "a new run was started after these results were recorded (record.py --new-run)")
    got["other_run"] = check(results)
    return got


# ---- the run --------------------------------------------------------------------------------------

def main():
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/cannotrun/test"))
    r = subprocess.run([os.path.join(ROOT, "flow/needkit.sh"), "cannotrun"])
    if r.returncode != 0:
        return 1
    table = gtable.runner_cases(RUNNER)
    reasons = gtable.reasons(os.path.join(CASES, "reasons.tsv"))
    record.start(RUNNER)
    t0 = time.time()
    got = {}
    try:
        cell = cell_gds(out)
        for gate, cases in (("magic_drc_done", lambda: magic_cases(out, cell)),
                            ("klayout_drc_ran", lambda: klayout_cases(out, cell)),
                            ("kitxor", lambda: kitxor_cases(out, cell)),
                            ("abut_placements_checked", lambda: abut_cases(out)),
                            ("lib_sta_matched", lambda: sta_cases(out)),
                            ("strike_noise_present", lambda: summary_cases(out)),
                            ("gates_scan_complete", lambda: scan_cases(out)),
                            ("gates_run_identity", lambda: identity_cases(out))):
            for case, res in cases().items():
                if gate == "kitxor":
                    got[("kitxor_kit_sized" if case.startswith("kit_") else "kitxor_compared", case)] = res
                else:
                    got[(gate, case)] = res
    except (Setup, OSError, subprocess.SubprocessError) as e:
        print(f"CANNOTRUN: FAIL (cannot make the cases: {e})")
        return 1
    bad = gtable.judge(RUNNER, "tests/cannotrun_test.py", table, got, reasons)
    print(f"CANNOTRUN: {'PASS' if not bad else 'FAIL'} ({len(table)} cases in {time.time() - t0:.0f} s; "
          f"results {os.path.relpath(record.path(RUNNER), ROOT)})")
    return bad


if __name__ == "__main__":
    sys.exit(main())
