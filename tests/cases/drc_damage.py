"""Damaged copies of a cell GDS for the DRC, array and boundary tests (klayout.db).

Each recipe reads the built GDS, finds its target by the cell's own labels (not by fixed
coordinates, so a redrawn cell still gets the damage meant) and writes the copy to `out`.
"""
import klayout.db as db

from ondivra.layout import L


def _load(src, cell):
    ly = db.Layout()
    ly.read(src)
    assert ly.has_cell(cell), f"{cell} not in {src}"
    return ly, ly.cell(cell)


def _li1_box_at_label(ly, c, text):
    """The drawn li1 box (67/20) under the pin label `text` (67/5)."""
    lab = ly.layer(*L["li1.label"])
    pts = [t.text_pos for t in c.shapes(lab).each() if t.is_text() and t.text_string == text]
    assert pts, f"no li1 label {text} in {c.name}"
    li = ly.layer(*L["li1"])
    for s in c.shapes(li).each():
        if s.is_box() and s.box.contains(pts[0]):
            return s
    raise AssertionError(f"no drawn li1 box under label {text} in {c.name}")


def _write(ly, out):
    ly.write(str(out))
    return str(out)


def widen_toward_nearest_li1(src, cell, out, pin="Y", space=165):
    """Grow the pin's li1 strip toward the nearest li1 shape on its left (y-overlapping)
    until the space between them is `space` nm (rule li.3: 170)."""
    ly, c = _load(src, cell)
    y = _li1_box_at_label(ly, c, pin).box
    li = ly.layer(*L["li1"])
    best = None
    for s in c.shapes(li).each():
        b = s.bbox()
        if b == y or b.right > y.left or b.top <= y.bottom or b.bottom >= y.top:
            continue
        if best is None or b.right > best.right:
            best = b
    assert best is not None, f"no li1 left of {pin} in {cell}"
    x0 = best.right + space
    assert x0 < y.left, (best, y)
    c.shapes(li).insert(db.Box(x0, max(best.bottom, y.bottom), y.left, min(best.top, y.top)))
    return _write(ly, out)


def cut_li1_under_pin(src, cell, out, pin="Y", gap=200):
    """Cut the pin's drawn li1 strip across its middle (a `gap` nm gap) and keep the full
    pin-purpose shape (67/16) over it: the pin shape alone bridges the cut."""
    ly, c = _load(src, cell)
    s = _li1_box_at_label(ly, c, pin)
    b = s.box
    mid = (b.bottom + b.top) // 2 // 5 * 5
    li = ly.layer(*L["li1"])
    c.shapes(li).erase(s)
    c.shapes(li).insert(db.Box(b.left, b.bottom, b.right, mid - gap // 2))
    c.shapes(li).insert(db.Box(b.left, mid + gap // 2, b.right, b.top))
    pin_shapes = [p for p in c.shapes(ly.layer(*L["li1.pin"])).each() if p.bbox() == b]
    assert pin_shapes, f"no pin-purpose shape over {pin}"
    return _write(ly, out)


def extend_pin_x(src, cell, out, pin, x):
    """Extend the pin's drawn li1 box in x up to `x` nm (left if x < box left, else right)."""
    ly, c = _load(src, cell)
    b = _li1_box_at_label(ly, c, pin).box
    li = ly.layer(*L["li1"])
    if x < b.left:
        c.shapes(li).insert(db.Box(x, b.bottom, b.left, b.top))
    else:
        c.shapes(li).insert(db.Box(b.right, b.bottom, x, b.top))
    return _write(ly, out)


def add_shape(src, cell, out, layer, box, text=None):
    """Add a box (nm) on a layer of ondivra.layout.L (or a (layer, datatype) pair); with
    `text`, add a label there instead."""
    ly, c = _load(src, cell)
    li = ly.layer(*(L[layer] if isinstance(layer, str) else layer))
    if text is None:
        c.shapes(li).insert(db.Box(*box))
    else:
        c.shapes(li).insert(db.Text(text, db.Trans(box[0], box[1])))
    return _write(ly, out)


def remove_layer(src, cell, out, layer):
    ly, c = _load(src, cell)
    c.shapes(ly.layer(*L[layer])).clear()
    return _write(ly, out)


def move_nwell(src, cell, out, bottom=None, top=None):
    """The cell's nwell with its bottom and/or top edge moved to `bottom` / `top` nm (the
    other edges as drawn)."""
    ly, c = _load(src, cell)
    nw = c.shapes(ly.layer(*L["nwell"]))
    b = db.Region(nw).bbox()
    nw.clear()
    nw.insert(db.Box(b.left, b.bottom if bottom is None else bottom, b.right,
                     b.top if top is None else top))
    return _write(ly, out)


def move_implant_edge(src, cell, out, y):
    """A logic cell's nsdm/psdm boundary moved to `y` nm: nsdm below, psdm above, their
    outer edges as drawn."""
    ly, c = _load(src, cell)
    n, p = c.shapes(ly.layer(*L["nsdm"])), c.shapes(ly.layer(*L["psdm"]))
    nb, pb = db.Region(n).bbox(), db.Region(p).bbox()
    assert nb.top == pb.bottom, f"{cell}: nsdm and psdm do not meet ({nb}, {pb})"
    n.clear()
    p.clear()
    n.insert(db.Box(nb.left, nb.bottom, nb.right, y))
    p.insert(db.Box(pb.left, y, pb.right, pb.top))
    return _write(ly, out)

