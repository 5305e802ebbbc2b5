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

## Results (tt; tables from `flow/set/summary.py build/set tt`)
#### Qcrit (fC, bisection), high node; in brackets: vs classic of the same drive

| cell | 2 ps | 10 ps | 20 ps | 30 ps | max tsw (ps) |
|---|---|---|---|---|---|
| classic_inv_1 | 5.0 | 9.4 | 14.4 | 19.3 | 238 |
| classic_inv_2 | 11.4 | 20.4 | 30.5 | 40.4 | 247 |
| classic_inv_4 | 19.2 | 36.5 | 56.1 | 75.1 | 239 |
| classic_inv_8 | 35.4 | 69.4 | 105.8 | 141.5 | 248 |
| st_inv_1 | 11.2 (+124%) | 16.6 (+76%) | 22.2 (+54%) | 27.5 (+43%) | 254 |
| st_inv_2 | 14.9 (+31%) | 24.1 (+18%) | 33.9 (+11%) | 43.4 (+8%) | 253 |
| st_inv_4 | 27.1 (+41%) | 46.1 (+27%) | 66.4 (+18%) | 85.7 (+14%) | 246 |
| st_inv_8 | 50.7 (+43%) | 88.2 (+27%) | 126.9 (+20%) | 163.8 (+16%) | 250 |
| pst_inv_1 | 12.9 (+158%) | 20.7 (+120%) | 28.7 (+100%) | 36.5 (+89%) | 255 |
| pst_inv_2 | 17.2 (+52%) | 29.4 (+44%) | 42.3 (+38%) | 54.6 (+35%) | 259 |
| pst_inv_4 | 31.8 (+66%) | 55.8 (+53%) | 80.7 (+44%) | 104.7 (+39%) | 254 |
| pst_inv_8 | 51.9 (+46%) | 97.0 (+40%) | 143.3 (+35%) | 187.2 (+32%) | 255 |
| fold_inv_1 | 9.1 (+82%) | 17.1 (+82%) | 26.0 (+81%) | 34.9 (+81%) | 189 |
| fold_inv_2 | 17.4 (+53%) | 33.0 (+62%) | 50.9 (+67%) | 68.3 (+69%) | 187 |
| fold_inv_4 | 33.0 (+72%) | 64.3 (+76%) | 98.3 (+75%) | 131.7 (+75%) | 192 |
| fold_inv_8 | 58.9 (+66%) | 125.7 (+81%) | 191.9 (+81%) | 256.3 (+81%) | 198 |
| pst_buf_2 | 14.0 (+23%) | 25.7 (+26%) | 37.9 (+24%) | 49.6 (+23%) | 251 |
| pst_buf_4 | 19.2 (+0%) | 40.0 (+10%) | 62.3 (+11%) | 83.3 (+11%) | 234 |
| pst_buf_8 | 35.4 (+0%) | 74.1 (+7%) | 115.7 (+9%) | 156.2 (+10%) | 238 |
| pst_buf_16 | 53.4 | - | - | 280.7 | 240 |
| pst_clkbuf_4 | 18.0 (-6%) | 38.2 (+5%) | 60.2 (+7%) | 81.3 (+8%) | 231 |
| pst_clkbuf_8 | 33.7 (-5%) | 72.9 (+5%) | 114.6 (+8%) | 155.0 (+10%) | 235 |
| pst_clkbuf_16 | 47.8 | - | - | 257.1 | 238 |

#### Qcrit (fC, bisection), low node; in brackets: vs classic of the same drive

