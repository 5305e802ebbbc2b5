#!/usr/bin/env python3
"""A cell list chosen by the user, for the make fragments (flow/timing.mk, flow/strike.mk).

  cells.py check WHAT NAME...   nothing when every name is a drive of a topology of
                                topologies/release1.list and none is given twice; else one line
                                naming the first bad one ("WHAT: unknown cell 'x' ..."), exit 2
  cells.py strike WHAT NAME...  the same, and every cell has an input (the strike bench's chain)
  cells.py kit NAME...          NAME:KITCELL for each cell: the kit reference cell of its kind and
                                nearest drive (timing/kitref.tsv, benchlib.kit_ref)
"""
# NOGATE: refuses bad input only (an unknown or repeated name, an empty list); no limit
import sys

import benchlib as bl


def main(argv):
    if len(argv) < 2 or argv[0] not in ("check", "strike", "kit"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        if argv[0] in ("check", "strike"):
            bl.cell_list(argv[2:], argv[1], need_input=argv[0] == "strike")
            return 0
        pairs = []
        for name in argv[1:]:
            c = bl.find_cell(name)
            if c is None:
                raise bl.BenchError(f"unknown cell '{name}': no topology of topologies/release1.list is named so")
            pairs.append(f"{name}:{bl.kit_ref(c[0], c[2])}")
        print(" ".join(pairs))
        return 0
    except bl.BenchError as e:
        print(e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
