#!/bin/sh
# Deterministic Magic extraction of one cell (flow/magic/extract.tcl) into OUT.
# Usage: flow/lib/extract_det.sh CELL CELLDIR OUT
#
# Magic's ext2spice/extresist list parasitics in hash order, and the hash keys are pointers.
# The order and the last digit of some summed capacitances therefore change from run to run.
# The last digits of every simulated delay change with them. Our Liberty must be the same
# bytes on every machine, so Magic runs with the same memory layout every time:
#   - no address randomisation (setarch -R);
#   - an empty environment except PDK_ROOT, a fixed PATH (Magic's folder, /usr/bin, /bin) and HOME
#     (the temporary folder);
#   - the .mag and the script copied into a fresh folder whose name always has the same
#     length, so the paths Magic sees have the same lengths.
# Prints "EXTRACT: PASS|FAIL"; exit 1 on failure.
# NOGATE: it fails only when Magic did not extract (a tool that did not run), no limit.
set -u
[ $# -eq 3 ] || { echo "usage: $0 CELL CELLDIR OUT" >&2; exit 2; }
cell=$1 celldir=$2 out=$3
here=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$celldir/$cell.mag" ] || { echo "EXTRACT: FAIL missing $celldir/$cell.mag"; exit 1; }
tmp=$(mktemp -d /tmp/mbgx.XXXXXXXX) || exit 1
trap 'rm -rf "$tmp"' EXIT
mkdir "$tmp/c" "$tmp/o"
cp "$celldir/$cell.mag" "$tmp/c/"
cp "$here/magic/extract.tcl" "$tmp/extract.tcl"
# the fixed PATH: Magic's own folder (the image's), then the system's
magic=$(command -v magic) || { echo "EXTRACT: FAIL no magic on PATH"; exit 1; }
(cd "$tmp" && env -i HOME="$tmp" PATH="$(dirname "$magic"):/usr/bin:/bin" PDK_ROOT="$PDK_ROOT" CELL="$cell" CELLDIR=c OUT=o \
    setarch "$(uname -m)" -R magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract.tcl </dev/null >"$tmp/log" 2>&1)
mkdir -p "$out"
cp "$tmp/log" "$out/extract.log"
grep -q '^EXTRACT: PASS' "$tmp/log" && [ -s "$tmp/o/${cell}_rc.spice" ] ||
    { echo "EXTRACT: FAIL $cell (see $out/extract.log)"; exit 1; }
cp "$tmp/o/${cell}_rc.spice" "$tmp/o/${cell}_lvs.spice" "$out/"
echo "EXTRACT: PASS $cell"
