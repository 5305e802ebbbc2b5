# tests/gates: every pass/fail gate of CI and its cases at the limit

A gate is a check in CI that passes or fails a result of ours against a limit: a tolerance
between two numbers, a count (DRC markers, violations), an equality (a regenerated file, a
netlist match, a value read back) or a flag (a state that must be raised). A gate that is never
shown failing just past its limit may be looser than it says, so each one has committed cases
just past its limit, on each side and of each kind it declares, that must fail, and cases just
inside that must pass.

## Files
- `gates.tsv`: one row per gate: `gate command where limit sides kinds`.
  - `command`: how CI applies it (a `.ci/run` stage's command or the make target it calls).
  - `where`: the file(s) that hold the decision; each carries a comment `GATE: <gate>` at it.
  - `limit`: the value it holds, in words and numbers.
  - `sides`: `upper`, `lower` or `both` (which way a case may fall past the limit).
  - `kinds`: comma-separated, of `delay transition power capacitance leakage count equality flag
    charge length level` (charge: Qcrit; length: a distance on the layout; level: a voltage).
- `cases.tsv`: one row per case: `gate case side kind expect runner what`.
  - `side`: `upper` or `lower`; `kind`: one of the gate's kinds.
  - `expect`: `fail` (just past the limit) or `pass` (just inside).
  - `runner`: the name of the results file the case's run writes, `build/gates/results/RUNNER.tsv`.
  - `what`: how the case is made, at run time, from committed inputs.
- `record.py`: the one writer of those results (`record.py RUNNER --start`, which writes `# run TOKEN`
  as the file's first line, then one `record.py RUNNER GATE CASE EXPECT GOT` per case; or `import record`
  from Python). `record.py --new-run` writes a fresh token into `build/gates/results/RUN` at the start of a
  CI run (`.ci/run`, right after `make`); a runner started outside CI with no RUN makes one.
- `complete.py`: the completeness test (CI's last stage).

## How far past
- a tolerance `tol`: `+(tol + e)` and `-(tol + e)` must fail, `+(tol - e)` and `-(tol - e)` pass,
  with `e` at most a tenth of `tol` (for a relative-or-absolute tolerance, past the larger of the two);
- a count with limit N: N + 1 must fail, N pass (for "no markers": one marker, and none);
- an equality: one byte or one value changed must fail, the unchanged input pass;
- a flag: the smallest change that must raise it fails, the input just short of it passes;
- a length on the layout: one grid step (0.005 um) past fails, the value itself passes.
Cases are made at run time from committed inputs (a table scaled to the measured value x (1 + tol + e),
one extra DRC shape, one moved pin), never edited copies of results. A limit that proves loose
(a just-past case passes) is fixed in the gate, never by moving the case.

## Completeness
`complete.py` reads `.ci/run`, expands each stage's make targets with `make -n -B` and follows the
repository's files that those commands name (scripts, their imports and the files they call), and:
- every `GATE: name` marker in those files names a gate of `gates.tsv`, and every gate of the table
  has a marker in them (a gate CI does not apply cannot stay in the table);
- every such script that can fail (exit non-zero, prints FAIL) holds a `GATE:` marker or says
  `NOGATE: <why>` (it fails only on bad input or a tool that did not run, not on a limit);
- every gate has a failing case for each side and kind it declares and a passing case on each side;
- with `--results`: every case of `cases.tsv` was run in this CI run and decided as expected
  (`build/gates/results/*.tsv`), and no result names a case missing from the table. A folder without
  RUN fails; a results file whose first line names another run, or none, counts as not run.
The scan fails rather than skips on a failing git, a file CI runs that it cannot read, or a make call
of a script that it cannot expand with the script's own words (`$VAR` from the script's assignments,
`"$@"` from the calling function's call sites; an assignment whose value the script computes is left
out, so the makefile's default applies).
