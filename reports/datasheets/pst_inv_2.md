# pst_inv_2

pst inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 3.75 | 4.00 | 15.01 | 3.75 | 4.00 | 15.01 | 3.75 | 4.00 |
| input capacitance | fF | 8.69 | 5.00 | 1.74 | 8.59 | 4.90 | 1.75 | 8.78 | 5.07 | 1.73 |
| tpd, output rising | ps | 91.5 | 114.8 | 0.80 | 113.3 | 152.3 | 0.74 | 82.6 | 103.5 | 0.80 |
| tpd, output falling | ps | 55.2 | 58.3 | 0.95 | 81.5 | 81.7 | 1.00 | 41.6 | 44.3 | 0.94 |
| output transition rise 10-90 % | ps | 148.9 | 190.1 | 0.78 | 188.0 | 255.5 | 0.74 | 132.2 | 171.9 | 0.77 |
| output transition fall 90-10 % | ps | 71.4 | 76.9 | 0.93 | 111.1 | 115.3 | 0.96 | 53.4 | 57.7 | 0.93 |
| energy per transition (from VPWR, load included) | fJ | 44.19 | 38.35 | 1.15 | 35.46 | 30.55 | 1.16 | 51.19 | 44.62 | 1.15 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 11.79 | 5.95 | 1.98 | 9.86 | 4.95 | 1.99 | 13.17 | 6.60 | 2.00 |
| leakage (mean of input low / high) | nA | 0.3126 | 0.001621 | 192.79 | 2.091 | 0.004263 | 490.50 | 0.06132 | 0.005073 | 12.09 |
| delay (mean of rise, fall) | ps | 73.4 | 86.5 | 0.85 | 97.4 | 117.0 | 0.83 | 62.1 | 73.9 | 0.84 |
| FO4 delay (self-loaded, fan-out 4) | ps | 98.1 | 80.3 | 1.22 | 128.0 | 104.9 | 1.22 | 85.2 | 71.9 | 1.19 |
| FO4 energy per transition | fJ | 68.12 | 38.28 | 1.78 | 53.82 | 29.98 | 1.80 | 80.01 | 45.12 | 1.77 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 15.5 (+64 %) | 27.8 (+52 %) | 40.8 (+45 %) | 53.2 (+41 %) |
| Qcrit | low (to VPWR) | 18.5 (+57 %) | 42.0 (+47 %) | 68.0 (+41 %) | 93.8 (+38 %) |
| Qcrit at the fourth output | high (to VGND) | 39.7 (+87 %) | 48.2 (+69 %) | 60.5 (+56 %) | 72.8 (+49 %) |
| Qcrit at the fourth output | low (to VPWR) | 47.3 (+93 %) | 63.4 (+65 %) | 86.9 (+52 %) | 111.5 (+47 %) |

Restoring current with the output held at VDD/2: 299 uA (high) / 610 uA (low); the error devices carry 20 % / 24 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_2_tt.png`.
