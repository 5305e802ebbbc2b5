# classic_inv_1

classic inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 2.36 | 2.61 | 0.90 | 2.32 | 2.56 | 0.91 |
| tpd, output rising | ps | 95.7 | 117.7 | 0.81 | 118.8 | 157.1 | 0.76 |
| tpd, output falling | ps | 49.7 | 59.5 | 0.84 | 71.3 | 84.0 | 0.85 |
| output transition rise 10-90 % | ps | 170.5 | 195.1 | 0.87 | 215.1 | 264.1 | 0.81 |
| output transition fall 90-10 % | ps | 67.6 | 79.1 | 0.85 | 101.8 | 119.5 | 0.85 |
| energy per transition (from VPWR, load included) | fJ | 19.48 | 19.99 | 0.97 | 15.59 | 15.97 | 0.98 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 3.28 | 3.79 | 0.87 | 2.79 | 3.17 | 0.88 |
| leakage (mean of input low / high) | nA | 0.1285 | 0.0008111 | 158.47 | 0.7994 | 0.003242 | 246.60 |
| delay (mean of rise, fall) | ps | 72.7 | 88.6 | 0.82 | 95.1 | 120.5 | 0.79 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 5.0 | 9.4 | 14.4 | 19.3 |
| Qcrit | low (to VPWR) | 6.8 | 17.2 | 29.6 | 41.9 |
| Qcrit at the fourth output | high (to VGND) | 11.1 | 14.7 | 19.8 | 24.8 |
| Qcrit at the fourth output | low (to VPWR) | 13.5 | 22.5 | 34.2 | 46.2 |

Restoring current with the output held at VDD/2: 120 uA (high) / 290 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_1_tt.png`.
