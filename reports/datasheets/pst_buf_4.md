# pst_buf_4

pst buf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__buf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C.

Run: `make -j2 -f flow/timing.mk datasheets SIMDIR=build/w34/sim` on commit eeb8dbe with uncommitted changes, cores 4-5 of 8 (x86_64, Intel(R) Xeon(R) Processor @ 2.00GHz), 2026-12-17 19:11 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-17 19:08 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 7.51 | 4.33 | 32.53 | 7.51 | 4.33 |
| input capacitance | fF | 4.97 | 2.48 | 2.00 | 4.90 | 2.43 | 2.02 |
| tpd, output rising | ps | 151.1 | 177.5 | 0.85 | 211.4 | 249.9 | 0.85 |
| tpd, output falling | ps | 163.4 | 193.1 | 0.85 | 228.5 | 271.7 | 0.84 |
| output transition rise 10-90 % | ps | 171.8 | 206.8 | 0.83 | 218.4 | 277.2 | 0.79 |
| output transition fall 90-10 % | ps | 100.7 | 112.7 | 0.89 | 148.9 | 161.3 | 0.92 |
| energy per transition (from VPWR, load included) | fJ | 108.72 | 92.27 | 1.18 | 86.74 | 73.28 | 1.18 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 43.92 | 27.47 | 1.60 | 35.54 | 22.08 | 1.61 |
| leakage (mean of input low / high) | nA | 0.7536 | 0.004046 | 186.24 | 4.981 | 0.01175 | 423.80 |
| delay (mean of rise, fall) | ps | 157.3 | 185.3 | 0.85 | 220.0 | 260.8 | 0.84 |
| FO4 delay (self-loaded, fan-out 4) | ps | 128.4 | 129.6 | 0.99 | 180.2 | 182.9 | 0.98 |
| FO4 energy per transition | fJ | 75.62 | 42.43 | 1.78 | 60.18 | 33.57 | 1.79 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 17.4 (+0 %) | 37.9 (+11 %) | 59.9 (+12 %) | 81.3 (+13 %) |
| Qcrit | low (to VPWR) | 22.1 (+3 %) | 61.4 (+13 %) | 107.1 (+15 %) | 152.2 (+16 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 513.6 | 143.3 | 141.5 |
| Qcrit at the fourth output | low (to VPWR) | 358.9 | 114.6 | 152.1 | 194.2 |

Restoring current with the output held at VDD/2: 520 uA (high) / 1058 uA (low); the error devices carry 11 % / 14 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_4_tt.png`.
