# pst_clkbuf_4

pst clkbuf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:18 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 22.52 | 7.51 | 3.00 | 22.52 | 7.51 | 3.00 | 22.52 | 7.51 | 3.00 |
| input capacitance | fF | 5.80 | 2.23 | 2.60 | 5.70 | 2.18 | 2.61 | 5.88 | 2.25 | 2.61 |
| tpd, output rising | ps | 137.3 | 199.5 | 0.69 | 188.3 | 294.0 | 0.64 | 111.2 | 160.0 | 0.69 |
| tpd, output falling | ps | 135.9 | 204.6 | 0.66 | 191.2 | 300.4 | 0.64 | 107.5 | 164.6 | 0.65 |
| output transition rise 10-90 % | ps | 179.6 | 221.7 | 0.81 | 229.2 | 296.5 | 0.77 | 153.6 | 196.9 | 0.78 |
| output transition fall 90-10 % | ps | 100.4 | 145.1 | 0.69 | 151.2 | 226.7 | 0.67 | 75.4 | 109.6 | 0.69 |
| energy per transition (from VPWR, load included) | fJ | 106.62 | 88.90 | 1.20 | 85.10 | 70.53 | 1.21 | 123.95 | 103.78 | 1.19 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 41.82 | 24.10 | 1.74 | 33.90 | 19.33 | 1.75 | 47.90 | 27.73 | 1.73 |
| leakage (mean of input low / high) | nA | 0.734 | 0.003847 | 190.81 | 5.094 | 0.004672 | 1090.29 | 0.1331 | 0.01268 | 10.50 |
| delay (mean of rise, fall) | ps | 136.6 | 202.1 | 0.68 | 189.7 | 297.2 | 0.64 | 109.3 | 162.3 | 0.67 |
| FO4 delay (self-loaded, fan-out 4) | ps | 110.8 | 135.9 | 0.82 | 153.2 | 200.9 | 0.76 | 89.0 | 107.8 | 0.83 |
| FO4 energy per transition | fJ | 79.01 | 37.49 | 2.11 | 62.77 | 29.66 | 2.12 | 92.24 | 43.81 | 2.11 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 17.4 (+0 %) | 36.2 (+6 %) | 56.1 (+5 %) | 76.0 (+5 %) |
| Qcrit | low (to VPWR) | 21.8 (+1 %) | 56.7 (+4 %) | 97.1 (+5 %) | 137.3 (+5 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 88.8 | 94.6 | 112.2 |
| Qcrit at the fourth output | low (to VPWR) | 102.8 | 91.7 | 126.9 | 164.9 |

Restoring current with the output held at VDD/2: 480 uA (high) / 946 uA (low); the error devices carry 11 % / 13 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_4_tt.png`.
