#!/usr/bin/env bash
# Damaged copies of the committed Liberty files must fail the independent check (verify/, issue 23).
# Each case (verify/damage.py --list) changes one entry of one cell, or of the header, of a copy made
# at run time from lib/ (in memory: verify/check.py --damage) the way a real mistake would (a factor of 2, a swapped edge, a flipped timing_sense,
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
make --no-print-directory -f flow/verify.mk -j"${VERIFY_J:-2}" VDIR="$V" verify-meas >/dev/null ||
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
REPS="classic_inv_1 st_inv_2 pst_inv_4 fold_inv_8 pst_buf_16 pst_clkbuf_4"
for k in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
    if check "$LIBDIR/mazebufgen__$k.lib" "$k"; then ok "undamaged $k: $(tail -n 1 "$T/out")"
    else bad "undamaged $k: $(grep -m 1 FAIL "$T/out")"; fi
done

# the bench itself: a broken netlist must never give a measurement that passes (the cases of
# tests/cases/char renamed to classic_inv_1, so that the committed Liberty describes them)
tt=tt_025C_1v80
bench_case() {   # NAME NETLIST PATTERN: bench + check of classic_inv_1 on NETLIST must fail with PATTERN
    local name=$1 net=$2 pat=$3
    rm -f "$T/b.json"
    python3 verify/bench.py --lib "$LIBDIR/mazebufgen__$tt.lib" --cell classic_inv_1 --corner $tt \
        --netlist "$net" --out "$T/b.json" --work "$T/bw" >"$T/out" 2>&1 &&
      python3 verify/check.py --lib "$LIBDIR/mazebufgen__$tt.lib" --lef "$LIBDIR/mazebufgen.lef" \
        --corner $tt "$T/b.json" >>"$T/out" 2>&1
    if [ $? -eq 0 ]; then bad "bench $name: passes"; return; fi
    grep -q -- "$pat" "$T/out" && ok "bench $name: $(grep -m 1 -- "$pat" "$T/out" | cut -c1-150)" ||
        bad "bench $name: fails without '$pat': $(grep -m 1 FAIL "$T/out")"
}
bench_case "missing netlist" "$T/none.spice" "missing netlist"
for c in t_noswitch t_nonconv; do
    sed "s/^\.subckt $c /.subckt classic_inv_1 /" "tests/cases/char/$c.spice" >"$T/$c.spice"
done
bench_case "output behind 1 Gohm" "$T/t_noswitch.spice" "output never switches"
bench_case "non-converging" "$T/t_nonconv.spice" "Timestep too small"

run_case() {   # CASE ENTRY CELL CORNER: the copy is damaged in memory by verify/damage.py CASE
    local case=$1 entry=$2 cell=$3 k=$4 name="$1 $3 $4" st hit
    python3 verify/check.py --lib "$LIBDIR/mazebufgen__$k.lib" --lef "$LIBDIR/mazebufgen.lef" \
        --corner "$k" --damage "$case" "$cell" $(jsons "$k") >"$T/out" 2>&1
    st=$?
    case $st in
        0) bad "$name: the damaged copy passes"; return ;;
        1) ;;
        *) bad "$name: no damaged copy: $(tail -n 1 "$T/out")"; return ;;
    esac
    hit=$(grep -m 1 "^VERIFY $k $entry .*FAIL$" "$T/out")
    [ -n "$hit" ] || { bad "$name: fails, but not on $entry: $(grep -m 1 FAIL "$T/out")"; return; }
    ok "$name: ${hit#VERIFY $k }"
}

all_tt=$(corner_cells $tt)
while read -r case entry scope; do
    case $scope in
        reps) cells=$REPS ;;
        reps+tie) cells="$REPS tie_1" ;;
        tie) cells=tie_1 ;;
        header) cells=- ;;
        arcs) cells=$(echo "$all_tt" | grep -v '^tie_') ;;
    esac
    for c in $cells; do run_case "$case" "$entry" "$c" $tt; done
    if [ "$scope" = arcs ]; then      # the swaps at the other corners too
        for k in ss_100C_1v60 ff_n40C_1v95; do
            for c in $(corner_cells $k | grep -v '^tie_'); do run_case "$case" "$entry" "$c" $k; done
        done
    fi
done < <(python3 verify/damage.py --list)
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
