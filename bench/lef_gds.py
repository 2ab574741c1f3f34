"""The cell LEF against the cells' GDS, independent of the LEF writer (ondivra/lef.py).

    python3 -m bench.lef_gds [LEF ...]     default: lib/ondivra.lef and build/lib/ondivra.lef;
                                           prints each pin's antenna areas (LEF and GDS) and
                                           every error; exit 1 on any error

It shares no code with ondivra/lef.py: its own LEF reader (below), the kit's layer names and
GDS numbers read from the kit's KLayout layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/
tech/sky130A.lyp, `<layer>.<purpose> - <layer>/<datatype>`), the GDS read with klayout.db and
the nets traced with klayout.db's LayoutToNetlist (MOS devices extracted, so a gate's area is
its device's W x L).  From `ondivra` it takes only `common` (paths, the kit, clear errors).

For every MACRO of the LEF and the cell's GDS (build/<cell>/layout/<cell>.gds), in nm:

  * SIZE W BY H is the prBoundary (235/4) rectangle's extent, and ORIGIN puts its lower-left
    corner at 0 0;
  * pins on a routing layer (li1, met1 .. met5): every RECT of PIN N lies on the GDS pin
    shapes (<layer>.pin, e.g. li1 67/16, met1 68/16) of that layer that carry the label N
    (<layer>.label or a text on <layer>.pin); and every labelled GDS pin shape is covered by
    the RECTs of the LEF pin of its name on its layer (a pin shape with no label, or with two
    names, is an error);
  * well pins (nwell, pwell): the LEF port is the well (docs/conventions.md: VPB the cell's
    nwell rectangle, VNB its area below the nwell edge) and the GDS pin is a smaller pin
    shape on it (nwell.pin 64/16 with a nwell.label 64/5; pwell.pin 122/16 with a pwell.label
    64/59), so every RECT of PIN N on nwell lies inside the drawn nwell (64/20) that holds
    the nwell pin shape labelled N, on pwell inside the outline less the nwell, in the piece
    that holds the pwell pin shape labelled N; and the RECTs cover that pin shape;
  * obstructions: every drawn shape of li1, mcon, met1, via, met2 .. met5 (the layers a router
    sees) lies on a LEF pin RECT or an OBS RECT of the same layer, and no OBS RECT overlaps a
    pin RECT of its layer;
  * antenna areas of each signal pin: the pin's net is traced from its label on the pin shape
    through li1 - licon1 - poly / source-drain diffusion and li1 - mcon - met1 (- via - met2
    ...); ANTENNAGATEAREA is the sum of W x L of the MOS devices whose gate is on the net,
    ANTENNADIFFAREA the area of the source/drain diffusion (diff less gate, in nsdm or psdm)
    on the net.  A value in the LEF must lie within TOL (5 %) of the GDS's; a net with gate
    area on an input (or inout) pin must have ANTENNAGATEAREA, a net with diffusion area on
    any pin must have ANTENNADIFFAREA.
"""
import argparse
import os
import re
import sys

import klayout.db as db

from ondivra import common

TOL = 0.05                                  # antenna areas: |LEF - GDS| <= TOL * GDS
ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
OBS_CHECKED = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4",
               "met5")
WELLS = ("nwell", "pwell")
# (lower, cut, upper) in stack order: li1 - mcon - met1 - via - met2 ...
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"), ("met4", "via4", "met5")]


# ------------------------------------------------------------------------ the kit's layers
def kit_lyp():
    return common.pdk_path("libs.tech", "klayout", "tech", "sky130A.lyp")


