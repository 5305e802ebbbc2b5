#!/usr/bin/env python3
"""Characterise one cell at one corner with one ngspice session (models loaded once).

  characterise.py --cell NAME --sym build/cells/NAME.sym --netlist build/extract/NAME/NAME_rc.spice
                  --corner tt_025C_1v80 --out build/char/tt_025C_1v80/NAME.json

Measures every point of the 7 x 7 (slew x load) table for both input edges, the input pin
capacitance, internal energy and the leakage in each input state, and writes one JSON result.
Any failure is one line naming the cell and arc, exit status 1, and no result file.
"""
import argparse
import json
import os
import sys
import time

import nldm
from nldm import CharError, num

SITE_W, SITE_H = 0.46, 5.44


def build_deck(info, ports, corner, tables, netlist):
    vdd = corner["vdd"]
    cell = info["name"]
    ins = [p for p, d in info["pins"] if d == "input"]
    outs = [p for p, d in info["pins"] if d == "output"]
    arcs = nldm.arcs_of(info)
    nodes = {p: p.lower() for p in ins + outs}
    L = nldm.deck_header(f"characterise {cell} {corner['name']}", corner, [netlist])
    L.append(f"vsup vpwr 0 {vdd}")
    for p in ins:
        L.append(f"vin_{nodes[p]} {nodes[p]} 0 pwl(0 0 1 0)")
    for p in outs:
        L.append(f"cl_{nodes[p]} {nodes[p]} 0 1f")
    L.append(nldm.instance("dut", cell, ports, nodes))
    L += [".control", "set noaskquit"]
    # leakage and function in each input state; a small gmin so it does not swamp leakage
    L.append("option gmin=1e-15")
    states = [0, 1] if ins else [None]
    for s in states:
        tag = f"leak{'' if s is None else s}"
        for p in ins:
            v = vdd * s
            L.append(f"alter @vin_{nodes[p]}[pwl] = [ 0 {v} 1 {v} ]")
        L += [f"echo BEGIN {tag}", "op", "let ileak = -i(vsup)", f"echo M {tag} ileak $&ileak"]
        for o in outs:
            L += [f"let vo = v({nodes[o]})", f"echo M {tag} v_{o} $&vo"]
        L += [f"echo END {tag}", "destroy all"]
    L.append("option gmin=1e-12")
    points = []
    for (a, o, unate) in arcs:
        loads = nldm.loads_for(tables, info["kind"], info["drive"], len(tables["slew"]))
        for in_rise in (True, False):
            out_rise = in_rise if unate == "positive_unate" else not in_rise
            for i, s in enumerate(tables["slew"]):
                for j, c in enumerate(loads):
                    tag = f"{a}-{o}-{'r' if in_rise else 'f'}-{i}-{j}"
                    tstop, tmax = nldm.point_window(s, c, loads[-1])
                    L += nldm.bench_lines(tag, f"vin_{nodes[a]}", nodes[o], vdd, s, c, tstop,
                                          tmax, in_rise, out_rise, cload=f"cl_{nodes[o]}")
                    points.append((tag, a, o, in_rise, out_rise, i, j, s, c, tstop))
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L), points, arcs


def arc_text(a, o, in_rise, out_rise, s, c):
    return (f"arc {a}->{o} (input {'rise' if in_rise else 'fall'}, output "
            f"{'rise' if out_rise else 'fall'}) at slew {num(s)} ns, load {num(c)} pF")


