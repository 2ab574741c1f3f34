"""Magic extraction of a GDS: an LVS netlist (any GDS, any top cell) and a cell's R+C netlist.

    extract_lvs(gds, top, rundir) -> path of <rundir>/<top>.lvs.spice
    python -m ondivra.extract <cell>  ->  build/<cell>/extract/<cell>.rc.spice

Before Magic reads a GDS, klayout.db makes a copy in which every pin-purpose shape
(L/16) is clipped to the drawn shapes of its layer (L/20) in the same cell and the cells
below it; the substrate pin (122/16) is clipped to the area outside nwell.  Magic reads pin
shapes as material, so without this a cut bridged only by a pin shape would extract as
closed.  The body pins VPB/VNB are drawn in the GDS as the kit's cells draw them (nwell pin
  64/16 with its 64/5 label, pwell pin 122/16 with its 64/59 label; docs/conventions.md),
  so Magic makes ports of them with nothing added here.
Magic runs with the kit's magicrc (-dnull -noconsole), `extract unique` (same-named labels
on separate nets stay separate), and `ext2spice short resistor`: two ports on one net are
written as a 0-ohm resistor between them, so ties (the tap cell) and shorts (anything
else) are visible to LVS.

The R+C netlist: `extract all` + `extresist all` (Magic's resistance network of each net,
contacts and wells included, tolerance 10) + `ext2spice extresist on` with cthresh 0 and
rthresh 0: every resistor and every capacitance Magic finds is written; two ports on one net
(the tap's ties) keep the resistance between them (`ext2spice short none`, see extract_rc).
Its .subckt ports are put in the schematic netlist's order, and ngspice must solve a DC
operating point on it with the kit's models (tt) before it is kept.
"""
import os
import re

import klayout.db as db

from ondivra import common, layout, netlist

PIN_DT, DRAWN_DT = 16, 20
NWELL = (64, 20)
SUB_PIN = (122, 16)


def prepare_gds(gds, top, out, clip_pins=True):
    """Write a copy of `gds` with pin shapes clipped to drawn shapes (see module doc).
    Returns a dict of counts (pin shapes seen, area removed)."""
    ly, _ = layout.read_gds(gds, top)
    stats = {"pin_shapes": 0, "pin_area_removed_um2": 0.0}
    layers = {(ly.get_info(i).layer, ly.get_info(i).datatype): i for i in ly.layer_indexes()}
    for cell in ly.each_cell():
        for (lay, dt), idx in layers.items():
            if dt != PIN_DT or not clip_pins:
                continue
            shapes = cell.shapes(idx)
            pins = db.Region(shapes)
            if pins.is_empty():
                continue
            pins.merge()
            stats["pin_shapes"] += pins.count()
            if (lay, dt) == SUB_PIN:
                nw = db.Region(cell.begin_shapes_rec_touching(ly.layer(*NWELL), pins.bbox()))
                keep = pins - nw
            else:
                drawn = db.Region(cell.begin_shapes_rec_touching(ly.layer(lay, DRAWN_DT),
                                                                 pins.bbox()))
                keep = pins & drawn
            stats["pin_area_removed_um2"] += (pins.area() - keep.area()) * ly.dbu ** 2
            texts = [s.text.dup() for s in shapes.each(db.Shapes.STexts)]
            shapes.clear()
            shapes.insert(keep)
            for t in texts:
                shapes.insert(t)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out, opt)
    stats["pin_area_removed_um2"] = round(stats["pin_area_removed_um2"], 6)
    return stats


def run_magic(script_lines, rundir, name):
    """Run a Magic Tcl script (kit magicrc, no graphics) in rundir; return the log text."""
    tcl = os.path.join(rundir, f"{name}.tcl")
    with open(tcl, "w") as f:
        f.write("\n".join(script_lines + ["quit -noprompt", ""]))
    log = os.path.join(rundir, f"{name}.log")
    out = common.run([common.tool("magic"), "-dnull", "-noconsole", "-rcfile", common.magicrc(),
                      tcl], cwd=rundir, log=log, check=True)
    bad = [ln.strip() for ln in out.splitlines()
           if re.search(r"couldn't be read|^Error|[^\w]error\b|Error while reading", ln, re.I)
           and "Calma reading is not undoable" not in ln]
    if bad:
        common.fail(f"Magic failed in {rundir} (log {log}): " + "; ".join(bad[:5]))
    return out


