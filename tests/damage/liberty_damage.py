#!/usr/bin/env python3
"""A deliberate test bug maker: a damaged copy (a planted fault) of a Liberty file, for
tests/verify_lib_test.sh: one entry of one cell (or of the header) changed the way a real mistake
would change it. The unchanged checker (verify/check.py) reads the copy, whose first line
(tests/verify_lib_gates.py writes it) says it is a deliberate test bug.

  liberty_damage.py CASE CELL IN OUT        (CELL is ignored by the header cases; use -)
  liberty_damage.py --list                  the cases: name, entry type that must fail, cells

NOGATE: it fails only on a bad case name or an entry it cannot find (no limit of its own).
Works on the text, so every other byte of the copy is the committed file's. Exit status 2 when
the damage cannot be applied (entry not found): a copy equal to the original proves nothing.
"""
import re
import sys


class NoDamage(Exception):
    pass


def span_of_group(text, head, start=0, end=None):
    """(start, end) of the first group whose header matches regex `head` in text[start:end]."""
    end = len(text) if end is None else end
    m = re.compile(head).search(text, start, end)
    if not m:
        raise NoDamage(f"no group {head!r}")
    k = text.index("{", m.end() - 1)
    depth = 0
    for i in range(k, end):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return m.start(), i + 1
    raise NoDamage(f"unbalanced group {head!r}")


def cell_span(text, cell):
    return span_of_group(text, r'\bcell \("' + re.escape(cell) + r'"\) \{')


def group_in_cell(text, cell, head, holding):
    """The first group of the cell whose head matches HEAD and whose text holds HOLDING."""
    a, b = cell_span(text, cell)
    s = a
    while True:
        gs, ge = span_of_group(text, head, s, b)
        if holding in text[gs:ge]:
            return gs, ge
        s = ge


def first_pin_span(text, cell, direction):
    """The first pin group of the cell with this direction."""
    return group_in_cell(text, cell, r'\bpin \("\w+"\) \{', f'direction : "{direction}"')


def first_output_span(text, cell):
    return first_pin_span(text, cell, "output")


