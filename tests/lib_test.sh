#!/usr/bin/env bash
# Tests of the library flow (issue 5) on small cases in tests/cases/char and tests/cases/lib:
# bad input to the characteriser is a clear error naming the cell and arc and leaves no result;
# the Liberty writer never leaves a partial file; and each CI check (STA, re-simulation,
# equality, LEF merge) fails on a damaged input. Needs ngspice, sta and the PDK; the STA cell
# count case also needs the committed lib/. Prints "N passed, M failed"; exit 1 on a failure.
set -u
"$(dirname "$0")/../flow/needkit.sh" lib_test || exit 1
cd "$(dirname "$0")/.."
C=tests/cases/char
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
pass=0 fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }

char() {   # char CELL NETLIST TABLES -> runs the characteriser, output in $T/CELL.{json,err}
    python3 char/characterise.py --cell "$1" --sym "$C/$1.sym" --netlist "$2" \
        --corner tt_025C_1v80 --tables "$3" --out "$T/$1.json" >"$T/$1.out" 2>"$T/$1.err"
}
expect_error() {   # NAME CELL NETLIST PATTERN...
    local name=$1 cell=$2 net=$3; shift 3
    echo '{"stale": true}' >"$T/$cell.json"     # an old result must not survive a failure
    if char "$cell" "$net" "$C/tables_1x1.tsv"; then bad "$name: exit status 0"; return; fi
    [ -e "$T/$cell.json" ] && { bad "$name: result file left behind"; return; }
    for p in "$@"; do
        grep -q -- "$p" "$T/$cell.err" || { bad "$name: no '$p' in: $(cat "$T/$cell.err")"; return; }
    done
    ok "$name: $(head -c 160 "$T/$cell.err")"
}

# control case: the same bench on a plain inverter works
if char t_good "$C/t_good.spice" "$C/tables_1x1.tsv" && [ -s "$T/t_good.json" ]; then
    ok "good inverter characterises"; else bad "good inverter: $(cat "$T/t_good.err")"; fi
expect_error "missing netlist" t_good "$C/no_such.spice" "t_good" "missing netlist"
expect_error "no output transition" t_noswitch "$C/t_noswitch.spice" \
    "t_noswitch: arc A->Y (input rise, output fall)" "no output transition"
expect_error "non-converging simulation" t_nonconv "$C/t_nonconv.spice" \
    "t_nonconv: arc A->Y (input rise, output fall)" "did not converge"

# the datasheet/FO4 bench on the same engine (bench/characterise.py): the kit's inv_1 is stood in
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
    python3 bench/characterise.py "$1" tt --cells "$T/dcells" --ext "$T/dext" --kitext "$T/dkit" \
        --out "$T/ds" >"$T/ds_$1.out" 2>"$T/ds_$1.err"
}
expect_sheet_error() {   # NAME CELL PATTERN...
    local name=$1 cell=$2; shift 2
    mkdir -p "$T/ds" && echo '{"stale": true}' >"$T/ds/${cell}_tt.json"
    if sheet "$cell"; then bad "$name: exit status 0"; return; fi
    [ -e "$T/ds/${cell}_tt.json" ] && { bad "$name: result file left behind"; return; }
    [ "$(wc -l <"$T/ds_$cell.err")" -eq 1 ] || { bad "$name: not one line: $(cat "$T/ds_$cell.err")"; return; }
    for p in "$@"; do
        grep -q -- "$p" "$T/ds_$cell.err" || { bad "$name: no '$p' in: $(cat "$T/ds_$cell.err")"; return; }
    done
    ok "$name: $(head -c 160 "$T/ds_$cell.err")"
}
sheet_setup t_good "$C/t_good.spice"
if sheet t_good && python3 -c '
import json, sys
r = json.load(open(sys.argv[1]))
for x in "dk":   # same netlist on both sides: the same figures, FO4 slower than the 10 fF point
    assert r[x]["fo4_delay_ps"] > 0 and r[x]["fo4_energy_fj"] > 0 and r[x]["cin_ff"] > 0, r[x]
assert abs(r["d"]["fo4_delay_ps"] / r["k"]["fo4_delay_ps"] - 1) < 1e-3, (r["d"], r["k"])
' "$T/ds/t_good_tt.json"; then ok "datasheet bench on a good inverter: FO4 and the 10 fF point"
else bad "datasheet bench on a good inverter: $(cat "$T/ds_t_good.err")"; fi
sheet_setup t_missing ""
expect_sheet_error "datasheet bench, missing netlist" t_missing "t_missing tt" "missing extracted netlist"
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

