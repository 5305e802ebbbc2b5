#!/bin/sh
# KLayout DRC (sky130A_mr.drc, FEOL+BEOL+offgrid) of GDS/TOP.
# Usage: flow/check_drc_klayout.sh GDS TOP REPORTDIR
# klayout exits 0 even with violations: we count <item>s in the lyrdb.
# Any item, or a missing/unreadable report, is a failure.
set -u
# NOGATE: the other failures (usage, missing GDS/deck, no or unreadable report) are bad input or
# KLayout not running
[ $# -eq 3 ] || { echo "usage: $0 GDS TOP REPORTDIR" >&2; exit 2; }
gds=$1 top=$2 dir=$3
here=$(cd "$(dirname "$0")" && pwd)
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
mkdir -p "$dir" && dir=$(cd "$dir" && pwd)
case $gds in /*) ;; *) gds=$(pwd)/$gds ;; esac
rep=$dir/$top.lyrdb log=$dir/$top.klayout_drc.log
rm -f "$rep"
[ -f "$gds" ] || { echo "KLAYOUT_DRC $top: FAIL (missing $gds)"; exit 1; }
[ -f "$deck" ] || { echo "KLAYOUT_DRC $top: FAIL (missing $deck)"; exit 1; }
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" \
    -rd report="$rep" -rd feol=1 -rd beol=1 -rd offgrid=1 </dev/null >"$log" 2>&1
if [ ! -s "$rep" ]; then
    echo "KLAYOUT_DRC $top: FAIL (no report $rep, see $log)"; exit 1
fi
out=$(python3 "$here/klayout/rdbcount.py" "$rep"); rc=$?
echo "$out" | grep -v '^RDB_ITEMS'
n=$(echo "$out" | sed -n 's/^RDB_ITEMS \([0-9][0-9]*\)$/\1/p')
if [ $rc -ne 0 ] || [ -z "$n" ]; then
    echo "KLAYOUT_DRC $top: FAIL (unreadable report $rep)"; exit 1
fi
# GATE: klayout_drc (count: any item of sky130A_mr.drc, feol+beol+offgrid, fails)
if [ "$n" -ne 0 ]; then
    echo "KLAYOUT_DRC $top: FAIL ($n items, see $rep)"; exit 1
fi
echo "KLAYOUT_DRC $top: PASS (0 items)"
