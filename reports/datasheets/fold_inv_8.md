# fold_inv_8

fold inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 25.02 | 11.26 | 2.22 | 25.02 | 11.26 | 2.22 | 25.02 | 11.26 | 2.22 |
| input capacitance | fF | 33.36 | 20.51 | 1.63 | 32.82 | 20.11 | 1.63 | 33.81 | 20.80 | 1.63 |
| tpd, output rising | ps | 68.4 | 122.8 | 0.56 | 83.6 | 162.3 | 0.52 | 60.2 | 110.1 | 0.55 |
| tpd, output falling | ps | 41.4 | 62.0 | 0.67 | 57.7 | 86.4 | 0.67 | 32.6 | 47.5 | 0.69 |
| output transition rise 10-90 % | ps | 111.3 | 207.4 | 0.54 | 138.4 | 275.4 | 0.50 | 97.5 | 186.5 | 0.52 |
| output transition fall 90-10 % | ps | 52.5 | 87.1 | 0.60 | 74.8 | 127.7 | 0.59 | 42.6 | 66.6 | 0.64 |
| energy per transition (from VPWR, load included) | fJ | 165.80 | 155.47 | 1.07 | 133.00 | 123.81 | 1.07 | 192.73 | 181.00 | 1.06 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 36.20 | 25.87 | 1.40 | 30.60 | 21.41 | 1.43 | 40.63 | 28.90 | 1.41 |
| leakage (mean of input low / high) | nA | 1.699 | 0.006492 | 261.68 | 11.2 | 0.01704 | 657.13 | 0.3267 | 0.02028 | 16.11 |
| delay (mean of rise, fall) | ps | 54.9 | 92.4 | 0.59 | 70.7 | 124.4 | 0.57 | 46.4 | 78.8 | 0.59 |
| FO4 delay (self-loaded, fan-out 4) | ps | 70.3 | 86.4 | 0.81 | 87.4 | 111.6 | 0.78 | 61.2 | 77.8 | 0.79 |
| FO4 energy per transition | fJ | 252.93 | 158.37 | 1.60 | 198.97 | 124.04 | 1.60 | 298.78 | 186.73 | 1.60 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 61.2 (+82 %) | 122.8 (+85 %) | 188.4 (+82 %) | 252.8 (+81 %) |
| Qcrit | low (to VPWR) | 78.2 (+87 %) | 204.8 (+93 %) | 350.7 (+93 %) | 495.4 (+93 %) |
| Qcrit at the fourth output | high (to VGND) | 143.6 (+90 %) | 193.9 (+87 %) | 261.9 (+85 %) | 329.9 (+85 %) |
| Qcrit at the fourth output | low (to VPWR) | 176.4 (+99 %) | 278.3 (+95 %) | 417.8 (+95 %) | 557.2 (+94 %) |

Restoring current with the output held at VDD/2: 1588 uA (high) / 3446 uA (low). Switching time over charge and rise constant: `reports/set/fig5_fold_inv_8_tt.png`.
