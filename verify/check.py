#!/usr/bin/env python3
"""Check every entry of a Liberty file against the independent bench's measurements.

  check.py --lib lib/mazebufgen__tt_025C_1v80.lib --lef lib/mazebufgen.lef \
           --corner tt_025C_1v80 build/verify/tt_025C_1v80/*.json [--all-cells] [--agreement FILE]

Measurements come from verify/bench.py (one JSON per cell); tolerances from verify/tolerances.tsv.
The outputs' limits (max_capacitance against the file's own transition tables) are checked on every
cell of the file. The entries compared with a measurement are checked on the measured cells: without
--all-cells a cell of the file without a measurement is named in the summary and not compared (CI
measures every cell at tt and one cell per family at ss and ff, verify/ci.tsv; the bench's own
test checks one cell); with --all-cells it fails. No measurement at all fails.
Prints one line per failed check and a summary line; --verbose prints every check.
--agreement writes, per entry type, the worst difference seen (to justify the tolerances).
Exit status 1 on any failure.
"""
import argparse
import decimal
import functools
import json
import math
import os
import re
import sys

import libread
from bench import corner_row, data_rows, points

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
POWER_DOWN = "(!VPWR + VGND)"


def same6(a, b):
    """Equal to the file's 6 significant digits: both round to the same 6-digit number, so one
    unit of the 6th digit is a difference (a tolerance of 2e-5 passed 0.181285 for
    0.181284)."""
    return float(f"{a:.6g}") == float(f"{b:.6g}")


def tolerances(path=os.path.join(HERE, "tolerances.tsv")):
    t = {}
    for line in open(path):
        r = line.split("#", 1)[0].split("\t")
        if len(r) >= 3 and r[0].strip():
            t[r[0].strip()] = (float(r[1]), float(r[2]))
    return t


def interp(xs, ys, rows, x, y):
    """Bilinear inter/extrapolation in a table, as an STA tool reads NLDM."""
    def cell(v, idx):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    if len(xs) == 1 or len(ys) == 1:
        raise ValueError("table with a single index")
    i, fx = cell(x, xs)
    j, fy = cell(y, ys)
    return (rows[i][j] * (1 - fx) * (1 - fy) + rows[i + 1][j] * fx * (1 - fy)
            + rows[i][j + 1] * (1 - fx) * fy + rows[i + 1][j + 1] * fx * fy)


def down6(x):
    """x rounded down to the file's 6 significant digits; a number that prints as itself stays."""
    r = float(f"{x:.6g}")
    if r <= x:
        return r
    d = decimal.Decimal(x)
    return float(d.quantize(decimal.Decimal(1).scaleb(d.adjusted() - 5), rounding=decimal.ROUND_FLOOR))


def reach(loads, row, limit):
    """The smallest load at which a table row (one slew, one value per load) reaches LIMIT, read
    linearly between the two load indices around it as an STA tool reads the table; the last load
    index when the row stays at or below LIMIT; None when its first value is already above it."""
    if row[0] > limit:
        return None
    for j in range(1, len(loads)):
        if row[j] > limit:
            f = (limit - row[j - 1]) / (row[j] - row[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1])
    return loads[-1]


