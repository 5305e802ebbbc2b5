#!/usr/bin/env python3
"""Cases of the layout stages' input gates (runner `garbled_layout`): each stage fails with a one-line
reason on a removed or garbled input (check, anydrive, checkgates, lefcheck, kitxor, damage).

  python3 tests/garbled_layout_test.py [OUT]          (default build/gates/garbled_layout)

Runs every case of tests/gates/cases.tsv whose runner is `garbled_layout`. Each input is a copy
written here of classic_inv_1 (build/cells), of its GDS and tap array (flow/magic/gds.tcl,
flow/klayout/arrays.py), of topologies/anydrive.list, or of a script CI runs patched by a
deliberate test bug of tests/cases/garbled_layout/ (a Magic log without its count line, a KLayout
report that is not XML, a netgen report cut before its verdict); each copy is put through the script
CI runs on it. LVS reads the cell's one extraction (build/extract/classic_inv_1, flow/extract.mk);
a .mag copy is extracted in its own folder (flow/check_lvs.sh without NETDIR). The unchanged inputs
pass beside each. A case decides only with the line of tests/cases/garbled_layout/reasons.tsv (a
failure for another reason proves nothing); every decision is recorded (tests/gates/record.py).
Needs `make` (build/cells, build/mazebufgen) and the extraction of classic_inv_1.
Prints one line per case and "GARBLED_LAYOUT: PASS|FAIL"; exit 1 when a case decides otherwise
than it expects or cannot be made.
"""
# NOGATE: a case runner; the gates are in the scripts it runs (tests/gates/gates.tsv)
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

RUNNER = "garbled_layout"
CASES = os.path.join(ROOT, "tests", "cases", "garbled_layout")
CELL = "classic_inv_1"
TAP = CELL + "_tap"
CELLS = os.path.join(ROOT, "build", "cells")
EXT = os.path.join(ROOT, "build", "extract", CELL)
FLOW = os.path.join(ROOT, "flow")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")]
KITGDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KITLEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
WHO = "deliberate test bug (tests/garbled_layout_test.py): "
TABLE = os.path.join(ROOT, "tests", "gates", "cases.tsv")


class Setup(Exception):
    """an input the cases are made from could not be made: the runner fails"""


def run(cmd, env=None):
    """-> (exit status, stdout + stderr)"""
    r = subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, **(env or {})), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def fresh(*parts):
    d = os.path.join(*parts)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def note(folder, text):
    """a copy whose format has no comment line says what it is in a file beside it"""
    with open(os.path.join(folder, "DELIBERATE_TEST_BUG.txt"), "w") as f:
        f.write(WHO + text + "\n")


def cell_copy(d, exts=("mag", "cdl", "lef")):
    for e in exts:
        shutil.copy(os.path.join(CELLS, "%s.%s" % (CELL, e)), d)
    return d


