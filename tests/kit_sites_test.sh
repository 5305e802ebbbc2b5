#!/usr/bin/env bash
# tech/sky130A/kit_sites.tsv against the kit's LEF: every row's cell is a MACRO of one row
# (SITE unithd, height cell_h / 2) whose SIZE width is its sites x site_w; every cell that
# timing/kitref.tsv names, at every drive the kit has, and every cell of flow/kit_reference.list
# is a row. gen reads the file so that it needs no kit; this test needs the kit. Also the kit's
# hvtp against template.tsv kit_hvtp_bot (tests/kit_hvtp.py).
# Then the cases of these gates (tests/gates, runner kit_sites), each through the same check on a
# copy made here from the committed file: one row's width one site over and under (and the copy
# with that row unchanged), one row missing; kit_hvtp_bot 0.005 um either side and at its value.
# Usage: tests/kit_sites_test.sh [OUT]   (copies under OUT, default build/gates/layoutcmp/kit_sites)
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/gates/layoutcmp/kit_sites}
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "nokit: kit_sites"
  exit 1
fi
LEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
GDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
DATA=$ROOT/tech/sky130A/kit_sites.tsv
REC="python3 $ROOT/tests/gates/record.py kit_sites"
# NOGATE: a missing kit LEF is a setup failure
[ -s "$LEF" ] || { echo "FAIL: no kit LEF $LEF"; exit 1; }
tmpl() { awk -F'\t' -v k="$1" '$1 == k {print $2}' "$ROOT/tech/sky130A/template.tsv"; }
SW=$(tmpl site_w) H=$(tmpl cell_h)
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }

# MACRO name, width, height, site of every kit cell
KIT=$(mktemp)
trap 'rm -f "$KIT"' EXIT
awk '$1 == "MACRO" {m = $2} m && $1 == "SIZE" {w[m] = $2; h[m] = $4}
     m && $1 == "SITE" {s[m] = $2} $1 == "END" && $2 == m {print m, w[m], h[m], s[m]; m = ""}' "$LEF" >"$KIT"

# widths DATA: prints one line per wrong row; exit 1 on any
widths() {
  local rows cell sites w h site n=0
  rows=$(grep -v '^#' "$1" | awk -F'\t' 'NF && $1 != "kitcell" {print $1, $2}')
  [ -n "$rows" ] || { echo "no rows in $1"; return 1; }
  while read -r cell sites; do
    read -r _ w h site <<<"$(awk -v c="$cell" '$1 == c' "$KIT")"
    [ -n "${w:-}" ] || { echo "$cell: not a MACRO of $LEF"; n=$((n + 1)); continue; }
    # GATE: kit_sites_width -- sites x site_w equals the kit's SIZE width (and height, SITE)
    awk -v s="$sites" -v sw="$SW" -v w="$w" -v h="$h" -v H="$H" \
      'BEGIN { d = s * sw - w; e = H / 2 - h; exit !(d < 1e-6 && d > -1e-6 && e < 1e-6 && e > -1e-6) }' &&
      [ "$site" = unithd ] ||
      { echo "$cell: $sites sites in $1, the kit's LEF has SIZE $w BY $h, SITE $site"; n=$((n + 1)); }
  done <<<"$rows"
  [ $n -eq 0 ]
}

# rows DATA: every kit cell of the kinds timing/kitref.tsv names, at every drive the kit has, and
# every cell of flow/kit_reference.list is a row; prints one line per missing cell, exit 1 on any
rows() {
  local pat re cell k n=0
  for pat in $(awk -F'\t' '!/^#/ && NF && $1 != "kind" {print $2}' "$ROOT/timing/kitref.tsv"); do
    re="^${pat//\{D\}/[0-9]+}\$"
    k=0
    for cell in $(awk '{print $1}' "$KIT" | grep -E "$re"); do
      k=$((k + 1))
      # GATE: kit_sites_rows -- a kit cell of a named kind missing from the table fails
      grep -q "^$cell	" "$1" || { echo "$cell (timing/kitref.tsv $pat) is missing from $1"; n=$((n + 1)); }
    done
    [ $k -gt 0 ] || { echo "the kit has no cell $pat"; n=$((n + 1)); }
  done
  for cell in $(grep -v '^#' "$ROOT/flow/kit_reference.list"); do
    grep -q "^$cell	" "$1" || { echo "$cell (flow/kit_reference.list) is missing from $1"; n=$((n + 1)); }
  done
  [ $n -eq 0 ]
}

