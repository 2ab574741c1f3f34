"""The independent bench's driver: fill bench/decks/*.sp, run ngspice, read the .meas lines.

    python3 -m bench.run_bench <corner> [--netlist FILE] [--subckt NAME] [--point SLEW_NS,LOAD_PF ...]
                               [--lib LIBERTY] [--out JSON]

Measures the arc A -> Y of an inverting cell (default: ondivra__inv_1, extracted RC netlist
build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice) at the given (input slew, load) points:

* delay 50%-50% and transition 20%-80% of Y for each output edge (deck arc_tran.sp);
* energy drawn from VPWR over each output event, E_vpwr = -VDD * integral(i(VPWR)) over a window
  that ends with every node settled, and the internal energy of the event stated as
      internal(edge) = E_vpwr(edge) - C_load * VDD^2 / 2
  (the library's switching energy C_load*VDD^2/2 per output edge is added back by the STA tool,
  so rise + fall = the whole energy of a cycle minus C_load*VDD^2, the load's share);
* the charge into A over each input edge, C_in = |Q_A| / VDD (from settled state to settled
  state, so it holds every Miller and junction share and does not depend on slew or load);
* from a DC sweep (deck dc.sp): the transfer curve Y(A) -> timing sense, and the leakage power
  in each input state P = -sum(V_source * I_source) over VPWR, VPB, VGND, VNB and A.

Results are in ns, pF, pJ and nW (converted by the checker into each Liberty's own units).
One ngspice process per deck, one thread each (`set num_threads=1` in the decks).
"""
import argparse
import json
import os
import re
import string
import tempfile

from ondivra import common

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = os.path.join(HERE, "decks")
CELL = "ondivra__inv_1"
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
TA_NS = 1.0          # first input edge
WIN_NS = 30.0        # each event window after the input ramp (settling checked below)
SETTLE_V = 1e-3      # |V(Y) - rail| / VDD at the end of each window
SETTLE_I = 1e-8      # |I(VPWR)| in A at the end of each window


def extracted_netlist(cell=CELL):
    return os.path.join(common.BUILD, cell, "extract", f"{cell}.rc.spice")


def subckt_ports(path, subckt):
    """Port names of `.subckt <subckt> ...` in a SPICE file (with '+' continuation lines)."""
    common.need_file(path, "netlist under test")
    with open(path) as f:
        lines = f.read().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == subckt:
            words = w[2:]
            for nxt in lines[i + 1:]:
                if nxt.startswith("+"):
                    words += nxt[1:].split()
                else:
                    break
            return [x for x in words if "=" not in x]
    common.fail(f"{path}: no .subckt {subckt}")


def port_list(path, subckt, nodes):
    """The instance's node list in the .subckt's own port order, mapped by port name."""
    ports = subckt_ports(path, subckt)
    have = {p.upper(): p for p in ports}
    missing = [p for p in PORTS if p not in have]
    extra = [p for p in ports if p.upper() not in PORTS]
    if missing or extra:
        common.fail(f"{path}: .subckt {subckt} ports {ports}: "
                    f"missing {missing}, unexpected {extra} (want {list(PORTS)})")
    return " ".join(nodes[p.upper()] for p in ports)


def _fill(deck, **kw):
    with open(os.path.join(DECKS, deck)) as f:
        return string.Template(f.read()).substitute(**kw)


def _corner(name):
    c = common.corner(name)
    return c["process"], float(c["voltage"]), float(c["temperature"])


_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def run_deck(text, run_dir, name):
    """Run one deck in one ngspice process; return {meas name: value}; fail on any failed .meas."""
    ngspice = common.tool("ngspice")
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(run_dir, name + ".log")
    out = common.run([ngspice, deck], cwd=run_dir, log=log)
    meas = {}
    for line in out.splitlines():
        m = _MEAS.match(line.strip())
        if m:
            meas[m.group(1).lower()] = float(m.group(2))
    failed = [l.strip() for l in out.splitlines() if "failed" in l.lower() and "meas" in l.lower()]
    errors = [l.strip() for l in out.splitlines() if l.strip().lower().startswith("error")]
    if failed or errors:
        common.fail(f"ngspice deck {deck}: {'; '.join((failed + errors)[:5])} (log {log})")
    return meas


