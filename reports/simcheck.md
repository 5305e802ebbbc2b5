# Functional and swing check of the extracted cells (timing/simcheck.py)

Corners: tt (1.8 V, 25 C), ss (1.6 V, 100 C). 24 cells, 48/48 passed.

| cell | corner | result | detail |
|---|---|---|---|
| classic_inv_1 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_1 | ss | PASS | (3.7 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.004 mV VOH 1.6000 V swing 100.00% of VDD |
| classic_inv_2 | tt | PASS | (3.5 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_2 | ss | PASS | (3.5 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.004 mV VOH 1.6000 V swing 100.00% of VDD |
| classic_inv_4 | tt | PASS | (3.4 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_4 | ss | PASS | (3.4 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| classic_inv_8 | tt | PASS | (4.1 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_8 | ss | PASS | (3.9 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| st_inv_1 | tt | PASS | (4.2 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.092 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_1 | ss | PASS | (4.1 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.187 mV VOH 1.5998 V swing 99.97% of VDD |
| st_inv_2 | tt | PASS | (4.1 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.047 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_2 | ss | PASS | (4.5 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.098 mV VOH 1.5998 V swing 99.98% of VDD |
| st_inv_4 | tt | PASS | (4.4 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.052 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_4 | ss | PASS | (4.0 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.100 mV VOH 1.5998 V swing 99.98% of VDD |
| st_inv_8 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.055 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_8 | ss | PASS | (4.0 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.102 mV VOH 1.5999 V swing 99.98% of VDD |
| pst_inv_1 | tt | PASS | (3.6 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.084 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_1 | ss | PASS | (3.7 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.164 mV VOH 1.5998 V swing 99.98% of VDD |
| pst_inv_2 | tt | PASS | (3.7 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.056 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_2 | ss | PASS | (3.6 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.109 mV VOH 1.5998 V swing 99.98% of VDD |
| pst_inv_4 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.052 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_4 | ss | PASS | (3.4 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.100 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_inv_8 | tt | PASS | (3.5 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.052 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_8 | ss | PASS | (4.0 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.094 mV VOH 1.5999 V swing 99.99% of VDD |
| fold_inv_1 | tt | PASS | (3.5 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_1 | ss | PASS | (3.1 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.006 mV VOH 1.6000 V swing 100.00% of VDD |
| fold_inv_2 | tt | PASS | (4.0 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_2 | ss | PASS | (3.8 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| fold_inv_4 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_4 | ss | PASS | (3.6 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| fold_inv_8 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_8 | ss | PASS | (3.8 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| pst_buf_2 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 20 fF; X: VOL 0.064 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_buf_2 | ss | PASS | (3.8 s): 2 input transitions, 3 states, load 20 fF; X: VOL 0.115 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_buf_4 | tt | PASS | (3.8 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.023 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_buf_4 | ss | PASS | (3.9 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.049 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_buf_8 | tt | PASS | (4.5 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.048 mV VOH 1.8000 V swing 99.99% of VDD |
| pst_buf_8 | ss | PASS | (4.6 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.090 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_buf_16 | tt | PASS | (5.6 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.032 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_buf_16 | ss | PASS | (4.4 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.065 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_clkbuf_4 | tt | PASS | (5.4 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.034 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_clkbuf_4 | ss | PASS | (5.1 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.079 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_clkbuf_8 | tt | PASS | (5.1 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.068 mV VOH 1.8000 V swing 99.99% of VDD |
| pst_clkbuf_8 | ss | PASS | (4.7 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.139 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_clkbuf_16 | tt | PASS | (5.3 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.039 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_clkbuf_16 | ss | PASS | (5.3 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.089 mV VOH 1.5999 V swing 99.99% of VDD |
| tie_1 | tt | PASS | (3.8 s): power-up 0->1.8 V in 10 ns, 1000 kOhm to the opposite rail + 10 fF on each output; HI 1.7905 V (0.0095 V below VDD), LO 3.877 mV |
| tie_1 | ss | PASS | (3.6 s): power-up 0->1.6 V in 10 ns, 1000 kOhm to the opposite rail + 10 fF on each output; HI 1.5895 V (0.0105 V below VDD), LO 5.195 mV |
