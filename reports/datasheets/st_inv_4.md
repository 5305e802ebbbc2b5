# st_inv_4

st inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 |
| input capacitance | fF | 13.70 | 10.29 | 1.33 | 13.48 | 10.09 | 1.34 |
| tpd, output rising | ps | 98.7 | 122.4 | 0.81 | 121.4 | 161.7 | 0.75 |
| tpd, output falling | ps | 53.7 | 62.0 | 0.87 | 78.1 | 86.2 | 0.91 |
| output transition rise 10-90 % | ps | 191.6 | 205.8 | 0.93 | 239.0 | 273.3 | 0.87 |
| output transition fall 90-10 % | ps | 87.3 | 87.1 | 1.00 | 128.6 | 126.8 | 1.01 |
| energy per transition (from VPWR, load included) | fJ | 86.90 | 77.34 | 1.12 | 69.67 | 61.59 | 1.13 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 22.10 | 12.54 | 1.76 | 18.47 | 10.39 | 1.78 |
| leakage (mean of input low / high) | nA | 0.6258 | 0.003228 | 193.88 | 4.187 | 0.008525 | 491.15 |
| delay (mean of rise, fall) | ps | 76.2 | 92.2 | 0.83 | 99.8 | 124.0 | 0.80 |
| FO4 delay (self-loaded, fan-out 4) | ps | 88.9 | 86.6 | 1.03 | 112.0 | 112.2 | 1.00 |
| FO4 energy per transition | fJ | 110.74 | 79.09 | 1.40 | 87.36 | 61.94 | 1.41 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 25.9 (+44 %) | 44.4 (+26 %) | 64.3 (+18 %) | 83.6 (+14 %) |
| Qcrit | low (to VPWR) | 30.9 (+29 %) | 69.3 (+11 %) | 112.6 (+4 %) | 155.7 (+2 %) |
| Qcrit at the fourth output | high (to VGND) | 73.5 (+83 %) | 84.1 (+53 %) | 102.8 (+38 %) | 122.8 (+31 %) |
| Qcrit at the fourth output | low (to VPWR) | 93.5 (+89 %) | 115.1 (+40 %) | 153.2 (+22 %) | 193.7 (+14 %) |

Restoring current with the output held at VDD/2: 473 uA (high) / 1038 uA (low); the error devices carry 2 % / 5 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_4_tt.png`.
