# char/: the timing engine and NLDM characterisation

This is our own characteriser: Python 3 (standard library only) driving batch ngspice. Each cell
and corner gets one ngspice session. The models (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,
section tt/ss/ff) are loaded once, and every table point runs in the session's `.control`
block. The open characterisers served by PyPI (`lctime`, `charlib`) were not used. Both drive
ngspice through PySpice and build a netlist for each simulation. With the sky130 models taking
about 4 s to load, that would mean a model load for each of the 98 transients of every cell.
`charlib` also needs a patched PySpice fork. Neither was tried here.

```
python3 char/characterise.py --cell NAME --sym build/cells/NAME.sym \
    --netlist build/extract/NAME/NAME_rc.spice --corner tt_025C_1v80 --out build/char/tt_025C_1v80/NAME.json
python3 char/liberty.py --corner tt_025C_1v80 --out build/lib/mazebufgen__tt_025C_1v80.lib build/char/tt_025C_1v80/*.json
python3 char/resim.py --lib lib/mazebufgen__tt_025C_1v80.lib --corner tt_025C_1v80 \
    --celldir build/cells --extdir build/extract          # CI: one arc per cell within 10 %
make -f flow/lib.mk -j$(nproc) lib | corners | lib-ci | lib-test
```

## The timing engine (`timing.py`)
Every timing figure of the project comes from a session that `timing.py` builds and reads: the
Liberty tables (`characterise.py`), the datasheet points and FO4 beside the kit cell
(`timing/characterise.py`, see `timing/README.md`) and the Liberty re-simulation (`resim.py`). The
strike bench (`mazebufgen set`, `flow/strike/`) is a separate bench. The engine owns:
- **the deck header**: the models of the corner, `.temp`, `.option klu`, and `set num_threads=1`
  (ngspice ignores `OMP_NUM_THREADS` and would start two threads);
- **the cells**: each extracted `.subckt` is copied with its elements sorted (see Determinism) and
  renamed with a prefix, `d_` for ours and `k_` for the kit's, so that same-named subcircuits
  never collide (`tests/lib_test.sh` gives our cell the kit cell's name and checks that the two
  stay apart);
- **the stimulus and measurement conventions**: the NLDM edge below, and the datasheet pulse of
  `timing/README.md`;
- **the results**: every value is echoed as `M TAG NAME VALUE` between `BEGIN TAG` and `END TAG`,
  so each figure is read from the block of its own analysis;
- **the errors**: see Errors below.

## Data
- Corners come from the project's one corner table, `tech/sky130A/corners.tsv`, by their Liberty
  name: tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95.
- `tables.tsv`: the 7 input slews, shared by every cell and the same as the kit's (0.01–1.5 ns).
  It also gives the 7 loads per kind and drive, geometric from 0.5 fF to the kit's `max_capacitance`
  for the same function and drive. For buf_8/16 the kit's buf cells use a 5 pF / 5 ns table, so
  the clkbuf_8/16 values are used instead. It has a row for every drive the kit has of inv, buf and
  clkbuf (buf_12: the 5 pF table again, no row); any other drive (`make lib CELLS=pst_inv_3`, the kit
  has no inv_3) interpolates linearly in the drive between the nearest rows of its kind below and
  above (inv 3: 0.447245 pF between inv 2 and 4), and beyond the rows takes the nearest row's value,
  never extrapolated (`nldm.max_load`).
- Cell kind, drive, width, pins and functions come from the generator's `.sym` header. The port
  order comes from the extracted `.subckt` line.

## What is measured (the kit's conventions)
- **Thresholds.** Delay is measured at 50 % of VDD. Transitions are 20–80 % (`slew_derate_from_library 1`).
  The input is a linear ramp that lasts slew / 0.6 from 0 to 100 %. The last crossing of each
  level is used.
- **Simulation window.** Each point runs to `T0 + ramp + 0.5 ns + 25 ns · load / max_load`, with a
  maximum step of window / 1000. The output must end within 2 % of its rail, or the point is an error.
  Against 3000 steps per window the tables differ by at most 0.7 % (or 5 ps) on the cells first
  measured; the independent bench (`verify/`) finds up to 2.7 % (9.9 ps) on pst_buf_16's slowest fall
  transition at ff, where its own finer steps move by 0.1 %.
- **Input capacitance.** This is the charge drawn by the input over the whole edge, divided by VDD,
  taken at the middle table point for each edge. It includes the Miller charge.
- **Internal power.** The energy from VDD over the window, minus ½·C·VDD² for each output edge, in pJ.
  This is the kit's convention, so fall_power is about −½·C·VDD² at large loads.
