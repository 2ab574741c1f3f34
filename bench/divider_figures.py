"""The independent check of the figures the divider cells' datasheets print in their proof
tables (cells/<cell>/report.md), besides the speed figures (bench/divider_points.py holds
those): in the division table (`waves`) each row's Q high / low of its worst cycle, CLK pin
slew rise / fall, VPWR energy per clock and VPWR power; in the unused-state table
(`forbidden`) the levels of Q1B and Q2B after rising edge 1.

    python3 -m bench.divider_figures <cell> [--corner C ...] [--report MD]

Each row is one ngspice run of the bench's own deck (bench/decks/divider_waves.sp), the bench
the datasheets state: the cell's extracted R+C netlist, a clock source with 50 ps 20-80 %
linear edges through two ondivra__inv_1 (extracted) onto CLK, MC on an ideal level, Q into four
ondivra__inv_1 inputs (extracted), the cell's VPWR on a source of its own, the kit's models of
the corner, at the table's clock (1 GHz).  The bench reads the waveforms itself (wrdata) and
measures, after WARMUP clock periods, over the first CYCLES whole output cycles of Q (from one
rising VDD/2 crossing of Q to the next, CYCLES + 1 of them):

* Q high / low, worst cycle: the lowest of the cycles' highest Q and the highest of their lowest
  Q (lowest_top(), highest_bottom()), % of VDD;
* CLK pin slew: the median 20-80 % time of the rising and of the falling edges of CLK at the
  cell's pin inside those cycles (in a divide by 3 the pin's load, and so its edges, differ
  from clock to clock);
* VPWR energy per clock: -VDD * the integral of the cell's own VPWR current over those cycles,
  over the clocks in them (CYCLES x N); power: that energy over the clock period.

The unused state: the clock source starts high, falls at T/2 and rises at T, 2T, ...; .ic puts
the cell's inner nodes where state (Q1B, Q2B) = 10 holds them while CLK is high (IC_10) and Q
high; Q1B and Q2B are read READ_BEFORE * T before the falling VDD/2 crossing of CLK at the pin
that follows rising edge 1.

Each figure is compared with the datasheet's within the specification's gates.independent_bench
tolerance of its kind (transition for slews, internal_power for energy and power) or, for levels
in % of VDD, the bench's own LEVEL_TOL_PCT, plus half a unit of the figure's last printed digit.
figure_errors() lists every figure outside it.  Imports nothing of ondivra/proof or of the
characterizer: its own deck, reader, measurement and judgement."""
import argparse
import os
import re
import string
import tempfile

import numpy as np

from bench import divider_points, run_bench
from ondivra import common

INV = "ondivra__inv_1"
SOURCE_SLEW_S = 50e-12       # 20-80 % of the clock source's edges
WARMUP = 6                   # clock periods before the first output cycle is looked for
CYCLES = 8                   # whole output cycles measured
LOADS = 4                    # ondivra__inv_1 inputs on Q
TMAX_S = 1e-12               # ngspice's largest step
READ_BEFORE = 0.05           # of a period, before the falling CLK edge (the unused state)
IC_10 = {"a1": 0, "a2": 0, "q1b": 1, "b1": 0, "b2": 1, "q2b": 0}   # x VDD, CLK high
SPACING_TOL = 0.05           # Q's rises N periods apart within this, or the run is no division
# The bench's own tolerance for levels in % of VDD (no kind of the spec's gates is a level):
# ten times the largest difference between runs of this deck at 2, 1 and 0.5 ps steps (0.01 %
# of VDD: div23_1 tt MC low, tff_1 ff, the unused state at ss).  A printed level may also be
# off by its rounding (half_unit()); a level within about twice that of zero (Q low at ff)
# cannot be told from its double.
LEVEL_TOL_PCT = 0.1
NODES = {"CLK": "clk", "Q": "q", "MC": "mc", "VPWR": "vcell", "VPB": "vcellb", "VGND": "vgnd",
         "VNB": "vgnd"}


