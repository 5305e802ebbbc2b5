#!/usr/bin/env python3
"""Gate cases of flow/unmet/unmet.py (tests/gates/cases.tsv, runner "unmet").

usage: unmet_cases.py CELLS TMP
  CELLS: .sym files as wide as reports/unmet.tsv says (tests/unmet_test.sh makes them)
  TMP:   a scratch folder
Each case is made here from the committed reports/unmet.tsv, reports/speed.tsv,
timing/targets*.tsv and verify/ (one value changed, one row added or cut, or one table of a copy of
verify/ changed) and decided by unmet.py's own main() (`check` or `expect`), in this one process.
Misses of other figures that a case's value brings are listed first (a row with their latest
value), so that the check decides on the case's figure alone; a case that asks whether a miss is
still a miss at its limit lists its own row with the latest value too (`latest`); got = fail when a
FAIL line names the case's figure and scope. The inputs missing or garbled (unmet_input_refused:
copies of the list, of reports/speed.tsv and of a .sym) must be refused in one line naming the fault.
Prints one line per case, exits 1 when any case is decided otherwise than it expects.
"""
# NOGATE: a case runner; it fails when unmet.py decides otherwise than a case expects
import contextlib
import io
import os
import re
import shutil
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flow", "unmet"))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import unmet  # noqa: E402
import record  # noqa: E402

RUNNER = "unmet"
LIST = os.path.join(ROOT, "reports", "unmet.tsv")
SPEED = os.path.join(ROOT, "reports", "speed.tsv")
E = 0.00001  # reports/speed.tsv's last printed digit
# figure, a cell it applies to (met and unlisted today), speed column, target file, target column
SPEED_CASES = [
    ("delay_ratio_max", "classic_inv_1", "delay_ratio", "targets.tsv", "delay_max"),
    ("delay_ratio_aim", "classic_inv_1", "delay_ratio", "targets.tsv", "delay_aim"),
    ("balance_max", "pst_clkbuf_16", "balance", "targets.tsv", "balance_max"),
    ("energy_ratio_aim", "pst_inv_1", "energy_ratio", "targets.tsv", "energy_aim"),
    ("fo4_delay_max", "classic_inv_1", "fo4_delay_ratio", "targets_fo4.tsv", "fo4_delay_max"),
    ("fo4_energy_max", "pst_buf_8", "fo4_energy_ratio", "targets_fo4.tsv", "fo4_energy_max"),
    ("cin_max", "pst_inv_1", "cin_ratio", "targets_fo4.tsv", "cin_max"),
]
MISS = re.compile(r"^FAIL MISS NOT LISTED: (\S+) ([^:]+): target (.*), measured (\S+) \(")
OUTDATED = re.compile(r"^FAIL OUTDATED ROW: (\S+) (\S+): the list says .*; the latest measurement is target (.*), measured (.*)$")
VERIFY = os.path.join(ROOT, "verify")


def run(argv):
    """unmet.py's main() on argv: (status, output)."""
    out = io.StringIO()
    old = sys.argv
    sys.argv = ["unmet.py"] + argv
    try:
        with contextlib.redirect_stdout(out):
            rc = unmet.main()
    except SystemExit as e:  # a malformed list or table
        rc = e.code if isinstance(e.code, int) else 1
        out.write(f"{e.code}\n")
    finally:
        sys.argv = old
    return rc, out.getvalue()


def lines(path):
    with open(path) as f:
        return f.read().splitlines()


def write(path, ls):
    with open(path, "w") as f:
        f.write("\n".join(ls) + "\n")


def row(fig, scope, target, measured):
    return f"{fig}\t{scope}\t{target}\t{measured}\tmake\ta row of the gate case"


