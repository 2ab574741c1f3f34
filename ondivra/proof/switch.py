"""Proof `switch`: a damaged copy of div23_1 (the pMOS switch's drain contact removed) fails
divide-by-3 with MC low and still divides by 2 with MC high, at tt and ss, 1 GHz: the bench
sees the switch, so a netlist that lost it shows.  The damaged netlist is given (the layout
owner's build: cells/ondivra__div23_1/layout.py --damage switch_drain, then extraction; or
python3 -m ondivra.proof.damage on a netlist until that exists).  With MC low the run is
judged against both 3 (must fail) and 2 (recorded: what the damaged cell does instead)."""
import time

from ondivra import common
from ondivra.proof import bench, cellinfo, corners, judge, measure, store

FREQ_HZ = 1e9
PROCESSES = ("tt", "ss")


def one(cell, damaged, corner, mode, rundir, inv_net):
    rec, w = measure.run(cell, damaged, corner, FREQ_HZ, mode, rundir, inv_net)
    reasons = []
    if mode["mc"] == 0:
        if rec["divides"]["ok"]:
            reasons.append(f"the damaged cell still divides by {mode['ratio']} with MC low")
        other = judge.divides(w["t"], w["q"], corner["voltage"], 1.0 / FREQ_HZ,
                              cellinfo.mode(cell, 1)["ratio"],
                              measure.edge(1.0 / FREQ_HZ, bench.WARMUP_CYCLES))
        rec["divides_by_mc_high_ratio"] = other
    elif not rec["divides"]["ok"]:
        reasons.append(f"the damaged cell does not divide by {mode['ratio']} with MC high: "
                       + "; ".join(rec["divides"]["reasons"][:3]))
    rec["reasons"], rec["ok"] = reasons, not reasons
    return rec


def run_name(job):
    return f"{job[0]['name']}_{job[1]['name']}"


def prove(cell, damaged, out, inv_net=None, processes=PROCESSES):
    if [m["mc"] for m in cellinfo.modes(cell)] != [1, 0]:
        common.fail(f"{cell}: the switch proof is for the divide-by-2/3 cell (MC high and low)")
    common.need_file(damaged, f"damaged netlist of {cell} (switch drain open)")
    t0 = time.time()
    jobs = [(c, m) for c in corners.by_process(processes) for m in cellinfo.modes(cell)]
    recs = bench.run_all(lambda j: one(cell, damaged, j[0], j[1],
                                       store.run_dir(out, "switch", run_name(j)),
                                       inv_net), jobs)
    fails = [f"{r['corner']} {r['mode']}: {x}" for r in recs for x in r["reasons"]]
    return {"ok": not fails, "failures": fails, "runs": recs, "freq_ghz": FREQ_HZ / 1e9,
            "runtime_s": round(time.time() - t0, 2)}


def summary(res):
    out = []
    for r in res["runs"]:
        d = r["divides"]
        out.append(f"{r['corner']} {r['mode']} (damaged): divides by {r['ratio']}: {d['ok']}"
                   + (f" (divides by 2 instead: {r['divides_by_mc_high_ratio']['ok']})"
                      if "divides_by_mc_high_ratio" in r else ""))
    return out
