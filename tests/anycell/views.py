#!/usr/bin/env python3
"""Every view of one cell made by `make lib CELLS=NAME` (flow/cells.mk), and the gates at their limits.

  views.py OUT NAME [--runner anycell] [--work DIR]

Checks the views of the logic cell NAME (an inverter or buffer) in OUT, each against a source it was
not written from, then puts damaged copies (made here, in WORK) through the very same checks and
through flow/lib/check_verilog.py, the flow's own Verilog check, and records each case with
tests/gates/record.py (runner RUNNER). One line per check and per case; exit 1 when a view fails
or a case is decided otherwise than it expects.
  anycell_lef_macro     OUT/lib/mazebufgen.lef: MACRO NAME, SIZE = the .sym's sites x site_w BY cell_h
                        (tech/sky130A/template.tsv), to the LEF's 0.005 um grid
  anycell_liberty_cell  each OUT/lib/mazebufgen__CORNER.lib (tech/sky130A/corners.tsv): cell NAME once,
                        its pins and directions those of the .sym, each output's function the .sym's,
                        a timing group from every input of its function, each table of it
                        (delays, transitions, power) full: index_1 x index_2 finite values
  anycell_datasheet     OUT/datasheets/NAME.md: every figure row of verify/figures_tol.tsv once, with
                        numbers for cell, kit and ratio at each bench corner; its reference the kit cell
                        of the nearest drive the kit has (tech/sky130A/kit_sites.tsv, the larger on a
                        tie; kind pattern of timing/kitref.tsv)
  anycell_speed_row     OUT/speed.tsv: one row of NAME, every column after kind a finite number; its
                        delay ratios (tt, ss) those of the datasheet's delay row, within half a unit of
                        the datasheet's last digit plus half of speed.tsv's (0.005 + 0.000005)
  anycell_qcrit         OUT/set/qcrit_tt.csv: one row of NAME per state and rise constant of the strike
                        run (OUT/set/NAME_tt_qcrit.csv), Qcrit and propagated Qcrit equal to the run's
                        bisection values (empty: no upset in range), at least one Qcrit found; the
                        datasheet's strike table the same to its 0.1 fC ("> max" when empty)
"""
import csv
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "verify"))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import libread  # noqa: E402  (the verification bench's own Liberty reader)
import record   # noqa: E402


class Fail(Exception):
    pass


def tsv(path):
    """rows (dicts) of a tab-separated file with a header; '#' lines are comments"""
    rows, head = [], None
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        cols = line.rstrip("\n").split("\t")
        if head is None:
            head = cols
        else:
            rows.append(dict(zip(head, cols)))
    return rows


def template():
    v = {}
    for line in open(os.path.join(ROOT, "tech/sky130A/template.tsv")):
        t = line.split()
        if len(t) >= 2 and not t[0].startswith("#"):
            v[t[0]] = t[1]
    return float(v["site_w"]), float(v["cell_h"])


def sym(path):
    """kind, drive, sites, [(pin, direction)], {output: expression} of a .sym"""
    s = {"pins": [], "func": {}}
    for line in open(path):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if t[0] == "cell":
            kv = dict(zip(t[2::2], t[3::2]))
            s["kind"], s["drive"] = kv["kind"], int(kv["drive"])
        elif t[0] == "sites":
            s["sites"] = int(t[1])
        elif t[0] == "pin":
            s["pins"].append((t[1], t[2]))
        elif t[0] == "function":
            s["func"][t[1]] = "".join(t[3:])
    return s


def corners(bench=False):
    rows = tsv(os.path.join(ROOT, "tech/sky130A/corners.tsv"))
    return [r["liberty" if not bench else "corner"] for r in rows if not bench or r["bench"] == "1"]


def number(text):
    try:
        v = float(text)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


