# pst_buf_8

pst buf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__buf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 15.01 | 3.00 | 45.04 | 15.01 | 3.00 |
| input capacitance | fF | 11.11 | 7.18 | 1.55 | 11.00 | 7.03 | 1.57 |
| tpd, output rising | ps | 156.6 | 167.0 | 0.94 | 213.1 | 230.8 | 0.92 |
| tpd, output falling | ps | 171.0 | 163.6 | 1.04 | 235.8 | 228.5 | 1.03 |
| output transition rise 10-90 % | ps | 190.7 | 214.8 | 0.89 | 238.0 | 284.5 | 0.84 |
| output transition fall 90-10 % | ps | 101.5 | 111.0 | 0.91 | 143.2 | 157.7 | 0.91 |
| energy per transition (from VPWR, load included) | fJ | 221.21 | 187.90 | 1.18 | 176.11 | 149.20 | 1.18 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 91.61 | 58.30 | 1.57 | 73.71 | 46.80 | 1.57 |
| leakage (mean of input low / high) | nA | 1.453 | 0.008926 | 162.82 | 9.483 | 0.02456 | 386.04 |
| delay (mean of rise, fall) | ps | 163.8 | 165.3 | 0.99 | 224.4 | 229.6 | 0.98 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 35.4 (+0 %) | 74.1 (+7 %) | 115.7 (+9 %) | 156.2 (+10 %) |
| Qcrit | low (to VPWR) | 48.3 (+19 %) | 136.8 (+29 %) | 241.7 (+32 %) | 346.0 (+34 %) |
| Qcrit at the fourth output | high (to VGND) | > 1200 | > 1200 | 326.4 | 297.1 |
| Qcrit at the fourth output | low (to VPWR) | 946.3 | 272.5 | 358.0 | 456.4 |

Restoring current with the output held at VDD/2: 967 uA (high) / 2404 uA (low); the error devices carry 12 % / 13 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_8_tt.png`.
