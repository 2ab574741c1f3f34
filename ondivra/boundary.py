"""Boundary check of one cell: no shape crosses or touches the cell outline (prBoundary)
except what docs/conventions.md allows, and every other shape keeps its layer's documented
distance inside the outline.

Run: python -m ondivra.boundary <cell>   (make build/<cell>/boundary/boundary.ok)

Why: a shape that reaches its mirrored neighbour across the edge merges with it into a
short that no DRC sees.  The allowed bands (rails, wells, implants, npc) come from the
constants of ondivra/layout.py; the inside distances are the table "Keep-outs at the
outline" of docs/conventions.md (KEEP below, compared with that table by the tests).
Each layer is merged first, the allowed bands are taken away, and what is left must lie
inside the outline shrunk by the layer's distance.  Labels must sit inside an allowed
band or inside the outline.  A layer that conventions.md does not name is an error.
"""
import json
import os
import sys

import klayout.db as db

from ondivra import common
from ondivra import layout as lay

# docs/conventions.md, "Keep-outs at the outline": inside the outline by at least (nm)
KEEP = {"li1": 85, "met1": 70, "diff": 135, "tap": 135, "poly": 105, "licon1": 85, "mcon": 95}
# layers that may reach the outline in their bands only; anything of them outside the
# bands must not touch the outline (one grid inside)
GRID = 5
BANDED_ONLY = ("nwell", "nsdm", "psdm", "npc", "nwell.pin", "pwell.pin")
# pin and label purposes follow their drawn layer (the well pins have bands of their own)
PURPOSE_OF = {"li1.pin": "li1", "li1.label": "li1", "met1.pin": "met1", "met1.label": "met1",
              "nwell.label": "nwell"}
BODY_LABELS = ("pwell.label",)       # VNB's label: no drawn layer, inside the outline


def bands(width):
    """Boxes (nm, cell coordinates) where a layer may reach or cross the outline."""
    w, h = width, lay.ROW_H
    m1, li, half = lay.RAIL_M1_HALF, lay.RAIL_LI_HALF, lay.CONTACT // 2
    o, io = lay.NWELL_OVERHANG, lay.IMPLANT_OVERHANG
    return {
        "met1": [db.Box(0, -m1, w, m1), db.Box(0, h - m1, w, h + m1)],
        "li1": [db.Box(0, -li, w, li), db.Box(0, h - li, w, h + li)],
        # rail mcons centred on y = 0 and y = h; in x they keep the mcon distance
        "mcon": [db.Box(KEEP["mcon"], -half, w - KEEP["mcon"], half),
                 db.Box(KEEP["mcon"], h - half, w - KEEP["mcon"], h + half)],
        "nwell": [db.Box(-o, lay.NWELL_Y0, w + o, lay.NWELL_Y1)],
        # the well pins, as the kit's cells: VPB under the VPWR rail, VNB under VGND
        "nwell.pin": [db.Box(0, h - lay.WELL_PIN_H, w, h)],
        "pwell.pin": [db.Box(0, 0, w, lay.WELL_PIN_H)],
        "nsdm": [db.Box(0, -io, w, h + io)],
        "psdm": [db.Box(0, -io, w, h + io)],
        "npc": [db.Box(0, lay.NPC_BAND[0], w, lay.NPC_BAND[1])],
    }


def layer_names():
    return {v: k for k, v in lay.L.items()}


def check(gds, cell):
    """Return (violations, facts): violations is a list of dicts (layer, what, box_um)."""
    ly, top = lay.read_gds(gds, cell)
    um = ly.dbu
    if abs(um - 0.001) > 1e-12:
        common.fail(f"{gds}: dbu {um} um, the conventions use 0.001 um")
    names = layer_names()
    bad = []

    def flag(layer, what, box):
        bad.append({"layer": layer, "what": what,
                    "box_um": [round(v * um, 3) for v in (box.left, box.bottom, box.right, box.top)]})

    # the outline itself: one rectangle (0, 0)-(W, ROW_H), W a whole number of sites
    pb = ly.find_layer(*lay.L["prBoundary"])
    outl = db.Region(top.begin_shapes_rec(pb)).merged() if pb is not None else db.Region()
    if outl.count() != 1 or not outl.is_box():
        common.fail(f"{cell} in {gds}: prBoundary {lay.L['prBoundary']} must be one rectangle "
                    f"(found {outl.count()} shapes)")
    ob = outl.bbox()
    if (ob.left, ob.bottom, ob.top) != (0, 0, lay.ROW_H) or ob.width() % lay.SITE_W or ob.width() == 0:
        common.fail(f"{cell} in {gds}: outline {ob} is not (0,0)-(k*{lay.SITE_W}, {lay.ROW_H}) nm")
    width = ob.width()
    allowed = bands(width)
    checked = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        name = names.get(key)
        shapes = db.Region(top.begin_shapes_rec(li))
        texts = db.Texts(top.begin_shapes_rec(li))
        if shapes.is_empty() and texts.is_empty():
            continue
        if name is None:
            flag(f"{key[0]}/{key[1]}", "layer has no boundary rule in docs/conventions.md",
                 shapes.bbox() + texts.bbox())
            continue
        if name == "prBoundary":
            continue
        checked.append(name)
        base = PURPOSE_OF.get(name, name)
        band = db.Region()
        for b in allowed.get(base, []):
            band.insert(b)
        if base in KEEP:
            keep = KEEP[base]
        elif base in BANDED_ONLY or name in BODY_LABELS:
            keep = GRID
        else:
            flag(name, "layer has no boundary rule in docs/conventions.md", shapes.bbox() + texts.bbox())
            continue
        inner = db.Region(ob.enlarged(-keep, -keep))
        rest = shapes.merged() - band
        for p in (rest - inner).each():
            what = ("crosses or touches the outline" if not p.bbox().inside(ob.enlarged(-1, -1))
                    else f"closer than {keep * um:.3f} um to the outline")
            flag(name, what, p.bbox())
        for t in texts.each():
            pt = t.position()
            if not (inside_band(band, pt) or ob.enlarged(-keep, -keep).contains(pt)):
                flag(name, f"label '{t.string}' outside its band and the outline", db.Box(pt, pt))
    facts = {"cell": cell, "gds": gds, "width_um": round(width * um, 3), "layers": sorted(checked),
             "keep_nm": KEEP}
    return bad, facts


def inside_band(band, pt):
    return any(p.bbox().contains(pt) for p in band.each())


def main(argv):
    cell = common.cell_arg(argv, "boundary")
    gds = common.gds_path(cell)
    rundir = common.run_dir(cell, "boundary")
    ok = os.path.join(rundir, "boundary.ok")
    if os.path.exists(ok):
        os.remove(ok)
    bad, facts = check(gds, cell)
    facts["violations"] = bad
    with open(os.path.join(rundir, "boundary.json"), "w") as f:
        json.dump(facts, f, indent=1)
    line = f"{cell}: boundary {len(bad)} violations ({', '.join(facts['layers'])})"
    print(line)
    for b in bad:
        print(f"  {b['layer']}: {b['what']} at {b['box_um']}", file=sys.stderr)
    if bad:
        common.fail(f"{cell}: {len(bad)} shapes break the outline rules of docs/conventions.md "
                    f"(see {os.path.join(rundir, 'boundary.json')})")
    with open(ok, "w") as f:
        f.write(common.header(f"python3 -m ondivra.boundary {cell}"))
        f.write(line + "\n")


if __name__ == "__main__":
    common.cli(main)