# ---------- the checks (each raises Fail naming the first problem) ----------
def check_lef(lef, name, sy):
    site_w, cell_h = template()
    m = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\n", open(lef).read(), re.S | re.M)
    # GATE: anycell_lef_macro (the macro of the cell, the .sym's width and the cell height, to 0.005 um)
    if not m:
        raise Fail(f"{lef}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1), re.M)
    if not size:
        raise Fail(f"{lef}: MACRO {name} has no SIZE")
    w, h = float(size.group(1)), float(size.group(2))
    want = sy["sites"] * site_w
    if abs(w - want) > 0.0025 or abs(h - cell_h) > 0.0025:
        raise Fail(f"{lef}: MACRO {name} SIZE {w:.3f} BY {h:.3f}, the .sym says {sy['sites']} sites: {want:.3f} BY {cell_h:.3f}")
    return f"MACRO {name} SIZE {w:.3f} BY {h:.3f} ({sy['sites']} sites)"


def norm(expr):
    return re.sub(r"[\s()]", "", expr)


def check_liberty(lib, name, sy):
    top = libread.read(lib)
    cells = [c for c in top.all("cell") if c.name == name]
    # GATE: anycell_liberty_cell (the cell once, the .sym's pins and functions, every table full)
    if len(cells) != 1:
        raise Fail(f"{lib}: {len(cells)} cells {name}")
    cell = cells[0]
    pins = [(p.name, p.attrs.get("direction", "")) for p in cell.all("pin")]
    if sorted(pins) != sorted(sy["pins"]):
        raise Fail(f"{lib}: {name} pins {sorted(pins)}, the .sym's {sorted(sy['pins'])}")
    ntab = 0
    for out, expr in sy["func"].items():
        pin = cell.one("pin", out)
        if norm(pin.attrs.get("function", "")) != norm(expr):
            raise Fail(f"{lib}: {name}.{out} function {pin.attrs.get('function')}, the .sym's {expr}")
        want = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))
        related = sorted(t.attrs.get("related_pin", "") for t in pin.all("timing"))
        if related != want:
            raise Fail(f"{lib}: {name}.{out} timing from {related}, its function reads {want}")
        groups = pin.all("timing") + pin.all("internal_power")
        for g in groups:
            for t in g.kids:
                if t.kind not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                  "rise_power", "fall_power"):
                    continue
                i1, i2, rows = libread.table(t)
                vals = [v for r in rows for v in r]
                if not vals or len(rows) != len(i1) or any(len(r) != len(i2) for r in rows) or not all(map(math.isfinite, vals)):
                    raise Fail(f"{lib}: {name}.{out} {t.kind} holds {len(vals)} values in {len(rows)} rows "
                               f"for {len(i1)} x {len(i2)} indices")
                ntab += 1
        kinds = {t.kind for g in groups for t in g.kids}
        missing = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"} - kinds
        if missing:
            raise Fail(f"{lib}: {name}.{out} has no {', '.join(sorted(missing))}")
    return f"{os.path.basename(lib)}: {name}, pins {' '.join(p for p, _ in pins)}, {ntab} full tables"


def sheet_rows(path):
    """the figure table (the first table) of a datasheet: [(label, {column: text})], in order"""
    out, head = [], None
    for line in open(path):
        if not line.startswith("|"):
            if head is not None and out:
                break
            continue
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if head is None:
            head = cells
        elif not set(cells[0]) <= set("-"):
            out.append((cells[0], dict(zip(head, cells))))
    return out


def nearest_kit(kind, drive):
    pat = next(r["kitcell"] for r in tsv(os.path.join(ROOT, "timing/kitref.tsv")) if r["kind"] == kind)
    rx = re.compile(re.escape(pat).replace(re.escape("{D}"), "([0-9]+)") + "$")
    have = sorted(int(m.group(1)) for m in (rx.match(r["kitcell"]) for r in tsv(os.path.join(ROOT, "tech/sky130A/kit_sites.tsv"))) if m)
    best = min(abs(d - drive) for d in have)
    return pat.replace("{D}", str(max(d for d in have if abs(d - drive) == best)))


def check_sheet(path, name, sy):
    want_rows = [r["sheet_row"] for r in tsv(os.path.join(ROOT, "verify/figures_tol.tsv")) if r.get("sheet_row")]
    rows = sheet_rows(path)
    kit = nearest_kit(sy["kind"], sy["drive"])
    ref = re.search(r"Reference: `([^`]+)`", open(path).read())
    # GATE: anycell_datasheet (every figure row once with numbers, beside the kit cell of the nearest drive)
    if not ref or ref.group(1) != kit:
        raise Fail(f"{path}: reference {ref.group(1) if ref else 'none'}, the kit's nearest drive is {kit}")
    for label in want_rows:
        hits = [c for lab, c in rows if lab == label]
        if len(hits) != 1:
            raise Fail(f"{path}: {len(hits)} rows '{label}'")
        for k in corners(bench=True):
            for who in ("cell", "kit", "ratio"):
                if number(hits[0].get(f"{k} {who}", "")) is None:
                    raise Fail(f"{path}: '{label}' {k} {who} is '{hits[0].get(f'{k} {who}', '')}', not a number")
    return f"{name}.md: {len(want_rows)} figure rows at {', '.join(corners(bench=True))}, beside {kit}"


