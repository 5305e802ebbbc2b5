# bench/: SPICE benches on the extracted cells

Everything runs on the netlists of `make extract` (Magic, R by `extresist` and C), ours in
`build/extract/NAME/` and the kit's reference cells in `build/extract/kit/` (list:
`flow/kit_reference.list`). Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,
one ngspice session per bench, `.option gmin=1e-15`, one thread per session (make runs them in parallel).
Outputs go under `build/sim/` and `build/sizing/`; the reports listed below are the only files written
outside build/.

```
make && make extract
make -f flow/sim.mk -j2 simcheck      # functional + swing check, 24 cells x {tt, ss} + 4 self-tests (CI)
make -f flow/sim.mk -j8 datasheets    # reports/datasheets/NAME.md, reports/speed.md, cells/specify.tsv
make -f flow/sim.mk sizing            # sizing sweep -> reports/sizing.md (~1.5 h on 8 cores; SIZING_ARGS=--missing)
python3 bench/simcheck.py CELL tt     # one cell, one corner; prints PASS/FAIL, exit 1 on failure
python3 bench/characterise.py CELL ss # one cell beside its kit cell -> build/sim/char/CELL_ss.json
```

## Data
| file | what |
|---|---|
| `../tech/sky130A/corners.tsv` | the project's corner table; the bench runs the rows with bench = 1 (tt 1.80 V 25 C, ss 1.60 V 100 C) |
| `conditions.tsv` | load per drive unit (10 fF), input slew (50 ps 10-90 %), hold time, swing tolerance, tie loads |
| `kitref.tsv` | kit reference cell per kind (inv_N, buf_N, clkbuf_N, conb_1) |
| `targets.tsv` | the issue's targets per style and kind (delay ratio, clock balance, energy aim) |
| `sizing.tsv` | the sizing grid per topology; `sizing_rejected.tsv`: variants that failed `make check` |
| `tpl/*.spice` | deck templates (`@KEY@` placeholders) |

## What each bench does
- **simcheck.py** (functional + swing). Inputs step through every input vector and every
  single-input toggle from it; each state is held 2 ns with a 10 fF/unit load. At the end of each
  state every output must be within 1 % of VDD of the rail that the cell's Verilog model
  (`build/cells/NAME.v`, its gate primitives) gives. It prints VOL, VOH and the swing reached.
  **Tie cell:** VPWR ramps 0 -> VDD in 10 ns with 1 MOhm from HI to VGND and from LO to VPWR plus
  10 fF on each; 10 ns later HI >= 0.99 VDD and LO <= 0.01 VDD. The summary (`simcheck_summary.py`)
  expects every release cell (expanded from `cells/release1.list`) at every corner; a missing result fails.
  **selftest.py** damages classic_inv_2 (pfets removed; pfets turned into always-on nfets, which
  gives VDD - Vt; the Verilog model turned into a buffer). Each damaged copy must FAIL and the intact copy must PASS.
- **characterise.py** puts our cell and the kit cell in one deck, each with its own supply and input
  source (the same 50 ps ramp), and measures the following.
  - tpd 50-50 for the rising and falling output, and the 10-90 transitions.
  - Input capacitance: the charge drawn from the input source over a transition divided by VDD (Miller effect included).
  - Energy from VPWR per output transition: half of one full cycle, load included. It also gives the energy without the load's CV^2/2.
  - DC leakage, the mean of input low and input high.
  - Tie cell: leakage, and the levels after power-up against opposing loads from 10 k to 1 M.
- **datasheets.py** writes the per-cell sheets, the speed table, and `cells/specify.tsv`: tt tpd in ns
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
  `--report-only` rewrites the report. Apply the chosen sizes to `cells/*.topo` by hand, then run
  `make -j8 check` and `make lib`.
