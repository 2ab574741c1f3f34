"""One-page datasheet of a cell, from the build's measured results.

Run: python3 -m ondivra.datasheet <cell> <out.md>   (make build/reports/<cell>.md)
The committed copy is cells/<cell>/report.md (`make update-lib`); tests/test_datasheet.py
checks that it agrees with the regenerated one.

Reads: cells/<cell>/cell.yaml, build/lib/ondivra.lef (SIZE), build/<cell>/char/<corner>.json
(extracted RC netlist, ngspice), build/<cell>/drc/drc.json, build/<cell>/lvs/lvs.json,
build/<cell>/funcsim/funcsim.ok and, for the tap, its well-tie measurement.
Every number states its corner, slew, load and netlist.

Sequential cells (kind: sequential; no Liberty yet, so no characterization) get their own page:
description, pins, area (LEF SIZE, which must be sites x 0.48 x 3.33) and transistor count
(schematic netlist build/<cell>/netlist/<cell>.spice), the area of the kit's D flip-flop
sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hs__dfxtp_1 beside it (their LEF SIZE, read at run
time), the behaviour and power-up of cell.yaml, its nodes (how each holds its level, the devices
on it), the sign-off checks (DRC, LVS, R+C extraction) and the proof section written by
ondivra.proof.report.section(cell) from build/<cell>/proof/.
"""
import json
import os
import re

import yaml

from ondivra import common

# table points shown for logic cells: (slew index, load index) of the 7x7 grid
POINTS = [(2, 1), (2, 3), (4, 5)]


def _load_json(path, what):
    common.need_file(path, what)
    with open(path) as f:
        return json.load(f)


def lef_size(cell, lef):
    text = open(common.need_file(lef, "regenerated LEF")).read()
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        common.fail(f"{lef}: no MACRO {cell} with a SIZE")
    return float(m.group(1)), float(m.group(2))


def fmt(v, digits=4):
    return f"{v:.{digits}g}"


def logic_section(cell, chars):
    out = []
    tt = chars[0]
    slews, loads = tt["index_1_slew_ns"], tt["index_2_load_pf"]
    for pin, p in tt["pins"].items():
        if p["direction"] != "input":
            continue
        out.append(f"Input pin {pin} capacitance (pF; rise / fall edge of {pin}, extracted RC "
                   f"netlist, slew {slews[2]:.4g} ns, output load {loads[0]:.4g} pF):\n")
        out.append("| corner | rise | fall |")
        out.append("|---|---|---|")
        for c in chars:
            q = c["pins"][pin]
            out.append(f"| {c['corner']} | {fmt(q['rise_capacitance'])} | {fmt(q['fall_capacitance'])} |")
        out.append("")
    for pin, p in tt["pins"].items():
        if p["direction"] != "output":
            continue
        out.append(f"Output {pin} = {p['function']}; max_capacitance (pF): " + ", ".join(
            f"{c['corner']} {fmt(c['pins'][pin]['max_capacitance'])}" for c in chars) + "\n")
        for arc_i, arc in enumerate(p["timing"]):
            out.append(f"Arc {arc['related_pin']} -> {pin} ({arc['timing_sense']}), extracted RC "
                       f"netlist; delay 50 %-50 %, transition 20-80 %, energy per output edge "
                       f"(Liberty internal power, pJ):\n")
            out.append("| corner | input slew (ns) | load (pF) | cell_rise (ns) | cell_fall (ns) "
                       "| rise_transition (ns) | fall_transition (ns) | rise energy (pJ) "
                       "| fall energy (pJ) |")
            out.append("|---|---|---|---|---|---|---|---|---|")
            for c in chars:
                t = c["pins"][pin]["timing"][arc_i]
                pw = [w for w in c["pins"][pin]["internal_power"]
                      if w["related_pin"] == arc["related_pin"]][0]
                for i, j in POINTS:
                    out.append(
                        f"| {c['corner']} | {c['index_1_slew_ns'][i]:.4g} | "
                        f"{c['index_2_load_pf'][j]:.4g} | {fmt(t['cell_rise'][i][j])} | "
                        f"{fmt(t['cell_fall'][i][j])} | {fmt(t['rise_transition'][i][j])} | "
                        f"{fmt(t['fall_transition'][i][j])} | {fmt(pw['rise_power'][i][j])} | "
                        f"{fmt(pw['fall_power'][i][j])} |")
            out.append("")
    return out


