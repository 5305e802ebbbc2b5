#!/usr/bin/env python3
"""Merge per-cell characterisation results (JSON) of one corner into one Liberty file.

  liberty.py --corner tt_025C_1v80 --out build/lib/mazebufgen__tt_025C_1v80.lib R1.json R2.json ...

Deterministic: cells sorted by name, numbers through nldm.FMT, no dates. The file is written
only when every result is present and belongs to the corner (never a partial library).
"""
# NOGATE: fails only on bad input (it writes the Liberty; lib-equal, lib-resim and verify check it)
import argparse
import decimal
import os
import sys

import nldm
import timing
from nldm import num
from timing import TimingError

LIBNAME = "mazebufgen"
IND = "    "
LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "limits.tsv")
POWER_DOWN = "(!VPWR + VGND)"   # an output is undefined without VPWR or with VGND raised (the kit's)


def read_limits(path=LIMITS):
    """(kind, pin) -> (max_capacitance, max_transition) of cells without tables (limits.tsv)."""
    out = {}
    for r in nldm.rows(path):
        if len(r) != 4:
            raise TimingError(f"{path}: row {r} is not kind, pin, max_capacitance, max_transition")
        out[(r[0], r[1])] = (float(r[2]), float(r[3]))
    return out


def floor6(x):
    """x rounded down to the file's 6 significant digits (nldm.FMT), so that the written number
    never lies above x; a number that prints as itself is returned unchanged."""
    r = float(num(x))
    if r > x:
        r = float(decimal.Context(prec=6, rounding=decimal.ROUND_FLOOR).create_decimal(x))
    return r


def first_crossing(loads, row, tmax):
    """The smallest load at which ROW (transitions at one slew, per load) reaches TMAX, linear in
    the load between the two load indices around it; the last load when it never does."""
    if row[0] > tmax:
        return None
    for j in range(1, len(loads)):
        if row[j] > tmax:
            return loads[j - 1] + (tmax - row[j - 1]) / (row[j] - row[j - 1]) * (loads[j] - loads[j - 1])
    return loads[-1]


def max_load_within(cell, arcs, tmax):
    """max_capacitance of an output: the load at which its output transition (rise or fall, the
    first to get there) at the largest input slew reaches max_transition TMAX, from the tables as
    written (6 digits), linear in the load between two load indices: an STA tool reads a table
    linearly between its indices, so reading ours at that slew and load gives TMAX. Never above the
    last load index; rounded down to 6 digits. So no load a tool may give the cell drives its output
    past max_transition, and the next cell's input slew stays within that cell's tables."""
    best = None
    for a in arcs:
        loads = [float(num(c)) for c in a["loads"]]
        k = max(range(len(a["slews"])), key=lambda i: a["slews"][i])
        for key in ("rise_transition", "fall_transition"):
            c = first_crossing(loads, [float(num(v)) for v in a[key][k]], tmax)
            if c is None:
                raise TimingError(f"{cell}: {a['from']}->{a['to']} {key} at the largest slew "
                                  f"{num(a['slews'][k])} ns exceeds max_transition {num(tmax)} ns "
                                  f"even at the smallest load {num(loads[0])} pF: no max_capacitance")
            best = c if best is None else min(best, c)
    return floor6(best)


def output_limits(r, o, limits):
    """max_capacitance and max_transition of output o. max_transition: the largest transition in
    its tables, no more than the last slew index (a next stage's table ends there); max_capacitance:
    the load where the transition at the largest slew reaches it (max_load_within). For a cell
    without tables, limits.tsv."""
    arcs = [a for a in r["arcs"] if a["to"] == o]
    if not arcs:
        if (r["kind"], o) not in limits:
            raise TimingError(f"{r['cell']}: output {o} has no tables and no row in {LIMITS}")
        return limits[(r["kind"], o)]
    tmax = max(v for a in arcs for k in ("rise_transition", "fall_transition") for row in a[k] for v in row)
    tmax = float(num(min(tmax, max(s for a in arcs for s in a["slews"]))))   # as written
    return max_load_within(r["cell"], arcs, tmax), tmax


def q(s):
    return '"' + s + '"'


def values(table, ind):
    rows = [q(", ".join(num(v) for v in r)) for r in table]
    sep = ", \\\n" + ind + "       "
    return "values(" + sep.join(rows) + ");"


def table(name, template, slews, loads, data, ind):
    return [f"{ind}{name} ({q(template)}) {{",
            f"{ind}{IND}index_1({q(', '.join(num(s) for s in slews))});",
            f"{ind}{IND}index_2({q(', '.join(num(c) for c in loads))});",
            f"{ind}{IND}{values(data, ind + IND)}",
            f"{ind}}}"]


