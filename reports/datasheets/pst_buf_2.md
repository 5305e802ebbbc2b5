# pst_buf_2

pst buf, drive 2, A -> X. Reference: `sky130_fd_sc_hd__buf_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 35.03 | 5.00 | 7.00 | 35.03 | 5.00 | 7.00 |
| input capacitance | fF | 6.33 | 1.87 | 3.38 | 6.25 | 1.83 | 3.41 |
| tpd, output rising | ps | 140.4 | 163.7 | 0.86 | 192.5 | 238.3 | 0.81 |
| tpd, output falling | ps | 147.6 | 170.5 | 0.87 | 204.1 | 247.6 | 0.82 |
| output transition rise 10-90 % | ps | 168.9 | 197.0 | 0.86 | 214.6 | 266.1 | 0.81 |
| output transition fall 90-10 % | ps | 100.5 | 102.3 | 0.98 | 137.8 | 150.2 | 0.92 |
| energy per transition (from VPWR, load included) | fJ | 71.02 | 46.91 | 1.51 | 57.18 | 37.29 | 1.53 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 38.62 | 14.51 | 2.66 | 31.58 | 11.69 | 2.70 |
| leakage (mean of input low / high) | nA | 0.4976 | 0.00234 | 212.66 | 3.397 | 0.005803 | 585.38 |
| delay (mean of rise, fall) | ps | 144.0 | 167.1 | 0.86 | 198.3 | 243.0 | 0.82 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 14.0 (+23 %) | 25.7 (+26 %) | 37.9 (+24 %) | 49.6 (+23 %) |
| Qcrit | low (to VPWR) | 14.3 (-2 %) | 33.3 (-4 %) | 56.0 (-4 %) | 78.9 (-4 %) |
| Qcrit at the fourth output | high (to VGND) | > 300 | 68.4 | 72.5 | 82.2 |
| Qcrit at the fourth output | low (to VPWR) | 72.2 | 73.1 | 91.0 | 112.4 |

Restoring current with the output held at VDD/2: 287 uA (high) / 561 uA (low); the error devices carry 21 % / 20 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_2_tt.png`.
