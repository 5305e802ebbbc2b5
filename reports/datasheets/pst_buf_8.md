# pst_buf_8

pst buf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__buf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 15.01 | 3.00 | 45.04 | 15.01 | 3.00 |
| input capacitance | fF | 9.99 | 7.18 | 1.39 | 9.87 | 7.03 | 1.40 |
| tpd, output rising | ps | 160.0 | 167.0 | 0.96 | 215.2 | 230.8 | 0.93 |
| tpd, output falling | ps | 176.6 | 163.6 | 1.08 | 241.2 | 228.5 | 1.06 |
| output transition rise 10-90 % | ps | 190.0 | 214.8 | 0.88 | 236.7 | 284.5 | 0.83 |
| output transition fall 90-10 % | ps | 109.5 | 111.0 | 0.99 | 150.8 | 157.7 | 0.96 |
| energy per transition (from VPWR, load included) | fJ | 216.53 | 187.90 | 1.15 | 172.34 | 149.21 | 1.16 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 86.93 | 58.30 | 1.49 | 69.94 | 46.81 | 1.49 |
| leakage (mean of input low / high) | nA | 1.453 | 0.008891 | 163.46 | 9.483 | 0.02454 | 386.49 |
| delay (mean of rise, fall) | ps | 168.3 | 165.3 | 1.02 | 228.2 | 229.6 | 0.99 |
| FO4 delay (self-loaded, fan-out 4) | ps | 139.1 | 117.9 | 1.18 | 189.5 | 163.7 | 1.16 |
| FO4 energy per transition | fJ | 151.04 | 102.81 | 1.47 | 119.81 | 81.18 | 1.48 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 31.3 (-7 %) | 70.6 (+7 %) | 112.8 (+12 %) | 152.6 (+13 %) |
| Qcrit | low (to VPWR) | 39.6 (-7 %) | 117.5 (+5 %) | 211.2 (+9 %) | 305.0 (+11 %) |
| Qcrit at the fourth output | high (to VGND) | > 1200 | > 1200 | 365.0 | 305.3 |
| Qcrit at the fourth output | low (to VPWR) | 1086.9 | 264.3 | 334.6 | 423.6 |

Restoring current with the output held at VDD/2: 964 uA (high) / 2192 uA (low); the error devices carry 11 % / 12 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_8_tt.png`.
