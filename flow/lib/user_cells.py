#!/usr/bin/env python3
"""The user's cell list of flow/cells.mk (make lib CELLS=... | CELL_LIST=FILE), checked before anything runs.

  user_cells.py OUT [--cells "A B,C"] [--list FILE]

Prints "NAME:KIND ..." (the list in its order) and exits 0. Otherwise one line naming the problem and
exit 2: neither or both of --cells and --list, a missing list file, an empty list, a name given twice,
a name that is no drive of a topology of topologies/release1.list (timing/benchlib.py cell_list: the
rule of `mazebufgen gen --cell`), or an OUT that would write among the sources: inside the repository
OUT must lie in a build folder (build/ or build-*/, git-ignored), never lib/, reports/ or the user's
cells/. A list file holds names separated by blanks or new lines; '#' starts a comment.
"""
# NOGATE: refuses bad input only (the list and the output folder), no limit
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "timing"))
import benchlib as bl  # noqa: E402


def names_of(cells, listfile):
    if cells is None and listfile is None:
        raise bl.BenchError("make lib: no cell list: give CELLS=\"A B\" or CELL_LIST=FILE")
    if cells is not None and listfile is not None:
        raise bl.BenchError("make lib: give CELLS or CELL_LIST, not both")
    if cells is not None:
        return "make lib CELLS", cells.replace(",", " ").split()
    what = f"make lib CELL_LIST={listfile}"
    if not os.path.isfile(listfile):
        raise bl.BenchError(f"{what}: no such file")
    with open(listfile) as f:
        return what, [w for line in f for w in line.split("#", 1)[0].split()]


def check_out(out):
    if not out or not re.fullmatch(r"[A-Za-z0-9_./+-]+", out):
        raise bl.BenchError(f"make lib OUT='{out}': use letters, digits and _ . / + - only")
    rel = os.path.relpath(os.path.abspath(out), ROOT)
    if rel == "." or not rel.startswith(".."):
        top = rel.split(os.sep)[0]
        if rel == "." or not (top == "build" or top.startswith("build-")) or rel == top:
            raise bl.BenchError(f"make lib OUT={out}: inside the repository the views go below build/ "
                                f"(or a build-*/ folder), never among the sources, lib/, reports/ or cells/")


def main(argv):
    if not argv or argv[0].startswith("--"):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    out, args, opt = argv[0], argv[1:], {}
    while args:
        if args[0] not in ("--cells", "--list") or len(args) < 2 or args[0] in opt:
            print(f"user_cells.py: bad arguments {' '.join(args)}", file=sys.stderr)
            return 2
        opt[args[0]] = args[1]
        args = args[2:]
    try:
        what, names = names_of(opt.get("--cells"), opt.get("--list"))
        bl.cell_list(names, what)
        check_out(out)
    except bl.BenchError as e:
        print(e)
        return 2
    print(" ".join(f"{n}:{bl.find_cell(n)[0]}" for n in names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
