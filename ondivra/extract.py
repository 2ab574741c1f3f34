"""Magic extraction of a GDS: an LVS netlist (any GDS, any top cell) and a cell's R+C netlist.

    extract_lvs(gds, top, rundir) -> path of <rundir>/<top>.lvs.spice
    python -m ondivra.extract <cell>  ->  build/<cell>/extract/<cell>.rc.spice
    python -m ondivra.extract <cell> --gds COPY.gds --run-dir DIR  ->  DIR/<cell>.rc.spice
        (rc_netlist: the same R+C netlist of another layout of the cell, e.g. the damaged
        copy of ondivra__div23_1 that the switch proof needs)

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
rthresh 0: every resistor Magic finds is written; two ports on one net (the tap's ties) keep
the resistance between them (`ext2spice short none`, see extract_rc).  Its capacitors are
written again from the .ext, each capacitance once (capacitances_once: Magic's extresist
counts coupling capacitance twice), so each net's total equals a C-only extraction's.
Its .subckt ports are put in the schematic netlist's order, and ngspice must solve a DC
operating point on it with the kit's models (tt) before it is kept.
"""
import argparse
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
    fixed = os.path.join(os.path.abspath(rundir), f"{top}.extresist.capfix.spice")
    capacitances_once(out, ext, os.path.join(rundir, f"{top}.res.ext"), top, fixed)
    return fixed


def _quoted(ln):
    return re.findall(r'"([^"]*)"', ln)


def read_ext_caps(ext):
    """(substrate node, {node: cap to substrate (fF)}, {(a, b): coupling cap (fF)}) of a
    Magic .ext file, with names as in the file (its `equiv` aliases folded in)."""
    scale, sub, ground, couple = 1.0, None, {}, {}
    with open(common.need_file(ext, "Magic .ext")) as f:
        for ln in f:
            tok = ln.split()
            if not tok:
                continue
            if tok[0] == "scale":
                scale = float(tok[2])          # rscale cscale lscale: cscale in aF
            elif tok[0] == "substrate":
                sub = _quoted(ln)[0]
            elif tok[0] == "node":
                name = _quoted(ln)[0]
                rest = ln.split('"')[2].split()
                ground[name] = ground.get(name, 0.0) + float(rest[1]) * scale / 1000.0
            elif tok[0] == "cap":
                a, b = _quoted(ln)[:2]
                value = float(ln.split('"')[4].split()[0]) * scale / 1000.0
                couple[(a, b)] = couple.get((a, b), 0.0) + value
    if sub is None:
        common.fail(f"{ext}: no substrate node")
    return sub, ground, couple


def read_res_ext(res_ext):
    """({rnode: cap (fF)}, [(a, b)] resistors) of Magic's .res.ext (extresist's networks).
    The nets that extresist replaced by a network (`killnode`) are in caps["#killed"]."""
    caps, res, scale = {}, [], 1.0
    if not os.path.exists(res_ext):
        return caps, res
    with open(res_ext) as f:
        for ln in f:
            tok = ln.split()
            if tok and tok[0] == "scale":
                scale = float(tok[2])
            elif tok and tok[0] == "killnode":
                caps.setdefault("#killed", set()).add(_quoted(ln)[0])
            elif tok and tok[0] == "rnode":
                name = _quoted(ln)[0]
                caps[name] = float(ln.split('"')[2].split()[1]) * scale / 1000.0
            elif tok and tok[0] == "resist":
                a, b = _quoted(ln)[:2]
                res.append((a, b))
    return caps, res


