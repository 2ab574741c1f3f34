"""Proof `waves`: at every margin corner of docs/signoff.yaml, 1 GHz, in every mode of the cell
(tff_1: divide by 2; div23_1: MC high divide by 2, MC low divide by 3), the cell divides
(judge.divides) and its Q equals the behavioural Verilog model's, cycle by cycle after the
warm-up (model.py): the model gets the clock's edges as they reach the cell's CLK pin, its state
regs start from the analog run's state nodes read while CLK is high at the end of the warm-up
(judge.state_level), and Q is compared just before every rising edge and just before every
falling edge from the first output edge to the end of the run (analog Q: 1 at or above 90 % of
VDD, 0 at or under 10 %, anything between is a mismatch)."""
import time

from ondivra.proof import bench, cellinfo, corners, judge, measure, model, store

FREQ_HZ = 1e9


def one(cell, netlist, vfile, corner, mode, rundir, inv_net, freq_hz=FREQ_HZ):
    nodes = cellinfo.state_nodes(cell)
    rec, w = measure.run(cell, netlist, corner, freq_hz, mode, rundir, inv_net, probes=nodes)
    vdd, t, period = corner["voltage"], w["t"], 1.0 / freq_hz
    rises, falls = judge.pin_edges(t, w["clk"], vdd, period, measure.edge(period, 0))
    p = model.plan(rises, falls, period, bench.WARMUP_CYCLES)
    levels = {n: judge.at(t, w[n], p["state_at"]) for n in nodes}
    state = {n: judge.state_level(v, vdd) for n, v in levels.items()}
    analog = {lab: judge.logic(judge.at(t, w["q"], when), vdd) for lab, when in p["samples"]}
    qpct = {lab: round(100 * judge.at(t, w["q"], when) / vdd, 2) for lab, when in p["samples"]}
    want = model.samples(cell, vfile, rises, falls, mode["mc"], state, p, rundir)
    ver = {"state_read_at_ns": round(p["state_at"] * 1e9, 4),
           "state": {n: {"v": round(levels[n], 4), "pct_vdd": round(100 * levels[n] / vdd, 2),
                         "level": state[n]} for n in nodes},
           "samples_compared": len(p["samples"]), "mismatches": []}
    for phase, name in (("r", "before_rise"), ("f", "before_fall")):
        labs = [lab for lab, _ in p["samples"] if lab[0] == phase]
        ver[f"model_q_{name}"] = "".join(str(want[x]) for x in labs)
        ver[f"analog_q_{name}"] = "".join(str(analog[x]) for x in labs)
        lv = [qpct[x] for x in labs]
        ver[f"analog_q_{name}_pct_vdd"] = {"highest_0": max([v for v, x in zip(lv, labs)
                                                             if want[x] == 0] or [None]),
                                           "lowest_1": min([v for v, x in zip(lv, labs)
                                                            if want[x] == 1] or [None])}
    for lab, when in p["samples"]:
        if want[lab] != analog[lab]:
            ver["mismatches"].append({"sample": lab, "at_ns": round(when * 1e9, 4),
                                      "analog": analog[lab], "analog_pct_vdd": qpct[lab],
                                      "model": want[lab]})
    reasons = list(rec["divides"]["reasons"])
    if ver["mismatches"]:
        m = ver["mismatches"][0]
        reasons.append(f"Q differs from the Verilog model at {len(ver['mismatches'])} of "
                       f"{len(p['samples'])} samples (first: {m['sample']} at {m['at_ns']} ns, "
                       f"analog {m['analog']} ({m['analog_pct_vdd']} % of VDD), model "
                       f"{m['model']})")
    rec["verilog"] = ver
    rec["reasons"] = reasons
    rec["ok"] = not reasons
    return rec


def run_name(job):
    return f"{job[0]['name']}_{job[1]['name']}"


def prove(cell, netlist, vfile, out, inv_net=None, processes=None, freq_hz=FREQ_HZ):
    """Every margin corner (or those of `processes`) and mode at `freq_hz`."""
    t0 = time.time()
    cs = corners.by_process(processes) if processes else corners.margin_corners()
    jobs = [(c, m) for c in cs for m in cellinfo.modes(cell)]
    recs = bench.run_all(lambda j: one(cell, netlist, vfile, j[0], j[1],
                                       store.run_dir(out, "waves", run_name(j)),
                                       inv_net, freq_hz), jobs)
    fails = [f"{r['corner']} {r['mode']}: {x}" for r in recs for x in r["reasons"]]
    return {"ok": not fails, "failures": fails, "runs": recs, "verilog": vfile,
            "freq_ghz": freq_hz / 1e9, "runtime_s": round(time.time() - t0, 2)}


def summary(res):
    out = []
    for r in res["runs"]:
        iv = r["divides"]["intervals_periods"] or [None]
        out.append(f"{r['corner']} {r['mode']}: Q rises every {min(iv)}..{max(iv)} periods, "
                   f"{r['verilog']['samples_compared'] - len(r['verilog']['mismatches'])}/"
                   f"{r['verilog']['samples_compared']} samples equal to the model, "
                   f"{r['energy_per_clock_fj']} fJ/clock")
    return out
