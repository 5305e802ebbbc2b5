# classic_inv_1

classic inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 10 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 |
| input capacitance | fF | 2.29 | 2.61 | 0.88 | 2.26 | 2.56 | 0.88 | 2.32 | 2.65 | 0.88 |
| tpd, output rising | ps | 93.9 | 117.7 | 0.80 | 116.4 | 157.1 | 0.74 | 85.4 | 105.7 | 0.81 |
| tpd, output falling | ps | 56.2 | 59.5 | 0.95 | 83.0 | 84.0 | 0.99 | 42.3 | 44.9 | 0.94 |
| output transition rise 10-90 % | ps | 166.9 | 195.1 | 0.86 | 210.7 | 264.1 | 0.80 | 149.4 | 175.6 | 0.85 |
| output transition fall 90-10 % | ps | 78.3 | 79.1 | 0.99 | 122.3 | 119.5 | 1.02 | 57.8 | 58.7 | 0.98 |
| energy per transition (from VPWR, load included) | fJ | 19.10 | 19.99 | 0.96 | 15.27 | 15.97 | 0.96 | 22.19 | 23.19 | 0.96 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 2.90 | 3.79 | 0.77 | 2.47 | 3.17 | 0.78 | 3.18 | 4.18 | 0.76 |
| leakage (mean of input low / high) | nA | 0.1284 | 0.0008109 | 158.29 | 0.7978 | 0.003242 | 246.10 | 0.02738 | 0.002536 | 10.80 |
| delay (mean of rise, fall) | ps | 75.1 | 88.6 | 0.85 | 99.7 | 120.5 | 0.83 | 63.9 | 75.3 | 0.85 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.0 | 85.0 | 0.80 | 86.7 | 112.3 | 0.77 | 59.8 | 75.2 | 0.79 |
| FO4 energy per transition | fJ | 17.72 | 20.66 | 0.86 | 14.00 | 16.24 | 0.86 | 20.81 | 24.27 | 0.86 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 4.7 | 9.1 | 14.1 | 19.0 |
| Qcrit | low (to VPWR) | 6.0 | 14.8 | 25.2 | 35.4 |
| Qcrit at the fourth output | high (to VGND) | 10.3 | 14.1 | 19.3 | 24.2 |
| Qcrit at the fourth output | low (to VPWR) | 12.1 | 19.6 | 29.4 | 39.3 |

Restoring current with the output held at VDD/2: 120 uA (high) / 241 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_1_tt.png`.
