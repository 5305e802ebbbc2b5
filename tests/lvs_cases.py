#!/usr/bin/env python3
"""Cases of gate cell_lvs for every release cell: copies of the cell's CDL (tests/cases/lvs/cases.tsv:
unchanged, two ports of the .subckt line exchanged, one device's w and l just past and just inside
the 1e-4 of flow/netgen/setup.tcl) each put through flow/check_lvs.sh alone against the cell's one
extraction (EXTDIR/CELL/CELL_lvs.spice, flow/extract.mk). Runner lvscases (tests/gates/record.py).

  tests/lvs_cases.py cell CELL [CELLDIR EXTDIR OUT]   one cell's cases -> OUT/CELL/CASE/, OUT/CELL/results.tsv
  tests/lvs_cases.py summary [CELLDIR EXTDIR OUT]     record every cell's results, print the summary
  tests/lvs_cases.py all [CELLDIR EXTDIR OUT]         cell for every release cell, then summary
  tests/lvs_cases.py rows [CELLDIR]                   the rows of tests/gates/cases.tsv these cases need
Defaults: build/cells build/extract build/lvs_cases. flow/lvs_cases.mk runs the cells in parallel.
A failing case must fail for its own reason (the swapped pair in netgen's pin matching, the changed
property in its property errors); a case that fails otherwise, could not be made or was not decided
is BROKEN. summary exits 1 on a case decided other than expected, a BROKEN case or a cell not run.
"""
# NOGATE: a case runner; it fails when the gate (flow/check_lvs.sh) decided other than a case expects,
# or on bad input, a missing cell or extraction, a case not made or not decided
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW = os.path.join(ROOT, "flow")
MAKE_CASE = os.path.join(HERE, "cases", "cellcheck", "make_case.py")
CASES = os.path.join(HERE, "cases", "lvs", "cases.tsv")
sys.path.insert(0, os.path.join(HERE, "gates"))
sys.path.insert(0, os.path.join(ROOT, "timing"))
import benchlib  # noqa: E402
import record  # noqa: E402

RUNNER = "lvscases"
GATE = "cell_lvs"


class Broken(Exception):
    """a case that could not be made, was not decided, or failed for another reason"""


def read_cases():
    with open(CASES) as f:
        lines = [l.rstrip("\n") for l in f if l.strip() and not l.startswith("#")]
    head = lines[0].split("\t")
    rows = [dict(zip(head, l.split("\t"))) for l in lines[1:]]
    for r in rows:
        if r["expect"] not in ("pass", "fail") or r["make"].split()[0] not in ("-", "swap", "w", "l"):
            sys.exit("lvscases: bad row in %s: %s" % (CASES, r))
    return rows


def cdl_devices(lines):
    """(index, name, model) of each device line X... of a CDL"""
    out = []
    for k, l in enumerate(lines):
        t = l.split()
        if t and t[0][:1] in "Xx" and len(t) >= 6:
            out.append((k, t[0], t[5]))
    return out


def subckt_line(lines, cell):
    hit = [k for k, l in enumerate(lines)
           if l.split()[:1] and l.split()[0].lower() == ".subckt" and l.split()[1:2] == [cell]]
    if len(hit) != 1:
        raise Broken("%d .subckt %s lines in the CDL" % (len(hit), cell))
    return hit[0]


def swap_pair(celldir, cell, ports):
    """the two ports the swap case exchanges, from the cell's .sym pins (not from the CDL)"""
    ins, outs = [], []
    with open(os.path.join(celldir, cell + ".sym")) as f:
        for l in f:
            t = l.split("#")[0].split()
            if t[:1] == ["pin"] and len(t) >= 3:
                (ins if t[2] == "input" else outs).append(t[1])
    if ins and outs:
        pair = (ins[0], outs[0])
    elif len(ins + outs) >= 2:
        pair = tuple((ins + outs)[:2])
    else:
        pair = ("VPWR", "VGND")
    for p in pair:
        if p not in ports:
            raise Broken("port %s (from %s.sym) not on the .subckt line %s" % (p, cell, " ".join(ports)))
    return pair


