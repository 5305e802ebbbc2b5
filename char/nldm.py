"""Shared pieces of the NLDM characteriser: data files, cell description, ngspice benches.

Conventions (the same as sky130_fd_sc_hd): delays at 50 % of VDD, transitions 20-80 %
(slew_derate 1.0), the input is a linear ramp whose 20-80 % time is the table slew, so the
full 0-100 % ramp lasts slew / 0.6. Units in files: ns, pF, pJ, nW.
"""
import json
import math
import os
import re
import subprocess
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
T0 = 50e-12          # start of the input ramp (s); the circuit sits at its DC point before it
FMT = "{:.6g}"       # every number written to a result or a Liberty file goes through this


class CharError(Exception):
    """An error that names the cell (and arc); printed as one line, exit status 1."""


def num(x):
    s = FMT.format(x)
    return "0" if s in ("-0", "0") else s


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


def rows(path):
    """Non-comment, non-empty lines of a tab/space separated file, split into fields."""
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if line:
                yield line.split()


CORNERS = os.path.join(os.path.dirname(HERE), "tech/sky130A/corners.tsv")


def read_corners(path=CORNERS):
    """Corners by Liberty name, from the project's corner table (header row names the columns)."""
    out, head = {}, None
    for r in rows(path):
        if head is None:
            head = r
            continue
        if len(r) != len(head):
            raise ValueError(f"{path}: row {r} does not match the header {head}")
        c = dict(zip(head, r))
        out[c["liberty"]] = {"name": c["liberty"], "section": c["section"], "temp": float(c["temp"]),
                             "vdd": float(c["vdd"])}
    return out


def read_tables(path=os.path.join(HERE, "tables.tsv")):
    t = {"slew": None, "min_load": None, "max_load": {}}
    for r in rows(path):
        if r[0] == "slew":
            t["slew"] = [float(x) for x in r[1:]]
        elif r[0] == "min_load":
            t["min_load"] = float(r[1])
        elif r[0] == "load":
            t["max_load"][(r[1], int(r[2]))] = float(r[3])
    return t


def loads_for(tables, kind, drive, n):
    """n loads (pF), geometric from min_load to the kind/drive's max_load, like the kit."""
    key = (kind, drive)
    if key not in tables["max_load"]:
        raise CharError(f"no load index for kind {kind} drive {drive} in tables.tsv")
    lo, hi = tables["min_load"], tables["max_load"][key]
    if n == 1:
        return [hi]
    return [lo * (hi / lo) ** (i / (n - 1)) for i in range(n)]


def read_sym(path, cell):
    """Kind, drive, sites, pins and functions of a cell from the generator's .sym header."""
    if not os.path.exists(path):
        raise CharError(f"{cell}: missing cell description {path}")
    info = {"name": cell, "pins": [], "func": {}}
    for r in rows(path):
        if r[0] == "cell":
            kv = dict(zip(r[2::2], r[3::2]))
            if r[1] != cell:
                raise CharError(f"{cell}: {path} describes cell {r[1]}")
            info["kind"], info["drive"] = kv["kind"], int(kv["drive"])
        elif r[0] == "sites":
            info["sites"] = int(r[1])
        elif r[0] == "pin":
            info["pins"].append((r[1], r[2]))
        elif r[0] == "function":
            # "function Y = !A" -> Y: ("inv", A); "X = A" -> buf; "HI = 1" -> const
            out, expr = r[1], "".join(r[3:])
            if expr in ("0", "1"):
                info["func"][out] = ("const", int(expr))
            elif re.fullmatch(r"!\w+", expr):
                info["func"][out] = ("inv", expr[1:])
            elif re.fullmatch(r"\w+", expr):
                info["func"][out] = ("buf", expr)
            else:
                raise CharError(f"{cell}: unsupported function '{out} = {expr}'")
    for k in ("kind", "sites"):
        if k not in info:
            raise CharError(f"{cell}: {path} has no '{k}' line")
    outs = [p for p, d in info["pins"] if d == "output"]
    for o in outs:
        if o not in info["func"]:
            raise CharError(f"{cell}: output {o} has no function in {path}")
    return info


def subckt_ports(netlist, cell):
    """Port order of .subckt CELL in the extracted netlist."""
    if not os.path.exists(netlist):
        raise CharError(f"{cell}: missing netlist {netlist}")
    with open(netlist) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
                return t[2:]
    raise CharError(f"{cell}: no .subckt {cell} in {netlist}")


def canonical_netlist(netlist, cell, out):
    """Write the .subckt of `cell` with its element lines sorted and renumbered.

    Magic lists parasitic R and C in an order that changes from run to run (hash order), and
    the element order changes the matrix ordering and so the last digits of the results.
    Sorted by content (type, nodes, value) the same extraction always gives the same deck."""
    lines, inside, head = [], False, None
    with open(netlist) as f:
        text = f.read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside, head = True, line.strip()
        elif inside and t[0].lower() == ".ends":
            break
        elif inside:
            lines.append((t[0][0].upper(), t[1:]))
    if head is None:
        raise CharError(f"{cell}: no .subckt {cell} in {netlist}")
    lines.sort()
    count = {}
    body = []
    for kind, rest in lines:
        count[kind] = count.get(kind, 0) + 1
        body.append(f"{kind}{count[kind]} {' '.join(rest)}")
    with open(out, "w") as f:
        f.write(f"* {cell} from {os.path.basename(netlist)}, elements sorted\n{head}\n"
                + "\n".join(body) + "\n.ends\n")
    return out


def model_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    p = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(p):
        raise CharError(f"missing model library {p}")
    return p


