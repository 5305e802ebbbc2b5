#!/usr/bin/env python3
"""The strike bench across corners: Qcrit of the same cells at several corners.

  corners.py DIR OUTDIR tt,ss,ff   reads DIR/CELL_CORNER_{info,qcrit}.csv of every cell run at
                                   all the corners; writes OUTDIR/corners_xD.png (Qcrit over rise
                                   constant, one colour per cell, one line style per corner) and
                                   prints markdown tables (Qcrit and gain over classic per corner),
                                   first a line naming the run (flow/runinfo.py)
"""
# NOGATE: fails only on bad input or missing runs (it plots; not a check)
import csv
import glob
import os
import sys

import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import runinfo  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = ("classic", "st", "pst", "fold")
LINES = ("-", "--", ":", "-.")


def read(path):
    with open(path) as f:
        return list(csv.DictReader(f))


def load(src, corners):
    """{cell: {corner: {(state, tau): qcrit fC or None}}} for the cells run at every corner."""
    runs = {}
    for k in corners:
        for p in glob.glob(os.path.join(src, "*_%s_info.csv" % k)):
            info = {r["key"]: r["value"] for r in read(p)}
            if info["label"] != info["cell"] + "_" + k:
                continue  # a damaged copy or another label
            q = {(r["state"], float(r["tau_ps"])): (float(r["qcrit_bisect_fC"]) if r["qcrit_bisect_fC"] else None)
                 for r in read(p[: -len("_info.csv")] + "_qcrit.csv")}
            runs.setdefault(info["cell"], {})[k] = dict(info=info, q=q, path=p)
    return {c: r for c, r in runs.items() if all(k in r for k in corners)}


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, out, corners = sys.argv[1], sys.argv[2], sys.argv[3].split(",")
    runs = load(src, corners)
    if not runs:
        sys.exit("corners.py: no cell in %s was run at all of %s" % (src, ", ".join(corners)))
    os.makedirs(out, exist_ok=True)

    def info(c):
        return runs[c][corners[0]]["info"]

    cells = sorted(runs, key=lambda c: (int(info(c)["drive"]), info(c)["kind"],
                                        STYLES.index(info(c)["style"]) if info(c)["style"] in STYLES else 9))
    taus = sorted({t for c in cells for k in corners for (_, t) in runs[c][k]["q"]})
    show = [t for t in (2, 10, 30) if t in taus] or taus

    for d in sorted({int(info(c)["drive"]) for c in cells}):
        fig, axes = plt.subplots(1, 2, figsize=(11, 4.4))
        for ax, state in zip(axes, ("high", "low")):
            for i, c in enumerate(x for x in cells if int(info(x)["drive"]) == d):
                for k, ls in zip(corners, LINES):
                    pts = sorted((t, q) for (s, t), q in runs[c][k]["q"].items() if s == state and q)
                    ax.plot([t for t, _ in pts], [q for _, q in pts], ls, color="C%d" % i, marker="o", ms=2,
                            label="%s %s" % (c, k))
            ax.set_xlabel("rise time constant (ps)")
            ax.set_ylabel("Qcrit (fC)")
            ax.set_title("%s node" % state)
            ax.grid(alpha=0.3)
            ax.legend(fontsize=6, ncol=2)
        fig.suptitle("Qcrit over rise constant at %s, drive %d" % (", ".join(corners), d))
        fig.tight_layout()
        path = os.path.join(out, "corners_x%d.png" % d)
        fig.savefig(path, dpi=100)
        plt.close(fig)
        print(path, file=sys.stderr)

    print("Run: %s; the strike bench's results it reads (%s/*_CORNER_info.csv) written %s." % (
        runinfo.run_line(" ".join(["python3 flow/strike/corners.py"] + sys.argv[1:])), src,
        runinfo.file_times([runs[c][k]["path"] for c in cells for k in corners])))
    for state in ("high", "low"):
        print("\n#### Qcrit (fC, bisection) by corner, %s node; in brackets: vs classic of the same drive and corner\n" % state)
        print("| cell | " + " | ".join("%s %g ps" % (k, t) for t in show for k in corners) + " |")
        print("|---|" + "---|" * (len(show) * len(corners)))
        for c in cells:
            ref = runs.get("classic_inv_%s" % info(c)["drive"])
            row = []
            for t in show:
                for k in corners:
                    v = runs[c][k]["q"].get((state, t))
                    s = "> range" if v is None else "%.1f" % v
                    r = ref[k]["q"].get((state, t)) if ref and ref is not runs[c] else None
                    if v is not None and r:
                        s += " (%+.0f%%)" % (100 * (v / r - 1))
                    row.append(s)
            print("| %s | %s |" % (c, " | ".join(row)))

    print("\n#### Mean Qcrit gain over classic of the same drive and corner, all rise constants (high / low node)\n")
    print("| cell | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for c in cells:
        ref = runs.get("classic_inv_%s" % info(c)["drive"])
        if not ref or ref is runs[c]:
            continue
        row = []
        for k in corners:
            g = []
            for state in ("high", "low"):
                r = [runs[c][k]["q"][(state, t)] / ref[k]["q"][(state, t)] - 1 for t in taus
                     if runs[c][k]["q"].get((state, t)) and ref[k]["q"].get((state, t))]
                g.append("%+.0f%%" % (100 * sum(r) / len(r)) if r else "-")
            row.append(" / ".join(g))
        print("| %s | %s |" % (c, " | ".join(row)))


if __name__ == "__main__":
    main()
