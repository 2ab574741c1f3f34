"""A routed test block, end to end: `make block` -> build/block/signoff.ok (the spine,
flow/spine.yaml) and build/block_mixed/signoff.ok (the mixed block, flow/mixed.yaml: our
cells with sky130_fd_sc_hs cells, signed off at the corners both libraries have).

Steps (each a module of this package; every step fails with a clear error):
  1. platform  the OpenROAD-flow-scripts platform `ondivra`, built outside the repo
  2. netlist   the pre-mapped netlist (flow/<block>.yaml)
  3. gds       GDS inputs of the merge: no cell name twice, LEF SIZE = prBoundary
  4. flow      place and route, run once to the end
  5. netcheck  final netlist = input netlist; every power pin connected; DEF = netlist
  6. gds       merged GDS: each cell equals its own GDS, placed as in the DEF
  7. drc       layers are the kit's; pins 16 -> 20; sky130A_mr.drc; Magic drc(full)
  8. lvs       flat Magic extraction + netgen against the power-pin netlist (a kit cell's
               reference: Magic's extraction of the kit's GDS)
  9. sta       OpenRCX + OpenSTA at each of the block's corner-RC pairs, then the block's
               verdict (sta.verdict: zero of each count at every pair)
Writes <block dir>/summary.json and summary.md always, signoff.ok only when all pass.

Run: python3 -m ondivra.block [--views DIR] [--block spine|mixed]
"""
import argparse
import json
import os
import re
import shutil
import time

from ondivra import common
from ondivra.block import drc as block_drc, flow as block_flow, gds as block_gds
from ondivra.block import lvs as block_lvs, netcheck as block_netcheck, netlist as block_netlist
from ondivra.block import paths as block_paths, platform as block_platform, sta as block_sta

CMD = "python3 -m ondivra.block"


def flow_log_facts(logs, n_logic):
    """The flow's own words: power pins connected before dont_touch, dont_touch kept."""
    synth = open(common.need_file(os.path.join(logs, "1_synth.log"), "flow log")).read()
    m = re.search(r"ONDIVRA: power pins connected, dont_touch on (\d+) instances and (\d+) "
                  r"signal nets", synth)
    if not m:
        common.fail(f"{logs}/1_synth.log: the post-synth hook did not connect power pins "
                    f"and set dont_touch")
    final = open(common.need_file(os.path.join(logs, "6_report.log"), "flow log")).read()
    f = re.search(r"ONDIVRA: final instances (\d+), dont_touch (\d+)", final)
    if not f:
        common.fail(f"{logs}/6_report.log: the final hook did not run")
    if int(m.group(1)) != n_logic or int(f.group(2)) != n_logic:
        common.fail(f"dont_touch on {m.group(1)} instances after synthesis and {f.group(2)} at "
                    f"the end; the netlist has {n_logic} logic instances")
    return {"dont_touch_instances": int(m.group(1)), "dont_touch_nets": int(m.group(2)),
            "final_instances": int(f.group(1)), "final_dont_touch": int(f.group(2))}


def taps_per_row(def_path):
    """Every row holds at least one tap cell (nwell.4)."""
    text = open(common.need_file(def_path, "DEF")).read()
    rows = {int(m.group(1)) for m in re.finditer(r"^ROW \S+ \S+ \d+ (\d+)", text, re.M)}
    taps = {}
    for m in re.finditer(rf"^\s*-\s+\S+\s+{common.TAP_CELL}\b.*?\(\s*(\d+)\s+(\d+)\s*\)", text, re.M):
        taps.setdefault(int(m.group(2)), []).append(int(m.group(1)))
    if not rows:
        common.fail(f"{def_path}: no ROW")
    empty = sorted(rows - set(taps))
    if empty:
        common.fail(f"{def_path}: rows at y = {[y / 1000 for y in empty]} um hold no "
                    f"{common.TAP_CELL}")
    return {"rows": len(rows), "taps": sum(len(v) for v in taps.values())}


