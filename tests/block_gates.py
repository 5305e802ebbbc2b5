#!/usr/bin/env python3
"""Cases at the limit of every gate of the block (tests/gates/cases.tsv).

  python3 tests/block_gates.py [--block build/block] [--cells build/cells] [--lib lib]
                               [--out build/gates/block] [-j 2] [--only REGEX]
  (make -f flow/block.mk block-gates)

Needs a complete block run in --block (make block). Every case is made at run time from that run's
results and the committed inputs, then goes through the gate CI applies:
  STA      block/sta.tcl through flow/block.mk's status rule (-o the P&R results, SDC a variable):
           the clock period or a hold uncertainty set so that the worst slack the run measured
           becomes -0.1 ps (must fail) or +0.1 ps (must pass), per corner; a design max_transition
           (max_capacitance) 0.1 ps (0.01 fF) below and above the largest slew (load) of each corner,
           through that corner's STA alone; one SPEF net removed; one cell removed from a copy of our Liberty
  LVS      flow/block.mk's lvs.status (netgen only, -o the extraction) and block/lvs_check.sh on a copy
           of the routed Verilog with one pin moved to another net, and on our CDL with every W of one
           cell scaled by 1 +- (1 % + 0.1 %) (netgen's tolerance 1 %: fail) and 1 +- (1 % - 0.1 %) (pass),
           then one device's W alone and apart one device's L alone by the same factors
  DRC      flow/block.mk's drc_magic, drc_klayout and implants status rules on copies of the merged GDS
           with one extra shape (tests/cases/block/extra_shape.py) at the rule and 0.005 um inside it
  P&R      the procs of block/pnr_gates.tcl on the routed database (tests/cases/block/pnr_case.tcl)
  summary  block/summary.py on copies of the run's status lines, one failing or missing
A status is decided by block/summary.py's passed(), as `make block` decides it. A case that fails
for another reason than its gate's is an error. Each case is recorded with tests/gates/record.py
(runner "block"). Prints one line per case; exit 1 when any case decided other than expected.
NOGATE: a case runner; it fails when a case decides other than expected (the gates are in block/).
"""
import argparse
import concurrent.futures as cf
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import record  # noqa: E402

_spec = importlib.util.spec_from_file_location("block_summary", os.path.join(ROOT, "block", "summary.py"))
summary = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(summary)

RUNNER = "block"
TOP = "mbg_block"
E_SLACK = 1e-4          # ns: 0.1 ps either side of the slack limit 0
E_CAP = 1e-5            # pF: 0.01 fF either side of the largest load
LVS_TOL, LVS_E = 0.01, 0.001   # netgen's property tolerance (sky130A_setup.tcl) and e = tol/10
CORNERS = [("sta", "tt", "tt_025C_1v80"), ("sta_ss", "ss", "ss_100C_1v60"), ("sta_ff", "ff", "ff_n40C_1v95")]
RULES = os.path.join(ROOT, "tech", "sky130A", "rules.tsv")
SHAPES = os.path.join(ROOT, "tests", "cases", "block", "shapes.tsv")


class CaseError(Exception):
    """the case could not be made, or its gate did not decide it"""


def shapes():
    """tests/cases/block/shapes.tsv; a rule that tech/sky130A/rules.tsv holds must have its value"""
    rules = dict((p[0], float(p[1])) for p in (l.split("\t") for l in open(RULES)) if len(p) > 1 and p[0][0] != "#")
    out = []
    for line in open(SHAPES):
        p = line.rstrip("\n").split("\t")
        if line.startswith("#") or len(p) != 7:
            continue
        name, ref, box, rname, space, w, l = p
        if rname in rules and rules[rname] != float(space):
            sys.exit("%s: %s %s differs from %s (%g)" % (SHAPES, rname, space, RULES, rules[rname]))
        out.append((name, ref, box, rname, float(space), float(w), float(l)))
    return out


