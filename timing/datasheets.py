#!/usr/bin/env python3
"""Datasheets, the speed table and the Verilog specify delays from the characterisation results.

usage: datasheets.py [--cells NAME,NAME] [--char build/sim/char] [--sheets reports/datasheets]
                     [--speed reports/speed.md] [--speed-tsv reports/speed.tsv] [--specify lib/specify.tsv]
                     [--set reports/set/qcrit_tt.csv]
Each report names its run (flow/runinfo.py): the command, the commit, the cores, the date, and when
the ngspice results it reads were written.
--cells: the cells (default: the release); every one must have a result at every corner and, but
the tie, strike results in --set (a missing one fails, one line, nothing written). Each figure of
our cell is printed beside the kit cell's from the same ngspice session, with the ratio; the kit
cell is that of the same drive, or the kit's nearest drive where it has none (timing/kitref.tsv).
"""
# NOGATE: fails only on bad input (an unknown or repeated cell) or a missing result; it writes reports, no limit
import argparse
import json
import os
import sys

import benchlib as bl

sys.path.insert(0, os.path.join(bl.ROOT, "flow"))
import runinfo                       # noqa: E402

ROWS = [  # key, label, unit, format
    ("cin_ff", "input capacitance", "fF", "{:.2f}"),
    ("tpd_rise_ps", "tpd, output rising", "ps", "{:.1f}"),
    ("tpd_fall_ps", "tpd, output falling", "ps", "{:.1f}"),
    ("tr_ps", "output transition rise 10-90 %", "ps", "{:.1f}"),
    ("tf_ps", "output transition fall 90-10 %", "ps", "{:.1f}"),
    ("energy_fj", "energy per transition (from VPWR, load included)", "fJ", "{:.2f}"),
    ("energy_int_fj", "  of which internal (load C*VDD^2/2 removed)", "fJ", "{:.2f}"),
    ("leak_na", "leakage (mean of input low / high)", "nA", "{:.4g}"),
]


TIE_LEAK_RES_NA = 0.001   # ngspice's abstol, 1 pA, in nA

def targets():
    return {(r["style"], r["kind"]): r for r in bl.read_tsv(os.path.join(bl.BENCH, "targets.tsv"))}


FO4_ROWS = [  # self-loaded fan-out of four, from the same session (timing/characterise.py)
    ("fo4_delay_ps", "FO4 delay (self-loaded, fan-out 4)", "ps", "{:.1f}"),
    ("fo4_energy_fj", "FO4 energy per transition", "fJ", "{:.2f}"),
]


def delay(x):
    return (x["tpd_rise_ps"] + x["tpd_fall_ps"]) / 2


def ratio(a, b):
    return a / b if b else float("nan")


def nearest_note(tt):
    """'' when the kit cell is of our drive; else the words that say it is the kit's nearest drive."""
    same = bl.kit_pattern(tt["kind"]).replace("{D}", str(tt["drive"]))
    if tt["kit"] == same:
        return ""
    return (f", the kit's nearest drive (the kit has no `{same}`; timing/kitref.tsv: the larger drive on a tie; "
            f"both cells carry this cell's load, {tt['load_ff']:g} fF)")


def run_note(run, jsons):
    """The line that names the run: RUN (command, commit, cores, date) and when its results were written."""
    return (f"Run: {run}; the ngspice results it reads (timing/characterise.py, one session per cell and corner) "
            f"written {runinfo.file_times(jsons)}.")


