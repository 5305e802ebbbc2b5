#!/usr/bin/env python3
"""Cases at the limit of the cell-check gates: every row of tests/cases/cellcheck/cases.tsv
is made at run time from a generated cell (make_case.py) and put through the scripts that hold the
gates, called as flow/check_cell.sh calls them:
  flow/magic/gds.tcl          gds_file_property, gds_fixed_bbox
  flow/klayout/arrays.py      cell_prboundary
  flow/check_drc_magic.sh     magic_drc     (on CELL_tap, the cell between taps and kit rows)
  flow/check_drc_klayout.sh   klayout_drc   (on CELL_tap)
  flow/check_lvs.sh           cell_lvs
Each decision is recorded with tests/gates/record.py (runner cellcheck).

  tests/cases/cellcheck/run.py [CELLDIR] [OUT]     (default build/cells build/gates/cellcheck)
  env J: cases run at once (default 2)
Prints one line per case and gate; exits 1 when a gate decided other than the case expects, when a
case could not be made, or when a gate did not decide (a tool that did not run).
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
FLOW = os.path.join(ROOT, "flow")
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import record  # noqa: E402

RUNNER = "cellcheck"
GDS_GATES = {"gds_file_property", "gds_fixed_bbox"}
ARRAY_GATES = {"cell_prboundary", "magic_drc", "klayout_drc"}
KNOWN = GDS_GATES | ARRAY_GATES | {"cell_lvs"}


class Broken(Exception):
    """a case that could not be made or a gate that did not decide"""


def magic(script, env, log):
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(log, "w") as f:
        return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                              env=dict(os.environ, **env), stdin=subprocess.DEVNULL,
                              stdout=f, stderr=subprocess.STDOUT).returncode


def run(cmd, log):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    return r.returncode, open(log).read()


def gds(d, cell):
    """flow/magic/gds.tcl as check_cell.sh's gds_step runs it -> {gate: pass|fail}"""
    log = os.path.join(d, "gds.log")
    rc = magic(os.path.join(FLOW, "magic", "gds.tcl"), {"CELL": cell, "CELLDIR": d, "OUT": d}, log)
    text = open(log).read()
    out = os.path.join(d, cell + ".gds")
    if rc == 0 and re.search(r"^GDS: PASS", text, re.M) and os.path.isfile(out) and os.path.getsize(out):
        return {g: "pass" for g in GDS_GATES}
    if re.search(r"^GDS: FAIL .* carries GDS_FILE", text, re.M):
        return {"gds_file_property": "fail"}
    if re.search(r"^GDS: FAIL .* has no FIXED_BBOX", text, re.M):
        return {"gds_file_property": "pass", "gds_fixed_bbox": "fail"}
    raise Broken("gds.tcl did not decide (see %s)" % log)


def arrays(d, cell):
    rc, text = run(["python3", os.path.join(FLOW, "klayout", "arrays.py"), cell,
                    os.path.join(d, cell + ".gds"), d], os.path.join(d, "arrays.log"))
    if rc == 0 and re.search(r"^ARRAYS: PASS", text, re.M):
        return "pass"
    if re.search(r"^ARRAYS: FAIL .* boundary .*expected", text, re.M):
        return "fail"
    raise Broken("arrays.py did not decide (see %s/arrays.log)" % d)


def drc(d, top, script, tag, unit, extra=()):
    """one DRC deck's decision on d/top.gds: pass only with 0, fail only with a count of 1 or more"""
    log = os.path.join(d, script.replace("check_", "").replace(".sh", ".txt"))
    rc, text = run([os.path.join(FLOW, script), os.path.join(d, top + ".gds"), top, *extra], log)
    if rc == 0 and re.search(r"^%s \S+: PASS \(0 %s\)" % (tag, unit), text, re.M):
        return "pass"
    if rc != 0 and re.search(r"^%s \S+: FAIL \([1-9][0-9]* %s" % (tag, unit), text, re.M):
        return "fail"
    raise Broken("%s did not decide (see %s)" % (script, log))


def drc_magic(d, top):
    return drc(d, top, "check_drc_magic.sh", "MAGIC_DRC", "errors")


