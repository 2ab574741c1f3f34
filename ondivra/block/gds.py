"""Checks around the flow's GDS merge (KLayout def2stream): it reads every GDS file into
one layout, and a cell name that is in two files gets both contents on top of each other
without a word.  So:

  check_inputs(gds_files, lef)  every cell name in exactly one GDS file; every LEF MACRO
                                has a GDS cell whose prBoundary (235/4) is (0,0)-(SIZE)
  check_merged(merged, top, gds_files, def_path)
                                each library cell in the merged GDS has exactly the shapes
                                of its own GDS (nothing stacked on it); the top cell places
                                each master as often as the DEF does
  check_layers(gds, top)        every layer/datatype in the GDS is one of the kit's
                                (sky130A.lyp) and the top cell's own routing is on the
                                kit's drawn metal and via layers (a .lyt the reader does
                                not understand puts routing on made-up layers, and then a
                                DRC deck finds nothing to check)

Run: python3 -m ondivra.block.gds LEF MERGED.gds TOP DEF GDS...
"""
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

from ondivra import common, layout

PRBOUNDARY = (235, 4)
# the routed top cell must carry wires and vias on these drawn layers (met1, via, met2, mcon)
ROUTING_LAYERS = {(68, 20): "met1", (69, 20): "met2", (68, 44): "via", (67, 44): "mcon"}


def read(path):
    return layout.read_gds(path)


def lef_sizes(lef):
    """{macro: (width, height)} from a LEF file (um)."""
    text = open(common.need_file(lef, "cell LEF")).read()
    sizes = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2), re.M)
        if not s:
            common.fail(f"{lef}: MACRO {m.group(1)} has no SIZE")
        sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    if not sizes:
        common.fail(f"{lef}: no MACRO found")
    return sizes


def check_inputs(gds_files, lef):
    """Refuse duplicate cell names across the GDS files; check each LEF SIZE (of `lef`, one
    file or a list) against the GDS prBoundary.  Returns {cell: gds file}."""
    owner = {}
    for path in gds_files:
        ly = read(path)
        for c in ly.each_cell():
            if c.name in owner:
                common.fail(f"cell {c.name} is in two GDS files ({owner[c.name]} and {path}): "
                            f"the merge would stack one on the other")
            owner[c.name] = path
    sizes = {}
    for one in ([lef] if isinstance(lef, str) else lef):
        sizes.update({m: (v, one) for m, v in lef_sizes(one).items()})
    for macro, ((w, h), lef) in sizes.items():
        if macro not in owner:
            common.fail(f"LEF MACRO {macro} ({lef}) has no cell in the GDS files")
        ly = read(owner[macro])
        li = ly.find_layer(*PRBOUNDARY)
        box = ly.cell(macro).dbbox_per_layer(li) if li is not None else db.DBox()
        if box.empty():
            common.fail(f"{owner[macro]}: cell {macro} has no prBoundary {PRBOUNDARY}")
        got = (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))
        if got != (0.0, 0.0, round(w, 4), round(h, 4)):
            common.fail(f"{macro}: LEF SIZE {w} BY {h} ({lef}) but GDS prBoundary "
                        f"{got} ({owner[macro]})")
    return owner


def _region_by_layer(ly, cell):
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li))
        texts = sorted((t.string, t.x, t.y) for t in
                       (sh.text for sh in cell.shapes(li).each(db.Shapes.STexts)))
        if not r.is_empty() or texts:
            out[(info.layer, info.datatype)] = (r, texts)
    return out


def same_cell(ly_a, cell_a, ly_b, cell_b):
    """List of differences (empty when the cells hold the same geometry and labels)."""
    a, b = _region_by_layer(ly_a, cell_a), _region_by_layer(ly_b, cell_b)
    diffs = []
    for key in sorted(set(a) | set(b)):
        if key not in a or key not in b:
            diffs.append(f"layer {key[0]}/{key[1]} only in {'merged' if key in a else 'source'}")
            continue
        ra, ta = a[key]
        rb, tb = b[key]
        if not (ra ^ rb).is_empty():
            diffs.append(f"layer {key[0]}/{key[1]} shapes differ")
        if ta != tb:
            diffs.append(f"layer {key[0]}/{key[1]} labels differ")
    return diffs


