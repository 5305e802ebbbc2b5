# pst_inv_8

pst inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 37.54 | 11.26 | 3.33 | 37.54 | 11.26 | 3.33 |
| input capacitance | fF | 29.75 | 20.51 | 1.45 | 29.31 | 20.11 | 1.46 |
| tpd, output rising | ps | 98.3 | 122.8 | 0.80 | 120.3 | 162.3 | 0.74 |
| tpd, output falling | ps | 58.1 | 62.0 | 0.94 | 81.5 | 86.4 | 0.94 |
| output transition rise 10-90 % | ps | 169.2 | 207.4 | 0.82 | 209.0 | 275.4 | 0.76 |
| output transition fall 90-10 % | ps | 88.3 | 87.1 | 1.01 | 122.1 | 127.7 | 0.96 |
| energy per transition (from VPWR, load included) | fJ | 179.27 | 155.47 | 1.15 | 143.52 | 123.81 | 1.16 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 49.67 | 25.87 | 1.92 | 41.12 | 21.41 | 1.92 |
| leakage (mean of input low / high) | nA | 1.252 | 0.006466 | 193.56 | 8.372 | 0.01705 | 491.18 |
| delay (mean of rise, fall) | ps | 78.2 | 92.4 | 0.85 | 100.9 | 124.4 | 0.81 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 51.9 (+46 %) | 97.0 (+40 %) | 143.3 (+35 %) | 187.2 (+32 %) |
| Qcrit | low (to VPWR) | 57.1 (+40 %) | 133.9 (+26 %) | 221.2 (+21 %) | 308.5 (+20 %) |
| Qcrit at the fourth output | high (to VGND) | 144.4 (+75 %) | 175.5 (+58 %) | 220.0 (+48 %) | 265.1 (+43 %) |
| Qcrit at the fourth output | low (to VPWR) | 187.8 (+79 %) | 231.2 (+49 %) | 307.9 (+35 %) | 389.4 (+29 %) |

Restoring current with the output held at VDD/2: 1076 uA (high) / 2118 uA (low); the error devices carry 19 % / 17 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_8_tt.png`.