def cut_bytes(src, dst, n):
    """DST: SRC without its last N bytes (N = 0: half of it)"""
    data = open(src, "rb").read()
    open(dst, "wb").write(data[:len(data) - n] if n else data[:len(data) // 2])
    return dst


def patched(rel, patch, d):
    """a copy of the repository's file REL at the same path under D with PATCH of
    tests/cases/garbled_layout applied: each hunk's old lines must be found exactly once"""
    dst = os.path.join(d, rel)
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    shutil.copy2(os.path.join(ROOT, rel), dst)
    if patch is None:
        return dst
    hunks = []
    for line in open(os.path.join(CASES, patch)).read().splitlines():
        if line.startswith("@@"):
            hunks.append(([], []))
        elif hunks and line[:1] in (" ", "-", "+"):
            old, new = hunks[-1]
            if line[0] != "+":
                old.append(line[1:])
            if line[0] != "-":
                new.append(line[1:])
    lines = open(dst).read().split("\n")
    for old, new in hunks:
        at = [i for i in range(len(lines) - len(old) + 1) if lines[i:i + len(old)] == old]
        if len(at) != 1:
            raise Setup(f"{patch}: a hunk found {len(at)} times in {rel}, not once")
        lines[at[0]:at[0] + len(old)] = new
    if not hunks:
        raise Setup(f"{patch}: no hunk")
    open(dst, "w").write("\n".join(lines))
    return dst


# ---- the unchanged inputs -------------------------------------------------------------------------

def base(out):
    """classic_inv_1's .mag, .cdl, .lef, its GDS (gds.tcl) and tap array (arrays.py): the unchanged
    inputs, whose two runs are also the passing cases of cell_inputs_whole and gds_input_read"""
    d = cell_copy(fresh(out, "base"))
    if not os.path.isfile(os.path.join(EXT, CELL + "_lvs.spice")):
        raise Setup(f"no {EXT}/{CELL}_lvs.spice (make -f flow/extract.mk extract)")
    gds = run(MAGIC + [os.path.join(FLOW, "magic/gds.tcl")], {"CELL": CELL, "CELLDIR": d, "OUT": d})
    arr = run(["python3", os.path.join(FLOW, "klayout/arrays.py"), CELL, os.path.join(d, CELL + ".gds"), d])
    if not os.path.isfile(os.path.join(d, TAP + ".gds")):
        raise Setup(f"no tap array of {CELL}: {(gds[1] + arr[1]).strip().splitlines()[-2:]}")
    return d, gds, arr


# ---- the cases, by stage --------------------------------------------------------------------------

def check_cases(out, b, gds, arr):
    """stage check: flow/check_cell.sh on copies without their .mag or with it cut; check_lvs.sh
    on a CDL missing or cut, and (a patched copy) on a netgen report cut before its verdict"""
    got = {("cell_inputs_whole", "mag_unchanged"): gds, ("gds_input_read", "arrays_unchanged"): arr}
    mag = open(os.path.join(b, CELL + ".mag")).read().splitlines(True)
    for case, keep in (("mag_missing", None), ("mag_cut_end", len(mag) - 1), ("mag_cut_half", len(mag) // 2)):
        d = cell_copy(fresh(out, "check", case), ("cdl",))
        if keep is None:
            note(d, f"{CELL}.mag left out")
        else:
            open(os.path.join(d, CELL + ".mag"), "w").writelines(mag[:keep])
            note(d, f"{CELL}.mag holds its first {keep} of {len(mag)} lines")
        got[("cell_inputs_whole", case)] = run([os.path.join(FLOW, "check_cell.sh"), CELL, d, os.path.join(d, "check")])
    d = cell_copy(fresh(out, "check", "lvs_unchanged"), ("mag", "cdl"))
    got[("cell_inputs_whole", "lvs_unchanged")] = run([os.path.join(FLOW, "check_lvs.sh"), CELL, d, os.path.join(d, "lvs")])
    cdl = open(os.path.join(b, CELL + ".cdl")).read().splitlines(True)
    if not cdl[-1].lower().startswith(".ends"):
        raise Setup(f"{CELL}.cdl does not end with its .ends line")
    for case in ("cdl_missing", "cdl_cut_end"):
        d = fresh(out, "check", case)
        if case == "cdl_missing":
            note(d, f"{CELL}.cdl left out")
        else:
            open(os.path.join(d, CELL + ".cdl"), "w").writelines(
                ["* " + WHO + "the .ends line left out\n"] + cdl[:-1])
        got[("cell_inputs_whole", case)] = run([os.path.join(FLOW, "check_lvs.sh"), CELL, d, os.path.join(d, "lvs"), EXT])
    got[("lvs_verdict_read", "unchanged")] = run([os.path.join(FLOW, "check_lvs.sh"), CELL, b, os.path.join(b, "lvs"), EXT])
    d = fresh(out, "check", "report_cut")
    script = patched("flow/check_lvs.sh", "lvs_report_cut.patch", d)
    patched("flow/netgen/setup.tcl", None, d)
    got[("lvs_verdict_read", "report_cut")] = run([script, CELL, b, os.path.join(d, "lvs"), EXT])
    return got


def drc_cases(out, b):
    """stage check, DRC: check_drc_magic.sh on the tap array, on none, on copies cut short and (a
    patched drc.tcl) without its count line; check_drc_klayout.sh on the tap array, a copy cut short
    and none in one KLayout run, and (a patched drc_jobs.rb) with a report that is not XML"""
    got = {}
    tap = os.path.join(b, TAP + ".gds")
    res = run([os.path.join(FLOW, "check_drc_magic.sh"), tap, TAP])
    got[("gds_input_read", "magic_unchanged")] = got[("magic_drc_counted", "unchanged")] = res
    for case, n in (("magic_missing", None), ("magic_cut_end", 4), ("magic_cut_half", 0)):
        d = fresh(out, "drc", case)
        if n is None:
            note(d, f"{TAP}.gds left out")
        else:
            cut_bytes(tap, os.path.join(d, TAP + ".gds"), n)
            note(d, f"{TAP}.gds without its last {n} bytes (its ENDLIB record)" if n else f"{TAP}.gds cut to half its bytes")
        got[("gds_input_read", case)] = run([os.path.join(FLOW, "check_drc_magic.sh"), os.path.join(d, TAP + ".gds"), TAP])
    d = fresh(out, "drc", "no_count")
    script = patched("flow/check_drc_magic.sh", None, d)
    patched("flow/magic/drc.tcl", "drc_no_count.patch", d)
    shutil.copy(tap, d)
    got[("magic_drc_counted", "no_count")] = run([script, os.path.join(d, TAP + ".gds"), TAP])
    # KLayout: one run, each layout decided alone (its line names its folder when it fails)
    d = fresh(out, "drc", "klayout")
    cut = fresh(d, "cut")
    cut_bytes(tap, os.path.join(cut, TAP + ".gds"), 4)
    note(cut, f"{TAP}.gds without its last 4 bytes (its ENDLIB record)")
    gone = fresh(d, "missing")
    note(gone, f"{TAP}.gds left out")
    res = run([os.path.join(FLOW, "check_drc_klayout.sh"), tap, TAP, fresh(d, "unchanged"),
               os.path.join(cut, TAP + ".gds"), TAP, os.path.join(cut, "kl"),
               os.path.join(gone, TAP + ".gds"), TAP, os.path.join(gone, "kl")])
    got[("gds_input_read", "klayout_unchanged")] = got[("klayout_drc_report_read", "report_xml")] = res
    got[("gds_input_read", "klayout_missing")] = got[("klayout_drc_ran", "gds_cut_end")] = res
    d = fresh(out, "drc", "not_xml")
    script = patched("flow/check_drc_klayout.sh", None, d)
    patched("flow/klayout/drc_jobs.rb", "drc_jobs_text_report.patch", d)
    patched("flow/klayout/rdbcount.py", None, d)
    got[("klayout_drc_report_read", "report_not_xml")] = run([script, tap, TAP, os.path.join(d, "kl")])
    # arrays.py on none and on a copy cut short
    for case, n in (("arrays_missing", None), ("arrays_cut_end", 4)):
        d = fresh(out, "drc", case)
        if n is None:
            note(d, f"{CELL}.gds left out")
        else:
            cut_bytes(os.path.join(b, CELL + ".gds"), os.path.join(d, CELL + ".gds"), n)
            note(d, f"{CELL}.gds without its last {n} bytes (its ENDLIB record)")
        got[("gds_input_read", case)] = run(["python3", os.path.join(FLOW, "klayout/arrays.py"), CELL,
                                             os.path.join(d, CELL + ".gds"), d])
    return got


def anydrive_cases(out):
    """stage anydrive: make -f flow/checks.mk anydrive-cells (as make anydrive calls it) on copies of
    topologies/anydrive.list: its comments and first row; none; that row with an unknown kind or
    style; a row of two words; no row"""
    src = open(os.path.join(ROOT, "topologies/anydrive.list")).read().splitlines(True)
    head = [l for l in src if l.startswith("#")]
    rows = [l for l in src if l.strip() and not l.startswith("#")]
    if not rows or len(rows[0].split()) != 3:
        raise Setup("topologies/anydrive.list has no first row of three words")
    k, s, dr = rows[0].split()
    lists = {"first_row": [rows[0]], "list_missing": None,
             "unknown_kind": ["nand %s %s\n" % (s, dr)], "unknown_style": ["%s nostyle %s\n" % (k, dr)],
             "two_words": ["%s %s\n" % (k, s)], "no_row": []}
    got = {}
    for case, body in lists.items():
        d = fresh(out, "anydrive", case)
        lst = os.path.join(d, "anydrive.list")
        if body is None:
            note(d, "anydrive.list left out")
        else:
            why = "the list's first row alone" if case == "first_row" else case.replace("_", " ")
            open(lst, "w").writelines(["# " + WHO + why + "\n"] + head + body)
        got[("anydrive_list", case)] = run(["make", "--no-print-directory", "-f", os.path.join(FLOW, "checks.mk"),
                                            "anydrive-cells", "ANYLIST=" + lst, "ANYDIR=" + os.path.join(d, "cells"),
                                            "BIN=" + os.path.join(ROOT, "build/mazebufgen")])
    return got


def lef_cases(out, b):
    """stage lefcheck: check_lef.sh on the copy, without its LEF, with the LEF's last line (END
    LIBRARY) left out; lefcheck.py with its GDS missing or cut short"""
    got = {}
    got[("lefcheck_inputs", "unchanged")] = run([os.path.join(FLOW, "check_lef.sh"), CELL, b, os.path.join(b, "lef")])
    d = cell_copy(fresh(out, "lefcheck", "lef_missing"), ("mag", "cdl"))
    note(d, f"{CELL}.lef left out")
    got[("lefcheck_inputs", "lef_missing")] = run([os.path.join(FLOW, "check_lef.sh"), CELL, d, os.path.join(d, "lef")])
    d = cell_copy(fresh(out, "lefcheck", "lef_cut_end"), ("mag", "cdl"))
    lef = open(os.path.join(b, CELL + ".lef")).read().rstrip("\n").splitlines(True)
    if lef[-1].split() != ["END", "LIBRARY"]:
        raise Setup(f"{CELL}.lef does not end with END LIBRARY")
    open(os.path.join(d, CELL + ".lef"), "w").writelines(["# " + WHO + "the END LIBRARY line left out\n"] + lef[:-1])
    got[("lefcheck_inputs", "lef_cut_end")] = run([os.path.join(FLOW, "check_lef.sh"), CELL, d, os.path.join(d, "lef")])
    for case, n in (("gds_missing", None), ("gds_cut_end", 4)):
        d = fresh(out, "lefcheck", case)
        if n is None:
            note(d, f"{CELL}.gds left out")
        else:
            cut_bytes(os.path.join(b, CELL + ".gds"), os.path.join(d, CELL + ".gds"), n)
            note(d, f"{CELL}.gds without its last {n} bytes (its ENDLIB record)")
        got[("lefcheck_inputs", case)] = run(["python3", os.path.join(FLOW, "klayout/lefcheck.py"), CELL,
                                              os.path.join(b, CELL + ".lef"), os.path.join(d, CELL + ".gds")])
    return got


def kitxor_cases(out, b):
    """stage kitxor: kitxor.py on the GDS, a copy cut short and none in one run; against a kit
    without its GDS, and without its LEF"""
    got = {}
    d = fresh(out, "kitxor")
    cut = fresh(d, "cut")
    cut_bytes(os.path.join(b, CELL + ".gds"), os.path.join(cut, CELL + ".gds"), 4)
    note(cut, f"{CELL}.gds without its last 4 bytes (its ENDLIB record)")
    gone = fresh(d, "missing")
    note(gone, f"{CELL}.gds left out")
    kx = ["python3", os.path.join(FLOW, "klayout/kitxor.py")]
    res = run(kx + [os.path.join(d, "kitxor.txt")] + ["%s=%s" % (CELL, os.path.join(g, CELL + ".gds"))
                                                      for g in (b, cut, gone)])
    for case in ("unchanged", "gds_cut_end", "gds_missing"):
        got[("kitxor_inputs", case)] = res
    pdk = os.environ["PDK_ROOT"]
    for case, keep in (("kit_gds_missing", KITLEF), ("kit_lef_missing", KITGDS)):
        kit = fresh(d, case)
        os.makedirs(os.path.dirname(os.path.join(kit, keep)))
        os.symlink(os.path.join(pdk, keep), os.path.join(kit, keep))
        note(kit, f"a kit folder holding only a link to $PDK_ROOT/{keep}")
        got[("kitxor_inputs", case)] = run(kx + [os.path.join(kit, "kitxor.txt"), "%s=%s" % (CELL, os.path.join(b, CELL + ".gds"))],
                                           {"PDK_ROOT": kit})
    return got


def runner_cases(out):
    """stages damage and checkgates: their runners on a cell folder that lacks one file they need
    (the unchanged folder passes in their own CI runs, which record it)"""
    got = {}
    d = fresh(out, "damage", "cells")
    for c in ("pst_inv_1", "pst_buf_2", "tie_1"):
        for e in ("mag", "cdl", "lef"):
            if (c, e) != ("pst_inv_1", "cdl"):
                shutil.copy(os.path.join(CELLS, "%s.%s" % (c, e)), d)
    note(d, "pst_inv_1.cdl left out")
    got[("damage_inputs", "cdl_missing")] = run([os.path.join(ROOT, "tests/damage/run.sh"), d,
                                                 os.path.join(out, "damage", "suite")])
    d = fresh(out, "cellcheck", "cells")
    with open(os.path.join(ROOT, "tests/cases/cellcheck/cases.tsv")) as f:
        rows = [l.rstrip("\n").split("\t") for l in f if l.strip() and not l.startswith("#")]
    col = rows[0].index("cell")
    for c in sorted({r[col] for r in rows[1:]}):
        for e in ("mag", "cdl"):
            if (c, e) != ("pst_inv_1", "cdl"):
                shutil.copy(os.path.join(CELLS, "%s.%s" % (c, e)), d)
    note(d, "pst_inv_1.cdl left out")
    got[("cellcheck_inputs", "cdl_missing")] = run(["python3", os.path.join(ROOT, "tests/cases/cellcheck/run.py"), d,
                                                    os.path.join(out, "cellcheck", "out")])
    return got


# ---- the run --------------------------------------------------------------------------------------

# cases decided together in one run (one KLayout start, one kit read): each by its own line
BATCH = {("gds_input_read", "klayout_unchanged"), ("klayout_drc_report_read", "report_xml"),
         ("gds_input_read", "klayout_missing"), ("klayout_drc_ran", "gds_cut_end"),
         ("kitxor_inputs", "unchanged"), ("kitxor_inputs", "gds_cut_end"), ("kitxor_inputs", "gds_missing")}


def decide(key, rc, txt, reason):
    """-> (pass|fail|None, the reason's line): a case decides only with its reason's line; alone by
    the exit status, in a batch by its line's PASS or FAIL (the batch fails when any case fails)"""
    m = reason.search(txt)
    if not m:
        return None, None
    line = m.group(0)
    if key not in BATCH:
        return ("pass" if rc == 0 else "fail"), line
    if re.search(r": PASS \(", line):
        return "pass", line
    if re.search(r": FAIL \(", line) and rc != 0:
        return "fail", line
    return None, line


def main():
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gates/garbled_layout"))
    if subprocess.run([os.path.join(FLOW, "needkit.sh"), RUNNER]).returncode != 0:
        return 1
    table = gtable.runner_cases(RUNNER, TABLE)
    reasons = gtable.reasons(os.path.join(CASES, "reasons.tsv"))
    record.start(RUNNER)
    t0 = time.time()
    got = {}
    try:
        b, gds, arr = base(out)
        got.update(check_cases(out, b, gds, arr))
        got.update(drc_cases(out, b))
        got.update(anydrive_cases(out))
        got.update(lef_cases(out, b))
        got.update(kitxor_cases(out, b))
        got.update(runner_cases(out))
    except (Setup, OSError, subprocess.SubprocessError) as e:
        print(f"GARBLED_LAYOUT: FAIL (cannot make the cases: {e})")
        return 1
    bad = gtable.judge(RUNNER, "tests/garbled_layout_test.py", table, got, reasons, decide)
    print(f"GARBLED_LAYOUT: {'PASS' if not bad else 'FAIL'} ({len(table)} cases in {time.time() - t0:.0f} s; "
          f"results {os.path.relpath(record.path(RUNNER), ROOT)})")
    return bad


if __name__ == "__main__":
    sys.exit(main())
