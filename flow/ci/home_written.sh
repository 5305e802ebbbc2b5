#!/bin/sh
# home_written.sh DIR BEFORE: what a run wrote into HOME (DIR): the entries of DIR that the listing
# BEFORE (`ls -A DIR` at the start, .ci/run) does not hold. CI passes with HOME an empty folder:
# caches and configuration go under build/ (flow/env.mk, flow/deps/deps.sh).
d=${1:-} before=${2:-}
# GATE: home_input_refused (no folder, or no listing taken at the start: one line, status 2, never a pass)
[ -n "$d" ] && [ -d "$d" ] && [ -r "$before" ] || { echo "home: usage: home_written.sh DIR BEFORE (no folder '$d' or listing '$before')"; exit 2; }
new=$(ls -A "$d" | grep -v -x -F -f "$before")
n=$(printf '%s' "$new" | grep -c .)
# GATE: home_written (a count: entries written into HOME during the run; limit 0)
if [ "$n" -gt 0 ]; then
  echo "home: FAIL $n entries written into HOME ($d): $(echo "$new" | head -5 | tr '\n' ' ')"
  exit 1
fi
echo "home: PASS nothing written into HOME ($(grep -c . "$before") entries there before)"
