# classic_inv_2

classic inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 |
| input capacitance | fF | 4.47 | 5.00 | 0.89 | 4.40 | 4.90 | 0.90 | 4.53 | 5.07 | 0.89 |
| tpd, output rising | ps | 96.2 | 114.8 | 0.84 | 118.8 | 152.3 | 0.78 | 87.7 | 103.5 | 0.85 |
| tpd, output falling | ps | 59.7 | 58.3 | 1.02 | 86.9 | 81.7 | 1.06 | 45.5 | 44.3 | 1.03 |
| output transition rise 10-90 % | ps | 170.3 | 190.1 | 0.90 | 214.4 | 255.5 | 0.84 | 152.5 | 171.9 | 0.89 |
| output transition fall 90-10 % | ps | 83.9 | 76.9 | 1.09 | 129.1 | 115.3 | 1.12 | 63.0 | 57.7 | 1.09 |
| energy per transition (from VPWR, load included) | fJ | 38.48 | 38.35 | 1.00 | 30.73 | 30.55 | 1.01 | 44.72 | 44.62 | 1.00 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 6.08 | 5.95 | 1.02 | 5.13 | 4.95 | 1.04 | 6.70 | 6.60 | 1.02 |
| leakage (mean of input low / high) | nA | 0.2567 | 0.001621 | 158.33 | 1.596 | 0.004263 | 374.29 | 0.05476 | 0.005073 | 10.79 |
| delay (mean of rise, fall) | ps | 78.0 | 86.5 | 0.90 | 102.9 | 117.0 | 0.88 | 66.6 | 73.9 | 0.90 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.4 | 80.3 | 0.85 | 87.1 | 104.9 | 0.83 | 60.2 | 71.9 | 0.84 |
| FO4 energy per transition | fJ | 34.93 | 38.27 | 0.91 | 27.59 | 29.98 | 0.92 | 41.04 | 45.12 | 0.91 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 9.4 | 18.2 | 28.2 | 37.9 |
| Qcrit | low (to VPWR) | 11.8 | 28.6 | 48.4 | 67.9 |
| Qcrit at the fourth output | high (to VGND) | 21.2 | 28.6 | 38.8 | 48.8 |
| Qcrit at the fourth output | low (to VPWR) | 24.5 | 38.5 | 57.3 | 76.0 |

Restoring current with the output held at VDD/2: 238 uA (high) / 461 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_2_tt.png`.
