#!/usr/bin/env python3
"""NLDM tables of one cell at one corner for the Liberty, one timing-engine session (timing.py).

  characterise.py --cell NAME --sym build/cells/NAME.sym --netlist build/extract/NAME/NAME_rc.spice
                  --corner tt_025C_1v80 --out build/char/tt_025C_1v80/NAME.json

Measures every point of the 7 x 7 (slew x load) table for both input edges, the input pin
capacitance, internal energy and the leakage in each input state, and writes one JSON result.
The deck and log live in the run's own folder, OUT's folder/work/CELL_CORNER (ngspice's working
folder; made fresh), so that cells characterised at once never share one.
Any failure is one line naming the cell and arc, exit status 1, and no result file.
"""
# NOGATE: fails only on bad input or a simulation that does not run (no limit: the tables are checked by lib-resim and verify)
import argparse
import json
import os
import sys
import time

import nldm
import timing
from nldm import num
from timing import TimingError

SITE_W, SITE_H = 0.46, 5.44


def build_session(s, info, ports, sub, corner, tables):
    """Circuit and control lines of every point into session s; returns the points and arcs."""
    vdd = corner["vdd"]
    ins = [p for p, d in info["pins"] if d == "input"]
    outs = [p for p, d in info["pins"] if d == "output"]
    arcs = nldm.arcs_of(info)
    nodes = {p: p.lower() for p in ins + outs}
    s.circuit.append(f"vsup vpwr 0 {vdd}")
    for p in ins:
        s.circuit.append(f"vin_{nodes[p]} {nodes[p]} 0 pwl(0 0 1 0)")
    for p in outs:
        s.circuit.append(f"cl_{nodes[p]} {nodes[p]} 0 1f")
    s.circuit.append(timing.instance("dut", sub, ports, nodes))
    L = s.control
    # leakage and function in each input state; a small gmin so it does not swamp leakage
    L.append("option gmin=1e-15")
    states = [0, 1] if ins else [None]
    for st in states:
        tag = f"leak{'' if st is None else st}"
        for p in ins:
            v = vdd * st
            L.append(f"alter @vin_{nodes[p]}[pwl] = [ 0 {v} 1 {v} ]")
        L += timing.block(tag, ["op", "let ileak = -i(vsup)", *timing.echo(tag, ["ileak"])]
                          + [x for o in outs for x in (f"let vo = v({nodes[o]})",
                                                       f"echo M {tag} v_{o} $&vo")])
    L.append("option gmin=1e-12")
    points = []
    for (a, o, unate) in arcs:
        loads = nldm.loads_for(tables, info["kind"], info["drive"], len(tables["slew"]))
        for in_rise in (True, False):
            out_rise = in_rise if unate == "positive_unate" else not in_rise
            for i, sl in enumerate(tables["slew"]):
                for j, c in enumerate(loads):
                    tag = f"{a}-{o}-{'r' if in_rise else 'f'}-{i}-{j}"
                    tstop, tmax = timing.nldm_window(sl, c, loads[-1])
                    L += timing.nldm_point(tag, f"vin_{nodes[a]}", nodes[o], vdd, sl, c, tstop,
                                           tmax, in_rise, out_rise, cload=f"cl_{nodes[o]}")
                    points.append((tag, a, o, in_rise, out_rise, i, j, sl, c, tstop))
    return points, arcs


def arc_text(a, o, in_rise, out_rise, s, c):
    return (f"arc {a}->{o} (input {'rise' if in_rise else 'fall'}, output "
            f"{'rise' if out_rise else 'fall'}) at slew {num(s)} ns, load {num(c)} pF")


