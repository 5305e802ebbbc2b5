#!/usr/bin/env bash
# Chain test: one unlisted drive, pst_inv_3 (tests/cases/anycell/cells.list), through every
# view of `make lib CELLS=...` (flow/cells.mk) in a temporary OUT, with a coarse strike sweep:
#  1. bad input to the flow (an unknown or repeated name, an empty list or list file, a missing list
#     file, both lists, an OUT among the sources): one line, exit 2, nothing written (a list file empty
#     or missing: cases of the gate anycell_input_refused, judged in refused());
#  2. the chain: cells, DRC/LVS clean, extraction, strike bench, datasheets, characterisation at every
#     corner, LEF/Liberty/GDS/Verilog, each step's progress line;
#  3. every view against a source it was not written from, and its gates at their limits
#     (tests/anycell/views.py, recorded as runner anycell): LEF macro of the .sym's width, the cell in
#     each Liberty with its pins, function and full tables, the merged Verilog's delays those of
#     OUT/specify.tsv and no estimate left (flow/lib/check_verilog.py), the datasheet's figures beside
#     the kit cell of the nearest drive, the speed.tsv row, the strike results in qcrit_tt.csv;
#  4. OpenSTA reads each Liberty and times a netlist of the cell (flow/lib/check_sta.py), OpenROAD
#     places it with our LEF (flow/lib/check_lef.py), the corners list the same cell (check_corners.py);
#  5. every Liberty entry of the cell at every corner against the independent bench (flow/verify.mk
#     verify-lib on OUT/lib, VERIFY_ALL=1);
#  6. every figure of the cell's datasheet and speed.tsv row (tt, ss) and its Qcrit and propagated Qcrit
#     in qcrit_tt.csv and the datasheet, measured again by the independent bench beside the kit's nearest
#     drive (flow/verify_figures.mk verify-figures-list: verify/figures.py, its own decks and readers),
#     within verify/figures_tol.tsv; and one case of its gate figures_complete: a copy of OUT without
#     set/qcrit_tt.csv must fail (the compare's other gates have their cases in verify-figures-test).
# Usage: tests/anycell_test.sh [BIN]   (BIN: build/mazebufgen; ANYCELL_OUT: build/anycell; ANYCELL_J: nproc)
# NOGATE: the bad-input and progress checks hold no limit; the views' gates are in tests/anycell/views.py
# and flow/lib/check_verilog.py, the others in the scripts it runs (check_cell, check_sta, check_lef,
# check_corners, verify/check.py, verify/figures.py)
set -u
"$(dirname "$0")/../flow/needkit.sh" anycell_test || exit 1
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT" || exit 1
BIN=${1:-build/mazebufgen}
OUT=${ANYCELL_OUT:-build/anycell}
J=${ANYCELL_J:-$(nproc)}
# under CI's make graph (a job server in MAKEFLAGS) the makes below take the graph's slots; alone, J
case " ${MAKEFLAGS:-} " in *jobserver-auth*) JOBS= ;; *) JOBS=-j$J ;; esac
CASES=tests/cases/anycell
CELL=pst_inv_3
# coarse: the two ends of the rise constants, 4 fC steps, no noise run (tests/set_test.sh sweeps the release)
SET_ARGS="--taus 2:30:28 --charges 4:64:4 --noise none"
TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
CORNERS=$(awk -F'\t' '!/^#/ && NF && $1 != "corner" { print $2 }' tech/sky130A/corners.tsv)
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
[ -x "$BIN" ] || { echo "anycell_test: no generator $BIN (run make first)"; exit 1; }
rm -rf "$OUT"
t0=$SECONDS

# 1. bad input: one line naming it, exit 2, nothing written (no OUT, nor the OUT a case names)
# A list file empty or missing is also a case of the gate anycell_input_refused (INCASE=CASE), recorded
# after views.py starts the record of runner anycell (below); the list file there: the chain (list_file_read)
inputs=()
refused() {  # PATTERN VAR=VALUE...
  local pat=$1; shift
  local msg rc
  msg=$(make --no-print-directory -f flow/cells.mk user-lib BIN="$BIN" OUT="$OUT" "$@" 2>&1); rc=$?
  # GATE: anycell_input_refused (a list file empty or missing: exit 2, one line naming it, nothing written)
  if [ $rc -eq 2 ] && [ "$(printf '%s\n' "$msg" | wc -l)" -eq 1 ] && printf '%s' "$msg" | grep -q -- "$pat" \
     && [ ! -e "$OUT" ] && [ ! -e "$CASES/out" ]; then ok; [ -z "${INCASE:-}" ] || inputs+=("$INCASE fail fail")
  else bad "make lib $*: exit $rc, '$msg' (want exit 2, one line with '$pat', nothing written)"
    [ -z "${INCASE:-}" ] || [ $rc -ne 0 ] || inputs+=("$INCASE fail pass"); fi
}
refused "unknown cell 'pst_nand_3'" CELLS="pst_inv_3 pst_nand_3"
refused "cell 'pst_inv_3' is given twice" CELLS="pst_inv_3,pst_inv_3"
refused "empty cell list" CELLS=
INCASE=empty_list_file refused "CELL_LIST=$CASES/empty.list: empty cell list" CELL_LIST=$CASES/empty.list
INCASE=missing_list_file refused "$CASES/missing.list: no such file" CELL_LIST=$CASES/missing.list
refused "not both" CELLS=$CELL CELL_LIST=$CASES/cells.list
refused "no cell list"
refused "never among the sources" CELLS=$CELL OUT=$CASES/out
echo "anycell: bad input refused ($pass cases)"

