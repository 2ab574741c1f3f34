"""Well pins in the GDS: a user's own plain Magic extraction of a cell's GDS (no pin boxes
added, no clip, nothing of ours) gives every LEF pin of the cell as a port; a tap's wells
are its rails (VPB = VPWR, VNB = VGND).  The pins are drawn where the kit's hs cells draw
theirs.  Damaged copies (a well pin removed, a well label off its pin) must fail."""
import os
import re
import subprocess

import klayout.db as db
import pytest
import yaml

from ondivra import common, layout, lef

NWELL_PIN, PWELL_PIN = (64, 16), (122, 16)
NWELL_LABEL, PWELL_LABEL = (64, 5), (64, 59)
HS_INV = "sky130_fd_sc_hs__inv_1"


def plain_extract(gds, cell, d):
    """Magic as a user runs it on our GDS: (subckt ports, .ext ports, .ext equivs)."""
    os.makedirs(d, exist_ok=True)
    tcl = os.path.join(d, "plain.tcl")
    with open(tcl, "w") as f:
        f.write(f"gds read {{{os.path.abspath(gds)}}}\nload {cell}\nextract all\n"
                f"ext2spice lvs\next2spice -o {cell}.spice\nquit -noprompt\n")
    rc = common.magicrc()
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl], cwd=d,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL)
    spice, ext = os.path.join(d, f"{cell}.spice"), os.path.join(d, f"{cell}.ext")
    assert os.path.exists(spice) and os.path.exists(ext), p.stdout[-2000:]
    text = re.sub(r"\n\+", " ", open(spice).read())
    m = re.search(rf"^\.subckt {cell}( .*)?$", text, re.M)
    assert m, text
    sub = [t for t in (m.group(1) or "").split() if "=" not in t]
    ext_text = open(ext).read()
    ports = re.findall(r'^port "([^"]+)"', ext_text, re.M)
    equivs = re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M)
    return sub, ports, equivs


def facts(cell):
    return yaml.safe_load(open(os.path.join(common.cell_dir(cell), "cell.yaml")))


def lef_pins(cell):
    path = os.path.join(common.BUILD, "lib", "ondivra.lef")
    return set(lef.parse_lef(common.need_file(path, "regenerated LEF (make all)"))[cell]["pins"])


def port_faults(cell, gds, d):
    """What a plain extraction of `gds` does wrong against the cell's LEF pins (a list)."""
    sub, ports, equivs = plain_extract(gds, cell, d)
    want = lef_pins(cell)
    bad = []
    if set(ports) != want:
        bad.append(f"ports {sorted(ports)}, LEF pins {sorted(want)}")
    f = facts(cell)
    rail_of = {w: r for w, k in f["power"].items() for r, kr in f["power"].items()
               if (k, kr) in (("nwell", "primary_power"), ("pwell", "primary_ground"))}
    joined = {frozenset(e) for e in equivs}
    if f["kind"] == "tap":      # its wells are its rails, and nothing else is joined
        want_joined = {frozenset((w, r)) for w, r in rail_of.items()}
        if joined != want_joined:
            bad.append(f"tap joins {sorted(map(sorted, joined))}, expected each well with its "
                       f"rail {sorted(map(sorted, want_joined))}")
        named = set(sub) | {a for e in equivs for a in e if set(e) & set(sub)}
    else:
        if joined:
            bad.append(f"pins joined in the layout: {sorted(map(sorted, joined))}")
        named = set(sub)
    if named != want:
        bad.append(f"subckt ports {sorted(sub)} (with joins {equivs}), LEF pins {sorted(want)}")
    return bad


@pytest.mark.parametrize("cell", common.CELLS)
def test_plain_extraction_gives_every_lef_pin(tmp_path, cell):
    assert port_faults(cell, common.gds_path(cell), str(tmp_path)) == []


