# pst_buf_8

pst buf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__buf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:09 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 15.01 | 3.00 | 45.04 | 15.01 | 3.00 |
| input capacitance | fF | 9.57 | 7.18 | 1.33 | 9.46 | 7.03 | 1.35 |
| tpd, output rising | ps | 163.3 | 167.0 | 0.98 | 224.4 | 230.8 | 0.97 |
| tpd, output falling | ps | 178.1 | 163.6 | 1.09 | 246.2 | 228.5 | 1.08 |
| output transition rise 10-90 % | ps | 184.2 | 214.8 | 0.86 | 232.1 | 284.5 | 0.82 |
| output transition fall 90-10 % | ps | 114.0 | 111.0 | 1.03 | 163.8 | 157.7 | 1.04 |
| energy per transition (from VPWR, load included) | fJ | 211.92 | 187.90 | 1.13 | 168.66 | 149.21 | 1.13 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 82.32 | 58.30 | 1.41 | 66.26 | 46.81 | 1.42 |
| leakage (mean of input low / high) | nA | 1.451 | 0.008891 | 163.22 | 9.462 | 0.02454 | 385.64 |
| delay (mean of rise, fall) | ps | 170.7 | 165.3 | 1.03 | 235.3 | 229.6 | 1.02 |
| FO4 delay (self-loaded, fan-out 4) | ps | 139.6 | 117.9 | 1.18 | 193.3 | 163.7 | 1.18 |
| FO4 energy per transition | fJ | 143.52 | 102.81 | 1.40 | 113.91 | 81.18 | 1.40 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 33.1 (-2 %) | 74.1 (+11 %) | 118.7 (+15 %) | 160.3 (+15 %) |
| Qcrit | low (to VPWR) | 40.7 (-3 %) | 114.6 (+8 %) | 201.9 (+11 %) | 287.4 (+12 %) |
| Qcrit at the fourth output | high (to VGND) | > 1200 | > 1200 | 329.9 | 297.1 |
| Qcrit at the fourth output | low (to VPWR) | 1008.4 | 247.9 | 307.6 | 386.1 |

Restoring current with the output held at VDD/2: 998 uA (high) / 1989 uA (low); the error devices carry 11 % / 13 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_8_tt.png`.
