#!/usr/bin/env python3
"""Re-simulate one arc per cell on its extracted netlist and compare with the Liberty tables.

  resim.py --lib lib/mazebufgen__tt_025C_1v80.lib --corner tt_025C_1v80 \
           --celldir build/cells --extdir build/extract [--tol 0.10] [--work build/lib/resim]

The point is off the table grid on both axes (geometric middle of slew indices 3-4 and load
indices 4-5, 1-based), so the check covers interpolation as well as characterisation. The
bench is a session of the timing engine (timing.py) of its own, independent of the
characterisation run: all cells in one ngspice session, each with
its own source and load, a 1 ps maximum step (the characteriser uses window/300), both input
edges in one transient. cell_rise, cell_fall, rise_transition and fall_transition of the arc
must each be within --tol of the bilinear table value. Cells without arcs (tie) are checked
on leakage instead (same tolerance, or a difference below ngspice's current resolution ABSTOL x vdd). Prints one line per cell and
"resim: N passed, M failed"; exit status 1 on any failure or missing cell.
"""
import argparse
import os
import sys

import libparse
import nldm
import timing
from nldm import num
from timing import TimingError

TMAX = 1e-12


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
            tabs = {k: libparse.table(t.find(k)[0]) for k in
                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            return t.attrs["related_pin"], pin.args[0], t.attrs["timing_sense"], tabs
    return None


ABSTOL_A = 1e-12  # ngspice default abstol; no deck here or in the characteriser changes it

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--celldir", required=True)
    ap.add_argument("--extdir", required=True)
    ap.add_argument("--tol", type=float, default=0.10)
    ap.add_argument("--work", default="build/lib/resim")
    a = ap.parse_args()
    try:
        return run(a)
    except TimingError as e:
        print(f"resim ERROR: {e}")
        return 1


def run(a):
    corner = nldm.read_corners()[a.corner]
    vdd = corner["vdd"]
    cells = sorted(f[:-4] for f in os.listdir(a.celldir) if f.endswith(".sym"))
    if not cells:
        raise TimingError(f"no .sym in {a.celldir}")
    libc = lib_cells(a.lib)
    fails = [c for c in cells if c not in libc]
    for c in fails:
        print(f"RESIM {c}: FAIL not in {a.lib}")
    plan, leak_cells = [], []
    tstop = 0.0
    s = timing.Session("resim", corner, a.work, f"resim_{a.corner}")
    body = []
    for k, c in enumerate(c for c in cells if c in libc):
        sub, ports = s.cell("d", c, os.path.join(a.extdir, c, f"{c}_rc.spice"))
        arc = arc_tables(libc[c])
        info = nldm.read_sym(os.path.join(a.celldir, c + ".sym"), c)
        if arc is None:
            # no timing arc: leakage with its own supply so that it can be read alone
            nodes = {p: f"{p.lower()}_{k}" for p, _ in info["pins"]}
            body.append(timing.instance(f"c{k}", sub, ports, nodes, supply=f"vp{k}"))
            body.append(f"vp{k} vp{k} 0 {vdd}")
            leak_cells.append((c, k, float(libc[c].attrs["cell_leakage_power"])))
            continue
        ain, out, unate, tabs = arc
        slews, loads, _ = tabs["cell_rise"]
        sl = nldm.geo_mid(slews[2], slews[3])
        cl = nldm.geo_mid(loads[3], loads[4])
        ramp = sl * 1e-9 / 0.6
        settle = 0.5e-9 + 25e-9 * cl / loads[-1]
        t1 = timing.T0 + ramp + settle                  # second (falling) input edge
        tstop = max(tstop, t1 + ramp + settle)
        nin, nout = f"in{k}", f"out{k}"
        body += [timing.instance(f"c{k}", sub, ports, {ain: nin, out: nout}),
                 f"vin{k} {nin} 0 pwl(0 0 {timing.T0:.6e} 0 {timing.T0 + ramp:.6e} {vdd} "
                 f"{t1:.6e} {vdd} {t1 + ramp:.6e} 0)",
                 f"cl{k} {nout} 0 {cl * 1e-12:.6e}"]
        plan.append((c, k, ain, out, unate, tabs, sl, cl, ramp, t1))
    s.circuit += [f"vsup vpwr 0 {vdd}"] + body
    if leak_cells:
        s.control += ["option gmin=1e-15"] + timing.block("leak", ["op"] + [
            x for c, k, _ in leak_cells for x in (f"let il{k} = -i(vp{k})", f"echo M leak il{k} $&il{k}")])
        s.control += ["option gmin=1e-12"]
    meas = []
    for (c, k, ain, out, unate, tabs, sl, cl, ramp, t1) in plan:
        # input rise at T0, fall at t1; positive unate: output follows
        for edge, t_in, out_dir in (("r", timing.T0, "rise" if unate == "positive_unate" else "fall"),
                                    ("f", t1, "fall" if unate == "positive_unate" else "rise")):
            for lvl, frac in (("50", 0.5), ("20", 0.2), ("80", 0.8)):
                name = f"t{lvl}_{edge}{k}"
                meas += [f"meas tran {name} when v(out{k})={vdd * frac:.6g} {out_dir}=1 from={t_in:.6e}"]
                meas += timing.echo("tran", [name])
    if plan:
        s.control += timing.block("tran", [f"tran {TMAX:.1e} {tstop:.6e} 0 {TMAX:.1e}"] + meas)
    spice = s.run(f"resim {a.corner}")
    vals = {}
    for tag in ("leak", "tran"):
        err = spice.error(tag) if tag in spice.blocks else None
        if err:     # its values may be stale: the cells it holds fail below as not simulated
            print(f"resim: {tag}: {err} {spice.see}")
        elif tag in spice.blocks:
            vals.update(spice.blocks[tag]["m"])
    npass = 0
    for c, k, table_nw in leak_cells:
        v = vals.get(f"il{k}")
        if v is None:
            print(f"RESIM {c}: FAIL leakage not simulated {spice.see}")
            fails.append(c)
            continue
        sim = v * vdd * 1e9
        err = abs(sim - table_nw) / abs(table_nw) if table_nw else float("inf")
        # ngspice resolves currents to ABSTOL only: two leakages that differ by less than
        # ABSTOL x vdd are the same measurement (a tie whose devices all sit at Vds = 0 leaks
        # below it); anything larger is held to the relative tolerance
        floor_nw = ABSTOL_A * vdd * 1e9
        below = abs(sim - table_nw) <= floor_nw
        ok = err <= a.tol or below
        print(f"RESIM {c} leakage: table {num(table_nw)} nW sim {num(sim)} nW err {err * 100:.2f} % "
              + (f"(difference below the simulator's resolution {num(floor_nw)} nW) " if below and err > a.tol else "")
              + f"{'PASS' if ok else 'FAIL'}")
        npass += ok
        if not ok:
            fails.append(c)
    for (c, k, ain, out, unate, tabs, sl, cl, ramp, t1) in plan:
        res, ok = [], True
        for edge, t_in in (("r", timing.T0), ("f", t1)):
            t50, t20, t80 = (vals.get(f"t{l}_{edge}{k}") for l in ("50", "20", "80"))
            out_rise = (edge == "r") == (unate == "positive_unate")
            d = "rise" if out_rise else "fall"
            if None in (t50, t20, t80):
                print(f"RESIM {c}: FAIL arc {ain}->{out} output {d}: no output transition {spice.see}")
                ok = False
                continue
            sim = {f"cell_{d}": (t50 - (t_in + ramp / 2)) * 1e9, f"{d}_transition": abs(t80 - t20) * 1e9}
            for key, v in sim.items():
                xs, ys, rows = tabs[key]
                tv = nldm.interp2(xs, ys, rows, sl, cl)
                err = abs(v - tv) / abs(tv)
                ok &= err <= a.tol
                res.append(f"{key} {num(tv)}/{num(v)} ({err * 100:.1f} %)")
        print(f"RESIM {c} {ain}->{out} slew {num(sl)} ns load {num(cl)} pF: table/sim "
              + ", ".join(res) + f" {'PASS' if ok else 'FAIL'}")
        npass += ok
        if not ok:
            fails.append(c)
    if spice.rc != 0:
        print(f"resim: ngspice exit status {spice.rc} {spice.see}")
        fails.append("ngspice")
    print(f"resim: {npass} passed, {len(fails)} failed")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
