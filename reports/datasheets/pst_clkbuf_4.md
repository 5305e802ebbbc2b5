# pst_clkbuf_4

pst clkbuf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 7.51 | 4.33 | 32.53 | 7.51 | 4.33 |
| input capacitance | fF | 5.93 | 2.23 | 2.66 | 5.87 | 2.18 | 2.69 |
| tpd, output rising | ps | 164.1 | 199.5 | 0.82 | 235.0 | 294.0 | 0.80 |
| tpd, output falling | ps | 170.4 | 204.6 | 0.83 | 243.0 | 300.4 | 0.81 |
| output transition rise 10-90 % | ps | 178.4 | 221.7 | 0.80 | 227.4 | 296.5 | 0.77 |
| output transition fall 90-10 % | ps | 118.2 | 145.1 | 0.81 | 181.6 | 226.7 | 0.80 |
| energy per transition (from VPWR, load included) | fJ | 107.01 | 88.90 | 1.20 | 85.36 | 70.53 | 1.21 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 42.21 | 24.10 | 1.75 | 34.16 | 19.33 | 1.77 |
| leakage (mean of input low / high) | nA | 0.7524 | 0.003844 | 195.75 | 4.971 | 0.00467 | 1064.60 |
| delay (mean of rise, fall) | ps | 167.2 | 202.1 | 0.83 | 239.0 | 297.2 | 0.80 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 18.0 (-6 %) | 38.2 (+5 %) | 60.2 (+7 %) | 81.3 (+8 %) |
| Qcrit | low (to VPWR) | 20.7 (-18 %) | 51.4 (-20 %) | 87.5 (-21 %) | 122.6 (-21 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 226.5 | 122.8 | 136.2 |
| Qcrit at the fourth output | low (to VPWR) | 442.1 | 109.3 | 133.9 | 165.5 |

Restoring current with the output held at VDD/2: 512 uA (high) / 836 uA (low); the error devices carry 11 % / 14 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_4_tt.png`.
