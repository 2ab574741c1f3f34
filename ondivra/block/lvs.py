"""LVS of the routed block: Magic extraction of the merged GDS against the routed netlist
written with power pins (`write_verilog -include_pwr_gnd`; the flow's 6_final.v has no
power pins and leaves out taps and fills).

The GDS compared is the one DRC checks: the merged GDS with every pin shape (datatype
16, where the flow writes the block's pins) also on drawn metal (20).  The flow's block
pins reach past the routed wire; without the copy a pin label sits off the metal.

The comparison is flat, at transistor level:
  * layout: a copy of the merged GDS flattened into the top cell, keeping only the top
    cell's own labels (the block's pins and the power nets; each block pin label is also
    put on the pin purpose of its layer, where Magic makes ports of labels).  Magic then
    extracts it (ondivra.extract.extract_lvs: pin shapes clipped to drawn metal,
    `extract unique`).  In a flat extraction a tap cell is what it is in silicon: no
    device, its n+ and p+ ties make each nwell part of VPWR and the substrate part of
    VGND; a well without a tap stays a net of its own and fails the comparison.  A fill
    cell has no device and adds only rail and well shapes.
  * reference: SPICE written from the power-pin netlist, each logic instance with the
    cell's schematic subcircuit (build/<cell>/netlist/<cell>.spice, from xschem), body
    pins on the nets the flow connected them to (VPB on VPWR, VNB on VGND).  Tap and fill
    instances are left out of the reference: their schematics hold no transistor (the tap
    only its two 0-ohm ties, which the flat layout shows as the joins VPB=VPWR and
    VNB=VGND that the reference already has; the fill nothing), so they have nothing to
    compare at transistor level; what they are made of is checked where it is visible:
    their count and geometry in the merged GDS (block_gds: each placed as often as the
    DEF says, each equal to its own GDS), their pins (block_netcheck: power only, all
    four connected), and each cell's own LVS and DC test.  No class is ignored in netgen.
    A kit cell (sky130_fd_sc_hs, in the mixed block) has no schematic and the kit ships no
    hs netlist: its reference subcircuit is Magic's extraction of the kit's own GDS of that
    cell (ondivra.extract.extract_lvs, made at run time), so the block's comparison proves
    the routing, the placement and the neighbourhood of the hs cells, not their insides.
netgen runs through ondivra.lvs.lvs (the kit's setup, tightened W/L tolerance, strict
reading of the whole report).

Run: python3 -m ondivra.block.lvs MERGED_PINS20.gds FINAL_PWR.v TOP [RUNDIR [KIT_GDS]]
"""
import os
import sys
import time

import klayout.db as db

from ondivra import common, extract, lvs, netlist
from ondivra.block import netlist as block_netlist

LABEL_DT, PIN_DT = 5, 16
METALS = range(67, 73)     # li1 .. met5


def flat_layout(gds, top, out):
    """Flat copy of `top`: cell labels dropped, block labels on the pin purpose too.
    Returns the number of block labels made into ports."""
    ly = db.Layout()
    ly.read(common.need_file(gds, "merged GDS"))
    if not ly.has_cell(top):
        common.fail(f"{gds}: no top cell {top}")
    topc = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() == topc.cell_index():
            continue
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each(db.Shapes.STexts)]
            for s in texts:
                c.shapes(li).erase(s)
    topc.flatten(-1, True)
    ports = 0
    for m in METALS:
        lab, pin = ly.find_layer(m, LABEL_DT), ly.find_layer(m, PIN_DT)
        if lab is None or pin is None:
            continue
        pins = db.Region(topc.shapes(pin))
        for s in list(topc.shapes(lab).each(db.Shapes.STexts)):
            p = s.text.trans.disp
            if not pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty():
                topc.shapes(pin).insert(s.text)
                ports += 1
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out, opt)
    return ports


def kit_reference(kit_gds, master, rundir):
    """Magic's extraction of a kit cell from the kit's GDS: its LVS reference subcircuit."""
    if not kit_gds:
        common.fail(f"{master} is not a cell of this library and no kit GDS was given for "
                    f"its reference")
    return extract.extract_lvs(kit_gds, master, os.path.join(rundir, "kit", master))