| cell | 2 ps | 10 ps | 20 ps | 30 ps | max tsw (ps) |
|---|---|---|---|---|---|
| classic_inv_1 | 6.8 | 17.2 | 29.6 | 41.9 | 149 |
| classic_inv_2 | 14.6 | 34.8 | 58.5 | 82.0 | 160 |
| classic_inv_4 | 25.0 | 64.0 | 110.0 | 155.4 | 157 |
| classic_inv_8 | 40.7 | 106.3 | 182.5 | 258.1 | 169 |
| st_inv_1 | 12.9 (+91%) | 23.5 (+37%) | 35.0 (+18%) | 46.3 (+10%) | 133 |
| st_inv_2 | 17.9 (+23%) | 37.3 (+7%) | 59.3 (+1%) | 80.9 (-1%) | 152 |
| st_inv_4 | 32.7 (+30%) | 71.9 (+12%) | 115.6 (+5%) | 158.9 (+2%) | 152 |
| st_inv_8 | 60.1 (+47%) | 133.9 (+26%) | 216.5 (+19%) | 298.5 (+16%) | 159 |
| pst_inv_1 | 14.9 (+120%) | 29.9 (+74%) | 47.0 (+59%) | 63.8 (+52%) | 124 |
| pst_inv_2 | 20.9 (+43%) | 44.8 (+29%) | 71.7 (+23%) | 98.4 (+20%) | 155 |
| pst_inv_4 | 38.2 (+53%) | 85.4 (+33%) | 138.4 (+26%) | 190.9 (+23%) | 156 |
| pst_inv_8 | 57.1 (+40%) | 133.9 (+26%) | 221.2 (+21%) | 308.5 (+20%) | 167 |
| fold_inv_1 | 11.3 (+67%) | 27.6 (+61%) | 47.1 (+59%) | 66.5 (+59%) | 103 |
| fold_inv_2 | 22.0 (+51%) | 54.6 (+57%) | 93.1 (+59%) | 131.3 (+60%) | 104 |
| fold_inv_4 | 41.2 (+64%) | 105.6 (+65%) | 180.3 (+64%) | 254.4 (+64%) | 107 |
| fold_inv_8 | 72.4 (+78%) | 201.3 (+89%) | 346.0 (+90%) | 487.8 (+89%) | 110 |
| pst_buf_2 | 14.3 (-2%) | 33.3 (-4%) | 56.0 (-4%) | 78.9 (-4%) | 152 |
| pst_buf_4 | 25.9 (+4%) | 71.9 (+12%) | 126.4 (+15%) | 180.3 (+16%) | 148 |
| pst_buf_8 | 48.3 (+19%) | 136.8 (+29%) | 241.7 (+32%) | 346.0 (+34%) | 153 |
| pst_buf_16 | 54.6 | - | - | 396.6 | 168 |
| pst_clkbuf_4 | 20.7 (-18%) | 51.4 (-20%) | 87.5 (-21%) | 122.6 (-21%) | 203 |
| pst_clkbuf_8 | 40.1 (-1%) | 101.1 (-5%) | 172.0 (-6%) | 241.7 (-6%) | 208 |
| pst_clkbuf_16 | 50.1 | - | - | 333.6 | 211 |

#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, high node struck; in brackets: minus Qcrit (masking)