def logic_sheet(cell, res, corners, run):
    tt = res[corners[0]]
    out = [f"# {cell}", "",
           f"{tt['style']} {tt['kind']}, drive {tt['drive']}, {tt['inputs'][0]} -> {tt['outputs'][0]}. "
           f"Reference: `{tt['kit']}`{nearest_note(tt)}, extracted from its layout by the same Magic commands "
           f"(R by extresist, C) and simulated in the same ngspice session as this cell "
           f"(timing/characterise.py on the timing engine, char/timing.py). Load {tt['load_ff']:g} fF, "
           f"input ramp {tt['slew_ps']:g} ps 10-90 %. FO4: the cell drives {tt['fo4_fanout']} copies of "
           f"itself (extracted, outputs unloaded) and the kit cell {tt['fo4_fanout']} copies of the kit "
           f"cell, from the same ramp; delay = mean of the output rise and fall tpd (50 %), energy "
           f"from the driving cell's VPWR per transition. "
           f"Models: `build/models/sky130.lib.spice` (`make models`: the kit's `combined/sky130.lib.spice` with "
           f"the benches' devices only); " +
           ", ".join(f"{k} = {res[k]['vdd']} V {res[k]['temp']:g} C" for k in corners) + ".", "", run, ""]
    hdr = "| figure | unit | " + " | ".join(f"{k} cell | {k} kit | {k} ratio" for k in corners) + " |"
    out += [hdr, "|" + "---|" * (2 + 3 * len(corners))]
    out.append(f"| area | um^2 | " + " | ".join(
        f"{res[k]['area']:.2f} | {res[k]['kit_area']:.2f} | {ratio(res[k]['area'], res[k]['kit_area']):.2f}"
        for k in corners) + " |")
    def figure(key, label, unit, fmt):  # one figure: ours, the kit's and the ratio at each corner
        return f"| {label} | {unit} | " + " | ".join(
            f"{fmt.format(res[k]['d'][key])} | {fmt.format(res[k]['k'][key])} | "
            f"{ratio(res[k]['d'][key], res[k]['k'][key]):.2f}" for k in corners) + " |"
    out += [figure(*r) for r in ROWS]
    out.append(f"| delay (mean of rise, fall) | ps | " + " | ".join(
        f"{delay(res[k]['d']):.1f} | {delay(res[k]['k']):.1f} | {ratio(delay(res[k]['d']), delay(res[k]['k'])):.2f}"
        for k in corners) + " |")
    out += [figure(*r) for r in FO4_ROWS]
    return out


def read_set(path):
    """Strike bench results (reports/set/qcrit_tt.csv, written by `make set-plots`):
    {cell: {(state, tau): row}}."""
    import csv
    out = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            out.setdefault(r["cell"], {})[(r["state"], float(r["tau_ps"]))] = r
    return out


def set_section(cell, kind, drive, strikes, plots="reports/set"):
    """Qcrit and propagated Qcrit at a few rise constants, beside the classic inverter of the same drive.
    plots: the folder of the strike plots (that of the strike results, reports/set for the release's),
    whose report names the strike bench's run."""
    q = strikes[cell]
    ref = strikes.get(f"classic_inv_{drive}") if cell != f"classic_inv_{drive}" else None
    if cell == f"classic_inv_{drive}":
        against = "nothing (this is the unhardened reference)"
    elif ref:
        against = f"`classic_inv_{drive}`" + (
            " (Qcrit only: a chain of buffers has twice the stages of a chain of inverters)" if kind != "inv" else "")
    elif cell in bl.release_cells() and f"classic_inv_{drive}" not in bl.release_cells():
        against = f"nothing (the library has no classic inverter of drive {drive})"
    else:  # a list of the user's: its strike results hold only its cells
        against = f"nothing (no `classic_inv_{drive}` among the strike results: list it with the cells to compare)"
    taus = [t for t in (2, 10, 20, 30) if ("high", t) in q] or sorted({t for _, t in q})
    corner = next(iter(q.values()))["corner"]
    report = "reports/set.md" if plots == "reports/set" else f"{plots}/set_{corner}.md"
    out = ["", f"## Single-event strikes ({corner})", "",
           "Chain of four copies of this cell, extracted; a double-exponential current (fall = 2.2 x rise) on the "
           "first output (`mazebufgen set`, `" + report + "`, which names the strike bench's run; read here from `"
           + f"{plots}/qcrit_{corner}.csv" + "`). Qcrit: the smallest charge that takes the struck "
           "output past VDD/2; at the fourth output: the smallest charge on the first output that flips the "
           "chain's fourth. fC, by bisection; in brackets: against " + against + ".", "",
           "| figure | node struck | " + " | ".join(f"rise {t:g} ps" for t in taus) + " |",
           "|---|---|" + "---|" * len(taus)]

    def cellv(r, key, refr):
        if not r[key]:  # no upset up to the largest charge the bench tried
            return "> %s" % r["q_max_fC" if key == "qcrit_fC" else "qprop_max_fC"]
        v = float(r[key])
        if refr and refr[key]:
            return f"{v:.1f} ({100 * (v / float(refr[key]) - 1):+.0f} %)"
        return f"{v:.1f}"
    for key, label in (("qcrit_fC", "Qcrit"), ("qprop_fC", "Qcrit at the fourth output")):
        for state, what in (("high", "high (to VGND)"), ("low", "low (to VPWR)")):
            out.append(f"| {label} | {what} | " + " | ".join(
                cellv(q[(state, t)], key, ref.get((state, t)) if ref and (kind == "inv" or key == "qcrit_fC") else None)
                for t in taus) + " |")
    r0 = q[("high", taus[0])], q[("low", taus[0])]
    share = ("; the error devices carry " + " / ".join(f"{100 * float(r['replica_share']):.0f} %" for r in r0)
             if r0[0]["replica_share"] else "")
    out.append("")
    out.append(f"Restoring current with the output held at VDD/2: {r0[0]['i_restore_uA']} uA (high) / "
               f"{r0[1]['i_restore_uA']} uA (low){share}. Switching time over charge and rise constant: "
               f"`{plots}/fig5_{cell}_{corner}.png`.")
    return out


