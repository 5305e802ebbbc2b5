#!/usr/bin/env bash
# CI on a larger library (a measure of how CI grows with the library): makes in DIR a copy of this checkout
# (a clone of HEAD with the working tree's uncommitted changes applied, committed there) whose release
# is release 1 plus the drives of flow/ci/cost_cells.list, with every committed view that CI compares
# against regenerated for the larger list and committed in DIR's own git. Then, in DIR:
#   HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run
#
#   flow/ci/larger.sh DIR [JOBS] [FROM]
# JOBS: make -j (default nproc). FROM: resume at that step in an existing DIR (after a failed step).
# Steps (one line each; its output in DIR-logs/STEP.log, beside DIR, since the last step removes DIR/build):
#   clone      git clone of HEAD, the working tree's changes and new files applied, committed in DIR
#   lists      the topologies' drives lines (and spec/releases.tsv's release 1 with them),
#              flow/kit_reference.list (the new cells' nearest kit drives),
#              flow/strike/cells.list, verify/figures_cells.tsv (ss 0, qcrit 0)
#   make       make (deps, generator, the cells of the larger list, models)
#   extract    every cell's extraction and the kit's reference cells
#   set        the strike bench on the new cells at tt, coarse (SET_ARGS below), into build/larger/set;
#              their rows appended to reports/set/qcrit_tt.csv (release 1's rows and plots stay)
#   datasheets make -f flow/timing.mk datasheets: reports/datasheets, speed.md, speed.tsv, lib/specify.tsv
#   remake     make again: gen reads the datasheets and specify delays just written
#   lib        make lib (LEF, tt Liberty) and make corners (ss, ff Liberty)
#   unmet      a row of reports/unmet.tsv for every miss the unmet check measures and the list lacks
#   tests      the edits of flow/ci/larger_edits.tsv (tests that name release 1's size or drives; the
#              chain test's unlisted drive, pst_inv_3, is released there: pst_inv_9 instead) and the
#              block design with the new cells too (tests/cases/larger/block.patch)
#   commit     git commit in DIR
#   fresh      DIR/build removed: DIR is as a clone of its commit, so that .ci/run starts from nothing
# The tie has one drive (gen offers no other): it stays tie_1.
# NOGATE: a benchmark's copy maker, never run by CI; it fails only when one of its steps (a make target,
# a tool, an edit whose text is missing) fails, which it names in one line
set -uo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
SRC=$(cd "$HERE/../.." && pwd)
DIR=$(realpath -m "${1:?usage: flow/ci/larger.sh DIR [JOBS] [FROM]}")
J=${2:-$(nproc)}
FROM=${3:-clone}
EXTRA=$SRC/flow/ci/cost_cells.list
EDITS=$SRC/flow/ci/larger_edits.tsv
# coarse strike sweep of the new cells: the two ends of the rise constants, the bench's own charge grid,
# no noise run, and the propagated Qcrit sought up to the largest charge, as flow/strike/sweep.tsv has it
# for st_inv_8 and pst_inv_8 (at twice, st_inv_7's bisection at 1050 fC reaches the time-point limit);
# their figures are never committed to the source checkout
SET_ARGS="--taus 2:30:28 --noise none --prop-factor 1"
STEPS="clone lists make extract set datasheets remake lib unmet tests commit fresh"
case " $STEPS " in *" $FROM "*) ;; *) echo "larger: unknown step '$FROM' (steps: $STEPS)"; exit 2 ;; esac
case "$DIR/" in "$SRC"/*) echo "larger: DIR must lie outside $SRC"; exit 2 ;; esac
NEW=$(sed 's/#.*//' "$EXTRA" | xargs)
[ -n "$NEW" ] || { echo "larger: no cells in $EXTRA"; exit 2; }
LOG=${DIR%/}-logs
t0=$SECONDS
started=
# step NAME: true when NAME is to run (FROM reached)
step() {
  [ -n "$started" ] || [ "$1" = "$FROM" ] || return 1
  started=1
  echo "larger: $1 ($((SECONDS - t0)) s)"
}
# run NAME CMD...: in DIR, output to the step's log; a failure ends the script in one line
run() {
  local name=$1; shift
  mkdir -p "$LOG"
  (cd "$DIR" && "$@") >>"$LOG/$name.log" 2>&1 || { echo "larger: $name failed (see $LOG/$name.log)"; exit 1; }
}
export PATH="$DIR/build/venv/bin:$PATH" MPLCONFIGDIR="$DIR/build/cache/matplotlib" XDG_CACHE_HOME="$DIR/build/cache"
GIT=(git -C "$DIR" -c user.name=larger.sh -c user.email=larger@localhost)

