#!/usr/bin/env python3
"""Second, independent bench for the reported figures: reports/speed.tsv, the tables of
reports/datasheets/NAME.md and the Qcrit of reports/set/qcrit_tt.csv, or the same reports of a
user's list in the OUT of `make lib CELLS=...`. Each cell beside the kit cell of the
nearest drive the kit has, the larger on a tie.

It shares no code with timing/, char/ or src/strike/: its own deck writer, its own waveform reader
(wrdata columns, linear-interpolated crossings, trapezoid integrals) and its own strike bench with
the bisection in the .control loop. Commands:

  figures.py measure CELL CORNER [--ext DIR] [--out DIR]   our cell + kit cell + both FO4 rigs, one
                                                           ngspice session -> OUT/CELL_CORNER.tsv
                                                           (tie_1: power-up levels against each R)
  figures.py qcrit CELL [--ext DIR] [--out DIR]            chain of four, both states, the rise constants
                    [--state high|low]                     of figures_qcrit.tsv: Qcrit and the propagated
                                                           Qcrit (fourth output) -> OUT/CELL_qcrit.tsv
                                                           (one state: OUT/CELL_qcrit_STATE.tsv)
  figures.py compare [--meas DIR] [--reports DIR]          measured against committed, per tolerance of
                    [--cells TABLE]                        figures_tol.tsv; one line per miss, exit 1
  figures.py kits [CELL ...] [--list FILE]                 "CELL:KIT ..." (the kit cell of the nearest drive)
                                                           for flow/verify_figures.mk; a bad list: one line, exit 2
  figures.py table --out FILE CELL ...                     the cells table of a user's list (make lib CELLS=...):
                                                           tt and ss, Qcrit of every cell but a tie
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


# ---------- data files ----------
def read_tsv(path):
    """Rows of a tab-separated file with a header line; '#' lines are comments."""
    rows, head = [], None
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            cols = line.rstrip("\n").split("\t")
            if head is None:
                head = cols
            else:
                rows.append(dict(zip(head, cols)))
    return rows


def corner(name):
    for r in read_tsv(os.path.join(ROOT, "tech/sky130A/corners.tsv")):
        if r["corner"] == name:
            return {"section": r["section"], "temp": float(r["temp"]), "vdd": float(r["vdd"])}
    sys.exit(f"figures: unknown corner {name}")


def conditions():
    return {r["key"]: r["value"] for r in read_tsv(os.path.join(ROOT, "timing/conditions.tsv"))}


def kind_drive(cell):
    """classic_inv_4 -> ('inv', 4); pst_clkbuf_16 -> ('clkbuf', 16)."""
    parts = cell.split("_")
    return parts[-2], int(parts[-1])


def kit_cell(cell):
    """The kit cell CELL is measured beside: the pattern of its kind (timing/kitref.tsv) at the nearest
    drive the kit has, the larger on a tie (the kit's drives: tech/sky130A/kit_sites.tsv, from its LEF);
    the same drive wherever the kit has it (every release cell). pst_inv_3 -> inv_4, st_inv_5 -> inv_6."""
    kind, d = kind_drive(cell)
    pat = next((r["kitcell"] for r in read_tsv(os.path.join(ROOT, "timing/kitref.tsv")) if r["kind"] == kind), None)
    if pat is None:
        sys.exit(f"figures: no kit reference for kind {kind}")
    if "{D}" not in pat:
        return pat
    pre, post = pat.split("{D}")
    have = [int(k[len(pre):len(k) - len(post)]) for k in
            (r["kitcell"] for r in read_tsv(os.path.join(ROOT, "tech/sky130A/kit_sites.tsv")))
            if k.startswith(pre) and k.endswith(post) and k[len(pre):len(k) - len(post)].isdigit()]
    if not have:
        sys.exit(f"figures: no {pat} in tech/sky130A/kit_sites.tsv")
    return pre + str(min(have, key=lambda x: (abs(x - d), -x))) + post


class BadList(Exception):
    pass


def cell_list(names, listfile):
    """The names of a list (blank- or comma-separated, or a file with '#' comments), checked: each
    STYLE_KIND_DRIVE with a kind of timing/kitref.tsv, none twice. BadList names the first problem."""
    if listfile is not None:
        if names:
            raise BadList("give cells or --list, not both")
        if not os.path.isfile(listfile):
            raise BadList(f"--list {listfile}: no such file")
        names = [w for line in open(listfile) for w in line.split("#", 1)[0].split()]
    names = [w for n in names for w in n.replace(",", " ").split()]
    if not names:
        raise BadList("empty cell list")
    kinds = {r["kind"] for r in read_tsv(os.path.join(ROOT, "timing/kitref.tsv"))}
    seen = set()
    for n in names:
        if not re.fullmatch(r"[a-z0-9]+(_[a-z0-9]+)*_[0-9]+", n) or n.split("_")[-2] not in kinds:
            raise BadList(f"cell '{n}' is not STYLE_KIND_DRIVE with a kind of timing/kitref.tsv ({', '.join(sorted(kinds))})")
        if n in seen:
            raise BadList(f"cell '{n}' is given twice")
        seen.add(n)
    return names


def write_table(path, names):
    """The cells table of compare for a user's list: every cell at tt, ss and ff (the datasheets of
    flow/timing.mk report every corner), Qcrit of every cell but a tie (the strike bench of make lib
    runs every one-input cell)."""
    rows = [f"{n}\t1\t{0 if kind_drive(n)[0] == 'tie' else 1}\t1" for n in names]
    write_atomic(path, "# a user's list (verify/figures.py table)\ncell\tss\tqcrit\tff\n" + "\n".join(rows) + "\n")


def models():
    """The kit's combined library with the benches' devices only (make models: flow/models/subset.py)."""
    p = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "models", "sky130.lib.spice")
    if not os.path.isfile(p):
        sys.exit(f"figures: missing model library {p} (make models)")
    return p


def subckt(path, prefix):
    """The extracted netlist with its subcircuit renamed PREFIX_NAME (two files may not share a
    name: ngspice silently keeps one); returns (text, new name, pin list)."""
    if not os.path.exists(path):
        sys.exit(f"figures: missing netlist {path} (run make extract)")
    out, name, pins = [], None, None
    for line in open(path):
        w = line.split()
        if w and w[0].lower() == ".subckt":
            name, pins = f"{prefix}_{w[1]}", w[2:]
            line = " ".join([w[0], name] + pins) + "\n"
        out.append(line)
    if name is None:
        sys.exit(f"figures: no .subckt in {path}")
    return "".join(out), name, pins


def inst(iname, sub, pins, nets):
    """An instance connected by pin name (nets: pin -> net)."""
    return f"X{iname} " + " ".join(nets[p] for p in pins) + f" {sub}"


def run_dir(out, tag):
    """The folder of one session, OUT/work/TAG: its deck, log and waveforms, and whatever ngspice
    writes into its working folder; sessions side by side (make -j) never share one."""
    return os.path.join(out, "work", tag)


def run_ngspice(deck, workdir, tag):
    """Run one batch session in WORKDIR (run_dir: the session's own); returns stdout. ngspice exits
    0 on many failures: the callers require every value they need to be in the output."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{tag}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    return p.stdout + p.stderr


def echoed(text):
    """Lines 'VF key value' printed by the decks."""
    v = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "VF":
            v[w[1]] = float(w[2])
    return v


def write_atomic(path, text):
    d = os.path.dirname(path) or "."
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


# ---------- datasheet bench ----------
T1_NS = 0.5      # the input leaves 0 V here (timing/README.md: "low until 0.5 ns")


def measure(cell, cname, ext, out):
    c, cond = corner(cname), conditions()
    vdd = c["vdd"]
    _, drive = kind_drive(cell)
    load = float(cond["load_per_unit_ff"]) * drive
    slew = float(cond["slew_ps"]) * 1e-12
    half = float(cond["half_period_ns"]) * 1e-9
    fan = int(cond["fo4_fanout"])
    ramp = slew / 0.8                       # 10-90 % of an ideal ramp is 0.8 of it
    t1, t2 = T1_NS * 1e-9, T1_NS * 1e-9 + half
    tstop = t2 + half
    pwl = f"PWL(0 0 {t1:.6e} 0 {t1 + ramp:.6e} {vdd} {t2:.6e} {vdd} {t2 + ramp:.6e} 0)"
    kit = kit_cell(cell)
    lines = [f"* verify/figures.py: {cell} beside {kit} at {cname}",
             f".lib {models()} {c['section']}", f".temp {c['temp']}", ".option gmin=1e-15",
             # KLU: 1.7-1.9 x faster than Sparse on the x8/x16 decks; the figures move by < 0.03 %,
             # the kit cells' pA leakages by up to 1.3 % (solver round-off at ngspice's current resolution)
             ".option klu"]
    sides = {"u": os.path.join(ext, cell, f"{cell}_rc.spice"),
             "k": os.path.join(ext, "kit", kit, f"{kit}_rc.spice")}
    for x, path in sides.items():
        text, sub, pins = subckt(path, f"vf{x}")
        lines.append(text)
        outpin = [p for p in pins if p in ("Y", "X")]
        if len(outpin) != 1 or "A" not in pins:
            sys.exit(f"figures: {path}: expected pins A and one of Y/X, got {pins}")
        o = outpin[0]
        def nets(a, y, p):
            return {"A": a, o: y, "VGND": "0", "VNB": "0", "VPB": p, "VPWR": p}
        # the cell at the datasheet load; Vhi lifts its input to VDD for the input-high leakage
        lines += [f"Vp{x} p{x} 0 {vdd}", f"Vhi{x} b{x} 0 0", f"Vin{x} in{x} b{x} {pwl}",
                  inst(f"d{x}", sub, pins, nets(f"in{x}", f"o{x}", f"p{x}")), f"Cl{x} o{x} 0 {load}f"]
        # FO4: a copy driving FAN copies on a supply of their own, outputs open
        lines += [f"Vfp{x} fp{x} 0 {vdd}", f"Vfl{x} fl{x} 0 {vdd}", f"Vfin{x} fin{x} 0 {pwl}",
                  inst(f"f{x}", sub, pins, nets(f"fin{x}", f"fo{x}", f"fp{x}"))]
        lines += [inst(f"l{x}{i}", sub, pins, nets(f"fo{x}", f"nc{x}{i}", f"fl{x}")) for i in range(fan)]
    vecs = [f"{v}({n}{x})" for x in sides for v, n in
            (("v", "in"), ("v", "o"), ("i", "vin"), ("i", "vp"), ("v", "fin"), ("v", "fo"), ("i", "vfp"))]
    wav = f"{cell}_{cname}.dat"
    lines += [".control", "set num_threads=1", "op",
              "let lu = -i(vpu)", "let lk = -i(vpk)", "echo VF leak_lo_u $&lu", "echo VF leak_lo_k $&lk",
              f"alter vhiu dc={vdd}", f"alter vhik dc={vdd}", "op",
              "let lu = -i(vpu)", "let lk = -i(vpk)", "echo VF leak_hi_u $&lu", "echo VF leak_hi_k $&lk",
              "alter vhiu dc=0", "alter vhik dc=0",
              # 1 ps print step, at most 1 ps between solver points: crossings to well under 1 %
              f"tran 1p {tstop:.6e} 0 1p", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"wrdata {wav} " + " ".join(vecs), "echo VF done 1", ".endc", ".end"]
    work = run_dir(out, f"{cell}_{cname}")
    log = run_ngspice("\n".join(lines) + "\n", work, f"{cell}_{cname}")
    e = echoed(log)
    need = ["leak_lo_u", "leak_lo_k", "leak_hi_u", "leak_hi_k", "done"]
    if any(k not in e for k in need):
        sys.exit(f"figures: {cell} {cname}: ngspice gave no {[k for k in need if k not in e]} "
                 f"(see {work}/{cell}_{cname}.log)")
    cols = read_wrdata(os.path.join(work, wav))
    os.remove(os.path.join(work, wav))      # waveforms stay out of the way (tens of MB per cell)
    rows = []
    for x in sides:
        t = cols["time"]
        f = edges(t, cols[f"v(in{x})"], cols[f"v(o{x})"], vdd, f"{cell} {cname} {x} at load")
        g = edges(t, cols[f"v(fin{x})"], cols[f"v(fo{x})"], vdd, f"{cell} {cname} {x} FO4")
        tw = t1 - 0.1e-9
        q1 = integ(t, cols[f"i(vin{x})"], tw, t2 - 0.1e-9)
        q2 = integ(t, cols[f"i(vin{x})"], t2 - 0.1e-9, tstop)
        e_cyc = -integ(t, cols[f"i(vp{x})"], tw, tstop) * vdd          # one full cycle
        e_fo4 = -integ(t, cols[f"i(vfp{x})"], tw, tstop) * vdd
        lo, hi = e[f"leak_lo_{x}"], e[f"leak_hi_{x}"]
        fig = {"tpd_rise_ps": f["tpd_rise"] * 1e12, "tpd_fall_ps": f["tpd_fall"] * 1e12,
               "tr_ps": f["tr"] * 1e12, "tf_ps": f["tf"] * 1e12,
               "delay_ps": (f["tpd_rise"] + f["tpd_fall"]) / 2 * 1e12,
               "cin_ff": (abs(q1) + abs(q2)) / 2 / vdd * 1e15,
               "energy_fj": e_cyc / 2 * 1e15,
               "energy_int_fj": (e_cyc - load * 1e-15 * vdd ** 2) / 2 * 1e15,
               "leak_lo_na": lo * 1e9, "leak_hi_na": hi * 1e9, "leak_na": (lo + hi) / 2 * 1e9,
               "fo4_delay_ps": (g["tpd_rise"] + g["tpd_fall"]) / 2 * 1e12,
               "fo4_energy_fj": e_fo4 / 2 * 1e15}
        who = "cell" if x == "u" else "kit"
        rows += [f"{cell}\t{cname}\t{who}\t{k}\t{v:.7g}" for k, v in fig.items()]
    write_atomic(os.path.join(out, f"{cell}_{cname}.tsv"),
                 "cell\tcorner\twho\tfigure\tvalue\n" + "\n".join(rows) + "\n")


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then one row per time point."""
    with open(path) as f:
        names = f.readline().split()
        data = [list(map(float, line.split())) for line in f if line.strip()]
    return {n: [r[i] for r in data] for i, n in enumerate(names)}


def crossings(t, v, level):
    """(time, +1 rising / -1 falling) of every crossing of level, linear between points."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), 1 if b >= 0 else -1))
    return out


def edges(t, vin, vout, vdd, who):
    """tpd from each input edge (50 %) to the next output crossing of 50 %, named by the output's
    direction; 10-90 % transitions of the output's rising and falling edge."""
    ins = crossings(t, vin, vdd / 2)
    outs = crossings(t, vout, vdd / 2)
    r = {}
    for tin, _ in ins:
        nxt = [(to, d) for to, d in outs if to > tin]
        if not nxt:
            sys.exit(f"figures: {who}: the output does not cross VDD/2 after the input edge at {tin:.3e}")
        to, d = nxt[0]
        r["tpd_rise" if d > 0 else "tpd_fall"] = to - tin
    if "tpd_rise" not in r or "tpd_fall" not in r:
        sys.exit(f"figures: {who}: output edges {outs} do not give one rise and one fall")
    lo, hi = crossings(t, vout, 0.1 * vdd), crossings(t, vout, 0.9 * vdd)
    for d, key, a, b in ((1, "tr", lo, hi), (-1, "tf", hi, lo)):
        s = [x for x, dd in a if dd == d]
        e = [x for x, dd in b if dd == d]
        if len(s) != 1 or len(e) != 1:
            sys.exit(f"figures: {who}: expected one {key} edge, got 10 %: {s} 90 %: {e}")
        r[key] = e[0] - s[0]
    return r


def integ(t, y, a, b):
    """Trapezoid integral of y over [a, b], interpolating at the ends."""
    def at(x):
        for i in range(1, len(t)):
            if t[i] >= x:
                return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        return y[-1]
    pts = [(a, at(a))] + [(t[i], y[i]) for i in range(len(t)) if a < t[i] < b] + [(b, at(b))]
    return sum((pts[i][0] - pts[i - 1][0]) * (pts[i][1] + pts[i - 1][1]) / 2 for i in range(1, len(pts)))


# ---------- tie cell ----------
def measure_tie(cell, cname, ext, out):
    """Power-up: VPWR ramps 0 -> VDD in 10 ns; each output carries the datasheet load and R to the
    opposite rail (every R of tie_rsweep_kohm, one copy each, all in one transient), levels read
    19-20 ns (HI its lowest, LO its highest); leakage of an unloaded copy, mean supply current 19-20 ns."""
    c, cond = corner(cname), conditions()
    vdd = c["vdd"]
    load = float(cond["load_per_unit_ff"])
    rs = [int(r) for r in cond["tie_rsweep_kohm"].split(",")]
    kit = kit_cell(cell)
    lines = [f"* verify/figures.py: {cell} beside {kit} at {cname} (power-up)",
             f".lib {models()} {c['section']}", f".temp {c['temp']}", ".option gmin=1e-15"]
    vecs = []
    for x, path in (("u", os.path.join(ext, cell, f"{cell}_rc.spice")),
                    ("k", os.path.join(ext, "kit", kit, f"{kit}_rc.spice"))):
        text, sub, pins = subckt(path, f"vf{x}")
        lines += [text, f"Vp{x} p{x} 0 PWL(0 0 10n {vdd})", f"Vq{x} q{x} 0 PWL(0 0 10n {vdd})"]
        for r in ["none"] + rs:
            hi, lo, p = f"h{x}{r}", f"l{x}{r}", (f"q{x}" if r == "none" else f"p{x}")
            lines += [inst(f"t{x}{r}", sub, pins, {"HI": hi, "LO": lo, "VGND": "0", "VNB": "0", "VPB": p, "VPWR": p}),
                      f"Ch{x}{r} {hi} 0 {load}f", f"Cl{x}{r} {lo} 0 {load}f"]
            if r != "none":
                lines += [f"Rh{x}{r} {hi} 0 {r}k", f"Rl{x}{r} {lo} p{x} {r}k"]
            vecs += [f"v({hi})", f"v({lo})"]
        vecs.append(f"i(vq{x})")
    wav = f"{cell}_{cname}.dat"
    lines += [".control", "set num_threads=1", "tran 10p 20n", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"wrdata {wav} " + " ".join(vecs), "echo VF done 1", ".endc", ".end"]
    work = run_dir(out, f"{cell}_{cname}")
    if "done" not in echoed(run_ngspice("\n".join(lines) + "\n", work, f"{cell}_{cname}")):
        sys.exit(f"figures: {cell} {cname}: no result (see {work}/{cell}_{cname}.log)")
    cols = read_wrdata(os.path.join(work, wav))
    os.remove(os.path.join(work, wav))
    t = cols["time"]
    win = [i for i, x in enumerate(t) if 19e-9 <= x <= 20e-9]
    rows = []
    for x, who in (("u", "cell"), ("k", "kit")):
        leak = -integ(t, cols[f"i(vq{x})"], 19e-9, 20e-9) / 1e-9
        rows.append((who, "leak_na", leak * 1e9))
        levels = {}
        for r in rs:
            h = min(cols[f"v(h{x}{r})"][i] for i in win)
            l = max(cols[f"v(l{x}{r})"][i] for i in win)
            rows += [(who, f"hi_{r}k", h), (who, f"lo_{r}k", l)]
            levels[r] = (h, l)
        rows.append((who, "rmin_kohm", tie_rmin(levels, vdd)))
    write_atomic(os.path.join(out, f"{cell}_{cname}.tsv"), "cell\tcorner\twho\tfigure\tvalue\n" +
                 "".join(f"{cell}\t{cname}\t{w}\t{k}\t{v:.7g}\n" for w, k, v in rows))


def tie_rmin(levels, vdd):
    """The smallest R (kOhm) that powers up into the right state (HI >= VDD/2 >= LO), -1 when none does;
    levels: {R: (HI, LO)} in any order."""
    good = [r for r, (h, l) in levels.items() if h >= vdd / 2 >= l]
    return min(good) if good else -1


# ---------- strike bench ----------
def qcrit(cell, ext, out, states=("high", "low")):
    """Chain of four copies; a double-exponential current (fall = tf_per_tr x rise) on the first
    output, away from its level. Qcrit = the smallest charge that takes it past VDD/2; the propagated
    Qcrit = the smallest charge on it that takes the fourth output past VDD/2. Each is bracketed from
    below (the range's top / 2^bracket_doublings, doubled until it upsets or reaches the top: a charge
    far above Qcrit can stall the solver), then bisected in the bracket, in the .control loop (one
    session, models loaded once). Every transient may take max_points_factor x tstop/tmax accepted time
    points; one that takes more, or ends before tstop, ends the session and the run fails naming it.
    states: one of them alone (--state) writes OUT/CELL_qcrit_STATE.tsv, so that two sessions can run
    side by side (the same runs)."""
    cfg = {r["key"]: r["value"] for r in read_tsv(os.path.join(HERE, "figures_qcrit.tsv"))}
    c = corner(cfg["corner"])
    vdd = c["vdd"]
    kind, drive = kind_drive(cell)
    inverting = kind in ("inv",)           # the fourth output: y1's inverse for an inverter chain
    text, sub, pins = subckt(os.path.join(ext, cell, f"{cell}_rc.spice"), "vfq")
    o = [p for p in pins if p in ("Y", "X")][0]
    lines = [f"* verify/figures.py: strike on {cell} (chain of four)", f".lib {models()} {c['section']}",
             f".temp {c['temp']}", text, f"Vp p 0 {vdd}", "Vin y0 0 0"]
    for i in range(1, 5):
        lines.append(inst(f"c{i}", sub, pins, {"A": f"y{i-1}", o: f"y{i}", "VGND": "0", "VNB": "0",
                                               "VPB": "p", "VPWR": "p"}))
    ts = float(cfg["t_strike_ps"]) * 1e-12
    # high node: current out of y1 to ground; low node: into y1 (the polarity that upsets it)
    lines += [f"Ihigh y1 0 EXP(0 0 {ts} 1p {ts} 2p)", f"Ilow 0 y1 EXP(0 0 {ts} 1p {ts} 2p)"]
    tops = {"q": float(cfg["qmax_fC_per_drive"]) * drive, "p": float(cfg["qprop_max_fC_per_drive"]) * drive}
    steps = int(cfg["bisect_steps"])
    doublings = int(cfg["bracket_doublings"])
    factor = float(cfg["max_points_factor"])
    limits = {}                            # run tag -> its time-point limit
    ctl = [".control", "set num_threads=1", "setplot const", "let pmax = 0", "setplot"]
    for state in states:
        vin = 0 if (state == "high") == inverting else vdd     # y1 = inverse of y0 for an inverter
        s4 = state if not inverting else ("low" if state == "high" else "high")   # y4's level (y1 x 3 stages)
        for tau in cfg["taus_ps"].split(","):
            tr = float(tau) * 1e-12
            tf = float(cfg["tf_per_tr"]) * tr
            tstop = ts + max(float(cfg["tail_min_ps"]) * 1e-12, float(cfg["tail_per_tf"]) * tf)
            tmax = min(float(cfg["tmax_ps"]) * 1e-12, tr / 4)
            # GATE: figures_timepoint_limit: a transient may take n accepted points. `stop after n + 1`:
            # a transient that ends exactly on a `stop after` count leaves the pause pending and
            # ngspice interrupts the next transient after its first point, so a run of n points never
            # meets it and a run of n + 1 is stopped and flagged (as src/strike/deck.cpp does)
            # GATE: figures_timestep_too_small: a transient whose last point lies before tstop x (1 - 1e-6)
            # (ngspice "Timestep too small") is flagged the same way and fails the run
            n = math.ceil(factor * tstop / tmax)
            src, off = ("ihigh", "ilow") if state == "high" else ("ilow", "ihigh")
            ctl.append(f"alter vin dc={vin}")
            # q: the struck node y1; p: the fourth output y4. Past VDD/2: the minimum of a high
            # node, the maximum of a low node
            for k, node, lvl in (("q", "y1", state), ("p", "y4", s4)):
                test = f"meas tran vx {'MIN' if lvl == 'high' else 'MAX'} v({node})"
                cond = f"vx < {vdd / 2}" if lvl == "high" else f"vx > {vdd / 2}"
                tag = f"{k}_{state}_{tau}"
                limits[tag] = n

                def strike(q):
                    return [f"let const.amp = {q} * 1e-15 / {tf - tr:.6e}",
                            f"alter @{src}[exp] = [ 0 $&const.amp {ts} {tr:.6e} {ts} {tf:.6e} ]",
                            f"alter @{off}[exp] = [ 0 0 {ts} {tr:.6e} {ts} {tf:.6e} ]",
                            "delete all", f"stop after {n + 1}",
                            f"tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}",
                            "let npts = length(time)",
                            f"let early = (time[npts - 1] lt {tstop * (1 - 1e-6):.9e}) | (npts gt {n})",
                            f"if early", f"echo VF stopped_{tag} $&npts", "quit", "end",
                            "if npts gt const.pmax", "let const.pmax = npts", "end", test]
                # vectors that outlive a tran must live in the const plot, and exist before `let const.x`
                ctl += ["setplot const", "let lo = 0", f"let hi = {tops[k]}",
                        f"let q = {tops[k]} / {2 ** doublings}", "let up = 0", "let amp = 0", "let qc = 0",
                        "setplot"]
                # the bracket: the charge doubles until it upsets the node or has reached the top;
                # Qcrit: the top must upset it (or there is no Qcrit to find in the range); propagated:
                # if it does not, the result is the bound "> top"
                ctl += [f"repeat {doublings + 1}", "if const.up eq 0"] + strike("const.q") + \
                    [f"if {cond}", "let const.up = 1", "let const.hi = const.q", "else",
                     "let const.lo = const.q", "let const.q = const.q * 2", "end", "destroy all", "end", "end",
                     f"echo VF top_{tag} $&const.up"]
                ctl += ["if const.up eq 1", f"repeat {steps}", "let const.q = (const.lo + const.hi) / 2"] + \
                    strike("const.q") + [f"if {cond}", "let const.hi = const.q", "else",
                                         "let const.lo = const.q", "end", "destroy all", "end",
                                         "let const.qc = (const.lo + const.hi) / 2", f"echo VF {tag} $&const.qc",
                                         "end"]
    ctl += ["echo VF points_max $&const.pmax", "echo VF done 1", ".endc", ".end"]
    base = f"{cell}_qcrit" + ("" if len(states) == 2 else f"_{states[0]}")
    log = run_ngspice("\n".join(lines + ctl) + "\n", run_dir(out, base), base)
    e = echoed(log)
    rows = []
    qlog = os.path.join(run_dir(out, base), f"{base}.log")
    for tag, n in limits.items():
        if f"stopped_{tag}" in e:
            got = int(e[f"stopped_{tag}"])
            sys.exit(f"figures: {cell} qcrit {tag.replace('_', ' ')}: " +
                     (f"timepoint limit {n} reached ({cfg['max_points_factor']} x tstop/tmax)" if got > n else
                      f"the transient ended before tstop after {got} time points") + f" (see {qlog})")
    if "done" not in e or "points_max" not in e:
        sys.exit(f"figures: {cell} qcrit: the session did not end (see {qlog})")
    for state in states:
        for tau in cfg["taus_ps"].split(","):
            v = {}
            for k in ("q", "p"):
                tag = f"{k}_{state}_{tau}"
                if f"top_{tag}" not in e or (e[f"top_{tag}"] == 1 and tag not in e):
                    sys.exit(f"figures: {cell} {tag}: no result (see {qlog})")
                if e[f"top_{tag}"] == 1:
                    v[k] = f"{e[tag]:.6g}"
                elif k == "q":
                    sys.exit(f"figures: {cell} qcrit {state} {tau}: {tops[k]} fC does not upset the node"
                             f" (see {qlog})")
                else:
                    v[k] = f">{tops[k]:g}"      # the fourth output does not flip in the range
            rows.append(f"{cell}\t{cfg['corner']}\t{state}\t{tau}\t{v['q']}\t{v['p']}")
    write_atomic(os.path.join(out, f"{base}.tsv"),
                 "cell\tcorner\tstate\ttau_ps\tqcrit_fC\tqprop_fC\n" + "\n".join(rows) + "\n")
    print(f"figures: {cell} qcrit: at most {int(e['points_max'])} accepted time points in a transient")


# ---------- the committed reports, read by our own small parsers ----------
def parse_sheet(path):
    """The figure table of a datasheet: {row label: {column: text}} (first table only)."""
    rows, head = {}, None
    for line in open(path):
        if not line.startswith("|"):
            if head is not None and rows:
                break
            continue
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if head is None:
            head = cells
        elif set(cells[0]) <= set("-"):
            continue
        else:
            rows[cells[0]] = dict(zip(head, cells))
    return rows


def parse_qtable(path):
    """The Qcrit table of a datasheet: {(figure, state): {tau: text}}."""
    out, head = {}, None
    for line in open(path):
        if line.startswith("| figure | node struck"):
            head = [x.strip() for x in line.strip().strip("|").split("|")]
            continue
        if head and line.startswith("|") and not line.startswith("|---"):
            cells = [x.strip() for x in line.strip().strip("|").split("|")]
            state = cells[1].split()[0]
            out[(cells[0], state)] = {h.split()[1]: v for h, v in zip(head[2:], cells[2:])}
    return out


def half_ulp(text):
    """Half a unit in the last printed digit: the rounding a printed number carries."""
    s = text.strip().split()[0]
    mant = s.lower().split("e")
    exp = int(mant[1]) if len(mant) > 1 else 0
    dec = len(mant[0].split(".")[1]) if "." in mant[0] else 0
    return 0.5 * 10 ** (exp - dec)


def check_tie(cell, m, path, check, fail, tol):
    """The tie's sheet: HI / LO after power-up per R and the smallest R that powers up right, cell
    and kit, at each measured corner, and its leakage row (a bound below ngspice's resolution)."""
    if not os.path.exists(path):
        fail(COMPLETE, f"{cell}: no datasheet {path}")
        return
    rows = parse_sheet(path)
    for cn in CORNERS:
        for who in ("cell", "kit"):
            if (cn, who, "rmin_kohm") not in m:
                continue
            rs = sorted(int(k[2][3:-1]) for k in m if k[:2] == (cn, who) and k[2].startswith("hi_"))
            for r in rs:
                label = f"HI / LO with R = {r} k"
                text = rows.get(label, {}).get(f"{cn} {who}", "")
                if text.count("/") != 1:
                    fail(COMPLETE, f"{cell}.md: no '{label}' {cn} {who}")
                    continue
                hi, lo = (x.strip() for x in text.split("/"))
                check(f"{cell}.md {label} {cn} {who} HI", "tie_level_v", m[(cn, who, f"hi_{r}k")], hi, cn)
                check(f"{cell}.md {label} {cn} {who} LO", "tie_level_v", m[(cn, who, f"lo_{r}k")], lo, cn)
            text = rows.get("smallest swept R that powers up right", {}).get(f"{cn} {who}", "")
            check(f"{cell}.md smallest R {cn} {who}", "tie_rmin_kohm", m[(cn, who, "rmin_kohm")], text, cn)
            # leakage: a bound "< B" holds when this bench's own value lies below B too, and B is no
            # larger than ngspice's current resolution (figures_tol.tsv tie_leak_bound_na; above it the
            # current is measurable and must be printed as a number, compared like any leakage)
            text = rows.get("leakage (no load)", {}).get(f"{cn} {who}", "")
            if text.startswith("<"):
                try:
                    bound = float(text[1:])
                except ValueError:
                    fail(COMPLETE, f"{cell}.md leakage {cn} {who}: '{text}' is not a bound")
                    continue
                got, top = m[(cn, who, "leak_na")], float(tol["tie_leak_bound_na"]["abs_tol"])
                # GATE: figures_tie_leak_bound
                if not abs(got) < bound:
                    fail("figures_tie_leak_bound", f"{cell}.md leakage {cn} {who}: committed {text}, measured {got:.6g} nA")
                elif bound > top:
                    fail("figures_tie_leak_bound", f"{cell}.md leakage {cn} {who}: committed {text}, a bound above"
                         f" ngspice's resolution ({top:g} nA): print the number")
            else:
                check(f"{cell}.md leakage {cn} {who}", "leak_na", m[(cn, who, "leak_na")], text, cn)


# a committed figure missing or unreadable (a row, a column, a datasheet) or a reported cell this bench
# does not list: a count, none allowed. Every line of "FAIL <gate>: ..." names its gate; INPUT: no
# measurement (make verify-figures did not run), not a limit
# GATE: figures_complete
COMPLETE, INPUT = "figures_complete", "input"


# the corners this bench measures and compares (the datasheets report each)
CORNERS = ("tt", "ss", "ff")
# the ratio columns of speed.tsv: column -> (corner, figure); balance is |rise - fall| / mean at each
# corner (balance at tt, balance_ss, balance_ff)
SPEED_COLS = {"delay_ratio": ("tt", "delay_ps"), "delay_ratio_ss": ("ss", "delay_ps"),
              "fo4_delay_ratio": ("tt", "fo4_delay_ps"), "fo4_energy_ratio": ("tt", "fo4_energy_fj"),
              "cin_ratio": ("tt", "cin_ff"), "energy_ratio": ("tt", "energy_fj"),
              "energy_int_ratio": ("tt", "energy_int_fj")}


def tol_gate(key):
    """The gate of a row of figures_tol.tsv: tpd_rise_ps:ratio -> figures_tpd_rise_ps_ratio."""
    return "figures_" + key.replace(":", "_")


def keep_worst(worst, k, excess, what, ref_text, got):
    """The worst agreement of figure and scope K (the basis of figures_tol.tsv): the largest excess
    seen, whatever the order of the figures (tests/order_test.py); a tie keeps the later one."""
    if excess >= worst.get(k, (-1,))[0]:
        worst[k] = (excess, what, ref_text, got)


def compare(meas_dir, reports, cells_file, tol_file, verbose):
    tol = {r["figure"]: r for r in read_tsv(tol_file)}
    speed = {r["cell"]: r for r in read_tsv(os.path.join(reports, "speed.tsv"))}
    cells = read_tsv(cells_file)
    fails, checked, worst = [], 0, {}

    def fail(gate, text):
        """One line per miss, named by its gate (tests/gates/gates.tsv); 'input': no measurement."""
        fails.append(f"{gate}: {text}")

    def check(what, key, got, ref_text, scope):
        """got: our measurement; ref_text: the committed text. Fails beyond tol x |got| plus the
        committed number's own rounding. The gate: figures_KEY (':' as '_'), one per row of
        figures_tol.tsv, each with its own limit."""
        nonlocal checked
        t = tol[key]
        try:
            ref = float(ref_text.split()[0])
        except (ValueError, IndexError):
            fail(COMPLETE, f"{what}: committed value '{ref_text}' is not a number")
            return
        allow = float(t["rel_tol"]) * abs(got) + float(t.get("abs_tol") or 0) + half_ulp(ref_text)
        dev = abs(ref - got)
        checked += 1
        # agreement beyond the printed rounding, as a fraction of our value, for the tolerance table
        k = (key, scope)
        excess = max(0.0, dev - half_ulp(ref_text))
        # a figure held by an absolute tolerance alone (balance) is reported absolute
        excess = excess / abs(got) if float(t["rel_tol"]) > 0 and got else excess
        keep_worst(worst, k, excess, what, ref_text, got)
        # GATE: figures_tpd_rise_ps
        # GATE: figures_tpd_fall_ps
        # GATE: figures_delay_ps
        # GATE: figures_tr_ps
        # GATE: figures_tf_ps
        # GATE: figures_cin_ff
        # GATE: figures_energy_fj
        # GATE: figures_energy_int_fj
        # GATE: figures_leak_na
        # GATE: figures_fo4_delay_ps
        # GATE: figures_fo4_energy_fj
        # GATE: figures_tpd_rise_ps_ratio
        # GATE: figures_tpd_fall_ps_ratio
        # GATE: figures_delay_ps_ratio
        # GATE: figures_tr_ps_ratio
        # GATE: figures_tf_ps_ratio
        # GATE: figures_cin_ff_ratio
        # GATE: figures_energy_fj_ratio
        # GATE: figures_energy_int_fj_ratio
        # GATE: figures_leak_na_ratio
        # GATE: figures_fo4_delay_ps_ratio
        # GATE: figures_fo4_energy_fj_ratio
        # GATE: figures_balance
        # GATE: figures_qcrit_fC
        # GATE: figures_qprop_fC
        # GATE: figures_tie_level_v
        # GATE: figures_tie_rmin_kohm
        if dev > allow:
            fail(tol_gate(key), f"{what}: committed {ref_text}, measured {got:.6g} (|diff| {dev:.4g} > {allow:.4g})")

    sheet_rows = {r["figure"]: r["sheet_row"] for r in tol.values() if r.get("sheet_row")}
    # a reported cell that this bench does not list would go unchecked
    listed = {r["cell"] for r in cells}
    sheets = {f[:-3] for f in os.listdir(os.path.join(reports, "datasheets")) if f.endswith(".md")}
    # GATE: figures_complete
    for c in sorted((set(speed) | sheets) - listed):
        fail(COMPLETE, f"{c}: reported but not in {os.path.basename(cells_file)}: its figures are not checked")
    for cr in cells:
        cell = cr["cell"]
        m = {}
        for cn in CORNERS:
            p = os.path.join(meas_dir, f"{cell}_{cn}.tsv")
            if os.path.exists(p):
                for r in read_tsv(p):
                    m[(cn, r["who"], r["figure"])] = float(r["value"])
        if not any(k[0] == "tt" for k in m):
            fail(INPUT, f"{cell}: no measurement at tt ({meas_dir}/{cell}_tt.tsv)")
            continue
        for cn in ("ss", "ff"):
            if cr.get(cn) == "1" and not any(k[0] == cn for k in m):
                fail(INPUT, f"{cell}: no measurement at {cn}, which figures_cells.tsv asks for")
        if kind_drive(cell)[0] == "tie":
            check_tie(cell, m, os.path.join(reports, "datasheets", f"{cell}.md"), check, fail, tol)
            continue
        # speed.tsv
        s = speed.get(cell)
        if s is None:
            fail(COMPLETE, f"{cell}: no row in speed.tsv")
        else:
            for col, (cn, fig) in SPEED_COLS.items():
                if (cn, "cell", fig) in m:
                    check(f"speed.tsv {cell} {col}", fig + ":ratio",
                          m[(cn, "cell", fig)] / m[(cn, "kit", fig)], s.get(col, ""), cn)
            # the balance at every measured corner (speed.tsv: balance at tt, balance_ss, balance_ff)
            for cn in CORNERS:
                if (cn, "cell", "tpd_rise_ps") not in m:
                    continue
                col = "balance" if cn == "tt" else f"balance_{cn}"
                r_, f_ = m[(cn, "cell", "tpd_rise_ps")], m[(cn, "cell", "tpd_fall_ps")]
                check(f"speed.tsv {cell} {col}", "balance", abs(r_ - f_) / ((r_ + f_) / 2), s.get(col, ""), cn)
        # datasheet table
        path = os.path.join(reports, "datasheets", f"{cell}.md")
        if not os.path.exists(path):
            fail(COMPLETE, f"{cell}: no datasheet {path}")
            continue
        rows = parse_sheet(path)
        for fig, label in sheet_rows.items():
            if label not in rows:
                fail(COMPLETE, f"{cell}.md: no row '{label}'")
                continue
            for cn in CORNERS:
                if (cn, "cell", fig) not in m:
                    continue
                row = rows[label]
                for who in ("cell", "kit"):
                    check(f"{cell}.md {label} {cn} {who}", fig, m[(cn, who, fig)], row.get(f"{cn} {who}", ""), cn)
                check(f"{cell}.md {label} {cn} ratio", fig + ":ratio",
                      m[(cn, "cell", fig)] / m[(cn, "kit", fig)], row.get(f"{cn} ratio", ""), cn)
    # Qcrit and the propagated Qcrit: against qcrit_tt.csv and the datasheet's Qcrit table (both rows).
    # A committed value may be a bound: the csv leaves the figure empty when the range's top
    # (q_max_fC, qprop_max_fC) does not upset the node, the datasheet prints "> TOP".
    def check_q(what, key, got, ref_text, scope):
        """got: a number, or (">", T) when this bench's top T does not upset the node."""
        nonlocal checked
        ref_text = ref_text.strip()
        bound = ref_text.startswith(">")
        if not isinstance(got, tuple) and not bound:
            check(what, key, got, ref_text, scope)
            return
        try:
            ref = float(ref_text.lstrip(">").split()[0])
        except (ValueError, IndexError):
            fail(COMPLETE, f"{what}: committed value '{ref_text}' is neither a number nor a bound '> N'")
            return
        checked += 1
        t = tol[key]
        if not isinstance(got, tuple):
            # committed: no upset up to ref; ours upsets at got: fails when got is below ref
            allow = float(t["rel_tol"]) * got + float(t.get("abs_tol") or 0) + half_ulp(ref_text.lstrip(">"))
            # GATE: figures_qbound_committed
            if got < ref - allow:
                fail("figures_qbound_committed", f"{what}: committed {ref_text} (no upset in its range), measured {got:.6g} fC")
        elif not bound:
            # ours: no upset up to T; the committed number must lie at T or above, and above T this
            # bench cannot check it (its range is too small: a failure, not a pass)
            top = got[1]
            allow = float(t["rel_tol"]) * top + float(t.get("abs_tol") or 0) + half_ulp(ref_text)
            # GATE: figures_qbound_measured
            if ref < top - allow:
                fail("figures_qbound_measured", f"{what}: committed {ref_text}, but {top:g} fC does not upset the node here")
            elif ref > top:
                fail("figures_qbound_measured", f"{what}: committed {ref_text} lies above this bench's range ({top:g} fC): unchecked")
        elif got[1] < ref:
            # both bounds: ours confirms the committed one only when its range reaches as far
            # GATE: figures_qbound_both
            fail("figures_qbound_both", f"{what}: committed {ref_text}, this bench's range ends at {got[1]:g} fC: unchecked")

    qcsv, qpath = {}, os.path.join(reports, "set", "qcrit_tt.csv")
    qcells = sorted({r["cell"] for r in cells if r.get("qcrit") == "1"})
    if qcells and not os.path.exists(qpath):
        fail(COMPLETE, f"no {qpath}: the Qcrit of {', '.join(qcells)} is not reported")
    elif qcells:
        with open(qpath) as f:
            head = f.readline().strip().split(",")
            for line in f:
                if line.strip():
                    r = dict(zip(head, line.strip().split(",")))
                    qcsv[(r["cell"], r["corner"], r["state"], r["tau_ps"])] = r
    # figure: its csv column, the column of the range's top (an empty figure is "> top"), the datasheet row
    qfigs = (("qcrit_fC", "q_max_fC", "Qcrit"), ("qprop_fC", "qprop_max_fC", "Qcrit at the fourth output"))
    for cell in qcells:
        p = os.path.join(meas_dir, f"{cell}_qcrit.tsv")
        if not os.path.exists(p):
            fail(INPUT, f"{cell}: no Qcrit measurement ({p})")
            continue
        sp = os.path.join(reports, "datasheets", f"{cell}.md")
        qt = parse_qtable(sp) if os.path.exists(sp) else {}
        for r in read_tsv(p):
            k = (r["cell"], r["corner"], r["state"], r["tau_ps"])
            for fig, topcol, label in qfigs:
                m = r.get(fig, "")
                if not m:
                    fail(INPUT, f"{cell}: no {fig} in {p}")
                    continue
                got = (">", float(m[1:])) if m.startswith(">") else float(m)
                c = qcsv.get(k)
                if c is None or fig not in c:
                    fail(COMPLETE, f"qcrit_tt.csv: no {fig} for {','.join(k)}")
                else:
                    ref = c[fig] if c[fig] else ("> " + c.get(topcol, "") if c.get(topcol) else "")
                    check_q(f"qcrit_tt.csv {fig} {','.join(k)}", fig, got, ref, r["state"])
                row = qt.get((label, r["state"]), {})
                if r["tau_ps"] not in row:
                    fail(COMPLETE, f"{cell}.md: no '{label}' {r['state']} rise {r['tau_ps']} ps")
                else:
                    check_q(f"{cell}.md {label} {r['state']} {r['tau_ps']} ps", fig, got, row[r["tau_ps"]], r["state"])
    for line in fails:
        print("FAIL " + line)
    if verbose:
        print("worst agreement beyond the printed rounding (figure, scope: |committed - measured| / measured):")
        for (key, scope), (ex, what, ref, got) in sorted(worst.items()):
            t = tol[key]
            if float(t["rel_tol"]) > 0:
                print(f"  {key:22s} {scope:5s} {100 * ex:8.3f} %  tol {100 * float(t['rel_tol']):.2f} %  ({what}: {ref} vs {got:.6g})")
            else:
                print(f"  {key:22s} {scope:5s} {ex:8.5f} abs tol {t['abs_tol']}  ({what}: {ref} vs {got:.6g})")
    print(f"verify-figures: {checked} figures compared, {len(fails)} outside tolerance")
    # NOGATE: nothing compared (no measurement, no report) fails as bad input, not on a limit
    return 1 if fails or checked == 0 else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    for name in ("measure", "qcrit"):
        p = sp.add_parser(name)
        p.add_argument("cell")
        if name == "measure":
            p.add_argument("corner")
        else:
            p.add_argument("--state", choices=("high", "low"))
        p.add_argument("--ext", default=os.path.join(ROOT, "build/extract"))
        p.add_argument("--out", default=os.path.join(ROOT, "build/verify/figures"))
    p = sp.add_parser("kits")
    p.add_argument("cells", nargs="*")
    p.add_argument("--list")
    p = sp.add_parser("table")
    p.add_argument("cells", nargs="+")
    p.add_argument("--out", required=True)
    p = sp.add_parser("compare")
    p.add_argument("--meas", default=os.path.join(ROOT, "build/verify/figures"))
    p.add_argument("--reports", default=os.path.join(ROOT, "reports"))
    p.add_argument("--cells", default=os.path.join(HERE, "figures_cells.tsv"))
    p.add_argument("--tol", default=os.path.join(HERE, "figures_tol.tsv"))
    p.add_argument("-v", "--verbose", action="store_true")
    a = ap.parse_args()
    if a.cmd == "measure":
        (measure_tie if kind_drive(a.cell)[0] == "tie" else measure)(a.cell, a.corner, a.ext, a.out)
    elif a.cmd == "qcrit":
        qcrit(a.cell, a.ext, a.out, (a.state,) if a.state else ("high", "low"))
    elif a.cmd in ("kits", "table"):
        # NOGATE: refuses a bad list (one line, exit 2), no limit
        try:
            names = cell_list(a.cells, a.list if a.cmd == "kits" else None)
        except BadList as e:
            print(f"verify-figures: {e}")
            sys.exit(2)
        if a.cmd == "kits":
            print(" ".join(f"{n}:{kit_cell(n)}" for n in names))
        else:
            write_table(a.out, names)
    else:
        sys.exit(compare(a.meas, a.reports, a.cells, a.tol, a.verbose))


if __name__ == "__main__":
    main()
