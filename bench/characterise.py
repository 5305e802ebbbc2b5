#!/usr/bin/env python3
"""Characterise one extracted cell beside its kit reference cell in one ngspice session.

usage: characterise.py CELL CORNER [--cells DIR] [--ext DIR] [--out build/sim/char]
                                   [--load-ff F] [--slew-ps S]

Defaults: load_per_unit_ff * drive on the output, slew_ps input (bench/conditions.tsv).
Measures, for the cell (d) and the kit cell (k): tpd of the rising and falling output (50 %
to 50 %), output transition 10-90 %, input capacitance (charge drawn from the input source
over a transition / VDD, Miller effect included), energy drawn from VPWR per output transition
(half of one full cycle, load included) and leakage (DC, input low and high, gmin 1e-15).
Writes OUT/CELL_CORNER.json (with the deck and log beside it); exit 1 on any missing figure.
"""
import argparse
import json
import os
import sys

import benchlib as bl

ROLE_NODES = {"VGND": "0", "VNB": "0"}


def ports(plist, supply, inputs, outputs):
    m = dict(ROLE_NODES, VPWR=supply, VPB=supply)
    m.update(inputs)
    m.update(outputs)
    return " ".join(m[p] for p in plist)


def logic(a, c, corner, cond, kit, kitnet):
    if len(c["inputs"]) != 1 or len(c["outputs"]) != 1:
        raise bl.BenchError(f"{a.cell}: the timing bench handles one input and one output")
    pin, out = c["inputs"][0], c["outputs"][0]
    model = bl.verilog_model(os.path.join(a.cells, a.cell + ".v"))
    inverting = model({pin: 1})[out] == 0
    vdd, half = corner["vdd"], cond["half_period_ns"]
    slew = a.slew_ps if a.slew_ps else cond["slew_ps"]
    load = a.load_ff if a.load_ff else cond["load_per_unit_ff"] * c["drive"]
    ramp = slew / 0.8 / 1000.0
    t1, t2 = 0.5, 0.5 + half
    tstop = t2 + half
    pwl = f"0 0 {t1}n 0 {t1 + ramp:.5f}n {vdd} {t2}n {vdd} {t2 + ramp:.5f}n 0"
    kports = bl.subckt_ports(kitnet, kit)
    meas = []
    h, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
    for x, src, node in (("d", "vind", "od"), ("k", "vink", "ok")):
        inp = "ind" if x == "d" else "ink"
        meas += [
            f"meas tran tp1_{x} TRIG v({inp}) VAL={h} RISE=1 TARG v({node}) VAL={h} CROSS=1",
            f"meas tran tp2_{x} TRIG v({inp}) VAL={h} FALL=1 TARG v({node}) VAL={h} CROSS=2",
            f"meas tran tr_{x} TRIG v({node}) VAL={lo} RISE=1 TARG v({node}) VAL={hi} RISE=1",
            f"meas tran tf_{x} TRIG v({node}) VAL={hi} FALL=1 TARG v({node}) VAL={lo} FALL=1",
            f"meas tran q1_{x} INTEG i({src}) FROM={t1 - 0.1}n TO={t2 - 0.1}n",
            f"meas tran q2_{x} INTEG i({src}) FROM={t2 - 0.1}n TO={tstop}n",
            f"meas tran e_{x} INTEG i(vp{x}) FROM={t1 - 0.1}n TO={tstop}n",
        ]
    deck = bl.fill("char.spice", {
        "CELL": a.cell, "KIT": kit, "CORNER": a.corner, "MODELS": bl.MODELS, "LIB": corner["lib"],
        "NETLIST": a.netlist, "KITNET": kitnet, "TEMP": corner["temp"], "VDD": vdd, "PWL": pwl,
        "PORTS_D": ports(c["ports"], "pd", {pin: "ind"}, {out: "od"}),
        "PORTS_K": ports(kports, "pk", {"A": "ink"}, {"X" if "X" in kports else "Y": "ok"}),
        "CLOAD": f"{load}f", "TSTOP": f"{tstop}n", "MEAS": "\n".join(meas)})
    vals, log, secs = bl.run_ngspice(deck, a.deck)
    res = {"load_ff": load, "slew_ps": slew, "inverting": inverting, "secs": secs}
    for x in ("d", "k"):
        need = [f"{n}_{x}" for n in ("tp1", "tp2", "tr", "tf", "q1", "q2", "e", "leak_lo", "leak_hi")]
        missing = [n for n in need if n not in vals]
        if missing:
            raise bl.BenchError(f"missing measurements {missing} (see {os.path.splitext(a.deck)[0]}.log)")
        v = {n: vals[f"{n}_{x}"] for n in ("tp1", "tp2", "tr", "tf", "q1", "q2", "e", "leak_lo", "leak_hi")}
        # input rise (edge 1) makes the output fall for an inverter
        rise, fall = (v["tp2"], v["tp1"]) if inverting else (v["tp1"], v["tp2"])
        res[x] = {
            "tpd_rise_ps": 1e12 * rise, "tpd_fall_ps": 1e12 * fall,
            "tr_ps": 1e12 * v["tr"], "tf_ps": 1e12 * v["tf"],
            "cin_ff": 1e15 * (abs(v["q1"]) + abs(v["q2"])) / 2 / vdd,
            "energy_fj": 1e15 * (-v["e"]) * vdd / 2,
            "energy_int_fj": 1e15 * ((-v["e"]) * vdd - load * 1e-15 * vdd ** 2) / 2,
            "leak_lo_na": 1e9 * v["leak_lo"], "leak_hi_na": 1e9 * v["leak_hi"],
            "leak_na": 1e9 * (v["leak_lo"] + v["leak_hi"]) / 2,
        }
    return res


