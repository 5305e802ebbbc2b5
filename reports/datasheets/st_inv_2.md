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
| Qcrit | high (to VGND) | 14.9 (+31 %) | 24.1 (+18 %) | 33.9 (+11 %) | 43.4 (+8 %) |
| Qcrit | low (to VPWR) | 17.9 (+23 %) | 37.3 (+7 %) | 59.3 (+1 %) | 80.9 (-1 %) |
| Qcrit at the fourth output | high (to VGND) | 45.6 (+74 %) | 48.5 (+45 %) | 57.6 (+32 %) | 67.2 (+25 %) |
| Qcrit at the fourth output | low (to VPWR) | 53.5 (+70 %) | 64.6 (+35 %) | 83.9 (+20 %) | 104.2 (+12 %) |

Restoring current with the output held at VDD/2: 233 uA (high) / 526 uA (low); the error devices carry 3 % / 5 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_2_tt.png`.
