# fold_inv_1

fold inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 10 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 4.58 | 2.61 | 1.75 | 4.51 | 2.56 | 1.76 | 4.64 | 2.65 | 1.75 |
| tpd, output rising | ps | 62.7 | 117.7 | 0.53 | 77.5 | 157.1 | 0.49 | 54.7 | 105.7 | 0.52 |
| tpd, output falling | ps | 37.3 | 59.5 | 0.63 | 53.2 | 84.0 | 0.63 | 28.6 | 44.9 | 0.64 |
| output transition rise 10-90 % | ps | 99.2 | 195.1 | 0.51 | 125.1 | 264.1 | 0.47 | 86.4 | 175.6 | 0.49 |
| output transition fall 90-10 % | ps | 45.9 | 79.1 | 0.58 | 66.9 | 119.5 | 0.56 | 36.8 | 58.7 | 0.63 |
| energy per transition (from VPWR, load included) | fJ | 20.41 | 19.99 | 1.02 | 16.40 | 15.97 | 1.03 | 23.66 | 23.19 | 1.02 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 4.21 | 3.79 | 1.11 | 3.60 | 3.17 | 1.14 | 4.65 | 4.18 | 1.11 |
| leakage (mean of input low / high) | nA | 0.2124 | 0.0008109 | 261.88 | 1.4 | 0.003242 | 431.86 | 0.04084 | 0.002536 | 16.11 |
| delay (mean of rise, fall) | ps | 50.0 | 88.6 | 0.56 | 65.4 | 120.5 | 0.54 | 41.6 | 75.3 | 0.55 |
| FO4 delay (self-loaded, fan-out 4) | ps | 69.9 | 85.0 | 0.82 | 88.5 | 112.3 | 0.79 | 60.3 | 75.2 | 0.80 |
| FO4 energy per transition | fJ | 34.03 | 20.66 | 1.65 | 26.79 | 16.24 | 1.65 | 40.09 | 24.27 | 1.65 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 8.4 (+78 %) | 16.2 (+78 %) | 25.2 (+78 %) | 33.9 (+79 %) |
| Qcrit | low (to VPWR) | 10.9 (+81 %) | 27.8 (+88 %) | 48.0 (+91 %) | 68.0 (+92 %) |
| Qcrit at the fourth output | high (to VGND) | 18.2 (+77 %) | 25.1 (+78 %) | 34.4 (+78 %) | 43.6 (+80 %) |
| Qcrit at the fourth output | low (to VPWR) | 21.8 (+80 %) | 36.4 (+86 %) | 55.7 (+90 %) | 75.1 (+91 %) |

Restoring current with the output held at VDD/2: 217 uA (high) / 474 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_1_tt.png`.
