#!/usr/bin/env bash
# What CI needs and what it leaves. flow/deps/deps.sh --check names in one line everything missing (a
# Debian package, a tool of the image, the kit, the flow) and passes when nothing is: hermetic, a kit
# tree, a flow tree and a tools table are made here (the made-up name `nokit` stands for what is
# missing), nothing is installed. flow/ci/home_written.sh fails on one entry written into HOME during a
# run, flow/ci/git_clean.sh on one file changed or not ignored in a checkout; each passes on the same
# folder without it, and refuses (status 2, one line) to decide without its input: HOME's listing taken
# at the start, a git checkout. Gates deps_missing, home_written, git_clean, home_input_refused,
# gitclean_input_refused (tests/gates/cases.tsv, runner "ci").
# NOGATE: a test runner; it fails when a case is decided otherwise than it expects.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
REC="python3 tests/gates/record.py ci"
[ -n "${GATES_NORECORD:-}" ] || $REC --start
record() {  # GATE CASE EXPECT GOT
  echo "case $1 $2: expect $3, got $4"
  [ -n "${GATES_NORECORD:-}" ] || $REC "$1" "$2" "$3" "$4" >/dev/null
  [ "$3" = "$4" ] && ok || bad "gate $1 case $2: expected $3, the gate decided $4"
}
decide() {  # GATE CASE EXPECT COMMAND...: status 0 pass, 1 fail, other a refusal (bad)
  local gate=$1 name=$2 expect=$3; shift 3
  "$@" >"$T/out" 2>&1
  local rc=$? got=pass
  [ $rc -ne 0 ] && got=fail
  [ $rc -le 1 ] || bad "$gate $name: status $rc (want 0 or 1): $(cat "$T/out")"
  record "$gate" "$name" "$expect" $got
}
refused() {  # GATE CASE EXPECT PATTERN COMMAND...: fail when refused (status 2, one line matching PATTERN), pass on 0
  local gate=$1 name=$2 expect=$3 pat=$4; shift 4
  "$@" >"$T/out" 2>&1
  local rc=$? got
  if [ $rc -eq 0 ]; then got=pass
  elif [ $rc -eq 2 ] && [ "$(wc -l <"$T/out")" -eq 1 ] && grep -q -- "$pat" "$T/out"; then got=fail
  else bad "$gate $name: status $rc, '$(cat "$T/out")' (want 2 and one line '$pat')"; return; fi
  record "$gate" "$name" "$expect" $got
}
mkdir -p "$T/kit/sky130A/libs.tech" "$T/kit/sky130A/libs.ref/sky130_fd_sc_hd" "$T/flow/platforms/sky130hd" "$T/empty"
printf '# tool\tused for\ntool\tused for\nsh\tthe test\n' >"$T/tools.tsv"
{ cat "$T/tools.tsv"; printf 'nokit\ta tool that is missing\n'; } >"$T/tools_nokit.tsv"
{ cat flow/deps/debian.tsv; printf 'command\tnokit\tnokit\n'; } >"$T/debian_nokit.tsv"
base=(DEPS_TOOLS="$T/tools.tsv" PDK_ROOT="$T/kit" FLOW_HOME="$T/flow")
deps() {  # CASE EXPECT WANT -- env assignments (after the base ones)
  local name=$1 expect=$2 want=$3; shift 3
  env "${base[@]}" "$@" flow/deps/deps.sh --check >"$T/out" 2>&1
  local rc=$? got=pass
  [ $rc -ne 0 ] && got=fail
  if [ $got = fail ]; then
    [ $rc -eq 1 ] || bad "deps $name: status $rc (want 1)"
    [ "$(wc -l <"$T/out")" -eq 1 ] || bad "deps $name: $(wc -l <"$T/out") lines (want one): $(tr '\n' '|' <"$T/out")"
    for w in $want; do grep -q -- "$w" "$T/out" || bad "deps $name: '$w' not named: $(cat "$T/out")"; done
  fi
  record deps_missing "$name" "$expect" $got
}
deps all_present pass ""
deps tool_missing fail "nokit.(tool.of.the.image)" DEPS_TOOLS="$T/tools_nokit.tsv"
deps debian_missing fail "nokit.(Debian.package)" DEPS_DEBIAN="$T/debian_nokit.tsv"
deps kit_missing fail "nokit:.sky130A" PDK_ROOT="$T/empty"
deps kit_unset fail "nokit:.sky130A" PDK_ROOT=
deps flow_missing fail "FLOW_HOME" FLOW_HOME="$T/empty"
deps all_missing fail "nokit.(tool nokit.(Debian nokit:.sky130A FLOW_HOME" DEPS_TOOLS="$T/tools_nokit.tsv" \
  DEPS_DEBIAN="$T/debian_nokit.tsv" PDK_ROOT="$T/empty" FLOW_HOME="$T/empty"