def _need(meas, key, deck):
    if key not in meas:
        common.fail(f"bench deck {deck}: measurement '{key}' missing from ngspice's output")
    return meas[key]


def measure_arcs(corner, points, netlist, subckt, run_dir, tag="arc", cmd=None):
    """Delay, transition, energy and input charge at each (slew_ns, load_pf) point."""
    process, vdd, temp = _corner(corner)
    blocks = []
    for k, (slew, load) in enumerate(points, 1):
        nodes = {"A": f"a{k}", "Y": f"y{k}", "VPWR": f"vp{k}", "VPB": f"vp{k}",
                 "VGND": "0", "VNB": "0"}
        blocks.append(_fill("arc_point.sp", K=k, SLEW_NS=repr(float(slew)), LOAD_PF=repr(float(load)),
                            TA_NS=TA_NS, WIN_NS=WIN_NS, SUBCKT=subckt,
                            PORTS=port_list(netlist, subckt, nodes)))
    ramp_min = min(s for s, _ in points) / 0.6
    tstop = TA_NS + 2 * (max(s for s, _ in points) / 0.6 + WIN_NS) + 0.5
    tstep = min(1.0e-3, ramp_min / 20)      # ns; ngspice also takes it as the largest step
    cmd = cmd or f"python3 -m bench.run_bench {corner}"
    text = _fill("arc_tran.sp", HEADER=common.header(cmd, "*").rstrip(),
                 MODELS=common.models_lib(process, netlist), PROCESS=process,
                 NETLIST=os.path.abspath(netlist), TEMP=temp, VDD=vdd,
                 POINTS="\n".join(blocks), TSTEP=f"{tstep:.6g}n", TSTOP=f"{tstop:.6g}n")
    name = f"{tag}_{corner}"
    meas = run_deck(text, run_dir, name)
    out = []
    for k, (slew, load) in enumerate(points, 1):
        g = lambda key: _need(meas, f"{key}{k}", name)
        for key, want in (("yend_fall", 0.0), ("yend_rise", vdd)):
            if abs(g(key) - want) > SETTLE_V * vdd:
                common.fail(f"bench deck {name}: point {k} (slew {slew} ns, load {load} pF): Y is "
                            f"{g(key):.4g} V at the end of its window, not settled at {want} V")
        for key in ("iend_fall", "iend_rise"):
            if abs(g(key)) > SETTLE_I:
                common.fail(f"bench deck {name}: point {k}: VPWR current {g(key):.3g} A at the end "
                            f"of its window, not settled")
        e_fall = -vdd * g("qpfall") * 1e12           # pJ drawn from VPWR, Y falling
        e_rise = -vdd * g("qprise") * 1e12           # pJ drawn from VPWR, Y rising
        half_cv2 = 0.5 * load * vdd * vdd            # pF * V^2 = pJ
        out.append({
            "slew_ns": slew, "load_pf": load,
            "cell_rise": g("drise") * 1e9, "cell_fall": g("dfall") * 1e9,
            "rise_transition": g("trise") * 1e9, "fall_transition": g("tfall") * 1e9,
            "e_vpwr_rise_pj": e_rise, "e_vpwr_fall_pj": e_fall,
            "rise_power": e_rise - half_cv2, "fall_power": e_fall - half_cv2,
            "half_cv2_pj": half_cv2,
            "c_in_rise_pf": -g("qafall") / vdd * 1e12,    # A rising: Y's fall window
            "c_in_fall_pf": g("qarise") / vdd * 1e12,     # A falling: Y's rise window
        })
    return out


