#!/usr/bin/env python3
"""Markdown tables of the strike bench results (the numbers in reports/set.md).

  summary.py DIR [CORNER] [--csv FILE]   reads DIR/*_info.csv and the CSVs beside them, prints
                                         markdown; --csv also writes Qcrit and propagated Qcrit per
                                         cell, state and rise constant (read by the datasheets)
  --cells "A B"   only these cells' runs (label NAME_CORNER); a cell without one fails (one line, exit 1,
                  nothing written)
  --set-args "S"  the options given to `mazebufgen set` after the cell's own (flow/strike.mk SET_ARGS):
                  its --prop-factor, if any, is the one the runs used
  --md FILE       the markdown into FILE instead of stdout
A missing or unreadable CSV of a run fails (one line, exit 1, nothing written), and so does a run
without noise rows, unless its noise run was left out on purpose (`--noise none` in --set-args or in
the cell's flow/strike/sweep.tsv row): the table then says "not run (--noise none)".
The markdown begins with the run (flow/runinfo.py): this command, the commit, the cores, the date, and
when the runs' results were written.
"""
# NOGATE: fails otherwise only on bad input or missing runs (it tabulates; not a check)
import csv
import glob
import io
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import runinfo  # noqa: E402


def read(path):
    try:
        with open(path) as f:
            return list(csv.DictReader(f))
    except OSError as e:
        sys.exit("summary.py: cannot read %s (%s)" % (path, e.strerror))


