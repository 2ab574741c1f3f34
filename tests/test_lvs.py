"""LVS gate: the clean cells pass (build artefacts of `make .../lvs/lvs.ok`), and damaged
copies of their layouts, each made here with klayout.db, fail (among them W and L of an nfet
and a pfet of inv_1 and of tff_1, one grid up and down).  netgen's W/L tolerance t is the one
our setup sets, read back from netgen; a setup whose property command fails or does nothing
stops the run.  Copies of the schematic netlists: any two ports swapped in the `.subckt` line
(devices unchanged) fail, in every cell; one device's W or L at 1 +- 1.1 t fails and at
1 +- 0.9 t passes, nfet and pfet, with t as netgen read it back (tests/test_lvs_dividers.py:
every device of the dividers).  Also: a broken schematic and a missing GDS give a clear error
naming the file."""
import importlib.util
import itertools
import json
import os
import pathlib
import re
import shutil

import klayout.db as db
import pytest

from ondivra import common, lvs, netlist

INV, TAP, FILL = "ondivra__inv_1", "ondivra__tap_1", "ondivra__fill_1"
TFF, DIV23 = "ondivra__tff_1", "ondivra__div23_1"
L = {"diff": (65, 20), "licon1": (66, 44), "li1": (67, 20), "li1.pin": (67, 16),
     "li1.label": (67, 5), "nwell.label": (64, 5)}


