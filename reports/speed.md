# Speed of the extracted cells beside the kit (tt)

Each row comes from one ngspice session holding our cell and the kit cell of the same drive, both extracted from layout by the same Magic commands (R and C). tt: 1.8 V, 25 C; load 10 fF per drive unit; input ramp 50 ps (10-90 %). delay = mean of tpd rise and fall; ratios are ours / kit. balance = |rise - fall| / mean. Energy per transition from VPWR, load included (int: load CV^2/2 removed). FO4: the cell driving four copies of itself (extracted, outputs unloaded) against the kit cell driving four kit cells, same session, same ramp; FO4 delay = mean of the output rise and fall tpd, FO4 energy from the driving cell's VPWR per transition. Cin: charge drawn by the input over an edge / VDD. Details: `reports/datasheets/NAME.md`; targets: `bench/targets.tsv`.

| cell | kit | load fF | tpd r / f ps | kit r / f ps | delay ratio tt | ratio ss | balance | FO4 delay ratio | FO4 energy ratio | Cin ratio | energy ratio | int. energy ratio | area ratio | target | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | inv_1 | 10 | 94.8 / 49.3 | 117.7 / 59.5 | **0.81** | 0.78 | 63.1 % | 0.80 | 0.92 | 0.94 | 0.96 | 0.81 | 2.00 | 1.0 | delay met, aim met |
| classic_inv_2 | inv_2 | 20 | 97.2 / 52.8 | 114.8 / 58.3 | **0.87** | 0.83 | 59.3 % | 0.86 | 0.98 | 0.96 | 1.01 | 1.08 | 2.00 | 1.0 | delay met |
| classic_inv_4 | inv_4 | 40 | 95.7 / 52.1 | 122.4 / 62.0 | **0.80** | 0.77 | 59.1 % | 0.79 | 0.92 | 0.94 | 0.97 | 0.81 | 1.60 | 1.0 | delay met, aim met |
| classic_inv_8 | inv_8 | 80 | 101.0 / 54.4 | 122.8 / 62.0 | **0.84** | 0.80 | 60.0 % | 0.81 | 0.89 | 0.91 | 0.97 | 0.80 | 1.33 | 1.0 | delay met, aim met |
| st_inv_1 | inv_1 | 10 | 96.2 / 51.1 | 117.7 / 59.5 | **0.83** | 0.82 | 61.2 % | 1.23 | 1.87 | 1.79 | 1.23 | 2.19 | 2.67 | 1.2 | delay met, aim met; energy aim met |
| st_inv_2 | inv_2 | 20 | 95.2 / 52.3 | 114.8 / 58.3 | **0.85** | 0.83 | 58.2 % | 1.15 | 1.55 | 1.51 | 1.12 | 1.74 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| st_inv_4 | inv_4 | 40 | 98.7 / 53.7 | 122.4 / 62.0 | **0.83** | 0.80 | 59.0 % | 1.03 | 1.40 | 1.33 | 1.12 | 1.76 | 2.80 | 1.2 | delay met, aim met; energy aim met |
| st_inv_8 | inv_8 | 80 | 102.5 / 56.9 | 122.8 / 62.0 | **0.86** | 0.82 | 57.2 % | 1.09 | 1.35 | 1.32 | 1.09 | 1.52 | 2.89 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_1 | inv_1 | 10 | 92.5 / 49.4 | 117.7 / 59.5 | **0.80** | 0.78 | 60.7 % | 1.13 | 1.98 | 1.78 | 1.35 | 2.85 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_2 | inv_2 | 20 | 92.6 / 51.5 | 114.8 / 58.3 | **0.83** | 0.81 | 56.9 % | 1.22 | 1.84 | 1.79 | 1.16 | 2.06 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_4 | inv_4 | 40 | 95.9 / 52.6 | 122.4 / 62.0 | **0.81** | 0.78 | 58.3 % | 0.98 | 1.46 | 1.33 | 1.18 | 2.09 | 2.80 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_8 | inv_8 | 80 | 98.4 / 56.3 | 122.8 / 62.0 | **0.84** | 0.81 | 54.4 % | 1.06 | 1.51 | 1.44 | 1.15 | 1.90 | 3.11 | 1.2 | delay met, aim met; energy aim met |
| fold_inv_1 | inv_1 | 10 | 62.9 / 37.2 | 117.7 / 59.5 | **0.56** | 0.54 | 51.5 % | 0.82 | 1.65 | 1.75 | 1.02 | 1.11 | 2.67 | - | - |
| fold_inv_2 | inv_2 | 20 | 64.7 / 39.7 | 114.8 / 58.3 | **0.60** | 0.58 | 47.9 % | 0.86 | 1.70 | 1.74 | 1.07 | 1.47 | 2.67 | - | - |
| fold_inv_4 | inv_4 | 40 | 66.9 / 40.5 | 122.4 / 62.0 | **0.58** | 0.56 | 49.1 % | 0.79 | 1.60 | 1.62 | 1.07 | 1.44 | 2.40 | - | - |
| fold_inv_8 | inv_8 | 80 | 68.4 / 41.4 | 122.8 / 62.0 | **0.59** | 0.57 | 49.1 % | 0.81 | 1.60 | 1.63 | 1.07 | 1.40 | 2.22 | - | - |
| pst_buf_2 | buf_2 | 20 | 138.2 / 141.4 | 163.7 / 170.5 | **0.84** | 0.79 | 2.3 % | 1.22 | 3.04 | 3.51 | 1.48 | 2.57 | 6.50 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_4 | buf_4 | 40 | 146.7 / 161.1 | 177.5 / 193.1 | **0.83** | 0.81 | 9.3 % | 0.98 | 1.89 | 2.12 | 1.21 | 1.70 | 4.33 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_8 | buf_8 | 80 | 160.0 / 176.6 | 167.0 / 163.6 | **1.02** | 0.99 | 9.9 % | 1.18 | 1.47 | 1.39 | 1.15 | 1.49 | 3.00 | 1.2 | delay met; energy aim met |
| pst_buf_16 | buf_16 | 160 | 166.9 / 171.1 | 172.5 / 167.8 | **0.99** | 0.97 | 2.5 % | 1.08 | 1.26 | 1.02 | 1.13 | 1.42 | 2.45 | 1.2 | delay met; energy aim met |
| pst_clkbuf_4 | clkbuf_4 | 40 | 159.6 / 169.0 | 199.5 / 204.6 | **0.81** | 0.79 | 5.7 % | 0.97 | 1.89 | 2.10 | 1.19 | 1.71 | 4.33 | 1.2 | delay met, aim met; balance MISSED; energy aim met |
| pst_clkbuf_8 | clkbuf_8 | 80 | 172.0 / 184.3 | 203.2 / 203.8 | **0.88** | 0.85 | 6.9 % | 1.07 | 1.85 | 2.13 | 1.17 | 1.61 | 3.27 | 1.2 | delay met, aim met; balance MISSED; energy aim met |
| pst_clkbuf_16 | clkbuf_16 | 160 | 173.6 / 181.3 | 209.8 / 209.9 | **0.85** | 0.82 | 4.3 % | 1.01 | 1.76 | 1.96 | 1.15 | 1.56 | 2.60 | 1.2 | delay met, aim met; balance met; energy aim met |

Tie cell: see `reports/datasheets/tie_1.md` (DC levels under load, power-up).
