# pst_clkbuf_16

pst clkbuf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 160 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:18 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 62.56 | 25.02 | 2.50 | 62.56 | 25.02 | 2.50 | 62.56 | 25.02 | 2.50 |
| input capacitance | fF | 19.61 | 8.23 | 2.38 | 19.32 | 8.06 | 2.40 | 19.86 | 8.33 | 2.38 |
| tpd, output rising | ps | 159.2 | 209.8 | 0.76 | 212.9 | 303.1 | 0.70 | 131.6 | 170.6 | 0.77 |
| tpd, output falling | ps | 159.8 | 209.9 | 0.76 | 219.5 | 304.6 | 0.72 | 128.9 | 170.0 | 0.76 |
| output transition rise 10-90 % | ps | 203.5 | 249.1 | 0.82 | 254.1 | 327.2 | 0.78 | 176.7 | 220.6 | 0.80 |
| output transition fall 90-10 % | ps | 117.9 | 165.6 | 0.71 | 168.9 | 250.4 | 0.67 | 92.8 | 128.7 | 0.72 |
| energy per transition (from VPWR, load included) | fJ | 410.86 | 354.70 | 1.16 | 326.92 | 280.98 | 1.16 | 479.71 | 414.75 | 1.16 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 151.66 | 95.50 | 1.59 | 122.12 | 76.18 | 1.60 | 175.51 | 110.55 | 1.59 |
| leakage (mean of input low / high) | nA | 2.675 | 0.01533 | 174.56 | 18.52 | 0.01466 | 1263.20 | 0.4863 | 0.05065 | 9.60 |
| delay (mean of rise, fall) | ps | 159.5 | 209.8 | 0.76 | 216.2 | 303.9 | 0.71 | 130.3 | 170.3 | 0.76 |
| FO4 delay (self-loaded, fan-out 4) | ps | 124.9 | 136.5 | 0.92 | 169.2 | 198.9 | 0.85 | 102.1 | 109.5 | 0.93 |
| FO4 energy per transition | fJ | 277.01 | 143.58 | 1.93 | 219.47 | 113.26 | 1.94 | 325.15 | 168.51 | 1.93 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 53.9 | 270.5 |
| Qcrit | low (to VPWR) | 65.2 | 475.8 |
| Qcrit at the fourth output | high (to VGND) | > 960 | 457.0 |
| Qcrit at the fourth output | low (to VPWR) | > 960 | 623.0 |

Restoring current with the output held at VDD/2: 1727 uA (high) / 3368 uA (low); the error devices carry 10 % / 10 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_16_tt.png`.