def drc_klayout(d, top):
    return drc(d, top, "check_drc_klayout.sh", "KLAYOUT_DRC", "items", (d,))


def klayout_batch(out, unchanged, damaged, top):
    """check_drc_klayout.sh on three layouts in one KLayout run, the damaged one between two unchanged
    copies: the decisions in job order ({"one_past": the damaged one's, "rest": pass if both others pass})"""
    d = os.path.join(out, "batch")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    args = []
    for i, src in enumerate((unchanged, damaged, unchanged)):
        args += [os.path.join(src, top + ".gds"), top, os.path.join(d, str(i))]
    rc, text = run([os.path.join(FLOW, "check_drc_klayout.sh")] + args, os.path.join(d, "batch.txt"))
    got = re.findall(r"^KLAYOUT_DRC \S+: (PASS \(0 items\)|FAIL \([1-9][0-9]* items)", text, re.M)
    if len(got) != 3 or (rc != 0) != any(g.startswith("FAIL") for g in got):
        raise Broken("check_drc_klayout.sh did not decide the batch (see %s/batch.txt)" % d)
    dec = ["pass" if g.startswith("PASS") else "fail" for g in got]
    return {"one_past": dec[1], "rest": "pass" if dec[0] == dec[2] == "pass" else "fail"}


def lvs(d, cell):
    rc, text = run([os.path.join(FLOW, "check_lvs.sh"), cell, d, os.path.join(d, "lvs")],
                   os.path.join(d, "lvs.txt"))
    if rc == 0 and re.search(r"^LVS \S+: PASS$", text, re.M):
        return "pass"
    if rc != 0 and re.search(r"^LVS \S+: FAIL \(see ", text, re.M):
        return "fail"
    raise Broken("check_lvs.sh did not decide (see %s/lvs.txt)" % d)


