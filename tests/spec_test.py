#!/usr/bin/env python3
"""The specification (spec/) against the files that apply its limits (spec/README.md).

  python3 tests/spec_test.py               check the tree, then run the gates' cases on copies
  python3 tests/spec_test.py check [DIR]   check the tree at DIR (default: this checkout) only

The check: every row of spec/*.tsv (but spec/tables.tsv) names where its value is applied, a file
and a locator; the locator must find exactly one value there, equal to the row's (compare
`number`: as numbers, so 0.52 and 0.520 agree; `text`: character for character). Every limit of the
applying tables (spec/tables.tsv: which values of which files are limits) must be the value of a
spec row: a limit applied that the spec lacks fails. No spec file and no applying file attributes
a value to an issue, the mission, a lead or a helper. One line per problem, then "SPEC: PASS|FAIL";
exit 1 on any problem. Needs no kit; reads text files only.

The cases (tests/gates/cases.tsv, runner "spec") copy spec/ and every applying file into
build/gates/spec/CASE, change one thing in the copy (its first line says it is a deliberate test
bug) and run the same check on the copy (tests/gates/README.md: one value changed must fail, the
unchanged copy pass; a spec row removed, a locator finding two values or none must fail).
"""
import fnmatch
import glob
import os
import re
import shutil
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))

COLS = ["key", "value", "unit", "compare", "applied", "reason"]
TABLE_COLS = ["file", "values", "why"]
TABLES = "tables.tsv"
# words that attribute a value to who asked for it instead of why it holds
ATTRIBUTION = re.compile(r"\bissues?\s+#?\d+|\bmission\b|\bhelpers?\b|\bthe lead\b", re.I)


class Bad(Exception):
    """a spec row or table row that cannot be read"""


def data_lines(text):
    """(line number, line) of the lines that are neither blank nor '#' comments"""
    return [(i, l) for i, l in enumerate(text.split("\n"), 1) if l.strip() and not l.lstrip().startswith("#")]


def read_table(path, cols):
    """rows (line number, dict) of a tab-separated file whose first data line is the header cols"""
    with open(path) as f:
        lines = data_lines(f.read())
    if not lines or lines[0][1].split("\t") != cols:
        raise Bad(f"{path}: the header must be {' '.join(cols)}")
    rows = []
    for n, l in lines[1:]:
        p = l.split("\t")
        if len(p) != len(cols) or any(not x.strip() for x in p):
            raise Bad(f"{path} line {n}: {len(cols)} non-empty tab-separated columns expected")
        rows.append((n, dict(zip(cols, p))))
    return rows


def parse_locator(applied):
    """'FILE SELECTOR' -> (file, kind, params); kinds: lines, line, table, regex"""
    file, _, sel = applied.partition(" ")
    if not file or not sel:
        raise Bad(f"'{applied}': not 'FILE SELECTOR'")
    if sel.startswith("regex="):
        try:
            return file, "regex", re.compile(sel[len("regex="):], re.M)
        except re.error as e:
            raise Bad(f"'{applied}': bad regex: {e}")
    if sel == "lines":
        return file, "lines", None
    params = {}
    for kv in sel.split(","):
        k, eq, v = kv.partition("=")
        if not eq or not k or not v or k in params:
            raise Bad(f"'{applied}': '{kv}' is not KEY=VALUE (or given twice)")
        params[k] = v
    if "line" in params:
        if set(params) - {"line", "field"} or not params.get("field", "2").isdigit() or int(params.get("field", "2")) < 1:
            raise Bad(f"'{applied}': line=KEY takes only field=N (N >= 1)")
        return file, "line", params
    if "column" not in params:
        raise Bad(f"'{applied}': no regex=, lines, line= or column=")
    return file, "table", params