def deck_header(title, corner, include_files):
    """Models loaded once, then every cell netlist the session needs."""
    lines = [f"* {title}",
             f".lib {model_lib()} {corner['section']}",
             f".temp {corner['temp']}",
             ".option klu"]
    lines += [f".include {os.path.abspath(p)}" for p in include_files]
    return lines


def instance(prefix, cell, ports, nodes, supply="vpwr"):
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
            raise CharError(f"{cell}: unknown port {p} in .subckt")
    return f"X{prefix} {' '.join(conn)} {cell}"


def point_window(slew_ns, load_pf, max_load_pf):
    """Simulation stop time and max step (s) for one table point.

    The window must let the output settle (checked after the run); it grows with the load
    relative to the cell's largest table load, which the kit scaled to ~1.5 ns transitions."""
    ramp = slew_ns * 1e-9 / 0.6
    settle = 0.5e-9 + 25e-9 * load_pf / max_load_pf
    tstop = T0 + ramp + settle
    return tstop, tstop / 300.0      # 300 vs 3000 steps: < 0.7 % (or < 5 ps) apart


def bench_lines(tag, vin, out, vdd, slew_ns, load_pf, tstop, tmax, in_rise, out_rise, cload="cl"):
    """nutmeg lines for one transient: set load and ramp, run, measure, echo tagged results."""
    ramp = slew_ns * 1e-9 / 0.6
    v0, v1 = (0.0, vdd) if in_rise else (vdd, 0.0)
    d = "rise" if out_rise else "fall"
    L = [f"echo BEGIN {tag}",
         f"alter {cload} = {load_pf * 1e-12:.6e}",
         f"alter @{vin}[pwl] = [ 0 {v0} {T0:.6e} {v0} {T0 + ramp:.6e} {v1} ]",
         f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
         f"meas tran t50 when v({out})={vdd * 0.5:.6g} {d}=LAST",
         f"meas tran t20 when v({out})={vdd * 0.2:.6g} {d}=LAST",
         f"meas tran t80 when v({out})={vdd * 0.8:.6g} {d}=LAST",
         f"meas tran qdd integ i(vsup) from={T0:.6e} to={tstop:.6e}",
         f"meas tran qin integ i({vin}) from={T0:.6e} to={tstop:.6e}",
         f"let vend = v({out})[length(v({out})) - 1]"]
    for k in ("t50", "t20", "t80", "qdd", "qin", "vend"):
        L.append(f"echo M {tag} {k} $&{k}")
    L += [f"echo END {tag}", "destroy all"]
    return L


# ngspice keeps going after a failed analysis, and later `let`/`meas` may then read a stale or
# partial plot: any of these lines makes the block a failure whatever values follow.
# ("gmin stepping failed" alone is not one: ngspice then tries source stepping.)
FAIL_RE = re.compile(r"timestep too small|singular matrix|simulation\(s\) aborted|"
                     r"DC solution failed|no convergence", re.I)


def run_ngspice(deck_path, log_path):
    """Run one batch session; return its output split into per-tag blocks."""
    # one fixed thread (same numbers everywhere); passive: no idle thread spinning on a busy machine
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    with open(log_path, "w") as log:
        p = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                           env=env, cwd=os.path.dirname(deck_path))
    with open(log_path) as f:
        text = f.read()
    blocks, cur, head = {}, None, []
    for line in text.splitlines():
        m = re.match(r"^(BEGIN|END) (\S+)$", line.strip())
        if m:
            cur = m.group(2) if m.group(1) == "BEGIN" else None
            if cur is not None:
                blocks[cur] = {"lines": [], "m": {}}
            continue
        if cur is not None:
            blocks[cur]["lines"].append(line)
            mm = re.match(r"^M (\S+) (\S+)\s*(\S*)$", line.strip())
            if mm and mm.group(1) == cur and mm.group(3):
                try:
                    blocks[cur]["m"][mm.group(2)] = float(mm.group(3))
                except ValueError:
                    pass
        else:
            head.append(line)
    return p.returncode, blocks, head, text


def block_error(block):
    """A failed transient names its cause: non-convergence, else a missing measurement."""
    if block is None:
        return "simulation did not run (session ended early)"
    for line in block["lines"]:
        if FAIL_RE.search(line):
            return "simulation did not converge (" + line.strip() + ")"
    return None


def arcs_of(info):
    """(input, output, unate) for each timing arc; constant outputs have none."""
    arcs = []
    for o, (kind, src) in sorted(info["func"].items()):
        if kind in ("inv", "buf"):
            ins = [p for p, d in info["pins"] if d == "input"]
            if src not in ins:
                raise CharError(f"{info['name']}: function of {o} uses {src}, not an input pin")
            arcs.append((src, o, "negative_unate" if kind == "inv" else "positive_unate"))
    return arcs


def load_json(path):
    with open(path) as f:
        return json.load(f)


def interp2(xs, ys, table, x, y):
    """Bilinear interpolation (extrapolation at the edges), as an STA tool does on NLDM."""
    def seg(v, a):
        i = 0
        while i < len(a) - 2 and v > a[i + 1]:
            i += 1
        return i, (v - a[i]) / (a[i + 1] - a[i])
    i, fx = seg(x, xs)
    j, fy = seg(y, ys)
    t00, t01 = table[i][j], table[i][j + 1]
    t10, t11 = table[i + 1][j], table[i + 1][j + 1]
    return (t00 * (1 - fx) * (1 - fy) + t10 * fx * (1 - fy) + t01 * (1 - fx) * fy + t11 * fx * fy)


def geo_mid(a, b):
    return math.sqrt(a * b)
