"""Technology LEF, cell LEF (read from the layout) and the LEF check against the layout.

  python3 -m ondivra.lef tlef OUT.tlef   technology LEF: the sky130hs platform's routing and cut
                                         layers, our SITE ondivra_site, MASTERSLICE nwell/pwell
  python3 -m ondivra.lef lef OUT.lef     one MACRO per cell of common.CELLS, read from
                                         build/<cell>/layout/<cell>.gds (never typed by hand)
  python3 -m ondivra.lef check [TLEF LEF] committed lib/ copies equal the regenerated ones, and the
                                         LEF agrees with the layout (pins, labels, SIZE, tracks)

The check parses the LEF text itself (it does not reuse the writer's data), so a damaged LEF
file is compared with the layout as a router would read it.
"""
import difflib
import os
import re

import klayout.db as db
import yaml

from ondivra import common
from ondivra.layout import (CONTACT, L, ROW_H, SITE_W, TRACK_PX, TRACK_PY, TRACK_X0,
                            TRACK_Y0)

TLEF_CMD = "python3 -m ondivra.lef tlef"
LEF_CMD = "python3 -m ondivra.lef lef"
PLATFORM_TLEF = ("platforms", "sky130hs", "lef", "sky130_fd_sc_hs.tlef")
SITE_NAME = "ondivra_site"
FREE_MET1_TRACKS = range(1, 8)          # y = 0.185 + 0.37k, k = 1..7 (k = 0, 8 lie under the rails)
CLASS_OF_KIND = {"logic": "CORE", "sequential": "CORE", "tap": "CORE WELLTAP",
                 "fill": "CORE SPACER"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
PIN_LAYERS = ("li1", "met1")            # layers whose pin purpose carries LEF pins
OBS_LAYERS = ("li1", "mcon", "met1")


def signal_use(pin_facts):
    """LEF USE of a signal pin: CLOCK for a pin cell.yaml marks `clock: true` (as the kit's
    flip-flops mark CLK), else SIGNAL."""
    return "CLOCK" if pin_facts.get("clock") else "SIGNAL"


def um(v):
    """nm integer -> LEF micron text with three decimals (the 0.005 grid is exact)."""
    return f"{v / 1000:.3f}"


def nm(text):
    return int(round(float(text) * 1000))


# ------------------------------------------------------------------------ technology LEF
def site_block():
    s = common.spec()["library"]["site"]
    if s["name"] != SITE_NAME or round(s["width"] * 1000) != SITE_W \
            or round(s["height"] * 1000) != ROW_H:
        common.fail(f"{common.SPEC_FILE}: library.site {s} disagrees with ondivra/layout.py "
                    f"({SITE_NAME} {SITE_W / 1000} x {ROW_H / 1000})")
    return (f"# Ondivra site: one track wide (0.48), one row high (3.33)\n"
            f"SITE {SITE_NAME}\n"
            f"  SYMMETRY {s['symmetry']} ;\n"
            f"  CLASS {s['class']} ;\n"
            f"  SIZE {um(SITE_W)} BY {um(ROW_H)} ;\n"
            f"END {SITE_NAME}\n")


WELL_LAYERS = ("# Wells: VPB pins sit on nwell, VNB pins on pwell (docs/conventions.md)\n"
               "LAYER nwell\n"
               "  TYPE MASTERSLICE ;\n"
               "  PROPERTY LEF58_TYPE \"TYPE NWELL ;\" ;\n"
               "END nwell\n\n"
               "LAYER pwell\n"
               "  TYPE MASTERSLICE ;\n"
               "  PROPERTY LEF58_TYPE \"TYPE PWELL ;\" ;\n"
               "END pwell\n")


def make_tlef(src=None):
    """Our technology LEF from the sky130hs platform's: its licence header kept, its SITEs
    replaced by ondivra_site, nwell/pwell MASTERSLICE layers put before the first layer."""
    src = src or os.path.join(common.flow_home(), *PLATFORM_TLEF)
    common.need_file(src, "the sky130hs platform's technology LEF")
    text = open(src).read()
    lines = text.splitlines(keepends=True)
    n = 0
    while n < len(lines) and lines[n].startswith("#"):
        n += 1
    licence, body = "".join(lines[:n]), "".join(lines[n:])
    if "Licensed under" not in licence:
        common.fail(f"{src}: no licence header at the top")
    # every SITE block, with the comment line right above it, goes
    site_re = re.compile(r"(?:^#[^\n]*\n)?^SITE (\S+)\n.*?^END \1[ \t]*\n", re.M | re.S)
    sites = site_re.findall(body)
    if not sites:
        common.fail(f"{src}: no SITE found (is this the sky130hs technology LEF?)")
    first = site_re.search(body).start()
    body = site_re.sub("", body)
    body = body[:first] + site_block() + body[first:]
    m = re.search(r"^LAYER li1\n", body, re.M)
    if not m or "LEF58_TYPE STRING" not in body:
        common.fail(f"{src}: no LAYER li1 or no LEF58_TYPE property definition")
    first_layer = re.search(r"^LAYER ", body, re.M).start()
    body = body[:first_layer] + WELL_LAYERS + "\n" + body[first_layer:]
    body = re.sub(r"\n{3,}", "\n\n", body)
    head = (common.header(TLEF_CMD) +
            "# Derived at build time from OpenROAD-flow-scripts platforms/sky130hs/lef/"
            "sky130_fd_sc_hs.tlef:\n"
            f"# its SITEs ({', '.join(sites)}) replaced by {SITE_NAME}; MASTERSLICE layers "
            "nwell and pwell added.\n#\n")
    return head + licence + body


# ------------------------------------------------------------------------ reading the layout
class CellLayout:
    """One cell of a GDS, flattened: Regions (nm) by layer name and labels by layer name."""

    def __init__(self, gds, cell):
        common.need_file(gds, f"layout of {cell}")
        ly = db.Layout()
        try:
            ly.read(gds)
        except RuntimeError as e:
            common.fail(f"{gds}: cannot read GDS ({e})")
        top = ly.cell(cell)
        if top is None:
            common.fail(f"{gds}: no cell named {cell}")
        self.gds, self.name = gds, cell
        scale = db.ICplxTrans(ly.dbu / 0.001)
        self.region, self.labels = {}, {}
        for name, (lay, dt) in L.items():
            li = ly.find_layer(lay, dt)
            r, t = db.Region(), []
            if li is not None:
                it = top.begin_shapes_rec(li)
                r = db.Region(it).transformed(scale)
                r.merged_semantics = True
                for s in db.Texts(it).transformed(scale).each():
                    t.append((s.string, s.x, s.y))
            self.region[name], self.labels[name] = r, t
        ob = self.region["prBoundary"]
        if ob.is_empty() or ob.merged().count() != 1 or not ob.merged().is_box():
            common.fail(f"{gds}: {cell} needs one prBoundary (235/4) rectangle, found "
                        f"{ob.count()} shapes")
        self.outline = ob.bbox()
        if self.outline.left != 0 or self.outline.bottom != 0:
            common.fail(f"{gds}: {cell} prBoundary lower-left is "
                        f"({self.outline.left}, {self.outline.bottom}) nm, not the origin")

    def pins(self, layer, internal=()):
        """{name: Region} of the pin-purpose shapes of `layer`, named by the label inside.
        A label on no pin shape is an error unless its text is one of `internal`, the cell's
        inner node names (cell.yaml `nodes`): those name nets for extraction, not pins."""
        pins = {}
        pin_r = self.region[layer + ".pin"].merged()
        labels = self.labels[layer + ".label"]
        used = set()
        for poly in pin_r.each():
            names = {t for (t, x, y) in labels if poly.inside(db.Point(x, y))}
            if not names:
                common.fail(f"{self.gds}: {self.name} has a {layer} pin shape {poly.bbox()} "
                            "with no label on it")
            if len(names) > 1:
                common.fail(f"{self.gds}: {self.name} pin shape {poly.bbox()} on {layer} "
                            f"carries labels {sorted(names)}")
            name = names.pop()
            used.add(name)
            pins.setdefault(name, db.Region()).insert(poly)
        for (t, x, y) in labels:
            if t not in used and t not in internal:
                common.fail(f"{self.gds}: {self.name} label {t} at ({x}, {y}) on {layer} lies "
                            "on no pin shape (and names no inner node of the cell)")
        for r in pins.values():
            r.merge()
        return pins

    def label_inside(self, layer, name, region):
        return any(t == name and _point_in(region, x, y) for (t, x, y) in self.labels[layer])


def _point_in(region, x, y):
    p = db.Point(x, y)
    return any(poly.inside(p) for poly in region.each())


def rects(region):
    """A Manhattan region as sorted rectangles (nm), or a clear error."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            common.fail(f"non-Manhattan shape {poly} cannot be written as LEF RECTs")
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def inner_nodes(facts):
    """The cell's inner node names (cell.yaml `nodes`), pins left out: labels that may name
    nets in the layout without being pins."""
    pins = set(facts.get("pins") or {}) | set(facts.get("power") or {})
    return {n for n in (facts.get("nodes") or {}) if n not in pins}


def cell_facts(cell):
    path = os.path.join(common.cell_dir(cell), "cell.yaml")
    common.need_file(path, "cell facts")
    with open(path) as f:
        facts = yaml.safe_load(f)
    if facts.get("kind") not in CLASS_OF_KIND:
        common.fail(f"{path}: kind must be one of {sorted(CLASS_OF_KIND)}")
    return facts


# ------------------------------------------------------------------------ antenna areas
def antenna_areas(cl, pin_regions):
    """{pin: (gate area, diff area)} in um^2, by connectivity from the pin's li1 shape:
    li1 - licon1 - poly (gates = poly on diff) and li1 - licon1 - source/drain diff,
    li1 - mcon - met1 (KLayout LayoutToNetlist, flat)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cl.name)
    idx = {}
    for name in ("diff", "poly", "licon1", "li1", "mcon", "met1"):
        idx[name] = ly.layer(*L[name])
        top.shapes(idx[name]).insert(cl.region[name])
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    rl = {n: l2n.make_polygon_layer(i, n) for n, i in idx.items()}
    sd = rl["diff"] - rl["poly"]
    l2n.register(sd, "sd")
    for n in rl:
        l2n.connect(rl[n])
    l2n.connect(sd)
    for a, b in (("li1", "licon1"), ("licon1", "poly"), ("mcon", "li1"), ("mcon", "met1")):
        l2n.connect(rl[a], rl[b])
    l2n.connect(rl["licon1"], sd)
    l2n.extract_netlist()
    diff = cl.region["diff"]
    out = {}
    for pin, region in pin_regions.items():
        # probe at the centre of a box inside the pin (an L-shaped pin's bbox centre may lie
        # off it)
        x0, y0, x1, y1 = rects(region)[0]
        net = l2n.probe_net(rl["li1"], db.DPoint((x0 + x1) / 2000, (y0 + y1) / 2000))
        if net is None:
            common.fail(f"{cl.gds}: {cl.name} pin {pin}: no li1 net under its pin shape")
        poly = l2n.shapes_of_net(net, rl["poly"], True)
        sdn = l2n.shapes_of_net(net, sd, True)
        out[pin] = ((poly & diff).area() / 1e6, sdn.area() / 1e6)
    return out