if step clone; then
  [ ! -e "$DIR" ] || [ -z "$(ls -A "$DIR")" ] || { echo "larger: $DIR exists and is not empty"; exit 2; }
  rm -rf "$LOG"
  git clone -q "$SRC" "$DIR" || { echo "larger: clone of $SRC failed"; exit 1; }
  mkdir -p "$LOG"
  # the working tree as it would be committed: changes to tracked files, then new files not ignored
  git -C "$SRC" diff --binary HEAD >"$LOG/worktree.diff" || { echo "larger: git diff failed"; exit 1; }
  [ ! -s "$LOG/worktree.diff" ] || run clone git apply --index "$LOG/worktree.diff"
  (cd "$SRC" && git ls-files -z --others --exclude-standard | tar --null -T - -cf -) | tar -C "$DIR" -xf - ||
    { echo "larger: copying new files failed"; exit 1; }
  run clone "${GIT[@]}" add -A
  run clone "${GIT[@]}" commit -q --allow-empty -m "The working tree of $SRC at $(git -C "$SRC" rev-parse --short HEAD)"
fi

if step lists; then
  run lists python3 - "$NEW" <<'EOF'
import os, re, subprocess, sys
new = sys.argv[1].split()
sys.path.insert(0, "timing")
import benchlib as bl
# the topologies' drives lines
for topo in bl.read_lines("topologies/release1.list"):
    path = os.path.join("topologies", topo)
    lines = open(path).read().split("\n")
    name = next(l.split()[1] for l in lines if l.startswith("name "))
    pre, d, post = name.partition("{D}")
    add = [int(m.group(1)) for n in new if d for m in [re.fullmatch(re.escape(pre) + r"(\d+)" + re.escape(post), n)] if m]
    at = [i for i, l in enumerate(lines) if l.startswith("drives ")]
    assert len(at) == 1, f"{path}: not one drives line"
    drives = sorted(set(int(x) for x in lines[at[0]].split()[1:]) | set(add))
    lines[at[0]] = "drives " + " ".join(map(str, drives))
    open(path, "w").write("\n".join(lines))
missing = [n for n in new if n not in bl.release_cells()]
assert not missing, f"not drives of a listed topology: {missing}"
# the specification's release 1 as the copy's release (tests/spec_test.py holds the topologies to it)
spec = open("spec/releases.tsv").read().split("\n")
drives = {t["name"].replace("_{D}", ""): " ".join(t["drives"]) for t in bl.topologies()}
for i, l in enumerate(spec):
    f = l.split("\t")
    key = f[0].split(".")
    if len(key) == 3 and key[0] == "release1" and key[2] == "drives" and key[1] in drives:
        f[1] = drives[key[1]]
    elif f[0] == "release1.cells":
        f[1] = str(len(bl.release_cells()))
    spec[i] = "\t".join(f)
open("spec/releases.tsv", "w").write("\n".join(spec))
# the kit cells of the new cells' nearest drives (datasheets, figures)
kits = [p.split(":")[1] for p in subprocess.run(["python3", "timing/cells.py", "kit", *new], check=True,
                                                capture_output=True, text=True).stdout.split()]
have = bl.read_lines("flow/kit_reference.list")
with open("flow/kit_reference.list", "a") as f:
    for k in sorted(set(kits) - set(have)):
        f.write(k + "\n")
# the strike bench's cells (each new cell has an input) and the figures' cells
with open("flow/strike/cells.list", "a") as f:
    f.write("# the drives of flow/ci/cost_cells.list (flow/ci/larger.sh)\n" + " ".join(new) + "\n")
rows = {l.split("\t")[0] for l in open("verify/figures_cells.tsv")}
with open("verify/figures_cells.tsv", "a") as f:
    for n in new:
        if n not in rows:
            f.write(f"{n}\t0\t0\n")
