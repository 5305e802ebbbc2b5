"""The timing engine: every timing figure of the library comes from an ngspice session built and
read here. Callers: char/characterise.py (NLDM tables for the Liberty), timing/characterise.py
(datasheet point and self-loaded FO4 beside the kit cell), char/resim.py (Liberty re-simulation).
The strike bench (`mazebufgen set`, flow/strike/) is a different bench and does not use it.

A session is one deck and one ngspice run: the models of one corner loaded once, one thread,
each extracted cell copied under a prefix (ours "d", the kit's "k") so that same-named
subcircuits never collide. Results are echoed as tagged lines: `BEGIN TAG`, `M TAG NAME VALUE`...,
`END TAG`. Any failure raises TimingError, one line naming the cell and the arc; the caller prints
it, exits 1 and leaves no result file (`guarded`).

Stimulus and measurement conventions (char/README.md, timing/README.md):
- NLDM edge (Liberty, the kit's conventions): one input edge at T0, a linear ramp lasting
  slew / 0.6 (the table slew is 20-80 %); delay at 50 %, transitions 20-80 %, last crossings;
  charge from the supply and from the input source over the window.
- Pulse (datasheet, FO4): input low until 0.5 ns, a ramp lasting slew / 0.8 (the slew is 10-90 %),
  held high for a half period, back low; tpd 50-50 %, transitions 10-90 %, input charge per edge,
  energy from the cell's own supply over the whole cycle, halved per transition.
"""
# NOGATE: fails only when ngspice does not run or does not converge (a tool failure, no limit)
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

T0 = 50e-12          # start of the NLDM input edge (s); the circuit sits at its DC point before it
PULSE_T1 = 0.5       # ns: first edge of the pulse stimulus

# ngspice keeps going after a failed analysis, and later `let`/`meas` may then read a stale or
# partial plot: any of these lines makes the block a failure whatever values follow.
# ("gmin stepping failed" alone is not one: ngspice then tries source stepping.)
FAIL_RE = re.compile(r"timestep too small|singular matrix|simulation\(s\) aborted|"
                     r"DC solution failed|no convergence", re.I)


class TimingError(Exception):
    """An error that names the cell (and arc); printed as one line, exit status 1."""


def guarded(prefix, out, work):
    """Run work() for result file `out`: an old result is removed first, so a failure leaves none;
    a TimingError is printed as one line after `prefix` on stderr. Returns the exit status."""
    if os.path.exists(out):
        os.unlink(out)
    try:
        work()
    except TimingError as e:
        print(f"{prefix} {e}", file=sys.stderr, flush=True)
        return 1
    return 0


def atomic_write(path, text):
    """Write path through a temporary file in the same folder, so no partial file is ever left."""
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix="." + os.path.basename(path) + ".")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def model_lib():
    """The kit's combined library with the benches' devices only (make models: flow/models/subset.py)."""
    p = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "models", "sky130.lib.spice")
    if not os.path.exists(p):
        raise TimingError(f"missing model library {p} (make models)")
    return p


