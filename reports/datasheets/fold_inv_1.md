# fold_inv_1

fold inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 4.19 | 2.61 | 1.61 | 4.13 | 2.56 | 1.61 |
| tpd, output rising | ps | 66.9 | 117.7 | 0.57 | 82.9 | 157.1 | 0.53 |
| tpd, output falling | ps | 39.8 | 59.5 | 0.67 | 56.8 | 84.0 | 0.68 |
| output transition rise 10-90 % | ps | 108.5 | 195.1 | 0.56 | 137.2 | 264.1 | 0.52 |
| output transition fall 90-10 % | ps | 52.3 | 79.1 | 0.66 | 75.7 | 119.5 | 0.63 |
| energy per transition (from VPWR, load included) | fJ | 22.33 | 19.99 | 1.12 | 17.91 | 15.97 | 1.12 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 6.13 | 3.79 | 1.62 | 5.11 | 3.17 | 1.61 |
| leakage (mean of input low / high) | nA | 0.2124 | 0.0008111 | 261.81 | 1.4 | 0.003242 | 431.83 |
| delay (mean of rise, fall) | ps | 53.3 | 88.6 | 0.60 | 69.9 | 120.5 | 0.58 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 9.1 (+82 %) | 17.1 (+82 %) | 26.0 (+81 %) | 34.9 (+81 %) |
| Qcrit | low (to VPWR) | 11.3 (+67 %) | 27.6 (+61 %) | 47.1 (+59 %) | 66.5 (+59 %) |
| Qcrit at the fourth output | high (to VGND) | 20.4 (+85 %) | 27.3 (+86 %) | 36.4 (+83 %) | 45.6 (+84 %) |
| Qcrit at the fourth output | low (to VPWR) | 24.5 (+81 %) | 38.0 (+69 %) | 56.5 (+65 %) | 75.2 (+63 %) |

Restoring current with the output held at VDD/2: 217 uA (high) / 462 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_1_tt.png`.
