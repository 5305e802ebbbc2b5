#!/usr/bin/env bash
# One run folder per worker, and a check that cannot run fails (for char/ and timing/). Writes build/runfolder/test/ (made fresh); records its cases in
# build/gates/results/runfolder_timing.tsv (tests/gates/record.py). Prints "N passed, M failed"; exit 1 on
# a failure. Needs ngspice, the kit, build/cells, build/extract and build/models (make, make extract).
#
# 1. The three benches that run one ngspice session per cell (the characteriser char/characterise.py,
#    the datasheet bench timing/characterise.py, simcheck timing/simcheck.py) each run on two cells at
#    once into one output folder, as make -j runs them, then on the same cells one after the other
#    into another. Each session has its own run folder OUT/work/CELL_CORNER (ngspice's working
#    folder); the results of the two must be equal byte for byte (gate runfolder_timing_parallel_equal) and
#    the shared output folders hold nothing but results and work/ (gate runfolder_timing_shared_clean).
# 2. A check that cannot run fails, with one line naming the cell, the corner and the log: copies of
#    the serial runs' deck, log and netlist, each with one deliberate test bug (its first line says
#    so), must fail with that line, and the unchanged input must pass (gates bench_ngspice_status,
#    simcheck_measured, engine_meas_parse, simcheck_make_status).
set -u
"$(dirname "$0")/../flow/needkit.sh" runfolder_timing_test || exit 1
cd "$(dirname "$0")/.."
CELLDIR=${RUNFOLDER_CELLS:-build/cells}
EXTDIR=${RUNFOLDER_EXT:-build/extract}
O=build/runfolder/test
rm -rf "$O" && mkdir -p "$O/cases"
R=runfolder_timing
python3 tests/gates/record.py "$R" --start
pass=0 fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }
record() {   # GATE CASE EXPECT GOT WHY
    if python3 tests/gates/record.py "$R" "$1" "$2" "$3" "$4"; then ok "$1 $2: $4 ($5)"
    else bad "$1 $2: expected $3, got $4 ($5)"; fi
}

CELLS="classic_inv_1 pst_inv_1"
LIBCORNER=tt_025C_1v80     # the characteriser's corner name (tech/sky130A/corners.tsv)
CORNER=tt                  # the timing benches' short name of the same corner
# bench MODE CELL: one run of a bench on one cell into $O/MODE
char()  { python3 char/characterise.py --cell "$2" --sym "$CELLDIR/$2.sym" --netlist "$EXTDIR/$2/$2_rc.spice" \
              --corner $LIBCORNER --out "$O/$1/char/$LIBCORNER/$2.json"; }