- **Leakage.** An operating point is taken in each input state, with `gmin=1e-15`.
  The value is VDD · I(VDD) in nW, and the cell value is the mean over the states.
  In the same operating points each output must sit within 10 % of VDD of the level its function gives.
- **Tie cells.** There are no arcs, only leakage and the function check. tie_1's devices all sit at
  Vds = 0 when settled, so its leakage (about 1e-7 nW) lies far below ngspice's current resolution
  (abstol 1 pA, 0.0018 nW at 1.8 V): `resim.py` accepts a leakage within 10 % or within that resolution,
  and `tests/lib_test.sh` shows a table value 0.05 nW off still fails.

- **Limits and the kit's other entries.** An output's `max_transition` is the largest transition in
  its tables, at most the last slew index (a next stage's table ends there). Its `max_capacitance` is
  the load at which its rise or fall transition at the largest slew (whichever comes first, from the
  tables as written) reaches that `max_transition`, interpolated linearly between the two load indices
  around it, as STA tools read NLDM, so a tool reading the table there gets `max_transition`; never
  above the last load index, rounded down to 6 digits. Measured at tt: classic_inv_1 0.14393 pF (was
  the last load index, 0.181284) and st_inv_1 0.146648; at ss 13 outputs are lowered, at ff 4. An
  output already past `max_transition` at the smallest load is an error; the header's `default_max_transition` and the inputs'
  `max_transition` are that last slew index. The tie, which has no tables, takes the kit conb_1's
  limits (`limits.tsv`). As the kit's cells: `clock : "false"` on inputs, `power_down_function :
  "(!VPWR + VGND)"` on outputs, `driver_waveform_rise/fall : "ramp"` with the header's
  `normalized_driver_waveform` (the ramp above: 0, 50 % and 100 % of VDD at 0, slew / 1.2 and
  slew / 0.6), and `switching_power_split_model : "true"` (the internal power convention above).

## Errors
Each error is one line naming the cell, the arc, the edge and the table point (the datasheet bench:
the cell, the corner, the arc and the bench). The exit status is 1, and the JSON result is removed
(`timing.guarded`). The Liberty file is written only from a complete set of results, through a
temporary file. The errors are:
- a missing netlist, `.sym` or `.subckt`;
- a non-converging simulation (ngspice "Timestep too small", "singular matrix", "simulation(s)
  aborted", and the like). Any of these makes the point a failure whatever values follow,
  because ngspice goes on and may read a stale plot;
- an output that never crosses 20/50/80 %, or does not settle;
- an output at the wrong static level;
- a measurement line that is not one number (`M TAG NAME VALUE`): its block fails, naming the line and
  the log (never dropped).

**Run folders.** Each session has its own working folder, `WORK/work/CELL_CORNER` (`characterise.py`:
WORK is the folder of `--out`; `resim.py`: `--work`, `work/resim_CORNER_I`), emptied at its start: its
deck, log and subcircuit copies, and what ngspice writes into its working folder (`bsim4v5.out`).
Sessions run at once never share one; `tests/runfolder_timing_test.sh` runs two cells at once and one
after the other, and their results are equal byte for byte.

`tests/lib_test.sh` exercises these failures on the cells in `tests/cases/char/`, through both
`characterise.py` and `timing/characterise.py`.

## Determinism
The committed Liberty must equal a regenerated one on any machine, and ngspice with adaptive time
steps turns any change of its input into changes in the 5th or 6th digit.
- **Extraction.** Magic's ext2spice and extresist list the parasitics in pointer-hash order, and
  some capacitances are summed in that order. Two plain runs of the same `.mag` therefore give
  different files. `flow/lib/extract_det.sh` runs the same `flow/magic/extract.tcl` with fixed
  conditions: no address randomisation (`setarch -R`), an empty environment (a PATH of the folders
  of the programs it runs), and a working folder made by mktemp under TMPDIR whose path has a fixed
  length while TMPDIR is unset. Five runs from different folders and environments gave identical files;
  the path's length matters: TMPDIR=/tmp/abcdefghijk gave other bytes on classic_inv_1 (the script
  says so on stderr for any length but the committed one's).
- **Element order.** The engine also sorts the netlist's elements by content
  (`timing.copy_subckt`), so their order cannot matter.
- **ngspice.** Runs use `OMP_NUM_THREADS=1` and `OMP_WAIT_POLICY=passive`.
- **Output.** Every number is written through one format (`%.6g`). Cells are sorted, and there
  are no dates.

Measured: the tt Liberty regenerated with `-j8`, with `-j2` on two cores, and in a fresh copy of
the tree is byte-identical to the committed one. When the two characterisers were folded into
the engine, the tt Liberty of the same extraction written before and after was
byte-identical, and so were all 24 per-cell results.
