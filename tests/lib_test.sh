#!/usr/bin/env bash
# Tests of the library flow on small cases in tests/cases/char and tests/cases/lib:
# bad input to the characteriser is a clear error naming the cell and arc and leaves no result;
# the Liberty writer never leaves a partial file. And the library gates at their limits
# (tests/gates/cases.tsv): each gate of `make -f flow/lib.mk lib-ci` and of the library
# GDS, run on copies of its inputs just past (must fail) and just inside (must pass) its limit,
# recorded in build/gates/results/lib.tsv. Needs ngspice, sta, openroad, magic and the PDK, the
# committed lib/, build/cells and build/extract (`make lib`; CI's lib stage runs first and its tt
# re-simulation's measurements are reused). Prints "N passed, M failed"; exit 1 on a failure.
# NOGATE: a case runner; it fails when a gate decided other than its case expects (the limits are in
# the scripts it runs, at their GATE markers; a missing input's refusal is judged here: GATE
# lib_input_refused) or a case could not be made
set -u
"$(dirname "$0")/../flow/needkit.sh" lib_test || exit 1
cd "$(dirname "$0")/.."
C=tests/cases/char
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }
# lib_input_refused (tests/gates/cases.tsv): the characteriser, the datasheet bench and the Liberty
# writer with an input that is not there (a netlist, a characterisation result) must fail with the
# line naming it and leave no result; with the input there they write one. The outcomes are kept
# here and recorded once the record of runner lib is started (below)
inputs=()
incase() { inputs+=("$1"$'\t'"$2"$'\t'"$3"); }   # CASE EXPECT GOT

char() {   # char CELL NETLIST TABLES -> runs the characteriser, output in $T/CELL.{json,err}
    python3 char/characterise.py --cell "$1" --sym "$C/$1.sym" --netlist "$2" \
        --corner tt_025C_1v80 --tables "$3" --out "$T/$1.json" >"$T/$1.out" 2>"$T/$1.err"
}
expect_error() {   # NAME CELL NETLIST PATTERN...; with INCASE=CASE also a case of lib_input_refused
    local name=$1 cell=$2 net=$3; shift 3
    echo '{"stale": true}' >"$T/$cell.json"     # an old result must not survive a failure
    if char "$cell" "$net" "$C/tables_1x1.tsv"; then bad "$name: exit status 0"; [ -z "${INCASE:-}" ] || incase "$INCASE" fail pass; return; fi
    [ -e "$T/$cell.json" ] && { bad "$name: result file left behind"; return; }
    for p in "$@"; do
        grep -q -- "$p" "$T/$cell.err" || { bad "$name: no '$p' in: $(cat "$T/$cell.err")"; return; }
    done
    ok "$name: $(head -c 160 "$T/$cell.err")"
    [ -z "${INCASE:-}" ] || incase "$INCASE" fail fail   # GATE: lib_input_refused (refused: non-zero, named, no result)
}

# control case: the same bench on a plain inverter works
if char t_good "$C/t_good.spice" "$C/tables_1x1.tsv" && [ -s "$T/t_good.json" ]; then
    ok "good inverter characterises"; incase char_netlist_present pass pass
else bad "good inverter: $(cat "$T/t_good.err")"; incase char_netlist_present pass fail; fi
INCASE=char_netlist_missing expect_error "missing netlist" t_good "$C/no_such.spice" "t_good" "missing netlist $C/no_such.spice"
expect_error "no output transition" t_noswitch "$C/t_noswitch.spice" \
    "t_noswitch: arc A->Y (input rise, output fall)" "no output transition"
expect_error "non-converging simulation" t_nonconv "$C/t_nonconv.spice" \
    "t_nonconv: arc A->Y (input rise, output fall)" "did not converge"

