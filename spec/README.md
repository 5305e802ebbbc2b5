# The specification

Every limit, target and budget the library holds itself to, one row each, with the reason for its
value: a kit figure (with its file under `$PDK_ROOT`), a rule of the kit's decks by name, a
measurement naming its run (command, commit, date), or the strengthening paper or the filter study by
the short title and section of `../shared/refs/INDEX.md`. Where no such reason exists the row says
so ("a target: no kit figure or measurement fixes this number", "not recorded"): the number is
then a choice, and the row says what it was chosen against. No row names an issue, a person or who
asked for it.

The files that apply a limit keep their values where their checks read them (`timing/targets.tsv`,
`tech/sky130A/template.tsv`, `verify/tolerances.tsv` ...); each says in a comment which spec file and
keys it applies. `tests/spec_test.py` (CI stage spec) holds every one of them to this folder.

## The groups
- **Releases and cells** (`releases.tsv`): release 1's topologies and each topology's drives (the
  kit's drives, so that every cell stands beside the kit cell of its drive), the cell count, the
  generator's largest drive; release 2 (the PST and classic NAND2 and NOR2, the output filter's
  length ratios and the pulse widths of its bench), not built yet: those rows are applied by no file,
  and `reports/unmet.tsv` holds each as not built. A key `releaseN.NAME.drives` names the cells
  NAME_D of release N for each drive D of its value: `flow/unmet/unmet.py` reads them so.
- **Area and layout** (`area.tsv`): the site (the kit's `unithddbl`), the widest cell (latch-up,
  LU.2 and LU.3), the widest nfet finger and the lvtn band that sets it, the kit's implant rules
  lvtn.1a, .2, .3a, .4b and .9, the sizing sweep's widest cell, and each release cell's width target.
- **Speed and energy** (`speed.tsv`): the bench conditions of the targets (10 fF per drive unit, a
  50 ps ramp, fan-out 4), the delay limits and aims, the clock buffers' balance and the energy aims
  against the kit cell of the same drive (`timing/targets.tsv`), and the self-loaded FO4 delay,
  energy and input capacitance targets (`timing/targets_fo4.tsv`).
- **Hardness** (`hardness.tsv`): the strike bench's conditions from the strengthening paper (fall
  constant 2.2 x rise, rise constants up to 30 ps, a 10 ns noise run, Table II's terminals on the
  output), its pass/fail limits (time points per transient, the replica's share of the restoring
  current) and the replica-cut step: a PST cell with its replica nets cut shows the classic cell's
  Qcrit within one step (2 fC) of the sweep that measures it.
- **The checks' tolerances** (`checks.tsv`): the independent bench's tolerances
  (`verify/tolerances.tsv`, `verify/figures_tol.tsv`), LVS's W and L tolerance of 1e-4, DRC's zero
  markers, the kit-copy distance, the re-simulation's 10 %, the simulation check's swing and the tie
  test's load and levels.
- **CI's budget** (`ci.tsv`): 60 minutes on 2 cores for all of CI, 30 for release 1, 45 for about
  twice the cells. Budgets are measured by a run and never checked by CI (limits are counts, never
  seconds), so these rows are applied by no file.
- **Corners** (`corners.tsv`): tt, ss and ff as the kit's Liberty files name them, their model
  sections, temperatures and supplies, and which of them the simulation benches run.

## How to read a table
Tab-separated, `#` lines are comments, the first other line is the header
`key value unit compare applied reason`:
- `key`: the limit's name, unique over all spec files (`sites.pst_inv_1`, `corner.ss.vdd`);
- `value`, `unit`: the limit;
- `compare`: `number` (the applied value must be the same number: `0.52` and `0.520` agree) or `text`
  (character for character: a list of drives, a corner name);
- `applied`: the file that applies it and a locator that finds the value there, or `-` where no file
  applies it (a budget, a thing not built). Locators:
  - `FILE COL=VAL,...,column=COL`: a tab-separated table with a header (its first non-comment line):
    the value in column COL of the row whose columns equal the values given;
  - `FILE line=KEY[,field=N]`: a file of `KEY value ...` lines: the N-th whitespace-separated field
    (default 2) of the line whose first field is KEY;
  - `FILE regex=PATTERN`: the first group of a Python regular expression (multi-line);
  - `FILE lines`: the file's non-comment lines, joined by one space;
- `reason`: why the value is what it is.

`tables.tsv` names the applying tables and which of their values are limits (`file values why`, the
same locators, patterns allowed): every such value (but `-`, "no limit set") must be the value of a
spec row, so a limit added to an applying table without its spec row fails.

## The test
`python3 tests/spec_test.py` (CI stage spec; no kit needed, about 2 s with its cases) fails, one line each, on
a spec row whose locator finds no value or more than one, on an applied value that differs from the
spec's, on a limit of `tables.tsv` that no spec row holds, and on a spec or applying file that
attributes a value to an issue, the mission, a lead or a helper (gates `spec_applied`,
`spec_no_attribution`). Its cases change one thing in a copy of the files (a value one unit of its
last digit up or down, a spec row removed, an applied row given twice or removed, an attribution
added) and must fail; the unchanged copy and a number written with another trailing zero must pass.
To change a limit: change its spec row and its applying file together, with the row's reason.
