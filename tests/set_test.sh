#!/usr/bin/env bash
# Strike bench test (issue 7). Needs `make extract` (build/extract), the generated cells
# (build/cells) and ngspice + $PDK_ROOT.
#  1. bad arguments: one line, exit 2; a transient that reaches the timepoint limit or whose
#     timestep collapses is a failure that names the run and the reason (exit 1, no CSV); with no
#     extraction, set extracts the one cell it needs (a fresh clone after `make`) and runs;
#  2. coarse sweep of classic_inv_1 and pst_inv_1: PST's Qcrit above classic's at every rise
#     constant in both output states (PST's last charge without upset >= classic's first upset);
#  3. replica check (a fourth run, replica and error transistors removed, is printed only): a copy of pst_inv_1 with its replica nets cut (tests/cases/set/cut_replica.sh)
#     is flagged "replica not effective" (the intact cell is not), and loses Qcrit at the longest
#     rise constant, where the restoring current matters; its Qcrit beside classic's is printed;
#     noise: at a uniform noise of +-625 uA, classic_inv_1 fails for some time and PST for less;
#     propagated Qcrit: the fourth output needs at least the charge that upsets the first;
#  4. the plot script turns the results into PNGs.
set -u
"$(dirname "$0")/../flow/needkit.sh" set_test || exit 1
BIN=${1:-build/mazebufgen}
case $BIN in /*) ;; *) BIN=$PWD/$BIN ;; esac  # the fresh-clone case runs from another folder
ROOT=$(cd "$(dirname "$0")/.." && pwd)
EXT=${EXTRACT:-$ROOT/build/extract}
MAGS=${MAG_DIR:-$ROOT/build/cells}
OUT=${SET_TEST_OUT:-$ROOT/build/set_test}
SWEEP=(--taus 2:30:7 --charges 2:64:2 --noise 625 --extract "$EXT" --out "$OUT")
STEP=2
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
rm -rf "$OUT" && mkdir -p "$OUT"

# 1. bad arguments
expect2() {
  local pat=$1; shift
  "$BIN" set "$@" --extract "$EXT" --out "$OUT/bad" >/dev/null 2>"$OUT/err"
  local rc=$?
  if [ $rc -eq 2 ] && [ "$(wc -l <"$OUT/err")" -eq 1 ] && grep -q -- "$pat" "$OUT/err"; then ok
  else bad "set $* -> status $rc, '$(cat "$OUT/err")' (want 2 and '$pat')"; fi
}
expect2 "stop is below start" --cell pst_inv_1 --taus 30:2:2
expect2 "unknown cell 'nand_1'" --cell nand_1
expect2 "unknown corner 'xx'" --cell pst_inv_1 --corner xx
expect2 "step must be positive" --cell pst_inv_1 --charges 1:10:0
expect2 "not start:stop:step" --cell pst_inv_1 --charges 1:10
expect2 "not a one-input" --cell tie_1
expect2 "needs --cell" --taus 2:30:2
expect2 "must be at least 1" --cell pst_inv_1 --prop-factor 0.5
# no extraction and no layout to extract it from: one line, exit 2, nothing written
"$BIN" set --cell pst_inv_1 --extract "$OUT/none" --mag-dir "$OUT/none" --out "$OUT/bad" >/dev/null 2>"$OUT/err"
[ $? -eq 2 ] && [ "$(wc -l <"$OUT/err")" -eq 1 ] && grep -q "no layout .*pst_inv_1.mag .*(run make first)" "$OUT/err" && ok \
  || bad "missing extraction and layout: $(cat "$OUT/err")"
# --netlist: nothing is extracted, a missing file is an error
"$BIN" set --cell pst_inv_1 --netlist "$OUT/none/x_rc.spice" --extract "$OUT/none" --mag-dir "$MAGS" --out "$OUT/bad" >/dev/null 2>"$OUT/err"
[ $? -eq 2 ] && grep -q "no netlist $OUT/none/x_rc.spice" "$OUT/err" && ok || bad "missing --netlist: $(cat "$OUT/err")"
[ ! -e "$OUT/bad" ] && [ ! -e "$OUT/none" ] && ok || bad "bad arguments left files in $OUT/bad or $OUT/none"
# timepoint limit: with 0.05 x tstop/tmax points (43 at 2 ps) the first strike transient (858
# points) stops early; the run fails naming the transient and the limit, exit 1, no result CSV
sed 's/^max_points_factor .*/max_points_factor 0.05/' "$ROOT/flow/set/bench.tsv" >"$OUT/limit_bench.tsv"
"$BIN" set --cell classic_inv_1 --bench "$OUT/limit_bench.tsv" --taus 2:2:2 --charges 2:4:2 --noise none \
    --extract "$EXT" --out "$OUT/limit" >/dev/null 2>"$OUT/limit.log"
