# Speed of the extracted cells beside the kit (tt)

Each row comes from one ngspice session holding our cell and the kit cell of the same drive, both extracted from layout by the same Magic commands (R and C). tt: 1.8 V, 25 C; load 10 fF per drive unit; input ramp 50 ps (10-90 %). delay = mean of tpd rise and fall; ratios are ours / kit. balance = |rise - fall| / mean. Energy per transition from VPWR, load included (int: load CV^2/2 removed). Details: `reports/datasheets/NAME.md`; targets: `bench/targets.tsv`.

| cell | kit | load fF | tpd r / f ps | kit r / f ps | delay ratio tt | ratio ss | balance | Cin ratio | energy ratio | int. energy ratio | area ratio | target | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | inv_1 | 10 | 95.7 / 49.7 | 117.7 / 59.5 | **0.82** | 0.79 | 63.3 % | 0.90 | 0.97 | 0.87 | 2.67 | 1.0 | delay met, aim met |
| classic_inv_2 | inv_2 | 20 | 98.8 / 53.2 | 114.8 / 58.3 | **0.88** | 0.85 | 60.0 % | 1.17 | 1.04 | 1.28 | 2.67 | 1.0 | delay met |
| classic_inv_4 | inv_4 | 40 | 95.2 / 51.6 | 122.4 / 62.0 | **0.80** | 0.77 | 59.4 % | 1.00 | 0.98 | 0.86 | 2.00 | 1.0 | delay met, aim met |
| classic_inv_8 | inv_8 | 80 | 100.7 / 56.1 | 122.8 / 62.0 | **0.85** | 0.81 | 56.8 % | 0.97 | 0.97 | 0.83 | 1.56 | 1.0 | delay met, aim met |
| st_inv_1 | inv_1 | 10 | 104.5 / 55.3 | 117.7 / 59.5 | **0.90** | 0.89 | 61.6 % | 2.50 | 1.37 | 2.93 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| st_inv_2 | inv_2 | 20 | 101.2 / 54.3 | 114.8 / 58.3 | **0.90** | 0.87 | 60.4 % | 1.73 | 1.19 | 2.24 | 5.33 | 1.2 | delay met, aim met; energy aim met |
| st_inv_4 | inv_4 | 40 | 98.5 / 54.2 | 122.4 / 62.0 | **0.83** | 0.80 | 58.0 % | 1.55 | 1.13 | 1.81 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| st_inv_8 | inv_8 | 80 | 100.7 / 55.2 | 122.8 / 62.0 | **0.84** | 0.81 | 58.3 % | 1.45 | 1.11 | 1.63 | 3.11 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_1 | inv_1 | 10 | 97.4 / 52.8 | 117.7 / 59.5 | **0.85** | 0.83 | 59.5 % | 2.81 | 1.44 | 3.32 | 4.00 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_2 | inv_2 | 20 | 101.0 / 56.0 | 114.8 / 58.3 | **0.91** | 0.88 | 57.3 % | 1.84 | 1.28 | 2.80 | 5.33 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_4 | inv_4 | 40 | 97.6 / 55.4 | 122.4 / 62.0 | **0.83** | 0.81 | 55.2 % | 1.79 | 1.20 | 2.26 | 4.80 | 1.2 | delay met, aim met; energy aim met |
| pst_inv_8 | inv_8 | 80 | 98.3 / 58.1 | 122.8 / 62.0 | **0.85** | 0.81 | 51.5 % | 1.45 | 1.15 | 1.92 | 3.33 | 1.2 | delay met, aim met; energy aim met |
| fold_inv_1 | inv_1 | 10 | 66.9 / 39.8 | 117.7 / 59.5 | **0.60** | 0.58 | 50.7 % | 1.61 | 1.12 | 1.62 | 3.33 | - | - |
| fold_inv_2 | inv_2 | 20 | 64.6 / 39.5 | 114.8 / 58.3 | **0.60** | 0.58 | 48.2 % | 1.85 | 1.09 | 1.57 | 3.33 | - | - |
| fold_inv_4 | inv_4 | 40 | 67.6 / 41.3 | 122.4 / 62.0 | **0.59** | 0.57 | 48.3 % | 1.73 | 1.08 | 1.50 | 2.80 | - | - |
| fold_inv_8 | inv_8 | 80 | 71.7 / 44.7 | 122.8 / 62.0 | **0.63** | 0.60 | 46.3 % | 1.70 | 1.07 | 1.45 | 2.44 | - | - |
| pst_buf_2 | buf_2 | 20 | 140.4 / 147.6 | 163.7 / 170.5 | **0.86** | 0.82 | 5.0 % | 3.38 | 1.51 | 2.66 | 7.00 | 1.2 | delay met, aim met; energy aim missed |
| pst_buf_4 | buf_4 | 40 | 150.0 / 162.2 | 177.5 / 193.1 | **0.84** | 0.82 | 7.8 % | 2.63 | 1.22 | 1.74 | 4.33 | 1.2 | delay met, aim met; energy aim met |
| pst_buf_8 | buf_8 | 80 | 156.6 / 171.0 | 167.0 / 163.6 | **0.99** | 0.98 | 8.8 % | 1.55 | 1.18 | 1.57 | 3.00 | 1.2 | delay met; energy aim met |
| pst_buf_16 | buf_16 | 160 | 168.0 / 183.9 | 172.5 / 167.8 | **1.03** | 1.01 | 9.1 % | 1.34 | 1.15 | 1.47 | 2.55 | 1.2 | delay met; energy aim met |
| pst_clkbuf_4 | clkbuf_4 | 40 | 164.1 / 170.4 | 199.5 / 204.6 | **0.83** | 0.80 | 3.8 % | 2.66 | 1.20 | 1.75 | 4.33 | 1.2 | delay met, aim met; balance met; energy aim met |
| pst_clkbuf_8 | clkbuf_8 | 80 | 171.9 / 180.1 | 203.2 / 203.8 | **0.87** | 0.84 | 4.6 % | 2.38 | 1.19 | 1.71 | 3.27 | 1.2 | delay met, aim met; balance met; energy aim met |
| pst_clkbuf_16 | clkbuf_16 | 160 | 176.4 / 185.6 | 209.8 / 209.9 | **0.86** | 0.83 | 5.1 % | 2.14 | 1.15 | 1.54 | 2.80 | 1.2 | delay met, aim met; balance MISSED; energy aim met |

Tie cell: see `reports/datasheets/tie_1.md` (DC levels under load, power-up).