class Cases:
    def __init__(self, cells, tmp):
        self.cells, self.tmp, self.bad = cells, tmp, 0
        self.rec = not os.environ.get("GATES_NORECORD")  # tests/nokit_test.sh's runs record nothing
        if self.rec:
            record.start(RUNNER)

    def note(self, gate, name, expect, got, why=""):
        print(f"case {gate} {name}: expect {expect}, got {got}{why}")
        if self.rec:
            record.case(RUNNER, gate, name, expect, got)
        if got != expect:
            print(f"FAIL: gate {gate} case {name}: expected {expect}, the gate decided {got}")
            self.bad += 1

    def decide(self, gate, name, expect, fig, scope, lst, speed=SPEED, cells=None, vdir=VERIFY, latest=False):
        cells = cells or self.cells
        path = os.path.join(self.tmp, "case.tsv")
        write(path, lst)
        argv = ["--list", path, "check", "--speed", speed, "--cells", cells, "--verify", vdir]
        _, first = run(argv)
        extra = [row(*m.groups()) for m in map(MISS.match, first.splitlines()) if m and m.group(1, 2) != (fig, scope)]
        if latest:  # the case's own row with the latest target and value (a miss at its limit: still a miss?)
            for m in filter(None, map(OUTDATED.match, first.splitlines())):
                if m.group(1, 2) == (fig, scope):
                    lst = with_field(with_field(lst, fig, scope, 2, m.group(3)), fig, scope, 3, m.group(4))
        write(path, lst + extra)
        rc, out = run(argv)
        named = [l for l in out.splitlines() if re.match(rf"^FAIL [A-Z ]+: {re.escape(fig)} {re.escape(scope)}:", l)]
        got, why = ("fail" if named else "pass"), ""
        if got == "pass" and rc != 0:  # a pass must leave the whole check passing
            got, why = "fail", " (the check failed elsewhere: " + next((l for l in out.splitlines() if l.startswith("FAIL")), out.strip()) + ")"
        self.note(gate, name, expect, got, why)
        return first

    def expect(self, gate, name, expect_, lst, measured, met):
        path = os.path.join(self.tmp, "case.tsv")
        write(path, lst)
        rc, _ = run(["--list", path, "expect", "replica_cut_qcrit", "pst_inv_1", "--target", "T", "--measured", measured,
                     "--met", met, "--command", "c"])
        self.note(gate, name, expect_, "pass" if rc == 0 else "fail")


def speed_with(tmp, cell, col, value):
    """reports/speed.tsv with one value replaced"""
    ls, out, head, n = lines(SPEED), [], None, 0
    for l in ls:
        f = l.split("\t")
        if l.startswith("#") or not l.strip():
            out.append(l)
            continue
        if head is None:
            head = f
        elif f[0] == cell:
            f[head.index(col)] = value
            n += 1
        out.append("\t".join(f))
    if n != 1:
        raise SystemExit(f"unmet_cases: {cell} is not once in {SPEED}")
    path = os.path.join(tmp, f"speed_{cell}_{col}_{value}.tsv")
    write(path, out)
    return path


def cells_with(cells, tmp, cell, sites):
    d = os.path.join(tmp, f"cells_{cell}_{sites}")
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(cells, d)
    write(os.path.join(d, cell + ".sym"), ["sym 1", f"sites {sites}"])
    return d


def with_field(lst, fig, scope, k, value):
    out, n = [], 0
    for l in lst:
        f = l.split("\t")
        if f[:2] == [fig, scope]:
            f[k] = value
            n += 1
        out.append("\t".join(f))
    if n != 1:
        raise SystemExit(f"unmet_cases: no row {fig} {scope} in the list")
    return out


def nb_row(scope, measured, command):
    return "\t".join(["not_built", scope, unmet.BUILT, measured, command, "a row of the gate case"])