def reference_spice(final_v, out, cells_dir=None, kit_gds=None):
    """SPICE reference of the block from its power-pin netlist (see module doc)."""
    nl = block_netlist.read_verilog(final_v)
    top = nl["module"]
    physical = {common.TAP_CELL, *common.FILL_CELLS}
    subckts, order, text = {}, {}, []
    for inst, (master, pins) in nl["insts"].items():
        if master in physical or master in subckts:
            continue
        if master in common.CELLS:
            path = os.path.join(cells_dir or common.BUILD, master, "netlist", f"{master}.spice")
            common.need_file(path, f"schematic netlist of {master}")
        else:
            path = kit_reference(kit_gds, master, os.path.dirname(os.path.abspath(out)))
        sub = netlist.parse_subckt(path, master)
        if sub is None:
            common.fail(f"{path}: no .subckt {master}")
        subckts[master] = path
        order[master] = sub[0]
        text.append(f"* {master} from {path}")
        text += [f".subckt {master} {' '.join(sub[0])}"] + sub[1] + [".ends", ""]
    for master, path in ((m, os.path.join(cells_dir or common.BUILD, m, "netlist", f"{m}.spice"))
                         for m in sorted(physical)):
        sub = netlist.parse_subckt(common.need_file(path, f"schematic netlist of {master}"), master)
        if sub is None:
            common.fail(f"{path}: no .subckt {master}")
        devices = [ln for ln in sub[1] if ln.strip()[:1].upper() in ("X", "M")]
        if devices:
            common.fail(f"{master} is left out of the block reference as a cell without "
                        f"transistors, but its schematic has {devices[:2]} ({path})")
    ports = list(nl["ports"])
    lines = [common.header(f"python3 -m ondivra.block.lvs (reference of {top})", "*").rstrip()]
    lines += text
    lines.append(f".subckt {top} {' '.join(ports)}")
    n = 0
    for inst, (master, pins) in nl["insts"].items():
        if master in physical:
            continue
        missing = [p for p in order[master] if not pins.get(p)]
        if missing:
            common.fail(f"{final_v}: {inst} ({master}) leaves {missing} unconnected")
        lines.append(f"X{inst} {' '.join(pins[p] for p in order[master])} {master}")
        n += 1
    lines += [".ends", ""]
    with open(out, "w") as f:
        f.write("\n".join(lines))
    return out, n


def check(gds, final_v, top, rundir, kit_gds=None):
    os.makedirs(rundir, exist_ok=True)
    rundir = os.path.abspath(rundir)
    t0 = time.time()
    flat = os.path.join(rundir, f"{top}.flat.gds")
    nports = flat_layout(gds, top, flat)
    lay = extract.extract_lvs(flat, top, os.path.join(rundir, "extract"))
    t1 = time.time()
    ref, n = reference_spice(final_v, os.path.join(rundir, f"{top}.reference.spice"),
                             kit_gds=kit_gds)
    r = lvs.lvs(lay, ref, top, rundir)
    r.update({"flat_gds": flat, "port_labels": nports, "reference_instances": n,
              "seconds": {"extract": round(t1 - t0, 2), "netgen": round(time.time() - t1, 2)}})
    return r


def main(argv):
    if len(argv) not in (3, 4, 5):
        sys.exit("usage: python3 -m ondivra.block.lvs MERGED_PINS20.gds FINAL_PWR.v TOP [RUNDIR "
                 "[KIT_GDS]]")
    rundir = argv[3] if len(argv) >= 4 else os.path.join(common.BUILD, "block", "lvs")
    r = check(argv[0], argv[1], argv[2], rundir, argv[4] if len(argv) == 5 else None)
    print(f"{r['final']} devices {r['devices']} nets {r['nets']} pins {r['pins']}")
    if not r["ok"]:
        common.fail("block LVS failed: " + " | ".join(r["reasons"]))


if __name__ == "__main__":
    common.cli(main)