def characterise(args):
    corners = nldm.read_corners(args.corners) if args.corners else nldm.read_corners()
    if args.corner not in corners:
        raise CharError(f"{args.cell}: unknown corner {args.corner}")
    corner = corners[args.corner]
    tables = nldm.read_tables(args.tables) if args.tables else nldm.read_tables()
    info = nldm.read_sym(args.sym, args.cell)
    ports = nldm.subckt_ports(args.netlist, args.cell)
    work = os.path.abspath(args.work or os.path.dirname(args.out))
    os.makedirs(work, exist_ok=True)
    net = nldm.canonical_netlist(args.netlist, args.cell, os.path.join(work, f"{args.cell}.cir"))
    deck, points, arcs = build_deck(info, ports, corner, tables, net)
    deck_path = os.path.join(work, f"{args.cell}.sp")
    log_path = os.path.join(work, f"{args.cell}.log")
    with open(deck_path, "w") as f:
        f.write(deck)
    rc, blocks, head, _ = nldm.run_ngspice(deck_path, log_path)
    vdd, cell = corner["vdd"], args.cell
    where = f"(see {log_path})"
    for line in head:
        if nldm.FAIL_RE.search(line) or "Error on line" in line or "could not find" in line.lower():
            raise CharError(f"{cell}: ngspice failed before the first bench: {line.strip()} {where}")

    # leakage and static function check
    ins = [p for p, d in info["pins"] if d == "input"]
    outs = [p for p, d in info["pins"] if d == "output"]
    leakage = []
    for s in ([0, 1] if ins else [None]):
        tag = f"leak{'' if s is None else s}"
        b = blocks.get(tag)
        err = nldm.block_error(b)
        if err or "ileak" not in b["m"]:
            raise CharError(f"{cell}: leakage in state {tag}: {err or 'no operating point'} {where}")
        for o in outs:
            kind, src = info["func"][o]
            level = src if kind == "const" else (s if kind == "buf" else 1 - s)
            v = b["m"].get(f"v_{o}")
            if v is None or abs(v - level * vdd) > 0.1 * vdd:
                raise CharError(f"{cell}: output {o} is {v} V with input state {s}, "
                                f"function says {level * vdd} V {where}")
        when = "" if s is None else ("!" if s == 0 else "") + ins[0]
        leakage.append({"when": when, "value": b["m"]["ileak"] * vdd * 1e9})  # nW

    # timing, energy and input capacitance at every point
    n = len(tables["slew"])
    res = {}
    for (tag, a, o, in_rise, out_rise, i, j, s, c, tstop) in points:
        what = f"{cell}: {arc_text(a, o, in_rise, out_rise, s, c)}"
        b = blocks.get(tag)
        err = nldm.block_error(b)
        if err:
            raise CharError(f"{what}: {err} {where}")
        m = b["m"]
        missing = [k[1:] + " %" for k in ("t20", "t50", "t80") if k not in m]
        if missing:
            raise CharError(f"{what}: no output transition (v({o}) never crossed "
                            f"{', '.join(missing)} of VDD) {where}")
        final = vdd if out_rise else 0.0
        if "vend" not in m or abs(m["vend"] - final) > 0.02 * vdd:
            raise CharError(f"{what}: output did not settle to {final} V within {num(tstop * 1e9)} ns "
                            f"(ends at {m.get('vend')} V) {where}")
        ramp = s * 1e-9 / 0.6
        delay = (m["t50"] - (nldm.T0 + ramp / 2)) * 1e9
        trans = abs(m["t80"] - m["t20"]) * 1e9
        energy = (-m["qdd"] * vdd - 0.5 * c * 1e-12 * vdd * vdd) * 1e12   # pJ, kit convention
        cin = abs(m["qin"]) / vdd * 1e12                                   # pF
        r = res.setdefault((a, o), {})
        edge = "rise" if out_rise else "fall"
        for key, val in ((f"cell_{edge}", delay), (f"{edge}_transition", trans),
                         (f"{edge}_power", energy)):
            r.setdefault(key, [[None] * n for _ in range(n)])[i][j] = val
        r.setdefault(f"cin_{'rise' if in_rise else 'fall'}", [[None] * n for _ in range(n)])[i][j] = cin
    if rc != 0:
        raise CharError(f"{cell}: ngspice exited with status {rc} {where}")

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
    nldm.atomic_write(args.out, json.dumps(result, indent=1, sort_keys=True) + "\n")
    return len(points)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--sym", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--tables", help="table index file (default char/tables.tsv)")
    ap.add_argument("--corners", help="corner file (default tech/sky130A/corners.tsv)")
    ap.add_argument("--work", help="folder for the deck and log (default: that of --out)")
    args = ap.parse_args()
    if os.path.exists(args.out):
        os.unlink(args.out)          # a failed run must not leave an old result looking current
    t = time.time()
    try:
        npts = characterise(args)
    except CharError as e:
        print(f"char ERROR: {e}", file=sys.stderr)
        return 1
    print(f"char {args.corner} {args.cell}: {npts} transients, {time.time() - t:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
