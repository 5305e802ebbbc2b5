# pst_inv_2

pst inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 3.75 | 4.00 | 15.01 | 3.75 | 4.00 |
| input capacitance | fF | 8.97 | 5.00 | 1.79 | 8.86 | 4.90 | 1.81 |
| tpd, output rising | ps | 92.6 | 114.8 | 0.81 | 114.7 | 152.3 | 0.75 |
| tpd, output falling | ps | 51.5 | 58.3 | 0.88 | 74.6 | 81.7 | 0.91 |
| output transition rise 10-90 % | ps | 149.7 | 190.1 | 0.79 | 189.3 | 255.5 | 0.74 |
| output transition fall 90-10 % | ps | 66.0 | 76.9 | 0.86 | 99.7 | 115.3 | 0.86 |
| energy per transition (from VPWR, load included) | fJ | 44.66 | 38.35 | 1.16 | 35.87 | 30.55 | 1.17 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 12.26 | 5.95 | 2.06 | 10.27 | 4.95 | 2.07 |
| leakage (mean of input low / high) | nA | 0.3129 | 0.001621 | 192.97 | 2.094 | 0.004263 | 491.15 |
| delay (mean of rise, fall) | ps | 72.1 | 86.5 | 0.83 | 94.6 | 117.0 | 0.81 |
| FO4 delay (self-loaded, fan-out 4) | ps | 98.0 | 80.3 | 1.22 | 126.3 | 104.9 | 1.20 |
| FO4 energy per transition | fJ | 70.45 | 38.28 | 1.84 | 55.65 | 29.98 | 1.86 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 15.9 (+61 %) | 28.2 (+50 %) | 41.2 (+44 %) | 53.8 (+40 %) |
| Qcrit | low (to VPWR) | 19.3 (+49 %) | 45.0 (+36 %) | 73.9 (+31 %) | 102.3 (+28 %) |
| Qcrit at the fourth output | high (to VGND) | 40.9 (+85 %) | 49.4 (+66 %) | 61.4 (+55 %) | 74.0 (+49 %) |
| Qcrit at the fourth output | low (to VPWR) | 50.2 (+83 %) | 67.8 (+55 %) | 93.9 (+42 %) | 121.1 (+37 %) |

Restoring current with the output held at VDD/2: 300 uA (high) / 677 uA (low); the error devices carry 21 % / 24 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_2_tt.png`.
