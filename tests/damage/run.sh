#!/usr/bin/env bash
# Damage suite: damaged COPIES of generated cells must be caught by the project's normal
# checks (flow/check_cell.sh: Magic/KLayout DRC + netgen LVS; flow/check_lef.sh: LEF vs
# layout). The originals in CELLDIR are only read. Everything is written under OUT.
# Usage: tests/damage/run.sh [CELLDIR] [OUT]      (default build/cells build/damage/suite)
# Prints one line per damage: CAUGHT by <checks> / UNCAUGHT; exits 1 if any damage is
# uncaught, if an undamaged control copy fails its checks (then a "catch" would mean
# nothing), or if a damage could not be made.
# Each case is also a case of the gates it names (tests/gates/cases.tsv, runner damage): the
# decision of each named gate is recorded with tests/gates/record.py. Each damage is a deliberate test
# bug of a kind a generator bug makes (an li1 edge 0.12 um from another net against li.3's 0.17, the only
# contact of a node removed, nets exchanged or cut in the CDL, a LEF pin moved), not a case at a limit:
# tests/cases/cellcheck/run.py has the cases at the limits.
# NOGATE: a case runner; it fails when a gate decided other than its case expects
set -uo pipefail
"$(dirname "$0")/../../flow/needkit.sh" damage || exit 1
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
celldir=${1:-build/cells}
out=${2:-build/damage/suite}
flow=$root/flow
dmg="python3 $here/damage.py"
rec="python3 $root/tests/gates/record.py damage"

# GATE: damage_inputs (flag: a missing .mag, .cdl or .lef of a cell the damages are made from fails the
# suite before anything is made; with all of them here the gate passes, recorded below)
for c in pst_inv_1 pst_buf_2 tie_1; do
    for e in mag cdl lef; do
        [ -f "$celldir/$c.$e" ] || { echo "DAMAGE: FAIL (missing $celldir/$c.$e; run make first)"; exit 1; }
    done
done
rm -rf "$out" && mkdir -p "$out"
celldir=$(cd "$celldir" && pwd) out=$(cd "$out" && pwd)
$rec --start
$rec damage_inputs unchanged pass pass || exit 1

# copy CELL into a fresh case directory (the checks read CASE/CELL.{mag,cdl,lef})
mkcase() {  # mkcase CASE CELL
    mkdir -p "$out/$1"
    cp "$celldir/$2.mag" "$celldir/$2.cdl" "$celldir/$2.lef" "$out/$1/"
}
# the damaged file must differ from the original
changed() {  # changed CASE CELL EXT
    cmp -s "$celldir/$2.$3" "$out/$1/$2.$3" && { echo "DAMAGE $1: FAIL (file unchanged)"; return 1; }
    return 0
}
# GDS of the original, only to find nets for the .mag damages
gds_of() {  # gds_of CELL -> $out/gds/CELL/CELL.gds
    CELL=$1 CELLDIR=$celldir OUT=$out/gds/$1 magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$flow/magic/gds.tcl" \
        </dev/null >"$out/gds_$1.log" 2>&1
    grep -q '^GDS: PASS' "$out/gds_$1.log"
}