EOF
  echo "larger: $(cd "$DIR" && python3 -c 'import sys; sys.path.insert(0, "timing"); import benchlib; print(len(benchlib.release_cells()))') cells in the release"
fi

if step make; then run make make -j"$J"; fi
if step extract; then run extract make -j"$J" extract; fi

if step set; then
  run set make --no-print-directory -f flow/strike.mk -j"$J" set-all set-summary SET_CELLS="$NEW" \
    SETDIR=build/larger/set SET_ARGS="$SET_ARGS"
  # the new cells' rows after release 1's (a row of a new cell already there is replaced)
  run set python3 - "$NEW" <<'EOF'
import sys
new = set(sys.argv[1].split())
text = open("reports/set/qcrit_tt.csv", newline="").read()
eol = "\r\n" if text.split("\n")[0].endswith("\r") else "\n"  # the csv writer's, as committed
old = text.splitlines()
add = open("build/larger/set/qcrit_tt.csv", newline="").read().splitlines()
assert old[0] == add[0], "qcrit_tt.csv headers differ"
got = {l.split(",")[0] for l in add[1:]}
assert got == new, f"strike results missing for {sorted(new - got)}"
keep = [l for l in old[1:] if l.split(",")[0] not in new]
open("reports/set/qcrit_tt.csv", "w", newline="").write(eol.join([old[0]] + keep + add[1:]) + eol)
EOF
fi

if step datasheets; then run datasheets make --no-print-directory -f flow/timing.mk -j"$J" datasheets; fi
if step remake; then run remake make -j"$J"; fi
if step lib; then run lib make -j"$J" lib && run lib make -j"$J" corners; fi

if step unmet; then
  # every miss of the figures measured from files gets its row with the measured value; a row of
  # release 1 that is now stale or outdated is not touched here (the check below fails on it)
  run unmet python3 - "$NEW" <<'EOF'
import sys
sys.path.insert(0, "flow/unmet")
import unmet
new = set(sys.argv[1].split())
rows = unmet.read_list("reports/unmet.tsv")
listed = {(r["figure"], r["scope"]) for r in rows}
why = ("a drive of flow/ci/cost_cells.list, added to the release by flow/ci/larger.sh at its "
       "topology's release-1 parameters; not sized for this target")
add = [m for m in unmet.speed_figures() + unmet.site_figures("build/cells")
       if not m[4] and (m[0], m[1]) not in listed and m[1] in new]
with open("reports/unmet.tsv", "a") as f:
    for fig, scope, target, value, _, cmd in add:
        f.write("\t".join([fig, scope, target, value, cmd, why]) + "\n")
print(f"unmet: {len(add)} rows added")
EOF
  run unmet make unmet
  echo "larger: $(tail -n +2 "$DIR/reports/unmet.tsv" | grep -c .) unmet rows"
fi

if step tests; then
  # the block's P&R requires every library cell in the block: the copy's design holds the new ones too
  run tests git apply "$SRC/tests/cases/larger/block.patch"
  run tests python3 - "$EDITS" <<'EOF'
import sys
n = 0
for line in open(sys.argv[1]):
    if line.startswith("#") or not line.strip():
        continue
    path, old, new = line.rstrip("\n").split("\t")
    text = open(path).read()
    if old not in text:
        if new in text:
            continue  # applied already (a resumed run)
        sys.exit(f"tests: {path}: '{old}' not found")
    open(path, "w").write(text.replace(old, new))
    n += 1
print(f"tests: {n} edits")
EOF
fi

if step commit; then
  run commit "${GIT[@]}" add -A
  run commit "${GIT[@]}" commit -q -m "The release as release 1 plus flow/ci/cost_cells.list: $(echo $NEW | wc -w) cells more; views regenerated (flow/ci/larger.sh)"
  echo "larger: committed in $DIR ($((SECONDS - t0)) s)"
fi

if step fresh; then
  rm -rf "$DIR/build"
  left=$(git -C "$DIR" status --porcelain --ignored --untracked-files=all)
  [ -z "$left" ] || { echo "larger: fresh: $DIR is not as committed: $(echo "$left" | head -3 | tr '\n' ';')"; exit 1; }
  echo "larger: $DIR ready ($((SECONDS - t0)) s): cd $DIR && HOME=\$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run"
fi