def def_components(def_path):
    """{master: count} of the DEF COMPONENTS section."""
    text = open(common.need_file(def_path, "DEF")).read()
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        common.fail(f"{def_path}: no COMPONENTS section")
    counts = {}
    n = 0
    for cm in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)", m.group(2), re.M):
        counts[cm.group(2)] = counts.get(cm.group(2), 0) + 1
        n += 1
    if n != int(m.group(1)):
        common.fail(f"{def_path}: COMPONENTS says {m.group(1)}, found {n}")
    return counts


def check_merged(merged, top, owner, def_path):
    """Each library cell of the merged GDS equals its source; instance counts equal the DEF's.
    Returns {master: placed count}."""
    ly = read(merged)
    if not ly.has_cell(top):
        common.fail(f"{merged}: no top cell {top}")
    topc = ly.cell(top)
    for cell, path in owner.items():
        if not ly.has_cell(cell):
            continue
        src = read(path)
        diffs = same_cell(ly, ly.cell(cell), src, src.cell(cell))
        if diffs:
            common.fail(f"{merged}: cell {cell} differs from its GDS {path}: "
                        + "; ".join(diffs[:5]))
    placed = {}
    for inst in topc.each_inst():
        name = ly.cell(inst.cell_index).name
        placed[name] = placed.get(name, 0) + inst.size()
    comps = def_components(def_path)
    for master, n in comps.items():
        if placed.get(master, 0) != n:
            common.fail(f"{merged}: {master} placed {placed.get(master, 0)} times, "
                        f"the DEF ({def_path}) has {n}")
    return {m: placed[m] for m in comps}


def kit_layers():
    """(layer, datatype) pairs the kit's KLayout layer properties name."""
    lyp = common.pdk_path("libs.tech", "klayout", "tech", "sky130A.lyp")
    pairs = set()
    for src in ET.parse(lyp).getroot().iter("source"):
        m = re.match(r"\s*(\d+)/(\d+)", src.text or "")
        if m:
            pairs.add((int(m.group(1)), int(m.group(2))))
    if not pairs:
        common.fail(f"{lyp}: no layer found")
    return pairs


def check_layers(gds, top, library_cells=()):
    """Every layer is the kit's; the block's own routing (the top cell and its via cells,
    not the library cells) is on the kit's drawn layers.
    Returns {layer/datatype: shape count of that routing}."""
    ly = read(gds)
    if not ly.has_cell(top):
        common.fail(f"{gds}: no top cell {top}")
    known = kit_layers()
    topc = ly.cell(top)
    own = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        n = sum(1 for c in ly.each_cell() for _ in c.shapes(li).each())
        if n and key not in known:
            common.fail(f"{gds}: {n} shapes on layer {key[0]}/{key[1]}, which is not one of "
                        f"the kit's layers (routing written to a made-up layer?)")
        it = topc.begin_shapes_rec(li)
        lib = [ly.cell(c).cell_index() for c in library_cells if ly.has_cell(c)]
        if lib:
            it.unselect_cells(lib)
        own[f"{key[0]}/{key[1]}"] = sum(1 for _ in it.each())
    for key, name in ROUTING_LAYERS.items():
        if own.get(f"{key[0]}/{key[1]}", 0) == 0:
            common.fail(f"{gds}: the top cell {top} has no {name} ({key[0]}/{key[1]}) shape: "
                        f"its routing is not on the kit's layers")
    return own


def main(argv):
    if len(argv) < 5:
        sys.exit("usage: python3 -m ondivra.block.gds LEF MERGED.gds TOP DEF GDS...")
    lef, merged, top, def_path, gds = argv[0], argv[1], argv[2], argv[3], argv[4:]
    owner = check_inputs(gds, lef)
    placed = check_merged(merged, top, owner, def_path)
    check_layers(merged, top, list(owner))
    print(f"ok: {len(owner)} cells, one file each; placed {placed}")


if __name__ == "__main__":
    common.cli(main)
