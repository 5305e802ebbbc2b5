#!/usr/bin/env python3
"""The corner Liberty files describe the same cells as the tt one.

  check_corners.py TT_LIB CORNER_LIB...

`make -f flow/lib.mk corners` is not run in CI (it characterises every cell again), so a cell
change that reached the tt Liberty (`make lib`, checked by lib-equal) but not the committed ss/ff
ones would go unseen. This compares, for every corner file against the tt file: the cell names,
each cell's area and footprint, and each pin's name, direction and function. Timing drift is
lib-resim's job. Prints "CORNERS: PASS|FAIL ...", exit 1 on a difference.
"""
import re
import sys


def cells(path):
    """{cell: (area, footprint, ((pin, direction, function), ...))} read from a Liberty file."""
    out, cell, pin = {}, None, None
    with open(path) as f:
        for line in f:
            m = re.match(r'\s*cell \("([^"]+)"\)', line)
            if m:
                cell, pin = m.group(1), None
                out[cell] = {"area": None, "footprint": None, "pins": {}}
                continue
            if cell is None:
                continue
            m = re.match(r'\s*(?:pg_)?pin \("([^"]+)"\)', line)
            if m:
                pin = m.group(1)
                out[cell]["pins"][pin] = {}
                continue
            m = re.match(r'\s*(area|cell_footprint|direction|function|pg_type) : "?([^";]*)"?;', line)
            if not m:
                continue
            key, val = m.groups()
            if key == "area":
                out[cell]["area"] = val
            elif key == "cell_footprint":
                out[cell]["footprint"] = val
            elif pin is not None and key not in out[cell]["pins"][pin]:
                out[cell]["pins"][pin][key] = val
    return {c: (d["area"], d["footprint"], tuple(sorted((p, tuple(sorted(v.items()))) for p, v in d["pins"].items())))
            for c, d in out.items()}


def main():
    if len(sys.argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    ref_path, fails = sys.argv[1], []
    ref = cells(ref_path)
    if not ref:                         # NOGATE: an empty reference, bad input
        print(f"CORNERS: FAIL no cell in {ref_path}")
        return 1
    for path in sys.argv[2:]:
        other = cells(path)
        for c in sorted(set(ref) | set(other)):
            # GATE: lib_corners (the same cells, and per cell the same area, footprint and pins)
            if c not in other:
                fails.append(f"{path}: no cell {c}")
            elif c not in ref:
                fails.append(f"{path}: cell {c} is not in {ref_path}")
            elif other[c] != ref[c]:
                what = [n for n, a, b in zip(("area", "footprint", "pins"), ref[c], other[c]) if a != b]
                fails.append(f"{path}: {c} differs in {', '.join(what)} (run make -f flow/lib.mk corners)")
    if fails:
        print("CORNERS: FAIL " + "; ".join(fails[:10]) + (f" (+{len(fails) - 10} more)" if len(fails) > 10 else ""))
        return 1
    print(f"CORNERS: PASS {len(sys.argv) - 2} corner file(s) list the {len(ref)} cells of {ref_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
