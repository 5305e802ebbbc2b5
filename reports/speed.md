# Speed of the extracted cells beside the kit (tt; the ss delay ratio and the balance at every corner)

Each row comes from one ngspice session holding our cell and the kit cell of the same drive, both extracted from layout by the same Magic commands (R and C). tt: 1.8 V, 25 C; load 10 fF per drive unit; input ramp 50 ps (10-90 %). delay = mean of tpd rise and fall; ratios are ours / kit. balance = |rise - fall| / mean, at each corner. Energy per transition from VPWR, load included (int: load CV^2/2 removed). FO4: the cell driving four copies of itself (extracted, outputs unloaded) against the kit cell driving four kit cells, same session, same ramp; FO4 delay = mean of the output rise and fall tpd, FO4 energy from the driving cell's VPWR per transition. Cin: charge drawn by the input over an edge / VDD. Details: `reports/datasheets/NAME.md`; targets: `timing/targets.tsv`.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 to 00:18 UTC.

| cell | kit | load fF | tpd r / f ps | kit r / f ps | delay ratio tt | ratio ss | balance tt | balance ss | balance ff | FO4 delay ratio | FO4 energy ratio | Cin ratio | energy ratio | int. energy ratio | area ratio | target | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | inv_1 | 10 | 93.9 / 56.2 | 117.7 / 59.5 | **0.85** | 0.83 | 50.2 % | 33.6 % | 67.4 % | 0.80 | 0.86 | 0.88 | 0.96 | 0.77 | 2.00 | 1.0 | delay met, aim met |
| classic_inv_2 | inv_2 | 20 | 96.2 / 59.7 | 114.8 / 58.3 | **0.90** | 0.88 | 46.9 % | 31.0 % | 63.3 % | 0.85 | 0.91 | 0.89 | 1.00 | 1.02 | 2.00 | 1.0 | delay met |
| classic_inv_4 | inv_4 | 40 | 94.9 / 58.8 | 122.4 / 62.0 | **0.83** | 0.81 | 47.0 % | 31.2 % | 63.3 % | 0.79 | 0.86 | 0.88 | 0.96 | 0.76 | 1.60 | 1.0 | delay met, aim met |
| classic_inv_8 | inv_8 | 80 | 98.3 / 59.9 | 122.8 / 62.0 | **0.86** | 0.83 | 48.6 % | 32.7 % | 64.6 % | 0.79 | 0.84 | 0.85 | 0.96 | 0.76 | 1.33 | 1.0 | delay met |
| st_inv_1 | inv_1 | 10 | 95.3 / 55.1 | 117.7 / 59.5 | **0.85** | 0.84 | 53.5 % | 34.0 % | 71.3 % | 1.22 | 1.80 | 1.72 | 1.21 | 2.12 | 2.67 | 1.2 | delay met, aim met; energy aim met |
| st_inv_2 | inv_2 | 20 | 94.5 / 56.3 | 114.8 / 58.3 | **0.87** | 0.86 | 50.6 % | 33.0 % | 67.5 % | 1.15 | 1.50 | 1.46 | 1.11 | 1.69 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| st_inv_4 | inv_4 | 40 | 99.1 / 59.1 | 122.4 / 62.0 | **0.86** | 0.84 | 50.5 % | 33.2 % | 66.8 % | 1.02 | 1.33 | 1.27 | 1.11 | 1.66 | 2.80 | 1.2 | delay met, aim met; energy aim met |
| st_inv_8 | inv_8 | 80 | 107.7 / 66.3 | 122.8 / 62.0 | **0.94** | 0.90 | 47.6 % | 32.2 % | 61.7 % | 1.14 | 1.34 | 1.31 | 1.08 | 1.46 | 2.44 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_1 | inv_1 | 10 | 91.2 / 53.2 | 117.7 / 59.5 | **0.82** | 0.80 | 52.6 % | 34.0 % | 69.8 % | 1.12 | 1.91 | 1.71 | 1.33 | 2.76 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_2 | inv_2 | 20 | 91.5 / 55.2 | 114.8 / 58.3 | **0.85** | 0.83 | 49.6 % | 32.6 % | 66.0 % | 1.22 | 1.78 | 1.74 | 1.15 | 1.98 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_4 | inv_4 | 40 | 94.3 / 56.2 | 122.4 / 62.0 | **0.82** | 0.80 | 50.5 % | 33.5 % | 66.9 % | 0.97 | 1.39 | 1.28 | 1.16 | 1.98 | 2.80 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_8 | inv_8 | 80 | 98.2 / 61.4 | 122.8 / 62.0 | **0.86** | 0.84 | 46.2 % | 30.6 % | 61.0 % | 1.07 | 1.46 | 1.39 | 1.14 | 1.82 | 3.11 | 1.2 | delay met, aim met; energy aim met |
| fold_inv_1 | inv_1 | 10 | 62.7 / 37.3 | 117.7 / 59.5 | **0.56** | 0.54 | 50.7 % | 37.3 % | 62.7 % | 0.82 | 1.65 | 1.75 | 1.02 | 1.11 | 2.67 | - | - |
| fold_inv_2 | inv_2 | 20 | 64.7 / 39.7 | 114.8 / 58.3 | **0.60** | 0.58 | 47.9 % | 35.2 % | 58.7 % | 0.86 | 1.70 | 1.74 | 1.07 | 1.47 | 2.67 | - | - |
| fold_inv_4 | inv_4 | 40 | 66.9 / 40.5 | 122.4 / 62.0 | **0.58** | 0.56 | 49.1 % | 36.4 % | 59.7 % | 0.79 | 1.60 | 1.62 | 1.07 | 1.44 | 2.40 | - | - |
| fold_inv_8 | inv_8 | 80 | 68.4 / 41.4 | 122.8 / 62.0 | **0.59** | 0.57 | 49.1 % | 36.6 % | 59.5 % | 0.81 | 1.60 | 1.63 | 1.07 | 1.40 | 2.22 | - | - |
| pst_buf_2 | buf_2 | 20 | 142.2 / 141.4 | 163.7 / 170.5 | **0.85** | 0.81 | 0.6 % | 1.4 % | 2.4 % | 1.13 | 2.46 | 2.69 | 1.37 | 2.20 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_4 | buf_4 | 40 | 136.0 / 134.0 | 177.5 / 193.1 | **0.73** | 0.71 | 1.4 % | 1.0 % | 3.8 % | 0.85 | 1.92 | 2.41 | 1.17 | 1.57 | 3.00 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_8 | buf_8 | 80 | 152.5 / 151.7 | 167.0 / 163.6 | **0.92** | 0.91 | 0.5 % | 2.0 % | 2.8 % | 1.04 | 1.48 | 1.48 | 1.14 | 1.44 | 2.50 | 1.2 | delay met; energy aim met |
| pst_buf_16 | buf_16 | 160 | 158.1 / 158.2 | 172.5 / 167.8 | **0.93** | 0.91 | 0.1 % | 2.8 % | 2.5 % | 1.04 | 1.39 | 1.42 | 1.10 | 1.34 | 2.27 | 1.2 | delay met; energy aim met |
| pst_clkbuf_4 | clkbuf_4 | 40 | 137.3 / 135.9 | 199.5 / 204.6 | **0.68** | 0.64 | 1.0 % | 1.5 % | 3.4 % | 0.82 | 2.11 | 2.60 | 1.20 | 1.74 | 3.00 | 1.2 | delay met, aim met; balance met (tt, ss, ff); energy aim met |
| pst_clkbuf_8 | clkbuf_8 | 80 | 154.0 / 153.5 | 203.2 / 203.8 | **0.76** | 0.71 | 0.3 % | 2.0 % | 2.6 % | 0.92 | 2.03 | 2.42 | 1.19 | 1.71 | 2.73 | 1.2 | delay met, aim met; balance met (tt, ss, ff); energy aim met |
| pst_clkbuf_16 | clkbuf_16 | 160 | 159.2 / 159.8 | 209.8 / 209.9 | **0.76** | 0.71 | 0.4 % | 3.0 % | 2.1 % | 0.92 | 1.93 | 2.38 | 1.16 | 1.59 | 2.50 | 1.2 | delay met, aim met; balance met (tt, ss, ff); energy aim met |

Tie cell: see `reports/datasheets/tie_1.md` (DC levels under load, power-up).
