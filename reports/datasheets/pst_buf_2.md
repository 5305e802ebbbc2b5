# pst_buf_2

pst buf, drive 2, A -> X. Reference: `sky130_fd_sc_hd__buf_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 5.00 | 6.50 | 32.53 | 5.00 | 6.50 |
| input capacitance | fF | 6.58 | 1.87 | 3.51 | 6.50 | 1.83 | 3.55 |
| tpd, output rising | ps | 138.2 | 163.7 | 0.84 | 188.7 | 238.3 | 0.79 |
| tpd, output falling | ps | 141.4 | 170.5 | 0.83 | 196.4 | 247.6 | 0.79 |
| output transition rise 10-90 % | ps | 168.6 | 197.0 | 0.86 | 213.0 | 266.1 | 0.80 |
| output transition fall 90-10 % | ps | 85.5 | 102.3 | 0.84 | 123.1 | 150.2 | 0.82 |
| energy per transition (from VPWR, load included) | fJ | 69.62 | 46.91 | 1.48 | 55.92 | 37.29 | 1.50 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 37.22 | 14.51 | 2.57 | 30.32 | 11.69 | 2.59 |
| leakage (mean of input low / high) | nA | 0.4976 | 0.002347 | 211.99 | 3.395 | 0.005803 | 585.07 |
| delay (mean of rise, fall) | ps | 139.8 | 167.1 | 0.84 | 192.6 | 243.0 | 0.79 |
| FO4 delay (self-loaded, fan-out 4) | ps | 150.9 | 123.8 | 1.22 | 205.4 | 181.4 | 1.13 |
| FO4 energy per transition | fJ | 79.93 | 26.28 | 3.04 | 63.69 | 20.74 | 3.07 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 14.1 (+43 %) | 25.7 (+37 %) | 37.9 (+32 %) | 49.4 (+29 %) |
| Qcrit | low (to VPWR) | 16.9 (+31 %) | 40.6 (+23 %) | 68.2 (+20 %) | 95.7 (+20 %) |
| Qcrit at the fourth output | high (to VGND) | > 300 | 63.7 | 69.3 | 79.2 |
| Qcrit at the fourth output | low (to VPWR) | 100.3 | 79.8 | 100.9 | 126.1 |

Restoring current with the output held at VDD/2: 285 uA (high) / 665 uA (low); the error devices carry 21 % / 21 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_2_tt.png`.