def characterise(args):
    corners = nldm.read_corners(args.corners) if args.corners else nldm.read_corners()
    if args.corner not in corners:
        raise TimingError(f"{args.cell}: unknown corner {args.corner}")
    corner = corners[args.corner]
    tables = nldm.read_tables(args.tables) if args.tables else nldm.read_tables()
    t0 = time.time()
    info = nldm.read_sym(args.sym, args.cell)
    # the session's own run folder, WORK/work/CELL_CORNER (timing.run_folder)
    s = timing.Session(args.cell, corner, args.work or os.path.dirname(args.out), f"{args.cell}_{args.corner}")
    sub, ports = s.cell("d", args.cell, args.netlist)
    points, arcs = build_session(s, info, ports, sub, corner, tables)
    sim = s.run(f"characterise {args.cell} {corner['name']}")
    vdd, cell = corner["vdd"], args.cell

    # leakage and static function check
    ins = [p for p, d in info["pins"] if d == "input"]
    outs = [p for p, d in info["pins"] if d == "output"]
    leakage = []
    for st in ([0, 1] if ins else [None]):
        tag = f"leak{'' if st is None else st}"
        m = sim.values(tag, f"{cell}: leakage in state {tag}", need=["ileak"])
        for o in outs:
            kind, src = info["func"][o]
            level = src if kind == "const" else (st if kind == "buf" else 1 - st)
            v = m.get(f"v_{o}")
            if v is None or abs(v - level * vdd) > 0.1 * vdd:
                raise TimingError(f"{cell}: output {o} is {v} V with input state {st}, "
                                  f"function says {level * vdd} V {sim.see}")
        when = "" if st is None else ("!" if st == 0 else "") + ins[0]
        leakage.append({"when": when, "value": m["ileak"] * vdd * 1e9})  # nW

    # timing, energy and input capacitance at every point
    n = len(tables["slew"])
    res = {}
    for (tag, a, o, in_rise, out_rise, i, j, s, c, tstop) in points:
        what = f"{cell}: {arc_text(a, o, in_rise, out_rise, s, c)}"
        m = sim.values(tag, what)
        missing = [k[1:] + " %" for k in ("t20", "t50", "t80") if k not in m]
        if missing:
            raise TimingError(f"{what}: no output transition (v({o}) never crossed "
                              f"{', '.join(missing)} of VDD) {sim.see}")
        final = vdd if out_rise else 0.0
        if "vend" not in m or abs(m["vend"] - final) > 0.02 * vdd:
            raise TimingError(f"{what}: output did not settle to {final} V within {num(tstop * 1e9)} ns "
                              f"(ends at {m.get('vend')} V) {sim.see}")
        f = timing.nldm_figures(m, vdd, s, c)
        r = res.setdefault((a, o), {})
        edge = "rise" if out_rise else "fall"
        for key, val in ((f"cell_{edge}", f["delay"]), (f"{edge}_transition", f["trans"]),
                         (f"{edge}_power", f["energy"])):
            r.setdefault(key, [[None] * n for _ in range(n)])[i][j] = val
        r.setdefault(f"cin_{'rise' if in_rise else 'fall'}", [[None] * n for _ in range(n)])[i][j] = f["cin"]
    sim.check_exit()

    loads_by_arc = {}
    out_arcs = []
    pins = {}
    mid = n // 2
    for (a, o, unate) in arcs:
        r = res[(a, o)]
        loads = nldm.loads_for(tables, info["kind"], info["drive"], n)
        loads_by_arc[o] = loads
        out_arcs.append({"from": a, "to": o, "unate": unate, "slews": tables["slew"], "loads": loads,
                         **{k: r[k] for k in ("cell_rise", "cell_fall", "rise_transition",
                                              "fall_transition", "rise_power", "fall_power")}})
        # input capacitance: charge drawn over the whole edge / VDD at the middle table point
        pins[a] = {"rise_capacitance": r["cin_rise"][mid][mid], "fall_capacitance": r["cin_fall"][mid][mid]}
    result = {
        "cell": cell, "corner": corner, "kind": info["kind"], "drive": info["drive"],
        "area": round(info["sites"] * SITE_W * SITE_H, 6),
        "inputs": ins, "outputs": {o: info["func"][o] for o in outs},
        "max_capacitance": {o: loads_by_arc[o][-1] for o in loads_by_arc},
        "leakage": leakage, "pins": pins, "arcs": out_arcs,
    }
    timing.atomic_write(args.out, json.dumps(result, indent=1, sort_keys=True) + "\n")
    print(f"char {args.corner} {cell}: {len(points)} transients, {time.time() - t0:.1f} s", flush=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--sym", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--tables", help="table index file (default char/tables.tsv)")
    ap.add_argument("--corners", help="corner file (default tech/sky130A/corners.tsv)")
    ap.add_argument("--work", help="the run folder is WORK/work/CELL_CORNER: deck, log, ngspice's "
                    "working folder (default WORK: the folder of --out)")
    args = ap.parse_args()
    return timing.guarded("char ERROR:", args.out, lambda: characterise(args))


if __name__ == "__main__":
    sys.exit(main())
