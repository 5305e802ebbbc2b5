#!/usr/bin/env python3
"""The benches' model library (make models: flow/models/subset.py) against the kit's combined library.

  python3 tests/models_test.py [OUT]      (default build/gates/models)

Every listed device (tech/sky130A/sim_devices.list) at every corner of tech/sky130A/corners.tsv, in
one DC operating point per corner and library: each device's current at a fixed bias, printed to 12
significant digits, must equal the kit's combined library's exactly (gate models_subset_equal). Then
the gate's cases (tests/gates, runner models), each a subset made here with flow/models/subset.py:
unchanged (pass), the oxide thickness of sky130_fd_pr__nfet_01v8_lvt one unit of its last digit up
and down (fail), and that device's definition removed (fail: ngspice cannot simulate the deck).
Needs the kit (flow/needkit.sh models_test). Prints one line per corner and case; exit 1 on any
difference in the library or any case decided otherwise than expected.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "gates"))
sys.path.insert(0, os.path.join(ROOT, "timing"))
import record  # noqa: E402
import benchlib  # noqa: E402

# bias per device kind: W, L (um) and the terminals' voltages as fractions of the corner's vdd
BIAS = {"nfet": "d g s b", "pfet": "d g s b", "res": "r0 r1"}


def devices():
    out = []
    for line in open(os.path.join(ROOT, "tech", "sky130A", "sim_devices.list")):
        if line.strip() and not line.startswith("#"):
            out.append(line.split()[0])
    return out


def corners():
    """Every row of tech/sky130A/corners.tsv (the benches run all of them between them)."""
    return benchlib.read_tsv(benchlib.CORNERS)


def deck(lib, corner, devs):
    """One operating point: every device biased from the supply, its current through a 0 V source."""
    vdd = corner["vdd"]
    lines = ["* models_test", f".lib {lib} {corner['section']}", f".temp {corner['temp']}",
             f"vdd vdd 0 {vdd}", f"vmid mid 0 {float(vdd) / 2}"]
    for i, d in enumerate(devs):
        if "_res_" in d:
            lines.append(f"vm{i} vdd r{i} 0")
            lines.append(f"x{i} r{i} 0 {d} w=0.48 l=0.045")
        elif "__nfet" in d:
            lines.append(f"vm{i} vdd d{i} 0")
            lines.append(f"x{i} d{i} mid 0 0 {d} w=0.65 l=0.15")
        elif "__pfet" in d:
            lines.append(f"vm{i} d{i} 0 0")
            lines.append(f"x{i} d{i} mid vdd vdd {d} w=1 l=0.15")
        else:
            sys.exit(f"models_test: no bias for device {d}")
    lines += [".control", "set num_threads=1", "op", "set numdgt=12",
              "print " + " ".join(f"i(vm{i})" for i in range(len(devs))), "echo MT done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(lib, corner, devs, work, tag):
    """{vm index: printed value}, or None when ngspice did not simulate the deck."""
    os.makedirs(work, exist_ok=True)
    sp = os.path.join(work, tag + ".sp")
    with open(sp, "w") as f:
        f.write(deck(lib, corner, devs))
    p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=work,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = p.stdout + p.stderr
    with open(os.path.join(work, tag + ".log"), "w") as f:
        f.write(out)
    vals = dict(re.findall(r"i\(vm(\d+)\)\s*=\s*(\S+)", out))
    if "MT done" not in out or len(vals) != len(devs):
        return None
    return vals


def subset(out):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "models", "subset.py"), out],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("models_test: subset.py failed: " + r.stdout + r.stderr)
    return os.path.join(out, "sky130.lib.spice")


def equal(ref, got):
    # GATE: models_subset_equal (every device's current at every corner equals the kit library's, 12 digits)
    return got is not None and got == ref


def main():
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gates", "models"))
    pdk = os.environ.get("PDK_ROOT", "")
    kit = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not pdk or not os.path.isfile(kit):
        print("nokit: models_test")
        return 1
    shutil.rmtree(out, ignore_errors=True)
    devs, bad = devices(), 0
    lib = os.path.join(ROOT, "build", "models", "sky130.lib.spice")
    if not os.path.isfile(lib):
        print(f"models_test: FAIL no {lib} (make models)")
        return 1
    refs = {}
    for c in corners():
        refs[c["corner"]] = ref = currents(kit, c, devs, os.path.join(out, "kit"), c["corner"])
        if ref is None:
            print(f"models_test: FAIL the kit library did not simulate at {c['corner']} (see {out}/kit)")
            return 1
        got = currents(lib, c, devs, os.path.join(out, "lib"), c["corner"])
        ok = equal(ref, got)
        bad += not ok
        print(f"models {c['corner']}: {'PASS' if ok else 'FAIL'} {len(devs)} devices"
              + ("" if ok else f" (kit {ref}, build/models {got})"))

    # the gate's cases, at tt: a subset made here, then one value changed or a device removed
    record.start("models")
    tt = next(c for c in corners() if c["corner"] == "tt")
    dev = "sky130_fd_pr__nfet_01v8_lvt"

    def edit(path, fn):
        text = open(path).read()
        a = text.index(".subckt  " + dev)
        b = text.index(".ends " + dev, a)
        new = text[:a] + fn(text[a:b]) + text[b:]
        if new == text and fn.__name__ != "same":
            sys.exit(f"models_test: the case's edit changed nothing in {path}")
        open(path, "w").write(new)

    def same(s):
        return s

    def up(s):
        return s.replace("toxe = 4.148E-9", "toxe = 4.149E-9")

    def down(s):
        return s.replace("toxe = 4.148E-9", "toxe = 4.147E-9")

    def removed(s):
        return ""

    for name, side, fn, expect in (("unchanged_upper", "upper", same, "pass"), ("toxe_up", "upper", up, "fail"),
                                   ("unchanged_lower", "lower", same, "pass"), ("toxe_down", "lower", down, "fail"),
                                   ("device_removed", "upper", removed, "fail")):
        d = os.path.join(out, "cases", name)
        caselib = subset(d)
        edit(os.path.join(d, "models_fet.spice"), fn)
        got = "pass" if equal(refs["tt"], currents(caselib, tt, devs, d, "tt")) else "fail"
        ok = record.case("models", "models_subset_equal", name, expect, got)
        bad += not ok
        print(f"case models_subset_equal {name} ({side}): {got} (expected {expect})")
    print(f"models_test: {'PASS' if not bad else 'FAIL'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