def test_inv_ports_are_the_six(tmp_path):
    sub, ports, _ = plain_extract(common.gds_path("ondivra__inv_1"), "ondivra__inv_1", str(tmp_path))
    assert sorted(sub) == sorted(ports) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def _damaged(cell, tmp_path, edit):
    ly = db.Layout()
    ly.read(common.gds_path(cell))
    edit(ly, ly.cell(cell))
    out = str(tmp_path / f"{cell}.gds")
    ly.write(out)
    return out


def _move_label(ly, c, ld, name, to):
    li = ly.layer(*ld)
    for s in list(c.shapes(li).each(db.Shapes.STexts)):
        if s.text.string == name:
            s.text = db.Text(name, db.Trans(*to))


@pytest.mark.parametrize("cell", ["ondivra__inv_1", "ondivra__fill_1", "ondivra__tap_1"])
@pytest.mark.parametrize("what", ["no_vnb_pin", "no_vpb_pin", "vpb_label_off_its_pin"])
def test_damaged_well_pins_caught(tmp_path, cell, what):
    def edit(ly, c):
        if what == "no_vnb_pin":
            c.shapes(ly.layer(*PWELL_PIN)).clear()
        elif what == "no_vpb_pin":
            c.shapes(ly.layer(*NWELL_PIN)).clear()
        else:       # on the nwell still, but off the pin shape
            b = db.Region(c.shapes(ly.layer(*NWELL_PIN))).bbox()
            _move_label(ly, c, NWELL_LABEL, "VPB", (b.center().x, layout.NWELL_Y0 + 100))
    bad = port_faults(cell, _damaged(cell, tmp_path, edit), str(tmp_path / "x"))
    assert bad, what


def _pin_boxes(ly, c, ld):
    return [(b.left, b.bottom, b.right, b.top)
            for b in (p.bbox() for p in db.Region(c.shapes(ly.layer(*ld))).merged().each())]


def _labels(ly, c, ld):
    return [(s.text.string, s.text.x, s.text.y) for s in c.shapes(ly.layer(*ld)).each(db.Shapes.STexts)]


@pytest.mark.parametrize("cell", [c for c in common.CELLS if c != common.TAP_CELL])
def test_well_pins_where_the_kit_draws_them(cell):
    """As sky130_fd_sc_hs__inv_1 (read from the platform's GDS): VPB 64/16 over
    0..W x 3.085..3.33, VNB 122/16 over 0..W x 0..0.245, each label at its centre."""
    kit = db.Layout()
    kit.read(os.path.join(common.flow_home(), "platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds"))
    k = kit.cell(HS_INV)
    kw = 1440
    ly = db.Layout()
    ly.read(common.gds_path(cell))
    c = ly.cell(cell)
    w = c.bbox_per_layer(ly.layer(235, 4)).width()
    for ld, lab, name in ((NWELL_PIN, NWELL_LABEL, "VPB"), (PWELL_PIN, PWELL_LABEL, "VNB")):
        kb = _pin_boxes(kit, k, ld)
        assert len(kb) == 1 and kb[0][0] == 0 and kb[0][2] == kw
        assert _pin_boxes(ly, c, ld) == [(0, kb[0][1], w, kb[0][3])]
        (kn, kx, ky), = [t for t in _labels(kit, k, lab) if t[0] == name]
        assert [t for t in _labels(ly, c, lab) if t[0] == name] == [(name, w // 2, ky)]
        assert kx == kw // 2


def test_tap_well_pins_on_its_ties():
    ly = db.Layout()
    ly.read(common.gds_path(common.TAP_CELL))
    c = ly.cell(common.TAP_CELL)
    taps = db.Region(c.shapes(ly.layer(65, 44)))
    nwell = db.Region(c.shapes(ly.layer(64, 20)))
    for ld, in_nwell in ((NWELL_PIN, True), (PWELL_PIN, False)):
        pin = db.Region(c.shapes(ly.layer(*ld)))
        assert not pin.is_empty() and (pin - taps).is_empty()
        assert (pin - nwell).is_empty() is in_nwell
