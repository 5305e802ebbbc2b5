#!/usr/bin/env bash
# Strike bench test and the strike bench's gates at their limits (tests/gates/README.md). Needs `make
# extract` (build/extract), the generated cells (build/cells) and ngspice + $PDK_ROOT.
#  1. bad arguments: one line, exit 2; with no extraction, set extracts the one cell it needs (a
#     fresh clone after `make`) and runs;
#  2. gates at their limits (each case recorded with tests/gates/record.py, runner set_test):
#     the timepoint limit (a bench copy whose max_points_factor puts the limit one point below the
#     fresh clone's measured need fails naming the limit, at the need passes); "Timestep too small"
#     (tests/cases/set/timestep_collapse_rc.spice, its current exploding a tenth of a step before
#     the transient's end fails naming the run, a tenth after passes); "replica not effective"
#     (replica_min_share just above / below the intact cell's measured share; one replica
#     transistor cut; the replica-cut copy); the replica-cut figure (within one step of classic's
#     Qcrit, and against its row of reports/unmet.tsv: unmet.py's gates); the Qcrit results
#     (monotonic, PST above classic, cut copy below intact, propagated >= Qcrit), the noise
#     comparison, the timepoint headroom and the output terminals, on copies of the results;
#  3. coarse sweep of classic_inv_1 and pst_inv_1: PST's Qcrit above classic's at every rise
#     constant in both output states (PST's last charge without upset >= classic's first upset);
#     replica check (a fourth run, replica and error transistors removed, is printed only): a copy
#     of pst_inv_1 with its replica nets cut (tests/cases/set/cut_replica.sh) is flagged "replica
#     not effective" (the intact cell is not), and loses Qcrit at the longest rise constant, where
#     the restoring current matters; its Qcrit beside classic's is printed;
#     noise: at a uniform noise of +-625 uA, classic_inv_1 fails for some time and PST for less;
#     propagated Qcrit: the fourth output needs at least the charge that upsets the first;
#  4. the plot script turns the results into PNGs.
# Runs side by side never share a folder: each has an --out of its own (set runs its ngspice session
# in OUT/work/LABEL); the four sweeps' CSVs are then copied into OUT for the checks and plots.
set -u
"$(dirname "$0")/../flow/needkit.sh" set_test || exit 1
BIN=${1:-build/mazebufgen}
case $BIN in /*) ;; *) BIN=$PWD/$BIN ;; esac  # the fresh-clone case runs from another folder
ROOT=$(cd "$(dirname "$0")/.." && pwd)
EXT=${EXTRACT:-$ROOT/build/extract}
MAGS=${MAG_DIR:-$ROOT/build/cells}
OUT=${SET_TEST_OUT:-$ROOT/build/set_test}
SWEEP=(--taus 2:30:7 --charges 2:64:2 --noise 625 --extract "$EXT")
# limits: spec/hardness.tsv replica_cut.step_fC (STEP), replica_cut.sweep_step_fC (SWEEP's charge step),
#   set_test.timepoint_headroom (tests/spec_test.py holds this file to it)
STEP=2
BENCH=$ROOT/flow/strike/bench.tsv
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
rm -rf "$OUT" && mkdir -p "$OUT"
# gcase GATE CASE EXPECT GOT [NOTE]: one case of a gate (tests/gates/cases.tsv), recorded
# in build/gates/results/set_test.tsv; a gate that decided other than the case expects fails the test
python3 "$ROOT/tests/gates/record.py" set_test --start || bad "cannot start the gate record"
gcase() {
  if python3 "$ROOT/tests/gates/record.py" set_test "$1" "$2" "$3" "$4"; then ok; echo "case $1 $2: $4 (expected $3)${5:+; $5}"
  else bad "case $1 $2: the gate decided $4, expected $3${5:+; $5}"; fi
}
info() { awk -F, -v k="$2" '$1 == k { print $2 }' "$1"; }
# bench_copy KEY VALUE FILE: flow/strike/bench.tsv with one value changed
bench_copy() {
  awk -v k="$1" -v v="$2" '$1 == k { $0 = k " " v; n++ } { print } END { exit n != 1 }' "$BENCH" >"$3" || bad "bench copy: no one $1 in $BENCH"
}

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
# GATE: set_input_refused: an input file missing (no extraction and no layout to extract it from; a
# --netlist that is not there) is refused: exit 2, one line naming it, nothing written. With the file
# there the same command runs: the fresh clone below (layout_present) and --netlist on its extraction
# (netlist_present, with the limit cases)
setin() {  # CASE EXPECT STATUS PATTERN ERR: a case of set_input_refused from a run's status and stderr
  local got
  if [ "$3" -eq 0 ]; then got=pass
  elif [ "$3" -eq 2 ] && [ "$(wc -l <"$5")" -eq 1 ] && grep -q -- "$4" "$5"; then got=fail
  else bad "set_input_refused $1: status $3, '$(cat "$5")' (want 2 and one line '$4')"; return; fi
  gcase set_input_refused "$1" "$2" $got "$([ $got = fail ] && cat "$5" || echo "exit 0")"
}
# no extraction and no layout to extract it from: one line, exit 2, nothing written
"$BIN" set --cell pst_inv_1 --extract "$OUT/none" --mag-dir "$OUT/none" --out "$OUT/bad" >/dev/null 2>"$OUT/err"
setin layout_missing fail $? "no layout .*pst_inv_1.mag .*(run make first)" "$OUT/err"
# --netlist: nothing is extracted, a missing file is an error
"$BIN" set --cell pst_inv_1 --netlist "$OUT/none/x_rc.spice" --extract "$OUT/none" --mag-dir "$MAGS" --out "$OUT/bad" >/dev/null 2>"$OUT/err"
setin netlist_missing fail $? "no netlist $OUT/none/x_rc.spice" "$OUT/err"
[ ! -e "$OUT/bad" ] && [ ! -e "$OUT/none" ] && ok || bad "bad arguments left files in $OUT/bad or $OUT/none"
# a fresh clone after `make`: the generated cells but no build/extract. set (default folders, run
# from the clone) extracts the one cell it needs, with the same Magic rule as `make extract`, and runs
F=$OUT/fresh
mkdir -p "$F/build/cells" && cp "$MAGS/classic_inv_1.mag" "$F/build/cells/"
(cd "$F" && "$BIN" set --cell classic_inv_1 --taus 2:2:2 --charges 2:4:2 --noise none --out out >out.txt 2>err.txt)
rc=$?
setin layout_present pass $rc "" "$F/err.txt"
if [ $rc -eq 0 ] && grep -q "^set: extracting classic_inv_1 (Magic" "$F/err.txt" && [ -s "$F/out/classic_inv_1_tt_qcrit.csv" ] \
   && [ "$(ls "$F/build/extract")" = classic_inv_1 ]; then ok
else bad "fresh clone: status $rc, '$(grep -v '^set ' "$F/err.txt" | tail -n 2)', extract folder: $(ls "$F/build/extract" 2>&1 | tr '\n' ' ')"; fi
# the same extraction as make extract's: the same ports and as many devices, resistors and
# capacitors (Magic lists parasitics in a varying order from run to run, so not a byte compare)
shape() { awk '/^\.subckt/ { print; next } /^[XRC]/ { n[substr($1, 1, 1)]++ } END { for (k in n) print k, n[k] }' "$1" | sort; }
[ -n "$(shape "$EXT/classic_inv_1/classic_inv_1_rc.spice")" ] \
  && [ "$(shape "$F/build/extract/classic_inv_1/classic_inv_1_rc.spice")" = "$(shape "$EXT/classic_inv_1/classic_inv_1_rc.spice")" ] && ok \
  || bad "fresh clone: the extracted netlist differs in ports or element counts from $EXT/classic_inv_1/classic_inv_1_rc.spice"

# 2. the gates at their limits
# GATE cases: set_timepoint_limit. The fresh clone's run above is the measurement: its most
# demanding transient took M accepted points (timepoints_max) of a limit of max_points_factor x
# tstop/tmax, the same for every transient of a 2 ps run. Bench copies whose factor puts the limit
# at M - 1 (must fail naming it, no CSV) and at M (must pass) run on the very same netlist.
FN=$F/build/extract/classic_inv_1/classic_inv_1_rc.spice
M=$(info "$F/out/classic_inv_1_tt_info.csv" timepoints_max) SH=$(info "$F/out/classic_inv_1_tt_info.csv" timepoint_share_max)
F0=$(awk '$1 == "max_points_factor" { print $2 }' "$BENCH")
RATIO=$(awk -v m="$M" -v s="$SH" -v f="$F0" 'BEGIN { if (m > 0 && s > 0 && f > 0) printf "%.12g", int(m / s + 0.5) / f }')
# "Timestep too small": the committed collapse netlist's current switched on a tenth of the largest
# step before the stop time of the 2 ps transients (must fail naming the run) and a tenth after it
# (never reached: must pass); stop time and step read from the fresh clone's deck
read -r TSTOP TMAX < <(awk '$1 == "tran" { sub(/p$/, "", $3); sub(/p$/, "", $5); print $3, $5; exit }' "$F/out/work/classic_inv_1_tt/classic_inv_1_tt.sp")
SMALL=(--taus 2:2:2 --charges 2:4:2 --noise none)
if [ -z "$RATIO" ] || [ -z "$TSTOP" ] || [ ! -s "$FN" ]; then
  bad "no measurement for the limit cases (fresh clone: timepoints_max '$M', share '$SH', tstop '$TSTOP')"
else
  for L in $((M - 1)) $M; do
    bench_copy max_points_factor "$(awk -v l=$L -v r="$RATIO" 'BEGIN { printf "%.12g", (l - 0.5) / r }')" "$OUT/limit_$L.tsv"
    ( "$BIN" set --cell classic_inv_1 --netlist "$FN" --label limit_$L --bench "$OUT/limit_$L.tsv" "${SMALL[@]}" \
      --out "$OUT/limit/$L" >/dev/null 2>"$OUT/limit_$L.log"; echo $? >"$OUT/limit_$L.rc" ) &
  done
  for T in $(awk -v t="$TSTOP" -v m="$TMAX" 'BEGIN { printf "%.12g %.12g", t - m / 10, t + m / 10 }'); do
    sed "s/time > 60p/time > ${T}p/" "$ROOT/tests/cases/set/timestep_collapse_rc.spice" >"$OUT/collapse_$T.spice"
    grep -q "time > ${T}p" "$OUT/collapse_$T.spice" || bad "collapse netlist: no 'time > 60p' to move"
    ( "$BIN" set --cell pst_inv_1 --netlist "$OUT/collapse_$T.spice" --label collapse_$T "${SMALL[@]}" \
      --out "$OUT/collapse/$T" >/dev/null 2>"$OUT/collapse_$T.log"; echo $? >"$OUT/collapse_$T.rc" ) &
  done
  ( "$BIN" set --cell classic_inv_1 --netlist "$FN" --label netlist_present "${SMALL[@]}" --out "$OUT/netlist_present" \
    >/dev/null 2>"$OUT/netlist_present.log"; echo $? >"$OUT/netlist_present.rc" ) &
  wait
  rc=$(cat "$OUT/netlist_present.rc")
  [ $rc -ne 0 ] || [ -s "$OUT/netlist_present/netlist_present_qcrit.csv" ] || { rc=1; bad "netlist_present: no qcrit.csv"; }
  setin netlist_present pass $rc "" "$OUT/netlist_present.log"
  for L in $((M - 1)) $M; do
    rc=$(cat "$OUT/limit_$L.rc")
    if [ $rc -eq 1 ] && grep -q "strike run: high state, rise constant 2 ps, charge 2 fC: timepoint limit $L reached" "$OUT/limit_$L.log" \
       && [ ! -e "$OUT/limit/$L/limit_${L}_qcrit.csv" ]; then got=fail
    elif [ $rc -eq 0 ] && [ "$(info "$OUT/limit/$L/limit_${L}_info.csv" timepoints_max)" = "$M" ]; then got=pass
    else got=other; bad "limit $L: '$(tail -n 1 "$OUT/limit_$L.log")'"; fi
    gcase set_timepoint_limit "$([ $L -lt $M ] && echo limit_one_below_need || echo limit_at_need)" "$([ $L -lt $M ] && echo fail || echo pass)" \
      "${got/other/fail}" "need $M points, limit $L"
  done
  for T in $(awk -v t="$TSTOP" -v m="$TMAX" 'BEGIN { printf "%.12g %.12g", t - m / 10, t + m / 10 }'); do
    rc=$(cat "$OUT/collapse_$T.rc")
    if [ $rc -eq 1 ] && grep -q "^mazebufgen: set collapse_$T: strike run: high state, rise constant 2 ps, charge 2 fC: timestep too small" "$OUT/collapse_$T.log" \
       && [ ! -e "$OUT/collapse/$T/collapse_${T}_qcrit.csv" ]; then got=fail
    elif [ $rc -eq 0 ] && [ -s "$OUT/collapse/$T/collapse_${T}_qcrit.csv" ]; then got=pass
    else got=fail; bad "collapse at $T ps: '$(tail -n 1 "$OUT/collapse_$T.log")'"; fi
    gcase set_timestep_too_small "$(awk -v t=$T -v s=$TSTOP 'BEGIN { print (t < s) ? "collapse_before_stop" : "collapse_after_stop" }')" \
      "$(awk -v t=$T -v s=$TSTOP 'BEGIN { print (t < s) ? "fail" : "pass" }')" $got \
      "current explodes from $T ps, the transient stops at $TSTOP ps"
  done
fi

# 3. the damaged copies
CUT=$OUT/cut/pst_inv_1_rc.spice
mkdir -p "$OUT/cut"
if ! "$ROOT/tests/cases/set/cut_replica.sh" "$EXT/pst_inv_1/pst_inv_1_rc.spice" "$CUT" 2>"$OUT/cut.log"; then
  bad "cut_replica: $(cat "$OUT/cut.log")"
fi
# for the report only: replica and error transistors removed with their nets (no assertion)
STRIP=$OUT/cut/pst_inv_1_strip_rc.spice
"$ROOT/tests/cases/set/cut_replica.sh" --strip "$EXT/pst_inv_1/pst_inv_1_rc.spice" "$STRIP" 2>>"$OUT/cut.log" || bad "cut_replica --strip"
# the smallest cut (gate set_replica_not_effective): one replica transistor, the nfet's, moved off its net
CUT1=$OUT/cut/pst_inv_1_cut_nfet_rc.spice
"$ROOT/tests/cases/set/cut_replica.sh" --only nfet "$EXT/pst_inv_1/pst_inv_1_rc.spice" "$CUT1" 2>>"$OUT/cut.log" || bad "cut_replica --only nfet"

# four sweeps and the one-cut copy's short run at once (each ngspice runs one thread)
t0=$(date +%s)
"$BIN" set --cell pst_inv_1 --netlist "$CUT1" --label pst_inv_1_cut_nfet --taus 2:2:2 --charges 2:2:2 --noise none --out "$OUT/share/cut_nfet" \
  >"$OUT/cut_nfet.txt" 2>"$OUT/cut_nfet.err" & p5=$!
"$BIN" set --cell classic_inv_1 "${SWEEP[@]}" --out "$OUT/run/classic" >"$OUT/classic.txt" 2>"$OUT/classic.err" & p1=$!
"$BIN" set --cell pst_inv_1 "${SWEEP[@]}" --out "$OUT/run/pst" >"$OUT/pst.txt" 2>"$OUT/pst.err" & p2=$!
"$BIN" set --cell pst_inv_1 --netlist "$CUT" --label pst_inv_1_cut "${SWEEP[@]}" --out "$OUT/run/cut" >"$OUT/cut.txt" 2>"$OUT/cut.err" & p3=$!
"$BIN" set --cell pst_inv_1 --netlist "$STRIP" --label pst_inv_1_strip "${SWEEP[@]}" --out "$OUT/run/strip" >"$OUT/strip.txt" 2>"$OUT/strip.err" & p4=$!
for p in $p1 $p2 $p3 $p4 $p5; do wait $p || bad "set run $p failed"; done
for r in classic pst cut strip; do cp "$OUT/run/$r"/*.csv "$OUT/" || bad "no results in $OUT/run/$r"; done
for e in "$OUT"/*.err; do grep -q "^mazebufgen" "$e" && bad "$(basename "$e"): $(grep "^mazebufgen" "$e")"; done
echo "set_test: four sweeps in $(( $(date +%s) - t0 )) s"

# GATE cases: set_replica_not_effective. replica_min_share moved just above the intact cell's smaller
# share s (of the two states, measured by the sweep above: the flag must rise) and just below it (it
# must not): s x (1 +- 1e-3), two short runs of the intact cell
# (the smaller share: tests/cases/set/replica.py, which tests/order_strike_test.py feeds in both orders)
SMIN=$(python3 "$ROOT/tests/cases/set/replica.py" smaller "$OUT/pst_inv_1_tt_info.csv" 2>"$OUT/smin.err")
if [ -z "$SMIN" ]; then bad "$(cat "$OUT/smin.err")"
else
  for k in above below; do
    bench_copy replica_min_share "$(awk -v s="$SMIN" -v k=$k 'BEGIN { printf "%.12g", s * (k == "above" ? 1.001 : 0.999) }')" "$OUT/share_$k.tsv"
    "$BIN" set --cell pst_inv_1 --bench "$OUT/share_$k.tsv" --label share_$k --taus 2:2:2 --charges 2:2:2 --noise none \
      --extract "$EXT" --out "$OUT/share/$k" >"$OUT/share_$k.txt" 2>"$OUT/share_$k.err" &
  done
  wait
  for k in above below; do
    f=$(info "$OUT/share/$k/share_${k}_info.csv" replica_not_effective)
    case "$f:$(grep -c '^replica not effective' "$OUT/share_$k.txt")" in 1:1) got=fail ;; 0:0) got=pass ;; *) got=fail; bad "share_$k: flag '$f'" ;; esac
    gcase set_replica_not_effective "min_share_${k}_share" "$([ $k = above ] && echo fail || echo pass)" $got \
      "replica_min_share $(awk '$1 == "replica_min_share" { print $2 }' "$OUT/share_$k.tsv"), measured share $SMIN"
  done
  grep -q "^set: extracting" "$OUT"/share_*.err && bad "set extracted although $EXT has the netlist" || ok
fi

C=$OUT/classic_inv_1_tt_qcrit.csv P=$OUT/pst_inv_1_tt_qcrit.csv X=$OUT/pst_inv_1_cut_qcrit.csv
for f in $C $P $X; do [ -s "$f" ] || bad "missing $f"; done
# qcrit.csv: cell,corner,state,tau_ps,qcrit_lo_fC,qcrit_hi_fC,monotonic,max_tsw_ps,qcrit_bisect_fC
# (an empty hi means no upset up to the largest charge: use the largest charge)
join_q() { awk -F, -v max=64 'NR > 1 { print $3 "_" $4, ($5 == "" ? 0 : $5), ($6 == "" ? max + 1 : $6), ($9 == "" ? max + 1 : $9), $7 }' "$1" | sort; }
join_q $C >"$OUT/c.q"; join_q $P >"$OUT/p.q"; join_q $X >"$OUT/x.q"; join_q "$OUT/pst_inv_1_strip_qcrit.csv" >"$OUT/s.q"
[ "$(wc -l <"$OUT/c.q")" -eq 10 ] && ok || bad "classic: expected 2 states x 5 rise constants"
# the resolutions of the results: one sweep step (STEP), a bisection's last interval (RES, of 0..64
# fC; PRES of the propagated one, 0..prop_charge_factor x 64)
RES=$(awk '$1 == "bisect_steps" { print 64 / 2 ^ $2 }' "$BENCH")
PRES=$(awk '$1 == "bisect_steps" { n = $2 } $1 == "prop_charge_factor" { f = $2 } END { print f * 64 / 2 ^ n }' "$BENCH")
# GATE: set_monotonic: a sweep's switching time never returns to 0 at a larger charge (no upset,
# then upset, then none again), every rise constant, both states, both cells
monotonic() { awk '{ n++; if ($5 != 1) { m++; print "  " FILENAME ": " $1 " not monotonic in charge" } } END { exit !(n > 0 && m == 0) }' "$@"; }
monotonic "$OUT/c.q" "$OUT/p.q" && ok || bad "switching time not monotonic in charge"
# GATE: set_pst_above_classic: at every rise constant in both states PST's last charge without upset
# >= classic's first upset (grid) and PST's bisection Qcrit > classic's
pst_above() {  # CLASSIC.q PST.q
  join "$1" "$2" | awk '{ n++; if (!($6 >= $3 && $8 > $4)) { m++; printf "  %s: PST Qcrit %s-%s (bisection %s) not above classic %s-%s (%s)\n", $1, $6, $7, $8, $2, $3, $4 } }
    END { exit !(n > 0 && m == 0) }'
}
pst_above "$OUT/c.q" "$OUT/p.q" && ok || bad "PST Qcrit not above classic's: $(pst_above "$OUT/c.q" "$OUT/p.q")"
# GATE cases: set_monotonic, set_pst_above_classic, made on classic's measured results: a PST copy at
# classic's first upset (grid) and one bisection interval above its Qcrit at every key (pass); the
# same with the last key's bisection equal to classic's, or its grid one step below (fail); classic's
# results with the last key's monotonic flag cleared (fail)
n=$(wc -l <"$OUT/c.q")
awk -v r=$RES '{ print $1, $3, $3 + 2, $4 + r, 1 }' "$OUT/c.q" >"$OUT/p_pass.q"
awk -v r=$RES -v n=$n '{ print $1, $3, $3 + 2, (NR == n ? $4 : $4 + r), 1 }' "$OUT/c.q" >"$OUT/p_equal.q"
awk -v r=$RES -v st=$STEP -v n=$n '{ print $1, (NR == n ? $3 - st : $3), $3 + 2, $4 + r, 1 }' "$OUT/c.q" >"$OUT/p_grid.q"
pst_above "$OUT/c.q" "$OUT/p_pass.q" >/dev/null && got=pass || got=fail
gcase set_pst_above_classic pst_one_interval_above pass $got "PST = classic's first upset, bisection + $RES fC at every key"
pst_above "$OUT/c.q" "$OUT/p_equal.q" >/dev/null && got=pass || got=fail
gcase set_pst_above_classic pst_bisection_equal fail $got "the last key's PST bisection = classic's"
pst_above "$OUT/c.q" "$OUT/p_grid.q" >/dev/null && got=pass || got=fail
gcase set_pst_above_classic pst_grid_one_step_below fail $got "the last key's PST last safe charge one step ($STEP fC) below classic's first upset"
monotonic "$OUT/c.q" >/dev/null && got=pass || got=fail
gcase set_monotonic classic_as_measured pass $got
awk -v n=$n 'NR == n { $5 = 0 } { print }' "$OUT/c.q" >"$OUT/c_mono.q"
monotonic "$OUT/c_mono.q" >/dev/null && got=pass || got=fail
gcase set_monotonic one_key_not_monotonic fail $got "classic's results, the last key flagged not monotonic"

# GATE: set_timepoint_headroom: the timepoint limit is far above what these sweeps need: no
# transient took half of its limit (timepoint_share_max < 0.5)
headroom() { awk -v n="$(info "$1" timepoints_max)" -v s="$(info "$1" timepoint_share_max)" 'BEGIN { exit !(n > 0 && s > 0 && s < 0.5) }'; }
for c in classic_inv_1 pst_inv_1; do
  headroom "$OUT/${c}_tt_info.csv" && ok || bad "$c: timepoints_max '$(info "$OUT/${c}_tt_info.csv" timepoints_max)', share of the limit '$(info "$OUT/${c}_tt_info.csv" timepoint_share_max)'"
  echo "$c: at most $(info "$OUT/${c}_tt_info.csv" timepoints_max) accepted time points in one transient, at most $(info "$OUT/${c}_tt_info.csv" timepoint_share_max) of its limit"
done
# GATE cases: set_timepoint_headroom. classic's info with its most demanding transient at half its
# limit (lim / 2 points: fail) and one point less (pass), lim = timepoints_max / timepoint_share_max
LIM=$(awk -v n="$(info "$OUT/classic_inv_1_tt_info.csv" timepoints_max)" -v s="$(info "$OUT/classic_inv_1_tt_info.csv" timepoint_share_max)" 'BEGIN { if (s > 0) print int(n / s + 0.5) }')
for want in fail pass; do
  np=$(awk -v l="$LIM" -v w=$want 'BEGIN { h = int((l + 1) / 2); print (w == "fail" ? h : h - 1) }')
  awk -F, -v OFS=, -v n=$np -v l="$LIM" '$1 == "timepoints_max" { $2 = n } $1 == "timepoint_share_max" { $2 = sprintf("%.9g", n / l) } { print }' \
    "$OUT/classic_inv_1_tt_info.csv" >"$OUT/headroom_$want.csv"
  headroom "$OUT/headroom_$want.csv" && got=pass || got=fail
  gcase set_timepoint_headroom "$([ $want = fail ] && echo half_the_limit || echo one_point_below_half)" $want $got "$np of $LIM points"
done

# the flag on the copies: one replica transistor cut, both cut (fail: flagged), the intact cell (pass)
flag() {  # INFO TXT -> fail (flagged), pass (effective), or nothing
  case "$(info "$1" replica_not_effective):$(grep -c '^replica not effective' "$2"):$(grep -c '^replica effective' "$2")" in
    1:1:0) echo fail ;; 0:0:1) echo pass ;; esac
}
for c in "cut_nfet share/cut_nfet/pst_inv_1_cut_nfet_info.csv cut_nfet.txt fail" "cut pst_inv_1_cut_info.csv cut.txt fail" \
         "intact pst_inv_1_tt_info.csv pst.txt pass"; do
  read -r name inf txt want <<<"$c"
  got=$(flag "$OUT/$inf" "$OUT/$txt")
  [ -n "$got" ] || { got=fail; bad "$name: no replica verdict in $OUT/$txt"; }
  gcase set_replica_not_effective "pst_inv_1_$name" "$want" "$got" "$(grep '^replica' "$OUT/$txt")"
done
grep -q "^no replica" "$OUT/classic.txt" && ok || bad "classic_inv_1 should have no replica"
# GATE: set_terminals: Table II: 2 terminals on the classic output, 4 on PST, and the extracted
# terminals on each output are the topology's fingers
terminals_ok() {  # CLASSIC_INFO PST_INFO
  [ "$(info "$1" terminals_on_output)" = 2 ] && [ "$(info "$2" terminals_on_output)" = 4 ] &&
    [ "$(info "$1" terminals_on_output)" = "$(info "$1" terminals_topology_fingers)" ] &&
    [ "$(info "$2" terminals_on_output)" = "$(info "$2" terminals_topology_fingers)" ]
}
terminals_ok "$OUT/classic_inv_1_tt_info.csv" "$OUT/pst_inv_1_tt_info.csv" && ok \
  || bad "terminals on the output: classic $(info "$OUT/classic_inv_1_tt_info.csv" terminals_on_output) (topology $(info "$OUT/classic_inv_1_tt_info.csv" terminals_topology_fingers)), pst $(info "$OUT/pst_inv_1_tt_info.csv" terminals_on_output) (topology $(info "$OUT/pst_inv_1_tt_info.csv" terminals_topology_fingers))"
# GATE cases: set_terminals. PST's info as measured (pass), with one terminal more or less on its output (fail)
for d in 0 1 -1; do
  awk -F, -v OFS=, -v d=$d '$1 == "terminals_on_output" { $2 += d } { print }' "$OUT/pst_inv_1_tt_info.csv" >"$OUT/terms_$d.csv"
  terminals_ok "$OUT/classic_inv_1_tt_info.csv" "$OUT/terms_$d.csv" && got=pass || got=fail
  case $d in 0) gcase set_terminals pst_as_measured pass $got; gcase set_terminals pst_as_measured_lower pass $got ;; 1) gcase set_terminals pst_one_terminal_more fail $got ;;
             *) gcase set_terminals pst_one_terminal_less fail $got ;; esac
done
# GATE: set_cut_loses_qcrit: the cut copy loses Qcrit at 30 ps in both states: its first upset at or
# below the intact cell's last charge without upset (grid)
cut_loses() {  # CUT.q INTACT.q
  join "$1" "$2" | awk '$1 ~ /_30$/ { n++; if (!($3 <= $6)) { m++; printf "  cut copy, %s: Qcrit %s-%s not below intact (%s)\n", $1, $2, $3, $6 } }
    END { exit !(n == 2 && m == 0) }'
}
cut_loses "$OUT/x.q" "$OUT/p.q" && ok || bad "$(cut_loses "$OUT/x.q" "$OUT/p.q")"
# GATE cases: set_cut_loses_qcrit. Cut copies placed on the intact cell's measured grid edge at 30 ps:
# first upset at the intact's last safe charge (pass), one step above it in the low state (fail)
for want in pass fail; do
  awk -v st=$STEP -v w=$want '$1 ~ /_30$/ { $3 = $2 + ($1 == "low_30" && w == "fail" ? st : 0) } { print }' "$OUT/p.q" >"$OUT/x_$want.q"
  cut_loses "$OUT/x_$want.q" "$OUT/p.q" >/dev/null && got=pass || got=fail
  gcase set_cut_loses_qcrit "cut_first_upset_$([ $want = pass ] && echo at || echo one_step_above)_intact_safe" $want $got
done
# GATE: set_prop_above_qcrit: propagated Qcrit (qprop, 10th column; empty = the fourth output does
# not flip up to 2 x 64 fC): the fourth output needs at least the charge that upsets the first
# (electrical masking), at every rise constant, in both states, for both cells
prop_ok() {
  awk -F, 'NR > 1 { n++; if ($9 != "" && ($10 == "" || $10 + 0 >= $9 + 0)) ok++; else print FILENAME ": " $3 " " $4 " ps: Qcrit " $9 ", fourth output " $10 }
           END { exit !(n == 10 && ok == n) }' "$1"
}
for f in $C $P; do
  prop_ok "$f" && ok || bad "propagated Qcrit below Qcrit or missing in $(basename "$f")"
done
# GATE cases: set_prop_above_qcrit. classic's results with every fourth-output Qcrit at its Qcrit
# (pass), the last one a bisection interval ($PRES fC) below (fail)
for want in pass fail; do
  awk -F, -v OFS=, -v r=$PRES -v w=$want 'NR > 1 { $10 = $9 - (NR == 11 && w == "fail" ? r : 0) } { print }' "$C" >"$OUT/prop_$want.csv"
  prop_ok "$OUT/prop_$want.csv" >/dev/null && got=pass || got=fail
  gcase set_prop_above_qcrit "prop_$([ $want = pass ] && echo at_qcrit || echo one_interval_below)" $want $got
done
# GATE: set_noise_pst_below: at +-625 uA classic_inv_1 fails for some time and PST for less
# noise.csv: cell,corner,amp_uA,failed_high_ps,failed_low_ps,failed_ps
noise_ok() { awk -v c="$1" -v p="$2" 'BEGIN { exit !(c > 0 && p < c) }'; }
nc=$(awk -F, 'NR == 2 { print $6 }' "$OUT/classic_inv_1_tt_noise.csv") np=$(awk -F, 'NR == 2 { print $6 }' "$OUT/pst_inv_1_tt_noise.csv")
noise_ok "$nc" "$np" && ok || bad "noise failed time: classic '$nc' ps, pst '$np' ps (want classic > 0 and pst below it)"
# GATE cases: set_noise_pst_below. PST's failed time at classic's measured one (fail) and 0.1 % below it (pass)
noise_ok "$nc" "$nc" && got=pass || got=fail
gcase set_noise_pst_below pst_equal_classic fail $got "pst $nc ps"
noise_ok "$nc" "$(awk -v c="$nc" 'BEGIN { printf "%.9g", c * 0.999 }')" && got=pass || got=fail
gcase set_noise_pst_below pst_just_below_classic pass $got "pst $nc x 0.999 ps"
echo "noise +-625 uA, failed time in 10 ns: classic_inv_1 $nc ps, pst_inv_1 $np ps"
echo "Qcrit by bisection (fC): replica cut, replica+error removed (strip), classic, intact PST; cut within one step ($STEP fC) of classic?"
join "$OUT/x.q" "$OUT/c.q" | join - "$OUT/p.q" | join - "$OUT/s.q" | sort -t_ -k1,1 -k2,2n | awk -v st=$STEP '{ d = $4 - $8; printf "  %-8s cut %6.2f  strip %6.2f  classic %6.2f  intact %6.2f  %s\n", $1, $4, $16, $8, $12, (d <= st && d >= -st) ? "within one step" : "not within one step" }'
# The replica-cut figure (spec/hardness.tsv replica_cut.step_fC: with its replica nets cut the cell has
# no restoring path, so it shows the classic cell's Qcrit to the sweep's resolution): the cut copy shows
# the classic cell's Qcrit within one sweep step, at every rise constant and in both states. Its miss is a row of reports/unmet.tsv (flow/unmet/unmet.py):
# a miss not listed fails, and so does a listed row once it is met or its measured value changed.
# GATE: set_replica_cut_step: |cut - classic| (bisection Qcrit) <= one sweep step (STEP fC) at every
# rise constant in both states; prints "MET MEASURED" (1 when met; the worst key), or nothing and the
# reason on stderr (tests/cases/set/replica.py, which tests/order_strike_test.py feeds in both orders)
cut_figure() {  # CUT.q CLASSIC.q
  python3 "$ROOT/tests/cases/set/replica.py" worst "$1" "$2" "$STEP"
}
# the figure (met or not, measured) against its row of reports/unmet.tsv: flow/unmet/unmet.py's gates
# unmet_listed, unmet_stale, unmet_latest (LIST: the list, a copy for the cases)
unmet_expect() {  # MEASURED MET LOG [LIST]
  python3 "$ROOT/flow/unmet/unmet.py" ${4:+--list "$4"} expect replica_cut_qcrit pst_inv_1 --target "|cut - classic| <= 1 step (2 fC)" \
    --measured "$1" --met "$2" --command "make set-test" >"$3" 2>&1
}
read -r met worst < <(cut_figure "$OUT/x.q" "$OUT/c.q" 2>"$OUT/worst.err")
[ -n "$met" ] || bad "replica-cut figure: $(cat "$OUT/worst.err")"
measured=$(echo "$worst" | tr '_' ' ')
if unmet_expect "$measured" "$met" "$OUT/unmet.txt"; then ok
else bad "unmet list: $(cat "$OUT/unmet.txt")"; fi
echo "replica cut, worst distance to classic: $measured; $(tail -1 "$OUT/unmet.txt")"
# GATE cases: set_replica_cut_step. Cut copies' Qcrit placed on classic's measured ones: every rise
# constant and state at +-(step - e) (must be met), the same with the last one at +-(step + e) (must
# not), e = step / 10
E=$(awk -v s=$STEP 'BEGIN { print s / 10 }')
for side in upper lower; do
  sg=$([ $side = upper ] && echo 1 || echo -1)
  for want in pass fail; do
    awk -v d="$(awk -v s=$STEP -v e=$E -v g=$sg 'BEGIN { print g * (s - e) }')" -v last="$(awk -v s=$STEP -v e=$E -v g=$sg -v w=$want 'BEGIN { print g * (w == "fail" ? s + e : s - e) }')" \
      -v n="$(wc -l <"$OUT/c.q")" '{ $4 = $4 + (NR == n ? last : d); print }' "$OUT/c.q" >"$OUT/x_${side}_$want.q"
    read -r m _ < <(cut_figure "$OUT/x_${side}_$want.q" "$OUT/c.q")
    gcase set_replica_cut_step "cut_at_classic_${side}_$want" $want "$([ "$m" = 1 ] && echo pass || echo fail)" \
      "$(tail -1 "$OUT/x_${side}_$want.q" | awk '{ print $1 }') at classic's $([ $sg = 1 ] && echo + || echo -)$([ $want = fail ] && echo "($STEP + $E)" || echo "($STEP - $E)") fC"
  done
done
# Cases of unmet.py's gates on this figure (unmet_latest, unmet_stale, unmet_listed). The measured
# figure as CI reads it (pass); its first value one printed digit (0.1 fC) up or down (fail: the row
# no longer holds); met turned to its opposite (fail: a stale row, or a miss not listed); the list
# without this figure's row (fail while the figure is missed: a miss not listed)
unmet_expect "$measured" "$met" "$OUT/unmet_same.txt" && got=pass || got=fail
gcase unmet_latest replica_cut_unchanged pass $got "$measured"
gcase unmet_latest replica_cut_unchanged_lower pass $got "the same run, the pass on the lower side"
for d in 0.1 -0.1; do
  off=$(echo "$measured" | awk -v d=$d '{ $1 = sprintf("%.1f", $1 + d); print }')
  unmet_expect "$off" "$met" "$OUT/unmet_off.txt" && got=pass || got=fail
  gcase unmet_latest "replica_cut_value_$([ $d = 0.1 ] && echo up || echo down)_0.1" fail $got "$off"
done
unmet_expect "$measured" $((1 - met)) "$OUT/unmet_met.txt" && got=pass || got=fail
gcase "$([ $met = 0 ] && echo unmet_stale || echo unmet_listed)" replica_cut_met_flipped fail $got "met $((1 - met))"
awk -F'\t' '!($1 == "replica_cut_qcrit" && $2 == "pst_inv_1")' "$ROOT/reports/unmet.tsv" >"$OUT/unmet_norow.tsv"
unmet_expect "$measured" "$met" "$OUT/unmet_norow.txt" "$OUT/unmet_norow.tsv" && got=pass || got=fail
gcase unmet_listed replica_cut_row_removed "$([ $met = 0 ] && echo fail || echo pass)" $got "reports/unmet.tsv without its row"

# 4. plots
if python3 "$ROOT/flow/strike/plot.py" "$OUT" "$OUT/plots" tt >"$OUT/plot.log" 2>&1; then
  for f in "$OUT"/plots/*.png; do
    [ "$(head -c 4 "$f" | od -An -c | tr -d ' ')" = "211PNG" ] || bad "$f is not a PNG"
  done
  [ "$(ls "$OUT"/plots/*.png 2>/dev/null | wc -l)" -ge 3 ] && ok || bad "fewer than 3 plots"
else
  bad "plot.py: $(tail -2 "$OUT/plot.log")"
fi
# corner tables: with one corner, PST's mean gain over classic is positive in both states (as the
# sweep above asserts point by point); a corner no cell was run at is an error, not an empty table
if python3 "$ROOT/flow/strike/corners.py" "$OUT" "$OUT/plots" tt >"$OUT/corners.md" 2>"$OUT/corners.log"; then
  grep -Eq '^\| pst_inv_1 \| \+[0-9]+% / \+[0-9]+% \|$' "$OUT/corners.md" && ok || bad "corners.py: no positive pst_inv_1 gain row"
  [ -s "$OUT/plots/corners_x1.png" ] && ok || bad "corners.py: no corners_x1.png"
else
  bad "corners.py tt: $(tail -2 "$OUT/corners.log")"
fi
python3 "$ROOT/flow/strike/corners.py" "$OUT" "$OUT/plots" tt,ss >/dev/null 2>"$OUT/corners.log" && bad "corners.py tt,ss: no ss runs, yet no error" \
  || { grep -q "no cell .* was run at all of tt, ss" "$OUT/corners.log" && ok || bad "corners.py tt,ss: $(cat "$OUT/corners.log")"; }

echo "set_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
