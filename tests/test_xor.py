"""XOR of our cells against every kit cell (diff 65/20, poly 66/20, met1 68/20; R0/MX/MY/R180).

Reads build/xor/xor.ok (make all).  Damaged cases read a kit cell at run time into tmp_path
under our name (nothing of the kit is committed) and must be caught: with extra shapes on
layers that are not compared (they may neither hide a copy nor move its alignment), oriented
and shifted; one edge of one compared layer one grid step off must not be equal."""
import os
import re
import subprocess

import klayout.db as db
import pytest

from ondivra import common, layout, xor

OK = os.path.join(common.BUILD, "xor", "xor.ok")
OURS = "ondivra__inv_1"
KIT_INV = {"hd": "sky130_fd_sc_hd__inv_1", "hs": "sky130_fd_sc_hs__inv_1"}
ORIENT_TRANS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
GRID = 5                                  # nm, the kit's manufacturing grid
# the li1 box (um) of the sky130hs inv_1 copy: where that cell has no li1
LI1_BOX_UM = (0.11, 0.285, 0.28, 0.635)


@pytest.fixture(scope="module")
def kits():
    return xor.kit_gds()


def kit_file(kits, lib):
    f = [k for k in kits if os.path.basename(k) == f"sky130_fd_sc_{lib}.gds"]
    assert f, kits
    return f[0]


def copy_kit_cell(kit_gds, kit_cell, dst, name=OURS, trans=db.Trans.R0, shift=(0, 0),
                  damage=None):
    """Read a kit cell at run time into `dst` under our name, flattened, oriented and
    shifted (nm), then damaged."""
    src = db.Layout()
    src.read(kit_gds)
    kc = src.cell(kit_cell)
    assert kc is not None, kit_cell
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(name)
    top.copy_tree(kc)
    top.flatten(True)
    top.transform(db.Trans(trans))
    top.transform(db.Trans(db.Vector(*shift)))
    if damage:
        damage(ly, top)
    ly.write(str(dst))
    return str(dst)


def add_box(layer, box_um):
    """Damage: one box (um) on `layer` (layer, datatype)."""
    def damage(ly, top):
        top.shapes(ly.layer(*layer)).insert(db.DBox(*box_um))
    return damage


def add_off_layer_shapes(ly, top):
    """Damage: shapes on many layers that are not compared, far beyond the compared layers
    on every side (any alignment on them would move), a label text on met1 itself, and a
    duplicate of a met1 shape (merged away)."""
    bb = top.bbox()
    far = [db.Box(bb.left - 2345, bb.bottom - 1890, bb.left - 1000, bb.bottom - 700),
           db.Box(bb.right + 700, bb.top + 1105, bb.right + 3000, bb.top + 2000)]
    for name in ("tap", "li1", "licon1", "mcon", "nwell", "nsdm", "psdm", "npc", "li1.pin",
                 "met1.pin", "prBoundary"):
        for b in far:
            top.shapes(ly.layer(*layout.L[name])).insert(b)
    for lay in ((236, 0), (69, 20)):                 # the kit's outline, met2
        top.shapes(ly.layer(*lay)).insert(far[0])
    m1 = top.shapes(ly.layer(*layout.L["met1"]))
    m1.insert(next(iter(m1.each())).polygon)
    m1.insert(db.Text("VPWR", db.Trans(db.Vector(bb.left - 5000, bb.bottom - 5000))))


def move_edge(layer, d):
    """Damage: the rightmost vertical edge of the first merged polygon of `layer` moved by
    d nm (outward when d > 0, inward when d < 0); nothing else changes."""
    def damage(ly, top):
        li = ly.find_layer(*layer)
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        poly = next(iter(reg.each()))
        vert = [e for e in poly.each_edge() if e.dx() == 0]
        x = max(e.p1.x for e in vert)
        e = next(e for e in vert if e.p1.x == x)
        lo, hi = sorted((e.p1.y, e.p2.y))
        sliver = db.Region(db.Box(min(x, x + d), lo, max(x, x + d), hi))
        new = (reg + sliver if d > 0 else reg - sliver).merged()
        assert (new ^ reg).area() == abs(d) * (hi - lo)        # the damage is real
        top.shapes(li).clear()
        top.shapes(li).insert(new)
    return damage


def move_one_shape(layer, dx):
    """Damage: move the first shape of `layer` by dx nm (same area, perimeter, bbox size)."""
    def damage(ly, top):
        li = ly.find_layer(*layer)
        s = next(iter(top.shapes(li).each()))
        s.transform(db.Trans(db.Vector(dx, 0)))
    return damage


def fake_build(tmp_path, gds_of_ours):
    """A build folder holding our built GDS, with `gds_of_ours` (if given) in place of
    ondivra__inv_1's."""
    build = tmp_path / "build"
    for cell in common.CELLS:
        d = build / cell / "layout"
        d.mkdir(parents=True)
        if cell == OURS and gds_of_ours:
            os.replace(gds_of_ours, d / f"{cell}.gds")
        else:
            os.symlink(common.gds_path(cell), d / f"{cell}.gds")
    return build


