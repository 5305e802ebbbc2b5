#!/usr/bin/env python3
"""Functional and swing check of one extracted cell at one corner against its Verilog model.

usage: simcheck.py CELL CORNER [--cells build/cells] [--ext build/extract] [--out build/sim/check]
                               [--log RUN.log]

One ngspice session. Inputs step through every input vector and every single-input toggle
from it (so each input rises and falls in every state of the others); each state is held for
half_period_ns. Over the last fifth of each state every output must be in the logic state the
Verilog model gives (read at VDD/2: gate simcheck_function) and within swing_tol * VDD of that
rail on both sides (gate simcheck_level). The tie cell gets the DC test of tpl/tie_check.spice
instead (the same two decisions, with tie_tol: simcheck_tie_level). --log decides on the
measurements of an earlier run's log (a copy of it: the gate cases, tests/cases/simset) instead
of simulating. Writes OUT/CELL_CORNER.{spice,log,res}; prints one PASS/FAIL line; exit 1 on
failure. Each failure line starts with the gate that decided it, e.g. "[simcheck_level]".
"""
import argparse
import os
import sys

import benchlib as bl


def port_map(ports, vdd_node="vpwr"):
    m = {"VGND": "0", "VNB": "0", "VPWR": vdd_node, "VPB": vdd_node}
    return " ".join(m.get(p, p) for p in ports)


def input_sequence(n):
    """Input vectors (as bit tuples) that toggle every input from every state of the others."""
    seq = []
    for v in range(2 ** n):
        for i in range(n):
            for w in (v, v ^ (1 << i)):
                if not seq or seq[-1] != w:
                    seq.append(w)
    return [tuple((w >> i) & 1 for i in range(n)) for w in seq]


def measure(deck, a):
    """Run the deck, or (--log) read the measurements of an earlier run's log; (values, log, seconds)."""
    if not a.log:
        return bl.run_ngspice(deck, a.deck)
    log = open(a.log).read()
    vals = {}
    for line in log.splitlines():
        m = bl.MEAS_RE.match(line.strip())
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals, log, 0.0


def judge(expect, vals, vdd, tol, level_gate):
    """The decisions on one run's measurements. expect: (output, state index, state text, bit) of
    every output in every state; vals: the min and max of each over its window (OUTPUT_K_min/max).
    Returns the failures, each led by the gate that decided it."""
    errors = []
    for o, k, label, bit in expect:
        lo, hi = vals.get(f"{o}_{k}_min".lower()), vals.get(f"{o}_{k}_max".lower())
        if lo is None or hi is None:  # NOGATE: a measurement ngspice did not make (a run that failed)
            errors.append(f"state {k}: no measurement of {o}")
            continue
        # GATE: simcheck_function: the output's logic state over the whole window (both extremes on
        # one side of VDD/2) equals the Verilog model's; a window that crosses VDD/2 is no state
        got = 1 if lo > vdd / 2 else 0 if hi < vdd / 2 else None
        if got != bit:
            errors.append(f"[simcheck_function] state {k} {label}: {o} {lo:.4f}..{hi:.4f} V is "
                          f"{'not settled' if got is None else got}, expected {bit}")
            continue
        # GATE: simcheck_level, simcheck_tie_level: both extremes within tol of the rail, on either side
        rail = bit * vdd
        if lo < rail - tol or hi > rail + tol:
            errors.append(f"[{level_gate}] state {k} {label}: {o} {lo:.4f}..{hi:.4f} V, expected {rail:g} V "
                          f"+-{tol:.4f} ({rail - tol:.4f}..{rail + tol:.4f})")
    return errors