def find(root, applied):
    """every value the locator finds: [(value, (file, line, column))]; patterns (fnmatch) allowed"""
    file, kind, p = parse_locator(applied)
    paths = sorted(glob.glob(os.path.join(root, file))) if any(c in file for c in "*?[") else [os.path.join(root, file)]
    if not paths:
        raise Bad(f"'{applied}': no file {file}")
    out = []
    for path in paths:
        rel = os.path.relpath(path, root)
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise Bad(f"'{applied}': cannot read {rel}: {e.strerror}")
        if kind == "regex":
            for m in p.finditer(text):
                if m.lastindex is None:
                    raise Bad(f"'{applied}': the regex has no group")
                line = text.count("\n", 0, m.start(1)) + 1
                col = m.start(1) - (text.rfind("\n", 0, m.start(1)) + 1)
                out.append((m.group(1), (rel, line, col)))
        elif kind == "lines":
            ls = data_lines(text)
            out.append((" ".join(l.strip() for _, l in ls), (rel, ls[0][0] if ls else 0, 0)))
        elif kind == "line":
            n = int(p.get("field", "2"))
            for i, l in data_lines(text):
                fields = list(re.finditer(r"\S+", l))
                if fields and fnmatch.fnmatchcase(fields[0].group(), p["line"]) and len(fields) >= n:
                    out.append((fields[n - 1].group(), (rel, i, fields[n - 1].start())))
        else:
            ls = data_lines(text)
            if not ls:
                continue
            head = ls[0][1].split("\t")
            want = {k: v for k, v in p.items() if k != "column"}
            for k in list(want) + [p["column"]]:
                if k not in head:
                    raise Bad(f"'{applied}': {rel} has no column {k}")
            c = head.index(p["column"])
            for i, l in ls[1:]:
                f = l.split("\t")
                if len(f) != len(head):
                    raise Bad(f"'{applied}': {rel} line {i}: {len(f)} columns, the header has {len(head)}")
                if all(fnmatch.fnmatchcase(f[head.index(k)], v) for k, v in want.items()):
                    out.append((f[c], (rel, i, sum(len(x) + 1 for x in f[:c]))))
    return out


def same(compare, spec, applied):
    if compare == "text":
        return spec == applied
    try:
        return float(spec) == float(applied)
    except ValueError:
        return False


def check(root):
    """(problems, summary) of the tree at root"""
    problems, claimed, files = [], {}, set()
    spec_files = sorted(f for f in glob.glob(os.path.join(root, "spec", "*.tsv")) if os.path.basename(f) != TABLES)
    if not spec_files:
        return [f"no spec/*.tsv under {root}"], ""
    keys, n_rows, n_unapplied = {}, 0, 0
    for path in spec_files:
        rel = os.path.relpath(path, root)
        files.add(rel)
        try:
            rows = read_table(path, COLS)
        except Bad as e:
            problems.append(str(e))
            continue
        for n, r in rows:
            n_rows += 1
            where = f"{rel} line {n} {r['key']}"
            if r["key"] in keys:
                problems.append(f"{where}: key given twice (also {keys[r['key']]})")
            keys[r["key"]] = where
            if r["compare"] not in ("number", "text"):
                problems.append(f"{where}: compare must be number or text, not {r['compare']}")
                continue
            if r["compare"] == "number":
                try:
                    float(r["value"])
                except ValueError:
                    problems.append(f"{where}: value {r['value']} is not a number")
                    continue
            if r["applied"] == "-":      # a budget or a thing not built: spec/README.md says which
                n_unapplied += 1
                continue
            try:
                found = find(root, r["applied"])
            except Bad as e:
                problems.append(f"{where}: {e}")
                continue
            files.update(pos[0] for _, pos in found)
            # GATE: spec_applied -- the locator finds exactly one value, equal to the spec's
            if len(found) != 1:
                problems.append(f"{where}: '{r['applied']}' finds {len(found)} values, not 1"
                                + (": " + ", ".join(f"{v} ({p[0]} line {p[1]})" for v, p in found) if found else ""))
                continue
            value, pos = found[0]
            if not same(r["compare"], r["value"], value):
                problems.append(f"{where}: spec {r['value']}, {pos[0]} line {pos[1]} applies {value} "
                                f"(compared as {r['compare']})")
            claimed[pos] = r["key"]
    # every limit of the applying tables has its spec row
    tpath = os.path.join(root, "spec", TABLES)
    n_limits = 0
    try:
        tables = read_table(tpath, TABLE_COLS)
    except (Bad, OSError) as e:
        problems.append(str(e))
        tables = []
    files.add(os.path.relpath(tpath, root))
    for n, t in tables:
        applied = f"{t['file']} {t['values']}"
        try:
            found = find(root, applied)
        except Bad as e:
            problems.append(f"spec/{TABLES} line {n}: {e}")
            continue
        if not found:
            problems.append(f"spec/{TABLES} line {n}: '{applied}' finds no value")
        for value, pos in found:
            files.add(pos[0])
            if value == "-":             # the tables' mark for "no limit set"
                continue
            n_limits += 1
            # GATE: spec_applied -- a limit applied that no spec row holds
            if pos not in claimed:
                problems.append(f"{pos[0]} line {pos[1]}: {value} is a limit (spec/{TABLES} line {n}: "
                                f"{t['values']}) that no spec row holds")
    # GATE: spec_no_attribution -- a value's reason is what it is and why, never who asked for it
    for rel in sorted(files):
        try:
            with open(os.path.join(root, rel)) as f:
                text = f.read()
        except OSError as e:
            problems.append(f"{rel}: cannot read: {e.strerror}")
            continue
        for i, l in enumerate(text.split("\n"), 1):
            for m in ATTRIBUTION.finditer(l):
                problems.append(f"{rel} line {i}: '{m.group()}' attributes a value to who asked for it "
                                "(say what the value is and why: spec/README.md)")
    summary = (f"{n_rows} rows in {len(spec_files)} spec files, {n_rows - n_unapplied} applied by a file "
               f"({n_unapplied} budgets or things not built), {n_limits} limits of {len(tables)} applying "
               f"tables held, {len(files)} files read")
    return problems, summary


