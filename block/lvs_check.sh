#!/bin/sh
# netgen LVS of the block (block/lvs.tcl) and its decision; netgen exits 0 whatever the result.
# Env as block/lvs.tcl: LAYOUT VERILOG TOP KIT_CDL CELL_CDLS SETUP REPORT.
# Last line: "LVS TOP: PASS" or "LVS TOP: FAIL (...)"; exit 1 on FAIL.
# No report (netgen did not run or could not read a netlist) is a failure without a limit.
set -u
here=$(cd "$(dirname "$0")" && pwd)
r=${REPORT:?REPORT not set} top=${TOP:?TOP not set}
rm -f "$r"
netgen -batch source "$here/lvs.tcl" </dev/null
if [ ! -s "$r" ]; then echo "LVS $top: FAIL (no report $r)"; exit 1; fi
# GATE: block_lvs_match
if ! grep -q '^Final result: Circuits match uniquely\.' "$r"; then
    echo "LVS $top: FAIL ($(grep -m1 '^Final result' "$r" || echo 'no final result'), see $r)"; exit 1
fi
# a subcircuit's property errors (the block is compared cell by cell) read "Netlists match uniquely
# with property errors." and "The following cells had property errors:", the top cell's "Property
# errors were found.": any of them fails
# GATE: block_lvs_property
if grep -q -i 'property errors' "$r"; then
    echo "LVS $top: FAIL (property errors, see $r)"; exit 1
fi
echo "LVS $top: PASS"
