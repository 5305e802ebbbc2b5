"""Readers shared by the case runners: the cases of one runner in tests/gates/cases.tsv, and a
runner's reasons table (gate, case, the regular expression of the one-line reason a failing case
must print)."""
import csv
import os
import re

# NOGATE: readers only; the runners decide

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


def rows(path):
    """The rows of a tab-separated file, '#' lines and blank lines left out, fields as written."""
    with open(path) as f:
        return list(csv.reader((l for l in f if l.strip() and not l.startswith("#")), delimiter="\t",
                               quoting=csv.QUOTE_NONE))


def runner_cases(runner, table=os.path.join(ROOT, "tests", "gates", "cases.tsv")):
    """The rows (gate case side kind expect runner what) of cases.tsv whose runner is RUNNER."""
    return [r for r in rows(table) if len(r) == 7 and r[5] == runner]


def reasons(path):
    """{(gate, case): compiled pattern} of a reasons table (its header row starts with 'gate')."""
    return {(r[0], r[1]): re.compile(r[2], re.M) for r in rows(path) if r[0] != "gate"}