# ---- the gates' cases -------------------------------------------------------------------------
RUNNER = "spec"
CASEDIR = os.path.join(ROOT, "build", "gates", "spec")
BUG = "# deliberate test bug (tests/spec_test.py case {case}): {what}\n"


def applying_files(root):
    """spec/ and every file a spec row or an applying table names (what a copy needs)"""
    out = set(os.path.relpath(f, root) for f in glob.glob(os.path.join(root, "spec", "*")))
    for f in list(out):
        if not f.endswith(".tsv"):
            continue
        cols = TABLE_COLS if f.endswith(TABLES) else COLS
        for _, r in read_table(os.path.join(root, f), cols):
            loc = r["applied"] if cols == COLS else f"{r['file']} {r['values']}"
            if loc == "-":
                continue
            file = loc.split(" ", 1)[0]
            out.update(os.path.relpath(p, root) for p in glob.glob(os.path.join(root, file)))
    return sorted(out)


def edit(copy, rel, case, what, old, new, count=1):
    """replace the first `count` matches of regex old by new in the copy's file rel and put the bug
    line first; a case whose regex does not match as often cannot be made (Bad)"""
    path = os.path.join(copy, rel)
    with open(path) as f:
        text = f.read()
    changed, n = re.subn(old, new, text, count=count, flags=re.M)
    if n != count:
        raise Bad(f"case {case}: '{old}' matched {n} times in {rel}, expected {count}")
    with open(path, "w") as f:
        f.write(BUG.format(case=case, what=what) + changed)


