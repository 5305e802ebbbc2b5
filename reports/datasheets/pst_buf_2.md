# pst_buf_2

pst buf, drive 2, A -> X. Reference: `sky130_fd_sc_hd__buf_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:08 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 5.00 | 6.50 | 32.53 | 5.00 | 6.50 |
| input capacitance | fF | 6.27 | 1.87 | 3.34 | 6.20 | 1.83 | 3.39 |
| tpd, output rising | ps | 141.9 | 163.7 | 0.87 | 196.9 | 238.3 | 0.83 |
| tpd, output falling | ps | 144.0 | 170.5 | 0.84 | 202.6 | 247.6 | 0.82 |
| output transition rise 10-90 % | ps | 167.7 | 197.0 | 0.85 | 212.4 | 266.1 | 0.80 |
| output transition fall 90-10 % | ps | 94.6 | 102.3 | 0.92 | 140.7 | 150.2 | 0.94 |
| energy per transition (from VPWR, load included) | fJ | 67.51 | 46.91 | 1.44 | 54.19 | 37.29 | 1.45 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 35.11 | 14.51 | 2.42 | 28.59 | 11.69 | 2.45 |
| leakage (mean of input low / high) | nA | 0.4968 | 0.002347 | 211.65 | 3.387 | 0.005803 | 583.72 |
| delay (mean of rise, fall) | ps | 142.9 | 167.1 | 0.86 | 199.7 | 243.0 | 0.82 |
| FO4 delay (self-loaded, fan-out 4) | ps | 152.1 | 123.8 | 1.23 | 210.4 | 181.4 | 1.16 |
| FO4 energy per transition | fJ | 75.80 | 26.28 | 2.88 | 60.38 | 20.74 | 2.91 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 13.7 (+45 %) | 25.3 (+39 %) | 37.3 (+32 %) | 48.9 (+29 %) |
| Qcrit | low (to VPWR) | 15.7 (+34 %) | 36.4 (+27 %) | 60.1 (+24 %) | 83.6 (+23 %) |
| Qcrit at the fourth output | high (to VGND) | > 300 | 60.2 | 66.9 | 77.2 |
| Qcrit at the fourth output | low (to VPWR) | 85.7 | 72.2 | 90.1 | 111.2 |

Restoring current with the output held at VDD/2: 285 uA (high) / 568 uA (low); the error devices carry 21 % / 22 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_2_tt.png`.
