"""The cell LEF against the GDS, by bench/lef_gds.py (its own LEF reader, the kit's layer names,
KLayout LayoutToNetlist for the antenna areas): lib/ondivra.lef and build/lib/ondivra.lef pass,
and damaged copies of the committed LEF (and of a GDS) fail: a pin moved one grid (5 nm) in
each direction, a pin's RECT under another net's name, an obstruction removed or one grid
short, SIZE one grid off, antenna areas just past 5 % on each side.  Reads build/<cell>/layout/
<cell>.gds and build/<cell>/netlist/<cell>.spice (make all)."""
import os
import re

import klayout.db as db
import pytest

from bench import lef_gds
from ondivra import common

COMMITTED = os.path.join(common.LIB_DIR, "ondivra.lef")
BUILT = os.path.join(common.BUILD, "lib", "ondivra.lef")
INV, TAP, FILL = "ondivra__inv_1", "ondivra__tap_1", "ondivra__fill_1"
TFF, DIV23 = "ondivra__tff_1", "ondivra__div23_1"
CELLS = lef_gds.cells()


@pytest.fixture(scope="module")
def layers():
    return lef_gds.kit_layers()


@pytest.fixture(scope="module")
def gds(layers):
    return {c: lef_gds.Gds(lef_gds.gds_file(c), c, layers) for c in CELLS}


def committed():
    return open(common.need_file(COMMITTED, "committed LEF")).read()


def macro_span(text, cell):
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.M | re.S)
    assert m, f"no MACRO {cell}"
    return m


def edit_macro(text, cell, fn):
    m = macro_span(text, cell)
    new = fn(m.group(0))
    assert new != m.group(0), "the damage changed nothing"
    return text[:m.start()] + new + text[m.end():]


def pin_span(mt, pin):
    p = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", mt, re.M | re.S)
    assert p, f"no PIN {pin}"
    return p


def um(v):
    return f"{v / 1000:.3f}"


def move_rects(block, dx, dy):
    def mv(r):
        x0, y0, x1, y1 = (lef_gds.nm(v) for v in r.group(1).split())
        return f"RECT {um(x0 + dx)} {um(y0 + dy)} {um(x1 + dx)} {um(y1 + dy)} ;"
    return re.sub(r"RECT (\S+ \S+ \S+ \S+) ;", mv, block)


def shift_pin(text, cell, pin, dx, dy):
    def fn(mt):
        p = pin_span(mt, pin)
        return mt[:p.start()] + move_rects(p.group(0), dx, dy) + mt[p.end():]
    return edit_macro(text, cell, fn)


def errors_of(text, cell, gds):
    """bench.lef_gds's errors for one MACRO of a LEF text against its GDS."""
    macros = lef_gds.read_lef_text(text, "damaged.lef")
    return lef_gds.check_macro(macros[cell], gds[cell])[0]


def write(tmp_path, text):
    p = tmp_path / "damaged.lef"
    p.write_text(text)
    return str(p)


PINS = [(c, p) for c in CELLS for p in lef_gds.read_lef(COMMITTED).get(c, {"pins": {}})["pins"]]
DIRECTIONS = [(5, 0), (-5, 0), (0, 5), (0, -5)]


# ------------------------------------------------------------------ the real library passes
@pytest.mark.parametrize("lef", [COMMITTED, BUILT], ids=["lib", "build"])
def test_library_lef_agrees_with_gds(lef):
    errs, measured = lef_gds.check_lef(common.need_file(lef, "LEF"))
    assert errs == []
    assert sorted(measured) == CELLS
    # every signal pin measured, a gate area on each input, a diffusion area on each output
    macros = lef_gds.read_lef(lef)
    for c in CELLS:
        sig = {p for p, pin in macros[c]["pins"].items()
               if pin["props"]["USE"][0] not in ("POWER", "GROUND")}
        assert set(measured[c]) == sig
        for p in sig:
            gate, dif = measured[c][p]
            d = macros[c]["pins"][p]["props"]["DIRECTION"][0]
            assert (gate > 0) if d == "INPUT" else (dif > 0), (c, p, measured[c][p])


def test_cli_passes_on_the_library(tmp_path):
    from conftest import run
    p = run(["python3", "-m", "bench.lef_gds"])
    assert p.returncode == 0, p.stdout
    assert "ondivra__inv_1 A: gate 0.279000 / 0.279000" in p.stdout


def test_cli_fails_on_a_damaged_copy(tmp_path):
    from conftest import run
    bad = write(tmp_path, shift_pin(committed(), INV, "A", 5, 0))
    p = run(["python3", "-m", "bench.lef_gds", bad])
    assert p.returncode == 1 and "PIN A RECT" in p.stdout, p.stdout


