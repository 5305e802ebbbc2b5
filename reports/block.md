# Block: `mbg_block` placed and routed with every release-1 cell

`make -f flow/block.mk block` (scripts in `block/`, results in `build/block/`, never committed).

## Status: clean

Run: `taskset -c 0,1 make -f flow/block.mk block THREADS=2` on commit 560d0fc with uncommitted changes
(the cells of `build/cells`: the column search's buffers), cores 0-1 of 8 (x86_64, AMD EPYC, other jobs
on the other cores), 2026-12-18 00:17 UTC; the same command on cores 0-3 at 01:05 UTC (commit 511e11b
with uncommitted changes, `lib/` characterised at window/1000) ran STA again on that layout, the
other steps being up to date: the slacks below are that run's. Every figure of this section
(the table, the paths, the cells, the area, the run times) is that run's. CI runs `make block` on every
run (stage block) and prints the same summary; it does not rewrite this file.

| check | result |
|---|---|
| P&R (OpenROAD) | 0 detailed-route violations, 0 antenna violations; all 24 double-height cells on rows with VGND outside and VPWR in the middle |
| Magic DRC (full) on the merged GDS | PASS, 0 errors |
| KLayout `sky130A_mr` (feol, beol, offgrid) | PASS, 0 items |
| Implant rules the `_mr` deck leaves out (`flow/klayout/implants.py`: lvtn.3a, lvtn.4b, lvtn.9) | PASS, 0 items |
| LVS (netgen, Magic extraction vs routed Verilog + kit CDL + our CDL) | Circuits match uniquely |
| OpenSTA with `lib/mazebufgen__tt_025C_1v80.lib` + kit tt Liberty, SPEF from OpenRCX | setup WNS **+2.777 ns** at a 5 ns clock, hold WNS +0.589 ns, TNS 0 |
| OpenSTA at ss: `lib/mazebufgen__ss_100C_1v60.lib` + kit `ss_100C_1v60`, same SPEF | setup WNS **+0.161 ns**, hold WNS +0.662 ns, TNS 0 |
| OpenSTA at ff: `lib/mazebufgen__ff_n40C_1v95.lib` + kit `ff_n40C_1v95`, same SPEF | setup WNS +3.416 ns, hold WNS **+0.373 ns**, TNS 0 |

Worst setup path: ra0/CLK (dfxtp_1) -> classic_inv_1 (60 ps) -> st_inv_1 (56 ps) -> fa0..fa3 carry chain -> rs3/D;
arrival 2.405 ns, required 5.182 ns (clock network delay 0.300 ns through pst_clkbuf_4 -> pst_clkbuf_16).
The SPEF is the tt extraction for all three corners (OpenRCX has one RC corner here).

Cells: 24 of ours (one of each release-1 cell; the buffers and clock buffers of the column search, 3*D/8
first stage), 18 kit logic cells (13 dfxtp_1, 4 fa_1, 1 buf_2; `repair_antennas` inserted no diode this
time), 287 tap and fill cells. Core 2522.4 um2; ours 523.0 um2 (580.6 with the buffers of the dense chain
placer, reports/block.md at f1d0e2e), kit logic 345.3 um2; utilisation 34.4 %.
DEF, Verilog and database are written before `extract_parasitics`, which otherwise removes the
router's small metal3 patches and leaves met3.6 errors in the merged GDS (seen with the dense cells).

Run time per step (s, wall, the run above: 2 threads on 2 cores): P&R 12.4, GDS merge 0.3, Magic DRC 1.4,
KLayout DRC 3.8, Magic extraction 9.0, netgen 1.1, STA 0.4 (0.4 and 0.4 at ss and ff).

