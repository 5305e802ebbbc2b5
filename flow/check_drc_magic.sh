#!/bin/sh
# Magic full DRC of GDS/TOP. Usage: flow/check_drc_magic.sh GDS TOP
# Exit 1 on any error count != 0, when the count line is missing, or when Magic did not finish:
# no "MAGIC_DRC: DONE TOP" line (drc.tcl's last line) or a non-zero exit status (Magic exits 0 on
# DRC errors and on its own script errors; a count printed before Magic stopped proves nothing).
set -u
# NOGATE: the other failure (usage) is bad input
[ $# -eq 2 ] || { echo "usage: $0 GDS TOP" >&2; exit 2; }
gds=$1 top=$2
here=$(cd "$(dirname "$0")" && pwd)
log=$(dirname "$gds")/$top.magic_drc.log
# GATE: gds_input_read (flag: a missing GDS fails here; one cut short fails in drc.tcl)
[ -f "$gds" ] || { echo "MAGIC_DRC $top: FAIL (missing $gds)"; exit 1; }
GDS=$gds TOP=$top magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$here/magic/drc.tcl" </dev/null >"$log" 2>&1
rc=$?
rm -rf "$(dirname "$gds")/.magic_drc_$top"
n=$(sed -n 's/^MAGIC_DRC_COUNT \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
grep '^MAGIC_DRC_WHY' "$log" | sed 's/^MAGIC_DRC_WHY /  /'
# GATE: magic_drc_done (flag: Magic ran drc.tcl to its last line and exited 0)
if [ $rc -ne 0 ] || ! grep -qxF "MAGIC_DRC: DONE $top" "$log"; then
    why=$(sed -n 's/^MAGIC_DRC: FAIL //p' "$log" | head -n 1)
    echo "MAGIC_DRC $top: FAIL (${why:-Magic stopped before the end of drc.tcl}: exit $rc, no 'MAGIC_DRC: DONE $top' in $log)"
    exit 1
fi
# GATE: magic_drc_counted (flag: a log that ends without its "MAGIC_DRC_COUNT n" line fails)
if [ -z "$n" ]; then
    echo "MAGIC_DRC $top: FAIL (no error count in $log)"; exit 1
# GATE: magic_drc (count: any error of Magic's full DRC fails; limit: spec/checks.tsv drc.magic_errors)
elif [ "$n" -ne 0 ]; then
    echo "MAGIC_DRC $top: FAIL ($n errors, see $log)"; exit 1
fi
echo "MAGIC_DRC $top: PASS (0 errors)"
