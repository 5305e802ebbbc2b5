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
of simulating. The decisions read only the measurements they need: each must be in the log and
be a number (simcheck_measured), and ngspice must exit with status 0 (bench_ngspice_status).
The deck and log are in the run's own folder OUT/work/CELL_CORNER (ngspice's working folder, made
fresh); writes OUT/CELL_CORNER.res and a copy of the log, OUT/CELL_CORNER.log; prints one PASS/FAIL
line; exit 1 on failure. Each failure line starts with the gate that decided it, e.g. "[simcheck_level]".
"""
import argparse
import os
import shutil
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
    """Run the deck in the run's own folder (a non-zero exit status of ngspice raises), or (--log)
    read an earlier run's log; (values, unparsable lines, log, seconds): benchlib.read_meas."""
    if a.log:
        log, secs = open(a.log).read(), 0.0
    else:
        _, log, secs = bl.run_ngspice(deck, a.deck, f"{a.cell} {a.corner}")
    vals, bad = bl.read_meas(log)
    return vals, bad, log, secs


def judge(expect, vals, bad, vdd, tol, level_gate, log):
    """The decisions on one run's measurements. expect: (output, state index, state text, bit) of
    every output in every state; vals: the min and max of each over its window (OUTPUT_K_min/max);
    bad: the measurement lines whose value is not a number; log: the log they came from.
    Returns the failures, each led by the gate that decided it."""
    errors = []
    for o, k, label, bit in expect:
        names = (f"{o}_{k}_min".lower(), f"{o}_{k}_max".lower())
        # GATE: simcheck_measured: every measurement the decisions need is in the log and is a
        # number (ngspice that did not make one, or a line that does not parse, fails naming it)
        unread = [f"'{bad[n]}' is not a number" if n in bad else f"no {n}" for n in names if n not in vals]
        if unread:
            errors.append(f"[simcheck_measured] state {k}: {o} not measured ({'; '.join(unread)}) in {log}")
            continue
        lo, hi = (vals[n] for n in names)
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


def levels(expect, vals, outs):
    """The swing of each output: VOL, the greatest low level (the largest maximum over the states the
    model puts at 0), and VOH, the least high level (the smallest minimum over the states at 1), in
    any order of the states (tests/order_test.py); None for an output with no such state measured."""
    vol = {o: max((vals[f"{o}_{k}_max".lower()] for oo, k, _, bit in expect if oo == o and bit == 0
                   and f"{o}_{k}_max".lower() in vals), default=None) for o in outs}
    voh = {o: min((vals[f"{o}_{k}_min".lower()] for oo, k, _, bit in expect if oo == o and bit == 1
                   and f"{o}_{k}_min".lower() in vals), default=None) for o in outs}
    return vol, voh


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
    vals, bad, log, secs = measure(deck, a)
    errors = judge(expect, vals, bad, vdd, cond["swing_tol"] * vdd, "simcheck_level", a.logname)
    for o in outs:
        if {bit for oo, _, _, bit in expect if oo == o} != {0, 1}:  # NOGATE: the model, not the cell
            errors.append(f"{o} never both 0 and 1 in the sequence")
    vol, voh = levels(expect, vals, outs)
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
    vals, bad, log, secs = measure(deck, a)
    # the same decisions as the logic cells' on the one state after power-up, with tie_tol
    errors = judge([("HI", 0, "after power-up", 1), ("LO", 0, "after power-up", 0)], vals, bad, vdd,
                   cond["tie_tol"] * vdd, "simcheck_tie_level", a.logname)
    hi, lo = vals.get("hi_0_min"), vals.get("lo_0_max")
    detail = (f"power-up 0->{vdd} V in 10 ns, {rload:g} kOhm to the opposite rail + {cload:g} fF on each output; "
              + (f"HI {hi:.4f} V ({vdd - hi:.4f} V below VDD), LO {1000 * lo:.3f} mV" if hi is not None and lo is not None else ""))
    return errors, detail, secs, log


class NoLog(Exception):
    """--log names no file: there is nothing to decide on"""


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
    name = f"{a.cell}_{a.corner}"
    base = os.path.join(a.out, name)
    res = base + ".res"
    if os.path.exists(res):
        os.remove(res)
    if os.path.exists(base + ".log") and not a.log:
        os.remove(base + ".log")
    try:
        if a.log and not os.path.isfile(a.log):
            raise NoLog(f"no log {a.log} to decide on (nothing was measured)")
        corner = bl.corners()[a.corner]
        cond = bl.conditions()
        c = bl.cell_info(a.cell, a.cells)
        a.netlist = bl.netlist(a.cell, a.ext)
        c["ports"] = bl.subckt_ports(a.netlist, a.cell)
        if not a.log:
            # the run's own folder OUT/work/CELL_CORNER: deck, log, ngspice's working folder
            a.deck = os.path.join(bl.run_folder(a.out, name), name + ".spice")
        a.logname = a.log or os.path.splitext(a.deck)[0] + ".log"
        run = check_tie if c["kind"] == "tie" else check_logic
        try:
            errors, detail, secs, log = run(a.cell, corner, a, cond, c)
        finally:
            if not a.log and os.path.exists(a.logname):
                # the log beside the result too: the gate cases (tests/cases/simset) read it there
                shutil.copyfile(a.logname, base + ".log")
    except NoLog as e:  # GATE: sim_input_refused (a log to decide on that is not there fails, one line)
        errors, detail, secs = [f"[sim_input_refused] {e}"], "", 0.0
    except bl.NgspiceError as e:
        errors, detail, secs = [f"[bench_ngspice_status] {e}"], "", 0.0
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