| cell | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| classic_inv_1 | 11.1 (+6.0) | 14.7 (+5.3) | 19.8 (+5.5) | 24.8 (+5.5) |
| classic_inv_2 | 26.2 (+14.9) | 33.5 (+13.1) | 43.5 (+13.0) | 53.8 (+13.4) |
| classic_inv_4 | 42.5 (+23.3) | 57.1 (+20.7) | 77.1 (+20.9) | 97.6 (+22.4) |
| classic_inv_8 | 82.6 (+47.2) | 110.7 (+41.3) | 148.2 (+42.5) | 185.7 (+44.2) |
| st_inv_1 | 48.6 (+37.3) | 39.0 (+22.4) | 43.4 (+21.2) | 48.4 (+20.9) |
| st_inv_2 | 45.6 (+30.7) | 48.5 (+24.4) | 57.6 (+23.7) | 67.2 (+23.8) |
| st_inv_4 | 80.0 (+52.9) | 88.8 (+42.6) | 108.1 (+41.7) | 128.0 (+42.3) |
| st_inv_8 | 151.8 (+101.1) | 168.2 (+80.0) | 205.7 (+78.8) | 243.2 (+79.4) |
| pst_inv_1 | 36.0 (+23.0) | 40.4 (+19.7) | 47.1 (+18.3) | 54.3 (+17.8) |
| pst_inv_2 | 47.9 (+30.7) | 55.5 (+26.1) | 67.2 (+25.0) | 79.2 (+24.7) |
| pst_inv_4 | 87.6 (+55.8) | 102.8 (+47.0) | 126.3 (+45.6) | 150.3 (+45.6) |
| pst_inv_8 | 144.4 (+92.6) | 175.5 (+78.5) | 220.0 (+76.8) | 265.1 (+77.9) |
| fold_inv_1 | 20.4 (+11.3) | 27.3 (+10.2) | 36.4 (+10.4) | 45.6 (+10.7) |
| fold_inv_2 | 38.5 (+21.2) | 52.3 (+19.3) | 70.5 (+19.6) | 88.6 (+20.3) |
| fold_inv_4 | 75.9 (+42.9) | 101.7 (+37.4) | 136.8 (+38.5) | 171.4 (+39.7) |
| fold_inv_8 | 154.1 (+95.2) | 203.3 (+77.6) | 271.3 (+79.4) | 338.1 (+81.7) |
| pst_buf_2 | > range | 68.4 (+42.7) | 72.5 (+34.6) | 82.2 (+32.6) |
| pst_buf_4 | > range | 576.9 (+536.9) | 152.1 (+89.8) | 149.7 (+66.4) |
| pst_buf_8 | > range | > range | 326.4 (+210.6) | 297.1 (+140.9) |
| pst_buf_16 | > range | - | - | 604.7 (+324.0) |
| pst_clkbuf_4 | > range | 226.5 (+188.2) | 122.8 (+62.5) | 136.2 (+54.9) |
| pst_clkbuf_8 | > range | 645.1 (+572.2) | 257.2 (+142.7) | 271.3 (+116.3) |
| pst_clkbuf_16 | > range | - | - | 497.8 (+240.8) |

#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, low node struck; in brackets: minus Qcrit (masking)

| cell | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| classic_inv_1 | 13.5 (+6.8) | 22.5 (+5.3) | 34.2 (+4.6) | 46.2 (+4.3) |
| classic_inv_2 | 31.5 (+16.9) | 47.9 (+13.1) | 70.2 (+11.6) | 93.0 (+11.1) |
| classic_inv_4 | 51.9 (+26.8) | 84.7 (+20.7) | 128.6 (+18.6) | 172.6 (+17.1) |
| classic_inv_8 | 104.9 (+64.2) | 155.3 (+48.9) | 227.9 (+45.4) | 301.8 (+43.7) |
| st_inv_1 | 73.2 (+60.2) | 50.9 (+27.4) | 59.1 (+24.1) | 68.9 (+22.7) |
| st_inv_2 | 53.5 (+35.5) | 64.6 (+27.3) | 83.9 (+24.7) | 104.2 (+23.2) |
| st_inv_4 | 100.5 (+67.8) | 119.8 (+47.9) | 158.5 (+42.9) | 199.5 (+40.6) |
| st_inv_8 | 189.3 (+129.2) | 224.4 (+90.5) | 295.9 (+79.4) | 373.2 (+74.7) |
| pst_inv_1 | 45.0 (+30.1) | 53.1 (+23.2) | 67.0 (+20.0) | 82.3 (+18.4) |
| pst_inv_2 | 58.7 (+37.9) | 73.1 (+28.3) | 96.8 (+25.1) | 121.7 (+23.4) |
| pst_inv_4 | 107.5 (+69.3) | 136.8 (+51.4) | 183.7 (+45.3) | 233.5 (+42.6) |
| pst_inv_8 | 187.8 (+130.7) | 231.2 (+97.3) | 307.9 (+86.7) | 389.4 (+80.9) |
| fold_inv_1 | 24.5 (+13.2) | 38.0 (+10.4) | 56.5 (+9.3) | 75.2 (+8.7) |
| fold_inv_2 | 45.6 (+23.5) | 73.1 (+18.5) | 109.7 (+16.6) | 146.9 (+15.6) |
| fold_inv_4 | 91.7 (+50.5) | 143.8 (+38.2) | 214.7 (+34.4) | 286.2 (+31.8) |
| fold_inv_8 | 195.1 (+122.8) | 287.7 (+86.4) | 423.6 (+77.6) | 559.6 (+71.8) |
| pst_buf_2 | 72.2 (+57.9) | 73.1 (+39.8) | 91.0 (+34.9) | 112.4 (+33.5) |
| pst_buf_4 | 491.3 (+465.4) | 135.6 (+63.7) | 179.6 (+53.2) | 228.8 (+48.5) |
| pst_buf_8 | 946.3 (+897.9) | 272.5 (+135.6) | 358.0 (+116.3) | 456.4 (+110.4) |
| pst_buf_16 | > range | - | - | 641.8 (+245.2) |
| pst_clkbuf_4 | 442.1 (+421.4) | 109.3 (+57.9) | 133.9 (+46.4) | 165.5 (+42.9) |
| pst_clkbuf_8 | 783.4 (+743.3) | 224.4 (+123.3) | 273.6 (+101.7) | 336.9 (+95.2) |
| pst_clkbuf_16 | > range | - | - | 546.2 (+212.6) |

