"""netgen LVS of a layout netlist against a schematic netlist, read strictly.

    lvs(layout_netlist, schematic_netlist, top, rundir) -> dict
    python -m ondivra.lvs <cell>   ->  build/<cell>/lvs/lvs.ok, lvs.json, netgen report

Either netlist may be SPICE or Verilog (netgen reads both; a routed block's netlist written
with power pins works as the schematic).  netgen runs with our setup file, which sources the
kit's sky130A_setup.tcl and then tightens the W/L tolerance of every device class from the
kit's 1% to 1e-4 (relative): the kit's 1% hides a 5 nm width change on a 0.74 um device.
The tolerance is read back from netgen for every transistor class of both netlists; a setup
that netgen could not read without error, or a class without 1e-4 on w and l, stops the run
with an error naming the setup file (never netgen's 1% left in place silently).
The tolerance applies to the device netgen compares: the kit's setup joins transistors of one
class on the same nodes and of equal L (parallel {w add}, {l critical}), so of two equal
parallel fingers (the E-TSPC stage-3 pfets) one must move by 2 x 1e-4 in W to move their sum
past it; their L is compared one by one.

A run passes only if, reading netgen's whole output and report:
  * the last "Final result:" is `Circuits match uniquely.` and nothing says "Property errors
    were found", "do not match", "failed pin matching", "**Mismatch**" or pin lists "altered";
  * every "Subcircuit pins" table ends in `Cell pin lists are equivalent.`;
  * both netlists' top cells have the same pins in the same order, and that order is the
    cell's own (port_order: cells/<cell>/cell.yaml, signal pins then power pins, for a cell of
    this library; the schematic netlist's for any other top, e.g. a routed block).  A
    positional instance (`X... A Y VPWR ... cell`) connects by this order, and netgen matches
    a top cell's pins by name only, so two ports swapped in a `.subckt` line pass netgen and
    are caught here.  The layout netlist has no order of its own (Magic writes its ports in
    label order): when it holds the same pins, netgen reads a copy with its ports put in the
    reference order (layout.ports.spice);
  * device and net counts are equal on both sides and non-zero.
Cells without any element on both sides (a fill cell) are compared through a probe wrapper:
each netlist gets a cell `<top>__probe` that instantiates the cell and hangs one 1 kohm
resistor on each of its pins.  netgen then compares a real circuit whose nets are the cell's
pins, so a short between two pins (Magic writes it as a 0-ohm resistor), a missing pin or two
pins swapped fails, where a bare comparison would print "has no elements ... Not checked".
"""
import json
import os
import re

from ondivra import common, extract, netlist

TOLERANCE = 1e-4
FAIL_PATTERNS = [r"Property errors were found", r"do not match", r"failed pin matching",
                 r"\*\*Mismatch\*\*", r"altered to match", r"has no elements",
                 r"Not checked", r"property errors", r"are shorted", r"zero-valued device",
                 r"Flattened mismatched"]


TOL_TAG = "ONDIVRA_TOLERANCE"


def _setup_file(rundir):
    """Our netgen setup: the kit's sky130A_setup.tcl, then W/L tolerance TOLERANCE on every
    device class that has a w or l property, in both circuits, read back and printed
    (`ONDIVRA_TOLERANCE circuit<c> <class> <w|l> <tolerance>`) for check_setup.
    No catch: a property command that fails is an error that netgen reports ("There were errors
    reading the setup file") and check_setup turns into a failure naming this file."""
    tol = TOLERANCE
    kit = common.pdk_path("libs.tech", "netgen", "sky130A_setup.tcl")
    path = os.path.join(rundir, "ondivra_setup.tcl")
    with open(path, "w") as f:
        f.write(common.header("python3 -m ondivra.lvs (ondivra/lvs.py)"))
        f.write(f"source {{{kit}}}\n")
        f.write("# tighten the kit's 1% W/L tolerance: a 5 nm width change must be a property "
                "error; each class's tolerance is read back and printed for ondivra/lvs.py\n")
        f.write(f"foreach c {{1 2}} {{\n"
                f"  foreach dev [cells list -all -circuit$c] {{\n"
                f"    set keys {{}}\n"
                f"    foreach p [property \"-circuit$c $dev\"] {{\n"
                f"      lappend keys [string tolower [lindex $p 0]]\n"
                f"    }}\n"
                f"    if {{\"w\" ni $keys && \"l\" ni $keys}} continue\n"
                f"    property \"-circuit$c $dev\" tolerance {{w {tol}}} {{l {tol}}}\n"
                f"    foreach p [property \"-circuit$c $dev\"] {{\n"
                f"      set k [string tolower [lindex $p 0]]\n"
                f"      if {{$k in {{w l}}}} {{\n"
                f"        puts \"{TOL_TAG} circuit$c $dev $k [lindex $p 2]\"\n"
                f"      }}\n"
                f"    }}\n"
                f"  }}\n"
                f"}}\n")
    return path


