"""The kit's own anchor: do the models that a bench run loads belong to the corner it names?

    python3 -m bench.anchor <corner> [--section SECTION] [--liberty FILE] [--netlist FILE] [--json OUT]

The bench (bench/check_lib.py) compares our Liberty with simulations on the same models, so a
kit whose tt models were really its ff models would pass it.  The anchor closes that hole: it
simulates the kit's own pre-layout netlist of sky130_fd_sc_hd__inv_1
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, its own W/L) with the
models of the corner (the process section, voltage and temperature of docs/signoff.yaml
`corners`) and compares it with the kit's own hd Liberty of that corner
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib) at two grid
points of its cell_fall table (ANCHOR below), within a tolerance per corner chosen so that the
right models pass and every other FET section of the kit's model library (tt, ss, ff, sf, fs
at the same voltage and temperature) fails, with margin on both sides (the numbers measured
for each choice are in bench/README.md, "The kit's own anchor").  Rise is not used: the kit's
hd inv_1 netlist disagrees with its own Liberty on rise by 16 % (ss) to 37 % (ff) at its
drive-limited points.  The kit's ss hd Liberty is 27 % slower on fall than its own netlist
with its own ss models at every drive-limited point, so the ss tolerance is wide (29 %); it
still fails each other section.

Measured as the bench measures: delay 50% of A to 50% of Y, transition 20%-80% of Y, input a
linear ramp of full length slew/0.6; the Liberty header must state those thresholds.  One deck
(bench/decks/anchor_tran.sp), one copy of the cell per point, one ngspice process, one thread.
The kit's subcircuit is read from the kit at run time and written for the deck under
build/anchor/ (nothing of the kit is committed); the models are the kit's section cut to the
devices it uses (ondivra.models, via common.models_lib).

check(corner) returns a list of errors (empty: the anchor holds).  A missing kit file, a
missing tool, a wrong kit name or an ngspice error raises common.SetupError with a clear message.
The command exits 0 when the anchor holds, 1 when it does not, 2 on a setup error.
"""
import argparse
import json
import os
import string
import tempfile

from bench import liberty_read as lr
from bench import run_bench
from ondivra import common

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = os.path.join(HERE, "decks")
KIT_LIB = "sky130_fd_sc_hd"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
# The FET sections of the kit's combined model library (ll, hh, hl, lh and the *_mm sections
# use the tt FETs or add mismatch: for a FET-only netlist they are tt).
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
TABLES = ("cell_fall", "fall_transition")     # what the deck measures (output falling)
TA_NS = 0.5          # the input edge
WIN_NS = 20.0        # simulated after the longest input ramp (settling checked)
SETTLE_V = 1e-3      # |V(Y) - rail| / VDD before the edge and at the end

# Per corner: the grid points (table, slew index, load index) into the kit's 7x7 tables of
# sky130_fd_sc_hd__inv_1 (slew and load read from that Liberty's own index_1 / index_2) and
# the tolerance, relative to the simulated value: |liberty - sim| <= rel * |sim|.
ANCHOR = {
    "tt_025C_1v80": {"points": [("cell_fall", 1, 6), ("cell_fall", 6, 5)], "rel": 0.08},
    "ss_100C_1v60": {"points": [("cell_fall", 1, 6), ("cell_fall", 3, 6)], "rel": 0.29},
    "ff_n40C_1v95": {"points": [("cell_fall", 1, 6), ("cell_fall", 3, 6)], "rel": 0.035},
}


def kit_netlist():
    return common.pdk_path("libs.ref", KIT_LIB, "spice", f"{KIT_LIB}.spice")


def kit_liberty(corner):
    return common.pdk_path("libs.ref", KIT_LIB, "lib", f"{KIT_LIB}__{corner}.lib")


def _corner(name):
    c = common.corner(name)
    return c["process"], float(c["voltage"]), float(c["temperature"])


def subckt_text(path, subckt=KIT_CELL):
    """The lines `.subckt <subckt> ... .ends` of a SPICE file (with '+' continuation lines)."""
    common.need_file(path, "kit netlist")
    with open(path) as f:
        lines = f.read().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == subckt:
            for k in range(i + 1, len(lines)):
                if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends":
                    return "\n".join(lines[i:k + 1]) + "\n"
            common.fail(f"{path}: .subckt {subckt} has no .ends")
    common.fail(f"{path}: no .subckt {subckt}")