# name | cell | checks to run | checks any of which must fail | what | gate:expect recorded
# (checks: cell = flow/check_cell.sh, lvs = its LVS step alone (flow/check_lvs.sh: a CDL damage
# is seen by nothing else), lef = flow/check_lef.sh)
# (gates: magic_drc MAGIC_DRC, klayout_drc KLAYOUT_DRC, cell_lvs LVS, lefcheck_* LEFCHECK)
CASES=(
  "control_pst_inv_1|pst_inv_1|cell lef|-|undamaged copy|magic_drc:pass klayout_drc:pass cell_lvs:pass lefcheck_pin:pass"
  "control_pst_buf_2|pst_buf_2|cell lef|-|undamaged copy|magic_drc:pass klayout_drc:pass cell_lvs:pass lefcheck_pin:pass"
  "control_tie_1|tie_1|cell|-|undamaged copy|magic_drc:pass klayout_drc:pass cell_lvs:pass"
  "spacing|pst_inv_1|cell|MAGIC_DRC KLAYOUT_DRC|li1 edge moved to 0.12 um from another net (.mag)|magic_drc:fail klayout_drc:fail"
  "only_contact|pst_inv_1|cell|LVS MAGIC_DRC KLAYOUT_DRC|only licon of a source/drain node removed (.mag)|cell_lvs:fail"
  "swap_inputs_tie|tie_1|lvs|LVS|HI and LO exchanged on every device (CDL)|cell_lvs:fail"
  "swap_A_Y|pst_inv_1|lvs|LVS|A and Y exchanged on every device (CDL)|cell_lvs:fail"
  "cut_n1|pst_buf_2|lvs|LVS|inner node n1 cut: gate of XMN2_0 on n1_cut (CDL)|cell_lvs:fail"
  "cut_nL|pst_inv_1|lvs|LVS|replica node nL cut: source of XMNE_0 on nL_cut (CDL)|cell_lvs:fail"
  "cut_error_gate|pst_inv_1|lvs|LVS|gate of L-level error device XMNE_0 cut from VPWR (CDL)|cell_lvs:fail"
  "lef_pin_moved|pst_buf_2|lef|LEFCHECK|all RECTs of pin A moved by +0.5 um in x (LEF)|lefcheck_pin:fail"
)

# make the damaged copies (sequential: each takes < 1 s)
gds_of pst_inv_1 || { echo "DAMAGE: FAIL (no GDS of pst_inv_1, see $out/gds_pst_inv_1.log)"; exit 1; }
bad=0
make_damage() {  # make_damage CASE CELL
    local d=$out/$1 c=$2 g=$out/gds/$2/$2.gds
    case $1 in
      control_*)      return 0;;
      spacing)        $dmg spacing "$celldir/$c.mag" "$g" "$d/$c.mag" && changed $1 $c mag;;
      only_contact)   $dmg nocontact "$celldir/$c.mag" "$g" "$d/$c.mag" && changed $1 $c mag;;
      swap_inputs_tie) $dmg cdl-swap "$celldir/$c.cdl" "$d/$c.cdl" HI LO && changed $1 $c cdl;;
      swap_A_Y)       $dmg cdl-swap "$celldir/$c.cdl" "$d/$c.cdl" A Y && changed $1 $c cdl;;
      cut_n1)         $dmg cdl-net "$celldir/$c.cdl" "$d/$c.cdl" XMN2_0 g n1_cut && changed $1 $c cdl;;
      cut_nL)         $dmg cdl-net "$celldir/$c.cdl" "$d/$c.cdl" XMNE_0 s nL_cut && changed $1 $c cdl;;
      cut_error_gate) $dmg cdl-net "$celldir/$c.cdl" "$d/$c.cdl" XMNE_0 g nE_cut && changed $1 $c cdl;;
      lef_pin_moved)  $dmg lefpin "$celldir/$c.lef" "$d/$c.lef" A 0.5 0 && changed $1 $c lef;;
      *) echo "DAMAGE $1: FAIL (unknown case)"; return 1;;
    esac
}
for row in "${CASES[@]}"; do
    IFS='|' read -r name cell checks expect what gates <<<"$row"
    mkcase "$name" "$cell"
    make_damage "$name" "$cell" >"$out/$name/damage.log" 2>&1 ||
        { cat "$out/$name/damage.log"; echo "DAMAGE $name: FAIL (damage not made)"; bad=1; }
done

# run the normal checks on every case in parallel (one background job per case)
t0=$SECONDS
for row in "${CASES[@]}"; do
    IFS='|' read -r name cell checks expect what gates <<<"$row"
    (
        for k in $checks; do
            case $k in
              cell) "$flow/check_cell.sh" "$cell" "$out/$name" "$out/$name/check" ;;
              lvs)  "$flow/check_lvs.sh" "$cell" "$out/$name" "$out/$name/check" ;;
              lef)  "$flow/check_lef.sh" "$cell" "$out/$name" "$out/$name/lef" ;;
            esac
        done >"$out/$name/checks.log" 2>&1
    ) &
