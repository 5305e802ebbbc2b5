# pst_clkbuf_16

pst clkbuf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 160 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 70.07 | 25.02 | 2.80 | 70.07 | 25.02 | 2.80 |
| input capacitance | fF | 17.62 | 8.23 | 2.14 | 17.43 | 8.06 | 2.16 |
| tpd, output rising | ps | 176.4 | 209.8 | 0.84 | 245.2 | 303.1 | 0.81 |
| tpd, output falling | ps | 185.6 | 209.9 | 0.88 | 257.6 | 304.6 | 0.85 |
| output transition rise 10-90 % | ps | 210.7 | 249.1 | 0.85 | 259.8 | 327.2 | 0.79 |
| output transition fall 90-10 % | ps | 158.4 | 165.6 | 0.96 | 219.2 | 250.4 | 0.88 |
| energy per transition (from VPWR, load included) | fJ | 406.45 | 354.70 | 1.15 | 322.69 | 280.98 | 1.15 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 147.25 | 95.50 | 1.54 | 117.89 | 76.18 | 1.55 |
| leakage (mean of input low / high) | nA | 2.898 | 0.01539 | 188.28 | 18.88 | 0.01471 | 1283.31 |
| delay (mean of rise, fall) | ps | 181.0 | 209.8 | 0.86 | 251.4 | 303.9 | 0.83 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 47.8 | 257.1 |
| Qcrit | low (to VPWR) | 50.1 | 333.6 |
| Qcrit at the fourth output | high (to VGND) | > 1152 | 497.8 |
| Qcrit at the fourth output | low (to VPWR) | > 1152 | 546.2 |

Restoring current with the output held at VDD/2: 1696 uA (high) / 2447 uA (low); the error devices carry 10 % / 12 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_16_tt.png`.
