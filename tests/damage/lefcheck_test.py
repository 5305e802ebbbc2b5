"""Cases of the LEF-on-layout gates lefcheck_pin, lefcheck_label, lefcheck_names, lefcheck_size and
lefcheck_obs: copies of one cell's .mag and .lef with a pin moved one grid step, a label at and one
grid step past its pin's edge, a pin without a label and a label without a pin, SIZE a site wider or
narrower, ORIGIN a grid step off, an OBS removed or moved a grid step
(tests/cases/layoutcmp/lefcheck.tsv), each through flow/check_lef.sh as CI runs it. CELLDIR is only
read.

  python3 tests/damage/lefcheck_test.py [CELLDIR] [OUT]   (default build/cells build/gates/layoutcmp/lefcheck)
  LEFCHECK_J=N: cases run N at a time (default 2)

A failing case counts as failed by its gate only when check_lef.sh fails with a problem of that
gate (and of no gate outside the case's). Records every case (tests/gates/record.py lefcheck); prints one line per
case and exits 1 when any case decided other than expected.
"""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../.."))
sys.path.insert(0, os.path.join(ROOT, "tests/gates"))
import record  # noqa: E402

TABLE = os.path.join(ROOT, "tests/cases/layoutcmp/lefcheck.tsv")
RUNNER = "lefcheck"
U = 5                # nm: one .mag unit (magscale 1 2) and the grid step
MAG2LEF = {"locali": "li1", "metal1": "met1", "nwell": "nwell", "pwell": "pwell"}
# the problem lines of flow/klayout/lefcheck.py by gate
PROBLEMS = {
    "lefcheck_pin": (": not on the drawn", ": not on drawn nwell", ": not inside the cell boundary"),
    "lefcheck_label": (": not inside a LEF pin shape",),
    # (a pin without a label has no drawn net of its name either)
    "lefcheck_names": ("has no label in the layout", ": no LEF pin shape of that name", ": no drawn "),
    "lefcheck_size": ("  SIZE ", "  ORIGIN ", "to check SIZE and ORIGIN against"),
    "lefcheck_obs": ("  OBS ",),
}


class Bad(Exception):
    pass


def um(v):
    return int(round(float(v) * 1000))


def lef_shapes(lines, cell):
    """-> ({pin: {layer: [(line index, db.Box)]}}, {layer: [line index of an OBS RECT]}) of MACRO cell,
    in file order."""
    pins, obs, macro, pin, layer, in_obs = {}, {}, None, None, None, False
    for i, line in enumerate(lines):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
        elif macro != cell:
            continue
        elif t[0] == "PIN":
            pin, in_obs = t[1], False
        elif t[0] == "OBS":
            pin, in_obs = None, True
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) == 1:
            in_obs = False
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin is not None:
            pins.setdefault(pin, {}).setdefault(layer, []).append((i, db.Box(*(um(v) for v in t[1:5]))))
        elif t[0] == "RECT" and in_obs:
            obs.setdefault(layer, []).append(i)
    return pins, obs


def lef_pins(lines, cell):
    return lef_shapes(lines, cell)[0]


def pin_block(lines, pin):
    """(first, last) line index of PIN ... END PIN."""
    a = next((i for i, l in enumerate(lines) if l.split()[:2] == ["PIN", pin]), None)
    if a is None:
        raise Bad("no PIN %s in the LEF" % pin)
    b = next(i for i in range(a, len(lines)) if lines[i].split()[:2] == ["END", pin])
    return a, b


def obs_rects(lines, cell, layer):
    """Line indices of the OBS RECTs of LAYER in MACRO cell, in file order."""
    return lef_shapes(lines, cell)[1].get(layer, [])


def edit_lef(lines, cell, op, args):
    if op in ("size", "origin"):         # DX DY: SIZE w+DX BY h+DY, or ORIGIN x+DX y+DY
        key = op.upper()
        i = next((k for k, l in enumerate(lines) if l.split()[:1] == [key]), None)
        if i is None:
            raise Bad("no %s line in the LEF" % key)
        t = lines[i].split()
        a, b = (1, 3) if op == "size" else (1, 2)
        x, y = float(t[a]), float(t[b].rstrip(";"))
        t[a], t[b] = "%.3f" % (x + float(args[0])), "%.3f" % (y + float(args[1]))
        ind = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
        lines[i] = ind + " ".join(t) + ("" if t[-1] == ";" else " ;")
        return "%s -> %s" % (key, lines[i].strip())
    if op in ("obs", "dropobs"):         # LAYER N [DX DY]: the N-th OBS RECT of LAYER moved, or removed
        rects = obs_rects(lines, cell, args[0])
        n = int(args[1])
        if n >= len(rects):
            raise Bad("no OBS RECT %d on %s (%d of them)" % (n, args[0], len(rects)))
        i = rects[n]
        if op == "dropobs":
            old = lines[i].strip()
            del lines[i]
            return "OBS %s %s removed" % (args[0], old)
        b = db.Box(*(um(v) for v in lines[i].split()[1:5])).moved(um(args[2]), um(args[3]))
        ind = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
        lines[i] = "%sRECT %.3f %.3f %.3f %.3f ;" % (ind, b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3)
        return "OBS %s RECT %d moved %s %s um" % (args[0], n, args[2], args[3])
    if op == "pin":
        pin, layer, dx, dy = args[0], args[1], um(args[2]), um(args[3])
        rects = lef_pins(lines, cell).get(pin, {}).get(layer)
        if not rects:
            raise Bad("no %s RECT of PIN %s" % (layer, pin))
        for i, b in rects:
            m = b.moved(dx, dy)
            ind = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
            lines[i] = "%sRECT %.3f %.3f %.3f %.3f ;" % (ind, m.left / 1e3, m.bottom / 1e3,
                                                        m.right / 1e3, m.top / 1e3)
        return "%d %s RECT of %s moved %s %s um" % (len(rects), layer, pin, args[2], args[3])
    if op == "addpin":
        a, b = pin_block(lines, args[0])
        block = [l.replace("PIN %s" % args[0], "PIN %s" % args[1]).replace("END %s" % args[0], "END %s" % args[1])
                 for l in lines[a:b + 1]]
        lines[b + 1:b + 1] = block
        return "PIN %s copied as %s" % (args[0], args[1])
    if op == "droppin":
        a, b = pin_block(lines, args[0])
        del lines[a:b + 1]
        return "PIN %s removed" % args[0]
    raise Bad("unknown LEF edit " + op)


