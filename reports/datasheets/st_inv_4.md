# st_inv_4

st inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 25.02 | 6.26 | 4.00 | 25.02 | 6.26 | 4.00 |
| input capacitance | fF | 15.99 | 10.29 | 1.55 | 15.77 | 10.09 | 1.56 |
| tpd, output rising | ps | 98.5 | 122.4 | 0.80 | 120.9 | 161.7 | 0.75 |
| tpd, output falling | ps | 54.2 | 62.0 | 0.87 | 78.4 | 86.2 | 0.91 |
| output transition rise 10-90 % | ps | 190.2 | 205.8 | 0.92 | 237.2 | 273.3 | 0.87 |
| output transition fall 90-10 % | ps | 85.7 | 87.1 | 0.98 | 126.8 | 126.8 | 1.00 |
| energy per transition (from VPWR, load included) | fJ | 87.51 | 77.34 | 1.13 | 70.13 | 61.59 | 1.14 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 22.71 | 12.54 | 1.81 | 18.93 | 10.39 | 1.82 |
| leakage (mean of input low / high) | nA | 0.6258 | 0.003213 | 194.77 | 4.187 | 0.008501 | 492.53 |
| delay (mean of rise, fall) | ps | 76.3 | 92.2 | 0.83 | 99.7 | 124.0 | 0.80 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 27.1 (+41 %) | 46.1 (+27 %) | 66.4 (+18 %) | 85.7 (+14 %) |
| Qcrit | low (to VPWR) | 32.7 (+30 %) | 71.9 (+12 %) | 115.6 (+5 %) | 158.9 (+2 %) |
| Qcrit at the fourth output | high (to VGND) | 80.0 (+88 %) | 88.8 (+55 %) | 108.1 (+40 %) | 128.0 (+31 %) |
| Qcrit at the fourth output | low (to VPWR) | 100.5 (+94 %) | 119.8 (+42 %) | 158.5 (+23 %) | 199.5 (+16 %) |

Restoring current with the output held at VDD/2: 476 uA (high) / 1045 uA (low); the error devices carry 2 % / 4 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_4_tt.png`.