# ------------------------------------------------------------------ tolerances
def tolerances():
    """{kind: (rel, abs)} for the kinds of figure compared (abs in the figure's own unit)."""
    g = run_bench.spec()["gates"]["independent_bench"]
    e = float(g["internal_power"]["rel_of_event_energy"])
    t = g["transition"]
    return {"energy_fj": (e, 0.0), "power_uw": (e, 0.0),
            "slew_ps": (float(t["rel"]), float(t["abs_ns"]) * 1000.0),
            "level_pct": (0.0, LEVEL_TOL_PCT)}


def allowed(kind, ref, tol=None, half_unit=0.0):
    """How far a printed figure may lie from the bench's `ref`: the kind's tolerance, plus
    half a unit of the figure's last printed digit (its rounding)."""
    rel, ab = (tol or tolerances())[kind]
    return max(rel * abs(ref), ab) + half_unit


def half_unit(text):
    """Half a unit of the last digit of a printed number ('71.0' -> 0.05, '193' -> 0.5)."""
    d = text.strip().split(".")
    return 0.5 * 10.0 ** -(len(d[1]) if len(d) == 2 else 0)


# ------------------------------------------------------------------ the datasheet's tables
def _table(report_text, heading_start):
    """(heading line, [{column header: cell text}]) of the first table under the ### heading
    that starts with heading_start; None when there is no such heading."""
    parts = re.split(r"^### ", report_text, flags=re.M)
    for p in parts[1:]:
        if not p.startswith(heading_start):
            continue
        lines = [ln for ln in p.split("\n## ", 1)[0].splitlines() if ln.startswith("|")]
        if len(lines) < 2:
            common.fail(f"the datasheet's table '### {p.splitlines()[0]}' has no rows")
        head = [c.strip() for c in lines[0].strip("|").split("|")]
        rows = [dict(zip(head, (c.strip() for c in ln.strip("|").split("|"))))
                for ln in lines[2:]]
        return p.splitlines()[0], rows
    return None


def _pair(text, what):
    """((a, half unit of a), (b, half unit of b)) of a printed 'a / b'."""
    m = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s*/\s*(-?\d+(?:\.\d+)?)\s*", text or "")
    if not m:
        common.fail(f"the datasheet's {what} is '{text}', not 'a / b'")
    return tuple((float(x), half_unit(x)) for x in m.groups())


def _num(text, what):
    """(value, half unit) of a printed number."""
    if not re.fullmatch(r"\s*-?\d+(?:\.\d+)?\s*", text or ""):
        common.fail(f"the datasheet's {what} is '{text}', not a number")
    return float(text), half_unit(text)


def _col(row, start, what):
    got = [k for k in row if k.startswith(start)]
    if len(got) != 1:
        common.fail(f"the datasheet's {what} table has {len(got)} columns headed '{start}...'")
    return row[got[0]]


def parse_mode(text):
    """(mc, ratio) of a mode text: '/2' -> (None, 2), 'MC high /2' -> (1, 2), 'MC low /3'."""
    m = re.fullmatch(r"(?:MC (high|low) )?/(\d+)", text.strip())
    if not m:
        common.fail(f"the datasheet's mode '{text}' is not '[MC high|MC low] /N'")
    return {"high": 1, "low": 0, None: None}[m.group(1)], int(m.group(2))


def claims(report_text):
    """{'freq_ghz', 'waves': [rows], 'forbidden': [rows] (empty for a cell without the
    table)} of the figures the datasheet prints; waves rows {corner, mode, mc, ratio,
    q_high_pct, q_low_pct, slew_rise_ps, slew_fall_ps, energy_fj, power_uw}, forbidden rows
    {corner, q1b_pct, q2b_pct}."""
    w = _table(report_text, "Division at ")
    if w is None:
        common.fail("the datasheet has no division table (### Division at ... (`waves`))")
    m = re.match(r"Division at ([\d.]+) GHz", w[0])
    if not m:
        common.fail(f"the datasheet's heading '### {w[0]}' gives no clock in GHz")
    out = {"freq_ghz": float(m.group(1)), "waves": [], "forbidden": []}

    def row(base, figs):
        base["half_unit"] = {k: v[1] for k, v in figs.items()}
        base.update({k: v[0] for k, v in figs.items()})
        return base

    for r in w[1]:
        mc, ratio = parse_mode(r.get("mode", ""))
        hi, lo = _pair(_col(r, "Q high / low", "division"), "Q high / low")
        rise, fall = _pair(_col(r, "CLK pin slew rise / fall", "division"), "CLK pin slew")
        out["waves"].append(row(
            {"corner": r["corner"], "mode": r["mode"], "mc": mc, "ratio": ratio},
            {"q_high_pct": hi, "q_low_pct": lo, "slew_rise_ps": rise, "slew_fall_ps": fall,
             "energy_fj": _num(_col(r, "VPWR energy per clock", "division"), "energy per clock"),
             "power_uw": _num(_col(r, "VPWR power", "division"), "VPWR power")}))
    f = _table(report_text, "Unused state 10")
    for r in (f[1] if f else []):
        q1, q2 = _pair(_col(r, "Q1B / Q2B after edge 1", "unused-state"), "Q1B / Q2B levels")
        out["forbidden"].append(row({"corner": r["corner"]}, {"q1b_pct": q1, "q2b_pct": q2}))
    if not out["waves"]:
        common.fail("the datasheet's division table has no rows")
    return out


