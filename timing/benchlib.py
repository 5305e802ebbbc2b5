"""Shared pieces of the SPICE benches: data files, cell views, Verilog models, ngspice runs."""
import math
import os
import re
import shutil
import subprocess
import time

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
PDK = os.environ.get("PDK_ROOT", "")  # from the environment; flow/needkit.sh guards every bench
# the kit's combined library with the benches' devices only (make models: flow/models/subset.py)
MODELS = os.path.join(ROOT, "build", "models", "sky130.lib.spice")
KIT_LEF = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")


class BenchError(Exception):
    pass


def read_tsv(path):
    """Rows of a TSV file as dicts; '#' lines are comments, the first other line is the header."""
    rows, header = [], None
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            if not line.strip() or line.startswith("#"):
                continue
            cols = line.split("\t")
            if header is None:
                header = cols
            elif len(cols) != len(header):
                raise BenchError(f"{path}: expected {len(header)} columns: {line!r}")
            else:
                rows.append(dict(zip(header, cols)))
    return rows


CORNERS = os.path.join(ROOT, "tech/sky130A/corners.tsv")


def corners(every=False):
    """The corners the sim bench runs (bench = 1 in the project's corner table), by short name; every:
    all corners of the table (the datasheets: the clock buffers' balance is held at each)."""
    return {r["corner"]: {"lib": r["section"], "section": r["section"], "vdd": float(r["vdd"]), "temp": float(r["temp"])}
            for r in read_tsv(CORNERS) if every or r["bench"] == "1"}


def conditions():
    out = {}
    for r in read_tsv(os.path.join(BENCH, "conditions.tsv")):
        v = r["value"]
        out[r["key"]] = [float(x) for x in v.split(",")] if "," in v else float(v)
    return out


KIT_SITES = os.path.join(ROOT, "tech/sky130A/kit_sites.tsv")


def kit_pattern(kind):
    """The kit cell name of timing/kitref.tsv for a kind ({D} = the drive)."""
    for r in read_tsv(os.path.join(BENCH, "kitref.tsv")):
        if r["kind"] == kind:
            return r["kitcell"]
    raise BenchError(f"no kit reference for kind {kind}")


def kit_ref(kind, drive):
    """The kit cell beside which our cell of this kind and drive is measured: the kit's cell of the
    nearest drive it has (tech/sky130A/kit_sites.tsv lists every drive; on a tie the larger one),
    which is the same drive wherever the kit has it."""
    pat = kit_pattern(kind)
    if "{D}" not in pat:
        return pat
    rx = re.compile(re.escape(pat).replace(re.escape("{D}"), "([0-9]+)") + "$")
    have = [int(m.group(1)) for m in (rx.match(r["kitcell"]) for r in read_tsv(KIT_SITES)) if m]
    if not have:
        raise BenchError(f"no cell {pat} in {KIT_SITES}")
    return pat.replace("{D}", str(min(have, key=lambda d: (abs(d - drive), -d))))


def topologies(topodir=os.path.join(ROOT, "topologies")):
    """The topologies of release1.list: dicts of name (pattern), kind, style, drives, inputs."""
    out = []
    for topo in read_lines(os.path.join(topodir, "release1.list")):
        t = {"drives": [], "inputs": 0}
        for line in read_lines(os.path.join(topodir, topo)):
            f = line.split()
            if f[0] in ("name", "kind", "style"):
                t[f[0]] = f[1]
            elif f[0] == "drives":
                t["drives"] = f[1:]
            elif f[0] == "pin" and f[2:3] == ["input"]:
                t["inputs"] += 1
        out.append(t)
    return out


def find_cell(name, topodir=os.path.join(ROOT, "topologies")):
    """(kind, style, drive, inputs) of a cell name: any drive of a topology of release1.list (the
    name rule of `mazebufgen gen --cell`, src/topology find_cell); None when no topology is named so."""
    for t in topologies(topodir):
        pre, d, post = t["name"].partition("{D}")
        if not d:  # a fixed name (the tie): its listed drive
            if name == pre and t["drives"]:
                return t["kind"], t["style"], int(t["drives"][0]), t["inputs"]
            continue
        m = re.fullmatch(re.escape(pre) + "([1-9][0-9]{0,2})" + re.escape(post), name)
        if m:
            return t["kind"], t["style"], int(m.group(1)), t["inputs"]
    return None


