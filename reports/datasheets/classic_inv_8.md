# classic_inv_8

classic inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 11.26 | 1.56 | 17.52 | 11.26 | 1.56 |
| input capacitance | fF | 19.81 | 20.51 | 0.97 | 19.51 | 20.11 | 0.97 |
| tpd, output rising | ps | 100.7 | 122.8 | 0.82 | 122.9 | 162.3 | 0.76 |
| tpd, output falling | ps | 56.1 | 62.0 | 0.91 | 77.4 | 86.4 | 0.90 |
| output transition rise 10-90 % | ps | 183.6 | 207.4 | 0.89 | 226.6 | 275.4 | 0.82 |
| output transition fall 90-10 % | ps | 92.8 | 87.1 | 1.06 | 125.2 | 127.7 | 0.98 |
| energy per transition (from VPWR, load included) | fJ | 151.13 | 155.47 | 0.97 | 120.44 | 123.81 | 0.97 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 21.53 | 25.87 | 0.83 | 18.04 | 21.41 | 0.84 |
| leakage (mean of input low / high) | nA | 1.028 | 0.006466 | 159.03 | 6.387 | 0.01705 | 374.73 |
| delay (mean of rise, fall) | ps | 78.4 | 92.4 | 0.85 | 100.2 | 124.4 | 0.81 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 35.4 | 69.4 | 105.8 | 141.5 |
| Qcrit | low (to VPWR) | 40.7 | 106.3 | 182.5 | 258.1 |
| Qcrit at the fourth output | high (to VGND) | 82.6 | 110.7 | 148.2 | 185.7 |
| Qcrit at the fourth output | low (to VPWR) | 104.9 | 155.3 | 227.9 | 301.8 |

Restoring current with the output held at VDD/2: 882 uA (high) / 1842 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_8_tt.png`.
