"""One ngspice run of the proof bench: write the deck, run it, read the waveforms.

The deck (see the package docstring): clock source VCLK (PWL, 0 to VDD, 50 ps 20-80 % edges,
i.e. 0-100 % in 50 ps / 0.6; first rise starts at T/2) -> ondivra__inv_1 XCK1 -> ondivra__inv_1
XCK2 -> the cell's CLK (net clk); or, with clk_transition (the speed grid), VCLK straight on
the cell's CLK with linear edges of that 20-80 % transition, so the pin sees exactly that edge.
Q (net q) loads four ondivra__inv_1 XL1..XL4 (outputs open).
The cell XDUT: VPWR on its own source VDUT, VPB on VDUTB, VGND and VNB at 0; the inverters and
MC (an ideal level, VMC) on VDD.  ngspice writes v(clk), v(q), the probed inner nodes of XDUT
and i(VDUT), i(VDUTB) at every time point it computes (tran max step TMAX) to wave.txt.
"""
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ondivra import common
from ondivra.characterize import (cell_facts, check_ports, power_node, rel, run_ngspice,
                                  snapshot, subckt_ports)

INV = "ondivra__inv_1"
CLOCK_SLEW_S = 50e-12     # 20-80 % of the clock source's edges
WARMUP_CYCLES = 6
OUTPUT_CYCLES = 8
LOAD_INVERTERS = 4
TMAX = 2e-12              # ngspice's largest time step
SEED = 1
MAX_PARALLEL = 2          # ngspice processes at a time (CI has 2 cores)


def inv_netlist_path():
    return os.path.join(common.BUILD, INV, "extract", f"{INV}.rc.spice")


def source_edges(period, n):
    """Start times of the clock source's first n rising edges."""
    return [period / 2 + k * period for k in range(n)]


def run_length(period, ratio):
    """Warm-up, then 9*ratio + 1 periods: 8 whole output cycles of a divide by ratio."""
    return period / 2 + (WARMUP_CYCLES + (OUTPUT_CYCLES + 1) * ratio + 1) * period


def subckt_nodes(path, cell):
    """Every node token of the `.subckt cell` body, lower case (ports included)."""
    nodes, inside = set(), False
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
                inside = True
                nodes |= {x.lower() for x in w[2:] if "=" not in x}
            elif w[0].lower() == ".ends":
                inside = False
            elif inside:
                nodes |= {x.lower() for x in w[1:] if "=" not in x}
    return nodes


def check_nodes(path, cell, names):
    have = subckt_nodes(path, cell)
    missing = [n for n in names if n.lower() not in have]
    if missing:
        common.fail(f"{path}: no net {', '.join(missing)} in .subckt {cell} (the proof reads "
                    f"the flip-flops' inner nodes by their schematic names; label them in the "
                    f"layout)")


def clock_points(v1, v2, period, ramp, tstop):
    """PWL points of the clock source: v1 until T/2, ramps of `ramp` (0-100 %) starting at
    T/2 + k*T (to v2) and (k + 1)*T (back to v1), up to tstop.  (ngspice's PULSE takes a
    pulse width of 0, as at 6 GHz, for its default, so the clock is written point by point.)"""
    pts, k = [(0.0, v1)], 0
    while pts[-1][0] < tstop:
        for start, v_from, v_to in ((period / 2 + k * period, v1, v2),
                                    ((k + 1) * period, v2, v1)):
            for t, v in ((start, v_from), (start + ramp, v_to)):
                if t > pts[-1][0] + 1e-16:
                    pts.append((t, v))
        k += 1
    return " ".join(f"{t:.9g} {v:g}" for t, v in pts)


