#!/usr/bin/env python3
"""reports/physical.md: width, area and DRC/LVS result of every cell beside the kit's cell of
the same drive. A double-height cell is compared with twice the kit cell's (single-height) area.
The report names its run (flow/runinfo.py): the command, the commit, the cores, the date, and when
the check logs it reads were written.
usage: physical_report.py CELLDIR CHECKDIR OUT.md"""
import os
import re
import sys

import runinfo

celldir, checkdir, out = sys.argv[1:4]
KITLEF = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")


def sizes(text):
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", text)}


kit = sizes(open(KITLEF).read())
rows, logs = [], []
for f in sorted(os.listdir(celldir)):
    if not f.endswith(".lef"):
        continue
    name = f[:-4]
    (w, h), = sizes(open(os.path.join(celldir, f)).read()).values()
    m = re.match(r"(\w+?)_(inv|buf|clkbuf)_(\d+)$", name)
    ref = f"sky130_fd_sc_hd__{m.group(2)}_{m.group(3)}" if m else "sky130_fd_sc_hd__conb_1"
    kw, kh = kit[ref]
    log = os.path.join(checkdir, name + ".log")
    res = {}
    if os.path.exists(log):
        logs.append(log)
        for line in open(log):
            p = line.split()
            if len(p) >= 3 and p[0] in ("MAGIC_DRC", "KLAYOUT_DRC", "LVS"):
                res[p[0] + ("_arr" if p[1].endswith("_arr") else "_tap" if p[1].endswith("_tap") else "")] = p[2]
    get = lambda k: res.get(k, "not run")
    rows.append((name, round(w / 0.46), w * h, ref.replace("sky130_fd_sc_hd__", ""), round(kw / 0.46), 2 * kw * kh,
                 get("MAGIC_DRC_tap") + "/" + get("MAGIC_DRC_arr"), get("KLAYOUT_DRC_tap") + "/" + get("KLAYOUT_DRC_arr"),
                 get("LVS")))

with open(out + ".tmp", "w") as o:
    o.write("# Physical views: width, area, DRC and LVS per cell\n\n")
    o.write(f"Generated from {celldir}/*.lef, the kit LEF and the logs of `make check` ({checkdir}/NAME.log). "
            f"Run: {runinfo.run_line(runinfo.command(None, 'report-physical', 'flow/physical_report.py'))}; "
            f"the check logs written {runinfo.file_times(logs)}.\n")
    o.write("Height 5.44 um (two rows). Kit area is doubled: a double-height cell takes two rows.\n")
    o.write("DRC columns: between kit taps / in the 2x2 abutment array (assembled from each cell's GDS in KLayout).\n\n")
    o.write("| cell | sites | area um2 | kit cell | kit sites | 2 x kit area um2 | area ratio | Magic DRC | KLayout DRC | LVS |\n")
    o.write("|---|---|---|---|---|---|---|---|---|---|\n")
    for r in rows:
        o.write(f"| {r[0]} | {r[1]} | {r[2]:.2f} | {r[3]} | {r[4]} | {r[5]:.2f} | {r[2] / r[5]:.2f} | {r[6]} | {r[7]} | {r[8]} |\n")
os.replace(out + ".tmp", out)
print(f"physical report: {len(rows)} cells -> {out}")