def nums(s):
    return [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", s)]


def fmt(v):
    return f"{v:.6g}"


def edit_values(text, a, b, key, fn):
    """Apply fn to the list of rows of the first table `key` within text[a:b]."""
    ts, te = span_of_group(text, r"\b" + key + r' \("[^"]*"\) \{', a, b)
    m = re.compile(r"values\((.*?)\);", re.S).search(text, ts, te)
    rows = [nums(r) for r in re.findall(r'"([^"]*)"', m.group(1))]
    new = fn(rows)
    body = ", \\\n".join('"' + ", ".join(fmt(v) for v in r) + '"' for r in new)
    return text[:m.start()] + "values(" + body + ");" + text[m.end():]


def table_values(text, a, b, key):
    ts, te = span_of_group(text, r"\b" + key + r' \("[^"]*"\) \{', a, b)
    m = re.compile(r"values\((.*?)\);", re.S).search(text, ts, te)
    return m.start(), m.end(), m.group(0)


def swap_tables(text, a, b, k1, k2):
    s1, e1, v1 = table_values(text, a, b, k1)
    s2, e2, v2 = table_values(text, a, b, k2)
    if s1 > s2:
        (s1, e1, v1), (s2, e2, v2) = (s2, e2, v2), (s1, e1, v1)
    return text[:s1] + v2 + text[e1:s2] + v1 + text[e2:]


def set_attr(text, a, b, attr, fn):
    """Replace the value of the first simple attribute `attr` in text[a:b] by fn(old text)."""
    m = re.compile(r"\b" + attr + r" : ([^;]*);").search(text, a, b)
    if not m:
        raise NoDamage(f"no attribute {attr}")
    return text[:m.start(1)] + fn(m.group(1)) + text[m.end(1):]


def drop_attr(text, a, b, attr):
    m = re.compile(r"\n[ \t]*" + attr + r" : [^;]*;").search(text, a, b)
    if not m:
        raise NoDamage(f"no attribute {attr}")
    return text[:m.start()] + text[m.end():]


def scale(f):
    return lambda s: fmt(float(s) * f)


def first_index(text, a, b, which):
    m = re.compile(which + r'\("([^"]*)"\)').search(text, a, b)
    return nums(m.group(1))


def swap_leakage(text, a, b):
    vals = list(re.compile(r"leakage_power \(\) \{\s*value : ([^;]*);").finditer(text, a, b))
    if len(vals) < 2:
        raise NoDamage("fewer than two leakage states")
    m1, m2 = vals[0], vals[1]
    return text[:m1.start(1)] + m2.group(1) + text[m1.end(1):m2.start(1)] + m1.group(1) + text[m2.end(1):]


def scoped(span):
    """A damage fn(text, a, b, cell) applied within span(text, cell) -> (a, b)."""
    def wrap(fn):
        def run(text, cell):
            a, b = span(text, cell)
            return fn(text, a, b, cell)
        return run
    return wrap


cell_case = scoped(cell_span)
out_case = scoped(first_output_span)
in_case = scoped(lambda text, cell: first_pin_span(text, cell, "input"))
header = scoped(lambda text, cell: (0, text.index("\n    cell (")))  # the header ends at the first cell


def min_transition(text, a, b, cell):
    vals = [v for k in ("rise_transition", "fall_transition")
            for r in (nums(x) for x in re.findall(r'"([^"]*)"', table_values(text, a, b, k)[2]))
            for v in r]
    return set_attr(text, a, b, "max_transition", lambda s: fmt(min(vals)))


# name: (how, the entry type whose check must fail, which cells: reps = one cell per family with
# tables, arcs = every cell with tables, tie, reps+tie, header = the library header)
CASES = {
    # the four timing tables: a factor of 2, a swapped edge
    "cell_rise_x2": (out_case(lambda t, a, b, c: edit_values(t, a, b, "cell_rise", lambda r: [[2 * v for v in x] for x in r])),
        "delay", "reps"),
    "cell_fall_half": (out_case(lambda t, a, b, c: edit_values(t, a, b, "cell_fall", lambda r: [[v / 2 for v in x] for x in r])),
        "delay", "reps"),
    "rise_transition_x2": (out_case(lambda t, a, b, c: edit_values(t, a, b, "rise_transition", lambda r: [[2 * v for v in x] for x in r])),
        "transition", "reps"),
    "fall_transition_half": (out_case(lambda t, a, b, c: edit_values(t, a, b, "fall_transition", lambda r: [[v / 2 for v in x] for x in r])),
        "transition", "reps"),
    "delay_swap": (out_case(lambda t, a, b, c: swap_tables(t, a, b, "cell_rise", "cell_fall")),
        "delay", "arcs"),
    "transition_swap": (out_case(lambda t, a, b, c: swap_tables(t, a, b, "rise_transition", "fall_transition")),
        "transition", "arcs"),
    # a table read at the wrong load: its load index doubled
    "load_index_x2": (out_case(lambda t, a, b, c: index_x2(t, a, b)),
        "delay", "reps"),
    # timing_sense
    "sense_flip": (out_case(lambda t, a, b, c: set_attr(t, a, b, "timing_sense", lambda s: '"positive_unate"' if "negative" in s else '"negative_unate"')),
        "timing_sense", "arcs"),
    # internal power
    "rise_power_x2": (out_case(lambda t, a, b, c: edit_values(t, a, b, "rise_power", lambda r: [[2 * v for v in x] for x in r])),
        "power", "reps"),
    "fall_power_x2": (out_case(lambda t, a, b, c: edit_values(t, a, b, "fall_power", lambda r: [[2 * v for v in x] for x in r])),
        "power", "reps"),
    "power_swap": (out_case(lambda t, a, b, c: swap_tables(t, a, b, "rise_power", "fall_power")),
        "power", "arcs"),
    # pin capacitance
    "capacitance_x2": (in_case(lambda t, a, b, c: set_attr(t, a, b, "capacitance", scale(2))),
        "capacitance", "reps"),
    "rise_capacitance_x2": (in_case(lambda t, a, b, c: set_attr(t, a, b, "rise_capacitance", scale(2))),
        "capacitance", "reps"),
    "fall_capacitance_half": (in_case(lambda t, a, b, c: set_attr(t, a, b, "fall_capacitance", scale(0.5))),
        "capacitance", "reps"),
    # leakage
    "leakage_swap": (cell_case(lambda t, a, b, c: swap_leakage(t, a, b)),
        "leakage", "arcs"),
    "leakage_state_x2": (cell_case(lambda t, a, b, c: set_attr(t, a, b, "value", scale(2))),
        "leakage", "reps"),
    "cell_leakage_x2": (cell_case(lambda t, a, b, c: set_attr(t, a, b, "cell_leakage_power", scale(2))),
        "cell_leakage_power", "reps"),
    # output limits: min for max, a factor of 2
    "max_capacitance_min": (out_case(lambda t, a, b, c: set_attr(t, a, b, "max_capacitance", lambda s: fmt(first_index(t, a, b, "index_2")[0]))),
        "max_capacitance", "reps"),
    "max_capacitance_x2": (out_case(lambda t, a, b, c: set_attr(t, a, b, "max_capacitance", scale(2))),
        "max_capacitance", "reps"),
    "max_transition_min": (out_case(min_transition),
        "max_transition", "reps"),
    "max_transition_half": (out_case(lambda t, a, b, c: set_attr(t, a, b, "max_transition", scale(0.5))),
        "max_transition", "reps"),
    "max_transition_x2": (out_case(lambda t, a, b, c: set_attr(t, a, b, "max_transition", scale(2))),
        "max_transition", "reps"),
    "input_max_transition_half": (in_case(lambda t, a, b, c: set_attr(t, a, b, "max_transition", scale(0.5))),
        "max_transition_index", "reps"),
    # tie outputs (no tables): the kit's limits of the same function and corner
    "tie_max_capacitance_x2": (out_case(lambda t, a, b, c: set_attr(t, a, b, "max_capacitance", scale(2))),
        "max_capacitance", "tie"),
    "tie_max_transition_x2": (out_case(lambda t, a, b, c: set_attr(t, a, b, "max_transition", scale(2))),
        "max_transition_index", "tie"),
    # area, function, per-pin and per-cell entries
    "area_x2": (cell_case(lambda t, a, b, c: set_attr(t, a, b, "area", scale(2))),
        "area", "reps+tie"),
    "function_flip": (out_case(lambda t, a, b, c: set_attr(t, a, b, "function", flip_function)),
        "function", "reps+tie"),
    "driver_waveform_none": (cell_case(lambda t, a, b, c: drop_attr(t, a, b, "driver_waveform_rise")),
        "driver_waveform", "reps"),
    "clock_true": (in_case(lambda t, a, b, c: set_attr(t, a, b, "clock", lambda s: '"true"')),
        "clock", "reps"),
    "power_down_missing": (out_case(lambda t, a, b, c: drop_attr(t, a, b, "power_down_function")),
        "power_down_function", "reps+tie"),
    "power_down_wrong": (out_case(lambda t, a, b, c: set_attr(t, a, b, "power_down_function", lambda s: '"(!VPWR)"')),
        "power_down_function", "reps"),
    # header
    "split_model_missing": (header(lambda t, a, b, c: drop_attr(t, a, b, "switching_power_split_model")),
        "switching_power_split_model", "header"),
    "default_max_transition_min": (header(lambda t, a, b, c: set_attr(t, a, b, "default_max_transition", lambda s: fmt(first_slew(t)))),
        "default_max_transition", "header"),
    "waveform_x2": (header(lambda t, a, b, c: edit_values(t, a, b, "normalized_driver_waveform", lambda r: [[2 * v for v in x] for x in r])),
        "normalized_driver_waveform", "header"),
    "waveform_swap": (header(lambda t, a, b, c: edit_values(t, a, b, "normalized_driver_waveform", lambda r: [[x[0], x[2], x[1]] for x in r])),
        "normalized_driver_waveform", "header"),
    "slew_threshold_10": (header(lambda t, a, b, c: set_attr(t, a, b, "slew_lower_threshold_pct_rise", lambda s: "10")),
        "thresholds", "header"),
    "nom_voltage_tt": (header(lambda t, a, b, c: set_attr(t, a, b, "nom_voltage", lambda s: "1.8" if s != "1.8" else "1.6")),
        "operating_conditions", "header"),
}


def flip_function(s):
    """(!A) <-> (A); a constant 1 <-> 0."""
    if s in ('"1"', '"0"'):
        return '"0"' if s == '"1"' else '"1"'
    return s.replace("!", "") if "!" in s else s.replace("(", "(!", 1)


def first_slew(text):
    """The smallest slew index of the first cell_rise table (the templates' indices are 1..7)."""
    ts, te = span_of_group(text, r'\bcell_rise \("[^"]*"\) \{')
    return first_index(text, ts, te, "index_1")[0]


def index_x2(text, a, b):
    """Double the load index (index_2) of the output's cell_rise table, values unchanged."""
    ts, te = span_of_group(text, r'\bcell_rise \("[^"]*"\) \{', a, b)
    m = re.compile(r'index_2\("([^"]*)"\)').search(text, ts, te)
    new = ", ".join(fmt(2 * v) for v in nums(m.group(1)))
    return text[:m.start(1)] + new + text[m.end(1):]


# One entry set to a given value (the gate cases at the limit, tests/verify_lib_gates.py): TARGET
# names the entry in the file, fn maps its present text to the new text.
#   table:PIN:KEY:I:J   value at slew index I, load index J (1-based) of table KEY of output PIN
#   pin:PIN:ATTR        a simple attribute of a pin         cell:ATTR    of the cell
#   leak:WHEN           the value of the leakage group of that `when`   when:WHEN   the `when` itself
#   header:ATTR         a header attribute                  oc:ATTR      of the operating_conditions
#   vmap:NAME           the voltage of voltage_map NAME
#   wave:I:J            the normalized_driver_waveform value at row I, column J   waveidx:I  its index_1
def pin_span(text, cell, pin):
    a, b = cell_span(text, cell)
    return span_of_group(text, r'\bpin \("' + re.escape(pin) + r'"\) \{', a, b)


def replace_in_list(body, k, fn):
    """The k-th (0-based) number of a comma-separated list, replaced by fn(its text)."""
    items = body.split(",")
    if not 0 <= k < len(items):
        raise NoDamage(f"no item {k + 1} in {body!r}")
    items[k] = " " * (k > 0) + fn(items[k].strip())
    return ",".join(items)


def set_table_point(text, a, b, key, i, j, fn):
    s, e, v = table_values(text, a, b, key)
    rows = list(re.finditer(r'"([^"]*)"', v))
    if not 0 <= i < len(rows):
        raise NoDamage(f"{key}: no row {i + 1}")
    m = rows[i]
    new = v[:m.start(1)] + replace_in_list(m.group(1), j, fn) + v[m.end(1):]
    return text[:s] + new + text[e:]


def leak_span(text, cell, when):
    return group_in_cell(text, cell, r"\bleakage_power \(\) \{", f'when : "{when}";')


def header_span(text):
    return 0, text.index("\n    cell (")


def edit(text, cell, target, fn):
    w = target.split(":")
    kind = w[0]
    if kind == "table":
        a, b = pin_span(text, cell, w[1])
        return set_table_point(text, a, b, w[2], int(w[3]) - 1, int(w[4]) - 1, fn)
    if kind == "pin":
        return set_attr(text, *pin_span(text, cell, w[1]), w[2], fn)
    if kind == "cell":
        return set_attr(text, *cell_span(text, cell), w[1], fn)
    if kind == "leak":
        return set_attr(text, *leak_span(text, cell, w[1]), "value", fn)
    if kind == "when":
        return set_attr(text, *leak_span(text, cell, w[1]), "when", lambda s: '"' + fn(s.strip('"')) + '"')
    if kind == "header":
        return set_attr(text, *header_span(text), w[1], fn)
    if kind == "oc":
        a, b = span_of_group(text, r"\boperating_conditions \(", *header_span(text))
        return set_attr(text, a, b, w[1], fn)
    if kind == "vmap":
        m = re.compile(r'voltage_map \("' + re.escape(w[1]) + r'", ([^)]*)\);').search(text, *header_span(text))
        if not m:
            raise NoDamage(f"no voltage_map {w[1]}")
        return text[:m.start(1)] + fn(m.group(1)) + text[m.end(1):]
    if kind in ("wave", "waveidx"):
        a, b = span_of_group(text, r'\bnormalized_driver_waveform \("[^"]*"\) \{', *header_span(text))
        if kind == "wave":
            return set_table_point(text, a, b, "normalized_driver_waveform", int(w[1]) - 1, int(w[2]) - 1, fn)
        m = re.compile(r'index_1\("([^"]*)"\)').search(text, a, b)
        return text[:m.start(1)] + replace_in_list(m.group(1), int(w[1]) - 1, fn) + text[m.end(1):]
    raise NoDamage(f"unknown target {target!r}")


def main():
    if sys.argv[1:] == ["--list"]:
        for k, (_, entry, scope) in CASES.items():
            print(k, entry, scope)
        return 0
    if len(sys.argv) != 5 or sys.argv[1] not in CASES:
        print(__doc__, file=sys.stderr)
        return 2
    case, cell, src, dst = sys.argv[1:]
    with open(src) as f:
        text = f.read()
    try:
        out = CASES[case][0](text, cell)
    except (NoDamage, ValueError, AttributeError) as e:
        print(f"damage {case} {cell}: cannot apply: {e}", file=sys.stderr)
        return 2
    if out == text:
        print(f"damage {case} {cell}: the copy equals the original", file=sys.stderr)
        return 2
    with open(dst, "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