def mos_classes(paths):
    """Kit transistor classes (sky130_fd_pr__*fet*) instantiated in SPICE files (Verilog
    files skipped)."""
    out = set()
    for path in paths:
        if _is_verilog(path):
            continue
        for ln in extract._joined(path):
            tok = ln.split()
            if tok and tok[0][:1].upper() in ("X", "M"):
                out |= {t for t in tok[1:] if re.fullmatch(r"sky130_fd_pr__\w*fet\w*", t)}
    return out


def check_setup(out, setup, log, circuits):
    """Fail (naming the setup file) unless netgen read the setup without error and every
    transistor class of each circuit ({1: classes, 2: classes}) has w and l tolerance
    TOLERANCE as read back from netgen."""
    tolerance = TOLERANCE
    bad = []
    for ln in out.splitlines():
        if "errors reading the setup file" in ln or re.match(r"Error .*\(ignoring\)", ln):
            bad.append(ln.strip())
    got = {}
    for c, dev, key, val in re.findall(rf"^{TOL_TAG} circuit([12]) (\S+) ([wl]) (\S+)$", out,
                                       re.M):
        got[(int(c), dev, key)] = val
    for (c, dev, key), val in sorted(got.items()):
        try:
            ok = abs(float(val) - tolerance) <= 1e-12
        except ValueError:
            ok = False
        if not ok:
            bad.append(f"circuit{c} {dev} {key} tolerance {val}, not {tolerance}")
    for c, classes in sorted(circuits.items()):
        for dev in sorted(classes):
            for key in ("w", "l"):
                if (c, dev, key) not in got:
                    bad.append(f"circuit{c} {dev}: no {key} tolerance read back")
    if bad:
        common.fail(f"{setup}: netgen did not set the W/L property tolerance {tolerance} "
                    f"(netgen log {log}): " + "; ".join(bad))
    return got


def _is_verilog(path):
    return os.path.splitext(path)[1].lower() in (".v", ".vg", ".sv")


def top_ports(path, top):
    """Pin names of the top cell of a SPICE (.subckt) or Verilog (module) netlist."""
    common.need_file(path, "netlist")
    if _is_verilog(path):
        with open(path) as f:
            text = re.sub(r"//.*", "", f.read())
        m = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;", text, re.S)
        if not m:
            return None
        return [re.split(r"[\s\]]+", p.strip())[-1] for p in m.group(1).split(",") if p.strip()]
    return extract.parse_ports(path, top)


def port_order(top, schematic_netlist):
    """(order, source): the port order of `top` that a positional instance connects by.  For a
    cell of this library, its cells/<cell>/cell.yaml (signal pins, then power pins:
    netlist.cell_pins), the order its schematic netlist, R+C netlist and benches follow; for
    any other top (a routed block, whose netlist is the only definition of its ports) the
    schematic netlist's own order."""
    facts = os.path.join(common.CELLS_DIR, top, "cell.yaml")
    if os.path.exists(facts):
        return netlist.cell_pins(top)[0], facts
    return top_ports(schematic_netlist, top), schematic_netlist


def top_elements(path, top):
    """Element lines of `.subckt top` (SPICE), or None for Verilog / absent."""
    if _is_verilog(path):
        return None
    body, inside = [], False
    for ln in extract._joined(path):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == top:
            inside = True
        elif inside and tok[0].lower() == ".ends":
            return body
        elif inside and tok[0][0].isalpha():
            body.append(ln)
    return None


def _probe_copy(path, top, out):
    """Copy a SPICE netlist and add `<top>__probe`: the cell with a 1 kohm resistor per pin."""
    ports = extract.parse_ports(path, top)
    with open(path) as f:
        text = f.read()
    lines = [f".subckt {top}__probe " + " ".join(f"{p}__p" for p in ports),
             f"Xcell {' '.join(ports)} {top}"]
    lines += [f"Rprobe_{p} {p} {p}__p 1000" for p in ports]
    lines += [".ends", ""]
    with open(out, "w") as f:
        f.write(text.rstrip("\n") + "\n\n* probe wrapper (ondivra.lvs): one resistor per pin\n")
        f.write("\n".join(lines))
    return out


