"""LEF-vs-layout check of one cell.

  python3 flow/klayout/lefcheck.py CELL CELL.lef CELL.gds

The GDS is the one Magic streams from the .mag (flow/magic/gds.tcl); it carries
the port labels (text on 67/5, 68/5, 64/5, 64/59) and pin rectangles (xx/16).
Nets are traced in the GDS: li1 -mcon- met1, li1 -licon- poly / source-drain
diffusion (diff minus poly, so a transistor does not join its drain and source).
A net takes the name of the labels on it.

Passes only when
  - every li1/mcon/met1 RECT of every LEF PIN lies on the drawn li1/mcon/met1 of the nets
    labelled with that pin's name (a shape off the net, or on a net shorted to
    another label, fails);
  - every nwell RECT of a PIN lies on drawn nwell; pwell is not drawn in the GDS, so every
    pwell RECT must lie inside the cell boundary (prBoundary 235/4) outside drawn nwell;
  - every label (its pin rectangle, or its text point when there is none) lies
    inside a LEF PIN shape of the same name on the same layer (a point on its edge counts);
  - every LEF PIN has at least one label and every label has a LEF PIN;
  - the macro's SIZE is the width and height of the cell boundary (prBoundary 235/4) and its ORIGIN
    the boundary's lower left corner negated, exactly;
  - its OBS is the drawn li1, mcon and met1 of the nets without a PIN on that layer, exactly (the
    LEF writer, src/write/physical.cpp, writes the drawn shapes without bloat): every such drawn shape
    covered by an OBS of its layer, and no OBS outside the drawn shapes of its layer. (The drawn
    shapes of a net with a PIN on the layer are left to the pin checks: VGND's and VPWR's met1 off
    the rails is in OBS, and an OBS of it removed is not seen.)
Prints "LEFCHECK CELL: PASS|FAIL" and exits 1 on failure.
"""
import sys
import klayout.db as db

DBU = 0.001
# LEF layer -> (drawn, label text, pin rectangle) GDS layers
LAYERS = {
    "li1":   ((67, 20), (67, 5), (67, 16)),
    "met1":  ((68, 20), (68, 5), (68, 16)),
    "nwell": ((64, 20), (64, 5), (64, 16)),
    "pwell": (None, (64, 59), (122, 16)),
}

errors = []


def err(msg):
    errors.append(msg)


class BadInput(Exception):
    pass


def read_lef(path, cell):
    """-> ({pin: {layer: [db.Box]}}, {layer: [db.Box]} of OBS, SIZE (w, h) or None, ORIGIN (x, y) or
    None) of MACRO cell, in dbu. Raises BadInput on a LEF this check cannot read whole."""
    # GATE: lefcheck_inputs (flag: a missing LEF, or one cut short: its last line not END LIBRARY, fails;
    # the pins read from part of a LEF would be checked as if they were all)
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise BadInput("cannot read %s: %s" % (path, e.strerror or e))
    words = [l.split() for l in lines if l.split()]
    if not words or words[-1] != ["END", "LIBRARY"]:
        raise BadInput("%s is cut off: its last line is not END LIBRARY" % path)
    pins, obs, size, origin = {}, {}, None, None
    macro, pin, layer, in_obs = None, None, None, False
    dbu = lambda v: int(round(float(v) / DBU))
    for line in lines:
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
        elif macro != cell:
            continue
        elif t[0] == "SIZE" and len(t) >= 4 and t[2] == "BY":
            size = (dbu(t[1]), dbu(t[3].rstrip(";")))
        elif t[0] == "ORIGIN" and len(t) >= 3:
            origin = (dbu(t[1]), dbu(t[2].rstrip(";")))
        elif t[0] == "PIN":
            pin, in_obs = t[1], False
            pins.setdefault(pin, {})
        elif t[0] == "OBS":
            pin, in_obs = None, True
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) == 1 and in_obs:
            in_obs = False
        elif t[0] == "END" and len(t) > 1 and t[1] == macro:
            macro = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and (pin is not None or in_obs):
            x1, y1, x2, y2 = (dbu(v) for v in t[1:5])
            (pins[pin] if pin is not None else obs).setdefault(layer, []).append(db.Box(x1, y1, x2, y2))
        elif t[0] in ("POLYGON", "PATH") and (pin is not None or in_obs):
            err("%s: %s shapes are not supported by this check" % (pin or "OBS", t[0]))
    if not pins:
        err("no MACRO %s with pins in %s" % (cell, path))
    return pins, obs, size, origin


