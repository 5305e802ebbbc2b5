#!/bin/sh
# A throwaway double-height inverter drawn by tests/cases/flow/inv2h_draw.tcl, for testing flow/ (not a kit cell).
# Usage: tests/cases/flow/make_inv2h.sh OUTDIR [NW]   -> OUTDIR/inv2h.mag + inv2h.cdl
# Then:  flow/check_cell.sh inv2h OUTDIR build/check/inv2h   (expect all PASS)
# NW=0.36 gives the Magic diff/tap.2 failure (nfetlvt W < 0.42).
set -eu
out=$1 nw=${2:-0.52}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"; out=$(cd "$out" && pwd)
cd "$out"; rm -f inv2h.mag
CELLNAME=inv2h NW=$nw magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/inv2h_draw.tcl" </dev/null >/dev/null 2>&1
# Magic 8.3.629 wrote the properties set in the script with doubled values here,
# so replace the properties block with the intended values (units 0.005 um).
python3 - <<'P'
s = open('inv2h.mag').read()
s = s[:s.index('<< properties >>')] + '''<< properties >>
string FIXED_BBOX 0 0 276 1088
string LEFclass CORE
string LEFsite unithddbl
string MASKHINTS_LVTN 87 0 189 210 87 878 189 1088
string MASKHINTS_NSDM 0 -38 276 203 0 885 276 1126
string MASKHINTS_PSDM 0 271 276 817
<< end >>
'''
open('inv2h.mag', 'w').write(s)
P
sed "s/W=0.52/W=$nw/" "$here/inv2h.cdl" > inv2h.cdl
echo "wrote $out/inv2h.mag $out/inv2h.cdl"