def kit_layers(lyp=None):
    """{"li1.pin": (67, 16), ...} from the kit's KLayout layer properties."""
    text = open(lyp or kit_lyp()).read()
    out = {}
    for name, purpose, lay, dt in re.findall(
            r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", text):
        out.setdefault(f"{name}.{purpose}", (int(lay), int(dt)))
    need = [f"{x}.drawing" for x in ("diff", "poly", "licon1", "nsdm", "psdm", "nwell")
            + ROUTING + CUTS] + [f"{x}.pin" for x in ROUTING + WELLS] + \
        [f"{x}.label" for x in ROUTING + WELLS] + ["prBoundary.boundary"]
    missing = [n for n in need if n not in out]
    if missing:
        common.fail(f"{lyp or kit_lyp()}: no layer named {missing}")
    return out


# ------------------------------------------------------------------------ a small LEF reader
def _tokens(text):
    """LEF tokens with their line numbers; comments dropped, quoted strings kept whole."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        for m in re.finditer(r'"[^"]*"|;|[^\s;]+', line):
            t = m.group(0)
            if t.startswith("#"):
                break
            out.append((t, n))
    return out


def nm(text):
    return int(round(float(text) * 1000))


def read_lef(path):
    """read_lef_text of a LEF file."""
    common.need_file(path, "LEF")
    return read_lef_text(open(path).read(), path)


def read_lef_text(text, path="LEF"):
    """{macro: {"SIZE": (w, h), "ORIGIN": (x, y), "props": {...}, "pins": {name: {"props":
    {key: [value, ...]}, "ports": [(layer, (x0, y0, x1, y1)), ...]}}, "obs": [(layer, rect)]}}
    with every length in nm.  Any statement inside a PORT or OBS other than LAYER and RECT
    (a POLYGON, a VIA, ...) is an error, so nothing the router would read is left unchecked.
    `path` names the text in errors."""
    toks = _tokens(text)
    i = 0

    def err(msg, line):
        common.fail(f"{path}:{line}: {msg}")

    def statement():
        """The tokens up to the next ';' (the ';' consumed)."""
        nonlocal i
        start = i
        while i < len(toks) and toks[i][0] != ";":
            i += 1
        if i == len(toks):
            err("statement without ';'", toks[start][1])
        words = [t for t, _ in toks[start:i]]
        i += 1
        return words, toks[start][1]

    def geometry(into):
        """LAYER / RECT statements up to END; appends (layer, rect) to `into`."""
        nonlocal i
        layer = None
        while True:
            if i >= len(toks):
                err("LEF ends inside PORT or OBS", toks[-1][1])
            if toks[i][0] == "END":
                i += 1
                return
            words, line = statement()
            if words[0] == "LAYER" and len(words) == 2:
                layer = words[1]
            elif words[0] == "RECT" and len(words) == 5:
                if layer is None:
                    err("RECT before any LAYER", line)
                try:
                    x0, y0, x1, y1 = (nm(v) for v in words[1:])
                except ValueError:
                    err(f"cannot read {' '.join(words)}", line)
                if x0 >= x1 or y0 >= y1:
                    err(f"RECT {' '.join(words[1:])} is not lower-left then upper-right", line)
                into.append((layer, (x0, y0, x1, y1)))
            else:
                err(f"this reader takes only LAYER and RECT in a PORT or OBS, not "
                    f"'{' '.join(words)}'", line)

    macros = {}
    while i < len(toks):
        t, line = toks[i]
        if t == "MACRO":
            name = toks[i + 1][0]
            i += 2
            if name in macros:
                err(f"MACRO {name} twice", line)
            m = {"name": name, "props": {}, "pins": {}, "obs": [], "line": line}
            macros[name] = m
            while True:
                if i >= len(toks):
                    err(f"MACRO {name} has no END", line)
                t, ln = toks[i]
                if t == "END":
                    if i + 1 >= len(toks) or toks[i + 1][0] != name:
                        err(f"END without the name {name}", ln)
                    i += 2
                    break
                if t == "PIN":
                    pname = toks[i + 1][0]
                    i += 2
                    if pname in m["pins"]:
                        err(f"MACRO {name}: PIN {pname} twice", ln)
                    pin = {"props": {}, "ports": []}
                    m["pins"][pname] = pin
                    while True:
                        if i >= len(toks):
                            err(f"PIN {pname} has no END", ln)
                        t2, ln2 = toks[i]
                        if t2 == "END":
                            if i + 1 >= len(toks) or toks[i + 1][0] != pname:
                                err(f"END without the name {pname}", ln2)
                            i += 2
                            break
                        if t2 == "PORT":
                            i += 1
                            geometry(pin["ports"])
                            continue
                        words, _ = statement()
                        pin["props"].setdefault(words[0], []).append(" ".join(words[1:]))
                    continue
                if t == "OBS":
                    i += 1
                    geometry(m["obs"])
                    continue
                words, ln = statement()
                m["props"][words[0]] = " ".join(words[1:])
            try:
                w, by, h = m["props"]["SIZE"].split()
                assert by == "BY"
                m["SIZE"] = (nm(w), nm(h))
                m["ORIGIN"] = tuple(nm(v) for v in m["props"].get("ORIGIN", "0 0").split())
                assert len(m["ORIGIN"]) == 2
            except (KeyError, ValueError, AssertionError):
                err(f"MACRO {name}: no readable SIZE w BY h / ORIGIN x y", line)
            continue
        if t == "END":                          # END LIBRARY
            i += 2
            continue
        statement()                             # VERSION, BUSBITCHARS, DIVIDERCHAR, ...
    return macros


def region(rects):
    r = db.Region()
    for (x0, y0, x1, y1) in rects:
        r.insert(db.Box(x0, y0, x1, y1))
    r.merge()
    return r


# ------------------------------------------------------------------------ the GDS
class Gds:
    """One cell of a GDS, flattened, in nm: Regions and labels by kit layer name."""

    def __init__(self, path, cell, layers):
        common.need_file(path, f"GDS of {cell}")
        ly = db.Layout()
        try:
            ly.read(path)
        except RuntimeError as e:
            common.fail(f"{path}: cannot read GDS ({e})")
        top = ly.cell(cell)
        if top is None:
            common.fail(f"{path}: no cell named {cell}")
        self.path, self.name, self.kit = path, cell, layers
        to_nm = db.ICplxTrans(ly.dbu / 0.001)
        self.r, self.texts = {}, {}
        for name, (lay, dt) in layers.items():
            li = ly.find_layer(lay, dt)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            self.r[name] = db.Region(it).transformed(to_nm)
            self.r[name].merge()
            self.texts[name] = [(t.string, t.x, t.y)
                                for t in db.Texts(top.begin_shapes_rec(li)).transformed(to_nm)]
        ob = self.get("prBoundary.boundary")
        if ob.count() != 1 or not ob[0].is_box():
            common.fail(f"{path}: {cell} needs one prBoundary (235/4) rectangle, has "
                        f"{ob.count()} shapes")
        self.outline = ob.bbox()

    def get(self, name):
        return self.r.get(name, db.Region())

    def labels(self, layer):
        """Texts naming pins of `layer`: on <layer>.label and on <layer>.pin."""
        return self.texts.get(f"{layer}.label", []) + self.texts.get(f"{layer}.pin", [])

    def pin_shapes(self, layer):
        """[(name or None, polygon)] for each merged pin shape of `layer`; a shape with two
        different names is an error."""
        out = []
        for poly in self.get(f"{layer}.pin").each():
            names = {t for (t, x, y) in self.labels(layer) if poly.inside(db.Point(x, y))}
            if len(names) > 1:
                common.fail(f"{self.path}: {self.name} pin shape {poly.bbox()} on {layer} "
                            f"carries the labels {sorted(names)}")
            out.append((names.pop() if names else None, poly))
        return out


def _where(r):
    return f"{r.area() / 1e6:.6f} um^2 at {r.bbox()} nm"


# ------------------------------------------------------------------------ nets and antenna
def antenna(gds, pins):
    """{pin: (gate area, diff area)} in um^2 for the signal pins `pins` ({name: layer}), each
    traced from its label on its pin shape (KLayout LayoutToNetlist, MOS devices extracted)."""
    k = gds.kit
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(gds.name)
    names = ["nwell.drawing", "diff.drawing", "poly.drawing", "licon1.drawing", "nsdm.drawing",
             "psdm.drawing"] + [f"{x}.drawing" for x in ROUTING + CUTS]
    idx = {}
    for n in names:
        idx[n] = ly.layer(*k[n])
        top.shapes(idx[n]).insert(gds.get(n))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_polygon_layer(i, n.split(".")[0]) for n, i in idx.items()}
    diff, poly = lay["diff.drawing"], lay["poly.drawing"]
    pdiff, ndiff = diff & lay["psdm.drawing"], diff & lay["nsdm.drawing"]
    pgate, ngate = pdiff & poly, ndiff & poly
    psd, nsd = pdiff - pgate, ndiff - ngate
    for n, r in (("pdiff", pdiff), ("ndiff", ndiff), ("pgate", pgate), ("ngate", ngate),
                 ("psd", psd), ("nsd", nsd)):
        l2n.register(r, n)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": psd, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": nsd, "G": ngate, "P": poly})
    licon = lay["licon1.drawing"]
    for r in (poly, psd, nsd, licon):
        l2n.connect(r)
    for r in (poly, psd, nsd):
        l2n.connect(licon, r)
    l2n.connect(lay["li1.drawing"])
    l2n.connect(licon, lay["li1.drawing"])
    for lo, cut, hi in STACK:
        for x in (lo, cut, hi):
            l2n.connect(lay[f"{x}.drawing"])
        l2n.connect(lay[f"{cut}.drawing"], lay[f"{lo}.drawing"])
        l2n.connect(lay[f"{cut}.drawing"], lay[f"{hi}.drawing"])
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    gate_of = {}
    for d in circuit.each_device():
        g = d.net_for_terminal(d.device_class().terminal_id("G"))
        if g is not None:
            gate_of[g.cluster_id] = gate_of.get(g.cluster_id, 0.0) + \
                d.parameter("W") * d.parameter("L")
    out = {}
    for pin, layer in pins.items():
        pts = [(x, y) for (t, x, y) in gds.labels(layer) if t == pin]
        net = None
        for x, y in pts:
            net = l2n.probe_net(lay[f"{layer}.drawing"], db.Point(x, y))
            if net is not None:
                break
        if net is None:
            common.fail(f"{gds.path}: {gds.name} pin {pin}: no drawn {layer} under its label")
        sd = l2n.shapes_of_net(net, psd, True) + l2n.shapes_of_net(net, nsd, True)
        sd.merge()
        out[pin] = (gate_of.get(net.cluster_id, 0.0), sd.area() / 1e6)
    return out


# ------------------------------------------------------------------------ one macro
def check_macro(m, gds):
    """Every way MACRO `m` (read_lef) disagrees with `gds` (Gds); a list of str."""
    errs = []
    ox, oy = m["ORIGIN"]
    w, h = m["SIZE"]
    o = gds.outline
    if (o.left + ox, o.bottom + oy) != (0, 0):
        errs.append(f"ORIGIN {ox / 1000:.3f} {oy / 1000:.3f} does not put the prBoundary's "
                    f"lower-left ({o.left}, {o.bottom}) nm at 0 0")
    if (w, h) != (o.width(), o.height()):
        errs.append(f"SIZE {w / 1000:.3f} BY {h / 1000:.3f} differs from the prBoundary "
                    f"{o.width() / 1000:.3f} x {o.height() / 1000:.3f}")
    shift = db.Trans(-ox, -oy)                   # LEF coordinates -> GDS coordinates

    def lef_region(rects):
        return region(rects).transformed(shift)

    pin_rects = {}                               # (layer, name) -> rects
    for name, pin in m["pins"].items():
        for layer, rect in pin["ports"]:
            pin_rects.setdefault((layer, name), []).append(rect)
        if not pin["ports"]:
            errs.append(f"PIN {name} has no PORT geometry")

    # ---- pins on routing layers
    shapes = {layer: gds.pin_shapes(layer) for layer in ROUTING + WELLS}
    for layer in ROUTING:
        for name, poly in shapes[layer]:
            if name is None:
                errs.append(f"GDS pin shape {poly.bbox()} on {layer}.pin carries no label")
    for (layer, name), rects in sorted(pin_rects.items()):
        if layer in WELLS:
            continue
        if layer not in ROUTING:
            errs.append(f"PIN {name}: RECTs on {layer}, which has no pin purpose in the kit")
            continue
        mine = db.Region([p for n, p in shapes[layer] if n == name])
        for rect in rects:
            r = lef_region([rect])
            off = r - mine
            if not off.is_empty():
                on = sorted({n or "(unlabelled)" for n, p in shapes[layer]
                             if not (r & db.Region(p)).is_empty()})
                errs.append(f"PIN {name} RECT {' '.join(f'{v / 1000:.3f}' for v in rect)} on "
                            f"{layer} lies off the GDS {layer} pin shapes labelled {name} "
                            f"over {_where(off)}; it lies on pin shapes of {on or 'no net'}")
    for layer in ROUTING:
        for name, poly in shapes[layer]:
            if name is None:
                continue
            if name not in m["pins"]:
                errs.append(f"GDS pin {name} on {layer} ({poly.bbox()}) is no PIN of the LEF")
                continue
            left = db.Region(poly) - lef_region(pin_rects.get((layer, name), []))
            if not left.is_empty():
                errs.append(f"GDS pin shape of {name} on {layer} is not covered by the LEF's "
                            f"PIN {name} RECTs on {layer} over {_where(left)}")

    # ---- well pins
    outline = db.Region(gds.outline)
    nwell = gds.get("nwell.drawing")
    well_area = {"nwell": nwell, "pwell": outline - nwell}
    for well in WELLS:
        labelled = {}
        for name, poly in shapes[well]:
            if name is None:
                errs.append(f"GDS pin shape {poly.bbox()} on {well}.pin carries no label")
            else:
                labelled.setdefault(name, db.Region()).insert(poly)
        for name, pr in sorted(labelled.items()):
            if name not in m["pins"]:
                errs.append(f"GDS well pin {name} on {well} is no PIN of the LEF")
                continue
            rects = pin_rects.get((well, name), [])
            if not rects:
                errs.append(f"PIN {name} has no RECT on {well}, where the GDS has its pin")
                continue
            home = well_area[well].interacting(pr)
            lr = lef_region(rects)
            off = lr - home
            if not off.is_empty():
                errs.append(f"PIN {name} RECTs on {well} leave the {well} that holds its GDS "
                            f"pin shape over {_where(off)}")
            left = pr - lr
            if not left.is_empty():
                errs.append(f"GDS {well} pin shape of {name} is not covered by the LEF's PIN "
                            f"{name} RECTs on {well} over {_where(left)}")
        for (layer, name) in pin_rects:
            if layer == well and name not in labelled:
                errs.append(f"PIN {name} has RECTs on {well}, but no GDS {well} pin shape "
                            f"is labelled {name}")

    # ---- obstructions
    obs = {}
    for layer, rect in m["obs"]:
        obs.setdefault(layer, []).append(rect)
    for layer in OBS_CHECKED:
        drawn = gds.get(f"{layer}.drawing")
        pins_here = lef_region([r for (ly, _), rs in pin_rects.items() if ly == layer
                                for r in rs])
        ob = lef_region(obs.get(layer, []))
        bare = drawn - pins_here - ob
        if not bare.is_empty():
            errs.append(f"drawn {layer} is neither pin nor OBS over {_where(bare)}")
        for (ly, name), rs in sorted(pin_rects.items()):
            if ly == layer:
                over = lef_region(rs) & ob
                if not over.is_empty():
                    errs.append(f"OBS on {layer} overlaps PIN {name} over {_where(over)}")

    # ---- antenna areas
    signal = {}
    for name, pin in m["pins"].items():
        use = (pin["props"].get("USE") or ["SIGNAL"])[0]
        if use in ("POWER", "GROUND"):
            continue
        layers = [ly for ly in ROUTING if any(n == name for n, _ in shapes[ly])]
        if layers:
            signal[name] = layers[0]
    measured = antenna(gds, signal) if signal else {}
    for name, (gate, dif) in sorted(measured.items()):
        props = m["pins"][name]["props"]
        direction = (props.get("DIRECTION") or ["?"])[0]
        for key, val in (("ANTENNAGATEAREA", gate), ("ANTENNADIFFAREA", dif)):
            got = props.get(key)
            if got is None:
                need = val > 0 and (key == "ANTENNADIFFAREA" or direction != "OUTPUT")
                if need:
                    errs.append(f"PIN {name} ({direction}): no {key}; the GDS has "
                                f"{val:.6f} um^2")
                continue
            if len(got) != 1:
                errs.append(f"PIN {name}: {key} given {len(got)} times ({got})")
                continue
            try:
                lef_val = float(got[0].split()[0])
            except (ValueError, IndexError):
                errs.append(f"PIN {name}: {key} '{got[0]}' is no number")
                continue
            if abs(lef_val - val) > TOL * val:
                errs.append(f"PIN {name}: {key} {lef_val:.6f} differs from the GDS's "
                            f"{val:.6f} um^2 by more than {TOL:.0%}")
    return errs, measured


# ------------------------------------------------------------------------ the library
def cells():
    """The cells of the library: the folders under cells/."""
    return sorted(d for d in os.listdir(common.CELLS_DIR)
                  if os.path.isdir(os.path.join(common.CELLS_DIR, d)))


def gds_file(cell):
    return os.path.join(common.BUILD, cell, "layout", f"{cell}.gds")


def check_lef(lef, gds_of=None, layers=None):
    """(errors, {cell: {pin: (gate um^2, diff um^2)}}) of one LEF file against every cell's
    GDS (`gds_of` {cell: path} overrides build/<cell>/layout/<cell>.gds)."""
    gds_of = gds_of or {}
    layers = layers or kit_layers()
    macros = read_lef(lef)
    errs, measured = [], {}
    want = cells()
    for c in sorted(set(want) - set(macros)):
        errs.append(f"{lef}: no MACRO for the cell {c}")
    for c in sorted(set(macros) - set(want)):
        errs.append(f"{lef}: MACRO {c} is no cell of cells/")
    for c in want:
        if c not in macros:
            continue
        gds = Gds(gds_of.get(c) or gds_file(c), c, layers)
        e, meas = check_macro(macros[c], gds)
        errs += [f"{lef}: {c}: {x}" for x in e]
        measured[c] = meas
    return errs, measured


def default_lefs():
    return [os.path.join(common.LIB_DIR, "ondivra.lef"),
            os.path.join(common.BUILD, "lib", "ondivra.lef")]


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.lef_gds", description=__doc__.split(
        "\n")[0])
    ap.add_argument("lef", nargs="*", help="LEF files (default: lib/ and build/lib/ "
                    "ondivra.lef)")
    a = ap.parse_args(argv)
    all_errs = []
    for lef in a.lef or default_lefs():
        errs, measured = check_lef(lef)
        macros = read_lef(lef)
        print(f"{lef}: antenna areas, LEF / GDS (um^2)")
        for c, pins in measured.items():
            for p, (g, d) in sorted(pins.items()):
                props = macros[c]["pins"][p]["props"]
                lg = (props.get("ANTENNAGATEAREA") or ["-"])[0]
                ld = (props.get("ANTENNADIFFAREA") or ["-"])[0]
                print(f"  {c} {p}: gate {lg} / {g:.6f}   diff {ld} / {d:.6f}")
        all_errs += errs
    for e in all_errs:
        print("error:", e)
    if all_errs:
        return 1
    print("ok: every LEF pin lies on its GDS pin shapes, OBS covers the drawn metal, SIZE is "
          "the prBoundary, antenna areas within 5 %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except common.SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