SITES = "timing/targets_sites.tsv"
# gate, case, side, kind, expect, the file changed (None: unchanged), regex, replacement, what, a
# word the failing check must name (the value or key the case changed)
CASES = [
    ("spec_applied", "unchanged_upper", "upper", "equality", "pass", None, "", "", "", ""),
    ("spec_applied", "unchanged_lower", "lower", "equality", "pass", None, "", "", "", ""),
    ("spec_applied", "sites_one_up", "upper", "equality", "fail", SITES, r"^classic_inv_1\t3$",
     "classic_inv_1\t4", "classic_inv_1 sites_max 3 -> 4", "sites.classic_inv_1"),
    ("spec_applied", "sites_one_down", "lower", "equality", "fail", SITES, r"^classic_inv_1\t3$",
     "classic_inv_1\t2", "classic_inv_1 sites_max 3 -> 2", "sites.classic_inv_1"),
    ("spec_applied", "figures_tol_last_digit_up", "upper", "equality", "fail", "verify/figures_tol.tsv",
     r"^tpd_rise_ps\t0\.002\t", "tpd_rise_ps\t0.003\t", "tpd_rise_ps rel_tol 0.002 -> 0.003",
     "figures_tol.tpd_rise_ps.rel"),
    ("spec_applied", "figures_tol_last_digit_down", "lower", "equality", "fail", "verify/figures_tol.tsv",
     r"^tpd_rise_ps\t0\.002\t", "tpd_rise_ps\t0.001\t", "tpd_rise_ps rel_tol 0.002 -> 0.001",
     "figures_tol.tpd_rise_ps.rel"),
    ("spec_applied", "netgen_w_up", "upper", "equality", "fail", "flow/netgen/setup.tcl", r"\{w 1e-4\}",
     "{w 2e-4}", "LVS width tolerance 1e-4 -> 2e-4", "lvs.w_tol"),
    ("spec_applied", "netgen_w_down", "lower", "equality", "fail", "flow/netgen/setup.tcl", r"\{w 1e-4\}",
     "{w 9e-5}", "LVS width tolerance 1e-4 -> 9e-5", "lvs.w_tol"),
    ("spec_applied", "nfet_wmax_written_0.520", "lower", "equality", "pass", "tech/sky130A/template.tsv",
     r"^nfet_wmax\t0\.52\t", "nfet_wmax\t0.520\t", "nfet_wmax written 0.520 (the same number)", ""),
    ("spec_applied", "drives_one_more", "upper", "equality", "fail", "topologies/inv_classic.topo",
     r"^drives 1 2 4 8$", "drives 1 2 4 8 16", "classic inverter drives 1 2 4 8 -> 1 2 4 8 16",
     "release1.classic_inv.drives"),
    ("spec_applied", "unchanged_count_upper", "upper", "count", "pass", None, "", "", "", ""),
    ("spec_applied", "unchanged_count_lower", "lower", "count", "pass", None, "", "", "", ""),
    ("spec_applied", "spec_row_removed", "upper", "count", "fail", "spec/area.tsv", r"^sites\.classic_inv_1\t.*\n",
     "", "the row sites.classic_inv_1 removed", "no spec row holds"),
    ("spec_applied", "applied_row_twice", "upper", "count", "fail", SITES, r"^(classic_inv_1\t3)$",
     r"\1\n\1", "classic_inv_1's row given twice", "finds 2 values"),
    ("spec_applied", "applied_row_removed", "lower", "count", "fail", SITES, r"^classic_inv_1\t3\n",
     "", "classic_inv_1's row removed", "finds 0 values"),
    ("spec_no_attribution", "unchanged", "upper", "flag", "pass", None, "", "", "", ""),
    ("spec_no_attribution", "issue_without_number", "upper", "flag", "pass", "timing/targets.tsv",
     r"\Z", "# an aim, as the issue list words it\n", "a comment naming the issue list, no issue", ""),
    ("spec_no_attribution", "issue_number_added", "upper", "flag", "fail", "timing/targets.tsv",
     r"\Z", "# delay aim from " + "issue 16\n", "a comment attributing the aim to an issue by number",
     "timing/targets.tsv line"),
    ("spec_no_attribution", "mission_added", "upper", "flag", "fail", "tests/set_test.sh",
     r"^STEP=", "# the " + "mission's figure\nSTEP=", "a comment naming who asked for the step",
     "tests/set_test.sh line"),
]


def run_cases():
    import record
    record.start(RUNNER)
    files = applying_files(ROOT)
    bad = 0
    for gate, case, side, kind, expect, rel, old, new, what, word in CASES:
        copy = os.path.join(CASEDIR, case)
        shutil.rmtree(copy, ignore_errors=True)
        for f in files:
            os.makedirs(os.path.dirname(os.path.join(copy, f)), exist_ok=True)
            shutil.copyfile(os.path.join(ROOT, f), os.path.join(copy, f))
        try:
            if rel:
                edit(copy, rel, case, what, old, new)
            problems, _ = check(copy)
        except Bad as e:
            print(f"FAIL: {e}")
            bad += 1
            continue
        got = "fail" if problems else "pass"
        # a failing case must fail on what it changed, not on something else
        if got == "fail" and word and not any(word in p for p in problems):
            print(f"FAIL: case {gate} {case}: failed, but not on '{word}': " + "; ".join(problems[:3]))
            bad += 1
        ok = record.case(RUNNER, gate, case, expect, got)
        print(f"case {gate} {case}: {got} (expected {expect}){': ' + what if what else ''}"
              + (f"; {problems[0]}" if problems else ""))
        if not ok:
            bad += 1
    return bad


def main():
    args = sys.argv[1:]
    if args[:1] == ["check"] and len(args) <= 2:
        root = os.path.abspath(args[1]) if len(args) == 2 else ROOT
        problems, summary = check(root)
        for p in problems:
            print(f"SPEC FAIL: {p}")
        print(f"SPEC: {'FAIL ' + str(len(problems)) + ' problem(s); ' if problems else 'PASS '}{summary}")
        return 1 if problems else 0
    if args:
        print(__doc__.strip().split("\n\n")[0])
        return 2
    problems, summary = check(ROOT)
    for p in problems:
        print(f"SPEC FAIL: {p}")
    bad = run_cases()
    print(f"spec cases: {len(CASES) - bad} of {len(CASES)} decided as expected")
    print(f"SPEC: {'FAIL ' + str(len(problems)) + ' problem(s); ' if problems else 'PASS '}{summary}")
    return 1 if problems or bad else 0


if __name__ == "__main__":
    sys.exit(main())
