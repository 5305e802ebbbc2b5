"""Liberty reader of the verification bench (its own, so that a reader bug in char/ cannot hide
a wrong figure). Reads groups `kind (args) { ... }`, simple attributes `name : value ;` and
complex attributes `name (a, b, ...) ;`, which is all our files and the kit's use.

A group is a Node: kind, args (list of strings), attrs (name -> value of the simple attributes),
cplx (name -> list of arguments of the complex ones), kids (groups in file order).
"""
import re


class Node:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.cplx, self.kids = {}, {}, []
        self.cplx_all = {}       # name -> every argument list, for repeated ones (voltage_map)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [k for k in self.kids if k.kind == kind]

    def one(self, kind, name=None):
        """The only child group of that kind (and name); None if there is none, error if several."""
        hits = [k for k in self.all(kind) if name is None or k.name == name]
        if len(hits) > 1:
            raise ValueError(f"{self.kind} {self.name}: {len(hits)} groups {kind} {name or ''}")
        return hits[0] if hits else None

    def num(self, attr):
        return float(self.attrs[attr])


def floats(text):
    """'0.1, 0.2' -> [0.1, 0.2]"""
    return [float(x) for x in text.replace(",", " ").split()]


def table(node):
    """index_1, index_2 and values (rows) of a table group."""
    rows = [floats(r) for r in node.cplx["values"]]
    return floats(node.cplx["index_1"][0]), floats(node.cplx["index_2"][0]), rows


# strings (with escapes), punctuation, or a bare word (numbers, names, expressions without spaces)
_TOK = re.compile(r'"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)      # comments
    text = re.sub(r"\\\r?\n", " ", text)                      # line continuations
    pos, n = 0, len(text)
    while True:
        while pos < n and text[pos].isspace():
            pos += 1
        if pos >= n:
            return
        m = _TOK.match(text, pos)
        if not m:
            raise ValueError(f"liberty: unreadable text at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) is not None:
            yield ("str", m.group(1))
        elif m.group(2):
            yield ("p", m.group(2))
        else:
            yield ("word", m.group(3))


def parse(text):
    """The top group (usually `library`)."""
    toks = list(_tokens(text))
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(toks) or toks[i] != ("p", p):
            got = toks[i][1] if i < len(toks) else "end of file"
            raise ValueError(f"liberty: expected '{p}', found '{got}' (token {i})")
        i += 1

    def statement(parent):
        nonlocal i
        kind, name = toks[i]
        if kind != "word":
            raise ValueError(f"liberty: expected a name, found '{name}' (token {i})")
        i += 1
        if toks[i] == ("p", ":"):               # simple attribute; value may run to ';'
            i += 1
            parts = []
            while toks[i] != ("p", ";") and toks[i] != ("p", "}"):
                parts.append(toks[i][1])
                i += 1
            if toks[i] == ("p", ";"):
                i += 1
            parent.attrs[name] = " ".join(parts)
            return
        expect("(")
        args = []
        while toks[i] != ("p", ")"):
            if toks[i] != ("p", ","):
                args.append(toks[i][1])
            i += 1
        i += 1
        if i < len(toks) and toks[i] == ("p", "{"):
            i += 1
            node = Node(name, args)
            while toks[i] != ("p", "}"):
                statement(node)
            i += 1
            parent.kids.append(node)
        else:
            if i < len(toks) and toks[i] == ("p", ";"):
                i += 1
            parent.cplx[name] = args
            parent.cplx_all.setdefault(name, []).append(args)

    root = Node("file", [])
    while i < len(toks):
        statement(root)
    if len(root.kids) != 1:
        raise ValueError(f"liberty: {len(root.kids)} top-level groups, expected one library")
    return root.kids[0]


def read(path):
    with open(path) as f:
        return parse(f.read())
