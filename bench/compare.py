"""Our inv_1 next to the kit's inverters on equal terms: delay at FO4, leakage and area.
Regenerates bench/compare.md.

    python3 -m bench.compare [--out bench/compare.md]

Each of ondivra__inv_1, sky130_fd_sc_hs__inv_1 and sky130_fd_sc_hd__inv_1 is extracted by the
same flow (ondivra.extract.extract_rc: Magic R+C extraction of its GDS, each capacitance once)
at run time: ours from build/, hs from the sky130hs platform's GDS, hd from the kit's hd GDS
(one cell copied out of each).  Each runs in the bench's own deck (bench/decks/arc_tran.sp),
tt, 1.80 V, 25 C, input slew 50 ps (20-80), into FO4 of its own input: 4 x its input
capacitance as the bench measures it (charge into A over a full input edge / VDD).  Leakage per
input state from the bench's DC deck.  The kit's Liberty (hs from $FLOW_HOME, hd from the kit)
and ours are read at the same points as cross-checks.  Areas from the LEF views.
"""
import argparse
import os
import re

import klayout.db as db

from bench import check_lib
from bench import liberty_read as lr
from bench import run_bench
from ondivra import common, extract, hs

CORNER = "tt_025C_1v80"
SLEW_NS = 0.05
FANOUT = 4
HD = "sky130_fd_sc_hd__inv_1"
HS = "sky130_fd_sc_hs__inv_1"
OURS = run_bench.CELL
CMD = "python3 -m bench.compare"


