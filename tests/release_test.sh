#!/usr/bin/env bash
# make release: refuses while reports/unmet.tsv holds a row (names it, exit 1, no tag, no notes);
# tags with notes once the list is empty. Runs in a temporary clone of HEAD; needs no kit.
# Gate release_unmet (tests/gates/cases.tsv, runner "release"): the list with one
# row refuses, the list emptied tags; recorded with tests/gates/record.py.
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
# a list with a row: the real one, or (once the real one is empty) one row added for the test
if [ "$(python3 flow/unmet/unmet.py rows)" = 0 ]; then
  printf 'sites_max\tpst_inv_1\t<= 4\t5\tmake\ta row for the release test\n' >>$list
  git commit -qam "test: one row" || bad "commit of the test row"
fi
first=$(awk -F'\t' 'NR == 2 {print $1 " " $2}' $list | tr -s ' ' | cut -d' ' -f1)
flow/release/release.sh 9.8 >"$T/out" 2>&1
rc=$?
[ $rc -ne 0 ] && ok || bad "release with rows exited 0"
grep -q "refused" "$T/out" && grep -q -- "$first" "$T/out" && ok || bad "refusal does not name the rows: $(head -3 "$T/out")"
git rev-parse -q --verify refs/tags/v9.8 >/dev/null && bad "a tag was made despite the rows" || ok
[ ! -e build/release/notes-9.8.md ] && ok || bad "notes written despite the rows"
# just past the limit (no row): the list cut to one row refuses (non-zero exit, no tag, no notes)
head -n 2 $list >$list.new && mv $list.new $list
git commit -qam "test: one row" || bad "commit of the one-row list"
[ "$(python3 flow/unmet/unmet.py rows)" = 1 ] || bad "the one-row list has $(python3 flow/unmet/unmet.py rows) rows"
flow/release/release.sh 9.8 >"$T/out" 2>&1
rc=$?
got=pass
[ $rc -ne 0 ] && got=fail
[ $got = pass ] || { grep -q "refused, reports/unmet.tsv holds 1 unmet" "$T/out" && ! git rev-parse -q --verify refs/tags/v9.8 >/dev/null &&
  [ ! -e build/release/notes-9.8.md ]; } || bad "one-row release: not the refusal, or a tag or notes were made: $(head -2 "$T/out")"
record release_unmet one_row fail $got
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