def make(d, celldir, cell, how, base):
    """the case's CELL.mag and CELL.cdl in d"""
    os.makedirs(d, exist_ok=True)
    for ext in ("mag", "cdl"):
        shutil.copy(os.path.join(celldir, cell + "." + ext), d)
    if how == "-":
        return "unchanged copy"
    w = how.replace("{gds}", os.path.join(base, cell + ".gds")).split()
    src = {"prop": "mag", "bbox": "mag", "shape": "mag", "cdl": "cdl", "model": "cdl"}.get(w[0])
    if src is None:
        raise Broken("unknown make mode %r" % w[0])
    inp = os.path.join(celldir, cell + "." + src)
    args = [inp, os.path.join(d, cell + "." + src)]
    if w[0] == "shape":
        args.insert(1, os.path.join(base, cell + "_tap.gds"))
    r = subprocess.run(["python3", os.path.join(HERE, "make_case.py"), w[0]] + args + w[1:],
                       capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.startswith("MAKE_CASE"):
        raise Broken("case not made: " + (r.stdout + r.stderr).strip())
    with open(inp) as a, open(args[-1]) as b:
        if a.read() == b.read():
            raise Broken("case not made: the file is unchanged")
    return r.stdout.strip().split(": ", 1)[-1]


def one(row, celldir, out):
    gates, name, cell, how = row["gates"], row["case"], row["cell"], row["make"]
    d = os.path.join(out, "cases", name)
    shutil.rmtree(d, ignore_errors=True)
    what = make(d, celldir, cell, how, os.path.join(out, "base", cell))
    got = {}
    if gates & (GDS_GATES | ARRAY_GATES):
        g = gds(d, cell)
        got.update({k: v for k, v in g.items() if k in gates})
        if gates & ARRAY_GATES and "fail" not in g.values():
            got["cell_prboundary"] = arrays(d, cell)
            if got["cell_prboundary"] == "pass":
                if "magic_drc" in gates:
                    got["magic_drc"] = drc_magic(d, cell + "_tap")
                if "klayout_drc" in gates:
                    got["klayout_drc"] = drc_klayout(d, cell + "_tap")
    if "cell_lvs" in gates:
        got["cell_lvs"] = lvs(d, cell)
    missing = gates - set(got)
    if missing:
        raise Broken("no decision of %s (an earlier step failed: %s)" % (", ".join(sorted(missing)), got))
    return what, {g: got[g] for g in gates}


def read_cases():
    rows = []
    with open(os.path.join(HERE, "cases.tsv")) as f:
        lines = [l.rstrip("\n") for l in f if l.strip() and not l.startswith("#")]
    head = lines[0].split("\t")
    for l in lines[1:]:
        r = dict(zip(head, l.split("\t")))
        r["gates"] = set(r["gates"].split(","))
        if r["gates"] - KNOWN or r["expect"] not in ("pass", "fail"):
            sys.exit("cellcheck: bad row in cases.tsv: " + l)
        rows.append(r)
    return rows


def main():
    celldir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else "build/cells")
    out = os.path.abspath(sys.argv[2] if len(sys.argv) > 2 else "build/gates/cellcheck")
    # NOGATE: fails on bad input, a missing kit or cell, or a case that did not decide as expected
    if subprocess.run([os.path.join(FLOW, "needkit.sh"), "check-gates"]).returncode:
        return 1
    rows = read_cases()
    # GATE: cellcheck_inputs (flag: a missing .mag or .cdl of a cell the cases are made from fails the run
    # before any case is made; with all of them here the gate passes, recorded below)
    for c in sorted({r["cell"] for r in rows}):
        for ext in ("mag", "cdl"):
            if not os.path.isfile(os.path.join(celldir, c + "." + ext)):
                print("CELLCHECK: FAIL (missing %s/%s.%s; run make first)" % (celldir, c, ext))
                return 1
    t0 = time.time()
    shutil.rmtree(out, ignore_errors=True)
    record.start(RUNNER)
    record.case(RUNNER, "cellcheck_inputs", "unchanged", "pass", "pass")
    # the unchanged cell's GDS and test array: GDS_FILE's target and the context make_case.py
    # searches for a free place
    for c in sorted({r["cell"] for r in rows if r["make"].split()[0] in ("shape", "prop")}):
        b = os.path.join(out, "base", c)
        make(b, celldir, c, "-", b)
        if gds(b, c)["gds_fixed_bbox"] != "pass" or arrays(b, c) != "pass":
            print("CELLCHECK: FAIL (the unchanged %s does not pass gds.tcl and arrays.py)" % c)
            return 1
    bad = 0
    with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("J", "2"))) as ex:
        futs = {ex.submit(one, r, celldir, out): r for r in rows}
        results = []
        for f in concurrent.futures.as_completed(futs):
            results.append((futs[f], f))
    for r, f in sorted(results, key=lambda x: rows.index(x[0])):
        try:
            what, got = f.result()
        except Broken as e:
            print("CELLCHECK %-20s %-28s BROKEN %s" % (r["case"], ",".join(sorted(r["gates"])), e))
            bad = 1
            continue
        for g in sorted(got):
            ok = record.case(RUNNER, g, r["case"], r["expect"], got[g])
            bad |= not ok
            print("CELLCHECK %-20s %-18s expect %-4s got %-4s %s  (%s: %s)"
                  % (r["case"], g, r["expect"], got[g], "ok" if ok else "WRONG", r["cell"], what))
    # several layouts in one KLayout process are each decided alone: the case just past li.3 between
    # two unchanged copies fails, the two copies pass
    try:
        b = klayout_batch(out, os.path.join(out, "cases", "unchanged"), os.path.join(out, "cases", "li1_space_0.165"),
                          "pst_inv_1_tap")
        for case, key, expect in (("batch_one_past", "one_past", "fail"), ("batch_rest_unchanged", "rest", "pass")):
            ok = record.case(RUNNER, "klayout_drc", case, expect, b[key])
            bad |= not ok
            print("CELLCHECK %-20s %-18s expect %-4s got %-4s %s  (li1_space_0.165 between two unchanged copies, one run)"
                  % (case, "klayout_drc", expect, b[key], "ok" if ok else "WRONG"))
    except Broken as e:
        print("CELLCHECK batch klayout_drc BROKEN %s" % e)
        bad = 1
    print("CELLCHECK: %s (%d cases in %.0f s, J=%s; results build/gates/results/%s.tsv)"
          % ("PASS" if not bad else "FAIL", len(rows), time.time() - t0, os.environ.get("J", "2"), RUNNER))
    return bad


if __name__ == "__main__":
    sys.exit(main())