def parse_netgen(text):
    """Counts and verdicts from netgen's stdout + report."""
    finals = re.findall(r"Final result:\s*\n?\s*(.+)", text)
    devs = re.findall(r"Circuit 1 contains (\d+) devices?, Circuit 2 contains (\d+) devices?", text)
    nets = re.findall(r"Circuit 1 contains (\d+) nets?,\s+Circuit 2 contains (\d+) nets?", text)
    bad = sorted({m.group(0) for p in FAIL_PATTERNS for m in re.finditer(p, text)})
    return {
        "final": finals[-1].strip() if finals else None,
        "devices": [int(x) for x in devs[-1]] if devs else None,
        "nets": [int(x) for x in nets[-1]] if nets else None,
        "failure_lines": bad,
    }


def lvs(layout_netlist, schematic_netlist, top, rundir, layout_includes=(),
        schematic_includes=()):
    """Run netgen; return a dict with 'ok', the counts and every reason it failed.
    *_includes: netlists read into the same side first (e.g. the cells' SPICE under a
    block's Verilog)."""
    os.makedirs(rundir, exist_ok=True)
    checks = [(layout_netlist, "layout netlist"), (schematic_netlist, "schematic netlist")]
    checks += [(p, "netlist") for p in list(layout_includes) + list(schematic_includes)]
    for path, what in checks:
        common.need_file(path, what)
    lay_ports = top_ports(layout_netlist, top)
    sch_ports = top_ports(schematic_netlist, top)
    if lay_ports is None:
        common.fail(f"no cell {top} in the layout netlist {layout_netlist}")
    if sch_ports is None:
        common.fail(f"no cell {top} in the schematic netlist {schematic_netlist}")
    ref, ref_source = port_order(top, schematic_netlist)
    lay_extracted = lay_ports
    if (not _is_verilog(layout_netlist) and lay_ports != ref
            and sorted(lay_ports) == sorted(ref) and len(set(ref)) == len(ref)):
        layout_netlist = extract.reorder_ports(
            layout_netlist, top, ref, os.path.join(rundir, "layout.ports.spice"),
            common.header(f"python3 -m ondivra.lvs (ondivra/lvs.py): {layout_netlist} with "
                          f"the ports of {top} in the order of {ref_source}", "*"))
        lay_ports = top_ports(layout_netlist, top)
    port_files = {"schematic": schematic_netlist, "layout": layout_netlist}
    lay_el = top_elements(layout_netlist, top)
    sch_el = top_elements(schematic_netlist, top)
    compare = top
    mode = "direct"
    if lay_el == [] and sch_el == []:
        mode = "probe"
        compare = f"{top}__probe"
        layout_netlist = _probe_copy(layout_netlist, top,
                                     os.path.join(rundir, "layout.probe.spice"))
        schematic_netlist = _probe_copy(schematic_netlist, top,
                                        os.path.join(rundir, "schematic.probe.spice"))
    setup = _setup_file(rundir)
    report = os.path.join(rundir, "netgen.report")
    if os.path.exists(report):
        os.remove(report)
    log = os.path.join(rundir, "netgen.log")
    script = os.path.join(rundir, "netgen.tcl")

    def readnet(var, files):
        lines = []
        for i, f in enumerate(files):
            fmt = "verilog" if _is_verilog(f) else "spice"
            tail = "" if i == 0 else f" ${var}"
            lines.append(f"{'set ' + var + ' [' if i == 0 else ''}readnet {fmt} "
                         f"{{{os.path.abspath(f)}}}{tail}{']' if i == 0 else ''}")
        return lines

    with open(script, "w") as f:
        f.write(common.header("python3 -m ondivra.lvs (ondivra/lvs.py)"))
        f.write("\n".join(readnet("c1", list(layout_includes) + [layout_netlist])
                          + readnet("c2", list(schematic_includes) + [schematic_netlist])
                          + [f'lvs "$c1 {compare}" "$c2 {compare}" {{{setup}}} {{{report}}}',
                             "quit", ""]))
    out = common.run([common.tool("netgen"), "-batch", "source", script], cwd=rundir, log=log,
                     check=False)
    tolerances = check_setup(out, setup, log, {
        1: mos_classes(list(layout_includes) + [layout_netlist]),
        2: mos_classes(list(schematic_includes) + [schematic_netlist])})
    rep = open(report).read() if os.path.exists(report) else ""
    r = parse_netgen(out + "\n" + rep)
    pin_tables = rep.count("Subcircuit pins:")
    pin_equiv = rep.count("Cell pin lists are equivalent.")
    r["pin_tables"], r["pin_tables_equivalent"] = pin_tables, pin_equiv
    reasons = []
    if not rep:
        reasons.append(f"netgen wrote no report ({report})")
    if r["final"] != "Circuits match uniquely.":
        reasons.append(f"final result is {r['final']!r}, not 'Circuits match uniquely.'")
    if r["failure_lines"]:
        reasons.append("netgen reports: " + "; ".join(r["failure_lines"]))
    if pin_tables == 0 or pin_equiv != pin_tables:
        reasons.append(f"{pin_tables} pin tables in the report, {pin_equiv} of them "
                       f"'Cell pin lists are equivalent.'")
    if sorted(lay_ports) != sorted(sch_ports):
        reasons.append(f"pins differ: layout {sorted(lay_ports)} vs schematic {sorted(sch_ports)}")
    for side, ports in (("schematic", sch_ports), ("layout", lay_ports)):
        if ports != ref:
            reasons.append(f"port order differs: the {side} netlist {port_files[side]} has "
                           f"`.subckt {top} {' '.join(ports)}`, {ref_source} gives "
                           f"{' '.join(ref)} (a positional instance connects by this order)")
    if not r["devices"] or r["devices"][0] != r["devices"][1]:
        reasons.append(f"device counts differ or missing: {r['devices']}")
    if not r["nets"] or r["nets"][0] != r["nets"][1] or r["nets"][0] == 0:
        reasons.append(f"net counts differ, zero or missing: {r['nets']}")
    if r["devices"] and r["devices"][1] == 0:
        reasons.append("netgen counted no device (a cell without any is compared via its probe "
                       "wrapper, which has one per pin)")
    r.update({"ok": not reasons, "reasons": reasons, "top": top, "mode": mode,
              "compared_cell": compare, "pins": sorted(sch_ports),
              "layout_pins": sorted(lay_ports), "port_order": sch_ports,
              "layout_port_order": lay_ports, "layout_port_order_extracted": lay_extracted,
              "reference_port_order": ref, "port_order_source": ref_source,
              "cell_devices": [None if lay_el is None else len(lay_el),
                               None if sch_el is None else len(sch_el)],
              "layout_netlist": os.path.abspath(layout_netlist),
              "schematic_netlist": os.path.abspath(schematic_netlist),
              "report": report, "log": log, "setup": setup, "w_l_tolerance": TOLERANCE,
              "tolerances_read_back": {f"circuit{c} {d} {k}": v
                                       for (c, d, k), v in sorted(tolerances.items())}})
    return r


