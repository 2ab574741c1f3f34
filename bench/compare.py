"""Our inv_1 next to the kit's inverters: delay at FO4 and area.  Regenerates bench/compare.md.

    python3 -m bench.compare [--out bench/compare.md]

* ondivra__inv_1: the extracted RC netlist (build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice)
  in the bench's own deck (bench/decks/arc_tran.sp), tt, 1.80 V, 25 C;
* sky130_fd_sc_hd__inv_1: the kit's SPICE netlist
  ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) in the same deck;
* sky130_fd_sc_hs__inv_1: its Liberty ($FLOW_HOME/platforms/sky130hs/lib/
  sky130_fd_sc_hs__tt_025C_1v80.lib), bilinear interpolation at the same slew and load.

Load: FO4 = 4 x the input capacitance of our inv_1 measured by the bench at tt (charge into A
over a full input edge / VDD), the same load in fF for all three.  Input slew 50 ps (20-80).
Areas from the LEF views: build/lib/ondivra.lef, the kit's hd LEF, the sky130hs platform LEF.
"""
import argparse
import os
import re

from bench import check_lib
from bench import liberty_read as lr
from bench import run_bench
from ondivra import common

CORNER = "tt_025C_1v80"
SLEW_NS = 0.05
FANOUT = 4
HD = "sky130_fd_sc_hd__inv_1"
HS = "sky130_fd_sc_hs__inv_1"
OURS = run_bench.CELL
CMD = "python3 -m bench.compare"


def hd_spice():
    return common.pdk_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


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


def measure_all():
    run_dir = os.path.join(common.run_dir(OURS, "bench"), "compare")
    ours_net = run_bench.extracted_netlist(OURS)
    common.need_file(ours_net, f"netlist under test (the extraction of {OURS}; make it first)")
    # our input capacitance at tt, from the bench's own input-charge measurement
    cin = run_bench.measure_arcs(CORNER, [(SLEW_NS, 0.0)], ours_net, OURS, run_dir, tag="cin_ours", cmd=CMD)[0]
    c_in = 0.5 * (cin["c_in_rise_pf"] + cin["c_in_fall_pf"])
    load = FANOUT * c_in
    ours = run_bench.measure_arcs(CORNER, [(SLEW_NS, load)], ours_net, OURS, run_dir, tag="fo4_ours", cmd=CMD)[0]
    hd = run_bench.measure_arcs(CORNER, [(SLEW_NS, load)], hd_spice(), HD, run_dir, tag="fo4_hd", cmd=CMD)[0]
    hs = liberty_delays(hs_lib(), HS, SLEW_NS, load)
    hdlib = liberty_delays(hd_lib(), HD, SLEW_NS, load)
    ours_lib = os.path.join(common.BUILD, "lib", f"ondivra__{CORNER}.lib")
    ourlib = liberty_delays(ours_lib, OURS, SLEW_NS, load) if os.path.exists(ours_lib) else None
    return {"c_in_pf": c_in, "load_pf": load,
            "net_ours": netlist_summary(ours_net, OURS), "net_hd": netlist_summary(hd_spice(), HD),
            "ours": ours, "hd": hd, "hs": hs,
            "hd_lib": hdlib, "ours_lib": ourlib, "ours_lib_path": ours_lib,
            "area": {OURS: lef_size(our_lef(), OURS), HD: lef_size(hd_lef(), HD), HS: lef_size(hs_lef(), HS)}}


def _ps(x):
    return f"{x * 1000:.1f}"


def render(r):
    load_ff = r["load_pf"] * 1000
    rel = lambda p: os.path.relpath(p, common.REPO) if p.startswith(common.REPO) else p
    lines = [common.header(CMD, ">").rstrip(), "",
             "# ondivra__inv_1 next to the kit's inverters", "",
             f"Corner tt_025C_1v80 (tt models, 1.80 V, 25 C). Input slew {SLEW_NS * 1000:.0f} ps (20-80%, "
             f"a linear ramp of {SLEW_NS / 0.6 * 1000:.1f} ps). Load FO4 = {FANOUT} x the input capacitance of "
             f"our inv_1 ({r['c_in_pf'] * 1000:.3f} fF, charge into A over a full edge / VDD, extracted "
             f"netlist, tt) = **{load_ff:.2f} fF**, the same load for all three cells. Delay 50%-50%, "
             f"transition 20%-80%; times in ps.", "",
             "| cell | source | cell_rise | cell_fall | average | rise_transition | fall_transition |",
             "|---|---|---|---|---|---|---|"]

    def line(cell, src, d):
        avg = 0.5 * (d["cell_rise"] + d["cell_fall"])
        return (f"| {cell} | {src} | {_ps(d['cell_rise'])} | {_ps(d['cell_fall'])} | **{_ps(avg)}** | "
                f"{_ps(d['rise_transition'])} | {_ps(d['fall_transition'])} |")
    lines.append(line(OURS, "extracted RC netlist, bench deck", r["ours"]))
    lines.append(line(HD, "kit SPICE netlist, same bench deck", r["hd"]))
    lines.append(line(HS, "kit Liberty tt_025C_1v80, bilinear", r["hs"]))
    lines.append(line(HD, "kit Liberty tt_025C_1v80, bilinear (cross-check)", r["hd_lib"]))
    if r["ours_lib"]:
        lines.append(line(OURS, f"our Liberty {rel(r['ours_lib_path'])}, bilinear (cross-check)", r["ours_lib"]))
    if not r["ours_lib"]:
        lines.append(f"| {OURS} | our Liberty {rel(r['ours_lib_path'])} | not built | | | | |")
    lines += ["", "The cross-check rows read the same FO4 point from a Liberty. For hd, the difference between "
              "the kit's Liberty and the kit's netlist simulated in this deck with this machine's models is "
              "the kit's own (we did not look into how the kit's Liberty was characterized); so the hs row, "
              "which has no netlist here, compares our simulation with the kit's characterization. For ours, "
              "the row checks our characterizer against this bench.",
              "", "Netlists: ours `build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice` (Magic RC extraction: "
              f"{r['net_ours']}); hd `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` "
              f"({r['net_hd']}); hs `$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib`. "
              "Models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`.",
              "", "Input capacitance of each (for reference, not the load): "
              f"ours {r['c_in_pf'] * 1000:.3f} fF (bench), hd {0.5 * (r['hd']['c_in_rise_pf'] + r['hd']['c_in_fall_pf']) * 1000:.3f} fF "
              f"(same bench), hs {r['hs']['c_in_pf'] * 1000:.3f} fF (its Liberty).", "",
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
