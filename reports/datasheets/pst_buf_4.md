# pst_buf_4

pst buf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__buf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (timing/characterise.py on the timing engine, char/timing.py). Load 40 fF, input ramp 50 ps 10-90 %. FO4: the cell drives 4 copies of itself (extracted, outputs unloaded) and the kit cell 4 copies of the kit cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy from the driving cell's VPWR per transition. Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with the benches' devices only); tt = 1.8 V 25 C, ss = 1.6 V 100 C, ff = 1.95 V -40 C.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:17 to 00:18 UTC.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio | ff cell | ff kit | ff ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| area | um^2 | 22.52 | 7.51 | 3.00 | 22.52 | 7.51 | 3.00 | 22.52 | 7.51 | 3.00 |
| input capacitance | fF | 5.98 | 2.48 | 2.41 | 5.88 | 2.43 | 2.42 | 6.07 | 2.52 | 2.41 |
| tpd, output rising | ps | 136.0 | 177.5 | 0.77 | 185.1 | 249.9 | 0.74 | 110.5 | 146.2 | 0.76 |
| tpd, output falling | ps | 134.0 | 193.1 | 0.69 | 187.1 | 271.7 | 0.69 | 106.4 | 158.9 | 0.67 |
| output transition rise 10-90 % | ps | 180.0 | 206.8 | 0.87 | 229.6 | 277.2 | 0.83 | 154.0 | 184.4 | 0.84 |
| output transition fall 90-10 % | ps | 95.4 | 112.7 | 0.85 | 141.3 | 161.3 | 0.88 | 72.4 | 89.4 | 0.81 |
| energy per transition (from VPWR, load included) | fJ | 107.83 | 92.27 | 1.17 | 86.09 | 73.28 | 1.17 | 125.33 | 107.60 | 1.16 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 43.03 | 27.47 | 1.57 | 34.89 | 22.08 | 1.58 | 49.28 | 31.55 | 1.56 |
| leakage (mean of input low / high) | nA | 0.7345 | 0.004046 | 181.54 | 5.099 | 0.01175 | 433.85 | 0.1332 | 0.01268 | 10.51 |
| delay (mean of rise, fall) | ps | 135.0 | 185.3 | 0.73 | 186.1 | 260.8 | 0.71 | 108.4 | 152.6 | 0.71 |
| FO4 delay (self-loaded, fan-out 4) | ps | 110.6 | 129.6 | 0.85 | 151.8 | 182.9 | 0.83 | 89.2 | 105.2 | 0.85 |
| FO4 energy per transition | fJ | 81.42 | 42.43 | 1.92 | 64.70 | 33.57 | 1.93 | 95.07 | 49.63 | 1.92 |

## Single-event strikes (tt)

Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the first output (`mazebufgen set`, `reports/set.md`, which names the strike bench's run; read here from `reports/set/qcrit_tt.csv`). Qcrit: the smallest charge that takes the struck output past VDD/2; at the fourth output: the smallest charge on the first output that flips the chain's fourth. fC, by bisection; in brackets: against `classic_inv_4` (Qcrit only: a chain of buffers has twice the stages of a chain of inverters).

| figure | node struck | rise 2 ps | rise 10 ps | rise 20 ps | rise 30 ps |
|---|---|---|---|---|---|
| Qcrit | high (to VGND) | 17.7 (+2 %) | 36.5 (+7 %) | 56.7 (+6 %) | 76.3 (+6 %) |
| Qcrit | low (to VPWR) | 23.0 (+7 %) | 60.5 (+11 %) | 104.4 (+13 %) | 147.8 (+13 %) |
| Qcrit at the fourth output | high (to VGND) | > 600 | 92.3 | 95.8 | 113.4 |
| Qcrit at the fourth output | low (to VPWR) | 109.9 | 97.0 | 135.1 | 176.7 |

Restoring current with the output held at VDD/2: 480 uA (high) / 1025 uA (low); the error devices carry 11 % / 13 %. Switching time over charge and rise constant: `reports/set/fig5_pst_buf_4_tt.png`.
