# pst_inv_4

pst inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 30.03 | 6.26 | 4.80 | 30.03 | 6.26 | 4.80 |
| input capacitance | fF | 18.46 | 10.29 | 1.79 | 18.24 | 10.09 | 1.81 |
| tpd, output rising | ps | 97.6 | 122.4 | 0.80 | 120.6 | 161.7 | 0.75 |
| tpd, output falling | ps | 55.4 | 62.0 | 0.89 | 79.6 | 86.2 | 0.92 |
| output transition rise 10-90 % | ps | 162.5 | 205.8 | 0.79 | 202.8 | 273.3 | 0.74 |
| output transition fall 90-10 % | ps | 73.8 | 87.1 | 0.85 | 109.3 | 126.8 | 0.86 |
| energy per transition (from VPWR, load included) | fJ | 93.09 | 77.34 | 1.20 | 74.59 | 61.59 | 1.21 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 28.29 | 12.54 | 2.26 | 23.39 | 10.39 | 2.25 |
| leakage (mean of input low / high) | nA | 0.6258 | 0.003213 | 194.77 | 4.187 | 0.008501 | 492.53 |
| delay (mean of rise, fall) | ps | 76.5 | 92.2 | 0.83 | 100.1 | 124.0 | 0.81 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 31.8 (+66 %) | 55.8 (+53 %) | 80.7 (+44 %) | 104.7 (+39 %) |
| Qcrit | low (to VPWR) | 38.2 (+53 %) | 85.4 (+33 %) | 138.4 (+26 %) | 190.9 (+23 %) |
| Qcrit at the fourth output | high (to VGND) | 87.6 (+106 %) | 102.8 (+80 %) | 126.3 (+64 %) | 150.3 (+54 %) |
| Qcrit at the fourth output | low (to VPWR) | 107.5 (+107 %) | 136.8 (+62 %) | 183.7 (+43 %) | 233.5 (+35 %) |

Restoring current with the output held at VDD/2: 573 uA (high) / 1251 uA (low); the error devices carry 19 % / 20 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_4_tt.png`.
