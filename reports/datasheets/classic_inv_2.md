# classic_inv_2

classic inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 5.83 | 5.00 | 1.17 | 5.76 | 4.90 | 1.18 |
| tpd, output rising | ps | 98.8 | 114.8 | 0.86 | 122.8 | 152.3 | 0.81 |
| tpd, output falling | ps | 53.2 | 58.3 | 0.91 | 75.8 | 81.7 | 0.93 |
| output transition rise 10-90 % | ps | 173.6 | 190.1 | 0.91 | 219.2 | 255.5 | 0.86 |
| output transition fall 90-10 % | ps | 72.7 | 76.9 | 0.95 | 108.3 | 115.3 | 0.94 |
| energy per transition (from VPWR, load included) | fJ | 40.04 | 38.35 | 1.04 | 32.03 | 30.55 | 1.05 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 7.64 | 5.95 | 1.28 | 6.43 | 4.95 | 1.30 |
| leakage (mean of input low / high) | nA | 0.2571 | 0.001621 | 158.56 | 1.599 | 0.004263 | 375.08 |
| delay (mean of rise, fall) | ps | 76.0 | 86.5 | 0.88 | 99.3 | 117.0 | 0.85 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 11.4 | 20.4 | 30.5 | 40.4 |
| Qcrit | low (to VPWR) | 14.6 | 34.8 | 58.5 | 82.0 |
| Qcrit at the fourth output | high (to VGND) | 26.2 | 33.5 | 43.5 | 53.8 |
| Qcrit at the fourth output | low (to VPWR) | 31.5 | 47.9 | 70.2 | 93.0 |

Restoring current with the output held at VDD/2: 240 uA (high) / 553 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_2_tt.png`.
