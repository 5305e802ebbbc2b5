#!/usr/bin/env python3
"""A deliberate test bug maker: it writes damaged copies of the committed reports (each a planted
fault) and the cases at each gate's limit, for tests/verify_figures_test.sh; the unchanged product
command (verify/figures.py compare) runs on each copy.

  figures_damage.py list                          the cases of figures_damage.tsv and the cell each damages
  figures_damage.py make CASE REPORTS OUT [MEAS]  copy REPORTS' speed.tsv, datasheets/ and set/qcrit_tt.csv
                                                  into OUT, then apply CASE ('none': the undamaged copy)
  figures_damage.py run [MEAS]                    every case through `figures.py compare`, recorded with
                                                  tests/gates/record.py (runner "figures")
  figures_damage.py table                         the rows of tests/gates/cases.tsv

Each damage case is one damage a writer bug could make (a figure doubled, rise and fall swapped, a corner
or column swapped, min or max for a mean, Qcrit or the propagated Qcrit halved, of the other state
or in each other's place, a bound "> top" for a number ...); numbers keep the committed number of
decimals, as a buggy writer would print them. The cases at the limit (tests/cases/figures/limits.tsv)
put one committed figure at the CI run's measured value +- its allowance x (1 +- 0.05), printed with
enough digits. `compare` must fail every damage case and every case just past a limit on the case's
gate, and pass the undamaged copy and every case just inside.
"""
import concurrent.futures
import filecmp
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
VERIFY = os.path.join(ROOT, "verify")
sys.path.insert(0, VERIFY)
import figures  # noqa: E402  (read_tsv only: the data-file reader)


def cases():
    """(case, action, args, gate, side) of figures_damage.tsv; gate: the gate of compare the damage
    must fail (others may fail too), side: where the damaged figure lies against the measured one."""
    out = []
    for line in open(os.path.join(HERE, "figures_damage.tsv")):
        if line.startswith("#") or not line.strip():
            continue
        w = line.rstrip("\n").split("\t")
        if w[0] != "case":
            out.append((w[0], w[1], [a.strip() for a in w[2].split(";")], w[3], w[4]))
    return out


def fmt_like(text, value):
    """value printed with as many decimals as text."""
    dec = len(text.split(".")[1]) if "." in text else 0
    return f"{value:.{dec}f}"


# --- datasheet table: rows are '| label | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |'
def sheet_lines(path):
    return open(path).read().split("\n")


def sheet_cells(line):
    return [x.strip() for x in line.strip().strip("|").split("|")]


def sheet_put(lines, head_of, label, col, text):
    for i, line in enumerate(lines):
        if line.startswith("|") and sheet_cells(line)[0] == label:
            c = sheet_cells(line)
            c[head_of.index(col)] = text
            lines[i] = "| " + " | ".join(c) + " |"
            return
    sys.exit(f"damage: no row '{label}'")


def sheet_get(lines, head_of, label, col):
    for line in lines:
        if line.startswith("|") and sheet_cells(line)[0] == label:
            return sheet_cells(line)[head_of.index(col)]
    sys.exit(f"damage: no row '{label}'")