# hvtp VALUE: the kit's lowest hvtp equals VALUE (the gate kit_hvtp_bot is in tests/kit_hvtp.py)
hvtp() { python3 "$ROOT/tests/kit_hvtp.py" "$GDS" "$1"; }

# the gates on the committed files
r=$(widths "$DATA") && ok || bad "$r"
r=$(rows "$DATA") && ok || bad "$r"
hb=$(tmpl kit_hvtp_bot)
hvtp "$hb" && ok || bad "kit_hvtp_bot $hb is not the kit's lowest hvtp"

# the cases: CHECK GATE CASE EXPECT ARG -- run CHECK ARG, record its decision
mkdir -p "$OUT" && $REC --start || exit 1
case_() {
  local check=$1 gate=$2 name=$3 expect=$4 got
  if $check "$5" >"$OUT/$name.txt" 2>&1; then got=pass; else got=fail; fi
  if $REC "$gate" "$name" "$expect" "$got"; then
    ok; echo "case $gate $name: $got as expected ($(tail -n 1 "$OUT/$name.txt"))"
  else
    bad "case $gate $name: expected $expect, got $got ($(tail -n 1 "$OUT/$name.txt"))"
  fi
}
# copy of DATA with data row N (1 = first, -1 = last) changed by D sites (0: rewritten as it is)
# or deleted (D = del)
copy() {
  awk -F'\t' -v OFS='\t' -v n="$1" -v d="$2" -v tot="$(grep -v '^#' "$DATA" | awk -F'\t' 'NF && $1 != "kitcell"' | wc -l)" '
    /^#/ || !NF || $1 == "kitcell" { print; next }
    { i++; k = n < 0 ? tot + 1 + n : n }
    i == k && d == "del" { next }
    i == k { $2 = $2 + d }
    { print }' "$DATA" >"$3"
}
copy 1 1 "$OUT/first_plus1.tsv";  case_ widths kit_sites_width first_plus1 fail "$OUT/first_plus1.tsv"
copy 1 0 "$OUT/first_same.tsv";   case_ widths kit_sites_width first_same pass "$OUT/first_same.tsv"
copy -1 -1 "$OUT/last_minus1.tsv"; case_ widths kit_sites_width last_minus1 fail "$OUT/last_minus1.tsv"
copy -1 0 "$OUT/last_same.tsv";   case_ widths kit_sites_width last_same pass "$OUT/last_same.tsv"
cmp -s "$OUT/first_same.tsv" "$DATA" && cmp -s "$OUT/last_same.tsv" "$DATA" ||
  bad "copies with a row unchanged differ from $DATA"
copy -1 del "$OUT/last_missing.tsv"; case_ rows kit_sites_rows last_missing fail "$OUT/last_missing.tsv"
copy 1 0 "$OUT/all_rows.tsv";        case_ rows kit_sites_rows all_rows pass "$OUT/all_rows.tsv"
# the kit's hvtp starts at kit_hvtp_bot: 0.005 um either side fails, the value passes
v() { awk -v a="$hb" -v d="$1" 'BEGIN { printf "%.3f", a + d }'; }
case_ hvtp kit_hvtp_bot below_0.005 fail "$(v -0.005)"
case_ hvtp kit_hvtp_bot above_0.005 fail "$(v 0.005)"
case_ hvtp kit_hvtp_bot at_value_lo pass "$hb"
case_ hvtp kit_hvtp_bot at_value_hi pass "$hb"

echo "kit_sites: $pass passed, $fail failed"
[ $fail -eq 0 ]