def schematic_gate_area(cell, pin):
    """Sum of W x L of the schematic's devices whose gate is `pin` (um^2)."""
    path = common.need_file(os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice"),
                            "schematic netlist")
    total = 0.0
    for ln in open(path):
        t = ln.split()
        if t and t[0].upper().startswith("XM") and t[2] == pin:
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            total += float(kv["W"]) * float(kv["L"]) * int(kv.get("m", 1))
    return total


@pytest.mark.parametrize("cell,pin", [(c, p) for c, p in PINS
                                      if p not in ("VPWR", "VGND", "VPB", "VNB")])
def test_gate_area_equals_the_schematic(gds, cell, pin):
    """The GDS computation measures what it claims: each signal pin's gate area is the W x L
    of the schematic's devices on that net (xschem netlist), to 1e-9 um^2."""
    measured = lef_gds.antenna(gds[cell], {pin: "li1"})[pin]
    assert measured[0] == pytest.approx(schematic_gate_area(cell, pin), abs=1e-9)


# ------------------------------------------------------------------ pins moved one grid
@pytest.mark.parametrize("cell,pin", PINS)
def test_pin_moved_one_grid_fails(tmp_path, cell, pin):
    """Every pin of every cell, moved 5 nm each way in a copy of the committed LEF (checked as
    a file, the whole library), fails, naming the pin."""
    for dx, dy in DIRECTIONS:
        bad = write(tmp_path, shift_pin(committed(), cell, pin, dx, dy))
        errs, _ = lef_gds.check_lef(bad)
        mine = [e for e in errs if f": {cell}: " in e and f"PIN {pin}" in e]
        assert mine, (dx, dy, errs)


@pytest.mark.parametrize("dx,dy", DIRECTIONS)
def test_pin_moved_in_the_gds_fails(tmp_path, layers, dx, dy):
    """The GDS is read, not assumed: inv_1's A pin shape (67/16) moved one grid in a copy of the
    GDS, the committed LEF fails against it."""
    ly = db.Layout()
    ly.read(lef_gds.gds_file(INV))
    top = ly.cell(INV)
    pin = ly.find_layer(*layers["li1.pin"])
    moved = 0
    for s in list(top.shapes(pin).each()):
        if s.bbox().contains(db.Point(250, 1660)):          # the A label
            s.transform(db.Trans(dx, dy))
            moved += 1
    assert moved == 1
    path = str(tmp_path / f"{INV}.gds")
    ly.write(path)
    errs, _ = lef_gds.check_lef(COMMITTED, {INV: path})
    assert any("PIN A RECT" in e for e in errs), errs
    assert any("GDS pin shape of A on li1 is not covered" in e for e in errs), errs


# ------------------------------------------------------------------ another net's name
def swap_names(mt, a, b):
    mt = re.sub(rf"^(  (?:PIN|END) ){a}$", r"\1@@", mt, flags=re.M)
    mt = re.sub(rf"^(  (?:PIN|END) ){b}$", rf"\g<1>{a}", mt, flags=re.M)
    return re.sub(r"^(  (?:PIN|END) )@@$", rf"\g<1>{b}", mt, flags=re.M)


@pytest.mark.parametrize("cell,a,b", [(INV, "A", "Y"), (INV, "VPWR", "VGND"),
                                      (INV, "VPB", "VNB"), (TFF, "CLK", "Q"),
                                      (DIV23, "CLK", "MC"), (TAP, "VPWR", "VGND")])
def test_pin_names_swapped_fail(gds, cell, a, b):
    errs = errors_of(edit_macro(committed(), cell, lambda mt: swap_names(mt, a, b)), cell, gds)
    assert any(f"PIN {a}" in e for e in errs) and any(f"PIN {b}" in e for e in errs), errs


@pytest.mark.parametrize("cell,src,dst", [(INV, "A", "Y"), (INV, "Y", "A"), (TFF, "Q", "CLK"),
                                          (DIV23, "MC", "CLK"), (INV, "VGND", "VPWR")])
def test_rect_under_another_pin_fails(gds, cell, src, dst):
    """The RECTs of pin `src` moved into the PORT of pin `dst`: they lie on the GDS pin shapes
    of `src` under the name `dst`."""
    def fn(mt):
        p = pin_span(mt, src)
        rects = re.findall(r"^ +RECT .*\n", p.group(0), re.M)
        block = p.group(0)
        for r in rects:
            block = block.replace(r, "", 1)
        mt = mt[:p.start()] + block + mt[p.end():]
        q = pin_span(mt, dst)
        qb = re.sub(r"(^ +RECT .*\n)", lambda m: m.group(1) + "".join(rects), q.group(0),
                    count=1, flags=re.M)
        return mt[:q.start()] + qb + mt[q.end():]
    errs = errors_of(edit_macro(committed(), cell, fn), cell, gds)
    assert any(f"PIN {dst} RECT" in e and f"lies on pin shapes of ['{src}']" in e
               for e in errs), errs
    assert any(f"PIN {src} has no PORT geometry" in e for e in errs), errs