def _magic_head(gds, top, unique=True):
    return ["drc off", "crashbackups stop", f"gds read {{{gds}}}",
            f"if {{[lsearch [cellname list allcells] {{{top}}}] < 0}} "
            f"{{puts \"Error: no cell {top} in {gds}\"; quit -noprompt}}",
            f"load {{{top}}}", "select top cell"] + (["extract unique"] if unique else [])


def _check_subckt(path, top, log):
    if not os.path.exists(path) or parse_ports(path, top) is None:
        common.fail(f"Magic wrote no `.subckt {top}` into {path} (log {log})")


def extract_lvs(gds, top, rundir, short="resistor", clip_pins=True, unique=True):
    """Magic LVS netlist of cell `top` in `gds`, made in `rundir`; returns its path.
    clip_pins=False / unique=False exist only so that tests can show what each step catches."""
    os.makedirs(rundir, exist_ok=True)
    gds = os.path.abspath(gds)
    prepped = os.path.join(os.path.abspath(rundir), f"{top}.pinclip.gds")
    prepare_gds(gds, top, prepped, clip_pins)
    out = os.path.join(os.path.abspath(rundir), f"{top}.lvs.spice")
    if os.path.exists(out):
        os.remove(out)
    run_magic(_magic_head(prepped, top, unique) + [
        "extract all", "ext2spice lvs", f"ext2spice short {short}",
        f"ext2spice -o {{{out}}}"], rundir, "extract_lvs")
    _check_subckt(out, top, os.path.join(rundir, "extract_lvs.log"))
    return out


def port_aliases(ext_path):
    """Port names that Magic merged into another node (`equiv`): ports shorted to another."""
    nodes, ports = set(), []
    with open(ext_path) as f:
        for ln in f:
            m = re.match(r'(node|substrate|port)\s+"([^"]+)"', ln)
            if m and m.group(1) == "port":
                ports.append(m.group(2))
            elif m:
                nodes.add(m.group(2))
    return [p for p in ports if p not in nodes]


def extract_rc(gds, top, rundir):
    """Magic R+C netlist (extresist) of `top`; returns the raw path (Magic's port order).

    Magic 8.3.629's extresist crashes (SIGSEGV in ResExtractNet) on a net that holds two
    ports of different names (the tap: VPWR+VPB, VGND+VNB).  A first pass (`extract all`)
    reads those aliases from the .ext; the second pass gives each alias to
    `extresist ignore`, which keeps the net's resistance network (alias port included as a
    node) and avoids the crash; `ext2spice short none` then keeps the network's R between
    the two ports instead of a 0-ohm resistor across it."""
    os.makedirs(rundir, exist_ok=True)
    gds = os.path.abspath(gds)
    prepped = os.path.join(os.path.abspath(rundir), f"{top}.pinclip.gds")
    prepare_gds(gds, top, prepped)
    run_magic(_magic_head(prepped, top) + ["extract all"], rundir, "extract_ports")
    ext = os.path.join(rundir, f"{top}.ext")
    common.need_file(ext, f"Magic extraction of {top}")
    aliases = port_aliases(ext)
    out = os.path.join(os.path.abspath(rundir), f"{top}.extresist.spice")
    if os.path.exists(out):
        os.remove(out)
    run_magic(_magic_head(prepped, top) + [
        "extract all", "ext2sim labels on", "ext2sim",
        "extresist tolerance 10"] + [f"extresist ignore {{{a}}}" for a in aliases] + [
        "extresist all",
        "ext2spice lvs", "ext2spice short none",
        "ext2spice cthresh 0", "ext2spice rthresh 0", "ext2spice extresist on",
        f"ext2spice -o {{{out}}}"], rundir, "extract_rc")
    _check_subckt(out, top, os.path.join(rundir, "extract_rc.log"))
    return out