def apply(action, a, out, meas):
    if action.startswith("sheet"):
        path = os.path.join(out, "datasheets", f"{a[0]}.md")
        lines = sheet_lines(path)
        head = sheet_cells(next(l for l in lines if l.startswith("| figure")))
        if action == "sheet_scale":            # CELL; ROW; COL; FACTOR
            v = sheet_get(lines, head, a[1], a[2])
            sheet_put(lines, head, a[1], a[2], fmt_like(v, float(v) * float(a[3])))
        elif action == "sheet_swap_rows":      # CELL; ROW1; ROW2; COL
            v1, v2 = sheet_get(lines, head, a[1], a[3]), sheet_get(lines, head, a[2], a[3])
            sheet_put(lines, head, a[1], a[3], v2)
            sheet_put(lines, head, a[2], a[3], v1)
        elif action == "sheet_swap_cols":      # CELL; ROW; COL1; COL2
            v1, v2 = sheet_get(lines, head, a[1], a[2]), sheet_get(lines, head, a[1], a[3])
            sheet_put(lines, head, a[1], a[2], v2)
            sheet_put(lines, head, a[1], a[3], v1)
        elif action == "sheet_measured":       # CELL; ROW; COL; CORNER; WHO; FIGURE: a value measured
            m = {(r["who"], r["figure"]): float(r["value"])   # by figures.py put where another belongs
                 for r in figures.read_tsv(os.path.join(meas, f"{a[0]}_{a[3]}.tsv"))}
            v = sheet_get(lines, head, a[1], a[2])
            sheet_put(lines, head, a[1], a[2], f"{m[(a[4], a[5])]:.4g}" if "." in v else v)
        elif action == "sheet_swap_pair":      # CELL; ROW; COL: 'a / b' -> 'b / a' (the tie's HI / LO)
            a1, a2 = sheet_get(lines, head, a[1], a[2]).split(" / ")
            sheet_put(lines, head, a[1], a[2], f"{a2} / {a1}")
        elif action == "sheet_pair_scale":     # CELL; ROW; COL; WHICH (0 or 1); FACTOR
            v = sheet_get(lines, head, a[1], a[2]).split(" / ")
            v[int(a[3])] = fmt_like(v[int(a[3])], float(v[int(a[3])]) * float(a[4]))
            sheet_put(lines, head, a[1], a[2], " / ".join(v))
        elif action == "sheet_text":           # CELL; ROW; COL; TEXT
            sheet_put(lines, head, a[1], a[2], a[3])
        elif action == "sheet_pair_text":      # CELL; ROW; COL; WHICH (0 or 1); TEXT: one half of 'a / b'
            v = sheet_get(lines, head, a[1], a[2]).split(" / ")
            v[int(a[3])] = a[4]
            sheet_put(lines, head, a[1], a[2], " / ".join(v))
        elif action == "sheet_delete_row":     # CELL; ROW
            lines = [l for l in lines if not (l.startswith("|") and sheet_cells(l)[0] == a[1])]
        elif action == "sheet_qscale":         # CELL; STATE; TAU; FACTOR [; FIGURE] (Qcrit table; default Qcrit)
            i, q = qcell(lines, a[4] if len(a) > 4 else "Qcrit", a[1], a[2])
            c = sheet_cells(lines[i])
            num, *rest = c[q].split(" ", 1)
            c[q] = " ".join([fmt_like(num, float(num) * float(a[3]))] + rest)
            lines[i] = "| " + " | ".join(c) + " |"
        elif action == "sheet_qswap_rows":     # CELL; STATE; TAU: Qcrit and the fourth output's Qcrit swapped
            (i, q), (j, _) = qcell(lines, "Qcrit", a[1], a[2]), qcell(lines, QPROP_ROW, a[1], a[2])
            qswap(lines, i, j, q)
        elif action == "sheet_qswap_state":    # CELL; FIGURE; TAU: high and low swapped
            (i, q), (j, _) = qcell(lines, a[1], "high", a[2]), qcell(lines, a[1], "low", a[2])
            qswap(lines, i, j, q)
        elif action == "sheet_qcopy":          # CELL; STATE; TAU; FROM; TO: one figure's text in the other's place
            (i, q), (j, _) = qcell(lines, a[3], a[1], a[2]), qcell(lines, a[4], a[1], a[2])
            c = sheet_cells(lines[j])
            c[q] = sheet_cells(lines[i])[q]
            lines[j] = "| " + " | ".join(c) + " |"
        elif action == "sheet_qtext":          # CELL; FIGURE; STATE; TAU; TEXT
            i, q = qcell(lines, a[1], a[2], a[3])
            c = sheet_cells(lines[i])
            c[q] = a[4]
            lines[i] = "| " + " | ".join(c) + " |"
        elif action == "sheet_qdelete":        # CELL; FIGURE; STATE: the row gone
            i, _ = qcell(lines, a[1], a[2], None)
            del lines[i]
        else:
            sys.exit(f"damage: unknown action {action}")
        open(path, "w").write("\n".join(lines))
    elif action.startswith("speed"):
        path = os.path.join(out, "speed.tsv")
        lines = open(path).read().split("\n")
        head = next(l for l in lines if l.startswith("cell\t")).split("\t")
        rows = {l.split("\t")[0]: i for i, l in enumerate(lines) if "\t" in l and not l.startswith("cell\t")}
        r = lines[rows[a[0]]].split("\t")
        if action == "speed_scale":            # CELL; COLUMN; FACTOR
            k = head.index(a[1])
            r[k] = fmt_like(r[k], float(r[k]) * float(a[2]))
        elif action == "speed_text":           # CELL; COLUMN; TEXT
            r[head.index(a[1])] = a[2]
        elif action == "speed_swap_cols":      # CELL; COL1; COL2
            k1, k2 = head.index(a[1]), head.index(a[2])
            r[k1], r[k2] = r[k2], r[k1]
        elif action == "speed_swap_rows":      # CELL1; CELL2: the figures under the wrong name
            r2 = lines[rows[a[1]]].split("\t")
            r[1:], r2[1:] = r2[1:], r[1:]
            lines[rows[a[1]]] = "\t".join(r2)
        elif action == "speed_delete_row":     # CELL
            lines[rows[a[0]]] = None
        else:
            sys.exit(f"damage: unknown action {action}")
        if lines[rows[a[0]]] is not None:
            lines[rows[a[0]]] = "\t".join(r)
        open(path, "w").write("\n".join(l for l in lines if l is not None))
    elif action.startswith("qcsv"):
        path = os.path.join(out, "set", "qcrit_tt.csv")
        lines = open(path).read().split("\n")
        head = lines[0].split(",")
        # the damaged column: qcrit_fC, or the one named by an extra last argument (qprop_fC)
        n = {"qcsv_scale": 4, "qcsv_swap_state": 2, "qcsv_swap_tau": 4, "qcsv_column": 4, "qcsv_grid": 4,
             "qcsv_bound": 3, "qcsv_swap_cols": 5}.get(action)
        qi = head.index(a[n] if n is not None and len(a) > n else "qcrit_fC")

        def find(state, tau):
            return next(i for i, l in enumerate(lines) if l.startswith(f"{a[0]},tt,{state},{tau},"))
        if action == "qcsv_text":              # CELL; STATE; TAU; COLUMN; TEXT
            i = find(a[1], a[2])
            r = lines[i].split(",")
            r[head.index(a[3])] = a[4]
        elif action == "qcsv_scale":           # CELL; STATE; TAU; FACTOR
            i = find(a[1], a[2])
            r = lines[i].split(",")
            r[qi] = f"{float(r[qi]) * float(a[3]):g}"
        elif action in ("qcsv_swap_state", "qcsv_swap_tau"):   # CELL; TAU | CELL; STATE; TAU1; TAU2
            i, j = (find("high", a[1]), find("low", a[1])) if action == "qcsv_swap_state" else \
                (find(a[1], a[2]), find(a[1], a[3]))
            r, r2 = lines[i].split(","), lines[j].split(",")
            r[qi], r2[qi] = r2[qi], r[qi]
            lines[j] = ",".join(r2)
        elif action == "qcsv_column":          # CELL; STATE; TAU; COLUMN: another column in its place
            i = find(a[1], a[2])
            r = lines[i].split(",")
            r[qi] = r[head.index(a[3])]
        elif action == "qcsv_swap_cols":       # CELL; STATE; TAU; COL1; COL2: two figures swapped
            i = find(a[1], a[2])
            r = lines[i].split(",")
            k1, k2 = head.index(a[3]), head.index(a[4])
            r[k1], r[k2] = r[k2], r[k1]
        elif action == "qcsv_bound":           # CELL; STATE; TAU; COLUMN: left empty, i.e. "no upset
            i = find(a[1], a[2])               # up to the range's top"
            r = lines[i].split(",")
            r[qi] = ""
        elif action == "qcsv_grid":            # CELL; STATE; TAU; STEP: the grid edge above, not the bisection
            i = find(a[1], a[2])
            r = lines[i].split(",")
            r[qi] = f"{math.ceil(float(r[qi]) / float(a[3])) * float(a[3]):g}"
        else:
            sys.exit(f"damage: unknown action {action}")
        lines[i] = ",".join(r)
        open(path, "w").write("\n".join(lines))
    elif action == "copy_sheet":               # NEW; CELL: CELL's datasheet also as NEW, a cell the bench does not list
        shutil.copy(os.path.join(out, "datasheets", f"{a[1]}.md"), os.path.join(out, "datasheets", f"{a[0]}.md"))
    elif action != "none":
        sys.exit(f"damage: unknown action {action}")


