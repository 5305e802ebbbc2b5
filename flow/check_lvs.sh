#!/bin/sh
# Extract CELLDIR/CELL.mag with Magic and run netgen LVS against CELLDIR/CELL.cdl (setup:
# flow/netgen/setup.tcl, the kit's with W and L of our devices held to 1e-4).
# Usage: flow/check_lvs.sh CELL CELLDIR OUT [NETDIR]
# NETDIR: the cell's extraction already made (NETDIR/CELL_lvs.spice, flow/extract.mk: the one
# extraction of each cell that CI shares between its stages); without it the cell is extracted into
# OUT (damaged copies), which also leaves OUT/CELL_rc.spice.
# netgen exits 0 whatever happens; pass = report exists AND
# "^Final result: Circuits match uniquely." AND no "Property errors were found".
set -u
# NOGATE: the other failures (usage, missing CDL, CDL without a first comment line, extraction or
# netgen not run) are bad input or a tool that did not run
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: $0 CELL CELLDIR OUT [NETDIR]" >&2; exit 2; }
cell=$1 celldir=$2 out=$3 netdir=${4:-}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
cdl=$celldir/$cell.cdl rep=$out/${cell}_lvs.out
rm -f "$rep" "$out/${cell}_lvs.json"
[ -f "$cdl" ] || { echo "LVS $cell: FAIL (missing $cdl)"; exit 1; }
# netgen chooses the reader by extension; a .cdl must start with a comment line
head -n 1 "$cdl" | grep -q '^\*' || { echo "LVS $cell: FAIL ($cdl: first line must be a '*' comment)"; exit 1; }
if [ -n "$netdir" ]; then
    net=$netdir/${cell}_lvs.spice
    [ -s "$net" ] || { echo "LVS $cell: FAIL (no extraction $net)"; exit 1; }
else
    net=$out/${cell}_lvs.spice
    CELL=$cell CELLDIR=$celldir OUT=$out magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$here/magic/extract.tcl" </dev/null >"$out/${cell}_extract.log" 2>&1
    grep -q '^EXTRACT: PASS' "$out/${cell}_extract.log" || {
        echo "LVS $cell: FAIL (extraction, see $out/${cell}_extract.log)"; exit 1; }
fi
netgen -batch lvs "$net $cell" "$cdl $cell" \
    "$here/netgen/setup.tcl" "$rep" -json \
    </dev/null >"$out/${cell}_netgen.log" 2>&1
if [ ! -s "$rep" ]; then
    echo "LVS $cell: FAIL (no report $rep, see $out/${cell}_netgen.log)"; exit 1
fi
# GATE: cell_lvs (equality of the netlists; w of each parallel group and l within 1e-4,
# flow/netgen/setup.tcl: the kit's setup with its 1 % tightened)
if grep -q '^Final result: Circuits match uniquely\.' "$rep" &&
   ! grep -q 'Property errors were found' "$rep"; then
    echo "LVS $cell: PASS"; exit 0
fi
grep -E '^Final result|Property errors|Netlists do not match|failed pin matching' "$rep" | sort -u | sed 's/^/  /'
echo "LVS $cell: FAIL (see $rep)"; exit 1