def copy_subckt(netlist, cell, name, out):
    """Write the .subckt of `cell` as `name`, its element lines sorted and renumbered.

    Magic lists parasitic R and C in an order that changes from run to run (hash order), and
    the element order changes the matrix ordering and so the last digits of the results.
    Sorted by content (type, nodes, value) the same extraction always gives the same deck."""
    if not os.path.exists(netlist):
        raise TimingError(f"{cell}: missing netlist {netlist}")
    lines, ports = [], None
    with open(netlist) as f:
        text = f.read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            ports = t[2:]
        elif ports is not None and t[0].lower() == ".ends":
            break
        elif ports is not None:
            lines.append((t[0][0].upper(), t[1:]))
    if ports is None:
        raise TimingError(f"{cell}: no .subckt {cell} in {netlist}")
    lines.sort()
    count, body = {}, []
    for kind, rest in lines:
        count[kind] = count.get(kind, 0) + 1
        body.append(f"{kind}{count[kind]} {' '.join(rest)}")
    with open(out, "w") as f:
        f.write(f"* {cell} from {os.path.basename(netlist)}, elements sorted\n"
                f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n")
    return ports


def instance(inst, sub, ports, nodes, supply="vpwr"):
    """X line connecting ports by name: VGND/VNB to 0, VPWR/VPB to the supply, pins to nodes."""
    conn = []
    for p in ports:
        if p in ("VGND", "VNB"):
            conn.append("0")
        elif p in ("VPWR", "VPB"):
            conn.append(supply)
        elif p in nodes:
            conn.append(nodes[p])
        else:
            raise TimingError(f"{sub}: unknown port {p} in .subckt")
    return f"X{inst} {' '.join(conn)} {sub}"


def block(tag, lines):
    """Control lines whose results are read back under `tag`."""
    return [f"echo BEGIN {tag}", *lines, f"echo END {tag}", "destroy all"]


def echo(tag, names):
    return [f"echo M {tag} {n} $&{n}" for n in names]


def run_folder(work, base):
    """WORK/work/BASE, emptied and made again: one session's own folder. ngspice writes files
    into its working folder (bsim4v5.out), so no two runs, serial or parallel, may share one."""
    d = os.path.join(os.path.abspath(work), "work", base)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


class Session:
    """One deck, one ngspice run. `who` starts every error message (the cell, the corner). The
    deck, its log and the cells' copies live in the session's own run folder, WORK/work/BASE
    (run_folder), which is also ngspice's working folder: BASE names one cell (or set of cells) at
    one corner."""

    def __init__(self, who, corner, work, base):
        self.who, self.corner = who, corner
        self.work = run_folder(work, base)
        self.base = base
        self.includes, self.circuit, self.control = [], [], []

    def cell(self, prefix, cell, netlist):
        """Include `cell` from an extracted netlist as PREFIX_CELL; returns (name, ports)."""
        name = f"{prefix}_{cell}"
        path = os.path.join(self.work, f"{self.base}.{name}.cir")
        ports = copy_subckt(netlist, cell, name, path)
        self.includes.append(path)
        return name, ports

    def deck(self, title):
        c = self.corner
        return "\n".join([f"* {title}", f".lib {model_lib()} {c['section']}", f".temp {c['temp']}",
                          ".option klu"] + [f".include {p}" for p in self.includes]
                         + self.circuit
                         # one thread: ngspice ignores OMP_NUM_THREADS and would start two
                         + [".control", "set noaskquit", "set num_threads=1"] + self.control
                         + ["quit", ".endc", ".end", ""])

    def run(self, title):
        deck_path = os.path.join(self.work, self.base + ".sp")
        log_path = os.path.join(self.work, self.base + ".log")
        with open(deck_path, "w") as f:
            f.write(self.deck(title))
        # passive: no idle OpenMP thread spinning on a busy machine
        env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
        with open(log_path, "w") as log:
            p = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                               env=env, cwd=self.work)
        with open(log_path) as f:
            res = Results(self.who, f.read(), p.returncode, log_path)
        for line in res.head:
            if FAIL_RE.search(line) or "Error on line" in line or "could not find" in line.lower():
                raise TimingError(f"{self.who}: ngspice failed before the first bench: "
                                  f"{line.strip()} {res.see}")
        return res


