"""Proof `speed`: the grid 1, 1.5, 2, ... 6 GHz at tt and ss in every mode, each grid point run
at every CLK transition of the spec's divider_envelope (transitions()), one short bench run per
(point, transition) (6 warm-up cycles, then 9 N + 1 periods: 8 output cycles), at most 2 at a
time.  For these runs the clock is an ideal source straight on the cell's CLK pin (bench.run
clk_transition) with linear edges of the given 20-80 % time, so the edge the cell sees is the
one stated; Q loads 4 x ondivra__inv_1 as in every proof.

A grid point passes when the cell divides (judge.divides) at every one of its transitions.  The
speed figure of a (corner, mode) is the highest grid clock at and below which every grid point
passes (figure()); it holds for CLK transitions from the envelope's lower end up to its upper
end or clk_transition_max_period of the clock period, whichever is less (the range the
datasheet prints beside it).  The cell's figure is the lowest of the rows' (cell_figure()).
Only grid points are claimed (no bisection).  The points of a row above its first failing point
are not run: they cannot raise its figure.  The proof holds when the cell divides at the grid's
first point at every corner, mode and transition (so the figure exists)."""
import time

from ondivra import common
from ondivra.proof import bench, cellinfo, corners, judge, measure, store

GRID_GHZ = [1.0 + 0.5 * k for k in range(11)]
PROCESSES = ("tt", "ss")
SAME = 1e-6          # relative: two transitions this close are one


def envelope():
    """(lowest transition s, highest transition s, largest fraction of the clock period) of the
    CLK edge, from docs/signoff.yaml divider_envelope."""
    e = common.spec().get("divider_envelope") or {}
    try:
        lo, hi = (float(x) * 1e-9 for x in e["clk_transition_ns"])
        frac = float(e["clk_transition_max_period"])
    except (KeyError, TypeError, ValueError):
        common.fail(f"{common.SPEC_FILE}: divider_envelope needs clk_transition_ns [low, high] "
                    f"and clk_transition_max_period")
    if not 0 < lo <= hi or not 0 < frac < 0.5:
        common.fail(f"{common.SPEC_FILE}: divider_envelope clk_transition_ns {[lo, hi]} s, "
                    f"clk_transition_max_period {frac}: not 0 < low <= high, 0 < fraction < 0.5")
    return lo, hi, frac


def top_transition(period, env=None):
    """The largest CLK transition the envelope allows at `period` (s)."""
    lo, hi, frac = env or envelope()
    return max(lo, min(hi, frac * period))


def transitions(period, env=None):
    """The CLK transitions (s, ascending) run at a grid point of `period`: the envelope's lower
    end, the spec's input-slew index points inside the range, the range's upper end (the
    envelope's upper end or its fraction of the period, whichever is less), and the geometric
    mean of each two neighbours among those (no two points more than about 1.5 x apart)."""
    lo, hi, frac = env or envelope()
    top = top_transition(period, (lo, hi, frac))
    pts = [lo, top] + [float(x) * 1e-9 for x in common.spec()["library"]["input_slew_index_ns"]]
    base = []
    for x in sorted(pts):
        if lo * (1 - SAME) <= x <= top * (1 + SAME) and not any(abs(x - y) <= SAME * y
                                                                for y in base):
            base.append(x)
    mids = [(a * b) ** 0.5 for a, b in zip(base, base[1:])]
    return sorted(base + mids)


def figure(grid, passes):
    """Highest grid clock at and below which every point passes (None if the first fails).
    A point not run (None) counts as not passing."""
    best = None
    for f, ok in sorted(zip(grid, passes)):
        if not ok:
            break
        best = f
    return best


def cell_figure(figs):
    """The cell's speed figure: the lowest of its rows' figures (None when a row has none)."""
    figs = list(figs)
    if not figs or any(f is None for f in figs):
        return None
    return min(figs)


