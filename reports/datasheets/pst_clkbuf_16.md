# pst_clkbuf_16

pst clkbuf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 160 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:10 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 65.06 | 25.02 | 2.60 | 65.06 | 25.02 | 2.60 |
| input capacitance | fF | 16.16 | 8.23 | 1.96 | 15.98 | 8.06 | 1.98 |
| tpd, output rising | ps | 173.6 | 209.8 | 0.83 | 242.5 | 303.1 | 0.80 |
| tpd, output falling | ps | 181.3 | 209.9 | 0.86 | 253.5 | 304.6 | 0.83 |
| output transition rise 10-90 % | ps | 187.9 | 249.1 | 0.75 | 238.1 | 327.2 | 0.73 |
| output transition fall 90-10 % | ps | 126.5 | 165.6 | 0.76 | 189.7 | 250.4 | 0.76 |
| energy per transition (from VPWR, load included) | fJ | 408.55 | 354.70 | 1.15 | 324.50 | 280.98 | 1.15 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 149.35 | 95.50 | 1.56 | 119.70 | 76.18 | 1.57 |
| leakage (mean of input low / high) | nA | 2.898 | 0.01533 | 189.12 | 18.88 | 0.01466 | 1287.55 |
| delay (mean of rise, fall) | ps | 177.5 | 209.8 | 0.85 | 248.0 | 303.9 | 0.82 |
| FO4 delay (self-loaded, fan-out 4) | ps | 138.4 | 136.5 | 1.01 | 194.1 | 198.9 | 0.98 |
| FO4 energy per transition | fJ | 252.26 | 143.58 | 1.76 | 199.69 | 113.26 | 1.76 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (the library has no classic inverter of drive 16).

| figure | node struck | rise 2 ps | rise 30 ps |
|---|---|---|---|
| Qcrit | high (to VGND) | 54.6 | 304.3 |
| Qcrit | low (to VPWR) | 64.7 | 461.8 |
| Qcrit at the fourth output | high (to VGND) | > 1152 | 537.2 |
| Qcrit at the fourth output | low (to VPWR) | > 1152 | 644.1 |

Restoring current with the output held at VDD/2: 1922 uA (high) / 3175 uA (low); the error devices carry 10 % / 12 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_16_tt.png`.