def liberty_points(path, points):
    """[{table, i, j, slew_ns, load_pf, liberty}] of the kit cell at the grid points, in ns/pF,
    after checking that the header states the thresholds the deck measures at (50 % delay,
    20-80 % slew, derate 1) and that the tables' axes are input transition x output load."""
    from bench import check_lib      # here: check_lib's main calls this module (no import cycle)
    lib = lr.parse_file(path, KIT_CELL)
    u = check_lib.units(lib, path)
    want = {k: 50.0 for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                              "output_threshold_pct_rise", "output_threshold_pct_fall")}
    want.update({"slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
                 "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
                 "slew_derate_from_library": 1.0})
    for k, w in want.items():
        v = lib.attr(k)
        if v is None or abs(float(v) - float(w)) > 1e-6:
            common.fail(f"{path}: {k} is {v}, the anchor's deck measures with {w}")
    cell = lib.subgroup("cell", KIT_CELL, path)
    timing = [t for t in cell.subgroup("pin", "Y", path).subgroups("timing") if t.attr("related_pin") == "A"]
    if len(timing) != 1:
        common.fail(f"{path}: expected one timing group A -> Y in {KIT_CELL}, found {len(timing)}")
    templates = {g.name: g for g in lib.subgroups("lu_table_template")}
    out = []
    for table, i, j in points:
        if table not in TABLES:
            common.fail(f"the anchor measures {', '.join(TABLES)}, not {table}")
        grp = timing[0].subgroup(table, None, path)
        i1, i2, rows = lr.table(grp, f"{path}: {table}")
        tmpl = templates.get(grp.name)
        if tmpl is not None:
            i1 = i1 or (lr.numbers(tmpl.complex_attr("index_1"), path) if tmpl.complex_attr("index_1") else None)
            i2 = i2 or (lr.numbers(tmpl.complex_attr("index_2"), path) if tmpl.complex_attr("index_2") else None)
            if (tmpl.attr("variable_1"), tmpl.attr("variable_2")) != ("input_net_transition",
                                                                       "total_output_net_capacitance"):
                common.fail(f"{path}: {table} of {KIT_CELL}: template {grp.name} axes are "
                            f"{tmpl.attr('variable_1')}, {tmpl.attr('variable_2')}, not input "
                            f"transition, output load")
        if not i1 or not i2 or i >= len(i1) or j >= len(i2) or i >= len(rows) or j >= len(rows[i]):
            common.fail(f"{path}: {table} of {KIT_CELL} has no entry [{i}][{j}]")
        out.append({"table": table, "i": i, "j": j, "slew_ns": i1[i] * u["ns"], "load_pf": i2[j] * u["pf"],
                    "liberty": rows[i][j] * u["ns"]})
    return out


def _fill(deck, **kw):
    with open(os.path.join(DECKS, deck)) as f:
        return string.Template(f.read()).substitute(**kw)


def simulate(section, vdd, temp, stimuli, netlist=None, run_dir=None, tag="anchor", cmd=None):
    """cell_fall and fall_transition (ns) of the kit's inv_1 at each (slew_ns, load_pf), with the
    models of `section` at `vdd` volts and `temp` C: [{slew_ns, load_pf, cell_fall,
    fall_transition}] in the order of `stimuli`."""
    if section not in SECTIONS:
        common.fail(f"no FET section {section} in the anchor (sections: {', '.join(SECTIONS)})")
    stimuli = list(stimuli)
    if not stimuli:
        common.fail("the anchor needs at least one point")
    corner = f"{section}_{temp:g}C_{vdd:g}V"
    cmd = cmd or "python3 -m bench.anchor"
    src = netlist or kit_netlist()
    text = subckt_text(src)
    run_dir = run_dir or tempfile.mkdtemp(prefix=f"{corner}_", dir=_build_dir())
    os.makedirs(run_dir, exist_ok=True)
    net = os.path.join(run_dir, f"{KIT_CELL}.spice")
    with open(net, "w") as f:
        f.write(f"* {KIT_CELL}, read from {src} at run time ({cmd})\n" + text)
    tstop = TA_NS + max(s for s, _ in stimuli) / 0.6 + WIN_NS
    blocks = []
    for k, (slew, load) in enumerate(stimuli, 1):
        nodes = {"A": f"a{k}", "Y": f"y{k}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        blocks.append(_fill("anchor_point.sp", K=k, SLEW_NS=repr(float(slew)), LOAD_PF=repr(float(load)),
                            TA_NS=TA_NS, TEND_NS=f"{tstop - 0.1:.6g}n", SUBCKT=KIT_CELL,
                            PORTS=run_bench.port_list(net, KIT_CELL, nodes)))
    tstep = min(1.0e-3, min(s for s, _ in stimuli) / 0.6 / 20)
    deck = _fill("anchor_tran.sp", HEADER=common.header(cmd, "*").rstrip(),
                 MODELS=common.models_lib(section, net), SECTION=section, NETLIST=net, TEMP=temp,
                 VDD=vdd, POINTS="\n".join(blocks), TSTEP=f"{tstep:.6g}n", TSTOP=f"{tstop:.6g}n")
    name = f"{tag}_{corner}"
    meas = run_bench.run_deck(deck, run_dir, name)
    out = []
    for k, (slew, load) in enumerate(stimuli, 1):
        g = lambda key: run_bench._need(meas, f"{key}{k}", name)
        for key, want, when in (("ystart", vdd, "before its input edge"), ("yend", 0.0, "at the end")):
            if abs(g(key) - want) > SETTLE_V * vdd:
                common.fail(f"anchor deck {name}: point {k} (slew {slew} ns, load {load} pF): Y is "
                            f"{g(key):.4g} V {when}, not settled at {want} V (log in {run_dir})")
        out.append({"slew_ns": slew, "load_pf": load,
                    "cell_fall": g("dfall") * 1e9, "fall_transition": g("tfall") * 1e9})
    return out


