#!/usr/bin/env bash
# make release: refuses while reports/unmet.tsv holds a row of any kind (names the count and the rows,
# exit 1, no tag, no notes); tags with notes once the list is empty. Runs in a temporary clone of HEAD
# with the work tree's release.sh, unmet.py and unmet.tsv committed on top (the files under test; on a
# clean clone they are HEAD's); needs no kit.
# Gate release_unmet (tests/gates/cases.tsv, runner "release"): the list cut to one row of each kind
# (a missed figure, not_built, known_miss) refuses, the list emptied tags; recorded with
# tests/gates/record.py.
# NOGATE: a test runner; it fails when the release gate decides otherwise than a case expects.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
export GIT_AUTHOR_NAME=release-test GIT_AUTHOR_EMAIL=release-test@localhost
export GIT_COMMITTER_NAME=release-test GIT_COMMITTER_EMAIL=release-test@localhost
REC=$ROOT/tests/gates/record.py
[ -n "${GATES_NORECORD:-}" ] || python3 "$REC" release --start
record() {  # GATE CASE EXPECT GOT
  echo "case $1 $2: expect $3, got $4"
  [ -n "${GATES_NORECORD:-}" ] || python3 "$REC" release "$1" "$2" "$3" "$4" >/dev/null
  [ "$3" = "$4" ] && ok || bad "gate $1 case $2: expected $3, the gate decided $4"
}
git clone -q "$ROOT" "$T/c" || { echo "FAIL: clone"; exit 1; }
cd "$T/c"
list=reports/unmet.tsv
for f in flow/release/release.sh flow/unmet/unmet.py $list; do cp "$ROOT/$f" "$f" || bad "copy of $f"; done
git diff --quiet || git commit -qam "test: the work tree's release files" || bad "commit of the work tree's release files"
# one row of each kind: the list's first of that kind, or (once the list has none) a row written for the test
kinds="figure not_built known_miss"
declare -A own=(
  [figure]=$'sites_max\tpst_inv_1\t<= 4\t5\tmake\ta row for the release test'
  [not_built]=$'not_built\tpst_nand2_1\tbuilds (exit 0)\texit 2: refused\tbuild/mazebufgen gen --cell pst_nand2_1 --out {tmp}\ta row for the release test'
  [known_miss]=$'known_miss\tset_strip_run\tjudged\tnot measured\tnone\ta row for the release test')
declare -A one
for k in $kinds; do
  one[$k]=$(awk -F'\t' -v k=$k 'NR > 1 && ((k == "figure" && $1 != "not_built" && $1 != "known_miss") || $1 == k) { print; exit }' $list)
  [ -n "${one[$k]}" ] || one[$k]=${own[$k]}
done
first=$(awk -F'\t' 'NR == 2 {print $1 " " $2}' $list | tr -s ' ' | cut -d' ' -f1)
flow/release/release.sh 9.8 >"$T/out" 2>&1
rc=$?
[ $rc -ne 0 ] && ok || bad "release with rows exited 0"
grep -q "refused" "$T/out" && grep -q -- "$first" "$T/out" && ok || bad "refusal does not name the rows: $(head -3 "$T/out")"
git rev-parse -q --verify refs/tags/v9.8 >/dev/null && bad "a tag was made despite the rows" || ok
[ ! -e build/release/notes-9.8.md ] && ok || bad "notes written despite the rows"
# just past the limit (no row): the list cut to one row of each kind refuses (non-zero exit, the count
# named, no tag, no notes)
for k in $kinds; do
  { head -n 1 $list; printf '%s\n' "${one[$k]}"; } >$list.new && mv $list.new $list
  git commit -qam "test: one $k row" || bad "commit of the one-row list ($k)"
  [ "$(python3 flow/unmet/unmet.py rows)" = 1 ] || bad "the one-row list ($k) has $(python3 flow/unmet/unmet.py rows) rows"
  flow/release/release.sh 9.8 >"$T/out" 2>&1
  rc=$?
  got=pass
  [ $rc -ne 0 ] && got=fail
  [ $got = pass ] || { grep -q "refused, reports/unmet.tsv holds 1 row" "$T/out" && grep -qF -- "$(cut -f2 <<<"${one[$k]}")" "$T/out" &&
    ! git rev-parse -q --verify refs/tags/v9.8 >/dev/null && [ ! -e build/release/notes-9.8.md ]; } ||
    bad "one-row release ($k): not the refusal naming the count and the row, or a tag or notes were made: $(head -2 "$T/out")"
  ! grep -qi "mission" "$T/out" || bad "the refusal speaks of the mission: $(grep -i mission "$T/out")"
  record release_unmet "one_row_$k" fail $got
done
# bad version
flow/release/release.sh x >"$T/out" 2>&1 && bad "VERSION=x accepted" || { grep -q "x.y" "$T/out" && ok || bad "bad version message: $(cat "$T/out")"; }
# the list emptied (header only): tagged, with notes
head -n 1 $list >$list.new && mv $list.new $list
git commit -qam "test: list emptied" || bad "commit of the empty list"
flow/release/release.sh 9.8 >"$T/out" 2>&1
rc=$?
[ $rc -eq 0 ] && ok || bad "release with an empty list: status $rc, $(tail -3 "$T/out")"
git rev-parse -q --verify refs/tags/v9.8 >/dev/null && ok || bad "no tag v9.8"
record release_unmet empty pass "$([ $rc -eq 0 ] && git rev-parse -q --verify refs/tags/v9.8 >/dev/null && echo pass || echo fail)"
[ -s build/release/notes-9.8.md ] && grep -q "MACRO\|^- " build/release/notes-9.8.md && ok || bad "no notes"
# the notes claim no more than the list says: no "every figure of the mission ... is met"
grep -qi "mission\|every figure" build/release/notes-9.8.md && bad "the notes claim: $(grep -i "mission\|every figure" build/release/notes-9.8.md)" || ok
git tag -n1 v9.8 | grep -q "mazebufgen 9.8" && ok || bad "tag message is not the notes"
# make release: the list's check, then the full abutment matrix, then the tag, in that order
order=$(awk '/^release:/ {f = 1; next} f && !/^\t/ {exit} f' Makefile |
  grep -n -e 'release.sh "$(VERSION)" check$' -e 'abut.mk abut-full$' -e 'release.sh "$(VERSION)"$' | cut -d: -f1 | tr '\n' ' ')
set -- $order
[ $# -eq 3 ] && [ "$1" -lt "$2" ] && [ "$2" -lt "$3" ] && ok || bad "make release does not run check, abut-full, tag in that order (recipe lines: $order)"
# check alone neither tags nor writes notes
flow/release/release.sh 9.9 check >"$T/out" 2>&1 && ! git rev-parse -q --verify refs/tags/v9.9 >/dev/null &&
  [ ! -e build/release/notes-9.9.md ] && ok || bad "release.sh 9.9 check: $(cat "$T/out")"
# a second release of the same version is refused
flow/release/release.sh 9.8 >"$T/out" 2>&1 && bad "same tag twice" || ok
echo "release_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
