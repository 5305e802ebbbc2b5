#!/usr/bin/env python3
"""The replica checks' values of tests/set_test.sh, from its files:

  replica.py worst CUT.q CLASSIC.q STEP   "MET MEASURED": the key where |cut - classic| (bisection Qcrit,
                                          4th field) is largest (the first in CUT.q's order on a tie),
                                          MET 1 when that is at most STEP fC; MEASURED as the unmet list
                                          has it, e.g. 3.4_vs_1.2_fC_(low,_30_ps)
  replica.py smaller INFO.csv             the smaller replica share of the two states (%.12g)

A .q file: one line per state and rise constant, "STATE_TAU LO HI BISECT MONOTONIC" (set_test.sh
join_q), in any order. Both files must hold the same keys, each once. Anything else it cannot read
fails with one line (exit 2). tests/order_strike_test.py feeds both commands unequal values in both
orders.
"""
import sys


def q_rows(path):
    """[(key, bisection Qcrit)] in the file's order"""
    rows = []
    try:
        for n, line in enumerate(open(path), 1):
            f = line.split()
            if not f:
                continue
            if len(f) != 5:
                raise ValueError(f"{path}:{n}: not STATE_TAU LO HI BISECT MONOTONIC")
            rows.append((f[0], float(f[3])))
    except OSError as e:
        raise ValueError(f"cannot read {path} ({e.strerror})")
    if len({k for k, _ in rows}) != len(rows):
        raise ValueError(f"{path}: a key given twice")
    return rows


def worst(cut, classic, step):
    """(met, measured) of the largest |cut - classic| over the keys"""
    ref = dict(classic)
    if not cut or {k for k, _ in cut} != set(ref):
        raise ValueError("the cut copy's and classic's keys differ: "
                         f"{' '.join(sorted(k for k, _ in cut))} against {' '.join(sorted(ref))}")
    w = None
    for key, c in cut:
        d = abs(c - ref[key])
        if w is None or d > w[0]:
            w = (d, key, c, ref[key])
    d, key, c, q = w
    state, tau = key.split("_")[:2]
    # GATE: set_replica_cut_step (|cut - classic| <= one sweep step at every key: its largest)
    return int(d <= step), "%.1f_vs_%.1f_fC_(%s,_%s_ps)" % (c, q, state, tau)


def smaller(info):
    """the smaller of replica_share_high and replica_share_low (both must be measured, above 0)"""
    try:
        kv = dict(line.rstrip("\n").split(",", 1) for line in open(info) if "," in line)
    except OSError as e:
        raise ValueError(f"cannot read {info} ({e.strerror})")
    try:
        a, b = float(kv["replica_share_high"]), float(kv["replica_share_low"])
    except (KeyError, ValueError):
        raise ValueError(f"{info}: no replica shares measured ('{kv.get('replica_share_high', '')}', "
                         f"'{kv.get('replica_share_low', '')}')")
    if not (a > 0 and b > 0):
        raise ValueError(f"{info}: no replica shares measured ('{a:g}', '{b:g}')")
    return min(a, b)


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "worst":
            met, measured = worst(q_rows(argv[1]), q_rows(argv[2]), float(argv[3]))
            print(met, measured)
        elif len(argv) == 2 and argv[0] == "smaller":
            print("%.12g" % smaller(argv[1]))
        else:
            print("usage: replica.py worst CUT.q CLASSIC.q STEP | replica.py smaller INFO.csv", file=sys.stderr)
            return 2
    except ValueError as e:
        print(f"replica.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
