"""Shapes at and just past each rule of flow/klayout/implants.py, one top cell per case.

  python3 tests/cases/abut/implant_shapes.py OUT.gds     -> prints "TOP EXPECT GATE" per case

EXPECT is PASS or the rule that must fail; GATE the gate of tests/gates (implants_<rule>). Values come from tech/sky130A/rules.tsv, so a case
sits exactly at the rule's value (must pass) or 0.005 um inside it (must fail).
A gate is diff (65/20) crossed by poly (66/20): gate box (0, 0; 0.15, 0.42) um.
"""
import os
import sys
import klayout.db as db

RULES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../../tech/sky130A/rules.tsv")
DIFF, POLY, LVTN, HVTP = (65, 20), (66, 20), (125, 44), (78, 44)


def rule(name):
    # NOGATE: fails only on a rule missing from tech/sky130A/rules.tsv
    for line in open(RULES):
        p = line.split("\t")
        if p[0] == name:
            return float(p[1])
    sys.exit("no %s in %s" % (name, RULES))


def main():
    ly = db.Layout()
    ly.dbu = 0.001
    L = {k: ly.layer(*k) for k in (DIFF, POLY, LVTN, HVTP)}
    s3a, e4b, s9 = rule("lvtn.3a"), rule("lvtn.4b"), rule("lvtn.9")
    d = 0.005
    gate = [(DIFF, (-0.3, 0, 0.45, 0.42)), (POLY, (0, -0.13, 0.15, 0.55))]
    cases = [
        # gate outside lvtn, lvtn to its right
        ("pass_3a", "PASS", gate + [(LVTN, (0.15 + s3a, -0.5, 1.5, 1.0))]),
        ("fail_3a", "lvtn.3a", gate + [(LVTN, (0.15 + s3a - d, -0.5, 1.5, 1.0))]),
        # gate inside lvtn
        ("pass_4b", "PASS", gate + [(LVTN, (-e4b, -e4b, 0.15 + e4b, 0.42 + e4b))]),
        ("fail_4b", "lvtn.4b", gate + [(LVTN, (-e4b, -e4b, 0.15 + e4b - d, 0.42 + e4b))]),
        ("fail_4b_part", "lvtn.4b", gate + [(LVTN, (-0.5, 0.2, 0.65, 1.0))]),
        # lvtn beside hvtp
        ("pass_9", "PASS", [(LVTN, (0, 0, 1, 1)), (HVTP, (1 + s9, 0, 2, 1))]),
        ("fail_9", "lvtn.9", [(LVTN, (0, 0, 1, 1)), (HVTP, (1 + s9 - d, 0, 2, 1))]),
        ("fail_9_overlap", "lvtn.9", [(LVTN, (0, 0, 1, 1)), (HVTP, (0.5, 0.2, 2, 0.8))]),
    ]
    for name, expect, shapes in cases:
        c = ly.create_cell(name)
        for lay, box in shapes:
            c.shapes(L[lay]).insert(db.DBox(*box))
        print(name, expect, "implants_lvtn" + name.split("_")[1])
    ly.write(sys.argv[1])


main()