def cell_list(names, what, need_input=False):
    """Check a cell list given by the user: every name a drive of a listed topology, none twice,
    not empty (need_input: each with an input, as the strike bench needs). Returns the names;
    raises BenchError with one line naming the first bad one."""
    if not names:
        raise BenchError(f"{what}: empty cell list")
    seen = set()
    for n in names:
        if n in seen:
            raise BenchError(f"{what}: cell '{n}' is given twice")
        seen.add(n)
        c = find_cell(n)
        if c is None:
            raise BenchError(f"{what}: unknown cell '{n}': no topology of topologies/release1.list is named so")
        if need_input and not c[3]:
            raise BenchError(f"{what}: {n} has no input; the strike bench strikes a chain of one-input cells")
    return names


def release_cells(topodir=os.path.join(ROOT, "topologies")):
    """Names of all release cells, expanded from the topology files in release1.list."""
    return [t["name"].replace("{D}", d) for t in topologies(topodir) for d in t["drives"]]


def read_lines(path):
    with open(path) as f:
        return [l.split("#")[0].strip() for l in f if l.split("#")[0].strip()]


def cell_info(name, celldir):
    """Kind, style, drive, pins (in .subckt order of the extracted netlist) and area of our cell."""
    info = {"name": name, "inputs": [], "outputs": []}
    for line in read_lines(os.path.join(celldir, name + ".sym")):
        f = line.split()
        if f[0] == "cell":
            info.update(kind=f[3], style=f[5], drive=int(f[7]))
        elif f[0] == "pin":
            info["inputs" if f[2] == "input" else "outputs"].append(f[1])
    info["area"] = lef_area(os.path.join(celldir, name + ".lef"), name)
    return info


def lef_area(path, macro):
    """Area (um^2) from the SIZE line of MACRO in a LEF file."""
    inside = False
    with open(path) as f:
        for line in f:
            f_ = line.split()
            if f_[:2] == ["MACRO", macro]:
                inside = True
            elif inside and f_ and f_[0] == "SIZE":
                return float(f_[1]) * float(f_[3])
            elif inside and f_[:2] == ["END", macro]:
                break
    raise BenchError(f"no SIZE for {macro} in {path}")


def subckt_ports(netlist, name):
    with open(netlist) as f:
        for line in f:
            f_ = line.split()
            if len(f_) > 1 and f_[0].lower() == ".subckt" and f_[1] == name:
                return f_[2:]
    raise BenchError(f"no .subckt {name} in {netlist}")


# --- Verilog functional model: the gate primitives and constant assigns the writer emits ---
PRIMS = {
    "not": lambda v: 1 - v[0], "buf": lambda v: v[0],
    "and": lambda v: int(all(v)), "or": lambda v: int(any(v)),
    "nand": lambda v: 1 - int(all(v)), "nor": lambda v: 1 - int(any(v)),
    "xor": lambda v: sum(v) % 2, "xnor": lambda v: 1 - sum(v) % 2,
}


