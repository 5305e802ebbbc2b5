#!/usr/bin/env python3
"""Completeness of the gate table: tests/gates/README.md says what is checked.

  complete.py scan  [--ci flow/ci/stages.tsv] [--out build/gates/reached.tsv]
      expand every stage of CI (flow/ci/stages.tsv, which .ci/run runs as one make graph; make -n -B
      for its make targets) and list the repository's files CI runs: "stage<TAB>file" per line
  complete.py check [--reached build/gates/reached.tsv] [--gates G] [--cases C] [--results DIR]
      the table against the markers of those files, the cases against each gate's sides and
      kinds, and (--results) the recorded outcome of every case
  complete.py       scan, then check with --results build/gates/results (CI's last stage)
Prints one line per problem and "GATES: PASS|FAIL ..."; exit 1 on any problem, 2 on bad input.
The scan cannot be partial: a failing git (no list of the repository's files), a file CI runs that
cannot be read, or a make call in a script it cannot expand fails it (one line, exit 2). A results
folder holds RUN, this run's token (tests/gates/record.py); a results file whose first line names
another run, or none, counts as not run.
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


def git_files(*args):
    try:
        r = subprocess.run(["git", "ls-files"] + list(args), cwd=ROOT, capture_output=True, text=True)
    except OSError as e:
        raise Bad(f"cannot run git to list the repository's files: {e}")
    if r.returncode != 0:
        raise Bad(f"{' '.join(['git', 'ls-files'] + list(args))} exit {r.returncode}: "
                  + (r.stderr.strip().splitlines() or ["no message"])[-1])
    return r.stdout.splitlines()


def tracked():
    """the repository's files: git's list, and the files not yet committed (a new script is CI's as
    soon as CI names it). Without git's list there is no list: a failing git fails the scan"""
    files = [f for f in git_files() if os.path.isfile(os.path.join(ROOT, f))]
    return sorted(set(files) | set(git_files("--others", "--exclude-standard")))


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


SEP = set(";&|()<>")
ASSIGN_WORDS = {"local", "export", "readonly", "declare", "typeset", "then", "do", "else", "elif", "if",
                "while", "until", "!", "time"}


def shell_code(body):
    """BODY with what the shell does not run blanked out, same length: comments, quoted text and
    here-documents (a $(...) inside double quotes stays: it runs)"""
    out, i, n, stack, docs = list(body), 0, len(body), ["top"], []
    while i < n:
        ch, st = body[i], stack[-1]
        if st in ("'", '"'):
            if st == '"' and ch == "\\":
                out[i:i + 2] = [c if c == "\n" else " " for c in body[i:i + 2]]
                i += 2
                continue
            if st == '"' and body.startswith("$(", i) and not body.startswith("$((", i):
                stack.append("sub")
                i += 2
                continue
            if ch == st:
                stack.pop()
            out[i] = " " if ch != "\n" else ch
        elif ch == "\\":
            i += 2
            continue
        elif ch in "'\"":
            stack.append(ch)
            out[i] = " "
        elif ch == "#" and (i == 0 or body[i - 1] in " \t\n;&|("):
            j = body.find("\n", i)
            j = n if j < 0 else j
            out[i:j] = " " * (j - i)
            i = j
            continue
        elif body.startswith("$(", i):
            stack.append("sub")
            i += 2
            continue
        elif ch == "(":
            stack.append("paren")
        elif ch == ")" and st in ("sub", "paren"):
            stack.pop()
        elif body.startswith("<<", i) and not body.startswith("<<<", i):
            m = re.match(r"<<-?\s*['\"]?(\w+)['\"]?", body[i:])
            if m:
                docs.append(m.group(1))
                i += m.end()
                continue
        elif ch == "\n" and docs:
            j = i + 1
            for tag in docs:
                m = re.compile(r"^\s*" + tag + r"\s*$", re.M).search(body, j)
                e = m.end() if m else n
                out[j:e] = [c if c == "\n" else " " for c in body[j:e]]
                j = e
            docs = []
            i = j
            continue
        i += 1
    return "".join(out)


