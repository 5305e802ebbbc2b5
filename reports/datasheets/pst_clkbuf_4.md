# pst_clkbuf_4

pst clkbuf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j3 -f flow/timing.mk datasheets` on commit f49e752 with uncommitted changes, cores 4-6 of 8 (x86_64, AMD EPYC), 2026-12-17 23:38 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 23:38 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 22.52 | 7.51 | 3.00 | 22.52 | 7.51 | 3.00 | 22.52 | 7.51 | 3.00 |
| input capacitance | fF | 5.88 | 2.23 | 2.64 | 5.78 | 2.18 | 2.65 | 5.97 | 2.25 | 2.65 |
| tpd, output rising | ps | 138.8 | 199.5 | 0.70 | 189.3 | 294.0 | 0.64 | 113.0 | 160.0 | 0.71 |
| tpd, output falling | ps | 135.8 | 204.6 | 0.66 | 190.6 | 300.4 | 0.63 | 107.7 | 164.6 | 0.65 |
| output transition rise 10-90 % | ps | 185.3 | 221.7 | 0.84 | 234.5 | 296.5 | 0.79 | 159.6 | 196.9 | 0.81 |
| output transition fall 90-10 % | ps | 101.5 | 145.1 | 0.70 | 152.0 | 226.7 | 0.67 | 76.7 | 109.6 | 0.70 |
| energy per transition (from VPWR, load included) | fJ | 106.15 | 88.90 | 1.19 | 84.72 | 70.53 | 1.20 | 123.51 | 103.78 | 1.19 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 41.35 | 24.10 | 1.72 | 33.52 | 19.33 | 1.73 | 47.46 | 27.73 | 1.71 |
| leakage (mean of input low / high) | nA | 0.734 | 0.003847 | 190.81 | 5.093 | 0.004672 | 1090.20 | 0.1331 | 0.01268 | 10.50 |
| delay (mean of rise, fall) | ps | 137.3 | 202.1 | 0.68 | 190.0 | 297.2 | 0.64 | 110.4 | 162.3 | 0.68 |
| FO4 delay (self-loaded, fan-out 4) | ps | 112.1 | 135.9 | 0.83 | 154.2 | 200.9 | 0.77 | 90.6 | 107.8 | 0.84 |
| FO4 energy per transition | fJ | 79.14 | 37.49 | 2.11 | 62.88 | 29.66 | 2.12 | 92.52 | 43.81 | 2.11 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 16.8 (-3 %) | 37.4 (+9 %) | 59.3 (+11 %) | 80.7 (+12 %) |
| Qcrit | low (to VPWR) | 19.5 (-10 %) | 51.1 (-6 %) | 87.5 (-6 %) | 123.2 (-6 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 293.3 | 126.3 | 135.1 |
| Qcrit at the fourth output | low (to VPWR) | 402.8 | 102.8 | 129.8 | 162.6 |

Restoring current with the output held at VDD/2: 520 uA (high) / 846 uA (low); the error devices carry 11 % / 14 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_4_tt.png`.
