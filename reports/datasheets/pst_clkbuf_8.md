# pst_clkbuf_8

pst clkbuf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:18 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 37.54 | 13.76 | 2.73 | 37.54 | 13.76 | 2.73 | 37.54 | 13.76 | 2.73 |
| input capacitance | fF | 10.35 | 4.28 | 2.42 | 10.19 | 4.19 | 2.43 | 10.49 | 4.33 | 2.42 |
| tpd, output rising | ps | 154.0 | 203.2 | 0.76 | 209.9 | 295.8 | 0.71 | 125.5 | 163.9 | 0.77 |
| tpd, output falling | ps | 153.5 | 203.8 | 0.75 | 214.1 | 297.8 | 0.72 | 122.3 | 164.3 | 0.74 |
| output transition rise 10-90 % | ps | 193.1 | 233.2 | 0.83 | 243.5 | 309.4 | 0.79 | 166.5 | 206.4 | 0.81 |
| output transition fall 90-10 % | ps | 109.8 | 150.1 | 0.73 | 161.6 | 232.7 | 0.69 | 84.1 | 113.9 | 0.74 |
| energy per transition (from VPWR, load included) | fJ | 211.54 | 177.54 | 1.19 | 168.50 | 140.65 | 1.20 | 246.34 | 207.53 | 1.19 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 81.94 | 47.94 | 1.71 | 66.10 | 38.25 | 1.73 | 94.24 | 55.43 | 1.70 |
| leakage (mean of input low / high) | nA | 1.362 | 0.007658 | 177.83 | 9.486 | 0.007329 | 1294.33 | 0.2458 | 0.02532 | 9.71 |
| delay (mean of rise, fall) | ps | 153.8 | 203.5 | 0.76 | 212.0 | 296.8 | 0.71 | 123.9 | 164.1 | 0.75 |
| FO4 delay (self-loaded, fan-out 4) | ps | 123.1 | 134.0 | 0.92 | 169.5 | 196.6 | 0.86 | 99.3 | 106.9 | 0.93 |
| FO4 energy per transition | fJ | 148.28 | 73.14 | 2.03 | 117.63 | 57.74 | 2.04 | 173.37 | 85.69 | 2.02 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 30.8 (-9 %) | 66.5 (+0 %) | 105.2 (+2 %) | 142.1 (+2 %) |
| Qcrit | low (to VPWR) | 38.4 (-8 %) | 104.0 (-2 %) | 181.3 (-0 %) | 257.5 (+0 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 258.7 | 199.5 | 229.4 |
| Qcrit at the fourth output | low (to VPWR) | 582.1 | 197.2 | 256.9 | 327.2 |

Restoring current with the output held at VDD/2: 907 uA (high) / 1802 uA (low); the error devices carry 11 % / 11 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_8_tt.png`.
