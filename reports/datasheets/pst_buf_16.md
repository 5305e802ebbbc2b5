# pst_buf_16

pst buf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__buf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 160 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 70.07 | 27.53 | 2.55 | 70.07 | 27.53 | 2.55 |
| input capacitance | fF | 19.00 | 14.22 | 1.34 | 18.78 | 13.91 | 1.35 |
| tpd, output rising | ps | 168.0 | 172.5 | 0.97 | 222.0 | 235.4 | 0.94 |
| tpd, output falling | ps | 183.9 | 167.8 | 1.10 | 247.0 | 231.2 | 1.07 |
| output transition rise 10-90 % | ps | 204.2 | 238.4 | 0.86 | 251.0 | 309.5 | 0.81 |
| output transition fall 90-10 % | ps | 141.0 | 133.3 | 1.06 | 180.6 | 180.1 | 1.00 |
| energy per transition (from VPWR, load included) | fJ | 430.25 | 375.72 | 1.15 | 341.08 | 298.34 | 1.14 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 171.05 | 116.52 | 1.47 | 136.28 | 93.54 | 1.46 |
| leakage (mean of input low / high) | nA | 2.907 | 0.01787 | 162.64 | 18.96 | 0.04691 | 404.14 |
| delay (mean of rise, fall) | ps | 176.0 | 170.2 | 1.03 | 234.5 | 233.3 | 1.01 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 53.4 | 280.7 |
| Qcrit | low (to VPWR) | 54.6 | 396.6 |
| Qcrit at the fourth output | high (to VGND) | > 1152 | 604.7 |
| Qcrit at the fourth output | low (to VPWR) | > 1152 | 641.8 |

Restoring current with the output held at VDD/2: 1794 uA (high) / 2942 uA (low); the error devices carry 10 % / 10 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_16_tt.png`.
