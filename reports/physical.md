# Physical views: width, area, DRC and LVS per cell

Generated from build/cells/*.lef, the kit LEF and the logs of `make check` (build/check/NAME.log). Run: `python3 flow/physical_report.py build/cells build/check reports/physical.md` on commit 560d0fc with uncommitted changes, cores 0-7 of 8 (x86_64, AMD EPYC), 2026-12-18 00:17 UTC; the check logs written 2026-12-18 00:14 UTC.
Height 5.44 um (two rows). Kit area is doubled: a double-height cell takes two rows.
DRC columns: between kit taps / in the 2x2 abutment array (assembled from each cell's GDS in KLayout).

| cell | sites | area um2 | kit cell | kit sites | 2 x kit area um2 | area ratio | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | 3 | 7.51 | inv_1 | 3 | 7.51 | 1.00 | PASS/PASS | PASS/PASS | PASS |
| classic_inv_2 | 3 | 7.51 | inv_2 | 3 | 7.51 | 1.00 | PASS/PASS | PASS/PASS | PASS |
| classic_inv_4 | 4 | 10.01 | inv_4 | 5 | 12.51 | 0.80 | PASS/PASS | PASS/PASS | PASS |
| classic_inv_8 | 6 | 15.01 | inv_8 | 9 | 22.52 | 0.67 | PASS/PASS | PASS/PASS | PASS |
| fold_inv_1 | 4 | 10.01 | inv_1 | 3 | 7.51 | 1.33 | PASS/PASS | PASS/PASS | PASS |
| fold_inv_2 | 4 | 10.01 | inv_2 | 3 | 7.51 | 1.33 | PASS/PASS | PASS/PASS | PASS |
| fold_inv_4 | 6 | 15.01 | inv_4 | 5 | 12.51 | 1.20 | PASS/PASS | PASS/PASS | PASS |
| fold_inv_8 | 10 | 25.02 | inv_8 | 9 | 22.52 | 1.11 | PASS/PASS | PASS/PASS | PASS |
| pst_buf_16 | 25 | 62.56 | buf_16 | 22 | 55.05 | 1.14 | PASS/PASS | PASS/PASS | PASS |
| pst_buf_2 | 8 | 20.02 | buf_2 | 4 | 10.01 | 2.00 | PASS/PASS | PASS/PASS | PASS |
| pst_buf_4 | 9 | 22.52 | buf_4 | 6 | 15.01 | 1.50 | PASS/PASS | PASS/PASS | PASS |
| pst_buf_8 | 15 | 37.54 | buf_8 | 12 | 30.03 | 1.25 | PASS/PASS | PASS/PASS | PASS |
| pst_clkbuf_16 | 25 | 62.56 | clkbuf_16 | 20 | 50.05 | 1.25 | PASS/PASS | PASS/PASS | PASS |
| pst_clkbuf_4 | 9 | 22.52 | clkbuf_4 | 6 | 15.01 | 1.50 | PASS/PASS | PASS/PASS | PASS |
| pst_clkbuf_8 | 15 | 37.54 | clkbuf_8 | 11 | 27.53 | 1.36 | PASS/PASS | PASS/PASS | PASS |
| pst_inv_1 | 5 | 12.51 | inv_1 | 3 | 7.51 | 1.67 | PASS/PASS | PASS/PASS | PASS |
| pst_inv_2 | 6 | 15.01 | inv_2 | 3 | 7.51 | 2.00 | PASS/PASS | PASS/PASS | PASS |
| pst_inv_4 | 7 | 17.52 | inv_4 | 5 | 12.51 | 1.40 | PASS/PASS | PASS/PASS | PASS |
| pst_inv_8 | 14 | 35.03 | inv_8 | 9 | 22.52 | 1.56 | PASS/PASS | PASS/PASS | PASS |
| st_inv_1 | 4 | 10.01 | inv_1 | 3 | 7.51 | 1.33 | PASS/PASS | PASS/PASS | PASS |
| st_inv_2 | 5 | 12.51 | inv_2 | 3 | 7.51 | 1.67 | PASS/PASS | PASS/PASS | PASS |
| st_inv_4 | 7 | 17.52 | inv_4 | 5 | 12.51 | 1.40 | PASS/PASS | PASS/PASS | PASS |
| st_inv_8 | 11 | 27.53 | inv_8 | 9 | 22.52 | 1.22 | PASS/PASS | PASS/PASS | PASS |
| tie_1 | 4 | 10.01 | conb_1 | 3 | 7.51 | 1.33 | PASS/PASS | PASS/PASS | PASS |
