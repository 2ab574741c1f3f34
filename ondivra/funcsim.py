"""Functional check of a cell on its extracted RC netlist.

Run: python3 -m ondivra.funcsim <cell> [--netlist N.spice --verilog ondivra.v --run-dir DIR]
Makes build/<cell>/funcsim/funcsim.ok (and decks, logs and a short report beside it).

Logic cells: one input sequence walks every directed edge of the input hypercube once (an
Euler circuit from the all-zero vector), so it holds every input vector and every single-input
toggle from every vector.  ngspice drives it on the extracted netlist at the spec's tt and ss
corners (one process each, one thread, fixed seed; ramps of STEP_SLEW_NS 20-80 %, each output
loaded with LOAD_PF) and reads every output at the end of each step: above 90 % of VDD is 1,
under 10 % is 0, between is a failure.  iverilog simulates the cell's module from the library's
Verilog (build/lib/ondivra.v) with the same sequence; every settled level must equal it.

Tap cell: a DC test on the extracted netlist (tt): 1 mV forced on VPB with VPWR at 0 V (and on VNB
with VGND at 0 V, every other pin at 0 V); the tie resistance V/I must be under cell.yaml's
well_tie_max_ohm (no path: no current, infinite resistance, a failure).
Fill cells: no device in the netlist, and no DC path between any two of its pins: with 0.1 V across
each pair (1 Tohm from every pin to ground so no node floats) the resistance must exceed
FILL_MIN_OHM.
"""
import argparse
import hashlib
import os
import re

from ondivra import common
from ondivra.characterize import (cell_facts, check_ports, deck_head, inputs_of, netlist_path,
                                  outputs_of, power_node, rel, snapshot, subckt_ports)

STEP_NS = 2.0           # time per vector
STEP_SLEW_NS = 0.1      # 20-80 % input slew
LOAD_PF = 0.01
HI, LO = 0.9, 0.1       # fractions of VDD for a settled 1 / 0
FUNC_PROCESSES = ("tt", "ss")
TIE_TEST_V = 1e-3       # forced on the well pin, its rail at 0 V: R = V / I
FILL_MIN_OHM = 1e9
FILL_TEST_V = 0.1       # small, so no junction between the wells would conduct
DEVICE = re.compile(r"^\s*([xmdq]\S*)\s", re.I)