QPROP_ROW = "Qcrit at the fourth output"


def qhead(lines):
    return sheet_cells(next(l for l in lines if l.startswith("| figure | node struck")))


def qcell(lines, figure, state, tau):
    """(line index, column) of FIGURE's row for STATE in the Qcrit table, column of rise TAU ps."""
    q = next(j for j, h in enumerate(qhead(lines)) if h == f"rise {tau} ps") if tau is not None else None
    for i, l in enumerate(lines):
        c = sheet_cells(l) if l.startswith("|") else []
        if len(c) > 1 and c[0] == figure and c[1].split()[0] == state:
            return i, q
    sys.exit(f"damage: no Qcrit row '{figure}' {state}")


def qswap(lines, i, j, q):
    ci, cj = sheet_cells(lines[i]), sheet_cells(lines[j])
    ci[q], cj[q] = cj[q], ci[q]
    lines[i], lines[j] = "| " + " | ".join(ci) + " |", "| " + " | ".join(cj) + " |"



# ---------- cases at the limit and the case runner ----------
LIMITS = os.path.join(ROOT, "tests", "cases", "figures", "limits.tsv")
RUNNER = "figures"                      # build/gates/results/figures.tsv
F = 0.05                                # e = F x the allowance (tests/gates/README.md: at most a tenth)


