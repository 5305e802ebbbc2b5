#!/bin/sh
# Run one block step, log its output and record its wall time.
# Usage: block/timed.sh NAME DIR CMD...  -> DIR/NAME.log, DIR/time/NAME (seconds)
# Exits with the command's status.
# NOGATE: it passes on the command's status and holds no limit.
set -u
name=$1 dir=$2; shift 2
mkdir -p "$dir/time"
s=$(date +%s.%N)
"$@" >"$dir/$name.log" 2>&1 </dev/null
rc=$?
e=$(date +%s.%N)
awk -v s="$s" -v e="$e" 'BEGIN { printf "%.1f\n", e - s }' >"$dir/time/$name"
exit $rc
