#!/usr/bin/env python3
"""Independent bench: simulate one cell at one corner at the points a Liberty file will be checked at.

  bench.py --lib lib/mazebufgen__tt_025C_1v80.lib --cell NAME --corner tt_025C_1v80 \
           --netlist build/extract/NAME/NAME_rc.spice --out build/verify/tt_025C_1v80/NAME.json

Shares no code with char/ or timing/: its own deck, stimulus, `meas` lines and Liberty reader.
From the Liberty it takes only where to look (pin names and directions, each output's table
indices); what it measures is written to a JSON file that verify/check.py compares with any
Liberty file (every input state is simulated; the check matches each `when` to them).
One ngspice session: the models loaded once, every operating point and transient in .control.

What is measured (definitions in verify/README.md):
- each input state: supply current (leakage, gmin 1e-15) and the output levels;
- each (input, output) pair, both input edges, at the points of verify/points.tsv (every index
  point at a corner it names in an "every" row): the input a
  linear ramp 0-100 % over slew/0.6 (20-80 % = slew); delay 50 % to 50 %, output 20-80 %
  transition, supply charge and input charge from the ramp start to the end of the window,
  output level before and after.
Exit status 1 with one line naming cell, corner and point on any failure; no JSON then.
The session runs in a folder of its own, WORK/CELL_CORNER (its deck, its log and whatever ngspice
writes into its working folder), never shared with another session running beside it.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

import libread

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# the kit's combined library with the benches' devices only (make models: flow/models/subset.py)
MODELS = os.path.join(ROOT, "build", "models", "sky130.lib.spice")
T0 = 0.1e-9            # s: the ramp starts here; before it the cell sits at its DC point
SUPPLIES = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
# ngspice prints these and carries on; a block with any of them is a failed point
BAD = re.compile(r"timestep too small|singular matrix|aborted|no convergence|DC solution failed|"
                 r"error", re.I)
# a `meas` that finds no crossing, and the echo of its missing value: the value is left out and
# the caller decides (an output that does not move has no 50 % crossing)
NOT_FOUND = re.compile(r"Error: measure|Error: &\w+: no such variable")


class BenchError(Exception):
    pass


def data_rows(path):
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if line:
                yield line.split()


def corner_row(name):
    rows = list(data_rows(os.path.join(ROOT, "tech/sky130A/corners.tsv")))
    head = rows[0]
    for r in rows[1:]:
        c = dict(zip(head, r))
        if c["liberty"] == name:
            return {"section": c["section"], "temp": float(c["temp"]), "vdd": float(c["vdd"])}
    raise BenchError(f"corner {name} not in tech/sky130A/corners.tsv")


def points(path=os.path.join(HERE, "points.tsv")):
    pts, cap = [], None
    for r in data_rows(path):
        if r[0] == "point":
            pts.append((int(r[1]), int(r[2])))
        elif r[0] == "cap":
            cap = (int(r[1]), int(r[2]))
    if cap not in pts:
        pts.append(cap)        # the capacitance point must be simulated too
    return pts, cap


def every_point(corner, path=os.path.join(HERE, "points.tsv")):
    """Whether points.tsv has the bench simulate every index point of every table at CORNER (a row
    "every CORNER"), not only the points above."""
    return any(r[0] == "every" and r[1:2] == [corner] for r in data_rows(path))


def subckt_ports(netlist, cell):
    if not os.path.exists(netlist):
        raise BenchError(f"missing netlist {netlist}")
    with open(netlist) as f:
        for line in f:
            t = line.split()
            if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == cell:
                return t[2:]
    raise BenchError(f"no .subckt {cell} in {netlist}")


def window(slew_ns, load_pf, last_load_pf, steps=1000):
    """Stop time and largest step (s) of one transient (by default window/1000, ramp/10: within
    0.07 % of window/2000 and 0.1 % of window/10000 on pst_buf_16). The ramp plus 1 ns plus 20 ns at the
    table's last load (the kit scaled those loads to ~1.5 ns transitions, so ~13 time
    constants); the check then requires the output within 1 % of its rail at the end."""
    ramp = slew_ns * 1e-9 / 0.6
    tstop = T0 + ramp + 1e-9 + 20e-9 * load_pf / last_load_pf
    return ramp, tstop, min(tstop / steps, ramp * 100.0 / steps)


def block(tag, lines, names):
    return ([f"echo VBEGIN {tag}"] + lines + [f"echo VM {tag} {n} $&{n}" for n in names]
            + [f"echo VEND {tag}", "destroy all"])


def build(lib, cellname, corner, netlist, steps=1000):
    cell = lib.one("cell", cellname)
    if cell is None:
        raise BenchError(f"no cell {cellname} in the Liberty file")
    ports = subckt_ports(netlist, cellname)
    pins = {p.name: p.attrs.get("direction") for p in cell.all("pin")}
    signals = [p for p in ports if p not in SUPPLIES]
    if sorted(signals) != sorted(pins):
        raise BenchError(f"{cellname}: .subckt pins {signals} are not the Liberty pins {sorted(pins)}")
    ins = [p for p in signals if pins[p] == "input"]
    outs = [p for p in signals if pins[p] == "output"]
    vdd = corner["vdd"]
    node = {p: "n_" + p.lower() for p in signals}
    circ = [f".lib {MODELS} {corner['section']}",
            f".temp {corner['temp']}", ".option klu",      # KLU: 1.6x faster on pst_buf_16
            f".include {os.path.abspath(netlist)}",
            f"vsupply vpwr 0 {vdd}"]
    circ += [f"vin_{p.lower()} {node[p]} 0 pwl(0 0 1 0)" for p in ins]
    circ += [f"cload_{p.lower()} {node[p]} 0 1f" for p in outs]
    circ.append("xdut " + " ".join(SUPPLIES.get(p, node.get(p)) for p in ports) + f" {cellname}")
    ctl = ["set noaskquit", "set num_threads=1", "option gmin=1e-15"]
    plan = {"states": [], "transients": []}
    # every input state (the `when` of each leakage group is matched to one in the check)
    for k in range(2 ** len(ins)):
        st = {p: (k >> b) & 1 for b, p in enumerate(ins)}
        tag = "op" + "".join(str(st[p]) for p in ins)
        lines = [f"alter @vin_{p.lower()}[pwl] = [ 0 {vdd * v} 1 {vdd * v} ]" for p, v in st.items()]
        lines += ["op", "let ileak = -i(vsupply)"] + [f"let v_{o.lower()} = v({node[o]})" for o in outs]
        ctl += block(tag, lines, ["ileak"] + [f"v_{o.lower()}" for o in outs])
        plan["states"].append({"tag": tag, "inputs": st})
    ctl.append("option gmin=1e-12")
    pts, _ = points()
    every = every_point(corner["name"])
    for o in outs:
        pin = cell.one("pin", o)
        tims = pin.all("timing")
        if not tims:
            continue
        # where to simulate: the index of the output's first table (the check interpolates every
        # table of the file under test at exactly these slews and loads)
        first = next(t.one(k) for k in ("cell_rise", "cell_fall") for t in tims if t.one(k))
        slews, loads, _ = libread.table(first)
        if every:       # every index point of the tables (and the capacitance point among them)
            pts = [(i, j) for i in range(1, len(slews) + 1) for j in range(1, len(loads) + 1)]
        for a in ins:
            others = {p: 0.0 for p in ins if p != a}      # single-input cells: none
            for (i, j) in pts:
                s, c = slews[i - 1], loads[j - 1]
                ramp, tstop, tmax = window(s, c, loads[-1], steps)
                for edge in ("rise", "fall"):
                    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                    tag = f"tr_{a}_{o}_{edge}_{i}_{j}"
                    y, x = node[o], node[a]
                    lines = [f"alter @vin_{p.lower()}[pwl] = [ 0 {v} 1 {v} ]" for p, v in others.items()]
                    lines += [f"alter cload_{o.lower()} = {c * 1e-12:.6e}",
                              f"alter @vin_{a.lower()}[pwl] = [ 0 {v0} {T0:.6e} {v0} {T0 + ramp:.6e} {v1} ]",
                              f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
                              f"meas tran tin when v({x})={vdd / 2:.6g} cross=last",
                              f"meas tran tout when v({y})={vdd / 2:.6g} cross=last",
                              f"meas tran t20 when v({y})={vdd * 0.2:.6g} cross=last",
                              f"meas tran t80 when v({y})={vdd * 0.8:.6g} cross=last",
                              f"meas tran ti20 when v({x})={vdd * 0.2:.6g} cross=last",
                              f"meas tran ti80 when v({x})={vdd * 0.8:.6g} cross=last",
                              f"meas tran qsup integ i(vsupply) from={T0:.6e} to={tstop:.6e}",
                              f"meas tran qin integ i(vin_{a.lower()}) from={T0:.6e} to={tstop:.6e}",
                              f"meas tran vbeg find v({y}) at=0",
                              f"let vend = v({y})[length(v({y})) - 1]"]
                    ctl += block(tag, lines, ["tin", "tout", "t20", "t80", "ti20", "ti80", "qsup",
                                              "qin", "vbeg", "vend"])
                    plan["transients"].append({"tag": tag, "from": a, "to": o, "in_edge": edge,
                                               "i": i, "j": j, "slew": s, "load": c,
                                               "t0": T0, "tstop": tstop})
    deck = ([f"* verify/bench.py {cellname} {corner['name']}"] + circ
            + [".control"] + ctl + ["quit", ".endc", ".end", ""])
    return "\n".join(deck), plan, ins, outs


def run(deck, rundir, base):
    """One ngspice session in RUNDIR, the session's own folder (ngspice writes files into its
    working folder: two sessions side by side must not share one)."""
    if not os.path.isfile(MODELS):
        raise BenchError(f"missing model library {MODELS} (make models)")
    rundir = os.path.abspath(rundir)
    os.makedirs(rundir, exist_ok=True)
    sp, log = os.path.join(rundir, base + ".sp"), os.path.join(rundir, base + ".log")
    with open(sp, "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", sp], stdout=f, stderr=subprocess.STDOUT, env=env,
                            cwd=rundir).returncode
    with open(log) as f:
        return rc, f.read(), log


def parse_log(text):
    """Blocks (tag -> measurements and ngspice's complaints), the lines before the first block, and
    the measurement lines that cannot be parsed. A measurement line is "VM TAG NAME VALUE" in block TAG,
    or "VM TAG NAME" (ngspice's echo of a measurement that found nothing: left out, the caller
    decides); any other line starting "VM " (a value that is no number, a line outside its block)
    is unparsable: the caller fails on it rather than lose the value."""
    blocks, head, cur, unparsed = {}, [], None, []
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r"^V(BEGIN|END) (\S+)$", s)
        if m:
            cur = m.group(2) if m.group(1) == "BEGIN" else None
            if cur:
                blocks[cur] = {"bad": [], "m": {}}
            continue
        if s.startswith("VM ") or s == "VM":
            w = s.split()
            try:
                if cur is None or len(w) not in (3, 4) or w[1] != cur:
                    raise ValueError(s)
                if len(w) == 4:
                    blocks[cur]["m"][w[2]] = float(w[3])
            except ValueError:
                unparsed.append(s)
            continue
        if cur is None:
            head.append(s)
        elif BAD.search(s) and not NOT_FOUND.match(s):
            blocks[cur]["bad"].append(s)
    return blocks, head, unparsed


def bench(args):
    t_start = time.time()
    corner = dict(corner_row(args.corner), name=args.corner)
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    lib = libread.read(args.lib)
    deck, plan, ins, outs = build(lib, args.cell, corner, args.netlist, args.steps)
    work = args.work or os.path.join(os.path.dirname(os.path.abspath(args.out)), "work")
    if args.from_log:       # the decisions below on a session's log made before (the gate cases)
        with open(args.from_log) as f:
            rc, text, log = 0, f.read(), args.from_log
    else:
        rc, text, log = run(deck, os.path.join(work, f"{args.cell}_{args.corner}"), args.cell)
    blocks, head, unparsed = parse_log(text)
    if unparsed:
        raise BenchError(f"unparsable measurement line '{unparsed[0]}'"
                         + (f" and {len(unparsed) - 1} more" if len(unparsed) > 1 else "") + f" (see {log})")
    for line in head:
        if BAD.search(line) or "could not find" in line.lower():
            raise BenchError(f"ngspice failed before the first point: {line} (see {log})")
    vdd = corner["vdd"]

    def get(tag, names):
        b = blocks.get(tag)
        if b is None:
            raise BenchError(f"{tag}: not simulated (ngspice status {rc}, session ended early, see {log})")
        if b["bad"]:
            raise BenchError(f"{tag}: {b['bad'][0]} (see {log})")
        miss = [n for n in names if n not in b["m"]]
        if miss:
            raise BenchError(f"{tag}: no measurement {', '.join(miss)} (see {log})")
        return b["m"]

    states = []
    for st in plan["states"]:
        m = get(st["tag"], ["ileak"] + [f"v_{o.lower()}" for o in outs])
        states.append({"inputs": st["inputs"], "leakage_nw": m["ileak"] * vdd * 1e9,
                       "outputs": {o: m[f"v_{o.lower()}"] for o in outs}})
    trans = []
    for t in plan["transients"]:
        # tout, t20, t80 may be missing when the output does not move: kept as None, the check
        # reports such a pair as having no arc
        m = get(t["tag"], ["tin", "ti20", "ti80", "qsup", "qin", "vbeg", "vend"])
        r = dict(t)
        moved = abs(m["vend"] - m["vbeg"]) > 0.5 * vdd    # an arc; the check wants one exactly there
        # GATE: verify_bench_settle (the output within 1 % of VDD of its rail at the window's end;
        # limit: spec/checks.tsv verify.settle)
        if moved and abs(m["vend"] - round(m["vend"] / vdd) * vdd) > 0.01 * vdd:
            raise BenchError(f"{t['tag']}: output did not settle within {t['tstop'] * 1e9:.3g} ns "
                             f"(ends at {m['vend']:.4g} V, see {log})")
        if moved and not all(k in m for k in ("tout", "t20", "t80")):
            raise BenchError(f"{t['tag']}: output moved but a crossing is missing (see {log})")
        r.update({"v_begin": m["vbeg"], "v_end": m["vend"],
                  "out_edge": ("rise" if m["vend"] > m["vbeg"] else "fall") if moved else None,
                  "input_slew_ns": abs(m["ti80"] - m["ti20"]) * 1e9,
                  "supply_charge_c": -m["qsup"], "input_charge_c": abs(m["qin"])})
        if moved:
            r.update({"delay_ns": (m["tout"] - m["tin"]) * 1e9,
                      "transition_ns": abs(m["t80"] - m["t20"]) * 1e9})
        trans.append(r)
    if rc != 0:
        raise BenchError(f"ngspice exited with status {rc} (see {log})")
    out = {"cell": args.cell, "corner": corner, "lib": args.lib, "netlist": args.netlist,
           "inputs": ins, "outputs": outs, "states": states, "transients": trans}
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(out, f, indent=1, sort_keys=True)
    os.replace(tmp, args.out)
    print(f"verify bench {corner['name']} {args.cell}: {len(trans)} transients, "
          f"{time.time() - t_start:.1f} s", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for a in ("--lib", "--cell", "--corner", "--netlist", "--out"):
        ap.add_argument(a, required=True)
    ap.add_argument("--steps", type=int, default=1000,
                    help="largest time step = window / STEPS (and ramp / (STEPS/20)); for convergence studies")
    ap.add_argument("--work", help="the session runs in WORK/CELL_CORNER, a folder of its own holding its deck "
                    "and log (default WORK: OUT's folder/work)")
    ap.add_argument("--from-log", help="no simulation: read this ngspice log of the same deck "
                    "(tests/verify_lib_gates.py's cases of the settling gate)")
    args = ap.parse_args(argv)
    if os.path.exists(args.out):
        os.unlink(args.out)          # a failure leaves no stale result
    try:
        bench(args)
    except (BenchError, ValueError, KeyError) as e:   # NOGATE: besides the settling gate, a tool that did not run, an unparsable line or bad input
        print(f"verify bench {args.corner} {args.cell}: FAIL {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
