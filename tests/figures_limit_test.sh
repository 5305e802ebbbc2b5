#!/usr/bin/env bash
# The time-point limit of verify/figures.py qcrit at its edge (gates figures_timepoint_limit and
# figures_timestep_too_small). verify/figures.py reads its strike settings from verify/figures_qcrit.tsv
# beside it, so each case runs the unchanged figures.py from a copy of verify/ whose figures_qcrit.tsv
# differs in the keys the case names (the other folders it reads are links to this checkout's):
#   measure  one rise constant (2 ps), the high state of classic_inv_1: the session prints M, the most
#            accepted time points one transient took; tstop/tmax read from its deck
#   limit    max_points_factor putting the limit at M - 1 (must fail naming the limit, no result file)
#            and at M (must pass, M again)
#   collapse tests/cases/set/timestep_collapse_rc.spice (not a cell: a current that explodes from 60 ps)
#            as pst_inv_1's netlist, the explosion moved to a tenth of the largest step before tstop
#            (ngspice ends the transient early: must fail naming the run) and a tenth after (never
#            reached: must pass)
# Recorded with tests/gates/record.py (runner figures_limit). Usage: tests/figures_limit_test.sh [EXTDIR]
# NOGATE: a case runner: it fails when a case decides other than expected
set -u
"$(dirname "$0")/../flow/needkit.sh" figures_limit_test || exit 1
cd "$(dirname "$0")/.." || exit 1
ROOT=$PWD
EXT=${1:-build/extract}
OUT=build/gates/figures_limit
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
[ -s "$EXT/classic_inv_1/classic_inv_1_rc.spice" ] || { echo "figures_limit_test: no $EXT/classic_inv_1/classic_inv_1_rc.spice (make extract)"; exit 1; }
rm -rf "$OUT" && mkdir -p "$OUT" || exit 1
python3 tests/gates/record.py figures_limit --start || exit 1

# copy NAME KEY=VALUE...: OUT/NAME/verify (figures.py, figures_qcrit.tsv with the keys set), links to
# the rest; fails when a key is not in the file
copy() {
  local d=$OUT/$1; shift
  mkdir -p "$d/verify" "$d/build" || return 1
  cp verify/figures.py "$d/verify/" || return 1
  for x in tech timing; do ln -s "$ROOT/$x" "$d/$x" || return 1; done
  ln -s "$ROOT/build/models" "$d/build/models" || return 1
  python3 - "$d/verify/figures_qcrit.tsv" "$@" <<'EOF' || return 1
import sys
text = open("verify/figures_qcrit.tsv").read().split("\n")
for kv in sys.argv[2:]:
    k, v = kv.split("=", 1)
    at = [i for i, l in enumerate(text) if l.split("\t")[0] == k]
    if len(at) != 1:
        sys.exit(f"figures_limit_test: no one '{k}' row in verify/figures_qcrit.tsv")
    w = text[at[0]].split("\t")
    text[at[0]] = "\t".join([k, v] + w[2:])
open(sys.argv[1], "w").write("\n".join(text))
EOF
}
# run NAME CELL EXTDIR: the copy's figures.py, high state; rc in OUT/NAME.rc, output in OUT/NAME.log
run() {
  python3 "$OUT/$1/verify/figures.py" qcrit "$2" --state high --ext "$3" --out "$OUT/$1/out" >"$OUT/$1.log" 2>&1
  echo $? >"$OUT/$1.rc"
}

# 1. the measurement
copy measure taus_ps=2 && run measure classic_inv_1 "$EXT"
M=$(sed -n 's/^figures: classic_inv_1 qcrit: at most \([0-9]*\) accepted time points in a transient$/\1/p' "$OUT/measure.log")
DECK=$(find "$OUT/measure/out/work" -name classic_inv_1_qcrit_high.sp 2>/dev/null | head -n 1)
read -r TSTOP TMAX < <(awk '$1 == "tran" { print $3, $5; exit }' "${DECK:-/nonexistent}" 2>/dev/null)
RATIO=$(awk -v t="${TSTOP:-0}" -v m="${TMAX:-0}" 'BEGIN { if (t > 0 && m > 0) printf "%.12g", t / m }')
if [ "$(cat "$OUT/measure.rc")" != 0 ] || [ -z "$M" ] || [ -z "$RATIO" ]; then
  bad "no measurement for the limit cases (rc $(cat "$OUT/measure.rc"), M '$M', tstop '$TSTOP', tmax '$TMAX'; $OUT/measure.log)"
  echo "figures_limit_test: $pass passed, $fail failed"
  exit 1
