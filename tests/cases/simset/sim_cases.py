#!/usr/bin/env python3
"""The simcheck gates at their limits: copies of CI's own measurements with one value
moved just past / just inside a limit, decided by timing/simcheck.py itself (--log).

usage: sim_cases.py [--check build/sim/check] [--damaged build/gates/simcheck_damage] [--cells build/cells]
                    [--ext build/extract] [--out build/gates/simset/sim]
Reads the logs CI's simcheck wrote (CELL_CORNER.log) and those of the damaged copies
(tests/damage/simcheck_damage.py: DAMAGED/CASE/out/classic_inv_2_tt.log), writes
one altered copy per case, runs `simcheck.py CELL CORNER --log COPY` and reads which gate failed
(the "[gate]" that leads each failure line). Records every case with tests/gates/record.py
(runner "simcheck"), prints one line per case, exit 1 when a gate decided other than expected.
And one input missing: --log naming no file must fail (sim_input_refused), CI's log as measured pass.
Levels: tol = swing_tol x VDD (tie_1: tie_tol x VDD) of timing/conditions.tsv, e = tol / 10; the
value moved is the one nearest that limit on that side (the state the gate would fail first). The
tie's low state is LO's and its high state HI's: each level and function case moves one output alone;
simcheck_measured: one of HI's and, apart, one of LO's measurements removed.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "timing"))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
import benchlib as bl  # noqa: E402
import record  # noqa: E402

RUNNER = "simcheck"
# (cell, tolerance key, gate of its levels) measured at every bench corner
CELLS = [("classic_inv_2", "swing_tol", "simcheck_level"), ("tie_1", "tie_tol", "simcheck_tie_level")]
# the damaged copies of tests/damage/simcheck_damage.py (deliberate test bugs, far past a limit): the gate
# each must fail, or none
DAMAGED = [("intact", "simcheck_function", "pass"), ("intact", "simcheck_level", "pass"),
             ("no_pullup", "simcheck_function", "fail"), ("nfet_pullup", "simcheck_level", "fail"),
             ("wrong_model", "simcheck_function", "fail")]


def read_vals(log):
    vals = {}
    for line in log.splitlines():
        m = bl.MEAS_RE.match(line.strip())
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def altered(log, changes):
    """the log with the measured value of each key replaced (every line that reports it)"""
    for key, v in changes.items():
        log, n = re.subn(r"^(\s*" + re.escape(key) + r"\s+=\s+)[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?",
                         lambda m: m.group(1) + f"{v:.9e}", log, flags=re.M | re.I)
        if n == 0:
            raise SystemExit(f"sim_cases: no measurement {key} in the log")  # NOGATE: CI's log lacks a value
    return log


def removed(log, key):
    """the log without the line that reports key (a measurement ngspice did not make)"""
    log, n = re.subn(r"^\s*" + re.escape(key) + r"\s+=.*\n", "", log, flags=re.M | re.I)
    if n != 1:
        raise SystemExit(f"sim_cases: {n} lines of {key} in the log, not one")  # NOGATE: CI's log lacks a value
    return log


def decide(a, cell, corner, log_text, name, cells=None, ext=None):
    """simcheck.py on a log copy (log_text None: on a log that is not there): (exit status, set of gates
    that failed, output)"""
    d = os.path.join(a.out, name)
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, f"{cell}_{corner}.log")
    if log_text is None:
        if os.path.exists(path):
            os.remove(path)
    else:
        with open(path, "w") as f:
            f.write(log_text)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "timing", "simcheck.py"), cell, corner,
                        "--cells", cells or a.cells, "--ext", ext or a.ext, "--out", d, "--log", path],
                       capture_output=True, text=True)
    gates = set(re.findall(r"^\s+\[(\w+)\]", r.stdout, re.M))
    return r.returncode, gates, r.stdout


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--check", default=os.path.join(ROOT, "build/sim/check"))
    p.add_argument("--damaged", default=os.path.join(ROOT, "build/gates/simcheck_damage"))
    p.add_argument("--cells", default=os.path.join(ROOT, "build/cells"))
    p.add_argument("--ext", default=os.path.join(ROOT, "build/extract"))
    p.add_argument("--out", default=os.path.join(ROOT, "build/gates/simset/sim"))
    a = p.parse_args()
    record.start(RUNNER)
    cond, corners = bl.conditions(), bl.corners()
    bad = 0

    def case(gate, name, expect, cell, corner, log_text, cells=None, ext=None, what="", named=None):
        nonlocal bad
        rc, gates, out = decide(a, cell, corner, log_text, name, cells, ext)
        got = "fail" if gate in gates else "pass"
        other = rc != 0 and gate not in gates  # failed, but not by this gate: the case is not clean
        if got == "fail" and named and not re.search(named, out, re.M):  # the gate's line must name the input
            other, out = True, out + f"\n(no line {named!r})"
        ok = record.case(RUNNER, gate, name, expect, got) and not other
        bad += not ok
        print(f"{'ok  ' if ok else 'BAD '} {gate:20} {name:34} expect {expect} got {got}"
              + (f" (simcheck failed otherwise: {out.strip().splitlines()[-1]})" if other else "") + f"  {what}")

    for cell, tolkey, level_gate in CELLS:
        for corner, c in corners.items():
            src = os.path.join(a.check, f"{cell}_{corner}.log")
            if not os.path.isfile(src):  # NOGATE: CI's simcheck did not run
                print(f"BAD  no CI measurement {src} (run make -f flow/timing.mk simcheck)")
                bad += 1
                continue
            log = open(src).read()
            vals = read_vals(log)
            vdd = c["vdd"]
            tol = cond[tolkey] * vdd
            e = tol / 10
            # the states of each output as measured (the unchanged log must pass: case "unchanged")
            lows = sorted({k[:-4] for k in vals if k.endswith("_max") and vals[k] < vdd / 2})
            highs = sorted({k[:-4] for k in vals if k.endswith("_min") and vals[k] > vdd / 2})
            if not lows or not highs:  # NOGATE: CI's log has no state at one rail
                print(f"BAD  {src}: no measured state at both rails")
                bad += 1
                continue
            tag = f"{cell}_{corner}"
            case("simcheck_function", f"{tag}_unchanged", "pass", cell, corner, log, what="CI's log as measured")
            case(level_gate, f"{tag}_unchanged", "pass", cell, corner, log, what="CI's log as measured")
            # each limit: the state nearest it, moved to tol + e (fail) and tol - e (pass) past its rail
            near = {("0", "upper"): max(lows, key=lambda s: vals[s + "_max"]),
                    ("0", "lower"): min(lows, key=lambda s: vals[s + "_min"]),
                    ("1", "lower"): min(highs, key=lambda s: vals[s + "_min"]),
                    ("1", "upper"): max(highs, key=lambda s: vals[s + "_max"])}
            for (rail, side), s in near.items():
                key = s + ("_max" if side == "upper" else "_min")
                base = vdd if rail == "1" else 0.0
                sign = 1 if side == "upper" else -1
                for expect, d in (("fail", tol + e), ("pass", tol - e)):
                    v = base + sign * d
                    case(level_gate, f"{tag}_{'voh' if rail == '1' else 'vol'}_{side}_{expect}", expect, cell, corner,
                         altered(log, {key: v}),
                         what=f"{key} {vals[key]:.6g} -> {v:.6g} V (tol {tol:.4g} V {'+' if d > tol else '-'} e {e:.4g})")
            # one output state wrong: a low state at the levels of a measured high one, and the reverse
            lo_s, hi_s = lows[0], highs[0]
            case("simcheck_function", f"{tag}_state_0_reads_1", "fail", cell, corner,
                 altered(log, {lo_s + "_min": vals[hi_s + "_min"], lo_s + "_max": vals[hi_s + "_max"]}),
                 what=f"{lo_s} (expected 0) at {hi_s}'s levels")
            case("simcheck_function", f"{tag}_state_1_reads_0", "fail", cell, corner,
                 altered(log, {hi_s + "_min": vals[lo_s + "_min"], hi_s + "_max": vals[lo_s + "_max"]}),
                 what=f"{hi_s} (expected 1) at {lo_s}'s levels")
            if cell.startswith("tie_"):
                # the tie's outputs apart: one measurement of one output missing, the other output's
                # (and the same output's other extreme) as measured; each low state is LO's, each high HI's
                case("simcheck_measured", f"{tag}_unchanged", "pass", cell, corner, log, what="CI's log as measured")
                for key in (hi_s + "_min", lo_s + "_max"):
                    case("simcheck_measured", f"{tag}_{key}_missing", "fail", cell, corner, removed(log, key),
                         what=f"the line of {key} removed")

    # sim_input_refused: CI's log of classic_inv_2 at tt as measured (pass), and no log where --log points
    # (simcheck.py must fail naming it, never pass on measurements it does not have)
    src = os.path.join(a.check, "classic_inv_2_tt.log")
    if os.path.isfile(src):
        case("sim_input_refused", "log_present", "pass", "classic_inv_2", "tt", open(src).read(), what="CI's log as measured")
        gone = os.path.join(a.out, "log_missing", "classic_inv_2_tt.log")
        case("sim_input_refused", "log_missing", "fail", "classic_inv_2", "tt", None,
             what="--log names no file", named=rf"^\s+\[sim_input_refused\] no log {re.escape(gone)} ")
    else:  # NOGATE: CI's simcheck did not run
        print(f"BAD  no CI measurement {src} (run make -f flow/timing.mk simcheck)")
        bad += 1

    # the damaged copies of simcheck_damage.py (classic_inv_2 at tt), re-decided on their own measurements
    for name, gate, expect in DAMAGED:
        d = os.path.join(a.damaged, name)
        src = os.path.join(d, "out", "classic_inv_2_tt.log")
        if not os.path.isfile(src):  # NOGATE: the damaged copy was not simulated
            print(f"BAD  no measurement of the damaged copy {src}")
            bad += 1
            continue
        case(gate, f"selftest_{name}", expect, "classic_inv_2", "tt", open(src).read(),
             cells=os.path.join(d, "cells"), ext=os.path.join(d, "ext"), what=f"tests/damage/simcheck_damage.py {name}")
    print(f"sim_cases: {'PASS' if bad == 0 else 'FAIL'} ({bad} case(s) decided other than expected)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
