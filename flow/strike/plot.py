#!/usr/bin/env python3
"""Plots of the strike bench (mazebufgen set) from its CSV files.

  plot.py DIR OUTDIR [CORNER] [--cells "A B"]   (--cells: only these cells' runs, label NAME_CORNER)

fig5_LABEL.png  switching time over charge and rise constant, both output states, with the
                bisection Qcrit (paper Fig. 5)
fig8_xD.png     Qcrit over rise constant for every cell of drive D, classic of drive 2D dashed
                (equal area) (paper Fig. 8)
fig9_xD.png     extra charge before the fourth output of the chain flips (propagated Qcrit -
                Qcrit), every cell of drive D (paper Fig. 9)
noise_xD.png    failed time in 10 ns against noise amplitude, drive D (paper Fig. 10)
"""
# NOGATE: fails only on bad input or missing runs (it plots; not a check)
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as f:
        return list(csv.DictReader(f))


def by_state(draw, ylabel, title, suptitle, path):
    """One panel per output state (high, low) over the rise constant; draw(ax, state) plots the series."""
    fig, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    for ax, state in zip(axes, ("high", "low")):
        draw(ax, state)
        ax.set_xlabel("rise time constant (ps)")
        ax.set_ylabel(ylabel)
        ax.set_title(title % state)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(suptitle)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(path, flush=True)
    return path


def main():
    args = sys.argv[1:]
    want = None
    if "--cells" in args:
        i = args.index("--cells")
        if i + 1 >= len(args):
            sys.exit("plot.py: --cells needs a value")
        want = args[i + 1].split()
        del args[i:i + 2]
    if len(args) < 2:
        sys.exit(__doc__)
    src, out = args[0], args[1]
    corner = args[2] if len(args) > 2 else None
    os.makedirs(out, exist_ok=True)
    runs = {}
    for info_path in sorted(glob.glob(os.path.join(src, "*_info.csv"))):
        info = {r["key"]: r["value"] for r in read(info_path)}
        if corner and info["corner"] != corner:
            continue
        if want is not None and (info["cell"] not in want or info["label"] != info["cell"] + "_" + info["corner"]):
            continue
        base = info_path[: -len("_info.csv")]
        runs[info["label"]] = dict(info=info, qcrit=read(base + "_qcrit.csv"), strike=read(base + "_strike.csv"),
                                   noise=read(base + "_noise.csv"))
    if not runs:
        sys.exit("plot.py: no *_info.csv in " + src)
    made = []

    for label, r in runs.items():  # Fig. 5
        fig, axes = plt.subplots(1, 2, figsize=(11, 4.2))
        for ax, state in zip(axes, ("high", "low")):
            pts = [p for p in r["strike"] if p["state"] == state]
            taus = sorted({float(p["tau_ps"]) for p in pts})
            qs = sorted({float(p["q_fC"]) for p in pts})
            grid = [[0.0] * len(qs) for _ in taus]
            for p in pts:
                grid[taus.index(float(p["tau_ps"]))][qs.index(float(p["q_fC"]))] = float(p["tsw_ps"])
            m = ax.pcolormesh(qs, taus, grid, shading="nearest", cmap="viridis")
            fig.colorbar(m, ax=ax, label="switching time (ps)")
            qc = [(float(q["tau_ps"]), float(q["qcrit_bisect_fC"])) for q in r["qcrit"]
                  if q["state"] == state and q["qcrit_bisect_fC"]]
            if qc:
                ax.plot([q for _, q in qc], [t for t, _ in qc], "w--", lw=1.5, label="Qcrit (bisection)")
                ax.legend(loc="lower right", fontsize=8)
            ax.set_xlabel("injected charge (fC)")
            ax.set_ylabel("rise time constant (ps)")
            ax.set_title("%s node %s" % (state, "struck to VGND" if state == "high" else "struck to VPWR"))
        fig.suptitle("%s (%s): time the struck node spends past Vdd/2" % (label, r["info"]["corner"]))
        fig.tight_layout()
        made.append(os.path.join(out, "fig5_%s.png" % label))
        fig.savefig(made[-1], dpi=80)  # one per cell, committed with reports/set.md: kept small
        print(made[-1], flush=True)  # as each is written (about 1 s per plot)
        plt.close(fig)

    by_drive = {}
    for label, r in runs.items():
        by_drive.setdefault(int(r["info"]["drive"]), []).append(label)
    classic = {int(r["info"]["drive"]): l for l, r in runs.items()
               if r["info"]["style"] == "classic" and l == r["info"]["cell"] + "_" + r["info"]["corner"]}

    for d, labels in sorted(by_drive.items()):  # Fig. 8
        series = [(l, "-") for l in sorted(labels)]
        if 2 * d in classic:
            series.append((classic[2 * d], "--"))

        def qcrit(ax, state):  # Fig. 8
            for l, ls in series:
                pts = [(float(q["tau_ps"]), float(q["qcrit_bisect_fC"])) for q in runs[l]["qcrit"]
                       if q["state"] == state and q["qcrit_bisect_fC"]]
                name = l + (" (2x drive, equal area)" if ls == "--" else "")
                ax.plot([t for t, _ in pts], [q for _, q in pts], ls, marker="o", ms=3, label=name)
        made.append(by_state(qcrit, "Qcrit (fC)", "%s node", "Qcrit over rise constant, drive %d" % d,
                             os.path.join(out, "fig8_x%d.png" % d)))

        have_prop = [l for l in labels if any(q.get("qprop_bisect_fC") for q in runs[l]["qcrit"])]

        def masking(ax, state):  # Fig. 9: the extra charge the chain needs before its fourth output flips
            for i, l in enumerate(sorted(have_prop)):
                pts = [(float(q["tau_ps"]), float(q["qprop_bisect_fC"]) - float(q["qcrit_bisect_fC"]))
                       for q in runs[l]["qcrit"]
                       if q["state"] == state and q["qcrit_bisect_fC"] and q["qprop_bisect_fC"]]
                ax.plot([t for t, _ in pts], [m for _, m in pts], marker="o", ms=3, color="C%d" % i, label=l)
            ax.axhline(0, color="k", lw=0.6)
        if have_prop:
            made.append(by_state(masking, "Qcrit at the fourth output - Qcrit (fC)", "%s node struck",
                                 "Masking along the chain, drive %d (points where the fourth output flips within range)" % d,
                                 os.path.join(out, "fig9_x%d.png" % d)))

        have_noise = [l for l in labels if runs[l]["noise"]]
        if have_noise:  # Fig. 10
            fig, ax = plt.subplots(figsize=(6, 4.2))
            for l in sorted(have_noise):
                n = runs[l]["noise"]
                ax.plot([float(x["amp_uA"]) for x in n], [float(x["failed_ps"]) / 1000 for x in n], marker="o", ms=3, label=l)
            ax.set_xlabel("uniform noise amplitude on the first output (uA)")
            ax.set_ylabel("failed time in 10 ns, both states (ns)")
            ax.set_title("noise, drive %d" % d)
            ax.grid(alpha=0.3)
            ax.legend(fontsize=7)
            fig.tight_layout()
            made.append(os.path.join(out, "noise_x%d.png" % d))
            fig.savefig(made[-1], dpi=110)
            print(made[-1], flush=True)
            plt.close(fig)


if __name__ == "__main__":
    main()