def output_limits(pin):
    """The limits of an output that its own transition tables define (independent of char/):
    tmax = min(last slew index, largest rise/fall transition in the tables) (the max_transition
    definition); crossing = the smallest load at which a transition at the last slew index reaches
    tmax; want = min(crossing, last load index) rounded down to 6 digits (max_capacitance).
    Raises ValueError on a missing or unreadable table."""
    tabs = []
    for t in pin.all("timing"):
        for k in ("rise_transition", "fall_transition"):
            g = t.one(k)
            if g is None:
                raise ValueError(f"timing from {t.attrs.get('related_pin')}: no {k} table")
            xs, ys, rows = libread.table(g)
            if len(rows) != len(xs) or any(len(r) != len(ys) for r in rows) or len(ys) < 2:
                raise ValueError(f"{k}: values are not {len(xs)} x {len(ys)}")
            tabs.append((k, xs, ys, rows))
    if not tabs:
        raise ValueError("no transition tables")
    last_slew = max(max(xs) for _, xs, _, _ in tabs)
    tmax = min(last_slew, max(v for *_, rows in tabs for r in rows for v in r))
    crossing, worst, last_load = None, None, min(ys[-1] for _, _, ys, _ in tabs)
    for k, xs, ys, rows in tabs:
        c = reach(ys, rows[xs.index(max(xs))], tmax)
        if c is None:
            raise ValueError(f"{k} exceeds {tmax:g} ns at the last slew even at the first load {ys[0]:g} pF")
        if crossing is None or c < crossing:
            crossing, worst = c, k
    return dict(tmax=tmax, crossing=crossing, edge=worst, last_load=last_load,
                want=down6(min(crossing, last_load)), tables=tabs)


def max_transition_want(top, last_slew):
    """An output's max_transition by its definition, from the measurements at the last slew and load
    (TOP, rise and fall, in any order: tests/order_test.py): the largest transition measured, but no
    more than the last slew index LAST_SLEW. Returns (largest measured, max_transition)."""
    tmeas = max(t["transition_ns"] for t in top)
    return tmeas, min(last_slew, tmeas)


def check_output_limits(ck, cell):
    """max_capacitance of every output with tables against the file's own tables (no measurement)."""
    for p in cell.all("pin"):
        if p.attrs.get("direction") != "output" or not p.all("timing"):
            continue           # a tie's outputs: the kit's limits, checked with its measurement
        where = f"{cell.name}.{p.name}"
        try:
            lim = output_limits(p)
        except (KeyError, ValueError, TypeError, IndexError) as e:
            ck.result(False, "max_capacitance", where, f"cannot read the transition tables: {e}")
            continue
        mc, mt = num(p, "max_capacitance"), num(p, "max_transition")
        # GATE: verify_max_capacitance (equal to the file's 6 digits)
        ck.exact("max_capacitance", f"{where} (the {lim['edge']} at the last slew reaches "
                 f"{lim['tmax']:g} ns at {lim['crossing']:.7g} pF; last load index {lim['last_load']:g})",
                 mc, lim["want"])
        if mc is None or mt is None:
            ck.result(False, "maxcap_transition", where, f"max_capacitance {mc} max_transition {mt}")
            continue
        # the worst transition an STA tool reads at the load max_capacitance, at every slew index
        worst = max(interp(xs, ys, rows, x, mc) for _, xs, ys, rows in lim["tables"] for x in xs)
        # GATE: verify_maxcap_transition (max_capacitance not above the last load index to the
        # file's 6 digits; the transition read there not above max_transition: float rounding only)
        ok = (float(f"{mc:.6g}") <= float(f"{lim['last_load']:.6g}")
              and worst <= mt * (1 + 1e-12))
        ck.result(ok, "maxcap_transition", where,
                  f"max_capacitance {mc!r} pF (last load index {lim['last_load']:g}): the tables' "
                  f"transition there {worst!r} ns, max_transition {mt!r} ns")


def lef_sizes(path):
    sizes, cur = {}, None
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0] == "MACRO":
                cur = t[1]
            elif cur and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
                sizes[cur] = float(t[1]) * float(t[3])
    return sizes


def evaluate(expr, values):
    """A Liberty boolean function of single-letter-or-word pins: ! (not), + | (or), * & (and)."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: str(int(values[m.group(0)])), expr)
    py = py.replace("!", " not ").replace("+", " or ").replace("|", " or ")
    py = py.replace("*", " and ").replace("&", " and ")
    if not re.fullmatch(r"[\s01()notandr]*", py):
        raise ValueError(f"unreadable function {expr!r}")
    return bool(eval(py, {"__builtins__": {}}))


@functools.lru_cache(maxsize=None)      # the kit's file does not change within a run
def kit_tie_limits(corner="tt_025C_1v80"):
    """max_capacitance/max_transition of the kit's conb_1 pins: the source char/limits.tsv names
    for a tie cell's outputs. The kit's typical corner at every corner, as for the other cells,
    whose last load index is the kit's typical max_capacitance at every corner (char/tables.tsv).
    Only the conb_1 group is parsed."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                        f"sky130_fd_sc_hd__{corner}.lib")
    with open(path) as f:
        text = f.read()
    start = text.index('cell ("sky130_fd_sc_hd__conb_1")')
    depth, k = 0, text.index("{", start)
    for k in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    wrap = libread.parse("library (x) {" + text[start:k + 1] + "}")
    cell = wrap.kids[0]
    return {p.name: (p.num("max_capacitance"), p.num("max_transition")) for p in cell.all("pin")}, path


