#!/usr/bin/env bash
# Abutment matrix damage test (issue 22): copies of generated cells with their lvtn band just past
# the limit, or a poly end near the VGND edge (tests/cases/abut/damage.tsv, made from CELLDIR's
# .mag by tests/damage/abut_damage.py) must fail a small abutment matrix (flow/abut.mk, every kind
# of flow/abut/positions.tsv) with the expected rule on the expected kind of pair; the undamaged
# copies must pass the same matrix.
# Also each rule of flow/klayout/implants.py on shapes at and just past its value
# (tests/cases/abut/implant_shapes.py). CELLDIR is only read; everything goes under OUT.
# Usage: tests/damage/abut_test.sh [CELLDIR] [OUT]     (default build/cells build/abut/test)
# Prints one line per case and "N passed, N failed"; exits 1 on any failed case.
set -uo pipefail
"$(dirname "$0")/../../flow/needkit.sh" abut_test || exit 1
root=$(cd "$(dirname "$0")/../.." && pwd)
celldir=${1:-build/cells}
out=${2:-build/abut/test}
data=$root/tests/cases/abut/damage.tsv
J=${ABUT_J:-2}
pass=0 fail=0
ok()  { pass=$((pass + 1)); echo "PASS $*"; }
bad() { fail=$((fail + 1)); echo "FAIL $*"; }

rm -rf "$out" && mkdir -p "$out"
out=$(cd "$out" && pwd)
cells=$(awk -F'\t' '$1 == "cells" {print $2}' "$data" | tr ',' ' ')
[ -n "$cells" ] || { echo "abut_test: no cells row in $data"; exit 1; }

# implants.py on its own shapes
shapes=$out/implant_shapes.gds
if python3 "$root/tests/cases/abut/implant_shapes.py" "$shapes" >"$out/implant_shapes.txt"; then
    while read -r top expect; do
        r=$(python3 "$root/flow/klayout/implants.py" "$shapes" "$top" "$out/$top.lyrdb" </dev/null 2>&1)
        if [ "$expect" = PASS ]; then
            echo "$r" | grep -q "^IMPLANTS $top: PASS" && ok "implants $top: clean at the rule's value" \
                || bad "implants $top: expected clean, got: $(echo "$r" | tr '\n' ' ')"
        else
            echo "$r" | grep -q "^IMPLANTS $top: FAIL" && echo "$r" | grep -q "^  [0-9]* $expect:" \
                && ok "implants $top: $expect caught" \
                || bad "implants $top: expected $expect, got: $(echo "$r" | tr '\n' ' ')"
        fi
    done <"$out/implant_shapes.txt"
else
    bad "implant_shapes.py failed"
fi

# the damage cases, each a small matrix of its own
while IFS=$'\t' read -r name damaged damage expect what; do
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
    make --no-print-directory -f "$root/flow/abut.mk" -j"$J" abut CELLDIR="$d/cells" ABUTDIR="$d/m" \
        ABUT_SHARDS=2 </dev/null >"$d/log" 2>&1
    rc=$?
    summary=$(grep '^ABUT: ' "$d/log" | tail -n 1)
    if [ "$expect" = PASS ]; then
        [ $rc -eq 0 ] && [[ $summary == "ABUT: PASS"* ]] && ok "$name ($what): $summary" \
            || bad "$name ($what): expected to pass, got rc=$rc ${summary:-no summary} (see $d/log)"
        continue
    fi
    rules=${expect%@*} kinds=${expect#*@}
    # failing pairs of the expected kinds that show one of the expected rules
    hits=$(awk -F'\t' -v kinds=",$kinds," -v rules="$rules" '
        BEGIN { n = split(rules, r, "|") }
        index(kinds, "," $1 ",") { for (i = 1; i <= n; i++) if (index($3, r[i] " x")) { c[$1]++; break } }
        END { for (k in c) printf "%s %d pairs, ", k, c[k] }' "$d/m/failures.tsv" 2>/dev/null)
    if [ $rc -ne 0 ] && [[ $summary == "ABUT: FAIL"* ]] && [ -n "$hits" ]; then
        ok "$name ($what): caught, $rules on ${hits%, }"
    else
        bad "$name ($what): expected $rules on $kinds, got rc=$rc ${summary:-no summary}; ${hits:-none of those} (see $d/log)"
    fi
done <"$data"

echo "abut_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
