#!/usr/bin/env python3
"""Completeness of the gate table (issue 24): tests/gates/README.md says what is checked.

  complete.py scan  [--ci flow/ci/stages.tsv] [--out build/gates/reached.tsv]
      expand every stage of CI (flow/ci/stages.tsv, which .ci/run runs as one make graph; make -n -B
      for its make targets) and list the repository's files CI runs: "stage<TAB>file" per line
  complete.py check [--reached build/gates/reached.tsv] [--gates G] [--cases C] [--results DIR]
      the table against the markers of those files, the cases against each gate's sides and
      kinds, and (--results) the recorded outcome of every case
  complete.py       scan, then check with --results build/gates/results (CI's last stage)
Prints one line per problem and "GATES: PASS|FAIL ..."; exit 1 on any problem, 2 on bad input.
"""
import argparse
import csv
import glob
import os
import re
import shlex
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
HERE = os.path.join(ROOT, "tests", "gates")
SIDES = {"upper": ["upper"], "lower": ["lower"], "both": ["upper", "lower"]}
KINDS = {"delay", "transition", "power", "capacitance", "leakage", "count", "equality", "flag",
         "charge", "length", "level"}
GATE_COLS = ["gate", "command", "where", "limit", "sides", "kinds"]
CASE_COLS = ["gate", "case", "side", "kind", "expect", "runner", "what"]
CODE = (".py", ".sh", ".tcl", ".cpp", ".h", ".mk", ".drc")
# a script that can fail: it exits non-zero or says FAIL (C++ files decide through the unit tests
# and the CLI, whose gates carry markers; their throws are input errors)
CAN_FAIL = {
    ".py": re.compile(r"sys\.exit\(\s*[^)0\s]|raise SystemExit|\bexit\(1\)|FAIL"),
    ".sh": re.compile(r"\bexit +[1-9$]|\bFAIL\b"),
    ".tcl": re.compile(r"\bexit +[1-9$]|\bFAIL\b"),
    ".mk": re.compile(r"\bexit +[1-9$]|\bFAIL\b"),
}
# a marker is a comment holding the word GATE, a colon and the gate's names (comma-separated)
MARK = re.compile(r"(?:#|//)[^\n]*?\bGATE:\s*([A-Za-z0-9_.\-]+(?:\s*,\s*[A-Za-z0-9_.\-]+)*)")
NOMARK = re.compile(r"\bNOGATE:\s*\S")


class Bad(Exception):
    """bad input (exit 2)"""