# re-simulation: passes on a true table, fails when the table is 20 % off
mkdir -p "$T/cells" "$T/ext/t_good"
cp "$C/t_good.sym" "$T/cells/"
cp "$C/t_good.spice" "$T/ext/t_good/t_good_rc.spice"
if char t_good "$C/t_good.spice" "$C/tables_5x5.tsv" &&
   python3 char/liberty.py --corner tt_025C_1v80 --out "$T/good.lib" "$T/t_good.json" >/dev/null; then
    if python3 char/resim.py --lib "$T/good.lib" --corner tt_025C_1v80 --celldir "$T/cells" \
            --extdir "$T/ext" --work "$T/rs" >"$T/rs.out" 2>&1; then
        ok "resim on true tables: $(grep '^RESIM' "$T/rs.out")"
    else bad "resim on true tables: $(cat "$T/rs.out")"; fi
    # scale every cell_fall value by 1.2
    python3 - "$T/good.lib" "$T/off.lib" <<'EOF'
import re, sys
t = open(sys.argv[1]).read()
num = re.compile(r"-?[0-9.]+(?:e-?[0-9]+)?")
def scaled(m):  # m: one cell_fall group up to its values(...); scale the values only
    head, vals = m.group(1), m.group(2)
    return head + num.sub(lambda x: "%.6g" % (float(x.group(0)) * 1.2), vals) + ");"
t = re.sub(r"(cell_fall \(.*?values\()(.*?)\);", scaled, t, flags=re.S)
open(sys.argv[2], "w").write(t)
EOF
    if python3 char/resim.py --lib "$T/off.lib" --corner tt_025C_1v80 --celldir "$T/cells" \
            --extdir "$T/ext" --work "$T/rs" >"$T/rs2.out" 2>&1; then
        bad "resim on tables 20 % off: passed"
    else ok "resim on tables 20 % off: $(grep '^RESIM' "$T/rs2.out")"; fi
else bad "5x5 characterisation of t_good: $(cat "$T/t_good.err")"; fi

# re-simulated leakage of the tie (no timing arc): the committed value passes, and a table value
# 0.05 nW off (above ngspice's current resolution of 0.0018 nW) fails. Needs build/cells and
# the extraction of `make lib` (CI runs it first), or another in LIB_TEST_EXT.
EXT=${LIB_TEST_EXT:-build/lib/ext}
if [ -s "$EXT/tie_1/tie_1_rc.spice" ] && [ -s build/cells/tie_1.sym ]; then
    mkdir -p "$T/tiecells" && cp build/cells/tie_1.sym "$T/tiecells/"
    if python3 char/resim.py --lib lib/mazebufgen__tt_025C_1v80.lib --corner tt_025C_1v80 --celldir "$T/tiecells" \
            --extdir "$EXT" --work "$T/rs" >"$T/tie.out" 2>&1; then ok "resim tie leakage: $(grep '^RESIM' "$T/tie.out")"
    else bad "resim tie leakage on the committed Liberty: $(cat "$T/tie.out")"; fi
    python3 - lib/mazebufgen__tt_025C_1v80.lib "$T/tieoff.lib" <<'EOF2'
import re, sys
t = open(sys.argv[1]).read()
t2 = re.sub(r'(cell \("tie_1"\).*?cell_leakage_power : )([^;]+);', lambda m: m.group(1) + "%.6g;" % (float(m.group(2)) + 0.05), t, count=1, flags=re.S)
assert t2 != t
open(sys.argv[2], "w").write(t2)
EOF2
    if python3 char/resim.py --lib "$T/tieoff.lib" --corner tt_025C_1v80 --celldir "$T/tiecells" \
            --extdir "$EXT" --work "$T/rs" >"$T/tie2.out" 2>&1; then bad "resim tie leakage 0.05 nW off: passed"
    else ok "resim tie leakage 0.05 nW off: $(grep '^RESIM' "$T/tie2.out")"; fi
else bad "resim tie leakage: no $EXT/tie_1 or build/cells/tie_1.sym (run make lib first)"; fi

# Liberty writer: a missing result means no library at all
if python3 char/liberty.py --corner tt_025C_1v80 --out "$T/x.lib" "$T/t_good.json" "$T/t_noswitch.json" \
        >"$T/lib.out" 2>&1; then bad "liberty with a missing result: exit status 0"
elif [ -e "$T/x.lib" ]; then bad "liberty with a missing result: file written"
else ok "liberty with a missing result: $(cat "$T/lib.out")"; fi

