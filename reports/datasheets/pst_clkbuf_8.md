# pst_clkbuf_8

pst clkbuf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:09 to 19:10 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 13.76 | 3.27 | 45.04 | 13.76 | 3.27 |
| input capacitance | fF | 9.11 | 4.28 | 2.13 | 9.02 | 4.19 | 2.15 |
| tpd, output rising | ps | 172.0 | 203.2 | 0.85 | 242.8 | 295.8 | 0.82 |
| tpd, output falling | ps | 184.3 | 203.8 | 0.90 | 259.3 | 297.8 | 0.87 |
| output transition rise 10-90 % | ps | 185.0 | 233.2 | 0.79 | 235.1 | 309.4 | 0.76 |
| output transition fall 90-10 % | ps | 128.9 | 150.1 | 0.86 | 193.1 | 232.7 | 0.83 |
| energy per transition (from VPWR, load included) | fJ | 206.90 | 177.54 | 1.17 | 164.57 | 140.65 | 1.17 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 77.30 | 47.94 | 1.61 | 62.17 | 38.25 | 1.63 |
| leakage (mean of input low / high) | nA | 1.449 | 0.007658 | 189.22 | 9.443 | 0.007329 | 1288.34 |
| delay (mean of rise, fall) | ps | 178.1 | 203.5 | 0.88 | 251.1 | 296.8 | 0.85 |
| FO4 delay (self-loaded, fan-out 4) | ps | 143.9 | 134.0 | 1.07 | 203.5 | 196.6 | 1.03 |
| FO4 energy per transition | fJ | 135.50 | 73.14 | 1.85 | 107.55 | 57.74 | 1.86 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 32.5 (-3 %) | 72.9 (+10 %) | 117.5 (+14 %) | 159.7 (+14 %) |
| Qcrit | low (to VPWR) | 37.2 (-11 %) | 97.6 (-8 %) | 167.9 (-8 %) | 237.0 (-8 %) |
| Qcrit at the fourth output | high (to VGND) | > 1200 | > 1200 | 288.9 | 283.0 |
| Qcrit at the fourth output | low (to VPWR) | 902.9 | 222.1 | 265.4 | 326.4 |

Restoring current with the output held at VDD/2: 998 uA (high) / 1613 uA (low); the error devices carry 11 % / 13 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_8_tt.png`.