def tie(a, c, corner, cond, kit, kitnet):
    vdd = corner["vdd"]
    load = cond["load_per_unit_ff"] * c["drive"]
    rs = [int(r * 1000) for r in cond["tie_rsweep_kohm"]]
    kports = bl.subckt_ports(kitnet, kit)
    deck = bl.fill("tie_char.spice", {
        "CELL": a.cell, "KIT": kit, "CORNER": a.corner, "MODELS": bl.MODELS, "LIB": corner["lib"],
        "NETLIST": a.netlist, "KITNET": kitnet, "TEMP": corner["temp"], "VDD": vdd,
        "PORTS_D": ports(c["ports"], "pd", {}, {"HI": "hi_d", "LO": "lo_d"}),
        "PORTS_K": ports(kports, "pk", {}, {"HI": "hi_k", "LO": "lo_k"}),
        "CLOAD": f"{load}f", "RSWEEP": " ".join(map(str, rs))})
    vals, log, secs = bl.run_ngspice(deck, a.deck)
    res = {"load_ff": load, "secs": secs, "tie": True}
    for x in ("d", "k"):
        if f"leak_{x}" not in vals:
            raise bl.BenchError(f"missing leakage of {x}")
        sweep = {}
        for r in rs:
            h, l = vals.get(f"hi_{x}_{r}"), vals.get(f"lo_{x}_{r}")
            if h is None or l is None:
                raise bl.BenchError(f"missing tie sweep point {x} {r}")
            sweep[r] = (h, l)
        ok = [r for r in rs if sweep[r][0] >= vdd / 2 and sweep[r][1] <= vdd / 2]
        res[x] = {"leak_na": -1e9 * vals[f"leak_{x}"], "sweep": {str(r): sweep[r] for r in rs},
                  "rmin_ok_ohm": min(ok) if ok else None,
                  "rmax_bad_ohm": max([r for r in rs if r not in ok], default=None)}
    if "hi0_d" not in vals:
        raise bl.BenchError("missing unloaded level")
    res["d"]["hi0"], res["d"]["lo0"] = vals["hi0_d"], vals["lo0_d"]
    return res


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
    os.makedirs(a.out, exist_ok=True)
    base = os.path.join(a.out, f"{a.cell}_{a.corner}")
    a.deck, jpath = base + ".spice", base + ".json"
    if os.path.exists(jpath):
        os.remove(jpath)
    try:
        corner, cond = bl.corners()[a.corner], bl.conditions()
        c = bl.cell_info(a.cell, a.cells)
        a.netlist = bl.netlist(a.cell, a.ext)
        c["ports"] = bl.subckt_ports(a.netlist, a.cell)
        kit = bl.kit_ref(c["kind"], c["drive"])
        kitnet = os.path.abspath(os.path.join(a.kitext or os.path.join(a.ext, "kit"), kit, kit + "_rc.spice"))
        if not os.path.isfile(kitnet):
            raise bl.BenchError(f"missing kit netlist {kitnet}")
        res = (tie if c["kind"] == "tie" else logic)(a, c, corner, cond, kit, kitnet)
    except (bl.BenchError, KeyError, OSError) as e:
        print(f"CHAR FAIL {a.cell} {a.corner}: {e}")
        return 1
    res.update(cell=a.cell, corner=a.corner, kit=kit, kind=c["kind"], style=c["style"],
               drive=c["drive"], area=c["area"], kit_area=bl.lef_area(bl.KIT_LEF, kit),
               vdd=corner["vdd"], temp=corner["temp"], inputs=c["inputs"], outputs=c["outputs"])
    with open(jpath, "w") as f:
        json.dump(res, f, indent=1)
    print(f"CHAR PASS {a.cell} {a.corner} ({res['secs']:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
