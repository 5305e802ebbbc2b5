#!/usr/bin/env python3
"""Re-simulate one arc per cell on its extracted netlist and compare with the Liberty tables.

  resim.py --lib lib/mazebufgen__tt_025C_1v80.lib --corner tt_025C_1v80 \
           --celldir build/cells --extdir build/extract [--tol 0.10] [--work build/lib/resim]
           [--measured FILE]

The point is off the table grid on both axes (geometric middle of slew indices 3-4 and load
indices 4-5, 1-based), so the check covers interpolation as well as characterisation. The
bench is a session of the timing engine (timing.py) of its own, independent of the
characterisation run: the cells in sessions of CHUNK cells (one transient over a circuit
holding every cell grows faster than the cell count: 48 cells took 1.4 x as long as 24 and
24 others apart), each with its own source and load, a 1 ps maximum step (the characteriser uses window/1000), both input
edges in one transient. cell_rise, cell_fall, rise_transition and fall_transition of the arc
(the bilinear table value) must each be within --tol of the simulated value. Cells without arcs
(tie) are checked on leakage instead (same tolerance, or a difference below ngspice's current
resolution ABSTOL x vdd). Prints one line per cell and "resim: N passed, M failed"; exit status
1 on any failure or missing cell.

Each session runs in its own folder, WORK/work/resim_CORNER_I (deck, log, ngspice's working folder).
Measuring and comparing are apart: the measurements are written to WORK/measured.json (with the
point, arc and netlist digest of each cell); --measured FILE compares a Liberty file with them
without simulating (the gate cases of tests/lib_test.sh), and refuses them (exit 2) when the
Liberty's point or arc, or a netlist, is not the one they were measured on.
"""
import argparse
import hashlib
import json
import os
import sys

import libparse
import nldm
import timing
from nldm import num
from timing import TimingError

TMAX = 1e-12
CHUNK = 4         # cells per ngspice session
ABSTOL_A = 1e-12  # ngspice default abstol; no deck here or in the characteriser changes it
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def lib_cells(path):
    if not os.path.exists(path):
        raise TimingError(f"missing Liberty {path}")
    with open(path) as f:
        root = libparse.parse(f.read())
    return {c.args[0]: c for c in root.groups[0].find("cell")}


def arc_tables(cell):
    """The first output pin with a timing group: (input, output, unate, {name: table})."""
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            tabs = {k: libparse.table(t.find(k)[0]) for k in KEYS}
            return t.attrs["related_pin"], pin.args[0], t.attrs["timing_sense"], tabs
    return None


def digest(path):
    if not os.path.exists(path):
        raise TimingError(f"missing netlist {path}")
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def make_plan(libc, cells, extdir):
    """What to simulate for each cell of the Liberty: {cell: point}; the point is what the
    measurement depends on (with the netlist), the tables are kept apart for the comparison."""
    plan, tabs = {}, {}
    for c in cells:
        if c not in libc:
            continue
        p = {"netlist": digest(os.path.join(extdir, c, f"{c}_rc.spice"))}
        arc = arc_tables(libc[c])
        if arc is None:
            p["kind"] = "leak"
        else:
            ain, out, unate, tabs[c] = arc
            slews, loads, _ = tabs[c]["cell_rise"]
            p.update(kind="arc", ain=ain, out=out, unate=unate,
                     sl=nldm.geo_mid(slews[2], slews[3]), cl=nldm.geo_mid(loads[3], loads[4]), lmax=loads[-1])
        plan[c] = p
    return plan, tabs


def measure(a, corner, cells, plan):
    """The cells of the plan in sessions of CHUNK: {cell: {figure: value}} (a figure a session did
    not give is missing), the sessions' errors and the largest exit status."""
    todo = [c for c in cells if c in plan]
    m = {"corner": a.corner, "plan": plan, "sim": {}, "errors": [], "rc": 0, "see": []}
    for i in range(0, len(todo), CHUNK):
        part = measure_session(a, corner, todo[i:i + CHUNK], plan, f"resim_{a.corner}_{i // CHUNK}")
        m["sim"].update(part["sim"])
        m["errors"] += part["errors"]
        m["rc"] = max(m["rc"], part["rc"])
        m["see"].append(part["see"])
    m["see"] = " ".join(m["see"])
    return m