def copy_reports(reports, out):
    os.makedirs(os.path.join(out, "set"), exist_ok=True)
    shutil.copy(os.path.join(reports, "speed.tsv"), out)
    shutil.copytree(os.path.join(reports, "datasheets"), os.path.join(out, "datasheets"), dirs_exist_ok=True)
    shutil.copy(os.path.join(reports, "set", "qcrit_tt.csv"), os.path.join(out, "set"))


def measured(meas):
    """The CI run's own measurements: (cell, corner, who, figure) -> value, and
    (cell, state, tau, figure) -> text for Qcrit (a number or '>TOP')."""
    m, q = {}, {}
    for f in sorted(os.listdir(meas)):
        if f.endswith("_qcrit.tsv"):
            for r in figures.read_tsv(os.path.join(meas, f)):
                for fig in ("qcrit_fC", "qprop_fC"):
                    q[(r["cell"], r["state"], r["tau_ps"], fig)] = r[fig]
        elif f.endswith(("_tt.tsv", "_ss.tsv")):
            for r in figures.read_tsv(os.path.join(meas, f)):
                m[(r["cell"], r["corner"], r["who"], r["figure"])] = float(r["value"])
    return m, q


def placed(got, lim, sign, k):
    """got + sign x A x k printed with d decimals, A = lim + half a unit of the d-th decimal (the
    allowance of compare for that text); d such that the half unit is at most F x lim / 1000.
    Returns the text and its distance from got in units of A (checked to sit within F / 10 of k)."""
    d = max(0, math.ceil(-math.log10(lim * F / 500)))
    a = lim + 0.5 * 10 ** -d
    text = f"{got + sign * a * k:.{d}f}"
    r = abs(float(text) - got) / a
    if abs(r - k) > F / 10:
        sys.exit(f"damage: {got} +- {a} x {k} printed as {text} sits at {r:.4f} x A")
    return text, r


