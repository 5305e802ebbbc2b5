#!/bin/sh
# All checks for one cell: GDS -> test arrays -> Magic DRC -> KLayout DRC -> LVS.
# Usage: flow/check_cell.sh CELL CELLDIR OUT [NETDIR]     (OUT e.g. build/check/CELL)
# NETDIR: the cell's extraction already made, for LVS (flow/check_lvs.sh)
# Prints one "<check> <name>: PASS|FAIL" line per check and a final
# "CELL <name>: PASS|FAIL"; exits 1 if any check fails.
set -u
# NOGATE: fails when one of its steps fails; the limits are in the steps' scripts
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: $0 CELL CELLDIR OUT [NETDIR]" >&2; exit 2; }
cell=$1 celldir=$2 out=$3 netdir=${4:-}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
M="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
bad=0
t0=$(date +%s)

# step NAME CMD...: run; show detail lines, then one summary line per check
step() {
    name=$1; shift
    s=$(date +%s)
    o=$("$@" 2>&1); rc=$?
    [ -n "$o" ] && echo "$o" | grep -v ': PASS' | sed 's/^ *//; s/^/    /'
    if [ $rc -eq 0 ]; then r=PASS; else r=FAIL; bad=1; fi
    printf '%-40s %s %3ss\n' "$name" $r $(( $(date +%s) - s ))
    [ $rc -eq 0 ]
}

gds_step() {
    CELL=$cell CELLDIR=$celldir OUT=$out $M "$here/magic/gds.tcl" \
        </dev/null >"$out/gds.log" 2>&1 && grep -q '^GDS: PASS' "$out/gds.log" &&
        [ -s "$out/$cell.gds" ] || { grep '^GDS: FAIL' "$out/gds.log"; return 1; }
}
arrays_step() {
    python3 "$here/klayout/arrays.py" "$cell" "$out/$cell.gds" "$out" \
        >"$out/arrays.log" 2>&1 && grep -q '^ARRAYS: PASS' "$out/arrays.log" ||
        { grep 'FAIL\|Error' "$out/arrays.log"; return 1; }
}

rm -f "$out/$cell.gds" "$out/${cell}_tap.gds" "$out/${cell}_arr.gds"
if step "GDS $cell" gds_step && step "ARRAYS $cell" arrays_step; then
    for t in ${cell}_tap ${cell}_arr; do
        step "MAGIC_DRC $t" "$here/check_drc_magic.sh" "$out/$t.gds" "$t"
    done
    # both layouts in one KLayout run (its start costs more than the deck on a cell), each decided alone
    s=$(date +%s)
    o=$("$here/check_drc_klayout.sh" "$out/${cell}_tap.gds" "${cell}_tap" "$out" \
        "$out/${cell}_arr.gds" "${cell}_arr" "$out" 2>&1)
    [ -n "$o" ] && echo "$o" | grep -v ': PASS' | sed 's/^ *//; s/^/    /'
    for t in ${cell}_tap ${cell}_arr; do
        if echo "$o" | grep -q "^KLAYOUT_DRC $t: PASS"; then r=PASS; else r=FAIL; bad=1; fi
        printf '%-40s %s %3ss\n' "KLAYOUT_DRC $t" $r $(( $(date +%s) - s ))
    done
else
    printf '%-40s %s\n' "DRC $cell (skipped, no GDS/arrays)" FAIL; bad=1
fi
step "LVS $cell" "$here/check_lvs.sh" "$cell" "$celldir" "$out" $netdir

if [ $bad -eq 0 ]; then r=PASS; else r=FAIL; fi
echo "CELL $cell: $r ($(( $(date +%s) - t0 ))s)"
[ $bad -eq 0 ]
