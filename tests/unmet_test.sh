#!/usr/bin/env bash
# The unmet list (flow/unmet/unmet.py): a miss that is not listed, a listed row that is now met
# (stale), a row whose measured value is not the latest each fail; the list as committed agrees
# with the measurements, the tries of its not_built rows (build/mazebufgen, made by `make test`)
# and the known misses measured from verify/ and lib/. The cells' widths come from .sym files made here (sites N); no kit is needed.
# Then the gate cases (tests/cases/testunit/unmet_cases.py, runner "unmet"): every target of
# timing/targets*.tsv with a measured value at the target and 1e-5 (reports/speed.tsv's last digit)
# past it, listed and not; a site over; stale rows one step either side; a row's value one unit of
# its last printed digit off; a row nothing measures; not_built rows whose try builds, is refused
# otherwise or cannot run, and the row of a cell or option of spec/releases.tsv removed; each known
# miss at its limit and one short of it, its row removed or said "not measured"; and each input
# missing or garbled (the list malformed, reports/speed.tsv missing, a row cut or a value not a
# number, a .sym without one `sites N` line), refused in one line. Recorded with tests/gates/record.py.
# NOGATE: a test runner; it fails when a case is decided otherwise than it expects.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
U="python3 $ROOT/flow/unmet/unmet.py"
L=$ROOT/reports/unmet.tsv
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
# cells as wide as the list says (listed rows) or as their target allows (the others)
mkdir -p "$T/cells"
awk -F'\t' 'FNR == 1 { f++ } f == 1 && $1 == "sites_max" { w[$2] = $4 } f == 2 && !/^#/ && $1 != "cell" { print $1, ($1 in w ? w[$1] : $2) }' \
  "$L" "$ROOT/timing/targets_sites.tsv" | while read -r c s; do printf 'sym 1\nsites %s\n' "$s" >"$T/cells/$c.sym"; done
expect() {  # expect STATUS PATTERN -- unmet.py args
  local want=$1 pat=$2; shift 2
  $U "$@" >"$T/out" 2>&1
  local rc=$?
  if [ $rc -eq "$want" ] && grep -q -- "$pat" "$T/out"; then ok; else bad "unmet.py $* -> $rc, $(tail -1 "$T/out") (want $want, '$pat')"; fi
}
expect 0 "figures measured" --list "$L" check --cells "$T/cells"
n=$($U --list "$L" rows)
expect 0 "^--- $n row(s): .* not built, .* known miss" --list "$L" print
# a listed miss removed: not listed
grep -v $'^sites_max\tpst_inv_1\t' "$L" >"$T/l1"
expect 1 "MISS NOT LISTED: sites_max pst_inv_1" --list "$T/l1" check --cells "$T/cells"
# the cell now meets its target: its row is stale
cp -r "$T/cells" "$T/cells2" && printf 'sym 1\nsites 4\n' >"$T/cells2/pst_inv_1.sym"
expect 1 "STALE ROW: sites_max pst_inv_1" --list "$L" check --cells "$T/cells2"
# an old measured value
sed $'s/^sites_max\tpst_inv_1\t\\([^\t]*\\)\t[^\t]*/sites_max\tpst_inv_1\t\\1\t99/' "$L" >"$T/l2"
expect 1 "OUTDATED ROW: sites_max pst_inv_1" --list "$T/l2" check --cells "$T/cells"
# malformed lists (a row of an unknown figure, twice, with a column empty, the header changed, a not_built
# target or a known miss's value and command apart): cases of unmet_input_refused, in unmet_cases.py below
# a not_built row's try that builds (pst_inv_1 is a release cell): stale; the check prints each try
{ cat "$L"; printf 'not_built\tpst_inv_1\tbuilds (exit 0)\texit 2: x\tbuild/mazebufgen gen --cell pst_inv_1 --out {tmp}\twhy\n'; } >"$T/l12"
expect 1 "STALE ROW: not_built pst_inv_1" --list "$T/l12" check --cells "$T/cells"
grep -q "^try not_built pst_inv_1: build/mazebufgen gen --cell pst_inv_1 --out {tmp} -> exit 0$" "$T/out" && ok || bad "no line of the try: $(grep -m1 '^try' "$T/out")"
# a known miss nothing measures says so; claiming a value for it: unmeasured
sed $'s/^known_miss\tset_strip_run\t\([^\t]*\)\tnot measured\tnone\t/known_miss\tset_strip_run\t\\1\t2 fC\tmake set-test\t/' "$L" >"$T/l13"
expect 1 "UNMEASURED ROW: known_miss set_strip_run" --list "$T/l13" check --cells "$T/cells"
# one figure measured by a test: listed miss agrees; a met figure with a row is stale; an unlisted miss fails
hdr=$(head -n 1 "$L")
printf '%s\nreplica_cut_qcrit\tpst_inv_1\tT\tM\tmake set-test\twhy\n' "$hdr" >"$T/l7"
expect 0 "unmet expect" --list "$T/l7" expect replica_cut_qcrit pst_inv_1 --target T --measured M --met 0 --command c
expect 1 "STALE ROW" --list "$T/l7" expect replica_cut_qcrit pst_inv_1 --target T --measured M --met 1 --command c
expect 1 "OUTDATED ROW" --list "$T/l7" expect replica_cut_qcrit pst_inv_1 --target T --measured M2 --met 0 --command c
printf '%s\n' "$hdr" >"$T/l8"
expect 1 "MISS NOT LISTED" --list "$T/l8" expect replica_cut_qcrit pst_inv_1 --target T --measured M --met 0 --command c
expect 0 "unmet expect" --list "$T/l8" expect replica_cut_qcrit pst_inv_1 --target T --measured M --met 1 --command c

# ---- gate cases (tests/cases/testunit/unmet_cases.py, one process) ----------------------------
python3 "$ROOT/tests/cases/testunit/unmet_cases.py" "$T/cells" "$T" >"$T/cases" 2>&1 && ok || bad "unmet gate cases: $(grep -m3 FAIL "$T/cases")"
cat "$T/cases"

echo "unmet_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