def pg_pins(ind):
    L = []
    for name, typ, extra in (("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
                             ("VNB", "pwell", 'physical_connection : "device_layer";'),
                             ("VPB", "nwell", 'physical_connection : "device_layer";'),
                             ("VPWR", "primary_power", 'related_bias_pin : "VPB";')):
        L += [f"{ind}pg_pin ({q(name)}) {{", f"{ind}{IND}pg_type : {q(typ)};",
              f"{ind}{IND}{extra}", f"{ind}{IND}voltage_name : {q(name)};", f"{ind}}}"]
    return L


def cell_text(r, max_tran, limits):
    i1, i2, i3 = IND, IND * 2, IND * 3
    L = [f"{i1}cell ({q(r['cell'])}) {{", f"{i2}area : {num(r['area'])};",
         f"{i2}cell_footprint : {q(LIBNAME + '__' + r['kind'])};",
         f"{i2}cell_leakage_power : {num(sum(x['value'] for x in r['leakage']) / len(r['leakage']))};",
         f"{i2}driver_waveform_fall : \"ramp\";", f"{i2}driver_waveform_rise : \"ramp\";"]
    for lk in r["leakage"]:
        if lk["when"]:
            L += [f"{i2}leakage_power () {{", f"{i3}value : {num(lk['value'])};",
                  f"{i3}when : {q(lk['when'])};", f"{i2}}}"]
    L += pg_pins(i2)
    for a in r["inputs"]:
        c = r["pins"][a]
        L += [f"{i2}pin ({q(a)}) {{", f"{i3}clock : \"false\";", f"{i3}direction : \"input\";",
              f"{i3}capacitance : {num((c['rise_capacitance'] + c['fall_capacitance']) / 2)};",
              f"{i3}rise_capacitance : {num(c['rise_capacitance'])};",
              f"{i3}fall_capacitance : {num(c['fall_capacitance'])};",
              f"{i3}max_transition : {num(max_tran)};",
              f"{i3}related_ground_pin : \"VGND\";", f"{i3}related_power_pin : \"VPWR\";",
              f"{i2}}}"]
    for o, (kind, src) in sorted(r["outputs"].items()):
        func = {"const": str(src), "inv": f"(!{src})", "buf": f"({src})"}[kind]
        L += [f"{i2}pin ({q(o)}) {{", f"{i3}direction : \"output\";", f"{i3}function : {q(func)};"]
        cmax, tmax = output_limits(r, o, limits)
        L += [f"{i3}max_capacitance : {num(cmax)};", f"{i3}max_transition : {num(tmax)};",
              f"{i3}power_down_function : {q(POWER_DOWN)};"]
        L += [f"{i3}related_ground_pin : \"VGND\";", f"{i3}related_power_pin : \"VPWR\";"]
        for arc in (x for x in r["arcs"] if x["to"] == o):
            i4 = IND * 4
            L += [f"{i3}internal_power () {{", f"{i4}related_pin : {q(arc['from'])};"]
            for k in ("rise_power", "fall_power"):
                L += table(k, "power_outputs_1", arc["slews"], arc["loads"], arc[k], i4)
            L += [f"{i3}}}", f"{i3}timing () {{", f"{i4}related_pin : {q(arc['from'])};",
                  f"{i4}timing_sense : {q(arc['unate'])};", f"{i4}timing_type : \"combinational\";"]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                L += table(k, "del_1_7_7", arc["slews"], arc["loads"], arc[k], i4)
            L.append(f"{i3}}}")
        L.append(f"{i2}}}")
    L.append(f"{i1}}}")
    return L


def header(corner, n, max_tran, slews):
    name = corner["name"]
    idx = q(", ".join(str(i + 1) for i in range(n)))
    vdd = num(corner["vdd"])
    L = [f"/* {LIBNAME} {name}: NLDM from ngspice on Magic-extracted R+C netlists (char/). */",
         f"library ({q(LIBNAME + '__' + name)}) {{",
         f"{IND}define(switching_power_split_model,library,string);",
         f"{IND}technology (\"cmos\");",
         f"{IND}delay_model : \"table_lookup\";",
         f"{IND}time_unit : \"1ns\";", f"{IND}voltage_unit : \"1V\";", f"{IND}current_unit : \"1mA\";",
         f"{IND}pulling_resistance_unit : \"1kohm\";", f"{IND}leakage_power_unit : \"1nW\";",
         f"{IND}capacitive_load_unit (1, \"pf\");",
         f"{IND}nom_process : 1;", f"{IND}nom_temperature : {num(corner['temp'])};",
         f"{IND}nom_voltage : {vdd};",
         f"{IND}operating_conditions ({q(name)}) {{",
         f"{IND}{IND}process : 1;", f"{IND}{IND}temperature : {num(corner['temp'])};",
         f"{IND}{IND}voltage : {vdd};", f"{IND}}}",
         f"{IND}default_operating_conditions : {q(name)};"]
    for pin, v in (("VGND", "0"), ("VNB", "0"), ("VPB", vdd), ("VPWR", vdd)):
        L.append(f"{IND}voltage_map ({q(pin)}, {v});")
    for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                 ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                 ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                 ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80)):
        L.append(f"{IND}{k} : {v};")
    L += [f"{IND}slew_derate_from_library : 1;",
          f"{IND}default_cell_leakage_power : 0;", f"{IND}default_fanout_load : 1;",
          f"{IND}default_inout_pin_cap : 0;", f"{IND}default_input_pin_cap : 0;",
          f"{IND}default_output_pin_cap : 0;", f"{IND}default_leakage_power_density : 0;",
          f"{IND}default_max_transition : {num(max_tran)};",
          # internal power per edge less C*V^2/2 of the load (char/README.md), as the kit's
          f"{IND}switching_power_split_model : \"true\";",
          f"{IND}lu_table_template (\"del_1_7_7\") {{",
          f"{IND}{IND}variable_1 : \"input_net_transition\";",
          f"{IND}{IND}variable_2 : \"total_output_net_capacitance\";",
          f"{IND}{IND}index_1({idx});", f"{IND}{IND}index_2({idx});", f"{IND}}}",
          f"{IND}power_lut_template (\"power_outputs_1\") {{",
          f"{IND}{IND}variable_1 : \"input_transition_time\";",
          f"{IND}{IND}variable_2 : \"total_output_net_capacitance\";",
          f"{IND}{IND}index_1({idx});", f"{IND}{IND}index_2({idx});", f"{IND}}}"]
    if slews:
        # the characteriser's input: a linear ramp over slew / 0.6 (20-80 % = slew), 0 to 100 %
        L += [f"{IND}lu_table_template (\"driver_waveform_template\") {{",
              f"{IND}{IND}variable_1 : \"input_net_transition\";",
              f"{IND}{IND}variable_2 : \"normalized_voltage\";",
              f"{IND}{IND}index_1(\"1, 2\");", f"{IND}{IND}index_2(\"1, 2\");", f"{IND}}}",
              f"{IND}normalized_driver_waveform (\"driver_waveform_template\") {{",
              f"{IND}{IND}driver_waveform_name : \"ramp\";",
              f"{IND}{IND}index_1({q(', '.join(num(s) for s in slews))});",
              f"{IND}{IND}index_2(\"0, 0.5, 1\");",
              f"{IND}{IND}{values([[0, s / 1.2, s / 0.6] for s in slews], IND * 2)}",
              f"{IND}}}"]
    return L