def not_built_cases(C, L, tmp):
    """unmet_not_built: each not_built row's try runs; exit 0 (the thing builds) is stale, another
    outcome than the row's is outdated, a try that cannot run fails; the committed rows pass."""
    for scope in ("pst_nand2_1", "filter_4x", "pulse_bench", "swap_two_inputs"):
        C.decide("unmet_not_built", f"committed_{scope}", "pass", "not_built", scope, L)
    gen = "build/mazebufgen gen --cell pst_inv_1 --out {tmp}"
    # a release cell: gen builds it (fail, stale); the same try with one option gen refuses beside
    # --cell, listed with that refusal (pass: the row holds)
    C.decide("unmet_not_built", "cell_builds", "fail", "not_built", "pst_inv_1", L + [nb_row("pst_inv_1", "exit 2: x", gen)])
    C.decide("unmet_not_built", "cell_refused", "pass", "not_built", "pst_inv_1",
             L + [nb_row("pst_inv_1", "exit 2: x", gen + " --drives 1")], latest=True)
    # an option gen offers (fail, stale); the same with its last letter cut, which gen refuses, listed
    # with that refusal (pass)
    opt = "build/mazebufgen gen --kind inv --style pst --drives 1 --verbose --out {tmp}"
    C.decide("unmet_not_built", "option_builds", "fail", "not_built", "verbose", L + [nb_row("verbose", "exit 2: x", opt)])
    C.decide("unmet_not_built", "option_refused", "pass", "not_built", "verbose",
             L + [nb_row("verbose", "exit 2: x", opt.replace("--verbose", "--verbos"))], latest=True)
    # the row's outcome one character or the status off: outdated
    m = next(l.split("\t")[3] for l in L if l.startswith("not_built\tpst_nand2_1\t"))
    C.decide("unmet_not_built", "outcome_one_char", "fail", "not_built", "pst_nand2_1",
             with_field(L, "not_built", "pst_nand2_1", 3, m[:-1] + chr(ord(m[-1]) + 1)))
    C.decide("unmet_not_built", "outcome_status", "fail", "not_built", "pst_nand2_1",
             with_field(L, "not_built", "pst_nand2_1", 3, m.replace("exit 2:", "exit 1:", 1)))
    # a cell of spec/releases.tsv that no topology offers, its row removed: gen's try is a miss not listed
    C.decide("unmet_not_built", "spec_cell_row_removed", "fail", "not_built", "pst_nand2_1",
             [l for l in L if not l.startswith("not_built\tpst_nand2_1\t")])
    # the same for an option of spec/releases.tsv (its filter's length ratios)
    C.decide("unmet_not_built", "spec_option_row_removed", "fail", "not_built", "filter_8x",
             [l for l in L if not l.startswith("not_built\tfilter_8x\t")])
    # a try that cannot run (no such program: status 127) fails, whatever the row says
    C.decide("unmet_not_built", "cannot_run", "fail", "not_built", "pst_nand2_1",
             with_field(L, "not_built", "pst_nand2_1", 4, "build/mazebufgen_missing gen --cell pst_nand2_1 --out {tmp}"))


def verify_with(tmp, name, table, edit):
    """A copy of verify/ with TABLE's lines passed through edit (a deliberate test bug, said on its first line)."""
    d = os.path.join(tmp, f"verify_{name}")
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(VERIFY, d, ignore=shutil.ignore_patterns("__pycache__"))
    ls = edit(lines(os.path.join(VERIFY, table)))
    write(os.path.join(d, table), [f"# a deliberate test bug (tests/cases/testunit/unmet_cases.py): {name}"] + ls)
    return d