def tap_section(cell):
    path = os.path.join(common.BUILD, cell, "funcsim", "funcsim.ok")
    text = open(common.need_file(path, f"DC test result of {cell}")).read()
    # the netlist's sha256 is left out: the extracted file holds paths of the run
    lines = [re.sub(r"\s*\(sha256 [0-9a-f]+\)", "", ln) for ln in text.splitlines()
             if not ln.startswith("#")]
    return ["DC test on the extracted RC netlist (`python3 -m ondivra.funcsim`):", "", "```"] + \
        lines + ["```", ""]


def checks_rows(cell):
    """The sign-off rows every cell's page shows: DRC (both decks) and LVS."""
    drc = _load_json(os.path.join(common.BUILD, cell, "drc", "drc.json"), f"DRC result of {cell}")
    lvs = _load_json(os.path.join(common.BUILD, cell, "lvs", "lvs.json"), f"LVS result of {cell}")
    mag = drc["magic_between_taps"]
    mr = drc["mr_between_taps"]
    return ["| check | result |", "|---|---|",
            f"| Magic drc(full), between two tap cells | {mag['count']} errors on "
            f"{mag['checked_area_um2']} um2 |",
            f"| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps | {mr['violations']} "
            f"violations, {mr['rules_run']} of {mr['rules_defined']} rules ran |",
            f"| netgen LVS against the xschem schematic | {lvs['final']} Devices "
            f"{lvs['devices'][0]}/{lvs['devices'][1]}, nets {lvs['nets'][0]}/{lvs['nets'][1]} |"]


def pins_text(facts):
    return ", ".join([f"{p} ({d['direction']}{', clock' if d.get('clock') else ''})"
                      for p, d in facts["pins"].items()]
                     + [f"{p} ({k})" for p, k in facts["power"].items()])


def build(cell, lef):
    facts = yaml.safe_load(open(os.path.join(common.cell_dir(cell), "cell.yaml")))
    if facts["kind"] == "sequential":
        return sequential_page(cell, facts, lef)
    w, h = lef_size(cell, lef)
    chars = [_load_json(os.path.join(common.BUILD, cell, "char", f"{k['name']}.json"),
                        f"characterization of {cell} at {k['name']}") for k in common.corners()]
    out = [f"# {cell}", "",
           common.header(f"python3 -m ondivra.datasheet {cell} <out.md>", "<!--").rstrip()
           + " -->", "",
           f"{facts['description']}.", "",
           f"Size {w:.2f} x {h:.2f} um ({facts['sites']} site{'s' if facts['sites'] > 1 else ''} "
           f"of ondivra_site), "
           f"area {w * h:.4f} um2. Pins: " + pins_text(facts) + ".", ""]
    out += ["## Checks", ""] + checks_rows(cell) + [""]
    out += ["## Leakage (nW, extracted RC netlist, static inputs)", "",
            "| corner | " + " | ".join((x["when"] or "all") for x in chars[0]["leakage"])
            + " | cell_leakage_power |",
            "|---|" + "---|" * (len(chars[0]["leakage"]) + 1)]
    for c in chars:
        out.append(f"| {c['corner']} | " + " | ".join(fmt(x["value_nw"]) for x in c["leakage"])
                   + f" | {fmt(c['cell_leakage_power_nw'])} |")
    out.append("")
    if facts["kind"] == "logic":
        out += ["## Timing and energy", ""] + logic_section(cell, chars)
    else:
        out += ["## DC test", ""] + tap_section(cell)
    out += ["Corners: " + "; ".join(f"{k['name']} = {k['process']}, {k['voltage']} V, "
                                     f"{k['temperature']} C" for k in common.corners())
            + ". Models: the kit's libs.tech/combined/sky130.lib.spice, cut to the devices the "
            "netlist uses (ondivra/models.py).", ""]
    return "\n".join(out)