def shell_words(body, i):
    """the raw shell words of BODY from I to the end of its command (an unquoted ; & | ( ) < > or
    new line), quotes kept"""
    words, w, depth, q = [], "", 0, None
    while i < len(body):
        ch = body[i]
        if q:
            w += ch
            if ch == "\\" and q == '"':
                w += body[i + 1:i + 2]
                i += 1
            elif ch == q:
                q = None
        elif ch == "\\":
            w += body[i:i + 2]
            i += 1
        elif ch in "'\"":
            q = ch
            w += ch
        elif body.startswith("$(", i) or body.startswith("${", i):
            depth += 1
            w += body[i:i + 2]
            i += 1
        elif depth and ch in ")}":
            depth -= 1
            w += ch
        elif not depth and (ch in " \t\n" or ch in SEP):
            if w and not (ch in "<>" and w.isdigit()):     # 2>&1: a file descriptor, no word
                words.append(w)
            w = ""
            if ch != " " and ch != "\t":
                break
        else:
            w += ch
        i += 1
    return words + ([w] if w else [])


class Shell:
    """what a script's make calls resolve to: its assignments VAR=value and its functions' calls"""
    def __init__(self, body):
        self.lines = body                     # continued lines joined below, same length
        self.body = body.replace("\\\n", "  ")
        self.code = shell_code(self.body)
        self.vars = {}
        for m in re.finditer(r"(?:^|(?<=[\s;&|(]))([A-Za-z_]\w*)=", self.code):
            # an assignment stands at a command's start (VAR=x cmd is one too), not among its arguments
            before = re.split(r"[;&|()\n{]", self.code[:m.start()])[-1].split()
            if not all(re.match(r"^\w+=", b) or b in ASSIGN_WORDS for b in before):
                continue
            nxt = self.body[m.end():m.end() + 1]
            empty = nxt in ("", " ", "\t", "\n") or nxt in SEP
            self.vars.setdefault(m.group(1), []).append("" if empty else shell_words(self.body, m.end())[0])

    def value(self, raw, seen=()):
        """RAW with its quotes taken off and its variables put in, or None when the script does not
        give them one literal value (a command's output, a loop variable, a function's argument)"""
        out, i, q = "", 0, None
        while i < len(raw):
            ch = raw[i]
            if q == "'":
                if ch == "'":
                    q = None
                else:
                    out += ch
            elif ch == "\\":
                out += raw[i + 1:i + 2]
                i += 1
            elif ch in "'\"" and q in (None, ch):
                q = None if q else ch
            elif ch == "`" or raw.startswith("$(", i):
                return None
            elif ch == "$":
                m = re.match(r"\$(?:\{(\w+)(?::?[-=]((?:[^{}]|\{[^{}]*\})*))?\}|(\w+))", raw[i:])
                if not m:
                    return None
                name = m.group(1) or m.group(3)
                if name in self.vars and name not in seen:
                    vals = {self.value(v, seen + (name,)) for v in self.vars[name]}
                    if len(vals) != 1 or None in vals:
                        return None
                    out += vals.pop()
                elif m.group(2) is not None:           # ${ENV:-default}, ${1:-default}: the default
                    v = self.value(m.group(2), seen)
                    if v is None:
                        return None
                    out += v
                else:
                    return None
                i += m.end() - 1
            else:
                out += ch
            i += 1
        return out

    def options_only(self, raw):
        """RAW is one variable whose every value is empty or an option (JOBS=-j$J)"""
        m = re.fullmatch(r'"?\$\{?(\w+)\}?"?', raw)
        return bool(m and m.group(1) in self.vars and all(
            v.strip("'\"") == "" or v.strip("'\"").startswith("-") for v in self.vars[m.group(1)]))

    def arg_sites(self, pos):
        """the words "$@" stands for at POS: those of every call of the function POS lies in, less
        the words its `shift`s take ([] when nothing calls it); None outside a function (the
        script's own arguments)"""
        fns = [m for m in re.finditer(r"(?m)^[ \t]*(?:function[ \t]+)?(\w+)[ \t]*\(\)[ \t]*\{", self.code)
               if m.start() < pos]
        if not fns:
            return None
        fn, depth = fns[-1], 1
        for ch in self.code[fn.end():pos]:
            depth += (ch == "{") - (ch == "}")
            if depth == 0:
                return None
        shifts = sum(int(k or 1) for k in re.findall(r"\bshift\b[ \t]*(\d*)", self.code[fn.end():pos]))
        sites = []
        for m in re.finditer(r"(?<![\w$/.-])%s(?![\w.-])" % re.escape(fn.group(1)), self.code):
            if m.start() != fn.start() + fn.group(0).index(fn.group(1)):
                sites.append(shell_words(self.body, m.end())[shifts:])
        return sites

    def make_calls(self):
        """(line, raw words after `make`) of every make the script runs; in `run NAME make ...` the
        step's name is no call"""
        for m in re.finditer(r"(?<![\w$/.=-])make(?![\w.=-])", self.code):
            words = shell_words(self.body, m.end())
            if words[:1] == ["make"]:
                continue
            yield self.lines.count("\n", 0, m.start()) + 1, m.start(), words


