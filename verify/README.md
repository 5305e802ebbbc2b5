# verify/: the Liberty files and the reported figures checked by a second, independent bench

`char/` makes the Liberty files; `char/resim.py` re-simulates one arc per cell on the same timing
engine. This folder checks **every entry type** of the committed `lib/mazebufgen__*.lib` with code
that shares nothing with `char/` or `timing/`: its own ngspice decks and `meas` lines
(`bench.py`), its own Liberty reader (`libread.py`) and its own comparison (`check.py`); and, with
`figures.py`, the figures of the datasheets, `reports/speed.tsv` and `reports/set/qcrit_tt.csv`.

What CI checks twice, and what it does not:
- Liberty (`verify-lib`): every entry type; every cell at tt with the timing and power tables at all
  49 of their points (`points.tsv`: `every tt_025C_1v80`), and 7 cells at ss and at ff (`ci.tsv`: one
  per family and the tie) at 5 of the 49. Not in CI: the other 44 points of each table at ss and ff
  (with them CI took 1,813 s on 2 cores, past its 30 minutes), the other 17 cells there
  (`VERIFY_ALL=1` adds those cells).
- Reported figures (`verify-figures`): every figure of the datasheets' first table and of the speed
  table for every cell at tt, the same at ss for 7 cells and at ff for pst_clkbuf_4 (`figures_cells.tsv`;
  the speed table's balance at each corner among them); Qcrit and the
  propagated Qcrit of classic_inv_1, st_inv_1, pst_inv_1 and fold_inv_1, both states, at 2 and 30 ps.
  Not in CI: the ss figures of the other 17 cells and the ff figures of the other 23 (`verify-figures-full`), the Qcrit of the other 19
  logic cells and at the csv's other rise constants (13 of its 15 on most cells), the restoring current and replica share, the
  switching times, the noise runs and the ss and ff strike tables of `reports/set.md`.
What it shares with the characteriser is only what defines the figures: the kit's models
(`build/models/sky130.lib.spice`, the kit's `combined/sky130.lib.spice` with the benches' devices
only, `make models`; section of `tech/sky130A/corners.tsv`),
the extracted netlists, and the Liberty conventions written in the file itself (thresholds,
units, the driver waveform).

```
make -f flow/verify.mk -j$(nproc) verify-lib               # CI: cells of verify/ci.tsv per corner
make -f flow/verify.mk -j$(nproc) verify-lib VERIFY_ALL=1  # every cell at every corner
make -f flow/verify.mk verify-lib-test                     # damaged copies must fail (tests/verify_lib_test.sh)
python3 verify/bench.py --lib lib/mazebufgen__tt_025C_1v80.lib --cell pst_buf_16 --corner tt_025C_1v80 \
    --netlist build/extract/pst_buf_16/pst_buf_16_rc.spice --out build/verify/tt_025C_1v80/pst_buf_16.json
python3 verify/check.py --lib lib/mazebufgen__tt_025C_1v80.lib --lef lib/mazebufgen.lef \
    --corner tt_025C_1v80 build/verify/tt_025C_1v80/*.json [--verbose]
```
Outputs: `build/verify/CORNER/NAME.json` (measurements), `CORNER.log` (failed checks and a
summary), `compare-CORNER.tsv` (every comparison), `agreement-CORNER.tsv` (the worst one per entry).

## Netlists
`build/extract/NAME/NAME_rc.spice`, the cells' one extraction, made by `flow/lib/extract_det.sh`
through `flow/extract.mk` (built there when missing) and read by every stage that needs a netlist.
They are the bytes the committed tables were characterised on: Magic run under fixed conditions
gives the same file every time, where plain runs list the parasitics in a varying order with varying
last digits (`char/README.md`, Determinism), which would add extraction noise to every comparison.

## The bench (`bench.py`): one ngspice session per cell and corner
Models loaded once, `set num_threads=1`, `.option klu`, every analysis in `.control`. The subckt
is `.include`d as extracted; its ports are read from the `.subckt` line (VGND, VNB to 0; VPWR,
VPB to the supply) and must be the Liberty pins. From the Liberty the bench takes only where to
look: pin names and directions, and the slew and load indices of each output's tables.
- **Operating points**, every input state, `gmin 1e-15`: supply current x VDD (leakage, nW)
  and the output levels.
- **Transients**, every (input, output) pair, both input edges, at the index points of
  `points.tsv`: (1,1), (4,4), (7,7), (2,6), (6,2), and at a corner it names in an `every` row (tt)
  at all 49. The input is a linear ramp 0-100 % over
  slew/0.6 starting at 0.1 ns (so 20-80 % = the table slew; the bench measures it). The window
  ends 1 ns + 20 ns x load / last load after the ramp; largest step window/1000 and ramp/10
  (within 0.07 % of window/2000 and 0.1 % of window/10000 on pst_buf_16). The output must
  settle within 1 % of a rail. Measured: input and output 50 % crossings (last), output 20 and
  80 % crossings (last), the output level before and after, the charge from the supply and
  from the input source over the window.
- **Run folder and parsing.** The session runs in `WORK/CELL_CORNER` (`--work`, default the output's
  folder/work; `flow/verify.mk`: `build/verify/CORNER/work/NAME_CORNER`), a folder of its own holding the
  deck, the log and whatever ngspice writes. A measurement line that cannot be parsed (a `VM` line whose
  value is no number, or outside its block) fails the session in one line naming the cell, the corner,
  the line and the log.

## The checks (`check.py`) and what each entry is compared with
A table is read at the simulated slew and load by bilinear interpolation on the file's own
indices (as an STA tool reads it), so a damaged index shows as a wrong value.
| entry | compared with |
|---|---|
| cell_rise, cell_fall | output 50 % minus input 50 %, for the output edge measured |
| rise_transition, fall_transition | output 20-80 % time |
| timing_sense | measured: output edge equal to the input edge = positive_unate, opposite = negative_unate; an arc must exist exactly where the output switches |
| rise_power, fall_power | VDD x supply charge over the window, less the leakage of the final state over the window, less C_load VDD^2 / 2 (the kit's split convention, `switching_power_split_model`): rise about +CV^2/2, fall about -CV^2/2 at large loads. The characteriser does not subtract leakage: at most 1.3e-3 pJ in its windows (pst_buf_16, ss, (7,7): 47 nW x 28 ns), 0.07 % of that point's -1.80 pJ |
| capacitance, rise_/fall_capacitance | input-source charge over the whole edge / VDD at the middle point (4,4), input rising / falling (Miller charge included, `char/README.md`); capacitance = their mean |
| leakage_power (each `when`) | supply power in the input state(s) the `when` selects; every state in exactly one `when` |
| cell_leakage_power | mean over the input states |
| function | the output level's side of VDD/2 in every input state; each level must also lie within 10 % of VDD of a rail (`output_level`) |
| max_capacitance | = min(the load at which a rise or fall transition at the last slew index reaches min(last slew index, largest table transition), linear between load indices; the last load index), rounded down to 6 digits, from the file's own tables for every cell of the file (gate `verify_max_capacitance`). Gate `verify_maxcap_transition`: not above the last load index, and the transition the tables give there, at every slew index, not above the pin's `max_transition` (cases: classic_inv_1 at tt, rise worse; the same with rise and fall tables swapped, fall worse; fold_inv_1, crossing above the last index; st_inv_2 at ss; st_inv_1 at ff: 1 % above fails, 1 % below passes this gate). Tie outputs (no tables): = the kit's conb_1 at tt, the source `char/limits.tsv` names, as the other cells' limits are the kit's tt ones at every corner |
| max_transition (output) | = min(last slew index, largest transition measured at the last slew and load), within the transition tolerance; never above the last slew index. Tie: the kit's conb_1 |
| max_transition (input), default_max_transition | = the last slew index |
| area | = the LEF's SIZE product (`lib/mazebufgen.lef`) |
| normalized_driver_waveform "ramp" | index_1 = the tables' slews, index_2 = 0, 0.5, 1, times 0, s/1.2, s/0.6 (a linear ramp whose 20-80 % is s) |
| driver_waveform_rise/fall, clock, power_down_function | "ramp"; "false" on inputs; "(!VPWR + VGND)" on outputs |
| header | units (1ns, 1V, 1pf, 1nW), thresholds 50 / 20 / 80 % and derate 1, nom_voltage / temperature, operating_conditions and voltage_map of the corner, `switching_power_split_model : "true"` with its define |

"Equal to 6 digits" (max_capacitance, max_transition against an index or the kit, area, the
driver waveform's values, the header's numbers) means both numbers round to the same 6
significant digits (`same6`), so one unit of the 6th digit fails; the output max_transition's
bound "never above the last slew index" is read the same way (the earlier |a - b| <= 2e-5 |b|
passed up to 2 to 15 units of the 6th digit, e.g. max_capacitance 0.181285 for 0.181284,
area 7.50721 for 7.5072, max_transition 1.50001 above the last slew 1.5).

## Tolerances (`tolerances.tsv`) and the measured agreement
Pass when |Liberty - measured| <= max(rel x |measured|, abs). Each is about twice the worst
agreement measured on all 24 cells at each committed corner (`make -f flow/verify.mk -j3 verify-lib
VERIFY_ALL=1` on three cores, 1419 checks per corner, all passing; recorded in 21eb2fe, 2026-12-16, the
run's commit not recorded). Worst agreement, as the share of the tolerance used, the relative and the
absolute difference, and where:

| entry | tolerance | tt | ss | ff |
|---|---|---|---|---|
| delay | 1.5 % or 1 ps | 0.34: 0.50 %, 1.3 ps (pst_buf_8 fall, (2,6)) | 0.48: 0.73 %, 0.9 ps (fold_inv_8 fall, (2,6)) | 0.40: 0.60 %, 4.4 ps of 740 ps (pst_buf_16 fall, (7,7)) |
| transition | 5 % or 2 ps | 0.23: 1.2 %, 7.4 ps (fold_inv_4 fall, (7,7)) | 0.15: 0.75 %, 0.3 ps (pst_buf_4 fall, (6,2)) | 0.53: 2.7 %, 9.9 ps (pst_buf_16 fall, (7,7): lib 0.3817, bench 0.3718, 0.3714 at 10x finer steps) |
| power | 2 % or 6e-4 pJ | 0.44: 2.6e-4 pJ (pst_inv_8 fall, (1,1)) | 0.38: 2.3e-4 pJ (st_inv_8 fall, (1,1)) | 0.42: 2.5e-4 pJ (pst_inv_8 fall, (1,1)); 0.72 % at 3.2 pJ (pst_clkbuf_16) |
| capacitance (all three) | 0.3 % | 0.21: 0.063 % (classic_inv_1 rise) | 0.11: 0.033 % | 0.48: 0.14 % (fold_inv_1 rise) |
| leakage (each when) | 0.1 % or 5e-5 nW | 0.20: 1e-5 nW of 0.024 nW (pst_inv_8 !A) | 0.06: 1e-5 nW | 0.21: 1e-5 nW of 0.0016 nW (st_inv_8 !A) |
| cell_leakage_power | 0.1 % or 5e-5 nW | 0.02 | 0.004 | 0.07 |
| max_transition (output) | 5 % or 2 ps | 0.07: 0.37 % (fold_inv_4) | 0.05: 0.27 % | 0.10: 0.51 % (fold_inv_8) |
| input slew of the bench's ramp | 0.1 % | 0.003 % | 0.003 % | 0.003 % |

Where the differences come from (measured, not assumed):
- **Transitions and delays**: the table above was measured with the characteriser's largest step at
  window/300; the bench's is window/1000, and the bench moves by at most 0.1 % at 10x finer steps
  (pst_buf_16, ff). The 2.7 % on pst_buf_16 at ff was the characteriser's step on a 0.37 ns edge in
  a 28 ns window. Checking every index point (not the five of the table) then found cell_fall at
  (slew 5, load 7) at ff 2.0 % (pst_buf_2) and 2.1 % (pst_clkbuf_16) off, past the delay
  tolerance; the characteriser now steps at window/1000 as the bench does (pst_buf_2's point: 0.02 %).
- **Power at the smallest loads**: the PST and ST cells' internal nodes still draw supply
  current after the output edge (pst_inv_4, tt, input rise at (1,1): 74 nA at 1 ns, 13 nA at
  5 ns, 2 nA at 50 ns), so the internal energy depends on the window by ~1e-4 pJ. The
  characteriser's window there is 0.59 ns, the bench's 1.13 ns.
- **Leakage**: the same operating point; at ff (-40 C) the states leak ~1 pA, where runs differ
  by ~10 fA (2e-5 nW with ngspice's default solver instead of KLU). The smallest real state is
  1.4e-4 nW (classic_inv_1 !A, ff), 3x the abs term.
- **Swaps are far outside**: with these tolerances a swapped pair fails on every cell with tables,
  at every corner; the weakest margins (largest difference over tolerance at any of the 5
  points, the weakest cell) are delay 8.9x (pst_clkbuf_4, ss), transition 5.6x (pst_clkbuf_8,
  ss), power 103x (classic_inv_1), leakage states 608x (pst_buf_2, ss).

## What cannot be told apart
- **rise_capacitance vs fall_capacitance**: the input charge over a whole edge is a difference of
  two DC states' charges, so both edges draw the same charge up to leakage: the committed files
  differ by at most 0.34 % (pst_buf_4, ss) and mostly by < 0.2 %, against an agreement of up to
  0.14 %. A swapped copy would use at most 0.76 (tt), 0.85 (ss), 0.44 (ff) of the 0.3 %
  tolerance on its worst cell: no honest tolerance sees it, so it is not a damage case; a factor of
  2 on either is caught.
- **tie_1's leakage**: its devices sit at Vds = 0; the file says 5.5e-8 nW at tt, the bench
  measures 1.3e-7 nW: both are solver noise far below the 5e-5 nW abs term, so a factor of 2 on
  it cannot be caught (the damage test uses cells with real leakage).

## Damage test (`tests/verify_lib_test.sh`, `tests/damage/liberty_damage.py`, `tests/verify_lib_gates.py`)
Copies of the committed files are damaged at run time and written under build/ with a first line naming the deliberate fault (`tests/verify_lib_gates.py`; the checker has no damage option),
cases in `tests/damage/liberty_damage.py`, each copy a deliberate test bug), one entry of one cell (or of the header) each: a factor of 2 or 1/2 on each
timing and power table, swapped rise/fall tables (delay, transition, power), a flipped
timing_sense, a doubled load index, the pin capacitances x2 or /2, leakage states swapped or x2,
cell_leakage_power x2, max_capacitance set to the first load index (min for max) or x2,
max_transition set to the smallest table transition, /2 or x2, input max_transition /2, the tie's
max_capacitance and max_transition x2, area x2, the function inverted, driver_waveform removed, clock "true",
power_down_function removed or wrong, and in the header the split model removed,
default_max_transition set to the first slew, the driver waveform x2 or its columns swapped, a
10 % slew threshold, the wrong nominal voltage. Each copy must fail, on that entry type; the
undamaged files must pass. Cells: one per family at tt (classic_inv_1, st_inv_2, pst_inv_4,
fold_inv_8, pst_buf_16, pst_clkbuf_4, and tie_1 where it applies), the swaps, timing_sense and
leakage swap on every cell with tables at tt and on the CI cells at ss and ff.
The bench itself must fail loudly: a missing netlist, an output behind 1 Gohm that cannot move
(`tests/cases/char/t_noswitch.spice`: "output never switches: no arc expected") and a transient
that cannot converge (`t_nonconv.spice`: "Timestep too small") each fail with one line naming the
cell and point, and leave no measurement. 336 cases, all passing.
The damaged copies and the cases at the limit below run in one Python process
(`tests/verify_lib_gates.py run`, check.py's `main` called per case) and are recorded with
`tests/gates/record.py` (runner `verifylib`; gates and cases in `tests/gates/gates.tsv, cases.tsv`,
regenerated with `tests/verify_lib_gates.py table`).

## The gates and their cases at the limit (`tests/cases/verifylib/limits.tsv`)
Every decision of `check.py` (and the bench's settling) is a gate: the 8 tolerance rows of
`tolerances.tsv` (delay, transition, power, capacitance, leakage, cell_leakage_power,
max_transition, input_slew), the equalities (max_capacitance, max_transition against the last slew
index or the kit, max_transition not above the last slew, area, driver waveform, header), the
strings (function, timing_sense, the `when` states, clock and power_down_function), the output
level (within 10 % of VDD of a rail), every cell measured (`--all-cells`), and the bench's
"output within 1 % of VDD of its rail at the window's end". Each has cases made at run time from
lib/ and the JSONs (and session logs) CI's `verify-lib` made, no new simulation:
- **Tolerances**: one entry of a copy set to m +/- tol x 1.05 (must fail) and m +/- tol x 0.95
  (must pass), m the measured value the check itself dumps (full precision) and tol = max(rel x |m|,
  abs). The check's dump must show the entry at that value and m, and nothing else may fail. One
  entry where rel governs for each, one where abs governs for delay (cell_fall (1,1), 13.5 ps: 1 ps
  against 0.2 ps), transition (8.3 ps: 2 ps against 0.4 ps), power (-1.75e-3 pJ), leakage (!A
  state of classic_inv_1, 2.1e-3 nW) and cell_leakage_power (tie_1, 9e-8 nW); for input_slew the
  two terms are equal at the first slew (0.01 ns: 1e-5 ns). The abs term never governs for
  capacitance (the smallest pin capacitance, 0.00226 pF, gives 6.8e-6 pF against 1e-6 pF) nor
  max_transition (smallest compared value 0.886 ns: 44 ps against 2 ps). Extra rows at ss (delay,
  pst_buf_16) and ff (transition, pst_clkbuf_16) and a negative power (pst_buf_4 fall). Written
  with every digit; the file's 6 digits could hold every case too (rounding moves a case by at
  most 0.0033 tol, against e = 0.05 tol). The output max_transition's upper side is checked on
  pst_buf_16 (measured 0.979 ns, below the last slew): where the measurement is clamped to the
  last slew (most outputs), any value above it fails the "not above the last slew" gate first.
- **Equalities**: +1 and -1 unit of the 6th significant digit must fail (1 -> 0.999999 below a
  power of ten), +/-0.45 unit passes (the gate's limit is half a unit); the waveform's index_1 is
  compared as floats, so only +/-1 unit (fail) and the unchanged file (pass).
- **Strings**: the smallest change ("(!A)" -> "(A)", "negative_unate" for "positive_unate", when
  "!A" -> "A", one byte of "ramp", "false", "1ns", "true", the power-down function) fails, the
  unchanged copy passes. A moved `when` also moves a leakage value onto the other state (that
  comparison fails too; no one-value change can cover a state twice otherwise).
- **Output level, settling**: a copy of the JSON (of the session log, read by `bench.py
  --from-log`) with one level at rail +/- 0.1 VDD (0.01 VDD) x 1.05 fails, x 0.95 passes.
- **Cells**: `--all-cells` at tt with one cell's JSON left out fails, with all passes.
195 such cases, the 336 damaged copies and the bench's output behind 1 Gohm (timing_sense: no arc
expected): 532 recorded cases, all as expected.
Which gates were loose: the tolerance gates are not (every case 0.05 tol past fails). The
equalities were: the old `|a - b| <= 2e-5 |b|` passed every +/-1 unit case of max_capacitance,
max_transition (input, tie, default, not above the last slew), area, the waveform's values and the
header's numbers; `same6` fixes them (the committed files pass unchanged).

## Run time
None of these runs recorded its commit; each is given with its cores and the commit that recorded it.
Sessions took 4 s (classic_inv_1) to 13 s (pst_buf_16) alone, ~4 s of it the models, when every bench
still loaded the kit's full model file (recorded in 21eb2fe, 2026-12-16; since `make models` a session
loads the models in under 1 s). The verify-lib and `VERIFY_ALL=1` times below were recorded in 21eb2fe
(2026-12-16), the verify-lib-test times in a465e9c (2026-12-17; its case counts were updated later
without a new time), all before the model library.
- `verify-lib` (38 sessions: 24 at tt, 7 at ss, 7 at ff), `taskset -c` two cores, `-j2`: 1 min 46 s,
  with another ngspice run sharing one of the two cores part of the time.
- `verify-lib-test` (after verify-lib): 56 s to 1 min 12 s on two cores (`taskset -c 3,4`, with the
  machine's load), 532 recorded cases, 531 of them in one Python process (0.11 s a case), plus the
  undamaged files and the three bench cases; it took 1 min 31 s for the 336 damaged copies alone
  with one Python process per case.
- `VERIFY_ALL=1` (72 sessions), `-j3` on three cores: 2 min 28 s.

## The reported figures (`figures.py`, `flow/verify_figures.mk`)
`figures.py measure CELL CORNER` puts our cell, its kit cell and both FO4 rigs in one
ngspice session of its own (in `OUT/work/CELL_CORNER`; qcrit in `OUT/work/CELL_qcrit[_STATE]`) (netlists renamed `vfu_*`/`vfk_*`, 1 ps step, waveforms written with
`wrdata` and read by its own crossing and trapezoid code) and measures tpd, transitions, input
capacitance, energy (load included and internal), leakage (DC, input low and high), FO4 delay and
energy; for tie_1 the power-up levels against every swept R. The kit cell is the pattern of the
cell's kind (`timing/kitref.tsv`) at the nearest drive the kit has, the larger on a tie (the kit's drives:
`tech/sky130A/kit_sites.tsv`; `figures.py kits` prints them), in verify's own code: the same drive for
every release cell (pst_inv_3 beside inv_4, st_inv_5 beside inv_6, pst_clkbuf_6 beside clkbuf_8); for
every drive 1 to 32 of inv, buf and clkbuf it names the same kit cell as the timing bench's `kit_ref`.
The decks of every release cell (24 at tt and ss, the Qcrit of the 23 logic cells: 71) are byte for byte
those written before this choice. `figures.py qcrit CELL` strikes the first output of a chain of four
with its own double-exponential source (fall = 2.2 x rise) and searches in `.control`, in the same
session, twice per state and rise constant: Qcrit (the struck output past
VDD/2, range 0..100 fC per drive unit) and the propagated Qcrit (the fourth output past VDD/2, range
0..150 fC per drive unit, the committed bench's range; `figures_qcrit.tsv`). Each search brackets from
below (the top / 16, doubled until the node upsets or the top is reached) and then bisects the bracket
in 14 steps: a charge far above Qcrit can stall ngspice's timestep (pst_inv_9, high node, 900 fC at a
2 ps rise constant had no result after 4 min where a strike near Qcrit takes 4 s), so the top is struck
only when nothing below it upsets the node. Every transient may take `max_points_factor` (5) x
tstop/tmax accepted time points (ngspice `stop after`, as the strike bench); one that takes more, or
ends before its stop time ("Timestep too small"), fails the run naming its cell, state, rise constant
and search (gates `figures_timepoint_limit`, `figures_timestep_too_small`; `tests/figures_limit_test.sh`
runs the unchanged `figures.py` from a copy of `verify/` whose `figures_qcrit.tsv` puts the limit one
point below and at the measured need of classic_inv_1's high-state 2 ps session, 708 points, and on the
strike bench's collapsing netlist switched on a tenth of a step before and after the stop time).
Measured (`python3 verify/figures.py qcrit pst_inv_9 --ext build/t9/ext`, Intel Xeon 2.0 GHz, 8 cores, 2026-12-17,
other work beside it; recorded in 1ec4ef5, the run's commit and cores not recorded): 481 s for both states, at most 850 points in a transient (limit 3,500 at 2 ps). `figures.py compare` reads
`reports/speed.tsv`, the datasheets and `reports/set/qcrit_tt.csv` with its own parsers and fails on
any figure beyond `figures_tol.tsv`, on a missing row or measurement, and on a reported cell it does
not list (`figures_cells.tsv`). The propagated Qcrit is checked against `qprop_fC` and the datasheets'
"Qcrit at the fourth output" rows (tolerance 1.5 %: worst measured 0.57 %, classic_inv_1 high 2 ps,
within the committed bisection's half step of 0.073 fC). A range bound is compared as one: an empty csv
figure means "> qprop_max_fC" (or "> q_max_fC"), a sheet prints "> N"; a committed bound fails when this
bench flips the node below it, a committed number fails when this bench's top does not flip the node
(its result is then "> top") or when the number lies above that top (unchecked), and two bounds pass
only when this bench's top reaches the committed one. No Qcrit of the x1 inverters at 2 and 30 ps is a
bound today. `tests/verify_figures_test.sh` (`tests/damage/figures_damage.py run`) makes the 82 damaged copies of
`tests/damage/figures_damage.tsv` (each a deliberate test bug); each must fail on its gate and cell, on the side it declares. It then probes
each gate at its limit (`tests/cases/figures/limits.tsv`): one committed figure at this run's measured
value +- its allowance x 1.05 must fail and x 0.95 pass, printed with enough digits that its half unit
is under 1/1000 of the allowance; the bounds are tested against a copy of the measurements with the
propagated Qcrit set to "> 150". Every case is recorded with `tests/gates/record.py` (runner
`figures`), and each FAIL line of `compare` names its gate. The tie's leakage bound was loose on its
upper side (any bound above the measured value passed): it may not exceed ngspice's resolution
(`tie_leak_bound_na`).

## A user's cells (`verify-figures-list`)
After `make lib CELLS="pst_inv_3 pst_buf_6" OUT=D` (or `CELL_LIST=FILE`; `flow/cells.mk`) the same
bench checks the user's reports in D:
```
make -f flow/verify_figures.mk -j2 verify-figures-list CELLS="pst_inv_3 pst_buf_6" OUT=D [VFDIR=D/verify/figures]
```
Every listed cell is measured at tt, ss and ff (a list's datasheets report every corner) beside the kit cell of
its nearest drive, on D's netlists (`D/ext/NAME`, the deterministic extraction the reports were made
on; the kit cells in `D/ext/kit/`; nothing is extracted here: a missing netlist fails naming it), and
every cell but a tie gets Qcrit and the propagated Qcrit (make lib's strike bench runs every one-input
cell) in two sessions, one per state (`figures.py qcrit --state`, the same runs as one session: on
pst_inv_3 the same eight numbers to 6 digits), so that `-j2` runs them side by side. Then
`figures.py table` writes the list's cells table (`VFDIR/cells.tsv`: ss, ff and qcrit as above) and
`figures.py compare --reports D --cells VFDIR/cells.tsv` holds `D/speed.tsv`, `D/datasheets/NAME.md`
and `D/set/qcrit_tt.csv` to the same `figures_tol.tsv` and the same gates: a datasheet in D of a cell
not in the list (left from an earlier list) fails as unchecked, and a missing `qcrit_tt.csv` fails
(`figures_complete`). A bad list (a name given twice, a kind the kit table does not name, an empty list
or a missing list file) is one line and exit 2 before anything runs.

`tests/anycell_test.sh` (CI) runs it on pst_inv_3 after its chain, whose strike sweep is coarse
(`--taus 2:30:28 --charges 4:64:4`: Qcrit by bisection of 0..64 fC, 0.0625 fC steps). Measured
(`tests/anycell_test.sh` and the runs below, recorded in f1283ec, 2026-12-17; their commit not
recorded), 90 figures, none outside tolerance; the largest shares of a tolerance: energy_int_fj at ss (kit 10.24 vs
10.268 fJ, 0.22 % of 0.5 %), tpd_fall_ps at ss (kit, 0.053 % of 0.2 %), energy_fj at ss (0.047 % of
0.2 %). Qcrit 22.6562 vs 22.6593 fC (high, 2 ps) and 25.5938 vs 25.589 (low, 2 ps); propagated
62.5625 vs 62.7182 (0.25 % of 1.5 %), 75.4375 vs 75.5722 and 111.312 vs 111.305 (high, 30 ps). The
coarse sweep's range leaves three as bounds, each confirmed: Qcrit at 30 ps "> 64" (this bench 77.87
high, 128.95 low) and the propagated Qcrit low at 30 ps "> 128" (162.25). Two cases of
`figures_complete` on the list (runner anycell): D's reports as made pass, a copy without
`qcrit_tt.csv` fails. Run time on two cores (`taskset -c 0,1`, `-j2`, other work on the machine): 71
to 86 s, of it the two Qcrit sessions about 60 s each side by side and tt and ss 20 s each.
A buffer's Qcrit is measured by the same chain (non-inverting): the release's pst_buf_2 against
`reports/set/qcrit_tt.csv` agrees within 0.50 % (Qcrit low 2 ps 15.8264 vs 15.747, inside the committed
bisection's half step of 0.073 fC) and 0.50 % on the propagated Qcrit (low 2 ps 86.12 vs 85.69); its
bound "> 300" (high, 2 ps) is this bench's too.
