#!/usr/bin/env python3
"""Datasheet point and self-loaded FO4 of one extracted cell beside its kit cell, in one session
of the timing engine (char/timing.py).

usage: characterise.py CELL CORNER [--cells DIR] [--ext DIR] [--kitext DIR] [--out build/sim/char]
                                   [--load-ff F] [--slew-ps S]

Our cell (d) and the kit cell of the same drive (k) sit in one deck, each with its own supply and
input source, all driven by the same pulse (slew_ps 10-90 %, timing/conditions.tsv).
- Datasheet point: load_per_unit_ff * drive on the output. tpd 50-50 % of the rising and falling
  output, 10-90 % transitions, input capacitance (charge drawn from the input source over an edge
  / VDD, Miller effect included), energy from VPWR per output transition (half of one full cycle,
  load included; and without the load's C*VDD^2/2), DC leakage with the input low and high.
- FO4: a copy of the cell drives fo4_fanout copies of itself, their outputs unloaded; the driver
  has its own supply. tpd 50-50 % per output edge and the driver's energy from its VPWR per
  transition.
- Tie cell: leakage, and the levels after power-up against opposing loads (tie_rsweep_kohm).
The whole bench runs at gmin 1e-15. Writes OUT/CELL_CORNER.json; the deck, log and subcircuit copies
are in the run's own folder OUT/work/CELL_CORNER (ngspice's working folder, made fresh: cells run at
once never share one). Any failure is one line naming the cell and the arc, exit 1 and no JSON.
"""
# NOGATE: fails only when a simulation does not run or an arc has no transition (a bench error, no limit)
import argparse
import json
import os
import sys
import time

import benchlib as bl

sys.path.insert(0, os.path.join(bl.ROOT, "char"))
import timing                        # noqa: E402  the timing engine lives in char/
from timing import TimingError       # noqa: E402


def kit_out(ports):
    return "X" if "X" in ports else "Y"


def logic(a, c, corner, cond, s, kit, kitnet):
    if len(c["inputs"]) != 1 or len(c["outputs"]) != 1:
        raise TimingError(f"{s.who}: the timing bench handles one input and one output")
    pin, out = c["inputs"][0], c["outputs"][0]
    inverting = bl.verilog_model(os.path.join(a.cells, a.cell + ".v"))({pin: 1})[out] == 0
    vdd = corner["vdd"]
    slew = a.slew_ps if a.slew_ps else cond["slew_ps"]
    load = a.load_ff if a.load_ff else cond["load_per_unit_ff"] * c["drive"]
    fanout = int(cond["fo4_fanout"])
    pwl, t1, t2, tstop = timing.pulse(vdd, slew, cond["half_period_ns"])
    sides = []   # suffix, subckt, ports, input pin, output pin, cell
    for x, name, net in (("d", a.cell, a.netlist), ("k", kit, kitnet)):
        sub, ports = s.cell(x, name, net)
        sides.append((x, sub, ports, pin if x == "d" else "A", out if x == "d" else kit_out(ports), name))
    # Vofs lifts every input to VDD for the input-high leakage point; 0 during the transient
    s.circuit += ["Vofs ofs 0 0"] + [f"Vin{x} in{x} ofs PWL({pwl})" for x, *_ in sides]
    s.circuit += [f"Vp{x} p{x} 0 {vdd}" for x, *_ in sides]
    s.circuit += [timing.instance(x, sub, ports, {p: f"in{x}", o: f"o{x}"}, supply=f"p{x}")
                  for x, sub, ports, p, o, _ in sides]
    s.circuit += [f"C{x} o{x} 0 {load}f" for x, *_ in sides]
    # FO4: driver f{x}0 on its own supply, the loads f{x}1.. on another, their outputs open
    for x, sub, ports, p, o, _ in sides:
        s.circuit += [f"Vfin{x} fin{x} ofs PWL({pwl})", f"Vfp{x} fp{x} 0 {vdd}", f"Vfl{x} fl{x} 0 {vdd}",
                      timing.instance(f"f{x}0", sub, ports, {p: f"fin{x}", o: f"fo{x}"}, supply=f"fp{x}")]
        s.circuit += [timing.instance(f"f{x}{j}", sub, ports, {p: f"fo{x}", o: f"fo{x}{j}"}, supply=f"fl{x}")
                      for j in range(1, fanout + 1)]
    s.control.append("option gmin=1e-15")
    for state, v in (("lo", 0), ("hi", vdd)):
        s.control.append(f"alter vofs dc = {v}")
        s.control += timing.block(f"leak_{state}", ["op"] + [
            y for x, *_ in sides for y in (f"let leak_{x} = -i(vp{x})", f"echo M leak_{state} leak_{x} $&leak_{x}")])
    s.control.append("alter vofs dc = 0")
    meas = []
    for x, *_ in sides:
        meas += timing.pulse_meas("pulse", x, f"in{x}", f"o{x}", f"vin{x}", f"vp{x}", vdd, t1, t2, tstop)
        meas += timing.pulse_meas("pulse", f"f{x}", f"fin{x}", f"fo{x}", f"vfin{x}", f"vfp{x}", vdd, t1, t2, tstop)
    s.control += timing.block("pulse", [f"tran 5p {tstop}n"] + meas)
    sim = s.run(f"datasheet point and FO4 of {a.cell} beside {kit} at {a.corner}")
    res = {"load_ff": load, "slew_ps": slew, "inverting": inverting, "fo4_fanout": fanout}
    for x, sub, ports, p, o, name in sides:
        arc = f"{s.who}: {name} arc {p}->{o}"
        lo = sim.values("leak_lo", f"{arc}, leakage with the input low", need=[f"leak_{x}"])[f"leak_{x}"]
        hi = sim.values("leak_hi", f"{arc}, leakage with the input high", need=[f"leak_{x}"])[f"leak_{x}"]
        m = timing.pulse_values(sim, "pulse", x, f"{arc} at {load:g} fF")
        fo4 = timing.pulse_values(sim, "pulse", f"f{x}", f"{arc} driving {fanout} copies of itself (FO4)")
        r = timing.pulse_figures(m, x, vdd, inverting, load_ff=load)
        f = timing.pulse_figures(fo4, f"f{x}", vdd, inverting)
        r.update(leak_lo_na=1e9 * lo, leak_hi_na=1e9 * hi, leak_na=1e9 * (lo + hi) / 2,
                 fo4_tpd_rise_ps=f["tpd_rise_ps"], fo4_tpd_fall_ps=f["tpd_fall_ps"],
                 fo4_delay_ps=(f["tpd_rise_ps"] + f["tpd_fall_ps"]) / 2, fo4_energy_fj=f["energy_fj"])
        res[x] = r
    sim.check_exit()
    return res


