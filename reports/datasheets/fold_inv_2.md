# fold_inv_2

fold inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 8.68 | 5.00 | 1.74 | 8.54 | 4.90 | 1.74 | 8.80 | 5.07 | 1.73 |
| tpd, output rising | ps | 64.7 | 114.8 | 0.56 | 79.6 | 152.3 | 0.52 | 56.8 | 103.5 | 0.55 |
| tpd, output falling | ps | 39.7 | 58.3 | 0.68 | 55.8 | 81.7 | 0.68 | 31.0 | 44.3 | 0.70 |
| output transition rise 10-90 % | ps | 102.5 | 190.1 | 0.54 | 128.6 | 255.5 | 0.50 | 89.4 | 171.9 | 0.52 |
| output transition fall 90-10 % | ps | 48.9 | 76.9 | 0.64 | 70.6 | 115.3 | 0.61 | 39.3 | 57.7 | 0.68 |
| energy per transition (from VPWR, load included) | fJ | 41.15 | 38.35 | 1.07 | 33.03 | 30.55 | 1.08 | 47.74 | 44.62 | 1.07 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 8.75 | 5.95 | 1.47 | 7.43 | 4.95 | 1.50 | 9.72 | 6.60 | 1.47 |
| leakage (mean of input low / high) | nA | 0.4247 | 0.001621 | 261.92 | 2.8 | 0.004263 | 656.82 | 0.08168 | 0.005073 | 16.10 |
| delay (mean of rise, fall) | ps | 52.2 | 86.5 | 0.60 | 67.7 | 117.0 | 0.58 | 43.9 | 73.9 | 0.59 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.9 | 80.3 | 0.86 | 87.0 | 104.9 | 0.83 | 59.5 | 71.9 | 0.83 |
| FO4 energy per transition | fJ | 65.22 | 38.27 | 1.70 | 51.33 | 29.98 | 1.71 | 76.93 | 45.12 | 1.71 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 16.3 (+73 %) | 32.0 (+76 %) | 49.4 (+75 %) | 66.6 (+76 %) |
| Qcrit | low (to VPWR) | 21.0 (+78 %) | 53.5 (+87 %) | 91.9 (+90 %) | 130.0 (+91 %) |
| Qcrit at the fourth output | high (to VGND) | 36.2 (+70 %) | 50.0 (+75 %) | 67.8 (+75 %) | 86.0 (+76 %) |
| Qcrit at the fourth output | low (to VPWR) | 43.5 (+78 %) | 71.0 (+84 %) | 107.7 (+88 %) | 144.3 (+90 %) |

Restoring current with the output held at VDD/2: 426 uA (high) / 904 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_2_tt.png`.
