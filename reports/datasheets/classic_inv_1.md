# classic_inv_1

classic inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 10 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 |
| input capacitance | fF | 2.45 | 2.61 | 0.94 | 2.41 | 2.56 | 0.94 |
| tpd, output rising | ps | 94.8 | 117.7 | 0.81 | 117.7 | 157.1 | 0.75 |
| tpd, output falling | ps | 49.3 | 59.5 | 0.83 | 70.7 | 84.0 | 0.84 |
| output transition rise 10-90 % | ps | 168.0 | 195.1 | 0.86 | 212.1 | 264.1 | 0.80 |
| output transition fall 90-10 % | ps | 66.6 | 79.1 | 0.84 | 100.2 | 119.5 | 0.84 |
| energy per transition (from VPWR, load included) | fJ | 19.27 | 19.99 | 0.96 | 15.42 | 15.97 | 0.97 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 3.07 | 3.79 | 0.81 | 2.62 | 3.17 | 0.83 |
| leakage (mean of input low / high) | nA | 0.1285 | 0.0008109 | 158.51 | 0.7994 | 0.003242 | 246.62 |
| delay (mean of rise, fall) | ps | 72.0 | 88.6 | 0.81 | 94.2 | 120.5 | 0.78 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.3 | 85.0 | 0.80 | 85.6 | 112.3 | 0.76 |
| FO4 energy per transition | fJ | 18.92 | 20.66 | 0.92 | 14.95 | 16.24 | 0.92 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 4.9 | 9.4 | 14.4 | 19.2 |
| Qcrit | low (to VPWR) | 6.7 | 17.2 | 29.6 | 42.0 |
| Qcrit at the fourth output | high (to VGND) | 10.9 | 14.7 | 19.7 | 24.8 |
| Qcrit at the fourth output | low (to VPWR) | 13.4 | 22.3 | 34.2 | 46.2 |

Restoring current with the output held at VDD/2: 120 uA (high) / 290 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_1_tt.png`.
