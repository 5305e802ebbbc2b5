#!/bin/sh
# Extract CELLDIR/CELL.mag with Magic and run netgen LVS against CELLDIR/CELL.cdl (setup:
# flow/netgen/setup.tcl, the kit's with W and L of our devices held to 1e-4), the ports in the
# order of the layout's .subckt line.
# Usage: flow/check_lvs.sh CELL CELLDIR OUT [NETDIR]
# NETDIR: the cell's extraction already made (NETDIR/CELL_lvs.spice, flow/extract.mk: the one
# extraction of each cell that CI shares between its stages); without it the cell is extracted into
# OUT (damaged copies), which also leaves OUT/CELL_rc.spice.
# Port order: netgen pairs a top cell's pins by name, never by position, so a CDL whose .subckt line
# lists two ports the other way round matched, and a netlist that instantiates the cell by position
# (a SPICE bench, a block's CDL) then connects them wrongly. Magic writes the extraction's .subckt ports in
# the order of the .mag's port indices; both netlists are therefore compared inside a wrapper cell
# CELL_lvsbind that instantiates CELL by position with nets named in that order (OUT/CELL_bind.*):
# a CDL port at another place meets another pin, and netgen fails the wrapper's pin matching.
# netgen exits 0 whatever happens; pass = report exists AND "^Final result: Circuits match uniquely."
# AND no property errors in any cell (netgen says "Property errors were found" only for the top cell;
# a cell below it says "with property errors" and "The following cells had property errors").
set -u
# NOGATE: the other failures (usage, extraction or netgen not run) are bad input or a tool that did
# not run; the inputs read whole and the report's verdict are gates, marked where they decide
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: $0 CELL CELLDIR OUT [NETDIR]" >&2; exit 2; }
cell=$1 celldir=$2 out=$3 netdir=${4:-}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
cdl=$celldir/$cell.cdl rep=$out/${cell}_lvs.out
rm -f "$rep" "$out/${cell}_lvs.json" "$out/${cell}_bind.cdl" "$out/${cell}_bind.spice"
# GATE: cell_inputs_whole (flag: a missing CDL, one without a first comment line, or one whose
# .subckt CELL has no ports or no .ends (cut short: netgen reads it and the cell matched) fails; so does
# a .mag to extract here that is missing or whose last line is not "<< end >>", as in gds.tcl)
[ -f "$cdl" ] || { echo "LVS $cell: FAIL (missing $cdl)"; exit 1; }
# netgen chooses the reader by extension; a .cdl must start with a comment line
head -n 1 "$cdl" | grep -q '^\*' || { echo "LVS $cell: FAIL ($cdl: first line must be a '*' comment)"; exit 1; }
awk -v c="$cell" 'tolower($1) == ".subckt" && tolower($2) == tolower(c) { on = 1 }
                  on && tolower($1) == ".ends" { e = 1 } END { exit !e }' "$cdl" ||
    { echo "LVS $cell: FAIL ($cdl is cut off: no .ends after .subckt $cell)"; exit 1; }
if [ -n "$netdir" ]; then
    net=$netdir/${cell}_lvs.spice
    [ -s "$net" ] || { echo "LVS $cell: FAIL (no extraction $net)"; exit 1; }
else
    mag=$celldir/$cell.mag
    [ -f "$mag" ] || { echo "LVS $cell: FAIL (missing $mag)"; exit 1; }
    [ "$(tail -n 1 "$mag")" = "<< end >>" ] ||
        { echo "LVS $cell: FAIL ($mag is cut off: its last line is not '<< end >>')"; exit 1; }
    net=$out/${cell}_lvs.spice
    CELL=$cell CELLDIR=$celldir OUT=$out magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$here/magic/extract.tcl" </dev/null >"$out/${cell}_extract.log" 2>&1
    grep -q '^EXTRACT: PASS' "$out/${cell}_extract.log" || {
        why=$(sed -n 's/^EXTRACT: FAIL //p' "$out/${cell}_extract.log" | head -n 1)
        echo "LVS $cell: FAIL (extraction: ${why:-no EXTRACT: PASS line}, see $out/${cell}_extract.log)"; exit 1; }
fi
# the ports of `.subckt CELL` in a netlist, in order (with its + continuation lines)
ports() {
    awk -v c="$cell" '
        on && /^\+/ { sub(/^\+/, ""); printf " %s", $0; next }
        on { exit }
        tolower($1) == ".subckt" && tolower($2) == tolower(c) {
            on = 1; for (i = 3; i <= NF; i++) printf " %s", $i }' "$1" | tr -s ' \t' '  ' | sed 's/^ //'
}
order=$(ports "$net")
[ -n "$order" ] || { echo "LVS $cell: FAIL (no .subckt $cell with ports in $net)"; exit 1; }
[ -n "$(ports "$cdl")" ] || { echo "LVS $cell: FAIL (no .subckt $cell with ports in $cdl)"; exit 1; }
bind=${cell}_lvsbind
wrap() {
    printf '\n* %s binds %s by position, nets named in the layout'"'"'s port order (flow/check_lvs.sh)\n' "$bind" "$cell"
    printf '.subckt %s %s\nXbind %s %s\n.ends %s\n' "$bind" "$order" "$order" "$cell" "$bind"
}
{ cat "$net"; wrap; } >"$out/${cell}_bind.spice"
{ cat "$cdl"; wrap; } >"$out/${cell}_bind.cdl"
netgen -batch lvs "$out/${cell}_bind.spice $bind" "$out/${cell}_bind.cdl $bind" \
    "$here/netgen/setup.tcl" "$rep" -json \
    </dev/null >"$out/${cell}_netgen.log" 2>&1
if [ ! -s "$rep" ]; then
    echo "LVS $cell: FAIL (no report $rep, see $out/${cell}_netgen.log)"; exit 1
fi
# GATE: lvs_verdict_read (flag: a report without netgen's "Final result:" line, cut short before its
# verdict, fails for that reason, not as a mismatch)
grep -q '^Final result: ' "$rep" ||
    { echo "LVS $cell: FAIL (report $rep is cut off: no 'Final result:' line)"; exit 1; }
# GATE: cell_lvs (equality of the netlists and of the .subckt port order; w of each parallel group
# and l within 1e-4, flow/netgen/setup.tcl: the kit's setup with its 1 % tightened)
if grep -q '^Final result: Circuits match uniquely\.' "$rep" &&
   ! grep -qi 'property errors' "$rep"; then
    echo "LVS $cell: PASS"; exit 0
fi
{ grep -iE '^Final result|property errors|Netlists do not match|failed pin matching' "$rep" | sort -u
  # with the cells matched, the wrapper's pin table, row "P  |Q **Mismatch**": the layout's net P, on
  # CELL's pin P, met the CDL wrapper's net Q, which reaches P by the CDL's order: the CDL lists P
  # where the layout has Q
  grep -q 'Netlists do not match' "$rep" ||
  grep -E '^[^ |]+ +[|][^ |]+ [*][*]Mismatch[*][*]' "$rep" | sort -u |
      awk -F'|' '{ sub(/ .*/, "", $1); sub(/ .*/, "", $2); print "port order: the CDL has " $1 " where the layout has " $2 }'
} | sed 's/^/  /'
echo "LVS $cell: FAIL (see $rep)"; exit 1