def prove(cell, netlist, out, inv_net=None, processes=PROCESSES, grid=None):
    t0 = time.time()
    grid = sorted(grid or GRID_GHZ)
    env = envelope()
    rows = [(c, m) for c in corners.by_process(processes) for m in cellinfo.modes(cell)]
    alive = {k: True for k in range(len(rows))}
    recs = []

    def one(j):
        k, f, s = j
        c, m = rows[k]
        rec, _ = measure.run(cell, netlist, c, f * 1e9, m,
                             store.run_dir(out, "speed", f"{c['name']}_{m['name']}_{f:g}GHz_"
                                                        f"{s * 1e12:.4g}ps"),
                             inv_net, clk_transition=s)
        return rec

    for f in grid:
        jobs = [(k, f, s) for k in alive if alive[k] for s in transitions(1e-9 / f, env)]
        if not jobs:
            break
        level = bench.run_all(one, jobs)
        recs += level
        for (k, _, _), r in zip(jobs, level):
            if not r["divides"]["ok"]:
                alive[k] = False
    table = []
    for c, m in rows:
        mine = [r for r in recs if r["corner"] == c["name"] and r["mode"] == m["name"]]
        points = []
        for f in grid:
            at = [r for r in mine if abs(r["freq_ghz"] - f) < 1e-9]
            fails = [r["clk_transition_ps"] for r in at if not r["divides"]["ok"]]
            points.append({"freq_ghz": f, "run": bool(at),
                           "transitions_ps": [r["clk_transition_ps"] for r in at],
                           "failing_transitions_ps": fails,
                           "passes": (not fails) if at else None})
        passes = [p["passes"] for p in points]
        fig = figure(grid, passes)
        table.append({"corner": c["name"], "mode": m["name"], "mc": m["mc"],
                      "ratio": m["ratio"], "grid_ghz": grid, "passes": passes, "points": points,
                      "speed_ghz": fig,
                      "clk_transition_ps": [round(env[0] * 1e12, 4), round(env[1] * 1e12, 4)],
                      "clk_transition_max_period": env[2]})
    figs = [t["speed_ghz"] for t in table]
    fails = []
    for t in table:
        if t["speed_ghz"] is None:
            edges = ", ".join(f"{x:.7g}" for x in t["points"][0]["failing_transitions_ps"])
            fails.append(f"{t['corner']} {t['mode']}: does not divide at {t['grid_ghz'][0]:g} "
                         f"GHz (CLK transition {edges} ps)")
    keep = ("corner", "mode", "freq_ghz", "clk_transition_ps", "clk_pin_slew_ps",
            "clk_pin_swing_pct_vdd", "energy_per_clock_fj", "runtime_s", "deck")
    runs = [{k: r[k] for k in keep}
            | {"ok": r["divides"]["ok"], "reasons": r["divides"]["reasons"][:3],
               "intervals_periods": r["divides"]["intervals_periods"],
               "q_high_low_pct_vdd": [judge.worst_high(r["divides"]),
                                      judge.worst_low(r["divides"])]}
            for r in recs]
    return {"ok": not fails, "failures": fails, "grid_ghz": grid, "table": table,
            "clk_transition_ps": [round(env[0] * 1e12, 4), round(env[1] * 1e12, 4)],
            "clk_transition_max_period": env[2],
            "speed_ghz": cell_figure(figs), "runs": runs, "runtime_s": round(time.time() - t0, 2)}


def point_text(p):
    """P, F <failing transitions in ps>, or - (not run)."""
    if p["passes"] is None:
        return "-"
    return "P" if p["passes"] else "F " + ", ".join(f"{x:.4g}" for x in p["failing_transitions_ps"])


def summary(res):
    return [f"{t['corner']} {t['mode']}: speed {t['speed_ghz']} GHz; "
            + " ".join(f"{p['freq_ghz']:g}:{point_text(p).replace(' ', '')}" for p in t["points"])
            for t in res["table"]] + [
        f"cell speed figure: {res['speed_ghz']} GHz (CLK transition at the pin "
        f"{res['clk_transition_ps'][0]:.7g} to {res['clk_transition_ps'][1]:.7g} ps, at most "
        f"{res['clk_transition_max_period']:g} T)"]