def junctions(def_path, lefs, kit_cells):
    """Side-by-side neighbours in the placed rows: {"ours|kit": n, "ours|ours": n, ...}
    (a pair counts when one cell's right edge is the next one's left edge in a row)."""
    text = open(common.need_file(def_path, "DEF")).read()
    unit = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M).group(1))
    width = {}
    for lef in lefs:
        width.update({m: round(w * unit) for m, (w, _) in block_gds.lef_sizes(lef).items()})
    rows = {}
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)\s.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                         text, re.M):
        master, x, y = m.group(1), int(m.group(2)), int(m.group(3))
        if master not in width:
            common.fail(f"{def_path}: master {master} is in no LEF of {lefs}")
        rows.setdefault(y, []).append((x, x + width[master], master))
    kit = set(kit_cells)
    out = {}
    for cells in rows.values():
        cells.sort()
        for (_, r0, a), (l1, _, b) in zip(cells, cells[1:]):
            if r0 == l1:
                key = "|".join(sorted("kit" if c in kit else "ours" for c in (a, b)))
                out[key] = out.get(key, 0) + 1
    return out


def markdown(s):
    L = [common.header(s.get("generated_by", CMD), "").strip(), "",
         f"# Routed block {s['design']}: sign-off summary", "",
         f"Result: **{'PASS' if s['ok'] else 'FAIL'}**", ""]
    c = s.get("cells", {})
    if c:
        L += ["## Cells", "", "| master | count |", "|---|---|"]
        L += [f"| {m} | {n} |" for m, n in sorted(c.items())]
        L += ["", f"Die {s['die_area_um']} um, core {s['core_area_um']} um, "
                  f"{s.get('rows', '?')} rows."]
        if s.get("junctions"):
            L += ["", "Side-by-side neighbours in the rows: "
                  + ", ".join(f"{k} {v}" for k, v in sorted(s["junctions"].items())) + "."]
    if "drc" in s:
        d = s["drc"]
        L += ["", "## DRC (merged GDS, pins 16 copied to 20)", "",
              f"* KLayout sky130A_mr.drc (feol, beol, offgrid): {d['klayout_mr']['violations']} "
              f"violations, {d['klayout_mr']['rules_run']} of {d['klayout_mr']['rules_defined']} "
              f"rules ran",
              f"* Magic drc(full), flat: {d['magic_full']['count']} errors on "
              f"{d['magic_full']['checked_area_um2']} um2"]
    if "lvs" in s:
        v = s["lvs"]
        L += ["", "## LVS (flat Magic extraction vs write_verilog -include_pwr_gnd)", "",
              f"* netgen: {v['final']}; devices {v['devices']}, nets {v['nets']}, "
              f"pins {len(v['pins'])}"]
    if "sta" in s:
        L += ["", "## Sign-off STA (OpenRCX with the kit's rules, OpenSTA)", "",
              "| corner | rc | worst setup slack (ns) | worst hold slack (ns) | setup | hold | "
              "slew | cap | fanout |", "|---|---|---|---|---|---|---|---|---|"]
        for name, r in s["sta"].items():
            L.append(f"| {name} | {r['rc']} | {r['setup_wns']:.4f} | {r['hold_wns']:.4f} | "
                     f"{r['setup_violations']} | {r['hold_violations']} | "
                     f"{r['max_slew_violations']} | {r['max_cap_violations']} | "
                     f"{r['max_fanout_violations']} |")
    L += ["", "## Run times (s)", "", "| step | seconds |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in s["seconds"].items()]
    if s.get("error"):
        L += ["", f"Error: {s['error']}"]
    return "\n".join(L) + "\n"


def write_summary(s, bdir):
    with open(os.path.join(bdir, "summary.json"), "w") as f:
        json.dump(s, f, indent=1, default=str)
    with open(os.path.join(bdir, "summary.md"), "w") as f:
        f.write(markdown(s))


def run(views_folder=None, name="spine"):
    bdir = block_paths.block_dir(name)
    ok_file = os.path.join(bdir, "signoff.ok")
    if os.path.exists(ok_file):
        os.remove(ok_file)
    facts = block_paths.facts(name)
    design = facts["design"]
    cmd = CMD + ("" if name == "spine" else f" --block {name}")
    kit_cells = list(facts.get("kit_cells") or [])
    s = {"generated_by": cmd, "block": name, "design": design, "ok": False, "seconds": {},
         "die_area_um": facts["die_area"], "core_area_um": facts["core_area"],
         "kit_cells": kit_cells}
    t_all = time.time()

    def step(name, fn, *a, **k):
        t0 = time.time()
        try:
            return fn(*a, **k)
        finally:
            s["seconds"][name] = round(time.time() - t0, 1)

    try:
        platform, views = step("platform", block_platform.build, None, views_folder, name)
        s["platform"] = platform
        s["views"] = views
        netlist_v = step("netlist", block_netlist.write, None, name)
        s["netlist"] = netlist_v
        gds_files = [os.path.join(platform, "gds", f"{c}.gds") for c in common.CELLS]
        lefs = [views["ondivra.lef"]]
        kit_gds = None
        if kit_cells:
            kit_gds = os.path.join(platform, "gds", block_platform.HS_GDS)
            gds_files.append(kit_gds)
            lefs.append(os.path.join(platform, "lef", block_platform.HS_LEF))
        owner = step("gds_inputs", block_gds.check_inputs, gds_files, lefs)
        res, _ = step("flow", block_flow.run, platform, netlist_v, name)
        s["results"] = res
        f = {k: os.path.join(res, k) for k in block_flow.RESULTS}
        logs = block_paths.logs_dir(design, name)

        def netcheck():
            r = block_netcheck.check(netlist_v, f["6_final_pwr.v"], f["6_final.def"])
            block_netcheck.compare(netlist_v, f["6_final.v"])
            n_logic = sum(n for m, n in r["instances"].items()
                          if m not in block_netcheck.physical_masters())
            r["flow_log"] = flow_log_facts(logs, n_logic)
            r["rows"] = taps_per_row(f["6_final.def"])
            return r
        nc = step("netcheck", netcheck)
        s["cells"], s["rows"] = nc["instances"], nc["rows"]["rows"]
        s["netcheck"] = nc
        s["junctions"] = junctions(f["6_final.def"], lefs, kit_cells)
        s["merged_placed"] = step("gds_merged", block_gds.check_merged, f["6_final.gds"], design,
                                  owner, f["6_final.def"])
        d = step("drc", block_drc.check, f["6_final.gds"], design, os.path.join(bdir, "drc"),
                 list(owner))
        s["drc"] = d
        if not d["ok"]:
            common.fail(f"DRC of the block: {d['klayout_mr']['violations']} KLayout, "
                        f"{d['magic_full']['count']} Magic errors ({d['klayout_mr']['report']}, "
                        f"{d['magic_full']['log']})")
        v = step("lvs", block_lvs.check, d["checked_gds"], f["6_final_pwr.v"], design,
                 os.path.join(bdir, "lvs"), kit_gds)
        s["lvs"] = {k: v[k] for k in ("ok", "final", "devices", "nets", "pins", "reasons",
                                      "report", "reference_instances", "port_labels")}
        if not v["ok"]:
            common.fail("LVS of the block: " + " | ".join(v["reasons"]))
        sdir = os.path.join(bdir, "signoff")
        if os.path.isdir(sdir):           # only this run's pairs in it
            shutil.rmtree(sdir)
        sdc = block_paths.sdc(name)
        s["sdc"] = sdc
        sta = step("sta", block_sta.signoff, f["6_final.odb"], f["6_final.v"], design,
                   block_platform.liberty_by_corner(platform, views, name), sdir, sdc,
                   block_paths.corners(name))
        s["sta"] = sta
        if not block_sta.verdict(sta):
            common.fail(f"sign-off STA violations: {block_sta.failing_pairs(sta)} "
                        f"(logs in {sdir})")
        s["ok"] = True
    except common.SetupError as err:
        s["error"] = str(err)
        raise
    finally:
        s["seconds"]["total"] = round(time.time() - t_all, 1)
        write_summary(s, bdir)
    with open(ok_file, "w") as fh:
        fh.write(common.header(cmd))
        worst = block_sta.worst_pair(s["sta"])
        fh.write(f"{design}: {s['cells']}; DRC 0/0; LVS {s['lvs']['final']}; STA clean at "
                 f"{len(s['sta'])} pairs (worst setup slack {worst['setup_wns']:.4f} ns at "
                 f"{worst['corner']}/{worst['rc']}); {s['seconds']['total']} s\n")
    return s


def main(argv):
    ap = argparse.ArgumentParser(prog=CMD)
    ap.add_argument("--views", help="folder of the library views (default: lib/, else build/lib/)")
    ap.add_argument("--block", default="spine", choices=block_paths.BLOCKS)
    a = ap.parse_args(argv)
    s = run(a.views, a.block)
    print(open(os.path.join(block_paths.block_dir(a.block), "signoff.ok")).read().strip())
    for k, v in s["seconds"].items():
        print(f"  {k}: {v} s")


if __name__ == "__main__":
    common.cli(main)