def lvs_cell(cell, gds=None, rundir=None, **extract_options):
    """Extract `cell` (pin shapes clipped, `extract unique`) and LVS it against its
    schematic netlist.  Writes lvs.json always and lvs.ok only on a pass."""
    rundir = rundir or common.run_dir(cell, "lvs")
    os.makedirs(rundir, exist_ok=True)
    ok_file = os.path.join(rundir, "lvs.ok")
    if os.path.exists(ok_file):
        os.remove(ok_file)
    gds = gds or common.gds_path(cell)
    common.need_file(gds, f"layout of {cell}")
    sch = os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice")
    common.need_file(sch, f"schematic netlist of {cell} (make {os.path.relpath(sch, common.REPO)})")
    lay = extract.extract_lvs(gds, cell, os.path.join(rundir, "extract"), **extract_options)
    r = lvs(lay, sch, cell, rundir)
    r["gds"] = os.path.abspath(gds)
    with open(os.path.join(rundir, "lvs.json"), "w") as f:
        json.dump(r, f, indent=1)
    if not r["ok"]:
        common.fail(f"LVS of {cell} failed ({r['report']}): " + " | ".join(r["reasons"]))
    with open(ok_file, "w") as f:
        f.write(common.header(f"python3 -m ondivra.lvs {cell}"))
        f.write(f"{cell}: Circuits match uniquely ({r['mode']}); devices {r['devices']}, "
                f"nets {r['nets']}, ports in cell.yaml order {' '.join(r['port_order'])}\n")
    return r


def main(argv):
    common.cell_arg(argv, "lvs")
    r = lvs_cell(argv[0])
    print(f"{argv[0]}: LVS clean ({r['mode']}): devices {r['devices']}, nets {r['nets']}, "
          f"pins {len(r['pins'])}")


if __name__ == "__main__":
    common.cli(main)