# ------------------------------------------------------------------ worst values
def lowest_top(tops):
    """The worst high level: the lowest of the cycles' highest values."""
    return min(tops)


def highest_bottom(bottoms):
    """The worst low level: the highest of the cycles' lowest values."""
    return max(bottoms)


# ------------------------------------------------------------------ corners
def corner_of(name):
    """{process, voltage, temperature} of a corner named as the datasheet's rows name them
    (<process>_<temp>C_<v>v<mv>, n for below zero): one of the specification's corners or
    margin_corners, or a clear error."""
    m = re.fullmatch(r"([a-z]+)_(n?)(\d+)C_(\d)v(\d+)", name)
    if not m:
        common.fail(f"corner name '{name}' is not <process>_<temperature>C_<v>v<mv>")
    want = (m.group(1), float(f"{m.group(4)}.{m.group(5)}"),
            float(m.group(3)) * (-1 if m.group(2) else 1))
    s = run_bench.spec()
    for c in (s.get("corners") or []) + (s.get("margin_corners") or []):
        have = (c.get("process"), float(c.get("voltage", -1)), float(c.get("temperature", -999)))
        if have == want:
            return {"process": want[0], "voltage": want[1], "temperature": want[2]}
    common.fail(f"no corner {name} ({want[0]}, {want[1]:g} V, {want[2]:g} C) among the "
                f"specification's corners and margin_corners")


# ------------------------------------------------------------------ the deck
def clock_pwl(vdd, period, tstop, high_first=False):
    """PWL of the source: 50 ps 20-80 % linear edges; low first (rising at T/2 + k T, falling
    at (k + 1) T) or high first (falling at T/2 + k T, rising at (k + 1) T)."""
    ramp = SOURCE_SLEW_S / 0.6
    a, b = (vdd, 0.0) if high_first else (0.0, vdd)
    pts, k = [(0.0, a)], 0
    while pts[-1][0] < tstop:
        for t0, v0, v1 in ((period / 2 + k * period, a, b), ((k + 1) * period, b, a)):
            pts += [(t0, v0), (t0 + ramp, v1)]
        k += 1
    return " ".join(f"{t:.9g} {v:g}" for t, v in pts)


def inv_nodes(inv_netlist, a, y):
    n = {"A": a, "Y": y, "VPWR": "vsup", "VPB": "vsup", "VGND": "vgnd", "VNB": "vgnd"}
    return run_bench.port_list(inv_netlist, INV, n, want=tuple(n))


