# st_inv_2

st inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 20.02 | 3.75 | 5.33 | 20.02 | 3.75 | 5.33 |
| input capacitance | fF | 8.65 | 5.00 | 1.73 | 8.54 | 4.90 | 1.74 |
| tpd, output rising | ps | 101.2 | 114.8 | 0.88 | 124.9 | 152.3 | 0.82 |
| tpd, output falling | ps | 54.3 | 58.3 | 0.93 | 79.6 | 81.7 | 0.97 |
| output transition rise 10-90 % | ps | 202.2 | 190.1 | 1.06 | 252.2 | 255.5 | 0.99 |
| output transition fall 90-10 % | ps | 86.6 | 76.9 | 1.13 | 130.2 | 115.3 | 1.13 |
| energy per transition (from VPWR, load included) | fJ | 45.74 | 38.35 | 1.19 | 36.82 | 30.55 | 1.21 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 13.34 | 5.95 | 2.24 | 11.22 | 4.95 | 2.27 |
| leakage (mean of input low / high) | nA | 0.3129 | 0.001621 | 192.98 | 2.097 | 0.004263 | 491.86 |
| delay (mean of rise, fall) | ps | 77.8 | 86.5 | 0.90 | 102.2 | 117.0 | 0.87 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 14.9 (+31 %) | 24.1 (+18 %) | 33.9 (+11 %) | 43.4 (+8 %) |
| Qcrit | low (to VPWR) | 17.9 (+23 %) | 37.3 (+7 %) | 59.3 (+1 %) | 80.9 (-1 %) |
| Qcrit at the fourth output | high (to VGND) | 45.6 (+74 %) | 48.5 (+45 %) | 57.6 (+32 %) | 67.2 (+25 %) |
| Qcrit at the fourth output | low (to VPWR) | 53.5 (+70 %) | 64.6 (+35 %) | 83.9 (+20 %) | 104.2 (+12 %) |

Restoring current with the output held at VDD/2: 233 uA (high) / 526 uA (low); the error devices carry 3 % / 5 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_2_tt.png`.