# the datasheet/FO4 bench on the same engine (timing/characterise.py): the kit's inv_1 is stood in
# for by t_good (renamed), so that no kit extraction is needed. sheet CELL [NETLIST] -> $T/ds
sheet_setup() {   # CELL NETLIST: .sym from the cases, a Verilog model and a LEF size made here
    mkdir -p "$T/dcells" "$T/dext/$1"
    sed "s/^cell [a-z_0-9]* /cell $1 /" "$C/t_good.sym" >"$T/dcells/$1.sym"
    printf 'module %s (A, Y);\n  input A;\n  output Y;\n  not (Y, A);\nendmodule\n' "$1" >"$T/dcells/$1.v"
    printf 'MACRO %s\n  SIZE 0.920 BY 5.440 ;\nEND %s\n' "$1" "$1" >"$T/dcells/$1.lef"
    [ -n "$2" ] && sed "s/^\.subckt [a-z_0-9]* /.subckt $1 /" "$2" >"$T/dext/$1/$1_rc.spice"
}
KIT=sky130_fd_sc_hd__inv_1
mkdir -p "$T/dkit/$KIT" && sed "s/^\.subckt t_good /.subckt $KIT /" "$C/t_good.spice" >"$T/dkit/$KIT/${KIT}_rc.spice"
sheet() {
    python3 timing/characterise.py "$1" tt --cells "$T/dcells" --ext "$T/dext" --kitext "$T/dkit" \
        --out "$T/ds" >"$T/ds_$1.out" 2>"$T/ds_$1.err"
}
expect_sheet_error() {   # NAME CELL PATTERN...; with INCASE=CASE also a case of lib_input_refused
    local name=$1 cell=$2; shift 2
    mkdir -p "$T/ds" && echo '{"stale": true}' >"$T/ds/${cell}_tt.json"
    if sheet "$cell"; then bad "$name: exit status 0"; [ -z "${INCASE:-}" ] || incase "$INCASE" fail pass; return; fi
    [ -e "$T/ds/${cell}_tt.json" ] && { bad "$name: result file left behind"; return; }
    [ "$(wc -l <"$T/ds_$cell.err")" -eq 1 ] || { bad "$name: not one line: $(cat "$T/ds_$cell.err")"; return; }
    for p in "$@"; do
        grep -q -- "$p" "$T/ds_$cell.err" || { bad "$name: no '$p' in: $(cat "$T/ds_$cell.err")"; return; }
    done
    ok "$name: $(head -c 160 "$T/ds_$cell.err")"
    [ -z "${INCASE:-}" ] || incase "$INCASE" fail fail   # GATE: lib_input_refused (refused: one line, named, no result)
}
sheet_setup t_good "$C/t_good.spice"
sheet t_good; rc=$?
[ $rc -eq 0 ] && [ -s "$T/ds/t_good_tt.json" ] && incase sheet_netlist_present pass pass || incase sheet_netlist_present pass fail
if [ $rc -eq 0 ] && python3 -c '
import json, sys
r = json.load(open(sys.argv[1]))
for x in "dk":   # same netlist on both sides: the same figures, FO4 slower than the 10 fF point
    assert r[x]["fo4_delay_ps"] > 0 and r[x]["fo4_energy_fj"] > 0 and r[x]["cin_ff"] > 0, r[x]
assert abs(r["d"]["fo4_delay_ps"] / r["k"]["fo4_delay_ps"] - 1) < 1e-3, (r["d"], r["k"])
' "$T/ds/t_good_tt.json"; then ok "datasheet bench on a good inverter: FO4 and the 10 fF point"
else bad "datasheet bench on a good inverter: $(cat "$T/ds_t_good.err")"; fi
sheet_setup t_missing ""
INCASE=sheet_netlist_missing expect_sheet_error "datasheet bench, missing netlist" t_missing "t_missing tt" \
    "missing extracted netlist .*/t_missing/t_missing_rc.spice"
sheet_setup t_noswitch "$C/t_noswitch.spice"
expect_sheet_error "datasheet bench, no output transition" t_noswitch "t_noswitch tt: t_noswitch arc A->Y" \
    "no output transition"
sheet_setup t_nonconv "$C/t_nonconv.spice"
expect_sheet_error "datasheet bench, non-converging simulation" t_nonconv "t_nonconv tt: t_nonconv arc A->Y" \
    "did not converge"
# same-named subcircuits: our cell carries the kit cell's name but devices four times as wide;
# only the prefixes keep the two apart (else both sides would simulate one subcircuit)
sed 's/w=0.52/w=2.08/; s/w=0.84/w=3.36/' "$C/t_good.spice" >"$T/t_wide.spice"
sheet_setup "$KIT" "$T/t_wide.spice"
if sheet "$KIT" && python3 -c '
import json, sys
r = json.load(open(sys.argv[1]))
assert r["d"]["tpd_fall_ps"] < 0.6 * r["k"]["tpd_fall_ps"], (r["d"]["tpd_fall_ps"], r["k"]["tpd_fall_ps"])
' "$T/ds/${KIT}_tt.json" 2>"$T/ds_same.err"; then ok "datasheet bench, our cell named like the kit cell: kept apart"
else bad "datasheet bench, our cell named like the kit cell: $(cat "$T/ds_$KIT.err" "$T/ds_same.err")"; fi