def tie_sheet(cell, res, corners, run):
    tt = res[corners[0]]
    out = [f"# {cell}", "",
           f"Tie cell, outputs HI and LO. Reference: `{tt['kit']}` (extracted the same way, same ngspice "
           f"session). Each output carries {tt['load_ff']:g} fF and a resistor R to the opposite rail "
           f"while VPWR ramps from 0 to VDD in 10 ns; levels are read 10 ns later.", "", run, ""]
    out += ["| figure | unit | " + " | ".join(f"{k} cell | {k} kit" for k in corners) + " |",
            "|" + "---|" * (2 + 2 * len(corners))]
    out.append("| area | um^2 | " + " | ".join(f"{res[k]['area']:.2f} | {res[k]['kit_area']:.2f}" for k in corners) + " |")
    # a tie settles with every device at Vds = 0: its current lies below ngspice's resolution
    # (abstol 1 pA), where the simulated value is solver noise; state the bound, not the noise
    def leak(v):
        return f"< {TIE_LEAK_RES_NA:g}" if abs(v) < TIE_LEAK_RES_NA else f"{v:.3g}"
    out.append("| leakage (no load) | nA | " + " | ".join(
        f"{leak(res[k]['d']['leak_na'])} | {leak(res[k]['k']['leak_na'])}" for k in corners) + " |")

    def lowest_ok(x):
        r = x["rmin_ok_ohm"]
        return "none" if r is None else f"{r / 1000:g} k"
    out.append("| smallest swept R that powers up right | Ohm | " + " | ".join(
        f"{lowest_ok(res[k]['d'])} | {lowest_ok(res[k]['k'])}" for k in corners) + " |")
    for r in sorted(tt["d"]["sweep"], key=int):
        out.append(f"| HI / LO with R = {int(r) / 1000:g} k | V | " + " | ".join(
            "{:.3f} / {:.3f} | {:.3f} / {:.3f}".format(*res[k]["d"]["sweep"][r], *res[k]["k"]["sweep"][r])
            for k in corners) + " |")
    out += ["", "Our tie is two cross-coupled devices (no gate on a rail) and two diode-connected starters "
            "(`topologies/tie.topo`): the state HI = 0, LO = 1, in which both cross-coupled devices are off, turns "
            "the starters on, so the cell cannot latch there. Under a load much stronger than a gate "
            "(tens of kOhm to the opposite rail) its levels sag, where the kit's conb_1 (poly resistors "
            "to the rails) holds them."]
    return out