def capacitances_once(spice, ext, res_ext, top, out):
    """Rewrite the capacitors of Magic's R+C netlist so that each capacitance of the .ext is
    there once.

    Magic 8.3 extresist (ResOpt_Signal) adds every coupling capacitance of a net to that net's
    substrate capacitance and spreads the sum over the net's resistor-network nodes, while
    ext2spice still writes the coupling capacitors, and it also keeps the node's own .ext
    substrate capacitance wherever a network node keeps the net's name: the coupling is
    counted twice and part of the substrate capacitance too (inv_1's A: 0.538 fF of wiring
    capacitance against 0.353 fF in a C-only extraction).  Here every capacitor line is
    dropped and written again from the .ext: each coupling capacitor once, between the nets
    it names; each net's substrate capacitance spread over its network nodes in the
    proportions extresist gave them (at the net's own node when it has no network).
    Resistors and devices stay as Magic wrote them."""
    sub, ground, couple = read_ext_caps(ext)
    rcaps, res = read_res_ext(res_ext)
    killed = rcaps.pop("#killed", set())
    # the network nodes of each net: its rnodes joined by resistors
    parent = {n: n for n in rcaps}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for a, b in res:
        if a in parent and b in parent:
            parent[find(a)] = find(b)
    groups = {}
    for n in rcaps:
        groups.setdefault(find(n), []).append(n)
    net_nodes = {}
    for members in groups.values():
        for n in members:
            if n in ground:
                net_nodes[n] = members
    # a net that extresist killed (an unnamed inner net, a_X_Y#) lives on as the rnodes
    # a_X_Y.t0, .n0, ...: its substrate capacitance is spread over them, its coupling sits on
    # the one with the most capacitance
    rep = {}
    for net in killed:
        base = net[:-1] if net.endswith("#") else net
        members = [n for n in rcaps if n.startswith(base + ".")]
        if members:
            net_nodes[net] = members
            rep[net] = max(members, key=lambda n: (rcaps[n], n))
    lines = _joined(spice)
    names = set()
    body_start = next((k for k, ln in enumerate(lines) if ln.split()[:2] == [".subckt", top]), None)
    if body_start is None:
        common.fail(f"{spice}: no .subckt {top}")
    kept = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][:1].upper() == "C" and not tok[0].startswith("*"):
            continue
        kept.append(ln)
        if tok and not tok[0].startswith("*"):
            names.update(t.split("=")[0] for t in tok[1:])
    caps = []
    for net, c in sorted(ground.items()):
        if net == sub or c == 0:
            continue
        nodes = net_nodes.get(net, [net])
        weights = [rcaps.get(n, 0.0) for n in nodes]
        total = sum(weights)
        if total <= 0:
            nodes, weights, total = [net], [1.0], 1.0
        for n, w in zip(nodes, weights):
            if w > 0:
                caps.append((n, sub, c * w / total))
    caps += [(rep.get(a, a), rep.get(b, b), v) for (a, b), v in sorted(couple.items()) if v != 0]
    for a, b, _ in caps:
        for n in (a, b):
            if n not in names:
                common.fail(f"{spice}: node {n} of {ext} is not in the netlist")
    end = max(k for k, ln in enumerate(kept) if ln.split()[:1] == [".ends"])
    new = [f"C{k} {a} {b} {v:.6g}f" for k, (a, b, v) in enumerate(caps)]
    kept = kept[:end] + new + kept[end:]
    with open(out, "w") as f:
        f.write("\n".join(kept) + "\n")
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
             f".lib {common.models_lib('tt', netlist_path)} tt",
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
    """The build's R+C netlist of a cell: build/<cell>/extract/<cell>.rc.spice."""
    return rc_netlist(cell, common.gds_path(cell), common.run_dir(cell, "extract"),
                      f"python3 -m ondivra.extract {cell}")


def rc_netlist(cell, gds, rundir, cmd=None):
    """R+C netlist of `cell` from the layout `gds` (any copy of it: a damaged one too), made
    in `rundir` as <rundir>/<cell>.rc.spice; returns its path.  Same steps as the build's:
    Magic R+C, capacitances once, ports in the schematic's order, a DC operating point."""
    rundir = os.path.abspath(rundir)       # the tools run with rundir as their cwd
    os.makedirs(rundir, exist_ok=True)
    final = os.path.join(rundir, f"{cell}.rc.spice")
    if os.path.exists(final):
        os.remove(final)
    gds = common.need_file(os.path.abspath(gds), f"layout of {cell}")
    cmd = cmd or f"python3 -m ondivra.extract {cell} --gds {gds} --run-dir {rundir}"
    sch = os.path.join(common.cell_dir(cell), f"{cell}.sch")
    order = netlist.parse_subckt(netlist.xschem_netlist(sch, cell, os.path.join(rundir, "sch")),
                                 cell)
    if order is None:
        common.fail(f"no `.subckt {cell}` in the netlist of {sch}")
    raw = extract_rc(gds, cell, rundir)
    reorder_ports(raw, cell, order[0], final, common.header(cmd, "*"))
    _, facts = netlist.cell_pins(cell)
    try:
        dc_op_check(final, cell, order[0], facts, rundir)
    except common.SetupError:
        os.remove(final)
        raise
    return final


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.extract")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout to extract instead of build/<cell>/layout/<cell>.gds "
                                  "(a copy; needs --run-dir)")
    ap.add_argument("--run-dir", help="folder of the run instead of build/<cell>/extract")
    a = ap.parse_args(argv)
    common.cell_arg([a.cell], "extract")
    if bool(a.gds) != bool(a.run_dir):
        common.fail("--gds and --run-dir go together: build/<cell>/extract/ is only for the "
                    "build's own layout")
    if a.gds:
        rd = os.path.abspath(a.run_dir)
        if rd == os.path.abspath(os.path.join(common.BUILD, a.cell, "extract")):
            common.fail(f"--run-dir {a.run_dir} is the build's own extraction folder")
        print(rc_netlist(a.cell, a.gds, a.run_dir,
                         f"python3 -m ondivra.extract {a.cell} --gds {rel(a.gds)} "
                         f"--run-dir {rel(a.run_dir)}"))
    else:
        print(rc_cell(a.cell))


def rel(p):
    r = os.path.relpath(os.path.abspath(p), common.REPO)
    return p if r.startswith("..") else r


if __name__ == "__main__":
    common.cli(main)
