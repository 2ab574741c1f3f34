"""The independent check of the divider cells' speed claims: each point one ngspice deck of the
bench's own (bench/decks/divider_tran.sp), judged by the bench's own code, against what the
committed datasheet (cells/<cell>/report.md, its speed table) claims.

    python3 -m bench.divider_points <cell> <corner> <GHz> <edge_ps> [--mc 0|1] [--report MD]

A point is (corner, clock GHz, CLK 20-80 % transition in ps at the pin, MC level).  The deck: an
ideal clock straight on the cell's CLK pin with linear edges of that transition, MC on an ideal
level, Q into four ondivra__inv_1 inputs (extracted), the cell's extracted R+C netlist, the
kit's models of the corner.  After WARMUP periods the cell divides by N when Q's first
CYCLES + 1 rising VDD/2 crossings are N clock periods apart within TOL, and Q goes above HI and
below LO of VDD between each two of them (the rule the datasheet states).

The claim: the datasheet's speed table gives, for each corner and mode, a figure (GHz) and the
CLK transitions it holds for ("10 to 122.475 ps, at most T/4").  A point is claimed when its
clock is at or below the figure and its transition inside that range at its period; a claimed
point must divide by the mode's ratio (claim_errors()).  Imports nothing of ondivra/proof or
the characterizer: its own deck, reader and judgement."""
import argparse
import os
import re
import string
import tempfile

import numpy as np

from bench import run_bench
from ondivra import common

INV = "ondivra__inv_1"
WARMUP = 6
CYCLES = 8
TOL = 0.05
HI, LO = 0.9, 0.1
TMAX_S = 1e-12
NODES = {"CLK": "clk", "Q": "q", "MC": "mc", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd",
         "VNB": "vgnd"}


# ------------------------------------------------------------------ the claims
_ROW = re.compile(r"^\|\s*(\w+_\d+C_\dv\d+)\s*\|\s*([^|]*?)\s*\|(.*)\|\s*([\d.]+|none)\s*\|"
                  r"\s*([\d.]+) to ([\d.]+) ps, at most T/([\d.]+)\s*\|\s*$")


def claims(report_text):
    """[{corner, mc (None, 0, 1), ratio, figure_ghz, lo_ps, hi_ps, max_period}] from the
    datasheet's speed table."""
    sec = report_text.split("### Speed grid", 1)
    if len(sec) != 2:
        common.fail("the datasheet has no speed table (### Speed grid)")
    out = []
    for ln in sec[1].split("\n### ", 1)[0].splitlines():
        m = _ROW.match(ln)
        if not m:
            continue
        mode = m.group(2)
        r = re.search(r"/(\d+)$", mode)
        if not r:
            common.fail(f"speed table row '{ln}': no ratio in the mode '{mode}'")
        mc = 0 if mode.startswith("MC low") else 1 if mode.startswith("MC high") else None
        out.append({"corner": m.group(1), "mc": mc, "ratio": int(r.group(1)),
                    "figure_ghz": None if m.group(4) == "none" else float(m.group(4)),
                    "lo_ps": float(m.group(5)), "hi_ps": float(m.group(6)),
                    "max_period": 1.0 / float(m.group(7))})
    if not out:
        common.fail("the datasheet's speed table has no row with a figure and its CLK "
                    "transition range")
    return out


def claim_for(rows, corner, mc):
    got = [r for r in rows if r["corner"] == corner and r["mc"] == mc]
    if len(got) != 1:
        common.fail(f"the datasheet's speed table has {len(got)} rows for {corner} MC {mc}")
    return got[0]


def claimed(row, ghz, edge_ps):
    """Whether the row's claim covers a clock of `ghz` with a CLK transition of `edge_ps`."""
    if row["figure_ghz"] is None or ghz > row["figure_ghz"] * (1 + 1e-9):
        return False
    top = min(row["hi_ps"], row["max_period"] * 1000.0 / ghz)
    return row["lo_ps"] * (1 - 1e-6) <= edge_ps <= top * (1 + 1e-6)


