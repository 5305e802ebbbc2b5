# pst_inv_2

pst inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 20.02 | 3.75 | 5.33 | 20.02 | 3.75 | 5.33 |
| input capacitance | fF | 9.21 | 5.00 | 1.84 | 9.10 | 4.90 | 1.86 |
| tpd, output rising | ps | 101.0 | 114.8 | 0.88 | 125.6 | 152.3 | 0.82 |
| tpd, output falling | ps | 56.0 | 58.3 | 0.96 | 81.5 | 81.7 | 1.00 |
| output transition rise 10-90 % | ps | 167.8 | 190.1 | 0.88 | 211.2 | 255.5 | 0.83 |
| output transition fall 90-10 % | ps | 74.7 | 76.9 | 0.97 | 112.6 | 115.3 | 0.98 |
| energy per transition (from VPWR, load included) | fJ | 49.08 | 38.35 | 1.28 | 39.45 | 30.55 | 1.29 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 16.68 | 5.95 | 2.80 | 13.85 | 4.95 | 2.80 |
| leakage (mean of input low / high) | nA | 0.3129 | 0.001621 | 192.98 | 2.097 | 0.004263 | 491.86 |
| delay (mean of rise, fall) | ps | 78.5 | 86.5 | 0.91 | 103.5 | 117.0 | 0.88 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 17.2 (+52 %) | 29.4 (+44 %) | 42.3 (+38 %) | 54.6 (+35 %) |
| Qcrit | low (to VPWR) | 20.9 (+43 %) | 44.8 (+29 %) | 71.7 (+23 %) | 98.4 (+20 %) |
| Qcrit at the fourth output | high (to VGND) | 47.9 (+83 %) | 55.5 (+66 %) | 67.2 (+55 %) | 79.2 (+47 %) |
| Qcrit at the fourth output | low (to VPWR) | 58.7 (+87 %) | 73.1 (+53 %) | 96.8 (+38 %) | 121.7 (+31 %) |

Restoring current with the output held at VDD/2: 289 uA (high) / 633 uA (low); the error devices carry 18 % / 20 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_2_tt.png`.