def tie(a, c, corner, cond, s, kit, kitnet):
    """Leakage (no load) and levels after power-up: VPWR ramps 0 -> VDD in 10 ns, each output
    carries the load and a resistor R to the opposite rail (swept), levels read 10 ns later."""
    vdd = corner["vdd"]
    load = cond["load_per_unit_ff"] * c["drive"]
    rs = [int(r * 1000) for r in cond["tie_rsweep_kohm"]]
    sides = [(x,) + s.cell(x, name, net) for x, name, net in (("d", a.cell, a.netlist), ("k", kit, kitnet))]
    s.circuit += [f"Vp{x} p{x} 0 PWL(0 0 10n {vdd})" for x, *_ in sides]
    s.circuit += [timing.instance(x, sub, ports, {"HI": f"hi_{x}", "LO": f"lo_{x}"}, supply=f"p{x}")
                  for x, sub, ports in sides]
    s.circuit += [y for x, *_ in sides for y in (f"Rh{x} hi_{x} 0 1e15", f"Rl{x} lo_{x} p{x} 1e15")]
    s.circuit += [y for x, *_ in sides for y in (f"Ch{x} hi_{x} 0 {load}f", f"Cl{x} lo_{x} 0 {load}f")]
    s.control += ["option gmin=1e-15"] + timing.block("pwrup", [
        "tran 10p 20n",
        "meas tran leak_d AVG i(vpd) FROM=19n TO=20n", "meas tran leak_k AVG i(vpk) FROM=19n TO=20n",
        "meas tran hi0_d MIN v(hi_d) FROM=19n TO=20n", "meas tran lo0_d MAX v(lo_d) FROM=19n TO=20n",
        *timing.echo("pwrup", ("leak_d", "leak_k", "hi0_d", "lo0_d"))])
    names = [f"v{hl}_{x}" for x, *_ in sides for hl in ("hi", "lo")]    # vhi_d: not the node hi_d
    for r in rs:
        s.control += [f"alter r{hl}{x} = {r}" for x, *_ in sides for hl in ("h", "l")]
        s.control += timing.block(f"r{r}", ["tran 10p 20n"] + [
            f"meas tran {n} {'MIN' if n.startswith('vhi') else 'MAX'} v({n[1:]}) FROM=19n TO=20n" for n in names]
            + timing.echo(f"r{r}", names))
    sim = s.run(f"tie levels of {a.cell} beside {kit} at {a.corner}")
    p = sim.values("pwrup", f"{s.who}: power-up without load", need=["leak_d", "leak_k", "hi0_d", "lo0_d"])
    res = {"load_ff": load, "tie": True}
    sweep = {r: sim.values(f"r{r}", f"{s.who}: power-up against {r} Ohm", need=names) for r in rs}
    for x, *_ in sides:
        lv = {r: (sweep[r][f"vhi_{x}"], sweep[r][f"vlo_{x}"]) for r in rs}
        rmin_ok, rmax_bad = tie_resistances(lv, vdd)
        res[x] = {"leak_na": -1e9 * p[f"leak_{x}"], "sweep": {str(r): lv[r] for r in rs},
                  "rmin_ok_ohm": rmin_ok, "rmax_bad_ohm": rmax_bad}
    res["d"]["hi0"], res["d"]["lo0"] = p["hi0_d"], p["lo0_d"]
    sim.check_exit()
    return res