# ------------------------------------------------------------------------ cell LEF
def _port(layer, region, indent="      "):
    s = f"{indent}LAYER {layer} ;\n"
    for (x0, y0, x1, y1) in rects(region):
        s += f"{indent}  RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;\n"
    return s


def macro(cell, gds=None):
    facts = cell_facts(cell)
    cl = CellLayout(gds or common.gds_path(cell), cell)
    w, h = cl.outline.width(), cl.outline.height()
    signal = facts.get("pins") or {}
    power = facts.get("power") or {}
    pins = {}                              # name -> {layer: Region}
    for layer in PIN_LAYERS:
        for name, r in cl.pins(layer, inner_nodes(facts)).items():
            pins.setdefault(name, {})[layer] = r
    want = set(signal) | {p for p, k in power.items() if k in ("primary_power", "primary_ground")}
    if set(pins) != want:
        common.fail(f"{cl.gds}: {cell} pin labels {sorted(pins)} differ from cell.yaml's "
                    f"{sorted(want)}")
    nwell = cl.region["nwell"].merged()
    wells = {}
    for p, k in power.items():
        if k == "nwell":
            if nwell.is_empty() or not cl.label_inside("nwell.label", p, nwell):
                common.fail(f"{cl.gds}: {cell} has no label {p} on nwell (64/5)")
            wells[p] = ("nwell", nwell)
        elif k == "pwell":
            pw = db.Region(cl.outline) - nwell
            if pw.is_empty() or not cl.label_inside("pwell.label", p, pw):
                common.fail(f"{cl.gds}: {cell} has no label {p} (64/59) below the nwell edge")
            wells[p] = ("pwell", pw)
    antenna = antenna_areas(cl, {p: pins[p]["li1"] for p in signal if "li1" in pins[p]})

    s = (f"MACRO {cell}\n"
         f"  CLASS {CLASS_OF_KIND[facts['kind']]} ;\n"
         f"  FOREIGN {cell} ;\n"
         f"  ORIGIN 0.000 0.000 ;\n"
         f"  SIZE {um(w)} BY {um(h)} ;\n"
         f"  SYMMETRY X Y ;\n"
         f"  SITE {SITE_NAME} ;\n")
    for name in sorted(set(pins) | set(wells)):
        s += f"  PIN {name}\n"
        if name in signal:
            d = signal[name].get("direction")
            if d not in DIRECTION:
                common.fail(f"cells/{cell}/cell.yaml: pin {name} direction {d!r} unknown")
            s += f"    DIRECTION {DIRECTION[d]} ;\n    USE {signal_use(signal[name])} ;\n"
            gate, dif = antenna.get(name, (0, 0))
            if d == "input" and gate > 0:
                s += f"    ANTENNAGATEAREA {gate:.6f} ;\n"
            if d != "input" and dif > 0:
                s += f"    ANTENNADIFFAREA {dif:.6f} ;\n"
        else:
            kind = power[name]
            use = "POWER" if kind in ("primary_power", "nwell") else "GROUND"
            s += f"    DIRECTION INOUT ;\n    USE {use} ;\n"
            if kind in ("primary_power", "primary_ground"):
                s += "    SHAPE ABUTMENT ;\n"
        s += "    PORT\n"
        if name in wells:
            s += _port(*wells[name])
        else:
            for layer in PIN_LAYERS:
                if layer in pins[name]:
                    s += _port(layer, pins[name][layer])
        s += f"    END\n  END {name}\n"
    obs = obstructions(cl)
    if any(not r.is_empty() for r in obs.values()):
        s += "  OBS\n"
        for layer in OBS_LAYERS:
            if not obs[layer].is_empty():
                s += _port(layer, obs[layer], indent="    ")
        s += "  END\n"
    s += f"END {cell}\n\n"
    return s


