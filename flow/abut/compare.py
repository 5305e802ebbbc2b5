"""The full abutment matrix against the unit matrix on one cell folder.

  python3 flow/abut/compare.py FULLDIR UNITDIR [LABEL]

Reads each folder's failing.tsv (one row per failing placement: kind, placement, rules; written by
flow/abut/report.py and flow/abut/unit_report.py) and failures.tsv (failing pairs, interior and
other findings). Prints per position kind the failing placements of each and where they differ:
  missed  a placement the full matrix fails that the unit matrix passes (a unit key that did not
          hold what decides the error): fails the comparison
  extra   a placement only the unit matrix fails (an interior finding of one of its cells, or a
          marker mapped to a unit whose window holds only part of its cause): listed, not a failure
and the "inside" (interior) and "other" rows of both failures.tsv. Ends with
"ABUT_COMPARE LABEL: AGREE|DIFFER|FAIL ..." and exits 1 on a missed placement or a folder without
its results (a matrix that did not run decides nothing).
"""
import collections
import os
import sys

SHOW = 8


def rows(path):
    out = {}
    with open(path) as f:
        for line in f:
            if not line.startswith("#"):
                p = line.rstrip("\n").split("\t")
                rules = {r.rsplit(" x", 1)[0] for r in p[2].split(", ")} if len(p) > 2 else set()
                out[(p[0], p[1])] = rules
    return out


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: compare.py FULLDIR UNITDIR [LABEL]")
        return 2
    full, unit = sys.argv[1:3]
    label = sys.argv[3] if len(sys.argv) > 3 else os.path.basename(os.path.normpath(unit))
    got = {}
    for name, d in (("full", full), ("unit", unit)):
        try:
            got[name] = (rows(os.path.join(d, "failing.tsv")), rows(os.path.join(d, "failures.tsv")))
        except OSError as e:  # GATE: abut_input_refused (a matrix without its results decides nothing)
            print("ABUT_COMPARE %s: FAIL no results of the %s matrix (%s)" % (label, name, e))
            return 1
    (ff, fr), (uf, ur) = got["full"], got["unit"]
    kinds = {k for k, _ in ff} | {k for k, _ in uf}
    try:                                  # every kind of the run, failing or not
        with open(os.path.join(unit, "placements.tsv")) as f:
            kinds |= {l.split("\t")[1] for l in f if not l.startswith("#")}
    except OSError:
        pass
    kinds = sorted(kinds)
    missed, extra = [], []
    for kind in kinds:
        f = {t for k, t in ff if k == kind}
        u = {t for k, t in uf if k == kind}
        m, x = sorted(f - u), sorted(u - f)
        # a placement both fail on different rules is a difference too (the unit matrix must name
        # what the full one names)
        r = sorted(t for t in f & u if not ff[(kind, t)] <= {s.replace("interior ", "") for s in uf[(kind, t)]})
        print("ABUT_COMPARE %-9s full %5d failing, unit %5d failing; only full %d, only unit %d, other rules %d" % (
            kind, len(f), len(u), len(m), len(x), len(r)))
        for t in m[:SHOW]:
            print("    ONLY FULL %s: %s" % (t, ", ".join(sorted(ff[(kind, t)]))))
        for t in r[:SHOW]:
            print("    RULES %s: full %s, unit %s" % (t, ", ".join(sorted(ff[(kind, t)])), ", ".join(sorted(uf[(kind, t)]))))
        for t in x[:SHOW]:
            print("    ONLY UNIT %s: %s" % (t, ", ".join(sorted(uf[(kind, t)]))))
        missed += [(kind, t) for t in m + r]
        extra += [(kind, t) for t in x]
    for what in ("inside", "other"):
        for name, r in (("full", fr), ("unit", ur)):
            for (k, t), rules in sorted(r.items()):
                if k == what:
                    print("ABUT_COMPARE %s %s: %s: %s" % (name, what, t, ", ".join(sorted(rules))))
    # GATE: abut_unit_vs_full -- a placement the full matrix fails must fail the unit matrix on its rules
    if missed:
        print("ABUT_COMPARE %s: FAIL %d placements fail only the full matrix (or on other rules), %d only the unit matrix"
              % (label, len(missed), len(extra)))
        return 1
    print("ABUT_COMPARE %s: %s full %d failing placements, unit %d (%d only the unit matrix)" % (
        label, "AGREE" if not extra else "DIFFER", len(ff), len(uf), len(extra)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
