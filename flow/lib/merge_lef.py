#!/usr/bin/env python3
"""Merge the cell LEFs into one library LEF.

  merge_lef.py OUT.lef CELL1.lef CELL2.lef ...

Keeps each MACRO ... END NAME block as the generator wrote it, cells sorted by name, after
one header and the SITE unithddbl the macros use (size from tech/sky130A/template.tsv; the
kit's technology LEF defines the same site, and OpenROAD keeps the first definition it reads
with an INFO ODB-0394). Fails, writing nothing, when a file has no macro, a macro name
differs from its file name, or a macro uses another site.
"""
import os
import re
import sys
import tempfile

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
SITE = "unithddbl"
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tech", "sky130A",
                        "template.tsv")


def site_block():
    v = {}
    with open(TEMPLATE) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and not t[0].startswith("#"):
                v[t[0]] = t[1]
    return (f"SITE {SITE}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {v['site_w']} BY {v['cell_h']} ;\nEND {SITE}\n\n")


def macro_of(path):
    name = os.path.basename(path)[:-4]
    with open(path) as f:
        text = f.read()
    m = re.search(r"^MACRO (\S+)\n.*?^END \1\n", text, re.S | re.M)
    if not m:                                            # NOGATE: a file without a macro, bad input
        raise ValueError(f"{path}: no MACRO ... END block")
    if m.group(1) != name:
        raise ValueError(f"{path}: MACRO {m.group(1)} in a file named {name}.lef")
    sites = re.findall(r"^\s*SITE (\S+) ;", m.group(0), re.M)
    if sites != [SITE]:                                  # GATE: merge_lef_site
        raise ValueError(f"{path}: macro site {sites}, expected [{SITE}]")
    return name, m.group(0)


def main():
    if len(sys.argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    out, files = sys.argv[1], sys.argv[2:]
    try:
        macros = sorted(macro_of(p) for p in files)
    except (OSError, ValueError) as e:
        print(f"merge_lef ERROR: {e}", file=sys.stderr)
        return 1
    text = HEADER + site_block() + "\n".join(body for _, body in macros) + "\nEND LIBRARY\n"
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d)
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)
    print(f"merge_lef: {len(macros)} macros -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
