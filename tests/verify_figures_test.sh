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

# The bench's own bound: when its top (figures_qcrit.tsv) does not flip the fourth output it writes
# "> top". A committed number below that must fail; a committed bound that the top reaches must pass.
measbound() {   # CELL STATE TAU: a copy of the measurements with that propagated Qcrit "> 150"
    rm -rf "$T/mb"; mkdir "$T/mb"; cp "$MEAS"/*.tsv "$T/mb"/
    python3 - "$T/mb/$1_qcrit.tsv" "$2" "$3" <<'PY'
import sys
p, state, tau = sys.argv[1:]
lines = open(p).read().split("\n")
head = lines[0].split("\t")
hit = 0
for i, l in enumerate(lines[1:], 1):
    w = l.split("\t")
    if len(w) == len(head) and w[head.index("state")] == state and w[head.index("tau_ps")] == tau:
        w[head.index("qprop_fC")] = ">150"
        lines[i], hit = "\t".join(w), hit + 1
open(p, "w").write("\n".join(lines))
sys.exit(0 if hit == 1 else 1)
PY
}
if ! measbound classic_inv_1 high 2; then bad "bench bound: no row to change"
elif python3 verify/figures.py compare --meas "$T/mb" --reports "$T/none" >"$T/mb.out" 2>&1; then
    bad "bench bound under a committed number: not caught"
elif [ "$(grep -c '^FAIL' "$T/mb.out")" -eq 2 ] && [ "$(grep '^FAIL' "$T/mb.out" | grep -c 'classic_inv_1.*high.*2.*does not upset')" -eq 2 ]; then
    ok "bench bound under a committed number: $(grep -m1 '^FAIL' "$T/mb.out" | cut -c6-200)"
else bad "bench bound under a committed number: failed on other lines: $(grep -m2 '^FAIL' "$T/mb.out" | tr '\n' ' ')"; fi
# both bounds: the csv's empty figure and the sheet's "> 150" against the bench's "> 150"
python3 verify/figures_damage.py make none reports "$T/bb"
if ! measbound classic_inv_1 high 30 || ! python3 -c '
import sys; sys.path.insert(0, "verify"); import figures_damage as d
d.apply("qcsv_bound", ["classic_inv_1", "high", "30", "qprop_fC"], sys.argv[1], None)
d.apply("sheet_qtext", ["classic_inv_1", "Qcrit at the fourth output", "high", "30", "> 150"], sys.argv[1], None)' "$T/bb"; then
    bad "bounds on both sides: not made"
elif python3 verify/figures.py compare --meas "$T/mb" --reports "$T/bb" >"$T/bb.out" 2>&1; then
    ok "bounds on both sides: $(tail -1 "$T/bb.out")"
else bad "bounds on both sides: $(grep -m2 '^FAIL' "$T/bb.out" | tr '\n' ' ')"; fi
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