fi
echo "figures_limit: classic_inv_1, 2 ps, high: at most $M points, tstop/tmax $RATIO"

# 2. the cases, side by side (each in its own copy)
for L in $((M - 1)) $M; do
  copy limit_$L taus_ps=2 max_points_factor="$(awk -v l=$L -v r="$RATIO" 'BEGIN { printf "%.12g", (l - 0.5) / r }')" \
    && run limit_$L classic_inv_1 "$EXT" &
done
CT=$(awk -v t="$TSTOP" -v m="$TMAX" 'BEGIN { printf "%.12g %.12g", t * 1e12 - m * 1e11, t * 1e12 + m * 1e11 }')
for T in $CT; do
  mkdir -p "$OUT/ext_$T/pst_inv_1"
  sed "s/time > 60p/time > ${T}p/" tests/cases/set/timestep_collapse_rc.spice >"$OUT/ext_$T/pst_inv_1/pst_inv_1_rc.spice"
  grep -q "time > ${T}p" "$OUT/ext_$T/pst_inv_1/pst_inv_1_rc.spice" || bad "collapse netlist: no 'time > 60p' to move"
  copy collapse_$T taus_ps=2 && run collapse_$T pst_inv_1 "$OUT/ext_$T" &
done
wait

for L in $((M - 1)) $M; do
  rc=$(cat "$OUT/limit_$L.rc" 2>/dev/null)
  res=$OUT/limit_$L/out/classic_inv_1_qcrit_high.tsv
  if [ "$rc" = 1 ] && grep -q "^figures: classic_inv_1 qcrit [qp] high 2: timepoint limit $L reached" "$OUT/limit_$L.log" \
     && [ ! -e "$res" ]; then got=fail
  elif [ "$rc" = 0 ] && grep -q "at most $M accepted time points" "$OUT/limit_$L.log" && [ -s "$res" ]; then got=pass
  else got=other; bad "limit $L: rc '$rc', '$(tail -n 1 "$OUT/limit_$L.log")'"; fi
  case_=$([ $L -lt $M ] && echo limit_one_below_need || echo limit_at_need)
  want=$([ $L -lt $M ] && echo fail || echo pass)
  python3 tests/gates/record.py figures_limit figures_timepoint_limit $case_ $want "${got/other/fail}" && ok \
    || bad "figures_timepoint_limit $case_: expected $want (need $M points, limit $L)"
  echo "CASE figures_timepoint_limit $case_: ${got/other/fail} (expected $want; need $M points, limit $L)"
done
for T in $CT; do
  rc=$(cat "$OUT/collapse_$T.rc" 2>/dev/null)
  res=$OUT/collapse_$T/out/pst_inv_1_qcrit_high.tsv
  if [ "$rc" = 1 ] && grep -q "^figures: pst_inv_1 qcrit [qp] high 2: the transient ended before tstop" "$OUT/collapse_$T.log" \
     && [ ! -e "$res" ]; then got=fail
  elif [ "$rc" = 0 ] && [ -s "$res" ]; then got=pass
  else got=other; bad "collapse at $T ps: rc '$rc', '$(tail -n 1 "$OUT/collapse_$T.log")'"; fi
  before=$(awk -v t=$T -v s="$TSTOP" 'BEGIN { print (t < s * 1e12) ? 1 : 0 }')
  case_=$([ $before = 1 ] && echo collapse_before_stop || echo collapse_after_stop)
  want=$([ $before = 1 ] && echo fail || echo pass)
  python3 tests/gates/record.py figures_limit figures_timestep_too_small $case_ $want "${got/other/fail}" && ok \
    || bad "figures_timestep_too_small $case_: expected $want (current explodes from $T ps)"
  echo "CASE figures_timestep_too_small $case_: ${got/other/fail} (expected $want; explodes from $T ps, tstop $TSTOP s)"
done
echo "figures_limit_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