class Results:
    """The tagged blocks of one session's output."""

    def __init__(self, who, text, rc, log_path):
        self.who, self.text, self.rc = who, text, rc
        self.see = f"(see {log_path})"
        self.blocks, self.head, cur = {}, [], None
        for line in text.splitlines():
            m = re.match(r"^(BEGIN|END) (\S+)$", line.strip())
            if m:
                cur = m.group(2) if m.group(1) == "BEGIN" else None
                if cur is not None:
                    self.blocks[cur] = {"lines": [], "m": {}, "bad": []}
                continue
            if cur is None:
                self.head.append(line)
                continue
            self.blocks[cur]["lines"].append(line)
            if not line.strip().startswith("M "):
                continue
            # `echo M TAG NAME $&NAME`: no value when ngspice has no such vector (a measurement that
            # failed: the caller names it missing); anything else that is not one finite number is
            # kept as unparsable and fails the block (error)
            t = line.split()
            try:
                if t[1] != cur or len(t) > 4:
                    raise ValueError
                if len(t) == 4:
                    v = float(t[3])
                    if not math.isfinite(v):
                        raise ValueError
                    self.blocks[cur]["m"][t[2]] = v
            except (ValueError, IndexError):
                self.blocks[cur]["bad"].append(line.strip())

    def error(self, tag):
        """Why block `tag` failed (did not run, did not converge, a measurement line that does not
        parse), or None."""
        b = self.blocks.get(tag)
        if b is None:
            return "simulation did not run (session ended early)"
        for line in b["lines"]:
            if FAIL_RE.search(line):
                return "simulation did not converge (" + line.strip() + ")"
        if b["bad"]:
            # GATE: engine_meas_parse: every measurement line of a block is `M TAG NAME VALUE` with
            # one finite number (or no value: missing); one that is not fails the block, named
            return f"unparsable measurement line '{b['bad'][0]}'"
        return None

    def values(self, tag, what, need=()):
        """Measurements of block `tag`; `what` names the arc in the error."""
        err = self.error(tag)
        if err:
            raise TimingError(f"{what}: {err} {self.see}")
        m = self.blocks[tag]["m"]
        missing = [n for n in need if n not in m]
        if missing:
            raise TimingError(f"{what}: no measurement {', '.join(missing)} {self.see}")
        return m

    def check_exit(self):
        if self.rc != 0:
            raise TimingError(f"{self.who}: ngspice exited with status {self.rc} {self.see}")


# --- NLDM edge (Liberty) ---
def nldm_window(slew_ns, load_pf, max_load_pf):
    """Simulation stop time and max step (s) for one table point.

    The window must let the output settle (checked after the run); it grows with the load
    relative to the cell's largest table load, which the kit scaled to ~1.5 ns transitions."""
    ramp = slew_ns * 1e-9 / 0.6
    settle = 0.5e-9 + 25e-9 * load_pf / max_load_pf
    tstop = T0 + ramp + settle
    # window/1000: at window/300 the ff tables of pst_buf_2 and pst_clkbuf_16 were 2 % slow at
    # (slew 5, load 7) against the independent bench (verify-lib at every index point); at window/1000
    # pst_buf_2's is 0.02 % from it
    return tstop, tstop / 1000.0


def nldm_point(tag, vin, out, vdd, slew_ns, load_pf, tstop, tmax, in_rise, out_rise, cload,
               supply="vsup"):
    """One transient: set load and ramp, run, measure, echo tagged results."""
    ramp = slew_ns * 1e-9 / 0.6
    v0, v1 = (0.0, vdd) if in_rise else (vdd, 0.0)
    d = "rise" if out_rise else "fall"
    return block(tag, [
        f"alter {cload} = {load_pf * 1e-12:.6e}",
        f"alter @{vin}[pwl] = [ 0 {v0} {T0:.6e} {v0} {T0 + ramp:.6e} {v1} ]",
        f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
        f"meas tran t50 when v({out})={vdd * 0.5:.6g} {d}=LAST",
        f"meas tran t20 when v({out})={vdd * 0.2:.6g} {d}=LAST",
        f"meas tran t80 when v({out})={vdd * 0.8:.6g} {d}=LAST",
        f"meas tran qdd integ i({supply}) from={T0:.6e} to={tstop:.6e}",
        f"meas tran qin integ i({vin}) from={T0:.6e} to={tstop:.6e}",
        f"let vend = v({out})[length(v({out})) - 1]",
        *echo(tag, ("t50", "t20", "t80", "qdd", "qin", "vend"))])


