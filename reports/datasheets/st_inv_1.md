# st_inv_1

st inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 10 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 4.49 | 2.61 | 1.72 | 4.42 | 2.56 | 1.73 | 4.55 | 2.65 | 1.72 |
| tpd, output rising | ps | 95.3 | 117.7 | 0.81 | 118.7 | 157.1 | 0.76 | 85.3 | 105.7 | 0.81 |
| tpd, output falling | ps | 55.1 | 59.5 | 0.93 | 84.2 | 84.0 | 1.00 | 40.5 | 44.9 | 0.90 |
| output transition rise 10-90 % | ps | 191.9 | 195.1 | 0.98 | 244.0 | 264.1 | 0.92 | 169.3 | 175.6 | 0.96 |
| output transition fall 90-10 % | ps | 96.0 | 79.1 | 1.21 | 151.0 | 119.5 | 1.26 | 70.5 | 58.7 | 1.20 |
| energy per transition (from VPWR, load included) | fJ | 24.25 | 19.99 | 1.21 | 19.57 | 15.97 | 1.23 | 27.93 | 23.19 | 1.20 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 8.05 | 3.79 | 2.12 | 6.77 | 3.17 | 2.14 | 8.91 | 4.18 | 2.13 |
| leakage (mean of input low / high) | nA | 0.1842 | 0.0008109 | 227.21 | 1.295 | 0.003242 | 399.49 | 0.03394 | 0.002536 | 13.38 |
| delay (mean of rise, fall) | ps | 75.2 | 88.6 | 0.85 | 101.4 | 120.5 | 0.84 | 62.9 | 75.3 | 0.84 |
| FO4 delay (self-loaded, fan-out 4) | ps | 104.0 | 85.0 | 1.22 | 135.7 | 112.3 | 1.21 | 90.5 | 75.2 | 1.20 |
| FO4 energy per transition | fJ | 37.12 | 20.66 | 1.80 | 29.37 | 16.24 | 1.81 | 43.51 | 24.27 | 1.79 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 8.8 (+85 %) | 13.9 (+52 %) | 19.4 (+37 %) | 24.6 (+29 %) |
| Qcrit | low (to VPWR) | 10.1 (+68 %) | 19.7 (+34 %) | 30.3 (+20 %) | 40.5 (+14 %) |
| Qcrit at the fourth output | high (to VGND) | 35.5 (+244 %) | 29.8 (+111 %) | 34.5 (+79 %) | 39.6 (+63 %) |
| Qcrit at the fourth output | low (to VPWR) | 41.4 (+242 %) | 37.7 (+93 %) | 46.2 (+57 %) | 55.3 (+41 %) |

Restoring current with the output held at VDD/2: 127 uA (high) / 248 uA (low); the error devices carry 6 % / 10 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_1_tt.png`.