def known_miss_cases(C, L, tmp):
    """unmet_known_miss: each miss of the checks measured from the committed files; at its limit (the
    check covers everything) the row is stale (fail); one short of it the row with the latest value
    holds (pass). A measured miss's row removed, a measured miss said "not measured": fail."""
    cells = unmet.release_cells()
    corners = sorted(unmet.lib_files(os.path.join(ROOT, "lib")))
    K = "known_miss"
    for scope in unmet.KNOWN_MISSES:
        C.decide("unmet_known_miss", f"committed_{scope}", "pass", K, scope, L)

    def ci(short):  # verify/ci.tsv: every cell at every corner, the last corner one cell short
        def edit(ls):
            out = [l for l in ls if not l.startswith("corner\t")]
            for k in corners:
                out.append(f"corner\t{k}\t" + (" ".join(cells[1:]) if short and k == corners[-1] else "all"))
            return out
        return edit
    C.decide("unmet_known_miss", "corners_all", "fail", K, "verify_lib_corners", L, vdir=verify_with(tmp, "ci_all", "ci.tsv", ci(False)))
    C.decide("unmet_known_miss", "corners_one_short", "pass", K, "verify_lib_corners", L,
             vdir=verify_with(tmp, "ci_short", "ci.tsv", ci(True)), latest=True)
    # verify/points.tsv: an "every" row for each corner (every index point everywhere) makes the row
    # stale; every corner but the last, the row at the latest value still holds
    def every(short):
        def edit(ls):
            ks = corners[:-1] if short else corners
            return [l for l in ls if not l.startswith("every\t")] + [f"every\t{k}" for k in ks]
        return edit
    C.decide("unmet_known_miss", "points_every_corner", "fail", K, "verify_lib_points", L,
             vdir=verify_with(tmp, "points_all", "points.tsv", every(False)))
    C.decide("unmet_known_miss", "points_one_corner_short", "pass", K, "verify_lib_points", L,
             vdir=verify_with(tmp, "points_short", "points.tsv", every(True)), latest=True)

    def fc(col, short):  # verify/figures_cells.tsv: column COL 1 on every row, or on all but the first
        def edit(ls):
            head, out, first = None, [], True
            for l in ls:
                f = l.split("\t")
                if l.startswith("#") or not l.strip():
                    out.append(l)
                    continue
                if head is None:
                    head = f
                elif f[head.index("cell")] != "tie_1" or col in ("ss", "ff"):
                    f[head.index(col)] = "0" if short and first else "1"
                    first = False
                out.append("\t".join(f))
            return out
        return edit
    C.decide("unmet_known_miss", "figures_ss_all", "fail", K, "verify_figures_ss", L, vdir=verify_with(tmp, "ss_all", "figures_cells.tsv", fc("ss", False)))
    C.decide("unmet_known_miss", "figures_ss_one_short", "pass", K, "verify_figures_ss", L,
             vdir=verify_with(tmp, "ss_short", "figures_cells.tsv", fc("ss", True)), latest=True)
    C.decide("unmet_known_miss", "figures_ff_all", "fail", K, "verify_figures_ff", L, vdir=verify_with(tmp, "ff_all", "figures_cells.tsv", fc("ff", False)))
    C.decide("unmet_known_miss", "figures_ff_one_short", "pass", K, "verify_figures_ff", L,
             vdir=verify_with(tmp, "ff_short", "figures_cells.tsv", fc("ff", True)), latest=True)
    with open(os.path.join(ROOT, "reports/set/qcrit_tt.csv")) as f:
        taus = sorted({float(l.split(",")[3]) for l in f.read().splitlines()[1:] if l.strip()})

    def qc(cell_short, tau_short):  # Qcrit of every cell of qcrit_tt.csv at every rise constant, or one short
        def edit_q(ls):
            t = taus[:-1] if tau_short else taus
            return [f"taus_ps\t{','.join(f'{x:g}' for x in t)}\t{l.split(chr(9), 2)[2]}" if l.startswith("taus_ps\t") else l for l in ls]
        d = verify_with(tmp, f"qcrit_{cell_short}_{tau_short}", "figures_cells.tsv", fc("qcrit", cell_short))
        ls = edit_q(lines(os.path.join(VERIFY, "figures_qcrit.tsv")))
        write(os.path.join(d, "figures_qcrit.tsv"), ["# a deliberate test bug (tests/cases/testunit/unmet_cases.py): taus_ps"] + ls)
        return d
    C.decide("unmet_known_miss", "qcrit_all", "fail", K, "verify_qcrit", L, vdir=qc(False, False))
    C.decide("unmet_known_miss", "qcrit_one_cell_short", "pass", K, "verify_qcrit", L, vdir=qc(True, False), latest=True)
    C.decide("unmet_known_miss", "qcrit_one_tau_short", "pass", K, "verify_qcrit", L, vdir=qc(False, True), latest=True)
    # tie_1's leakage: verify/tolerances.tsv's abs term at the largest |value| x (1 -+ e), e = 0.01
    worst = float(next(r for r in L if r.startswith("known_miss\ttie_1_leakage_x2\t")).split("\t")[3].split()[0])

    def tol(factor):
        def edit(ls):
            return [l if not l.startswith("cell_leakage_power\t") else
                    "\t".join(l.split("\t")[:2] + [f"{worst * factor:.6g}"] + l.split("\t")[3:]) for l in ls]
        return edit
    C.decide("unmet_known_miss", "tie_tolerance_below", "fail", K, "tie_1_leakage_x2", L,
             vdir=verify_with(tmp, "tie_below", "tolerances.tsv", tol(0.99)))
    C.decide("unmet_known_miss", "tie_tolerance_above", "pass", K, "tie_1_leakage_x2", L,
             vdir=verify_with(tmp, "tie_above", "tolerances.tsv", tol(1.01)), latest=True)
    # a measured miss's row removed: a miss not listed; said "not measured": outdated
    C.decide("unmet_known_miss", "row_removed", "fail", K, "verify_lib_corners",
             [l for l in L if not l.startswith("known_miss\tverify_lib_corners\t")])
    C.decide("unmet_known_miss", "said_not_measured", "fail", K, "verify_lib_corners",
             with_field(with_field(L, K, "verify_lib_corners", 3, unmet.NOT_MEASURED), K, "verify_lib_corners", 4, unmet.NO_COMMAND))
    # unmet_unmeasured: a known miss nothing measures passes saying "not measured"; with a value claimed, fails
    C.decide("unmet_unmeasured", "known_miss_not_measured", "pass", K, "set_strip_run", L)
    C.decide("unmet_unmeasured", "known_miss_value_claimed", "fail", K, "set_strip_run",
             with_field(with_field(L, K, "set_strip_run", 3, "1.8 fC"), K, "set_strip_run", 4, "make set-test"))


