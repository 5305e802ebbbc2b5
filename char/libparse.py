"""A small Liberty reader: groups, simple attributes (a : b;) and complex ones (a(b, c);).

Enough to read back tables for checking; not a full Liberty implementation.
"""
import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = {}, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def tokens(text):
    pos = 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok is not None:
            yield tok


def unq(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text):
    toks = list(tokens(text))
    i = 0

    def group_body(g):
        nonlocal i
        while i < len(toks) and toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":                       # simple attribute
                val = toks[i + 1]
                i += 2
                if toks[i] == ";":
                    i += 1
                g.attrs[name] = unq(val)
            elif toks[i] == "(":                     # group or complex attribute
                i += 1
                args = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        args.append(unq(toks[i]))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    sub = Group(name, args)
                    group_body(sub)
                    i += 1                           # the closing brace
                    g.groups.append(sub)
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"liberty: unexpected {toks[i]!r} after {name!r}")

    top = Group("root", [])
    group_body(top)
    if i != len(toks):
        raise ValueError("liberty: unbalanced braces")
    return top


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """(index_1, index_2, rows) of a 2-D table group."""
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0])
    rows = [floats(r) for r in g.complex["values"][0]]
    return i1, i2, rows
