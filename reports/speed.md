# Speed of the extracted cells beside the kit (tt)

Each row comes from one ngspice session holding our cell and the kit cell of the same drive, both extracted from layout by the same Magic commands (R and C). tt: 1.8 V, 25 C; load 10 fF per drive unit; input ramp 50 ps (10-90 %). delay = mean of tpd rise and fall; ratios are ours / kit. balance = |rise - fall| / mean. Energy per transition from VPWR, load included (int: load CV^2/2 removed). FO4: the cell driving four copies of itself (extracted, outputs unloaded) against the kit cell driving four kit cells, same session, same ramp; FO4 delay = mean of the output rise and fall tpd, FO4 energy from the driving cell's VPWR per transition. Cin: charge drawn by the input over an edge / VDD. Details: `reports/datasheets/NAME.md`; targets: `timing/targets.tsv`.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:07 to 19:10 UTC.

| cell | kit | load fF | tpd r / f ps | kit r / f ps | delay ratio tt | ratio ss | balance | FO4 delay ratio | FO4 energy ratio | Cin ratio | energy ratio | int. energy ratio | area ratio | target | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | inv_1 | 10 | 93.9 / 56.2 | 117.7 / 59.5 | **0.85** | 0.83 | 50.2 % | 0.80 | 0.86 | 0.88 | 0.96 | 0.77 | 2.00 | 1.0 | delay met, aim met |
| classic_inv_2 | inv_2 | 20 | 96.2 / 59.7 | 114.8 / 58.3 | **0.90** | 0.88 | 46.9 % | 0.85 | 0.91 | 0.89 | 1.00 | 1.02 | 2.00 | 1.0 | delay met |
| classic_inv_4 | inv_4 | 40 | 94.9 / 58.8 | 122.4 / 62.0 | **0.83** | 0.81 | 47.0 % | 0.79 | 0.86 | 0.88 | 0.96 | 0.76 | 1.60 | 1.0 | delay met, aim met |
| classic_inv_8 | inv_8 | 80 | 98.3 / 59.9 | 122.8 / 62.0 | **0.86** | 0.83 | 48.6 % | 0.79 | 0.84 | 0.85 | 0.96 | 0.76 | 1.33 | 1.0 | delay met |
| st_inv_1 | inv_1 | 10 | 95.3 / 55.1 | 117.7 / 59.5 | **0.85** | 0.84 | 53.5 % | 1.22 | 1.80 | 1.72 | 1.21 | 2.12 | 2.67 | 1.2 | delay met, aim met; energy aim met |
| st_inv_2 | inv_2 | 20 | 94.5 / 56.4 | 114.8 / 58.3 | **0.87** | 0.86 | 50.6 % | 1.15 | 1.50 | 1.46 | 1.11 | 1.69 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| st_inv_4 | inv_4 | 40 | 98.0 / 57.8 | 122.4 / 62.0 | **0.84** | 0.83 | 51.5 % | 1.02 | 1.34 | 1.28 | 1.11 | 1.71 | 2.80 | 1.2 | delay met, aim met; energy aim met |
| st_inv_8 | inv_8 | 80 | 99.7 / 59.3 | 122.8 / 62.0 | **0.86** | 0.84 | 50.8 % | 1.05 | 1.30 | 1.27 | 1.08 | 1.49 | 2.89 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_1 | inv_1 | 10 | 91.2 / 53.2 | 117.7 / 59.5 | **0.82** | 0.80 | 52.6 % | 1.12 | 1.91 | 1.71 | 1.33 | 2.76 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_2 | inv_2 | 20 | 91.5 / 55.4 | 114.8 / 58.3 | **0.85** | 0.83 | 49.1 % | 1.22 | 1.78 | 1.74 | 1.15 | 1.98 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_4 | inv_4 | 40 | 94.3 / 56.2 | 122.4 / 62.0 | **0.82** | 0.80 | 50.5 % | 0.97 | 1.39 | 1.28 | 1.16 | 1.98 | 2.80 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_8 | inv_8 | 80 | 98.3 / 61.2 | 122.8 / 62.0 | **0.86** | 0.84 | 46.5 % | 1.07 | 1.46 | 1.39 | 1.14 | 1.82 | 3.11 | 1.2 | delay met, aim met; energy aim met |
| fold_inv_1 | inv_1 | 10 | 62.9 / 37.2 | 117.7 / 59.5 | **0.56** | 0.54 | 51.5 % | 0.82 | 1.65 | 1.75 | 1.02 | 1.11 | 2.67 | - | - |
| fold_inv_2 | inv_2 | 20 | 64.7 / 39.7 | 114.8 / 58.3 | **0.60** | 0.58 | 47.9 % | 0.86 | 1.70 | 1.74 | 1.07 | 1.47 | 2.67 | - | - |
| fold_inv_4 | inv_4 | 40 | 66.9 / 40.5 | 122.4 / 62.0 | **0.58** | 0.56 | 49.1 % | 0.79 | 1.60 | 1.62 | 1.07 | 1.44 | 2.40 | - | - |
| fold_inv_8 | inv_8 | 80 | 68.4 / 41.4 | 122.8 / 62.0 | **0.59** | 0.57 | 49.1 % | 0.81 | 1.60 | 1.63 | 1.07 | 1.40 | 2.22 | - | - |
| pst_buf_2 | buf_2 | 20 | 141.9 / 144.0 | 163.7 / 170.5 | **0.86** | 0.82 | 1.5 % | 1.23 | 2.88 | 3.34 | 1.44 | 2.42 | 6.50 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_4 | buf_4 | 40 | 151.1 / 163.4 | 177.5 / 193.1 | **0.85** | 0.84 | 7.8 % | 0.99 | 1.78 | 2.00 | 1.18 | 1.60 | 4.33 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_8 | buf_8 | 80 | 163.3 / 178.1 | 167.0 / 163.6 | **1.03** | 1.02 | 8.6 % | 1.18 | 1.40 | 1.33 | 1.13 | 1.41 | 3.00 | 1.2 | delay met; energy aim met |
| pst_buf_16 | buf_16 | 160 | 165.9 / 175.8 | 172.5 / 167.8 | **1.00** | 1.00 | 5.8 % | 1.13 | 1.31 | 1.20 | 1.11 | 1.37 | 2.36 | 1.2 | delay met; energy aim met |
| pst_clkbuf_4 | clkbuf_4 | 40 | 159.6 / 169.0 | 199.5 / 204.6 | **0.81** | 0.79 | 5.7 % | 0.97 | 1.89 | 2.10 | 1.19 | 1.71 | 4.33 | 1.2 | delay met, aim met; balance MISSED; energy aim met |
| pst_clkbuf_8 | clkbuf_8 | 80 | 172.0 / 184.3 | 203.2 / 203.8 | **0.88** | 0.85 | 6.9 % | 1.07 | 1.85 | 2.13 | 1.17 | 1.61 | 3.27 | 1.2 | delay met, aim met; balance MISSED; energy aim met |
| pst_clkbuf_16 | clkbuf_16 | 160 | 173.6 / 181.3 | 209.8 / 209.9 | **0.85** | 0.82 | 4.3 % | 1.01 | 1.76 | 1.96 | 1.15 | 1.56 | 2.60 | 1.2 | delay met, aim met; balance met; energy aim met |

Tie cell: see `reports/datasheets/tie_1.md` (DC levels under load, power-up).
