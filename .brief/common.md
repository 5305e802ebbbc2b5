# Common brief for every task brief on mazebufgen (read fully before starting)

Project: this repository, "mazebufgen", a C++17 generator of double-height (5.44 um) radiation-tolerant
standard cells for SKY130 (sky130A under $PDK_ROOT). Read README.md, flow/README.md,
../shared/notes/toolflow.md (tool pitfalls: Magic/KLayout/netgen/ngspice exit 0 on failure; parse
outputs; a missing report is a failure), and the issue text you are given.

State today: `make` builds deps (build/venv), the generator and all 24 release-1 cells into build/cells/
(NAME.sym .cdl .v .mag .lef) and the model library build/models/sky130.lib.spice (`make models`: the kit's
combined library with only the benches' devices; every ngspice bench loads it). One deterministic
extraction per cell: `make -f flow/extract.mk extract` writes build/extract/NAME/NAME_lvs.spice (devices)
and NAME_rc.spice (R and C), kit reference cells in build/extract/kit/; every stage reads them (EXTDIR).
`make -f flow/checks.mk check` runs Magic+KLayout DRC and netgen LVS per cell. CI (`.ci/run`) runs the
stages of flow/ci/stages.tsv as one make graph (flow/ci.mk). Gates: every pass/fail check of CI is a row of
tests/gates/gates.tsv with a `GATE: name` comment where it decides, and its cases (just past the limit
must fail, just inside must pass) in tests/gates/cases.tsv, each recorded at run time with
tests/gates/record.py RUNNER GATE CASE EXPECT GOT; tests/gates/complete.py holds the tables to the files
CI runs (read tests/gates/README.md). A script that can fail without holding a limit says `NOGATE: why`.
Known misses go on reports/unmet.tsv (flow/unmet/unmet.py). `make test` = unit + CLI tests.
Cells: classic_inv_{1,2,4,8}, st_inv_*, pst_inv_*, fold_inv_* (inputs A, output Y), pst_buf_{2,4,8,16},
pst_clkbuf_{4,8,16} (A -> X), tie_1 (outputs HI, LO). Devices sky130_fd_pr__nfet_01v8_lvt / pfet_01v8.

Rules you must follow (never bend them):
- Registries: ask a registry only for packages that the project imports, never for another project's
  source or test data. What was refused is not asked for again by another name, route or site. A
  package the project needs must be installed by the project's own files (say which in your report so
  that README and .ci/run get the install line); a new machine has only what the image has. Where a
  named package is not served, use the nearest one that is and say so.
- Never compile with -march=native.
- Draw/generate every layout ourselves; kit cells are only referenced from $PDK_ROOT at run time (as
  references for comparison or tap/fill), never copied into the repo.
- Commit nothing (commits are made once the report is read). Never put GDS, waveforms, raw files, extraction output or
  routed results in the repo: everything generated goes under build/ (git-ignored).
- Never waive a rule, loosen a check, widen a tolerance or skip a cell to go green. A check must be
  able to fail; a test that asserts nothing, a hard-coded result or a stub called done is a defect.
  Report only what you measured.
- Test inputs written for this project go in tests/cases/; files taken from elsewhere in tests/fixtures/.
- Data (corners, loads, cell lists) lives in files, not scattered constants. Small, plain code;
  one folder per stage; short comments that say why.
- Shared files: do NOT edit README.md, .ci/run, CMakeLists.txt, the top Makefile or files under
  src/ that another brief covers, except where your brief says so. Put your make rules in your own
  fragment `flow/<name>.mk`; the include line is added when the work is taken in. End your work with a report: files,
  exact commands, timings (8 cores here; CI machines may have 2), measured numbers, the README text
  you want added, the .ci/run lines you want added (with their run time), and what is left.
- Other tasks run in the same tree at the same time; keep to your folders.
- ngspice: use build/models/sky130.lib.spice (`make models`), `set num_threads=1`, one session per
  bench with models loaded once and sweeps looped in .control; each parallel run in its own working folder.
- A planted fault is a patch (or a written copy) that a test applies to a copy of a file, never a switch,
  option or variable in the product; its first lines say it is a deliberate test bug; its comments claim
  nothing false. A check that cannot run (missing tool, file or report section, unparsed line, crash,
  time-out) fails with a one-line reason, never a pass, a zero or a silent skip.
- Every gate you add: a row in tests/gates/gates.tsv, a `GATE:` comment where it decides, cases just past
  the limit on each side and kind (must fail) and just inside (must pass) in tests/gates/cases.tsv, each
  recorded at run time (tests/gates/record.py). Run `python3 tests/gates/complete.py` to check the tables.
- Words say what was run: a limit cites the file it comes from, never an issue or a person; files say
  what a thing is ("a written test grid", "an adder placed in block/floorplan.tcl"), never who made it.
- Limits by count, never by seconds; fixed seeds; one thread per ngspice run; one run folder per worker.
- Use only the cores your brief gives you (taskset -c LIST, make -jN).
