# Common brief for every helper on mazebufgen (read fully before starting)

Project: this repository, "mazebufgen", a C++17 generator of double-height (5.44 um) radiation-tolerant
standard cells for SKY130 (sky130A under $PDK_ROOT). Read README.md, flow/README.md,
../shared/notes/toolflow.md (tool pitfalls: Magic/KLayout/netgen/ngspice exit 0 on failure; parse
outputs; a missing report is a failure), and the issue text you are given.

State today: `make` builds the generator and all 24 release-1 cells into build/cells/ (NAME.sym .cdl .v
.mag .lef); `make -j8 check` runs Magic+KLayout DRC and netgen LVS per cell (all 24 clean) and leaves
per-cell extraction in build/check/NAME/ (NAME_lvs.spice devices only, NAME_rc.spice with R and C from
extresist, pins A.. VGND VNB VPB VPWR Y/X in .subckt order). `make test` = unit + CLI tests (what CI runs).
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
- Test inputs we write go in tests/cases/; files taken from elsewhere in tests/fixtures/.
- Data (corners, loads, cell lists) lives in files, not scattered constants. Small, plain code;
  one folder per stage; short comments that say why.
- Shared files: do NOT edit README.md, .ci/run, CMakeLists.txt, the top Makefile or files under
  src/ that another brief covers, except where your brief says so. Put your make rules in your own
  fragment `flow/<name>.mk`; the include line is added when the work is taken in. End your work with a report: files,
  exact commands, timings (8 cores here; CI machines may have 2), measured numbers, the README text
  you want added, the .ci/run lines you want added (with their run time), and what is left.
- Other helpers work in the same tree at the same time on other issues; keep to your folders.
- ngspice: use $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (loads in ~4 s), one session per
  bench with models loaded once and sweeps looped in .control; ngspice is multi-threaded, so running
  many sessions at once slows each.
