#!/bin/sh
# KLayout DRC (sky130A_mr.drc, FEOL+BEOL+offgrid) of GDS/TOP, for one layout or several.
# Usage: flow/check_drc_klayout.sh GDS TOP REPORTDIR [GDS TOP REPORTDIR ...]
# Several layouts run in one KLayout process (flow/klayout/drc_jobs.rb: a new DRC engine and the
# deck's own text per layout; KLayout's start costs more than the deck on a small cell). Each
# layout is decided alone, as if run by itself, with one line "KLAYOUT_DRC TOP: PASS|FAIL ...".
# klayout exits 0 even with violations: this script counts the <item>s in the lyrdb.
# Any item, a missing/unreadable report, a non-zero exit status of KLayout or a layout whose deck
# did not run to its end (no "DRC_JOBS: DONE REPORT" line in KLayout's log) is a failure; exit 1 if
# any layout failed.
set -u
# NOGATE: the other failures (usage, missing deck) are bad input or KLayout not running
[ $# -ge 3 ] && [ $(($# % 3)) -eq 0 ] || { echo "usage: $0 GDS TOP REPORTDIR [GDS TOP REPORTDIR ...]" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
jobs=$(mktemp) klog=$(mktemp)
trap 'rm -f "$jobs" "$klog"' EXIT
bad=0
while [ $# -gt 0 ]; do
    gds=$1 top=$2 dir=$3; shift 3
    mkdir -p "$dir" && dir=$(cd "$dir" && pwd)
    case $gds in /*) ;; *) gds=$(pwd)/$gds ;; esac
    rm -f "$dir/$top.lyrdb"
    # GATE: gds_input_read (flag: a missing GDS fails; KLayout stops the deck on one cut short: klayout_drc_ran)
    if [ ! -f "$gds" ]; then echo "KLAYOUT_DRC $top: FAIL (missing $gds)"; bad=1; continue; fi
    printf '%s\t%s\t%s\n' "$gds" "$top" "$dir/$top.lyrdb" >>"$jobs"
done
[ -f "$deck" ] || { echo "KLAYOUT_DRC: FAIL (missing $deck)"; exit 1; }
krc=0
if [ -s "$jobs" ]; then
    klayout -b -r "$here/klayout/drc_jobs.rb" -rd deck="$deck" -rd jobs="$jobs" </dev/null >"$klog" 2>&1
    krc=$?
fi
tab=$(printf '\t')
while IFS=$tab read -r gds top rep; do
    log=${rep%.lyrdb}.klayout_drc.log
    cp "$klog" "$log"
    # GATE: klayout_drc_ran (flag: KLayout exited 0 and the deck ran to its end on this layout)
    if [ $krc -ne 0 ]; then
        echo "KLAYOUT_DRC $top: FAIL (klayout exit status $krc, see $log)"; bad=1; continue
    fi
    if ! grep -qxF "DRC_JOBS: DONE $rep" "$klog"; then
        why=$(grep -F "DRC_JOBS: FAIL $rep: " "$klog" | head -n 1 | sed 's/^DRC_JOBS: FAIL [^:]*: //')
        echo "KLAYOUT_DRC $top: FAIL (the deck stopped before its end: ${why:-no DONE line}; see $log)"; bad=1; continue
    fi
    # GATE: klayout_drc_report_read (flag: no report, or one rdbcount.py cannot read as a report
    # database, fails)
    if [ ! -s "$rep" ]; then
        echo "KLAYOUT_DRC $top: FAIL (no report $rep, see $log)"; bad=1; continue
    fi
    out=$(python3 "$here/klayout/rdbcount.py" "$rep" </dev/null); rc=$?
    echo "$out" | grep -v '^RDB_ITEMS\|^RDB: FAIL'
    n=$(echo "$out" | sed -n 's/^RDB_ITEMS \([0-9][0-9]*\)$/\1/p')
    if [ $rc -ne 0 ] || [ -z "$n" ]; then
        why=$(echo "$out" | sed -n 's/^RDB: FAIL //p' | head -n 1)
        echo "KLAYOUT_DRC $top: FAIL (unreadable report: ${why:-no RDB_ITEMS line from rdbcount.py on $rep})"; bad=1; continue
    fi
    # GATE: klayout_drc (count: any item of sky130A_mr.drc, feol+beol+offgrid, fails; limit: spec/checks.tsv drc.klayout_items)
    if [ "$n" -ne 0 ]; then
        echo "KLAYOUT_DRC $top: FAIL ($n items, see $rep)"; bad=1; continue
    fi
    echo "KLAYOUT_DRC $top: PASS (0 items)"
done <"$jobs"
exit $bad