def deck_text(cell, netlist, inv_netlist, corner, period, mc, tstop, wave, probes=(), ic=None,
              high_first=False):
    c = corner_of(corner)
    vdd = float(c["voltage"])
    dut = divider_points.dut_nodes(netlist, cell, mc, NODES)
    kw = {"S1_NODES": inv_nodes(inv_netlist, "src", "s1"),
          "S2_NODES": inv_nodes(inv_netlist, "s1", "clk")}
    for k in range(LOADS):
        kw[f"L{k + 1}_NODES"] = inv_nodes(inv_netlist, "q", f"y{k}")
    vecs = ["v(clk)", "v(q)", "i(vcell)"] + [f"v(xdut.{p})" for p in probes]
    ic_line = ("* no .ic" if not ic else
               ".ic " + " ".join(f"v({n})={v * vdd:g}" for n, v in ic.items()))
    with open(os.path.join(run_bench.DECKS, "divider_waves.sp")) as f:
        tmpl = f.read()
    text = string.Template(tmpl).substitute(
        HEADER=common.header(f"python3 -m bench.divider_figures {cell} --corner {corner}",
                             "*").rstrip(),
        MODELS=common.models_lib(c["process"], netlist, inv_netlist), PROCESS=c["process"],
        NETLIST=netlist, INV_NETLIST=inv_netlist, TEMP=f"{float(c['temperature']):g}",
        VDD=f"{vdd:g}", CLOCK=clock_pwl(vdd, period, tstop, high_first),
        MC_SOURCE=f"VMC mc 0 {mc * vdd:g}" if mc is not None else "* no MC pin",
        DUT_NODES=dut, CELL=cell, IC=ic_line,
        TSTEP="1p", TSTOP=f"{tstop:.9g}", TMAX=f"{TMAX_S:g}", WAVE=wave,
        VECTORS=" ".join(vecs), **kw)
    return text, vdd, vecs


def simulate(cell, corner, period, mc, tstop, run_dir, name, netlist=None, inv_netlist=None,
             probes=(), ic=None, high_first=False):
    """Run the deck; returns (vdd, {'t', 'clk', 'q', 'i_vcell', <probe>...}, facts)."""
    netlist = os.path.abspath(common.need_file(netlist or run_bench.extracted_netlist(cell),
                                               f"extracted netlist of {cell}"))
    inv_netlist = os.path.abspath(common.need_file(inv_netlist or
                                                   run_bench.extracted_netlist(INV),
                                                   f"extracted netlist of {INV}"))
    os.makedirs(run_dir, exist_ok=True)
    wave = os.path.join(run_dir, f"{name}.txt")
    text, vdd, vecs = deck_text(cell, netlist, inv_netlist, corner, period, mc, tstop, wave,
                                probes, ic, high_first)
    if os.path.exists(wave):
        os.remove(wave)
    run_bench.run_deck(text, run_dir, name)
    data = np.loadtxt(common.need_file(wave, f"the waveforms of {run_dir}/{name}.sp"), ndmin=2)
    if data.shape[1] != len(vecs) + 1:
        common.fail(f"{wave}: {data.shape[1]} columns, not time and {vecs}")
    if data[-1, 0] < tstop * (1 - 1e-6):
        common.fail(f"{run_dir}/{name}.sp stopped at {data[-1, 0]:.4g} s of {tstop:.4g} s")
    w = {"t": data[:, 0], "clk": data[:, 1], "q": data[:, 2], "i_vcell": data[:, 3]}
    for k, p in enumerate(probes):
        w[p] = data[:, 4 + k]
    facts = {"netlist": os.path.relpath(netlist, common.REPO),
             "inv_netlist": os.path.relpath(inv_netlist, common.REPO),
             "deck": os.path.relpath(os.path.join(run_dir, f"{name}.sp"), common.REPO)}
    return vdd, w, facts