def trace(ly, top):
    """Net extraction of li1/met1 and what they connect through contacts.
    -> (l2n, circuit, {name: l2n layer region})"""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    def lay(ld, name):
        return l2n.make_layer(ly.layer(*ld), name)
    L = {"diff": lay((65, 20), "diff"), "poly": lay((66, 20), "poly"),
         "licon": lay((66, 44), "licon"), "li1": lay((67, 20), "li1"),
         "mcon": lay((67, 44), "mcon"), "met1": lay((68, 20), "met1")}
    li_t = l2n.make_text_layer(ly.layer(67, 5), "li1_t")
    met1_t = l2n.make_text_layer(ly.layer(68, 5), "met1_t")
    L["sd"] = L["diff"] - L["poly"]          # source/drain: diffusion outside gates
    l2n.register(L["sd"], "sd")
    for k in ("sd", "poly", "licon", "li1", "mcon", "met1"):
        l2n.connect(L[k])
    for a, b in (("licon", "li1"), ("licon", "poly"), ("licon", "sd"),
                 ("li1", "mcon"), ("mcon", "met1")):
        l2n.connect(L[a], L[b])
    l2n.connect(L["li1"], li_t)
    l2n.connect(L["met1"], met1_t)
    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(top.name), L


def nets_by_name(ly, top):
    """-> {name: {lefLayer: Region}} of the drawn li1/met1 of labelled nets."""
    l2n, circ, L = trace(ly, top)
    out = {}
    if circ is None:
        err("no circuit %s after net extraction" % top.name)
        return out
    for net in circ.each_net():
        if not net.name:
            continue
        d = out.setdefault(net.name, {"li1": db.Region(), "met1": db.Region(), "mcon": db.Region()})
        for k in ("li1", "met1", "mcon"):
            d[k] += l2n.shapes_of_net(net, L[k], True)
    return out


def labels(ly, top):
    """-> [(name, lefLayer, db.Box)] one per label; the box is the pin rectangle
    under the text (Magic writes both) or the text point."""
    res = []
    for lname, (_, tl, pl) in LAYERS.items():
        ti, pi = ly.find_layer(*tl), ly.find_layer(*pl)
        if ti is None:
            continue
        pins = db.Region(top.begin_shapes_rec(pi)) if pi is not None else db.Region()
        for it in top.begin_shapes_rec(ti).each():
            s = it.shape()
            if not s.is_text():
                continue
            p = it.trans() * s.text.trans.disp
            box = db.Box(p, p)
            for poly in pins.each():
                if poly.bbox().contains(p):
                    box = poly.bbox()
                    break
            res.append((s.text.string, lname, box))
    return res