def make(case, celldir, cell, d):
    """the case's CELL.cdl in d; -> (what was changed, the failure reason to look for)"""
    src = os.path.join(celldir, cell + ".cdl")
    dst = os.path.join(d, cell + ".cdl")
    os.makedirs(d, exist_ok=True)
    w = case["make"].split()
    lines = open(src).read().split("\n")
    if w[0] == "-":
        shutil.copy(src, dst)
        return "unchanged copy", None
    if w[0] == "swap":
        k = subckt_line(lines, cell)
        t = lines[k].split()
        a, b = swap_pair(celldir, cell, t[2:])
        i, j = t.index(a), t.index(b)
        t[i], t[j] = t[j], t[i]
        lines[k] = " ".join(t)
        what = "ports %s and %s exchanged in the .subckt line (%s), device lines unchanged" % (a, b, " ".join(t[2:]))
        body = "\n".join(lines)
        reason = ("swap", a, b)
    else:
        prop, factor = w[0], w[1]
        devs = cdl_devices(lines)
        if not devs:
            raise Broken("no device lines in " + src)
        dev = devs[0]
        if prop == "l":
            dev = next((x for x in devs if x[2] != devs[0][2]), devs[0])
        tmp = dst + ".tmp"
        r = subprocess.run(["python3", MAKE_CASE, "cdl", src, tmp, dev[1], prop, factor],
                           capture_output=True, text=True)
        if r.returncode != 0 or not r.stdout.startswith("MAKE_CASE"):
            raise Broken("case not made: " + (r.stdout + r.stderr).strip())
        body = open(tmp).read()
        os.remove(tmp)
        what = r.stdout.strip().split(": ", 1)[-1]
        m = re.match(r"\S+ \S+ \S+ -> (\S+) \(compared value \S+ -> ([^,]+),", what)
        if not m:
            raise Broken("cannot read make_case.py's line: " + what)
        reason = ("prop", prop, float(m.group(1)), float(m.group(2)))
    # a copy that must differ from the cell's CDL; its first line says what was changed
    if body == open(src).read():
        raise Broken("case not made: the CDL is unchanged")
    note = "* DELIBERATE TEST BUG: copy of %s changed by tests/lvs_cases.py (case %s, must %s LVS): %s" % (
        os.path.relpath(src, ROOT) if src.startswith(ROOT) else src, case["case"], case["expect"], what)
    with open(dst, "w") as f:
        f.write(note + "\n" + body)
    return what, reason


