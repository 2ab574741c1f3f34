"""Netlist a cell's xschem schematic headless with the kit's xschemrc.

Run: python -m ondivra.netlist <cell>   ->  build/<cell>/netlist/<cell>.spice

The kit's xschemrc is copied into the run folder (the kit is never touched) and xschem
runs in LVS mode (`lvs_netlist`: the symbols' lvs_format, W/L/nf/m only) with the top
level written as `.subckt <cell> <pins>`.  xschem exits 0 on a missing symbol, so the
log and the netlist are read: any "IS MISSING", "Symbol not found" or "Error" line, an
absent or port-less subckt, a logic cell without devices, or pins that differ from the
cell's cell.yaml is a clear error naming the .sch.

Each run gives xschem a HOME of its own in the run folder (<run folder>/home, with its .xschem
made before xschem starts).  xschem makes ~/.xschem at start-up, looking first and failing
("Tcl_AppInit(): failure creating ~/.xschem") when another xschem made it in between, as make
-j's parallel netlist runs under a fresh HOME do now and then; and the kit's xschemrc puts
~/.xschem/xschem_library on the symbol path.  With a HOME per run, parallel runs share
nothing, a user's own symbols or settings never enter a netlist, and the user's HOME is not
written.
"""
import os
import re
import shutil

import yaml

from ondivra import common

XSCHEM_TCL = "set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}"
BAD_LINE = re.compile(r"IS MISSING|Symbol not found|^\s*Error\b|\bError:", re.I)


def parse_subckt(path, name):
    """(ports, body lines) of `.subckt name` in a SPICE file, or None if absent."""
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    ports, body, inside = None, [], False
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1] == name:
            ports = [t for t in tok[2:] if "=" not in t]
            inside = True
        elif inside and key == ".ends":
            return ports, body
        elif inside and not tok[0].startswith("*"):
            body.append(ln)
    return None


def cell_pins(cell):
    """Pins a cell must have: its signal pins and its power pins (cells/<cell>/cell.yaml)."""
    path = os.path.join(common.cell_dir(cell), "cell.yaml")
    common.need_file(path, f"facts of {cell}")
    with open(path) as f:
        facts = yaml.safe_load(f)
    return list((facts.get("pins") or {}).keys()) + list((facts.get("power") or {}).keys()), facts


def xschem_netlist(sch, name, rundir):
    """Netlist `sch` into rundir/<name>.spice with the kit's xschemrc; return its path."""
    common.need_file(sch, "schematic")
    rc_kit = common.pdk_path("libs.tech", "xschem", "xschemrc")
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(rc_kit, os.path.join(rundir, "xschemrc"))
    out = os.path.join(rundir, f"{name}.xschem.spice")
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(rundir, "xschem.log")
    home = os.path.join(rundir, "home")          # this run's own HOME (the module's docstring)
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    cmd = [common.tool("xschem"), "-r", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc",
           "--tcl", XSCHEM_TCL, "-o", rundir, "--netlist_filename", os.path.basename(out),
           os.path.abspath(sch)]
    text = common.run(cmd, cwd=rundir, log=log, check=False, env={"HOME": home})
    if os.path.exists(out):
        with open(out) as f:
            text += "\n" + f.read()
    bad = [ln.strip() for ln in text.splitlines() if BAD_LINE.search(ln)]
    if bad:
        common.fail(f"xschem could not netlist {sch}: " + "; ".join(dict.fromkeys(bad))
                    + f" (log {log})")
    if not os.path.exists(out) or os.path.getsize(out) == 0:
        common.fail(f"xschem wrote no netlist for {sch} (log {log})")
    return out


def netlist_cell(cell):
    sch = os.path.join(common.cell_dir(cell), f"{cell}.sch")
    rundir = common.run_dir(cell, "netlist")
    final = os.path.join(rundir, f"{cell}.spice")
    if os.path.exists(final):
        os.remove(final)
    raw = xschem_netlist(sch, cell, rundir)
    sub = parse_subckt(raw, cell)
    if sub is None:
        common.fail(f"no `.subckt {cell}` ... `.ends` in the netlist of {sch} ({raw}); "
                    f"is the schematic file named after the cell?")
    ports, body = sub
    if not ports:
        common.fail(f"`.subckt {cell}` of {sch} has no pins (place ipin/opin/iopin symbols)")
    if len(set(ports)) != len(ports):
        common.fail(f"{sch}: repeated pin in `.subckt {cell} {' '.join(ports)}`")
    want, facts = cell_pins(cell)
    if sorted(ports) != sorted(want):
        common.fail(f"{sch}: pins {sorted(ports)} differ from cell.yaml's {sorted(want)}")
    devices = [ln for ln in body if ln[:1].upper() in "XMR"]
    if facts.get("kind") == "logic" and not devices:
        common.fail(f"{sch}: logic cell {cell} netlists with no device")
    with open(raw) as f:
        text = f.read()
    with open(final, "w") as f:
        f.write(common.header(f"python3 -m ondivra.netlist {cell}", "*"))
        f.write(text)
    return final


def main(argv):
    common.cell_arg(argv, "netlist")
    print(netlist_cell(argv[0]))


if __name__ == "__main__":
    common.cli(main)
