# Strike bench: Qcrit, switching time and noise of the extracted cells (issue 7)

`mazebufgen set` reproduces section 3 of the paper (`../shared/refs/000_8718cc8a9d266440.txt`) on
our Magic-extracted netlists (R and C, `make extract`), at tt (1.80 V, 25 C, sky130A models),
one ngspice session per cell:

- a chain of four copies of the cell, the first driven by a DC input so that its output is
  either high or low (the fourth output is left open);
- a double-exponential current on the first output, fall constant 2.2 x rise constant: towards
  VGND when the node is high, towards VPWR when it is low (the polarity that upsets it);
- charge x rise constant swept; switching time = time the struck node spends past Vdd/2;
  Qcrit per rise constant = the edge where the switching time leaves zero, bracketed by the
  grid (within one charge step) and refined by bisection (10 halvings of 0..max charge);
- the propagated Qcrit (the paper's Fig. 9): the charge on the first output that flips the
  fourth output, by the same bisection over 0..2 x the largest charge (0..1 x for pst_inv_8 and the
  x16 buffers, whose transients at 2 x and 2 ps stall: `flow/set/sweep.tsv`; every transient may
  take at most `max_points_factor` (5) x tstop/tmax accepted time points, `flow/set/bench.tsv`: one
  that reaches it, or that ngspice ends with "Timestep too small", fails the run, named);
- 10 ns of uniform noise (a new value every 10 ps, linear in between, same seed for every cell)
  injected at the first output, the failed time (past Vdd/2) summed per amplitude;
- the terminals on the output counted from the extracted netlist (parallel fingers of one
  transistor count once, as the paper's Table II counts transistors), and the share of the
  restoring current at Vdd/2 carried by the error devices (the replica path).

Reproduce: `make -j8 set-all` (about 1.5 h on 8 cores, the x16 buffers and pst_inv_8 last; results in
`build/set/`), then
`make set-plots` (PNGs into `reports/set/`, the tables below on stdout from
`flow/set/summary.py`; `reports/set/qcrit_tt.csv`, which the datasheets read). CI runs `make set-test`
(`tests/set_test.sh`, about 110 s).

## Charge range and why

Default: 3 to 75 fC in steps of 3 fC **per drive unit** (`flow/set/bench.tsv`), rise constants
2 to 30 ps in steps of 2 ps (the paper: 1 to 30 ps). The range is chosen so that the Qcrit edge of
every cell at every rise constant lies inside the grid, measured rather than extrapolated: the
smallest Qcrit we see is about 5 fC per unit (classic, high node, 2 ps: just above one step) and the
largest about 64 fC per unit (pst_inv_1, low node, 30 ps), below the top. The restoring current and
the node capacitance both grow with the drive, so Qcrit does too (classic high node at 30 ps:
19, 40, 75, 142 fC at x1, x2, x4, x8): a range per drive unit keeps the grid equally fine for every
drive. In physical terms, silicon collects about 10.3 fC per um of track per MeV cm2/mg of LET;
with a collection depth of order 1 to 2 um in a 130 nm bulk process, 75 fC is an ion of LET of a few
MeV cm2/mg, the threshold region where the styles differ. Heavier ions upset every cell; what then
matters is the switching time, which the bench records over the whole range. The paper's 0 to 45 fC
came from 5 nm FinFET measurements and does not carry over to SKY130 at 1.8 V.

The two x16 buffers run a coarser grid (`flow/set/sweep.tsv`: rise constants 2:30:7, charges
96:1200:96 fC): one transient of a chain of four extracted x16 buffers takes about 5.5 s, and the
default grid would take about 100 min per cell. Their Qcrit is still found by bisection.

## Plots

- `reports/set/fig5_CELL_tt.png`: switching time over charge and rise constant, both output states,
  with the bisection Qcrit (the paper's Fig. 5), one per cell.
- `reports/set/fig8_xD.png`: Qcrit over rise constant for every cell of drive D on one plot, with the
  classic inverter of drive 2D dashed (about the same transistor area as the hardened cell at D)
  (the paper's Fig. 8).
- `reports/set/noise_xD.png`: failed time in 10 ns against the noise amplitude (the paper's Fig. 10).
- `reports/set/corners_x1.png`, `corners_x2.png`: Qcrit over rise constant at tt, ss and ff (below).

## Results (tt; tables from `flow/set/summary.py build/set tt`, dense cells)
### Dense cells against release 1 (issue 14)

Every cell was run again at tt on the dense placement (`make -j6 set-all`, about 1 h on 6 cores). The
dense cells carry less wiring and diffusion on their nodes, so the same restoring current meets less
capacitance: Qcrit falls with the area. x1 and x2 inverters, Qcrit in fC (bisection) at 2 / 30 ps,
release 1 -> dense, with the width in sites:

| cell | sites | high node 2 ps | high node 30 ps | low node 2 ps | low node 30 ps |
|---|---|---|---|---|---|
| classic_inv_1 | 4 -> 3 | 5.0 -> 4.9 | 19.3 -> 19.2 | 6.8 -> 6.7 | 41.9 -> 42.0 |
| classic_inv_2 | 4 -> 3 | 11.4 -> 9.9 | 40.4 -> 38.5 | 14.6 -> 13.0 | 82.0 -> 79.9 |
| st_inv_1 | 6 -> 4 | 11.2 -> 9.0 | 27.5 -> 24.9 | 12.9 -> 10.7 | 46.3 -> 44.4 |
| st_inv_2 | 8 -> 5 | 14.9 -> 13.7 | 43.4 -> 43.6 | 17.9 -> 16.8 | 80.9 -> 82.1 |
| pst_inv_1 | 6 -> 5 | 12.9 -> 10.1 | 36.5 -> 32.7 | 14.9 -> 12.4 | 63.8 -> 63.0 |
| pst_inv_2 | 8 -> 6 | 17.2 -> 15.9 | 54.6 -> 53.8 | 20.9 -> 19.3 | 98.4 -> 102.3 |
| fold_inv_1 | 5 -> 4 | 9.1 -> 8.3 | 34.9 -> 33.7 | 11.3 -> 11.1 | 66.5 -> 68.9 |
| fold_inv_2 | 5 -> 4 | 17.4 -> 16.3 | 68.3 -> 66.6 | 22.0 -> 21.0 | 131.3 -> 130.0 |

The styles keep their order. At x1 the hardened cells lose more than classic, whose layout changed
least: PST's gain over classic_inv_1 on the high node falls from +158 % to +104 % at 2 ps and from
+89 % to +70 % at 30 ps (ST: +124 % to +81 %, +43 % to +30 %). Per site pst_inv_1 holds about the same
hardness: 2.0 fC a site (10.1 fC in 5 sites) against 2.2 (12.9 in 6) at 2 ps, 6.5 against 6.1 at 30 ps.
Hardness per area (sizing of the replica and error devices for Qcrit per site) is issue 17.
The sections below the tables (paper comparison, masking, buffers, damaged copy, equal area, corners)
discuss the release-1 runs and keep their numbers; the corner runs (ss, ff) were not repeated.

#### Qcrit (fC, bisection), high node; in brackets: vs classic of the same drive

| cell | 2 ps | 10 ps | 20 ps | 30 ps | max tsw (ps) |
|---|---|---|---|---|---|
| classic_inv_1 | 4.9 | 9.4 | 14.4 | 19.2 | 238 |
| classic_inv_2 | 9.9 | 18.8 | 28.6 | 38.5 | 239 |
| classic_inv_4 | 18.0 | 35.3 | 54.3 | 73.1 | 237 |
| classic_inv_8 | 33.7 | 65.9 | 101.1 | 135.6 | 246 |
| st_inv_1 | 9.0 (+81%) | 14.2 (+51%) | 19.7 (+37%) | 24.9 (+30%) | 236 |
| st_inv_2 | 13.7 (+39%) | 23.2 (+23%) | 33.6 (+17%) | 43.6 (+13%) | 239 |
| st_inv_4 | 25.9 (+44%) | 44.4 (+26%) | 64.3 (+18%) | 83.6 (+14%) | 243 |
| st_inv_8 | 44.2 (+31%) | 79.4 (+20%) | 115.1 (+14%) | 149.1 (+10%) | 254 |
| pst_inv_1 | 10.1 (+104%) | 17.5 (+86%) | 25.2 (+75%) | 32.7 (+70%) | 237 |
| pst_inv_2 | 15.9 (+61%) | 28.2 (+50%) | 41.2 (+44%) | 53.8 (+40%) | 243 |
| pst_inv_4 | 27.7 (+54%) | 51.1 (+45%) | 75.7 (+39%) | 99.5 (+36%) | 244 |
| pst_inv_8 | 51.9 (+54%) | 100.5 (+52%) | 148.5 (+47%) | 194.8 (+44%) | 249 |
| fold_inv_1 | 8.3 (+68%) | 16.1 (+71%) | 24.9 (+73%) | 33.7 (+75%) | 184 |
| fold_inv_2 | 16.3 (+65%) | 32.0 (+70%) | 49.4 (+73%) | 66.6 (+73%) | 186 |
| fold_inv_4 | 31.8 (+76%) | 62.3 (+76%) | 95.9 (+77%) | 129.1 (+77%) | 190 |
| fold_inv_8 | 61.2 (+82%) | 122.8 (+86%) | 188.4 (+86%) | 252.8 (+86%) | 195 |
| pst_buf_2 | 14.1 (+43%) | 25.7 (+37%) | 37.9 (+32%) | 49.4 (+29%) | 245 |
| pst_buf_4 | 17.4 (-3%) | 37.6 (+7%) | 59.3 (+9%) | 80.1 (+10%) | 229 |
| pst_buf_8 | 31.3 (-7%) | 70.6 (+7%) | 112.8 (+12%) | 152.6 (+13%) | 237 |
| pst_buf_16 | 57.9 | - | - | 315.6 | 228 |
| pst_clkbuf_4 | 16.8 (-7%) | 37.4 (+6%) | 59.3 (+9%) | 80.7 (+10%) | 224 |
| pst_clkbuf_8 | 32.5 (-3%) | 72.9 (+11%) | 117.5 (+16%) | 159.7 (+18%) | 232 |
| pst_clkbuf_16 | 54.6 | - | - | 304.3 | 227 |

#### Qcrit (fC, bisection), low node; in brackets: vs classic of the same drive

| cell | 2 ps | 10 ps | 20 ps | 30 ps | max tsw (ps) |
|---|---|---|---|---|---|
| classic_inv_1 | 6.7 | 17.2 | 29.6 | 42.0 | 148 |
| classic_inv_2 | 13.0 | 33.0 | 56.6 | 79.9 | 156 |
| classic_inv_4 | 23.9 | 62.5 | 108.0 | 153.1 | 156 |
| classic_inv_8 | 42.5 | 112.2 | 194.2 | 275.7 | 164 |
| st_inv_1 | 10.7 (+60%) | 21.3 (+24%) | 33.0 (+11%) | 44.4 (+6%) | 130 |
| st_inv_2 | 16.8 (+29%) | 36.8 (+12%) | 59.5 (+5%) | 82.1 (+3%) | 147 |
| st_inv_4 | 30.9 (+29%) | 69.3 (+11%) | 112.6 (+4%) | 155.7 (+2%) | 150 |
| st_inv_8 | 51.9 (+22%) | 118.7 (+6%) | 193.1 (-1%) | 266.3 (-3%) | 164 |
| pst_inv_1 | 12.4 (+85%) | 27.9 (+62%) | 45.6 (+54%) | 63.0 (+50%) | 122 |
| pst_inv_2 | 19.3 (+49%) | 45.0 (+36%) | 73.9 (+31%) | 102.3 (+28%) | 144 |
| pst_inv_4 | 34.7 (+45%) | 82.8 (+32%) | 137.8 (+28%) | 192.6 (+26%) | 147 |
| pst_inv_8 | 61.2 (+44%) | 152.6 (+36%) | 253.4 (+30%) | 352.4 (+28%) | 160 |
| fold_inv_1 | 11.1 (+66%) | 28.2 (+64%) | 48.6 (+64%) | 68.9 (+64%) | 99 |
| fold_inv_2 | 21.0 (+62%) | 53.5 (+62%) | 91.9 (+62%) | 130.0 (+63%) | 104 |
| fold_inv_4 | 40.9 (+71%) | 105.0 (+68%) | 180.0 (+67%) | 254.4 (+66%) | 106 |
| fold_inv_8 | 78.2 (+84%) | 204.8 (+83%) | 350.7 (+81%) | 495.4 (+80%) | 109 |
| pst_buf_2 | 16.9 (+31%) | 40.6 (+23%) | 68.2 (+20%) | 95.7 (+20%) | 142 |
| pst_buf_4 | 24.2 (+1%) | 70.5 (+13%) | 125.0 (+16%) | 178.9 (+17%) | 146 |
| pst_buf_8 | 39.6 (-7%) | 117.5 (+5%) | 211.2 (+9%) | 305.0 (+11%) | 156 |
| pst_buf_16 | 80.4 | - | - | 667.7 | 144 |
| pst_clkbuf_4 | 19.5 (-18%) | 51.1 (-18%) | 87.5 (-19%) | 123.2 (-20%) | 197 |
| pst_clkbuf_8 | 37.2 (-12%) | 97.6 (-13%) | 167.9 (-14%) | 237.0 (-14%) | 207 |
| pst_clkbuf_16 | 64.7 | - | - | 461.8 | 199 |

#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, high node struck; in brackets: minus Qcrit (masking)

| cell | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| classic_inv_1 | 10.9 (+6.0) | 14.7 (+5.3) | 19.7 (+5.3) | 24.8 (+5.6) |
| classic_inv_2 | 22.1 (+12.2) | 29.7 (+10.9) | 39.7 (+11.1) | 49.7 (+11.2) |
| classic_inv_4 | 40.1 (+22.1) | 54.8 (+19.5) | 74.7 (+20.4) | 94.0 (+20.9) |
| classic_inv_8 | 77.9 (+44.2) | 104.9 (+39.0) | 141.2 (+40.1) | 178.7 (+43.1) |
| st_inv_1 | 35.5 (+26.6) | 30.4 (+16.2) | 35.1 (+15.4) | 40.2 (+15.3) |
| st_inv_2 | 36.8 (+23.1) | 43.2 (+20.0) | 53.2 (+19.6) | 63.4 (+19.8) |
| st_inv_4 | 73.5 (+47.6) | 84.1 (+39.7) | 102.8 (+38.5) | 122.8 (+39.1) |
| st_inv_8 | 137.4 (+93.2) | 155.0 (+75.6) | 189.6 (+74.4) | 225.9 (+76.8) |
| pst_inv_1 | 27.0 (+17.0) | 31.6 (+14.1) | 38.5 (+13.2) | 45.6 (+12.9) |
| pst_inv_2 | 40.9 (+25.0) | 49.4 (+21.2) | 61.4 (+20.1) | 74.0 (+20.1) |
| pst_inv_4 | 73.5 (+45.8) | 89.9 (+38.8) | 114.0 (+38.2) | 138.0 (+38.5) |
| pst_inv_8 | 152.1 (+100.2) | 178.4 (+77.9) | 224.1 (+75.6) | 270.4 (+75.6) |
| fold_inv_1 | 18.2 (+9.9) | 25.1 (+9.0) | 34.2 (+9.3) | 43.3 (+9.6) |
| fold_inv_2 | 36.2 (+19.8) | 50.0 (+17.9) | 67.8 (+18.4) | 86.0 (+19.4) |
| fold_inv_4 | 71.2 (+39.4) | 97.6 (+35.3) | 132.1 (+36.2) | 166.7 (+37.6) |
| fold_inv_8 | 143.6 (+82.3) | 193.9 (+71.2) | 261.9 (+73.5) | 329.9 (+77.1) |
| pst_buf_2 | > range | 63.7 (+38.0) | 69.3 (+31.4) | 79.2 (+29.8) |
| pst_buf_4 | > range | > range | 160.8 (+101.5) | 147.4 (+67.2) |
| pst_buf_8 | > range | > range | 365.0 (+252.2) | 305.3 (+152.6) |
| pst_buf_16 | > range | - | - | 583.3 (+267.8) |
| pst_clkbuf_4 | > range | 293.3 (+255.9) | 126.3 (+66.9) | 135.1 (+54.3) |
| pst_clkbuf_8 | > range | > range | 288.9 (+171.4) | 283.0 (+123.3) |
| pst_clkbuf_16 | > range | - | - | 537.2 (+232.9) |

#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, low node struck; in brackets: minus Qcrit (masking)

| cell | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| classic_inv_1 | 13.4 (+6.7) | 22.3 (+5.2) | 34.2 (+4.6) | 46.2 (+4.2) |
| classic_inv_2 | 27.4 (+14.4) | 43.8 (+10.8) | 66.1 (+9.4) | 88.6 (+8.7) |
| classic_inv_4 | 49.5 (+25.6) | 82.3 (+19.8) | 125.7 (+17.7) | 169.6 (+16.6) |
| classic_inv_8 | 97.9 (+55.4) | 155.3 (+43.1) | 233.8 (+39.6) | 312.3 (+36.6) |
| st_inv_1 | 44.6 (+33.9) | 40.4 (+19.1) | 49.7 (+16.7) | 60.0 (+15.6) |
| st_inv_2 | 44.4 (+27.6) | 58.2 (+21.3) | 78.7 (+19.1) | 99.8 (+17.7) |
| st_inv_4 | 93.5 (+62.5) | 115.1 (+45.8) | 153.2 (+40.6) | 193.7 (+37.9) |
| st_inv_8 | 184.9 (+133.0) | 210.6 (+92.0) | 274.5 (+81.4) | 343.7 (+77.3) |
| pst_inv_1 | 34.9 (+22.5) | 44.3 (+16.4) | 59.7 (+14.1) | 76.0 (+12.9) |
| pst_inv_2 | 50.2 (+31.0) | 67.8 (+22.8) | 93.9 (+20.0) | 121.1 (+18.8) |
| pst_inv_4 | 91.7 (+57.0) | 124.5 (+41.7) | 174.9 (+37.1) | 227.1 (+34.4) |
| pst_inv_8 | 189.6 (+128.3) | 242.9 (+90.2) | 331.9 (+78.5) | 425.1 (+72.7) |
| fold_inv_1 | 21.8 (+10.7) | 36.7 (+8.5) | 56.2 (+7.6) | 75.8 (+6.9) |
| fold_inv_2 | 43.5 (+22.5) | 71.0 (+17.5) | 107.7 (+15.7) | 144.3 (+14.3) |
| fold_inv_4 | 86.4 (+45.6) | 139.7 (+34.7) | 211.2 (+31.2) | 283.3 (+28.9) |
| fold_inv_8 | 176.4 (+98.1) | 278.3 (+73.5) | 417.8 (+67.1) | 557.2 (+61.8) |
| pst_buf_2 | 100.3 (+83.4) | 79.8 (+39.2) | 100.9 (+32.7) | 126.1 (+30.4) |
| pst_buf_4 | 343.7 (+319.5) | 126.9 (+56.4) | 173.7 (+48.8) | 224.7 (+45.8) |
| pst_buf_8 | 1086.9 (+1047.4) | 264.3 (+146.8) | 334.6 (+123.3) | 423.6 (+118.7) |
| pst_buf_16 | > range | - | - | 898.3 (+230.6) |
| pst_clkbuf_4 | 402.8 (+383.3) | 102.8 (+51.7) | 129.8 (+42.3) | 162.6 (+39.4) |
| pst_clkbuf_8 | 902.9 (+865.7) | 222.1 (+124.5) | 265.4 (+97.6) | 326.4 (+89.4) |
| pst_clkbuf_16 | > range | - | - | 644.1 (+182.2) |

#### Mean Qcrit gain over classic of the same drive, all rise constants (high / low node)

| style | x1 | x2 | x4 | x8 |
|---|---|---|---|---|
| st | +46% / +20% | +21% / +10% | +23% / +9% | +18% / +4% |
| pst | +82% / +60% | +47% / +34% | +42% / +31% | +49% / +34% |
| fold | +72% / +64% | +71% / +62% | +76% / +68% | +86% / +82% |

#### Switching time at the same strike (tau 10 ps; charge per drive unit), high / low node (ps)

| cell | 30 fC/unit | 60 fC/unit |
|---|---|---|
| classic_inv_1 | 109 / 68 | 129 / 90 |
| classic_inv_2 | 110 / 71 | 130 / 94 |
| classic_inv_4 | 109 / 72 | 128 / 93 |
| classic_inv_8 | 114 / 76 | 134 / 97 |
| st_inv_1 | 105 / 50 | 143 / 93 |
| st_inv_2 | 115 / 60 | 138 / 96 |
| st_inv_4 | 117 / 61 | 140 / 98 |
| st_inv_8 | 124 / 69 | 150 / 105 |
| pst_inv_1 | 94 / 22 | 147 / 96 |
| pst_inv_2 | 115 / 46 | 144 / 101 |
| pst_inv_4 | 118 / 52 | 143 / 100 |
| pst_inv_8 | 120 / 58 | 145 / 107 |
| fold_inv_1 | 79 / 18 | 110 / 76 |
| fold_inv_2 | 80 / 25 | 111 / 79 |
| fold_inv_4 | 83 / 27 | 113 / 81 |
| fold_inv_8 | 85 / 29 | 116 / 82 |
| pst_buf_2 | 120 / 48 | 145 / 103 |
| pst_buf_4 | 104 / 57 | 124 / 93 |
| pst_buf_8 | 110 / 61 | 129 / 96 |
| pst_buf_16 | - / - | - / - |
| pst_clkbuf_4 | 101 / 88 | 121 / 114 |
| pst_clkbuf_8 | 105 / 90 | 126 / 120 |
| pst_clkbuf_16 | - / - | - / - |

#### Equal area: PST against classic at twice the drive (Qcrit fC, bisection)

| PST cell | classic 2x | state | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|---|---|
| pst_inv_1 | classic_inv_2 | high | 10.1 / 9.9 | 17.5 / 18.8 | 25.2 / 28.6 | 32.7 / 38.5 |
| pst_inv_1 | classic_inv_2 | low | 12.4 / 13.0 | 27.9 / 33.0 | 45.6 / 56.6 | 63.0 / 79.9 |
| pst_inv_2 | classic_inv_4 | high | 15.9 / 18.0 | 28.2 / 35.3 | 41.2 / 54.3 | 53.8 / 73.1 |
| pst_inv_2 | classic_inv_4 | low | 19.3 / 23.9 | 45.0 / 62.5 | 73.9 / 108.0 | 102.3 / 153.1 |
| pst_inv_4 | classic_inv_8 | high | 27.7 / 33.7 | 51.1 / 65.9 | 75.7 / 101.1 | 99.5 / 135.6 |
| pst_inv_4 | classic_inv_8 | low | 34.7 / 42.5 | 82.8 / 112.2 | 137.8 / 194.2 | 192.6 / 275.7 |

#### Per cell: terminals on the output, restoring current at Vdd/2, replica share, noise

| cell | terminals on output, per finger: extracted / topology | per device: topology / paper | I restore high / low (uA) | error devices' share high / low | max tsw (ps, at tau) | noise amplitude for 1 ns failed (uA) | runtime (s) |
|---|---|---|---|---|---|---|---|
| classic_inv_1 | 2 / 2 | 2 / 2 | 120 / 290 | - | 238 (30 ps) | 394 | 75 |
| classic_inv_2 | 4 / 4 | 2 / 2 | 238 / 551 | - | 239 (30 ps) | 787 | 128 |
| classic_inv_4 | 8 / 8 | 2 / 2 | 465 / 1075 | - | 237 (30 ps) | 1494 | 242 |
| classic_inv_8 | 16 / 16 | 2 / 2 | 860 / 1965 | - | 246 (30 ps) | 2754 | 462 |
| st_inv_1 | 4 / 4 | 4 / 4 | 127 / 277 | 6% / 10% | 236 (30 ps) | 575 (power x2.1) | 168 |
| st_inv_2 | 6 / 6 | 4 / 4 | 245 / 535 | 3% / 4% | 239 (30 ps) | 963 (power x1.5) | 227 |
| st_inv_4 | 12 / 12 | 4 / 4 | 473 / 1038 | 2% / 5% | 243 (30 ps) | 1826 (power x1.5) | 461 |
| st_inv_8 | 24 / 24 | 4 / 4 | 849 / 1785 | 3% / 4% | 254 (30 ps) | 3247 (power x1.4) | 998 |
| pst_inv_1 | 4 / 4 | 4 / 4 | 175 / 415 | 33% / 41% | 237 (30 ps) | 710 (power x3.2) | 158 |
| pst_inv_2 | 6 / 6 | 4 / 4 | 300 / 677 | 21% / 24% | 243 (30 ps) | 1150 (power x2.1) | 207 |
| pst_inv_4 | 12 / 12 | 4 / 4 | 573 / 1306 | 21% / 24% | 244 (30 ps) | 2111 (power x2.0) | 480 |
| pst_inv_8 | 24 / 24 | 4 / 4 | 1100 / 2364 | 19% / 19% | 249 (30 ps) | 4074 (power x2.2) | 1270 |
| fold_inv_1 | 4 / 4 | 4 / 4 | 215 / 478 | - | 184 (30 ps) | 679 (power x3.0) | 114 |
| fold_inv_2 | 8 / 8 | 4 / 4 | 426 / 904 | - | 186 (30 ps) | 1335 (power x2.9) | 246 |
| fold_inv_4 | 16 / 16 | 4 / 4 | 820 / 1771 | - | 190 (30 ps) | 2602 (power x3.0) | 534 |
| fold_inv_8 | 32 / 32 | 4 / 4 | 1588 / 3446 | - | 195 (30 ps) | 5123 (power x3.5) | 1251 |
| pst_buf_2 | 6 / 6 | 4 / - | 285 / 665 | 21% / 21% | 245 (30 ps) | 1062 (power x1.8) | 431 |
| pst_buf_4 | 10 / 10 | 4 / - | 513 / 1259 | 11% / 14% | 229 (30 ps) | 1571 (power x1.1) | 561 |
| pst_buf_8 | 20 / 20 | 4 / - | 964 / 2192 | 11% / 12% | 237 (30 ps) | 2913 (power x1.1) | 988 |
| pst_buf_16 | 40 / 40 | 4 / - | 1960 / 4682 | 11% / 12% | 228 (30 ps) | 5736 | 1039 |
| pst_clkbuf_4 | 10 / 10 | 4 / - | 520 / 846 | 11% / 14% | 224 (30 ps) | 1448 (power x0.9) | 466 |
| pst_clkbuf_8 | 20 / 20 | 4 / - | 998 / 1613 | 11% / 13% | 232 (30 ps) | 2769 (power x1.0) | 1043 |
| pst_clkbuf_16 | 40 / 40 | 4 / - | 1922 / 3175 | 10% / 12% | 227 (30 ps) | 5104 | 1064 |

## Beside the paper (comparisons, not pass marks: 7 nm FinFET at 0.7 V there, SKY130 at 1.8 V here)

| | paper | ours (tt, extracted) |
|---|---|---|
| Qcrit ranking | PST > FO > ST > CL | x1: PST first at every rise constant on the high node (then FO > ST from 10 ps, ST > FO up to 8 ps); on the low node PST and FO tie at 20 ps (47.0 / 47.1 fC) and FO leads at 30 ps. x2 to x8: FO > PST > ST > CL. Every hardened inverter is above classic at every rise constant and drive, except st_inv_2's low node at 30 ps (-1 %). |
| Qcrit gain of PST over classic | about +60 % (conclusions); earlier proposals +20 % | x1: +112 % (high node) / +70 % (low node), mean over 2 to 30 ps; x2 to x8: +25 to +49 % (the replica is D/2 from x2 up; at x1 it is one finger, the same as the main device) |
| max switching time (Table I) | CL 82 ps, PST 41 ps (half), ST 67 ps, FO 42 ps | over the whole range all inverters but the folded one reach about 240 to 260 ps (high node, 30 ps, top charge); folded about 190 ps. At one strike (10 ps, 30 fC per unit, high node) classic 110 to 116 ps, PST 82 ps at x1 but 117 to 123 ps from x2, ST 105 to 123 ps, folded 78 to 84 ps. Only the folded inverter shortens the pulse at every drive; the paper's halving by PST is not reproduced. |
| terminals on the output (Table II) | CL 2, PST 4, ST 4, FO 4 | at x1 (one finger per device) the extracted count is the paper's: 2, 4, 4, 4. At every drive the extracted count, one per finger, equals the topology's finger count (23 of 23 cells), and per device the topology gives the paper's numbers |
| propagated Qcrit (Fig. 9): extra charge before the fourth output flips | ST best, above all at short rise constants (+1.26 fC, over 70 %); PST next (+0.66 fC mean); folded a poor increase, and below Qcrit above 9 ps | the paper's order at x1. High node, 2 / 30 ps: ST +37.3 / +20.9 fC, PST +23.0 / +17.8, folded +11.3 / +10.7, classic +6.0 / +5.5; low node ST +60.2 / +22.7, PST +30.1 / +18.4, folded +13.2 / +8.7, classic +6.8 / +4.3. ST's lead is largest at 2 ps, as in the paper. From x2 ST and PST are level. The fourth output never flips below Qcrit here: folded masks more than classic at every drive and rise constant |
| noise: power for 1 ns failed in 10 ns | CL 2.31 uW, PST 14.77 uW (x6.4), then FO and ST | x1: PST x4.2, FO x3.3, ST x2.7 of classic's power (amplitude squared): the paper's ranking. From x2 the folded inverter leads (x2.7 to x3.4), PST x1.9 to x2.1, ST x1.4 to x1.6 |

## Masking along the chain: propagated Qcrit (Fig. 9)

`reports/set/fig9_xD.png` plots, per drive, the charge on the first output that flips the fourth
output minus the Qcrit of the first (tables above). A pulse that just crosses Vdd/2 at the struck
node is narrow, and the next three stages filter it (electrical masking): the fourth output needs
more charge at every cell, drive and rise constant. The extra charge grows with the drive (the next
stage's input capacitance grows with it). At the same drive every hardened style masks more than
classic (folded included, at every drive and rise constant; the smallest extra charge of all is
classic_inv_1's, 4.3 fC at 28 ps, low node). At x1 the ST inverter masks most, above all at 2 ps (high
node +37 fC, low node +60, against classic's +6 and +7; its error devices' gates sit on the output, so
each stage adds load and feedback), then PST, then folded: the paper's order. From x2 on, ST and PST
are within 10 % of each other (PST slightly ahead at x2 and x4) and folded follows, close to them at x8. The masking of a PST chain is not the replica's work: the replica-cut copy masks as
much as the intact cell (`build/set_test`, +24.6 against +23.1 fC at 2 ps high node), so it comes
from the extra gate load and wiring of each stage.

In the buffers each chain stage is two inverters, so the strike passes seven stages before the fourth
output: their propagated Qcrit is several times their Qcrit and at 2 ps above the range for most
(a 2 ps pulse on X dies inside the next buffer). These are not comparable with the inverters'.
The bisection assumes that the fourth output flips for every charge above the edge; the buffers'
non-monotonic values over the rise constant (pst_buf_4 high node: 577 fC at 10 ps, 152 at 20 ps)
come from that filtering of short pulses, not from a failed search (each bracket is the last charge
without and the first with a flip).

## Buffers and clock buffers
The strike is on the buffer's output X (its second stage); the bracket compares with the classic
inverter of the same drive. PST buffers gain +0 to +34 % with their output stage's replica at D/2
(error devices' share 10 to 21 %), except pst_buf_2's low node (-2 to -4 %). The clock buffers, whose
nfets are narrowed to wn 0.42 for rise/fall balance (`reports/sizing.md`), lose low-node Qcrit: -18 to
-21 % for pst_clkbuf_4 and -1 to -6 % for pst_clkbuf_8 against the classic inverter of the same drive,
while their high node gains up to +10 %. A clock-tree user who needs the low node hardened should know
this; a wider replica nfet in the clock buffers is the remedy to try.

## The damaged copy: replica disconnected

`tests/cases/set/cut_replica.sh` makes the damaged copy: on every internal net that joins a replica
transistor to an error transistor (nL, nH), the replica transistor's terminal is moved onto a node of its
own. The replica transistors keep their gates on the input and the error transistors stay on the output
with the net's extracted R and C: only the restoring current from the replica path is gone. The bench
measures the error devices' share of the restoring current at Vdd/2 and flags "replica not effective" when
it is below 0.1 % (`replica_min_share`): the flag follows the physics, not a Qcrit threshold. Intact
pst_inv_1: 33 % (high) / 41 % (low), not flagged; cut copy: 0 %, flagged. A second copy (`--strip`) also
removes the replica and error transistors.

Measured by `make set-test` (coarse grid 2:30:7 ps, 2:64:2 fC; bisection, fC):

| state, rise constant | replica cut | replica and error removed | classic_inv_1 | intact pst_inv_1 | cut within one step (2 fC) of classic? |
|---|---|---|---|---|---|
| high, 2 ps | 12.7 | 9.0 | 5.0 | 12.9 | no |
| high, 16 ps | 22.7 | 17.2 | 12.4 | 25.6 | no |
| high, 30 ps | 30.5 | 24.3 | 19.3 | 36.5 | no |
| low, 2 ps | 13.5 | 10.0 | 6.8 | 14.9 | no |
| low, 16 ps | 29.7 | 25.0 | 24.7 | 40.2 | no |
| low, 30 ps | 43.7 | 38.9 | 41.9 | 63.8 | yes |

"Within one sweep step of classic" holds only for the low node at 30 ps. As the reference bench predicted,
the cut copy keeps most of PST's Qcrit at 2 ps (12.7 of 12.9 fC) and loses much of it at 30 ps (30.5 of
36.5, 43.7 of 63.8): at short rise constants the node's capacitance decides, at long ones the restoring
current. The cut copy cannot fall to classic because capacitance is still there that the classic
cell does not have: the replica and error devices' gates and diffusions, and the wiring of a 6-site cell.
Even with those transistors removed the struck node keeps 2.0 fF of extracted wiring on Y (classic_inv_1:
0.55 fF) and the next stage's input wiring of 3.3 fF on A (classic_inv_1: 0.37 fF), about 4 fC at Vdd/2,
which is the gap that remains at 2 ps. The CI test asserts the flag on the cut copy (and not on the intact
cell) and a loss of Qcrit at the longest rise constant; it prints the table above.

## Equal area: PST or a bigger classic inverter?

A classic inverter of twice the drive has about the transistor width and input capacitance of a PST
cell (x1: pst_inv_1 6 sites, classic_inv_2 4 sites). Measured (table above): classic at 2x drive
has a Qcrit above PST's at every rise constant at x2 and x4, and at x1 from 20 ps on; PST wins only at
x1 and short rise constants (2 ps: 12.9 against 11.4 fC high node, 14.9 against 14.6 low; 10 ps high
node: 20.7 against 20.4). Noise: classic_inv_2 reaches 1 ns of failure at
845 uA, pst_inv_1 at 811 uA. So for Qcrit and noise alone, upsizing wins, in less area.
Where PST wins: drive for drive. At the same output strength and delay class as the kit cell
(`reports/speed.md`) it raises Qcrit by 25 to 112 % over classic and cuts the failed time under noise.
It does not win on input load: pst_inv_1's input capacitance is 2.8x the kit inv_1's, above
classic_inv_2's. Nor on the output terminal count (Table II): classic at 2x keeps 2 transistors on the
output against PST's 4. In SKY130 at 1.8 V, a user who can afford the area and input load of a hardened
cell gets as much or more Qcrit from a classic cell of twice the drive; PST is the choice when the
drive (and so the downstream timing and power) must stay as it is.

### Sizing the replica: a measured variant (not in the library)
The replica and error devices are D/2 (one finger at x1). `pst_inv_2` with replica and error devices at
D instead (built by the generator from a modified `cells/inv_pst.topo` in `build/`, extracted, not
DRC/LVS-checked) needs 9 sites instead of 8; the error devices' share of the restoring current rises
from 19 % / 20 % to 31 % / 36 %. Qcrit (fC, high / low node):

| cell | sites | 2 ps | 30 ps | noise for 1 ns failed (uA) |
|---|---|---|---|---|
| pst_inv_2 (replica D/2, library) | 8 | 17.2 / 20.9 | 54.6 / 98.4 | 1182 |
| pst_inv_2, replica D | 9 | 22.5 / 27.3 | 67.8 / 126.3 | 1513 |
| classic_inv_4 | 5 | 19.2 / 25.0 | 75.1 / 155.4 | 1540 |

A full replica makes PST beat the classic cell of twice its drive at short rise constants (+17 % / +9 % at
2 ps) and nearly match its noise, but it still loses at long rise constants and costs 9 sites against 5.
It is a candidate drive variant for release 2, not adopted here.

## Corners: ss and ff beside tt

`make -j8 set-corners` runs the inverters of every style at x1 and x2 (`flow/set/corners.list`) also
at ss (1.60 V, 100 C) and ff (1.95 V, -40 C) of `tech/sky130A/corners.tsv`, on the same tt-extracted
netlists, and writes `reports/set/corners_x1.png` and `corners_x2.png` (Qcrit over rise constant, one
colour per cell, one line style per corner) and the tables below (`flow/set/corners.py build/set
reports/set tt,ss,ff`). It took about 25 min on 8 cores (shared with a CI run). At ff the low-node Qcrit of pst_inv_1, fold_inv_1
and fold_inv_2 at 30 ps lies above the default 75 fC per drive unit: those three ff runs use 105 fC
per unit (`flow/set/sweep.tsv`), so every edge is inside its grid.

What the corners show:
- The order of the styles is the same at every corner, except close to where two curves cross. At x1
  PST has the highest Qcrit at every rise constant on the high node; ST is above the folded inverter
  below about 8 ps and below it after. On the low node PST leads at short rise constants and the
  folded inverter catches up at 30 ps (tt 63.8 against 66.5 fC, ff 89.4 against 95.1, ss 41.1 against
  40.8). At x2 the folded inverter leads from 10 ps on, then PST, ST, classic.
- The gain over classic at the same corner moves by at most 12 points of percent between corners
  (pst_inv_1 low node: +70 % tt, +82 % ss, +62 % ff). ST and PST gain more at ss than at tt, where
  hardening is needed most; the folded inverter's gain stays within 4 points.
- Absolute Qcrit falls at ss: the weakest point of the library is classic_inv_1's high node at 2 ps,
  4.2 fC at ss against 5.0 at tt; the low node at 30 ps loses most (classic_inv_1 41.9 -> 25.7 fC,
  -39 %; pst_inv_1 63.8 -> 41.1 fC, -36 %), as the restoring nfet current drops with the supply and the
  temperature. A user who budgets Qcrit should budget at ss.
- st_inv_2's low node at 30 ps stays at classic's level at every corner (-1 % tt, +1 % ss, -3 % ff):
  at x2 the ST error devices add little restoring current on that node.

#### Qcrit (fC, bisection) by corner, high node; in brackets: vs classic of the same drive and corner

| cell | tt 2 ps | ss 2 ps | ff 2 ps | tt 10 ps | ss 10 ps | ff 10 ps | tt 30 ps | ss 30 ps | ff 30 ps |
|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | 5.0 | 4.2 | 5.5 | 9.4 | 7.5 | 10.7 | 19.3 | 14.6 | 22.4 |
| st_inv_1 | 11.2 (+124%) | 9.8 (+132%) | 12.3 (+123%) | 16.6 (+76%) | 13.8 (+84%) | 18.6 (+73%) | 27.5 (+43%) | 21.8 (+49%) | 31.4 (+40%) |
| pst_inv_1 | 12.9 (+158%) | 11.1 (+163%) | 14.3 (+159%) | 20.7 (+120%) | 16.7 (+123%) | 23.7 (+121%) | 36.5 (+89%) | 27.9 (+91%) | 42.4 (+89%) |
| fold_inv_1 | 9.1 (+82%) | 7.7 (+83%) | 10.3 (+86%) | 17.1 (+82%) | 13.5 (+80%) | 20.0 (+87%) | 34.9 (+81%) | 26.2 (+79%) | 42.0 (+88%) |
| classic_inv_2 | 11.4 | 9.6 | 12.5 | 20.4 | 16.3 | 23.2 | 40.4 | 30.7 | 46.7 |
| st_inv_2 | 14.9 (+31%) | 13.0 (+35%) | 16.3 (+30%) | 24.1 (+18%) | 19.8 (+22%) | 27.0 (+16%) | 43.4 (+8%) | 34.2 (+11%) | 49.9 (+7%) |
| pst_inv_2 | 17.2 (+52%) | 14.7 (+53%) | 19.1 (+53%) | 29.4 (+44%) | 23.7 (+45%) | 33.8 (+45%) | 54.6 (+35%) | 41.5 (+35%) | 64.2 (+38%) |
| fold_inv_2 | 17.4 (+53%) | 14.6 (+52%) | 19.6 (+56%) | 33.0 (+62%) | 26.0 (+59%) | 38.9 (+67%) | 68.3 (+69%) | 51.2 (+67%) | 82.3 (+76%) |

#### Qcrit (fC, bisection) by corner, low node; in brackets: vs classic of the same drive and corner

| cell | tt 2 ps | ss 2 ps | ff 2 ps | tt 10 ps | ss 10 ps | ff 10 ps | tt 30 ps | ss 30 ps | ff 30 ps |
|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | 6.8 | 5.1 | 8.5 | 17.2 | 11.3 | 23.8 | 41.9 | 25.7 | 60.4 |
| st_inv_1 | 12.9 (+91%) | 10.6 (+108%) | 15.2 (+80%) | 23.5 (+37%) | 17.0 (+50%) | 30.4 (+28%) | 46.3 (+10%) | 30.3 (+18%) | 64.6 (+7%) |
| pst_inv_1 | 14.9 (+120%) | 12.0 (+135%) | 17.6 (+108%) | 29.9 (+74%) | 21.3 (+88%) | 39.1 (+65%) | 63.8 (+52%) | 41.1 (+60%) | 89.4 (+48%) |
| fold_inv_1 | 11.3 (+67%) | 8.7 (+71%) | 13.9 (+64%) | 27.6 (+61%) | 18.4 (+63%) | 37.7 (+59%) | 66.5 (+59%) | 40.8 (+59%) | 95.1 (+57%) |
| classic_inv_2 | 14.6 | 11.4 | 17.9 | 34.8 | 23.5 | 47.1 | 82.0 | 51.3 | 116.4 |
| st_inv_2 | 17.9 (+23%) | 14.4 (+27%) | 21.3 (+19%) | 37.3 (+7%) | 26.3 (+12%) | 48.9 (+4%) | 80.9 (-1%) | 52.1 (+1%) | 113.0 (-3%) |
| pst_inv_2 | 20.9 (+43%) | 16.6 (+46%) | 25.0 (+39%) | 44.8 (+29%) | 31.4 (+34%) | 58.8 (+25%) | 98.4 (+20%) | 63.2 (+23%) | 137.3 (+18%) |
| fold_inv_2 | 22.0 (+51%) | 16.8 (+48%) | 27.4 (+53%) | 54.6 (+57%) | 36.1 (+54%) | 75.0 (+59%) | 131.3 (+60%) | 80.3 (+56%) | 188.4 (+62%) |

#### Mean Qcrit gain over classic of the same drive and corner, all rise constants (high / low node)

| cell | tt | ss | ff |
|---|---|---|---|
| st_inv_1 | +68% / +32% | +76% / +43% | +66% / +25% |
| pst_inv_1 | +112% / +70% | +115% / +82% | +114% / +62% |
| fold_inv_1 | +81% / +61% | +80% / +62% | +87% / +59% |
| st_inv_2 | +15% / +5% | +19% / +9% | +14% / +3% |
| pst_inv_2 | +41% / +27% | +42% / +31% | +43% / +24% |
| fold_inv_2 | +64% / +58% | +61% / +54% | +70% / +59% |

## What is left
- The x16 buffers run on a coarser grid (5 rise constants); the others on the full 15 x 25 grid.
- ss and ff are run for x1 and x2 only (`make set-corners`); x4 and up, the buffers and the clock
  buffers only at tt. The netlists are extracted once (tt); the corner changes models, supply and
  temperature, not the parasitics.
- pst_inv_8 and the x16 buffers search the propagated Qcrit only up to the grid's largest charge (their
  transients at twice that charge and 2 ps stall); where the fourth output does not flip there, the
  table says "> range".