class Checker:
    def __init__(self, corner, tol, verbose):
        self.corner, self.tol, self.verbose = corner, tol, verbose
        self.passed = self.failed = 0
        self.worst = {}          # entry -> (ratio of diff to tolerance, rel diff, abs diff, where)
        self.rows = []           # every comparison with a measurement: entry, where, lib, meas

    def result(self, ok, entry, where, text):
        if ok:
            self.passed += 1
        else:
            self.failed += 1
        if self.verbose or not ok:
            print(f"VERIFY {self.corner} {entry} {where}: {text} {'PASS' if ok else 'FAIL'}")

    def exact(self, entry, where, lib, want):
        """Numbers that must equal a definition (to the file's 6 digits)."""
        if lib is None:
            return self.result(False, entry, where, f"missing (want {want:.6g})")
        # GATE: verify_max_capacitance, verify_max_transition_index, verify_area, verify_header
        self.result(same6(lib, want), entry, where, f"lib {lib!r} want {want:.6g}")

    def same(self, entry, where, lib, want):
        """Strings that must equal a definition."""
        # GATE: verify_header, verify_driver_waveform, verify_pin_entries, verify_timing_sense
        self.result(lib == want, entry, where, f"lib {lib!r} want {want!r}")

    def near(self, entry, where, lib, meas):
        """A Liberty number against a measurement, within the entry's tolerance."""
        rel, ab = self.tol[entry]
        if lib is None:
            return self.result(False, entry, where, f"missing (measured {meas:.6g})")
        self.rows.append((entry, where, lib, meas))
        d = abs(lib - meas)
        allowed = max(rel * abs(meas), ab)
        ratio = d / allowed
        # GATE: verify_delay, verify_transition, verify_power, verify_capacitance, verify_leakage
        # GATE: verify_cell_leakage_power, verify_max_transition, verify_input_slew
        # (the limit of each is its row of tolerances.tsv; the call sites say which entry)
        r = d / abs(meas) if meas else math.inf
        w = self.worst.get(entry)
        if w is None or ratio > w[0]:
            self.worst[entry] = (ratio, r, d, f"{where} lib {lib:.6g} meas {meas:.6g}")
        self.result(d <= allowed, entry, where,
                    f"lib {lib:.6g} meas {meas:.6g} diff {d:.3g} ({100 * r:.3g} %) "
                    f"tol {100 * rel:g} % or {ab:g}")


def num(node, attr):
    v = node.attrs.get(attr)
    return None if v is None else float(v)


