#!/bin/sh
# Deterministic Magic extraction of one cell (flow/magic/extract.tcl) into OUT.
# Usage: flow/lib/extract_det.sh CELL CELLDIR OUT
#
# Magic's ext2spice/extresist list parasitics in hash order, and the hash keys are pointers.
# The order and the last digit of some summed capacitances therefore change from run to run.
# The last digits of every simulated delay change with them. Our Liberty must be the same
# bytes on every machine, so Magic runs with the same memory layout every time:
#   - no address randomisation (setarch -R);
#   - an empty environment except PDK_ROOT, HOME (the temporary folder) and a PATH of the folders
#     where the programs of the run are found (setarch, Magic's start script, the bash, uname and
#     cut that script runs), in that order, from the caller's PATH;
#   - the .mag and the script copied into a fresh folder made by mktemp under TMPDIR (/tmp when
#     unset) whose name always has the same length, so the paths Magic sees have the same lengths.
#     The bytes depend on that length: the committed tables were made with TMPDIR unset, a working
#     folder of 18 characters (/tmp/mbgx.XXXXXXXX). TMPDIR=/var/tmp gave the same bytes on
#     classic_inv_1 and pst_buf_16, TMPDIR=/tmp/abcdefghijk other bytes on classic_inv_1. A working
#     folder of another length is said on stderr.
# Prints "EXTRACT: PASS|FAIL"; exit 1 on failure.
# NOGATE: it fails only when Magic did not extract (a tool that did not run), no limit.
set -u
[ $# -eq 3 ] || { echo "usage: $0 CELL CELLDIR OUT" >&2; exit 2; }
cell=$1 celldir=$2 out=$3
here=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$celldir/$cell.mag" ] || { echo "EXTRACT: FAIL missing $celldir/$cell.mag"; exit 1; }
tmp=$(mktemp -d "${TMPDIR:-/tmp}/mbgx.XXXXXXXX") || { echo "EXTRACT: FAIL cannot make a folder under ${TMPDIR:-/tmp}"; exit 1; }
trap 'rm -rf "$tmp"' EXIT
[ ${#tmp} -eq 18 ] || echo "extract_det: note: working folder $tmp is ${#tmp} characters, not the 18 of the committed tables (TMPDIR unset): the parasitics may list in another order" >&2
mkdir "$tmp/c" "$tmp/o"
cp "$celldir/$cell.mag" "$tmp/c/"
cp "$here/magic/extract.tcl" "$tmp/extract.tcl"
# the run's PATH: the folder of each program it runs, where the caller's PATH finds it (Magic's start
# script is run by `env bash` and calls uname and cut)
path=
for t in setarch magic bash uname cut; do
  loc=$(command -v "$t") || { echo "EXTRACT: FAIL no $t on PATH"; exit 1; }
  d=$(dirname "$loc")
  case ":$path:" in *":$d:"*) ;; *) path=${path:+$path:}$d ;; esac
done
(cd "$tmp" && env -i HOME="$tmp" PATH="$path" PDK_ROOT="$PDK_ROOT" CELL="$cell" CELLDIR=c OUT=o \
    setarch "$(uname -m)" -R magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract.tcl </dev/null >"$tmp/log" 2>&1)
mkdir -p "$out"
cp "$tmp/log" "$out/extract.log"
grep -q '^EXTRACT: PASS' "$tmp/log" && [ -s "$tmp/o/${cell}_rc.spice" ] ||
    { echo "EXTRACT: FAIL $cell (see $out/extract.log)"; exit 1; }
cp "$tmp/o/${cell}_rc.spice" "$tmp/o/${cell}_lvs.spice" "$out/"
echo "EXTRACT: PASS $cell"