# ------------------------------------------------------------------ one point
def clock_pwl(vdd, period, edge, tstop):
    ramp = edge / 0.6
    pts, k = [(0.0, 0.0)], 0
    while pts[-1][0] < tstop:
        up = period / 2 + k * period
        for a, b, va, vb in ((up, up + ramp, 0.0, vdd),
                             (up + period / 2, up + period / 2 + ramp, vdd, 0.0)):
            pts += [(a, va), (b, vb)]
        k += 1
    return " ".join(f"{t:.9g} {v:g}" for t, v in pts)


def dut_nodes(netlist, cell, mc, nodes):
    """The cell's instance node list in its .subckt's port order, each port mapped by name
    through `nodes`; a clear error for a port the bench does not know, or MC given to a cell
    without it (or not given to one with it)."""
    ports = run_bench.subckt_ports(netlist, cell)
    unknown = [p for p in ports if p.upper() not in nodes]
    if unknown:
        common.fail(f"{netlist}: .subckt {cell} has ports {unknown} the divider bench does not "
                    f"know")
    if ("MC" in [p.upper() for p in ports]) != (mc is not None):
        common.fail(f"{cell}: MC given as {mc!r}, the cell's ports are {ports}")
    return " ".join(nodes[p.upper()] for p in ports)


def deck_text(cell, netlist, inv_netlist, corner, period, edge, mc, tstop, wave):
    c = common.corner(corner)
    vdd = float(c["voltage"])
    dut = dut_nodes(netlist, cell, mc, NODES)
    loads = []
    for k in range(4):
        n = {"A": "q", "Y": f"y{k}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd",
             "VNB": "vgnd"}
        loads.append(run_bench.port_list(inv_netlist, INV, n, want=tuple(n)))
    kw = {f"L{k + 1}_NODES": loads[k] for k in range(4)}
    with open(os.path.join(run_bench.DECKS, "divider_tran.sp")) as f:
        tmpl = f.read()
    return string.Template(tmpl).substitute(
        HEADER=common.header(f"python3 -m bench.divider_points {cell} {corner} "
                             f"{1e-9 / period:g} {edge * 1e12:g}", "*").rstrip(),
        MODELS=common.models_lib(c["process"], netlist, inv_netlist), PROCESS=c["process"],
        NETLIST=netlist, INV_NETLIST=inv_netlist, TEMP=f"{float(c['temperature']):g}",
        VDD=f"{vdd:g}", CLOCK=clock_pwl(vdd, period, edge, tstop),
        MC_SOURCE=f"VMC mc 0 {mc * vdd:g}" if mc is not None else "* no MC pin",
        DUT_NODES=dut, CELL=cell,
        TSTEP="1p", TSTOP=f"{tstop:.9g}", TMAX=f"{TMAX_S:g}", WAVE=wave, **kw), vdd


def rising(t, v, level):
    k = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def judge(t, q, vdd, period, ratio, start):
    """{'divides', 'intervals', 'q_max_pct', 'q_min_pct', 'reasons'}: the datasheet's rule."""
    c = rising(t, q, vdd / 2)
    c = c[c >= start][:CYCLES + 1]
    res = {"intervals": [], "q_max_pct": [], "q_min_pct": [], "reasons": []}
    if len(c) < CYCLES + 1:
        res["reasons"].append(f"{len(c)} rising crossings of Q, not {CYCLES + 1}")
    for a, b in zip(c[:-1], c[1:]):
        n = (b - a) / period
        seg = (t >= a) & (t <= b)
        hi, lo = 100 * q[seg].max() / vdd, 100 * q[seg].min() / vdd
        res["intervals"].append(round(float(n), 4))
        res["q_max_pct"].append(round(float(hi), 2))
        res["q_min_pct"].append(round(float(lo), 2))
        if abs(n / ratio - 1) > TOL:
            res["reasons"].append(f"Q rises {n:.3f} periods apart, not {ratio}")
        if hi < 100 * HI or lo > 100 * LO:
            res["reasons"].append(f"Q spans {lo:.1f} .. {hi:.1f} % of VDD in a cycle")
    res["divides"] = not res["reasons"]
    return res