An earlier layout of pst_buf_4 and pst_clkbuf_4 (input A a single pad between other nets' contact
stripes) stopped P&R with DRT-0073, no access point for A; the generator now labels a pin only where
OpenROAD's pin access finds a via (README, "Router"). `taskset -c 4,5 make -f flow/block.mk -j2
pinaccess` on the same cells (2026-12-18 00:19 UTC, 14 s) routed each of the 24 cells alone: 0 failing.

### History
A first run (committed in 0e9985b, 2026-12-16; its command, commit and cores not recorded) found four defects in the cells, all fixed in the generator: fold_inv_1's pin A had no
access point (pins now get a reserved mcon landing when routing leaves none); the outer-rail mcons sat
at x = 0.46 k, 0.06 um from a kit neighbour's at 0.23 + 0.46 k (the outer rails now carry an li1 band
and mcons at the kit's site centres); router vias next to the rail band (now blocked by those mcons);
and LEFs without mcon shapes (now in PIN ports and OBS). `make check` now also abuts each cell with
rows of kit cells across both outer rails, which catches the rail-mcon defect.

## The block
A registered 4-bit adder, a structural netlist (`block/block.v`), no synthesis. The counts and areas
of this section are the first run's (0e9985b, release-1 cells before the dense placement); the run
above gives today's.
- **Clock.** `clk` -> pst_clkbuf_4 -> pst_clkbuf_16 (8 input flops) and pst_clkbuf_8 (5 sum flops).
  The tree is written into the netlist and **CTS is not run**: TritonCTS would only add kit clkbufs under ours. The clock nets are routed like signals and
  timed as propagated clocks.
- **Operands.** Operand a goes through classic_inv_k then st_inv_k. Operand b goes through
  pst_inv_k then fold_inv_k (k = 1, 2, 4, 8). Both feed 4 x fa_1.
- **Tie cell.** tie_1 LO is the carry-in; tie_1 HI drives the output `one`.
- **Outputs.** pst_buf_{2,4,8,16} drive y[3:0]; a kit buf_2 drives `co`.
- **Cells.** 24 of ours (one each) and 18 kit logic cells (13 dfxtp_1, 4 fa_1, 1 buf_2). There
  are also 30 taps (tapvpwrvgnd_1, `tapcell -distance 14`) and 236 fillers (fill_1/2/4/8).
- **Area.** Die 62.56 x 59.84 um. Core 51.52 x 48.96 um = 2522.4 um2 (18 unithd rows, 9
  unithddbl rows). Cells: ours 658.1 um2, kit logic 345.3 um2. **Utilisation 39.8 %** (logic only).

## Flow (block/, flow/block.mk)
| step | tool | script |
|---|---|---|
| floorplan | OpenROAD `initialize_floorplan -site unithd -additional_sites unithddbl`, kit tracks, `place_pins`, `tapcell` | block/pnr.tcl, floorplan.tcl, tracks.tcl |
| power | pdngen: met1 follow-pins (0.48) on every row, met4 straps, block pins on met4 | block/pdn.tcl |
| place | `global_placement -density 0.55`, `detailed_placement`, `check_placement` | pnr.tcl |
| rails check | every unithddbl instance must have VGND rails at its bottom and top edge and VPWR at its middle | block/rails.tcl |
| route | `global_route`, `detailed_route` met1..met5; fails on any DRT violation; `check_antennas` | pnr.tcl |
| fill | `filler_placement` fill_8/4/2/1, then `check_placement` again | pnr.tcl |
| parasitics | OpenRCX with the ORFS sky130hd rules -> SPEF | pnr.tcl |
| GDS | Magic `flow/magic/gds.tcl` per cell; KLayout merge of DEF + kit GDS ($PDK_ROOT) + ours | block/merge.py, def_layers.map |
| DRC | `flow/check_drc_magic.sh`, `flow/check_drc_klayout.sh` (feol, beol, offgrid), `flow/klayout/implants.py` on the merged GDS | |
| LVS | Magic `ext2spice lvs` of the merged GDS vs the routed Verilog (power pins, no taps/fillers) + kit CDL + our CDL | block/extract.tcl, lvs.tcl |
| STA | OpenSTA, kit tt + our tt Liberty, SPEF, `block/block.sdc` (clk 5 ns) | block/sta.tcl |

- **Rows.** Double-height rows start only on R0 (`N`) unithd rows, which have VGND at the
  bottom. That puts them at y = 5.44, 16.32, 27.2, 38.08 and 48.96 (N) and 10.88, 21.76, 32.64
  and 43.52 (FS). The rails check compares each instance with the rails pdngen actually
  drew: 24 of 24 pass.
  Negative test: moving `ob3` up 2.72 um gives `RAILS bad: ob3 (pst_buf_16) y 19.04..24.48` and
  the check fails. Moving it 5.44 um (onto the next double-height row) passes.
- **Kit CDL in LVS.** The kit CDL writes its devices as primitives: `M... nfet_01v8` with short
  model names, and `r... sky130_fd_pr__res_generic_po` in conb_1. netgen then cannot pair them
  with the `X ... sky130_fd_pr__*` devices that Magic extracts, and the result was "Netlists do
  not match" with proxy pins. The make rule therefore writes `build/block/lvs/kit_hd.cdl`, in
  which M and R lines become X lines with the full model names. Nothing else changes.
  Negative test: connecting `ia0n/A` to `a_q[1]` in the routed netlist gives
  `LVS mbg_block: FAIL (Final result: Netlists do not match.)`.
- **Merged GDS labels.** The DEF pin labels go on the `.pin` datatypes (69/16, 71/16), so that
  Magic's GDS reader makes them ports. On 69/5 they are plain text, the extracted top cell has
  no pins and netgen reports "Top level cell failed pin matching".
- **Threads.** Global placement on 8 threads took 50-70 s on this tiny design, against < 0.1 s
  on one thread, so only detailed routing uses `THREADS` (default `nproc`).

## Run times
See the status section above (the run named there: 83 s for the whole flow on 2 cores). An earlier
development run on 2 cores (`taskset -c 0,1 make -j2`, recorded in 0e9985b, 2026-12-16, its commit not
recorded) took 47 s; detailed routing dominates, most of it in pin access. `make -f flow/block.mk -j8
pinaccess` (24 cells, each alone) took 24 s (recorded in 0e9985b, run not recorded).