def limit_cases(meas):
    """Every case of tests/cases/figures/limits.tsv: dicts of gate, case, side, kind, expect,
    edits [(action, args)], qmeas (CELL, STATE, TAU, TEXT: the measured propagated Qcrit replaced
    in a copy of the measurements, or None) and what (how it is placed)."""
    tol = {figures.tol_gate(r["figure"]): r for r in figures.read_tsv(os.path.join(VERIFY, "figures_tol.tsv"))}
    qcfg = {r["key"]: r["value"] for r in figures.read_tsv(os.path.join(VERIFY, "figures_qcrit.tsv"))}
    m, q = (measured(meas) if meas else ({}, {}))
    out = []

    def add(g, kind, case, side, expect, edits, what, qmeas=None):
        """what: how the case is placed, then ' | ' and what it came to with the measured values"""
        out.append({"gate": g, "case": case, "side": side, "kind": kind, "expect": expect,
                    "edits": edits, "qmeas": qmeas, "what": what})

    for r in figures.read_tsv(LIMITS):
        g, kind, place = r["gate"], r["kind"], r["place"]
        a = [x.strip() for x in r["args"].split(";")]
        short = g[len("figures_"):]
        if g in tol and place in ("sheet", "speed", "qcsv", "qsheet", "pair"):
            key = tol[g]["figure"]
            fig = key.split(":")[0]
            if not meas:
                got = 0.0
            elif place == "sheet":          # CELL; ROW; 'CORNER WHO'
                cn, who = a[2].split()
                got = (m[(a[0], cn, "cell", fig)] / m[(a[0], cn, "kit", fig)] if who == "ratio"
                       else m[(a[0], cn, who, fig)])
            elif place == "speed":          # CELL; COLUMN
                if a[1] == "balance":
                    ri, fa = m[(a[0], "tt", "cell", "tpd_rise_ps")], m[(a[0], "tt", "cell", "tpd_fall_ps")]
                    got = abs(ri - fa) / ((ri + fa) / 2)
                else:
                    cn, f2 = figures.SPEED_COLS[a[1]]
                    got = m[(a[0], cn, "cell", f2)] / m[(a[0], cn, "kit", f2)]
            elif place == "qcsv":           # CELL; STATE; TAU; COLUMN
                got = float(q[(a[0], a[1], a[2], a[3])])
            elif place == "qsheet":         # CELL; ROW; STATE; TAU
                got = float(q[(a[0], a[2], a[3], fig)])
            else:                           # pair: CELL; ROW; 'CORNER WHO'; 0 (HI) or 1 (LO)
                cn, who = a[2].split()
                rk = a[1].split("=")[1].split()[0]
                got = m[(a[0], cn, who, ("hi_" if a[3] == "0" else "lo_") + rk + "k")]
            lim = float(tol[g]["rel_tol"]) * abs(got) + float(tol[g]["abs_tol"] or 0)
            for side, sign in (("upper", 1), ("lower", -1)):
                for expect, k in (("fail", 1 + F), ("pass", 1 - F)):
                    text, at = placed(got, lim, sign, k) if meas else ("0", k)
                    edit = ({"sheet": "sheet_text", "speed": "speed_text", "qcsv": "qcsv_text",
                             "qsheet": "sheet_qtext", "pair": "sheet_pair_text"}[place], a + [text])
                    # a pair's second item (LO) is a row of its own: its case names say lo
                    lo = "_lo" if place == "pair" and a[3] == "1" else ""
                    add(g, kind, f"{short}{lo}_{side}_{'past' if expect == 'fail' else 'inside'}", side, expect, [edit],
                        f"{'; '.join(a)}: measured {'+' if sign > 0 else '-'} A x {k:g}, A = {key} allowance"
                        f" (figures_tol.tsv, with the printed digits' half unit) | written {text} ({at:.4f} A)")
        elif place == "rmin":               # equality: CELL; ROW; 'CORNER WHO'
            cn, who = a[2].split()
            rv = int(m[(a[0], cn, who, "rmin_kohm")]) if meas else 0
            for side, text, expect in (("upper", f"{rv + 1} k", "fail"), ("lower", f"{rv - 1} k", "fail"),
                                       ("upper", f"{rv} k", "pass"), ("lower", f"{rv}.0 k", "pass")):
                add(g, kind, f"{short}_{side}_{'past' if expect == 'fail' else 'inside'}", side, expect,
                    [("sheet_text", a + [text])], f"{'; '.join(a)}: the measured R "
                    + {"upper past": "+ 1", "lower past": "- 1", "upper inside": "as it is",
                       "lower inside": "with one more decimal"}[f"{side} {'past' if expect == 'fail' else 'inside'}"]
                    + f" | {text} against the measured {rv} k")
        elif place == "leakbound":          # CELL; ROW; 'CORNER WHO': "< B"
            cn, who = a[2].split()
            lk = abs(m[(a[0], cn, who, "leak_na")]) if meas else 1.0
            top = float(tol["figures_tie_leak_bound_na"]["abs_tol"])
            for side, b, expect, why in (("lower", lk * (1 - 1e-3), "fail", "0.1 % under the measured leakage"),
                                         ("lower", lk * (1 + 1e-3), "pass", "0.1 % over the measured leakage"),
                                         ("upper", top * (1 + 1e-3), "fail", "0.1 % over ngspice's resolution"),
                                         ("upper", top, "pass", "ngspice's resolution")):
                add(g, kind, f"{short}_{side}_{'past' if expect == 'fail' else 'inside'}", side, expect,
                    [("sheet_text", a + [f"< {b:.7g}"])], f"{'; '.join(a)}: '< B', B {why} | '< {b:.7g}'")
        elif place.startswith("qbound"):    # CELL; STATE; TAU: the propagated Qcrit, csv and sheet
            cell, state, tau = a
            key = "qprop_fC"
            rel, ab = float(tol["figures_" + key]["rel_tol"]), float(tol["figures_" + key]["abs_tol"] or 0)
            top = float(qcfg["qprop_max_fC_per_drive"]) * figures.kind_drive(cell)[1]
            row = QPROP_ROW
            def both(text, bound):
                """the csv and the sheet say the same: a number, or a bound (empty csv figure, its top column)"""
                if bound:
                    return [("qcsv_text", [cell, state, tau, "qprop_fC", ""]),
                            ("qcsv_text", [cell, state, tau, "qprop_max_fC", text]),
                            ("sheet_qtext", [cell, row, state, tau, "> " + text])]
                return [("qcsv_text", [cell, state, tau, "qprop_fC", text]),
                        ("sheet_qtext", [cell, row, state, tau, text])]
            if place == "qbound_committed":   # committed "> B", measured a number: B <= got + A
                got = float(q[(cell, state, tau, key)]) if meas else 1.0
                for expect, k in (("fail", 1 + F), ("pass", 1 - F)):
                    text, at = placed(got, rel * got + ab, 1, k) if meas else ("0", k)
                    add(g, kind, f"{short}_upper_{'past' if expect == 'fail' else 'inside'}", "upper", expect,
                        both(text, True), f"{cell} {state} {tau} ps: committed '> B' (csv and sheet), B = measured"
                        f" qprop_fC + A x {k:g}, A = its allowance | written {text} ({at:.4f} A)")
            elif place == "qbound_measured":  # measured "> TOP", committed a number: TOP - A <= N <= TOP
                qm = (cell, state, tau, f">{top:g}")
                for expect, k in (("fail", 1 + F), ("pass", 1 - F)):
                    text, at = placed(top, rel * top + ab, -1, k)
                    add(g, kind, f"{short}_lower_{'past' if expect == 'fail' else 'inside'}", "lower", expect,
                        both(text, False), f"{cell} {state} {tau} ps, measured qprop_fC '>TOP' (TOP = {top:g}):"
                        f" committed TOP - A x {k:g} (csv and sheet), A = qprop_fC allowance | written {text} ({at:.4f} A)", qm)
                for expect, text in (("fail", f"{top * (1 + 1e-4):.4f}"), ("pass", f"{top:g}")):
                    add(g, kind, f"{short}_upper_{'past' if expect == 'fail' else 'inside'}", "upper", expect,
                        both(text, False), f"{cell} {state} {tau} ps, measured qprop_fC '>TOP' (TOP = {top:g}):"
                        f" committed {'TOP x 1.0001' if expect == 'fail' else 'TOP'} (csv and sheet) | {text}", qm)
            else:                             # both bounds: committed "> B" passes up to B = TOP
                qm = (cell, state, tau, f">{top:g}")
                for expect, text in (("fail", f"{top * (1 + 1e-4):.4f}"), ("pass", f"{top:g}")):
                    add(g, kind, f"{short}_upper_{'past' if expect == 'fail' else 'inside'}", "upper", expect,
                        both(text, True), f"{cell} {state} {tau} ps, measured qprop_fC '>TOP' (TOP = {top:g}):"
                        f" committed '> {'TOP x 1.0001' if expect == 'fail' else 'TOP'}' (csv and sheet) | {text}", qm)
        else:
            sys.exit(f"damage: {LIMITS}: unknown place {place} for {g}")
    return out