def measure_session(a, corner, cells, plan, name):
    """One ngspice session for the given cells of the plan: {cell: {figure: value}}, the session's
    errors and its exit status."""
    vdd = corner["vdd"]
    s = timing.Session("resim", corner, a.work, name)      # run folder WORK/work/NAME
    body, leak, arcs, tstop = [], [], [], 0.0
    for k, c in enumerate(c for c in cells if c in plan):
        p = plan[c]
        sub, ports = s.cell("d", c, os.path.join(a.extdir, c, f"{c}_rc.spice"))
        if p["kind"] == "leak":
            # no timing arc: leakage with its own supply so that it can be read alone
            info = nldm.read_sym(os.path.join(a.celldir, c + ".sym"), c)
            nodes = {q: f"{q.lower()}_{k}" for q, _ in info["pins"]}
            body.append(timing.instance(f"c{k}", sub, ports, nodes, supply=f"vp{k}"))
            body.append(f"vp{k} vp{k} 0 {vdd}")
            leak.append((c, k))
            continue
        sl, cl = p["sl"], p["cl"]
        ramp = sl * 1e-9 / 0.6
        settle = 0.5e-9 + 25e-9 * cl / p["lmax"]
        t1 = timing.T0 + ramp + settle                  # second (falling) input edge
        tstop = max(tstop, t1 + ramp + settle)
        nin, nout = f"in{k}", f"out{k}"
        body += [timing.instance(f"c{k}", sub, ports, {p["ain"]: nin, p["out"]: nout}),
                 f"vin{k} {nin} 0 pwl(0 0 {timing.T0:.6e} 0 {timing.T0 + ramp:.6e} {vdd} "
                 f"{t1:.6e} {vdd} {t1 + ramp:.6e} 0)",
                 f"cl{k} {nout} 0 {cl * 1e-12:.6e}"]
        arcs.append((c, k, ramp, t1))
    s.circuit += [f"vsup vpwr 0 {vdd}"] + body
    if leak:
        s.control += ["option gmin=1e-15"] + timing.block("leak", ["op"] + [
            x for c, k in leak for x in (f"let il{k} = -i(vp{k})", f"echo M leak il{k} $&il{k}")])
        s.control += ["option gmin=1e-12"]
    meas = []
    for (c, k, ramp, t1) in arcs:
        pos = plan[c]["unate"] == "positive_unate"
        # input rise at T0, fall at t1; positive unate: output follows
        for edge, t_in, out_dir in (("r", timing.T0, "rise" if pos else "fall"),
                                    ("f", t1, "fall" if pos else "rise")):
            for lvl, frac in (("50", 0.5), ("20", 0.2), ("80", 0.8)):
                name = f"t{lvl}_{edge}{k}"
                meas += [f"meas tran {name} when v(out{k})={vdd * frac:.6g} {out_dir}=1 from={t_in:.6e}"]
                meas += timing.echo("tran", [name])
    if arcs:
        s.control += timing.block("tran", [f"tran {TMAX:.1e} {tstop:.6e} 0 {TMAX:.1e}"] + meas)
    spice = s.run(f"resim {a.corner} {name}")
    vals, errors = {}, []
    for tag in ("leak", "tran"):
        err = spice.error(tag) if tag in spice.blocks else None
        if err:     # its values may be stale: the cells it holds fail below as not simulated
            errors.append(f"{tag}: {err} {spice.see}")
        elif tag in spice.blocks:
            vals.update(spice.blocks[tag]["m"])
    sims = {}
    for c, k in leak:
        v = vals.get(f"il{k}")
        sims[c] = {} if v is None else {"leakage": v * vdd * 1e9}        # nW
    for (c, k, ramp, t1) in arcs:
        pos = plan[c]["unate"] == "positive_unate"
        sims[c] = {}
        for edge, t_in in (("r", timing.T0), ("f", t1)):
            t50, t20, t80 = (vals.get(f"t{l}_{edge}{k}") for l in ("50", "20", "80"))
            d = "rise" if (edge == "r") == pos else "fall"
            if None not in (t50, t20, t80):
                sims[c][f"cell_{d}"] = (t50 - (t_in + ramp / 2)) * 1e9                    # ns
                sims[c][f"{d}_transition"] = abs(t80 - t20) * 1e9
    return {"sim": sims, "errors": errors, "rc": spice.rc, "see": spice.see}