#### Mean Qcrit gain over classic of the same drive, all rise constants (high / low node)

| style | x1 | x2 | x4 | x8 |
|---|---|---|---|---|
| st | +68% / +32% | +15% / +5% | +23% / +10% | +25% / +24% |
| pst | +112% / +70% | +41% / +27% | +49% / +31% | +38% / +25% |
| fold | +81% / +61% | +64% / +58% | +75% / +65% | +80% / +88% |

#### Switching time at the same strike (tau 10 ps; charge per drive unit), high / low node (ps)

| cell | 30 fC/unit | 60 fC/unit |
|---|---|---|
| classic_inv_1 | 110 / 68 | 129 / 90 |
| classic_inv_2 | 116 / 71 | 137 / 97 |
| classic_inv_4 | 110 / 72 | 130 / 94 |
| classic_inv_8 | 116 / 78 | 136 / 101 |
| st_inv_1 | 105 / 45 | 163 / 100 |
| st_inv_2 | 123 / 61 | 149 / 103 |
| st_inv_4 | 120 / 62 | 143 / 100 |
| st_inv_8 | 121 / 66 | 144 / 102 |
| pst_inv_1 | 82 / 4 | 171 / 96 |
| pst_inv_2 | 117 / 48 | 157 / 108 |
| pst_inv_4 | 118 / 51 | 153 / 108 |
| pst_inv_8 | 123 / 63 | 151 / 111 |
| fold_inv_1 | 78 / 21 | 114 / 79 |
| fold_inv_2 | 79 / 23 | 112 / 80 |
| fold_inv_4 | 82 / 27 | 115 / 82 |
| fold_inv_8 | 84 / 30 | 118 / 85 |
| pst_buf_2 | 120 / 57 | 152 / 108 |
| pst_buf_4 | 109 / 57 | 129 / 95 |
| pst_buf_8 | 110 / 58 | 130 / 97 |
| pst_buf_16 | - / - | - / - |
| pst_clkbuf_4 | 107 / 92 | 126 / 119 |
| pst_clkbuf_8 | 108 / 93 | 128 / 122 |
| pst_clkbuf_16 | - / - | - / - |

#### Equal area: PST against classic at twice the drive (Qcrit fC, bisection)

| PST cell | classic 2x | state | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|---|---|
| pst_inv_1 | classic_inv_2 | high | 12.9 / 11.4 | 20.7 / 20.4 | 28.7 / 30.5 | 36.5 / 40.4 |
| pst_inv_1 | classic_inv_2 | low | 14.9 / 14.6 | 29.9 / 34.8 | 47.0 / 58.5 | 63.8 / 82.0 |
| pst_inv_2 | classic_inv_4 | high | 17.2 / 19.2 | 29.4 / 36.5 | 42.3 / 56.1 | 54.6 / 75.1 |
| pst_inv_2 | classic_inv_4 | low | 20.9 / 25.0 | 44.8 / 64.0 | 71.7 / 110.0 | 98.4 / 155.4 |
| pst_inv_4 | classic_inv_8 | high | 31.8 / 35.4 | 55.8 / 69.4 | 80.7 / 105.8 | 104.7 / 141.5 |
| pst_inv_4 | classic_inv_8 | low | 38.2 / 40.7 | 85.4 / 106.3 | 138.4 / 182.5 | 190.9 / 258.1 |