BUG = "# a deliberate test bug (tests/cases/testunit/unmet_cases.py): "


def input_cases(C, L, cells, tmp):
    """unmet_input_refused: each input of unmet.py missing or garbled in a copy (its first line, or for
    the list the line after its header, says it is a deliberate test bug) must be refused with one line
    `unmet: FILE ...` naming the fault; the committed inputs pass. A traceback or a refusal for another
    reason is neither: the case fails the runner and is not recorded."""
    G = "unmet_input_refused"

    def case(name, expect, argv, reason):
        try:
            rc, out = run(argv)
        except Exception as e:  # noqa: BLE001  a traceback, not a refusal
            rc, out = "traceback", f"{type(e).__name__}: {e}"
        last = (out.strip().splitlines() or [""])[-1]
        if rc == 0:
            got = "pass"
        elif rc == 1 and re.search(reason, last):
            got = "fail"
        else:
            print(f"FAIL: gate {G} case {name}: not a one-line refusal naming {reason!r}: status {rc}, {last!r}")
            C.bad += 1
            return
        C.note(G, name, expect, got, f" ({last})" if got == "fail" else "")

    def listed(name, ls):  # a copy of the list: header, the note, then the rows (a header case: its own first line)
        path = os.path.join(tmp, f"{name}.tsv")
        write(path, ls[:1] + [BUG + name] + ls[1:])
        return path

    def speed(name, edit):  # a copy of reports/speed.tsv through edit, the note on its first line
        path = os.path.join(tmp, f"{name}.tsv")
        write(path, [BUG + name] + edit(lines(SPEED)))
        return path

    def cells_copy(name, sym):  # a copy of CELLS with classic_inv_1.sym replaced (None: removed)
        d = os.path.join(tmp, f"cells_{name}")
        shutil.rmtree(d, ignore_errors=True)
        shutil.copytree(cells, d)
        os.remove(os.path.join(d, "classic_inv_1.sym"))
        if sym is not None:
            write(os.path.join(d, "classic_inv_1.sym"), [BUG + name] + sym)
        return d

    def on_row(cell, f):  # speed.tsv lines with the row of CELL passed through f (its fields)
        def edit(ls):
            out = [("\t".join(f(l.split("\t"))) if l.split("\t")[0] == cell else l) for l in ls]
            if out == ls:
                raise SystemExit(f"unmet_cases: no row {cell} in {SPEED} to change")
            return out
        return edit

    path = os.path.join(tmp, "list_committed.tsv")
    write(path, L)
    # the list (read_list: rows, print, check and expect all read it first)
    case("list_as_committed", "pass", ["--list", path, "rows"], "")
    for name, ls, reason in [
            ("list_header_renamed", [L[0].replace("why", "reason")] + L[1:], r"header must be figure scope"),
            ("list_unknown_figure", L + ["made_up\tx\t1\t2\tmake\twhy"], r"unknown figure 'made_up'"),
            ("list_row_twice", L + [L[1]], r"rows listed twice"),
            ("list_column_empty", L + ["sites_max\tx\t\t2\tmake\twhy"], r"every one of the 6 columns must be filled"),
            ("list_not_built_target", L + ["not_built\tx\tbuilt\texit 2: x\tfalse\twhy"], r"a not_built row's target is"),
            ("list_known_miss_not_measured_with_command", L + ["known_miss\tx\tT\tnot measured\tmake\twhy"],
             r"a known miss is measured 'not measured' with command 'none'"),
            ("list_known_miss_value_without_command", L + ["known_miss\tx\tT\t3\tnone\twhy"],
             r"a known miss is measured 'not measured' with command 'none'")]:
        case(name, "fail", ["--list", listed(name, ls), "rows"], reason)
    # reports/speed.tsv and the cells' .sym files (check)
    chk = ["--list", path, "check", "--cells", cells]
    case("inputs_as_committed", "pass", chk + ["--speed", SPEED], "")
    miss = os.path.join(tmp, "speed_removed.tsv")
    case("speed_missing", "fail", chk + ["--speed", miss], rf"^unmet: {re.escape(miss)} is missing")
    for name, edit, reason in [
            ("speed_value_not_number", on_row("classic_inv_1", lambda f: f[:4] + [f[4] + "x"] + f[5:]),
             r"classic_inv_1 delay_ratio is '[0-9.]+x', not a number"),
            ("speed_value_empty", on_row("classic_inv_1", lambda f: f[:4] + [""] + f[5:]),
             r"classic_inv_1 delay_ratio is '', not a number"),
            ("speed_row_cut", on_row("classic_inv_1", lambda f: f[:6]),
             r"the row of classic_inv_1 has a field missing or one too many"),
            ("speed_column_renamed", lambda ls: [l.replace("\tdelay_ratio\t", "\tdelay_rati\t") if l.startswith("cell\t") else l
                                                 for l in ls], r"has no column delay_ratio")]:
        sp = speed(name, edit)
        case(name, "fail", chk + ["--speed", sp], rf"^unmet: {re.escape(sp)}:? .*?{reason}")
    for name, sym, reason in [("sym_missing", None, r"classic_inv_1\.sym is missing"),
                              ("sym_no_sites", ["sym 1"], r"classic_inv_1\.sym: no single 'sites N' line"),
                              ("sym_sites_not_number", ["sym 1", "sites 4x"], r"classic_inv_1\.sym: no single 'sites N' line"),
                              ("sym_sites_twice", ["sym 1", "sites 4", "sites 4"], r"classic_inv_1\.sym: no single 'sites N' line")]:
        d = cells_copy(name, sym)
        case(name, "fail", ["--list", path, "check", "--cells", d, "--speed", SPEED], reason)


