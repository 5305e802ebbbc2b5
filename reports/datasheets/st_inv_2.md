# st_inv_2

st inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 7.29 | 5.00 | 1.46 | 7.19 | 4.90 | 1.47 | 7.38 | 5.07 | 1.45 |
| tpd, output rising | ps | 94.5 | 114.8 | 0.82 | 116.9 | 152.3 | 0.77 | 85.4 | 103.5 | 0.83 |
| tpd, output falling | ps | 56.3 | 58.3 | 0.97 | 83.7 | 81.7 | 1.02 | 42.3 | 44.3 | 0.96 |
| output transition rise 10-90 % | ps | 176.9 | 190.1 | 0.93 | 223.2 | 255.5 | 0.87 | 157.5 | 171.9 | 0.92 |
| output transition fall 90-10 % | ps | 86.5 | 76.9 | 1.12 | 134.4 | 115.3 | 1.17 | 64.2 | 57.7 | 1.11 |
| energy per transition (from VPWR, load included) | fJ | 42.46 | 38.35 | 1.11 | 34.05 | 30.55 | 1.11 | 49.18 | 44.62 | 1.10 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 10.06 | 5.95 | 1.69 | 8.45 | 4.95 | 1.71 | 11.15 | 6.60 | 1.69 |
| leakage (mean of input low / high) | nA | 0.3126 | 0.001621 | 192.79 | 2.091 | 0.004263 | 490.50 | 0.06132 | 0.005073 | 12.09 |
| delay (mean of rise, fall) | ps | 75.4 | 86.5 | 0.87 | 100.3 | 117.0 | 0.86 | 63.8 | 73.9 | 0.86 |
| FO4 delay (self-loaded, fan-out 4) | ps | 92.2 | 80.3 | 1.15 | 118.5 | 104.9 | 1.13 | 81.4 | 71.9 | 1.13 |
| FO4 energy per transition | fJ | 57.30 | 38.28 | 1.50 | 45.23 | 29.98 | 1.51 | 67.31 | 45.12 | 1.49 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 13.3 (+40 %) | 22.8 (+25 %) | 33.0 (+17 %) | 43.1 (+14 %) |
| Qcrit | low (to VPWR) | 15.9 (+35 %) | 33.9 (+18 %) | 54.4 (+12 %) | 74.5 (+10 %) |
| Qcrit at the fourth output | high (to VGND) | 36.2 (+70 %) | 42.3 (+48 %) | 52.3 (+35 %) | 62.5 (+28 %) |
| Qcrit at the fourth output | low (to VPWR) | 41.7 (+71 %) | 54.1 (+40 %) | 72.5 (+27 %) | 91.6 (+20 %) |

Restoring current with the output held at VDD/2: 245 uA (high) / 479 uA (low); the error devices carry 3 % / 4 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_2_tt.png`.
