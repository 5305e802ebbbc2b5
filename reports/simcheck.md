# Functional and swing check of the extracted cells (timing/simcheck.py)

Corners: tt (1.8 V, 25 C), ss (1.6 V, 100 C). 24 cells, 48/48 passed.

Run: `make -j2 -f flow/timing.mk simcheck SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:15 UTC; the results it reads (timing/simcheck.py, one ngspice session per cell and corner, the seconds below) written 2026-12-17 19:14 to 19:15 UTC.

| cell | corner | result | detail |
|---|---|---|---|
| classic_inv_1 | tt | PASS | (1.4 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_1 | ss | PASS | (1.1 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| classic_inv_2 | tt | PASS | (1.1 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_2 | ss | PASS | (1.4 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| classic_inv_4 | tt | PASS | (1.1 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_4 | ss | PASS | (1.4 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| classic_inv_8 | tt | PASS | (1.0 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| classic_inv_8 | ss | PASS | (1.0 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| st_inv_1 | tt | PASS | (0.9 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.062 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_1 | ss | PASS | (0.9 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.132 mV VOH 1.5999 V swing 99.98% of VDD |
| st_inv_2 | tt | PASS | (0.9 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.029 mV VOH 1.8000 V swing 100.00% of VDD |
| st_inv_2 | ss | PASS | (0.9 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.063 mV VOH 1.5999 V swing 99.99% of VDD |
| st_inv_4 | tt | PASS | (1.0 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.038 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_4 | ss | PASS | (1.0 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.080 mV VOH 1.5999 V swing 99.99% of VDD |
| st_inv_8 | tt | PASS | (1.5 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.062 mV VOH 1.7999 V swing 99.99% of VDD |
| st_inv_8 | ss | PASS | (1.2 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.118 mV VOH 1.5999 V swing 99.98% of VDD |
| pst_inv_1 | tt | PASS | (1.0 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.078 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_1 | ss | PASS | (0.9 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.160 mV VOH 1.5999 V swing 99.98% of VDD |
| pst_inv_2 | tt | PASS | (1.0 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.033 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_inv_2 | ss | PASS | (1.0 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.067 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_inv_4 | tt | PASS | (0.9 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.038 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_4 | ss | PASS | (1.0 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.075 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_inv_8 | tt | PASS | (1.3 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.046 mV VOH 1.7999 V swing 99.99% of VDD |
| pst_inv_8 | ss | PASS | (1.1 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.091 mV VOH 1.5999 V swing 99.99% of VDD |
| fold_inv_1 | tt | PASS | (0.9 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_1 | ss | PASS | (0.9 s): 2 input transitions, 3 states, load 10 fF; Y: VOL 0.004 mV VOH 1.6000 V swing 100.00% of VDD |
| fold_inv_2 | tt | PASS | (1.0 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_2 | ss | PASS | (1.1 s): 2 input transitions, 3 states, load 20 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| fold_inv_4 | tt | PASS | (1.1 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_4 | ss | PASS | (1.2 s): 2 input transitions, 3 states, load 40 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| fold_inv_8 | tt | PASS | (1.4 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.001 mV VOH 1.8000 V swing 100.00% of VDD |
| fold_inv_8 | ss | PASS | (1.4 s): 2 input transitions, 3 states, load 80 fF; Y: VOL 0.005 mV VOH 1.6000 V swing 100.00% of VDD |
| pst_buf_2 | tt | PASS | (1.2 s): 2 input transitions, 3 states, load 20 fF; X: VOL 0.045 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_buf_2 | ss | PASS | (1.1 s): 2 input transitions, 3 states, load 20 fF; X: VOL 0.097 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_buf_4 | tt | PASS | (1.1 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.026 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_buf_4 | ss | PASS | (1.2 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.058 mV VOH 1.6000 V swing 99.99% of VDD |
| pst_buf_8 | tt | PASS | (1.7 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.027 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_buf_8 | ss | PASS | (1.7 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.060 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_buf_16 | tt | PASS | (2.2 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.029 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_buf_16 | ss | PASS | (2.6 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.066 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_clkbuf_4 | tt | PASS | (1.0 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.033 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_clkbuf_4 | ss | PASS | (1.1 s): 2 input transitions, 3 states, load 40 fF; X: VOL 0.077 mV VOH 1.6000 V swing 99.99% of VDD |
| pst_clkbuf_8 | tt | PASS | (1.8 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.034 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_clkbuf_8 | ss | PASS | (1.1 s): 2 input transitions, 3 states, load 80 fF; X: VOL 0.080 mV VOH 1.5999 V swing 99.99% of VDD |
| pst_clkbuf_16 | tt | PASS | (1.7 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.037 mV VOH 1.8000 V swing 100.00% of VDD |
| pst_clkbuf_16 | ss | PASS | (1.7 s): 2 input transitions, 3 states, load 160 fF; X: VOL 0.088 mV VOH 1.5999 V swing 99.99% of VDD |
| tie_1 | tt | PASS | (1.5 s): power-up 0->1.8 V in 10 ns, 1000 kOhm to the opposite rail + 10 fF on each output; HI 1.7905 V (0.0095 V below VDD), LO 3.877 mV |
| tie_1 | ss | PASS | (1.1 s): power-up 0->1.6 V in 10 ns, 1000 kOhm to the opposite rail + 10 fF on each output; HI 1.5895 V (0.0105 V below VDD), LO 5.195 mV |
