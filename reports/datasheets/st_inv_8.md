# st_inv_8

st inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 80 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 27.53 | 11.26 | 2.44 | 27.53 | 11.26 | 2.44 | 27.53 | 11.26 | 2.44 |
| input capacitance | fF | 26.93 | 20.51 | 1.31 | 26.51 | 20.11 | 1.32 | 27.28 | 20.80 | 1.31 |
| tpd, output rising | ps | 107.7 | 122.8 | 0.88 | 129.6 | 162.3 | 0.80 | 98.7 | 110.1 | 0.90 |
| tpd, output falling | ps | 66.3 | 62.0 | 1.07 | 93.7 | 86.4 | 1.08 | 52.1 | 47.5 | 1.10 |
| output transition rise 10-90 % | ps | 204.8 | 207.4 | 0.99 | 250.4 | 275.4 | 0.91 | 184.8 | 186.5 | 0.99 |
| output transition fall 90-10 % | ps | 104.7 | 87.1 | 1.20 | 152.6 | 127.7 | 1.20 | 82.5 | 66.6 | 1.24 |
| energy per transition (from VPWR, load included) | fJ | 167.44 | 155.47 | 1.08 | 134.02 | 123.81 | 1.08 | 194.65 | 181.00 | 1.08 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 37.84 | 25.87 | 1.46 | 31.62 | 21.41 | 1.48 | 42.55 | 28.90 | 1.47 |
| leakage (mean of input low / high) | nA | 1.25 | 0.006492 | 192.61 | 8.36 | 0.01704 | 490.51 | 0.2453 | 0.02028 | 12.10 |
| delay (mean of rise, fall) | ps | 87.0 | 92.4 | 0.94 | 111.7 | 124.4 | 0.90 | 75.4 | 78.8 | 0.96 |
| FO4 delay (self-loaded, fan-out 4) | ps | 98.5 | 86.4 | 1.14 | 122.4 | 111.6 | 1.10 | 88.8 | 77.8 | 1.14 |
| FO4 energy per transition | fJ | 211.87 | 158.37 | 1.34 | 166.98 | 124.04 | 1.35 | 249.67 | 186.73 | 1.34 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_8`.

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 39.0 (+16 %) | 79.4 (+19 %) | 116.3 (+12 %) | 150.9 (+8 %) |
| Qcrit | low (to VPWR) | 43.7 (+4 %) | 112.8 (+6 %) | 182.5 (+0 %) | 250.5 (-2 %) |
| Qcrit at the fourth output | high (to VGND) | 139.2 (+84 %) | 154.4 (+49 %) | 188.4 (+33 %) | 224.1 (+25 %) |
| Qcrit at the fourth output | low (to VPWR) | 176.1 (+99 %) | 197.2 (+38 %) | 255.8 (+20 %) | 318.5 (+11 %) |

Restoring current with the output held at VDD/2: 852 uA (high) / 1628 uA (low); the error devices carry 1 % / 0 %. Switching time over charge and rise constant: `reports/set/fig5_st_inv_8_tt.png`.
