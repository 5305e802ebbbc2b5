"""Summarise a block run and fail unless every check passed.

  python3 block/summary.py BLOCKDIR
Reads BLOCKDIR/{drc_magic,drc_klayout,implants,lvs,sta,sta_ss,sta_ff}.status (one PASS/FAIL line each;
missing or empty counts as FAIL), pnr.log (cells, area, step times) and time/*.
Prints the summary and writes it to BLOCKDIR/summary.txt. Exit 1 on any failure.
tests/block_gates.py decides each case of a block check with passed() on the status it wrote.
"""
import os
import re
import sys

CHECKS = ["drc_magic", "drc_klayout", "implants", "lvs", "sta", "sta_ss", "sta_ff"]
STA_CORNERS = [("sta", "tt"), ("sta_ss", "ss"), ("sta_ff", "ff")]


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError:
        return ""


def passed(status):
    """a check's status line passes only when it says ": PASS" (an empty or missing one fails)"""
    return bool(re.search(r": PASS\b", status))


def main():
    d = sys.argv[1]
    out = []
    pnr = read(os.path.join(d, "pnr.log"))
    for key in ("CELLS ours", "AREA", "RAILS", "DRT violations", "DRC markers", "ANTENNA"):
        out += [l for l in pnr.splitlines() if l.startswith(key)]
    steps = re.findall(r"^STEP (\S+) ([\d.]+)", pnr, re.M)
    if steps:
        out.append("P&R steps (s): " + ", ".join("%s %s" % s for s in steps))
    times = []
    tdir = os.path.join(d, "time")
    for name in ["pnr", "merge", "drc_magic", "drc_klayout", "extract", "netgen", "sta", "sta_ss", "sta_ff"]:
        t = read(os.path.join(tdir, name)).strip()
        if t:
            times.append("%s %s" % (name, t))
    out.append("wall time per step (s): " + ", ".join(times))
    for log, corner in STA_CORNERS:
        sta = read(os.path.join(d, log + ".log"))
        out += ["%s %s" % (corner, l) for l in sta.splitlines() if l.startswith("STA_")]
    bad = 0
    for c in CHECKS:
        s = read(os.path.join(d, c + ".status")).strip()
        if not passed(s):
            bad += 1
        out.append("%-12s %s" % (c, s or "FAIL (no status)"))
    out.append("block: %s (%d of %d checks failed)" % ("FAIL" if bad else "PASS", bad, len(CHECKS)))
    text = "\n".join(out) + "\n"
    with open(os.path.join(d, "summary.txt"), "w") as f:
        f.write(text)
    sys.stdout.write(text)
    # GATE: block_all_checks
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