def test_compared_layers_are_diff_poly_met1():
    """check.xor compares diffusion, poly and first metal, the kit's drawing layers."""
    assert xor.LAYERS == {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}


def test_build_report_finds_no_equal_cell(kits):
    text = open(common.need_file(OK, "XOR report (make all)")).read()
    assert text.startswith("# Generated by `python3 -m ondivra.xor`")
    assert "# layers diff 65/20, poly 66/20, met1 68/20;" in text
    assert "EQUAL" not in text
    n = int(re.search(r"^kit cells: (\d+)$", text, re.M).group(1))
    assert n == len(xor.load_kits(kits)) and n > 0
    for cell in common.CELLS:
        assert re.search(rf"^{cell}: \d+ kit cell", text, re.M)
    assert re.search(r"^run time: [\d.]+ s", text, re.M)


def test_our_cells_equal_no_kit_cell(kits):
    matches, stats = xor.run({c: common.gds_path(c) for c in common.CELLS}, kits)
    assert matches == [] and stats["kit_cells"] > 0


def test_origin_is_the_least_corner_in_either_order():
    """The alignment point takes the least x and the least y over the compared layers,
    whichever layer holds them; a layer not compared never moves it."""
    a, b = db.Region(db.Box(-50, 10, 100, 200)), db.Region(db.Box(0, -30, 300, 90))
    far = db.Region(db.Box(-9000, -9000, -8000, -8000))
    for regs in ({"diff": a, "poly": b, "met1": db.Region()},
                 {"diff": b, "poly": db.Region(), "met1": a},
                 {"diff": db.Region(), "poly": a, "met1": b, "li1": far, "tap": far}):
        assert xor.origin(regs) == (-50, -30)
    assert xor.origin({n: db.Region() for n in xor.LAYERS}) is None


@pytest.mark.parametrize("lib", ["hd", "hs"])
@pytest.mark.parametrize("orient", list(ORIENT_TRANS))
def test_renamed_kit_cell_is_caught(tmp_path, kits, lib, orient):
    """A kit inverter under our name, in each orientation and with its origin moved."""
    kf = kit_file(kits, lib)
    gds = copy_kit_cell(kf, KIT_INV[lib], tmp_path / f"{OURS}.gds",
                        trans=ORIENT_TRANS[orient], shift=(1230, -505))
    matches, stats = xor.run({OURS: gds}, kits)
    hit = [m for m in matches if m[2] == KIT_INV[lib]]
    assert hit and orient in hit[0][3], matches
    assert stats["candidates"][OURS] >= 1


@pytest.mark.parametrize("lib,kit_cell,orient,shift", [
    ("hs", "sky130_fd_sc_hs__inv_1", "R0", (0, 0)),
    ("hs", "sky130_fd_sc_hs__clkbuf_4", "MY", (-1235, 4440)),
    ("hd", "sky130_fd_sc_hd__dfxtp_1", "MX", (905, -2005)),
    ("hd", "sky130_fd_sc_hd__inv_1", "R180", (5, 5)),
])
def test_copy_with_shapes_off_the_compared_layers_is_caught(tmp_path, kits, lib, kit_cell,
                                                             orient, shift):
    """A kit cell copied with extra shapes on tap, li1, contacts, wells, implants, pins,
    outlines and met2 around it (none compared), oriented and with its origin moved: still
    equal, with and without the prefilter."""
    gds = copy_kit_cell(kit_file(kits, lib), kit_cell, tmp_path / f"{OURS}.gds",
                        trans=ORIENT_TRANS[orient], shift=shift, damage=add_off_layer_shapes)
    for prefilter in (True, False):
        matches, _ = xor.run({OURS: gds}, kits, prefilter=prefilter)
        hit = [m for m in matches if m[2] == kit_cell]
        assert hit and orient in hit[0][3], (prefilter, matches)


