#!/usr/bin/env bash
# One run folder per ngspice session, for verify/ and the strike bench. ngspice writes files into its
# working folder, so every session of verify/bench.py (OUT/work/CELL_CORNER), verify/figures.py measure
# and qcrit (OUT/work/NAME) and `mazebufgen set` (OUT/work/LABEL) runs in a folder of its own holding
# its deck and log. Per stage, the two cells of tests/cases/runfolder_verify/runs.tsv are run at once
# in one OUT (as make -j runs them) and one after the other in another OUT:
#   - gate runfolder_verify_parallel_equal: every result file of the runs side by side equals the same
#     session's run alone, byte for byte (cmp; set's info.csv without its runtime_s line, a wall time);
#     cases (runner runfolder_verify): a copy of one result unchanged (pass) and with one byte changed
#     (fail);
#   - the shared OUT/work holds exactly the two sessions' folders, each with its deck and log, and
#     nothing is written into the folder the sessions are started from;
#   - verify/bench.py --from-log on a session's log as written passes and gives the session's JSON byte
#     for byte; on a copy whose first line says it is a deliberate test bug and whose first transient
#     measurement line is garbled (a stray character after the value) it fails in one line naming the
#     cell, the corner, the unparsable line and the log, and writes no JSON.
# Usage: tests/runfolder_verify_test.sh [BIN] [EXTDIR]   (defaults build/mazebufgen, build/extract;
# outputs in RUNFOLDER_VERIFY_OUT, default build/gates/runfolder_verify). Needs make, make extract and
# make models.
set -u
"$(dirname "$0")/../flow/needkit.sh" runfolder_verify_test || exit 1
cd "$(dirname "$0")/.." || exit 1
ROOT=$PWD
abs() { case $1 in /*) echo "$1" ;; *) echo "$ROOT/$1" ;; esac; }
BIN=$(abs "${1:-build/mazebufgen}")
EXT=$(abs "${2:-build/extract}")
OUT=$(abs "${RUNFOLDER_VERIFY_OUT:-build/gates/runfolder_verify}")
RUNS=tests/cases/runfolder_verify/runs.tsv
R=runfolder_verify
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }
get() { awk -F'\t' -v k="$1" '$1 == k { print $2; n++ } END { exit n != 1 }' "$RUNS"; }
CELLS=($(get cells)) BC=$(get bench_corner) FC=$(get figures_corner) QS=$(get qcrit_state) SC=$(get set_corner)
SET_ARGS=($(get set_args))
if [ ${#CELLS[@]} -ne 2 ] || [ -z "$BC" ] || [ -z "$FC" ] || [ -z "$QS" ] || [ -z "$SC" ] || [ ${#SET_ARGS[@]} -eq 0 ]; then
  echo "runfolder_verify_test: $RUNS needs two cells and one of each key"; exit 1
fi
[ -x "$BIN" ] || { echo "runfolder_verify_test: no generator $BIN (make)"; exit 1; }
for c in "${CELLS[@]}"; do
  [ -s "$EXT/$c/${c}_rc.spice" ] || { echo "runfolder_verify_test: no $EXT/$c/${c}_rc.spice (make extract)"; exit 1; }
done
rm -rf "$OUT" && mkdir -p "$OUT/cwd" "$OUT/log" "$OUT/cases" || exit 1
python3 tests/gates/record.py $R --start || exit 1
STAGES=(bench measure qcrit set)

# session STAGE CELL DIR TAG: one session of STAGE on CELL, results in DIR, started from OUT/cwd; its
# output in OUT/log/TAG_STAGE_CELL.txt; fails as the session does
session() {
  local st=$1 c=$2 d=$3 log=$OUT/log/$4_$1_$2.txt
  mkdir -p "$d" && cd "$OUT/cwd" || return 1
  case $st in
    bench) python3 "$ROOT/verify/bench.py" --lib "$ROOT/lib/mazebufgen__$BC.lib" --cell "$c" --corner "$BC" \
             --netlist "$EXT/$c/${c}_rc.spice" --out "$d/$c.json" --work "$d/work" ;;
    measure) python3 "$ROOT/verify/figures.py" measure "$c" "$FC" --ext "$EXT" --out "$d" ;;
    qcrit) python3 "$ROOT/verify/figures.py" qcrit "$c" --state "$QS" --ext "$EXT" --out "$d" ;;
    set) "$BIN" set --cell "$c" --corner "$SC" "${SET_ARGS[@]}" --extract "$EXT" --out "$d" ;;
  esac >"$log" 2>&1
  local rc=$?
  cd "$ROOT"
  [ $rc -eq 0 ] || { echo "$4 $st $c: exit $rc: $(tail -n 1 "$log")"; return 1; }
}
# results STAGE CELL: the session's result files; rundir STAGE CELL: the name of its own folder in OUT/work
results() {
  case $1 in
    bench) echo "$2.json" ;; measure) echo "$2_$FC.tsv" ;; qcrit) echo "$2_qcrit_$QS.tsv" ;;
    set) echo "$2_${SC}_strike.csv $2_${SC}_qcrit.csv $2_${SC}_noise.csv $2_${SC}_info.csv" ;;
  esac
}
rundir() {
  case $1 in bench) echo "$2_$BC" ;; measure) echo "$2_$FC" ;; qcrit) echo "$2_qcrit_$QS" ;; set) echo "$2_$SC" ;; esac
}

# the same sessions one after the other, then two at once per stage
t0=$(date +%s)
for st in "${STAGES[@]}"; do
  for c in "${CELLS[@]}"; do session $st $c "$OUT/serial/$st" serial || bad "serial $st $c did not run"; done
done
t1=$(date +%s)
for st in "${STAGES[@]}"; do
  pids=()
  for c in "${CELLS[@]}"; do session $st $c "$OUT/parallel/$st" parallel & pids+=($!); done
  for i in 0 1; do wait ${pids[$i]} || bad "parallel $st ${CELLS[$i]} did not run"; done
done
t2=$(date +%s)
echo "runfolder_verify_test: ${#STAGES[@]} stages x ${#CELLS[@]} cells, one after the other $((t1 - t0)) s, two at once $((t2 - t1)) s"

# GATE: runfolder_verify_parallel_equal: a result of a session run beside another session of its stage
# equals, byte for byte, the same session's result run alone (set's info.csv without its runtime_s line)
same() {  # ALONE BESIDE
  [ -s "$1" ] && [ -s "$2" ] || return 1
  case $1 in
    *_info.csv) cmp -s <(grep -v '^runtime_s,' "$1") <(grep -v '^runtime_s,' "$2") ;;
    *) cmp -s "$1" "$2" ;;
  esac
}
n=0
for st in "${STAGES[@]}"; do
  for c in "${CELLS[@]}"; do
    for f in $(results $st $c); do
      n=$((n + 1))
      same "$OUT/serial/$st/$f" "$OUT/parallel/$st/$f" && ok || bad "$st $c: $f run beside ${CELLS[*]} differs from its run alone (or is missing)"
    done
  done
done
echo "runfolder_verify_test: $n result files compared (cmp)"
# GATE cases: runfolder_verify_parallel_equal. The first cell's bench JSON run beside the other, copied
# unchanged (pass) and with one byte changed (fail: its last digit one up, 9 -> 0; a deliberate test bug
# written to OUT/cases, its name says so: JSON has no comment line)
C1=${CELLS[0]}
A=$OUT/serial/bench/$C1.json P=$OUT/parallel/bench/$C1.json
BUG=$OUT/cases/one_byte_changed.DELIBERATE_TEST_BUG.json
cp "$P" "$OUT/cases/unchanged.json" 2>/dev/null || bad "no $P"
python3 - "$P" "$BUG" <<'EOF' || bad "cannot change a byte of $P"
import re, sys
t = open(sys.argv[1], "rb").read()
k = [m.start() for m in re.finditer(rb"[0-9]", t)][-1]
open(sys.argv[2], "wb").write(t[:k] + str((int(t[k:k + 1]) + 1) % 10).encode() + t[k + 1:])
EOF
[ "$(cmp -l "$P" "$BUG" 2>/dev/null | wc -l)" = 1 ] && ok || bad "the changed copy differs from $P in other than one byte"
for k in unchanged one_byte_changed; do
  f=$OUT/cases/unchanged.json want=pass
  [ $k = unchanged ] || f=$BUG want=fail
  same "$A" "$f" && got=pass || got=fail
  python3 tests/gates/record.py $R runfolder_verify_parallel_equal "$k" $want $got && ok \
    || bad "case runfolder_verify_parallel_equal $k: the gate decided $got, expected $want"
  echo "case runfolder_verify_parallel_equal $k: $got (expected $want)"
done

# each session in a folder of its own: the stage's shared OUT/work holds exactly the two sessions'
# folders, each with its deck and log; nothing landed in the folder the sessions were started from
for st in "${STAGES[@]}"; do
  want=$(for c in "${CELLS[@]}"; do rundir $st $c; done | sort | tr '\n' ' ')
  have=$(ls -A "$OUT/parallel/$st/work" 2>/dev/null | sort | tr '\n' ' ')
  [ "$have" = "$want" ] && ok || bad "$st: OUT/work holds '$have', not the sessions' folders '$want'"
  for c in "${CELLS[@]}"; do
    r=$(rundir $st $c) b=$([ $st = bench ] && echo $c || rundir $st $c)
    [ -s "$OUT/parallel/$st/work/$r/$b.sp" ] && [ -s "$OUT/parallel/$st/work/$r/$b.log" ] && ok \
      || bad "$st $c: no deck and log in OUT/work/$r"
  done
done
[ -z "$(ls -A "$OUT/cwd")" ] && ok || bad "sessions wrote into the folder they were started from: $(ls -A "$OUT/cwd" | tr '\n' ' ')"

# verify/bench.py on its session's log (--from-log): as written (pass, the same JSON), and a copy with its
# first transient measurement line garbled (must fail in one line naming it); no JSON on failure. Both
# are cases of the gate verify_input_refused (judged here)
LOG=$OUT/parallel/bench/work/${C1}_$BC/$C1.log
fromlog() {  # LOG JSON -> status; stderr in JSON.err
  python3 verify/bench.py --lib "$ROOT/lib/mazebufgen__$BC.lib" --cell "$C1" --corner "$BC" --netlist "$EXT/$C1/${C1}_rc.spice" \
    --out "$2" --from-log "$1" >/dev/null 2>"$2.err"
}
if fromlog "$LOG" "$OUT/cases/fromlog.json" && cmp -s "$OUT/cases/fromlog.json" "$A"; then ok; got=pass
else bad "bench.py --from-log on $LOG: '$(head -n 1 "$OUT/cases/fromlog.json.err")', or a JSON other than the session's"; got=fail; fi
python3 tests/gates/record.py $R verify_input_refused log_as_written pass $got || bad "verify_input_refused log_as_written: decided $got"
G=$OUT/cases/garbled.log
awk -v f="$C1" 'BEGIN { print "* DELIBERATE TEST BUG (tests/runfolder_verify_test.sh): a copy of the session log of " f " with its first transient measurement line garbled; bench.py must refuse it" }
  !done && $1 == "VM" && $2 ~ /^tr_/ && NF == 4 { $4 = $4 "x"; done = 1; line = $0 } { print } END { print line > "/dev/stderr"; exit !done }' \
  "$LOG" >"$G" 2>"$G.line" || bad "no transient measurement line in $LOG"
GL=$(cat "$G.line")
fromlog "$G" "$OUT/cases/garbled.json"
rc=$?
msg=$(cat "$OUT/cases/garbled.json.err")
# GATE: verify_input_refused (a garbled log: status 1, one line naming the line and the log, no JSON)
if [ $rc -eq 1 ] && [ "$(wc -l <"$OUT/cases/garbled.json.err")" -eq 1 ] && [ ! -e "$OUT/cases/garbled.json" ] &&
   [ "$msg" = "verify bench $BC $C1: FAIL unparsable measurement line '$GL' (see $G)" ]; then ok; got=fail
else bad "bench.py on the garbled log: status $rc, '$msg' (want 1 and one line naming '$GL' and $G)"; got=; [ $rc -ne 0 ] || got=pass; fi
[ -z "$got" ] || python3 tests/gates/record.py $R verify_input_refused log_line_garbled fail $got \
  || bad "verify_input_refused log_line_garbled: decided $got"
echo "garbled log: $msg"

echo "runfolder_verify_test: $pass passed, $fail failed"
[ $fail -eq 0 ]
