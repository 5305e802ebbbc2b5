#!/usr/bin/env bash
# CI's end (.ci/run): the per-stage summary and the one list of unmet figures, printed once.
#   flow/ci/finish.sh STATUS TOTAL_SECONDS
# Exits STATUS, or 1 when the summary finds a stage failed or not run, or when the unmet list cannot
# be printed (a malformed reports/unmet.tsv fails CI: the list CI prints is the list CI checked).
# GATE: ci_unmet_print: the exit status of `unmet.py print` is CI's
set -u
cd "$(dirname "$0")/../.." || exit 1
st=${1:?usage: flow/ci/finish.sh STATUS TOTAL_SECONDS}
python3 flow/ci/summary.py "${2:-?}" || st=1
python3 flow/unmet/unmet.py print || st=1
exit "$st"