def deck(cell, ports, inv_ports, dut_net, inv_net, corner, period, tstop, mc, probes, ic, title,
         high_first=False, clk_transition=None):
    vdd = corner["voltage"]
    slew = clk_transition or CLOCK_SLEW_S
    ramp = slew / 0.6
    high = period / 2 - ramp       # 0 at 6 GHz with 50 ps edges: the source is a triangle there
    if high < -1e-15:
        common.fail(f"clock period {period * 1e12:g} ps too short for {slew * 1e12:g} ps "
                    f"edges")
    v1, v2 = (vdd, 0) if high_first else (0, vdd)
    facts, inv_facts = cell_facts(cell), cell_facts(INV)
    conn = power_node(facts, "vdut", "0")
    for p, t in facts["power"].items():
        if t == "nwell":
            conn[p] = "vdutb"
    conn.update({"CLK": "clk", "Q": "q", "MC": "mc"})
    L = [f"* {title}\n",
         f".lib {common.models_lib(corner['process'], dut_net, inv_net)} {corner['process']}\n",
         f".include {dut_net}\n"]
    if os.path.abspath(inv_net) != os.path.abspath(dut_net):
        L.append(f".include {inv_net}\n")
    L += [f".option seed={SEED}\n", f".temp {corner['temperature']:g}\n",
          f"VDD vdd 0 {vdd:g}\n", f"VDUT vdut 0 {vdd:g}\n", f"VDUTB vdutb 0 {vdd:g}\n",
          f"VCLK {'clk' if clk_transition else 'clk0'} 0 "
          f"PWL({clock_points(v1, v2, period, ramp, tstop)})\n"]
    if "MC" in ports:
        if mc not in (0, 1):
            common.fail(f"{cell}: MC must be 0 or 1, not {mc!r}")
        L.append(f"VMC mc 0 {mc * vdd:g}\n")

    def inv(name, a, y):
        c = power_node(inv_facts, "vdd", "0")
        c.update({"A": a, "Y": y})
        return f"{name} " + " ".join(c[p] for p in inv_ports) + f" {INV}\n"

    if not clk_transition:
        L += [inv("XCK1", "clk0", "clk1"), inv("XCK2", "clk1", "clk")]
    L.append("XDUT " + " ".join(conn[p] for p in ports) + f" {cell}\n")
    L += [inv(f"XL{k + 1}", "q", f"load{k + 1}") for k in range(LOAD_INVERTERS)]
    if ic:
        L.append(".ic " + " ".join(f"v({n})={v:g}" for n, v in ic.items()) + "\n")
    vecs = ["v(clk)", "v(q)"] + [f"v(xdut.{p.lower()})" for p in probes] + ["i(vdut)", "i(vdutb)"]
    L += [".control\n", "set num_threads=1\n", "set wr_singlescale\n", "set wr_vecnames\n",
          f"tran 1p {tstop:.6g} 0 {TMAX:.6g}\n", f"wrdata wave.txt {' '.join(vecs)}\n",
          ".endc\n", ".end\n"]
    return "".join(L), vecs


def run(cell, netlist, corner, period, mc=None, rundir=None, inv_net=None, probes=(), ic=None,
        tstop=None, ratio=2, title=None, high_first=False, clk_transition=None):
    """One bench run (clock low first: rising edges at T/2 + k*T; high_first: the clock starts
    high, falls at T/2 + k*T and rises at (k + 1)*T; clk_transition: the clock's 20-80 % time
    in s, straight on CLK, instead of the 50 ps source shaped by two inverters); returns the
    waveforms {'t', 'clk', 'q', <probe>, 'i_vdut', 'i_vdutb'} (numpy arrays) and 'facts', the
    run's facts."""
    os.makedirs(rundir, exist_ok=True)
    inv_src = os.path.abspath(inv_net or inv_netlist_path())
    src = os.path.abspath(netlist)
    dut_net = snapshot(src, cell, os.path.join(rundir, "dut.spice"))
    inv_copy = snapshot(inv_src, INV, os.path.join(rundir, "inv.spice"))
    ports = subckt_ports(dut_net, cell)
    check_ports(ports, cell_facts(cell), src)
    inv_ports = subckt_ports(inv_copy, INV)
    check_ports(inv_ports, cell_facts(INV), inv_src)
    check_nodes(dut_net, cell, probes)
    tstop = tstop or run_length(period, ratio)
    title = title or f"proof bench of {cell}"
    text, vecs = deck(cell, ports, inv_ports, dut_net, inv_copy, corner, period, tstop, mc,
                      probes, ic, title, high_first, clk_transition)
    data = os.path.join(rundir, "wave.txt")
    if os.path.exists(data):
        os.remove(data)
    deck_path, log = os.path.join(rundir, "bench.sp"), os.path.join(rundir, "ngspice.log")
    run_ngspice(text, deck_path, log)
    common.need_file(data, f"waveforms of {deck_path} (log {log})")
    with open(data) as f:
        head = f.readline().split()
    arr = np.loadtxt(data, skiprows=1, ndmin=2)
    if len(head) != len(vecs) + 1 or arr.shape[1] != len(head):
        common.fail(f"{data}: columns {head} do not match {vecs}")
    t = arr[:, 0]
    if len(t) < 10 or t[-1] < tstop * (1 - 1e-6):
        common.fail(f"{deck_path}: the run stopped at {t[-1] if len(t) else 0:.4g} s of "
                    f"{tstop:.4g} s (log {log})")
    w = {"t": t, "clk": arr[:, 1], "q": arr[:, 2]}
    for k, p in enumerate(probes):
        w[p] = arr[:, 3 + k]
    w["i_vdut"], w["i_vdutb"] = arr[:, -2], arr[:, -1]
    w["facts"] = {"corner": corner, "period_s": period, "freq_hz": 1 / period, "mc": mc,
                  "tstop_s": tstop, "netlist": rel(src), "inv_netlist": rel(inv_src),
                  "deck": rel(deck_path), "vdd": corner["voltage"],
                  "high_first": high_first, "clk_transition_s": clk_transition}
    return w


def run_all(fn, items, workers=MAX_PARALLEL):
    """fn(item) for every item, at most `workers` at a time (each fn runs one ngspice)."""
    with ThreadPoolExecutor(max_workers=min(workers, MAX_PARALLEL)) as ex:
        return list(ex.map(fn, items))
