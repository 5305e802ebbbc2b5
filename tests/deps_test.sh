#!/usr/bin/env bash
# flow/deps: deps.sh --check names in one line everything missing (a Debian package, a tool of the
# image, the kit, the flow) and passes when nothing is. Hermetic: a kit tree, a flow tree and a tools
# table are made here (the made-up name `nokit` stands for what is missing); nothing is installed.
# Gate deps_missing (tests/gates/cases.tsv, runner "deps").
# NOGATE: a test runner; it fails when a case is decided otherwise than it expects.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
REC="python3 tests/gates/record.py deps"
[ -n "${GATES_NORECORD:-}" ] || $REC --start
record() {  # GATE CASE EXPECT GOT
  echo "case $1 $2: expect $3, got $4"
  [ -n "${GATES_NORECORD:-}" ] || $REC "$1" "$2" "$3" "$4" >/dev/null
  [ "$3" = "$4" ] && ok || bad "gate $1 case $2: expected $3, the gate decided $4"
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
env "${base[@]}" flow/deps/deps.sh --nokit >"$T/out" 2>&1
[ $? -eq 2 ] && ok || bad "deps.sh --nokit: not refused with status 2"

echo "deps_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
