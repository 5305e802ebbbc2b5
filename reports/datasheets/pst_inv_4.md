# pst_inv_4

pst inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 |
| input capacitance | fF | 13.74 | 10.29 | 1.33 | 13.52 | 10.09 | 1.34 |
| tpd, output rising | ps | 95.9 | 122.4 | 0.78 | 118.3 | 161.7 | 0.73 |
| tpd, output falling | ps | 52.6 | 62.0 | 0.85 | 76.0 | 86.2 | 0.88 |
| output transition rise 10-90 % | ps | 160.8 | 205.8 | 0.78 | 201.2 | 273.3 | 0.74 |
| output transition fall 90-10 % | ps | 69.9 | 87.1 | 0.80 | 104.6 | 126.8 | 0.82 |
| energy per transition (from VPWR, load included) | fJ | 91.04 | 77.34 | 1.18 | 72.91 | 61.59 | 1.18 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 26.24 | 12.54 | 2.09 | 21.71 | 10.39 | 2.09 |
| leakage (mean of input low / high) | nA | 0.6258 | 0.003228 | 193.88 | 4.187 | 0.008525 | 491.15 |
| delay (mean of rise, fall) | ps | 74.2 | 92.2 | 0.81 | 97.1 | 124.0 | 0.78 |
| FO4 delay (self-loaded, fan-out 4) | ps | 84.9 | 86.6 | 0.98 | 108.1 | 112.2 | 0.96 |
| FO4 energy per transition | fJ | 115.15 | 79.09 | 1.46 | 90.81 | 61.94 | 1.47 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 27.7 (+54 %) | 51.1 (+45 %) | 75.7 (+39 %) | 99.5 (+36 %) |
| Qcrit | low (to VPWR) | 34.7 (+45 %) | 82.8 (+32 %) | 137.8 (+28 %) | 192.6 (+26 %) |
| Qcrit at the fourth output | high (to VGND) | 73.5 (+83 %) | 89.9 (+64 %) | 114.0 (+53 %) | 138.0 (+47 %) |
| Qcrit at the fourth output | low (to VPWR) | 91.7 (+85 %) | 124.5 (+51 %) | 174.9 (+39 %) | 227.1 (+34 %) |

Restoring current with the output held at VDD/2: 573 uA (high) / 1306 uA (low); the error devices carry 21 % / 24 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_4_tt.png`.
