#!/usr/bin/env bash
# Abutment matrix damage test: copies of generated cells with their lvtn band just past
# the limit, a poly end at and past poly.2 from the VGND edge, or a cut in a cell's interior
# (tests/cases/abut/damage.tsv, made from CELLDIR's .mag by tests/damage/abut_damage.py) must fail
# a small unit matrix (make -f flow/abut.mk abut, the CI matrix; the case's kinds of
# flow/abut/positions.tsv) with the expected rule on the expected kind of pair; the undamaged
# copies must pass the matrix of every kind, and a poly end at poly.2 the kinds where it meets a
# neighbour. Every case also runs the full matrix (abut-full) and flow/abut/compare.py (one
# COMPARE line per case: a placement the full matrix fails must fail the unit matrix), and an
# interior case runs flow/check_cell.sh on the damaged cell, which must fail DRC.
# Also the unit matrix's own gates: units.py with a reach table lacking a layer must fail, and the
# comparison must fail a unit result that misses one placement the full matrix fails; and its inputs
# missing (a cell GDS without prBoundary, a shard's check output, a matrix's results) must be refused.
# Also each rule of flow/klayout/implants.py on shapes at and just past its value
# (tests/cases/abut/implant_shapes.py). CELLDIR is only read; everything goes under OUT.
# Usage: tests/damage/abut_test.sh [CELLDIR] [OUT]     (default build/cells build/abut/test)
# Every case is a case of a gate of tests/gates (damage.tsv's gate column; implants_<rule> for the
# shapes) and its decision is recorded (tests/gates/record.py abut).
# Prints one line per case and "N passed, N failed"; exits 1 on any failed case.
set -uo pipefail
# NOGATE: the case runner of abut_*/implants_* (the gates are in flow/abut/report.py, implants.py)
"$(dirname "$0")/../../flow/needkit.sh" abut_test || exit 1
root=$(cd "$(dirname "$0")/../.." && pwd)
celldir=${1:-build/cells}
out=${2:-build/abut/test}
data=$root/tests/cases/abut/damage.tsv
J=${ABUT_J:-2}
# under CI's make graph (a job server in MAKEFLAGS) the makes below take the graph's slots; alone, J
case " ${MAKEFLAGS:-} " in *jobserver-auth*) JOBS= ;; *) JOBS=-j$J ;; esac
pass=0 fail=0
ok()  { pass=$((pass + 1)); echo "PASS $*"; }
bad() { fail=$((fail + 1)); echo "FAIL $*"; }
rec() { python3 "$root/tests/gates/record.py" abut "$@" >/dev/null; }   # GATE CASE EXPECT GOT
rec --start || exit 1

rm -rf "$out" && mkdir -p "$out"
out=$(cd "$out" && pwd)
cells=$(awk -F'\t' '$1 == "cells" {print $3}' "$data" | tr ',' ' ')
[ -n "$cells" ] || { echo "abut_test: no cells row in $data"; exit 1; }

# implants.py on its own shapes
shapes=$out/implant_shapes.gds
if python3 "$root/tests/cases/abut/implant_shapes.py" "$shapes" >"$out/implant_shapes.txt"; then
    while read -r top expect gate; do
        r=$(python3 "$root/flow/klayout/implants.py" "$shapes" "$top" "$out/$top.lyrdb" </dev/null 2>&1)
        got=fail; echo "$r" | grep -q "^IMPLANTS $top: PASS" && got=pass
        if [ "$expect" = PASS ]; then
            rec "$gate" "$top" pass $got && ok "implants $top: clean at the rule's value" \
                || bad "implants $top: expected clean, got: $(echo "$r" | tr '\n' ' ')"
        else
            # a failure must name the rule of the case (another rule failing would prove nothing:
            # such a case is not recorded, so the completeness test misses it too)
            if [ $got = fail ] && ! echo "$r" | grep -q "^  [0-9]* $expect:"; then
                bad "implants $top: failed, but not on $expect: $(echo "$r" | tr '\n' ' ')"
                continue
            fi
            rec "$gate" "$top" fail $got && ok "implants $top: $expect caught" \
                || bad "implants $top: expected $expect, got: $(echo "$r" | tr '\n' ' ')"
        fi
    done <"$out/implant_shapes.txt"