# ---- the library gates at their limits (tests/gates/cases.tsv) ----------
# Each case is a copy of a committed (or generated) input with one change made here by
# tests/cases/libgates/damage.py; the gate CI applies (resim.py, check_sta.py, check_lef.py,
# check_corners.py, check_gds.py, merge_lef.py, the lib-equal recipe) decides, and the decision
# is recorded in build/gates/results/lib.tsv (tests/gates/record.py).
R=lib
python3 tests/gates/record.py "$R" --start
for l in "${inputs[@]}"; do   # the cases of lib_input_refused above
    IFS=$'\t' read -r c e g <<<"$l"
    python3 tests/gates/record.py "$R" lib_input_refused "$c" "$e" "$g" && echo "CASE lib_input_refused $c: $g (expected $e)" \
        || bad "lib_input_refused $c: expected $e, decided $g"
done
CELLS=${LIB_TEST_CELLS:-build/cells}   # the cells (and below the extraction, measurements) CI made
DMG="python3 tests/cases/libgates/damage.py"
TTL=lib/mazebufgen__tt_025C_1v80.lib SSL=lib/mazebufgen__ss_100C_1v60.lib FFL=lib/mazebufgen__ff_n40C_1v95.lib
LEF=lib/mazebufgen.lef
TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
NET=tests/cases/lib/sta_top.v
gate() {   # GATE CASE EXPECT PATTERN COMMAND...: the gate passes (exit 0) or fails (non-zero and a
           # line matching PATTERN, the gate's own failure); anything else did not decide. With
           # ALONE=REGEX set, a failure must also be the only line matching REGEX (one item fails
           # while every other item of the check passes)
    local g=$1 c=$2 e=$3 pat=$4 rc got; shift 4
    "$@" >"$T/gate.out" 2>&1; rc=$?
    if [ $rc -eq 0 ]; then got=pass
    elif grep -q -- "$pat" "$T/gate.out" && { [ -z "${ALONE:-}" ] || [ "$(grep -c -- "$ALONE" "$T/gate.out")" -eq 1 ]; }; then got=fail
    else
        [ "$e" = pass ] && got=fail || got=pass
        python3 tests/gates/record.py "$R" "$g" "$c" "$e" "$got"
        bad "$g $c: the gate did not decide (exit $rc): $(tail -n 3 "$T/gate.out" | cut -c1-300)"; return
    fi
    local why; why=$(grep -m1 -- "$pat" "$T/gate.out" | cut -c1-200)
    [ $rc -eq 0 ] && why=$(tail -n 1 "$T/gate.out" | cut -c1-200)
    if python3 tests/gates/record.py "$R" "$g" "$c" "$e" "$got"; then ok "$g $c: $got ($why)"
    else bad "$g $c: expected $e, the gate said $got ($why)"; fi
}
mk() {   # OUT-NAME damage.py ARGS... -> $T/OUT-NAME; a case that cannot be made fails the run
    local out=$1; shift
    $DMG "$@" >"$T/mk.out" 2>&1 || { bad "case $out not made: $(tail -n 2 "$T/mk.out")"; return 1; }
}

