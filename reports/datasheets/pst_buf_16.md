# pst_buf_16

pst buf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__buf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 160 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:18 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 62.56 | 27.53 | 2.27 | 62.56 | 27.53 | 2.27 | 62.56 | 27.53 | 2.27 |
| input capacitance | fF | 20.16 | 14.22 | 1.42 | 19.86 | 13.91 | 1.43 | 20.43 | 14.45 | 1.41 |
| tpd, output rising | ps | 158.1 | 172.5 | 0.92 | 209.7 | 235.4 | 0.89 | 131.3 | 147.1 | 0.89 |
| tpd, output falling | ps | 158.2 | 167.8 | 0.94 | 215.6 | 231.2 | 0.93 | 128.0 | 138.7 | 0.92 |
| output transition rise 10-90 % | ps | 203.7 | 238.4 | 0.85 | 254.1 | 309.5 | 0.82 | 177.1 | 214.6 | 0.83 |
| output transition fall 90-10 % | ps | 113.1 | 133.3 | 0.85 | 159.4 | 180.1 | 0.88 | 89.8 | 110.1 | 0.82 |
| energy per transition (from VPWR, load included) | fJ | 415.16 | 375.72 | 1.10 | 330.40 | 298.34 | 1.11 | 484.78 | 438.51 | 1.11 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 155.96 | 116.52 | 1.34 | 125.60 | 93.54 | 1.34 | 180.58 | 134.31 | 1.34 |
| leakage (mean of input low / high) | nA | 2.677 | 0.01779 | 150.49 | 18.54 | 0.04684 | 395.77 | 0.4865 | 0.05575 | 8.73 |
| delay (mean of rise, fall) | ps | 158.1 | 170.2 | 0.93 | 212.6 | 233.3 | 0.91 | 129.7 | 142.9 | 0.91 |
| FO4 delay (self-loaded, fan-out 4) | ps | 124.9 | 120.1 | 1.04 | 167.9 | 164.6 | 1.02 | 102.5 | 100.0 | 1.03 |
| FO4 energy per transition | fJ | 284.92 | 205.14 | 1.39 | 225.73 | 161.91 | 1.39 | 334.62 | 240.29 | 1.39 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 54.8 | 271.4 |
| Qcrit | low (to VPWR) | 67.0 | 505.8 |
| Qcrit at the fourth output | high (to VGND) | > 960 | 463.6 |
| Qcrit at the fourth output | low (to VPWR) | > 960 | 660.5 |

Restoring current with the output held at VDD/2: 1727 uA (high) / 3598 uA (low); the error devices carry 10 % / 9 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_16_tt.png`.
