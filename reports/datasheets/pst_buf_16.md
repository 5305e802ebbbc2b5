# pst_buf_16

pst buf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__buf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 160 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 67.56 | 27.53 | 2.45 | 67.56 | 27.53 | 2.45 |
| input capacitance | fF | 14.56 | 14.22 | 1.02 | 14.34 | 13.91 | 1.03 |
| tpd, output rising | ps | 166.9 | 172.5 | 0.97 | 220.3 | 235.4 | 0.94 |
| tpd, output falling | ps | 171.1 | 167.8 | 1.02 | 232.8 | 231.2 | 1.01 |
| output transition rise 10-90 % | ps | 187.4 | 238.4 | 0.79 | 234.4 | 309.5 | 0.76 |
| output transition fall 90-10 % | ps | 101.9 | 133.3 | 0.76 | 142.1 | 180.1 | 0.79 |
| energy per transition (from VPWR, load included) | fJ | 424.67 | 375.72 | 1.13 | 337.62 | 298.34 | 1.13 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 165.47 | 116.52 | 1.42 | 132.82 | 93.54 | 1.42 |
| leakage (mean of input low / high) | nA | 2.907 | 0.01779 | 163.41 | 18.96 | 0.04684 | 404.71 |
| delay (mean of rise, fall) | ps | 169.0 | 170.2 | 0.99 | 226.5 | 233.3 | 0.97 |
| FO4 delay (self-loaded, fan-out 4) | ps | 130.1 | 120.1 | 1.08 | 175.0 | 164.6 | 1.06 |
| FO4 energy per transition | fJ | 257.60 | 205.14 | 1.26 | 203.62 | 161.91 | 1.26 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 57.9 | 315.6 |
| Qcrit | low (to VPWR) | 80.4 | 667.7 |
| Qcrit at the fourth output | high (to VGND) | > 1152 | 583.3 |
| Qcrit at the fourth output | low (to VPWR) | > 1152 | 898.3 |

Restoring current with the output held at VDD/2: 1960 uA (high) / 4682 uA (low); the error devices carry 11 % / 12 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_16_tt.png`.