read = summary.read  # a missing file reads as empty, as make block reads it


class Run:
    def __init__(self, a):
        self.blk = os.path.abspath(a.block)
        self.cells = os.path.abspath(a.cells)
        self.lib = os.path.abspath(a.lib)
        self.out = os.path.abspath(a.out)
        self.b = os.path.join(self.blk, TOP)
        self.base = {}      # corner -> (setup, hold) slack measured on the unchanged constraints
        self.boxes = {}     # extra shape name -> {pass: box, fail: box}
        self.limits = {}    # corner -> (largest slew ns, largest load pF) on design limits of 1e-6

    def dir(self, name):
        d = os.path.join(self.out, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        return d

    def link(self, d, *names):
        for n in names:
            src = os.path.join(self.blk, n)
            if not os.path.exists(src):
                raise CaseError("missing %s (run make block first)" % src)
            dst = os.path.join(d, n)
            os.makedirs(os.path.dirname(dst), exist_ok=True)
            os.symlink(src, dst)

    def make(self, d, target, olds=(), **var):
        """flow/block.mk's rule for d/target with BLOCKDIR=d; -o each of olds (never remade)"""
        cmd = ["make", "--no-print-directory", "-f", "flow/block.mk", "BLOCKDIR=" + d, "CELLDIR=" + self.cells]
        cmd += ["%s=%s" % kv for kv in var.items()]
        for o in olds:
            cmd += ["-o", os.path.join(d, o)]
        cmd.append(os.path.join(d, target))
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        status = read(os.path.join(d, target)).strip()
        return status, r.stdout + r.stderr

    # ---- STA ----------------------------------------------------------------------------------
    def sta(self, d, check, sdc=None, lib=None, spef=None):
        """STA status of one corner on d (links the routed netlist; SPEF: the run's or a copy)"""
        self.link(d, TOP + ".def", TOP + ".v")
        if spef:
            shutil.move(spef, os.path.join(d, TOP + ".spef"))
        else:
            self.link(d, TOP + ".spef")
        var = {"SDC": sdc or os.path.join(ROOT, "block", "block.sdc"), "LIBDIR": lib or self.lib}
        status, out = self.make(d, check + ".status", olds=[TOP + ".def"], **var)
        log = read(os.path.join(d, check + ".log"))
        return status, log + out

    @staticmethod
    def slack(log, which):
        m = re.search(r"^STA_WNS_%s (\S+)" % which, log, re.M)
        if not m:
            raise CaseError("no STA_WNS_%s in the log" % which)
        return float(m.group(1))

    def measure(self, check, corner, _):
        d = self.dir("sta_base_" + corner)
        status, log = self.sta(d, check)
        if not summary.passed(status):
            raise CaseError("the unchanged block fails STA at %s: %s" % (corner, status))
        self.base[corner] = (self.slack(log, "SETUP"), self.slack(log, "HOLD"))
        return status, log

    def measure_limits(self, check="sta", corner="tt"):
        """the worst slew (ns) and load (pF) at one corner: with design limits of 1e-6 every pin is
        over its limit and sta.tcl's worst slacks are 1e-6 - the largest slew and load"""
        d = self.dir("sta_base_limits" + ("" if corner == "tt" else "_" + corner))
        sdc = self.sdc(d, extra="set_max_transition 1e-6 [current_design]\nset_max_capacitance 1e-6 [current_design]")
        status, log = self.sta(d, check, sdc=sdc)
        m = re.search(r"^STA_LIMIT_SLACK slew (\S+) ns capacitance (\S+) pF", log, re.M)
        if not m:
            raise CaseError("no STA_LIMIT_SLACK in the log")
        self.limits[corner] = (1e-6 - float(m.group(1)), 1e-6 - float(m.group(2)))
        print("  largest slew %.6f ns, largest load %.7f pF at %s" % (self.limits[corner] + (corner,)))
        return "measured: PASS", log

    def sta_limit_case(self, which, sign, check="sta", corner="tt"):
        """a design max_transition (max_capacitance) e below or above the largest slew (load) of one
        corner, through that corner's STA alone (each corner is a status of its own)"""
        if corner not in self.limits:
            raise CaseError("no measurement of the limits at %s" % corner)
        e = E_SLACK if which == "slew" else E_CAP
        worst = self.limits[corner][0 if which == "slew" else 1]
        d = self.dir("sta_%s_%s%s" % (which, "past" if sign < 0 else "inside", "" if corner == "tt" else "_" + corner))
        cmd = "set_max_transition" if which == "slew" else "set_max_capacitance"
        sdc = self.sdc(d, extra="%s %.9f [current_design]" % (cmd, worst + sign * e))
        status, log = self.sta(d, check, sdc=sdc)
        m = re.search(r"^STA_LIMIT_SLACK slew (\S+) ns capacitance (\S+) pF", log, re.M)
        got = float(m.group(1 if which == "slew" else 2)) if m else None
        if got is None or abs(got - sign * e) > e / 5:
            raise CaseError("worst %s slack %s, not the case's %g" % (which, got, sign * e))
        return status, log

    def sdc(self, d, period_delta=0.0, hold_unc=None, extra=None):
        text = read(os.path.join(ROOT, "block", "block.sdc"))
        m = re.search(r"-period\s+([0-9.]+)", text)
        if not m:
            raise CaseError("no -period in block/block.sdc")
        p = float(m.group(1)) + period_delta
        text = text[:m.start(1)] + "%.6f" % p + text[m.end(1):]
        if hold_unc is not None:
            text += "\nset_clock_uncertainty -hold %.6f [all_clocks]\n" % hold_unc
        if extra:
            text += "\n" + extra + "\n"
        path = os.path.join(d, "case.sdc")
        with open(path, "w") as f:
            f.write(text)
        return path

    def sta_slack_case(self, check, corner, which, sign):
        """worst setup (hold) slack moved to sign * E_SLACK by the period (hold uncertainty)"""
        if corner not in self.base:
            raise CaseError("no measurement at %s" % corner)
        setup, hold = self.base[corner]
        d = self.dir("sta_%s_%s_%s" % (which, corner, "past" if sign < 0 else "inside"))
        target = sign * E_SLACK
        if which == "setup":
            sdc = self.sdc(d, period_delta=target - setup)
        else:
            sdc = self.sdc(d, hold_unc=hold - target)
        status, log = self.sta(d, check, sdc=sdc)
        got = self.slack(log, which.upper())
        if abs(got - target) > E_SLACK / 5:
            raise CaseError("%s slack %.6f ns, not the case's %.6f" % (which, got, target))
        return status, log

    def sta_spef_case(self):
        """one D_NET of the run's SPEF removed: its driver has no parasitics"""
        d = self.dir("sta_parasitics_one_net")
        text = read(self.b + ".spef")
        m = re.search(r"^\*D_NET .*?^\*END\s*$\n?", text, re.M | re.S)
        if not m:
            raise CaseError("no *D_NET in %s.spef" % self.b)
        tmp = os.path.join(d, "case.spef")
        with open(tmp, "w") as f:
            f.write(text[:m.start()] + text[m.end():])
        status, log = self.sta(d, "sta", spef=tmp)
        if not re.search(r"^STA_UNANNOTATED 1 ", log, re.M):
            raise CaseError("not exactly one unannotated driver")
        return status, log

    def sta_lib_case(self):
        """one of our cells removed from a copy of our tt Liberty"""
        d = self.dir("sta_liberty_one_cell")
        name = "mazebufgen__tt_025C_1v80.lib"
        text = read(os.path.join(self.lib, name))
        m = re.search(r'^\s*cell\s*\(\s*"?classic_inv_1"?\s*\)\s*\{', text, re.M)
        if not m:
            raise CaseError("no classic_inv_1 in %s" % name)
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
            if depth == 0:
                break
        lib = os.path.join(d, "lib")
        os.makedirs(lib)
        with open(os.path.join(lib, name), "w") as f:
            f.write(text[:m.start()] + text[i:])
        return self.sta(d, "sta", lib=lib)

    # ---- LVS ----------------------------------------------------------------------------------
    def lvs(self, d, verilog=None, celldir=None):
        self.link(d, TOP + ".def", "lvs/%s.spice" % TOP)
        if verilog:
            with open(os.path.join(d, TOP + ".pwr.v"), "w") as f:
                f.write(verilog)
        else:
            self.link(d, TOP + ".pwr.v")
        var = {"CELLDIR": celldir} if celldir else {}
        status, out = self.make(d, "lvs.status", olds=[TOP + ".def", "lvs/%s.spice" % TOP], **var)
        return status, read(os.path.join(d, "netgen.log")) + out

    def lvs_unchanged(self):
        return self.lvs(self.dir("lvs_unchanged"))

    def lvs_pin_moved(self):
        """one input pin of one of our cells moved onto the net of another of our cells' inputs"""
        d = self.dir("lvs_pin_moved")
        text = read(self.b + ".pwr.v")
        ours = set(os.path.basename(f)[:-4] for f in os.listdir(self.cells) if f.endswith(".lef"))
        insts = [(m.start(), m.group(1), m.group(2), m.group(3))
                 for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S)]
        pins = []
        for start, master, inst, conns in insts:
            if master in ours:
                a = re.search(r"\.A\(([^()]+)\)", conns)
                if a:
                    pins.append((start + text[start:].index(a.group(0)), a.group(0), a.group(1).strip(), inst))
        if len(pins) < 2:
            raise CaseError("fewer than two of our cells with a pin A in %s.pwr.v" % self.b)
        pos, old, net, inst = pins[0]
        other = next((p[2] for p in pins[1:] if p[2] != net), None)
        if other is None:
            raise CaseError("all pins A on one net")
        new = ".A(%s)" % other
        print("  lvs_pin_moved: %s %s -> %s" % (inst, old, new))
        return self.lvs(d, verilog=text[:pos] + new + text[pos + len(old):])

    def lvs_w_scaled(self, factor, prop="w", device=None):
        """every W of classic_inv_1's devices scaled by factor in a copy of our CDL; with device, only
        that device's PROP (w or l), every other device and property as generated"""
        d = self.dir("lvs_%s_%.3f" % (prop if device is None else "%s_%s" % (prop, device), factor))
        cd = os.path.join(d, "cells")
        os.makedirs(cd)
        for f in os.listdir(self.cells):
            if f.endswith((".mag", ".cdl", ".lef")):
                os.symlink(os.path.join(self.cells, f), os.path.join(cd, f))
        cdl = "classic_inv_1.cdl"
        text = read(os.path.join(self.cells, cdl))
        n = [0]

        def scale(m):
            n[0] += 1
            return "%s%.6g" % (m.group(1), float(m.group(2)) * factor)
        num = r"(\b%s\s*=\s*)([0-9.]+(?:[eE][-+]?\d+)?)(?![0-9.a-zA-Z])" % ("[%s%s]" % (prop, prop.upper()))
        if device is None:
            text = re.sub(num, scale, text)
        else:       # the device's own line (a device name is a line's first word)
            text = re.sub(r"^%s\s.*$" % re.escape(device), lambda m: re.sub(num, scale, m.group(0), count=1),
                          text, flags=re.M)
        if not n[0] or (device is not None and n[0] != 1):
            raise CaseError("%s %s= in %s: %d values changed" % (device or "every", prop, cdl, n[0]))
        os.remove(os.path.join(cd, cdl))
        with open(os.path.join(cd, cdl), "w") as f:
            f.write(text)
        return self.lvs(d, celldir=cd)

    # ---- DRC on the merged GDS -----------------------------------------------------------------
    def shape(self, name, ref, box, space, w, l):
        d = os.path.join(self.out, "shapes")
        os.makedirs(d, exist_ok=True)
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tests/cases/block/extra_shape.py"),
                            self.b + ".gds", TOP, d, name, ref, box, str(space), str(w), str(l)],
                           capture_output=True, text=True)
        boxes = dict((m.group(1), m.group(2)) for m in re.finditer(r"^BOX (pass|fail) (.*)$", r.stdout, re.M))
        if r.returncode or len(boxes) != 2:
            raise CaseError("extra_shape %s: %s" % (name, (r.stdout + r.stderr).strip()[-300:]))
        self.boxes[name] = boxes
        print("  shape %s: pass %s, fail %s (um)" % (name, boxes["pass"], boxes["fail"]))
        return "", ""

    def drc(self, name, case, check):
        d = os.path.join(self.out, "drc_%s_%s" % (name, case))
        os.makedirs(d, exist_ok=True)
        g = os.path.join(d, TOP + ".gds")
        if not os.path.exists(g):
            os.symlink(os.path.join(self.out, "shapes", "%s_%s.gds" % (name, case)), g)
        for f in (check + ".status", check + ".log"):
            if os.path.exists(os.path.join(d, f)):
                os.remove(os.path.join(d, f))
        status, out = self.make(d, check + ".status", olds=[TOP + ".gds"])
        return status, read(os.path.join(d, check + ".log")) + out

    # ---- P&R gates on the routed database ------------------------------------------------------
    def pnr(self, case, box=None):
        d = self.dir("pnr_" + case)
        env = dict(os.environ, CASE=case, ODB=self.b + ".odb", CELLDIR=self.cells, OUT=d)
        if not os.path.exists(self.b + ".odb"):
            raise CaseError("missing %s.odb" % self.b)
        if box:
            env["BOX"] = self.boxes[box[0]][box[1]]
        r = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "tests/cases/block/pnr_case.tcl")],
                           env=env, capture_output=True, text=True, cwd=d)
        out = r.stdout + r.stderr
        with open(os.path.join(d, "openroad.log"), "w") as f:
            f.write(out)
        m = re.search(r"^CASE %s: (PASS|FAIL|ERROR)(.*)$" % re.escape(case), out, re.M)
        if not m or m.group(1) == "ERROR":
            raise CaseError("pnr_case.tcl: %s" % (m.group(0) if m else out.strip()[-300:]))
        return m.group(0), out

    # ---- summary ---------------------------------------------------------------------------------
    def summary(self, case):
        d = self.dir("summary_" + case)
        for c in summary.CHECKS:
            src = os.path.join(self.blk, c + ".status")
            if not os.path.exists(src):
                raise CaseError("missing %s" % src)
            shutil.copy(src, d)
        if case == "one_failing":   # the status the Magic DRC case just past its rule wrote
            shutil.copy(os.path.join(self.out, "drc_met2_fail", "drc_magic.status"), d)
        elif case == "one_missing":
            os.remove(os.path.join(d, "lvs.status"))
        r = subprocess.run([sys.executable, os.path.join(ROOT, "block", "summary.py"), d],
                           capture_output=True, text=True)
        line = (r.stdout.strip().splitlines() or [""])[-1]
        return ("SUMMARY: PASS" if r.returncode == 0 else "SUMMARY: FAIL") + " (%s)" % line, r.stdout + r.stderr


