# pst_buf_2

pst buf, drive 2, A -> X. Reference: `sky130_fd_sc_hd__buf_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 20 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 20.02 | 5.00 | 4.00 | 20.02 | 5.00 | 4.00 | 20.02 | 5.00 | 4.00 |
| input capacitance | fF | 5.03 | 1.87 | 2.69 | 4.96 | 1.83 | 2.71 | 5.09 | 1.91 | 2.67 |
| tpd, output rising | ps | 142.2 | 163.7 | 0.87 | 196.4 | 238.3 | 0.82 | 113.9 | 134.8 | 0.85 |
| tpd, output falling | ps | 141.4 | 170.5 | 0.83 | 199.3 | 247.6 | 0.80 | 111.2 | 127.7 | 0.87 |
| output transition rise 10-90 % | ps | 177.5 | 197.0 | 0.90 | 227.5 | 266.1 | 0.86 | 150.9 | 176.4 | 0.86 |
| output transition fall 90-10 % | ps | 92.5 | 102.3 | 0.90 | 138.9 | 150.2 | 0.92 | 69.6 | 76.8 | 0.91 |
| energy per transition (from VPWR, load included) | fJ | 64.29 | 46.91 | 1.37 | 51.58 | 37.29 | 1.38 | 74.31 | 54.67 | 1.36 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 31.89 | 14.51 | 2.20 | 25.98 | 11.69 | 2.22 | 36.29 | 16.64 | 2.18 |
| leakage (mean of input low / high) | nA | 0.416 | 0.002347 | 177.21 | 3.001 | 0.005803 | 517.14 | 0.0719 | 0.006948 | 10.35 |
| delay (mean of rise, fall) | ps | 141.8 | 167.1 | 0.85 | 197.8 | 243.0 | 0.81 | 112.6 | 131.3 | 0.86 |
| FO4 delay (self-loaded, fan-out 4) | ps | 139.6 | 123.8 | 1.13 | 193.1 | 181.4 | 1.06 | 112.1 | 95.1 | 1.18 |
| FO4 energy per transition | fJ | 64.53 | 26.28 | 2.46 | 51.41 | 20.74 | 2.48 | 75.06 | 30.79 | 2.44 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_2` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 13.1 (+39 %) | 23.8 (+31 %) | 35.2 (+25 %) | 46.2 (+22 %) |
| Qcrit | low (to VPWR) | 16.2 (+37 %) | 37.6 (+31 %) | 62.5 (+29 %) | 86.9 (+28 %) |
| Qcrit at the fourth output | high (to VGND) | > 300 | 54.9 | 61.1 | 70.5 |
| Qcrit at the fourth output | low (to VPWR) | 130.5 | 66.9 | 86.0 | 108.0 |

Restoring current with the output held at VDD/2: 265 uA (high) / 579 uA (low); the error devices carry 20 % / 23 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_2_tt.png`.