def _joined(path):
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    return lines


def parse_ports(path, top):
    for ln in _joined(path):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == top:
            return [t for t in tok[2:] if "=" not in t]
    return None


def reorder_ports(path, top, order, out, header):
    """Copy `path` to `out` with `.subckt top` ports in `order` (same set, or a clear error)."""
    ports = parse_ports(path, top)
    if sorted(ports) != sorted(order):
        common.fail(f"extracted ports of {top} {sorted(ports)} differ from the schematic's "
                    f"{sorted(order)} ({path})")
    lines, done = [], False
    for ln in _joined(path):
        tok = ln.split()
        if not done and len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == top:
            ln = f".subckt {top} " + " ".join(order)
            done = True
        lines.append(ln)
    with open(out, "w") as f:
        f.write(header)
        f.write("\n".join(lines) + "\n")
    return out


POWER_VOLTS = {"primary_power": 1.8, "nwell": 1.8, "primary_ground": 0.0, "pwell": 0.0}


def dc_op_check(netlist_path, cell, ports, facts, rundir):
    """ngspice DC operating point of the extracted cell at tt: supplies on the power pins,
    inputs at 0 V.  Fails unless ngspice solves it and every node lies within the rails."""
    power = facts.get("power") or {}
    pins = facts.get("pins") or {}
    lines = [f"* DC operating point of the extracted {cell} (tt, 1.8 V, inputs at 0 V)",
             f".lib {common.models_lib()} tt",
             f".include {netlist_path}",
             f"Xdut {' '.join(ports)} {cell}"]
    for p in ports:
        if p in power:
            lines.append(f"V{p} {p} 0 {POWER_VOLTS[power[p]]}")
        elif pins.get(p, {}).get("direction") == "input":
            lines.append(f"V{p} {p} 0 0")
    lines += [".control", "set num_threads=1", "op",
              "print " + " ".join(f"v({p})" for p in ports), ".endc", ".end", ""]
    deck = os.path.join(rundir, "op.spice")
    with open(deck, "w") as f:
        f.write("\n".join(lines))
    log = os.path.join(rundir, "op.log")
    out = common.run([common.tool("ngspice"), "-b", deck], cwd=rundir, log=log, check=False)
    vals = {m.group(1).upper(): float(m.group(2)) for m in
            re.finditer(r"^v\((\S+)\)\s*=\s*(\S+)", out, re.M | re.I)}
    bad = [ln for ln in out.splitlines()
           if re.search(r"error|singular|no convergence|timestep too small", ln, re.I)]
    if bad or len(vals) != len(ports):
        common.fail(f"ngspice found no DC operating point for the extracted {cell} "
                    f"(deck {deck}, log {log}): " + "; ".join(bad[:3]))
    off = {k: v for k, v in vals.items() if not -0.05 <= v <= 1.85}
    if off:
        common.fail(f"extracted {cell}: node voltages outside the rails at DC: {off} (log {log})")
    return vals


def rc_cell(cell):
    rundir = common.run_dir(cell, "extract")
    final = os.path.join(rundir, f"{cell}.rc.spice")
    if os.path.exists(final):
        os.remove(final)
    gds = common.need_file(common.gds_path(cell), f"layout of {cell}")
    sch = os.path.join(common.cell_dir(cell), f"{cell}.sch")
    order = netlist.parse_subckt(netlist.xschem_netlist(sch, cell, os.path.join(rundir, "sch")),
                                 cell)
    if order is None:
        common.fail(f"no `.subckt {cell}` in the netlist of {sch}")
    raw = extract_rc(gds, cell, rundir)
    reorder_ports(raw, cell, order[0], final,
                  common.header(f"python3 -m ondivra.extract {cell}", "*"))
    _, facts = netlist.cell_pins(cell)
    try:
        dc_op_check(final, cell, order[0], facts, rundir)
    except common.SetupError:
        os.remove(final)
        raise
    return final


def main(argv):
    common.cell_arg(argv, "extract")
    print(rc_cell(argv[0]))


if __name__ == "__main__":
    common.cli(main)
