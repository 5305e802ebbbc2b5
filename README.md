# mazebufgen

A C++17 generator of radiation-tolerant double-height standard cells for SKY130 (sky130A):
inverters and buffers hardened against single-event transients by node strengthening
(ST, PST: the strengthening paper, Fig. 2), with the classic and two-way folded
inverters as references and a tie cell.

## Two commands on a fresh machine

```
make            # installs what the image lacks (make deps), builds the generator (CMake, g++, Boost), all 24 release-1 cells into build/cells and the benches' model library (build/models)
make test       # unit tests and command-line tests; CI runs this among its stages
```
`.ci/run` runs `make` on the checkout exactly as cloned (it writes nothing there before), then every
other stage of `flow/ci/stages.tsv` (`make test` and every check of the library) as one make graph
under `-j$(nproc)` (`flow/ci.mk`): a stage starts once the stages whose outputs it reads have passed,
the others run beside it, and the makes inside the stages share the graph's job slots (make's
jobserver). A failed stage stops the stages that read from it; the others run to the end, so that one
run shows every failure. Each stage's output is printed whole when it ends (`build/ci/NAME.log`), then a summary:
per stage its status, wall and CPU seconds, its unit of work (cells, netlists, placements, ngspice
sessions, cases) and how many it did, and the seconds per unit (`flow/ci/stage.py`, `flow/ci/summary.py`);
then the list of unmet figures, once. It passes with HOME an empty folder and checks at the end that
nothing was written into HOME (the listing is taken into a temporary file outside the checkout).

**Measured** (`d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true bash .ci/run`,
all 8 cores of this session's machine, x86_64, AMD EPYC): commit 338acf8, 2026-12-18, green in 349 s of
wall time and 2,408 s of CPU; longest stages figures 261 s, abut 232 s, abuttest 229 s, test 208 s, lib
189 s. Commit cf12c4c (every Liberty table point checked twice, the characteriser at window/1000) the
same way: 549 s of wall time and 3,521 s of CPU (verify 730 s of CPU, was 82; lib 397, was 188). On 2
cores (`taskset -c 6,7`, the same machine, nothing else running): cf12c4c green in 1,813 s (30.2 min) and
3,561 s of CPU; b1fc540 (ss and ff back at five Liberty points) green in 1,887 s (31.5 min) and 3,713 s
of CPU, its shared stages 10 to 25 % slower in CPU than the run before: over the 30 minutes both times
(unmet row `ci_minutes_2core` release 1). With `taskset -c 0,1` (`d=$(mktemp -d) && git clone -q . $d && cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1
bash .ci/run`): commit 394c931, cores 0,1 of this checkout's machine (Intel Xeon 2.0 GHz, 8 cores; another CI run on two other cores part of the time), 2026-12-17: green in 2,246 s (37.4 min) of wall time and 4,368 s of CPU, over the 30 minutes (unmet row `ci_minutes_2core` release 1); longest stages figures 649 s, abuttest 523 s, abut 470 s, lib 417 s, check 315 s. Commit b78ffd9 the same way: 2,083 s (34.7 min), 4,033 s of CPU. The same machine took 1,988 s (33.1 min, 3,868 s of CPU, cores 6,7) for commit 42382f6. Earlier: commit 42382f6, 2 cores of the machine of that session (x86_64, AMD EPYC, 8 cores; other runs on the
other cores), 2026-12-17: green in 1,275 s (21.3 min) of wall time and 2,477 s of CPU, where CI on
99b4551 had taken 2,985 s (49.8 min; that run's command and cores not recorded). Longest stages:
figures 361 s, abut 309 s, abuttest 306 s, lib 237 s, check 221 s. What made it so, in CPU seconds per stage against CI on 99b4551 run the same way on
5 cores of that machine the same day: the model library (simcheck 399 before, 61 now; verify 394, now
117; figures 937, now 369; lib 637, now 236), the unit abutment matrix (1,125 s of CPU before,
263 s now), the graph (stages side by side: 2,477 s of CPU in 1,275 s on 2 cores), KLayout's start paid
once per cell instead of per layout, the re-simulation in sessions of four cells. The two independent
benches (`verify-lib`, `verify-figures`) still run their own ngspice sessions: ngspice loads the models
again for every circuit, so one session holding both benches' circuits would either load them twice or
simulate both circuits in every transient; the model library took the load from about 5 s to under 1 s
in every session of every bench instead.

Other targets: `make check` (Magic full DRC and the kit's KLayout deck on each cell between kit
taps and in a 2 x 2 abutment array assembled from each cell's own GDS, and netgen LVS against the
CDL; see `flow/README.md`), `make extract` (parasitic extraction of every cell and of the kit's
reference cells), `make report-physical` (writes `reports/physical.md`).

**What it needs** (`make deps`, part of `make` and `.ci/run`; `flow/deps/deps.sh`): the Debian
packages of `flow/deps/debian.tsv` (g++, make, cmake, libboost-dev, git, python3-venv), installed
with apt-get when missing; the Python packages of `requirements.txt` (matplotlib for the strike-bench
plots, klayout for test arrays, the abutment matrix and implant rules), installed into the project's
own virtual environment `build/venv`, never into the machine's interpreter (the Makefiles put
`build/venv/bin` first on PATH and the tools' caches under `build/cache`: `flow/env.mk`); and, from the
machine image, the tools of `flow/deps/tools.tsv` (Magic, netgen, KLayout, ngspice, OpenROAD, OpenSTA,
Icarus Verilog; not Yosys: the block is a structural netlist and nothing synthesises), the kit under
`$PDK_ROOT` (sky130A with sky130_fd_sc_hd) and the OpenROAD flow under `$FLOW_HOME`: what is missing is named in one line (`deps: MISSING ...`) and `make deps` fails.
`flow/deps/deps.sh --check` installs nothing. No `-march=native` anywhere. `tests/ci_test.sh` runs `make deps`
in a fresh copy of the tracked files with no `build/` folder (case `deps_missing fresh_clone`).

**The benches' model library** (`make models`, part of `make`): every SPICE bench (the characteriser,
the timing benches, the strike bench, the two independent benches of `verify/`) loads
`build/models/sky130.lib.spice`, written by `flow/models/subset.py` from the kit's
`libs.tech/combined/sky130.lib.spice`: every section with its `.param` lines, the kit's parameter files
and `models_global.spice` as they are, and of each `continuous/models_*.spice` the lines outside any
`.subckt` and the `.subckt` blocks of the devices of `tech/sky130A/sim_devices.list` verbatim (ours, the
kit reference cells' `nfet_01v8`, `pfet_01v8_hvt` and conb_1's poly resistor); the legacy discrete
includes (`corners/`, `rescap/`) are left out. The kit's full file takes about 5 s of CPU to load in
every ngspice session, this one under 1 s. `tests/models_test.py` (CI stage models) requires every
listed device's current at a fixed bias, at every corner of `tech/sky130A/corners.tsv`, to equal the full
library's to the 12 digits ngspice prints (gate `models_subset_equal`, with a copy whose
`nfet_01v8_lvt` oxide thickness is one unit of its last digit off either way, and one without that
device, which must fail); the tt Liberty regenerated with it equals the committed one byte for byte.

## Commands