sheet() { python3 timing/characterise.py "$2" $CORNER --cells "$CELLDIR" --ext "$EXTDIR" --out "$O/$1/sim/char"; }
check() { python3 timing/simcheck.py "$2" $CORNER --cells "$CELLDIR" --ext "$EXTDIR" --out "$O/$1/sim/check"; }
# the shared output folder of each bench and its result files per cell
folder() { case $1 in char) echo "char/$LIBCORNER" ;; sheet) echo sim/char ;; check) echo sim/check ;; esac; }
results() {   # BENCH CELL
    case $1 in
        char)  echo "char/$LIBCORNER/$2.json" ;;
        sheet) echo "sim/char/${2}_$CORNER.json" ;;
        check) echo "sim/check/${2}_$CORNER.res sim/check/${2}_$CORNER.log" ;;
    esac
}
# the bytes of a result that are results: the datasheet JSON without its wall time ("secs"), the
# simcheck verdict without its seconds, the simcheck log's measurement lines (ngspice's progress
# lines, "Reference value", follow the wall clock)
norm() {   # FILE -> stdout
    case $1 in
        */sim/char/*.json) grep -v '^ "secs": ' "$1" ;;
        *.res) sed 's/ ([0-9.]* s):/:/' "$1" ;;
        *.log) grep -E '^[A-Za-z0-9_]+ += ' "$1" ;;
        *) cat "$1" ;;
    esac
}

# ---- 1. two at once against one after the other ----------------------------------------------
for b in char sheet check; do
    pids=""
    for c in $CELLS; do $b par "$c" >"$O/par_${b}_$c.out" 2>&1 & pids="$pids $!"; done
    st=0
    for p in $pids; do wait "$p" || st=1; done
    [ $st -eq 0 ] || bad "$b: a run of the two at once failed: $(cat "$O"/par_"${b}"_*.out | tail -n 3)"
    for c in $CELLS; do $b ser "$c" >"$O/ser_${b}_$c.out" 2>&1 || bad "$b $c: the serial run failed: $(tail -n 2 "$O/ser_${b}_$c.out")"; done
done
same() {   # A B: their result bytes equal (cmp)
    # GATE: runfolder_timing_parallel_equal: a result of runs made at once equals the serial run's byte for byte
    cmp -s <(norm "$1") <(norm "$2")
}
n=0 diff=""
for b in char sheet check; do
    for c in $CELLS; do
        for f in $(results $b "$c"); do
            n=$((n + 1))
            if [ ! -s "$O/par/$f" ] || [ ! -s "$O/ser/$f" ]; then diff="$diff $f(missing)"
            elif ! same "$O/par/$f" "$O/ser/$f"; then diff="$diff $f"; fi
        done
    done
done
[ -z "$diff" ] && got=pass || got=fail
record runfolder_timing_parallel_equal results_unchanged pass $got "$n result files of 2 cells x 3 benches run two at once against one after the other${diff:+, differ:$diff}"
# just past: one byte of a result changed (one digit of a value, +1), compared with the serial run's
bump() {   # IN OUT PATTERN: OUT = IN with the first digit after the first match of PATTERN +1
    python3 - "$1" "$2" "$3" <<'EOF'
import re, sys
src, dst, pat = sys.argv[1:]
t = open(src).read()
m = re.search(pat, t, re.M)
i = next(j for j in range(m.end(), len(t)) if t[j] in "012345678")
open(dst, "w").write(t[:i] + str(int(t[i]) + 1) + t[i + 1:])
EOF
}
for x in "char char/$LIBCORNER/classic_inv_1.json cell_rise" "sheet sim/char/classic_inv_1_$CORNER.json tpd_rise_ps" \
         "check sim/check/classic_inv_1_$CORNER.log ^y_1_max"; do
    set -- $x
    d="$O/cases/one_byte_$1"; mkdir -p "$d"
    cp "$O/par/$2" "$d/" && bump "$O/par/$2" "$d/$(basename "$2")" "$3" || { bad "case one_byte_$1 not made"; continue; }
    cmp -s "$O/par/$2" "$d/$(basename "$2")" && { bad "case one_byte_$1: nothing changed"; continue; }
    same "$d/$(basename "$2")" "$O/ser/$2" && got=pass || got=fail
    record runfolder_timing_parallel_equal "one_byte_$1" fail $got "$2 of the two-at-once run with one digit after '$3' +1"
done

# the shared output folders: results and work/ only, every run in work/ of its own
clean() {   # MODE BENCH: the entries of the bench's shared folder that are neither results nor work/
    local d; d="$O/$1/$(folder "$2")"
    # GATE: runfolder_timing_shared_clean: entries in a bench's shared output folder other than its results and work/: 0
    find "$d" -mindepth 1 -maxdepth 1 ! -name work ! -name '*.json' ! -name '*.res' ! -name '*.log' -printf '%f '
}
extra=""
for b in char sheet check; do
    e=$(clean par $b)
    [ -n "$e" ] && extra="$extra $(folder $b): $e"
    for c in $CELLS; do
        r=$([ $b = char ] && echo "${c}_$LIBCORNER" || echo "${c}_$CORNER")
        ls "$O/par/$(folder $b)/work/$r/$r".*  >/dev/null 2>&1 || extra="$extra no run folder work/$r in $(folder $b)"
    done
done
[ -z "$extra" ] && got=pass || got=fail
record runfolder_timing_shared_clean as_run pass $got "the two-at-once runs' shared folders${extra:+:$extra}"
d="$O/cases/shared_extra/sim/char"; mkdir -p "$d" && cp -r "$O/par/sim/char/." "$d/"
echo "* deliberate test bug: a file ngspice writes into its working folder, put in the shared folder" >"$d/bsim4v5.out"
[ -z "$(O=$O/cases/shared_extra clean . sheet)" ] && got=pass || got=fail
record runfolder_timing_shared_clean one_extra_file fail $got "a copy of the datasheet bench's shared folder with one bsim4v5.out beside the results"

# ---- 2. a check that cannot run fails --------------------------------------------------------
gate() {   # GATE CASE EXPECT PATTERN COMMAND...: the check passes (exit 0) or fails (non-zero and a
           # line matching PATTERN, its one-line reason); anything else did not decide
    local g=$1 c=$2 e=$3 pat=$4 rc got why; shift 4
    "$@" >"$O/cases/$c.out" 2>&1; rc=$?
    if [ $rc -eq 0 ]; then got=pass why=$(tail -n 1 "$O/cases/$c.out" | cut -c1-200)
    elif grep -q -- "$pat" "$O/cases/$c.out"; then got=fail why=$(grep -m1 -- "$pat" "$O/cases/$c.out" | cut -c1-260)
    else
        [ "$e" = pass ] && got=fail || got=pass
        python3 tests/gates/record.py "$R" "$g" "$c" "$e" "$got"
        bad "$g $c: the check did not decide (exit $rc): $(tail -n 3 "$O/cases/$c.out" | cut -c1-300)"; return
    fi
    record "$g" "$c" "$e" $got "$why"
}
C1=classic_inv_1
SLOG="$O/ser/sim/check/${C1}_$CORNER.log"
SDECK="$O/ser/sim/check/work/${C1}_$CORNER/${C1}_$CORNER.spice"
CLOG="$O/ser/char/$LIBCORNER/work/${C1}_$LIBCORNER/${C1}_$LIBCORNER.log"

# bench_ngspice_status (timing/benchlib.py run_ngspice): the serial simcheck deck run again as it is,
# and a copy that ends its control block with `quit 1` after every measurement
run_deck() {   # DECK NAME: benchlib.run_ngspice on the deck in a run folder of its own
    python3 - "$1" "$O/cases" "$2" "$C1 $CORNER" <<'EOF'
import os, sys
sys.path.insert(0, "timing")
import benchlib as bl
deck, out, name, who = sys.argv[1:]
try:
    vals, log, secs = bl.run_ngspice(open(deck).read(), os.path.join(bl.run_folder(out, name), name + ".spice"), who)
except bl.NgspiceError as e:
    print(e)
    sys.exit(1)
print(f"{deck}: ngspice exit status 0, {len(vals)} measurements")
EOF
}
D="$O/cases/deck_quit_1.spice"
{ echo "* deliberate test bug: quit 1 ends the control block, after every measurement (ngspice exits with status 1)"
  sed '1d; s/^\.endc$/quit 1\n.endc/' "$SDECK"; } >"$D"
gate bench_ngspice_status deck_unchanged pass "ngspice exited with status" run_deck "$SDECK" deck_unchanged
gate bench_ngspice_status deck_quit_1 fail "^$C1 $CORNER: ngspice exited with status 1 (see .*deck_quit_1.log)" run_deck "$D" deck_quit_1
# through simcheck.py: a netlist copy whose pfet model no library defines (ngspice stops, status 1)
U="$O/cases/undefined_model"
mkdir -p "$U/ext/$C1"
{ echo "* deliberate test bug: the pfet's model renamed to one no library defines"
  sed 's/sky130_fd_pr__pfet_01v8 /sky130_fd_pr__pfet_01v8_deliberate_test_bug /' "$EXTDIR/$C1/${C1}_rc.spice"; } >"$U/ext/$C1/${C1}_rc.spice"
gate bench_ngspice_status simcheck_undefined_model fail "\[bench_ngspice_status\] $C1 $CORNER: ngspice exited with status 1 (see .*${C1}_$CORNER.log)" \
    python3 timing/simcheck.py $C1 $CORNER --cells "$CELLDIR" --ext "$U/ext" --out "$U/out"

# simcheck_measured (timing/simcheck.py): the serial run's log, and copies with one measurement the
# decisions need taken out, and with its value not a number (a stray character: 9.1x04e-07)
L="$O/cases/simcheck_log"
mkdir -p "$L"
{ echo "* deliberate test bug: the line of y_1_max taken out"; grep -v '^y_1_max ' "$SLOG"; } >"$L/line_missing.log"
{ echo "* deliberate test bug: a character in the value of y_1_max"; sed -E 's/^(y_1_max += +[-0-9.]{3})/\1x/' "$SLOG"; } >"$L/value_unparsable.log"
grep -q '^y_1_max *= *[-0-9.]*x' "$L/value_unparsable.log" || bad "case value_unparsable not made"
for c in unchanged line_missing value_unparsable; do
    f=$([ $c = unchanged ] && echo "$SLOG" || echo "$L/$c.log")
    e=$([ $c = unchanged ] && echo pass || echo fail)
    gate simcheck_measured "log_$c" $e "\[simcheck_measured\] state 1: Y not measured .* in $f" \
        python3 timing/simcheck.py $C1 $CORNER --cells "$CELLDIR" --ext "$EXTDIR" --out "$L/out_$c" --log "$f"
done

# engine_meas_parse (char/timing.py Results): the serial characterisation's log read as characterise.py
# reads it (every block through Results.values), and a copy with one echoed value not a number
read_log() {   # LOG
    python3 - "$1" "$C1" <<'EOF'
import sys
sys.path.insert(0, "char")
import timing
log, cell = sys.argv[1:]
res = timing.Results(cell, open(log).read(), 0, log)
try:
    n = sum(len(res.values(tag, f"{cell}: block {tag}")) for tag in res.blocks)
except timing.TimingError as e:
    print(e)
    sys.exit(1)
print(f"{log}: {len(res.blocks)} blocks, {n} measurements")
EOF
}
{ echo "* deliberate test bug: a character in the echoed value of t50 at one table point"
  sed -E '0,/^M A-Y-r-3-3 t50 /s/^(M A-Y-r-3-3 t50 [-0-9.]{3})/\1x/' "$CLOG"; } >"$O/cases/char_value_unparsable.log"
grep -q '^M A-Y-r-3-3 t50 [-0-9.]*x' "$O/cases/char_value_unparsable.log" || bad "case char_value_unparsable not made"
gate engine_meas_parse log_unchanged pass "unparsable measurement line" read_log "$CLOG"
gate engine_meas_parse log_value_unparsable fail "^$C1: block A-Y-r-3-3: unparsable measurement line 'M A-Y-r-3-3 t50 .*x.*' (see .*char_value_unparsable.log)" \
    read_log "$O/cases/char_value_unparsable.log"

# simcheck_make_status (flow/timing.mk): make simcheck of a cell list (CELLS=, with cells and netlists of
# its own) on the intact netlist and on the copy with the undefined model: the rule of its first .res
# must fail
for c in intact undefined_model; do
    M="$O/cases/make_$c"
    mkdir -p "$M/cells" "$M/ext/$C1"
    cp "$CELLDIR/$C1.sym" "$CELLDIR/$C1.v" "$CELLDIR/$C1.lef" "$M/cells/"   # no .mag: make extracts nothing
    if [ $c = intact ]; then cp "$EXTDIR/$C1/${C1}_rc.spice" "$M/ext/$C1/"; else cp "$U/ext/$C1/${C1}_rc.spice" "$M/ext/$C1/"; fi
    e=$([ $c = intact ] && echo pass || echo fail)
    # make's own line: "make: ***" alone, "make[N]: ***" under another make (CI's graph)
    gate simcheck_make_status "make_$c" $e "^make\(\[[0-9]*\]\)\{0,1\}: \*\*\* \[flow/timing.mk:[0-9]*: $M/sim/check/${C1}_[a-z]*\.res\] Error 1" \
        make --no-print-directory -f flow/timing.mk CELLS=$C1 CELLDIR="$M/cells" EXTDIR="$M/ext" SIMDIR="$M/sim" simcheck
done

echo "runfolder_timing: $pass passed, $fail failed"
[ $fail -eq 0 ]