def edit_label(mag, lef, cell, args):
    """Move NAME's label box along DIR to its pin's edge (edge) or one step past it (past)."""
    name, layer, direction, at = args
    step = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}[direction]
    if "magscale 1 2" not in mag:
        raise Bad("the .mag is not at magscale 1 2 (0.005 um units)")
    idx = [i for i, l in enumerate(mag) if l.split()[:2] == ["flabel", layer] and l.split()[-1] == name]
    if len(idx) != 1:
        raise Bad("need one flabel %s %s, found %d" % (layer, name, len(idx)))
    t = mag[idx[0]].split()
    x1, y1, x2, y2 = (int(v) for v in t[3:7])
    box = db.Box(x1 * U, y1 * U, x2 * U, y2 * U)
    pin = db.Region([b for _, b in lef_pins(lef, cell).get(name, {}).get(MAG2LEF[layer], [])])
    inside = lambda k: (db.Region(box.moved(k * step[0] * U, k * step[1] * U)) - pin).is_empty()
    if pin.is_empty() or box.area() == 0 or not inside(0):
        raise Bad("label %s %s is not inside its LEF pin in place" % (name, box))
    k = 0
    while inside(k + 1):
        k += 1
        if k > 2000:
            raise Bad("label %s never leaves its pin" % name)
    n = k if at == "edge" else k + 1
    t[3:7] = [str(x1 + n * step[0]), str(y1 + n * step[1]), str(x2 + n * step[0]), str(y2 + n * step[1])]
    mag[idx[0]] = " ".join(t)
    return "label %s moved %d steps (%.3f um) %s; its pin's edge is %d steps away" % (
        name, n, n * U / 1e3, direction, k)


def run_case(celldir, out, cell, name, op, args):
    d = os.path.join(out, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(os.path.join(d, "cells"))
    mag = open(os.path.join(celldir, cell + ".mag")).read().split("\n")
    lef = open(os.path.join(celldir, cell + ".lef")).read().split("\n")
    what = "unchanged"
    if op == "label":
        what = edit_label(mag, lef, cell, args)
    elif op != "none":
        what = edit_lef(lef, cell, op, args)
    with open(os.path.join(d, "cells", cell + ".mag"), "w") as f:
        f.write("\n".join(mag))
    with open(os.path.join(d, "cells", cell + ".lef"), "w") as f:
        f.write("\n".join(lef))
    p = subprocess.run([os.path.join(ROOT, "flow/check_lef.sh"), cell, os.path.join(d, "cells"),
                        os.path.join(d, "out")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       universal_newlines=True)
    return what, p.returncode, p.stdout


def main():
    celldir = sys.argv[1] if len(sys.argv) > 1 else "build/cells"
    out = sys.argv[2] if len(sys.argv) > 2 else "build/gates/layoutcmp/lefcheck"
    rows = [l.rstrip("\n").split("\t") for l in open(TABLE) if l.strip() and not l.startswith("#")]
    cell = next(r[4] for r in rows if r[0] == "cell")
    record.start(RUNNER)
    cases = [r for r in rows if r[0] != "cell"]

    def one(r):
        try:
            return run_case(celldir, out, cell, r[0], r[3], r[4].split() if r[4] != "-" else [])
        except (Bad, OSError) as e:
            return e
    with ThreadPoolExecutor(int(os.environ.get("LEFCHECK_J", "2"))) as ex:
        results = list(ex.map(one, cases))
    nbad = 0
    for (case, gates, expect, op, args), res in zip(cases, results):
        if isinstance(res, Exception):
            # NOGATE: a case that cannot be made (missing cell, pin or label) is a setup failure
            print("FAIL %s: cannot make the case: %s" % (case, res))
            nbad += 1
            continue
        what, rc, text = res
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        passed = rc == 0 and last.startswith("LEFCHECK %s: PASS" % cell)
        failed = rc != 0 and last.startswith("LEFCHECK %s: FAIL" % cell)
        # a problem of none of the case's gates makes its decision unclean
        ours = [l for l in text.splitlines() if any(k in l for g in gates.split(",") for k in PROBLEMS[g])]
        for gate in gates.split(","):
            mine = [l for l in text.splitlines() if any(k in l for k in PROBLEMS[gate])]
            other = [l for l in text.splitlines() if l.startswith("  ") and l not in ours]
            got = "pass" if passed else "fail" if failed and mine and not other else "error"
            if got == "error":
                print("FAIL %s %s: no clean decision (rc %d, %d problems of this gate, %d others): %s"
                      % (gate, case, rc, len(mine), len(other), " | ".join(text.strip().splitlines())))
                nbad += 1
                continue
            ok = record.case(RUNNER, gate, case, expect, got)
            nbad += not ok
            print("%s %s %s: %s, expected %s (%s; %s)" % ("PASS" if ok else "FAIL", gate, case, got, expect,
                                                          what, (mine or [last])[0].strip()))
    print("lefcheck_test: %d cases, %d not as expected" % (len(rows) - 1, nbad))
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
