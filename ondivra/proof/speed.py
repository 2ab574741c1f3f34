"""Proof `speed`: the grid 1, 1.5, 2, ... 6 GHz at tt and ss in every mode, one short bench run
per point (6 warm-up cycles, then 9 N + 1 periods: 8 output cycles), at most 2 at a time:
pass/fail per point (judge.divides).  The speed figure of a (corner, mode) is the highest grid
clock at and below which every grid point divides (figure()); the cell's is the lowest of those.
No bisection: only grid points are claimed.  The proof holds when the cell divides at the grid's
first point at every corner and mode (so the figure exists)."""
import time

from ondivra.proof import bench, cellinfo, corners, measure, store

GRID_GHZ = [1.0 + 0.5 * k for k in range(11)]
PROCESSES = ("tt", "ss")


def figure(grid, passes):
    """Highest grid clock at and below which every point passes (None if the first fails)."""
    best = None
    for f, ok in sorted(zip(grid, passes)):
        if not ok:
            break
        best = f
    return best


def prove(cell, netlist, out, inv_net=None, processes=PROCESSES, grid=None):
    t0 = time.time()
    grid = list(grid or GRID_GHZ)
    jobs = [(c, m, f) for c in corners.by_process(processes) for m in cellinfo.modes(cell)
            for f in grid]

    def one(j):
        c, m, f = j
        rec, _ = measure.run(cell, netlist, c, f * 1e9, m,
                             store.run_dir(out, "speed", f"{c['name']}_{m['name']}_{f:g}GHz"),
                             inv_net)
        return rec

    recs = bench.run_all(one, jobs)
    table = []
    for c in corners.by_process(processes):
        for m in cellinfo.modes(cell):
            rows = sorted((r for r in recs if r["corner"] == c["name"] and r["mode"] == m["name"]),
                          key=lambda r: r["freq_ghz"])
            fs, passes = [r["freq_ghz"] for r in rows], [r["divides"]["ok"] for r in rows]
            table.append({"corner": c["name"], "mode": m["name"], "mc": m["mc"],
                          "ratio": m["ratio"], "grid_ghz": fs, "passes": passes,
                          "speed_ghz": figure(fs, passes)})
    figs = [t["speed_ghz"] for t in table]
    cell_fig = None if None in figs else min(figs)
    fails = [f"{t['corner']} {t['mode']}: does not divide at {t['grid_ghz'][0]:g} GHz"
             for t in table if t["speed_ghz"] is None]
    keep = ("corner", "mode", "freq_ghz", "clk_pin_slew_ps", "clk_pin_swing_pct_vdd",
            "energy_per_clock_fj", "runtime_s", "deck")
    runs = [{k: r[k] for k in keep}
            | {"ok": r["divides"]["ok"], "reasons": r["divides"]["reasons"][:3],
               "intervals_periods": r["divides"]["intervals_periods"]} for r in recs]
    return {"ok": not fails, "failures": fails, "grid_ghz": grid, "table": table,
            "speed_ghz": cell_fig, "runs": runs, "runtime_s": round(time.time() - t0, 2)}


def summary(res):
    return [f"{t['corner']} {t['mode']}: speed {t['speed_ghz']} GHz; "
            + " ".join(f"{f:g}:{'P' if p else 'F'}" for f, p in zip(t["grid_ghz"], t["passes"]))
            for t in res["table"]] + [f"cell speed figure: {res['speed_ghz']} GHz"]