def write_liberty(corner_name, results, out):
    rs = []
    for p in results:
        if not os.path.exists(p):
            raise TimingError(f"missing characterisation result {p}")
        rs.append(nldm.load_json(p))
    if not rs:
        raise TimingError("no cells")
    rs.sort(key=lambda r: r["cell"])
    names = [r["cell"] for r in rs]
    if len(set(names)) != len(names):
        raise TimingError("a cell appears twice")
    for r in rs:
        if r["corner"]["name"] != corner_name:
            raise TimingError(f"{r['cell']}: result is for corner {r['corner']['name']}, not {corner_name}")
    corner = rs[0]["corner"]
    n = max([len(a["slews"]) for r in rs for a in r["arcs"]] or [7])
    max_tran = max([max(a["slews"]) for r in rs for a in r["arcs"]] or [1.5])
    slews = next((a["slews"] for r in rs for a in r["arcs"]), None)
    L = header(corner, n, max_tran, slews)
    limits = read_limits()
    for r in rs:
        L += cell_text(r, max_tran, limits)
    L.append("}")
    timing.atomic_write(out, "\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("results", nargs="*")
    a = ap.parse_args()
    try:
        write_liberty(a.corner, a.results, a.out)
    except TimingError as e:
        print(f"liberty ERROR: {e}", file=sys.stderr)
        return 1
    print(f"liberty {a.corner}: {len(a.results)} cells -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
