# pst_inv_1

pst inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 10 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 4.65 | 2.61 | 1.78 | 4.58 | 2.56 | 1.79 |
| tpd, output rising | ps | 92.5 | 117.7 | 0.79 | 115.2 | 157.1 | 0.73 |
| tpd, output falling | ps | 49.4 | 59.5 | 0.83 | 73.2 | 84.0 | 0.87 |
| output transition rise 10-90 % | ps | 148.8 | 195.1 | 0.76 | 187.6 | 264.1 | 0.71 |
| output transition fall 90-10 % | ps | 63.1 | 79.1 | 0.80 | 97.1 | 119.5 | 0.81 |
| energy per transition (from VPWR, load included) | fJ | 27.01 | 19.99 | 1.35 | 21.77 | 15.97 | 1.36 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 10.81 | 3.79 | 2.85 | 8.97 | 3.17 | 2.83 |
| leakage (mean of input low / high) | nA | 0.1844 | 0.0008109 | 227.43 | 1.297 | 0.003242 | 400.04 |
| delay (mean of rise, fall) | ps | 71.0 | 88.6 | 0.80 | 94.2 | 120.5 | 0.78 |
| FO4 delay (self-loaded, fan-out 4) | ps | 95.6 | 85.0 | 1.13 | 124.1 | 112.3 | 1.10 |
| FO4 energy per transition | fJ | 40.94 | 20.66 | 1.98 | 32.38 | 16.24 | 1.99 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 10.1 (+104 %) | 17.5 (+86 %) | 25.2 (+75 %) | 32.7 (+70 %) |
| Qcrit | low (to VPWR) | 12.4 (+85 %) | 27.9 (+62 %) | 45.6 (+54 %) | 63.0 (+50 %) |
| Qcrit at the fourth output | high (to VGND) | 27.0 (+148 %) | 31.6 (+114 %) | 38.5 (+95 %) | 45.6 (+84 %) |
| Qcrit at the fourth output | low (to VPWR) | 34.9 (+161 %) | 44.3 (+98 %) | 59.7 (+75 %) | 76.0 (+64 %) |

Restoring current with the output held at VDD/2: 175 uA (high) / 415 uA (low); the error devices carry 33 % / 41 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_1_tt.png`.
