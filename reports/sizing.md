# Sizing sweep (make -f flow/timing.mk sizing)

Runs: the tables below (but the last two sections) are `make -f flow/timing.mk sizing` (timing/sizing.py
--jobs $(nproc)) over several runs, each result with the generator commit it ran on (the line "generator
at commit(s)" below); the cores and dates of those runs were not recorded, and this part of the file was
last written by the sweep committed in be559fc, 2026-12-16. "Rerun on the dense cells":
`python3 timing/sizing.py --only TOPO --out build/sizing-dense` with 2 jobs (cores not recorded),
committed in 97e88d1, 2026-12-16. "Buffers on the dense placement" names its run there. The paragraph on the 0.52 um nfet limit ran nothing new (e596b0d,
2026-12-16).

Objective: for each topology, the finger widths and, for the buffers, the first-stage finger count that minimise the extracted path delay at a fanout-of-4 load with a realistic input slew, at tt. Bench per drive N: ideal 50 ps ramp -> kit inv_N (driver) -> cell -> 4 x kit inv_N; path delay = ramp 50 % to cell output 50 %, mean of both edges. The driver pays for the cell's input capacitance, so a wider input is only chosen when the cell's own speed-up outweighs it. Score = geometric mean over the drives of path delay / path delay of the same chain with the kit cell (inv_N, buf_N, clkbuf_N), simulated in the same session. Not eligible: variants with a cell wider than 28 sites (timing/conditions.tsv: wider buffers did not place between the kit taps of a block), variants in timing/sizing_rejected.tsv, and clock buffers whose rise and fall tpd at the datasheet condition (10 fF per drive unit, 50 ps ideal ramp) differ by more than the balance limit of timing/targets.tsv at any drive. The replica fractions of the hardened inverters (D/2) are not swept. All cells extracted with R and C by flow/magic/extract.tcl; grid: timing/sizing.tsv.

**No nfet finger is wider than 0.52 um any more** (the lvtn band keeps clear of the VGND edges,
`tech/sky130A/template.tsv` nfet_wmax): the chosen wn 0.62 (classic, buffers) and 0.58 (ST, PST) became
0.52, which the sweep below did not choose. In the first sweep wn 0.52 (wp 0.94) scored 0.897 against
0.887 for classic (rank 3 of 20), 1.050 against 1.043 for ST and 1.060 against 1.057 for PST (rank 2);
the buffers' table below lists no wn 0.52, wp 0.94, stage 1 D/4 variant. The sweep was not rerun with
the new limit; what the change measured (FO4, delay, energy, Qcrit) is in `reports/speed.md` and
`reports/set.md`.

'(in use)' and 'now:' mark the sizes that topologies/*.topo held when the sweep ran; each 'Chosen:' line gives the sizes topologies/*.topo holds now (applied afterwards, then `make check`, `make lib`, `make block`).

204 variants; generator at commit(s) 04e1aa3+wip, 076036d, c44a625+wip ('+wip': with uncommitted changes in the tree).

## inv_classic.topo

20 variants, 20 scored. Before the sweep: wn 0.52, wp 0.84; in topologies/inv_classic.topo now: wn 0.58, wp 0.94.

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | wn 0.62, wp 0.94 | 0.887 | 113.3 (131.4) | 89.3/51.4 | 114.9 (121.7) | 90.3/53.7 | 113.8 (132.5) | 88.3/52.4 | 117.2 (132.3) | 93.6/56.2 | 4/4/5/7 | 63.3 % |
| 2 (in use) | wn 0.58, wp 0.94 | 0.890 | 113.5 (131.4) | 88.5/53.4 | 115.5 (121.7) | 90.1/55.9 | 114.7 (132.5) | 88.7/54.8 | 117.0 (132.3) | 93.5/57.4 | 3/4/5/7 | - |
| 3 | wn 0.52, wp 0.94 | 0.897 | 114.6 (131.4) | 87.6/57.3 | 116.6 (121.7) | 89.1/59.8 | 115.6 (132.5) | 87.6/58.5 | 117.5 (132.3) | 92.0/60.5 | 3/4/5/7 | - |
| 4 | wn 0.62, wp 0.84 | 0.904 | 115.8 (131.4) | 96.3/50.7 | 117.5 (121.7) | 97.5/53.0 | 116.2 (132.5) | 95.1/51.7 | 118.3 (132.3) | 99.7/53.7 | 4/4/5/7 | 70.0 % |
| 5 | wn 0.48, wp 0.94 | 0.905 | 115.7 (131.4) | 87.2/60.6 | 117.7 (121.7) | 88.6/63.1 | 116.6 (132.5) | 87.1/61.6 | 118.5 (132.3) | 91.4/63.5 | 3/4/5/7 | - |
| 7 (before) | wn 0.52, wp 0.84 | 0.917 | 116.7 (131.4) | 94.4/56.2 | 119.8 (121.7) | 95.8/58.9 | 118.0 (132.5) | 94.7/57.6 | 119.9 (132.3) | 99.0/59.5 | 3/4/5/7 | - |

Best eligible per drive alone: D1: wn 0.62, wp 0.94 (0.862); D2: wn 0.62, wp 0.94 (0.944); D4: wn 0.62, wp 0.94 (0.859); D8: wn 0.58, wp 0.94 (0.885).

Chosen: wn 0.62, wp 0.94 (rank 1, score 0.887).

## inv_st.topo

20 variants, 19 scored, 1 not built (gen failed: mazebufgen: route failed: st_inv_4: net Y cannot be routed: every path to its unconnected terminals is blocked by fixed shapes). Before the sweep: wn 0.52, wp 0.84; in topologies/inv_st.topo now: wn 0.58, wp 0.94.

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (in use) | wn 0.58, wp 0.94 | 1.043 | 152.9 (131.4) | 109.1/68.7 | 129.5 (121.7) | 97.5/59.2 | 129.8 (132.5) | 97.3/60.1 | 128.8 (132.3) | 98.6/59.9 | 6/8/10/14 | - |
| 2 | wn 0.52, wp 0.94 | 1.050 | 153.8 (131.4) | 108.0/73.2 | 130.2 (121.7) | 96.3/63.0 | 130.4 (132.5) | 96.2/63.8 | 130.6 (132.3) | 99.7/65.5 | 6/8/10/14 | - |
| 3 | wn 0.62, wp 0.84 | 1.054 | 154.4 (131.4) | 117.1/65.1 | 131.0 (121.7) | 104.9/56.1 | 130.3 (132.5) | 102.5/55.7 | 131.3 (132.3) | 107.0/57.1 | 6/8/10/14 | 73.0 % |
| 4 | wn 0.48, wp 0.94 | 1.056 | 154.6 (131.4) | 107.2/76.8 | 131.0 (121.7) | 95.6/66.1 | 131.2 (132.5) | 95.5/66.8 | 131.2 (132.3) | 98.9/68.4 | 6/8/10/14 | - |
| 5 | wn 0.58, wp 0.84 | 1.056 | 154.6 (131.4) | 116.2/67.6 | 131.6 (121.7) | 104.0/58.2 | 130.5 (132.5) | 101.8/57.8 | 131.4 (132.3) | 106.2/59.0 | 6/8/10/14 | - |
| 6 (before) | wn 0.52, wp 0.84 | 1.065 | 155.4 (131.4) | 115.0/72.0 | 132.3 (121.7) | 102.8/62.0 | 131.5 (132.5) | 101.6/62.3 | 133.4 (132.3) | 107.5/65.0 | 6/8/10/14 | - |

Best eligible per drive alone: D1: wn 0.58, wp 0.94 (1.163); D2: wn 0.58, wp 0.94 (1.064); D4: wn 0.58, wp 0.94 (0.980); D8: wn 0.58, wp 0.94 (0.974).

Chosen: wn 0.58, wp 0.94 (rank 1, score 1.043).

## inv_pst.topo

20 variants, 20 scored. Before the sweep: wn 0.52, wp 0.84; in topologies/inv_pst.topo now: wn 0.58, wp 0.94.

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (in use) | wn 0.58, wp 0.94 | 1.057 | 154.1 (131.4) | 102.5/66.7 | 131.7 (121.7) | 97.4/61.6 | 134.4 (132.5) | 97.2/62.6 | 128.1 (132.3) | 95.3/62.1 | 6/8/12/15 | - |
| 2 | wn 0.52, wp 0.94 | 1.060 | 154.6 (131.4) | 100.8/71.2 | 132.4 (121.7) | 96.0/65.6 | 132.8 (132.5) | 94.6/65.2 | 130.3 (132.3) | 99.2/66.2 | 6/8/11/15 | - |
| 3 | wn 0.62, wp 0.94 | 1.062 | 154.0 (131.4) | 103.6/64.2 | 134.2 (121.7) | 102.4/60.3 | 134.6 (132.5) | 98.4/61.3 | 128.1 (132.3) | 96.3/60.2 | 6/8/11/15 | 64.4 % |
| 4 | wn 0.48, wp 0.94 | 1.065 | 155.3 (131.4) | 99.7/74.8 | 133.1 (121.7) | 95.1/68.8 | 133.5 (132.5) | 93.7/68.3 | 130.9 (132.3) | 98.2/69.1 | 6/8/11/15 | - |
| 5 | wn 0.62, wp 0.84 | 1.068 | 152.2 (131.4) | 108.9/61.2 | 136.0 (121.7) | 106.8/62.1 | 137.1 (132.5) | 109.5/61.2 | 128.6 (132.3) | 102.6/56.9 | 6/8/12/15 | 73.3 % |
| 7 (before) | wn 0.52, wp 0.84 | 1.077 | 159.1 (131.4) | 111.0/72.2 | 134.9 (121.7) | 102.9/64.6 | 135.2 (132.5) | 102.3/64.4 | 130.2 (132.3) | 103.0/63.9 | 6/8/12/15 | - |

Best eligible per drive alone: D1: wn 0.62, wp 0.84 (1.158); D2: wn 0.58, wp 0.94 (1.082); D4: wn 0.52, wp 0.94 (1.002); D8: wn 0.62, wp 0.94 (0.968).

Chosen: wn 0.58, wp 0.94 (rank 1, score 1.057).

## inv_fold.topo

20 variants, 16 scored, 4 not built (gen failed: mazebufgen: route failed: fold_inv_1: net Y cannot be routed: every path to its unconnected terminals is blocked by fixed shapes). Before the sweep: wn 0.52, wp 0.84; in topologies/inv_fold.topo now: wn 0.52, wp 0.84.

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (in use) (before) | wn 0.52, wp 0.84 | 0.840 | 107.9 (131.4) | 63.9/46.7 | 104.7 (121.7) | 59.9/44.7 | 110.2 (132.5) | 65.6/48.0 | 112.2 (132.3) | 69.9/51.6 | 5/5/7/11 | - |
| 2 | wn 0.58, wp 0.84 | 0.840 | 107.7 (131.4) | 64.6/43.9 | 104.7 (121.7) | 60.8/42.2 | 110.3 (132.5) | 66.7/45.4 | 112.4 (132.3) | 71.3/49.3 | 5/5/7/11 | - |
| 3 | wn 0.48, wp 0.84 | 0.841 | 108.2 (131.4) | 63.3/48.9 | 104.8 (121.7) | 59.3/46.7 | 110.3 (132.5) | 64.9/50.0 | 112.2 (132.3) | 69.0/53.5 | 5/5/7/11 | - |
| 4 | wn 0.52, wp 0.74 | 0.843 | 108.5 (131.4) | 68.8/45.7 | 105.0 (121.7) | 64.2/43.7 | 110.5 (132.5) | 70.0/46.8 | 112.3 (132.3) | 74.2/50.2 | 5/5/7/11 | - |
| 5 | wn 0.48, wp 0.74 | 0.843 | 108.7 (131.4) | 68.3/47.9 | 105.1 (121.7) | 63.6/45.6 | 110.5 (132.5) | 69.3/48.8 | 112.3 (132.3) | 73.3/52.0 | 5/5/7/11 | - |

Best eligible per drive alone: D1: wn 0.58, wp 0.94 (0.819); D2: wn 0.52, wp 0.84 (0.860); D4: wn 0.52, wp 0.84 (0.832); D8: wn 0.48, wp 0.84 (0.848).

Chosen: wn 0.52, wp 0.84 (rank 1, score 0.840).

## buf_pst.topo

64 variants, 50 scored, 14 not built (gen failed: mazebufgen: route failed: pst_buf_4: net X cannot be routed: every path to its unconnected terminals is blocked by fixed shapes; gen failed: mazebufgen: route failed: pst_buf_8: net X cannot be routed: every path to its unconnected terminals is blocked by fixed shapes). Before the sweep: wn 0.52, wp 0.84, stage 1 D/4; in topologies/buf_pst.topo now: wn 0.58, wp 0.94, stage 1 D/4.

| rank | sizes | score | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | D16 path ps (kit) | D16 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (not eligible) | wn 0.58, wp 0.94, stage 1 D/2 | 0.910 | 194.0 (188.2) | 151.5/144.9 | 174.0 (206.5) | 133.9/122.5 | 170.9 (189.2) | 137.6/121.1 | 169.9 (194.5) | 141.2/123.0 | 13/14/20/35 | - |
| 2 (not eligible) | wn 0.52, wp 0.94, stage 1 D/2 | 0.919 | 195.6 (188.2) | 154.1/146.4 | 175.6 (206.5) | 137.2/123.5 | 172.8 (189.2) | 138.1/124.4 | 171.7 (194.5) | 141.7/127.2 | 13/14/20/35 | - |
| 3 (not eligible) | wn 0.58, wp 0.84, stage 1 D/2 | 0.922 | 190.6 (188.2) | 149.0/143.3 | 178.8 (206.5) | 139.9/126.1 | 177.3 (189.2) | 142.8/129.1 | 170.9 (194.5) | 142.2/125.0 | 13/14/20/35 | - |
| 4 (not eligible) | wn 0.52, wp 0.84, stage 1 D/2 | 0.927 | 191.7 (188.2) | 151.0/144.2 | 180.4 (206.5) | 141.9/127.5 | 178.5 (189.2) | 145.7/129.8 | 171.3 (194.5) | 142.4/125.9 | 13/14/20/35 | - |
| 5 (not eligible) | wn 0.42, wp 0.94, stage 1 D/2 | 0.943 | 201.3 (188.2) | 161.5/151.8 | 180.5 (206.5) | 143.1/128.5 | 177.6 (189.2) | 143.4/129.7 | 175.3 (194.5) | 145.8/131.5 | 13/14/20/35 | - |
| 20 | wn 0.62, wp 0.94, stage 1 D/4 | 0.995 | 186.7 (188.2) | 143.0/138.8 | 188.8 (206.5) | 149.3/151.1 | 194.5 (189.2) | 155.7/158.7 | 204.7 (194.5) | 166.7/170.6 | 14/13/18/28 | 9.1 % |
| 23 (in use) | wn 0.58, wp 0.94, stage 1 D/4 | 1.008 | 194.0 (188.2) | 151.5/144.9 | 190.1 (206.5) | 151.6/151.7 | 195.5 (189.2) | 157.5/159.0 | 205.3 (194.5) | 167.8/170.9 | 13/13/18/28 | - |
| 29 (before) | wn 0.52, wp 0.84, stage 1 D/4 | 1.030 | 191.7 (188.2) | 151.0/144.2 | 194.7 (206.5) | 158.1/155.6 | 203.2 (189.2) | 167.1/164.7 | 212.4 (194.5) | 176.4/177.8 | 13/13/18/28 | - |

Not eligible (24 scored variants): wider than 28 sites (pst_buf_16).

Best eligible per drive alone: D2: wn 0.62, wp 0.94, stage 1 D/4 (0.992); D4: wn 0.62, wp 0.94, stage 1 D/4 (0.914); D8: wn 0.62, wp 0.94, stage 1 D/4 (1.028); D16: wn 0.62, wp 0.84, stage 1 D/4 (1.037).

Chosen: wn 0.62, wp 0.94, stage 1 D/4 (rank 20, score 0.995).

## clkbuf_pst.topo

60 variants, 20 scored, 10 not built (gen failed: mazebufgen: route failed: pst_clkbuf_4: net X cannot be routed: every path to its unconnected terminals is blocked by fixed shapes; gen failed: mazebufgen: route failed: pst_clkbuf_8: net X cannot be routed: every path to its unconnected terminals is blocked by fixed shapes), 30 over the balance limit. Before the sweep: wn 0.45, wp 0.94, stage 1 D/4; in topologies/clkbuf_pst.topo now: wn 0.58, wp 0.94, stage 1 D/4.

| rank | sizes | score | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | D16 path ps (kit) | D16 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 (not eligible) | wn 0.52, wp 0.94, stage 1 D/2 | 0.774 | 175.6 (221.3) | 137.2/123.5 | 172.8 (222.3) | 138.1/124.4 | 171.7 (228.5) | 141.7/127.2 | 14/20/35 | 1.7 % |
| 2 (not eligible) | wn 0.58, wp 0.84, stage 1 D/2 | 0.784 | 178.8 (221.3) | 139.9/126.1 | 177.3 (222.3) | 142.8/129.1 | 170.9 (228.5) | 142.2/125.0 | 14/20/35 | 4.8 % |
| 3 (not eligible) | wn 0.45, wp 0.94, stage 1 D/2 | 0.786 | 178.5 (221.3) | 140.9/126.5 | 175.7 (222.3) | 141.4/127.7 | 173.9 (228.5) | 144.2/129.8 | 14/20/35 | 0.9 % |
| 4 (not eligible) | wn 0.52, wp 0.84, stage 1 D/2 | 0.789 | 180.4 (221.3) | 141.9/127.5 | 178.5 (222.3) | 145.7/129.8 | 171.3 (228.5) | 142.4/125.9 | 14/20/35 | 3.6 % |
| 5 (not eligible) | wn 0.42, wp 0.94, stage 1 D/2 | 0.794 | 180.5 (221.3) | 143.1/128.5 | 177.6 (222.3) | 143.5/129.7 | 175.4 (228.5) | 145.8/131.5 | 14/20/35 | 0.4 % |
| - | wn 0.42, wp 0.94, stage 1 D/4 | over limit | 197.7 (221.3) | 163.1/156.7 | 204.8 (222.3) | 170.8/165.3 | 208.3 (228.5) | 175.2/170.1 | 13/18/28 | 5.2 % |
| - (in use) | wn 0.58, wp 0.94, stage 1 D/4 | over limit | 190.1 (221.3) | 151.6/151.7 | 195.5 (222.2) | 157.5/159.0 | 205.3 (228.5) | 167.8/170.9 | 13/18/28 | 8.8 % |
| - (before) | wn 0.45, wp 0.94, stage 1 D/4 | over limit | 195.4 (221.3) | 160.0/155.0 | 202.2 (222.3) | 167.4/163.4 | 206.1 (228.5) | 172.2/168.5 | 13/18/28 | 5.8 % |

Not eligible (20 scored variants): wider than 28 sites (pst_clkbuf_16).

No eligible variant meets the balance limit (5 %). Chosen instead: the eligible variant with the smallest worst-drive imbalance, wn 0.42, wp 0.94, stage 1 D/4 (5.2 %; path score 0.909).


## Rerun on the dense cells

The four inverter topologies swept again on the dense placement (same bench, grid and objective;
`python3 timing/sizing.py --only TOPO --out build/sizing-dense`, 2 jobs, 200 s a topology). The
optimum stays where the cells are, within 0.4 % of the score: classic (wn 0.62, wp 0.94) and folded
(wn 0.52, wp 0.84) rank first as they are; for ST and PST wn 0.62 ranks first by 0.2 % and 0.4 %
over the wn 0.58 in use, less than the spread between drives, so the sizes are kept. The buffers
were swept again on the column search's placement: "Buffers on the dense placement" below. Ranks 1
and 2 and the sizes in use:

#### inv_classic.topo

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (in use) | wn 0.62, wp 0.94 | 0.871 | 113.3 (131.4) | 88.6/51.2 | 109.6 (121.7) | 87.8/51.4 | 112.7 (132.5) | 88.6/52.5 | 115.4 (132.3) | 93.6/54.0 | 3/3/4/6 | 63.2 % |
| 2 | wn 0.58, wp 0.94 | 0.875 | 113.9 (131.4) | 88.1/53.4 | 110.0 (121.7) | 87.2/53.4 | 113.2 (132.5) | 88.1/54.5 | 115.8 (132.3) | 93.2/56.0 | 3/3/4/6 | 58.4 % |

#### inv_st.topo

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | wn 0.62, wp 0.94 | 0.974 | 132.7 (131.4) | 97.6/57.6 | 120.1 (121.7) | 90.6/53.7 | 124.5 (132.5) | 96.7/56.0 | 127.5 (132.3) | 100.7/58.3 | 4/5/7/13 | 65.8 % |
| 2 (in use) | wn 0.58, wp 0.94 | 0.976 | 132.7 (131.4) | 96.7/59.6 | 120.3 (121.7) | 89.9/55.7 | 124.6 (132.5) | 95.9/57.9 | 127.6 (132.3) | 100.0/60.1 | 4/5/7/13 | 61.3 % |

#### inv_pst.topo

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | wn 0.62, wp 0.94 | 0.967 | 128.9 (131.4) | 91.9/55.0 | 122.9 (121.7) | 87.3/53.6 | 122.2 (132.5) | 93.1/54.5 | 126.6 (132.3) | 96.6/58.6 | 5/6/7/14 | 65.0 % |
| 2 (in use) | wn 0.58, wp 0.94 | 0.971 | 129.8 (131.4) | 92.3/57.5 | 123.7 (121.7) | 88.4/56.8 | 122.3 (132.5) | 92.2/56.5 | 126.8 (132.3) | 95.6/60.8 | 5/6/7/14 | 60.8 % |

#### inv_fold.topo

| rank | sizes | score | D1 path ps (kit) | D1 tpd r/f ps | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (in use) (before) | wn 0.52, wp 0.84 | 0.820 | 107.0 (131.4) | 60.5/44.0 | 102.4 (121.7) | 59.5/44.2 | 107.2 (132.5) | 64.0/46.3 | 108.1 (132.3) | 65.4/47.2 | 4/4/6/10 | 51.5 % |
| 2 | wn 0.48, wp 0.84 | 0.821 | 107.3 (131.4) | 60.0/46.2 | 102.4 (121.7) | 58.9/46.2 | 107.2 (132.5) | 63.2/48.2 | 108.1 (132.3) | 64.7/49.2 | 4/4/6/10 | 46.2 % |

## Buffers on the dense placement

The two buffer topologies swept again on the column search's dense cells (src/place/columns.cpp; stage
1 in the top half, stage 2 shared by both halves), with the same bench, objective and eligibility
(at most 28 sites, the clock buffers' balance limit), on the grid of `timing/sizing.tsv` (wn up to the
template's 0.52 um; stage 1 D/8 left out: one finger at every drive below 8). Run: `taskset -c 2-7
python3 timing/sizing.py --jobs 6 --only TOPO --out build/sizing-dbuf --report FILE` for each TOPO, on
commit f1d0e2e with the column search uncommitted (committed with this text), cores 2-7 of 8 (x86_64,
AMD EPYC), 2026-12-17 22:49 to 23:00 UTC.

Both sweeps choose wn 0.52, wp 0.84 and a first stage of 3*D/8 (its replica and error devices
3*D/16), which `topologies/buf_pst.topo` now holds; the clock buffers hold the same but wn 0.48, which
keeps their balance within the limit at ss and ff too ("The clock buffers at every corner"). The first
stage at D/4 (the size in use before) scores 0.960 for the buffers against 0.916 and keeps pst_buf_8
and pst_buf_16 at 12 and 23 sites against 15 and 25, but every D/4 clock buffer is 6 to 8 % off
balance at some drive. At D/2 pst_buf_16 is 30 sites, past the sweep's 28. The site targets of
`timing/targets_sites.tsv` are not among the sweep's rules; `reports/unmet.tsv` lists the misses.

#### buf_pst.topo

27 variants, 27 scored. Before the sweep: wn 0.52, wp 0.94, stage 1 D/4; in topologies/buf_pst.topo now: wn 0.52, wp 0.94, stage 1 D/4.

| rank | sizes | score | D2 path ps (kit) | D2 tpd r/f ps | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | D16 path ps (kit) | D16 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 (not eligible) | wn 0.52, wp 0.84, stage 1 D/2 | 0.895 | 177.7 (188.2) | 141.4/130.1 | 166.2 (206.5) | 136.2/121.3 | 172.9 (189.2) | 142.8/127.1 | 179.4 (194.5) | 150.8/133.5 | 8/9/16/30 | 3.6 % |
| 2 (not eligible) | wn 0.52, wp 0.94, stage 1 D/2 | 0.900 | 175.7 (188.2) | 137.9/128.2 | 163.7 (206.5) | 131.7/119.7 | 172.9 (189.2) | 142.4/126.3 | 188.7 (194.5) | 165.9/137.0 | 8/9/16/30 | 10.3 % |
| 3 (not eligible) | wn 0.48, wp 0.84, stage 1 D/2 | 0.900 | 178.7 (188.2) | 142.9/131.3 | 167.3 (206.5) | 137.5/122.8 | 174.1 (189.2) | 144.2/128.6 | 180.3 (194.5) | 151.8/134.7 | 8/9/16/30 | 3.1 % |
| 4 (not eligible) | wn 0.48, wp 0.94, stage 1 D/2 | 0.906 | 176.9 (188.2) | 139.6/129.6 | 165.1 (206.5) | 133.2/121.3 | 174.1 (189.2) | 143.6/127.9 | 189.6 (194.5) | 166.8/138.3 | 8/9/16/30 | 9.5 % |
| 5 (not eligible) | wn 0.42, wp 0.84, stage 1 D/2 | 0.914 | 181.4 (188.2) | 146.1/134.1 | 170.1 (206.5) | 140.3/126.1 | 177.0 (189.2) | 147.1/132.2 | 182.7 (194.5) | 154.2/137.7 | 8/9/16/30 | 1.9 % |
| 7 | wn 0.52, wp 0.84, stage 1 3*D/8 | 0.916 | 177.7 (188.2) | 141.4/130.1 | 166.2 (206.5) | 136.2/121.3 | 180.6 (189.2) | 150.4/138.2 | 189.1 (194.5) | 160.5/146.2 | 8/9/15/25 | 2.7 % |
| 19 (in use) (before) | wn 0.52, wp 0.94, stage 1 D/4 | 0.960 | 175.7 (188.2) | 137.9/128.2 | 184.4 (206.5) | 147.9/149.4 | 188.5 (189.2) | 155.0/156.1 | 199.0 (194.5) | 170.3/161.4 | 8/8/12/23 | 7.9 % |

Not eligible (9 scored variants): wider than 28 sites (pst_buf_16).

Best eligible per drive alone: D2: wn 0.52, wp 0.94, stage 1 3*D/8 (0.933); D4: wn 0.52, wp 0.94, stage 1 3*D/8 (0.793); D8: wn 0.52, wp 0.84, stage 1 3*D/8 (0.954); D16: wn 0.52, wp 0.84, stage 1 3*D/8 (0.973).

Chosen: wn 0.52, wp 0.84, stage 1 3*D/8 (rank 7, score 0.916).

#### clkbuf_pst.topo

24 variants, 12 scored, 12 over the balance limit. Before the sweep: wn 0.42, wp 0.94, stage 1 D/4; in topologies/clkbuf_pst.topo now: wn 0.42, wp 0.94, stage 1 D/4.

| rank | sizes | score | D4 path ps (kit) | D4 tpd r/f ps | D8 path ps (kit) | D8 tpd r/f ps | D16 path ps (kit) | D16 tpd r/f ps | sites | max balance, 10 fF/unit 50 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 (not eligible) | wn 0.52, wp 0.84, stage 1 D/2 | 0.771 | 166.2 (221.3) | 136.2/121.3 | 172.9 (222.3) | 142.8/127.1 | 179.4 (228.5) | 150.8/133.5 | 9/16/30 | 3.6 % |
| 2 (not eligible) | wn 0.48, wp 0.84, stage 1 D/2 | 0.776 | 167.3 (221.3) | 137.5/122.8 | 174.1 (222.3) | 144.2/128.6 | 180.3 (228.5) | 151.8/134.7 | 9/16/30 | 3.1 % |
| 3 (not eligible) | wn 0.45, wp 0.84, stage 1 D/2 | 0.781 | 168.5 (221.3) | 138.7/124.3 | 175.4 (222.3) | 145.5/130.2 | 181.3 (228.5) | 152.8/136.0 | 9/16/30 | 2.6 % |
| 4 (not eligible) | wn 0.42, wp 0.84, stage 1 D/2 | 0.788 | 170.1 (221.3) | 140.3/126.1 | 177.0 (222.2) | 147.1/132.2 | 182.7 (228.5) | 154.2/137.7 | 9/16/30 | 1.9 % |
| 5 | wn 0.52, wp 0.84, stage 1 3*D/8 | 0.796 | 166.2 (221.3) | 136.2/121.3 | 180.6 (222.2) | 150.4/138.2 | 189.1 (228.5) | 160.5/146.2 | 9/15/25 | 2.7 % |
| - (in use) (before) | wn 0.42, wp 0.94, stage 1 D/4 | over limit | 190.2 (221.3) | 156.0/153.8 | 194.3 (222.3) | 162.7/160.6 | 204.2 (228.5) | 177.0/165.6 | 8/12/23 | 6.2 % |

Not eligible (4 scored variants): wider than 28 sites (pst_clkbuf_16).

Best eligible per drive alone: D4: wn 0.52, wp 0.94, stage 1 3*D/8 (0.740); D8: wn 0.52, wp 0.84, stage 1 3*D/8 (0.813); D16: wn 0.52, wp 0.84, stage 1 3*D/8 (0.828).

Chosen: wn 0.52, wp 0.84, stage 1 3*D/8 (rank 5, score 0.796).

### The clock buffers at every corner

The sweep holds the clock buffers' balance at tt only; the specification holds it at tt, ss and ff
(`spec/speed.tsv` balance_max.pst_clkbuf). The four wn of the sweep's first stage and wp (3*D/8, wp
0.84) measured again at each corner with the datasheets' bench on the sweep's own cells and
extractions: `python3 timing/characterise.py CELL CORNER --cells build/sizing-dbuf/clkbuf_pst/VARIANT/gen
--ext build/sizing-dbuf/clkbuf_pst/VARIANT/ext --kitext build/extract/kit` for each cell, corner and
variant, on commit f49e752 with uncommitted changes, cores 0-2 of 8 (x86_64, AMD EPYC), 2026-12-17
23:15 to 23:17 UTC. Balance = (tpd rise - tpd fall) / mean at 10 fF per drive unit and a 50 ps ramp, tt / ss /
ff in %:

| sizes | pst_clkbuf_4 | pst_clkbuf_8 | pst_clkbuf_16 | worst |
|---|---|---|---|---|
| wn 0.42, wp 0.84, stage 1 3*D/8 | +1.1 / -1.9 / +3.8 | -0.1 / -2.3 / +2.0 | -0.1 / -3.0 / +2.7 | 3.8 % |
| wn 0.45, wp 0.84, stage 1 3*D/8 | +1.7 / -1.2 / +4.4 | +0.1 / -2.1 / +2.3 | +0.3 / -2.6 / +3.1 | 4.4 % |
| wn 0.48, wp 0.84, stage 1 3*D/8 | +2.2 / -0.7 / +4.8 | +0.3 / -2.0 / +2.6 | +0.6 / -2.4 / +3.5 | 4.8 % |
| wn 0.52, wp 0.84, stage 1 3*D/8 | +2.7 / -0.1 / +5.3 | +0.5 / -2.0 / +2.8 | +1.0 / -2.2 / +3.9 | 5.3 % |

Rise is slower at ff and fall slower at ss; a narrower nfet moves every corner towards a slower fall.
wn 0.52 (the sweep's choice) is 5.3 % off at ff; the clock buffers take wn 0.48, the best score
(0.801 against 0.796) within the limit at every corner. The buffers (no balance limit) keep wn 0.52.