def check_logic(cell, corner, a, cond, c):
    model = bl.verilog_model(os.path.join(a.cells, cell + ".v"))
    ins, outs = c["inputs"], c["outputs"]
    vdd, half = corner["vdd"], cond["half_period_ns"]
    ramp = cond["slew_ps"] / 0.8 / 1000.0                    # ns, 0-100 %
    seq = input_sequence(len(ins))
    sources = []
    for j, pin in enumerate(ins):
        pts, level = [(0.0, seq[0][j] * vdd)], seq[0][j]
        for k in range(1, len(seq)):
            if seq[k][j] != level:
                t = k * half
                pts += [(t, level * vdd), (t + ramp, seq[k][j] * vdd)]
                level = seq[k][j]
        pwl = " ".join(f"{t:.4f}n {v:.3f}" for t, v in pts)
        sources.append(f"V{pin} {pin} 0 PWL({pwl})")
    load = cond["load_per_unit_ff"] * c["drive"]
    meas, expect = [], []
    for k, vec in enumerate(seq):
        want = model(dict(zip(ins, vec)))
        t1, t0 = (k + 1) * half, (k + 1) * half - 0.2 * half   # the last fifth of the state
        for o in outs:
            if o not in want:
                raise bl.BenchError(f"{cell}: Verilog model does not drive {o}")
            meas.append(f"meas tran {o}_{k}_min MIN v({o}) FROM={t0:.4f}n TO={t1:.4f}n")
            meas.append(f"meas tran {o}_{k}_max MAX v({o}) FROM={t0:.4f}n TO={t1:.4f}n")
            expect.append((o, k, str(dict(zip(ins, vec))), want[o]))
    deck = bl.fill("check.spice", {
        "CELL": cell, "CORNER": a.corner, "MODELS": bl.MODELS, "LIB": corner["lib"],
        "NETLIST": a.netlist, "TEMP": corner["temp"], "VDD": vdd, "SOURCES": "\n".join(sources),
        "PORTS": port_map(c["ports"]), "LOADS": "\n".join(f"C{o} {o} 0 {load}f" for o in outs),
        "TSTOP": f"{len(seq) * half}n", "MEAS": "\n".join(meas)})
    vals, log, secs = measure(deck, a)
    errors = judge(expect, vals, vdd, cond["swing_tol"] * vdd, "simcheck_level")
    for o in outs:
        if {bit for oo, _, _, bit in expect if oo == o} != {0, 1}:  # NOGATE: the model, not the cell
            errors.append(f"{o} never both 0 and 1 in the sequence")
    # swing: the worst levels of the states the model puts at each rail
    vol = {o: max((vals[f"{o}_{k}_max".lower()] for oo, k, _, bit in expect if oo == o and bit == 0
                   and f"{o}_{k}_max".lower() in vals), default=None) for o in outs}
    voh = {o: min((vals[f"{o}_{k}_min".lower()] for oo, k, _, bit in expect if oo == o and bit == 1
                   and f"{o}_{k}_min".lower() in vals), default=None) for o in outs}
    ntrans = sum(1 for k in range(1, len(seq)) for j in range(len(ins)) if seq[k][j] != seq[k - 1][j])
    detail = (f"{ntrans} input transitions, {len(seq)} states, load {load:g} fF; "
              + "; ".join(f"{o}: VOL {1000 * vol[o]:.3f} mV VOH {voh[o]:.4f} V swing {100 * (voh[o] - vol[o]) / vdd:.2f}% of VDD"
                          for o in outs if vol[o] is not None and voh[o] is not None))
    return errors, detail, secs, log


def check_tie(cell, corner, a, cond, c):
    model = bl.verilog_model(os.path.join(a.cells, cell + ".v"))({})
    vdd, rload = corner["vdd"], cond["tie_load_kohm"]
    cload = cond["load_per_unit_ff"] * c["drive"]
    if set(c["outputs"]) != {"HI", "LO"} or model.get("HI") != 1 or model.get("LO") != 0:
        raise bl.BenchError(f"{cell}: tie bench expects outputs HI=1, LO=0 in the model")
    deck = bl.fill("tie_check.spice", {
        "CELL": cell, "CORNER": a.corner, "MODELS": bl.MODELS, "LIB": corner["lib"],
        "NETLIST": a.netlist, "TEMP": corner["temp"], "VDD": vdd, "PORTS": port_map(c["ports"]),
        "RLOAD": f"{rload:g}k", "CLOAD": f"{cload:g}f"})
    vals, log, secs = measure(deck, a)
    # the same decisions as the logic cells' on the one state after power-up, with tie_tol
    errors = judge([("HI", 0, "after power-up", 1), ("LO", 0, "after power-up", 0)], vals, vdd,
                   cond["tie_tol"] * vdd, "simcheck_tie_level")
    hi, lo = vals.get("hi_0_min"), vals.get("lo_0_max")
    detail = (f"power-up 0->{vdd} V in 10 ns, {rload:g} kOhm to the opposite rail + {cload:g} fF on each output; "
              + (f"HI {hi:.4f} V ({vdd - hi:.4f} V below VDD), LO {1000 * lo:.3f} mV" if hi is not None and lo is not None else ""))
    return errors, detail, secs, log


def main():
    p = argparse.ArgumentParser()
    p.add_argument("cell")
    p.add_argument("corner")
    p.add_argument("--cells", default=os.path.join(bl.ROOT, "build/cells"))
    p.add_argument("--ext", default=os.path.join(bl.ROOT, "build/extract"))
    p.add_argument("--out", default=os.path.join(bl.ROOT, "build/sim/check"))
    p.add_argument("--log", help="decide on this log's measurements instead of simulating")
    a = p.parse_args()
    os.makedirs(a.out, exist_ok=True)
    base = os.path.join(a.out, f"{a.cell}_{a.corner}")
    a.deck = base + ".spice"
    res = base + ".res"
    if os.path.exists(res):
        os.remove(res)
    try:
        corner = bl.corners()[a.corner]
        cond = bl.conditions()
        c = bl.cell_info(a.cell, a.cells)
        a.netlist = bl.netlist(a.cell, a.ext)
        c["ports"] = bl.subckt_ports(a.netlist, a.cell)
        run = check_tie if c["kind"] == "tie" else check_logic
        errors, detail, secs, log = run(a.cell, corner, a, cond, c)
        if "rror" in log and not errors:  # NOGATE: the simulator failed, no limit
            errors.append("ngspice reported an error (see log)")
    except (bl.BenchError, KeyError, OSError) as e:  # NOGATE: bad input (a missing file, model or corner)
        errors, detail, secs = [f"bench error: {e}"], "", 0.0
    status = "FAIL" if errors else "PASS"
    line = f"SIMCHECK {status} {a.cell} {a.corner} ({secs:.1f} s): {detail}"
    with open(res, "w") as f:
        f.write(line + "\n" + "".join(f"  {e}\n" for e in errors))
    print(line)
    for e in errors:
        print("  " + e)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
