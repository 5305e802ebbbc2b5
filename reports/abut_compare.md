# Abutment: the unit matrix (CI) against the full matrix

`make -f flow/abut.mk abut` checks the unit matrix (flow/abut/units.py, flow/abut/unit_report.py);
`make -f flow/abut.mk abut-full` checks every island as before (flow/abut/matrix.py,
flow/abut/report.py). flow/abut/compare.py compares their failing placements (failing.tsv of each)
per position kind. Every figure below comes from the command beside it, run on 3 cores (-j3) on a
machine that other jobs shared at the same time (load average 4 to 10 on 8 cores). Runs: those
commands, whose results this file took into commit 4af3a3d (2026-12-17); the runs' own commit, which
3 of the 8 cores and their times of day were not recorded. CI runs `make -f flow/abut.mk abut` and `abut-test`
every run (stages abut and abuttest) and prints their counts; it does not rewrite this file.

## Release 1 and its damaged cases

| cells | command | full: failing placements | unit: failing placements | only full | only unit | result |
|---|---|---|---|---|---|---|
| release 1, 24 cells (build/cells) | `make -f flow/abut.mk -j3 abut-full ABUTFULLDIR=build/abut/r1_full`; `make -f flow/abut.mk -j3 abut ABUTDIR=build/abut/r1_units`; `python3 flow/abut/compare.py build/abut/r1_full build/abut/r1_units` | 0 of 13,948 | 0 of 13,948 | 0 | 0 | AGREE |
| release 1's own lvtn bands (to the VGND edge) on all 24 cells: `tests/damage/abut_damage.py CELL.mag OUT.mag band lvtn_bot=0 lvtn_side_top=1.07` per cell | `make -f flow/abut.mk -j3 abut-compare CELLDIR=build/abut/r1_bands/cells ABUTDIR=build/abut/r1_bands/units ABUTFULLDIR=build/abut/r1_bands/full` | 3,504: diag_top 1,176 and diag_bot 1,176 (klayout lvtn.1a, lvtn.2), lr_kit 1,152 (implants lvtn.9) | 3,504, the same placements on the same rules | 0 | 0 | AGREE |
| 37 cells: `build/mazebufgen gen --all --out build/abut/cells2` and `build/mazebufgen gen --cell pst_inv_3,pst_inv_5,classic_inv_3,classic_inv_6,st_inv_3,st_inv_6,fold_inv_3,fold_inv_6,pst_buf_3,pst_buf_6,pst_buf_12,pst_clkbuf_6,pst_clkbuf_12 --out build/abut/cells2` | `make -f flow/abut.mk -j3 abut-full CELLDIR=build/abut/cells2 ABUTFULLDIR=build/abut/c2_full`; `make -f flow/abut.mk -j3 abut CELLDIR=build/abut/cells2 ABUTDIR=build/abut/c2_units`; `python3 flow/abut/compare.py build/abut/c2_full build/abut/c2_units` | 0 of 29,851 | 0 of 29,851 | 0 | 0 | AGREE |

Every case of `make -f flow/abut.mk abut-test` (tests/damage/abut_test.sh, cells classic_inv_1 and
pst_buf_2, tests/cases/abut/damage.tsv; `ABUT_J=3 tests/damage/abut_test.sh build/cells build/abut/test`,
28 passed, 0 failed, 142 s):

| case | kinds | full: failing placements | unit: failing placements | result |
|---|---|---|---|---|
| control | all | 0 of 426 | 0 of 426 | AGREE |
| edge | stack_*, diag_* | 38 of 64 | 38, the same | AGREE |
| bot_0.185 | stack_*, diag_* | 48 of 64 | 48, the same | AGREE |
| side_0.875 | lr_kit | 48 of 96 | 48, the same | AGREE |
| poly_0.03 | stack_bot, stack_kit | 30 of 182 | 30, the same | AGREE |
| poly_0.1 | stack_bot, stack_kit | 20 of 182 | 20, the same | AGREE |
| poly_0.105 | stack_bot, stack_kit | 0 of 182 | 0 | AGREE |
| interior (new) | lr | 7 of 10: magic li.3 inside pst_buf_2 and KLayout li.3 inside the cell, on every placement whose island holds pst_buf_2 | 7 of 10: the interior finding put on every placement of pst_buf_2 | AGREE |

The interior case cuts an li1 bar of pst_buf_2 0.10 um apart (li.3 0.17) 1.51 um or more inside
every edge (`tests/damage/abut_damage.py IN OUT cut locali 0.1`; pst_buf_2 has no poly rectangle
that long that far inside, so li1 stands in for poly). No unit key sees
it; both matrices still fail, since the islands checked hold whole cells, and
`flow/check_cell.sh pst_buf_2` on the damaged copy fails it (Magic li.3 on pst_buf_2_tap and
pst_buf_2_arr, KLayout li.3 on both, LVS as well: the bar's two halves are two nets).

No case has a placement that the full matrix fails and the unit matrix passes. (The interior case first
differed in attribution: flow/abut/report.py put a marker inside one cell on no placement, and the full
matrix failed 0 of 10 placements while failing the run; it now puts it on every placement whose island
holds that cell, as the unit matrix does, and the two agree: `python3 flow/abut/report.py
build/abut/test/interior/full; python3 flow/abut/compare.py build/abut/test/interior/full
build/abut/test/interior/m interior`.)

## Growth (3 cores, shared machine)

| cells | placements (full) | islands (full) | distinct units | islands checked (unit) | abut-full | abut (unit) | of which units.py |
|---|---|---|---|---|---|---|---|
| 24 (build/cells) | 13,948 | 12,412 | 13,269 | 3,320 | 450 s | 159 s | 16 s |
| 37 (build/abut/cells2) | 29,851 | 27,483 | 17,187 | 4,762 | 1,106 s | 231 s | 32 s |
| ratio | 2.14 | 2.21 | 1.30 | 1.43 | 2.46 | 1.45 | 2.0 |

Cells grow 1.54 times; the full matrix 2.46 times (the square: 2.37), the unit matrix 1.45 times.
Keying (units.py) grows with the placements, but at about 1 ms per placement.