def compare(a, corner, cells, libc, tabs, m):
    """The gate: every figure of the Liberty against the measured one. Returns the failures."""
    vdd = corner["vdd"]
    fails = []
    for c in cells:
        if c not in libc:
            print(f"RESIM {c}: FAIL not in {a.lib}")
            fails.append(c)
    for e in m["errors"]:
        print(f"resim: {e}")
    npass = 0
    for c in (c for c in cells if c in libc):
        p, sim = m["plan"][c], m["sim"].get(c, {})
        if p["kind"] == "leak":
            table_nw = float(libc[c].attrs["cell_leakage_power"])
            if "leakage" not in sim:
                print(f"RESIM {c}: FAIL leakage not simulated {m['see']}")
                fails.append(c)
                continue
            v = sim["leakage"]
            # GATE: resim_tol (leakage: the table within --tol of the simulated value)
            err = abs(table_nw - v) / abs(v) if v else float("inf")
            # ngspice resolves currents to ABSTOL only: two leakages that differ by less than
            # ABSTOL x vdd are the same measurement (a tie whose devices all sit at Vds = 0 leaks
            # below it); anything larger is held to the relative tolerance
            floor_nw = ABSTOL_A * vdd * 1e9
            # GATE: resim_leak_floor (a difference up to the simulator's resolution passes)
            below = abs(table_nw - v) <= floor_nw
            ok = err <= a.tol or below
            note = f"(difference below the simulator's resolution {num(floor_nw)} nW) " if below and err > a.tol else ""
            print(f"RESIM {c} leakage: table {num(table_nw)} nW sim {num(v)} nW err {err * 100:.2f} % "
                  + note + f"{'PASS' if ok else 'FAIL'}")
            npass += ok
            if not ok:
                fails.append(c)
            continue
        res, ok = [], True
        for d in ("rise", "fall"):
            if f"cell_{d}" not in sim:
                print(f"RESIM {c}: FAIL arc {p['ain']}->{p['out']} output {d}: no output transition {m['see']}")
                ok = False
                continue
            for key in (f"cell_{d}", f"{d}_transition"):
                v = sim[key]
                xs, ys, rows = tabs[c][key]
                tv = nldm.interp2(xs, ys, rows, p["sl"], p["cl"])
                # GATE: resim_tol (delay, transition: the bilinear table value within --tol of the simulated one)
                err = abs(tv - v) / abs(v) if v else float("inf")
                ok &= err <= a.tol
                res.append(f"{key} {num(tv)}/{num(v)} ({err * 100:.1f} %)")
        print(f"RESIM {c} {p['ain']}->{p['out']} slew {num(p['sl'])} ns load {num(p['cl'])} pF: table/sim "
              + ", ".join(res) + f" {'PASS' if ok else 'FAIL'}")
        npass += ok
        if not ok:
            fails.append(c)
    if m["rc"] != 0:
        # NOGATE: ngspice did not finish: no limit, a tool that did not run
        print(f"resim: ngspice exit status {m['rc']} {m['see']}")
        fails.append("ngspice")
    print(f"resim: {npass} passed, {len(fails)} failed")
    return fails


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--celldir", required=True)
    ap.add_argument("--extdir", required=True)
    ap.add_argument("--tol", type=float, default=0.10)  # limit: spec/checks.tsv resim.tol
    ap.add_argument("--work", default="build/lib/resim")
    ap.add_argument("--measured", help="compare with these measurements (WORK/measured.json of a run)")
    a = ap.parse_args()
    try:
        return run(a)
    except TimingError as e:
        # NOGATE: bad input or stale measurements (missing Liberty/netlist, another point)
        print(f"resim ERROR: {e}")
        return 2


def run(a):
    corner = nldm.read_corners()[a.corner]
    cells = sorted(f[:-4] for f in os.listdir(a.celldir) if f.endswith(".sym"))
    if not cells:
        raise TimingError(f"no .sym in {a.celldir}")
    libc = lib_cells(a.lib)
    plan, tabs = make_plan(libc, cells, a.extdir)
    if a.measured:
        if not os.path.exists(a.measured):
            raise TimingError(f"missing measurements {a.measured}")
        with open(a.measured) as f:
            m = json.load(f)
        stale = [c for c in plan if m["plan"].get(c) != plan[c]]
        if m["corner"] != a.corner or stale:
            raise TimingError(f"{a.measured} was measured at another corner, point or netlist "
                              f"({m['corner']}; cells {', '.join(stale[:5]) or '-'}): run without --measured")
    else:
        m = measure(a, corner, cells, plan)
        timing.atomic_write(os.path.join(a.work, "measured.json"), json.dumps(m, indent=1, sort_keys=True) + "\n")
    return 1 if compare(a, corner, cells, libc, tabs, m) else 0


if __name__ == "__main__":
    sys.exit(main())