def check_header(ck, lib, corner, slews_all):
    # GATE: verify_header (units, thresholds, operating conditions, voltage_map, split model: each
    # string equal, each number equal to the file's 6 digits)
    vdd, temp = corner["vdd"], corner["temp"]
    a = lib.attrs
    # the units the bench converts to (ns, pF, nW; internal energy then in pF*V^2 = pJ)
    for k, want in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW")):
        ck.same("units", k, a.get(k), want)
    cu = [x.lower() for x in lib.cplx.get("capacitive_load_unit", [])]
    ck.same("units", "capacitive_load_unit", cu, ["1", "pf"])
    # the thresholds the bench measures with: delay 50 %, slew 20-80 %, no derate
    for k, want in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                    ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                    ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                    ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
                    ("slew_derate_from_library", 1)):
        ck.exact("thresholds", k, num(lib, k), want)
    ck.exact("operating_conditions", "nom_voltage", num(lib, "nom_voltage"), vdd)
    ck.exact("operating_conditions", "nom_temperature", num(lib, "nom_temperature"), temp)
    oc = lib.one("operating_conditions", ck.corner)
    ck.result(oc is not None, "operating_conditions", f"group {ck.corner}", "present" if oc else "missing")
    if oc:
        ck.exact("operating_conditions", "voltage", num(oc, "voltage"), vdd)
        ck.exact("operating_conditions", "temperature", num(oc, "temperature"), temp)
    vmap = {args[0]: float(args[1]) for args in lib.cplx_all.get("voltage_map", []) if len(args) == 2}
    for pin, want in (("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)):
        ck.exact("operating_conditions", f"voltage_map {pin}", vmap.get(pin), want)
    # the energy convention of the tables: per edge, less the load's C*V^2/2 (the kit's)
    ck.same("switching_power_split_model", "library", a.get("switching_power_split_model"), "true")
    # a user attribute: the reader needs its define (as in the kit's header)
    ck.result(["switching_power_split_model", "library", "string"] in lib.cplx_all.get("define", []),
              "switching_power_split_model", "define", "define(switching_power_split_model,library,string)")
    last = max(slews_all) if slews_all else None
    if last is not None:
        ck.exact("default_max_transition", "library", num(lib, "default_max_transition"), last)  # GATE: verify_max_transition_index
    # the input the tables were made with: a linear ramp, 20-80 % = slew, so 0 / 50 / 100 % at
    # 0, s/1.2, s/0.6; checked against that definition and the file's slews
    w = [g for g in lib.all("normalized_driver_waveform") if g.attrs.get("driver_waveform_name") == "ramp"]
    ck.result(len(w) == 1, "normalized_driver_waveform", "ramp", f"{len(w)} groups named ramp")
    if len(w) == 1:
        xs, ys, rows = libread.table(w[0])
        ck.same("normalized_driver_waveform", "index_2", ys, [0.0, 0.5, 1.0])
        ck.result(sorted(slews_all) == sorted(xs), "normalized_driver_waveform", "index_1",
                  f"{xs} against the tables' slews {sorted(slews_all)}")
        for s, row in zip(xs, rows):
            for v, want in zip(row, (0.0, s / 1.2, s / 0.6)):
                # GATE: verify_driver_waveform (each value to the file's 6 digits)
                ck.result(same6(v, want), "normalized_driver_waveform",
                          f"slew {s:g}", f"{row} want 0, {s / 1.2:.6g}, {s / 0.6:.6g}")
                if not same6(v, want):
                    break
    return w[0] if len(w) == 1 else None


def check_cell(ck, cell, meas, lef_area, tie_limits):
    name = cell.name
    vdd = meas["corner"]["vdd"]
    if lef_area is None:
        ck.result(False, "area", name, "no MACRO SIZE in the LEF")
    else:
        ck.exact("area", name, num(cell, "area"), lef_area)  # GATE: verify_area
    for k in ("driver_waveform_rise", "driver_waveform_fall"):  # GATE: verify_driver_waveform
        ck.same("driver_waveform", f"{name} {k}", cell.attrs.get(k), "ramp")
    pins = {p.name: p for p in cell.all("pin")}
    ins = [p for p in pins if pins[p].attrs.get("direction") == "input"]
    outs = [p for p in pins if pins[p].attrs.get("direction") == "output"]
    for p in ins:  # GATE: verify_pin_entries (clock, power_down_function)
        ck.same("clock", f"{name}.{p}", pins[p].attrs.get("clock"), "false")
    for o in outs:
        ck.same("power_down_function", f"{name}.{o}", pins[o].attrs.get("power_down_function"), POWER_DOWN)

    # static: function and leakage in every input state
    states = meas["states"]
    for st in states:
        for o in outs:
            f = pins[o].attrs.get("function")
            want = evaluate(f, st["inputs"]) if f else None
            level = st["outputs"][o]
            # GATE: verify_function (the function's value against the measured level's side of VDD/2)
            ck.result(want is not None and want == (level > vdd / 2), "function",
                      f"{name}.{o} inputs {st['inputs']}", f"function {f!r} measured {level:.4g} V")
            # GATE: verify_output_level (the measured level within 10 % of VDD of a rail: a logic level;
            # limit: spec/checks.tsv verify.output_level)
            rail = vdd * (level > vdd / 2)
            ck.result(abs(level - rail) < 0.1 * vdd, "output_level", f"{name}.{o} inputs {st['inputs']}",
                      f"{level!r} V, rail {rail:g} V (within {0.1 * vdd:.4g} V)")
    groups = cell.all("leakage_power")
    whens = [g for g in groups if "when" in g.attrs]
    covered = [0] * len(states)
    for g in whens:
        hit = [k for k, st in enumerate(states) if evaluate(g.attrs["when"], st["inputs"])]
        for k in hit:
            covered[k] += 1
        if not hit:
            ck.result(False, "leakage_when", f"{name} when {g.attrs['when']}", "matches no input state")
            continue
        m = sum(states[k]["leakage_nw"] for k in hit) / len(hit)
        ck.near("leakage", f"{name} when {g.attrs['when']}", num(g, "value"), m)
    if whens:
        # GATE: verify_leakage_when (each input state in exactly one when)
        ck.result(all(c == 1 for c in covered), "leakage_when", f"{name} states",
                  f"each input state in exactly one when (counts {covered})")
    mean = sum(st["leakage_nw"] for st in states) / len(states)
    ck.near("cell_leakage_power", name, num(cell, "cell_leakage_power"), mean)

    # dynamic: the transients, grouped by (input, output)
    trans = meas["transients"]
    pairs = sorted({(t["from"], t["to"]) for t in trans})
    _, cap = points()
    slews_all = set()
    cin = {}                 # (input, edge) -> measured capacitance (pF)
    for (a, o) in pairs:
        ts = [t for t in trans if t["from"] == a and t["to"] == o]
        moved = [t for t in ts if t["out_edge"]]
        tim = [t for t in pins[o].all("timing") if t.attrs.get("related_pin") == a]
        pw = [g for g in pins[o].all("internal_power") if g.attrs.get("related_pin") == a]
        where = f"{name} {a}->{o}"
        if not moved:
            ck.result(not tim, "timing_sense", where, "output never switches: no arc expected, "
                      f"{len(tim)} timing groups")
            continue
        if len(moved) != len(ts) or len(tim) != 1 or len(pw) != 1:
            ck.result(False, "timing_sense", where, f"{len(moved)}/{len(ts)} transients switch, "
                      f"{len(tim)} timing and {len(pw)} internal_power groups (want all, 1, 1)")
            continue
        tim, pw = tim[0], pw[0]
        senses = {("positive_unate" if t["in_edge"] == t["out_edge"] else "negative_unate") for t in moved}
        meas_sense = senses.pop() if len(senses) == 1 else "non_unate"
        ck.same("timing_sense", where, tim.attrs.get("timing_sense"), meas_sense)  # GATE: verify_timing_sense
        leak = {tuple(sorted(st["inputs"].items())): st["leakage_nw"] for st in states}
        for t in moved:
            e = t["out_edge"]
            at = f"{where} {e} slew[{t['i']}] {t['slew']:g} load[{t['j']}] {t['load']:g}"
            slews_all.add(t["slew"])
            # the bench's ramp: its 20-80 % time is the slew of the table (driver waveform)
            ck.near("input_slew", at, t["input_slew_ns"], t["slew"])  # GATE: verify_input_slew
            for kind, key, val in (("delay", f"cell_{e}", t["delay_ns"]),
                                   ("transition", f"{e}_transition", t["transition_ns"])):
                g = tim.one(key)
                lib = interp(*libread.table(g), t["slew"], t["load"]) if g else None
                ck.near(kind, f"{at} {key}", lib, val)  # GATE: verify_delay, verify_transition
            # internal energy: the supply's energy in the window, less the leakage of the state
            # the cell ends in over the window, less C*V^2/2 of the load (the kit's split)
            end_state = {p: (1 if (t["in_edge"] == "rise") else 0) if p == a else 0 for p in meas["inputs"]}
            pleak = leak[tuple(sorted(end_state.items()))] * 1e-9
            win = t["tstop"] - t["t0"]
            energy = (vdd * t["supply_charge_c"] - pleak * win - 0.5 * t["load"] * 1e-12 * vdd ** 2) * 1e12
            g = pw.one(f"{e}_power")
            lib = interp(*libread.table(g), t["slew"], t["load"]) if g else None
            ck.near("power", f"{at} {e}_power", lib, energy)  # GATE: verify_power
        # input capacitance: charge from the input source over the edge / VDD at the middle point
        for e in ("rise", "fall"):
            c = [t for t in moved if (t["i"], t["j"]) == cap and t["in_edge"] == e]
            if c:
                cin.setdefault((a, e), c[0]["input_charge_c"] / vdd * 1e12)
        # the output's max_transition: the largest transition measured, but no more than the
        # last slew (a driven input's table ends there); its max_capacitance: check_output_limits
        g = tim.one("cell_rise") or tim.one("cell_fall")
        xs, ys, _ = libread.table(g)
        top = [t for t in moved if t["i"] == len(xs) and t["j"] == len(ys)]
        if not top:
            ck.result(False, "max_transition", f"{name}.{o}", "no measurement at the last slew and load")
        else:
            tmeas, want = max_transition_want(top, xs[-1])
            # GATE: verify_max_transition
            ck.near("max_transition", f"{name}.{o} (min of last slew {xs[-1]:g} and measured "
                    f"{tmeas:.4g})", num(pins[o], "max_transition"), want)
            mt = num(pins[o], "max_transition")
            # GATE: verify_max_transition_top (to the file's 6 digits: one unit above fails)
            ck.result(mt is not None and float(f"{mt:.6g}") <= float(f"{xs[-1]:.6g}"), "max_transition_top",
                      f"{name}.{o} not above the last slew index {xs[-1]:g}", f"lib {mt!r}")
    for p in ins:
        r, f = cin.get((p, "rise")), cin.get((p, "fall"))
        if r is None or f is None:
            ck.result(False, "capacitance", f"{name}.{p}", "no measurement at the capacitance point")
            continue
        # GATE: verify_capacitance
        ck.near("capacitance", f"{name}.{p} rise_capacitance", num(pins[p], "rise_capacitance"), r)
        ck.near("capacitance", f"{name}.{p} fall_capacitance", num(pins[p], "fall_capacitance"), f)
        ck.near("capacitance", f"{name}.{p} capacitance", num(pins[p], "capacitance"), (r + f) / 2)
        ck.exact("max_transition_index", f"{name}.{p} (input: the last slew index)",  # GATE: verify_max_transition_index
                 num(pins[p], "max_transition"), max(slews_all) if slews_all else 0)
    if not pairs or not any(t["out_edge"] for t in trans):
        # no arcs (tie): the limits of the kit's cell of the same function at this corner
        for o in outs:
            if o not in tie_limits:
                ck.result(False, "max_capacitance", f"{name}.{o}", "no arcs and no kit limit for this pin")
                continue
            kc, kt = tie_limits[o]
            ck.exact("max_capacitance", f"{name}.{o} (kit conb_1)", num(pins[o], "max_capacitance"), kc)  # GATE: verify_max_capacitance
            ck.exact("max_transition_index", f"{name}.{o} (kit conb_1)", num(pins[o], "max_transition"), kt)  # GATE: verify_max_transition_index
    return slews_all


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--tol", default=os.path.join(HERE, "tolerances.tsv"))
    ap.add_argument("--all-cells", action="store_true", help="every cell of the file must be measured "
                    "(without it a cell without a measurement is named and its measured entries not compared)")
    ap.add_argument("--agreement", help="write the worst difference per entry type here")
    ap.add_argument("--dump", help="write every comparison with a measurement here (TSV)")
    ap.add_argument("--verbose", action="store_true")
    ap.add_argument("meas", nargs="*")
    a = ap.parse_args(argv)
    corner = dict(corner_row(a.corner), name=a.corner)
    ck = Checker(a.corner, tolerances(a.tol), a.verbose)
    try:
        with open(a.lib) as f:
            text = f.read()
        lib = libread.parse(text)
    except (OSError, ValueError) as e:
        print(f"VERIFY {a.corner}: FAIL cannot read {a.lib}: {e}")
        return 1
    ck.result(lib.name.endswith("__" + a.corner), "library", "name", f"{lib.name!r} for corner {a.corner}")
    meas = {}
    for p in a.meas:
        try:
            with open(p) as f:
                m = json.load(f)
        except (OSError, ValueError) as e:
            print(f"VERIFY {a.corner}: FAIL cannot read measurement {p}: {e}")
            return 1
        if m["corner"]["name"] != a.corner:
            print(f"VERIFY {a.corner}: FAIL {p} was measured at {m['corner']['name']}")
            return 1
        meas[m["cell"]] = m
    sizes = lef_sizes(a.lef)
    cells = {c.name: c for c in lib.all("cell")}
    tie_limits, _ = kit_tie_limits()
    slews = set()
    # GATE: verify_cells (at least one cell measured: a check of no measurement checks nothing)
    ck.result(bool(meas), "cell", "measured", f"{len(meas)} measurement files")
    unmeasured = []
    for name in sorted(set(cells) | set(meas)):
        if name not in cells:
            ck.result(False, "cell", name, "measured but not in the Liberty file")  # GATE: verify_cells
            continue
        check_output_limits(ck, cells[name])       # from the file alone: every cell
        if name not in meas:
            unmeasured.append(name)
            if a.all_cells:  # GATE: verify_cells (no cell of the file unmeasured)
                ck.result(False, "cell", name, "in the Liberty file but not measured")
            continue
        try:
            slews |= check_cell(ck, cells[name], meas[name], sizes.get(name), tie_limits)
        except (KeyError, ValueError, TypeError, IndexError) as e:  # NOGATE: an unreadable file or measurement
            ck.result(False, "cell", name, f"unreadable entry: {e.__class__.__name__} {e}")
    # every table's slew index (all cells share one) for the header checks
    for c in cells.values():
        for p in c.all("pin"):
            for t in p.all("timing"):
                for k in t.kids:
                    try:
                        slews |= set(libread.table(k)[0])
                    except (KeyError, ValueError, IndexError) as e:  # NOGATE: an unreadable file
                        ck.result(False, "table", f"{c.name}.{p.name} {k.kind}",
                                  f"unreadable table: {e.__class__.__name__} {e}")
    check_header(ck, lib, corner, sorted(slews))
    if a.agreement:
        with open(a.agreement, "w") as f:
            f.write("# entry\tworst diff/tolerance\trel diff\tabs diff\twhere\n")
            for k, (ratio, r, d, w) in sorted(ck.worst.items()):
                f.write(f"{k}\t{ratio:.3g}\t{100 * r:.3g} %\t{d:.3g}\t{w}\n")
    if a.dump:
        with open(a.dump, "w") as f:
            f.write("# entry\twhere\tlib\tmeasured (full precision: the gate cases place values by them)\n")
            for e, w, l, m in ck.rows:
                f.write(f"{e}\t{w}\t{l!r}\t{m!r}\n")
    left = (f"; not measured (measured entries not compared): {len(unmeasured)} "
            f"({' '.join(unmeasured)})" if unmeasured else "")
    print(f"verify {a.corner} {os.path.basename(a.lib)}: {len(cells)} cells, {len(meas)} measured{left}; "
          f"{ck.passed} checks passed, {ck.failed} failed")
    return 1 if ck.failed else 0


if __name__ == "__main__":
    sys.exit(main())
