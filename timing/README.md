# timing/: SPICE benches on the extracted cells

Everything runs on the netlists of `make extract` (Magic, R by `extresist` and C), ours in
`build/extract/NAME/` and the kit's reference cells in `build/extract/kit/` (list:
`flow/kit_reference.list`). Models: `build/models/sky130.lib.spice` (`make models`: the kit's
`combined/sky130.lib.spice` with the benches' devices only), one ngspice session per bench, gmin 1e-15, one thread per session (make runs them in parallel).
The datasheet bench (`characterise.py`) is a session of the timing engine, `char/timing.py`, the same
one that computes the Liberty tables (`char/README.md`): it writes the deck, includes the extracted
cells under prefixes, and reads the tagged results. Outputs go under `build/sim/` and `build/sizing/`;
the reports listed below are the only files written outside build/. Each report names its run
(`flow/runinfo.py`): the datasheets, `speed.md`, `speed.tsv` and `simcheck.md` a `Run:` line with the
command, the commit, the cores, the date and when the ngspice results it reads were written.

```
make && make extract
make -f flow/timing.mk -j2 simcheck      # functional + swing check, 24 cells x {tt, ss} (CI)
make -f flow/timing.mk simcheck-test      # its gates on damaged copies and at their limits (CI)
make -f flow/timing.mk -j8 datasheets    # reports/datasheets/NAME.md, reports/speed.{md,tsv}, lib/specify.tsv
make -f flow/timing.mk -j3 datasheets SIMDIR=build-x/sim SHEETS=build-x/datasheets SPEED=build-x/speed.md \
    SPEED_TSV=build-x/speed.tsv SPECIFY=build-x/specify.tsv     # the same, written elsewhere
make -f flow/timing.mk -j3 datasheets CELLS="pst_inv_3 fold_inv_6" CELLDIR=D/cells EXTDIR=D/ext SIMDIR=D/sim \
    SHEETS=D/datasheets SPEED=D/speed.md SPEED_TSV=D/speed.tsv SPECIFY=D/specify.tsv QCRIT=D/set/qcrit_tt.csv
                                          # any drives of the listed topologies (make lib CELLS=... runs this)
make -f flow/timing.mk sizing            # sizing sweep -> reports/sizing.md (~1.5 h on 8 cores; SIZING_ARGS=--missing)
python3 timing/simcheck.py CELL tt     # one cell, one corner; prints PASS/FAIL, exit 1 on failure
python3 timing/characterise.py CELL ss # one cell beside its kit cell, with FO4 -> build/sim/char/CELL_ss.json
```

## Data
| file | what |
|---|---|
| `../tech/sky130A/corners.tsv` | the project's corner table; the bench runs the rows with bench = 1 (tt 1.80 V 25 C, ss 1.60 V 100 C) |
| `conditions.tsv` | load per drive unit (10 fF), input slew (50 ps 10-90 %), FO4 fan-out (4), hold time, swing tolerance, tie loads |
| `kitref.tsv` | kit reference cell per kind (inv_N, buf_N, clkbuf_N, conb_1); where the kit has no cell of our drive, its nearest drive (the larger on a tie) |
| `targets.tsv` | the issue's targets per style and kind (delay ratio, clock balance, energy aim) |
| `sizing.tsv` | the sizing grid per topology; `sizing_rejected.tsv`: variants that failed `make check` |
| `tpl/*.spice` | deck templates (`@KEY@` placeholders) |

## Any cell list (`CELLS=...`)
`CELLS="a b"` takes any drive of a topology of `topologies/release1.list` (the names `mazebufgen gen
--cell` takes; `cells.py` checks them: an unknown or repeated name, or an empty list, is one line and
exit 2 before anything runs). Each cell is measured beside the kit cell of its own drive where the kit
has one, else beside the kit's nearest drive, the larger one on a tie (`benchlib.kit_ref`; the kit's
drives are the rows of `tech/sky130A/kit_sites.tsv`, which `tests/kit_sites_test.sh` holds to the kit's
LEF): pst_inv_3 beside `sky130_fd_sc_hd__inv_4`, st_inv_5 beside `inv_6`, pst_clkbuf_6 beside
`clkbuf_8`, classic_inv_9 beside `inv_8`. The load stays ours (10 fF x our drive) on both cells, so
the ratios compare the two cells on the same load; the datasheet, `speed.md` and `speed.tsv` name the
kit cell and say when it is the nearest drive. Those kit cells are extracted into `EXTDIR/kit/` by
`flow/extract.mk` beside `flow/kit_reference.list`'s. The strike section reads `QCRIT` (the
`qcrit_tt.csv` of `flow/strike.mk set-summary` for the same cells) and links the plots beside it.
`datasheets.py` writes nothing until every sheet, table and specify row is made; a cell without a
result at a bench corner or without strike results fails naming it.

