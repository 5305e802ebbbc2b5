# fold_inv_2

fold inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 9.27 | 5.00 | 1.85 | 9.14 | 4.90 | 1.86 |
| tpd, output rising | ps | 64.6 | 114.8 | 0.56 | 79.7 | 152.3 | 0.52 |
| tpd, output falling | ps | 39.5 | 58.3 | 0.68 | 55.8 | 81.7 | 0.68 |
| output transition rise 10-90 % | ps | 102.2 | 190.1 | 0.54 | 128.7 | 255.5 | 0.50 |
| output transition fall 90-10 % | ps | 49.2 | 76.9 | 0.64 | 71.1 | 115.3 | 0.62 |
| energy per transition (from VPWR, load included) | fJ | 41.74 | 38.35 | 1.09 | 33.51 | 30.55 | 1.10 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 9.34 | 5.95 | 1.57 | 7.91 | 4.95 | 1.60 |
| leakage (mean of input low / high) | nA | 0.4247 | 0.001621 | 261.95 | 2.8 | 0.004263 | 656.82 |
| delay (mean of rise, fall) | ps | 52.0 | 86.5 | 0.60 | 67.8 | 117.0 | 0.58 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 17.4 (+53 %) | 33.0 (+62 %) | 50.9 (+67 %) | 68.3 (+69 %) |
| Qcrit | low (to VPWR) | 22.0 (+51 %) | 54.6 (+57 %) | 93.1 (+59 %) | 131.3 (+60 %) |
| Qcrit at the fourth output | high (to VGND) | 38.5 (+47 %) | 52.3 (+56 %) | 70.5 (+62 %) | 88.6 (+65 %) |
| Qcrit at the fourth output | low (to VPWR) | 45.6 (+45 %) | 73.1 (+53 %) | 109.7 (+56 %) | 146.9 (+58 %) |

Restoring current with the output held at VDD/2: 430 uA (high) / 907 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_2_tt.png`.