done
wait
dt=$((SECONDS - t0))

# verdicts: the step lines of check_cell.sh ("LVS x   FAIL  0s") and "LEFCHECK x: FAIL"
failed_checks() {  # -> names of the checks that failed in a case log
    { grep -E '^(GDS|ARRAYS|MAGIC_DRC|KLAYOUT_DRC|LVS|DRC) \S+ +FAIL' "$1" | awk '{print $1}'
      grep -E '^LEFCHECK \S+: FAIL' "$1" | awk '{print $1}'; } | sort -u | tr '\n' ' '
}
ran_checks() {  # -> number of result lines (a check that printed nothing did not run)
    grep -cE '^(GDS|ARRAYS|MAGIC_DRC|KLAYOUT_DRC|LVS) \S+ +(PASS|FAIL)|^LEFCHECK \S+: (PASS|FAIL)' "$1"
}
# what one gate decided in a case log: pass, fail, or - (it did not run or its tool failed).
# fail: the gate's own message (the detail lines check_cell.sh passes on); pass: every step of
# that check passed
decided() {  # decided LOG GATE
    local k m
    case $2 in
      magic_drc)    k=MAGIC_DRC   m='MAGIC_DRC \S+: FAIL \([1-9][0-9]* errors';;
      klayout_drc)  k=KLAYOUT_DRC m='KLAYOUT_DRC \S+: FAIL \([1-9][0-9]* items';;
      cell_lvs)     k=LVS         m='LVS \S+: FAIL \(see ';;
      # lefcheck.py's pin-on-drawn-layer gate (its other gates say other things)
      lefcheck_pin) k=LEFCHECK    m='not on the drawn|: no drawn ';;
      *) echo -; return;;
    esac
    if grep -qE "^ *($m)" "$1" || { [ $k = LEFCHECK ] && grep -qE "$m" "$1"; }; then echo fail
    elif grep -qE "^$k \S+ +FAIL" "$1"; then echo -
    elif grep -qE "^$k \S+ +PASS" "$1"; then echo pass
    else echo -; fi
}
for row in "${CASES[@]}"; do
    IFS='|' read -r name cell checks expect what gates <<<"$row"
    log=$out/$name/checks.log
    for ge in $gates; do
        g=${ge%%:*} e=${ge#*:}
        d=$(decided "$log" "$g")
        if [ "$d" = - ]; then
            echo "DAMAGE $name: FAIL (gate $g did not decide, see $log)"; bad=1
        else
            $rec "$g" "$name" "$e" "$d" || { echo "DAMAGE $name: FAIL (gate $g decided $d, expected $e)"; bad=1; }
        fi
    done
    f=$(failed_checks "$log")
    n=$(ran_checks "$log")
    if [ "$expect" = "-" ]; then
        if [ -z "$f" ] && [ "$n" -gt 0 ]; then r="ok (all checks pass)"
        else r="CONTROL FAILED (${f:-no check output})"; bad=1; fi
    else
        hit=""
        for k in $expect; do case " $f " in *" $k "*) hit="$hit $k";; esac; done
        if [ -n "$hit" ]; then r="CAUGHT by${hit}"
        else r="UNCAUGHT (failed: ${f:-none}; expected one of: $expect)"; bad=1; fi
        [ -n "$f" ] && r="$r [all failing: ${f% }]"
    fi
    printf 'DAMAGE %-16s %-10s %-58s %s\n' "$name" "$cell" "$what" "$r"
done


echo "DAMAGE checks ran in ${dt}s (parallel, ${#CASES[@]} cases); logs: $out/<case>/checks.log"
if [ $bad -eq 0 ]; then echo "DAMAGE SUITE: PASS"; else echo "DAMAGE SUITE: FAIL"; fi
exit $bad