def point(cell, corner, ghz, edge_ps, mc, ratio, netlist=None, inv_netlist=None, run_dir=None):
    """Run and judge one point; returns the judgement with the point's facts."""
    netlist = os.path.abspath(common.need_file(netlist or run_bench.extracted_netlist(cell),
                                               f"extracted netlist of {cell}"))
    inv_netlist = os.path.abspath(common.need_file(inv_netlist or
                                                   run_bench.extracted_netlist(INV),
                                                   f"extracted netlist of {INV}"))
    run_dir = run_dir or tempfile.mkdtemp(prefix="divider_", dir=common.run_dir(cell, "bench"))
    period, edge = 1e-9 / ghz, edge_ps * 1e-12
    tstop = period / 2 + (WARMUP + (CYCLES + 1) * ratio + 1) * period
    wave = os.path.join(run_dir, "q.txt")
    text, vdd = deck_text(cell, netlist, inv_netlist, corner, period, edge, mc, tstop, wave)
    if os.path.exists(wave):
        os.remove(wave)
    run_bench.run_deck(text, run_dir, "divider")
    data = np.loadtxt(common.need_file(wave, "the deck's waveform"), ndmin=2)
    t, q = data[:, 0], data[:, 1]
    if t[-1] < tstop * (1 - 1e-6):
        common.fail(f"{run_dir}/divider.sp stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    res = judge(t, q, vdd, period, ratio, period / 2 + WARMUP * period)
    res.update({"cell": cell, "corner": corner, "ghz": ghz, "edge_ps": edge_ps, "mc": mc,
                "ratio": ratio, "netlist": os.path.relpath(netlist, common.REPO)})
    return res


def claim_errors(cell, report_text, results):
    """The points of `results` (point() dicts) that the datasheet claims and that do not divide
    (a list of str)."""
    rows = claims(report_text)
    bad = []
    for r in results:
        row = claim_for(rows, r["corner"], r["mc"])
        if r["ratio"] != row["ratio"]:
            common.fail(f"{cell} {r['corner']} MC {r['mc']}: the point was run for /{r['ratio']}, "
                        f"the datasheet's row is /{row['ratio']}")
        if claimed(row, r["ghz"], r["edge_ps"]) and not r["divides"]:
            bad.append(f"{cell} {r['corner']} MC {r['mc']} {r['ghz']:g} GHz, CLK {r['edge_ps']:g} "
                       f"ps: claimed up to {row['figure_ghz']:g} GHz for {row['lo_ps']:g} to "
                       f"{row['hi_ps']:g} ps (at most T/{1 / row['max_period']:g}), but "
                       + "; ".join(r["reasons"][:2]))
    return bad


def report_path(cell):
    return os.path.join(common.REPO, "cells", cell, "report.md")


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.divider_points")
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("ghz", type=float)
    ap.add_argument("edge_ps", type=float)
    ap.add_argument("--mc", type=int, choices=(0, 1))
    ap.add_argument("--report", help="datasheet to judge against (default cells/<cell>/report.md)")
    a = ap.parse_args(argv)
    text = open(common.need_file(a.report or report_path(a.cell), "datasheet")).read()
    row = claim_for(claims(text), a.corner, a.mc)
    r = point(a.cell, a.corner, a.ghz, a.edge_ps, a.mc, row["ratio"])
    print(f"{a.cell} {a.corner} MC {a.mc} {a.ghz:g} GHz CLK {a.edge_ps:g} ps: "
          f"{'divides' if r['divides'] else 'does not divide'} by {row['ratio']} "
          f"(intervals {r['intervals']}, Q max {min(r['q_max_pct'] or [0])} %, "
          f"claimed: {claimed(row, a.ghz, a.edge_ps)})")
    bad = claim_errors(a.cell, text, [r])
    if bad:
        print("\n".join(bad))
        return 1


if __name__ == "__main__":
    common.cli(main)
