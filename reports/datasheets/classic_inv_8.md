# classic_inv_8

classic inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 11.26 | 1.33 | 15.01 | 11.26 | 1.33 |
| input capacitance | fF | 18.64 | 20.51 | 0.91 | 18.34 | 20.11 | 0.91 |
| tpd, output rising | ps | 101.0 | 122.8 | 0.82 | 123.1 | 162.3 | 0.76 |
| tpd, output falling | ps | 54.4 | 62.0 | 0.88 | 75.7 | 86.4 | 0.88 |
| output transition rise 10-90 % | ps | 188.6 | 207.4 | 0.91 | 231.2 | 275.4 | 0.84 |
| output transition fall 90-10 % | ps | 83.5 | 87.1 | 0.96 | 116.8 | 127.7 | 0.91 |
| energy per transition (from VPWR, load included) | fJ | 150.17 | 155.47 | 0.97 | 119.69 | 123.81 | 0.97 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 20.57 | 25.87 | 0.80 | 17.29 | 21.41 | 0.81 |
| leakage (mean of input low / high) | nA | 1.028 | 0.006492 | 158.39 | 6.387 | 0.01704 | 374.79 |
| delay (mean of rise, fall) | ps | 77.7 | 92.4 | 0.84 | 99.4 | 124.4 | 0.80 |
| FO4 delay (self-loaded, fan-out 4) | ps | 70.3 | 86.4 | 0.81 | 85.7 | 111.6 | 0.77 |
| FO4 energy per transition | fJ | 140.92 | 158.37 | 0.89 | 110.84 | 124.04 | 0.89 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 33.7 | 65.9 | 101.1 | 135.6 |
| Qcrit | low (to VPWR) | 42.5 | 112.2 | 194.2 | 275.7 |
| Qcrit at the fourth output | high (to VGND) | 77.9 | 104.9 | 141.2 | 178.7 |
| Qcrit at the fourth output | low (to VPWR) | 97.9 | 155.3 | 233.8 | 312.3 |

Restoring current with the output held at VDD/2: 860 uA (high) / 1965 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_8_tt.png`.
