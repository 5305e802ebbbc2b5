#!/usr/bin/env python3
"""The model library every SPICE bench loads: the kit's combined library with only the devices the
benches instantiate.

  python3 flow/models/subset.py OUTDIR        (make models: build/models)

$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice loads in about 5 s of CPU, nearly all of it in
devices no bench uses (the other FETs, the legacy discrete, RF and SONOS models); with the devices of
tech/sky130A/sim_devices.list alone it loads in under 0.1 s. Writes OUTDIR/sky130.lib.spice with every
.lib section of the kit's file: the section's .param lines; its parameter files and models_global.spice
included from the kit as they are; for each continuous/models_*.spice, OUTDIR/models_*.spice: that
file's lines outside any .subckt and the .subckt blocks of the listed devices, verbatim; the legacy
includes (corners/, rescap/) left out, as they define none of the listed devices. Every listed device
must be defined exactly once in the kept files. Nothing is written unless all is read (the files are
written under temporary names and renamed at the end).
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEVICES = os.path.join(ROOT, "tech", "sky130A", "sim_devices.list")


def fail(msg):
    # NOGATE: fails on missing input (the kit, the device list) or a device the kit does not define
    print("models: FAIL " + msg)
    sys.exit(1)


def main():
    if len(sys.argv) != 2:
        fail("usage: subset.py OUTDIR")
    out = sys.argv[1]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    top = os.path.join(kit, "sky130.lib.spice")
    if not os.path.isfile(top):
        fail("no %s" % top)
    devices = [l.split()[0] for l in open(DEVICES) if l.strip() and not l.startswith("#")]
    found = {d: [] for d in devices}
    files = {}            # kit model file (relative) -> its subset text
    lib, kept, dropped = [], set(), set()
    for line in open(top):
        m = re.match(r"\.include\s+(\S+)", line)
        if not m:
            lib.append(line)
            continue
        rel = m.group(1).strip('"')
        if re.match(r"(continuous/(parameters_\w+|models_global)|parameters/\w+)\.spice$", rel):
            lib.append(".include %s\n" % os.path.join(kit, rel))
            kept.add(rel)
        elif re.match(r"continuous/models_\w+\.spice$", rel):
            if rel not in files:
                files[rel] = subset(os.path.join(kit, rel), found)
            lib.append(".include %s\n" % os.path.abspath(os.path.join(out, os.path.basename(rel))))
        elif rel.startswith(("corners/", "rescap/")):
            dropped.add(rel)
        else:
            fail("%s: include %s of no known kind" % (top, rel))
    for d, where in found.items():
        if len(where) != 1:
            fail("device %s defined %d times in the kit's continuous models (%s)" % (d, len(where), " ".join(where)))
    head = ["* The model library of the benches, written by flow/models/subset.py from\n",
            "* %s: the devices of tech/sky130A/sim_devices.list only\n" % top,
            "* (%s).\n" % " ".join(devices),
            "* Left out (no listed device in them): %s\n" % " ".join(sorted(dropped))]
    os.makedirs(out, exist_ok=True)
    writes = [(os.path.join(out, os.path.basename(r)), t) for r, t in files.items()]
    writes.append((os.path.join(out, "sky130.lib.spice"), "".join(head + lib)))
    for path, text in writes:
        with open(path + ".tmp", "w") as f:
            f.write(text)
    for path, _ in writes:
        os.replace(path + ".tmp", path)
    print("models: PASS %s (%d devices from %d model files; %d legacy includes left out)" % (
        os.path.join(out, "sky130.lib.spice"), len(devices), len(files), len(dropped)))


def subset(path, found):
    """The lines of a kit model file outside any .subckt, and the .subckt blocks of the listed devices."""
    keep, inside, text = True, False, []
    rel = os.path.relpath(path)
    for line in open(path):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            if inside:
                fail("%s: .subckt %s inside another" % (path, m.group(1)))
            inside, keep = True, m.group(1) in found
            if keep:
                found[m.group(1)].append(os.path.basename(path))
        if keep:
            text.append(line)
        if re.match(r"\.ends\b", line, re.I):
            if not inside:
                fail("%s: .ends outside a .subckt" % path)
            inside, keep = False, True
    if inside:
        fail("%s: a .subckt without .ends" % rel)
    return "".join(text)


if __name__ == "__main__":
    main()
