"""XOR of our cells against every cell of the kit's standard-cell GDS: no cell may equal one.

  python3 -m ondivra.xor        -> build/xor/xor.ok (build/xor/xor.log always); exit 1 when a
                                   cell of ours equals a kit cell, 2 on a setup error

Layers compared, as the deliverable check.xor names them: diffusion (diff 65/20), poly (66/20)
and first metal (met1 68/20), flattened and merged (a text on them has no area and is dropped).
No other layer takes part in the comparison, the prefilter or the alignment, so a copy of a
kit cell cannot hide behind an extra shape on tap, li1, a well, an implant, a pin or an outline.
Kit GDS: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/*.gds and
$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds, every cell in them.
Orientations: R0, MX, MY, R180 of the kit cell.  Origins aligned: after orienting, each cell is
moved so that the lower-left corner of the bounding box of its compared layers (`origin`) is
at (0, 0).  Aligning the compared geometry itself (not the cell origin, nor prBoundary, which
the kit draws on 236/0 and we on 235/4) finds a copy whatever translation or outline was given
to it: if two cells are equal under some shift, their bounding boxes coincide under that shift.
A cell is "equal" to a kit cell when diff, poly and met1 all XOR to empty.

Prefilter (cannot hide an equal cell): per compared layer the area, perimeter, bounding-box
width and height of the merged region.  Each is unchanged by the four orientations and by a
shift, so two cells whose XOR is empty always have the same key; only cells with the same key
get the XOR.
"""
import glob
import os
import sys
import time

import klayout.db as db

from ondivra import common, hs, layout

# the compared layers, by the kit's names (GDS layer/datatype from ondivra.layout.L)
COMPARED = ("diff", "poly", "met1")
LAYERS = {name: layout.L[name] for name in COMPARED}
ORIENTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
CMD = "python3 -m ondivra.xor"


def kit_gds():
    """Every kit GDS the check compares with (clear error if one is missing)."""
    hd = common.pdk_path("libs.ref", "sky130_fd_sc_hd", "gds")
    files = sorted(glob.glob(os.path.join(hd, "*.gds")))
    if not files:
        common.fail(f"no GDS in {hd}")
    return files + [hs.platform_file(hs.GDS, "the sky130hs platform's GDS")]


def read_gds(path):
    return layout.read_gds(path)


def shapes(ly, cell):
    """{layer: merged Region in nm} of one cell, flattened."""
    scale = None if abs(ly.dbu - 0.001) < 1e-9 else db.ICplxTrans(ly.dbu / 0.001)
    out = {}
    for name, (lay, dt) in LAYERS.items():
        li = ly.find_layer(lay, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if scale is not None:
            r = r.transformed(scale)
        out[name] = r.merged()
    return out


def key(regs):
    """Orientation- and shift-invariant key of a cell's compared layers."""
    k = []
    for name in LAYERS:
        r = regs[name]
        b = r.bbox()
        k.append((r.area(), r.perimeter(), b.width(), b.height()) if not r.is_empty()
                 else (0, 0, 0, 0))
    return tuple(k)


def origin(regs):
    """Lower-left corner (least x, least y) of the joint bounding box of the compared
    layers of `regs`, or None when all are empty: the point a cell is aligned on."""
    box = db.Box()
    for name in LAYERS:
        box += regs[name].bbox()
    return None if box.empty() else (box.left, box.bottom)


def normalised(regs, trans):
    """The compared layers under `trans`, shifted so that their `origin` is (0, 0)."""
    t = {n: regs[n].transformed(trans) for n in LAYERS}
    o = origin(t)
    if o is None:
        return t
    shift = db.Trans(db.Vector(-o[0], -o[1]))
    return {n: r.transformed(shift) for n, r in t.items()}


def equal_orients(ours, kit):
    """Orientations of `kit` in which every compared layer XORs to empty against `ours`."""
    a = normalised(ours, db.Trans.R0)
    out = []
    for o, tr in ORIENTS.items():
        b = normalised(kit, db.Trans(tr))
        if all((a[n] ^ b[n]).is_empty() for n in LAYERS):
            out.append(o)
    return out


def load_kits(files):
    """[(file, cell name, regions, key)] for every cell of every kit GDS."""
    cells = []
    for f in files:
        ly = read_gds(f)
        n = 0
        for c in ly.each_cell():
            regs = shapes(ly, c)
            cells.append((f, c.name, regs, key(regs)))
            n += 1
        if n == 0:
            common.fail(f"{f}: no cell in the kit GDS")
    return cells


def run(ours, kits, prefilter=True):
    """ours: {cell: gds}.  Returns (matches, stats): matches are (cell, kit file, kit cell,
    [orientations]); stats count the comparisons."""
    kit_cells = load_kits(kits)
    by_key = {}
    for item in kit_cells:
        by_key.setdefault(item[3], []).append(item)
    matches, stats = [], {"kit_cells": len(kit_cells), "candidates": {}, "xors": 0}
    for cell, gds in ours.items():
        ly = read_gds(gds)
        c = ly.cell(cell)
        if c is None:
            common.fail(f"{gds}: no cell named {cell}")
        regs = shapes(ly, c)
        if all(regs[n].is_empty() for n in LAYERS):
            common.fail(f"{gds}: {cell} has no shape on {', '.join(LAYERS)}: nothing to compare")
        cands = by_key.get(key(regs), []) if prefilter else kit_cells
        stats["candidates"][cell] = len(cands)
        for (f, name, kregs, _) in cands:
            stats["xors"] += len(ORIENTS)
            o = equal_orients(regs, kregs)
            if o:
                matches.append((cell, f, name, o))
    return matches, stats


def main(argv):
    out_dir = os.path.join(common.BUILD, "xor")
    if argv:
        common.fail(f"usage: {CMD}   (writes {out_dir}/xor.ok)")
    t0 = time.time()
    ours = {c: common.gds_path(c) for c in common.CELLS}
    kits = kit_gds()
    matches, stats = run(ours, kits)
    dt = time.time() - t0
    os.makedirs(out_dir, exist_ok=True)
    ok = os.path.join(out_dir, "xor.ok")
    if os.path.exists(ok):
        os.remove(ok)
    lines = [common.header(CMD).rstrip("\n"),
             f"# layers {', '.join(f'{n} {a}/{b}' for n, (a, b) in LAYERS.items())}; "
             f"orientations {' '.join(ORIENTS)}; origin = lower-left of these layers' bbox",
             f"kit files: {' '.join(os.path.basename(k) for k in kits)}",
             f"kit cells: {stats['kit_cells']}",
             f"full XORs after the prefilter: {stats['xors']} (cell x orientation)"]
    for cell, n in stats["candidates"].items():
        lines.append(f"{cell}: {n} kit cell(s) with the same prefilter key")
    for (cell, f, name, o) in matches:
        lines.append(f"EQUAL: {cell} == {name} ({os.path.basename(f)}) in {' '.join(o)}")
    lines.append(f"run time: {dt:.1f} s (wall)")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out_dir, "xor.log"), "w") as f:
        f.write(text)
    if matches:
        sys.stdout.write(text)
        sys.stderr.write("FAILED: XOR check: a cell of ours equals a kit cell (log "
                         f"{os.path.join(out_dir, 'xor.log')}):\n" +
                         "\n".join(x for x in lines if x.startswith("EQUAL")) + "\n")
        return 1
    with open(ok, "w") as f:
        f.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    common.cli(main)
