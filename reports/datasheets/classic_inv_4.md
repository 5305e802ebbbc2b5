# classic_inv_4

classic inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 6.26 | 1.60 | 10.01 | 6.26 | 1.60 | 10.01 | 6.26 | 1.60 |
| input capacitance | fF | 9.07 | 10.29 | 0.88 | 8.93 | 10.09 | 0.88 | 9.18 | 10.44 | 0.88 |
| tpd, output rising | ps | 94.9 | 122.4 | 0.78 | 116.5 | 161.7 | 0.72 | 86.8 | 109.7 | 0.79 |
| tpd, output falling | ps | 58.8 | 62.0 | 0.95 | 85.1 | 86.2 | 0.99 | 45.1 | 47.5 | 0.95 |
| output transition rise 10-90 % | ps | 170.9 | 205.8 | 0.83 | 212.8 | 273.3 | 0.78 | 153.9 | 185.3 | 0.83 |
| output transition fall 90-10 % | ps | 85.2 | 87.1 | 0.98 | 128.5 | 126.8 | 1.01 | 65.1 | 67.0 | 0.97 |
| energy per transition (from VPWR, load included) | fJ | 74.36 | 77.34 | 0.96 | 59.26 | 61.59 | 0.96 | 86.65 | 90.04 | 0.96 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 9.56 | 12.54 | 0.76 | 8.06 | 10.39 | 0.78 | 10.60 | 13.99 | 0.76 |
| leakage (mean of input low / high) | nA | 0.5134 | 0.003228 | 159.07 | 3.187 | 0.008525 | 373.85 | 0.1095 | 0.01014 | 10.80 |
| delay (mean of rise, fall) | ps | 76.8 | 92.2 | 0.83 | 100.8 | 124.0 | 0.81 | 65.9 | 78.6 | 0.84 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.0 | 86.6 | 0.79 | 85.6 | 112.2 | 0.76 | 60.4 | 77.8 | 0.78 |
| FO4 energy per transition | fJ | 68.08 | 79.09 | 0.86 | 53.60 | 61.94 | 0.87 | 80.25 | 93.25 | 0.86 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 17.4 | 34.1 | 53.5 | 72.2 |
| Qcrit | low (to VPWR) | 21.5 | 54.3 | 92.7 | 130.8 |
| Qcrit at the fourth output | high (to VGND) | 38.4 | 53.0 | 72.9 | 92.3 |
| Qcrit at the fourth output | low (to VPWR) | 44.8 | 72.4 | 108.7 | 145.6 |

Restoring current with the output held at VDD/2: 465 uA (high) / 904 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_4_tt.png`.
