# pst_inv_1

pst inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 3.75 | 4.00 | 15.01 | 3.75 | 4.00 |
| input capacitance | fF | 7.34 | 2.61 | 2.81 | 7.26 | 2.56 | 2.84 |
| tpd, output rising | ps | 97.4 | 117.7 | 0.83 | 122.3 | 157.1 | 0.78 |
| tpd, output falling | ps | 52.8 | 59.5 | 0.89 | 78.6 | 84.0 | 0.94 |
| output transition rise 10-90 % | ps | 154.0 | 195.1 | 0.79 | 195.6 | 264.1 | 0.74 |
| output transition fall 90-10 % | ps | 68.4 | 79.1 | 0.87 | 104.8 | 119.5 | 0.88 |
| energy per transition (from VPWR, load included) | fJ | 28.78 | 19.99 | 1.44 | 23.29 | 15.97 | 1.46 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 12.58 | 3.79 | 3.32 | 10.49 | 3.17 | 3.31 |
| leakage (mean of input low / high) | nA | 0.1844 | 0.0008111 | 227.38 | 1.298 | 0.003242 | 400.37 |
| delay (mean of rise, fall) | ps | 75.1 | 88.6 | 0.85 | 100.4 | 120.5 | 0.83 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 12.9 (+158 %) | 20.7 (+120 %) | 28.7 (+100 %) | 36.5 (+89 %) |
| Qcrit | low (to VPWR) | 14.9 (+120 %) | 29.9 (+74 %) | 47.0 (+59 %) | 63.8 (+52 %) |
| Qcrit at the fourth output | high (to VGND) | 36.0 (+225 %) | 40.4 (+174 %) | 47.1 (+137 %) | 54.3 (+119 %) |
| Qcrit at the fourth output | low (to VPWR) | 45.0 (+232 %) | 53.1 (+136 %) | 67.0 (+96 %) | 82.3 (+78 %) |

Restoring current with the output held at VDD/2: 177 uA (high) / 403 uA (low); the error devices carry 33 % / 41 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_1_tt.png`.