SPEED_TOL = 0.005 + 0.000005   # half a unit of the datasheet's 2 decimals and of speed.tsv's 5


def check_speed(path, sheet, name):
    rows = [r for r in tsv(path) if r.get("cell") == name]
    # GATE: anycell_speed_row (one row, every figure a number, the delay ratios those of the datasheet)
    if len(rows) != 1:
        raise Fail(f"{path}: {len(rows)} rows of {name}")
    r = rows[0]
    head = list(r)
    bad = [k for k in head[head.index("kind") + 1:] if number(r[k]) is None]
    if bad:
        raise Fail(f"{path}: {name} {bad[0]} is '{r[bad[0]]}', not a number")
    delay = dict(sheet_rows(sheet)).get("delay (mean of rise, fall)", {})
    for col, k in (("delay_ratio", "tt"), ("delay_ratio_ss", "ss")):
        s = number(delay.get(f"{k} ratio", ""))
        if s is None or abs(float(r[col]) - s) > SPEED_TOL:
            raise Fail(f"{path}: {name} {col} {r[col]}, the datasheet's {k} delay ratio {s} (tolerance {SPEED_TOL})")
    return f"speed.tsv: {name} delay ratio {r['delay_ratio']} (tt), {r['delay_ratio_ss']} (ss)"


def check_qcrit(path, run, sheet, name):
    mine = [r for r in csv.DictReader(open(path)) if r["cell"] == name]
    theirs = {(r["state"], float(r["tau_ps"])): r for r in csv.DictReader(open(run))}
    keys = [(r["state"], float(r["tau_ps"])) for r in mine]
    # GATE: anycell_qcrit (one row per state and rise constant of the run, its bisection values, in the datasheet)
    if sorted(keys) != sorted(theirs):
        raise Fail(f"{path}: {name} rows {sorted(keys)}, the run {run} has {sorted(theirs)}")
    for r in mine:
        t = theirs[(r["state"], float(r["tau_ps"]))]
        for a, b in (("qcrit_fC", "qcrit_bisect_fC"), ("qprop_fC", "qprop_bisect_fC")):
            if (number(r[a]), r[a] == "") != (number(t[b]), t[b] == ""):
                raise Fail(f"{path}: {name} {r['state']} {r['tau_ps']} ps {a} '{r[a]}', the run's {b} '{t[b]}'")
    if not any(number(r["qcrit_fC"]) for r in mine):
        raise Fail(f"{path}: {name}: no Qcrit found in the sweep's range")
    shown, head = {}, None   # the datasheet's strike table: (figure, state, tau) -> text
    for line in open(sheet):
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if line.startswith("| figure | node struck"):
            head = c
        elif head and line.startswith("| Qcrit"):
            for h, v in zip(head[2:], c[2:]):
                shown[(c[0], c[1].split()[0], float(h.split()[1]))] = v
    for r in mine:
        for a, top, label in (("qcrit_fC", "q_max_fC", "Qcrit"), ("qprop_fC", "qprop_max_fC", "Qcrit at the fourth output")):
            want = "%.1f" % float(r[a]) if r[a] else "> %s" % r[top]
            got = shown.get((label, r["state"], float(r["tau_ps"])))
            if got is None or got.split(" (")[0] != want:
                raise Fail(f"{sheet}: '{label}' {r['state']} {r['tau_ps']} ps shows '{got}', qcrit_tt.csv {want}")
    return f"qcrit_tt.csv: {name}, {len(mine)} rows, Qcrit " + ", ".join(
        f"{r['state']} {r['tau_ps']} ps {r['qcrit_fC'] or '> ' + r['q_max_fC']}" for r in mine)


# ---------- cases: damaged copies through the same checks ----------
def edit(src, dst, fn):
    text = open(src).read()
    new = fn(text)
    if new == text:
        raise RuntimeError(f"case: the edit changed nothing in {src}")
    with open(dst, "w") as f:
        f.write(new)
    return dst


def sub1(pat, repl, flags=0):
    """an edit: the first match of pat replaced (repl: a function of the match)"""
    return lambda t: re.sub(pat, repl, t, count=1, flags=flags)


