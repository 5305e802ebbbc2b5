#!/bin/sh
# LEF-vs-layout check of one cell: Magic streams CELLDIR/CELL.mag to OUT/CELL.gds
# (with its labels), then klayout/lefcheck.py compares CELLDIR/CELL.lef with it.
# Usage: flow/check_lef.sh CELL CELLDIR OUT
# Prints "LEFCHECK CELL: PASS|FAIL"; exits 1 on failure (a missing file is a failure).
set -u
# NOGATE: it fails otherwise only when Magic wrote no GDS (gds.tcl says why); the limits are in
# klayout/lefcheck.py
[ $# -eq 3 ] || { echo "usage: $0 CELL CELLDIR OUT" >&2; exit 2; }
cell=$1 celldir=$2 out=$3
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
# GATE: lefcheck_inputs (flag: a missing LEF fails; lefcheck.py fails one cut short and an unreadable GDS)
[ -f "$celldir/$cell.lef" ] || { echo "LEFCHECK $cell: FAIL (missing $celldir/$cell.lef)"; exit 1; }
rm -f "$out/$cell.gds"
CELL=$cell CELLDIR=$celldir OUT=$out magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/magic/gds.tcl" \
    </dev/null >"$out/gds.log" 2>&1
grep -q '^GDS: PASS' "$out/gds.log" && [ -s "$out/$cell.gds" ] ||
    { why=$(sed -n 's/^GDS: FAIL //p' "$out/gds.log" | head -n 1)
      echo "LEFCHECK $cell: FAIL (no GDS: ${why:-no 'GDS: PASS' line}, see $out/gds.log)"; exit 1; }
python3 "$here/klayout/lefcheck.py" "$cell" "$celldir/$cell.lef" "$out/$cell.gds"
