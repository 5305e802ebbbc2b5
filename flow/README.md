# flow/: cell checks

None of Magic, KLayout or netgen reports failure through its exit status. Every script here
reads the tool's printed output or report, and a missing report counts as a failure.
Each script runs on its own, prints a `PASS`/`FAIL` line, and exits non-zero on failure.
All outputs go under the directory the caller gives (by default `build/check/<cell>/`).

```
M="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
CELL=x CELLDIR=build/cells OUT=build/check/x $M flow/magic/gds.tcl      # -> OUT/x.gds
python3 flow/klayout/arrays.py x build/check/x/x.gds build/check/x       # -> x_tap.gds x_arr.gds
  # or: klayout -b -r flow/klayout/arrays.py -rd cell=x -rd gds=... -rd out=...
flow/check_drc_magic.sh   build/check/x/x_arr.gds x_arr                  # uses magic/drc.tcl
flow/check_drc_klayout.sh build/check/x/x_arr.gds x_arr build/check/x    # uses klayout/rdbcount.py
flow/check_drc_klayout.sh A.gds A dirA B.gds B dirB ...                   # several layouts, one KLayout run
flow/check_lvs.sh x build/cells build/check/x    # magic/extract.tcl + netgen; also writes x_rc.spice
flow/check_lvs.sh x build/cells build/check/x build/extract/x   # netgen on the extraction already made
flow/check_cell.sh x build/cells build/check/x [build/extract/x]   # runs all of the above
make -j$(nproc) check CELLDIR=build/cells        # needs `include flow/checks.mk`; writes build/check/<cell>.{log,stamp}
```

A self-test cell lives in `tests/cases/flow/`: run `make_inv2h.sh DIR [NW]`, then `flow/check_cell.sh inv2h DIR OUT`.

## What is checked
- **GDS.** Magic writes it from the `.mag`. The check fails if the `.mag` is missing, has a `GDS_FILE` property
  (Magic would then copy that file instead of the drawn layout), or has no `FIXED_BBOX`.
- **Arrays.** These are merged in KLayout from the cell's own GDS plus the kit tap, which is read from `$PDK_ROOT`
  at run time. This is how a def2stream block merge works; the arrays do not go through a Magic parent cell, because Magic
  fills implant and LVTN gaps in a parent.
  - `X_tap`: tap column | X | tap column.
  - `X_arr`: 2x2 cells (column 2 MY, row 2 MX, sharing VGND at y=5.44) with tap columns at both ends.
  - A tap column is the tap R0 at y=0 plus the tap MX at y=5.44.
  - arrays.py checks that prBoundary (235/4) is (0,0) with height 5.44 and a width that is a multiple of 0.46.
- **DRC.** Both decks run on `X_tap` and `X_arr`, not on the lone cell. Without taps the lone cell always gets
  nwell.4/LU.2/LU.3 errors.
  - Magic: `gds read`, `drc(full)`, euclidean. The check fails on any non-zero `drc list count total`, and
    when Magic did not finish (no `MAGIC_DRC: DONE TOP` line, or a non-zero exit status).
  - KLayout: `sky130A_mr.drc` with feol, beol and offgrid on. The check fails on any `<item>`, on a non-zero
    exit status of KLayout, and on a layout without `DRC_JOBS: DONE REPORT` in its log (a deck that stops
    part-way still writes a report of the rules run before the stop). `X_tap` and
    `X_arr` run in one KLayout process (`klayout/drc_jobs.rb`: a new DRC engine and the deck's own text per
    layout, which gives the same report item for item as a run of its own), because KLayout takes about
    2.4 s of CPU to start, about as much as the deck needs on a cell; each layout is still decided alone
    (check-gates: a case 0.005 um past li.3 between two unchanged copies in one run fails, the copies pass).
- **LVS.** `make check` reads the cell's one extraction, `build/extract/NAME/NAME_lvs.spice` (`flow/extract.mk`,
  shared with every bench); a damaged copy without it is extracted by `check_lvs.sh` itself. Magic `ext2spice lvs` is compared by netgen with `netgen/setup.tcl` (the kit's `sky130A_setup.tcl`, W and L of our devices to 1e-4) against `X.cdl`. A pass needs all of:
  - the report exists,
  - it contains `^Final result: Circuits match uniquely.`,
  - it contains no "property errors" in any form (below a wrapper netgen says `with property errors`, not
    `Property errors were found`),
  - the CDL's `.subckt` ports are in the layout's order. netgen pairs a top cell's pins by name only, so
    `check_lvs.sh` compares both netlists inside a wrapper cell `CELL_lvsbind` that instantiates CELL by
    position with nets named in the extraction's port order (Magic writes it from the `.mag` port
    indices). A CDL whose `.subckt` line lists ports in another order fails with `Top level cell failed
    pin matching` and lines `port order: the CDL has P where the layout has Q`. The CDL and the `.mag`
    port indices both come from the generator's one port-order rule: a fault in that rule itself is not
    seen by LVS.

