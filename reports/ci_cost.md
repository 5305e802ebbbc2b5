# What CI costs as the cell list grows (`make ci-cost`)

Made by `taskset -c 4-7 make -j4 ci-cost` on commit 21b655d (the code of the commit this file came in with, less the later changes to flow/ci/larger.sh, its data and the README), on the machine of that session (x86_64, AMD EPYC, 8 cores; 4 for the run, other runs on the other cores), 2026-12-17; copied from build/cost/cost.md. Every measured stage grows linearly by the added test (at most 1.15: the largest is make, gen, 1.08); per unit, gen's 1.57 reflects that the 24 added drives take longer to route than release 1's (list C alone costs 18 s against A's 9 s).

ci-cost: CPU and wall seconds per stage on list A (24 cells, 232 sites: release 1), list B (48 cells, 492 sites: release 1 + flow/ci/cost_cells.list) and list C (24 cells, 260 sites: B less A)  
make -j4 on x86_64, AMD EPYC, 8 cores (4 for this run); commit 21b655d; started 2026-12-17 15:19:57; one stage at a time, A, B, then C  
per unit = (CPU B / CPU A) / (count B / count A); added = CPU B / (CPU A + CPU C): 1.0 when the work adds up cell by cell, 2.0 for work over every pair when A and C are as large; linear when added <= 1.15  
fixed stages: unit and count of flow/ci/stages.tsv (its count command on this checkout; '-': no CI output here)  

| stage | unit | count A | count B | count C | wall A | wall B | wall C | CPU A | CPU B | CPU C | per unit | added | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| make | cells (gen) | 24 | 48 | 24 | 6.3 | 12 | 6.3 | 9.2 | 29 | 18 | 1.57 | 1.08 | linear |
| extract | netlists (ours and kit) | 37 | 65 | 41 | 4.8 | 8.2 | 5.8 | 18 | 32 | 22 | 0.97 | 0.78 | linear |
| check | cells | 24 | 48 | 24 | 65 | 120 | 62 | 241 | 449 | 231 | 0.93 | 0.95 | linear |
| lefcheck | cells | 24 | 48 | 24 | 3.7 | 7.0 | 3.9 | 14 | 27 | 15 | 0.96 | 0.94 | linear |
| kitxor | cells | 24 | 48 | 24 | 2.7 | 6.3 | 4.2 | 2.7 | 6.3 | 4.2 | 1.16 | 0.90 | linear |
| lib | cells (tt characterisation, re-simulation) | 24 | 48 | 24 | 76 | 137 | 80 | 192 | 395 | 201 | 1.03 | 1.00 | linear |
| verify | ngspice sessions (tt) | 24 | 48 | 24 | 19 | 34 | 18 | 72 | 131 | 68 | 0.92 | 0.94 | linear |
| figures | ngspice sessions (tt) | 24 | 48 | 24 | 96 | 147 | 78 | 299 | 529 | 275 | 0.89 | 0.92 | linear |
| sim | ngspice sessions | 48 | 96 | 48 | 14 | 28 | 14 | 54 | 107 | 53 | 0.99 | 1.00 | linear |
| abut | placements | 13948 | 47692 | 14060 | 97 | 166 | 80 | 299 | 463 | 241 | 0.45 | 0.86 | linear |
| test | cases | 288 | 288 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| anydrive | cells | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| set | cases | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| anycell | cases | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| block | block checks | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| libtest | cases | 75 | 75 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| verifytest | cases | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| abuttest | cases | 30 | 30 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| checkgates | cases | 39 | 39 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| damage | cases | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| blockgates | cases | - | - | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| unmet | rows | 34 | 34 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| kitsites | kit cells | 20 | 20 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| models | ngspice sessions | 11 | 11 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| gates | cases | 1387 | 1387 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| home | entries | 1 | 1 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| gitclean | checkouts | 1 | 1 | - | - | - | - | - | - | - | - | - | fixed: does not read the cell list |
| total (measured) | cells | 24 | 48 | 24 | 384 | 665 | 351 | 1201 | 2167 | 1129 | 0.90 | 0.93 |  |