def measure_dc(corner, netlist, subckt, run_dir):
    """Transfer curve, timing sense and leakage per input state."""
    process, vdd, temp = _corner(corner)
    nodes = {p: p.lower() for p in PORTS}
    cmd = f"python3 -m bench.run_bench {corner}"
    text = _fill("dc.sp", HEADER=common.header(cmd, "*").rstrip(), MODELS=common.models_lib(process, netlist),
                 PROCESS=process, NETLIST=os.path.abspath(netlist), TEMP=temp, VDD=vdd,
                 SUBCKT=subckt, PORTS=port_list(netlist, subckt, nodes))
    name = f"dc_{corner}"
    m = run_deck(text, run_dir, name)
    g = lambda key: _need(m, key, name)
    curve = [g(f"y{i:02d}") for i in range(11)]
    steps = [b - a for a, b in zip(curve, curve[1:])]
    tol = 1e-3 * vdd
    if curve[0] > 0.9 * vdd and curve[-1] < 0.1 * vdd and all(s <= tol for s in steps):
        sense = "negative_unate"
    elif curve[0] < 0.1 * vdd and curve[-1] > 0.9 * vdd and all(s >= -tol for s in steps):
        sense = "positive_unate"
    else:
        sense = "non_unate"
    # power delivered by the sources (i(V) is the current into the source's + node)
    p_lo = -(vdd * g("ipwr_lo") + vdd * g("ipb_lo") + 0.0 * g("ia_lo")) * 1e9
    p_hi = -(vdd * g("ipwr_hi") + vdd * g("ipb_hi") + vdd * g("ia_hi")) * 1e9
    return {"transfer_y_v": curve, "a_v": [vdd * i / 10 for i in range(11)],
            "switching_threshold_v": g("vm"), "timing_sense": sense,
            "function_y_at_a0": int(curve[0] > 0.5 * vdd), "function_y_at_a1": int(curve[-1] > 0.5 * vdd),
            "leakage_nw": {"!A": p_lo, "A": p_hi}, "leakage_avg_nw": 0.5 * (p_lo + p_hi)}


def measure(corner, points, netlist=None, subckt=CELL, run_dir=None):
    """Every measurement of the bench for one corner."""
    netlist = netlist or extracted_netlist(subckt)
    common.need_file(netlist, f"netlist under test (the extraction of {subckt}; make it first)")
    # a folder of its own for each call: parallel test workers never share a deck
    run_dir = run_dir or tempfile.mkdtemp(prefix=f"{corner}_", dir=common.run_dir(CELL, "bench"))
    process, vdd, temp = _corner(corner)
    arcs = measure_arcs(corner, points, netlist, subckt, run_dir)
    dc = measure_dc(corner, netlist, subckt, run_dir)
    cins = [p[k] for p in arcs for k in ("c_in_rise_pf", "c_in_fall_pf")]
    return {"corner": corner, "process": process, "vdd": vdd, "temperature": temp,
            "netlist": os.path.abspath(netlist), "subckt": subckt, "points": arcs, "dc": dc,
            "c_in_rise_pf": sum(p["c_in_rise_pf"] for p in arcs) / len(arcs),
            "c_in_fall_pf": sum(p["c_in_fall_pf"] for p in arcs) / len(arcs),
            "c_in_pf": sum(cins) / len(cins), "c_in_spread_pf": max(cins) - min(cins)}


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.run_bench", description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("--netlist")
    ap.add_argument("--subckt", default=CELL)
    ap.add_argument("--point", action="append", default=[], help="SLEW_NS,LOAD_PF")
    ap.add_argument("--lib", help="take the points from this Liberty's tables (bench.check_lib.POINTS)")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    points = [tuple(float(x) for x in p.split(",")) for p in a.point]
    if a.lib:
        from bench import check_lib
        points += check_lib.bench_points(a.lib, a.subckt)[0]
    if not points:
        common.fail("give --point SLEW_NS,LOAD_PF or --lib LIBERTY")
    res = measure(a.corner, points, a.netlist, a.subckt)
    text = json.dumps(res, indent=1)
    if a.out:
        with open(a.out, "w") as f:
            f.write(text + "\n")
    print(text)


if __name__ == "__main__":
    common.cli(main)