def lvs(cell, d, extdir):
    """flow/check_lvs.sh alone -> (pass|fail, its output, its report)"""
    out = os.path.join(d, "lvs")
    r = subprocess.run([os.path.join(FLOW, "check_lvs.sh"), cell, d, out, os.path.join(extdir, cell)],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = r.stdout + r.stderr
    with open(os.path.join(d, "lvs.txt"), "w") as f:
        f.write(text)
    rep = os.path.join(out, cell + "_lvs.out")
    report = open(rep).read() if os.path.isfile(rep) else ""
    if r.returncode == 0 and re.search(r"^LVS %s: PASS$" % re.escape(cell), text, re.M):
        return "pass", text, report
    if r.returncode != 0 and re.search(r"^LVS %s: FAIL \(see " % re.escape(cell), text, re.M):
        return "fail", text, report
    raise Broken("check_lvs.sh did not decide (see %s/lvs.txt)" % d)


def own_reason(reason, text, report):
    """does a failure name what the case changed?"""
    if reason[0] == "swap":
        a, b = reason[1], reason[2]
        pairs = set(re.findall(r"^\s*port order: the CDL has (\S+) where the layout has (\S+)$", text, re.M))
        return pairs == {(a, b), (b, a)}
    # netgen's property errors show the changed value: the compared one ("w circuit1: 2.08
    # circuit2: 2.08023 (delta=...") or, where the changed l keeps a finger out of its parallel
    # group, the finger's own in the group's network ("l = 0.150016")
    prop, own, compared = reason[1:]
    errs = report.split("with property errors", 1)
    if len(errs) < 2:
        return False
    vals = re.findall(r"^\s*%s circuit1: \S+\s+circuit2: (\S+)|^\s*%s = (\S+)" % (prop, prop), errs[1], re.M)
    # both print 6 digits: within 2e-5 of each other, the unchanged value is 1.1e-4 away or more
    close = lambda a, b: abs(a - b) <= 2e-5 * abs(b)
    return any(close(float(v), x) for pair in vals for v in pair if v for x in (own, compared))


def run_cell(cell, celldir, extdir, out):
    base = os.path.join(out, cell)
    shutil.rmtree(base, ignore_errors=True)
    os.makedirs(base)
    rows = []
    t0 = time.time()
    for case in read_cases():
        d = os.path.join(base, case["case"])
        try:
            what, reason = make(case, celldir, cell, d)
            got, text, report = lvs(cell, d, extdir)
            if got == "fail" and case["expect"] == "fail" and not own_reason(reason, text, report):
                raise Broken("failed, but not on what the case changed (see %s/lvs.txt)" % d)
            rows.append((case["case"], case["expect"], got, what))
        except Broken as e:
            rows.append((case["case"], case["expect"], "-", "BROKEN " + str(e)))
    with open(os.path.join(base, "results.tsv.tmp"), "w") as f:
        for r in rows:
            f.write("\t".join(r).replace("\n", " ") + "\n")
    os.replace(os.path.join(base, "results.tsv.tmp"), os.path.join(base, "results.tsv"))
    bad = sum(r[2] != r[1] for r in rows)
    print("lvscases %-14s %d cases, %d not as expected (%.1f s)" % (cell, len(rows), bad, time.time() - t0))
    return 0


def summary(cells, out):
    record.start(RUNNER)
    cases = [c["case"] for c in read_cases()]
    bad = n = 0
    for cell in cells:
        p = os.path.join(out, cell, "results.tsv")
        if not os.path.isfile(p):
            print("LVSCASES %-14s FAIL (not run: no %s)" % (cell, p))
            bad += 1
            continue
        rows = [l.rstrip("\n").split("\t") for l in open(p) if l.strip()]
        if [r[0] for r in rows] != cases:
            print("LVSCASES %-14s FAIL (%s lists other cases than %s)" % (cell, p, CASES))
            bad += 1
            continue
        for name, expect, got, what in rows:
            n += 1
            if got not in ("pass", "fail"):
                print("LVSCASES %-14s %-12s BROKEN %s" % (cell, name, what))
                bad += 1
                continue
            ok = record.case(RUNNER, GATE, "%s_%s" % (cell, name), expect, got)
            bad += not ok
            print("LVSCASES %-14s %-12s expect %-4s got %-4s %s  (%s)"
                  % (cell, name, expect, got, "ok" if ok else "WRONG", what))
    print("LVSCASES: %s (%d cells, %d cases, %d problems; results build/gates/results/%s.tsv)"
          % ("PASS" if not bad else "FAIL", len(cells), n, bad, RUNNER))
    return 1 if bad else 0


def rows(celldir):
    """the rows of tests/gates/cases.tsv for these cases (devices and ports named from CELLDIR's cells)"""
    print("# --- cell_lvs for every release cell: copies of the CDL through flow/check_lvs.sh alone against the "
          "cell's extraction (tests/lvs_cases.py, tests/cases/lvs/cases.tsv; flow/lvs_cases.mk lvs-cases)")
    for cell in benchlib.release_cells():
        lines = open(os.path.join(celldir, cell + ".cdl")).read().split("\n")
        devs = cdl_devices(lines)
        pair = swap_pair(celldir, cell, lines[subckt_line(lines, cell)].split()[2:])
        for c in read_cases():
            w = c["make"].split()
            if w[0] == "-":
                how = "unchanged copy of %s.cdl" % cell
            elif w[0] == "swap":
                how = "copy of %s.cdl with %s and %s exchanged in its .subckt line, device lines unchanged" % (
                    (cell,) + pair)
            else:
                dev = devs[0] if w[0] == "w" else next((x for x in devs if x[2] != devs[0][2]), devs[0])
                if w[0] == "w":
                    how = ("copy of %s.cdl: w of %s changed so that its parallel group's summed w (what netgen "
                           "compares; its own w without a group) is x %s" % (cell, dev[1], w[1]))
                else:
                    how = "copy of %s.cdl: l of %s x %s" % (cell, dev[1], w[1])
                how += " (tests/cases/cellcheck/make_case.py cdl)"
            print("\t".join([GATE, "%s_%s" % (cell, c["case"]), c["side"], c["kind"], c["expect"], RUNNER,
                             "tests/lvs_cases.py, flow/check_lvs.sh alone: " + how]))
    return 0


def main(argv):
    if argv[:1] == ["rows"] and len(argv) <= 2:
        return rows(os.path.abspath(argv[1] if len(argv) > 1 else "build/cells"))
    mode = argv[0] if argv else ""
    rest = argv[2:] if mode == "cell" else argv[1:]
    if mode not in ("cell", "summary", "all") or (mode == "cell" and len(argv) < 2) or len(rest) > 3:
        print(__doc__, file=sys.stderr)
        return 2
    celldir, extdir, out = (list(rest) + ["build/cells", "build/extract", "build/lvs_cases"][len(rest):])
    celldir, extdir, out = (os.path.abspath(p) for p in (celldir, extdir, out))
    cells = [argv[1]] if mode == "cell" else benchlib.release_cells()
    if mode in ("cell", "all"):
        for cell in cells:
            for p in (os.path.join(celldir, cell + ".cdl"), os.path.join(celldir, cell + ".sym"),
                      os.path.join(extdir, cell, cell + "_lvs.spice")):
                if not os.path.isfile(p):
                    print("LVSCASES: FAIL (missing %s; run make and make -f flow/extract.mk extract)" % p)
                    return 1
            run_cell(cell, celldir, extdir, out)
    if mode in ("summary", "all"):
        return summary(benchlib.release_cells(), out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
