"""Judgements on waveforms (numpy arrays t, v): no simulator here, so tests can feed synthetic
waves.

divides(): a run divides by N when the first OUTPUT_CYCLES + 1 rising 50 % crossings of Q after
the output window's start are each N clock periods apart within TOL (|dt / (N T) - 1| <= TOL),
and between each pair of them (every output cycle) Q rises to at least HI and falls to at most
LO of VDD.  Crossings are linearly interpolated between computed time points.
"""
import numpy as np

from ondivra import common

TOL = 0.05          # of N clock periods
HI, LO = 0.9, 0.1   # of VDD, reached in every output cycle
MID = 0.5           # of VDD: the crossing level
OUTPUT_CYCLES = 8


def crossings(t, v, level, rising=True):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if rising:
        k = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.where((v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def pin_edges(t, clk, vdd, period, first_rise, tol=0.25):
    """The clock's 50 % crossings at the cell's pin: (rises, falls), falls[k] the first falling
    crossing after rises[k].  Rising edge k must lie within tol * T after the source's edge k
    (first_rise + k * T), or the clock does not reach the cell: a clear error."""
    r, f = crossings(t, clk, MID * vdd), crossings(t, clk, MID * vdd, False)
    rises, falls = [], []
    for k, x in enumerate(r):
        src = first_rise + k * period
        if not 0 <= x - src <= tol * period:
            common.fail(f"the clock's rising edge {k} reaches the cell's pin at {x * 1e9:.4f} ns, "
                        f"not within {tol:g} T after the source's ({src * 1e9:.4f} ns)")
        after = f[f > x]
        if not len(after):
            break
        rises.append(float(x))
        falls.append(float(after[0]))
    return rises, falls


def at(t, v, when):
    return float(np.interp(when, t, v))


def logic(v, vdd):
    """1 above HI of VDD, 0 under LO, 'X' between."""
    return 1 if v >= HI * vdd else (0 if v <= LO * vdd else "X")


def state_level(v, vdd):
    """A stage-3 (state) node read while CLK is high: 1 above MID of VDD, else 0.  Its 1 is a
    ratioed level (69-82 % of VDD on the schematic netlists) that the output inverter and the
    next stage-1 pfet read at about VDD/2; a misread cannot pass a proof, it only starts the
    model in another state, which then disagrees with the cell."""
    return 1 if v > MID * vdd else 0


def divides(t, q, vdd, period, ratio, t_start, cycles=OUTPUT_CYCLES, tol=TOL):
    """The division judgement; returns a dict with 'ok', the reasons it fails and the figures."""
    t, q = np.asarray(t, float), np.asarray(q, float)
    c = crossings(t, q, MID * vdd)
    c = c[c >= t_start]
    res = {"ratio": ratio, "ok": False, "reasons": [], "rises_ns": [round(x * 1e9, 5) for x in c],
           "intervals_periods": [], "worst_interval_dev_pct": None, "cycle_max_pct_vdd": [],
           "cycle_min_pct_vdd": []}
    if len(c) < cycles + 1:
        res["reasons"].append(f"only {len(c)} rising 50 % crossings of Q after the warm-up "
                              f"(need {cycles + 1} for {cycles} output cycles)")
        if len(c) < 2:
            return res
    c = c[:cycles + 1]
    dev = []
    for k in range(len(c) - 1):
        n = (c[k + 1] - c[k]) / period
        res["intervals_periods"].append(round(n, 5))
        d = n / ratio - 1
        dev.append(d)
        if abs(d) > tol:
            res["reasons"].append(f"output cycle {k}: Q rises {n:.4f} clock periods apart, "
                                  f"not {ratio} within {tol * 100:g} %")
        seg = (t >= c[k]) & (t <= c[k + 1])
        hi = max(q[seg].max(), np.interp(c[k + 1], t, q))
        lo = q[seg].min()
        res["cycle_max_pct_vdd"].append(round(100 * hi / vdd, 3))
        res["cycle_min_pct_vdd"].append(round(100 * lo / vdd, 3))
        if hi < HI * vdd:
            res["reasons"].append(f"output cycle {k}: Q reaches only {100 * hi / vdd:.2f} % of "
                                  f"VDD (needs {HI * 100:g} %)")
        if lo > LO * vdd:
            res["reasons"].append(f"output cycle {k}: Q falls only to {100 * lo / vdd:.2f} % of "
                                  f"VDD (needs {LO * 100:g} %)")
    res["worst_interval_dev_pct"] = round(100 * max(dev, key=abs), 4)
    res["ok"] = not res["reasons"]
    return res


def worst_high(res):
    """The lowest top of Q over the output cycles of a divides() result (% VDD; None if none)."""
    return min(res["cycle_max_pct_vdd"]) if res["cycle_max_pct_vdd"] else None


def worst_low(res):
    """The highest bottom of Q over the output cycles of a divides() result (% VDD; None if
    none)."""
    return max(res["cycle_min_pct_vdd"]) if res["cycle_min_pct_vdd"] else None


def slew(t, v, vdd, t_start, rising=True):
    """Median 20-80 % time of v's edges after t_start (None if there is none)."""
    lo, hi = crossings(t, v, 0.2 * vdd, rising), crossings(t, v, 0.8 * vdd, rising)
    first, second = (lo, hi) if rising else (hi, lo)
    out = []
    for a in first[first >= t_start]:
        b = second[second > a]
        if len(b):
            out.append(b[0] - a)
    return float(np.median(out)) if out else None


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] (trapezoids, the ends interpolated)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]])
    return float(np.sum((tt[1:] - tt[:-1]) * (ii[1:] + ii[:-1]) / 2))
