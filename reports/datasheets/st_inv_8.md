# st_inv_8

st inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 35.03 | 11.26 | 3.11 | 35.03 | 11.26 | 3.11 |
| input capacitance | fF | 29.70 | 20.51 | 1.45 | 29.27 | 20.11 | 1.46 |
| tpd, output rising | ps | 100.7 | 122.8 | 0.82 | 123.2 | 162.3 | 0.76 |
| tpd, output falling | ps | 55.2 | 62.0 | 0.89 | 79.2 | 86.4 | 0.92 |
| output transition rise 10-90 % | ps | 196.9 | 207.4 | 0.95 | 243.9 | 275.4 | 0.89 |
| output transition fall 90-10 % | ps | 92.6 | 87.1 | 1.06 | 133.2 | 127.7 | 1.04 |
| energy per transition (from VPWR, load included) | fJ | 171.84 | 155.47 | 1.11 | 137.67 | 123.81 | 1.11 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 42.24 | 25.87 | 1.63 | 35.27 | 21.41 | 1.65 |
| leakage (mean of input low / high) | nA | 1.252 | 0.006466 | 193.56 | 8.372 | 0.01705 | 491.18 |
| delay (mean of rise, fall) | ps | 77.9 | 92.4 | 0.84 | 101.2 | 124.4 | 0.81 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 50.7 (+43 %) | 88.2 (+27 %) | 126.9 (+20 %) | 163.8 (+16 %) |
| Qcrit | low (to VPWR) | 60.1 (+47 %) | 133.9 (+26 %) | 216.5 (+19 %) | 298.5 (+16 %) |
| Qcrit at the fourth output | high (to VGND) | 151.8 (+84 %) | 168.2 (+52 %) | 205.7 (+39 %) | 243.2 (+31 %) |
| Qcrit at the fourth output | low (to VPWR) | 189.3 (+80 %) | 224.4 (+45 %) | 295.9 (+30 %) | 373.2 (+24 %) |

Restoring current with the output held at VDD/2: 914 uA (high) / 1979 uA (low); the error devices carry 3 % / 4 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_8_tt.png`.