def euler_sequence(n):
    """Vectors (tuples of 0/1) walking every directed edge of the n-cube once, from all-zero."""
    if n == 0:
        return [()]
    unused = {v: [i for i in range(n)] for v in range(2 ** n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            i = unused[v].pop(0)
            stack.append(v ^ (1 << i))
        else:
            path.append(stack.pop())
    path.reverse()
    return [tuple((v >> (n - 1 - k)) & 1 for k in range(n)) for v in path]


def sha256(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def spec_corners(processes):
    out = []
    for p in processes:
        c = [x for x in common.corners() if x["process"] == p]
        if not c:
            common.fail(f"{common.SPEC_FILE}: no corner with process {p}")
        out.append(c[0])
    return out


# --------------------------------------------------------------------------- logic cells
def spice_levels(cell, facts, ports, netlist, corner, seq, rd):
    vdd, ins, outs = float(corner["voltage"]), inputs_of(facts), outputs_of(facts)
    ramp = STEP_SLEW_NS / 0.6
    conn = power_node(facts, "vdd", "0")
    conn.update({p: f"in_{p}" for p in ins})
    conn.update({p: f"out_{p}" for p in outs})
    L = [deck_head(f"functional check of {cell} at {corner['name']}", corner["process"], vdd,
                   float(corner["temperature"]), netlist)]
    L.append("X1 " + " ".join(conn[p] for p in ports) + f" {cell}\n")
    L.append(f"Vdd vdd 0 {vdd:g}\n")
    for k, p in enumerate(ins):
        pts = [f"0 {seq[0][k] * vdd:g}"]
        for s in range(1, len(seq)):
            t = s * STEP_NS
            pts.append(f"{t:g}n {seq[s - 1][k] * vdd:g} {t + ramp:g}n {seq[s][k] * vdd:g}")
        L.append(f"Vin_{p} in_{p} 0 pwl({' '.join(pts)})\n")
    for p in outs:
        L.append(f"Cl_{p} out_{p} 0 {LOAD_PF:g}p\n")
    for s in range(len(seq)):
        t = (s + 1) * STEP_NS - 0.05
        for p in outs:
            L.append(f".meas tran v_{p.lower()}_{s} find v(out_{p}) at={t:g}n\n")
    L.append(f".control\nset num_threads=1\ntran 2p {len(seq) * STEP_NS:g}n\n.endc\n.end\n")
    deck = os.path.join(rd, f"{corner['name']}.sp")
    with open(deck, "w") as f:
        f.write("".join(L))
    log = os.path.join(rd, f"{corner['name']}.ngspice.log")
    out = common.run([common.tool("ngspice"), "-b", deck], log=log, cwd=rd)
    vals = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^\s*(v_\S+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    res = []
    for s in range(len(seq)):
        row = {}
        for p in outs:
            k = f"v_{p.lower()}_{s}"
            if k not in vals:
                common.fail(f"{deck}: measurement {k} missing (log {log})")
            v = vals[k] / vdd
            row[p] = 1 if v > HI else (0 if v < LO else "X")
            row[p + "_v"] = vals[k]
        res.append(row)
    return res


def verilog_levels(cell, facts, vfile, seq, rd):
    common.need_file(vfile, "library Verilog (make build/lib/ondivra.v)")
    ins, outs = inputs_of(facts), outputs_of(facts)
    tb = [f"`timescale 1ns / 1ps\nmodule tb;\n"]
    tb += [f"  reg {p};\n" for p in ins]
    tb += [f"  wire {p};\n" for p in outs]
    tb.append(f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");\n")
    tb.append("  initial begin\n")
    for s, vec in enumerate(seq):
        tb += [f"    {p} = 1'b{v};\n" for p, v in zip(ins, vec)]
        tb.append(f"    #{STEP_NS:g};\n")
        tb.append(f'    $display("step {s}' + "".join(f" {p}=%b" for p in outs) + '"'
                  + "".join(f", {p}" for p in outs) + ");\n")
    tb.append("    $finish;\n  end\nendmodule\n")
    tbf = os.path.join(rd, "tb.v")
    with open(tbf, "w") as f:
        f.write("".join(tb))
    vvp = os.path.join(rd, "tb.vvp")
    common.run([common.tool("iverilog"), "-o", vvp, tbf, vfile], log=os.path.join(rd, "iverilog.log"))
    out = common.run([common.tool("vvp"), "-n", vvp], log=os.path.join(rd, "vvp.log"))
    res = {}
    for m in re.finditer(r"^step (\d+) (.*)$", out, re.M):
        res[int(m.group(1))] = dict(kv.split("=") for kv in m.group(2).split())
    if len(res) != len(seq):
        common.fail(f"{tbf}: iverilog gave {len(res)} of {len(seq)} steps")
    return [{p: (int(res[s][p]) if res[s][p] in "01" else "X") for p in outs} for s in range(len(seq))]


def check_logic(cell, facts, ports, netlist, vfile, rd):
    ins = inputs_of(facts)
    seq = euler_sequence(len(ins))
    want = verilog_levels(cell, facts, vfile, seq, rd)
    report, bad = [], []
    for c in spec_corners(FUNC_PROCESSES):
        got = spice_levels(cell, facts, ports, netlist, c, seq, rd)
        for s, vec in enumerate(seq):
            for p in outputs_of(facts):
                ok = got[s][p] == want[s][p]
                line = (f"{c['name']} step {s} {' '.join(f'{q}={v}' for q, v in zip(ins, vec))}: "
                        f"{p} spice {got[s][p + '_v']:.4f} V -> {got[s][p]}, verilog {want[s][p]}"
                        f"{'' if ok else '  MISMATCH'}")
                report.append(line)
                if not ok:
                    bad.append(line)
    if bad:
        common.fail(f"{cell}: extracted netlist {netlist} disagrees with its Verilog model:\n"
                    + "\n".join(bad[:10]))
    return report


# --------------------------------------------------------------------------- tap and fill
def run_op(cell, netlist, lines, prints, path, log):
    """One operating point of the deck `lines` (instances and sources) at tt; {vector: value}."""
    corner = spec_corners(("tt",))[0]
    text = (deck_head(f"DC test of {cell}", corner["process"], float(corner["voltage"]),
                      float(corner["temperature"]), netlist)
            + "".join(lines) + ".control\nset num_threads=1\nop\n"
            + "".join(f"print {v}\n" for v in prints) + ".endc\n.end\n")
    with open(path, "w") as f:
        f.write(text)
    out = common.run([common.tool("ngspice"), "-b", path], log=log,
                     cwd=os.path.dirname(os.path.abspath(path)))
    vals = {}
    for v in prints:
        m = re.search(r"^" + re.escape(v) + r"\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)
        if not m:
            common.fail(f"{path}: no {v} in the ngspice output (log {log})")
        vals[v] = float(m.group(1))
    return vals


def tie_resistances(cell, facts, ports, netlist, rd):
    """{'VPB-VPWR': ohms, 'VNB-VGND': ohms} from one DC operating point at tt."""
    rails = {"nwell": "primary_power", "pwell": "primary_ground"}
    types = facts["power"]
    lines, prints, names = [], [], []
    for k, (well, rail_t) in enumerate(rails.items()):
        wp = [p for p, t in types.items() if t == well][0]
        rp = [p for p, t in types.items() if t == rail_t][0]
        conn = {p: "0" for p in ports}
        conn[wp] = f"nw{k}"
        conn[rp] = f"nr{k}"
        lines += [f"X{k} " + " ".join(conn[p] for p in ports) + f" {cell}\n",
                  f"Vr{k} nr{k} 0 0\n", f"Vf{k} nw{k} 0 {TIE_TEST_V:g}\n"]
        prints.append(f"i(vf{k})")
        names.append(f"{wp}-{rp}")
    vals = run_op(cell, netlist, lines, prints, os.path.join(rd, "tie.sp"),
                  os.path.join(rd, "tie.ngspice.log"))
    # i(Vf) < 0: the source drives current into the well pin
    return {n: (TIE_TEST_V / -vals[p] if vals[p] < 0 else float("inf"))
            for n, p in zip(names, prints)}


def check_tap(cell, facts, ports, netlist, rd, limit=None):
    limit = facts.get("well_tie_max_ohm") if limit is None else limit
    if limit is None:
        common.fail(f"cells/{cell}/cell.yaml: no well_tie_max_ohm")
    res = tie_resistances(cell, facts, ports, netlist, rd)
    report = [f"tt DC, {TIE_TEST_V * 1e3:g} mV forced: {k} = {v:.3f} ohm "
              f"(limit {limit} ohm)" for k, v in res.items()]
    bad = [r for r, (k, v) in zip(report, res.items()) if not (0 <= v < limit)]
    if bad:
        common.fail(f"{cell}: well tie over its limit:\n" + "\n".join(bad))
    return report


def devices(netlist, cell):
    """Device lines (X/M/D/Q) inside `.subckt cell` of the netlist."""
    inside, found = False, []
    with open(netlist) as f:
        for ln in f:
            w = ln.split()
            if not w:
                continue
            if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
                inside = True
            elif w[0].lower() == ".ends":
                inside = False
            elif inside and DEVICE.match(ln):
                found.append(ln.strip())
    return found


def check_fill(cell, facts, ports, netlist, rd):
    devs = devices(netlist, cell)
    if devs:
        common.fail(f"{cell}: fill cell netlist {netlist} holds devices: {devs[:5]}")
    report = ["no device in the netlist"]
    pairs = [(ports[a], ports[b]) for a in range(len(ports)) for b in range(a + 1, len(ports))]
    lines, prints = [], []
    for k, (pa, pb) in enumerate(pairs):
        conn = {p: f"n{k}_{p}" for p in ports}
        lines.append(f"X{k} " + " ".join(conn[p] for p in ports) + f" {cell}\n")
        lines += [f"Rg{k}_{p} n{k}_{p} 0 1e12\n" for p in ports]
        lines.append(f"Vab{k} n{k}_{pa} n{k}_{pb} {FILL_TEST_V:g}\n")
        prints.append(f"i(vab{k})")
    vals = run_op(cell, netlist, lines, prints, os.path.join(rd, "open.sp"),
                  os.path.join(rd, "open.ngspice.log"))
    for (pa, pb), p in zip(pairs, prints):
        i = abs(vals[p])
        r = FILL_TEST_V / i if i > 0 else float("inf")
        report.append(f"tt DC, {FILL_TEST_V:g} V across {pa}-{pb}: {r:.3g} ohm "
                      f"(must exceed {FILL_MIN_OHM:g})")
        if r <= FILL_MIN_OHM:
            common.fail(f"{cell}: pins {pa} and {pb} are shorted ({r:.3g} ohm) in {netlist}")
    return report


# --------------------------------------------------------------------------- main
def funcsim(cell, netlist=None, vfile=None, limit=None, rd=None):
    facts = cell_facts(cell)
    src = os.path.abspath(netlist or netlist_path(cell))
    rd = rd or common.run_dir(cell, "funcsim")
    os.makedirs(rd, exist_ok=True)
    netlist = snapshot(src, cell, os.path.join(rd, "netlist.spice"))
    ports = subckt_ports(netlist, cell)
    check_ports(ports, facts, src)
    ok = os.path.join(rd, "funcsim.ok")
    if os.path.exists(ok):
        os.remove(ok)
    kind = facts["kind"]
    if kind == "logic":
        vfile = vfile or os.path.join(common.BUILD, "lib", "ondivra.v")
        report = check_logic(cell, facts, ports, netlist, os.path.abspath(vfile), rd)
    elif kind == "tap":
        report = check_tap(cell, facts, ports, netlist, rd, limit)
    elif kind == "fill":
        report = check_fill(cell, facts, ports, netlist, rd)
    elif kind == "sequential":
        common.fail(f"{cell} is a sequential cell: its function is proven on the extracted "
                    f"netlist by its proofs (python3 -m ondivra.proof {cell} <proof>), not here")
    else:
        common.fail(f"{cell}: unknown kind '{kind}' in cell.yaml")
    report.insert(0, f"netlist {rel(src)} (sha256 {sha256(netlist)})")
    with open(ok, "w") as f:
        f.write(common.header(f"python3 -m ondivra.funcsim {cell}"))
        f.write("\n".join(report) + "\n")
    return report


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.funcsim")
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="netlist instead of build/<cell>/extract/<cell>.rc.spice")
    ap.add_argument("--verilog", help="library Verilog instead of build/lib/ondivra.v")
    ap.add_argument("--run-dir", help="folder for the run instead of build/<cell>/funcsim "
                                          "(required with --netlist or --verilog)")
    a = ap.parse_args(argv)
    if (a.netlist or a.verilog) and not a.run_dir:
        common.fail("--netlist/--verilog need --run-dir: build/<cell>/funcsim/funcsim.ok "
                    "is only for the build's own netlist and Verilog")
    rep = funcsim(a.cell, a.netlist, a.verilog, None, a.run_dir)
    print("\n".join(rep[-6:]))
    print(f"ok: {a.cell}")


if __name__ == "__main__":
    common.cli(main)
