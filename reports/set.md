# Strike bench: Qcrit, switching time and noise of the extracted cells

`mazebufgen set` reproduces section 3 of the strengthening paper on
our Magic-extracted netlists (R and C, `make extract`), at tt (1.80 V, 25 C, sky130A models),
one ngspice session per cell:

- a chain of four copies of the cell, the first driven by a DC input so that its output is
  either high or low (the fourth output is left open);
- a double-exponential current on the first output, fall constant 2.2 x rise constant: towards
  VGND when the node is high, towards VPWR when it is low (the polarity that upsets it);
- charge x rise constant swept; switching time = time the struck node spends past Vdd/2;
  Qcrit per rise constant = the edge where the switching time leaves zero, bracketed by the
  grid (within one charge step) and refined by bisection (10 halvings of 0..max charge);
- the propagated Qcrit (the strengthening paper, Fig. 9): the charge on the first output that flips the
  fourth output, by the same bisection over 0..2 x the largest charge (0..1 x for pst_inv_8 and the
  x16 buffers, whose transients at 2 x and 2 ps stall: `flow/strike/sweep.tsv`; every transient may
  take at most `max_points_factor` (5) x tstop/tmax accepted time points, `flow/strike/bench.tsv`: one
  that reaches it, or that ngspice ends with "Timestep too small", fails the run, named);
- 10 ns of uniform noise (a new value every 10 ps, linear in between, same seed for every cell)
  injected at the first output, the failed time (past Vdd/2) summed per amplitude;