# README's first command on the checkout exactly as cloned: no build/ folder. The tracked files of this
# working tree (a clone of HEAD would miss what is not committed yet) in a fresh folder; make deps there
# installs its own venv (pip's wheels from this checkout's cache) and must pass
fresh=$T/fresh
mkdir -p "$fresh" && git ls-files -z | xargs -0 cp --parents -t "$fresh" 2>/dev/null
if [ -f "$fresh/Makefile" ] && [ ! -e "$fresh/build" ]; then
  decide deps_missing fresh_clone pass env PIP_CACHE_DIR="$ROOT/build/cache/pip" make -C "$fresh" --no-print-directory deps
  [ -x "$fresh/build/venv/bin/python3" ] && ok || bad "make deps in a fresh copy: no build/venv"
else
  bad "fresh copy: tracked files not copied or build/ already there"
fi
env "${base[@]}" flow/deps/deps.sh --nokit >"$T/out" 2>&1
[ $? -eq 2 ] && ok || bad "deps.sh --nokit: not refused with status 2"

mkdir -p "$T/home" && : >"$T/home/.profile" && ls -A "$T/home" >"$T/before"
decide home_written none_written pass flow/ci/home_written.sh "$T/home" "$T/before"
# the listing taken at the start (.ci/run: CI_HOME_BEFORE) missing, or never named: refused
refused home_input_refused listing_present pass "" flow/ci/home_written.sh "$T/home" "$T/before"
refused home_input_refused listing_missing fail "^home: usage: .*no folder '$T/home' or listing '$T/nolist'" \
  flow/ci/home_written.sh "$T/home" "$T/nolist"
refused home_input_refused listing_unnamed fail "^home: usage: .*no folder '$T/home' or listing ''" flow/ci/home_written.sh "$T/home" ""
: >"$T/home/.nokitrc"
decide home_written one_written fail flow/ci/home_written.sh "$T/home" "$T/before"

g=$T/repo
git init -q "$g" && printf 'build/\n' >"$g/.gitignore" && printf 'a\n' >"$g/a.txt" &&
  git -C "$g" add -A && git -C "$g" -c user.name=t -c user.email=t@t commit -qm t || bad "git: no test repository"
mkdir -p "$g/build" && : >"$g/build/out.log"
decide git_clean ignored_only pass flow/ci/git_clean.sh "$g"
refused gitclean_input_refused checkout pass "" flow/ci/git_clean.sh "$g"
refused gitclean_input_refused not_a_checkout fail "^gitclean: $T/home is not a git checkout" flow/ci/git_clean.sh "$T/home"
: >"$g/new.txt"
decide git_clean one_untracked fail flow/ci/git_clean.sh "$g"
rm "$g/new.txt" && printf 'b\n' >>"$g/a.txt"
decide git_clean one_changed fail flow/ci/git_clean.sh "$g"
# CI's end prints the unmet list and takes its status: a copy of the files flow/ci/finish.sh reads, every
# stage recorded ok, with the committed list (must pass) and with a copy of it whose one row has a field
# cut off (a deliberate test bug: unmet.py print refuses it, must fail)
fin=$T/finish
mkdir -p "$fin/flow/ci" "$fin/flow/unmet" "$fin/reports" "$fin/build/ci" &&
  cp flow/ci/finish.sh flow/ci/summary.py flow/ci/stage.py flow/ci/stages.tsv "$fin/flow/ci/" &&
  cp flow/unmet/unmet.py "$fin/flow/unmet/" && cp reports/unmet.tsv "$fin/reports/" || bad "finish: no copy"
for s in $(awk -F'\t' '!/^#/ && NF {print $1}' flow/ci/stages.tsv); do printf '%s\tok\t1\t1\tunit\t1\n' "$s" >"$fin/build/ci/$s.tsv"; done
decide ci_unmet_print list_as_committed pass "$fin/flow/ci/finish.sh" 0 1
awk -F'\t' -v OFS='\t' 'NR == 2 { NF = 5 } { print }' reports/unmet.tsv >"$fin/reports/unmet.tsv"
decide ci_unmet_print list_row_cut fail "$fin/flow/ci/finish.sh" 0 1
grep -q "row 2: every one of the 6 columns must be filled" "$T/out" && ok || bad "finish: list_row_cut not named: $(tail -1 "$T/out")"
echo "ci_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