def shown(path):
    """A path as the reports name it: relative to the repository when inside it."""
    r = os.path.relpath(os.path.abspath(path), bl.ROOT)
    return os.path.abspath(path) if r.startswith("..") else r


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--cells", default=None, help="comma- or space-separated cell names (default: the release)")
    p.add_argument("--char", default=os.path.join(bl.ROOT, "build/sim/char"))
    p.add_argument("--sheets", default=os.path.join(bl.ROOT, "reports/datasheets"))
    p.add_argument("--speed", default=os.path.join(bl.ROOT, "reports/speed.md"))
    p.add_argument("--speed-tsv", default=os.path.join(bl.ROOT, "reports/speed.tsv"),
                   help="the same figures, unrounded, for flow/unmet/unmet.py")
    p.add_argument("--specify", default=os.path.join(bl.ROOT, "lib/specify.tsv"))
    p.add_argument("--set", default=os.path.join(bl.ROOT, "reports/set/qcrit_tt.csv"),
                   help="strike bench results (make set-plots)")
    p.add_argument("--command", default=None, help="the command the reports name (default: the make command "
                   "flow/timing.mk datasheets runs under, or this script's)")
    a = p.parse_args()
    run = runinfo.run_line(a.command or runinfo.command("flow/timing.mk", "datasheets", "timing/datasheets.py"))
    corners = list(bl.corners(every=True))
    release = bl.release_cells()
    try:
        cells = release if a.cells is None else bl.cell_list(a.cells.replace(",", " ").split(), "datasheets")
    except bl.BenchError as e:
        print(f"DATASHEETS: FAIL {e}")
        return 2
    data, missing, jsons = {}, [], {}
    for cell in cells:
        for k in corners:
            path = os.path.join(a.char, f"{cell}_{k}.json")
            if os.path.exists(path):
                data.setdefault(cell, {})[k] = json.load(open(path))
                jsons.setdefault(cell, []).append(path)
            else:
                missing.append(f"{cell} {k}")
    strikes = read_set(a.set) if os.path.exists(a.set) else {}
    missing += [f"{cell} strike bench ({a.set})" for cell in cells
                if cell not in strikes and not data.get(cell, {}).get(corners[0], {}).get("tie")]
    if missing:
        print("DATASHEETS: FAIL missing results: " + ", ".join(missing))
        return 1
    tg = targets()
    speed, spec, rows = [], [], []
    files = {}   # path -> text; written only when every one is made
    k0 = corners[0]
    plots = shown(os.path.dirname(os.path.abspath(a.set)))
    nearest = []
    for cell in cells:
        res = data[cell]
        tt = res[k0]
        note = run_note(run, jsons[cell])
        lines = tie_sheet(cell, res, corners, note) if tt.get("tie") else (
            logic_sheet(cell, res, corners, note) + set_section(cell, tt["kind"], tt["drive"], strikes, plots))
        files[os.path.join(a.sheets, cell + ".md")] = "\n".join(lines) + "\n"
        if nearest_note(tt):
            nearest.append(f"{cell} beside {tt['kit'].replace('sky130_fd_sc_hd__', '')}")
        if tt.get("tie"):
            continue
        d, kt = tt["d"], tt["k"]
        t = tg.get((tt["style"], tt["kind"]), {})
        dr = ratio(delay(d), delay(kt))
        ss = res["ss"]
        # balance at every corner (the clock buffers' limit holds at each)
        bals = {k: abs(res[k]["d"]["tpd_rise_ps"] - res[k]["d"]["tpd_fall_ps"]) / delay(res[k]["d"]) for k in corners}
        bal = bals[k0]
        er = ratio(d["energy_fj"], kt["energy_fj"])
        fo4_dr = ratio(d["fo4_delay_ps"], kt["fo4_delay_ps"])
        fo4_er = ratio(d["fo4_energy_fj"], kt["fo4_energy_fj"])
        verdict = []
        if t.get("delay_max", "-") != "-":
            verdict.append("delay " + ("met" if dr <= float(t["delay_max"]) else "MISSED")
                           + (", aim met" if dr <= float(t["delay_aim"]) else ""))
        if t.get("balance_max", "-") != "-":
            verdict.append("balance " + ("met" if max(bals.values()) <= float(t["balance_max"]) else "MISSED")
                           + " (" + ", ".join(corners) + ")")
        if t.get("energy_aim", "-") != "-":
            verdict.append("energy aim " + ("met" if er <= float(t["energy_aim"]) else "missed"))
        speed.append(
            f"| {cell} | {tt['kit'].replace('sky130_fd_sc_hd__', '')} | {tt['load_ff']:g} | "
            f"{d['tpd_rise_ps']:.1f} / {d['tpd_fall_ps']:.1f} | {kt['tpd_rise_ps']:.1f} / {kt['tpd_fall_ps']:.1f} | "
            f"**{dr:.2f}** | {ratio(delay(ss['d']), delay(ss['k'])):.2f} | "
            + " | ".join(f"{100 * bals[k]:.1f} %" for k in corners) + " | "
            f"{fo4_dr:.2f} | {fo4_er:.2f} | {ratio(d['cin_ff'], kt['cin_ff']):.2f} | {er:.2f} | {ratio(d['energy_int_fj'], kt['energy_int_fj']):.2f} | "
            f"{ratio(tt['area'], tt['kit_area']):.2f} | {t.get('delay_max', '-')} | {'; '.join(verdict) or '-'} |")
        rows.append([cell, tt["style"], tt["kind"], tt["drive"], dr, ratio(delay(ss["d"]), delay(ss["k"])), bal,
                     *[bals[k] for k in corners[1:]],
                     fo4_dr, fo4_er, ratio(d["cin_ff"], kt["cin_ff"]), er, ratio(d["energy_int_fj"], kt["energy_int_fj"]),
                     ratio(tt["area"], tt["kit_area"])])
        spec.append(f"{cell}\t{tt['inputs'][0]}\t{tt['outputs'][0]}\t{d['tpd_rise_ps'] / 1000:.4f}\t"
                    f"{d['tpd_fall_ps'] / 1000:.4f}\t{k0} {tt['vdd']}V {tt['temp']:g}C "
                    f"{bl.conditions()['load_per_unit_ff']:g}fF/unit {tt['slew_ps']:g}ps")
    sheets = shown(a.sheets)
    tie = any(data[c][k0].get("tie") for c in cells)
    files[a.speed] = (
        "# Speed of the extracted cells beside the kit (tt; the ss delay ratio and the balance at every corner)\n\n"
        "Each row comes from one ngspice session holding our cell and the kit cell of the same "
        "drive, both extracted from layout by the same Magic commands (R and C). "
        + ("Where the kit has no cell of our drive, the kit column names the kit's nearest drive (the "
           "larger on a tie, timing/kitref.tsv), loaded like our cell: " + ", ".join(nearest) + ". "
           if nearest else "")
        + f"{k0}: {data[cells[0]][k0]['vdd']} V, {data[cells[0]][k0]['temp']:g} C; load 10 fF per "
        "drive unit; input ramp 50 ps (10-90 %). delay = mean of tpd rise and fall; ratios are "
        "ours / kit. balance = |rise - fall| / mean, at each corner. Energy per transition from VPWR, load "
        "included (int: load CV^2/2 removed). FO4: the cell driving four copies of itself "
        "(extracted, outputs unloaded) against the kit cell driving four kit cells, same session, "
        "same ramp; FO4 delay = mean of the output rise and fall tpd, FO4 energy from the driving "
        "cell's VPWR per transition. Cin: charge drawn by the input over an edge / VDD. Details: "
        f"`{sheets}/NAME.md`; targets: `timing/targets.tsv`.\n\n"
        + run_note(run, [p for c in cells for p in jsons[c]]) + "\n\n"
        "| cell | kit | load fF | tpd r / f ps | kit r / f ps | delay ratio tt | ratio ss | "
        + " | ".join(f"balance {k}" for k in corners) + " | "
        "FO4 delay ratio | FO4 energy ratio | Cin ratio | energy ratio | int. energy ratio | area ratio | "
        "target | verdict |\n"
        "|" + "---|" * (15 + len(corners)) + "\n"
        + "\n".join(speed) + "\n"
        + (f"\nTie cell: see `{sheets}/tie_1.md` (DC levels under load, power-up).\n" if tie else ""))
    files[a.speed_tsv] = (
        "# ratios to the kit cell of the same drive "
        + (f"(or the kit's nearest drive: {', '.join(nearest)}) " if nearest else "")
        + f"({shown(a.speed)}), tt unless named\n"
        + "# " + run_note(run, [p for c in cells for p in jsons[c]]).replace("`", "") + "\n"
        "cell\tstyle\tkind\tdrive\tdelay_ratio\tdelay_ratio_ss\tbalance\t"
        + "".join(f"balance_{k}\t" for k in corners[1:]) + "fo4_delay_ratio\t"
        "fo4_energy_ratio\tcin_ratio\t"
        "energy_ratio\tenergy_int_ratio\tarea_ratio\n"
        + "".join("\t".join(str(x) if isinstance(x, (str, int)) else f"{x:.5f}" for x in r) + "\n" for r in rows))
    files[a.specify] = (
        "# cell\tinput\toutput\trise_ns\tfall_ns\tcondition  "
        "(tpd 50 %-50 % of the extracted cell, timing/characterise.py via make -f flow/timing.mk datasheets)\n"
        + "\n".join(spec) + "\n")
    write_all(files)
    print(f"DATASHEETS: PASS {len(cells)} datasheets, {a.speed}, {a.specify}")
    return 0


def write_all(files):
    """Every file through a temporary one beside it, renamed only when all are written: a failure
    leaves none half-written and the old ones in place."""
    tmps = []
    try:
        for path, text in files.items():
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
            tmps.append((path + ".tmp", path))
            with open(path + ".tmp", "w") as f:
                f.write(text)
        for tmp, path in tmps:
            os.replace(tmp, path)
    finally:
        for tmp, _ in tmps:
            if os.path.exists(tmp):
                os.unlink(tmp)


if __name__ == "__main__":
    sys.exit(main())