def _build_dir():
    d = os.path.join(common.BUILD, "anchor")
    os.makedirs(d, exist_ok=True)
    return d


def compare(lib_points, sims, rel):
    """Rows {table, i, j, slew_ns, load_pf, liberty, sim, dev, allowed, ok}: each Liberty value
    against the simulation at its point, |liberty - sim| <= rel * |sim|."""
    by = {(round(s["slew_ns"], 12), round(s["load_pf"], 12)): s for s in sims}
    rows = []
    for p in lib_points:
        s = by[(round(p["slew_ns"], 12), round(p["load_pf"], 12))][p["table"]]
        allowed = rel * abs(s)
        rows.append(dict(p, sim=s, dev=(p["liberty"] - s) / s, allowed=allowed,
                         ok=abs(p["liberty"] - s) <= allowed))
    return rows


def spec_for(corner):
    _corner(corner)                       # a corner of the spec
    if corner not in ANCHOR:
        common.fail(f"the anchor has no points for corner {corner} (corners: {', '.join(ANCHOR)})")
    return ANCHOR[corner]


def run(corner, section=None, liberty=None, netlist=None):
    """Rows of the anchor at `corner`; `section` (default the corner's own process) picks the
    models, `liberty` and `netlist` replace the kit's files (tests use them)."""
    a = spec_for(corner)
    process, vdd, temp = _corner(corner)
    pts = liberty_points(liberty or kit_liberty(corner), a["points"])
    stimuli = sorted({(p["slew_ns"], p["load_pf"]) for p in pts})
    sims = simulate(section or process, vdd, temp, stimuli, netlist,
                    cmd=f"python3 -m bench.anchor {corner}")
    return compare(pts, sims, a["rel"])


def errors(rows, corner, section):
    return [f"anchor {corner} ({section} models): {r['table']} [{r['i']}][{r['j']}] slew "
            f"{r['slew_ns']:.4g} ns load {r['load_pf']:.4g} pF: kit Liberty {r['liberty'] * 1e3:.1f} ps, "
            f"kit netlist {r['sim'] * 1e3:.1f} ps ({r['dev'] * 100:+.1f} %), allowed "
            f"+-{r['allowed'] * 1e3:.1f} ps: the models do not match the corner {corner}"
            for r in rows if not r["ok"]]


def check(corner, section=None, liberty=None, netlist=None):
    """The errors of the anchor at `corner` (empty: the models match the corner's name)."""
    section = section or _corner(corner)[0]
    return errors(run(corner, section, liberty, netlist), corner, section)


def report(rows):
    return "\n".join(
        f"{'ok  ' if r['ok'] else 'FAIL'} {r['table']:<16} [{r['i']}][{r['j']}] slew {r['slew_ns']:.4g} ns "
        f"load {r['load_pf']:.4g} pF  liberty {r['liberty'] * 1e3:8.2f} ps  sim {r['sim'] * 1e3:8.2f} ps  "
        f"dev {r['dev'] * 100:+6.2f} %  allowed +-{r['allowed'] * 1e3:.2f} ps" for r in rows)


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.anchor", description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("--section", help="model section (default: the corner's own process)")
    ap.add_argument("--liberty", help="instead of the kit's hd Liberty of the corner")
    ap.add_argument("--netlist", help="instead of the kit's hd SPICE netlist")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    section = a.section or _corner(a.corner)[0]
    rows = run(a.corner, section, a.liberty, a.netlist)
    print(f"== anchor {a.corner}: {KIT_CELL}, kit netlist vs kit Liberty, {section} models, "
          f"tolerance {spec_for(a.corner)['rel'] * 100:g} % of the simulated value")
    print(report(rows))
    errs = errors(rows, a.corner, section)
    print(f"== {len(rows) - len(errs)} ok, {len(errs)} failed")
    if a.json:
        with open(a.json, "w") as f:
            json.dump({"corner": a.corner, "section": section, "rows": rows}, f, indent=1)
    return 1 if errs else 0


if __name__ == "__main__":
    common.cli(main)