def hd_gds():
    return common.pdk_path("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


def hd_lib():
    return common.pdk_path("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def hd_lef():
    return common.pdk_path("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


def hs_lib():
    return common.need_file(os.path.join(common.flow_home(), "platforms", "sky130hs", "lib",
                                         "sky130_fd_sc_hs__tt_025C_1v80.lib"), "sky130hs Liberty")


def hs_lef():
    return common.need_file(os.path.join(common.flow_home(), "platforms", "sky130hs", "lef",
                                         "sky130_fd_sc_hs_merged.lef"), "sky130hs LEF")


def our_lef():
    return common.need_file(os.path.join(common.BUILD, "lib", "ondivra.lef"), "our LEF (make views)")


def lef_size(path, macro):
    """(width, height) in um of MACRO <macro> in a LEF file."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\s*MACRO\s+" + re.escape(macro) + r"\s*$(.*?)^\s*END\s+" + re.escape(macro) + r"\s*$",
                  text, flags=re.S | re.M)
    if not m:
        common.fail(f"{path}: no MACRO {macro}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), flags=re.M)
    if not s:
        common.fail(f"{path}: MACRO {macro} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def netlist_summary(path, subckt):
    """'nfet_01v8 W 0.74, pfet_01v8 W 1.12; 10 R, 24 C' for the .subckt in a SPICE file."""
    with open(path) as f:
        lines = f.read().splitlines()
    inside, devs, nr, nc = False, [], 0, 0
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == subckt
            continue
        if not inside:
            continue
        if w[0].lower() == ".ends":
            break
        if w[0][0] in "Xx":
            model = next((x for x in w if x.startswith("sky130_fd_pr__")), None)
            width = next((x.split("=", 1)[1] for x in w if x.lower().startswith("w=")), None)
            if model and width:
                um = float(width[:-1]) * 1e-6 if width.endswith("u") else float(width)
                devs.append(f"{model.replace('sky130_fd_pr__', '')} W {um:.2f}")
        nr += w[0][0] in "Rr"
        nc += w[0][0] in "Cc"
    if not devs:
        common.fail(f"{path}: no device in .subckt {subckt}")
    return ", ".join(devs) + (f"; {nr} R, {nc} C" if nr or nc else "; no parasitics")


def bilinear(i1, i2, rows, x, y):
    """Bilinear interpolation (extrapolation at the edges) in a Liberty table."""
    def seg(idx, v):
        for k in range(len(idx) - 2):
            if v <= idx[k + 1]:
                return k
        return len(idx) - 2
    a, b = seg(i1, x), seg(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    v00, v01, v10, v11 = rows[a][b], rows[a][b + 1], rows[a + 1][b], rows[a + 1][b + 1]
    return (1 - tx) * (1 - ty) * v00 + (1 - tx) * ty * v01 + tx * (1 - ty) * v10 + tx * ty * v11


def liberty_delays(path, cell, slew_ns, load_pf):
    lib = lr.parse_file(path, cell)
    u = check_lib.units(lib, path)
    c = lib.subgroup("cell", cell, path)
    pin_y = c.subgroup("pin", "Y", path)
    t = [g for g in pin_y.subgroups("timing") if g.attr("related_pin") == "A"][0]
    out = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, rows = lr.table(t.subgroup(name, None, path), path)
        out[name] = bilinear([x * u["ns"] for x in i1], [x * u["pf"] for x in i2], rows,
                             slew_ns, load_pf) * u["ns"]
    out["c_in_pf"] = float(c.subgroup("pin", "A", path).attr("capacitance")) * u["pf"]
    return out


def one_cell_gds(src, cell, out):
    """A GDS holding just `cell` (and what it instantiates) of the GDS `src`."""
    ly = db.Layout()
    ly.read(common.need_file(src, "kit GDS"))
    if not ly.has_cell(cell):
        common.fail(f"{src}: no cell {cell}")
    one = db.Layout()
    one.dbu = ly.dbu
    one.create_cell(cell).copy_tree(ly.cell(cell))
    one.write(out)
    return out


def netlists(run_dir):
    """{cell: its R+C netlist}, each extracted by ondivra.extract.extract_rc."""
    ours = run_bench.extracted_netlist(OURS)
    common.need_file(ours, f"netlist under test (the extraction of {OURS}; make it first)")
    out = {OURS: ours}
    os.makedirs(run_dir, exist_ok=True)
    for cell, gds in ((HS, hs.gds([HS], os.path.join(run_dir, "hs.gds"))[HS]),
                      (HD, one_cell_gds(hd_gds(), HD, os.path.join(run_dir, "hd.gds")))):
        out[cell] = extract.extract_rc(gds, cell, os.path.join(run_dir, cell))
    return out


def measure_cell(cell, net, run_dir):
    """The cell's input capacitance, its FO4 load, the arc at FO4 and its leakage (bench)."""
    tag = cell.split("__")[0].replace("sky130_fd_sc_", "")
    cin = run_bench.measure_arcs(CORNER, [(SLEW_NS, 0.0)], net, cell, run_dir,
                                 tag=f"cin_{tag}", cmd=CMD)[0]
    c_in = 0.5 * (cin["c_in_rise_pf"] + cin["c_in_fall_pf"])
    load = FANOUT * c_in
    arc = run_bench.measure_arcs(CORNER, [(SLEW_NS, load)], net, cell, run_dir,
                                 tag=f"fo4_{tag}", cmd=CMD)[0]
    dc = run_bench.measure_dc(CORNER, net, cell, os.path.join(run_dir, f"dc_{tag}"))
    return {"c_in_pf": c_in, "load_pf": load, "arc": arc, "leakage_nw": dc["leakage_nw"],
            "netlist": net, "summary": netlist_summary(net, cell)}


def measure_all():
    run_dir = os.path.join(common.run_dir(OURS, "bench"), "compare")
    cells = {c: measure_cell(c, n, run_dir) for c, n in netlists(run_dir).items()}
    ours_lib = os.path.join(common.BUILD, "lib", f"ondivra__{CORNER}.lib")
    libs = {HS: hs_lib(), HD: hd_lib()}
    if os.path.exists(ours_lib):
        libs[OURS] = ours_lib
    lib_rows = {c: liberty_delays(p, c, SLEW_NS, cells[c]["load_pf"]) for c, p in libs.items()}
    return {"cells": cells, "lib": lib_rows, "lib_paths": libs,
            "area": {OURS: lef_size(our_lef(), OURS), HD: lef_size(hd_lef(), HD),
                     HS: lef_size(hs_lef(), HS)}}


def _ps(x):
    return f"{x * 1000:.1f}"


def fo4(d):
    """The FO4 figure: the average of cell_rise and cell_fall (ns)."""
    return 0.5 * (d["cell_rise"] + d["cell_fall"])


def render(r):
    cells = r["cells"]

    def rel(p):
        """A path as a reader finds it: in the repository, or under $FLOW_HOME / $PDK_ROOT."""
        for var, root in (("FLOW_HOME", common.flow_home()), ("PDK_ROOT", common.pdk()[0])):
            if p.startswith(root.rstrip(os.sep) + os.sep):
                return f"${var}/" + os.path.relpath(p, root)
        return os.path.relpath(p, common.REPO) if p.startswith(common.REPO + os.sep) else p
    lines = [common.header(CMD, ">").rstrip(), "",
             "# ondivra__inv_1 next to the kit's inverters, on equal terms", "",
             f"Corner tt_025C_1v80 (tt models, 1.80 V, 25 C). Input slew {SLEW_NS * 1000:.0f} ps "
             f"(20-80%, a linear ramp of {SLEW_NS / 0.6 * 1000:.1f} ps). Every cell is extracted by the "
             "same flow (Magic R+C extraction of its GDS, each capacitance once: "
             "`ondivra.extract.extract_rc`) and simulated in the same bench deck, into FO4 of its "
             "own input: 4 x its input capacitance as the bench measures it (charge into A over a "
             "full edge / VDD). Delay 50%-50%, transition 20%-80%; times in ps.", "",
             "| cell | netlist | input (fF) | FO4 load (fF) | cell_rise | cell_fall | average | "
             "rise_transition | fall_transition |", "|---|---|---|---|---|---|---|---|---|"]
    for cell in (OURS, HS, HD):
        c, d = cells[cell], cells[cell]["arc"]
        lines.append(f"| {cell} | extracted R+C | {c['c_in_pf'] * 1000:.3f} | {c['load_pf'] * 1000:.2f} | "
                     f"{_ps(d['cell_rise'])} | {_ps(d['cell_fall'])} | **{_ps(fo4(d))}** | "
                     f"{_ps(d['rise_transition'])} | {_ps(d['fall_transition'])} |")
    lines += ["", "Cross-checks: each Liberty read (bilinear) at the same slew and the same cell's FO4 "
              "load. The kit's Liberty files were characterized by the kit, not by this bench; ours "
              "checks our characterizer against this bench.", "",
              "| cell | Liberty | cell_rise | cell_fall | average | rise_transition | fall_transition |",
              "|---|---|---|---|---|---|---|"]
    for cell in (OURS, HS, HD):
        if cell not in r["lib"]:
            lines.append(f"| {cell} | not built | | | | | |")
            continue
        d = r["lib"][cell]
        lines.append(f"| {cell} | {rel(r['lib_paths'][cell])} | {_ps(d['cell_rise'])} | "
                     f"{_ps(d['cell_fall'])} | **{_ps(fo4(d))}** | {_ps(d['rise_transition'])} | "
                     f"{_ps(d['fall_transition'])} |")
    lines += ["", "Devices (W in um, L 0.15) and parasitics of each extracted netlist, and leakage "
              "from the bench's DC deck (nW, tt, 1.80 V, 25 C) with A low and with A high:", "",
              "| cell | devices; parasitics | leakage A=0 | leakage A=1 |", "|---|---|---|---|"]
    for cell in (OURS, HS, HD):
        c = cells[cell]
        lines.append(f"| {cell} | {c['summary']} | {c['leakage_nw']['!A']:.4g} | "
                     f"{c['leakage_nw']['A']:.4g} |")
    lines += ["", "Netlists: ours `build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice`; hs extracted "
              "from `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`; hd from "
              "`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` (run folder "
              "`build/ondivra__inv_1/bench/compare/`). Models: the kit's "
              "`libs.tech/combined/sky130.lib.spice` tt, cut to the devices each netlist uses "
              "(`ondivra/models.py`).", "",
              "| cell | width x height (um) | area (um^2) | source |", "|---|---|---|---|"]
    for cell, src in ((OURS, "build/lib/ondivra.lef"), (HD, "kit LEF sky130_fd_sc_hd.lef"),
                      (HS, "sky130hs platform LEF")):
        w, h = r["area"][cell]
        lines.append(f"| {cell} | {w:.2f} x {h:.2f} | {w * h:.4f} | {src} |")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser(prog=CMD)
    ap.add_argument("--out", default=os.path.join(common.REPO, "bench", "compare.md"))
    a = ap.parse_args(argv)
    r = measure_all()
    text = render(r)
    with open(a.out, "w") as f:
        f.write(text)
    print(text)


if __name__ == "__main__":
    common.cli(main)
