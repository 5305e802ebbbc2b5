# st_inv_2

st inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 7.57 | 5.00 | 1.51 | 7.47 | 4.90 | 1.52 |
| tpd, output rising | ps | 95.2 | 114.8 | 0.83 | 117.9 | 152.3 | 0.77 |
| tpd, output falling | ps | 52.3 | 58.3 | 0.90 | 76.3 | 81.7 | 0.93 |
| output transition rise 10-90 % | ps | 178.0 | 190.1 | 0.94 | 224.7 | 255.5 | 0.88 |
| output transition fall 90-10 % | ps | 78.6 | 76.9 | 1.02 | 119.3 | 115.3 | 1.03 |
| energy per transition (from VPWR, load included) | fJ | 42.77 | 38.35 | 1.12 | 34.33 | 30.55 | 1.12 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 10.37 | 5.95 | 1.74 | 8.73 | 4.95 | 1.76 |
| leakage (mean of input low / high) | nA | 0.3129 | 0.001621 | 192.97 | 2.094 | 0.004263 | 491.15 |
| delay (mean of rise, fall) | ps | 73.8 | 86.5 | 0.85 | 97.1 | 117.0 | 0.83 |
| FO4 delay (self-loaded, fan-out 4) | ps | 92.5 | 80.3 | 1.15 | 117.3 | 104.9 | 1.12 |
| FO4 energy per transition | fJ | 59.45 | 38.28 | 1.55 | 46.93 | 29.98 | 1.57 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 13.7 (+39 %) | 23.2 (+23 %) | 33.6 (+17 %) | 43.6 (+13 %) |
| Qcrit | low (to VPWR) | 16.8 (+29 %) | 36.8 (+12 %) | 59.5 (+5 %) | 82.1 (+3 %) |
| Qcrit at the fourth output | high (to VGND) | 36.8 (+66 %) | 43.2 (+45 %) | 53.2 (+34 %) | 63.4 (+28 %) |
| Qcrit at the fourth output | low (to VPWR) | 44.4 (+62 %) | 58.2 (+33 %) | 78.7 (+19 %) | 99.8 (+13 %) |

Restoring current with the output held at VDD/2: 245 uA (high) / 535 uA (low); the error devices carry 3 % / 4 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_2_tt.png`.