# resim (char/resim.py): the 10 % tolerance on delay, transition and leakage, and the resolution
# floor of the leakage. The cases compare copies of the Liberty with measurements already made
# (--measured): CI's own tt re-simulation (build/lib/resim-tt_025C_1v80, lib stage), or one run
# here when it is missing or was made on other netlists. e = tol / 100.
RS="python3 char/resim.py --corner tt_025C_1v80"
EXT=${LIB_TEST_EXT:-build/extract}
MEAS=${LIB_TEST_MEAS:-build/lib/resim-tt_025C_1v80/measured.json}
if [ -s "$EXT/tie_1/tie_1_rc.spice" ] && ls "$CELLS"/*.sym >/dev/null 2>&1; then
    if ! $RS --lib "$TTL" --celldir "$CELLS" --extdir "$EXT" --measured "$MEAS" >"$T/m.out" 2>&1; then
        MEAS=$T/rsm/measured.json       # not made by CI's lib stage (or on other netlists): measure
        $RS --lib "$TTL" --celldir "$CELLS" --extdir "$EXT" --work "$T/rsm" >"$T/m.out" 2>&1
    fi
    RSC="$RS --celldir $CELLS --extdir $EXT --measured $MEAS --lib"
    gate resim_tol committed_tt pass "^RESIM .*FAIL" $RSC "$TTL"
    for key in cell_rise cell_fall rise_transition fall_transition; do
        case $key in cell_*) kind=delay ;; *) kind=transition ;; esac
        for f in up_past:1.101:fail up_inside:1.099:pass down_past:0.899:fail down_inside:0.901:pass; do
            IFS=: read -r name fac exp <<<"$f"
            mk x.lib table "$TTL" "$MEAS" classic_inv_1 $key "$fac" "$T/x.lib" &&
                gate resim_tol "classic_inv_1_${key}_$name" "$exp" "^RESIM classic_inv_1 .*FAIL" $RSC "$T/x.lib"
        done
    done
    mk x.lib table "$TTL" "$MEAS" classic_inv_1 cell_fall 0.5 "$T/x.lib" &&
        gate resim_tol classic_inv_1_cell_fall_halved fail "^RESIM classic_inv_1 .*FAIL" $RSC "$T/x.lib"
    # tie_1 leaks far below ngspice's resolution (ABSTOL x vdd, 0.0018 nW): the floor decides
    for f in up_past:1.01:fail up_inside:0.99:pass down_past:-1.01:fail down_inside:-0.99:pass; do
        IFS=: read -r name off exp <<<"$f"
        mk x.lib leak "$TTL" "$MEAS" tie_1 1 "$off" "$T/x.lib" &&
            gate resim_leak_floor "tie_1_$name" "$exp" "^RESIM tie_1 .*FAIL" $RSC "$T/x.lib"
    done
    # the same cases at ss and ff, each corner's own file against its own re-simulation (CI's lib
    # stage: build/lib/resim-CORNER, or one run here as above): one cell's table (a cell of
    # verify/ci.tsv at that corner) or tie_1's leakage just past or inside, every other cell and
    # figure as committed, so the cell's line must be the only failing one (ALONE)
    for KC in ss_100C_1v60:"$SSL":pst_buf_16 ff_n40C_1v95:"$FFL":fold_inv_4; do
        IFS=: read -r K KL RC <<<"$KC"
        k=${K%%_*}
        RK="python3 char/resim.py --corner $K"
        MK=${LIB_TEST_MEAS_DIR:-build/lib}/resim-$K/measured.json
        if ! $RK --lib "$KL" --celldir "$CELLS" --extdir "$EXT" --measured "$MK" >"$T/m.out" 2>&1; then
            MK=$T/rsm_$k/measured.json
            $RK --lib "$KL" --celldir "$CELLS" --extdir "$EXT" --work "$T/rsm_$k" >"$T/m.out" 2>&1
        fi
        RKC="$RK --celldir $CELLS --extdir $EXT --measured $MK --lib"
        gate resim_tol "committed_$k" pass "^RESIM .*FAIL" $RKC "$KL"
        for key in cell_rise cell_fall rise_transition fall_transition; do
            for f in up_past:1.101:fail up_inside:1.099:pass down_past:0.899:fail down_inside:0.901:pass; do
                IFS=: read -r name fac exp <<<"$f"
                mk x.lib table "$KL" "$MK" "$RC" $key "$fac" "$T/x.lib" &&
                    ALONE="^RESIM .*FAIL" gate resim_tol "${k}_${RC}_${key}_$name" "$exp" "^RESIM $RC .*FAIL" $RKC "$T/x.lib"
            done
        done
        for f in up_past:1.01:fail up_inside:0.99:pass down_past:-1.01:fail down_inside:-0.99:pass; do
            IFS=: read -r name off exp <<<"$f"
            mk x.lib leak "$KL" "$MK" tie_1 1 "$off" "$T/x.lib" &&
                ALONE="^RESIM .*FAIL" gate resim_leak_floor "${k}_tie_1_$name" "$exp" "^RESIM tie_1 .*FAIL" $RKC "$T/x.lib"
        done
    done
else bad "resim cases: no $EXT/tie_1 or $CELLS (run make lib first)"; fi

# resim on a test inverter: true tables pass, tables 20 % off fail; a leaky cell without arcs
# (tests/cases/libgates/t_leak) for the relative leakage tolerance. One ngspice run measures both.
L=tests/cases/libgates
mkdir -p "$T/cells" "$T/gcells" "$T/lcells" "$T/ext/t_good" "$T/ext/t_leak"
cp "$C/t_good.sym" "$T/cells/"; cp "$C/t_good.sym" "$T/gcells/"
cp "$L/t_leak.sym" "$T/cells/"; cp "$L/t_leak.sym" "$T/lcells/"
cp "$C/t_good.spice" "$T/ext/t_good/t_good_rc.spice"
cp "$L/t_leak.spice" "$T/ext/t_leak/t_leak_rc.spice"
if char t_good "$C/t_good.spice" "$C/tables_5x5.tsv" &&
   python3 char/liberty.py --corner tt_025C_1v80 --out "$T/good.lib" "$T/t_good.json" >/dev/null &&
   mk gl.lib addleak "$T/good.lib" t_leak "$T/gl.lib"; then
    $RS --lib "$T/gl.lib" --celldir "$T/cells" --extdir "$T/ext" --work "$T/rs" >"$T/rs.out" 2>&1
    TM=$T/rs/measured.json
    if [ -s "$TM" ]; then
        gate resim_tol t_good_true_tables pass "^RESIM t_good .*FAIL" \
            $RS --lib "$T/good.lib" --celldir "$T/gcells" --extdir "$T/ext" --measured "$TM"
        # every cell_fall value x 1.2
        python3 - "$T/good.lib" "$T/off.lib" <<'PY'
import re, sys
t = open(sys.argv[1]).read()
num = re.compile(r"-?[0-9.]+(?:e-?[0-9]+)?")
def scaled(m):  # m: one cell_fall group up to its values(...); scale the values only
    head, vals = m.group(1), m.group(2)
    return head + num.sub(lambda x: "%.6g" % (float(x.group(0)) * 1.2), vals) + ");"
t = re.sub(r"(cell_fall \(.*?values\()(.*?)\);", scaled, t, flags=re.S)
open(sys.argv[2], "w").write(t)
PY
        gate resim_tol t_good_cell_fall_x1.2 fail "^RESIM t_good .*FAIL" \
            $RS --lib "$T/off.lib" --celldir "$T/gcells" --extdir "$T/ext" --measured "$TM"
        for f in up_past:1.101:fail up_inside:1.099:pass down_past:0.899:fail down_inside:0.901:pass; do
            IFS=: read -r name fac exp <<<"$f"
            mk x.lib leak "$T/gl.lib" "$TM" t_leak "$fac" 0 "$T/x.lib" &&
                gate resim_tol "t_leak_leakage_$name" "$exp" "^RESIM t_leak .*FAIL" \
                    $RS --lib "$T/x.lib" --celldir "$T/lcells" --extdir "$T/ext" --measured "$TM"
        done
    else bad "resim measurement of t_good and t_leak: $(cat "$T/rs.out")"; fi
    # t_leak at ss and ff: added to a copy of that corner's committed file and measured there (one
    # operating point per corner); its leakage at sim x 1 +- (tol +- e)
    for KC in ss_100C_1v60:"$SSL" ff_n40C_1v95:"$FFL"; do
        IFS=: read -r K KL <<<"$KC"
        k=${K%%_*}
        RK="python3 char/resim.py --corner $K"
        mk kl.lib addleak "$KL" t_leak "$T/kl_$k.lib" || continue
        $RK --lib "$T/kl_$k.lib" --celldir "$T/lcells" --extdir "$T/ext" --work "$T/rs_$k" >"$T/rs_$k.out" 2>&1
        TMK=$T/rs_$k/measured.json
        [ -s "$TMK" ] || { bad "resim measurement of t_leak at $K: $(cat "$T/rs_$k.out")"; continue; }
        for f in up_past:1.101:fail up_inside:1.099:pass down_past:0.899:fail down_inside:0.901:pass; do
            IFS=: read -r name fac exp <<<"$f"
            mk x.lib leak "$T/kl_$k.lib" "$TMK" t_leak "$fac" 0 "$T/x.lib" &&
                gate resim_tol "${k}_t_leak_leakage_$name" "$exp" "^RESIM t_leak .*FAIL" \
                    $RK --lib "$T/x.lib" --celldir "$T/lcells" --extdir "$T/ext" --measured "$TMK"
        done
    done
else bad "5x5 characterisation of t_good: $(cat "$T/t_good.err" "$T/mk.out" 2>/dev/null)"; fi

# Liberty writer: a missing result means no library at all; with the result there (t_good's 5x5
# characterisation above), a library (lib_input_refused: liberty_results_present, liberty_result_missing)
got=fail
python3 char/liberty.py --corner tt_025C_1v80 --out "$T/one.lib" "$T/t_good.json" >"$T/lib1.out" 2>&1 && [ -s "$T/one.lib" ] && got=pass
python3 tests/gates/record.py "$R" lib_input_refused liberty_results_present pass $got && ok "liberty with its result: $(cat "$T/lib1.out")" \
    || bad "liberty with its result: $(cat "$T/lib1.out")"
got=
if python3 char/liberty.py --corner tt_025C_1v80 --out "$T/miss.lib" "$T/t_good.json" "$T/t_noswitch.json" \
        >"$T/lib.out" 2>&1; then bad "liberty with a missing result: exit status 0"; got=pass
elif [ -e "$T/miss.lib" ]; then bad "liberty with a missing result: file written"
elif ! grep -q "missing characterisation result $T/t_noswitch.json" "$T/lib.out"; then bad "liberty with a missing result: not named: $(cat "$T/lib.out")"
else ok "liberty with a missing result: $(cat "$T/lib.out")"; got=fail; fi   # GATE: lib_input_refused
[ -z "$got" ] || python3 tests/gates/record.py "$R" lib_input_refused liberty_result_missing fail $got >/dev/null

# lib-sta (flow/lib/check_sta.py): OpenSTA's messages, the cell count, the timed path
NC=$(ls "$CELLS"/*.sym 2>/dev/null | wc -l)
STA="python3 flow/lib/check_sta.py"
gate lib_sta_msgs committed_tt pass "STA: FAIL OpenSTA says" $STA "$TTL" $NET sta_top "$NC"
head -c 3000 "$TTL" >"$T/trunc.lib"
gate lib_sta_msgs truncated fail "STA: FAIL OpenSTA says" $STA "$T/trunc.lib" $NET sta_top "$NC"
mk x.lib sub "$TTL" 'related_pin : "A"' 'related_pin : "B"' "$T/x.lib" 'cell ("st_inv_1")' &&
    gate lib_sta_msgs related_pin_renamed fail "STA: FAIL OpenSTA says" $STA "$T/x.lib" $NET sta_top "$NC"
mk x.lib dropcell "$TTL" pst_inv_1 "$T/x.lib" &&
    gate lib_sta_msgs netlist_cell_missing fail "STA: FAIL OpenSTA says" $STA "$T/x.lib" $NET sta_top "$NC"
# the count alone: the netlist without pst_inv_1 (its stage a classic_inv_1), the library with
# one cell less or one more
sed 's/^  pst_inv_1 u12 /  classic_inv_1 u12 /' $NET >"$T/net23.v"
gate lib_sta_cells committed_tt pass "STA: FAIL library has" $STA "$TTL" $NET sta_top "$NC"
gate lib_sta_cells committed_tt_net23 pass "STA: FAIL library has" $STA "$TTL" "$T/net23.v" sta_top "$NC"
mk x.lib dropcell "$TTL" pst_inv_1 "$T/x.lib" &&
    gate lib_sta_cells one_cell_less fail "STA: FAIL library has" $STA "$T/x.lib" "$T/net23.v" sta_top "$NC"
mk x.lib dupcell "$TTL" pst_inv_1 pst_inv_1_copy "$T/x.lib" &&
    gate lib_sta_cells one_cell_more fail "STA: FAIL library has" $STA "$T/x.lib" $NET sta_top "$NC"
gate lib_sta_paths committed_tt pass "STA: FAIL .*path" $STA "$TTL" $NET sta_top "$NC"
mk x.lib notiming "$TTL" st_inv_1 "$T/x.lib" &&
    gate lib_sta_paths one_arc_removed fail "STA: FAIL .*path" $STA "$T/x.lib" $NET sta_top "$NC"
# the same cases on the ss and ff files (lib-sta checks each corner's file on its own: the damaged
# corner must fail while the other two, as committed, pass: their committed_* cases)
for KL in ss:"$SSL" ff:"$FFL"; do
    IFS=: read -r k L <<<"$KL"
    gate lib_sta_msgs "committed_$k" pass "STA: FAIL OpenSTA says" $STA "$L" $NET sta_top "$NC"
    head -c 3000 "$L" >"$T/trunc.lib"
    gate lib_sta_msgs "truncated_$k" fail "STA: FAIL OpenSTA says" $STA "$T/trunc.lib" $NET sta_top "$NC"
    mk x.lib sub "$L" 'related_pin : "A"' 'related_pin : "B"' "$T/x.lib" 'cell ("st_inv_1")' &&
        gate lib_sta_msgs "related_pin_renamed_$k" fail "STA: FAIL OpenSTA says" $STA "$T/x.lib" $NET sta_top "$NC"
    mk x.lib dropcell "$L" pst_inv_1 "$T/x.lib" &&
        gate lib_sta_msgs "netlist_cell_missing_$k" fail "STA: FAIL OpenSTA says" $STA "$T/x.lib" $NET sta_top "$NC"
    gate lib_sta_cells "committed_$k" pass "STA: FAIL library has" $STA "$L" $NET sta_top "$NC"
    gate lib_sta_cells "committed_${k}_net23" pass "STA: FAIL library has" $STA "$L" "$T/net23.v" sta_top "$NC"
    mk x.lib dropcell "$L" pst_inv_1 "$T/x.lib" &&
        gate lib_sta_cells "one_cell_less_$k" fail "STA: FAIL library has" $STA "$T/x.lib" "$T/net23.v" sta_top "$NC"
    mk x.lib dupcell "$L" pst_inv_1 pst_inv_1_copy "$T/x.lib" &&
        gate lib_sta_cells "one_cell_more_$k" fail "STA: FAIL library has" $STA "$T/x.lib" $NET sta_top "$NC"
    gate lib_sta_paths "committed_$k" pass "STA: FAIL .*path" $STA "$L" $NET sta_top "$NC"
    mk x.lib notiming "$L" st_inv_1 "$T/x.lib" &&
        gate lib_sta_paths "one_arc_removed_$k" fail "STA: FAIL .*path" $STA "$T/x.lib" $NET sta_top "$NC"
done

# lib-lef (flow/lib/check_lef.py): OpenROAD's messages, placement on unithddbl rows, macro size
LC="python3 flow/lib/check_lef.py $TLEF"
gate lib_lef_msgs committed pass "LEFCHECK: FAIL OpenROAD says" $LC "$LEF" "$TTL" $NET sta_top
mk x.lef sub "$LEF" "LAYER li1 ;" "LAYER li2 ;" "$T/x.lef" "MACRO classic_inv_1" &&
    gate lib_lef_msgs pin_layer_undefined fail "LEFCHECK: FAIL OpenROAD says" $LC "$T/x.lef" "$TTL" $NET sta_top
gate lib_lef_rows committed pass "LEFCHECK: FAIL not placed on unithddbl" $LC "$LEF" "$TTL" $NET sta_top
mk x.lef sub "$LEF" "SITE unithddbl ;" "SITE unithd ;" "$T/x.lef" "MACRO classic_inv_1" &&
    gate lib_lef_rows one_macro_unithd fail "LEFCHECK: FAIL not placed on unithddbl" $LC "$T/x.lef" "$TTL" $NET sta_top
for s in upper lower; do   # the committed sizes: the just-inside case of both sides
    gate lib_lef_size "committed_$s" pass "LEFCHECK: FAIL .* size" $LC "$LEF" "$TTL" $NET sta_top
done
for f in height_up:5.445:BY_5.440:fail height_down:5.435:BY_5.440:fail; do
    IFS=: read -r name v old exp <<<"$f"
    mk x.lef sub "$LEF" "SIZE 1.380 BY 5.440" "SIZE 1.380 BY $v" "$T/x.lef" "MACRO classic_inv_1" &&
        gate lib_lef_size "classic_inv_1_$name" "$exp" "LEFCHECK: FAIL .* size" $LC "$T/x.lef" "$TTL" $NET sta_top
done
for f in width_up:1.385:fail width_down:1.375:fail; do
    IFS=: read -r name v exp <<<"$f"
    mk x.lef sub "$LEF" "SIZE 1.380 BY 5.440" "SIZE $v BY 5.440" "$T/x.lef" "MACRO classic_inv_1" &&
        gate lib_lef_size "classic_inv_1_$name" "$exp" "LEFCHECK: FAIL .* size" $LC "$T/x.lef" "$TTL" $NET sta_top
done

# LEF merge (flow/lib/merge_lef.py): a macro on the wrong site; the same macro on unithddbl merges
gate merge_lef_site unithd_macro fail "merge_lef ERROR" python3 flow/lib/merge_lef.py "$T/m.lef" "$C/bad_site.lef"
[ -e "$T/m.lef" ] && bad "merge of a unithd macro: file written"
mkdir -p "$T/mg"; sed 's/SITE unithd ;/SITE unithddbl ;/' "$C/bad_site.lef" >"$T/mg/$(basename "$C/bad_site.lef")"
gate merge_lef_site unithddbl_macro pass "merge_lef ERROR" python3 flow/lib/merge_lef.py "$T/m.lef" "$T/mg/$(basename "$C/bad_site.lef")"

# lib-equal (flow/lib.mk): the regenerated files against the committed ones; here copies of the
# committed files on both sides, one value moved by one unit of its last digit
eq() {   # CASE EXPECT: BLIB=$T/b (regenerated), LIBDIR=$T/l (committed, maybe changed)
    gate lib_equal "$1" "$2" "EQUAL .*: FAIL" make --no-print-directory -f flow/lib.mk lib-equal CELLDIR="$CELLS" \
        BLIB="$T/b" LIBDIR="$T/l" -o "$T/b/mazebufgen.lef" -o "$T/b/mazebufgen__tt_025C_1v80.lib"
}
mkdir -p "$T/b" "$T/l"; cp "$LEF" "$TTL" "$T/b/"; cp "$LEF" "$TTL" "$T/l/"
eq unchanged pass
V='values\("([0-9.e-]+),'
for f in lib_value_up:"$V":1:mazebufgen__tt_025C_1v80.lib lib_value_down:"$V":-1:mazebufgen__tt_025C_1v80.lib \
         lef_size_up:'SIZE ([0-9.]+) BY':1:mazebufgen.lef lef_size_down:'SIZE ([0-9.]+) BY':-1:mazebufgen.lef; do
    IFS=: read -r name pat step file <<<"$f"
    cp "$LEF" "$TTL" "$T/l/"
    mk "$file" digit "$T/b/$file" "$pat" "$step" "$T/l/$file" && eq "$name" fail
done
cp "$LEF" "$TTL" "$T/l/"

# lib-corners (flow/lib/check_corners.py): cells, areas, footprints and pins of ss/ff against tt
CC="python3 flow/lib/check_corners.py $TTL"
gate lib_corners committed pass "CORNERS: FAIL" $CC "$SSL" "$FFL"
mk x.lib dropcell "$SSL" pst_inv_1 "$T/x.lib" && gate lib_corners ss_cell_missing fail "no cell pst_inv_1" $CC "$T/x.lib" "$FFL"
mk x.lib dupcell "$FFL" pst_inv_1 pst_inv_1_copy "$T/x.lib" &&
    gate lib_corners ff_cell_extra fail "cell pst_inv_1_copy is not in" $CC "$SSL" "$T/x.lib"
A='cell \("classic_inv_1"\) \{\s*area : ([0-9.]+);'
mk x.lib digit "$SSL" "$A" 1 "$T/x.lib" && gate lib_corners ss_area_up fail "classic_inv_1 differs in area" $CC "$T/x.lib" "$FFL"
mk x.lib digit "$SSL" "$A" -1 "$T/x.lib" && gate lib_corners ss_area_down fail "classic_inv_1 differs in area" $CC "$T/x.lib" "$FFL"
mk x.lib sub "$SSL" 'pin ("A")' 'pin ("B")' "$T/x.lib" 'cell ("classic_inv_1")' &&
    gate lib_corners ss_pin_renamed fail "classic_inv_1 differs in pins" $CC "$T/x.lib" "$FFL"
mk x.lib sub "$SSL" 'function : "(!A)"' 'function : "(A)"' "$T/x.lib" 'cell ("classic_inv_1")' &&
    gate lib_corners ss_function fail "classic_inv_1 differs in pins" $CC "$T/x.lib" "$FFL"
mk x.lib sub "$SSL" 'direction : "input"' 'direction : "inout"' "$T/x.lib" 'cell ("classic_inv_1")' &&
    gate lib_corners ss_direction fail "classic_inv_1 differs in pins" $CC "$T/x.lib" "$FFL"
mk x.lib sub "$FFL" 'cell_footprint : "mazebufgen__inv"' 'cell_footprint : "mazebufgen__buf"' "$T/x.lib" 'cell ("classic_inv_1")' &&
    gate lib_corners ff_footprint fail "classic_inv_1 differs in footprint" $CC "$SSL" "$T/x.lib"

# the library GDS (flow/lib/check_gds.py, `make lib` in the block stage): a GDS of two cells
# streamed here by flow/lib/gds_lib.tcl, then a top cell dropped or added, or one prBoundary
# edge moved by one grid step (0.005 um)
if ls "$CELLS"/classic_inv_1.mag "$CELLS"/tie_1.mag >/dev/null 2>&1; then
    mkdir -p "$T/gc"; cp "$CELLS"/classic_inv_1.mag "$CELLS"/tie_1.mag "$T/gc/"
    CELLDIR="$T/gc" OUT="$T/g.gds" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        flow/lib/gds_lib.tcl </dev/null >"$T/gds.log" 2>&1
    if grep -q '^GDSLIB: PASS' "$T/gds.log"; then
        GC="python3 flow/lib/check_gds.py"
        gate gds_cells as_streamed pass "GDSCHECK: FAIL top cells" $GC "$T/g.gds" classic_inv_1 tie_1
        mk x.gds gds "$T/g.gds" drop:tie_1 "$T/x.gds" &&
            gate gds_cells one_cell_missing fail "GDSCHECK: FAIL top cells" $GC "$T/x.gds" classic_inv_1 tie_1
        mk x.gds gds "$T/g.gds" extra "$T/x.gds" &&
            gate gds_cells one_cell_extra fail "GDSCHECK: FAIL top cells" $GC "$T/x.gds" classic_inv_1 tie_1
        for s in upper lower; do
            gate gds_boundary "as_streamed_$s" pass "GDSCHECK: FAIL classic_inv_1 prBoundary" $GC "$T/g.gds" classic_inv_1 tie_1
        done
        for f in top_up:0:0:0:5 top_down:0:0:0:-5 right_up:0:0:5:0 right_down:0:0:-5:0 \
                 left_in:5:0:0:0 bottom_in:0:5:0:0; do
            IFS=: read -r name d <<<"$f"
            mk x.gds gds "$T/g.gds" "bound:classic_inv_1:$d" "$T/x.gds" &&
                gate gds_boundary "classic_inv_1_$name" fail "GDSCHECK: FAIL classic_inv_1 prBoundary" \
                    $GC "$T/x.gds" classic_inv_1 tie_1
        done
    else bad "gds_lib.tcl on two cells: $(tail -n 3 "$T/gds.log")"; fi
else bad "gds cases: no $CELLS/classic_inv_1.mag (run make first)"; fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
