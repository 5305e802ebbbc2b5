# classic_inv_2

classic inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 |
| input capacitance | fF | 4.79 | 5.00 | 0.96 | 4.71 | 4.90 | 0.96 |
| tpd, output rising | ps | 97.2 | 114.8 | 0.85 | 120.2 | 152.3 | 0.79 |
| tpd, output falling | ps | 52.8 | 58.3 | 0.90 | 74.6 | 81.7 | 0.91 |
| output transition rise 10-90 % | ps | 171.4 | 190.1 | 0.90 | 215.9 | 255.5 | 0.85 |
| output transition fall 90-10 % | ps | 72.0 | 76.9 | 0.94 | 106.5 | 115.3 | 0.92 |
| energy per transition (from VPWR, load included) | fJ | 38.81 | 38.35 | 1.01 | 31.04 | 30.55 | 1.02 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 6.41 | 5.95 | 1.08 | 5.44 | 4.95 | 1.10 |
| leakage (mean of input low / high) | nA | 0.2571 | 0.001621 | 158.54 | 1.599 | 0.004263 | 375.08 |
| delay (mean of rise, fall) | ps | 75.0 | 86.5 | 0.87 | 97.4 | 117.0 | 0.83 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.9 | 80.3 | 0.86 | 86.2 | 104.9 | 0.82 |
| FO4 energy per transition | fJ | 37.33 | 38.28 | 0.98 | 29.48 | 29.98 | 0.98 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 9.9 | 18.8 | 28.6 | 38.5 |
| Qcrit | low (to VPWR) | 13.0 | 33.0 | 56.6 | 79.9 |
| Qcrit at the fourth output | high (to VGND) | 22.1 | 29.7 | 39.7 | 49.7 |
| Qcrit at the fourth output | low (to VPWR) | 27.4 | 43.8 | 66.1 | 88.6 |

Restoring current with the output held at VDD/2: 238 uA (high) / 551 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_2_tt.png`.
