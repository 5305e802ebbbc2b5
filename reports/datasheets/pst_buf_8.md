# pst_buf_8

pst buf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__buf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:18 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 37.54 | 15.01 | 2.50 | 37.54 | 15.01 | 2.50 | 37.54 | 15.01 | 2.50 |
| input capacitance | fF | 10.66 | 7.18 | 1.48 | 10.49 | 7.03 | 1.49 | 10.80 | 7.29 | 1.48 |
| tpd, output rising | ps | 152.5 | 167.0 | 0.91 | 206.0 | 230.8 | 0.89 | 124.7 | 140.5 | 0.89 |
| tpd, output falling | ps | 151.7 | 163.6 | 0.93 | 210.1 | 228.5 | 0.92 | 121.3 | 133.7 | 0.91 |
| output transition rise 10-90 % | ps | 193.4 | 214.8 | 0.90 | 243.6 | 284.5 | 0.86 | 166.8 | 192.3 | 0.87 |
| output transition fall 90-10 % | ps | 104.7 | 111.0 | 0.94 | 151.8 | 157.7 | 0.96 | 81.1 | 87.7 | 0.93 |
| energy per transition (from VPWR, load included) | fJ | 213.78 | 187.90 | 1.14 | 170.33 | 149.21 | 1.14 | 248.92 | 219.22 | 1.14 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 84.18 | 58.30 | 1.44 | 67.93 | 46.81 | 1.45 | 96.82 | 67.12 | 1.44 |
| leakage (mean of input low / high) | nA | 1.363 | 0.008891 | 153.28 | 9.495 | 0.02454 | 387.01 | 0.2459 | 0.02787 | 8.82 |
| delay (mean of rise, fall) | ps | 152.1 | 165.3 | 0.92 | 208.1 | 229.6 | 0.91 | 123.0 | 137.1 | 0.90 |
| FO4 delay (self-loaded, fan-out 4) | ps | 122.8 | 117.9 | 1.04 | 167.8 | 163.7 | 1.02 | 99.5 | 97.0 | 1.03 |
| FO4 energy per transition | fJ | 152.52 | 102.81 | 1.48 | 121.00 | 81.18 | 1.49 | 178.37 | 120.35 | 1.48 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 31.3 (-7 %) | 67.1 (+1 %) | 105.8 (+2 %) | 142.7 (+2 %) |
| Qcrit | low (to VPWR) | 40.1 (-4 %) | 110.4 (+4 %) | 193.7 (+6 %) | 276.3 (+8 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 275.1 | 203.6 | 232.3 |
| Qcrit at the fourth output | low (to VPWR) | > 600 | 208.3 | 272.8 | 348.9 |

Restoring current with the output held at VDD/2: 907 uA (high) / 1942 uA (low); the error devices carry 11 % / 11 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_8_tt.png`.
