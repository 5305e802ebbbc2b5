# st_inv_8

st inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 11.26 | 2.89 | 32.53 | 11.26 | 2.89 |
| input capacitance | fF | 26.98 | 20.51 | 1.32 | 26.56 | 20.11 | 1.32 |
| tpd, output rising | ps | 102.5 | 122.8 | 0.83 | 124.4 | 162.3 | 0.77 |
| tpd, output falling | ps | 56.9 | 62.0 | 0.92 | 80.7 | 86.4 | 0.93 |
| output transition rise 10-90 % | ps | 214.1 | 207.4 | 1.03 | 260.1 | 275.4 | 0.94 |
| output transition fall 90-10 % | ps | 105.3 | 87.1 | 1.21 | 145.5 | 127.7 | 1.14 |
| energy per transition (from VPWR, load included) | fJ | 168.95 | 155.47 | 1.09 | 135.32 | 123.81 | 1.09 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 39.35 | 25.87 | 1.52 | 32.92 | 21.41 | 1.54 |
| leakage (mean of input low / high) | nA | 1.252 | 0.006492 | 192.79 | 8.372 | 0.01704 | 491.26 |
| delay (mean of rise, fall) | ps | 79.7 | 92.4 | 0.86 | 102.5 | 124.4 | 0.82 |
| FO4 delay (self-loaded, fan-out 4) | ps | 93.9 | 86.4 | 1.09 | 115.5 | 111.6 | 1.04 |
| FO4 energy per transition | fJ | 213.89 | 158.37 | 1.35 | 168.54 | 124.04 | 1.36 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 44.2 (+31 %) | 79.4 (+20 %) | 115.1 (+14 %) | 149.1 (+10 %) |
| Qcrit | low (to VPWR) | 51.9 (+22 %) | 118.7 (+6 %) | 193.1 (-1 %) | 266.3 (-3 %) |
| Qcrit at the fourth output | high (to VGND) | 137.4 (+76 %) | 155.0 (+48 %) | 189.6 (+34 %) | 225.9 (+26 %) |
| Qcrit at the fourth output | low (to VPWR) | 184.9 (+89 %) | 210.6 (+36 %) | 274.5 (+17 %) | 343.7 (+10 %) |

Restoring current with the output held at VDD/2: 849 uA (high) / 1785 uA (low); the error devices carry 3 % / 4 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_8_tt.png`.
