#!/usr/bin/env bash
# nokit: with PDK_ROOT pointing at an empty folder (and with no PDK_ROOT), every test that needs
# the kit prints `nokit: NAME` and fails; the tests that need no kit (unit, command line, release
# gate) pass. Usage: tests/nokit_test.sh [BUILD_DIR]   (default build)
# Gate nokit (flow/needkit.sh; tests/gates/cases.tsv, runner "nokit"): a kit tree
# made here with libs.tech and libs.ref/sky130_fd_sc_hd passes, the same without either fails;
# each kit test above, with PDK_ROOT empty and unset, fails with `nokit: NAME`. The tests run again
# here without the kit do not record their cases (GATES_NORECORD): their own ctest runs do.
# NOGATE: a test runner; it fails when a case is decided otherwise than it expects.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
B=$(cd "${1:-$ROOT/build}" && pwd)
cd "$ROOT"
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
mkdir -p "$T/empty"
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
# a nested make must not inherit the caller's job server: one target at a time, the kit check first
M="env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 --no-print-directory"
# NAME|COMMAND: each needs the kit
cases=(
  "check|$M -f flow/checks.mk check"
  "extract|$M -f flow/extract.mk extract"
  "lib-ci|$M -f flow/lib.mk lib-ci"
  "corners|$M -f flow/lib.mk corners"
  "simcheck|$M -f flow/timing.mk simcheck"
  "datasheets|$M -f flow/timing.mk datasheets"
  "lefcheck|$M -f flow/damage.mk lefcheck"
  "kitxor|$M -f flow/damage.mk kitxor"
  "block|$M -f flow/block.mk block"
  "set-test|$M set-test"
  "lib_test|tests/lib_test.sh"
  "damage|tests/damage/run.sh build/cells $T/damage"
  "kitxor_selftest|tests/damage/kitxor_selftest.sh $T/kitxor"
  "set_test|tests/set_test.sh $B/mazebufgen"
  "kit_sites|tests/kit_sites_test.sh"
  "models|$M -B models"
  "models_test|python3 tests/models_test.py $T/models"
  "abut|$M -f flow/abut.mk abut"
  "abut_test|tests/damage/abut_test.sh build/cells $T/abut"
  "verify-lib|$M -f flow/verify.mk verify-lib"
  "verify_lib_test|tests/verify_lib_test.sh"
  "verify-figures|$M -f flow/verify_figures.mk verify-figures"
  "verify_figures_test|tests/verify_figures_test.sh"
  "check-gates|$M -f flow/checks.mk check-gates"
  "lefcheck-test|$M -f flow/damage.mk lefcheck-test"
  "block-gates|$M -f flow/block.mk block-gates"
  "anycell_test|tests/anycell_test.sh $B/mazebufgen"
  "user-lib|$M -f flow/cells.mk user-lib CELLS=pst_inv_3 OUT=build/nokit-user"
  "verify-figures-list|$M -f flow/verify_figures.mk verify-figures-list CELLS=pst_inv_3 OUT=build/nokit-user"
  "figures_limit_test|tests/figures_limit_test.sh"
  "cannotrun|python3 tests/cannotrun_test.py"
  "lvs-cases|$M -f flow/lvs_cases.mk lvs-cases"
  "simcheck_test|tests/simcheck_test.sh"
  "runfolder_verify_test|tests/runfolder_verify_test.sh $B/mazebufgen"
  "runfolder_timing_test|tests/runfolder_timing_test.sh"
  "garbled_layout|python3 tests/garbled_layout_test.py"
)
[ -n "${GATES_NORECORD:-}" ] || python3 "$ROOT/tests/gates/record.py" nokit --start
results=()  # "gate<TAB>case<TAB>expect<TAB>got", recorded at the end in one process
record() {  # GATE CASE EXPECT GOT
  echo "case $1 $2: expect $3, got $4"
  results+=("$1"$'\t'"$2"$'\t'"$3"$'\t'"$4")
  [ "$3" = "$4" ] && ok || bad "gate $1 case $2: expected $3, the gate decided $4"
}
# the flag itself: a kit tree as needkit.sh reads it, then the smallest changes that must raise it
mkdir -p "$T/kit/sky130A/libs.tech" "$T/kit/sky130A/libs.ref/sky130_fd_sc_hd"
needkit() {  # CASE EXPECT -- env args
  local name=$1 expect=$2; shift 2
  env "$@" sh flow/needkit.sh nokit_case >"$T/out" 2>&1
  local rc=$? got=pass
  [ $rc -ne 0 ] && got=fail
  [ $got = pass ] || grep -q "^nokit: nokit_case" "$T/out" || bad "needkit $name: status $rc without the nokit line"
  record nokit "$name" "$expect" $got
}
needkit kit_tree pass PDK_ROOT="$T/kit"
rmdir "$T/kit/sky130A/libs.ref/sky130_fd_sc_hd"
needkit no_sky130_fd_sc_hd fail PDK_ROOT="$T/kit"
mkdir "$T/kit/sky130A/libs.ref/sky130_fd_sc_hd" && rmdir "$T/kit/sky130A/libs.tech"
needkit no_libs_tech fail PDK_ROOT="$T/kit"
needkit pdk_root_blank fail PDK_ROOT=
needkit pdk_root_unset fail -u PDK_ROOT
for kit in "$T/empty" ""; do
  for c in "${cases[@]}"; do
    name=${c%%|*} cmd=${c#*|}
    if [ -n "$kit" ]; then env PDK_ROOT="$kit" $cmd >"$T/out" 2>&1; else env -u PDK_ROOT $cmd >"$T/out" 2>&1; fi
    rc=$?
    got=pass
    [ $rc -ne 0 ] && grep -q "^nokit: $name" "$T/out" && got=fail
    [ $got = fail ] || echo "PDK_ROOT='$kit' $name: status $rc, $(grep -m1 . "$T/out")"
    record nokit "${name}_$([ -n "$kit" ] && echo empty || echo unset)" fail $got
  done
done
# the tests that need no kit pass without it
outer=${GATES_NORECORD:-}
export GATES_NORECORD=1
env PDK_ROOT="$T/empty" "$B/unit_tests" >"$T/out" 2>&1 && ok || bad "unit tests without the kit: $(tail -2 "$T/out")"
env PDK_ROOT="$T/empty" tests/cli_test.sh "$B/mazebufgen" >"$T/out" 2>&1 && ok || bad "cli_test without the kit: $(tail -2 "$T/out")"
env -u PDK_ROOT tests/release_test.sh >"$T/out" 2>&1 && ok || bad "release_test without the kit: $(tail -2 "$T/out")"
[ -n "$outer" ] || printf '%s\n' "${results[@]}" | python3 -c '
import sys
sys.path.insert(0, sys.argv[1])
import record
for l in sys.stdin.read().splitlines():
    record.case("nokit", *l.split("\t"))
' "$ROOT/tests/gates" || bad "recording the nokit cases"
echo "nokit_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