def kinds():
    """gate -> kind, from limits.tsv (figures_complete: a count)."""
    k = {r["gate"]: r["kind"] for r in figures.read_tsv(LIMITS)}
    k[figures.COMPLETE] = "count"
    return k


def all_cases(meas):
    """The damage cases of figures_damage.tsv, then the cases at the limit."""
    kd = kinds()
    out = [{"gate": g, "case": c, "side": side, "kind": kd[g], "expect": "fail", "edits": [(act, a)],
            "qmeas": None, "what": f"figures_damage.tsv: {act} {'; '.join(a)}", "cell": a[0]}
           for c, act, a, g, side in cases()]
    return out + limit_cases(meas)


def compare_run(meas, reports):
    """The gate as CI applies it: figures.py compare; returns (exit status, [(gate, line)])."""
    p = subprocess.run([sys.executable, os.path.join(VERIFY, "figures.py"), "compare", "--meas", meas,
                        "--reports", reports], capture_output=True, text=True)
    fails = [(line[5:].split(":", 1)[0], line[5:]) for line in p.stdout.splitlines() if line.startswith("FAIL ")]
    return p.returncode, fails, p.stdout + p.stderr


def same_tree(a, b):
    """the two copies hold the same files with the same bytes"""
    def files(d):
        return sorted(os.path.relpath(os.path.join(r, f), d) for r, _, fs in os.walk(d) for f in fs)
    return files(a) == files(b) and all(filecmp.cmp(os.path.join(a, f), os.path.join(b, f), shallow=False)
                                        for f in files(a))