def tie_resistances(lv, vdd):
    """(the smallest R that powers up right: HI >= VDD/2 >= LO, the largest that does not), None where
    there is none; lv: {R: (HI, LO)} in any order (the datasheet's smallest swept R that powers up right)."""
    ok = [r for r, (h, l) in lv.items() if h >= vdd / 2 and l <= vdd / 2]
    bad = [r for r in lv if r not in ok]
    return (min(ok) if ok else None), max(bad, default=None)


def characterise(a, jpath):
    t0 = time.time()
    who = f"{a.cell} {a.corner}"
    corners = bl.corners(every=True)
    if a.corner not in corners:
        raise TimingError(f"{who}: unknown corner (corners: {', '.join(corners)})")
    corner = corners[a.corner]
    try:
        cond = bl.conditions()
        c = bl.cell_info(a.cell, a.cells)
        a.netlist = bl.netlist(a.cell, a.ext)
        kit = bl.kit_ref(c["kind"], c["drive"])
        kitnet = os.path.abspath(os.path.join(a.kitext or os.path.join(a.ext, "kit"), kit, kit + "_rc.spice"))
        if not os.path.isfile(kitnet):
            raise bl.BenchError(f"missing kit netlist {kitnet}")
        kit_area = bl.lef_area(bl.KIT_LEF, kit)
    except (bl.BenchError, OSError) as e:
        raise TimingError(f"{who}: {e}")
    s = timing.Session(who, corner, a.out, f"{a.cell}_{a.corner}")    # run folder OUT/work/CELL_CORNER
    res = (tie if c["kind"] == "tie" else logic)(a, c, corner, cond, s, kit, kitnet)
    res.update(cell=a.cell, corner=a.corner, kit=kit, kind=c["kind"], style=c["style"],
               drive=c["drive"], area=c["area"], kit_area=kit_area,
               vdd=corner["vdd"], temp=corner["temp"], inputs=c["inputs"], outputs=c["outputs"],
               secs=time.time() - t0)
    timing.atomic_write(jpath, json.dumps(res, indent=1) + "\n")
    print(f"CHAR PASS {a.cell} {a.corner} ({res['secs']:.1f} s)", flush=True)


def main():
    p = argparse.ArgumentParser()
    p.add_argument("cell")
    p.add_argument("corner")
    p.add_argument("--cells", default=os.path.join(bl.ROOT, "build/cells"))
    p.add_argument("--ext", default=os.path.join(bl.ROOT, "build/extract"))
    p.add_argument("--kitext", default=None, help="kit extraction dir (default: EXT/kit)")
    p.add_argument("--out", default=os.path.join(bl.ROOT, "build/sim/char"))
    p.add_argument("--load-ff", type=float, default=None)
    p.add_argument("--slew-ps", type=float, default=None)
    a = p.parse_args()
    jpath = os.path.join(a.out, f"{a.cell}_{a.corner}.json")
    return timing.guarded("CHAR FAIL", jpath, lambda: characterise(a, jpath))


if __name__ == "__main__":
    sys.exit(main())