def cases(run):
    """(phase, gate, case, expect, reason regex when it fails, function)"""
    out = []
    for check, corner, _ in CORNERS:
        out.append((0, None, "sta_base_" + corner, None, None,
                    lambda c=check, k=corner: run.measure(c, k, None)))
    for check, corner, _ in CORNERS:
        out.append((0, None, "sta_base_limits" + ("" if corner == "tt" else "_" + corner), None, None,
                    lambda c=check, k=corner: run.measure_limits(c, k)))
    for name, ref, box, rname, space, w, l in shapes():
        out.append((0, None, "shape_" + name, None, None,
                    lambda a=(name, ref, box, space, w, l): run.shape(*a)))
    for check, corner, _ in CORNERS:
        for which in ("setup", "hold"):
            for sign, expect in ((-1, "fail"), (1, "pass")):
                out.append((1, "block_sta_" + which,
                            "%s_%s_%s" % (which, corner, "minus_0.1ps" if sign < 0 else "plus_0.1ps"),
                            expect, r"STA: FAIL negative %s slack" % which,
                            lambda c=check, k=corner, w=which, s=sign: run.sta_slack_case(c, k, w, s)))
    for check, corner, _ in CORNERS:
        for which, unit, e in (("slew", "ps", E_SLACK * 1e3), ("cap", "fF", E_CAP * 1e3)):
            for sign, expect in ((-1, "fail"), (1, "pass")):
                out.append((1, "block_sta_" + which, "limit_%s_%g%s%s" % ("minus" if sign < 0 else "plus", e, unit,
                                                                        "" if corner == "tt" else "_" + corner), expect,
                            r"STA: FAIL max_%s exceeded" % ("transition" if which == "slew" else "capacitance"),
                            lambda w=which, s=sign, c=check, k=corner: run.sta_limit_case(w, s, c, k)))
    out.append((1, "block_sta_parasitics", "one_spef_net_removed", "fail", r"STA: FAIL 1 drivers without parasitics",
                run.sta_spef_case))
    out.append((1, "block_sta_parasitics", "unchanged_spef", "pass", None,
                lambda: run.sta(run.dir("sta_parasitics_unchanged"), "sta")))
    out.append((1, "block_sta_liberty", "one_cell_removed", "fail", r"STA: FAIL no Liberty for classic_inv_1",
                run.sta_lib_case))
    out.append((1, "block_sta_liberty", "unchanged_liberty", "pass", None,
                lambda: run.sta(run.dir("sta_liberty_unchanged"), "sta")))
    out.append((1, "block_lvs_match", "unchanged", "pass", None, run.lvs_unchanged))
    out.append((1, "block_lvs_match", "one_pin_moved", "fail", r"LVS \S+: FAIL \(Final result", run.lvs_pin_moved))
    for f, expect in ((1 + LVS_TOL + LVS_E, "fail"), (1 - LVS_TOL - LVS_E, "fail"),
                      (1 + LVS_TOL - LVS_E, "pass"), (1 - LVS_TOL + LVS_E, "pass")):
        out.append((1, "block_lvs_property", "w_x%.3f" % f, expect, r"LVS \S+: FAIL \(property errors",
                    lambda f=f: run.lvs_w_scaled(f)))
        # one device's W alone (the nfet), and apart one device's L alone (the pfet)
        for prop, dev in (("w", "XMN_0"), ("l", "XMP_0")):
            out.append((1, "block_lvs_property", "%s_%s_x%.3f" % (prop, dev, f), expect, r"LVS \S+: FAIL \(property errors",
                        lambda f=f, p=prop, v=dev: run.lvs_w_scaled(f, p, v)))
    for name, checks in (("met2", ("drc_magic", "drc_klayout")), ("hvtp", ("implants",))):
        for check in checks:
            for case in ("pass", "fail"):
                gate, why = {"drc_magic": ("magic_drc", r"met2\.2"), "drc_klayout": ("klayout_drc", r"m2\.2"),
                             "implants": ("implants_lvtn9", r"lvtn\.9")}[check]
                out.append((1, gate, "block_%s_%s" % (name, "at_rule" if case == "pass" else "0.005_inside"),
                            case, why, lambda n=name, c=case, k=check: run.drc(n, c, k)))
    for gate, case, expect, why, box in (
            ("block_placement", "placement_unchanged", "pass", None, None),
            ("block_placement", "placement_x0.005", "fail", r"check_placement", None),
            ("block_rails", "rails_unchanged", "pass", None, None),
            ("block_rails", "rails_y0.005", "fail", r"rail check \(1 of", None),
            ("block_rails", "rails_y2.72", "fail", r"rail check \(1 of", None),
            ("block_rails", "rails_y5.44", "pass", None, None),
            ("block_cells", "cells_unchanged", "pass", None, None),
            ("block_cells", "cells_one_removed", "fail", r"cells not in the block: \S+$", None),
            ("block_route_drc", "route_drc_unchanged", "pass", None, None),
            ("block_route_drc", "route_drc_pass", "pass", None, ("met2", "pass")),
            ("block_route_drc", "route_drc_fail", "fail", r"FAIL 1 routing DRC markers", ("met2", "fail")),
            ("block_antenna", "antenna_unchanged", "pass", None, None),
            ("block_antenna", "antenna_wire_past", "fail", r"FAIL 1 antenna violations", None),
            ("block_antenna", "antenna_wire_inside", "pass", None, None)):
        out.append((1, gate, case, expect, why, lambda c=case, b=box: run.pnr(c, b)))
    for case, expect in (("all_pass", "pass"), ("one_failing", "fail"), ("one_missing", "fail")):
        out.append((2, "block_all_checks", case, expect, r"block: FAIL \(1 of", lambda c=case: run.summary(c)))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--block", default=os.path.join(ROOT, "build", "block"))
    ap.add_argument("--cells", default=os.path.join(ROOT, "build", "cells"))
    ap.add_argument("--lib", default=os.path.join(ROOT, "lib"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gates", "block"))
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--only", help="run only the cases whose 'gate case' matches (not recorded)")
    a = ap.parse_args()
    run = Run(a)
    os.makedirs(run.out, exist_ok=True)
    todo = cases(run)
    if a.only:
        todo = [c for c in todo if c[1] is None or re.search(a.only, "%s %s" % (c[1], c[2]))]
    else:
        record.start(RUNNER)
    t0 = time.time()
    bad = 0
    for phase in (0, 1, 2):
        jobs = [c for c in todo if c[0] == phase]
        with cf.ThreadPoolExecutor(max_workers=a.j) as ex:
            futs = [(c, ex.submit(timed, c[5])) for c in jobs]
            for (_, gate, case, expect, why, _), fut in futs:
                try:
                    (status, log), dt = fut.result()
                    err = None
                except CaseError as e:
                    status, log, dt, err = "", "", 0.0, str(e)
                if gate is None:        # a measurement the cases need
                    if err:
                        print("ERROR %s: %s" % (case, err))
                        bad += 1
                    else:
                        print("ok    %s (%.1f s)" % (case, dt))
                    continue
                got = "pass" if (err is None and summary.passed(status)) else "fail"
                if err is None and got == "fail" and why and not re.search(why, status + "\n" + log, re.M):
                    err = "failed, but not at its gate (%s): %s" % (why, status)
                if err:      # the gate did not decide: recorded as the opposite of what was expected
                    got = "pass" if expect == "fail" else "fail"
                ok = (record.case(RUNNER, gate, case, expect, got) if not a.only else got == expect) and not err
                bad += not ok
                print("%s %s %s: expect %s, got %s (%.1f s) %s" % ("PASS " if ok else "FAIL ", gate, case, expect, got,
                                                                   dt, err or status))
    n = sum(1 for c in todo if c[1])
    print("block gates: %d cases, %d not as expected, %.0f s" % (n, bad, time.time() - t0))
    return 1 if bad else 0


def timed(fn):
    t = time.time()
    r = fn()
    return r, time.time() - t


if __name__ == "__main__":
    sys.exit(main())