#### Per cell: terminals on the output, restoring current at Vdd/2, replica share, noise

| cell | terminals on output, per finger: extracted / topology | per device: topology / paper | I restore high / low (uA) | error devices' share high / low | max tsw (ps, at tau) | noise amplitude for 1 ns failed (uA) | runtime (s) |
|---|---|---|---|---|---|---|---|
| classic_inv_1 | 2 / 2 | 2 / 2 | 120 / 290 | - | 238 (30 ps) | 396 | 203 |
| classic_inv_2 | 4 / 4 | 2 / 2 | 240 / 553 | - | 247 (30 ps) | 845 | 281 |
| classic_inv_4 | 8 / 8 | 2 / 2 | 471 / 1084 | - | 239 (30 ps) | 1540 | 591 |
| classic_inv_8 | 16 / 16 | 2 / 2 | 882 / 1842 | - | 248 (30 ps) | 2808 | 1049 |
| st_inv_1 | 4 / 4 | 4 / 4 | 126 / 273 | 6% / 11% | 254 (30 ps) | 649 (power x2.7) | 420 |
| st_inv_2 | 6 / 6 | 4 / 4 | 233 / 526 | 3% / 5% | 253 (30 ps) | 1001 (power x1.4) | 542 |
| st_inv_4 | 12 / 12 | 4 / 4 | 476 / 1045 | 2% / 4% | 246 (30 ps) | 1901 (power x1.5) | 957 |
| st_inv_8 | 24 / 24 | 4 / 4 | 914 / 1979 | 3% / 4% | 250 (30 ps) | 3564 (power x1.6) | 2041 |
| pst_inv_1 | 4 / 4 | 4 / 4 | 177 / 403 | 33% / 41% | 255 (30 ps) | 810 (power x4.2) | 317 |
| pst_inv_2 | 6 / 6 | 4 / 4 | 289 / 633 | 19% / 20% | 259 (30 ps) | 1182 (power x2.0) | 456 |
| pst_inv_4 | 12 / 12 | 4 / 4 | 573 / 1251 | 19% / 20% | 254 (30 ps) | 2257 (power x2.1) | 797 |
| pst_inv_8 | 24 / 24 | 4 / 4 | 1076 / 2118 | 19% / 17% | 255 (30 ps) | 3818 (power x1.8) | 2200 |
| fold_inv_1 | 4 / 4 | 4 / 4 | 217 / 462 | - | 189 (30 ps) | 715 (power x3.3) | 184 |
| fold_inv_2 | 8 / 8 | 4 / 4 | 430 / 907 | - | 187 (30 ps) | 1384 (power x2.7) | 313 |
| fold_inv_4 | 16 / 16 | 4 / 4 | 825 / 1761 | - | 192 (30 ps) | 2671 (power x3.0) | 716 |
| fold_inv_8 | 32 / 32 | 4 / 4 | 1584 / 3380 | - | 198 (30 ps) | 5150 (power x3.4) | 2202 |
| pst_buf_2 | 6 / 6 | 4 / - | 287 / 561 | 21% / 20% | 251 (30 ps) | 1009 (power x1.4) | 603 |
| pst_buf_4 | 10 / 10 | 4 / - | 517 / 1256 | 11% / 14% | 234 (30 ps) | 1662 (power x1.2) | 870 |
| pst_buf_8 | 20 / 20 | 4 / - | 967 / 2404 | 11% / 13% | 238 (30 ps) | 3112 (power x1.2) | 2497 |
| pst_buf_16 | 40 / 40 | 4 / - | 1794 / 2942 | 10% / 10% | 240 (30 ps) | 4697 | 2616 |
| pst_clkbuf_4 | 10 / 10 | 4 / - | 512 / 836 | 11% / 14% | 231 (30 ps) | 1497 (power x0.9) | 976 |
| pst_clkbuf_8 | 20 / 20 | 4 / - | 970 / 1631 | 11% / 13% | 235 (30 ps) | 2831 (power x1.0) | 2315 |
| pst_clkbuf_16 | 40 / 40 | 4 / - | 1696 / 2447 | 10% / 12% | 238 (30 ps) | 4226 | 2639 |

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
