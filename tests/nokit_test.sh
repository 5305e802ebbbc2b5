#!/usr/bin/env bash
# nokit: with PDK_ROOT pointing at an empty folder (and with no PDK_ROOT), every test that needs
# the kit prints `nokit: NAME` and fails; the tests that need no kit (unit, command line, release
# gate) pass. Usage: tests/nokit_test.sh [BUILD_DIR]   (default build)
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
  "simcheck|$M -f flow/sim.mk simcheck"
  "datasheets|$M -f flow/sim.mk datasheets"
  "lefcheck|$M -f flow/damage.mk lefcheck"
  "kitxor|$M -f flow/damage.mk kitxor"
  "block|$M -f flow/block.mk block"
  "set-test|$M set-test"
  "lib_test|tests/lib_test.sh"
  "damage|tests/damage/run.sh build/cells $T/damage"
  "kitxor_selftest|tests/damage/kitxor_selftest.sh $T/kitxor"
  "set_test|tests/set_test.sh $B/mazebufgen"
  "kit_sites|tests/kit_sites_test.sh"
  "abut|$M -f flow/abut.mk abut"
  "abut_test|tests/damage/abut_test.sh build/cells $T/abut"
  "verify-lib|$M -f flow/verify.mk verify-lib"
  "verify_lib_test|tests/verify_lib_test.sh"
  "verify-figures|$M -f flow/verify_figures.mk verify-figures"
  "verify_figures_test|tests/verify_figures_test.sh"
)
for kit in "$T/empty" ""; do
  for c in "${cases[@]}"; do
    name=${c%%|*} cmd=${c#*|}
    if [ -n "$kit" ]; then env PDK_ROOT="$kit" $cmd >"$T/out" 2>&1; else env -u PDK_ROOT $cmd >"$T/out" 2>&1; fi
    rc=$?
    if [ $rc -ne 0 ] && grep -q "^nokit: $name" "$T/out"; then ok
    else bad "PDK_ROOT='$kit' $name: status $rc, $(grep -m1 . "$T/out")"; fi
  done
done
# the tests that need no kit pass without it
env PDK_ROOT="$T/empty" "$B/unit_tests" >"$T/out" 2>&1 && ok || bad "unit tests without the kit: $(tail -2 "$T/out")"
env PDK_ROOT="$T/empty" tests/cli_test.sh "$B/mazebufgen" >"$T/out" 2>&1 && ok || bad "cli_test without the kit: $(tail -2 "$T/out")"
env -u PDK_ROOT tests/release_test.sh >"$T/out" 2>&1 && ok || bad "release_test without the kit: $(tail -2 "$T/out")"
echo "nokit_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