# 2. the chain, as a user runs it: the top Makefile's `make lib` with a list (the progress lines are
# the user's)
mkdir -p "$OUT"
make --no-print-directory $JOBS lib CELL_LIST=$CASES/cells.list OUT="$OUT" BIN="$BIN" \
  SET_ARGS="$SET_ARGS" >"$OUT/chain.log" 2>&1
rc=$? chain_rc=$?
grep -v "^set $CELL" "$OUT/chain.log"   # all but the strike bench's progress
if [ $rc -ne 0 ]; then
  bad "make lib CELL_LIST=$CASES/cells.list: exit $rc (log $OUT/chain.log)"
  echo "anycell_test: $pass passed, $fail failed"
  exit 1
fi
echo "anycell: chain $((SECONDS - t0)) s"
steps=("cells: 1 generated" "check: 1 clean" "ext: 1 extracted" "strike: 1 at tt" "datasheets: 1 " "views: $OUT/lib" "lib: 1 cells")
for k in $CORNERS; do steps+=("char $k: 1/1"); done
for line in "${steps[@]}"; do
  [ "$(grep -cF "$line" "$OUT/chain.log")" -eq 1 ] && ok || bad "not one progress line '$line' in $OUT/chain.log"
done
[ "$(cat "$OUT/check/$CELL.stamp" 2>/dev/null)" = PASS ] && ok || bad "$OUT/check/$CELL.stamp is not PASS"

# 3. every view, and the gates at their limits
python3 tests/anycell/views.py "$OUT" $CELL --runner anycell --work "$OUT/cases" && ok || bad "views (tests/anycell/views.py)"
# the cases of anycell_input_refused (1. above), the list file read by the chain (2.) beside them
inputs+=("list_file_read pass $([ $chain_rc -eq 0 ] && echo pass || echo fail)")
for l in "${inputs[@]}"; do
  read -r c e g <<<"$l"
  python3 tests/gates/record.py anycell anycell_input_refused "$c" "$e" "$g" && ok && echo "CASE anycell_input_refused $c: $g (expected $e)" \
    || bad "anycell_input_refused $c: expected $e, decided $g"
done

# 4. OpenSTA, OpenROAD, the corner files
for k in $CORNERS; do
  python3 flow/lib/check_sta.py "$OUT/lib/mazebufgen__$k.lib" $CASES/sta_top.v anycell_top 1 && ok || bad "STA $k"
done
python3 flow/lib/check_lef.py "$TLEF" "$OUT/lib/mazebufgen.lef" "$OUT/lib/mazebufgen__tt_025C_1v80.lib" $CASES/sta_top.v anycell_top \
  && ok || bad "OpenROAD placement with $OUT/lib/mazebufgen.lef"
python3 flow/lib/check_corners.py $(for k in $CORNERS; do echo "$OUT/lib/mazebufgen__$k.lib"; done) && ok || bad "corner files"

# 5. every Liberty entry of the cell at every corner, by the independent bench (verify/)
make --no-print-directory -f flow/verify.mk $JOBS verify-lib VERIFY_ALL=1 CELLDIR="$OUT/cells" EXTDIR="$OUT/ext" \
  LIBDIR="$OUT/lib" VDIR="$OUT/verify" && ok || bad "verify-lib on $OUT/lib"

# 6. the reported figures and Qcrit, by the independent bench (verify/figures.py compare: its gates decide)
t6=$SECONDS
VF="$OUT/verify/figures"
make --no-print-directory -f flow/verify_figures.mk $JOBS verify-figures-list CELL_LIST=$CASES/cells.list OUT="$OUT" \
  VFDIR="$VF" >"$OUT/figures.log" 2>&1 && ok || bad "verify-figures-list on $OUT (log $OUT/figures.log)"
cat "$OUT/figures.log"
# figures_complete on the list: OUT's reports as made pass it (a compare that did not run decides nothing:
# recorded as fail), the same reports without qcrit_tt.csv must fail, naming the gate
got=fail
grep -q "^verify-figures: [0-9]* figures compared" "$OUT/figures.log" && ! grep -q "^FAIL figures_complete" "$OUT/figures.log" && got=pass
python3 tests/gates/record.py anycell figures_complete list_as_made pass $got && ok \
  || bad "figures_complete list_as_made: expected pass, decided $got (log $OUT/figures.log)"
echo "CASE figures_complete list_as_made: $got (expected pass)"
rm -rf "$OUT/cases/figures" && mkdir -p "$OUT/cases/figures" && cp -a "$OUT/speed.tsv" "$OUT/datasheets" "$OUT/cases/figures/"
msg=$(python3 verify/figures.py compare --meas "$VF" --reports "$OUT/cases/figures" --cells "$VF/cells.tsv" 2>&1); rc=$?
got=pass; [ $rc -ne 0 ] && printf '%s\n' "$msg" | grep -q "^FAIL figures_complete: no .*qcrit_tt.csv" && got=fail
python3 tests/gates/record.py anycell figures_complete list_qcrit_csv_missing fail $got && ok \
  || bad "figures_complete list_qcrit_csv_missing: expected fail, decided $got: $msg"
echo "CASE figures_complete list_qcrit_csv_missing: $got (expected fail)"
echo "anycell: figures $((SECONDS - t6)) s"

echo "anycell_test: $pass passed, $fail failed, $((SECONDS - t0)) s"
[ $fail -eq 0 ]