def tracked():
    """the repository's files (git's list; a tree without git: every file outside build/)"""
    try:
        out = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
        files = [f for f in out.splitlines() if os.path.isfile(os.path.join(ROOT, f))]
        # files not yet committed count too (a new script is CI's as soon as CI names it)
        out = subprocess.run(["git", "ls-files", "--others", "--exclude-standard"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
        return sorted(set(files) | set(out.splitlines()))
    except (OSError, subprocess.CalledProcessError):
        return sorted(os.path.relpath(p, ROOT) for p in glob.glob(os.path.join(ROOT, "**", "*"), recursive=True)
                      if os.path.isfile(p) and not os.path.relpath(p, ROOT).startswith("build"))


def stages(ci):
    """(name, argv) of every stage of CI's table (stage, after, unit, count, command), and the runner
    itself: .ci/run and the graph's files (read, never expanded: make -n runs a graph's + recipes)"""
    out = []
    with open(ci) as f:
        for line in f:
            if not line.strip() or line.startswith("#"):
                continue
            cols = line.rstrip("\n").split("\t")
            if len(cols) != 5:
                raise Bad(f"{ci}: a stage row of {len(cols)} columns, not 5: {line.strip()}")
            if cols[0] == "stage":
                continue
            words = shlex.split(cols[4])
            if not words:
                raise Bad(f"{ci}: stage {cols[0]} without a command")
            out.append((cols[0], words))
    if not out:
        raise Bad(f"{ci}: no stage rows")
    out.append(("ci", ["python3", ".ci/run", "flow/ci.mk", "flow/ci/stage.py", "flow/ci/summary.py"]))
    return out


def make_includes(mk, seen):
    """a makefile and the makefiles it includes (relative to ROOT)"""
    if mk in seen or not os.path.isfile(os.path.join(ROOT, mk)):
        return
    seen.add(mk)
    d = os.path.dirname(mk)
    for line in open(os.path.join(ROOT, mk)):
        m = re.match(r"\s*-?include\s+(.+)", line)
        if not m:
            continue
        for w in m.group(1).split():
            w = re.sub(r"\$\(dir \$\(lastword \$\(MAKEFILE_LIST\)\)\)", d + "/" if d else "", w)
            make_includes(os.path.normpath(w), seen)


def expand(argv):
    """text of what a stage command runs, and the makefiles it reads"""
    while argv and (argv[0] == "env" or re.match(r"^\w+=", argv[0])):
        argv = argv[1:]
    if not argv:
        raise Bad("empty stage command")
    if argv[0] != "make":
        return " ".join(argv), set()
    mk, targets, args = "Makefile", [], []
    it = iter(argv[1:])
    for w in it:
        if w == "-f":
            mk = next(it)
        elif re.match(r"^-j\d*$", w) or w in ("--no-print-directory", "-s"):
            continue
        elif "=" in w:
            args.append(w)
        else:
            targets.append(w)
    cmd = ["make", "-n", "-B", "--no-print-directory", "-f", mk] + args + targets
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise Bad(f"cannot expand `{' '.join(argv)}` ({' '.join(cmd)} exit {r.returncode}): "
                  + (r.stderr.strip().splitlines() or ["no message"])[-1])
    mks = set()
    make_includes(mk, mks)
    # makefiles the recipes call in turn
    for m in re.finditer(r"\s-f\s+(\S+\.mk)\b", r.stdout):
        make_includes(os.path.normpath(m.group(1)), mks)
    return r.stdout, mks


def nested_make(body):
    """make invocations in a shell script's code, expanded like a stage's (best effort: a call
    whose makefile or targets are not literal is skipped; the stages themselves are expanded strictly)"""
    text, mks = "", set()
    for m in re.finditer(r"(?<![\w$/.-])make\s+((?:[^\n;|&<>]|\\\n)*)", body.replace("\\\n", " ")):
        try:
            words = shlex.split(m.group(1))
        except ValueError:
            continue
        mk, targets, ok = "Makefile", [], True
        it = iter(words)
        for w in it:
            if w in ("-f", "-o", "-C"):
                v = next(it, "")
                if w == "-f":
                    mk = re.sub(r"^(\$\{?\w+\}?/)+", "", v)
                elif w == "-C":
                    ok = False
            elif w.startswith("-") or "=" in w:
                continue
            elif re.match(r"^[A-Za-z0-9_.-]+$", w):
                targets.append(w)
            else:
                ok = False
        if not ok or not targets or "$" in mk or not os.path.isfile(os.path.join(ROOT, mk)):
            continue
        try:
            t, k = expand(["make", "-f", mk] + targets)
        except Bad:
            continue
        text += t
        mks |= k
    return text, mks


def references(text, where, files, bybase):
    """repository files named in TEXT (by path from the root or from WHERE's folder), and Python
    modules it imports (same folder first, else a unique file of that name)"""
    found = set()
    d = os.path.dirname(where) if where else ""
    for f in files:
        names = {f}
        if d and f.startswith(d + "/"):
            names.add(f[len(d) + 1:])
        for n in names:
            for m in re.finditer(re.escape(n), text):
                before = text[m.start() - 1] if m.start() else " "
                after = text[m.end()] if m.end() < len(text) else " "
                if not (before.isalnum() or before in "_.-") and not (after.isalnum() or after == "_"):
                    found.add(f)
                    break
    if where.endswith(".py"):
        for m in re.finditer(r"^\s*(?:from\s+([\w.]+)\s+import|import\s+([\w., ]+))", text, re.M):
            for mod in (m.group(1) or m.group(2)).split(","):
                mod = mod.strip().split(" ")[0].split(".")[0]
                local = os.path.join(d, mod + ".py") if d else mod + ".py"
                if local in files:
                    found.add(local)
                elif len(bybase.get(mod + ".py", [])) == 1:
                    found.add(bybase[mod + ".py"][0])
    # ctest runs what CMakeLists.txt names (every source and test); the generator binary, its sources
    if re.search(r"\bctest\b", text) and "CMakeLists.txt" in files:
        found.add("CMakeLists.txt")
    if re.search(r"\bmazebufgen\b(?!\S*\.)", text):
        found |= {f for f in files if f.startswith("src/") and f.endswith((".cpp", ".h"))}
    return found


def code_only(f, body):
    """BODY less its comments and docstrings: a file named there is not run"""
    if f.endswith(".py"):
        body = re.sub(r'"""[\s\S]*?"""', "", body)
    if f.endswith((".cpp", ".h")):
        return re.sub(r"//[^\n]*", "", body)
    return re.sub(r"(?m)^\s*#[^\n]*", "", body)


def scan(ci):
    files = tracked()
    bybase = {}
    for f in files:
        bybase.setdefault(os.path.basename(f), []).append(f)
    reached = {}
    for name, argv in stages(ci):
        text, mks = expand(argv)
        todo = set(references(text, "", files, bybase)) | mks
        seen = set()
        while todo:
            f = todo.pop()
            if f in seen:
                continue
            seen.add(f)
            if f == "CMakeLists.txt" or f.endswith(CODE) and not f.endswith(".mk"):
                try:
                    body = code_only(f, open(os.path.join(ROOT, f), errors="replace").read())
                except OSError:
                    continue
                if f.endswith(".cpp") or f.endswith(".h"):
                    refs = set()
                    for inc in re.findall(r'#include\s+"([^"]+)"', body):
                        for cand in (os.path.normpath(os.path.join(os.path.dirname(f), inc)),
                                     os.path.join("src", inc)):
                            if cand in files:
                                refs.add(cand)
                                cpp = cand[:-2] + ".cpp"
                                if cpp in files:
                                    refs.add(cpp)
                else:
                    refs = references(body, f, files, bybase)
                    if f.endswith(".sh"):
                        t, k = nested_make(body)
                        refs |= references(t, "", files, bybase) | k
                todo |= refs - seen
        for f in seen:
            reached.setdefault(f, set()).add(name)
    return reached


def read_tsv(path, cols):
    rows = []
    with open(path) as f:
        lines = [l for l in f if l.strip() and not l.startswith("#")]
    if not lines:
        raise Bad(f"{path}: empty")
    head = lines[0].rstrip("\n").split("\t")
    if head != cols:
        raise Bad(f"{path}: header {head} is not {cols}")
    for i, l in enumerate(csv.reader(lines[1:], delimiter="\t", quoting=csv.QUOTE_NONE), 2):
        if len(l) != len(cols):
            raise Bad(f"{path}: row {i} has {len(l)} columns, not {len(cols)}: {l[:2]}")
        rows.append(dict(zip(cols, l)))
    return rows


def check(reached, gates_path, cases_path, results_dir):
    problems = []
    gates = read_tsv(gates_path, GATE_COLS)
    cases = read_tsv(cases_path, CASE_COLS)
    table = {}
    for g in gates:
        n = g["gate"]
        if n in table:
            problems.append(f"gate {n}: two rows in {gates_path}")
        table[n] = g
        if g["sides"] not in SIDES:
            problems.append(f"gate {n}: sides {g['sides']!r} is not upper, lower or both")
        kinds = [k.strip() for k in g["kinds"].split(",") if k.strip()]
        if not kinds or set(kinds) - KINDS:
            problems.append(f"gate {n}: kinds {g['kinds']!r} not of {sorted(KINDS)}")
        g["_kinds"] = kinds

    # markers in the files CI runs
    marked = {}
    for f in sorted(reached):
        p = os.path.join(ROOT, f)
        if not os.path.isfile(p) or not (f.endswith(CODE) or f == "CMakeLists.txt" or f == ".ci/run"):
            continue
        body = open(p, errors="replace").read()
        names = set()
        for m in MARK.finditer(body):
            names |= {n.strip() for n in m.group(1).split(",")}
        for n in names:
            marked.setdefault(n, set()).add(f)
        ext = os.path.splitext(f)[1]
        pat = CAN_FAIL.get(ext)
        if pat and pat.search(body) and not names and not NOMARK.search(body):
            problems.append(f"{f}: can fail in CI (stage {','.join(sorted(reached[f]))}) but holds no "
                            f"GATE: marker and no NOGATE: reason")
    for n, fs in sorted(marked.items()):
        if n not in table:
            problems.append(f"gate {n}: applied in {', '.join(sorted(fs))} but missing from {gates_path}")
    for n, g in table.items():
        where = [w.strip() for w in g["where"].split(",") if w.strip()]
        if n not in marked:
            problems.append(f"gate {n}: no `GATE: {n}` marker in the files CI runs (not applied by CI?)")
        for w in where:
            if w not in marked.get(n, set()):
                problems.append(f"gate {n}: its `where` {w} holds no `GATE: {n}` marker or is not run by CI")

    # cases: a failing one per side and kind, a passing one per side
    have = {}
    names = set()
    for c in cases:
        key = (c["gate"], c["case"])
        if key in names:
            problems.append(f"case {c['gate']}/{c['case']}: two rows in {cases_path}")
        names.add(key)
        if c["gate"] not in table:
            problems.append(f"case {c['gate']}/{c['case']}: no such gate in {gates_path}")
            continue
        g = table[c["gate"]]
        if c["side"] not in SIDES[g["sides"]]:
            problems.append(f"case {c['gate']}/{c['case']}: side {c['side']!r} not of the gate's {g['sides']}")
        if c["kind"] not in g["_kinds"]:
            problems.append(f"case {c['gate']}/{c['case']}: kind {c['kind']!r} not of the gate's {g['kinds']}")
        if c["expect"] not in ("pass", "fail"):
            problems.append(f"case {c['gate']}/{c['case']}: expect {c['expect']!r} is not pass or fail")
        if not re.match(r"^[A-Za-z0-9_.-]+$", c["runner"]):
            problems.append(f"case {c['gate']}/{c['case']}: bad runner {c['runner']!r}")
        have.setdefault((c["gate"], c["side"], c["kind"], c["expect"]), []).append(c)
    for n, g in table.items():
        for side in SIDES.get(g["sides"], []):
            for k in g["_kinds"]:
                if (n, side, k, "fail") not in have:
                    problems.append(f"gate {n}: no case just past the limit on the {side} side of kind {k}")
            if not any((n, side, k, "pass") in have for k in g["_kinds"]):
                problems.append(f"gate {n}: no case just inside the limit on the {side} side")

    n_run = 0
    if results_dir is not None:
        got = {}
        for p in sorted(glob.glob(os.path.join(results_dir, "*.tsv"))):
            runner = os.path.basename(p)[:-4]
            for i, l in enumerate(open(p), 1):
                w = l.rstrip("\n").split("\t")
                if len(w) != 4:
                    problems.append(f"{p}:{i}: not gate, case, expect, got")
                    continue
                got.setdefault((runner, w[0], w[1]), []).append(w)
        for c in cases:
            key = (c["runner"], c["gate"], c["case"])
            if key not in got:
                problems.append(f"case {c['gate']}/{c['case']}: not run (no line in {results_dir}/{c['runner']}.tsv)")
                continue
            n_run += 1
            for w in got[key]:
                if w[2] != c["expect"]:
                    problems.append(f"case {c['gate']}/{c['case']}: run expecting {w[2]}, the table says {c['expect']}")
                if w[3] != w[2]:
                    problems.append(f"case {c['gate']}/{c['case']}: the gate decided {w[3]}, expected {w[2]}")
        for (runner, gate, name) in sorted(got):
            if (gate, name) not in names:
                problems.append(f"case {gate}/{name}: run by {runner} but missing from {cases_path}")
            elif not any(c["runner"] == runner for c in cases if (c["gate"], c["case"]) == (gate, name)):
                problems.append(f"case {gate}/{name}: run by {runner}, the table names another runner")
    return problems, len(table), len(cases), n_run


def write_reached(reached, out):
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        for fn in sorted(reached):
            f.write(f"{','.join(sorted(reached[fn]))}\t{fn}\n")
    os.replace(out + ".tmp", out)


def read_reached(path):
    reached = {}
    for l in open(path):
        st, fn = l.rstrip("\n").split("\t")
        reached[fn] = set(st.split(","))
    return reached


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", nargs="?", choices=["scan", "check", "all"], default="all")
    ap.add_argument("--ci", default=os.path.join(ROOT, "flow", "ci", "stages.tsv"))
    ap.add_argument("--reached", default=os.path.join(ROOT, "build", "gates", "reached.tsv"))
    ap.add_argument("--gates", default=os.path.join(HERE, "gates.tsv"))
    ap.add_argument("--cases", default=os.path.join(HERE, "cases.tsv"))
    ap.add_argument("--results", default=None, help="folder of recorded outcomes (mode all: build/gates/results)")
    a = ap.parse_args()
    try:
        if a.mode in ("scan", "all"):
            reached = scan(a.ci)
            write_reached(reached, a.reached)
            print(f"GATES: CI runs {len(reached)} files of the repository ({a.reached})")
            if a.mode == "scan":
                return 0
        else:
            if not os.path.isfile(a.reached):
                raise Bad(f"no {a.reached}: run `complete.py scan` first")
            reached = read_reached(a.reached)
        results = a.results
        if a.mode == "all" and results is None:
            results = os.path.join(ROOT, "build", "gates", "results")
        problems, ng, nc, nr = check(reached, a.gates, a.cases, results)
    except (Bad, OSError) as e:
        print(f"GATES: FAIL {e}")
        return 2
    # GATE: gates_complete (every gate in the table with its cases; every case run as expected)
    for p in problems:
        print("  " + p)
    ran = f", {nr} run as expected" if results is not None else ""
    print(f"GATES: {'PASS' if not problems else 'FAIL'} {ng} gates, {nc} cases{ran}"
          + (f", {len(problems)} problems" if problems else ""))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