# --------------------------------------------------------------------------- sequential cells
# The kit's D flip-flops whose area a sequential cell's page shows beside its own (LEF SIZE):
# (name, LEF file as parts under $PDK_ROOT/sky130A or $FLOW_HOME).
KIT_DFF = [("sky130_fd_sc_hd__dfxtp_1", "pdk",
            ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")),
           ("sky130_fd_sc_hs__dfxtp_1", "flow",
            ("platforms", "sky130hs", "lef", "sky130_fd_sc_hs_merged.lef"))]


def kit_lef_path(where, parts):
    if where == "pdk":
        return common.pdk_path(*parts)
    return common.need_file(os.path.join(common.flow_home(), *parts), "kit cell LEF")


def kit_dff_areas():
    """[(macro, lef path, width, height)] of KIT_DFF, read from the LEF SIZE (um)."""
    from ondivra.block.gds import lef_sizes
    out = []
    for name, where, parts in KIT_DFF:
        path = kit_lef_path(where, parts)
        sizes = lef_sizes(path)
        if name not in sizes:
            common.fail(f"{path}: no MACRO {name}")
        out.append((name, path) + sizes[name])
    return out


def transistor_count(cell, path=None):
    """Transistors of the cell's schematic netlist (build/<cell>/netlist/<cell>.spice): every
    sky130_fd_pr__ nfet/pfet instance of the subckt, times its m= multiplier and nf= fingers."""
    from ondivra import netlist
    path = path or os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice")
    sub = netlist.parse_subckt(common.need_file(path, f"schematic netlist of {cell}"), cell)
    if sub is None:
        common.fail(f"{path}: no .subckt {cell}")
    n = 0
    for ln in sub[1]:
        tok = ln.split()
        if tok and tok[0][:1].upper() in "XM" and any(
                re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", x) for x in tok[1:]):
            kv = {k.lower(): v for k, v in (x.split("=", 1) for x in tok if "=" in x)}
            n += int(float(kv.get("m", 1))) * int(float(kv.get("nf", 1)))
    return n


def rc_counts(cell):
    """(devices, resistors, capacitors) of the build's R+C netlist of the cell."""
    from ondivra import extract
    path = common.need_file(os.path.join(common.BUILD, cell, "extract", f"{cell}.rc.spice"),
                            f"R+C netlist of {cell}")
    counts = {"X": 0, "R": 0, "C": 0}
    inside = False
    for ln in extract._joined(path):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][:1].upper() in counts:
            counts[tok[0][:1].upper()] += 1
    return counts["X"], counts["R"], counts["C"]


def proof_section(cell):
    """The proof section of ondivra.proof.report (the proof package), as lines."""
    try:
        from ondivra.proof import report
    except ImportError as e:
        common.fail(f"the datasheet of {cell} needs the proof package's report "
                    f"(ondivra/proof/report.py, section(cell)), which cannot be imported: {e}")
    if not hasattr(report, "section"):
        common.fail(f"{report.__file__}: no section(cell) for the datasheet")
    sec = report.section(cell)
    lines = sec.splitlines() if isinstance(sec, str) else list(sec)
    if not any(ln.strip() for ln in lines):
        common.fail(f"ondivra.proof.report.section({cell!r}) is empty")
    return lines


def behaviour_lines(facts):
    from ondivra.verilog import behaviour
    clk, state, outs = behaviour(facts)
    d = facts.get("divide") or {}
    out = [f"On each rising edge of {clk}, all at once (Liberty function syntax; the Verilog "
           f"model's regs are {', '.join(state)}, named after the nodes below):", ""]
    out += [f"    {r} <= {f}" for r, f in state.items()]
    out += [f"    {o} = {f}" for o, f in outs.items()]
    out.append("")
    if "ratio" in d:
        out.append(f"{', '.join(outs)} divides {clk} by {d['ratio']}.")
    elif "ratio_mc_high" in d:
        out.append(f"MC high: divides {clk} by {d['ratio_mc_high']}; MC low: divides by "
                   f"{d['ratio_mc_low']}.")
    out.append("")
    return out


def nodes_table(facts):
    per_node = (facts.get("devices") or {}).get("per_node") or {}
    out = ["| node | stage | kind | how it holds its level | devices on it |",
           "|---|---|---|---|---|"]
    for node, n in (facts.get("nodes") or {}).items():
        dev = ", ".join(f"{k} {v}" for k, v in (per_node.get(node) or {}).items())
        out.append(f"| {node} | {n.get('stage', '')} | {n.get('kind', '')} | "
                   f"{n.get('fight', '')} | {dev or 'see devices'} |")
    return out


def sequential_page(cell, facts, lef):
    w, h = lef_size(cell, lef)
    sites = facts["sites"]
    site = common.spec()["library"]["site"]
    area = sites * site["width"] * site["height"]
    if abs(w * h - area) > 1e-6:
        common.fail(f"{lef}: {cell} SIZE {w} x {h} is not {sites} sites x {site['width']} x "
                    f"{site['height']} (cell.yaml sites)")
    n_tr = transistor_count(cell)
    from ondivra.verilog import behaviour
    flops = len(behaviour(facts)[1])          # one state reg per flip-flop
    power_up = str(facts.get("power_up") or "").strip().rstrip(".")
    if not power_up:
        common.fail(f"cells/{cell}/cell.yaml: a sequential cell must state its power_up")
    out = [f"# {cell}", "",
           common.header(f"python3 -m ondivra.datasheet {cell} <out.md>", "<!--").rstrip()
           + " -->", "",
           f"{facts['description']}.", "",
           f"Size {w:.2f} x {h:.2f} um ({sites} sites of ondivra_site), area {area:.4f} um2; "
           f"{n_tr} transistors (schematic netlist). Pins: " + pins_text(facts) + ".", ""]
    kit = kit_dff_areas()
    out.append(f"Area beside the kit's D flip-flop (LEF SIZE; this cell holds {flops} "
               f"flip-flop{'s' if flops > 1 else ''}): " + "; ".join(
                   f"{name} {kw:.2f} x {kh:.2f} = {kw * kh:.2f} um2"
                   + (f" ({flops} x = {flops * kw * kh:.2f} um2)" if flops > 1 else "")
                   + f", ours {area / (flops * kw * kh):.2f} x that"
                   for name, _, kw, kh in kit) + ".")
    out.append("")
    out += ["## Behaviour", ""] + behaviour_lines(facts)
    out += ["## Power-up", "", power_up[:1].upper() + power_up[1:] + ".", ""]
    out += ["## Nodes", "",
            "Inner nodes (cells/" + cell + "/cell.yaml) and the devices on each:", ""]
    out += nodes_table(facts) + [""]
    x, r, c = rc_counts(cell)
    out += ["## Checks", ""] + checks_rows(cell)
    out.append(f"| Magic R+C extraction (extresist, each capacitance once) | {x} devices, "
               f"{r} resistors, {c} capacitors; ngspice DC operating point at tt |")
    out.append("")
    out += ["## Proofs", ""] + proof_section(cell) + [""]
    out += ["No Liberty, specify block or characterization yet: the timing views of sequential "
            "cells are not built (UNMET.md: view.liberty, view.verilog). Models: the kit's "
            "libs.tech/combined/sky130.lib.spice, "
            "cut to the devices the netlist uses (ondivra/models.py).", ""]
    return "\n".join(out)


def main(argv):
    if len(argv) != 2:
        common.fail("usage: python3 -m ondivra.datasheet <cell> <out.md>")
    cell, out = argv
    text = build(cell, os.path.join(common.BUILD, "lib", "ondivra.lef"))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    print(out)


if __name__ == "__main__":
    common.cli(main)