else
    bad "implant_shapes.py failed"
fi

# the damage cases, each a small matrix of its own
while IFS=$'\t' read -r name gates damaged damage kinds expect cellcheck what; do
    case $name in '#'*|''|cells) continue;; esac
    d=$out/$name
    mkdir -p "$d/cells"
    made=1
    for c in $cells; do
        [ -f "$celldir/$c.mag" ] || { bad "$name: missing $celldir/$c.mag"; made=0; break; }
        if [[ ",$damaged," == *",$c,"* ]]; then
            # shellcheck disable=SC2086  # the damage column is a list of arguments
            python3 "$root/tests/damage/abut_damage.py" "$celldir/$c.mag" "$d/cells/$c.mag" $damage \
                >>"$d/damage.txt" 2>&1 || { bad "$name: $(tail -n 1 "$d/damage.txt")"; made=0; break; }
        else
            cp "$celldir/$c.mag" "$d/cells/"
        fi
    done
    [ $made = 1 ] || continue
    [ "$kinds" = - ] && kinds=
    make --no-print-directory -f "$root/flow/abut.mk" $JOBS abut CELLDIR="$d/cells" ABUTDIR="$d/m" \
        ABUT_SHARDS=2 ABUT_KINDS="$kinds" </dev/null >"$d/log" 2>&1
    rc=$?
    summary=$(grep '^ABUT: ' "$d/log" | tail -n 1)
    # the full matrix of the same case, and the comparison (gate abut_unit_vs_full)
    make --no-print-directory -f "$root/flow/abut.mk" $JOBS abut-full CELLDIR="$d/cells" ABUTFULLDIR="$d/full" \
        ABUT_SHARDS=2 ABUT_KINDS="$kinds" </dev/null >"$d/full.log" 2>&1
    cmp=$(python3 "$root/flow/abut/compare.py" "$d/full" "$d/m" "$name" 2>&1)
    got=fail; echo "$cmp" | grep -q "^ABUT_COMPARE $name: \(AGREE\|DIFFER\)" && got=pass
    echo "$cmp" >"$d/compare.txt"
    line=$(echo "$cmp" | tail -n 1)
    rec abut_unit_vs_full "cmp_$name" pass $got && ok "COMPARE $name: full: $(grep '^ABUT: ' "$d/full.log" | tail -n 1 | sed "s| (all: .*||"); ${line#ABUT_COMPARE }" \
        || bad "COMPARE $name: $line (see $d/compare.txt)"
    if [ "$cellcheck" = FAIL ]; then
        for c in ${damaged//,/ }; do
            for e in cdl sym v lef; do [ -f "$celldir/$c.$e" ] && cp "$celldir/$c.$e" "$d/cells/"; done
            "$root/flow/check_cell.sh" "$c" "$d/cells" "$d/check_$c" >"$d/check_$c.log" 2>&1
            if grep -q '^\(MAGIC\|KLAYOUT\)_DRC .* FAIL' "$d/check_$c.log"; then
                ok "$name: flow/check_cell.sh $c fails DRC: $(grep -c '^\(MAGIC\|KLAYOUT\)_DRC .* FAIL' "$d/check_$c.log") DRC steps"
            else
                bad "$name: flow/check_cell.sh $c passes DRC on the damaged copy (see $d/check_$c.log)"
            fi
        done
    fi
    if [ "$expect" = PASS ]; then
        got=fail; [ $rc -eq 0 ] && [[ $summary == "ABUT: PASS"* ]] && got=pass
        r=0; for g in ${gates//,/ }; do rec "$g" "$name" pass $got || r=1; done
        [ $r = 0 ] && ok "$name ($what): $summary" \
            || bad "$name ($what): expected to pass, got rc=$rc ${summary:-no summary} (see $d/log)"
        continue
    fi
    rules=${expect%@*} kinds=${expect#*@}
    # failing pairs of the expected kinds that show one of the expected rules
    hits=$(awk -F'\t' -v kinds=",$kinds," -v rules="$rules" '
        BEGIN { n = split(rules, r, "|") }
        index(kinds, "," $1 ",") { for (i = 1; i <= n; i++) if (index($3, r[i] " x")) { c[$1]++; break } }
        END { for (k in c) printf "%s %d pairs, ", k, c[k] }' "$d/m/failures.tsv" 2>/dev/null)
    # a failure must show the expected rule on the expected kind of pair; one that does not (or
    # a matrix that did not run) is not recorded, so the completeness test misses the case too
    got=pass; [ $rc -eq 0 ] && [[ $summary == "ABUT: PASS"* ]] || got=fail
    if [ $got = fail ] && { [[ $summary != "ABUT: FAIL"* ]] || [ -z "$hits" ]; }; then
        bad "$name ($what): failed, but not with $rules on $kinds: rc=$rc ${summary:-no summary}; ${hits:-none of those} (see $d/log)"
        continue
    fi
    r=0; for g in ${gates//,/ }; do rec "$g" "$name" fail $got || r=1; done
    if [ $r = 0 ]; then
        ok "$name ($what): caught, $rules on ${hits%, }"
    else
        bad "$name ($what): expected $rules on $kinds, got rc=$rc ${summary:-no summary}; ${hits:-none of those} (see $d/log)"
    fi
done <"$data"

# the unit matrix's own gates, on the control case's outputs
c=$out/control
if [ -f "$c/m/placements.tsv" ] && [ -f "$c/full/failing.tsv" ]; then
    # a reach table without one layer's row: units.py cannot decide and must fail. The unchanged
    # units.py runs from a copy of flow/abut/ whose reach.tsv lacks met1's row (a deliberate test bug,
    # said in the copy's first line)
    rm -rf "$out/abut_no_met1" && cp -r "$root/flow/abut" "$out/abut_no_met1" &&
        { echo "# a deliberate test bug: flow/abut/reach.tsv without its met1 (68/20) row"
          grep -v '^68/20	' "$root/flow/abut/reach.tsv"; } >"$out/abut_no_met1/reach.tsv"
    for t in reach_all:"$root/flow/abut":pass reach_no_met1:"$out/abut_no_met1":fail; do
        IFS=: read -r case dir expect <<<"$t"
        r=$(python3 "$dir/units.py" --kinds lr "$out/$case" 1 "$c"/m/gds/*.gds 2>&1)
        got=fail; echo "$r" | grep -q '^ABUT_UNITS: PASS' && got=pass
        rec abut_units_reach "$case" $expect $got && ok "units.py $case: $(echo "$r" | tail -n 1)" \
            || bad "units.py $case: expected $expect, got: $(echo "$r" | tail -n 1)"
    done
    # a met1 square of 1.5 um in a copy of the first cell's GDS must fail units.py, one grid step
    # narrower (1.495 um) pass
    first=$(ls "$c"/m/gds/*.gds | head -n 1)
    for t in met1_square_1.500:1500:fail met1_square_1.495:1495:pass; do
        IFS=: read -r case side expect <<<"$t"
        mkdir -p "$out/$case/gds"
        for g in "$c"/m/gds/*.gds; do cp "$g" "$out/$case/gds/"; done
        python3 - "$first" "$out/$case/gds/$(basename "$first")" "$side" <<'PY'
import sys
import klayout.db as db
src, dst, side = sys.argv[1], sys.argv[2], int(sys.argv[3])
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
top.shapes(ly.layer(68, 20)).insert(db.Box(0, 1500, side, 1500 + side))   # over the bottom rail's edge
ly.write(dst)
PY
        r=$(python3 "$root/flow/abut/units.py" --kinds lr "$out/$case/m" 1 "$out/$case"/gds/*.gds 2>&1)
        got=fail; echo "$r" | grep -q '^ABUT_UNITS: PASS' && got=pass
        rec abut_units_wide_met1 "$case" $expect $got && ok "units.py $case: $(echo "$r" | tail -n 1)" \
            || bad "units.py $case: expected $expect, got: $(echo "$r" | tail -n 1)"
    done
    # one placement only the full matrix fails (a row of edge's full result) must fail the comparison
    # (cmp_control above is the same comparison with none)
    mkdir -p "$out/missed_one"
    cp "$c/full/failures.tsv" "$out/missed_one/"
    { cat "$c/full/failing.tsv"; grep -v '^#' "$out/edge/full/failing.tsv" 2>/dev/null | head -n 1; } >"$out/missed_one/failing.tsv"
    for t in cmp_missed_one:"$out/missed_one":fail; do
        IFS=: read -r case full expect <<<"$t"
        r=$(python3 "$root/flow/abut/compare.py" "$full" "$c/m" "$case" 2>&1)
        got=fail; echo "$r" | grep -q "^ABUT_COMPARE $case: \(AGREE\|DIFFER\)" && got=pass
        [ $expect = fail ] && [ "$(grep -vc '^#' "$out/missed_one/failing.tsv")" -ne 1 ] && { bad "$case: no failing row to add"; continue; }
        rec abut_unit_vs_full "$case" $expect $got && ok "compare.py $case: $(echo "$r" | tail -n 1)" \
            || bad "compare.py $case: expected $expect, got: $(echo "$r" | tail -n 1)"
    done
    # abut_input_refused, on copies of the control case's inputs and results: a cell GDS without its
    # prBoundary (units.py, through matrix.py), a shard's Magic output missing (unit_report.py, through
    # report.py) and the full matrix's failing.tsv missing (compare.py) must fail with a line naming
    # it; the GDS and the results as made pass (the comparison as made: cmp_control above)
    refuse() {  # CASE EXPECT PATTERN COMMAND...: fail when COMMAND fails with a line matching PATTERN
        local case=$1 expect=$2 pat=$3 r rc got why; shift 3
        r=$("$@" 2>&1); rc=$?
        if [ $rc -eq 0 ]; then got=pass why=$(echo "$r" | tail -n 1)
        elif echo "$r" | grep -q -- "$pat"; then got=fail why=$(echo "$r" | grep -m 1 -- "$pat")
        else bad "abut_input_refused $case: status $rc, no line '$pat': $(echo "$r" | tail -n 1)"; return; fi
        rec abut_input_refused "$case" $expect $got && ok "abut_input_refused $case: $why" \
            || bad "abut_input_refused $case: expected $expect, got $got: $(echo "$r" | tail -n 1)"
    }
    i=$out/input
    rm -rf "$i" && mkdir -p "$i/gds" "$i/nob/gds" && cp "$c"/m/gds/*.gds "$i/gds/" && cp "$c"/m/gds/*.gds "$i/nob/gds/"
    nob=$(basename "$first" .gds)
    python3 - "$i/nob/gds/$nob.gds" "$nob" <<'PY'
import sys
import klayout.db as db
path, cell = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(path)
li = ly.find_layer(235, 4)
ly.cell(cell).shapes(li).clear()
opt = db.SaveLayoutOptions()
opt.gds2_libname = "deliberate test bug: prBoundary removed (tests/damage/abut_test.sh)"
ly.write(path, opt)
PY
    refuse gds_as_made pass "ABUT_MATRIX: FAIL" python3 "$root/flow/abut/units.py" --kinds lr "$i/m_ok" 1 "$i"/gds/*.gds
    refuse gds_no_prboundary fail "^ABUT_MATRIX: FAIL $nob: no prBoundary (235/4) in " \
        python3 "$root/flow/abut/units.py" --kinds lr "$i/m_nob" 1 "$i"/nob/gds/*.gds
    rm -rf "$i/report" "$i/shard" && cp -r "$c/m" "$i/report" && cp -r "$c/m" "$i/shard" && rm "$i/shard/abut_0.magic.txt" &&
        echo "deliberate test bug (tests/damage/abut_test.sh): abut_0.magic.txt removed" >"$i/shard/DELIBERATE_TEST_BUG.txt"
    refuse report_as_made pass "ABUT: FAIL" python3 "$root/flow/abut/unit_report.py" "$i/report"
    refuse shard_output_missing fail "^ABUT other: abut_0 magic: no output $i/shard/abut_0.magic.txt" \
        python3 "$root/flow/abut/unit_report.py" "$i/shard"
    rm -rf "$i/full" && cp -r "$c/full" "$i/full" && rm "$i/full/failing.tsv" &&
        echo "deliberate test bug (tests/damage/abut_test.sh): failing.tsv removed" >"$i/full/DELIBERATE_TEST_BUG.txt"
    refuse compare_full_results_missing fail "^ABUT_COMPARE input: FAIL no results of the full matrix" \
        python3 "$root/flow/abut/compare.py" "$i/full" "$c/m" input
else
    bad "control: no unit or full matrix results for the unit matrix's gates"
fi

echo "abut_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
