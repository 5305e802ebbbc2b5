# pst_clkbuf_4

pst clkbuf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:09 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 7.51 | 4.33 | 32.53 | 7.51 | 4.33 |
| input capacitance | fF | 4.67 | 2.23 | 2.10 | 4.61 | 2.18 | 2.11 |
| tpd, output rising | ps | 159.6 | 199.5 | 0.80 | 229.4 | 294.0 | 0.78 |
| tpd, output falling | ps | 169.0 | 204.6 | 0.83 | 240.8 | 300.4 | 0.80 |
| output transition rise 10-90 % | ps | 172.2 | 221.7 | 0.78 | 220.7 | 296.5 | 0.74 |
| output transition fall 90-10 % | ps | 115.5 | 145.1 | 0.80 | 178.3 | 226.7 | 0.79 |
| energy per transition (from VPWR, load included) | fJ | 105.90 | 88.90 | 1.19 | 84.43 | 70.53 | 1.20 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 41.10 | 24.10 | 1.71 | 33.23 | 19.33 | 1.72 |
| leakage (mean of input low / high) | nA | 0.7524 | 0.003847 | 195.60 | 4.97 | 0.004672 | 1063.82 |
| delay (mean of rise, fall) | ps | 164.3 | 202.1 | 0.81 | 235.1 | 297.2 | 0.79 |
| FO4 delay (self-loaded, fan-out 4) | ps | 131.9 | 135.9 | 0.97 | 189.2 | 200.9 | 0.94 |
| FO4 energy per transition | fJ | 70.84 | 37.49 | 1.89 | 56.35 | 29.66 | 1.90 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 16.8 (-3 %) | 37.4 (+9 %) | 59.3 (+11 %) | 80.7 (+12 %) |
| Qcrit | low (to VPWR) | 19.5 (-10 %) | 51.1 (-6 %) | 87.5 (-6 %) | 123.2 (-6 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 293.3 | 126.3 | 135.1 |
| Qcrit at the fourth output | low (to VPWR) | 402.8 | 102.8 | 129.8 | 162.6 |

Restoring current with the output held at VDD/2: 520 uA (high) / 846 uA (low); the error devices carry 11 % / 14 %. Switching time over charge and rise constant: `reports/set/fig5_pst_clkbuf_4_tt.png`.
