# classic_inv_8

classic inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 11.26 | 1.33 | 15.01 | 11.26 | 1.33 | 15.01 | 11.26 | 1.33 |
| input capacitance | fF | 17.46 | 20.51 | 0.85 | 17.18 | 20.11 | 0.85 | 17.69 | 20.80 | 0.85 |
| tpd, output rising | ps | 98.3 | 122.8 | 0.80 | 120.3 | 162.3 | 0.74 | 90.0 | 110.1 | 0.82 |
| tpd, output falling | ps | 59.9 | 62.0 | 0.97 | 86.4 | 86.4 | 1.00 | 46.0 | 47.5 | 0.97 |
| output transition rise 10-90 % | ps | 179.3 | 207.4 | 0.86 | 221.8 | 275.4 | 0.81 | 161.6 | 186.5 | 0.87 |
| output transition fall 90-10 % | ps | 87.8 | 87.1 | 1.01 | 131.7 | 127.7 | 1.03 | 67.5 | 66.6 | 1.01 |
| energy per transition (from VPWR, load included) | fJ | 149.33 | 155.47 | 0.96 | 118.98 | 123.81 | 0.96 | 174.10 | 181.00 | 0.96 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 19.73 | 25.87 | 0.76 | 16.58 | 21.41 | 0.77 | 22.00 | 28.90 | 0.76 |
| leakage (mean of input low / high) | nA | 1.027 | 0.006492 | 158.18 | 6.374 | 0.01704 | 374.03 | 0.219 | 0.02028 | 10.80 |
| delay (mean of rise, fall) | ps | 79.1 | 92.4 | 0.86 | 103.3 | 124.4 | 0.83 | 68.0 | 78.8 | 0.86 |
| FO4 delay (self-loaded, fan-out 4) | ps | 68.1 | 86.4 | 0.79 | 85.1 | 111.6 | 0.76 | 60.6 | 77.8 | 0.78 |
| FO4 energy per transition | fJ | 132.31 | 158.37 | 0.84 | 104.15 | 124.04 | 0.84 | 156.08 | 186.73 | 0.84 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against nothing (this is the unhardened reference).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 33.7 | 66.5 | 103.4 | 139.7 |
| Qcrit | low (to VPWR) | 41.9 | 106.3 | 181.9 | 256.3 |
| Qcrit at the fourth output | high (to VGND) | 75.6 | 103.7 | 141.2 | 178.7 |
| Qcrit at the fourth output | low (to VPWR) | 88.5 | 142.4 | 213.9 | 286.5 |

Restoring current with the output held at VDD/2: 894 uA (high) / 1772 uA (low). Switching time over charge and rise constant: `reports/set/fig5_classic_inv_8_tt.png`.
