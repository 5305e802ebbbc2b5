# st_inv_8

st inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:07 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 11.26 | 2.89 | 32.53 | 11.26 | 2.89 |
| input capacitance | fF | 25.95 | 20.51 | 1.27 | 25.54 | 20.11 | 1.27 |
| tpd, output rising | ps | 99.7 | 122.8 | 0.81 | 121.6 | 162.3 | 0.75 |
| tpd, output falling | ps | 59.3 | 62.0 | 0.96 | 86.6 | 86.4 | 1.00 |
| output transition rise 10-90 % | ps | 200.8 | 207.4 | 0.97 | 246.8 | 275.4 | 0.90 |
| output transition fall 90-10 % | ps | 101.6 | 87.1 | 1.17 | 149.3 | 127.7 | 1.17 |
| energy per transition (from VPWR, load included) | fJ | 168.14 | 155.47 | 1.08 | 134.62 | 123.81 | 1.09 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 38.54 | 25.87 | 1.49 | 32.22 | 21.41 | 1.50 |
| leakage (mean of input low / high) | nA | 1.25 | 0.006492 | 192.61 | 8.361 | 0.01704 | 490.61 |
| delay (mean of rise, fall) | ps | 79.5 | 92.4 | 0.86 | 104.1 | 124.4 | 0.84 |
| FO4 delay (self-loaded, fan-out 4) | ps | 90.8 | 86.4 | 1.05 | 114.1 | 111.6 | 1.02 |
| FO4 energy per transition | fJ | 206.37 | 158.37 | 1.30 | 162.66 | 124.04 | 1.31 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 44.8 (+33 %) | 81.2 (+22 %) | 118.7 (+15 %) | 154.4 (+10 %) |
| Qcrit | low (to VPWR) | 53.0 (+27 %) | 121.0 (+14 %) | 196.0 (+8 %) | 269.8 (+5 %) |
| Qcrit at the fourth output | high (to VGND) | 135.1 (+79 %) | 153.8 (+48 %) | 190.7 (+35 %) | 228.2 (+28 %) |
| Qcrit at the fourth output | low (to VPWR) | 167.3 (+89 %) | 201.3 (+41 %) | 267.5 (+25 %) | 337.2 (+18 %) |

Restoring current with the output held at VDD/2: 891 uA (high) / 1779 uA (low); the error devices carry 3 % / 4 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_8_tt.png`.