def obstructions(cl):
    obs = {}
    for layer in OBS_LAYERS:
        r = cl.region[layer].merged()
        if layer + ".pin" in cl.region:
            r = r - cl.region[layer + ".pin"]
        obs[layer] = r
    return obs


def make_lef(gds_of=None):
    gds_of = gds_of or {}
    s = (common.header(LEF_CMD) +
         "# One MACRO per Ondivra cell, read from its GDS (build/<cell>/layout/<cell>.gds).\n"
         "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    for cell in common.CELLS:
        s += macro(cell, gds_of.get(cell))
    return s + "END LIBRARY\n"


# ------------------------------------------------------------------------ LEF reader (check)
def parse_lef(path):
    """A small reader for what a cell LEF holds: {macro: {...}} with rects in nm."""
    common.need_file(path, "LEF")
    macros, m, pin, sect, layer = {}, None, None, None, None
    for lineno, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.rstrip(";").split()
        key = tok[0]
        try:
            if m is None:
                if key == "MACRO":
                    m = {"name": tok[1], "pins": {}, "obs": {}, "line": lineno}
                    macros[tok[1]] = m
                continue
            if pin is None and sect is None:
                if key == "END" and tok[1:] == [m["name"]]:
                    m = None
                elif key == "PIN":
                    pin = {"name": tok[1], "ports": {}, "props": {}}
                    m["pins"][tok[1]] = pin
                elif key == "OBS":
                    sect = "obs"
                elif key in ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"):
                    m[key] = " ".join(tok[1:])
                continue
            if sect == "obs":
                if key == "END":
                    sect = layer = None
                elif key == "LAYER":
                    layer = tok[1]
                    m["obs"].setdefault(layer, [])
                elif key == "RECT":
                    m["obs"][layer].append(tuple(nm(v) for v in tok[1:5]))
                continue
            # inside a PIN
            if key == "PORT":
                sect = "port"
            elif key == "END" and sect == "port":
                sect = layer = None
            elif key == "END" and tok[1:] == [pin["name"]]:
                pin = None
            elif key == "LAYER":
                layer = tok[1]
                pin["ports"].setdefault(layer, [])
            elif key == "RECT":
                pin["ports"][layer].append(tuple(nm(v) for v in tok[1:5]))
            else:
                pin["props"][key] = " ".join(tok[1:])
        except (IndexError, ValueError, KeyError, TypeError):
            common.fail(f"{path}:{lineno}: cannot read LEF line: {raw.strip()}")
    if m is not None or pin is not None:
        common.fail(f"{path}: LEF ends inside MACRO/PIN (missing END)")
    return macros


def region_of(rect_list):
    r = db.Region()
    for (x0, y0, x1, y1) in rect_list:
        r.insert(db.Box(x0, y0, x1, y1))
    r.merge()
    return r


def crossings(width):
    """Documented track crossings inside a cell of `width` nm: (x, y) in nm."""
    xs = [TRACK_X0 + k * TRACK_PX for k in range(width // TRACK_PX + 1)
          if TRACK_X0 + k * TRACK_PX < width]
    ys = [TRACK_Y0 + k * TRACK_PY for k in FREE_MET1_TRACKS]
    return [(x, y) for x in xs for y in ys]


def covered_crossings(region, width):
    """Crossings at which a whole mcon (0.17 x 0.17, centred) lies inside `region`."""
    h = CONTACT // 2
    out = []
    for (x, y) in crossings(width):
        cut = db.Region(db.Box(x - h, y - h, x + h, y + h))
        if (cut - region).is_empty():
            out.append((x, y))
    return out


def check_lef(lef_path, gds_of=None):
    """Compare a LEF file with the cells' layouts; return a list of errors (empty = pass)."""
    gds_of = gds_of or {}
    macros = parse_lef(lef_path)
    errs = []
    if sorted(macros) != sorted(common.CELLS):
        errs.append(f"MACROs {sorted(macros)} differ from the library's cells {common.CELLS}")
    for cell in common.CELLS:
        if cell not in macros:
            continue
        m = macros[cell]
        facts = cell_facts(cell)
        cl = CellLayout(gds_of.get(cell) or common.gds_path(cell), cell)
        e = [f"{cell}: " + x for x in _check_macro(m, facts, cl)]
        errs += e
    return errs


def _xor_msg(what, lef_r, lay_r):
    d = lef_r ^ lay_r
    return f"{what}: LEF and layout differ over {d.area() / 1e6:.6f} um^2 at {d.bbox()} nm"


def _check_macro(m, facts, cl):
    errs = []
    w, h = cl.outline.width(), cl.outline.height()
    exp = {"CLASS": CLASS_OF_KIND[facts["kind"]], "FOREIGN": cl.name,
           "SYMMETRY": "X Y", "SITE": SITE_NAME}
    for k, v in exp.items():
        if m.get(k) != v:
            errs.append(f"{k} is {m.get(k)!r}, expected {v!r}")
    try:
        ox, oy = (nm(v) for v in m.get("ORIGIN", "x x").split())
        if (ox, oy) != (0, 0):
            errs.append(f"ORIGIN {m['ORIGIN']} is not 0 0")
    except ValueError:
        errs.append(f"ORIGIN {m.get('ORIGIN')!r} unreadable")
    size = (m.get("SIZE") or "").split()
    if len(size) != 3 or size[1] != "BY":
        errs.append(f"SIZE {m.get('SIZE')!r} unreadable")
    elif (nm(size[0]), nm(size[2])) != (w, h):
        errs.append(f"SIZE {size[0]} BY {size[2]} differs from prBoundary "
                    f"{um(w)} x {um(h)}")
    if w % SITE_W or h != ROW_H:
        errs.append(f"prBoundary {um(w)} x {um(h)} is not whole sites of "
                    f"{um(SITE_W)} x {um(ROW_H)}")
    elif w != facts.get("sites", 0) * SITE_W:
        # cell.yaml's sites gives the Liberty area and the datasheet's: it must be the layout's
        errs.append(f"prBoundary width {um(w)} is {w // SITE_W} sites, cell.yaml says "
                    f"sites: {facts.get('sites')}")

    signal = facts.get("pins") or {}
    power = facts.get("power") or {}
    layout_pins = {}
    for layer in PIN_LAYERS:
        for name, r in cl.pins(layer, inner_nodes(facts)).items():
            layout_pins.setdefault(name, {})[layer] = r
    nwell = cl.region["nwell"].merged()
    pwell = db.Region(cl.outline) - nwell
    want = set(signal) | set(power)
    if set(m["pins"]) != want:
        errs.append(f"pins {sorted(m['pins'])} differ from cell.yaml's {sorted(want)}")
    for name, pin in sorted(m["pins"].items()):
        props = pin["props"]
        if name in signal:
            d = DIRECTION.get(signal[name].get("direction"))
            use = signal_use(signal[name])
            if props.get("DIRECTION") != d or props.get("USE") != use:
                errs.append(f"pin {name}: DIRECTION {props.get('DIRECTION')} USE "
                            f"{props.get('USE')}, expected {d} {use}")
        elif name in power:
            kind = power[name]
            use = "POWER" if kind in ("primary_power", "nwell") else "GROUND"
            if props.get("USE") != use:
                errs.append(f"pin {name}: USE {props.get('USE')}, expected {use}")
        for layer, rl in pin["ports"].items():
            lef_r = region_of(rl)
            if layer in ("nwell", "pwell"):
                lay_r = nwell if layer == "nwell" else pwell
                lab = "nwell.label" if layer == "nwell" else "pwell.label"
                if power.get(name) != layer:
                    errs.append(f"pin {name} on {layer}, cell.yaml says {power.get(name)}")
                if not (lef_r ^ lay_r).is_empty():
                    errs.append(_xor_msg(f"pin {name} on {layer}", lef_r, lay_r))
            elif layer in PIN_LAYERS:
                lab = layer + ".label"
                lay_r = layout_pins.get(name, {}).get(layer, db.Region())
                if not (lef_r ^ lay_r).is_empty():
                    errs.append(_xor_msg(f"pin {name} on {layer} vs the pin shapes labelled "
                                         f"{name}", lef_r, lay_r))
            else:
                errs.append(f"pin {name} on layer {layer}, not a pin layer")
                continue
            # the layout's labels under the LEF pin's rects must all name this pin
            under = {t for (t, x, y) in cl.labels[lab] if _point_in(lef_r, x, y)}
            if under != {name}:
                errs.append(f"pin {name} on {layer}: the layout's labels there are "
                            f"{sorted(under) or 'none'}")
        if name in signal:
            r = region_of(pin["ports"].get("li1", []))
            if not covered_crossings(r, w):
                errs.append(f"pin {name} covers no track crossing (x = 0.24 + 0.48k, "
                            f"y = 0.185 + 0.37k, k = 1..7) with a whole 0.17 x 0.17 mcon")
    for name, by_layer in layout_pins.items():
        for layer in by_layer:
            if layer not in m["pins"].get(name, {"ports": {}})["ports"]:
                errs.append(f"layout pin {name} on {layer} is missing from the LEF")
    obs = obstructions(cl)
    for layer in set(OBS_LAYERS) | set(m["obs"]):
        lef_r = region_of(m["obs"].get(layer, []))
        lay_r = obs.get(layer, db.Region())
        if not (lef_r ^ lay_r).is_empty():
            errs.append(_xor_msg(f"OBS on {layer}", lef_r, lay_r))
    return errs


def check_tlef(path):
    """Our SITE in the technology LEF, and the nwell/pwell MASTERSLICE layers."""
    common.need_file(path, "technology LEF")
    text = open(path).read()
    s = common.spec()["library"]["site"]
    errs = []
    m = re.search(rf"^SITE {SITE_NAME}\n(.*?)^END {SITE_NAME}", text, re.M | re.S)
    if not m:
        return [f"{path}: no SITE {SITE_NAME}"]
    body = " ".join(m.group(1).split())
    for want in (f"SYMMETRY {s['symmetry']} ;", f"CLASS {s['class']} ;"):
        if want not in body:
            errs.append(f"{path}: SITE {SITE_NAME} lacks '{want}'")
    sz = re.search(r"SIZE (\S+) BY (\S+) ;", body)
    if not sz or (nm(sz.group(1)), nm(sz.group(2))) != (round(s["width"] * 1000),
                                                         round(s["height"] * 1000)):
        errs.append(f"{path}: SITE {SITE_NAME} SIZE {sz and sz.groups()} differs from the "
                    f"spec {s['width']} x {s['height']}")
    others = [x for x in re.findall(r"^SITE (\S+)", text, re.M) if x != SITE_NAME]
    if others:
        errs.append(f"{path}: other SITEs {others}")
    for well, t in (("nwell", "NWELL"), ("pwell", "PWELL")):
        if not re.search(rf"^LAYER {well}\n\s*TYPE MASTERSLICE ;\n\s*PROPERTY LEF58_TYPE "
                         rf"\"TYPE {t} ;\" ;\nEND {well}", text, re.M):
            errs.append(f"{path}: no MASTERSLICE layer {well} with LEF58_TYPE {t}")
    return errs


def compare_files(committed, regenerated):
    """Exact comparison of a committed view with its regenerated copy; errors as a list."""
    common.need_file(regenerated, "regenerated view")
    if not os.path.exists(committed):
        return [f"{committed} is missing (make update-lib)"]
    a, b = open(committed).read(), open(regenerated).read()
    if a == b:
        return []
    diff = list(difflib.unified_diff(a.splitlines(), b.splitlines(), committed, regenerated,
                                     lineterm="", n=0))
    return [f"{committed} differs from {regenerated}:\n  " + "\n  ".join(diff[:12])]


def check_all(tlef=None, lef=None):
    tlef = tlef or os.path.join(common.BUILD, "lib", "ondivra.tlef")
    lef = lef or os.path.join(common.BUILD, "lib", "ondivra.lef")
    errs = compare_files(os.path.join(common.LIB_DIR, "ondivra.tlef"), tlef)
    errs += compare_files(os.path.join(common.LIB_DIR, "ondivra.lef"), lef)
    errs += check_tlef(tlef)
    errs += check_lef(lef)
    return errs


def write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def main(argv):
    usage = "usage: python3 -m ondivra.lef tlef OUT | lef OUT | check [TLEF LEF]"
    if not argv:
        common.fail(usage)
    if argv[0] == "tlef" and len(argv) == 2:
        write(argv[1], make_tlef())
    elif argv[0] == "lef" and len(argv) == 2:
        write(argv[1], make_lef())
    elif argv[0] == "check" and len(argv) in (1, 3):
        errs = check_all(*argv[1:])
        if errs:
            common.fail("LEF check failed:\n" + "\n".join(errs))
        print("ok: committed LEFs equal the regenerated ones; pins, labels, SIZE and tracks "
              "agree with the layout")
    else:
        common.fail(usage)


if __name__ == "__main__":
    common.cli(main)