EXPANDED = {}
ARGS = ('"$@"', "$@", "$*", '"$*"')     # a function's arguments


def nested_make(body, where):
    """make calls in a shell script's code, expanded like a stage's, with the words the script gives
    them. A call fails the scan when a word of its makefile, directory or targets cannot be resolved,
    or when make cannot expand it, unless make refuses the very arguments the call passes (its
    makefile's own error: it runs nothing then). An option whose value the script computes is left
    out (-j$J); so is an assignment whose value it computes (the makefile's default then decides)."""
    sh = Shell(body)
    text, mks = "", set()
    for line, pos, raw in sh.make_calls():
        call = f"{where}:{line}: make {' '.join(raw)}"
        variants = [raw]
        if any(w in ARGS for w in raw):
            sites = sh.arg_sites(pos)
            if sites is None:
                raise Bad(f"cannot expand {call}: the script's own arguments")
            variants = [sum(([*site] if w in ARGS else [w] for w in raw), []) for site in sites]
        for words in variants:
            mk, targets, assigns, exact = "Makefile", [], [], True
            it = iter(words)
            for w in it:
                if w in ("-f", "-C", "-o", "-I", "-W", "--file", "--directory"):
                    v = next(it, "")
                    if w in ("-f", "--file"):
                        mk = sh.value(v)
                        if mk is None:    # a path under a computed folder ($root/flow/x.mk): from the root
                            mk = sh.value(re.sub(r'^"?(\$\{?\w+\}?/)+', "", v).rstrip('"'))
                        if mk is None:
                            raise Bad(f"cannot expand {call}: makefile {v} has no literal value")
                    # -o, -I, -W take a file; -C DIR: a make in the checkout or in a copy of its
                    # files (tests/ci_test.sh) is expanded in the checkout
                elif w.startswith("-") or sh.options_only(w):
                    continue
                elif re.match(r"^\w+=", w):
                    v = sh.value(w)
                    if v is None:
                        exact = False
                    else:
                        assigns.append(v)
                else:
                    t = sh.value(w)
                    if t is None or not re.match(r"^[A-Za-z0-9_./%-]+$", t):
                        raise Bad(f"cannot expand {call}: target word {w} has no literal value")
                    targets.append(t)
            mk = os.path.normpath(mk)
            if not os.path.isfile(os.path.join(ROOT, mk)):
                raise Bad(f"cannot expand {call}: no makefile {mk}")
            key = (mk, tuple(assigns), tuple(targets))
            if key not in EXPANDED:
                try:
                    EXPANDED[key] = expand(["make", "-f", mk] + assigns + targets)
                except Bad as e:
                    # the makefile's own error on the call's own arguments: make refuses them and runs
                    # nothing (bad-input cases of a test)
                    if not (exact and re.search(r"\S+:\d+: \*\*\* .*\bStop\.$", str(e))):
                        raise Bad(f"cannot expand {call}: {e}")
                    EXPANDED[key] = ("", set())
            text += EXPANDED[key][0]
            mks |= EXPANDED[key][1]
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
    # GATE: gates_scan_complete (flag: git lists the files, every file followed is read, every make
    # call of a script is expanded; any of them failing raises Bad, exit 2)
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
                    raw = open(os.path.join(ROOT, f), errors="replace").read()
                except OSError as e:
                    raise Bad(f"cannot read {f} (stage {name}): {e.strerror}")
                body = code_only(f, raw)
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
                        t, k = nested_make(raw, f)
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
        # GATE: gates_run_identity (flag: every results file is of this run, RUN's token on its first line)
        run_file = os.path.join(results_dir, "RUN")
        try:
            run = open(run_file).read().strip()
        except OSError:
            run = ""
        if not run:
            problems.append(f"{run_file}: no run token: no result can be told to be of this run "
                            f"(tests/gates/record.py --new-run at the start of the run)")
        for p in sorted(glob.glob(os.path.join(results_dir, "*.tsv"))):
            runner = os.path.basename(p)[:-4]
            lines = open(p).read().splitlines()
            m = re.match(r"^# run (\S+)$", lines[0]) if lines else None
            if not m or m.group(1) != run:
                problems.append(f"{p}: " + (f"results of run {m.group(1)}, not of this run {run or '(none)'}"
                                             if m else "no '# run TOKEN' first line: of no known run")
                                + ": its cases count as not run")
                continue
            for i, l in enumerate(lines[1:], 2):
                w = l.split("\t")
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