def main():
    args = sys.argv[1:]
    opt = {}
    for o in ("--csv", "--cells", "--set-args", "--md"):
        if o in args:
            i = args.index(o)
            if i + 1 >= len(args):
                sys.exit("summary.py: %s needs a value" % o)
            opt[o] = args[i + 1]
            del args[i:i + 2]
    csv_out = opt.get("--csv")
    if not args:
        sys.exit(__doc__)
    src = args[0]
    corner = args[1] if len(args) > 1 else "tt"
    want = opt["--cells"].split() if "--cells" in opt else None
    if want is not None and (not want or len(set(want)) != len(want)):
        sys.exit("summary.py: --cells needs distinct names, got '%s'" % opt["--cells"])
    given = opt.get("--set-args", "").split()
    runs = {}
    for p in sorted(glob.glob(os.path.join(src, "*_%s_info.csv" % corner))):
        info = {r["key"]: r["value"] for r in read(p)}
        if want is not None and (info["cell"] not in want or info["label"] != info["cell"] + "_" + corner):
            continue
        base = p[: -len("_info.csv")]
        q = {(r["state"], float(r["tau_ps"])): r for r in read(base + "_qcrit.csv")}
        noise, skipped = read(base + "_noise.csv"), noise_none(info["cell"], corner, given)
        # GATE: strike_noise_present -- a run whose noise run was asked for and left no row fails
        if not noise and not skipped:
            sys.exit("summary.py: %s: no noise run in %s_noise.csv, and none was left out (--noise none)"
                     % (info["label"], base))
        runs[info["cell"]] = dict(info=info, q=q, noise=noise, strike=read(base + "_strike.csv"), path=p)
    if want is not None and [c for c in want if c not in runs]:
        sys.exit("summary.py: no strike results at %s for %s in %s" % (corner, ", ".join(c for c in want if c not in runs), src))
    if not runs:
        sys.exit("summary.py: nothing in " + src)
    override = float(given[given.index("--prop-factor") + 1]) if "--prop-factor" in given[:-1] else None
    if "--md" in opt:  # the tables into a file, written whole at the end
        md, sys.stdout = opt["--md"], io.StringIO()
    print("Run: %s; the strike bench's results it reads (`mazebufgen set`, %s/*_%s_info.csv and the CSVs beside "
          "them) written %s." % (runinfo.run_line(" ".join(["python3 flow/strike/summary.py"] + sys.argv[1:])), src, corner,
                                 runinfo.file_times([r["path"] for r in runs.values()])))
    taus = sorted({t for r in runs.values() for (_, t) in r["q"]})
    show = [t for t in (2, 10, 20, 30) if t in taus] or taus

    def qb(cell, state, tau):
        r = runs[cell]["q"].get((state, tau))  # None: not on this cell's grid (flow/strike/sweep.tsv)
        return float(r["qcrit_bisect_fC"]) if r and r["qcrit_bisect_fC"] else None

    def order(c):
        i = runs[c]["info"]
        return (["classic", "st", "pst", "fold"].index(i["style"]) if i["kind"] == "inv" else 9, i["kind"], int(i["drive"]))

    cells = sorted(runs, key=order)
    if csv_out:  # only the runs of release cells (label = cell_corner), not damaged copies
        tmp = csv_out + ".tmp"
        with open(tmp, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["cell", "corner", "state", "tau_ps", "qcrit_fC", "qprop_fC", "q_max_fC", "qprop_max_fC",
                        "i_restore_uA", "replica_share"])
            for c in cells:
                i = runs[c]["info"]
                if i["label"] != c + "_" + corner:
                    continue
                qmax = largest_charge(runs[c]["strike"])  # empty qcrit/qprop: above these
                for (state, t), r in sorted(runs[c]["q"].items()):
                    w.writerow([c, corner, state, "%g" % t, r["qcrit_bisect_fC"], r.get("qprop_bisect_fC", ""),
                                "%g" % qmax, "%g" % (qmax * (override or prop_factor(c, corner))),
                                "%.0f" % float(i["i_restore_%s_uA" % state]),
                                "" if i["error_devices"] == "0" else "%.3f" % float(i["replica_share_" + state])])
        os.replace(tmp, csv_out)  # never a half-written file
    for state in ("high", "low"):
        print("\n#### Qcrit (fC, bisection), %s node; in brackets: vs classic of the same drive\n" % state)
        print("| cell | " + " | ".join("%g ps" % t for t in show) + " | max tsw (ps) |")
        print("|---|" + "---|" * (len(show) + 1))
        for c in cells:
            i = runs[c]["info"]
            ref = "classic_inv_%s" % i["drive"]
            row = []
            for t in show:
                v = qb(c, state, t)
                if (state, t) not in runs[c]["q"]:
                    row.append("-")
                    continue
                if v is None:
                    row.append("> range")
                    continue
                s = "%.1f" % v
                if ref in runs and ref != c and qb(ref, state, t):
                    s += " (%+.0f%%)" % (100 * (v / qb(ref, state, t) - 1))
                row.append(s)
            mt = longest_tsw(runs[c]["q"], state)
            print("| %s | %s | %.0f |" % (c, " | ".join(row), mt))

    def qp(cell, state, tau):
        r = runs[cell]["q"].get((state, tau))
        return float(r["qprop_bisect_fC"]) if r and r.get("qprop_bisect_fC") else None

    for state in ("high", "low"):
        print("\n#### Propagated Qcrit (fC): the charge on the first output that flips the fourth, %s node struck;"
              " in brackets: minus Qcrit (masking)\n" % state)
        print("| cell | " + " | ".join("%g ps" % t for t in show) + " |")
        print("|---|" + "---|" * len(show))
        for c in cells:
            row = []
            for t in show:
                a, b = qp(c, state, t), qb(c, state, t)
                if (state, t) not in runs[c]["q"]:
                    row.append("-")
                elif a is None:
                    row.append("> range")
                else:
                    row.append("%.1f" % a + (" (%+.1f)" % (a - b) if b else ""))
            print("| %s | %s |" % (c, " | ".join(row)))

    print("\n#### Mean Qcrit gain over classic of the same drive, all rise constants (high / low node)\n")
    styles = [st for st in ("st", "pst", "fold") if any(runs[c]["info"]["style"] == st and runs[c]["info"]["kind"] == "inv" for c in cells)]
    drives = sorted({int(runs[c]["info"]["drive"]) for c in cells if runs[c]["info"]["kind"] == "inv"})
    print("| style | " + " | ".join("x%d" % d for d in drives) + " |")
    print("|---|" + "---|" * len(drives))
    for st in styles:
        row = []
        for d in drives:
            c, ref = "%s_inv_%d" % (st, d), "classic_inv_%d" % d
            if c not in runs or ref not in runs:
                row.append("-")
                continue
            g = []
            for state in ("high", "low"):
                r = [qb(c, state, t) / qb(ref, state, t) - 1 for t in taus if qb(c, state, t) and qb(ref, state, t)]
                g.append("%+.0f%%" % (100 * sum(r) / len(r)) if r else "-")
            row.append(" / ".join(g))
        print("| %s | %s |" % (st, " | ".join(row)))

    # the paper's Table I compares switching times over one charge range; ours scales with the drive,
    # so compare at the same strike: rise constant 10 ps, charges 30 and 60 fC per drive unit
    print("\n#### Switching time at the same strike (tau 10 ps; charge per drive unit), high / low node (ps)\n")
    print("| cell | 30 fC/unit | 60 fC/unit |")
    print("|---|---|---|")
    for c in cells:
        d = int(runs[c]["info"]["drive"])
        row = []
        for qu in (30, 60):
            v = {r["state"]: float(r["tsw_ps"]) for r in runs[c]["strike"]
                 if abs(float(r["tau_ps"]) - 10) < 1e-6 and abs(float(r["q_fC"]) - qu * d) < 1e-6}
            row.append("%s / %s" % tuple(("%.0f" % v[st]) if st in v else "-" for st in ("high", "low")))
        print("| %s | %s |" % (c, " | ".join(row)))

    print("\n#### Equal area: PST against classic at twice the drive (Qcrit fC, bisection)\n")
    print("| PST cell | classic 2x | state | " + " | ".join("%g ps" % t for t in show) + " |")
    print("|---|---|---|" + "---|" * len(show))
    for c in cells:
        i = runs[c]["info"]
        ref = "classic_inv_%d" % (2 * int(i["drive"]))
        if i["style"] != "pst" or i["kind"] != "inv" or ref not in runs:
            continue
        for state in ("high", "low"):
            cols = []
            for t in show:
                a, b = qb(c, state, t), qb(ref, state, t)
                cols.append("%s / %s" % ("%.1f" % a if a else "-", "%.1f" % b if b else "-"))
            print("| %s | %s | %s | %s |" % (c, ref, state, " | ".join(cols)))

    print("\n#### Per cell: terminals on the output, restoring current at Vdd/2, replica share, noise\n")
    print("| cell | terminals on output, per finger: extracted / topology | per device: topology / paper | I restore high / low (uA) | error devices' share high / low | max tsw (ps, at tau) | noise amplitude for 1 ns failed (uA) | runtime (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for c in cells:
        i = runs[c]["info"]
        first = amp_for_1ns(runs[c]["noise"])
        if runs[c]["noise"]:
            amp = ("%.0f" % first) if first is not None else "> %.0f" % top_amplitude(runs[c]["noise"])
        else:
            amp = "not run (--noise none)"
        share = "-" if i["error_devices"] == "0" else "%.0f%% / %.0f%%" % (100 * float(i["replica_share_high"]), 100 * float(i["replica_share_low"]))
        ref = runs.get("classic_inv_%s" % i["drive"])
        ratio = ""
        if ref is not None and ref is not runs[c] and first is not None and amp_for_1ns(ref["noise"]):
            ratio = " (power x%.1f)" % ((first / amp_for_1ns(ref["noise"])) ** 2)
        print("| %s | %s / %s | %s / %s | %.0f / %.0f | %s | %.0f (%s ps) | %s | %.0f |" % (
            c, i["terminals_on_output"], i["terminals_topology_fingers"], i["terminals_topology"], i["terminals_paper"] or "-",
            float(i["i_restore_high_uA"]), float(i["i_restore_low_uA"]), share, float(i["max_tsw_ps"]), i["max_tsw_tau_ps"],
            amp + (ratio if first is not None else ""), float(i["runtime_s"])))
    if "--md" in opt:
        text, sys.stdout = sys.stdout.getvalue(), sys.__stdout__
        with open(md + ".tmp", "w") as f:
            f.write(text)
        os.replace(md + ".tmp", md)


def prop_factor(cell, corner, here=os.path.dirname(os.path.abspath(__file__))):
    """The propagated-Qcrit range factor the run used: --prop-factor of the cell's sweep.tsv row for
    the corner, else bench.tsv's prop_charge_factor (the same files flow/strike.mk passes to the run)."""
    for line in open(os.path.join(here, "sweep.tsv")):
        f = line.split("#", 1)[0].split()
        if len(f) > 2 and f[0] == cell and f[1] in ("*", corner) and "--prop-factor" in f:
            return float(f[f.index("--prop-factor") + 1])
    for line in open(os.path.join(here, "bench.tsv")):
        f = line.split("#", 1)[0].split()
        if len(f) == 2 and f[0] == "prop_charge_factor":
            return float(f[1])
    sys.exit("summary.py: no prop_charge_factor in bench.tsv")


def noise_none(cell, corner, given, here=os.path.dirname(os.path.abspath(__file__))):
    """Was the cell's noise run left out on purpose: the last --noise of its sweep.tsv row and then of
    GIVEN (flow/strike.mk passes them in that order, and `set` takes the last) is "none"?"""
    words = []
    for line in open(os.path.join(here, "sweep.tsv")):
        f = line.split("#", 1)[0].split()
        if len(f) > 2 and f[0] == cell and f[1] in ("*", corner):
            words += f[2:]
    words += given
    vals = [words[i + 1] for i, w in enumerate(words[:-1]) if w == "--noise"]
    return bool(vals) and vals[-1] == "none"


# The greatest values of a run (tests/order_strike_test.py feeds each unequal rows in both orders)
def largest_charge(strike):
    """The largest swept charge of a run's strike rows (fC)."""
    return max(float(x["q_fC"]) for x in strike)


def longest_tsw(q, state):
    """The longest switching time of one state over its rise constants (ps): q maps (state, tau) to
    the qcrit.csv row, whose max_tsw_ps is the sweep's longest."""
    return max(float(r["max_tsw_ps"]) for (st, _), r in q.items() if st == state)


def top_amplitude(noise):
    """The largest noise amplitude of a run's noise rows (uA)."""
    return max(float(x["amp_uA"]) for x in noise)


def amp_for_1ns(noise):
    """Noise amplitude (uA) where the failed time reaches 1 ns (10 % of the window), linear between points."""
    prev = None
    for x in noise:
        a, f = float(x["amp_uA"]), float(x["failed_ps"])
        if f >= 1000:
            return a if prev is None else prev[0] + (a - prev[0]) * (1000 - prev[1]) / (f - prev[1])
        prev = (a, f)
    return None

if __name__ == "__main__":
    main()
