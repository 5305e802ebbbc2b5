# fold_inv_4

fold inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 6.26 | 2.40 | 15.01 | 6.26 | 2.40 | 15.01 | 6.26 | 2.40 |
| input capacitance | fF | 16.68 | 10.29 | 1.62 | 16.40 | 10.09 | 1.63 | 16.91 | 10.44 | 1.62 |
| tpd, output rising | ps | 66.9 | 122.4 | 0.55 | 82.0 | 161.7 | 0.51 | 58.7 | 109.7 | 0.53 |
| tpd, output falling | ps | 40.5 | 62.0 | 0.65 | 56.8 | 86.2 | 0.66 | 31.7 | 47.5 | 0.67 |
| output transition rise 10-90 % | ps | 107.2 | 205.8 | 0.52 | 134.0 | 273.3 | 0.49 | 93.7 | 185.3 | 0.51 |
| output transition fall 90-10 % | ps | 50.3 | 87.1 | 0.58 | 72.5 | 126.8 | 0.57 | 40.4 | 67.0 | 0.60 |
| energy per transition (from VPWR, load included) | fJ | 82.89 | 77.34 | 1.07 | 66.51 | 61.59 | 1.08 | 96.24 | 90.04 | 1.07 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 18.09 | 12.54 | 1.44 | 15.31 | 10.39 | 1.47 | 20.19 | 13.99 | 1.44 |
| leakage (mean of input low / high) | nA | 0.8494 | 0.003228 | 263.16 | 5.6 | 0.008525 | 656.81 | 0.1634 | 0.01014 | 16.11 |
| delay (mean of rise, fall) | ps | 53.7 | 92.2 | 0.58 | 69.4 | 124.0 | 0.56 | 45.2 | 78.6 | 0.58 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.8 | 86.6 | 0.79 | 86.1 | 112.2 | 0.77 | 59.6 | 77.8 | 0.77 |
| FO4 energy per transition | fJ | 126.50 | 79.09 | 1.60 | 99.52 | 61.93 | 1.61 | 149.30 | 93.25 | 1.60 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 31.8 (+82 %) | 62.3 (+82 %) | 95.9 (+79 %) | 129.1 (+79 %) |
| Qcrit | low (to VPWR) | 40.9 (+90 %) | 105.0 (+93 %) | 180.0 (+94 %) | 254.4 (+95 %) |
| Qcrit at the fourth output | high (to VGND) | 71.2 (+85 %) | 97.6 (+84 %) | 132.1 (+81 %) | 166.7 (+81 %) |
| Qcrit at the fourth output | low (to VPWR) | 86.4 (+93 %) | 139.7 (+93 %) | 211.2 (+94 %) | 283.3 (+95 %) |

Restoring current with the output held at VDD/2: 820 uA (high) / 1771 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_4_tt.png`.