`make -f flow/lvs_cases.mk lvs-cases` (CI stage lvscases; `tests/lvs_cases.py`, cases in
`tests/cases/lvs/cases.tsv`) puts copies of every release cell's CDL through LVS alone (`check_lvs.sh`, no
DRC): unchanged (must pass), an input and the output swapped on the `.subckt` line (the tie: HI and LO;
must fail), and one device's w and l at 1 +- (1e-4 + 1e-5) (must fail) and 1 +- (1e-4 - 1e-5) (must pass),
a device in a parallel group scaled on the group's summed w. Each copy's first line says it is a
deliberate test bug. A case counts as caught only for its own reason (the swap names the swapped pair; a
W/L case shows the changed value in netgen's property errors). 240 cases, all decided as expected, 24 to
33 s on one core (Intel Xeon 2.0 GHz, 2026-12-17). No release cell has a single signal port, so the VPWR/VGND
swap the runner would use for one is not exercised.

## Gates and their cases at the limit
`make -f flow/checks.mk check-gates CELLDIR=build/cells` (CI; `tests/cases/cellcheck/run.py`) makes its cases
from `pst_inv_1`, `classic_inv_4` and `fold_inv_8` at run time and puts them through `gds.tcl`, `arrays.py`,
`check_drc_magic.sh`, `check_drc_klayout.sh` (on `CELL_tap`) and `check_lvs.sh`. Measured: both DRC decks fail
an added li1 shape 0.165 um from a li1 edge and pass it at 0.170 (met1: 0.135 / 0.140); `arrays.py` fails a
prBoundary moved or resized by 0.005 um. LVS runs with `flow/netgen/setup.tcl`: the kit's setup with W and L
of our two device models held to 1e-4 instead of 1 % (netgen compares the summed W of parallel fingers, so
under 1 % one finger of a 4-finger group could be 3.6 % off and one grid step on a 0.52 um finger, 0.96 %,
passed). W or L x (1 +- 1.1e-4) fails, x (1 +- 0.9e-4) passes; one finger of fold_inv_8's 16-finger group one
grid step narrower fails. `drc.tcl` and `rdbcount.py` only report counts; the zero limits are applied in
`check_drc_magic.sh` and `check_drc_klayout.sh`.

## Observed behaviour (Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321)
- **Run times** (8-core machine): gds 0.5 s, arrays 0.4 s (python3) or 2.7 s (`klayout -b`), Magic DRC 1.0–1.2 s
  per layout, KLayout DRC 2.6–4 s per layout, extract+LVS 0.35 s. One cell takes 9–12 s. `make -j8` ran 10 cells in 19 s.
- **Exit status.** Magic's Tcl `exit 1` does give exit status 1; the scripts use it for early failures. A `quit -noprompt` before it would give 0.
- **Report path.** KLayout resolves a relative `-rd report=` against the *input file's* directory. It then failed to write
  the report and still exited 0. The wrapper now passes absolute paths.
- **Wrong top cell.** A wrong `TOP` in the Magic DRC gives no count line, and that is treated as a FAIL.
- **CDL first line.** netgen reads a `.cdl` with its CDL reader only if the first line is a comment. Otherwise it writes
  no report, so check_lvs.sh checks the first line first.
- **Fault tests** (results of the damaged self-test cell):

  | damage | Magic | KLayout | LVS |
  |---|---|---|---|
  | li pad 0.065 from Y | li.3 | li.3 | pass |
  | drain contact removed | li.6 | li.6 | Netlists do not match |
  | poly end 0.03 from the shared VGND edge | poly.2 in `_arr` only | poly.2 in `_arr` only | pass |
  | no MASKHINTS | clean | nsdm.1/psdm.1 (tap), + lvtn.2 (arr) | pass |
  | no MASKHINTS_LVTN | clean | lvtn.2 in `_arr` only | pass |
  | nfetlvt W=0.36 | diff/tap.2 | clean | pass |

  CDL faults: a cut gate and short model names each gave "failed pin matching"; W 0.70 instead of 0.84 gave "Property errors".
- **Magic DRC on GDS input** still applies the nfetlvt W >= 0.42 rule (diff/tap.2).
- **Unconnected rails are invisible to LVS.** The two VGND rails, and the two VNB pwell labels, are not connected inside
  the cell. ext2spice merges them by name. extraction reports "2 warnings" and extresist reports "Missing terminal/substrate
  connection", but LVS cannot see a missing connection at this level.
- **Property values in a drawing script.** When the test cell was drawn with Tcl (`box values ...um`, `property ...`),
  Magic saved the properties with doubled values (FIXED_BBOX 552 2176). make_inv2h.sh rewrites the block.
  A generator that writes the `.mag` text directly is not affected. Write property values in file units (0.005 um).
- **Stale stamps.** A stamp is rebuilt only when its `.mag`/`.cdl` or a flow script changes. After a tool or PDK change,
  run `make check-clean`.

## Geometry that passed both decks (tap and 2x2 arrays)
- **MASKHINTS.** The values below are in .mag units of 0.005 um, full cell width, and are needed for the merged arrays:
  - `MASKHINTS_NSDM 0 -38 W 203 0 885 W 1126`, i.e. NSDM -0.19..1.015 and 4.425..5.63.
  - `MASKHINTS_PSDM 0 271 W 817`, i.e. PSDM 1.355..4.085.
  - `MASKHINTS_LVTN`: the band of `lvtn_band` (src/geom): y 0.19..0.87 edge to edge and 0.87..1.07 from
    0.38 off the left and right edges (top half mirrored), e.g. `0 38 W 174 0 914 W 1050 76 174 W-76 214 76 874 W-76 914`.
    The band once ran from the VGND edge: the 2x2 array was clean, but a diagonal neighbour with kit fill
    beside met it at one point (lvtn.1a, lvtn.2), and beside any kit cell it came within 0.18 of the
    kit's hvtp (lvtn.9, which sky130A_mr.drc does not check). The self-test cell in `tests/cases/flow/`
    still uses the old band; it is only a flow self-test.
- **Contacts** (with nfetlvt/scpfet):
  - licon to gate 0.1 (the Magic minimum is 0.055 for nfetlvt/pfet).
  - Diffusion enclosure of licon 0.085.
  - Poly contact pc 0.17x0.17 with the poly pad 0.08 around it.
  - li over the poly contact and the diffusion contacts extends 0.08 on two opposite sides (li.5).
  - Poly licon is 0.19 from ndiff and 0.125 from PSDM.
  - li spacing 0.17, li area >= 0.0561.