def meas_bound(meas, out, cell, state, tau, val):
    """A copy of the measurements in OUT with CELL's propagated Qcrit at STATE, TAU replaced by VAL
    ('>TOP': this bench's top did not flip the fourth output). False when there is no such row."""
    os.makedirs(out)
    for f in os.listdir(meas):
        if f.endswith(".tsv"):
            shutil.copy(os.path.join(meas, f), out)
    p = os.path.join(out, f"{cell}_qcrit.tsv")
    lines = open(p).read().split("\n")
    head = lines[0].split("\t")
    hit = 0
    for j, line in enumerate(lines[1:], 1):
        w = line.split("\t")
        if len(w) == len(head) and w[head.index("state")] == state and w[head.index("tau_ps")] == tau:
            w[head.index("qprop_fC")] = val
            lines[j], hit = "\t".join(w), hit + 1
    open(p, "w").write("\n".join(lines))
    return hit == 1


def side_of(line):
    """'upper' when a FAIL line's committed number lies above the measured one, 'lower' below, None
    when the line has no such pair (a missing row)."""
    x = re.search(r"committed [<>]?\s*([-+0-9.eE]+).*?measured ([-+0-9.eE]+)", line)
    if not x:
        return None
    return "upper" if float(x.group(1)) > float(x.group(2)) else "lower"


