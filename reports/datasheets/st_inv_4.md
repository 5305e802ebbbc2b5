# st_inv_4

st inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j3 -f flow/timing.mk datasheets` on commit f49e752 with uncommitted changes, cores 4-6 of 8 (x86_64, AMD EPYC), 2026-12-17 23:38 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 23:37 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 |
| input capacitance | fF | 13.13 | 10.29 | 1.28 | 12.92 | 10.09 | 1.28 | 13.30 | 10.44 | 1.27 |
| tpd, output rising | ps | 98.0 | 122.4 | 0.80 | 120.3 | 161.7 | 0.74 | 88.9 | 109.7 | 0.81 |
| tpd, output falling | ps | 57.8 | 62.0 | 0.93 | 85.7 | 86.2 | 0.99 | 43.6 | 47.5 | 0.92 |
| output transition rise 10-90 % | ps | 190.3 | 205.8 | 0.92 | 237.3 | 273.3 | 0.87 | 170.2 | 185.3 | 0.92 |
| output transition fall 90-10 % | ps | 95.0 | 87.1 | 1.09 | 143.6 | 126.8 | 1.13 | 72.5 | 67.0 | 1.08 |
| energy per transition (from VPWR, load included) | fJ | 86.21 | 77.34 | 1.11 | 69.06 | 61.59 | 1.12 | 100.01 | 90.04 | 1.11 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 21.41 | 12.54 | 1.71 | 17.86 | 10.39 | 1.72 | 23.96 | 13.99 | 1.71 |
| leakage (mean of input low / high) | nA | 0.6252 | 0.003228 | 193.70 | 4.182 | 0.008525 | 490.50 | 0.1226 | 0.01014 | 12.10 |
| delay (mean of rise, fall) | ps | 77.9 | 92.2 | 0.84 | 103.0 | 124.0 | 0.83 | 66.2 | 78.6 | 0.84 |
| FO4 delay (self-loaded, fan-out 4) | ps | 88.4 | 86.6 | 1.02 | 112.7 | 112.2 | 1.00 | 78.0 | 77.8 | 1.00 |
| FO4 energy per transition | fJ | 106.34 | 79.09 | 1.34 | 83.89 | 61.94 | 1.35 | 125.07 | 93.25 | 1.34 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 25.0 (+44 %) | 43.5 (+27 %) | 63.4 (+19 %) | 82.5 (+14 %) |
| Qcrit | low (to VPWR) | 29.4 (+37 %) | 64.3 (+18 %) | 103.3 (+11 %) | 141.9 (+9 %) |
| Qcrit at the fourth output | high (to VGND) | 71.8 (+87 %) | 82.3 (+55 %) | 101.1 (+39 %) | 121.0 (+31 %) |
| Qcrit at the fourth output | low (to VPWR) | 86.4 (+93 %) | 106.9 (+48 %) | 141.5 (+30 %) | 178.4 (+23 %) |

Restoring current with the output held at VDD/2: 473 uA (high) / 933 uA (low); the error devices carry 2 % / 5 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_4_tt.png`.
