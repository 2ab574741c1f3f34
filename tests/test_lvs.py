"""LVS gate: the clean cells pass (build artefacts of `make .../lvs/lvs.ok`), and damaged
copies of their layouts, each made here with klayout.db, fail.  Also: a broken schematic and
a missing GDS give a clear error naming the file."""
import importlib.util
import json
import os
import re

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


# ------------------------------------------------------------------ (iii) width off by a grid
def test_nfet_width_one_grid_off(tmp_path):
    def narrow(ly, top):
        remove_boxes(ly, top, "diff", lambda b: b == NDIFF)
        top.shapes(layer(ly, "diff")).insert(db.Box(NDIFF.left, NDIFF.bottom, NDIFF.right,
                                                    NDIFF.top - 5))
    r = run_fail(INV, damaged(INV, tmp_path, narrow), tmp_path)
    assert "Property errors were found" in " ".join(r["failure_lines"])
    lay = open(os.path.join(tmp_path, "lvs", "extract", f"{INV}.lvs.spice")).read()
    assert re.search(r"nfet_01v8 .*w=0\.735", lay)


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
