#!/usr/bin/env bash
# The gates of `verify/figures.py compare`, on copies of the committed reports made at
# run time against the CI run's own measurements (argument: their folder, from `make -f
# flow/verify_figures.mk verify-figures`): the undamaged copy must pass; every damaged copy of
# tests/damage/figures_damage.tsv (a figure doubled, rise and fall swapped, ...) must fail on its gate; and
# every gate is probed at its limit (tests/cases/figures/limits.tsv): one figure at the measured value
# +- its allowance x 1.05 must fail, x 0.95 must pass, on each side. Every case is recorded with
# tests/gates/record.py (build/gates/results/figures.tsv). One line per case, then "N passed, M failed";
# exit 1 when a case decides other than expected. FIGURES_J: cases in parallel (default 1).
# NOGATE: a case runner: it fails when a case of the gates decides other than expected
set -u
"$(dirname "$0")/../flow/needkit.sh" verify_figures_test || exit 1
cd "$(dirname "$0")/.."
MEAS=${1:-build/verify/figures}
[ -f "$MEAS/classic_inv_1_tt.tsv" ] || { echo "FAIL no measurements in $MEAS (run make -f flow/verify_figures.mk verify-figures)"; exit 1; }
exec python3 tests/damage/figures_damage.py run "$MEAS"