def verilog_model(path):
    """Return evaluate(inputs: dict) -> dict of every net; raises on a construct it cannot read."""
    text = re.sub(r"//[^\n]*", "", open(path).read())
    body = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", text, re.S)
    if not body:
        raise BenchError(f"{path}: no module")
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", body.group(1), flags=re.S)
    body = re.sub(r"`ifdef.*?`endif", "", body, flags=re.S)
    gates = []
    for stmt in (s.strip() for s in body.split(";")):
        if not stmt or re.match(r"^(input|output|inout|supply0|supply1|wire)\b", stmt):
            continue
        m = re.match(r"^(\w+)\s*(\w+\s*)?\((.*)\)$", stmt, re.S)
        if m and m.group(1) in PRIMS:
            nets = [n.strip() for n in m.group(3).split(",")]
            gates.append((m.group(1), nets[0], nets[1:]))
            continue
        m = re.match(r"^assign\s+(\w+)\s*=\s*1'b([01])$", stmt)
        if m:
            gates.append(("const", m.group(1), [int(m.group(2))]))
            continue
        raise BenchError(f"{path}: cannot evaluate '{stmt}'")

    def evaluate(inputs):
        vals = dict(inputs)
        for _ in range(len(gates) + 1):          # settle in any statement order
            for kind, out, ins in gates:
                if kind == "const":
                    vals[out] = ins[0]
                elif all(i in vals for i in ins):
                    vals[out] = PRIMS[kind]([vals[i] for i in ins])
        return vals
    return evaluate


# --- ngspice ---
def fill(template, values):
    """Replace @KEY@ placeholders; every placeholder must be given."""
    text = open(os.path.join(BENCH, "tpl", template)).read()
    for k, v in values.items():
        text = text.replace("@" + k + "@", str(v))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {sorted(set(left))}")
    return text


MEAS_RE = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
# a measurement line as ngspice prints it, "NAME = VALUE" (MIN/MAX/WHEN add " at= TIME"): read
# strictly by read_meas, where VALUE must be one whole finite number
MEAS_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")


class NgspiceError(BenchError):
    """ngspice did not finish: one line naming the run (cell, corner) and its log."""


def read_meas(log):
    """The measurements of an ngspice log: ({name: value}, {name: line}). The second holds every
    line of the form NAME = VALUE whose VALUE is not one finite number (1.8x, nan): never dropped,
    the caller fails on those it needs."""
    vals, bad = {}, {}
    for line in log.splitlines():
        m = MEAS_LINE.match(line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
            if not math.isfinite(v):
                raise ValueError
            vals[m.group(1).lower()] = v
        except ValueError:
            bad[m.group(1).lower()] = line.strip()
    return vals, bad


def run_folder(out, name):
    """OUT/work/NAME, emptied and made again: one run's own folder. ngspice writes files into its
    working folder (bsim4v5.out), so no two runs, serial or parallel, may share one."""
    d = os.path.join(os.path.abspath(out), "work", name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def run_ngspice(deck_text, deck_path, who=None):
    """Write and run a deck in its folder (ngspice's working folder: give each run its own, see
    run_folder); return (values, log text, seconds). A measure that failed is absent; so is a line
    whose value is not a number (read_meas names it). ngspice's exit status is never dropped: a
    non-zero one raises NgspiceError naming `who` (the cell and corner) and the log."""
    if not os.path.isfile(MODELS):
        raise BenchError(f"missing model library {MODELS} (make models)")
    deck_path = os.path.abspath(deck_path)
    with open(deck_path, "w") as f:
        f.write(deck_text)
    log_path = os.path.splitext(deck_path)[0] + ".log"
    t0 = time.time()
    # one thread per session (make runs sessions in parallel): ngspice ignores OMP_NUM_THREADS
    # and starts 2 threads unless the deck says `set num_threads=1` (every timing/tpl deck does)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True, env=env,
                       cwd=os.path.dirname(deck_path))
    secs = time.time() - t0
    log = p.stdout + p.stderr
    with open(log_path, "w") as f:
        f.write(log)
    if p.returncode != 0:
        # GATE: bench_ngspice_status: ngspice's exit status is 0, else the run fails (one line)
        raise NgspiceError(f"{who or deck_path}: ngspice exited with status {p.returncode} (see {log_path})")
    vals, _ = read_meas(log)
    return vals, log, secs


def netlist(name, extdir, kit=False):
    sub = os.path.join(extdir, "kit") if kit else extdir
    path = os.path.abspath(os.path.join(sub, name, name + "_rc.spice"))
    if not os.path.isfile(path):
        raise BenchError(f"missing extracted netlist {path} (run make extract)")
    return path
