# fold_inv_8

fold inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 27.53 | 11.26 | 2.44 | 27.53 | 11.26 | 2.44 |
| input capacitance | fF | 34.92 | 20.51 | 1.70 | 34.38 | 20.11 | 1.71 |
| tpd, output rising | ps | 71.7 | 122.8 | 0.58 | 87.0 | 162.3 | 0.54 |
| tpd, output falling | ps | 44.7 | 62.0 | 0.72 | 61.3 | 86.4 | 0.71 |
| output transition rise 10-90 % | ps | 113.0 | 207.4 | 0.55 | 140.3 | 275.4 | 0.51 |
| output transition fall 90-10 % | ps | 55.0 | 87.1 | 0.63 | 77.4 | 127.7 | 0.61 |
| energy per transition (from VPWR, load included) | fJ | 167.08 | 155.47 | 1.07 | 133.91 | 123.81 | 1.08 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 37.48 | 25.87 | 1.45 | 31.51 | 21.41 | 1.47 |
| leakage (mean of input low / high) | nA | 1.699 | 0.006466 | 262.73 | 11.2 | 0.01705 | 657.02 |
| delay (mean of rise, fall) | ps | 58.2 | 92.4 | 0.63 | 74.1 | 124.4 | 0.60 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 58.9 (+66 %) | 125.7 (+81 %) | 191.9 (+81 %) | 256.3 (+81 %) |
| Qcrit | low (to VPWR) | 72.4 (+78 %) | 201.3 (+89 %) | 346.0 (+90 %) | 487.8 (+89 %) |
| Qcrit at the fourth output | high (to VGND) | 154.1 (+87 %) | 203.3 (+84 %) | 271.3 (+83 %) | 338.1 (+82 %) |
| Qcrit at the fourth output | low (to VPWR) | 195.1 (+86 %) | 287.7 (+85 %) | 423.6 (+86 %) | 559.6 (+85 %) |

Restoring current with the output held at VDD/2: 1584 uA (high) / 3380 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_8_tt.png`.
