"""One bench run at one corner, clock and mode, judged: does it divide (judge.divides over the
output window), the clock's 20-80 % times at the cell's CLK pin, and the cell's own supply
energy per clock: E = -VDD * integral of i(VDUT) over 8 * N whole clock periods from the
output window's first source edge (8 output cycles when the cell divides by N), divided by
8 * N; average power E / T.  i(VDUTB) (the n-well) is reported as charge per clock, and the
clock's swing at the CLK pin (min and max, % of VDD) over the same window: a point where the
shaping inverters cannot pass the clock shows there."""
import time

from ondivra.proof import bench, judge


def edge(period, k):
    """Start of the clock source's rising edge k (the bench's clock starts low)."""
    return period / 2 + k * period


def run(cell, netlist, corner, freq_hz, mode, rundir, inv_net=None, probes=(),
        clk_transition=None):
    """One run (bench.run; clk_transition: the 20-80 % time of a clock straight on CLK, s)."""
    t0 = time.time()
    period, ratio = 1.0 / freq_hz, mode["ratio"]
    edge_text = (f", CLK {clk_transition * 1e12:g} ps at the pin" if clk_transition else "")
    w = bench.run(cell, netlist, corner, period, mc=mode["mc"], rundir=rundir, inv_net=inv_net,
                  probes=probes, ratio=ratio, clk_transition=clk_transition,
                  title=f"proof bench of {cell}: {corner['name']}, {freq_hz / 1e9:g} GHz, "
                        f"{mode['name']}{edge_text}")
    vdd, t = corner["voltage"], w["t"]
    start = edge(period, bench.WARMUP_CYCLES)
    d = judge.divides(t, w["q"], vdd, period, ratio, start)
    t1 = start + judge.OUTPUT_CYCLES * ratio * period
    clocks = judge.OUTPUT_CYCLES * ratio
    e = -vdd * judge.charge(t, w["i_vdut"], start, t1) / clocks
    qb = -judge.charge(t, w["i_vdutb"], start, t1) / clocks
    win = (t >= start) & (t <= t1)
    swing = [round(100 * float(w["clk"][win].min()) / vdd, 2),
             round(100 * float(w["clk"][win].max()) / vdd, 2)]
    rise, fall = judge.slew(t, w["clk"], vdd, 0.0, True), judge.slew(t, w["clk"], vdd, 0.0, False)
    rec = {"corner": corner["name"], "process": corner["process"], "vdd": vdd,
           "temperature": corner["temperature"], "freq_ghz": round(freq_hz / 1e9, 6),
           "period_ns": round(period * 1e9, 6), "mode": mode["name"], "mc": mode["mc"],
           "ratio": ratio, "divides": d,
           "energy_per_clock_fj": round(e * 1e15, 4), "power_uw": round(e / period * 1e6, 3),
           "vpb_charge_per_clock_fc": round(qb * 1e15, 5),
           "energy_window_ns": [round(start * 1e9, 4), round(t1 * 1e9, 4)],
           "clk_transition_ps": clk_transition and round(clk_transition * 1e12, 4),
           "clk_pin_slew_ps": {"rise": rise and round(rise * 1e12, 2),
                               "fall": fall and round(fall * 1e12, 2)},
           "clk_pin_swing_pct_vdd": swing,
           "deck": w["facts"]["deck"], "runtime_s": None}
    rec["runtime_s"] = round(time.time() - t0, 2)
    return rec, w