## What each bench does
- **simcheck.py** (functional + swing). Inputs step through every input vector and every
  single-input toggle from it; each state is held 2 ns with a 10 fF/unit load. At the end of each
  state every output must be in the logic state of the cell's Verilog model (`build/cells/NAME.v`,
  its gate primitives; read at VDD/2) and within 1 % of VDD of that rail, both its lowest and its
  highest value (a level past the rail fails too). It prints VOL, VOH and the swing reached.
  **Tie cell:** VPWR ramps 0 -> VDD in 10 ns with 1 MOhm from HI to VGND and from LO to VPWR plus
  10 fF on each; 10 ns later HI and LO within 1 % of VDD of their rails, on both sides. The summary (`simcheck_summary.py`)
  expects every release cell (expanded from `topologies/release1.list`) at every corner; a missing result fails.
  simcheck, the datasheet bench and sizing run ngspice in their own folder (`OUT/work/CELL_CORNER`;
  simcheck also copies the log to `OUT/CELL_CORNER.log`). A non-zero exit status of ngspice fails the
  run with one line naming the cell, the corner and the log. simcheck decides on the measurements it
  needs, each present and a number, never on words in the log, and its make rule fails with it (cases
  in `tests/runfolder_timing_test.sh`).
  `make -f flow/timing.mk simcheck-test` (CI, `tests/simcheck_test.sh`) holds simcheck to planted faults:
  `tests/damage/simcheck_damage.py` writes damaged copies of classic_inv_2 (deliberate test bugs: pfets
  removed; pfets turned into always-on nfets, which gives VDD - Vt; the Verilog model turned into a
  buffer) that the unchanged simcheck must FAIL, beside the intact copy that must PASS. It then runs
  `tests/cases/simset/sim_cases.py`: copies of the CI run's logs with one level 1.1 x tol past and
  0.9 x tol inside each limit, and one output state flipped, decided by `simcheck.py --log` (runner
  `simcheck` of `tests/gates/cases.tsv`).
- **characterise.py** puts our cell and the kit cell in one deck (one session of `char/timing.py`),
  each with its own supply and input source. All inputs get the same pulse: low until 0.5 ns, a 50 ps
  (10-90 %) ramp, held 2 ns, back down. It measures the following, at gmin 1e-15.
  - tpd 50-50 for the rising and falling output at 10 fF per drive unit, and the 10-90 transitions.
  - Input capacitance: the charge drawn from the input source over a transition divided by VDD (Miller effect included).
  - Energy from VPWR per output transition: half of one full cycle, load included. It also gives the energy without the load's CV^2/2.
  - DC leakage, the mean of input low and input high.
  - FO4, self-loaded, in the same session and transient: a copy of the cell drives four copies of itself
    (extracted, their outputs unloaded, on a supply of their own), and a copy of the kit cell drives four
    kit cells. FO4 delay is the mean of the output's rise and fall tpd (50 %); FO4 energy per transition
    is taken from the driving cell's own VPWR, as above. The four loads' input capacitance is what makes
    the figure, so it shows a cell's input and wiring cost that the fixed 10 fF point hides.
  - Tie cell: leakage, and the levels after power-up against opposing loads from 10 k to 1 M. No FO4.

  Any failure (missing netlist, non-converging run, an output that never switches, a missing figure)
  is one line naming the cell, the corner and the arc, exit 1, and no JSON. The figures are those of
  the bench before it moved onto the engine: with the FO4 circuits taken out of the deck, the
  solver option and the element order of the old deck, and the old print precision, all 48 results
  were bit-equal. Three changes are deliberate: the engine's KLU solver and sorted element order
  (the Liberty's), which move leakages near ngspice's current resolution (abstol 1 pA: the kit
  cells' 0.1-2 pA, the tie's 4 fA) by up to 2.4 % and larger ones by at most 0.1 %; the results
  echoed with 6 significant digits; and the FO4 circuits sharing the transient, which move delays,
  transitions, input capacitances and energies by at most 1e-4 of their value.
- **datasheets.py** writes the per-cell sheets (with the FO4 rows), the speed table (`reports/speed.md`,
  with the FO4 delay and energy ratios and the Cin ratio; the same unrounded in `reports/speed.tsv`,
  columns `fo4_delay_ratio`, `fo4_energy_ratio`, `cin_ratio`), and `lib/specify.tsv`: tt tpd in ns
  per arc, which the Verilog writer will read.
- **sizing.py** builds every variant of each topology in `sizing.tsv` with `build/mazebufgen gen --cells`,
  extracts it with `flow/magic/extract.tcl`, and simulates a 50 ps ramp driving kit inv_N, then the cell, then
  4 x kit inv_N. The same chain with the kit cell runs beside it, and so does the cell alone at the datasheet
  condition. The objective is the path delay (the driver pays for the cell's input capacitance), as a geometric
  mean over the drives relative to the kit chain. These variants are not eligible:
  - a cell wider than `sizing_max_sites` (28), because wider buffers did not place between the kit taps of `make block`;
  - a variant in `sizing_rejected.tsv`;
  - a clock buffer whose rise/fall imbalance exceeds 5 % at the datasheet condition.

  If no variant meets the balance, the one closest to it is chosen and the report says so.
  Results accumulate in `build/sizing/results.json`; `--missing` runs only new grid points, and
  `--report-only` rewrites the report. Write the chosen sizes into the param lines of `topologies/*.topo`, then run
  `make -j8 check` and `make lib`.