def main(cells, tmp):
    C = Cases(cells, tmp)
    L = lines(LIST)
    # unmet_speed: at the committed target passes; E past fails unless listed; listed with its latest value passes
    for fig, cell, col, tfile, tcol in SPEED_CASES:
        r = next(r for r in unmet.read_tsv(os.path.join(ROOT, "timing", tfile)) if cell.startswith(f"{r['style']}_{r['kind']}_")
                 and r.get("drive", "*") in ("*", cell.rsplit("_", 1)[1]))
        t = float(r[tcol])
        C.decide("unmet_speed", f"{fig}_at", "pass", fig, cell, L, speed_with(tmp, cell, col, f"{t:.5f}"))
        past = speed_with(tmp, cell, col, f"{t + E:.5f}")
        first = C.decide("unmet_speed", f"{fig}_past", "fail", fig, cell, L, past)
        m = [x for x in map(MISS.match, first.splitlines()) if x and x.group(1, 2) == (fig, cell)]
        if len(m) != 1:
            raise SystemExit(f"unmet_cases: {fig} {cell} at {t + E:.5f} gave no miss to list")
        C.decide("unmet_speed", f"{fig}_past_listed", "pass", fig, cell, L + [row(*m[0].groups())], past)
    # unmet_sites: classic_inv_1 at its target passes, one site over fails unless listed
    n = int(next(r["sites_max"] for r in unmet.read_tsv(os.path.join(ROOT, "timing", "targets_sites.tsv")) if r["cell"] == "classic_inv_1"))
    C.decide("unmet_sites", "at", "pass", "sites_max", "classic_inv_1", L, cells=cells_with(cells, tmp, "classic_inv_1", n))
    over = cells_with(cells, tmp, "classic_inv_1", n + 1)
    C.decide("unmet_sites", "one_over", "fail", "sites_max", "classic_inv_1", L, cells=over)
    C.decide("unmet_sites", "one_over_listed", "pass", "sites_max", "classic_inv_1", L + [row("sites_max", "classic_inv_1", f"<= {n}", n + 1)],
             cells=over)
    # unmet_listed: a listed miss's row removed fails; the committed list passes
    C.decide("unmet_listed", "row_removed", "fail", "sites_max", "pst_inv_1", [l for l in L if not l.startswith("sites_max\tpst_inv_1\t")])
    C.decide("unmet_listed", "committed", "pass", "sites_max", "pst_inv_1", L)
    # unmet_stale: a listed row whose figure is measured at its target fails; E (one site) past passes
    st = with_field(L, "delay_ratio_aim", "classic_inv_2", 3, "0.85")
    C.decide("unmet_stale", "speed_at_target", "fail", "delay_ratio_aim", "classic_inv_2", st, speed_with(tmp, "classic_inv_2", "delay_ratio", "0.85000"))
    C.decide("unmet_stale", "speed_past", "pass", "delay_ratio_aim", "classic_inv_2", st, speed_with(tmp, "classic_inv_2", "delay_ratio", "0.85001"))
    C.decide("unmet_stale", "sites_at_target", "fail", "sites_max", "pst_inv_1", L, cells=cells_with(cells, tmp, "pst_inv_1", 4))
    C.decide("unmet_stale", "sites_past", "pass", "sites_max", "pst_inv_1", L)
    # unmet_latest: a row's value one unit of its last printed digit off, either way; its target changed
    if with_field(L, "delay_ratio_aim", "classic_inv_2", 3, "0.9007") != L:
        raise SystemExit("unmet_cases: delay_ratio_aim classic_inv_2 is not listed at 0.9007")
    for name, expect, fig, scope, k, v in [("speed_unchanged", "pass", "delay_ratio_aim", "classic_inv_2", 3, "0.9007"),
                                           ("speed_up", "fail", "delay_ratio_aim", "classic_inv_2", 3, "0.9008"),
                                           ("speed_down", "fail", "delay_ratio_aim", "classic_inv_2", 3, "0.9006"),
                                           ("speed_target", "fail", "delay_ratio_aim", "classic_inv_2", 2, "<= 0.86"),
                                           ("sites_unchanged", "pass", "sites_max", "pst_inv_1", 3, "5"),
                                           ("sites_up", "fail", "sites_max", "pst_inv_1", 3, "6"),
                                           ("sites_down", "fail", "sites_max", "pst_inv_1", 3, "4"),
                                           ("measured_99", "fail", "sites_max", "pst_inv_1", 3, "99")]:
        C.decide("unmet_latest", name, expect, fig, scope, with_field(L, fig, scope, k, v))
    # unmet_unmeasured: a row for a cell no check measures (pst_inv_3 has no width target)
    C.decide("unmet_unmeasured", "row_for_pst_inv_3", "fail", "sites_max", "pst_inv_3", L + [row("sites_max", "pst_inv_3", "<= 5", 6)])
    C.decide("unmet_unmeasured", "committed", "pass", "sites_max", "pst_inv_3", L)
    # unmet_speed_rows: a copy of reports/speed.tsv without one release cell's row (a deliberate test bug)
    # cannot be measured: the check fails naming it; the whole table passes
    sp = os.path.join(tmp, "speed_no_pst_buf_8.tsv")
    write(sp, ["# a deliberate test bug: reports/speed.tsv without its pst_buf_8 row"] +
          [l for l in lines(SPEED) if not l.startswith("pst_buf_8\t")])
    for name, expect, speed in (("row_missing", "fail", sp), ("all_rows", "pass", SPEED)):
        path = os.path.join(tmp, "case.tsv")
        write(path, L)
        rc, out = run(["--list", path, "check", "--speed", speed, "--cells", cells])
        named = "has no row for release cell pst_buf_8" in out
        C.note("unmet_speed_rows", name, expect, "fail" if rc != 0 and named else "pass" if rc == 0 else "other",
               "" if rc == 0 or named else f" (failed otherwise: {out.strip().splitlines()[-1]})")
    not_built_cases(C, L, tmp)
    known_miss_cases(C, L, tmp)
    input_cases(C, L, cells, tmp)
    # a figure a test measures (tests/set_test.sh through `unmet.py expect`)
    hdr = L[0]
    l7 = [hdr, "replica_cut_qcrit\tpst_inv_1\tT\tM\tmake set-test\twhy"]
    C.expect("unmet_listed", "expect_listed_miss", "pass", l7, "M", "0")
    C.expect("unmet_listed", "expect_unlisted_miss", "fail", [hdr], "M", "0")
    C.expect("unmet_stale", "expect_met_listed", "fail", l7, "M", "1")
    C.expect("unmet_latest", "expect_outdated", "fail", l7, "M2", "0")
    print(f"unmet_cases: {C.bad} case(s) decided otherwise than expected")
    return 1 if C.bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
