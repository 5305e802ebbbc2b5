# st_inv_1

st inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 3.75 | 4.00 | 15.01 | 3.75 | 4.00 |
| input capacitance | fF | 6.52 | 2.61 | 2.50 | 6.44 | 2.56 | 2.52 |
| tpd, output rising | ps | 104.5 | 117.7 | 0.89 | 130.6 | 157.1 | 0.83 |
| tpd, output falling | ps | 55.3 | 59.5 | 0.93 | 83.5 | 84.0 | 0.99 |
| output transition rise 10-90 % | ps | 213.9 | 195.1 | 1.10 | 271.6 | 264.1 | 1.03 |
| output transition fall 90-10 % | ps | 98.7 | 79.1 | 1.25 | 150.6 | 119.5 | 1.26 |
| energy per transition (from VPWR, load included) | fJ | 27.30 | 19.99 | 1.37 | 22.11 | 15.97 | 1.38 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 11.10 | 3.79 | 2.93 | 9.31 | 3.17 | 2.94 |
| leakage (mean of input low / high) | nA | 0.1844 | 0.0008111 | 227.38 | 1.298 | 0.003242 | 400.39 |
| delay (mean of rise, fall) | ps | 79.9 | 88.6 | 0.90 | 107.0 | 120.5 | 0.89 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 11.2 (+124 %) | 16.6 (+76 %) | 22.2 (+54 %) | 27.5 (+43 %) |
| Qcrit | low (to VPWR) | 12.9 (+91 %) | 23.5 (+37 %) | 35.0 (+18 %) | 46.3 (+10 %) |
| Qcrit at the fourth output | high (to VGND) | 48.6 (+339 %) | 39.0 (+165 %) | 43.4 (+119 %) | 48.4 (+95 %) |
| Qcrit at the fourth output | low (to VPWR) | 73.2 (+440 %) | 50.9 (+126 %) | 59.1 (+73 %) | 68.9 (+49 %) |

Restoring current with the output held at VDD/2: 126 uA (high) / 273 uA (low); the error devices carry 6 % / 11 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_1_tt.png`.