# OpenSTA check: a truncated Liberty, and a library missing a cell
head -c 3000 "$T/good.lib" >"$T/trunc.lib" 2>/dev/null
if python3 flow/lib/check_sta.py "$T/trunc.lib" tests/cases/lib/sta_top.v sta_top 1 >"$T/sta.out" 2>&1; then
    bad "sta on a truncated Liberty: passed"; else ok "sta on a truncated Liberty: $(tail -n 1 "$T/sta.out")"; fi
if [ -f lib/mazebufgen__tt_025C_1v80.lib ]; then
    python3 - lib/mazebufgen__tt_025C_1v80.lib "$T/less.lib" <<'EOF'
import sys
t = open(sys.argv[1]).read()
i = t.index('    cell ("pst_inv_1")')
j = t.index('\n    cell (', i + 1)
open(sys.argv[2], "w").write(t[:i] + t[j + 1:])
EOF
    n=$(ls build/cells/*.sym 2>/dev/null | wc -l)
    if python3 flow/lib/check_sta.py "$T/less.lib" tests/cases/lib/sta_top.v sta_top "$n" >"$T/sta2.out" 2>&1; then
        bad "sta on a library without pst_inv_1: passed"
    else ok "sta on a library without pst_inv_1: $(tail -n 1 "$T/sta2.out")"; fi
else bad "no lib/mazebufgen__tt_025C_1v80.lib to damage"; fi

# LEF merge: a macro on the wrong site
if python3 flow/lib/merge_lef.py "$T/m.lef" "$C/bad_site.lef" >"$T/lef.out" 2>&1 || [ -e "$T/m.lef" ]; then
    bad "merge of a unithd macro: accepted"; else ok "merge of a unithd macro: $(cat "$T/lef.out")"; fi

# equality: a committed file that differs from the regenerated one
mkdir -p "$T/b" "$T/l"
printf 'a\n' >"$T/b/mazebufgen.lef"; printf 'a\n' >"$T/l/mazebufgen.lef"
printf 'x 1\n' >"$T/b/mazebufgen__tt_025C_1v80.lib"; printf 'x 2\n' >"$T/l/mazebufgen__tt_025C_1v80.lib"
if make --no-print-directory -f flow/lib.mk lib-equal BLIB="$T/b" LIBDIR="$T/l" \
        -o "$T/b/mazebufgen.lef" -o "$T/b/mazebufgen__tt_025C_1v80.lib" >"$T/eq.out" 2>&1; then
    bad "lib-equal on differing files: passed"
else grep -q 'EQUAL.*lef: PASS' "$T/eq.out" && grep -q 'EQUAL.*lib: FAIL' "$T/eq.out" &&
    ok "lib-equal on differing files: $(grep FAIL "$T/eq.out")" || bad "lib-equal: $(cat "$T/eq.out")"; fi

# corner Liberty: the committed ss file agrees with tt; a stale copy (one area changed, one cell
# dropped) does not
TTL=lib/mazebufgen__tt_025C_1v80.lib SSL=lib/mazebufgen__ss_100C_1v60.lib
if python3 flow/lib/check_corners.py "$TTL" "$SSL" >"$T/co.out" 2>&1; then ok "corners, committed: $(cat "$T/co.out")"
else bad "corners, committed: $(cat "$T/co.out")"; fi
sed '0,/area : /s/area : [0-9.]*/area : 99.9/' "$SSL" >"$T/ss_area.lib"
python3 flow/lib/check_corners.py "$TTL" "$T/ss_area.lib" >"$T/co2.out" 2>&1 && bad "corners, an area changed: passed" \
    || { grep -q "differs in area" "$T/co2.out" && ok "corners, an area changed: $(cut -c1-120 "$T/co2.out")" || bad "corners: $(cat "$T/co2.out")"; }
awk '/cell \("pst_inv_1"\)/ { skip = 1; depth = 0 } skip { n = gsub(/{/, "{"); m = gsub(/}/, "}"); depth += n - m; if (depth <= 0 && (n || m)) skip = 0; next } { print }' \
    "$SSL" >"$T/ss_drop.lib"
python3 flow/lib/check_corners.py "$TTL" "$T/ss_drop.lib" >"$T/co3.out" 2>&1 && bad "corners, a cell dropped: passed" \
    || { grep -q "no cell pst_inv_1" "$T/co3.out" && ok "corners, a cell dropped: $(cut -c1-120 "$T/co3.out")" || bad "corners: $(cat "$T/co3.out")"; }

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
