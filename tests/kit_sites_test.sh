#!/usr/bin/env bash
# tech/sky130A/kit_sites.tsv against the kit's LEF: every row's cell is a MACRO of one row
# (SITE unithd, height cell_h / 2) whose SIZE width is its sites x site_w; every cell that
# bench/kitref.tsv names, at every drive the kit has, and every cell of flow/kit_reference.list
# is a row. gen reads the file so that it needs no kit; this test needs the kit. Also the kit's
# hvtp against template.tsv kit_hvtp_bot (tests/kit_hvtp.py).
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "nokit: kit_sites"
  exit 1
fi
LEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
DATA=$ROOT/tech/sky130A/kit_sites.tsv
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
rows=$(grep -v '^#' "$DATA" | awk -F'\t' 'NF && $1 != "kitcell" {print $1, $2}')
[ -n "$rows" ] || bad "no rows in $DATA"
while read -r cell sites; do
  read -r _ w h site <<<"$(awk -v c="$cell" '$1 == c' "$KIT")"
  [ -n "${w:-}" ] || { bad "$cell: not a MACRO of $LEF"; continue; }
  awk -v s="$sites" -v sw="$SW" -v w="$w" -v h="$h" -v H="$H" \
    'BEGIN { d = s * sw - w; e = H / 2 - h; exit !(d < 1e-6 && d > -1e-6 && e < 1e-6 && e > -1e-6) }' &&
    [ "$site" = unithd ] && ok || bad "$cell: $sites sites in $DATA, the kit's LEF has SIZE $w BY $h, SITE $site"
done <<<"$rows"

# every kit cell of the kinds bench/kitref.tsv names, at every drive the kit has, is a row
for pat in $(awk -F'\t' '!/^#/ && NF && $1 != "kind" {print $2}' "$ROOT/bench/kitref.tsv"); do
  re="^${pat//\{D\}/[0-9]+}\$"
  n=0
  for cell in $(awk '{print $1}' "$KIT" | grep -E "$re"); do
    n=$((n + 1))
    grep -q "^$cell	" "$DATA" && ok || bad "$cell (bench/kitref.tsv $pat) is missing from $DATA"
  done
  [ $n -gt 0 ] || bad "the kit has no cell $pat"
done
for cell in $(grep -v '^#' "$ROOT/flow/kit_reference.list"); do
  grep -q "^$cell	" "$DATA" && ok || bad "$cell (flow/kit_reference.list) is missing from $DATA"
done

# the kit's hvtp starts at kit_hvtp_bot (our lvtn band keeps lvtn.9 from it); 0.005 um either side fails
GDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
hb=$(tmpl kit_hvtp_bot)
python3 "$ROOT/tests/kit_hvtp.py" "$GDS" "$hb" && ok || bad "kit_hvtp_bot $hb is not the kit's lowest hvtp"
for d in -0.005 0.005; do
  v=$(awk -v a="$hb" -v d="$d" 'BEGIN { printf "%.3f", a + d }')
  python3 "$ROOT/tests/kit_hvtp.py" "$GDS" "$v" >/dev/null && bad "kit_hvtp_bot $v (just past) passed" || ok
done

echo "kit_sites: $pass passed, $fail failed"
[ $fail -eq 0 ]
