# pst_buf_16

pst buf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__buf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 160 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:09 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 65.06 | 27.53 | 2.36 | 65.06 | 27.53 | 2.36 |
| input capacitance | fF | 17.08 | 14.22 | 1.20 | 16.87 | 13.91 | 1.21 |
| tpd, output rising | ps | 165.9 | 172.5 | 0.96 | 225.3 | 235.4 | 0.96 |
| tpd, output falling | ps | 175.8 | 167.8 | 1.05 | 241.0 | 231.2 | 1.04 |
| output transition rise 10-90 % | ps | 187.2 | 238.4 | 0.79 | 235.2 | 309.5 | 0.76 |
| output transition fall 90-10 % | ps | 112.3 | 133.3 | 0.84 | 161.0 | 180.1 | 0.89 |
| energy per transition (from VPWR, load included) | fJ | 418.52 | 375.72 | 1.11 | 332.58 | 298.34 | 1.11 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 159.32 | 116.52 | 1.37 | 127.78 | 93.54 | 1.37 |
| leakage (mean of input low / high) | nA | 2.902 | 0.01779 | 163.17 | 18.92 | 0.04684 | 403.83 |
| delay (mean of rise, fall) | ps | 170.9 | 170.2 | 1.00 | 233.2 | 233.3 | 1.00 |
| FO4 delay (self-loaded, fan-out 4) | ps | 135.1 | 120.1 | 1.13 | 185.3 | 164.6 | 1.13 |
| FO4 energy per transition | fJ | 268.28 | 205.14 | 1.31 | 212.36 | 161.91 | 1.31 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 56.8 | 305.4 |
| Qcrit | low (to VPWR) | 71.4 | 559.7 |
| Qcrit at the fourth output | high (to VGND) | > 1152 | 563.1 |
| Qcrit at the fourth output | low (to VPWR) | > 1152 | 761.1 |

Restoring current with the output held at VDD/2: 1922 uA (high) / 3895 uA (low); the error devices carry 10 % / 11 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_16_tt.png`.
