#!/usr/bin/env bash
# Damaged copies of the committed Liberty files must fail the independent check (verify/),
# and the cases at each gate's limit must decide as expected (tests/verify_lib_gates.py).
# NOGATE: a case runner: it fails when a case decides other than expected; the gates are in verify/check.py.
# Each case (tests/damage/liberty_damage.py --list) changes one entry of one cell, or of the header, of a copy made
# at run time from lib/ (written by tests/verify_lib_gates.py, its first line naming the deliberate fault) the way a real mistake would (a factor of 2, a swapped edge, a flipped timing_sense,
# min for max, a swapped leakage state...). The copy must fail, and fail on that entry type. The
# undamaged files must pass. At tt every case runs on one cell per family (swaps, sense and leakage
# on every cell with tables); at ss and ff the swaps run on the cells CI measures there.
# Measurements: make -f flow/verify.mk verify-meas (made here if missing). Prints one line per case
# and "N passed, N failed"; exit 1 on a failure.
set -u
"$(dirname "$0")/../flow/needkit.sh" verify_lib_test || exit 1
cd "$(dirname "$0")/.."
V=${VDIR:-build/verify}
LIBDIR=${LIBDIR:-lib}
# under CI's make graph (a job server in MAKEFLAGS) the make takes the graph's slots; alone, VERIFY_J
case " ${MAKEFLAGS:-} " in *jobserver-auth*) JOBS= ;; *) JOBS=-j${VERIFY_J:-2} ;; esac
make --no-print-directory -f flow/verify.mk $JOBS VDIR="$V" verify-meas >/dev/null ||
    { echo "FAIL measurements (make -f flow/verify.mk verify-meas)"; echo "0 passed, 1 failed"; exit 1; }
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }

make --no-print-directory -s -f flow/verify.mk verify-list >"$T/list"
corner_cells() {   # the cells measured at corner $1 (verify/ci.tsv, as flow/verify.mk reads it)
    awk -v k="$1" '$1 == k {print $2}' "$T/list"
}
jsons() { corner_cells "$1" | sed "s|^|$V/$1/|; s|\$|.json|"; }
check() {   # LIB CORNER -> status of verify/check.py on the measurements of that corner
    python3 verify/check.py --lib "$1" --lef "$LIBDIR/mazebufgen.lef" --corner "$2" $(jsons "$2") >"$T/out" 2>&1
}
for k in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
    if check "$LIBDIR/mazebufgen__$k.lib" "$k"; then ok "undamaged $k: $(tail -n 1 "$T/out")"
    else bad "undamaged $k: $(grep -m 1 FAIL "$T/out")"; fi
done

# every damaged copy of tests/damage/liberty_damage.py and every case at a gate's limit
# (tests/cases/verifylib/limits.tsv), in one Python process through verify/check.py's main, each
# recorded with tests/gates/record.py (runner verifylib, started here; the bench cases below add to it)
python3 tests/verify_lib_gates.py run --vdir "$V" --libdir "$LIBDIR" >"$T/gates" 2>&1
st=$?
cat "$T/gates"
pass=$((pass + $(grep -c '^PASS ' "$T/gates")))
fail=$((fail + $(grep -c '^FAIL ' "$T/gates")))
[ "$st" -eq 0 ] || [ "$fail" -gt 0 ] || { echo "FAIL verify_lib_gates.py exited $st"; fail=$((fail + 1)); }

# the bench itself: a broken netlist must never give a measurement that passes (the cases of
# tests/cases/char renamed to classic_inv_1, so that the committed Liberty describes them)
tt=tt_025C_1v80
bench_case() {   # NAME NETLIST PATTERN [GATE CASE]: bench + check of classic_inv_1 on NETLIST must
    # fail with PATTERN; with GATE CASE the outcome is recorded (tests/gates/record.py, runner verifylib)
    local name=$1 net=$2 pat=$3 gate=${4:-} case=${5:-} got=pass
    rm -f "$T/b.json"
    python3 verify/bench.py --lib "$LIBDIR/mazebufgen__$tt.lib" --cell classic_inv_1 --corner $tt \
        --netlist "$net" --out "$T/b.json" --work "$T/bw" >"$T/out" 2>&1 &&
      python3 verify/check.py --lib "$LIBDIR/mazebufgen__$tt.lib" --lef "$LIBDIR/mazebufgen.lef" \
        --corner $tt "$T/b.json" >>"$T/out" 2>&1
    if [ $? -eq 0 ]; then bad "bench $name: passes"
    elif grep -q -- "$pat" "$T/out"; then got=fail; ok "bench $name: $(grep -m 1 -- "$pat" "$T/out" | cut -c1-150)"
    else bad "bench $name: fails without '$pat': $(grep -m 1 FAIL "$T/out")"; fi
    [ -z "$gate" ] || python3 tests/gates/record.py verifylib "$gate" "$case" fail $got >/dev/null
}
# a missing netlist: a case of verify_input_refused (the bench fails naming it; its intact inputs pass
# in tests/runfolder_verify_test.sh); a transient that cannot converge is no limit: NOGATE, not recorded
# GATE: verify_input_refused (judged by bench_case: the run fails with the line naming the netlist)
bench_case "missing netlist" "$T/none.spice" "missing netlist $T/none.spice" verify_input_refused netlist_missing
for c in t_noswitch t_nonconv; do
    sed "s/^\.subckt $c /.subckt classic_inv_1 /" "tests/cases/char/$c.spice" >"$T/$c.spice"
done
bench_case "output behind 1 Gohm" "$T/t_noswitch.spice" "timing_sense classic_inv_1 A->Y: output never switches" \
    verify_timing_sense bench_noswitch/classic_inv_1/tt
bench_case "non-converging" "$T/t_nonconv.spice" "Timestep too small"

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
