# pst_inv_8

pst inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 35.03 | 11.26 | 3.11 | 35.03 | 11.26 | 3.11 | 35.03 | 11.26 | 3.11 |
| input capacitance | fF | 28.48 | 20.51 | 1.39 | 28.08 | 20.11 | 1.40 | 28.84 | 20.80 | 1.39 |
| tpd, output rising | ps | 98.2 | 122.8 | 0.80 | 119.9 | 162.3 | 0.74 | 89.2 | 110.1 | 0.81 |
| tpd, output falling | ps | 61.4 | 62.0 | 0.99 | 88.1 | 86.4 | 1.02 | 47.5 | 47.5 | 1.00 |
| output transition rise 10-90 % | ps | 165.2 | 207.4 | 0.80 | 204.5 | 275.4 | 0.74 | 147.9 | 186.5 | 0.79 |
| output transition fall 90-10 % | ps | 87.0 | 87.1 | 1.00 | 127.3 | 127.7 | 1.00 | 68.4 | 66.6 | 1.03 |
| energy per transition (from VPWR, load included) | fJ | 176.63 | 155.47 | 1.14 | 141.35 | 123.81 | 1.14 | 204.92 | 181.00 | 1.13 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 47.03 | 25.87 | 1.82 | 38.95 | 21.41 | 1.82 | 52.82 | 28.90 | 1.83 |
| leakage (mean of input low / high) | nA | 1.25 | 0.006492 | 192.61 | 8.361 | 0.01704 | 490.62 | 0.2453 | 0.02028 | 12.10 |
| delay (mean of rise, fall) | ps | 79.8 | 92.4 | 0.86 | 104.0 | 124.4 | 0.84 | 68.4 | 78.8 | 0.87 |
| FO4 delay (self-loaded, fan-out 4) | ps | 92.7 | 86.4 | 1.07 | 118.1 | 111.6 | 1.06 | 81.9 | 77.8 | 1.05 |
| FO4 energy per transition | fJ | 231.33 | 158.37 | 1.46 | 182.40 | 124.04 | 1.47 | 271.99 | 186.73 | 1.46 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 48.9 (+45 %) | 96.4 (+45 %) | 143.3 (+39 %) | 188.4 (+35 %) |
| Qcrit | low (to VPWR) | 54.8 (+31 %) | 135.1 (+27 %) | 221.8 (+22 %) | 307.9 (+20 %) |
| Qcrit at the fourth output | high (to VGND) | 147.9 (+96 %) | 172.6 (+66 %) | 217.7 (+54 %) | 263.4 (+47 %) |
| Qcrit at the fourth output | low (to VPWR) | 175.5 (+98 %) | 221.8 (+56 %) | 299.1 (+40 %) | 379.4 (+32 %) |

Restoring current with the output held at VDD/2: 1089 uA (high) / 2056 uA (low); the error devices carry 19 % / 17 %. Switching time over charge and rise constant: `reports/set/fig5_pst_inv_8_tt.png`.