rc=$?
if [ $rc -eq 1 ] && grep -q "strike run: high state, rise constant 2 ps, charge 2 fC: timepoint limit 43 reached" "$OUT/limit.log" \
   && ! ls "$OUT"/limit/*.csv >/dev/null 2>&1; then ok
else bad "timepoint limit: status $rc, '$(tail -n 1 "$OUT/limit.log")'"; fi
# ngspice's own floor: a netlist whose current explodes after the strike (tests/cases/set) ends the
# first transient with "Timestep too small": a failure naming the run, exit 1, no CSV
"$BIN" set --cell pst_inv_1 --netlist "$ROOT/tests/cases/set/timestep_collapse_rc.spice" --label collapse --taus 2:2:2 \
    --charges 2:4:2 --noise none --out "$OUT/collapse" >/dev/null 2>"$OUT/collapse.log"
rc=$?
if [ $rc -eq 1 ] && grep -q "strike run: high state, rise constant 2 ps, charge 2 fC: timestep too small" "$OUT/collapse.log" \
   && ! ls "$OUT"/collapse/*.csv >/dev/null 2>&1; then ok
else bad "timestep too small: status $rc, '$(tail -n 1 "$OUT/collapse.log")'"; fi
# a fresh clone after `make`: the generated cells but no build/extract. set (default folders, run
# from the clone) extracts the one cell it needs, with the same Magic rule as `make extract`, and runs
F=$OUT/fresh
mkdir -p "$F/build/cells" && cp "$MAGS/classic_inv_1.mag" "$F/build/cells/"
(cd "$F" && "$BIN" set --cell classic_inv_1 --taus 2:2:2 --charges 2:4:2 --noise none --out out >out.txt 2>err.txt)
rc=$?
if [ $rc -eq 0 ] && grep -q "^set: extracting classic_inv_1 (Magic" "$F/err.txt" && [ -s "$F/out/classic_inv_1_tt_qcrit.csv" ] \
   && [ "$(ls "$F/build/extract")" = classic_inv_1 ]; then ok
else bad "fresh clone: status $rc, '$(grep -v '^set ' "$F/err.txt" | tail -n 2)', extract folder: $(ls "$F/build/extract" 2>&1 | tr '\n' ' ')"; fi
# the same extraction as make extract's: the same ports and as many devices, resistors and
# capacitors (Magic lists parasitics in a varying order from run to run, so not a byte compare)
shape() { awk '/^\.subckt/ { print; next } /^[XRC]/ { n[substr($1, 1, 1)]++ } END { for (k in n) print k, n[k] }' "$1" | sort; }
[ -n "$(shape "$EXT/classic_inv_1/classic_inv_1_rc.spice")" ] \
  && [ "$(shape "$F/build/extract/classic_inv_1/classic_inv_1_rc.spice")" = "$(shape "$EXT/classic_inv_1/classic_inv_1_rc.spice")" ] && ok \
  || bad "fresh clone: the extracted netlist differs in ports or element counts from $EXT/classic_inv_1/classic_inv_1_rc.spice"
grep -q "^set: extracting" "$OUT/limit.log" && bad "set extracted although $EXT has the netlist" || ok

# 3. the damaged copy
CUT=$OUT/cut/pst_inv_1_rc.spice
mkdir -p "$OUT/cut"
if ! "$ROOT/tests/cases/set/cut_replica.sh" "$EXT/pst_inv_1/pst_inv_1_rc.spice" "$CUT" 2>"$OUT/cut.log"; then
  bad "cut_replica: $(cat "$OUT/cut.log")"
fi
# for the report only: replica and error transistors removed with their nets (no assertion)
STRIP=$OUT/cut/pst_inv_1_strip_rc.spice
"$ROOT/tests/cases/set/cut_replica.sh" --strip "$EXT/pst_inv_1/pst_inv_1_rc.spice" "$STRIP" 2>>"$OUT/cut.log" || bad "cut_replica --strip"

# 2. three sessions at once (each ngspice runs one thread)
t0=$(date +%s)
"$BIN" set --cell classic_inv_1 "${SWEEP[@]}" >"$OUT/classic.txt" 2>"$OUT/classic.err" & p1=$!
"$BIN" set --cell pst_inv_1 "${SWEEP[@]}" >"$OUT/pst.txt" 2>"$OUT/pst.err" & p2=$!
"$BIN" set --cell pst_inv_1 --netlist "$CUT" --label pst_inv_1_cut "${SWEEP[@]}" >"$OUT/cut.txt" 2>"$OUT/cut.err" & p3=$!
"$BIN" set --cell pst_inv_1 --netlist "$STRIP" --label pst_inv_1_strip "${SWEEP[@]}" >"$OUT/strip.txt" 2>"$OUT/strip.err" & p4=$!
for p in $p1 $p2 $p3 $p4; do wait $p || bad "set run $p failed"; done
for e in "$OUT"/*.err; do grep -q "^mazebufgen" "$e" && bad "$(basename "$e"): $(grep "^mazebufgen" "$e")"; done
echo "set_test: four sweeps in $(( $(date +%s) - t0 )) s"

C=$OUT/classic_inv_1_tt_qcrit.csv P=$OUT/pst_inv_1_tt_qcrit.csv X=$OUT/pst_inv_1_cut_qcrit.csv
for f in $C $P $X; do [ -s "$f" ] || bad "missing $f"; done
# qcrit.csv: cell,corner,state,tau_ps,qcrit_lo_fC,qcrit_hi_fC,monotonic,max_tsw_ps,qcrit_bisect_fC
# (an empty hi means no upset up to the largest charge: use the largest charge)
join_q() { awk -F, -v max=64 'NR > 1 { print $3 "_" $4, ($5 == "" ? 0 : $5), ($6 == "" ? max + 1 : $6), ($9 == "" ? max + 1 : $9), $7 }' "$1" | sort; }
join_q $C >"$OUT/c.q"; join_q $P >"$OUT/p.q"; join_q $X >"$OUT/x.q"; join_q "$OUT/pst_inv_1_strip_qcrit.csv" >"$OUT/s.q"
[ "$(wc -l <"$OUT/c.q")" -eq 10 ] && ok || bad "classic: expected 2 states x 5 rise constants"
while read -r key clo chi cbis cmono plo phi pbis pmono; do
  [ "$cmono" = 1 ] && [ "$pmono" = 1 ] || bad "$key: switching time not monotonic in charge"
  if awk -v a="$plo" -v b="$chi" -v x="$pbis" -v y="$cbis" 'BEGIN { exit !(a >= b && x > y) }'; then ok
  else bad "$key: PST Qcrit $plo-$phi (bisection $pbis) not above classic $clo-$chi ($cbis)"; fi
done < <(join "$OUT/c.q" "$OUT/p.q")

info() { awk -F, -v k="$2" '$1 == k { print $2 }' "$1"; }
# the timepoint limit is far above what these sweeps need: no transient took half of its limit
for c in classic_inv_1 pst_inv_1; do
  n=$(info "$OUT/${c}_tt_info.csv" timepoints_max) sh=$(info "$OUT/${c}_tt_info.csv" timepoint_share_max)
  awk -v n="$n" -v s="$sh" 'BEGIN { exit !(n > 0 && s > 0 && s < 0.5) }' && ok || bad "$c: timepoints_max '$n', share of the limit '$sh'"
  echo "$c: at most $n accepted time points in one transient, at most $sh of its limit"
done
[ "$(info "$OUT/pst_inv_1_cut_info.csv" replica_not_effective)" = 1 ] && grep -q "^replica not effective" "$OUT/cut.txt" && ok \
  || bad "cut copy not flagged 'replica not effective'"
[ "$(info "$OUT/pst_inv_1_tt_info.csv" replica_not_effective)" = 0 ] && grep -q "^replica effective" "$OUT/pst.txt" && ok \
  || bad "intact pst_inv_1 flagged"
grep -q "^no replica" "$OUT/classic.txt" && ok || bad "classic_inv_1 should have no replica"
# Table II: 2 terminals on the classic output, 4 on PST
[ "$(info "$OUT/classic_inv_1_tt_info.csv" terminals_on_output)" = 2 ] && [ "$(info "$OUT/pst_inv_1_tt_info.csv" terminals_on_output)" = 4 ] \
  && ok || bad "terminals on the output: classic $(info "$OUT/classic_inv_1_tt_info.csv" terminals_on_output), pst $(info "$OUT/pst_inv_1_tt_info.csv" terminals_on_output)"
# and the extracted fingers on the output are the topology's
for c in classic_inv_1 pst_inv_1; do
  [ "$(info "$OUT/${c}_tt_info.csv" terminals_on_output)" = "$(info "$OUT/${c}_tt_info.csv" terminals_topology_fingers)" ] && ok || bad "$c: extracted terminals differ from the topology's fingers"
done
# the cut copy loses Qcrit at 30 ps (at least one step below the intact cell's last safe charge)
for s in high low; do
  read -r xlo xhi plo < <(join "$OUT/x.q" "$OUT/p.q" | awk -v k="${s}_30" '$1 == k { print $2, $3, $6 }')
  awk -v a="$xhi" -v b="$plo" 'BEGIN { exit !(a <= b) }' && ok || bad "cut copy, $s node, 30 ps: Qcrit $xlo-$xhi not below intact ($plo)"
done
# propagated Qcrit (qprop, 10th column; empty = the fourth output does not flip up to 2 x 64 fC):
# the fourth output needs at least the charge that upsets the first (electrical masking), at every
# rise constant, in both states, for both cells
for f in $C $P; do
  awk -F, 'NR > 1 { n++; if ($9 != "" && ($10 == "" || $10 + 0 >= $9 + 0)) ok++; else print FILENAME ": " $3 " " $4 " ps: Qcrit " $9 ", fourth output " $10 }
           END { exit !(n == 10 && ok == n) }' "$f" && ok || bad "propagated Qcrit below Qcrit or missing in $(basename "$f")"
done
# noise.csv: cell,corner,amp_uA,failed_high_ps,failed_low_ps,failed_ps
nc=$(awk -F, 'NR == 2 { print $6 }' "$OUT/classic_inv_1_tt_noise.csv") np=$(awk -F, 'NR == 2 { print $6 }' "$OUT/pst_inv_1_tt_noise.csv")
awk -v c="$nc" -v p="$np" 'BEGIN { exit !(c > 0 && p < c) }' && ok || bad "noise failed time: classic '$nc' ps, pst '$np' ps (want classic > 0 and pst below it)"
echo "noise +-625 uA, failed time in 10 ns: classic_inv_1 $nc ps, pst_inv_1 $np ps"
echo "Qcrit by bisection (fC): replica cut, replica+error removed (strip), classic, intact PST; cut within one step ($STEP fC) of classic?"
join "$OUT/x.q" "$OUT/c.q" | join - "$OUT/p.q" | join - "$OUT/s.q" | sort -t_ -k1,1 -k2,2n | awk -v st=$STEP '{ d = $4 - $8; printf "  %-8s cut %6.2f  strip %6.2f  classic %6.2f  intact %6.2f  %s\n", $1, $4, $16, $8, $12, (d <= st && d >= -st) ? "within one step" : "not within one step" }'
# The mission's figure: the cut copy shows the classic cell's Qcrit within one sweep step, at every
# rise constant and in both states. Its miss is a row of reports/unmet.tsv (flow/unmet/unmet.py):
# a miss not listed fails, and so does a listed row once it is met or its measured value changed.
read -r met worst < <(join "$OUT/x.q" "$OUT/c.q" | awk -v st=$STEP '{ d = $4 - $8; if (d < 0) d = -d; if (d > w) { w = d; k = $1; c = $4; q = $8 } }
  END { split(k, kk, "_"); printf "%d %s\n", (w <= st), sprintf("%.1f_vs_%.1f_fC_(%s,_%s_ps)", c, q, kk[1], kk[2]) }')
measured=$(echo "$worst" | tr '_' ' ')
if python3 "$ROOT/flow/unmet/unmet.py" expect replica_cut_qcrit pst_inv_1 --target "|cut - classic| <= 1 step (2 fC)" \
     --measured "$measured" --met "$met" --command "make set-test" >"$OUT/unmet.txt" 2>&1; then ok
else bad "unmet list: $(cat "$OUT/unmet.txt")"; fi
echo "replica cut, worst distance to classic: $measured; $(tail -1 "$OUT/unmet.txt")"

# 4. plots
if python3 "$ROOT/flow/set/plot.py" "$OUT" "$OUT/plots" tt >"$OUT/plot.log" 2>&1; then
  for f in "$OUT"/plots/*.png; do
    [ "$(head -c 4 "$f" | od -An -c | tr -d ' ')" = "211PNG" ] || bad "$f is not a PNG"
  done
  [ "$(ls "$OUT"/plots/*.png 2>/dev/null | wc -l)" -ge 3 ] && ok || bad "fewer than 3 plots"
else
  bad "plot.py: $(tail -2 "$OUT/plot.log")"
fi
# corner tables: with one corner, PST's mean gain over classic is positive in both states (as the
# sweep above asserts point by point); a corner no cell was run at is an error, not an empty table
if python3 "$ROOT/flow/set/corners.py" "$OUT" "$OUT/plots" tt >"$OUT/corners.md" 2>"$OUT/corners.log"; then
  grep -Eq '^\| pst_inv_1 \| \+[0-9]+% / \+[0-9]+% \|$' "$OUT/corners.md" && ok || bad "corners.py: no positive pst_inv_1 gain row"
  [ -s "$OUT/plots/corners_x1.png" ] && ok || bad "corners.py: no corners_x1.png"
else
  bad "corners.py tt: $(tail -2 "$OUT/corners.log")"
fi
python3 "$ROOT/flow/set/corners.py" "$OUT" "$OUT/plots" tt,ss >/dev/null 2>"$OUT/corners.log" && bad "corners.py tt,ss: no ss runs, yet no error" \
  || { grep -q "no cell .* was run at all of tt, ss" "$OUT/corners.log" && ok || bad "corners.py tt,ss: $(cat "$OUT/corners.log")"; }

echo "set_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