- the terminals on the output counted from the extracted netlist (parallel fingers of one
  transistor count once, as the strengthening paper's Table II counts transistors), and the share of the
  restoring current at Vdd/2 carried by the error devices (the replica path).

Reproduce: `make -j8 set-all` (about 1.5 h on 8 cores, the x16 buffers and pst_inv_8 last; results in
`build/set/`), then
`make set-plots` (PNGs into `reports/set/`, the tables below on stdout from
`flow/strike/summary.py`, which begin with a line naming their run; `reports/set/qcrit_tt.csv`, which the
datasheets read). CI runs `make set-test` (`tests/set_test.sh`, about 110 s; that time was recorded in
25a0755, 2026-12-16, its run not recorded) and checks `reports/set/qcrit_tt.csv` of four x1 inverters at
2 and 30 ps with the independent bench of `verify/` (README, "Figures checked by a second bench").

## The runs behind this report

- "Results (tt)", its tables, `reports/set/qcrit_tt.csv`, the plots `fig5_*`, `fig8_*`, `fig9_*` and
  `noise_*`, and "Dense buffers: the column search": every cell but the tie by
  `make -f flow/strike.mk set-all SET_CELLS="..." SETDIR=DIR` in four runs, merged into `build/set`
  (files copied with their times), then `make set-plots` (its tables begin with their run line):
  st_inv_8 in `build/set-dbuf` (`-j5`, cores 3-7, commit f49e752 with uncommitted changes that do not
  touch st_inv_8's cell, 2026-12-17 23:10 to 23:37 UTC); ten inverters in `build/set-dbuf3` (`-j3`,
  cores 0-2, the same commit and cells, 23:19 to 23:48 UTC); the buffers, clock buffers and the five
  inverters whose cells changed in `build/set-dbuf4` (`-j8`, cores 0-7, commit 560d0fc, 2026-12-17
  23:58 to 2026-12-18 00:14 UTC), pst_buf_8 again there with `--prop-factor 1` (`-j1`, core 7, 00:14 to
  00:29 UTC). Machine: x86_64, AMD EPYC, 8 cores.
- "The lvtn band off the VGND edges": `make -j5 set-all` (39 min on 5 of 8 cores), then `make
  set-plots`, on the cells with 0.52 um nfets; committed in b1f5c88, 2026-12-16 (commit and cores of
  that run not recorded).
The runs below recorded neither commit nor cores: each is named by its command, the number of cores
this text gave it, and the commit and date that committed its results.
- "Dense cells against release 1": the dense cells by `make -j6 set-all` (about 1 h on 6 cores),
  committed in 97e88d1, 2026-12-16; the release-1 numbers from the first run of every cell (`make
  set-all`, its cores not recorded), committed in 285f458, 2026-12-16.
- The sections after the tables ("Beside the strengthening paper", masking, the buffers, the
  replica-cut copy, equal area, the replica variant): that first run and its `make set-test`, committed
  in 285f458 (the propagated Qcrit in df3b382), 2026-12-16; "about 1.5 h on 8 cores" above was
  recorded with it.
- "Corners": `make -j4 set-corners` (about 20 min on 4 of 8 cores), committed in 04dbbd4, 2026-12-16.

## Charge range and why

Default: 3 to 75 fC in steps of 3 fC **per drive unit** (`flow/strike/bench.tsv`), rise constants
2 to 30 ps in steps of 2 ps (the paper: 1 to 30 ps). The range is chosen so that the Qcrit edge of
every cell at every rise constant lies inside the grid, measured rather than extrapolated: the
smallest Qcrit measured is about 5 fC per unit (classic, high node, 2 ps: just above one step) and the
largest about 64 fC per unit (pst_inv_1, low node, 30 ps), below the top. The restoring current and
the node capacitance both grow with the drive, so Qcrit does too (classic high node at 30 ps:
19, 40, 75, 142 fC at x1, x2, x4, x8): a range per drive unit keeps the grid equally fine for every
drive. In physical terms, silicon collects about 10.3 fC per um of track per MeV cm2/mg of LET;
with a collection depth of order 1 to 2 um in a 130 nm bulk process, 75 fC is an ion of LET of a few
MeV cm2/mg, the threshold region where the styles differ. Heavier ions upset every cell; what then
matters is the switching time, which the bench records over the whole range. The strengthening paper's 0 to 45 fC
came from 5 nm FinFET measurements and does not carry over to SKY130 at 1.8 V.

The two x16 buffers run a coarser grid (`flow/strike/sweep.tsv`: rise constants 2:30:7, charges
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

## Results (tt; tables from `flow/strike/summary.py build/set tt`, dense cells, the column search's buffers)
### Dense buffers: the column search
The buffers and clock buffers are placed by the column search (README, "Column search") and sized
again on it (`reports/sizing.md`, "Buffers on the dense placement": a 3*D/8 first stage, wn 0.52 for
pst_buf_N and 0.48 for pst_clkbuf_N, wp 0.84), and st_inv_8 too is the column search's (11 sites).
fold_inv_1, pst_inv_2, pst_inv_8 and st_inv_2 carry their pin labels elsewhere (README, "Router": a
label only where OpenROAD's pin access finds a via), which moves the point from which the extraction
measures the output's resistance, and st_inv_4 is routed again. Every cell was run again at tt; the
ten unchanged inverters give the last run's `qcrit_tt.csv` rows digit for digit (Qcrit and propagated
Qcrit at every rise constant). Qcrit in fC (bisection), last run (f1d0e2e) -> now, with the width in
sites:

| cell | sites | high node 2 ps | high node 30 ps | low node 2 ps | low node 30 ps |
|---|---|---|---|---|---|
| st_inv_8 | 13 -> 11 | 44.8 -> 39.0 (-13 %) | 154.4 -> 150.9 (-2 %) | 53.0 -> 43.7 (-18 %) | 269.8 -> 250.5 (-7 %) |
| st_inv_4 | 7 -> 7 | 25.0 -> 24.2 (-4 %) | 82.5 -> 82.8 (+0 %) | 29.4 -> 28.3 (-4 %) | 141.9 -> 143.7 (+1 %) |
| pst_buf_2 | 13 -> 8 | 13.7 -> 13.1 (-4 %) | 48.9 -> 46.2 (-5 %) | 15.7 -> 16.2 (+3 %) | 83.6 -> 86.9 (+4 %) |
| pst_buf_4 | 13 -> 9 | 17.4 -> 17.7 (+2 %) | 81.3 -> 76.3 (-6 %) | 22.1 -> 23.0 (+4 %) | 152.2 -> 147.8 (-3 %) |
| pst_buf_8 | 18 -> 15 | 33.1 -> 31.3 (-5 %) | 160.3 -> 142.7 (-11 %) | 40.7 -> 40.1 (-1 %) | 287.4 -> 276.3 (-4 %) |
| pst_buf_16 | 26 -> 25 | 56.8 -> 54.8 (-3 %) | 305.4 -> 271.4 (-11 %) | 71.4 -> 67.0 (-6 %) | 559.7 -> 505.8 (-10 %) |
| pst_clkbuf_4 | 13 -> 9 | 16.8 -> 17.4 (+3 %) | 80.7 -> 76.0 (-6 %) | 19.5 -> 21.8 (+12 %) | 123.2 -> 137.3 (+11 %) |
| pst_clkbuf_8 | 18 -> 15 | 32.5 -> 30.8 (-5 %) | 159.7 -> 142.1 (-11 %) | 37.2 -> 38.4 (+3 %) | 237.0 -> 257.5 (+9 %) |
| pst_clkbuf_16 | 26 -> 25 | 54.6 -> 53.9 (-1 %) | 304.3 -> 270.5 (-11 %) | 64.7 -> 65.2 (+1 %) | 461.8 -> 475.8 (+3 %) |

fold_inv_1, pst_inv_2, pst_inv_8 and st_inv_2 move by 2 % at most. The dense buffers lose high-node
Qcrit at 30 ps (-5 to -11 %): their output stage carries less diffusion and wiring, and with the pfet
narrowed to 0.84 um its restoring current falls (pst_buf_8, high / low: 998 / 1989 -> 907 / 1942 uA).
The clock buffers' low node, held by the nfets, gains where the nfet widened from 0.42 to 0.48 um
(+3 to +12 %). The x16 buffers' grid stops at 960 fC (`flow/strike/sweep.tsv`: their transient at
1152 fC and 2 ps reaches the time-point limit); their largest Qcrit is 505.8 fC (pst_buf_16) and their
largest propagated Qcrit 937.0 fC (pst_clkbuf_16), both inside the grid. pst_buf_8 and pst_clkbuf_8 start
the propagated-Qcrit bisection at the largest charge (`--prop-factor 1`), as pst_inv_8 and st_inv_8:
at twice it and 2 ps the transient reaches the same limit.

### The lvtn band off the VGND edges: nfet 0.52 um per finger

The lvtn band now keeps 0.19 um clear of the VGND edges, so an nfet gate spans at most 0.37..0.89 um
and every nfet finger is 0.52 um wide (was 0.62 in classic and the buffers, 0.58 in ST and PST;
README, "Implants at abutment"). Every cell was run again at tt (`make -j5 set-all`, 39 min on 5 of 8
cores). Folded inverters and clock buffers already had 0.52 um nfets: their results are identical to
the last run, digit for digit. Qcrit in fC (bisection), dense cells with the old nfet -> with 0.52 um
(that run's cells; the buffers and st_inv_8 have changed since: "Dense buffers: the column search"):

| cell | old wn | high node 2 ps | high node 30 ps | low node 2 ps | low node 30 ps |
|---|---|---|---|---|---|
| classic_inv_1 | 0.62 | 4.9 -> 4.7 (-4 %) | 19.2 -> 19.0 (-1 %) | 6.7 -> 6.0 (-10 %) | 42.0 -> 35.4 (-16 %) |
| classic_inv_2 | 0.62 | 9.9 -> 9.4 (-4 %) | 38.5 -> 37.9 (-2 %) | 13.0 -> 11.8 (-9 %) | 79.9 -> 67.9 (-15 %) |
| classic_inv_8 | 0.62 | 33.7 -> 33.7 (+0 %) | 135.6 -> 139.7 (+3 %) | 42.5 -> 41.9 (-1 %) | 275.7 -> 256.3 (-7 %) |
| st_inv_1 | 0.58 | 9.0 -> 8.8 (-2 %) | 24.9 -> 24.6 (-1 %) | 10.7 -> 10.1 (-5 %) | 44.4 -> 40.5 (-9 %) |
| st_inv_2 | 0.58 | 13.7 -> 13.3 (-3 %) | 43.6 -> 43.1 (-1 %) | 16.8 -> 15.9 (-5 %) | 82.1 -> 74.5 (-9 %) |
| pst_inv_1 | 0.58 | 10.1 -> 9.8 (-3 %) | 32.7 -> 32.3 (-1 %) | 12.4 -> 11.7 (-6 %) | 63.0 -> 57.1 (-9 %) |
| pst_inv_2 | 0.58 | 15.9 -> 15.5 (-3 %) | 53.8 -> 53.1 (-1 %) | 19.3 -> 18.2 (-5 %) | 102.3 -> 92.7 (-9 %) |
| pst_inv_8 | 0.58 | 51.9 -> 48.9 (-6 %) | 194.8 -> 187.8 (-4 %) | 61.2 -> 54.8 (-11 %) | 352.4 -> 309.7 (-12 %) |
| pst_buf_2 | 0.62 | 14.1 -> 13.7 (-3 %) | 49.4 -> 48.9 (-1 %) | 16.9 -> 15.7 (-7 %) | 95.7 -> 83.6 (-13 %) |
| pst_buf_16 | 0.62 | 57.9 -> 56.8 (-2 %) | 315.6 -> 305.4 (-3 %) | 80.4 -> 71.4 (-11 %) | 667.7 -> 559.7 (-16 %) |

The low node, held by the nfets, loses most: -8.9 % on average over the changed cells and every rise
constant (-16 % at worst, at 30 ps, where Qcrit is the restoring current times the pulse length); the
high node, held by the unchanged pfets, -0.9 % on average. The styles keep their order.

### Dense cells against release 1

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
Hardness per area (sizing of the replica and error devices for Qcrit per site) is not studied here.
The sections below the tables (paper comparison, masking, buffers, damaged copy, equal area, corners)
discuss the release-1 runs and keep their numbers, except the corners section (rerun on the cells with
0.52 um nfets).

Run: `python3 flow/strike/summary.py build/set tt --csv reports/set/qcrit_tt.csv` on commit 9c787fb with uncommitted changes, cores 0-7 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the strike bench's results it reads (`mazebufgen set`, build/set/*_tt_info.csv and the CSVs beside them) written 2026-12-17 23:24 to 2026-12-18 00:29 UTC.

#### Qcrit (fC, bisection), high node; in brackets: vs classic of the same drive

| cell | 2 ps | 10 ps | 20 ps | 30 ps | max tsw (ps) |
|---|---|---|---|---|---|
| classic_inv_1 | 4.7 | 9.1 | 14.1 | 19.0 | 235 |
| classic_inv_2 | 9.4 | 18.2 | 28.2 | 37.9 | 237 |
| classic_inv_4 | 17.4 | 34.1 | 53.5 | 72.2 | 235 |
| classic_inv_8 | 33.7 | 66.5 | 103.4 | 139.7 | 240 |
| st_inv_1 | 8.8 (+85%) | 13.9 (+52%) | 19.4 (+37%) | 24.6 (+29%) | 235 |
| st_inv_2 | 13.3 (+40%) | 22.8 (+25%) | 33.0 (+17%) | 43.1 (+14%) | 238 |
| st_inv_4 | 24.2 (+39%) | 43.5 (+27%) | 63.4 (+19%) | 82.8 (+15%) | 241 |
| st_inv_8 | 39.0 (+16%) | 79.4 (+19%) | 116.3 (+12%) | 150.9 (+8%) | 255 |
| pst_inv_1 | 9.8 (+107%) | 17.1 (+88%) | 24.9 (+76%) | 32.3 (+70%) | 234 |
| pst_inv_2 | 15.5 (+64%) | 27.8 (+52%) | 40.8 (+45%) | 53.2 (+41%) | 241 |
| pst_inv_4 | 27.1 (+55%) | 50.2 (+47%) | 74.9 (+40%) | 98.6 (+37%) | 241 |
| pst_inv_8 | 48.9 (+45%) | 96.4 (+45%) | 143.3 (+39%) | 188.4 (+35%) | 248 |
| fold_inv_1 | 8.4 (+78%) | 16.2 (+78%) | 25.2 (+78%) | 33.9 (+79%) | 184 |
| fold_inv_2 | 16.3 (+73%) | 32.0 (+76%) | 49.4 (+75%) | 66.6 (+76%) | 186 |
| fold_inv_4 | 31.8 (+82%) | 62.3 (+82%) | 95.9 (+79%) | 129.1 (+79%) | 190 |
| fold_inv_8 | 61.2 (+82%) | 122.8 (+85%) | 188.4 (+82%) | 252.8 (+81%) | 195 |
| pst_buf_2 | 13.1 (+39%) | 23.8 (+31%) | 35.2 (+25%) | 46.2 (+22%) | 248 |
| pst_buf_4 | 17.7 (+2%) | 36.5 (+7%) | 56.7 (+6%) | 76.3 (+6%) | 237 |
| pst_buf_8 | 31.3 (-7%) | 67.1 (+1%) | 105.8 (+2%) | 142.7 (+2%) | 243 |
| pst_buf_16 | 54.8 | - | - | 271.4 | 227 |
| pst_clkbuf_4 | 17.4 (+0%) | 36.2 (+6%) | 56.1 (+5%) | 76.0 (+5%) | 236 |
| pst_clkbuf_8 | 30.8 (-9%) | 66.5 (+0%) | 105.2 (+2%) | 142.1 (+2%) | 242 |
| pst_clkbuf_16 | 53.9 | - | - | 270.5 | 226 |

#### Qcrit (fC, bisection), low node; in brackets: vs classic of the same drive

| cell | 2 ps | 10 ps | 20 ps | 30 ps | max tsw (ps) |
|---|---|---|---|---|---|
| classic_inv_1 | 6.0 | 14.8 | 25.2 | 35.4 | 169 |
| classic_inv_2 | 11.8 | 28.6 | 48.4 | 67.9 | 175 |
| classic_inv_4 | 21.5 | 54.3 | 92.7 | 130.8 | 174 |
| classic_inv_8 | 41.9 | 106.3 | 181.9 | 256.3 | 177 |
| st_inv_1 | 10.1 (+68%) | 19.7 (+34%) | 30.3 (+20%) | 40.5 (+14%) | 144 |
| st_inv_2 | 15.9 (+35%) | 33.9 (+18%) | 54.4 (+12%) | 74.5 (+10%) | 162 |
| st_inv_4 | 28.3 (+31%) | 64.9 (+19%) | 104.7 (+13%) | 143.7 (+10%) | 164 |
| st_inv_8 | 43.7 (+4%) | 112.8 (+6%) | 182.5 (+0%) | 250.5 (-2%) | 178 |
| pst_inv_1 | 11.7 (+93%) | 25.6 (+73%) | 41.5 (+65%) | 57.1 (+61%) | 136 |
| pst_inv_2 | 18.5 (+57%) | 42.0 (+47%) | 68.0 (+41%) | 93.8 (+38%) | 160 |
| pst_inv_4 | 32.7 (+52%) | 76.3 (+40%) | 125.8 (+36%) | 175.0 (+34%) | 164 |
| pst_inv_8 | 54.8 (+31%) | 135.1 (+27%) | 221.8 (+22%) | 307.9 (+20%) | 179 |
| fold_inv_1 | 10.9 (+81%) | 27.8 (+88%) | 48.0 (+91%) | 68.0 (+92%) | 99 |
| fold_inv_2 | 21.0 (+78%) | 53.5 (+87%) | 91.9 (+90%) | 130.0 (+91%) | 104 |
| fold_inv_4 | 40.9 (+90%) | 105.0 (+93%) | 180.0 (+94%) | 254.4 (+95%) | 106 |
| fold_inv_8 | 78.2 (+87%) | 204.8 (+93%) | 350.7 (+93%) | 495.4 (+93%) | 109 |
| pst_buf_2 | 16.2 (+37%) | 37.6 (+31%) | 62.5 (+29%) | 86.9 (+28%) | 168 |
| pst_buf_4 | 23.0 (+7%) | 60.5 (+11%) | 104.4 (+13%) | 147.8 (+13%) | 172 |
| pst_buf_8 | 40.1 (-4%) | 110.4 (+4%) | 193.7 (+6%) | 276.3 (+8%) | 178 |
| pst_buf_16 | 67.0 | - | - | 505.8 | 154 |
| pst_clkbuf_4 | 21.8 (+1%) | 56.7 (+4%) | 97.1 (+5%) | 137.3 (+5%) | 181 |
| pst_clkbuf_8 | 38.4 (-8%) | 104.0 (-2%) | 181.3 (-0%) | 257.5 (+0%) | 187 |
| pst_clkbuf_16 | 65.2 | - | - | 475.8 | 166 |

#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, high node struck; in brackets: minus Qcrit (masking)

| cell | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| classic_inv_1 | 10.3 (+5.6) | 14.1 (+5.0) | 19.3 (+5.2) | 24.2 (+5.2) |
| classic_inv_2 | 21.2 (+11.8) | 28.6 (+10.3) | 38.8 (+10.6) | 48.8 (+10.9) |
| classic_inv_4 | 38.4 (+20.9) | 53.0 (+18.9) | 72.9 (+19.5) | 92.3 (+20.1) |
| classic_inv_8 | 75.6 (+41.9) | 103.7 (+37.2) | 141.2 (+37.8) | 178.7 (+39.0) |
| st_inv_1 | 35.5 (+26.8) | 29.8 (+15.9) | 34.5 (+15.1) | 39.6 (+15.1) |
| st_inv_2 | 36.2 (+22.9) | 42.3 (+19.6) | 52.3 (+19.3) | 62.5 (+19.4) |
| st_inv_4 | 74.7 (+50.5) | 82.3 (+38.8) | 101.1 (+37.6) | 121.0 (+38.2) |
| st_inv_8 | 139.2 (+100.2) | 154.4 (+75.0) | 188.4 (+72.1) | 224.1 (+73.2) |
| pst_inv_1 | 26.3 (+16.5) | 30.8 (+13.7) | 37.7 (+12.9) | 44.9 (+12.6) |
| pst_inv_2 | 39.7 (+24.2) | 48.2 (+20.4) | 60.5 (+19.7) | 72.8 (+19.6) |
| pst_inv_4 | 70.6 (+43.5) | 87.0 (+36.8) | 111.0 (+36.2) | 135.1 (+36.5) |
| pst_inv_8 | 147.9 (+99.0) | 172.6 (+76.2) | 217.7 (+74.4) | 263.4 (+75.0) |
| fold_inv_1 | 18.2 (+9.9) | 25.1 (+8.9) | 34.4 (+9.2) | 43.6 (+9.6) |
| fold_inv_2 | 36.2 (+19.8) | 50.0 (+17.9) | 67.8 (+18.4) | 86.0 (+19.4) |
| fold_inv_4 | 71.2 (+39.4) | 97.6 (+35.3) | 132.1 (+36.2) | 166.7 (+37.6) |
| fold_inv_8 | 143.6 (+82.3) | 193.9 (+71.2) | 261.9 (+73.5) | 329.9 (+77.1) |
| pst_buf_2 | > range | 54.9 (+31.1) | 61.1 (+25.9) | 70.5 (+24.2) |
| pst_buf_4 | > range | 92.3 (+55.8) | 95.8 (+39.1) | 113.4 (+37.1) |
| pst_buf_8 | > range | 275.1 (+208.0) | 203.6 (+97.9) | 232.3 (+89.6) |
| pst_buf_16 | > range | - | - | 463.6 (+192.2) |
| pst_clkbuf_4 | > range | 88.8 (+52.6) | 94.6 (+38.5) | 112.2 (+36.2) |
| pst_clkbuf_8 | > range | 258.7 (+192.2) | 199.5 (+94.3) | 229.4 (+87.3) |
| pst_clkbuf_16 | > range | - | - | 457.0 (+186.6) |

#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, low node struck; in brackets: minus Qcrit (masking)

| cell | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|
| classic_inv_1 | 12.1 (+6.0) | 19.6 (+4.8) | 29.4 (+4.2) | 39.3 (+3.9) |
| classic_inv_2 | 24.5 (+12.7) | 38.5 (+9.9) | 57.3 (+8.9) | 76.0 (+8.1) |
| classic_inv_4 | 44.8 (+23.3) | 72.4 (+18.0) | 108.7 (+16.0) | 145.6 (+14.8) |
| classic_inv_8 | 88.5 (+46.6) | 142.4 (+36.0) | 213.9 (+31.9) | 286.5 (+30.2) |
| st_inv_1 | 41.4 (+31.2) | 37.7 (+18.0) | 46.2 (+15.9) | 55.3 (+14.8) |
| st_inv_2 | 41.7 (+25.9) | 54.1 (+20.1) | 72.5 (+18.1) | 91.6 (+17.1) |
| st_inv_4 | 89.4 (+61.1) | 108.1 (+43.2) | 143.3 (+38.5) | 179.6 (+35.9) |
| st_inv_8 | 176.1 (+132.4) | 197.2 (+84.4) | 255.8 (+73.2) | 318.5 (+68.0) |
| pst_inv_1 | 32.7 (+21.1) | 41.4 (+15.8) | 55.0 (+13.5) | 69.7 (+12.6) |
| pst_inv_2 | 47.3 (+28.8) | 63.4 (+21.5) | 86.9 (+18.8) | 111.5 (+17.7) |
| pst_inv_4 | 84.7 (+52.0) | 115.1 (+38.8) | 160.3 (+34.4) | 207.1 (+32.1) |
| pst_inv_8 | 175.5 (+120.7) | 221.8 (+86.7) | 299.1 (+77.3) | 379.4 (+71.5) |
| fold_inv_1 | 21.8 (+10.8) | 36.4 (+8.6) | 55.7 (+7.7) | 75.1 (+7.1) |
| fold_inv_2 | 43.5 (+22.5) | 71.0 (+17.5) | 107.7 (+15.7) | 144.3 (+14.3) |
| fold_inv_4 | 86.4 (+45.6) | 139.7 (+34.7) | 211.2 (+31.2) | 283.3 (+28.9) |
| fold_inv_8 | 176.4 (+98.1) | 278.3 (+73.5) | 417.8 (+67.1) | 557.2 (+61.8) |
| pst_buf_2 | 130.5 (+114.3) | 66.9 (+29.4) | 86.0 (+23.5) | 108.0 (+21.0) |
| pst_buf_4 | 109.9 (+86.9) | 97.0 (+36.5) | 135.1 (+30.6) | 176.7 (+28.9) |
| pst_buf_8 | > range | 208.3 (+97.9) | 272.8 (+79.1) | 348.9 (+72.7) |
| pst_buf_16 | > range | - | - | 660.5 (+154.7) |
| pst_clkbuf_4 | 102.8 (+81.0) | 91.7 (+35.0) | 126.9 (+29.7) | 164.9 (+27.7) |
| pst_clkbuf_8 | 582.1 (+543.8) | 197.2 (+93.2) | 256.9 (+75.6) | 327.2 (+69.7) |
| pst_clkbuf_16 | > range | - | - | 623.0 (+147.2) |

#### Mean Qcrit gain over classic of the same drive, all rise constants (high / low node)

| style | x1 | x2 | x4 | x8 |
|---|---|---|---|---|
| st | +47% / +30% | +22% / +17% | +24% / +17% | +15% / +3% |
| pst | +83% / +71% | +49% / +44% | +44% / +39% | +41% / +25% |
| fold | +78% / +89% | +75% / +88% | +81% / +93% | +83% / +92% |

#### Switching time at the same strike (tau 10 ps; charge per drive unit), high / low node (ps)

| cell | 30 fC/unit | 60 fC/unit |
|---|---|---|
| classic_inv_1 | 107 / 77 | 127 / 97 |
| classic_inv_2 | 109 / 81 | 128 / 101 |
| classic_inv_4 | 107 / 80 | 126 / 100 |
| classic_inv_8 | 110 / 81 | 129 / 101 |
| st_inv_1 | 105 / 57 | 141 / 98 |
| st_inv_2 | 114 / 68 | 136 / 101 |
| st_inv_4 | 116 / 68 | 137 / 102 |
| st_inv_8 | 123 / 77 | 149 / 110 |
| pst_inv_1 | 95 / 34 | 145 / 105 |
| pst_inv_2 | 115 / 56 | 143 / 107 |
| pst_inv_4 | 117 / 61 | 140 / 105 |
| pst_inv_8 | 119 / 69 | 144 / 114 |
| fold_inv_1 | 79 / 20 | 110 / 76 |
| fold_inv_2 | 80 / 25 | 111 / 79 |
| fold_inv_4 | 83 / 27 | 113 / 81 |
| fold_inv_8 | 85 / 29 | 116 / 82 |
| pst_buf_2 | 122 / 63 | 142 / 107 |
| pst_buf_4 | 108 / 76 | 127 / 103 |
| pst_buf_8 | 112 / 76 | 132 / 105 |
| pst_buf_16 | - / - | - / - |
| pst_clkbuf_4 | 108 / 81 | 127 / 107 |
| pst_clkbuf_8 | 112 / 82 | 131 / 109 |
| pst_clkbuf_16 | - / - | - / - |

#### Equal area: PST against classic at twice the drive (Qcrit fC, bisection)

| PST cell | classic 2x | state | 2 ps | 10 ps | 20 ps | 30 ps |
|---|---|---|---|---|---|---|
| pst_inv_1 | classic_inv_2 | high | 9.8 / 9.4 | 17.1 / 18.2 | 24.9 / 28.2 | 32.3 / 37.9 |
| pst_inv_1 | classic_inv_2 | low | 11.7 / 11.8 | 25.6 / 28.6 | 41.5 / 48.4 | 57.1 / 67.9 |
| pst_inv_2 | classic_inv_4 | high | 15.5 / 17.4 | 27.8 / 34.1 | 40.8 / 53.5 | 53.2 / 72.2 |
| pst_inv_2 | classic_inv_4 | low | 18.5 / 21.5 | 42.0 / 54.3 | 68.0 / 92.7 | 93.8 / 130.8 |
| pst_inv_4 | classic_inv_8 | high | 27.1 / 33.7 | 50.2 / 66.5 | 74.9 / 103.4 | 98.6 / 139.7 |
| pst_inv_4 | classic_inv_8 | low | 32.7 / 41.9 | 76.3 / 106.3 | 125.8 / 181.9 | 175.0 / 256.3 |

#### Per cell: terminals on the output, restoring current at Vdd/2, replica share, noise

| cell | terminals on output, per finger: extracted / topology | per device: topology / paper | I restore high / low (uA) | error devices' share high / low | max tsw (ps, at tau) | noise amplitude for 1 ns failed (uA) | runtime (s) |
|---|---|---|---|---|---|---|---|
| classic_inv_1 | 2 / 2 | 2 / 2 | 120 / 241 | - | 235 (30 ps) | 380 | 42 |
| classic_inv_2 | 4 / 4 | 2 / 2 | 238 / 461 | - | 237 (30 ps) | 756 | 88 |
| classic_inv_4 | 8 / 8 | 2 / 2 | 465 / 904 | - | 235 (30 ps) | 1405 | 168 |
| classic_inv_8 | 16 / 16 | 2 / 2 | 894 / 1772 | - | 240 (30 ps) | 2724 | 359 |
| st_inv_1 | 4 / 4 | 4 / 4 | 127 / 248 | 6% / 10% | 235 (30 ps) | 553 (power x2.1) | 109 |
| st_inv_2 | 6 / 6 | 4 / 4 | 245 / 479 | 3% / 4% | 238 (30 ps) | 923 (power x1.5) | 156 |
| st_inv_4 | 12 / 12 | 4 / 4 | 473 / 939 | 2% / 5% | 241 (30 ps) | 1756 (power x1.6) | 318 |
| st_inv_8 | 24 / 24 | 4 / 4 | 852 / 1628 | 1% / 0% | 255 (30 ps) | 3148 (power x1.3) | 854 |
| pst_inv_1 | 4 / 4 | 4 / 4 | 175 / 371 | 33% / 41% | 234 (30 ps) | 687 (power x3.3) | 114 |
| pst_inv_2 | 6 / 6 | 4 / 4 | 299 / 610 | 21% / 24% | 241 (30 ps) | 1116 (power x2.2) | 153 |
| pst_inv_4 | 12 / 12 | 4 / 4 | 573 / 1172 | 21% / 24% | 241 (30 ps) | 2052 (power x2.1) | 324 |
| pst_inv_8 | 24 / 24 | 4 / 4 | 1089 / 2056 | 19% / 17% | 248 (30 ps) | 3773 (power x1.9) | 772 |
| fold_inv_1 | 4 / 4 | 4 / 4 | 217 / 474 | - | 184 (30 ps) | 681 (power x3.2) | 80 |
| fold_inv_2 | 8 / 8 | 4 / 4 | 426 / 904 | - | 186 (30 ps) | 1335 (power x3.1) | 168 |
| fold_inv_4 | 16 / 16 | 4 / 4 | 820 / 1771 | - | 190 (30 ps) | 2602 (power x3.4) | 346 |
| fold_inv_8 | 32 / 32 | 4 / 4 | 1588 / 3446 | - | 195 (30 ps) | 5123 (power x3.5) | 767 |
| pst_buf_2 | 6 / 6 | 4 / - | 265 / 579 | 20% / 23% | 248 (30 ps) | 978 (power x1.7) | 282 |
| pst_buf_4 | 10 / 10 | 4 / - | 480 / 1025 | 11% / 13% | 237 (30 ps) | 1511 (power x1.2) | 428 |
| pst_buf_8 | 20 / 20 | 4 / - | 907 / 1942 | 11% / 11% | 243 (30 ps) | 2738 (power x1.0) | 924 |
| pst_buf_16 | 40 / 40 | 4 / - | 1727 / 3598 | 10% / 9% | 227 (30 ps) | 5008 | 722 |
| pst_clkbuf_4 | 10 / 10 | 4 / - | 480 / 946 | 11% / 13% | 236 (30 ps) | 1476 (power x1.1) | 430 |
| pst_clkbuf_8 | 20 / 20 | 4 / - | 907 / 1802 | 11% / 11% | 242 (30 ps) | 2669 (power x1.0) | 899 |
| pst_clkbuf_16 | 40 / 40 | 4 / - | 1727 / 3368 | 10% / 10% | 226 (30 ps) | 4886 | 726 |

## Beside the strengthening paper (comparisons, not pass marks: 7 nm FinFET at 0.7 V there, SKY130 at 1.8 V here)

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
The column search's buffers (the tables above; "Dense buffers: the column search"), against the classic
inverter of the same drive, 2 / 10 / 20 / 30 ps: pst_buf_2 +39 / +31 / +25 / +22 % on the high node
and +37 / +31 / +29 / +28 % on the low; pst_buf_4 +2 to +7 % and +7 to +13 %; pst_buf_8 -7 to +2 % and
-4 to +8 %; the clock buffers pst_clkbuf_4 +0 to +6 % and +1 to +5 %, pst_clkbuf_8 -9 to +2 % and -8
to +0 %. The x16 buffers have no classic inverter of their drive. At 2 ps the x8 cells fall below the
classic inverter; their error devices carry 11 % of the restoring current (the per-cell table). The rest
of this section is release 1's.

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
D instead (built by the generator from a modified `topologies/inv_pst.topo` in `build/`, extracted, not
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

`make -j4 set-corners` runs the inverters of every style at x1 and x2 (`flow/strike/corners.list`) also
at ss (1.60 V, 100 C) and ff (1.95 V, -40 C) of `tech/sky130A/corners.tsv`, on the same tt-extracted
netlists, and writes `reports/set/corners_x1.png` and `corners_x2.png` (Qcrit over rise constant, one
colour per cell, one line style per corner) and the tables below (`flow/strike/corners.py build/set
reports/set tt,ss,ff`). Rerun on the cells with 0.52 um nfets: about 20 min on 4 of 8 cores.
At ff the low-node Qcrit of pst_inv_1, fold_inv_1 and fold_inv_2 at 30 ps lies above the default 75 fC
per drive unit: those three ff runs use 105 fC per unit (`flow/strike/sweep.tsv`), so every edge is
inside its grid.

What the corners show:
- The order of the styles is the same at every corner, except close to where two curves cross. At x1
  PST has the highest Qcrit on the high node up to 10 ps and the folded inverter passes it at 30 ps
  (tt 33.7 against 32.3 fC); ST is above the folded inverter at 2 ps and below it from 10 ps. On the
  low node PST leads at 2 ps and the folded inverter from 10 ps (tt 28.2 against 25.6 fC at 10 ps,
  68.9 against 57.1 at 30 ps). At x2 the folded inverter leads at every rise constant, then PST, ST,
  classic.
- The gain over classic at the same corner moves by at most 13 points of percent between corners
  (st_inv_1 low node, mean over the rise constants: +30 % tt, +38 % ss, +25 % ff). ST and PST gain
  more at ss than at tt, where hardening is needed most; the folded inverter's gain stays within 7
  points.
- Absolute Qcrit falls at ss: the weakest point of the library is classic_inv_1's high node at 2 ps,
  4.0 fC at ss against 4.7 at tt; the low node at 30 ps loses most (classic_inv_1 35.4 -> 21.4 fC,
  -40 %; pst_inv_1 57.1 -> 35.0 fC, -39 %), as the restoring nfet current drops with the supply and the
  temperature. A user who budgets Qcrit should budget at ss.
- st_inv_2's low node at 30 ps, level with classic with the wider nfets, is now 9 to 12 % above it at every
  corner: classic lost 15 % of that Qcrit with its nfet (0.62 -> 0.52 um), ST 9 % (0.58 -> 0.52).

#### Qcrit (fC, bisection) by corner, high node; in brackets: vs classic of the same drive and corner

| cell | tt 2 ps | ss 2 ps | ff 2 ps | tt 10 ps | ss 10 ps | ff 10 ps | tt 30 ps | ss 30 ps | ff 30 ps |
|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | 4.7 | 4.0 | 5.2 | 9.1 | 7.2 | 10.4 | 19.0 | 14.3 | 22.0 |
| st_inv_1 | 8.8 (+85%) | 7.6 (+90%) | 9.6 (+83%) | 13.9 (+52%) | 11.4 (+58%) | 15.6 (+51%) | 24.6 (+29%) | 19.2 (+34%) | 28.2 (+28%) |
| pst_inv_1 | 9.8 (+107%) | 8.3 (+108%) | 10.9 (+109%) | 17.1 (+88%) | 13.7 (+89%) | 19.7 (+90%) | 32.3 (+70%) | 24.4 (+70%) | 37.6 (+71%) |
| fold_inv_1 | 8.3 (+76%) | 7.0 (+75%) | 9.4 (+79%) | 16.1 (+76%) | 12.6 (+75%) | 18.9 (+83%) | 33.7 (+77%) | 25.2 (+76%) | 40.6 (+84%) |
| classic_inv_2 | 9.4 | 8.0 | 10.5 | 18.2 | 14.6 | 20.9 | 37.9 | 28.5 | 43.9 |
| st_inv_2 | 13.3 (+40%) | 11.4 (+42%) | 14.7 (+41%) | 22.8 (+25%) | 18.4 (+26%) | 25.9 (+24%) | 43.1 (+14%) | 33.2 (+16%) | 49.7 (+13%) |
| pst_inv_2 | 15.5 (+64%) | 13.3 (+66%) | 17.2 (+64%) | 27.8 (+52%) | 22.2 (+52%) | 32.0 (+53%) | 53.1 (+40%) | 40.2 (+41%) | 62.2 (+42%) |
| fold_inv_2 | 16.3 (+73%) | 13.7 (+72%) | 18.4 (+75%) | 32.0 (+76%) | 25.1 (+72%) | 37.4 (+79%) | 66.6 (+76%) | 49.9 (+75%) | 80.3 (+83%) |

#### Qcrit (fC, bisection) by corner, low node; in brackets: vs classic of the same drive and corner

| cell | tt 2 ps | ss 2 ps | ff 2 ps | tt 10 ps | ss 10 ps | ff 10 ps | tt 30 ps | ss 30 ps | ff 30 ps |
|---|---|---|---|---|---|---|---|---|---|
| classic_inv_1 | 6.0 | 4.6 | 7.5 | 14.8 | 9.6 | 20.6 | 35.4 | 21.4 | 51.7 |
| st_inv_1 | 10.1 (+68%) | 8.2 (+78%) | 12.1 (+61%) | 19.7 (+34%) | 13.8 (+43%) | 26.3 (+27%) | 40.5 (+14%) | 25.7 (+20%) | 57.8 (+12%) |
| pst_inv_1 | 11.7 (+93%) | 9.1 (+99%) | 14.2 (+89%) | 25.6 (+73%) | 17.3 (+80%) | 34.9 (+69%) | 57.1 (+61%) | 35.0 (+64%) | 82.8 (+60%) |
| fold_inv_1 | 11.1 (+84%) | 8.2 (+80%) | 14.0 (+86%) | 28.2 (+91%) | 18.3 (+90%) | 39.5 (+92%) | 68.9 (+95%) | 41.3 (+94%) | 100.6 (+95%) |
| classic_inv_2 | 11.8 | 9.0 | 14.6 | 28.6 | 19.0 | 39.5 | 67.9 | 41.5 | 97.8 |
| st_inv_2 | 15.9 (+35%) | 12.4 (+37%) | 19.3 (+32%) | 33.9 (+18%) | 23.2 (+22%) | 45.8 (+16%) | 74.5 (+10%) | 46.4 (+12%) | 106.7 (+9%) |
| pst_inv_2 | 18.2 (+55%) | 14.3 (+59%) | 22.2 (+52%) | 41.4 (+45%) | 28.1 (+48%) | 56.0 (+42%) | 92.7 (+36%) | 57.3 (+38%) | 133.1 (+36%) |
| fold_inv_2 | 21.0 (+78%) | 15.9 (+76%) | 26.1 (+79%) | 53.5 (+87%) | 35.2 (+86%) | 73.7 (+87%) | 130.0 (+91%) | 79.3 (+91%) | 186.5 (+91%) |

#### Mean Qcrit gain over classic of the same drive and corner, all rise constants (high / low node)

| cell | tt | ss | ff |
|---|---|---|---|
| st_inv_1 | +47% / +30% | +52% / +38% | +45% / +25% |
| pst_inv_1 | +83% / +71% | +84% / +76% | +85% / +68% |
| fold_inv_1 | +77% / +91% | +75% / +90% | +82% / +92% |
| st_inv_2 | +22% / +17% | +24% / +19% | +21% / +15% |
| pst_inv_2 | +49% / +42% | +49% / +45% | +50% / +41% |
| fold_inv_2 | +75% / +88% | +73% / +87% | +81% / +88% |

## What is left
- The x16 buffers run on a coarser grid (5 rise constants); the others on the full 15 x 25 grid.
- ss and ff are run for x1 and x2 only (`make set-corners`); x4 and up, the buffers and the clock
  buffers only at tt. The netlists are extracted once (tt); the corner changes models, supply and
  temperature, not the parasitics.
- pst_inv_8 and the x16 buffers search the propagated Qcrit only up to the grid's largest charge (their
  transients at twice that charge and 2 ps stall); where the fourth output does not flip there, the
  table says "> range".
