#!/usr/bin/env python3
"""Damaged copies of the committed reports for tests/verify_figures_test.sh (issue 23).

  figures_damage.py list                          the cases of figures_damage.tsv and the cell each damages
  figures_damage.py make CASE REPORTS OUT [MEAS]  copy REPORTS' speed.tsv, datasheets/ and set/qcrit_tt.csv
                                                  into OUT, then apply CASE ('none': the undamaged copy)

Each case is one damage a writer bug could make (a figure doubled, rise and fall swapped, a corner
or column swapped, min or max for a mean, Qcrit or the propagated Qcrit halved, of the other state
or in each other's place, a bound "> top" for a number ...); the test requires `figures.py compare`
to fail on every one and to pass on the undamaged copy. Numbers keep the committed number of
decimals, as a buggy writer would print them.
"""
import math
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import figures  # noqa: E402  (read_tsv only: the data-file reader)


def cases():
    out = []
    for line in open(os.path.join(HERE, "figures_damage.tsv")):
        if line.startswith("#") or not line.strip():
            continue
        w = line.rstrip("\n").split("\t")
        if w[0] != "case":
            out.append((w[0], w[1], [a.strip() for a in w[2].split(";")]))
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
        if action == "qcsv_scale":             # CELL; STATE; TAU; FACTOR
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


def main():
    if sys.argv[1:2] == ["list"]:            # case and the cell it damages
        print("\n".join(f"{c} {args[0]}" for c, _, args in cases()))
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
    _, action, args = found[0]
    apply(action, args, out, meas)


if __name__ == "__main__":
    main()
