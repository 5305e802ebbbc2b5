# pst_inv_4

pst inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 |
| input capacitance | fF | 13.19 | 10.29 | 1.28 | 12.99 | 10.09 | 1.29 | 13.37 | 10.44 | 1.28 |
| tpd, output rising | ps | 94.3 | 122.4 | 0.77 | 116.2 | 161.7 | 0.72 | 85.2 | 109.7 | 0.78 |
| tpd, output falling | ps | 56.2 | 62.0 | 0.91 | 82.9 | 86.2 | 0.96 | 42.5 | 47.5 | 0.90 |
| output transition rise 10-90 % | ps | 159.1 | 205.8 | 0.77 | 198.9 | 273.3 | 0.73 | 141.6 | 185.3 | 0.76 |
| output transition fall 90-10 % | ps | 76.4 | 87.1 | 0.88 | 117.1 | 126.8 | 0.92 | 57.8 | 67.0 | 0.86 |
| energy per transition (from VPWR, load included) | fJ | 89.67 | 77.34 | 1.16 | 71.78 | 61.59 | 1.17 | 103.91 | 90.04 | 1.15 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 24.87 | 12.54 | 1.98 | 20.58 | 10.39 | 1.98 | 27.86 | 13.99 | 1.99 |
| leakage (mean of input low / high) | nA | 0.6252 | 0.003228 | 193.70 | 4.182 | 0.008525 | 490.50 | 0.1226 | 0.01014 | 12.10 |
| delay (mean of rise, fall) | ps | 75.2 | 92.2 | 0.82 | 99.6 | 124.0 | 0.80 | 63.8 | 78.6 | 0.81 |
| FO4 delay (self-loaded, fan-out 4) | ps | 84.1 | 86.6 | 0.97 | 108.3 | 112.2 | 0.97 | 73.6 | 77.8 | 0.95 |
| FO4 energy per transition | fJ | 110.21 | 79.09 | 1.39 | 86.94 | 61.94 | 1.40 | 129.46 | 93.25 | 1.39 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 27.1 (+55 %) | 50.2 (+47 %) | 74.9 (+40 %) | 98.6 (+37 %) |
| Qcrit | low (to VPWR) | 32.7 (+52 %) | 76.3 (+40 %) | 125.8 (+36 %) | 175.0 (+34 %) |
| Qcrit at the fourth output | high (to VGND) | 70.6 (+84 %) | 87.0 (+64 %) | 111.0 (+52 %) | 135.1 (+46 %) |
| Qcrit at the fourth output | low (to VPWR) | 84.7 (+89 %) | 115.1 (+59 %) | 160.3 (+47 %) | 207.1 (+42 %) |

Restoring current with the output held at VDD/2: 573 uA (high) / 1172 uA (low); the error devices carry 21 % / 24 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_4_tt.png`.