def nldm_figures(m, vdd, slew_ns, load_pf):
    """Delay and transition (ns), internal energy (pJ, the kit's convention: the load's
    C*VDD^2/2 removed) and input capacitance (pF) of one measured NLDM point."""
    ramp = slew_ns * 1e-9 / 0.6
    return {"delay": (m["t50"] - (T0 + ramp / 2)) * 1e9,
            "trans": abs(m["t80"] - m["t20"]) * 1e9,
            "energy": (-m["qdd"] * vdd - 0.5 * load_pf * 1e-12 * vdd * vdd) * 1e12,
            "cin": abs(m["qin"]) / vdd * 1e12}


# --- pulse (datasheet, FO4) ---
PULSE_NAMES = ("tp1", "tp2", "tr", "tf", "q1", "q2", "e")


def pulse(vdd, slew_ps, half_ns):
    """PWL text of the pulse and its times (ns): first edge, second edge, stop."""
    ramp = slew_ps / 0.8 / 1000.0
    t1, t2 = PULSE_T1, PULSE_T1 + half_ns
    tstop = t2 + half_ns
    return f"0 0 {t1}n 0 {t1 + ramp:.5f}n {vdd} {t2}n {vdd} {t2 + ramp:.5f}n 0", t1, t2, tstop


def pulse_meas(tag, x, inp, out, src, supply, vdd, t1, t2, tstop):
    """Measurements of one cell (suffix x) in the pulse transient: input node, output node, input
    source, the cell's own supply source."""
    h, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
    L = [f"meas tran tp1_{x} TRIG v({inp}) VAL={h} RISE=1 TARG v({out}) VAL={h} CROSS=1",
         f"meas tran tp2_{x} TRIG v({inp}) VAL={h} FALL=1 TARG v({out}) VAL={h} CROSS=2",
         f"meas tran tr_{x} TRIG v({out}) VAL={lo} RISE=1 TARG v({out}) VAL={hi} RISE=1",
         f"meas tran tf_{x} TRIG v({out}) VAL={hi} FALL=1 TARG v({out}) VAL={lo} FALL=1",
         f"meas tran q1_{x} INTEG i({src}) FROM={t1 - 0.1}n TO={t2 - 0.1}n",
         f"meas tran q2_{x} INTEG i({src}) FROM={t2 - 0.1}n TO={tstop}n",
         f"meas tran e_{x} INTEG i({supply}) FROM={t1 - 0.1}n TO={tstop}n"]
    return L + echo(tag, [f"{n}_{x}" for n in PULSE_NAMES])


def pulse_values(sim, tag, x, what):
    """The pulse measurements of cell x from block `tag`; a missing delay or transition is
    reported as the output not switching."""
    m = sim.values(tag, what)
    missing = [f"{n}_{x}" for n in PULSE_NAMES if f"{n}_{x}" not in m]
    if any(n.startswith("t") for n in missing):
        raise TimingError(f"{what}: no output transition (the output never crossed 10, 50 or 90 % "
                          f"of VDD: no {', '.join(missing)}) {sim.see}")
    if missing:
        raise TimingError(f"{what}: no measurement {', '.join(missing)} {sim.see}")
    return m


def pulse_figures(m, x, vdd, inverting, load_ff=None):
    """tpd per output edge and 10-90 transitions (ps), input capacitance from the charge (fF),
    energy per output transition from the cell's supply (fJ; with load_ff also without the
    load's C*VDD^2/2)."""
    v = {n: m[f"{n}_{x}"] for n in PULSE_NAMES}
    # input rise (edge 1) makes the output fall for an inverter
    rise, fall = (v["tp2"], v["tp1"]) if inverting else (v["tp1"], v["tp2"])
    f = {"tpd_rise_ps": 1e12 * rise, "tpd_fall_ps": 1e12 * fall,
         "tr_ps": 1e12 * v["tr"], "tf_ps": 1e12 * v["tf"],
         "cin_ff": 1e15 * (abs(v["q1"]) + abs(v["q2"])) / 2 / vdd,
         "energy_fj": 1e15 * (-v["e"]) * vdd / 2}
    if load_ff is not None:
        f["energy_int_fj"] = 1e15 * ((-v["e"]) * vdd - load_ff * 1e-15 * vdd ** 2) / 2
    return f
