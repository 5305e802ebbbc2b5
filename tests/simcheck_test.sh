#!/usr/bin/env bash
# simcheck's gates on planted faults and at their limits, after `make -f flow/timing.mk simcheck`:
# 1. tests/damage/simcheck_damage.py writes damaged copies of classic_inv_2's netlist and Verilog model
#    (deliberate test bugs: every pfet removed; pfets turned into always-on nfets, VDD - Vt; the model a
#    buffer) and the intact copy, and puts each through the unchanged timing/simcheck.py at tt: each
#    damaged copy must FAIL, the intact one PASS;
# 2. tests/cases/simset/sim_cases.py: copies of CI's simcheck logs with one level 1.1 x tol past and
#    0.9 x tol inside each limit and one output state flipped, and the damaged copies' own logs, decided
#    by simcheck.py --log; recorded in build/gates/results/simcheck.tsv.
# Usage: tests/simcheck_test.sh [SIMDIR] [CELLDIR] [EXTDIR]   (build/sim build/cells build/extract)
# NOGATE: a case runner; the decisions are timing/simcheck.py's (its GATE markers)
set -u
"$(dirname "$0")/../flow/needkit.sh" simcheck_test || exit 1
cd "$(dirname "$0")/.." || exit 1
SIMDIR=${1:-build/sim} CELLDIR=${2:-build/cells} EXTDIR=${3:-build/extract}
OUT=build/gates/simcheck_damage
rm -rf "$OUT" && mkdir -p "$OUT" || exit 1
fail=0
for c in intact no_pullup nfet_pullup wrong_model; do
  ( python3 tests/damage/simcheck_damage.py tt $c --cells "$CELLDIR" --ext "$EXTDIR" --out "$OUT" >"$OUT/$c.txt" 2>&1
    echo $? >"$OUT/$c.rc" ) &
done
wait
for c in intact no_pullup nfet_pullup wrong_model; do
  cat "$OUT/$c.txt"
  [ "$(cat "$OUT/$c.rc")" = 0 ] || { echo "FAIL simcheck_damage $c (see $OUT/$c.txt)"; fail=1; }
done
python3 tests/cases/simset/sim_cases.py --check "$SIMDIR/check" --damaged "$OUT" --cells "$CELLDIR" --ext "$EXTDIR" \
  --out build/gates/simset/sim || fail=1
[ $fail -eq 0 ] && echo "simcheck_test: PASS" || echo "simcheck_test: FAIL"
exit $fail