def test_duplicate_pin_is_an_error(tmp_path):
    """A RECT given another net's name as a second PIN block of that name: the reader stops."""
    def fn(mt):
        p = pin_span(mt, "A")
        return mt[:p.end()] + p.group(0).replace("PIN A", "PIN Y").replace("END A", "END Y") \
            + mt[p.end():]
    with pytest.raises(common.SetupError, match="PIN Y twice"):
        lef_gds.read_lef(write(tmp_path, edit_macro(committed(), INV, fn)))


# ------------------------------------------------------------------ obstructions
def obs_rects(mt):
    """(start, end) of each RECT line of the OBS block, with its layer."""
    o = re.search(r"^  OBS\n(.*?)^  END\n", mt, re.M | re.S)
    out, layer = [], None
    for m in re.finditer(r"^ +(LAYER (\S+) ;|RECT .*)\n", o.group(1), re.M):
        if m.group(2):
            layer = m.group(2)
        else:
            out.append((layer, o.start(1) + m.start(), o.start(1) + m.end()))
    return out


@pytest.mark.parametrize("cell", [c for c in CELLS])
def test_every_obstruction_removed_fails(gds, cell):
    """Each OBS RECT of the cell, removed alone, leaves drawn metal (or mcon) bare."""
    mt = macro_span(committed(), cell).group(0)
    rects = obs_rects(mt)
    assert rects
    for layer, a, b in rects:
        bad = committed().replace(mt, mt[:a] + mt[b:])
        errs = errors_of(bad, cell, gds)
        assert any(f"drawn {layer} is neither pin nor OBS" in e for e in errs), \
            (layer, mt[a:b], errs)


@pytest.mark.parametrize("side", ["x0", "y0", "x1", "y1"])
@pytest.mark.parametrize("layer", ["li1", "mcon", "met1"])
def test_obstruction_one_grid_short_fails(gds, side, layer):
    """The first OBS RECT of each layer of tff_1, one grid short on one side."""
    mt = macro_span(committed(), TFF).group(0)
    layer_, a, b = next(r for r in obs_rects(mt) if r[0] == layer)
    x0, y0, x1, y1 = (lef_gds.nm(v) for v in mt[a:b].split()[1:5])
    d = {"x0": (5, 0, 0, 0), "y0": (0, 5, 0, 0), "x1": (0, 0, -5, 0), "y1": (0, 0, 0, -5)}[side]
    line = (f"      RECT {um(x0 + d[0])} {um(y0 + d[1])} {um(x1 + d[2])} {um(y1 + d[3])} ;\n")
    bad = committed().replace(mt, mt[:a] + line + mt[b:])
    errs = errors_of(bad, TFF, gds)
    assert any(f"drawn {layer} is neither pin nor OBS" in e for e in errs), errs


def test_obstruction_over_a_pin_fails(gds):
    def fn(mt):
        return mt.replace("  OBS\n    LAYER li1 ;\n",
                          "  OBS\n    LAYER li1 ;\n      RECT 0.085 1.560 0.415 1.760 ;\n")
    errs = errors_of(edit_macro(committed(), INV, fn), INV, gds)
    assert any("OBS on li1 overlaps PIN A" in e for e in errs), errs


# ------------------------------------------------------------------ SIZE and ORIGIN
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("dim,d", [("w", 5), ("w", -5), ("h", 5), ("h", -5)])
def test_size_one_grid_off_fails(gds, cell, dim, d):
    def fn(mt):
        m = re.search(r"SIZE (\S+) BY (\S+) ;", mt)
        w, h = lef_gds.nm(m.group(1)), lef_gds.nm(m.group(2))
        w, h = (w + d, h) if dim == "w" else (w, h + d)
        return mt[:m.start()] + f"SIZE {um(w)} BY {um(h)} ;" + mt[m.end():]
    errs = errors_of(edit_macro(committed(), cell, fn), cell, gds)
    assert any(e.startswith("SIZE") and "prBoundary" in e for e in errs), errs


@pytest.mark.parametrize("origin", ["0.005 0.000", "0.000 -0.005"])
def test_origin_off_fails(gds, origin):
    errs = errors_of(edit_macro(committed(), INV, lambda mt: mt.replace(
        "ORIGIN 0.000 0.000 ;", f"ORIGIN {origin} ;")), INV, gds)
    assert any(e.startswith("ORIGIN") for e in errs), errs


