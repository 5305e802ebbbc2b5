# st_inv_4

st inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 | 17.52 | 6.26 | 2.80 |
| input capacitance | fF | 13.05 | 10.29 | 1.27 | 12.84 | 10.09 | 1.27 | 13.22 | 10.44 | 1.27 |
| tpd, output rising | ps | 99.1 | 122.4 | 0.81 | 121.4 | 161.7 | 0.75 | 90.1 | 109.7 | 0.82 |
| tpd, output falling | ps | 59.1 | 62.0 | 0.95 | 86.8 | 86.2 | 1.01 | 45.0 | 47.5 | 0.95 |
| output transition rise 10-90 % | ps | 189.6 | 205.8 | 0.92 | 236.3 | 273.3 | 0.86 | 169.6 | 185.3 | 0.92 |
| output transition fall 90-10 % | ps | 93.5 | 87.1 | 1.07 | 142.1 | 126.8 | 1.12 | 71.2 | 67.0 | 1.06 |
| energy per transition (from VPWR, load included) | fJ | 85.59 | 77.34 | 1.11 | 68.57 | 61.59 | 1.11 | 99.27 | 90.04 | 1.10 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 20.79 | 12.54 | 1.66 | 17.37 | 10.39 | 1.67 | 23.22 | 13.99 | 1.66 |
| leakage (mean of input low / high) | nA | 0.6252 | 0.003228 | 193.70 | 4.182 | 0.008525 | 490.50 | 0.1226 | 0.01014 | 12.10 |
| delay (mean of rise, fall) | ps | 79.1 | 92.2 | 0.86 | 104.1 | 124.0 | 0.84 | 67.5 | 78.6 | 0.86 |
| FO4 delay (self-loaded, fan-out 4) | ps | 88.1 | 86.6 | 1.02 | 112.3 | 112.2 | 1.00 | 77.8 | 77.8 | 1.00 |
| FO4 energy per transition | fJ | 105.12 | 79.09 | 1.33 | 82.93 | 61.94 | 1.34 | 123.63 | 93.25 | 1.33 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 24.2 (+39 %) | 43.5 (+27 %) | 63.4 (+19 %) | 82.8 (+15 %) |
| Qcrit | low (to VPWR) | 28.3 (+31 %) | 64.9 (+19 %) | 104.7 (+13 %) | 143.7 (+10 %) |
| Qcrit at the fourth output | high (to VGND) | 74.7 (+95 %) | 82.3 (+55 %) | 101.1 (+39 %) | 121.0 (+31 %) |
| Qcrit at the fourth output | low (to VPWR) | 89.4 (+99 %) | 108.1 (+49 %) | 143.3 (+32 %) | 179.6 (+23 %) |

Restoring current with the output held at VDD/2: 473 uA (high) / 939 uA (low); the error devices carry 2 % / 5 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_4_tt.png`.
