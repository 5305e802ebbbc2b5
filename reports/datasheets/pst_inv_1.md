# pst_inv_1

pst inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 10 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 4.46 | 2.61 | 1.71 | 4.40 | 2.56 | 1.72 | 4.52 | 2.65 | 1.71 |
| tpd, output rising | ps | 91.2 | 117.7 | 0.77 | 113.3 | 157.1 | 0.72 | 81.7 | 105.7 | 0.77 |
| tpd, output falling | ps | 53.2 | 59.5 | 0.89 | 80.4 | 84.0 | 0.96 | 39.4 | 44.9 | 0.88 |
| output transition rise 10-90 % | ps | 147.2 | 195.1 | 0.75 | 185.5 | 264.1 | 0.70 | 130.1 | 175.6 | 0.74 |
| output transition fall 90-10 % | ps | 69.2 | 79.1 | 0.88 | 109.1 | 119.5 | 0.91 | 51.1 | 58.7 | 0.87 |
| energy per transition (from VPWR, load included) | fJ | 26.65 | 19.99 | 1.33 | 21.47 | 15.97 | 1.34 | 30.73 | 23.19 | 1.32 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 10.45 | 3.79 | 2.76 | 8.67 | 3.17 | 2.74 | 11.72 | 4.18 | 2.80 |
| leakage (mean of input low / high) | nA | 0.1842 | 0.0008109 | 227.21 | 1.295 | 0.003242 | 399.47 | 0.03394 | 0.002536 | 13.38 |
| delay (mean of rise, fall) | ps | 72.2 | 88.6 | 0.82 | 96.8 | 120.5 | 0.80 | 60.6 | 75.3 | 0.80 |
| FO4 delay (self-loaded, fan-out 4) | ps | 95.3 | 85.0 | 1.12 | 125.3 | 112.3 | 1.12 | 82.0 | 75.2 | 1.09 |
| FO4 energy per transition | fJ | 39.37 | 20.66 | 1.91 | 31.14 | 16.24 | 1.92 | 46.13 | 24.27 | 1.90 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_1`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 9.8 (+107 %) | 17.1 (+88 %) | 24.9 (+76 %) | 32.3 (+70 %) |
| Qcrit | low (to VPWR) | 11.7 (+93 %) | 25.6 (+73 %) | 41.5 (+65 %) | 57.1 (+61 %) |
| Qcrit at the fourth output | high (to VGND) | 26.3 (+155 %) | 30.8 (+118 %) | 37.7 (+96 %) | 44.9 (+85 %) |
| Qcrit at the fourth output | low (to VPWR) | 32.7 (+171 %) | 41.4 (+112 %) | 55.0 (+87 %) | 69.7 (+77 %) |

Restoring current with the output held at VDD/2: 175 uA (high) / 371 uA (low); the error devices carry 33 % / 41 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_1_tt.png`.