```
mazebufgen gen --style pst --kind inv --drives 1,2,4,8 --out cells/   # one family
mazebufgen gen --all --out cells/                                     # all of release 1
mazebufgen route cells/pst_inv_4.sym --trace                         # re-route, print grid and paths
```
`gen` writes per cell `NAME.sym`, `NAME.cdl` (from the topology, never from geometry),
`NAME.v` (functional model; its `specify` delays are the cell's rows of `lib/specify.tsv`, `--specify
FILE`), `NAME.mag`, `NAME.lef` and the datasheet `NAME.md`: function, pins, size in sites and um^2
beside twice the kit cell of the same drive (where the kit has none, its nearest drive, the larger on
a tie), devices (model, W, L, fingers, nets, role), terminals on the output (per device, per finger,
the strengthening paper's Table II), and for a released cell the simulated figures of its committed
`reports/datasheets/NAME.md`, for any other the command that measures them, `make lib CELLS=NAME`.
A cell without rows in the specify table gets estimates from the characterised cells of its
topology: linear in the drive between the nearest characterised drives below and above, outside them
the nearest one's (never extrapolated); with none of its style, another style of the same kind. Each
estimated line says `ESTIMATE:`, names the cells and the table it came from and that `make lib
CELLS=NAME` characterises it. With nothing of its kind characterised, or a table that is missing or
holds a delay below 0.0001 ns, gen refuses (exit 2): it never writes a zero delay. gen needs no kit: the kit cells' widths are in
`tech/sky130A/kit_sites.tsv`, which `tests/kit_sites_test.sh` checks against the kit's LEF.

Any drive of a topology whose finger counts scale with D (`--drives 3`, 5, 6, 12 ..., or by name:
`--cell pst_inv_3,pst_buf_6`; the listed drives are the released ones, the tie has only its own); a cell wider than `max_sites` of
`tech/sky130A/template.tsv` (32: diffusion within 15 um of the taps) is refused. `make anydrive`
(CI) generates the drives of `topologies/anydrive.list`, one per style, and runs the cell checks on them.

Bad input (unknown kind or style, a drive not offered or given twice, a malformed list, a missing
or corrupt `.sym`) gets a one-line error, exit status 2 and no files. Any non-zero exit leaves
`--out` as it was: nothing is created before every cell is built, and a write that fails part-way
puts back every file it replaced. A net that cannot be routed gives exit status 1 and a line
naming the net and why.

## Release 1 (24 cells, SITE 0.46 x 5.44 um)

| family | cells | topology |
|---|---|---|
| classic inverter | classic_inv_1/2/4/8 | `topologies/inv_classic.topo` |
| ST inverter | st_inv_1/2/4/8 | `topologies/inv_st.topo` |
| PST inverter | pst_inv_1/2/4/8 | `topologies/inv_pst.topo` |
| folded inverter | fold_inv_1/2/4/8 | `topologies/inv_fold.topo` |
| PST buffer | pst_buf_2/4/8/16 | `topologies/buf_pst.topo` |
| PST clock buffer | pst_clkbuf_4/8/16 | `topologies/clkbuf_pst.topo` |
| tie (HI and LO) | tie_1 | `topologies/tie.topo` |

Devices are `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8`, L = 0.15 um. Magic's full
DRC holds `nfetlvt` to W >= 0.42 um even in a standard cell (only the locked sc* types get 0.36),
so every nfet finger is at least 0.42 um wide.

**The specification (`spec/`).** Every limit, target and budget the library holds itself to is a row
of `spec/*.tsv` (releases and cells, area and layout, speed and energy, hardness, the checks'
tolerances, CI's budget, corners). Each row gives the unit, the file and locator that apply it, and the
reason for its value: a kit figure with its file under `$PDK_ROOT`, a rule of the kit's decks by name, a
measurement with its run, or the strengthening paper or the filter study by section. A number that
nothing fixes says so (`spec/README.md`). The files that apply a limit keep their values and cite its
spec key. `python3 tests/spec_test.py` (CI stage spec, no kit, about 2 s) fails on an applied value that
differs from its row, a row whose locator finds no value or two, a limit of an applying table
(`spec/tables.tsv`) that no row holds, and a spec or applying file that attributes a value to an issue or
a person (gates `spec_applied` and `spec_no_attribution`, 19 cases).

## Layout of the source

```
src/topology  topology reader, expansion at a drive   topologies/  the cells' topologies (*.topo), release1.list, anydrive.list
src/rules     rule table and cell template readers    tech/sky130A rules.tsv, template.tsv, devices.tsv, corners.tsv
src/place     device-column placer                    lib/         the library views (LEF, Liberty) and specify.tsv
src/geom      placement -> rectangles on the kit's layers
src/route     Lee maze router with rip-up (li1, met1)  flow/        make fragments; Magic, KLayout, netgen scripts
src/sym       .sym read/write/trace                   char/        the characteriser and timing engine (Liberty)
src/write     CDL, Verilog, LEF, datasheet            timing/      the timing benches: datasheets, speed, simcheck, sizing
src/strike    the strike bench's deck writer          flow/strike/ the strike bench's scripts (plots, tables); make set-*
src/cell      the cell flow steps                     verify/      the independent second bench
src/cli       one file per command                    tests/       unit/, cli_test.sh, cases/, gates/
src/main.cpp  dispatch and exit codes                 flow/deps/   what the image lacks (make deps)
```
`cells/` at the top is yours: `mazebufgen gen ... --out cells/` writes there, git ignores it and no
build step reads it (the build's own cells are in `build/cells`).

### The cell template
Two 2.72 um rows, the top one mirrored: VGND met1 rails (0.48 um) on both outer edges, VPWR on the
shared middle rail, one n-well in the middle. Four device rows: nfet by the bottom rail, pfet on
each side of the middle rail, nfet by the top rail. Diffusion contacts sit on even routing columns
(x = 0.46 k), gates on odd ones; each half has one gate-contact row between its nfet and pfet rows.
All numbers are in `tech/sky130A/template.tsv`; all rules in `tech/sky130A/rules.tsv`.

**Implants at abutment.** nsdm and psdm run edge to edge as the kit's do. The lvtn band does not:
it stays `lvtn_bot` = 0.19 um (lvtn.2 / 2) clear of each VGND edge, so a cell beyond the shared rail,
stacked at any x or diagonal with kit fill beside, keeps lvtn.2 (a band to the edge met a diagonal
neighbour's at a single point: lvtn.1a and lvtn.2 in a real block). It runs edge to edge in x up to
0.87 um and rises to 1.07 um over the gates only from 0.38 um off the left and right edges, since
every kit cell carries hvtp from 1.25 um to its edges (lvtn.9, 0.38 um; the kit's value is checked by
`tests/kit_sites_test.sh`). Side-by-side cells of ours merge their bands. No lvtn band that reaches a
VGND edge can avoid this: with cells on a 0.46 um grid, a band ending anywhere but the cell edge
leaves a neck or gap below 0.38 um against some staggered neighbour above, and one ending at the
cell edge meets a diagonal neighbour's at a point. The cost: an nfet gate now spans at most
0.37..0.89 um, so `nfet_wmax` is 0.52 um (was 0.62); classic, ST, PST and the buffers lost 10-16 %
of nfet width per finger at the same sites. `template_check` (src/check) holds the template to
these rules and the self-check holds every gate inside the band.

### Placer
Fingers of each device row are chained so that neighbours of the same net share diffusion. The
nfet and pfet rows of a half are aligned so that gates in one column share poly. Each gate column
has its poly contact (pad) in the gate-contact row between the nfet and pfet rows, on the gate's
own column or on the contact column beside it when the gate slot on that side is free or of the
same net (`assign_pads`, a small dynamic programme): pads of different nets stay 3 columns
(0.69 um) apart, so two neighbouring gates of different nets need no stretch, and a contact
column whose nfet and pfet contacts carry one net is left open to pass the gate-contact row. A
pfet gate column of one net in both halves is one poly line across the middle rail (the top half
then needs no pad, and the input need not be routed across the rail). Devices marked `any` go to
the bottom, the top, or (two fingers or more) both halves. The release-1 placement (a stretch
between gates of different nets, pads on the gate columns) is kept as a fallback. `build_cell`
routes the narrowest candidates first (at most 64, fewest nets across the middle first), then
the release-1 placement, and widens only when none routes.

**Column search** (`src/place/columns.cpp`). Beside the chain placer, each half is also placed by a
breadth-first search over its columns: both device rows are built one gate slot at a time (a finger
that shares diffusion with the row's end, a stretch, an end of the island, or a new island after one
empty contact slot), the pads' hard rules are carried along as the set of `assign_pads`' reachable
states, and the first complete state is a half of the least width. Unlike the chain placer it chooses
the diffusion chains together with their alignment: an error device whose gate is a rail faces a
stretch of the other row, and one stage's chain ends where the next one's begins. It keeps at most
500 states per column (those with the fewest fingers left: a count, not a time) and returns up to 16
halves and their mirror images. In its halves a gate may go without a pad (`kJoined`): a poly bar in
the gate-contact row joins it to the gate of the same net before it, which `assign_pads` chooses only
where it opens a contact column whose nfet and pfet contacts carry one signal net (the output between
the fingers of a buffer's last stage goes straight up in li1). A half narrower than the other is tried
at every offset, and a net whose pfet gates meet in one slot of both halves (one poly line across the
middle) counts as not crossing. At each width the chain placer's candidates are routed first, then
the column search's (at most 64 each), so a cell that the chain placer already fits keeps its layout;
the column search made the buffers (13/13/18/26 -> 8/8/12/23 sites) and st_inv_8 (13 -> 11)
narrower.

### Router
Grid: columns every 0.23 um, rows every 0.34 um, layers li1 and met1, vias are mcons. A node is
usable by a net only when its wire (or mcon with its met1 pad) keeps the rule spacing from every
shape of every other net, computed from the real rectangles. Each net grows from one terminal
by breadth-first (Lee) expansion to the nearest unconnected terminal. If no free path exists a
costed search may cross other nets' routed wires; those nets are ripped up and routed again,
up to a limit. If a cell does not route it is widened by one site and routed again (at most 4).
Each pin's label marks a node where a block router can drop an mcon: on the pin's li1, its met1 pad
legal in both orientations (the kit's L1M1_PR and L1M1_PR_R), and, on a gate column, with li1 room in
the row above or below (OpenROAD's pin access found no via on a pad between other nets' contact
stripes above and below: DRT-0073 on pst_buf_4's A; `make -f flow/block.mk pinaccess` routes every
cell alone). A pin without such a node gets a keep-out there and the cell is routed again.

## The `.sym` format
Plain text, one record per line, `#` starts a comment.
```
sym 1                                   version
cell NAME kind K style S drive D
sites N                                 width in 0.46 um sites
grid cols C rows R                      nodes c = 1..C-1, r = 0..R-1 (x = 0.23 c, y = 0.17 + 0.34 r)
pin NAME input|output
function Y = !A
device NAME nfet|pfet DRAIN GATE SOURCE W NF HALF ROLE
row bot|top n|p w W contacts N1,N2,.. gates G1,.. fingers F1,.. links L1,.. islands I1,..
                                        contact slot k sits on column 2(k+1), gate slot j on 2j+3;
                                        '-' is empty, 'none' an empty list; links: diffusion runs
                                        across the gate slot; islands: diffusion island of a contact
pads bot|top C1,C2,..                   grid column of each gate slot's poly contact, -1 = none
path NET li1:c,r met1:c,r ...           a routed path; neighbours or a via (same c, r)
block li1|met1 c r                      an obstruction written into a test case
label NET li1 c r                       the pin's label node
end
```

## Library (`make lib`, `make corners`)
`make lib` builds the merged library from the generated cells: the committed `lib/mazebufgen.lef`
(24 macros plus `SITE unithddbl` 0.46 x 5.44) and `lib/mazebufgen__tt_025C_1v80.lib`, and
`build/lib/mazebufgen.gds` (streamed by Magic, never committed) and `build/lib/mazebufgen.v`.
`make corners` (outside CI: it characterises every cell again, about 6 min on 4 cores) writes the committed
`lib/mazebufgen__ss_100C_1v60.lib` (1.60 V, 100 C) and `lib/mazebufgen__ff_n40C_1v95.lib` (1.95 V, -40 C)
for multi-corner sign-off.
Timing is NLDM, 7 input slews x 7 loads with the kit's indices for the same drive, from our own
characteriser in `char/` (Python standard library + ngspice, one session per cell and corner, models
loaded once) run on Magic R+C extractions; `lctime` and `charlib` were not used because they reload
the models for every simulation (see `char/README.md`). Besides the tables each file carries the
entries the kit's cells of the same kind carry: output `max_transition` (the largest table transition,
at most the last slew index) and `max_capacitance`: the load at which the output's rise or fall
transition at the last slew index reaches that `max_transition`, read linearly between load indices as
an STA tool reads the table, never above the last load index and rounded down to 6 digits (tie_1: the
kit conb_1's limits; at tt classic_inv_1 0.14393 pF where the last load index, 0.181284, gave a 1.816 ns
transition against its 1.5 ns `max_transition`), `power_down_function`, `clock : "false"` on inputs, `driver_waveform_rise/fall` with the
header's `normalized_driver_waveform` (our characteriser's ramp), `switching_power_split_model :
"true"` (internal power per edge less the load's C*V^2/2) and `default_max_transition`. CI regenerates the tt Liberty and the LEF and
requires them to equal the committed files byte for byte; extraction for it runs under fixed
conditions (`flow/lib/extract_det.sh`) because plain Magic runs list parasitics in a varying order. Its
working folder is made by mktemp under TMPDIR; the committed files were made with TMPDIR unset (/tmp),
and the script says on stderr when TMPDIR gives a folder path of another length, which can change the
order (TMPDIR=/tmp/abcdefghijk did on classic_inv_1; /var/tmp gave the same bytes).
That extraction is the one extraction of each cell (`flow/extract.mk`, `build/extract/NAME/`): LVS
(`flow/checks.mk`), characterisation, re-simulation, the independent benches, simcheck, the datasheets
and the strike bench all read it.
CI also reads the library with OpenSTA, places the cells with OpenROAD, and re-simulates one off-grid
arc per cell (each table value within 10 % of the simulated one, a tie's leakage within ngspice's
resolution) at each of the three corners, and requires the ss and ff files to list the tt
file's cells, areas and pins (`flow/lib/check_corners.py`). **After changing any cell, run `make lib` and
`make corners` and commit `lib/` with the change.**

### Your own cells: any drive through every view
`make lib CELLS="pst_inv_3 pst_buf_6"` (or `CELL_LIST=FILE`: one name per line, `#` comments) takes
any drive of a listed topology through every view the release cells have, into `OUT` (default
`build/user`; inside the repository only below `build/` or a `build-*/` folder, never `lib/`,
`reports/` or the user's `cells/`, which no step reads) (`flow/cells.mk`):
- `OUT/cells` (gen) and `OUT/check`: Magic and KLayout DRC between taps and in arrays, and LVS; these
  must be clean;
- `OUT/ext`: the deterministic extraction of `make lib`;
- `OUT/set`: the strike bench at tt and `OUT/set/qcrit_tt.csv` (`SET_ARGS` replaces its grid);
- `OUT/datasheets/NAME.md`, `OUT/speed.md`, `OUT/speed.tsv` and `OUT/specify.tsv`: each cell beside
  the kit cell of the nearest drive;
- `OUT/char/CORNER/NAME.json` at tt, ss and ff, and `OUT/lib`: `mazebufgen.lef`, the three Liberty
  files, `mazebufgen.gds`, and `mazebufgen.v` regenerated with the characterised delays of
  `OUT/specify.tsv` (`flow/lib/check_verilog.py` fails if an estimate is left).
A drive the kit has no table indices for interpolates the kit's `max_capacitance` between its
nearest drives (`char/README.md`). The flow runs on every core unless given `-j`, prints one line
per step (logs in `OUT/log/`), and refuses bad input in one line with exit 2 before anything runs.
`tests/anycell_test.sh` (CI, about 3.5 min on 2 cores) runs pst_inv_3 through the whole chain with a
coarse strike sweep, checks every view against a source it was not written from (gates just past
their limits), runs OpenSTA, OpenROAD and `verify-lib` on the cell's library, and checks its
datasheet figures, speed row and Qcrit twice: `make -f flow/verify_figures.mk verify-figures-list
CELLS="a b" OUT=D` measures a list's cells again with the independent bench of `verify/` (tt, ss and ff
beside the kit's nearest drive, Qcrit and propagated Qcrit) and compares them with D's reports
within `verify/figures_tol.tsv`.

## Simulation, sizing, datasheets (`flow/timing.mk`)
`make -f flow/timing.mk simcheck` (CI) simulates every extracted cell (R and C) at tt (1.80 V, 25 C) and ss
(1.60 V, 100 C) against its Verilog function on every input transition and states the swing reached.
`make -f flow/timing.mk datasheets` writes `reports/datasheets/NAME.md` and `reports/speed.md`, each cell beside
the kit cell of the same drive extracted by the same Magic commands and simulated in the same session, at
every corner of `tech/sky130A/corners.tsv` (tt, ss, ff): the speed table gives the delay ratio at tt and ss
and the rise/fall balance at each corner, which `make unmet` holds to the clock buffers' limit.
`CELLS="a b"` (any drive of a listed topology) writes the same figures for those cells elsewhere
(`CELLDIR EXTDIR SIMDIR SHEETS SPEED SPEED_TSV SPECIFY QCRIT`; simcheck too): where the kit has no cell
of the drive, the kit's nearest drive, the larger on a tie (pst_inv_3 beside inv_4, st_inv_5 beside
inv_6), named in the datasheet and speed table; the load stays ours, 10 fF x our drive.
`make -f flow/timing.mk sizing` (about an hour) writes `reports/sizing.md`; the chosen sizes are the `param`
lines of `topologies/*.topo`. The Verilog `specify` delays come from `lib/specify.tsv`.

## Figures checked by a second bench (`verify/`, CI)
A second bench that shares no code with `char/`, `timing/` or the strike bench: its own ngspice decks
and measurements, its own Liberty and report readers, on the same extractions. CI checks with it every
kind of figure, but not every figure: what is checked twice and what is not is below.
- `make -f flow/verify.mk -j$(nproc) verify-lib` checks every entry type of the committed Liberty
  files: the four timing tables and timing_sense from the measured direction,
  rise/fall_power (the kit's split), pin capacitances, leakage per `when` state and the cell mean,
  function, max_capacitance (recomputed from the file's own transition tables on every cell of the file;
  the transition read there may not exceed max_transition), max_transition, area against the LEF, and the
  header and pin entries (split model, default_max_transition, driver waveform, clock,
  power_down_function). At tt every cell's tables are simulated again at all 49 of their points
  (`verify/points.tsv`, `every tt_025C_1v80`: 98 transients a one-arc cell); at ss and ff 7 cells (one
  per family and the tie, `verify/ci.tsv`) at 5 of the 49 (index pairs (1,1), (4,4), (7,7), (2,6),
  (6,2)). Every point at ss and ff too made CI 1,813 s on 2 cores (cf12c4c), past its 30 minutes; that
  run passed every point there, which is not checked in CI now (unmet row `verify_lib_points`), nor
  are the other 17 cells at ss and ff (`VERIFY_ALL=1`, outside CI, takes every cell at every corner).
  Checking every point found the ff tables of pst_buf_2 and pst_clkbuf_16 2 % slow at (slew 5, load
  7): the characteriser now steps at window/1000 (it was window/300).
  A single table value just past its tolerance at a point outside those five (classic_inv_1 at tt:
  cell_rise (3,5), fall_transition (5,3), fall_power (6,5), each side) must fail, and just inside pass. Tolerances (`verify/tolerances.tsv`)
  are about twice the worst agreement measured on all 24 cells at the three corners (delay 1.5 %,
  transition 5 %, power 2 %, capacitance 0.3 %, leakage 0.1 %). `make -f flow/verify.mk
  verify-lib-test` damages copies of `lib/` at run time (factor 2 and 1/2, rise/fall swaps, a flipped
  timing_sense, min for max, leakage states swapped, header entries; 336 cases): every copy must fail
  on the damaged entry. A rise/fall capacitance swap cannot be seen (the two agree within 0.34 %).
- `make -f flow/verify_figures.mk -j$(nproc) verify-figures verify-figures-test` simulates every cell
  again beside its kit cell with its own deck and waveform reader and compares the result with
  `reports/speed.tsv` and the datasheets within `verify/figures_tol.tsv` (e.g. 0.2 % on delays):
  every cell at tt (tpd, transitions, input capacitance, energy, internal energy, leakage, FO4 delay and
  energy, their ratios to the kit cell, the balance; tie_1's power-up levels), at ss the 7 cells
  of `verify/figures_cells.tsv` (one per family and the tie) and at ff pst_clkbuf_4 (the balance of
  `reports/speed.tsv` at each corner among them); the ss figures of the other 17 cells and the ff
  figures of the other 23 are not checked in CI (`verify-figures-full`, outside CI, takes every cell at
  ss and ff). With its own strike
  source and bisection it measures Qcrit and the propagated Qcrit of four cells (classic_inv_1,
  st_inv_1, pst_inv_1, fold_inv_1), both states, at two rise constants, 2 and 30 ps, and compares them
  with `reports/set/qcrit_tt.csv` and the datasheets (1 % on Qcrit). Not checked twice: the Qcrit of
  the other 19 logic cells, the csv's other rise constants (13 of its 15 on most cells; the datasheets
  print 10 and 20 ps too), the restoring current and the error devices' share, the switching times, the noise runs and
  the ss and ff strike tables of `reports/set.md`. A datasheet's area is checked against the generated
  cell by `tests/cli_test.sh`, not by this bench. 82 damaged copies of the reports must
  each fail on their gate. tie_1's leakage lies below ngspice's resolution (1 pA) and is stated as that
  bound, which may not exceed that resolution.
`verify-figures-list CELLS=... OUT=D` does the same for a user's list after `make lib CELLS=...`,
each cell beside the kit cell of its nearest drive, every listed cell at tt, ss and ff and every one-input
cell's Qcrit. Details and the measured agreement: `verify/README.md`.

## Block (`make block`)
`make block` places and routes `mbg_block` (`block/block.v`: a registered 4-bit adder using all 24 cells
with kit flip-flops and full adders) with OpenROAD, merges the GDS (kit cells from `$PDK_ROOT`, ours
streamed by Magic) and runs Magic DRC, the KLayout deck, the implant rules of `flow/klayout/implants.py`, netgen LVS against
the routed Verilog plus the kit's and our CDL, and OpenSTA with our Liberty at tt, ss and ff. Results in `build/block/`; numbers in `reports/block.md`.
After global routing `repair_antennas` adds kit diodes where a net breaks a kit input's antenna ratio
(then `global_connect` gives them power pins); `check_antennas` after detailed routing still fails on
anything left. DEF, Verilog and database are written before `extract_parasitics`, which removes the
router's small metal3 patches (met3.6) from the database.

## Strike bench (`mazebufgen set`)
`mazebufgen set --cell pst_inv_4 --corner tt --taus 2:30:2` runs the single-event strike bench of the
strengthening paper (section 3) on the extracted cells in one ngspice session: a chain of four, a
double-exponential strike on the first output in both states, charge x rise constant swept, Qcrit per rise constant (grid edge and bisection),
the propagated Qcrit (the charge that flips the chain's fourth output), 10 ns of uniform noise, terminals on the output from the extracted netlist, and a "replica not effective"
flag when the error devices carry no restoring current. It prints a table, writes CSVs (each session runs in
a folder of its own, `OUT/work/LABEL`: deck, log, noise waveforms; ngspice writes files into its working
folder, so runs side by side under `make -j` never share one) and reports progress
on stderr: a line at each twentieth of the runs and at least every 5 s while runs finish, naming the
phase (strikes, Qcrit bisection, propagated-Qcrit bisection, noise), and one when ngspice has
finished; `mazebufgen set --help` lists the options. It takes any drive of a listed topology
(`set --cell pst_inv_3`). `make -f flow/strike.mk set-all set-summary SET_CELLS="a b" SETDIR=D
EXTDIR=D MAGDIR=D [SET_ARGS=...]` runs a list and writes `D/qcrit_tt.csv`, `D/set_tt.md` and the
plots for exactly those cells; under make the progress lines show as they come.
When the cell has no extraction (`build/extract/NAME/NAME_rc.spice`, e.g. on a fresh clone after
`make`), `set` extracts that cell alone with the rule of `flow/extract.mk` from `--mag-dir` (default
`build/cells`) and says so on stderr; with `--netlist FILE` nothing is extracted. Every transient is
limited by a count, not by time: at most `max_points_factor` (5) x tstop/tmax accepted time points
(`flow/strike/bench.tsv`; measured need: 1.0 x for strikes, 1.55 x for noise). A transient that reaches
it, or that ngspice ends with "Timestep too small", fails the run (exit 1, no CSV), naming the run:
state, rise constant, charge or bisection step, and the reason. Defaults are in `flow/strike/bench.tsv` (charges per drive
unit), other grids per cell and corner in `flow/strike/sweep.tsv`; corners in `tech/sky130A/corners.tsv`.
`make set-test` (CI: coarse sweep of classic_inv_1, pst_inv_1 and a replica-cut copy), `make -j8 set-all`
(every cell of `flow/strike/cells.list` at tt, about 1.5 h on 8 cores), `make set-plots` (PNGs into `reports/set/`,
tables on stdout) and `make -j8 set-corners` (the x1 and x2 inverters of `flow/strike/corners.list` also at ss and
ff, about 25 min; corner plots and tables). Results, the runs behind them and the comparison with the
strengthening paper: `reports/set.md`.

## Abutment matrix (`make -f flow/abut.mk -j$(nproc) abut`, CI; `abut-full`, make release)
Every cell against every cell of ours (itself included) and against the kit cells of
`flow/abut/kit_neighbours.list` (fill_1, tapvpwrvgnd_1, decap_3, inv_1, dfxtp_1, conb_1), in every
position a placed block allows (`flow/abut/positions.tsv`): beside in one row (ours N/FN; a kit cell
N/FN in the bottom row and S/FS in the top), stacked across the shared VGND rail in both row classes
(top halves facing, bottom halves facing) with left edges aligned and staggered by one site, diagonal
at a corner with kit fill around it, and kit rows above and below. Congruent arrangements (mirror
images) are built once (`flow/abut/matrix.py` says which). Placements are merged in KLayout from each
cell's own GDS, as def2stream merges a block, each in an island with kit taps at its row ends, into
GDS files checked in parallel by `sky130A_mr.drc`, Magic's full DRC and `flow/klayout/implants.py`
(lvtn.3a, lvtn.4b, lvtn.9: the kit's implant rules that the `_mr` deck leaves out; the block runs it
too). The report names the pair and position behind every marker, prints counts per position kind and
writes every failing pair to `failures.tsv` and every failing placement to `failing.tsv`; a marker
inside one cell fails every placement whose island holds it.

**The unit matrix (`abut`, CI) grows with the cells, not their square.** A DRC error across a cell edge
depends only on the shapes within the reach of the rules of their layers. `flow/abut/units.py` cuts
every placement of the full matrix (the same placements: no kind, neighbour, offset or flip dropped)
along its own cells' boundaries into units (a vertical edge per 0.68 um, a horizontal edge per site
column, the corners) and keys each unit by the exact shapes within each layer's reach of its edge
(`flow/abut/reach.tsv`, each row citing the rules of Magic's tech file, `sky130A_mr.drc` and
`implants.py` that set it: nwell 1.27 um, diff, poly and the implants 0.42 (0.74 where hvtp is near:
Magic's lvtn.9), met1 0.28, li1 0.17 ...; a layer with shapes and no row fails; `flow/abut/holes.tsv`
keys met1 wider where a small hole is near, as met1.7 decides a hole whole; a cell with a 1.5 um square
of met1, which could form wide metal across an edge, fails). A greedy cover picks whole, unclipped
islands of the full matrix's construction that together hold every distinct unit; the same three
checks run on them, with every rule (latch-up too), and `flow/abut/unit_report.py` fails every placement
holding a failed unit. Release 1: 13,948 placements, 13,269 distinct units, 3,320 of 12,412 islands
checked. `make -f flow/abut.mk abut-full` checks every island (run by `make release` before it tags),
`abut-compare` runs both on CELLDIR and compares their failing placements (`flow/abut/compare.py`).
Results and timings: `reports/abut_compare.md`: on release 1, on release 1's old lvtn bands (3,504
failing placements in both), on 37 cells and on every damaged case of `abut-test`, the two fail the same
placements; 24 to 37 cells (1.54 x) took the full matrix 2.46 x as long and the unit matrix 1.45 x.
`make -f flow/abut.mk abut-test` (CI, `tests/damage/abut_test.sh`): damaged copies made at run time
(`tests/cases/abut/damage.tsv`: release 1's band to the edge; the band 0.005 um nearer the VGND edge;
its full-width part 0.005 um too high; a poly end 0.03 um from the edge) must fail a small matrix on
the expected rule and position, the undamaged cells must pass it, and each rule of `implants.py`
must hold shapes at its value and catch them 0.005 um past it; a poly end 0.105 um from the VGND edge
(poly.2 exactly) passes and 0.10 um fails. Each case runs the unit and the full matrix and compares
them (gate `abut_unit_vs_full`: a placement only the full matrix fails, 0; a case with one such placement
must fail); an interior case (an li1 bar of pst_buf_4 cut 0.10 um apart, beyond every layer's reach of
its edges) must fail `flow/check_cell.sh` and is failed by both matrices as an interior finding.

## Originality, LEF and damage checks (`make -f flow/damage.mk -j$(nproc) ci-damage`)
- **Originality.** `flow/klayout/kitxor.py` compares diff, tap, poly, li1 and met1 of every cell with every
  sky130_fd_sc_hd cell of the same width: a kit cell as a stack (R0 below, mirrored above, as our template
  stacks its rows) and against each of our rows, in R0 and mirrored left-right; double-height kit cells as
  themselves. Each comparison gives d = XOR area / union area, and a cell fails when any d is below 0.10:
  within the kit, one design with a small edit (the kapwr, clock and tap variants) lies at 0.0951 or below,
  distinct designs from 0.106. Our closest is fold_inv_1 at 0.107 (against fill_4: its sparse top row holds
  mostly rails), then classic_inv_2 at 0.245. `tests/damage/kitxor_selftest.sh` makes kit copies at run time
  (exact, one shape moved 0.005 um (d 0.006), a double-height kit cell, copies at 0.10 +- 0.001).
- **LEF.** `flow/check_lef.sh` requires every LEF pin shape to lie on the drawn li1/met1 of its labelled net,
  on drawn nwell or (pwell) inside the cell boundary outside nwell, every label to lie inside its pin,
  pins and labels to match by name, the macro's SIZE and ORIGIN to equal the cell boundary (prBoundary
  235/4), and its OBS to equal the drawn li1, mcon and met1 of the nets without a pin on that layer
  (every such shape obstructed, no obstruction off the drawn shapes; the drawn shapes of a net with a
  pin on the layer are the pin checks', so an OBS of VGND's or VPWR's met1 off the rails removed is not
  seen). `make -f flow/damage.mk lefcheck-test` (CI) moves pins and labels one grid step past the
  limit, makes SIZE a site wider and narrower, moves ORIGIN a grid step, and removes or moves an OBS
  a grid step (`tests/cases/layoutcmp/lefcheck.tsv`).
- **Damage suite.** `tests/damage/run.sh` damages copies of cells (a spacing cut, the only contact of a node
  removed, swapped pins, the inner node n1 and the replica node nL cut, the L-level error gate cut, a moved
  LEF pin); each must be caught by the normal DRC, LVS or LEF checks (the CDL damages by LVS alone),
  and undamaged copies must pass. One line per damage; it fails if any damage goes uncaught.
- **LVS alone, every cell.** `make -f flow/lvs_cases.mk lvs-cases` (CI stage lvscases) puts copies of every
  release cell's CDL through LVS alone: unchanged (must pass), an input and the output swapped on the
  `.subckt` line (the tie: HI and LO; must fail), and one device's w and l at 1 +- (1e-4 + 1e-5) (must fail)
  and 1 +- (1e-4 - 1e-5) (must pass). netgen pairs a top cell's pins by name only, so `flow/check_lvs.sh`
  binds the cell by position in a wrapper cell with the extraction's port order (`flow/README.md`). 240
  cases, 24 to 33 s on one core.

**One run folder per worker.** Every ngspice session runs in a folder of its own (`char/`, `timing/`,
`verify/bench.py`, `verify/figures.py`, `mazebufgen set`): ngspice writes files into its working folder.
`tests/runfolder_timing_test.sh` (CI) runs char/timing.py, the datasheet bench and simcheck, and
`tests/runfolder_verify_test.sh` (CI) runs `verify/bench.py`, `verify/figures.py` measure and qcrit and
`mazebufgen set`, each on classic_inv_1 and pst_inv_1, two sessions of a stage at once in one output
folder and the same one after the other: the results must be equal byte for byte (gates
`runfolder_timing_parallel_equal`, `runfolder_verify_parallel_equal`; a copy with one byte changed fails),
each session's deck and log in its own folder. Against the code before the change the results were
equal too (no corruption was seen in these runs); what failed there were the folder checks.

**Planted faults are copies.** Every fault a test plants is a copy of a file that the test writes and the
unchanged product command reads; no product command has an option, variable or target that plants one.
The fault makers live in `tests/damage/`: `damage.py` (cell views), `figures_damage.py` with
`figures_damage.tsv` (the committed reports), `liberty_damage.py` (Liberty files), `simcheck_damage.py`
(netlist and Verilog model); each says in its first lines that it writes deliberate test bugs, and where
the file format has comments (CDL, SPICE, LEF, Verilog, Liberty) each copy's first line says so too (a
`.mag`, GDS or CSV copy has no comment syntax: its case table says it). Options that read recorded data
instead of running stay where a user has a use for them: `timing/simcheck.py --log` and `verify/bench.py
--from-log` decide again on an earlier run's ngspice log (after a limit or the Liberty file changed, with
no new simulation); `char/resim.py --measured` compares another Liberty file with an earlier run's
measurements; `ABUT_KINDS` checks only some kinds of abutment position while a layout is being changed;
the block's `SDC` variable runs its STA with the user's own constraints; a `.sym` `block` record keeps
the router off grid nodes a user reserves. `flow/abut/units.py --reach` (another reach table) had no use
but a test's: the test now runs `units.py` from a copy of `flow/abut/` whose table lacks a layer.

**A check that cannot run fails** (`python3 tests/cannotrun_test.py`, CI stage cannotrun, 33 cases, about
37 s on one core). Magic DRC passes only when `drc.tcl` printed `MAGIC_DRC: DONE TOP` and Magic exited 0.
KLayout DRC passes only when KLayout exited 0 and its log holds `DRC_JOBS: DONE REPORT` for the layout.
kitxor fails a cell of a width no kit cell has (34 sites) and a kit GDS cell without a LEF macro. The
abutment reports fail an empty islands.tsv or placements.tsv. `flow/lib/check_sta.py` fails an instance not
connected by pin name, and a netlist with no instance that has input A. The strike summary fails a run
without noise rows unless `--noise none` was given, and prints a missing CSV as one line. CI's end fails
when the unmet list cannot be printed (`flow/ci/finish.sh`, gate `ci_unmet_print`), and `make unmet` fails
on a release cell missing from `reports/speed.tsv` (`unmet_speed_rows`). ngspice's exit status and every
measurement the benches need are read (`timing/benchlib.py`, `timing/simcheck.py`, `char/timing.py`:
`tests/runfolder_timing_test.sh`); the independent Qcrit bench fails a transient that needs more than its
time-point count or ends before its stop time (`tests/figures_limit_test.sh`).

## What CI costs (`make ci-cost`)
`make -jN ci-cost` (a benchmark, not in CI; N is nproc unless given) measures how CI grows with the
cell list. Every stage of `flow/ci/stages.tsv` whose work reads the list runs its own work
(`flow/ci/cost_stages.tsv`: gen, extract, check, lefcheck, kitxor, lib at tt with its re-simulation,
verify and figures at tt, sim, abut) one at a time on list A (release 1, 24 cells), list B (release 1
plus the 24 drives of `flow/ci/cost_cells.list`, about as wide per cell: 260 sites against 232) and
list C (those 24 drives alone), into `build/cost/{A,B,C}`, printing a line as each starts and ends.
The table (also `build/cost/cost.tsv`, `cost.md`) gives per stage its unit, counts, wall and CPU
seconds and two growths: per unit, (CPU B / CPU A) / (count B / count A), which also moves with how hard
B's cells are against A's; and added, CPU B / (CPU A + CPU C): 1.0 when the work adds up cell by cell,
2.0 for work over every pair of cells when A and C are as large. A stage is linear when added is at most
1.15. Stages that do not read the list are listed as fixed. A failed stage is printed as failed and the
exit status is 1. `COST_A="..." COST_B="..."` measures other lists. The run of `reports/ci_cost.md`
(`taskset -c 4-7 make -j4 ci-cost`, commit 21b655d, the AMD EPYC machine of an earlier session, 2026-12-17, 23 min): every measured
stage linear, added 0.78 to 1.08 (abut 0.86: 13,948 placements against 47,692; lib 1.00 since the
re-simulation runs in sessions of four cells: in one session of all cells it was 1.17).

**CI on a larger library** (`flow/ci/larger.sh DIR [JOBS] [FROM]`, a benchmark): makes in DIR (outside
the checkout) a clone of HEAD with the working tree's uncommitted changes, whose release is release 1
plus the 24 drives of `flow/ci/cost_cells.list` (48 cells; the tie keeps its one drive). Every view CI
compares against is regenerated for them and committed in DIR's own git: the topologies' `drives` lines,
`flow/kit_reference.list`, `flow/strike/cells.list`, `verify/figures_cells.tsv`, `lib/` (`make lib`,
`make corners`, `specify.tsv`), the datasheets and speed tables, `reports/set/qcrit_tt.csv` (the new
cells by a coarse strike sweep: rise constants 2 and 30 ps, no noise run, propagated Qcrit up to the
largest charge), `reports/unmet.tsv` (a row for each miss of a new cell, with its measured value), the
tests that name release 1's size or an unreleased drive (`flow/ci/larger_edits.tsv`; the chain test's
pst_inv_3 is released there, so it takes pst_inv_9) and the block design, which must hold every library
cell (`tests/cases/larger/block.patch` on `block/block.v`: the new cells in chains before the output drivers). It prints a line
per step, stops with one line at a failed step (FROM resumes there), logs into DIR-logs/ and leaves DIR
without build/; then `cd DIR && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. About 15 min on
4 cores.
Measured twice, both over the 45 minutes and on the unmet list (`ci_minutes_2core`, 48 cells):
- a copy of 42382f6 (`taskset -c 2,3`, the AMD EPYC machine of that session, 2026-12-17): every stage but
  the chain test had ended by 48 min (3,566 s of CPU); the chain test's pst_inv_9 was still in one Qcrit
  session of the independent bench after 33.5 min of CPU when the run was stopped at 55.4 min: that bench
  had no time-point limit. It now brackets each Qcrit from below and bounds every transient by a count
  of time points (`verify/README.md`);
- a copy of 8b7062c's working tree with that change (`taskset -c 6,7`, this checkout's machine: Intel
  Xeon 2.0 GHz, 8 cores, a release-1 CI on two other cores, 2026-12-17): 3,761 s (62.7 min), 7,334 s of
  CPU; lib 1,002 s, figures 1,417 s, abut 815 s (47,692 placements), check 766 s. The chain test's Qcrit
  sessions ended (at most 850 time points a transient) but the stage failed on the copy's STA netlist,
  which still named pst_inv_3 (`flow/ci/larger_edits.tsv` lacked `tests/cases/anycell/sta_top.v`; added
  since); blockgates failed as before: the copy's block needs no antenna diode, so the case
  `antenna_diode_cut` had none to cut (the release block, with the column search's buffers, needed
  none either; the case is now `antenna_wire_past` / `antenna_wire_inside`: the first kit flop's D on a
  net of its own with the shortest li1 wire `check_antennas` flags, found by bisection, and 5 nm
  shorter, which any block allows). This machine is slower:
  release 1's CI at 42382f6 took 33.1 min here (1,988 s, 3,868 s of CPU, `taskset -c 6,7`) against
  21.3 min on the EPYC machine.

## Tests
`make test` runs `tests/unit` (topology, the router on the grids of `tests/cases/router`
including a blocked only track and a case that needs rip-up, and all 24 cells: every net
connected, no spacing violation between nets, `.sym` round trip, CDL against the topology and
the terminals on the output of the strengthening paper's Table II), `tests/cli_test.sh` (bad input, atomic
writes, the blocked-output case `tests/cases/sym/blocked_output.sym`, `route --trace`, the
datasheets), `tests/unmet_test.sh`, `tests/release_test.sh` and `tests/nokit_test.sh`. None of
them needs the kit.

**nokit.** Every test that needs the kit (the flow targets of `flow/*.mk`, `tests/lib_test.sh`,
`tests/set_test.sh`, `tests/damage/*.sh`, `tests/kit_sites_test.sh`) first runs
`flow/needkit.sh NAME`: without sky130A under `$PDK_ROOT` (or without `PDK_ROOT`) it prints
`nokit: NAME` and fails. `tests/nokit_test.sh` runs each of them with `PDK_ROOT` pointed at an
empty folder and unset, and the tests above without the kit.

## Just past every gate (`tests/gates/`, CI)
Every pass/fail gate of CI (a tolerance, a count, an equality, a flag, a length on the layout, a
voltage level or a charge) is a row of `tests/gates/gates.tsv`: the command that applies it, the file
that decides (with a `GATE: name` comment there), its limit, its sides and kinds. `tests/gates/cases.tsv`
lists its cases: on each side and of each kind one just past the limit that must fail, and on each side
one just inside that must pass (a tolerance +-(tol + e) and +-(tol - e) with e <= tol/10, placed on the
value the gate compares against, e.g. this run's measurement; a count one over; an equality one byte or
one value; a length one grid step; a flag the smallest change that raises it). Each case is made at run
time from committed inputs by the runner of its stage (`make test`, `check-gates`, `lefcheck-test`,
`kitxor-selftest`, `abut-test`, `tests/lib_test.sh`, `verify-lib-test`, `verify-figures-test`,
`simcheck`, `make set-test`, `damage`, `block-gates`), goes through the very check CI applies, and is
recorded in `build/gates/results/RUNNER.tsv` (`tests/gates/record.py`). `make gates`, CI's last stage,
runs `tests/gates/complete.py`: it expands each stage of `.ci/run` with `make -n -B`, follows the
repository's files those commands run, and fails when a `GATE:` marker names a gate missing from the
table, a gate of the table is applied nowhere, a script that can fail holds neither a marker nor a
`NOGATE:` reason, a gate lacks a case on a side or kind it declares, or a case did not run in this CI
run or decided otherwise than it expects; `tests/gates/complete_test.py` damages a small committed table
(`tests/cases/gates/`) one step at a time to show each of those failing. Each results file's first
line names its run: `.ci/run` writes a fresh token into `build/gates/results/RUN` right after `make`
(`tests/gates/record.py --new-run`; a runner started outside CI with no RUN makes one), and `complete.py`
counts a file of another run, or of none, as not run. Its scan cannot be partial: a failing git, a file
CI runs that it cannot read, or a make call of a script it cannot expand with the script's own words
fails it in one line. CI's summary gives how many cases the gates stage held the tables to (stage
`gates`, unit cases).
See `tests/gates/README.md`.

Three more kinds of case hold every stage:
- **A removed or garbled input fails.** A test writes a copy of the input with one fault (where the
  format allows comments, its first line says it is a deliberate test bug); the copy must fail with one
  line naming the fault, never a pass or a traceback, and the intact input beside it must pass.
  `tests/garbled_layout_test.py` (CI stage garbled_layout) gives each layout stage (check, anydrive,
  checkgates, lefcheck, kitxor, damage) copies of its inputs that are missing, cut short or garbled, a
  Magic log without its count line, a KLayout report that is not XML and a netgen report cut before its
  verdict (gates `cell_inputs_whole`, `lvs_verdict_read`, `gds_input_read`, `magic_drc_counted`,
  `klayout_drc_report_read`, `anydrive_list`, `lefcheck_inputs`, `kitxor_inputs`, `damage_inputs`,
  `cellcheck_inputs`); each other stage's own runner records its refusals (`unmet_`, `abut_`, `sim_`,
  `home_`, `gitclean_`, `cli_`, `set_`, `lib_`, `anycell_`, `verify_` and `verify_lib_input_refused`).
  Five of these inputs passed before: a `.mag` cut before `<< end >>` (Magic wrote the GDS), a CDL
  without `.ENDS` (netgen matched it), a GDS cut short (Magic DRC counted 0), a netgen report cut before
  its verdict (failed without naming why), and a garbled `reports/speed.tsv` or `.sym` (a traceback).
  `make anydrive` reads `topologies/anydrive.list` through `make -f flow/checks.mk anydrive-cells`.
- **Greatest and least values in both orders.** Each worst, least or greatest value that is judged,
  reported or written to Liberty goes through the function that computes it with unequal inputs in one
  order and then the other, and must be the right extreme; a copy of that function's file with min and
  max exchanged or made order-dependent (a deliberate test bug written under `build/gates/`) must fail
  each case, with the other extreme as its result. `python3 tests/order_test.py` (CI stage order, no
  kit, under a second): input and output `max_transition` (`char/liberty.py`; `verify/check.py`'s
  `output_limits` and `max_transition_want`), `char/nldm.py`'s `max_load`, simcheck's VOL and VOH, the
  worst agreement of `verify/check.py` and `verify/figures.py` (gates `order_max_transition`,
  `order_max_load`, `order_simcheck_levels`, `order_worst_agreement`, 67 cases). `python3
  tests/order_strike_test.py` (CI stage order_strike, about 3.5 s) and the unit tests: the strike
  bench's `timepoints_max`, `timepoint_share_max` and longest switching time per rise constant and of
  the run (`src/strike/result.cpp`), `flow/strike/summary.py`'s largest charge, longest switching time
  per state and top noise amplitude, the tie's smallest R that powers up right (`verify/figures.py`,
  `timing/characterise.py`), `tests/set_test.sh`'s largest |cut - classic| and smaller replica share
  (`tests/cases/set/replica.py`) (gates `order_set_*`, `order_summary_max`, `order_figures_tie_rmin`,
  `order_timing_tie_r`, 56 cases).
- **One item fails alone.** Gates over several corners, ports or layers have single-item cases: resim
  and `lib-sta` at ss and ff, every `verify_*` limit at ss and ff, the block's slew and capacitance limits
  per corner, one device's W and, apart, one device's L in block LVS, the anycell Liberty at every corner,
  and the tie's HI and LO apart. In each, one item just past fails alone while every other item stays as
  committed (362 cases in the runners lib, verifylib, block, anycell, simcheck and figures).

Gates that proved loose (a just-past case passed) and were fixed in the gate: the re-simulation
divided by the table value (sim x 1.101 passed); the LEF placement check took any macro size; kitxor
failed only exact copies (a kit copy with one shape moved 0.005 um passed) and never compared
double-height kit cells; the LEF check never held pwell pins or point labels; the Liberty entries
"equal to 6 digits" allowed 2-15 units of the 6th digit; the tie's leakage bound had no upper limit;
simcheck held each rail level on one side only; a strike transient needing exactly the time-point
limit cut the next one short (a wrong Qcrit with no error); the block's LVS let property errors
through and its STA never failed on unannotated nets; the unit tests' connectivity (corner contact),
CDL (W changed), Table II (a source moved onto Y), `.sym` round trip (grid line) and Verilog
(`specify` line) checks. Cell LVS now holds W and L of our devices to 1e-4 (`flow/netgen/setup.tcl`):
netgen compares the summed W of parallel fingers, so under the kit's 1 % one finger of a 16-finger
group could be 0.08 um off, and one grid step on a 0.52 um finger (0.96 %) passed.

## Unmet figures and releases
`reports/unmet.tsv` is the one list of what is not met: figure, scope, target, the latest measured value, the command that measures it, and why. Every row is measured, of three kinds. Missed figures: `make unmet` (CI) measures them from files (`timing/targets.tsv` and `timing/targets_fo4.tsv` against `reports/speed.tsv`, written with the datasheets; `timing/targets_sites.tsv` against the generated cells), and `tests/set_test.sh` measures the replica-cut figure. `not_built`: every cell, option, bench and fault of the specification not built yet (pst/classic nand2 and nor2 at drives 1, 2, 4; pst_buf_{2,4,8}_f4 and _f8; the output filter at 4x and 8x; the 100–520 ps pulse bench; the filter's cost table; the strike and speed benches for two-input cells; inputs A and B of a NAND2 swapped). The row's command is the try: `make unmet` runs it (bash in the repository, `LC_ALL=C`, `{tmp}` a fresh folder), prints one line per try, and holds the row to its outcome, `exit N: LAST LINE`. Each cell and filter option of `spec/releases.tsv` that gen does not offer must have its row. `known_miss`: what the checks cannot see or do not cover. Six are measured from the committed files: verify-lib's cells per corner (`verify/ci.tsv`), its index points per timing table (`verify/points.tsv`), verify-figures' cells at ss and at ff, the second strike bench's Qcrit cells and rise constants, and tie_1's leakage against verify-lib's tolerance. Three are measured by nothing and say so (measured "not measured", command "none", and the why says how one would measure them): a rise/fall capacitance swap (the two agree within 0.34 %), rails not joined inside a cell (invisible to LVS, `flow/README.md`), and the strip run of `tests/set_test.sh`. The check fails on a miss that is not listed, on a listed row the measurement now meets (a met figure, a thing that now builds, a check that now covers everything: stale), on a row whose value is not the latest, and on a try that cannot run. `.ci/run` ends by printing the list with its count by kind. `make release VERSION=x.y` refuses while the list holds a row of any kind (it names the count and prints the rows, exit 1). Once the list is empty it runs the full abutment matrix (`abut-full`) on the generated cells and tags `vx.y` with release notes (`build/release/notes-x.y.md`, also the tag's message), which say only that the list held no row at that commit. Nothing else is skipped anywhere: no skipped test, no expected failure.

## The runs behind the figures
Every figure names the run that made it: the command, the commit, the cores and the date. The
reports carry their own line (`reports/datasheets/NAME.md`, `speed.md`, `speed.tsv`, `physical.md`,
`simcheck.md`, `block.md`, `abut_compare.md`, `ci_cost.md`, `sizing.md`, `set.md`); the report writers
of `timing/` and `flow/` write it with `flow/runinfo.py` (HEAD's commit, "with uncommitted changes" when
a tracked file differs from it, the cores the run could use, the date in UTC, and when the results
a report reads were written). Where a run recorded no more than a time, the commit that recorded it is
given and the rest is said to be not recorded.

What CI regenerates: the tt Liberty and the LEF (`make -f flow/lib.mk lib-ci`, stage lib: equal to
`lib/` byte for byte). No file in `reports/` is regenerated by CI: CI measures their figures again
with the second bench (stage figures, the figures listed in "Figures checked by a second bench"),
re-simulates one arc per cell of every Liberty file (stage lib), rebuilds `build/sim/simcheck.md`
(stage sim; `reports/simcheck.md` is a copy with its own run) and holds the generated cells' datasheets
to the committed ones (stage test, `tests/cli_test.sh`).

| figure (section) | run |
|---|---|
| CI, 1,275 s and the stages' seconds ("Two commands") | the command given there, commit 42382f6, cores 0,1 of 8 (x86_64, AMD EPYC), 2026-12-17 |
| CI, 349 s on 8 cores and its stages' seconds ("Two commands") | the command given there, commit 338acf8, cores 0-7 of 8 (x86_64, AMD EPYC), 2026-12-18 |
| CI, 549 s on 8 cores, its CPU seconds per stage ("Two commands") | the command given there, commit cf12c4c, cores 0-7 of 8 (x86_64, AMD EPYC), 2026-12-18 |
| CI on 2 cores, 1,813 s and 1,887 s ("Two commands") | the command given there with `taskset -c 6,7`, commits cf12c4c and b1fc540, x86_64 AMD EPYC, 2026-12-18 |
| CI on 99b4551: 2,985 s; per-stage CPU seconds | 2,985 s: run not recorded; the per-stage seconds: the same command on 5 cores of the same machine (which not recorded), 2026-12-17 |
| the kit's model file about 5 s to load, ours under 1 s ("The benches' model library") | run not recorded (recorded in 90fc27f, 2026-12-17) |
| `make corners` about 6 min on 4 cores ("Library") | run not recorded (e0099ef, 2026-12-16) |
| classic_inv_1's max_capacitance 0.14393 pF, 1.816 ns at 0.181284 pF ("Library") | `lib/mazebufgen__tt_025C_1v80.lib`, regenerated and compared by CI (stage lib); committed in 0996765, 2026-12-17 |
| `tests/anycell_test.sh` about 3.5 min on 2 cores | run not recorded (f1283ec, 2026-12-17); CI prints its time every run (stage anycell) |
| the Liberty tolerances' measured agreement ("Figures checked by a second bench") | `verify/README.md`, "Tolerances" and "Run time" |
| the strike bench's need of 1.0 x and 1.55 x tstop/tmax points | run not recorded (dba71c5, 2026-12-16) |
| `set-all` about 1.5 h on 8 cores, `set-corners` about 25 min ("Strike bench") | `reports/set.md`, "The runs behind this report" (25a0755 and b27c435, 2026-12-16) |
| `sizing` about an hour | run not recorded (076036d, 2026-12-16); `reports/sizing.md` names its runs |
| the abutment counts (13,948 placements, 13,269 units, 3,320 of 12,412 islands) and growth (1.54, 2.46, 1.45 x) | `reports/abut_compare.md`; CI's stage abut prints the counts of its own run |
| kitxor's d (0.0951, 0.106, fold_inv_1 0.107, classic_inv_2 0.245) | CI computes them every run (stage kitxor); the values were recorded in a854d4f, 2026-12-17, run not recorded |
| LVS alone: 240 cases, 24 to 33 s on one core | the cases: CI every run (stage lvscases); the time: run not recorded (0996765, 2026-12-17) |
| `tests/cannotrun_test.py`: 33 cases, about 37 s on one core | the same: stage cannotrun; time run not recorded (0996765, 2026-12-17) |
| `make ci-cost` | `reports/ci_cost.md`: `taskset -c 4-7 make -j4 ci-cost`, commit 21b655d, 4 of 8 cores, 2026-12-17 |
| `flow/ci/larger.sh` about 15 min on 4 cores; CI on its copy | the 15 min: run not recorded (a1010a4, 2026-12-17); CI on the copy: given there (copy of 42382f6, cores 2,3, 2026-12-17) |
| the block's checks, slack, area and run times | `reports/block.md` |
| the datasheets, speed table, physical table, simcheck table | each file's `Run:` line |