def run(meas, jobs):
    """Every case through compare; one line per case, recorded with tests/gates/record.py.
    NOGATE: the runner fails when a case decides other than expected, or is not made as described."""
    sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
    import record
    record.start(RUNNER)
    tmp = tempfile.mkdtemp(prefix="figures_cases.")
    try:
        clean = os.path.join(tmp, "none")
        copy_reports(os.path.join(ROOT, "reports"), clean)
        rc, fl, text = compare_run(meas, clean)
        ok = record.case(RUNNER, figures.COMPLETE, "undamaged", "pass", "fail" if rc else "pass")
        if not ok:
            # every damaged copy would then fail for the wrong reason: nothing below would mean anything
            print("FAIL undamaged copy does not pass:\n" + text)
            return 1
        print(f"PASS undamaged: {text.strip().splitlines()[-1]}")
        todo = all_cases(meas)

        def one(i):
            c = todo[i]
            d = os.path.join(tmp, f"c{i}")
            copy_reports(clean, d)
            for act, a in c["edits"]:
                apply(act, a, d, meas)
            if c["expect"] == "fail" and same_tree(clean, d):
                return c, None, [], "the copy is not damaged"
            m = meas
            if c["qmeas"]:                  # the measured propagated Qcrit as a bound, in a copy
                m = os.path.join(tmp, f"m{i}")
                if not meas_bound(meas, m, *c["qmeas"]):
                    return c, None, [], f"no measured row {' '.join(c['qmeas'][:3])}"
            rc, fl, _ = compare_run(m, d)
            shutil.rmtree(d)
            return c, rc, fl, None

        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            results = list(ex.map(one, range(len(todo))))
        bad = 0
        for c, rc, fl, err in results:
            got = "fail" if any(g == c["gate"] for g, _ in fl) else "pass"
            if err is None and rc and not fl:
                err = f"compare exits {rc} with no FAIL line"
            # a case at the limit moves one figure: compare must fail on its gate alone, or not at all
            if err is None and "cell" not in c and any(g != c["gate"] for g, _ in fl):
                err = "compare fails on another gate"
            if err is None and "cell" in c and got == "fail":
                mine = [line for g, line in fl if g == c["gate"] and
                        re.search(rf"(?<![A-Za-z0-9_]){re.escape(c['cell'])}(?![A-Za-z0-9_])", line)]
                sides = {side_of(line) for line in mine} - {None}
                if not mine:
                    err = f"fails, but not on {c['cell']}"
                elif sides and c["side"] not in sides:
                    err = f"fails {'/'.join(sorted(sides))} of the measured value, not {c['side']}"
            ok = record.case(RUNNER, c["gate"], c["case"], c["expect"], got) and err is None
            first = next((line for g, line in fl if g == c["gate"]), fl[0][1] if fl else "")
            print(f"{'PASS' if ok else 'FAIL'} {c['gate']} {c['case']}: expected {c['expect']}, decided {got}"
                  f"{' (' + err + ')' if err else ''}; {c['what']}" + (f" | {first[:160]}" if first else ""))
            bad += not ok
        print(f"{len(results) + 1 - bad} passed, {bad} failed")
        return 1 if bad else 0
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def table():
    """The rows of tests/gates/cases.tsv (gate case side kind expect runner what)."""
    print("\t".join(["gate", "case", "side", "kind", "expect", "runner", "what"]))
    print("\t".join([figures.COMPLETE, "undamaged", "upper", "count", "pass", RUNNER,
                     "the committed reports, copied unchanged: no figure missing"]))
    for c in all_cases(None):
        print("\t".join([c["gate"], c["case"], c["side"], c["kind"], c["expect"], RUNNER,
                         c["what"].split(" | ")[0]]))


def main():
    if sys.argv[1:2] == ["run"]:             # run [MEAS]: every case (tests/verify_figures_test.sh)
        meas = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", "verify", "figures")
        sys.exit(run(meas, int(os.environ.get("FIGURES_J", "1"))))
    if sys.argv[1:2] == ["table"]:           # its rows of tests/gates/cases.tsv
        table()
        return
    if sys.argv[1:2] == ["list"]:            # case and the cell it damages
        print("\n".join(f"{c} {args[0]}" for c, _, args, _, _ in cases()))
        return
    case, reports, out = sys.argv[2:5]
    meas = sys.argv[5] if len(sys.argv) > 5 else None
    os.makedirs(os.path.join(out, "set"), exist_ok=True)
    shutil.copy(os.path.join(reports, "speed.tsv"), out)
    shutil.copytree(os.path.join(reports, "datasheets"), os.path.join(out, "datasheets"), dirs_exist_ok=True)
    shutil.copy(os.path.join(reports, "set", "qcrit_tt.csv"), os.path.join(out, "set"))
    if case == "none":
        return
    found = [c for c in cases() if c[0] == case]
    if not found:
        sys.exit(f"damage: unknown case {case}")
    apply(found[0][1], found[0][2], out, meas)


if __name__ == "__main__":
    main()
