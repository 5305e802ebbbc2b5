# classic_inv_4

classic inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 6.26 | 2.00 | 12.51 | 6.26 | 2.00 |
| input capacitance | fF | 10.33 | 10.29 | 1.00 | 10.18 | 10.09 | 1.01 |
| tpd, output rising | ps | 95.2 | 122.4 | 0.78 | 117.4 | 161.7 | 0.73 |
| tpd, output falling | ps | 51.6 | 62.0 | 0.83 | 72.9 | 86.2 | 0.85 |
| output transition rise 10-90 % | ps | 169.8 | 205.8 | 0.83 | 212.4 | 273.3 | 0.78 |
| output transition fall 90-10 % | ps | 73.1 | 87.1 | 0.84 | 106.3 | 126.8 | 0.84 |
| energy per transition (from VPWR, load included) | fJ | 75.58 | 77.34 | 0.98 | 60.29 | 61.59 | 0.98 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 10.78 | 12.54 | 0.86 | 9.09 | 10.39 | 0.87 |
| leakage (mean of input low / high) | nA | 0.5141 | 0.003213 | 160.03 | 3.194 | 0.008501 | 375.67 |
| delay (mean of rise, fall) | ps | 73.4 | 92.2 | 0.80 | 95.1 | 124.0 | 0.77 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 19.2 | 36.5 | 56.1 | 75.1 |
| Qcrit | low (to VPWR) | 25.0 | 64.0 | 110.0 | 155.4 |
| Qcrit at the fourth output | high (to VGND) | 42.5 | 57.1 | 77.1 | 97.6 |
| Qcrit at the fourth output | low (to VPWR) | 51.9 | 84.7 | 128.6 | 172.6 |

Restoring current with the output held at VDD/2: 471 uA (high) / 1084 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_4_tt.png`.