def _inv_layout():
    """The inv_1 layout source as a module: the damaged copies take its numbers."""
    path = os.path.join(common.cell_dir(INV), "layout.py")
    spec = importlib.util.spec_from_file_location("inv_layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


INVL = _inv_layout()
NDIFF = db.Box(INVL.DIFF_X[0], INVL.NDIFF_Y[0], INVL.DIFF_X[1], INVL.NDIFF_Y[1])  # nfet W
_MID = (INVL.NDIFF_Y[1] + INVL.PDIFF_Y[0]) // 2
Y_GAP = db.Box(INVL.DRN_X[0] - 10, _MID - 50, 960 - 85, _MID + 50)   # across the Y strip only
Y_X = (INVL.DRN_X[0] + INVL.DRN_X[1]) // 2
Y_LOW, Y_HIGH = sum(INVL.NDIFF_Y) // 2, sum(INVL.PDIFF_Y) // 2


def gate_contact(ly, top):
    """The licon on poly outside the diffusion: the only contact of the gate (node A)."""
    licon = db.Region(top.shapes(layer(ly, "licon1")))
    poly = db.Region(top.shapes(ly.layer(66, 20)))
    diff = db.Region(top.shapes(layer(ly, "diff")))
    hits = (licon.interacting(poly) - licon.interacting(diff))
    assert hits.count() == 1, "expected exactly one poly contact in inv_1"
    return hits.bbox()


def built(cell):
    p = common.gds_path(cell)
    assert os.path.exists(p), f"{p} missing: run make first"
    return p


def damaged(cell, tmp_path, edit):
    ly = db.Layout()
    ly.read(built(cell))
    top = ly.cell(cell)
    edit(ly, top)
    out = str(tmp_path / f"{cell}.gds")
    ly.write(out)
    return out


def layer(ly, name):
    return ly.layer(*L[name])


def remove_boxes(ly, top, name, pred):
    sh = top.shapes(layer(ly, name))
    gone = [s for s in sh.each() if not s.is_text() and pred(s.bbox())]
    assert gone, f"nothing to remove on {name}"
    for s in gone:
        sh.erase(s)
    return len(gone)


def cut(ly, top, name, box):
    sh = top.shapes(layer(ly, name))
    reg = db.Region(sh) - db.Region(box)
    texts = [s.text.dup() for s in sh.each(db.Shapes.STexts)]
    sh.clear()
    sh.insert(reg)
    for t in texts:
        sh.insert(t)


def set_labels(ly, top, name, text, points):
    sh = top.shapes(layer(ly, name))
    for s in [s for s in sh.each(db.Shapes.STexts) if s.text.string == text]:
        sh.erase(s)
    for x, y in points:
        sh.insert(db.Text(text, db.Trans(x, y)))


def run_fail(cell, gds, tmp_path, **opts):
    with pytest.raises(common.SetupError, match=f"LVS of {cell} failed"):
        lvs.lvs_cell(cell, gds=gds, rundir=str(tmp_path / "lvs"), **opts)
    assert not os.path.exists(tmp_path / "lvs" / "lvs.ok")
    return json.load(open(tmp_path / "lvs" / "lvs.json"))


def run_pass(cell, gds, tmp_path, **opts):
    r = lvs.lvs_cell(cell, gds=gds, rundir=str(tmp_path / "lvs_ok"), **opts)
    assert r["ok"] and os.path.exists(tmp_path / "lvs_ok" / "lvs.ok")
    return r


# ------------------------------------------------------------------ clean cells (make)
@pytest.mark.parametrize("cell,devices,nets,mode", [pytest.param(*p, id=p[0]) for p in [
    (INV, 2, 6, "direct"),      # nfet + pfet; A Y VPWR VGND VPB VNB
    (TAP, 2, 4, "direct"),      # the two well ties (0-ohm resistors on both sides)
    (FILL, 5, 8, "probe"),      # no device: the cell + one probe resistor per pin
    # 9 transistors, netgen joins the two parallel stage-3 pfets: 8; nets CLK Q VPWR VGND VPB
    # VNB S1 S2 S3 (the schematic netlist against itself gives the same counts)
    (TFF, 8, 9, "direct"),
    # 17 transistors, the stage-3 pfet pairs of FF1 and FF2 joined: 15; nets CLK MC Q VPWR
    # VGND VPB VNB A1 A2 Q1B B1 B2 Q2B
    (DIV23, 15, 13, "direct"),
]])
def test_clean_cells_pass(cell, devices, nets, mode):
    d = os.path.join(common.BUILD, cell, "lvs")
    assert os.path.exists(os.path.join(d, "lvs.ok")), "run make build/<cell>/lvs/lvs.ok first"
    r = json.load(open(os.path.join(d, "lvs.json")))
    assert r["ok"] and r["reasons"] == []
    assert r["final"] == "Circuits match uniquely."
    assert r["devices"] == [devices, devices] and r["nets"] == [nets, nets]
    assert r["mode"] == mode
    assert r["pins"] == r["layout_pins"] == sorted(netlist.cell_pins(cell)[0])
    # the order too: cell.yaml's (signal pins, then power), on both sides as netgen read them
    assert r["port_order"] == r["layout_port_order"] == r["reference_port_order"] \
        == netlist.cell_pins(cell)[0]
    assert r["port_order_source"] == os.path.join(common.cell_dir(cell), "cell.yaml")
    # the run's W/L tolerance as netgen read it back: 1e-4 on w and l of every transistor class
    fets = {m for m in device_models(cell) if "fet" in m}
    assert r["tolerances_read_back"] == {f"circuit{c} {m} {k}": "0.0001"
                                         for c in (1, 2) for m in fets for k in ("w", "l")}
    rep = open(r["report"]).read()
    assert "Property errors" not in rep and "Mismatch" not in rep
    assert rep.count("Subcircuit pins:") == rep.count("Cell pin lists are equivalent.") > 0


def test_clean_copy_passes_here(tmp_path):
    """The unchanged GDS passes through the same path the damaged copies take."""
    r = run_pass(INV, damaged(INV, tmp_path, lambda ly, top: None), tmp_path)
    assert r["devices"] == [2, 2]


# ------------------------------------------------------------------ (i) only contact removed
def test_only_contact_of_gate_removed(tmp_path):
    gds = damaged(INV, tmp_path, lambda ly, top: remove_boxes(
        ly, top, "licon1", lambda b, g=gate_contact(ly, top): b == g))
    r = run_fail(INV, gds, tmp_path)
    assert r["final"] != "Circuits match uniquely." or r["failure_lines"]


def test_tap_ntap_contacts_removed(tmp_path):
    """Every licon of the n+ tap gone: VPB no longer reaches VPWR, one tie is missing."""
    gds = damaged(TAP, tmp_path, lambda ly, top: remove_boxes(
        ly, top, "licon1", lambda b: b.bottom > 3330 // 2))
    r = run_fail(TAP, gds, tmp_path)
    assert r["devices"] is None or r["devices"][0] != r["devices"][1] or r["final"] != \
        "Circuits match uniquely."


# ------------------------------------------------------------------ (ii) output split
def split_y(ly, top):
    cut(ly, top, "li1", Y_GAP)
    cut(ly, top, "li1.pin", Y_GAP)
    set_labels(ly, top, "li1.label", "Y", [(Y_X, Y_LOW), (Y_X, Y_HIGH)])


def test_output_split_between_drains(tmp_path):
    r = run_fail(INV, damaged(INV, tmp_path, split_y), tmp_path)
    assert any("Y" in p and p != "Y" for p in r["layout_pins"]) or r["reasons"]


def test_output_split_hidden_without_extract_unique(tmp_path):
    """Proof that `extract unique` is what catches (ii): without it Magic joins the two Y
    labels across the cut and the damaged copy would pass."""
    run_pass(INV, damaged(INV, tmp_path, split_y), tmp_path, unique=False)


# ------------------------------------------------------------------ (iii) W or L off by a grid
def test_nfet_width_one_grid_off(tmp_path):
    def narrow(ly, top):
        remove_boxes(ly, top, "diff", lambda b: b == NDIFF)
        top.shapes(layer(ly, "diff")).insert(db.Box(NDIFF.left, NDIFF.bottom, NDIFF.right,
                                                    NDIFF.top - 5))
    r = run_fail(INV, damaged(INV, tmp_path, narrow), tmp_path)
    assert "Property errors were found" in " ".join(r["failure_lines"])
    lay = open(os.path.join(tmp_path, "lvs", "extract", f"{INV}.lvs.spice")).read()
    assert re.search(r"nfet_01v8 .*w=0\.735", lay)


# The device each damage changes, by its drawn (W, L) in nm: inv_1's two, and two of tff_1's
# (the stage-3 CLK nfet W 0.61, the stage-1 pfet L 0.25; each size is unique in its cell).
DEVICES = {(INV, "nfet"): (740, 150), (INV, "pfet"): (1120, 150),
           (TFF, "nfet"): (610, 150), (TFF, "pfet"): (760, 250)}
IMPLANT = {"nfet": (93, 44), "pfet": (94, 20)}      # nsdm, psdm
POLY = (66, 20)
REACH = 50       # an edit runs this far past the gate along its edge (onto source/drain or
                 # past the diffusion), so the gate stays a rectangle with full S/D edges


def gate_box(ly, top, cell, fet):
    """The one gate (poly over diff, in the fet's implant) of the drawn size DEVICES names;
    poly runs vertically, so W is the gate's height and L its width."""
    w, l = DEVICES[(cell, fet)]
    diff = db.Region(top.begin_shapes_rec(layer(ly, "diff")))
    poly = db.Region(top.begin_shapes_rec(ly.layer(*POLY)))
    imp = db.Region(top.begin_shapes_rec(ly.layer(*IMPLANT[fet])))
    gates = [p.bbox() for p in (poly & diff & imp).each()
             if p.is_box() and (p.bbox().height(), p.bbox().width()) == (w, l)]
    assert len(gates) == 1, f"{cell} {fet}: {len(gates)} gates of W {w} L {l}"
    return gates[0]


def replace_region(ly, top, lay, fn):
    """Flatten layer `lay` of the top cell into a Region, apply fn, write it back."""
    li = ly.layer(*lay)
    it = top.begin_shapes_rec(li)
    reg = db.Region()
    # copied shape by shape now: a Region made on the iterator reads the layer lazily, after
    # it is cleared below
    while not it.at_end():
        if it.shape().is_box() or it.shape().is_polygon() or it.shape().is_path():
            reg.insert(it.shape().polygon.transformed(it.trans()))
        it.next()
    for c in ly.each_cell():
        c.shapes(li).clear()
    top.shapes(li).insert(fn(reg))


def resize_gate(cell, fet, prop, d):
    """An edit of the layout copy: the device's W (its diffusion, along the gate's top edge)
    or L (its poly, along the gate's right edge) changed by d nm, nothing else."""
    def edit(ly, top):
        g = gate_box(ly, top, cell, fet)
        if prop == "W":
            strip = (db.Box(g.left - REACH, g.top, g.right + REACH, g.top + d) if d > 0 else
                     db.Box(g.left - REACH, g.top + d, g.right + REACH, g.top))
            lay = L["diff"]
        else:
            strip = (db.Box(g.right, g.bottom - REACH, g.right + d, g.top + REACH) if d > 0
                     else db.Box(g.right + d, g.bottom - REACH, g.right, g.top + REACH))
            lay = POLY
        replace_region(ly, top, lay, lambda r: (r + db.Region(strip)) if d > 0
                       else (r - db.Region(strip)))
    return edit


@pytest.mark.parametrize("d", [5, -5])
@pytest.mark.parametrize("prop", ["W", "L"])
@pytest.mark.parametrize("cell,fet", sorted(DEVICES), ids=lambda x: str(x))
def test_device_size_one_grid_off(tmp_path, cell, fet, prop, d):
    """W or L of an nfet and a pfet of inv_1 and of tff_1, one grid (5 nm) up or down in the
    layout copy: Magic extracts the new size and netgen (1e-4) reports a property error."""
    w, l = DEVICES[(cell, fet)]
    r = run_fail(cell, damaged(cell, tmp_path, resize_gate(cell, fet, prop, d)), tmp_path)
    assert "Property errors were found" in " ".join(r["failure_lines"]), r["reasons"]
    # the property alone: the circuits still match in topology
    assert r["final"] == "Circuits match uniquely." and r["devices"][0] == r["devices"][1]
    lay = open(os.path.join(tmp_path, "lvs", "extract", f"{cell}.lvs.spice")).read()
    want = (f"w={(w + d) / 1000:g} l={l / 1000:g}" if prop == "W"
            else f"w={w / 1000:g} l={(l + d) / 1000:g}")
    assert re.search(rf"{fet}_01v8 .*{re.escape(want)}$", lay, re.M), lay


def test_device_size_edit_is_sound(tmp_path):
    """The edit itself: d = 0 changes nothing, and the copy passes (so each failure above is
    the one grid)."""
    def edit(ly, top):
        for fet in ("nfet", "pfet"):
            for prop in ("W", "L"):
                resize_gate(TFF, fet, prop, 0)(ly, top)
    run_pass(TFF, damaged(TFF, tmp_path, edit), tmp_path)


# ------------------------------------------------------------------ the tolerance is set
def inv_netlists():
    lay = os.path.join(common.BUILD, INV, "lvs", "extract", f"{INV}.lvs.spice")
    sch = os.path.join(common.BUILD, INV, "netlist", f"{INV}.spice")
    return common.need_file(lay, "extracted netlist"), common.need_file(sch, "netlist")


def test_tolerance_is_read_back(tmp_path):
    lay, sch = inv_netlists()
    r = lvs.lvs(lay, sch, INV, str(tmp_path))
    assert r["ok"]
    assert r["tolerances_read_back"] == {
        f"circuit{c} sky130_fd_pr__{f}_01v8 {k}": "0.0001"
        for c in (1, 2) for f in ("nfet", "pfet") for k in ("w", "l")}


def test_failing_property_command_is_an_error(tmp_path, monkeypatch):
    """A setup whose property command fails (a copy of our setup with a tolerance netgen
    cannot read): netgen only warns and goes on with its 1 %; ondivra.lvs stops, naming the
    setup file."""
    real = lvs._setup_file

    def bogus(rundir):
        path = real(rundir)
        text = open(path).read()
        bad = re.sub(r"tolerance \{w \S+\} \{l \S+\}", "tolerance {w bogus} {l bogus}", text)
        assert bad != text
        with open(path, "w") as f:
            f.write(bad)
        return path
    monkeypatch.setattr(lvs, "_setup_file", bogus)
    lay, sch = inv_netlists()
    setup = str(tmp_path / "ondivra_setup.tcl")
    with pytest.raises(common.SetupError, match=re.escape(setup) + r".*did not set the W/L "
                       r"property tolerance.*errors reading the setup file"):
        lvs.lvs(lay, sch, INV, str(tmp_path))


def test_property_command_doing_nothing_is_an_error(tmp_path, monkeypatch):
    """A setup whose property command runs without error but sets nothing (a property name
    netgen does not have): the read-back still shows 1 %, and the run stops."""
    real = lvs._setup_file

    def silent(rundir):
        path = real(rundir)
        text = open(path).read()
        assert "tolerance {w " in text
        with open(path, "w") as f:
            f.write(text.replace("tolerance {w ", "tolerance {q "))
        return path
    monkeypatch.setattr(lvs, "_setup_file", silent)
    lay, sch = inv_netlists()
    with pytest.raises(common.SetupError, match=r"ondivra_setup\.tcl.*w tolerance 0\.01, not "
                       r"0\.0001"):
        lvs.lvs(lay, sch, INV, str(tmp_path))


def test_check_setup_reads_each_class():
    """A class of the netlists that netgen never reported is an error too."""
    out = "\n".join(f"ONDIVRA_TOLERANCE circuit{c} sky130_fd_pr__nfet_01v8 {k} 0.0001"
                    for c in (1, 2) for k in ("w", "l"))
    assert lvs.check_setup(out, "s.tcl", "n.log", {1: {"sky130_fd_pr__nfet_01v8"},
                                                    2: {"sky130_fd_pr__nfet_01v8"}})
    with pytest.raises(common.SetupError, match=r"s\.tcl.*circuit2 sky130_fd_pr__pfet_01v8: "
                       r"no w tolerance"):
        lvs.check_setup(out, "s.tcl", "n.log", {1: {"sky130_fd_pr__nfet_01v8"},
                                                2: {"sky130_fd_pr__pfet_01v8"}})


# ------------------------------------------------------------------ copies of the schematic
def schematic(cell):
    return common.need_file(os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice"),
                            f"schematic netlist of {cell}")


def extracted(cell):
    """The build's Magic LVS netlist of the cell (ports in Magic's order)."""
    return common.need_file(os.path.join(common.BUILD, cell, "lvs", "extract", f"{cell}.lvs.spice"),
                            f"extracted LVS netlist of {cell}")


def swap_ports(cell, a, b, out):
    """A copy of the cell's schematic netlist with ports a and b swapped in its `.subckt`
    line, devices unchanged; returns (path, the order before, the order written)."""
    text = open(schematic(cell)).read()
    ports = netlist.parse_subckt(schematic(cell), cell)[0]
    line = f".subckt {cell} {' '.join(ports)}\n"
    assert text.count(line) == 1, f"one .subckt line of {cell} expected"
    new = [b if p == a else a if p == b else p for p in ports]
    out.write_text(text.replace(line, f".subckt {cell} {' '.join(new)}\n"))
    return str(out), ports, new


def devices(cell):
    """{instance: (class, nodes, {W, L})} of the transistors of the cell's schematic netlist."""
    out = {}
    for ln in netlist.parse_subckt(schematic(cell), cell)[1]:
        tok = ln.split()
        cls = [t for t in tok if t.startswith("sky130_fd_pr__")]
        if tok and cls:
            i = tok.index(cls[0])
            props = dict(t.split("=", 1) for t in tok[i + 1:] if "=" in t)
            out[tok[0]] = (cls[0], tok[1:i], {k: float(props[k]) for k in ("W", "L")})
    return out


def resize_device(cell, device, prop, factor, out):
    """A copy of the cell's schematic netlist with `prop` (W or L) of the one instance
    `device` times `factor`, written with 12 significant digits, the rest unchanged; returns
    (path, value before, value written)."""
    lines = open(schematic(cell)).read().split("\n")
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [device]]
    assert len(hits) == 1, f"{cell}: {len(hits)} lines of {device}"
    ln = lines[hits[0]]
    m = list(re.finditer(rf"(?<=\s){prop}=(\S+)", ln))
    assert len(m) == 1, f"{cell} {device}: {prop}= not once in {ln!r}"
    old = float(m[0].group(1))
    new = f"{old * factor:.12g}"
    lines[hits[0]] = ln[:m[0].start(1)] + new + ln[m[0].end(1):]
    out.write_text("\n".join(lines))
    return str(out), old, float(new)


def read_back_tolerance(cell, rundir):
    """{(class, 'W' | 'L'): t}: the W/L tolerance of each transistor class as netgen read our
    setup back (ondivra/lvs.py check_setup) in the cell's clean LVS, the same in both
    circuits.  Never set here."""
    r = lvs.lvs(extracted(cell), schematic(cell), cell, rundir)
    assert r["ok"], r["reasons"]
    got = {}
    for key, v in r["tolerances_read_back"].items():
        _, cls, k = key.split()
        got.setdefault((cls, k.upper()), set()).add(float(v))
    assert got and all(len(v) == 1 for v in got.values()), got
    return {k: v.pop() for k, v in got.items()}


@pytest.fixture(scope="module")
def tolerance(tmp_path_factory):
    """tolerance(cell) -> read_back_tolerance of the cell (one clean netgen run per cell)."""
    cache = {}

    def get(cell):
        if cell not in cache:
            cache[cell] = read_back_tolerance(cell, str(tmp_path_factory.mktemp("tolerance")))
        return cache[cell]
    return get


def size_case(cell, device, prop, k, t, rundir, scale=1.0):
    """LVS of the build's layout netlist against a copy of the schematic in which `device`'s
    `prop` is times 1 + scale k t (checked on the number written); returns lvs()'s dict."""
    os.makedirs(rundir, exist_ok=True)
    path, old, new = resize_device(cell, device, prop, 1 + scale * k * t,
                                   pathlib.Path(rundir) / f"{cell}.spice")
    assert abs((new / old - 1) - scale * k * t) <= 1e-3 * t, (old, new)
    return lvs.lvs(extracted(cell), path, cell, os.path.join(rundir, "lvs"))


def size_verdict_ok(r, k):
    """Past the tolerance (|k| > 1): LVS alone fails on the property, nothing else; inside
    (|k| < 1): LVS passes."""
    if abs(k) < 1:
        return r["ok"]
    return (not r["ok"] and "Property errors were found" in r["failure_lines"]
            and not any(x.startswith(("port order", "pins differ")) for x in r["reasons"]))


# ------------------------------------------------------------------ port order
PORT_PAIRS = [(c, a, b) for c in common.CELLS
              for a, b in itertools.combinations(netlist.cell_pins(c)[0], 2)]


@pytest.mark.parametrize("cell,a,b", [pytest.param(*p, id="-".join(p)) for p in PORT_PAIRS])
def test_ports_swapped_in_schematic_fail(tmp_path, cell, a, b):
    """Any two ports of any cell swapped in the `.subckt` line of a copy of its schematic
    netlist, devices unchanged: a positional instance would connect them crosswise.  netgen
    matches a top cell's pins by name and still says 'Circuits match uniquely.'; lvs() fails
    on the order alone, naming both orders."""
    copy, ports, new = swap_ports(cell, a, b, tmp_path / f"{cell}.spice")
    r = lvs.lvs(extracted(cell), copy, cell, str(tmp_path / "lvs"))
    assert not r["ok"]
    assert r["final"] == "Circuits match uniquely." and not r["failure_lines"]
    assert len(r["reasons"]) == 1, r["reasons"]
    why = r["reasons"][0]
    assert why.startswith(f"port order differs: the schematic netlist {copy} has "
                          f"`.subckt {cell} {' '.join(new)}`"), why
    assert f"cell.yaml gives {' '.join(ports)} " in why
    assert r["port_order"] == new and r["layout_port_order"] == ports == netlist.cell_pins(cell)[0]


@pytest.mark.parametrize("cell", common.CELLS)
def test_ports_in_cell_yaml_order_pass(tmp_path, cell):
    """The same copy with nothing swapped (a port swapped with itself) passes: the layout
    netlist, whose ports Magic writes in another order, is read in cell.yaml's order."""
    first = netlist.cell_pins(cell)[0][0]
    copy, ports, new = swap_ports(cell, first, first, tmp_path / f"{cell}.spice")
    assert new == ports == netlist.cell_pins(cell)[0]
    r = lvs.lvs(extracted(cell), copy, cell, str(tmp_path / "lvs"))
    assert r["ok"], r["reasons"]
    assert r["port_order"] == r["layout_port_order"] == ports
    assert r["layout_port_order_extracted"] != ports          # Magic's own order
    assert sorted(r["layout_port_order_extracted"]) == sorted(ports)


def test_cell_yaml_order_is_the_reference(tmp_path, monkeypatch):
    """A copy of inv_1's cell.yaml with its pins listed Y, A: the build's netlists (A Y ...)
    fail, the reason naming the copy's order; the layout side is read in the copy's order."""
    cells = tmp_path / "cells"
    shutil.copytree(common.cell_dir(INV), cells / INV)
    facts = cells / INV / "cell.yaml"
    text = facts.read_text()
    a_pin, y_pin = "  A: {direction: input}\n", '  Y: {direction: output, function: "!A"}\n'
    assert text.count(a_pin + y_pin) == 1
    facts.write_text(text.replace(a_pin + y_pin, y_pin + a_pin))
    monkeypatch.setattr(common, "CELLS_DIR", str(cells))
    want = ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]
    assert netlist.cell_pins(INV)[0] == want
    r = lvs.lvs(extracted(INV), schematic(INV), INV, str(tmp_path / "lvs"))
    assert not r["ok"] and r["layout_port_order"] == want
    assert r["reasons"] == [f"port order differs: the schematic netlist {schematic(INV)} has "
                            f"`.subckt {INV} A Y VPWR VGND VPB VNB`, {facts} gives "
                            f"{' '.join(want)} (a positional instance connects by this order)"]


def test_port_order_of_another_top(tmp_path):
    """A top that is no cell of the library (a routed block): its schematic netlist's own
    order is the reference, the file named."""
    sch = tmp_path / "top.spice"
    sch.write_text(".subckt demo_top out0 in0 VPWR VGND\n.ends\n")
    assert lvs.port_order("demo_top", str(sch)) == (["out0", "in0", "VPWR", "VGND"], str(sch))


# ------------------------------------------------------------------ W and L at the tolerance
SIZE_STEPS = [1.1, -1.1, 0.9, -0.9]       # factor 1 + k t: past the tolerance, and inside it


@pytest.mark.parametrize("k", SIZE_STEPS, ids=lambda k: f"{k:+}t")
@pytest.mark.parametrize("prop", ["W", "L"])
@pytest.mark.parametrize("fet", ["nfet", "pfet"])
def test_inv_size_at_tolerance(tmp_path, tolerance, fet, prop, k):
    """One device of inv_1 (its nfet or pfet) in a copy of the schematic netlist, W or L times
    1 + k t, t the tolerance netgen read back for that class and property: 1 +- 1.1 t fails
    on the property alone (netgen: 'Circuits match uniquely.' then 'Property errors were
    found.'), 1 +- 0.9 t passes."""
    cls = f"sky130_fd_pr__{fet}_01v8"
    device = [d for d, (c, _, _) in devices(INV).items() if c == cls]
    assert len(device) == 1
    t = tolerance(INV)[(cls, prop)]
    r = size_case(INV, device[0], prop, k, t, str(tmp_path))
    assert size_verdict_ok(r, k), (k, t, r["reasons"])
    if abs(k) > 1:
        assert r["final"] == "Circuits match uniquely." and len(r["reasons"]) == 1
        rep = open(r["report"]).read()
        assert re.search(rf"^\s*{prop.lower()} circuit1: .*circuit2: ", rep, re.M), rep


# ------------------------------------------------------------------ (iv) cut bridged by a pin
def bridged_y(ly, top):
    cut(ly, top, "li1", Y_GAP)          # drawn li1 cut; the 67/16 pin shape stays whole


def test_li_cut_bridged_only_by_pin_shape(tmp_path):
    run_fail(INV, damaged(INV, tmp_path, bridged_y), tmp_path)


def test_pin_bridge_hidden_without_clipping(tmp_path):
    """Proof that the clip is what catches (iv): Magic reads 67/16 as li1."""
    run_pass(INV, damaged(INV, tmp_path, bridged_y), tmp_path, clip_pins=False)


# ------------------------------------------------------------------ fill: pins and nets
def test_fill_rails_shorted(tmp_path):
    gds = damaged(FILL, tmp_path, lambda ly, top: top.shapes(layer(ly, "li1")).insert(
        db.Box(155, 0, 325, 3330)))
    run_fail(FILL, gds, tmp_path)
    lay = open(os.path.join(tmp_path, "lvs", "extract", f"{FILL}.lvs.spice")).read()
    assert re.search(r"^R\S* (VGND VPWR|VPWR VGND) 0", lay, re.M)   # the short, made visible


def test_fill_vpb_label_off_the_nwell(tmp_path):
    gds = damaged(FILL, tmp_path, lambda ly, top: set_labels(
        ly, top, "nwell.label", "VPB", [(240, 800)]))
    r = run_fail(FILL, gds, tmp_path)
    assert "VPB" not in r["layout_pins"]


# ------------------------------------------------------------------ bad inputs
def test_missing_gds_named(tmp_path):
    missing = str(tmp_path / "nothere.gds")
    with pytest.raises(common.SetupError, match=re.escape(missing)):
        lvs.lvs_cell(INV, gds=missing, rundir=str(tmp_path / "lvs"))


def test_wrong_top_named(tmp_path):
    gds = damaged(INV, tmp_path, lambda ly, top: top.__setattr__("name", "other"))
    with pytest.raises(common.SetupError, match=f"top cell '{INV}' not found in"):
        lvs.lvs_cell(INV, gds=gds, rundir=str(tmp_path / "lvs"))


def test_broken_schematic_named(tmp_path):
    src = os.path.join(common.cell_dir(INV), f"{INV}.sch")
    sch = tmp_path / f"{INV}.sch"
    text = open(src).read()
    assert "sky130_fd_pr/nfet_01v8.sym" in text
    sch.write_text(text.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nosuch_fet.sym"))
    with pytest.raises(common.SetupError, match=re.escape(str(sch)) + r".*IS MISSING"):
        netlist.xschem_netlist(str(sch), INV, str(tmp_path / "net"))


def test_shorted_schematic_named(tmp_path):
    """Two pins wired together: xschem's 'Net shorted' error is not let through."""
    src = os.path.join(common.cell_dir(INV), f"{INV}.sch")
    sch = tmp_path / f"{INV}.sch"
    sch.write_text(open(src).read() + "N 80 -100 80 100 {lab=VPB}\n")
    with pytest.raises(common.SetupError, match=re.escape(str(sch)) + r".*shorted"):
        netlist.xschem_netlist(str(sch), INV, str(tmp_path / "net"))


def test_missing_schematic_named(tmp_path):
    missing = str(tmp_path / "none.sch")
    with pytest.raises(common.SetupError, match=re.escape(missing)):
        netlist.xschem_netlist(missing, INV, str(tmp_path / "net"))


def test_schematic_netlists_carry_subckt_and_header():
    for cell in common.CELLS:
        p = os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice")
        text = open(p).read()
        assert text.startswith(f"* Generated by `python3 -m ondivra.netlist {cell}`")
        ports, body = netlist.parse_subckt(p, cell)
        assert sorted(ports) == sorted(netlist.cell_pins(cell)[0])
    _, body = netlist.parse_subckt(os.path.join(common.BUILD, INV, "netlist", f"{INV}.spice"), INV)
    assert any("sky130_fd_pr__nfet_01v8" in b and "W=0.74" in b and "L=0.15" in b for b in body)
    assert any("sky130_fd_pr__pfet_01v8" in b and "W=1.12" in b and "L=0.15" in b for b in body)


def test_netgen_parse_reads_past_the_first_verdict():
    """netgen prints 'Circuits match uniquely.' before 'Property errors were found.'."""
    text = ("Final result: \nCircuits match uniquely.\nProperty errors were found.\n"
            "Circuit 1 contains 2 devices, Circuit 2 contains 2 devices.\n"
            "Circuit 1 contains 6 nets,    Circuit 2 contains 6 nets.\n")
    r = lvs.parse_netgen(text)
    assert r["final"] == "Circuits match uniquely."
    assert "Property errors were found" in r["failure_lines"]


def device_models(cell):
    _, body = netlist.parse_subckt(os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice"), cell)
    return {t for ln in body for t in ln.split() if t.startswith("sky130_fd_pr__")}


def named_devices(node):
    """Every kit device name in a cell.yaml `devices` entry (per_node included)."""
    if isinstance(node, dict):
        return set().union(*(named_devices(v) for v in node.values())) if node else set()
    return {node} if isinstance(node, str) else set()


def devices_agree(cell, facts):
    """cell.yaml's `devices` (per node too) are the kit devices its schematic uses (none for a
    cell without)."""
    return named_devices(facts.get("devices") or {}) == device_models(cell)


def test_lvs_counts_of_the_new_cells_from_their_schematics(tmp_path):
    """The counts above are netgen's for each schematic netlist against a copy of itself."""
    import shutil
    for cell, devices, nets in ((TFF, 8, 9), (DIV23, 15, 13)):
        sch = os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice")
        copy = str(tmp_path / f"{cell}.copy.spice")
        shutil.copy(common.need_file(sch, f"schematic netlist of {cell}"), copy)
        r = lvs.lvs(copy, sch, cell, str(tmp_path / cell))
        assert r["ok"] and r["devices"] == [devices] * 2 and r["nets"] == [nets] * 2, r


@pytest.mark.parametrize("cell", [INV, TAP, FILL, TFF, DIV23])
def test_cell_yaml_names_the_devices(cell):
    _, facts = netlist.cell_pins(cell)
    assert devices_agree(cell, facts)


def test_cell_yaml_with_another_device_fails():
    _, facts = netlist.cell_pins(INV)
    bad = dict(facts, devices=dict(facts["devices"], nfet="sky130_fd_pr__nfet_01v8_lvt"))
    assert not devices_agree(INV, bad)


def test_cell_yaml_with_another_device_on_one_node_fails():
    _, facts = netlist.cell_pins(DIV23)
    per = dict(facts["devices"]["per_node"])
    per["B1"] = dict(per["B1"], switch="sky130_fd_pr__pfet_01v8_lvt")
    bad = dict(facts, devices=dict(facts["devices"], per_node=per))
    assert not devices_agree(DIV23, bad)
