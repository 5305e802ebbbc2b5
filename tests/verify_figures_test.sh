#!/usr/bin/env bash
# Damaged copies of the committed reports (issue 23): every case of verify/figures_damage.tsv must
# fail `verify/figures.py compare` against the independent measurements, and the undamaged copy must
# pass. Needs the measurements of `make -f flow/verify_figures.mk verify-figures` (argument: their
# folder). One line per case, then "N passed, M failed"; exit 1 on a failure.
set -u
"$(dirname "$0")/../flow/needkit.sh" verify_figures_test || exit 1
cd "$(dirname "$0")/.."
MEAS=${1:-build/verify/figures}
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }

copy() {   # CASE -> $T/CASE, a copy of reports/ with the damage applied
    rm -rf "$T/$1"
    python3 verify/figures_damage.py make "$1" reports "$T/$1" "$MEAS" 2>"$T/$1.err"
}
if copy none && python3 verify/figures.py compare --meas "$MEAS" --reports "$T/none" >"$T/none.out" 2>&1; then
    ok "undamaged: $(tail -1 "$T/none.out")"
else
    # every damaged copy would then fail for the wrong reason: nothing below would mean anything
    bad "undamaged copy does not pass: $(grep -m3 FAIL "$T/none.out" | tr '\n' ' ') $(cat "$T/none.err")"
    echo "$pass passed, $fail failed"; exit 1
fi
python3 verify/figures_damage.py list >"$T/cases" || { echo "FAIL no case list"; exit 1; }
while read -r c cell; do
    if ! copy "$c"; then bad "$c: damage not applied: $(cat "$T/$c.err")"; continue; fi
    if diff -rq "$T/none" "$T/$c" >/dev/null; then
        bad "$c: the copy is not damaged"; continue; fi
    if python3 verify/figures.py compare --meas "$MEAS" --reports "$T/$c" >"$T/$c.out" 2>&1; then
        bad "$c: not caught"
    else
        # caught, and on the damaged cell (the undamaged copy passed, so no other line can fail)
        if grep '^FAIL' "$T/$c.out" | grep -q "$cell"; then ok "$c: $(grep -m1 '^FAIL' "$T/$c.out" | cut -c6-200)"
        else bad "$c: failed, but not on $cell: $(grep -m1 '^FAIL' "$T/$c.out")"; fi
    fi
done <"$T/cases"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