def last_digit(text, d):
    """a decimal number with d added to its last printed digit"""
    dec = len(text.split(".")[1]) if "." in text else 0
    return f"{float(text) + d * 10 ** -dec:.{dec}f}"


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out, name = argv[0], argv[1]
    opt = dict(zip(argv[2::2], argv[3::2]))
    runner = opt.get("--runner", "anycell")
    work = opt.get("--work", os.path.join(out, "cases"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    sy = sym(os.path.join(out, "cells", f"{name}.sym"))
    if sy["kind"] == "tie":
        print(f"views.py: {name} is a tie; these checks are of logic cells", file=sys.stderr)
        return 2
    lef = os.path.join(out, "lib", "mazebufgen.lef")
    libs = [os.path.join(out, "lib", f"mazebufgen__{k}.lib") for k in corners()]
    sheet = os.path.join(out, "datasheets", f"{name}.md")
    speed = os.path.join(out, "speed.tsv")
    qcsv = os.path.join(out, "set", "qcrit_tt.csv")
    run = os.path.join(out, "set", f"{name}_tt_qcrit.csv")
    vlog, spec = os.path.join(out, "lib", "mazebufgen.v"), os.path.join(out, "specify.tsv")
    checks = {
        "anycell_lef_macro": lambda p=lef: check_lef(p, name, sy),
        "anycell_datasheet": lambda p=sheet: check_sheet(p, name, sy),
        "anycell_speed_row": lambda p=speed, s=sheet: check_speed(p, s, name),
        "anycell_qcrit": lambda p=qcsv, r=run, s=sheet: check_qcrit(p, r, s, name),
    }
    for i, lib in enumerate(libs):
        checks[f"anycell_liberty_cell {corners()[i]}"] = lambda p=lib: check_liberty(p, name, sy)
    bad = 0
    for gate, fn in checks.items():
        try:
            print(f"VIEW {gate}: PASS {fn()}")
        except (Fail, OSError, ValueError, KeyError, StopIteration) as e:
            bad += 1
            print(f"VIEW {gate}: FAIL {e}")

    record.start(runner)

    def case(gate, cname, expect, fn, path=None):
        nonlocal bad
        try:
            fn(path) if path else fn()
            got, why = "pass", ""
        except Fail as e:
            got, why = "fail", str(e)
        except (OSError, ValueError, KeyError, StopIteration) as e:
            got, why = "fail", f"unreadable: {e}"
        ok = record.case(runner, gate, cname, expect, got)
        bad += not ok
        print(f"CASE {gate} {cname}: {got} (expected {expect}){'' if ok else '  <- WRONG'}{' - ' + why if why else ''}")

    w = lambda f: os.path.join(work, f)  # noqa: E731
    macro = rf"(^MACRO {re.escape(name)}\n(?:.*\n)*?\s*SIZE )(\S+)"
    grow = lambda d: sub1(macro, lambda m: m.group(1) + f"{float(m.group(2)) + d:.3f}", re.M)  # noqa: E731
    cl = checks["anycell_lef_macro"]
    case("anycell_lef_macro", "as_made", "pass", cl)
    case("anycell_lef_macro", "as_made_lower", "pass", cl)
    case("anycell_lef_macro", "width_plus_0.005", "fail", cl, edit(lef, w("wide.lef"), grow(0.005)))
    case("anycell_lef_macro", "width_minus_0.005", "fail", cl, edit(lef, w("narrow.lef"), grow(-0.005)))
    case("anycell_lef_macro", "macro_renamed", "fail", cl,
         edit(lef, w("renamed.lef"), lambda t: re.sub(rf"\b{re.escape(name)}\b", name + "x", t)))

    ck = lambda p: check_liberty(p, name, sy)  # noqa: E731
    cell_at = rf'(cell \("{re.escape(name)}"\) \{{(?:.*\n)*?)'
    out_pin = [p for p, d in sy["pins"] if d == "output"][0]
    # the same cases on the file of each corner (tt: the names without a suffix); the check reads one
    # corner's file at a time, so each damaged copy is one corner failing while the others, as made,
    # pass (their as_made cases)
    for k, lib in zip(corners(), libs):
        sfx = "" if k.split("_")[0] == "tt" else "_" + k.split("_")[0]
        case("anycell_liberty_cell", "as_made" + sfx, "pass", ck, lib)
        case("anycell_liberty_cell", "as_made_lower" + sfx, "pass", ck, lib)
        case("anycell_liberty_cell", "function_changed" + sfx, "fail", ck,
             edit(lib, w(f"func{sfx}.lib"), sub1(cell_at + r'(\s*function : ")([^"]*)"',
                                                 lambda m: m.group(1) + m.group(2) + "!(" + m.group(3) + ')"')))
        case("anycell_liberty_cell", "cell_renamed" + sfx, "fail", ck,
             edit(lib, w(f"renamed{sfx}.lib"), sub1(rf'cell \("{re.escape(name)}"\)', f'cell ("{name}x")')))
        case("anycell_liberty_cell", "pin_direction_changed" + sfx, "fail", ck,
             edit(lib, w(f"dir{sfx}.lib"), sub1(cell_at + r'(\s*pin \("' + out_pin + r'"\) \{\s*direction : ")output', lambda m: m.group(1) + m.group(2) + "inout")))
        case("anycell_liberty_cell", "one_value_more" + sfx, "fail", ck,
             edit(lib, w(f"more{sfx}.lib"), sub1(cell_at + r'(\s*cell_rise \([^)]*\) \{(?:.*\n)*?\s*values\(")', lambda m: m.group(1) + m.group(2) + "0.1, ")))
        case("anycell_liberty_cell", "one_value_fewer" + sfx, "fail", ck,
             edit(lib, w(f"fewer{sfx}.lib"), sub1(cell_at + r'(\s*cell_fall \([^)]*\) \{(?:.*\n)*?\s*values\(")[^,"]*, ', lambda m: m.group(1) + m.group(2))))

    cs = lambda p: check_sheet(p, name, sy)  # noqa: E731
    kit = nearest_kit(sy["kind"], sy["drive"])
    kd = int(kit.rsplit("_", 1)[1])
    have = sorted(int(r["kitcell"].rsplit("_", 1)[1]) for r in tsv(os.path.join(ROOT, "tech/sky130A/kit_sites.tsv"))
                  if r["kitcell"].startswith(kit.rsplit("_", 1)[0] + "_"))
    case("anycell_datasheet", "as_made", "pass", cs, sheet)
    case("anycell_datasheet", "as_made_lower", "pass", cs, sheet)
    for cname, other in (("kit_next_drive_up", [d for d in have if d > kd][:1]), ("kit_next_drive_down", [d for d in have if d < kd][-1:])):
        if not other:
            raise SystemExit(f"views.py: the kit has no drive beside {kit} for case {cname}")
        case("anycell_datasheet", cname, "fail", cs, edit(sheet, w(cname + ".md"), sub1(
            rf"Reference: `{re.escape(kit)}`", f"Reference: `{kit.rsplit('_', 1)[0]}_{other[0]}`")))
    case("anycell_datasheet", "figure_row_removed", "fail", cs,
         edit(sheet, w("norow.md"), sub1(r"^\| tpd, output rising \|.*\n", "", re.M)))
    case("anycell_datasheet", "figure_row_twice", "fail", cs,
         edit(sheet, w("tworows.md"), sub1(r"^(\| tpd, output rising \|.*\n)", lambda m: m.group(1) * 2, re.M)))
    case("anycell_datasheet", "figure_not_a_number", "fail", cs,
         edit(sheet, w("nan.md"), sub1(r"^(\| tpd, output falling \| ps \| )[^|]*", lambda m: m.group(1) + "- ", re.M)))

    sp = lambda p: check_speed(p, sheet, name)  # noqa: E731
    case("anycell_speed_row", "as_made", "pass", sp, speed)
    case("anycell_speed_row", "as_made_lower", "pass", sp, speed)
    row = rf"^({re.escape(name)}\t.*\n)"
    case("anycell_speed_row", "row_removed", "fail", sp, edit(speed, w("norow.tsv"), sub1(row, "", re.M)))
    case("anycell_speed_row", "row_twice", "fail", sp, edit(speed, w("tworows.tsv"), sub1(row, lambda m: m.group(1) * 2, re.M)))
    head = [r for r in open(speed) if r.startswith("cell\t")][0].rstrip("\n").split("\t")
    col = head.index("delay_ratio")
    sheet_tt = float(dict(sheet_rows(sheet))["delay (mean of rise, fall)"]["tt ratio"])
    e = SPEED_TOL / 10
    for cname, v, expect in (("delay_ratio_plus_tol_plus_e", sheet_tt + SPEED_TOL + e, "fail"),
                             ("delay_ratio_minus_tol_minus_e", sheet_tt - SPEED_TOL - e, "fail"),
                             ("delay_ratio_plus_tol_minus_e", sheet_tt + SPEED_TOL - e, "pass"),
                             ("delay_ratio_minus_tol_plus_e", sheet_tt - SPEED_TOL + e, "pass")):
        def put(t, v=v):
            return "".join("\t".join(f[:col] + [f"{v:.7f}"] + f[col + 1:]) + "\n" if f[0] == name else "\t".join(f) + "\n"
                           for f in (line.rstrip("\n").split("\t") for line in t.splitlines(True)))
        case("anycell_speed_row", cname, expect, sp, edit(speed, w(cname + ".tsv"), put))

    cq = lambda p: check_qcrit(p, run, sheet, name)  # noqa: E731
    case("anycell_qcrit", "as_made", "pass", cq, qcsv)
    case("anycell_qcrit", "as_made_lower", "pass", cq, qcsv)
    qrow = rf"^({re.escape(name)},.*\n)"
    case("anycell_qcrit", "row_removed", "fail", cq, edit(qcsv, w("norow.csv"), sub1(qrow, "", re.M)))
    case("anycell_qcrit", "row_twice", "fail", cq, edit(qcsv, w("tworows.csv"), sub1(qrow, lambda m: m.group(1) * 2, re.M)))
    first = next(r for r in csv.DictReader(open(qcsv)) if r["cell"] == name and r["qcrit_fC"])
    for cname, d in (("qcrit_last_digit_up", 1), ("qcrit_last_digit_down", -1)):
        case("anycell_qcrit", cname, "fail", cq, edit(qcsv, w(cname + ".csv"), sub1(
            rf"^({re.escape(name)},tt,{first['state']},{first['tau_ps']},){re.escape(first['qcrit_fC'])},",
            lambda m, d=d: m.group(1) + last_digit(first["qcrit_fC"], d) + ",", re.M)))
    shown = "%.1f" % float(first["qcrit_fC"])
    case("anycell_qcrit", "datasheet_qcrit_0.1_up", "fail", lambda p: check_qcrit(qcsv, run, p, name),
         edit(sheet, w("qsheet.md"), sub1(rf"^(\| Qcrit \| {first['state']} [^|]*\|(?: [^|]*\|)*?) {re.escape(shown)}",
                                          lambda m: m.group(1) + " " + last_digit(shown, 1), re.M)))

    # the flow's Verilog check (flow/lib/check_verilog.py), on copies of the merged Verilog
    def cv(p, s=spec):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "flow/lib/check_verilog.py"), p, s, name],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise Fail(r.stdout.strip() or r.stderr.strip())
    arc = r"^(\s*\(\w+ => \w+\) = \()([0-9.]+)(, [0-9.]+\);.*\n)"
    case("lib_verilog_specify", "as_made", "pass", cv, vlog)
    case("lib_verilog_specify", "as_made_lower", "pass", cv, vlog)
    for cname, d in (("rise_last_digit_up", 1), ("rise_last_digit_down", -1)):
        case("lib_verilog_specify", cname, "fail", cv, edit(vlog, w(cname + ".v"), sub1(
            arc, lambda m, d=d: m.group(1) + last_digit(m.group(2), d) + m.group(3), re.M)))
    case("lib_verilog_specify", "arc_twice", "fail", cv, edit(vlog, w("arc_twice.v"), sub1(arc, lambda m: m.group(0) * 2, re.M)))
    case("lib_verilog_specify", "arc_removed", "fail", cv, edit(vlog, w("arc_removed.v"), sub1(arc, "", re.M)))
    case("lib_verilog_estimate", "as_made", "pass", cv, vlog)
    case("lib_verilog_estimate", "estimate_mark_added", "fail", cv, edit(vlog, w("mark.v"), sub1(
        arc, lambda m: m.group(0).rstrip("\n") + "  // ESTIMATE\n", re.M)))
    # gen's own model without the characterised table: its delays estimated (or placeholders)
    gen_v = os.path.join(out, "cells", f"{name}.v")
    case("lib_verilog_estimate", "gen_model_uncharacterised", "fail", cv,
         edit(vlog, w("estimate.v"), lambda t: re.sub(rf"^module {re.escape(name)} \((?:.*\n)*?endmodule\n",
                                                       lambda m: open(gen_v).read().split("`celldefine\n", 1)[1].split("`endcelldefine")[0],
                                                       t, count=1, flags=re.M)))
    print(f"views: {'FAIL' if bad else 'PASS'} {name} in {out} ({bad} problems)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