# ------------------------------------------------------------------ measurement
def cross(t, v, level, up=True):
    """Times v crosses level (rising when up), linearly interpolated."""
    if up:
        k = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.where((v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def edge_times(t, v, vdd, t0, t1, up=True):
    """20-80 % times of v's edges of one direction that start inside [t0, t1]."""
    lo, hi = cross(t, v, 0.2 * vdd, up), cross(t, v, 0.8 * vdd, up)
    first, second = (lo, hi) if up else (hi, lo)
    out = []
    for a in first[(first >= t0) & (first <= t1)]:
        b = second[second > a]
        if len(b):
            out.append(float(b[0] - a))
    return out


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (ends interpolated)."""
    keep = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[keep], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[keep], [np.interp(t1, t, y)]])
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def waves_figures(t, w, vdd, period, ratio):
    """The division table's figures from one run's waveforms (see the module's docstring)."""
    rises = cross(t, w["q"], vdd / 2)
    rises = rises[rises >= period / 2 + WARMUP * period][:CYCLES + 1]
    if len(rises) < CYCLES + 1:
        return {"reasons": [f"{len(rises)} rising crossings of Q after the warm-up, not "
                            f"{CYCLES + 1}"]}
    reasons, tops, bottoms = [], [], []
    for a, b in zip(rises[:-1], rises[1:]):
        n = (b - a) / period
        if abs(n / ratio - 1) > SPACING_TOL:
            reasons.append(f"Q rises {n:.3f} periods apart, not {ratio}")
        seg = (t >= a) & (t <= b)
        tops.append(100 * float(w["q"][seg].max()) / vdd)
        bottoms.append(100 * float(w["q"][seg].min()) / vdd)
    t0, t1 = float(rises[0]), float(rises[-1])
    clocks = CYCLES * ratio
    energy = -vdd * integral(t, w["i_vcell"], t0, t1) / clocks
    rise = edge_times(t, w["clk"], vdd, t0, t1, True)
    fall = edge_times(t, w["clk"], vdd, t0, t1, False)
    if len(rise) < clocks - 1 or len(fall) < clocks - 1:
        reasons.append(f"{len(rise)} rising and {len(fall)} falling CLK edges in {clocks} clocks")
    return {"reasons": reasons, "q_high_pct": lowest_top(tops),
            "q_low_pct": highest_bottom(bottoms),
            "slew_rise_ps": 1e12 * float(np.median(rise)) if rise else None,
            "slew_fall_ps": 1e12 * float(np.median(fall)) if fall else None,
            "energy_fj": energy * 1e15, "power_uw": energy / period * 1e6,
            "window_ns": [round(t0 * 1e9, 4), round(t1 * 1e9, 4)], "clocks": clocks}


def forbidden_figures(t, w, vdd, period):
    """Q1B and Q2B (% VDD) READ_BEFORE * T before the falling CLK crossing at the pin after
    rising edge 1 (the source: high first, rising edges at T, 2T, ...)."""
    falls = cross(t, w["clk"], vdd / 2, up=False)
    rises = cross(t, w["clk"], vdd / 2, up=True)
    if not len(rises):
        return {"reasons": ["CLK at the pin never rises"]}
    after = falls[falls > rises[0]]
    if not len(after):
        return {"reasons": ["CLK at the pin does not fall after rising edge 1"]}
    at = float(after[0]) - READ_BEFORE * period
    return {"reasons": [], "read_at_ns": round(at * 1e9, 4),
            "q1b_pct": 100 * float(np.interp(at, t, w["q1b"])) / vdd,
            "q2b_pct": 100 * float(np.interp(at, t, w["q2b"])) / vdd}


def measure_row(cell, corner, mc, ratio, freq_ghz, run_dir, netlist=None, inv_netlist=None):
    period = 1e-9 / freq_ghz
    tstop = period / 2 + (WARMUP + (CYCLES + 1) * ratio + 1) * period
    vdd, w, facts = simulate(cell, corner, period, mc, tstop, run_dir,
                             f"waves_{corner}_mc{mc}", netlist, inv_netlist)
    r = waves_figures(w["t"], w, vdd, period, ratio)
    r.update({"cell": cell, "corner": corner, "mc": mc, "ratio": ratio, **facts})
    return r


def measure_forbidden(cell, corner, freq_ghz, run_dir, netlist=None, inv_netlist=None):
    period = 1e-9 / freq_ghz
    vdd, w, facts = simulate(cell, corner, period, 0, 3 * period, run_dir, f"forbidden_{corner}",
                             netlist, inv_netlist, probes=("q1b", "q2b"),
                             ic=dict(IC_10, q=1), high_first=True)
    r = forbidden_figures(w["t"], w, vdd, period)
    r.update({"cell": cell, "corner": corner, **facts})
    return r


# ------------------------------------------------------------------ the comparison
WAVES_FIGURES = (("q_high_pct", "level_pct", "Q high, worst cycle (% VDD)"),
                 ("q_low_pct", "level_pct", "Q low, worst cycle (% VDD)"),
                 ("slew_rise_ps", "slew_ps", "CLK pin slew rise (ps)"),
                 ("slew_fall_ps", "slew_ps", "CLK pin slew fall (ps)"),
                 ("energy_fj", "energy_fj", "VPWR energy per clock (fJ)"),
                 ("power_uw", "power_uw", "VPWR power (uW)"))
FORBIDDEN_FIGURES = (("q1b_pct", "level_pct", "Q1B after edge 1 (% VDD)"),
                     ("q2b_pct", "level_pct", "Q2B after edge 1 (% VDD)"))


def _compare(what, row, got, figures, tol):
    bad = []
    if got.get("reasons"):
        return [f"{what}: the bench's run is no reference: {'; '.join(got['reasons'][:2])}"]
    for key, kind, name in figures:
        ref = got.get(key)
        if ref is None:
            bad.append(f"{what}: {name}: the bench measured nothing")
            continue
        lim = allowed(kind, ref, tol, row["half_unit"][key])
        if abs(row[key] - ref) > lim:
            bad.append(f"{what}: {name}: the datasheet prints {row[key]:g}, the bench measures "
                       f"{ref:.4g} (allowed +- {lim:.3g})")
    return bad


def figure_errors(cell, report_text, waves=(), forbidden=(), tol=None):
    """Every figure of the datasheet's rows that the given bench results (measure_row() and
    measure_forbidden() dicts) hold and that lies outside its tolerance (a list of str).  A
    result with no row in the datasheet, or two rows for one result, is an error too."""
    c = claims(report_text)
    bad = []
    for got in waves:
        rows = [r for r in c["waves"] if r["corner"] == got["corner"] and r["mc"] == got["mc"]]
        if len(rows) != 1:
            bad.append(f"{cell} {got['corner']} MC {got['mc']}: {len(rows)} rows in the "
                       f"datasheet's division table")
            continue
        if rows[0]["ratio"] != got["ratio"]:
            bad.append(f"{cell} {got['corner']} {rows[0]['mode']}: the bench ran /{got['ratio']}")
            continue
        bad += _compare(f"{cell} {got['corner']} {rows[0]['mode']}", rows[0], got,
                        WAVES_FIGURES, tol)
    for got in forbidden:
        rows = [r for r in c["forbidden"] if r["corner"] == got["corner"]]
        if len(rows) != 1:
            bad.append(f"{cell} {got['corner']}: {len(rows)} rows in the datasheet's "
                       f"unused-state table")
            continue
        bad += _compare(f"{cell} {got['corner']} unused state", rows[0], got,
                        FORBIDDEN_FIGURES, tol)
    return bad


def report_path(cell):
    return os.path.join(common.REPO, "cells", cell, "report.md")


def check(cell, report_text, corners=None, run_dir=None):
    """Run the bench for every row of the datasheet's tables (or those of `corners`); returns
    (errors, waves results, forbidden results)."""
    c = claims(report_text)
    run_dir = run_dir or tempfile.mkdtemp(prefix="figures_", dir=common.run_dir(cell, "bench"))
    waves = [measure_row(cell, r["corner"], r["mc"], r["ratio"], c["freq_ghz"], run_dir)
             for r in c["waves"] if not corners or r["corner"] in corners]
    forb = [measure_forbidden(cell, r["corner"], c["freq_ghz"], run_dir)
            for r in c["forbidden"] if not corners or r["corner"] in corners]
    return figure_errors(cell, report_text, waves, forb), waves, forb


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.divider_figures")
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", help="only these corners' rows")
    ap.add_argument("--report", help="datasheet to judge (default cells/<cell>/report.md)")
    a = ap.parse_args(argv)
    text = open(common.need_file(a.report or report_path(a.cell), "datasheet")).read()
    bad, waves, forb = check(a.cell, text, a.corner)
    for r in waves:
        print(f"{a.cell} {r['corner']} MC {r['mc']} /{r['ratio']}: "
              + ("; ".join(r["reasons"]) if r["reasons"] else
                 f"Q {r['q_high_pct']:.2f} / {r['q_low_pct']:.2f} % VDD, CLK slew "
                 f"{r['slew_rise_ps']:.2f} / {r['slew_fall_ps']:.2f} ps, "
                 f"{r['energy_fj']:.2f} fJ/clock, {r['power_uw']:.2f} uW"))
    for r in forb:
        print(f"{a.cell} {r['corner']} unused state: "
              + ("; ".join(r["reasons"]) if r["reasons"] else
                 f"Q1B {r['q1b_pct']:.2f} / Q2B {r['q2b_pct']:.2f} % VDD after edge 1"))
    if bad:
        print("\n".join(bad))
        return 1


if __name__ == "__main__":
    common.cli(main)
