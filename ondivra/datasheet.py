"""One-page datasheet of a cell, from the build's measured results.

Run: python3 -m ondivra.datasheet <cell> <out.md>   (make build/reports/<cell>.md)
The committed copy is cells/<cell>/report.md (`make update-lib`); tests/test_datasheet.py
checks that it agrees with the regenerated one.

Reads: cells/<cell>/cell.yaml, build/lib/ondivra.lef (SIZE), build/<cell>/char/<corner>.json
(extracted RC netlist, ngspice), build/<cell>/drc/drc.json, build/<cell>/lvs/lvs.json,
build/<cell>/funcsim/funcsim.ok and, for the tap, its well-tie measurement.
Every number states its corner, slew, load and netlist.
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


def build(cell, lef):
    facts = yaml.safe_load(open(os.path.join(common.cell_dir(cell), "cell.yaml")))
    w, h = lef_size(cell, lef)
    chars = [_load_json(os.path.join(common.BUILD, cell, "char", f"{k['name']}.json"),
                        f"characterization of {cell} at {k['name']}") for k in common.corners()]
    drc = _load_json(os.path.join(common.BUILD, cell, "drc", "drc.json"), f"DRC result of {cell}")
    lvs = _load_json(os.path.join(common.BUILD, cell, "lvs", "lvs.json"), f"LVS result of {cell}")
    out = [f"# {cell}", "",
           common.header(f"python3 -m ondivra.datasheet {cell} <out.md>", "<!--").rstrip()
           + " -->", "",
           f"{facts['description']}.", "",
           f"Size {w:.2f} x {h:.2f} um ({facts['sites']} site{'s' if facts['sites'] > 1 else ''} "
           f"of ondivra_site), "
           f"area {w * h:.4f} um2. Pins: "
           + ", ".join([f"{p} ({d['direction']})" for p, d in facts["pins"].items()]
                       + [f"{p} ({k})" for p, k in facts["power"].items()]) + ".", ""]
    mag = drc["magic_between_taps"]
    mr = drc["mr_between_taps"]
    out += ["## Checks", "",
            "| check | result |", "|---|---|",
            f"| Magic drc(full), between two tap cells | {mag['count']} errors on "
            f"{mag['checked_area_um2']} um2 |",
            f"| KLayout sky130A_mr.drc (feol, beol, offgrid), between taps | {mr['violations']} "
            f"violations, {mr['rules_run']} of {mr['rules_defined']} rules ran |",
            f"| netgen LVS against the xschem schematic | {lvs['final']} Devices "
            f"{lvs['devices'][0]}/{lvs['devices'][1]}, nets {lvs['nets'][0]}/{lvs['nets'][1]} |",
            ""]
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