@pytest.mark.parametrize("lib,extra", [
    ("hs", ("li1", LI1_BOX_UM)),          # an li1 box where the kit cell has no li1
    ("hs", ("tap", LI1_BOX_UM)),          # a tap box; the kit inverter has no tap
    ("hd", None),                         # the copy as the kit drew it
])
def test_renamed_kit_cell_fails_the_cli(tmp_path, kits, lib, extra):
    """The gate: `python3 -m ondivra.xor` on a build folder holding a kit inverter under our
    name, flattened, with one box on a layer that is not compared, reports it EQUAL in R0,
    exits 1 and writes no xor.ok."""
    damage = add_box(layout.L[extra[0]], extra[1]) if extra else None
    gds = copy_kit_cell(kit_file(kits, lib), KIT_INV[lib], tmp_path / f"{OURS}.gds",
                        damage=damage)
    matches, _ = xor.run({OURS: gds}, kits, prefilter=False)
    assert [m for m in matches if m[2] == KIT_INV[lib]], matches
    build = fake_build(tmp_path, gds)
    env = dict(os.environ, ONDIVRA_BUILD=str(build))
    p = subprocess.run(["python3", "-m", "ondivra.xor"], cwd=common.REPO, env=env,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 1, p.stdout + p.stderr
    m = re.search(rf"^EQUAL: {OURS} == {KIT_INV[lib]} \(sky130_fd_sc_{lib}\.gds\) in (.*)$",
                  p.stderr, re.M)
    assert m and "R0" in m.group(1).split(), p.stderr
    assert "Traceback" not in p.stderr
    assert not (build / "xor" / "xor.ok").exists()
    assert "EQUAL" in (build / "xor" / "xor.log").read_text()


def test_our_build_passes_the_cli(tmp_path):
    """Just inside the gate: our built cells, through the same CLI, exit 0 with xor.ok."""
    build = fake_build(tmp_path, None)
    env = dict(os.environ, ONDIVRA_BUILD=str(build))
    p = subprocess.run(["python3", "-m", "ondivra.xor"], cwd=common.REPO, env=env,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "EQUAL" not in (build / "xor" / "xor.ok").read_text()


@pytest.mark.parametrize("lib", ["hd", "hs"])
def test_one_grid_step_on_one_layer_is_not_equal(tmp_path, kits, lib):
    """Just past the limit: the kit inverter with one edge of one compared layer (diff,
    poly or met1, the others untouched) moved one grid step out or in is not equal, with
    or without the prefilter; just inside, the unchanged copy is."""
    ours = {"ondivra__same": None}
    for name in ("diff", "poly", "met1"):
        for d in (GRID, -GRID):
            ours[f"ondivra__{name}_{'out' if d > 0 else 'in'}"] = move_edge(layout.L[name], d)
    gds = {n: copy_kit_cell(kit_file(kits, lib), KIT_INV[lib], tmp_path / f"{n}.gds",
                            name=n, damage=dmg) for n, dmg in ours.items()}
    for prefilter in (True, False):
        matches, _ = xor.run(gds, kits, prefilter=prefilter)
        equal = {m[0] for m in matches if m[2] == KIT_INV[lib]}
        assert equal == {"ondivra__same"}, (prefilter, matches)


@pytest.mark.parametrize("lib", ["hd", "hs"])
def test_one_grid_off_is_not_equal(tmp_path, kits, lib):
    """Just past the limit on the other side: the kit inverter with its gate poly moved one
    grid passes the prefilter (same key) and the XOR tells it apart."""
    gds = copy_kit_cell(kit_file(kits, lib), KIT_INV[lib], tmp_path / f"{OURS}.gds",
                        damage=move_one_shape(layout.L["poly"], GRID))
    matches, stats = xor.run({OURS: gds}, kits)
    assert [m for m in matches if m[2] == KIT_INV[lib]] == []
    assert stats["candidates"][OURS] >= 1        # decided by the XOR, not by the prefilter


def test_prefilter_hides_no_equal_cell(tmp_path, kits):
    """With and without the prefilter the same cells are found equal."""
    ours = {}
    for i, (lib, orient) in enumerate([("hd", "MY"), ("hs", "R180"), ("hd", "MX")]):
        name = f"ondivra__copy_{i}"
        ours[name] = copy_kit_cell(kit_file(kits, lib), KIT_INV[lib], tmp_path / f"{name}.gds",
                                   name=name, trans=ORIENT_TRANS[orient], shift=(-700, 45),
                                   damage=add_off_layer_shapes)
    ours.update({c: common.gds_path(c) for c in common.CELLS})
    fast, _ = xor.run(ours, kits)
    full, stats = xor.run(ours, kits, prefilter=False)
    assert sorted(fast) == sorted(full)
    assert {m[0] for m in full} == {n for n in ours if "copy" in n}
    assert stats["xors"] == len(ours) * stats["kit_cells"] * 4


def test_cell_without_compared_layers_is_a_clear_error(tmp_path, kits):
    """Shapes only on layers that are not compared leave nothing to compare: a clear error
    naming the file."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(OURS)
    c.shapes(ly.layer(*layout.L["prBoundary"])).insert(db.Box(0, 0, 960, 3330))
    for name in ("tap", "li1", "nwell"):
        c.shapes(ly.layer(*layout.L[name])).insert(db.Box(100, 100, 400, 400))
    gds = str(tmp_path / "empty.gds")
    ly.write(gds)
    with pytest.raises(common.SetupError, match=r"empty\.gds: .*no shape on diff, poly, met1"):
        xor.run({OURS: gds}, kits)


@pytest.mark.parametrize("env,msg", [({"PDK": "nokit"}, "nokit"), ({"PDK_ROOT": None}, "PDK_ROOT")])
def test_no_kit_is_a_clear_error(tmp_path, env, msg):
    e = dict(os.environ, ONDIVRA_BUILD=str(tmp_path))
    for k, v in env.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    p = subprocess.run(["python3", "-m", "ondivra.xor"], cwd=common.REPO, env=e,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 2 and msg in p.stderr, p.stderr
    assert not (tmp_path / "xor" / "xor.ok").exists()