def main():
    if len(sys.argv) != 4:
        print("usage: lefcheck.py CELL CELL.lef CELL.gds")
        sys.exit(2)
    cell, lef, gds = sys.argv[1:4]
    # NOGATE: a missing cell or a wrong dbu is bad input, not a limit
    try:
        pins, obs, size, origin = read_lef(lef, cell)
    except BadInput as e:
        print("LEFCHECK %s: FAIL (%s)" % (cell, e))
        sys.exit(1)
    ly = db.Layout()
    # GATE: lefcheck_inputs (flag: a missing GDS, or one KLayout cannot read whole, fails)
    try:
        ly.read(gds)
    except Exception as e:
        print("LEFCHECK %s: FAIL (cannot read %s: %s)" % (cell, gds, e))
        sys.exit(1)
    top = ly.cell(cell)
    if top is None:
        print("LEFCHECK %s: FAIL (no cell %s in %s)" % (cell, cell, gds))
        sys.exit(1)
    if abs(ly.dbu - DBU) > 1e-9:
        print("LEFCHECK %s: FAIL (dbu %g, expected %g)" % (cell, ly.dbu, DBU))
        sys.exit(1)
    nets = nets_by_name(ly, top)
    nw = ly.find_layer(64, 20)
    nwell = db.Region(top.begin_shapes_rec(nw)) if nw is not None else db.Region()
    bl = ly.find_layer(235, 4)
    pwell = (db.Region(top.begin_shapes_rec(bl)) if bl is not None else db.Region()) - nwell
    nshapes = 0
    for pin, layers in sorted(pins.items()):
        for lname, boxes in sorted(layers.items()):
            for b in boxes:
                nshapes += 1
                where = "%s %s %s" % (pin, lname, b.to_dtype(DBU))
                # GATE: lefcheck_pin -- every pin shape on the drawn layer of its net (0 um outside)
                if lname in ("li1", "met1", "mcon"):
                    drawn = nets.get(pin, {}).get(lname, db.Region())
                    if drawn.is_empty():          # no net of that name: lefcheck_names
                        err("%s: no drawn %s labelled %s" % (where, lname, pin))
                    elif not (db.Region(b) - drawn).is_empty():
                        err("%s: not on the drawn %s of net %s" % (where, lname, pin))
                elif lname == "nwell":
                    if not (db.Region(b) - nwell).is_empty():
                        err("%s: not on drawn nwell" % where)
                elif lname == "pwell":
                    if pwell.is_empty():
                        err("%s: no cell boundary (235/4) to check pwell against" % where)
                    elif not (db.Region(b) - pwell).is_empty():
                        err("%s: not inside the cell boundary outside nwell" % where)
                else:
                    err("%s: unexpected pin layer" % where)
    labs = labels(ly, top)
    seen = set()
    for name, lname, box in labs:
        seen.add(name)
        lefb = pins.get(name, {}).get(lname, [])
        # GATE: lefcheck_label -- every label's box inside a LEF pin shape of its name (0 um outside)
        if not lefb:
            err("label %s on %s at %s: no LEF pin shape of that name and layer"
                % (name, lname, box.to_dtype(DBU)))
        elif (box.area() == 0 and not any(b.contains(box.p1) and b.contains(box.p2) for b in lefb)) \
                or not (db.Region(box) - db.Region(lefb)).is_empty():
            # (a point or line label makes an empty Region: it is tested by containment)
            err("label %s on %s at %s: not inside a LEF pin shape"
                % (name, lname, box.to_dtype(DBU)))
    # GATE: lefcheck_size -- SIZE and ORIGIN equal to the cell boundary (0 um apart)
    bbox = (db.Region(top.begin_shapes_rec(bl)) if bl is not None else db.Region()).bbox()
    if bbox.empty():
        err("no cell boundary (235/4) to check SIZE and ORIGIN against")
    else:
        want = (bbox.width(), bbox.height())
        if size != want:
            err("SIZE %s: the cell boundary is %.3f BY %.3f" % ("missing" if size is None else
                "%.3f BY %.3f" % (size[0] * DBU, size[1] * DBU), want[0] * DBU, want[1] * DBU))
        if origin != (-bbox.left, -bbox.bottom):
            err("ORIGIN %s: the cell boundary's lower left corner is %.3f %.3f" % ("missing" if origin is None else
                "%.3f %.3f" % (origin[0] * DBU, origin[1] * DBU), bbox.left * DBU, bbox.bottom * DBU))
    # GATE: lefcheck_obs -- OBS equal to the drawn li1, mcon and met1 outside the pins (0 um apart)
    for lname, ld in (("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20))):
        li = ly.find_layer(*ld)
        drawn = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
        drawn.merge()
        # the drawn shapes of a net that has a PIN on this layer are the pin checks' (lefcheck_pin)
        pinned = db.Region()
        for pin, layers in pins.items():
            if layers.get(lname):
                pinned += nets.get(pin, {}).get(lname, db.Region())
        o = db.Region(obs.get(lname, []))
        bare = (drawn - pinned) - o
        if not bare.is_empty():
            err("OBS %s: drawn %s outside the pins not covered, first at %s (%d pieces)"
                % (lname, lname, bare.bbox().to_dtype(DBU), bare.count()))
        extra = o - drawn
        if not extra.is_empty():
            err("OBS %s: obstruction outside the drawn %s, first at %s (%d pieces)"
                % (lname, lname, extra.bbox().to_dtype(DBU), extra.count()))
    # GATE: lefcheck_names -- every LEF pin has a label (and every label a pin, above)
    for pin in pins:
        if pin not in seen:
            err("LEF pin %s has no label in the layout" % pin)
    for e in errors:
        print("  " + e)
    if errors:
        print("LEFCHECK %s: FAIL (%d problems)" % (cell, len(errors)))
        sys.exit(1)
    print("LEFCHECK %s: PASS (%d pin shapes, %d labels)" % (cell, nshapes, len(labs)))


if __name__ == "__main__":
    main()
