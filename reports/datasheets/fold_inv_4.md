# fold_inv_4

fold inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 |
| input capacitance | fF | 17.82 | 10.29 | 1.73 | 17.55 | 10.09 | 1.74 |
| tpd, output rising | ps | 67.6 | 122.4 | 0.55 | 82.9 | 161.7 | 0.51 |
| tpd, output falling | ps | 41.3 | 62.0 | 0.67 | 57.7 | 86.2 | 0.67 |
| output transition rise 10-90 % | ps | 107.1 | 205.8 | 0.52 | 134.2 | 273.3 | 0.49 |
| output transition fall 90-10 % | ps | 51.4 | 87.1 | 0.59 | 73.7 | 126.8 | 0.58 |
| energy per transition (from VPWR, load included) | fJ | 83.60 | 77.34 | 1.08 | 67.07 | 61.59 | 1.09 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 18.80 | 12.54 | 1.50 | 15.87 | 10.39 | 1.53 |
| leakage (mean of input low / high) | nA | 0.8494 | 0.003213 | 264.38 | 5.6 | 0.008501 | 658.68 |
| delay (mean of rise, fall) | ps | 54.4 | 92.2 | 0.59 | 70.3 | 124.0 | 0.57 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 33.0 (+72 %) | 64.3 (+76 %) | 98.3 (+75 %) | 131.7 (+75 %) |
| Qcrit | low (to VPWR) | 41.2 (+64 %) | 105.6 (+65 %) | 180.3 (+64 %) | 254.4 (+64 %) |
| Qcrit at the fourth output | high (to VGND) | 75.9 (+79 %) | 101.7 (+78 %) | 136.8 (+78 %) | 171.4 (+76 %) |
| Qcrit at the fourth output | low (to VPWR) | 91.7 (+77 %) | 143.8 (+70 %) | 214.7 (+67 %) | 286.2 (+66 %) |

Restoring current with the output held at VDD/2: 825 uA (high) / 1761 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_4_tt.png`.
