# pst_clkbuf_8

pst clkbuf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 13.76 | 3.27 | 45.04 | 13.76 | 3.27 |
| input capacitance | fF | 10.20 | 4.28 | 2.38 | 10.11 | 4.19 | 2.41 |
| tpd, output rising | ps | 171.9 | 203.2 | 0.85 | 244.6 | 295.8 | 0.83 |
| tpd, output falling | ps | 180.1 | 203.8 | 0.88 | 255.5 | 297.8 | 0.86 |
| output transition rise 10-90 % | ps | 191.4 | 233.2 | 0.82 | 242.1 | 309.4 | 0.78 |
| output transition fall 90-10 % | ps | 126.1 | 150.1 | 0.84 | 191.1 | 232.7 | 0.82 |
| energy per transition (from VPWR, load included) | fJ | 211.76 | 177.54 | 1.19 | 168.40 | 140.65 | 1.20 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 82.16 | 47.94 | 1.71 | 66.00 | 38.25 | 1.73 |
| leakage (mean of input low / high) | nA | 1.449 | 0.007677 | 188.76 | 9.443 | 0.007361 | 1282.77 |
| delay (mean of rise, fall) | ps | 176.0 | 203.5 | 0.87 | 250.0 | 296.8 | 0.84 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 33.7 (-5 %) | 72.9 (+5 %) | 114.6 (+8 %) | 155.0 (+10 %) |
| Qcrit | low (to VPWR) | 40.1 (-1 %) | 101.1 (-5 %) | 172.0 (-6 %) | 241.7 (-6 %) |
| Qcrit at the fourth output | high (to VGND) | > 1200 | 645.1 | 257.2 | 271.3 |
| Qcrit at the fourth output | low (to VPWR) | 783.4 | 224.4 | 273.6 | 336.9 |

Restoring current with the output held at VDD/2: 970 uA (high) / 1631 uA (low); the error devices carry 12 % / 13 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_8_tt.png`.