# ------------------------------------------------------------------ antenna areas
def set_antenna(text, cell, pin, key, fn):
    def edit(mt):
        p = pin_span(mt, pin)
        body = re.sub(rf"{key} (\S+) ;", lambda m: f"{key} {fn(float(m.group(1))):.6f} ;",
                      p.group(0))
        return mt[:p.start()] + body + mt[p.end():]
    return edit_macro(text, cell, edit)


ANTENNA = [(INV, "Y", "ANTENNADIFFAREA"), (INV, "A", "ANTENNAGATEAREA"),
           (TFF, "Q", "ANTENNADIFFAREA"), (TFF, "CLK", "ANTENNAGATEAREA"),
           (DIV23, "MC", "ANTENNAGATEAREA"), (DIV23, "Q", "ANTENNADIFFAREA")]


@pytest.mark.parametrize("cell,pin,key", ANTENNA)
@pytest.mark.parametrize("factor,ok", [(1.06, False), (0.94, False), (1.051, False),
                                       (0.949, False), (1.049, True), (0.951, True)])
def test_antenna_area_tolerance(gds, cell, pin, key, factor, ok):
    """5 %: just past it on each side fails, just inside passes (committed LEF values scaled)."""
    errs = errors_of(set_antenna(committed(), cell, pin, key, lambda v: v * factor), cell, gds)
    if ok:
        assert errs == []
    else:
        assert any(f"PIN {pin}: {key}" in e and "by more than 5%" in e for e in errs), errs


@pytest.mark.parametrize("factor", [0.0, 0.1, 0.5, 0.8, 0.9, 0.94, 0.9495, 1.0505, 1.06, 1.1,
                                    1.25, 1.5, 2.0, 10.0])
def test_inv_y_diff_area_off_anywhere_fails(gds, factor):
    errs = errors_of(set_antenna(committed(), INV, "Y", "ANTENNADIFFAREA",
                                 lambda v: v * factor), INV, gds)
    assert any("PIN Y: ANTENNADIFFAREA" in e for e in errs), errs


@pytest.mark.parametrize("cell,pin,key", ANTENNA)
def test_antenna_area_missing_fails(gds, cell, pin, key):
    def edit(mt):
        p = pin_span(mt, pin)
        body = re.sub(rf"^ +{key} \S+ ;\n", "", p.group(0), flags=re.M)
        return mt[:p.start()] + body + mt[p.end():]
    errs = errors_of(edit_macro(committed(), cell, edit), cell, gds)
    assert any(f"PIN {pin}" in e and f"no {key}" in e for e in errs), errs


def test_antenna_area_on_a_pin_without_any_fails(gds):
    """A gate area declared on inv_1's Y (whose net drives no gate) is not within 5 % of 0."""
    errs = errors_of(edit_macro(committed(), INV, lambda mt: mt.replace(
        "    ANTENNADIFFAREA", "    ANTENNAGATEAREA 0.010000 ;\n    ANTENNADIFFAREA")), INV, gds)
    assert any("PIN Y: ANTENNAGATEAREA 0.010000 differs" in e for e in errs), errs


# ------------------------------------------------------------------ the reader and the files
def test_polygon_in_a_port_is_an_error(tmp_path):
    bad = committed().replace("      LAYER li1 ;\n        RECT 0.085 1.560 0.415 1.760 ;",
                              "      LAYER li1 ;\n        POLYGON 0.085 1.560 0.415 1.560 "
                              "0.415 1.760 ;", 1)
    assert bad != committed()
    with pytest.raises(common.SetupError, match="only LAYER and RECT"):
        lef_gds.read_lef(write(tmp_path, bad))


def test_missing_macro_and_gds_named(tmp_path):
    text = committed()
    m = macro_span(text, FILL)
    errs, _ = lef_gds.check_lef(write(tmp_path, text[:m.start()] + text[m.end():]))
    assert any(f"no MACRO for the cell {FILL}" in e for e in errs), errs
    with pytest.raises(common.SetupError, match="none.gds"):
        lef_gds.check_lef(COMMITTED, {INV: str(tmp_path / "none.gds")})


def test_unlabelled_gds_pin_fails(tmp_path, layers):
    ly = db.Layout()
    ly.read(lef_gds.gds_file(INV))
    top = ly.cell(INV)
    lab = ly.find_layer(*layers["li1.label"])
    for s in list(top.shapes(lab).each()):
        if s.text_string == "Y":
            top.shapes(lab).erase(s)
    path = str(tmp_path / f"{INV}.gds")
    ly.write(path)
    errs, _ = lef_gds.check_lef(COMMITTED, {INV: path})
    assert any("carries no label" in e for e in errs), errs
