#!/usr/bin/env bash
# a gate of the completeness test's own cases (tests/gates/complete_test.py); never run
x=${1:-0}
# GATE: g_one
[ "$x" -le 3 ] || { echo "A: FAIL $x > 3"; exit 1; }
echo "A: PASS"
