"""Proof `forbidden`: div23_1 forced by .ic into the unused state (Q1B, Q2B) = 10 with MC low is
in 11 by the end of the first clock cycle and then divides by 3, at tt and ss (1 GHz).

The stage-3 nodes Q1B and Q2B hold the state only while CLK is high (model.py says why; while
CLK is low, state 10 looks like state 00: every node equal), so the run starts with CLK high
(the clock source starts high, falls at T/2, rises at T, 2T, ...) and the .ic sets every inner
node as the cell holds state 10 while CLK is high: the CLK nfets hold A1 and B1 low; Q1B high
needs FF1's stage-3 pfet on, so A2 low; Q2B low needs FF2's stage-3 pfet off, so B2 high;
Q = !Q2B high.  The state is read (judge.state_level) SAMPLE_BEFORE * T before each falling edge
of CLK at the cell's pin: before the first (about T/2, before any rising edge), then before the
one after each of the next READS - 1 rising edges.
The judgement: every state read equals the state table's (cell.yaml behaviour.next_state with
MC low, cellinfo.state_sequence) from 10: 10 -> 11 -> 01 -> 00 -> 11 -> 01 -> 00 -> 11, i.e.
the .ic took, the first clock cycle ends in 11, and two whole divide-by-3 cycles follow.  A cell
that leaves 10 for 11 but then divides by 2 (11 -> 00 -> 11, as with the switch's drain open)
fails at the third read."""
import time

from ondivra import common
from ondivra.proof import bench, cellinfo, corners, judge, store
from ondivra.proof.model import SAMPLE_BEFORE

FREQ_HZ = 1e9
PROCESSES = ("tt", "ss")
IC_10 = {"A1": 0, "A2": 0, "Q1B": 1, "B1": 0, "B2": 1, "Q2B": 0}
Q_IC = 1
START, AFTER = "10", "11"
READS = 8           # before the first falling edge, then after rising edges 1..7


def expected(cell):
    """The state table's sequence from START with MC low: READS states."""
    return cellinfo.state_sequence(cell, START, {"MC": 0}, READS - 1)


def judge_states(got, want):
    """Why the states read (`got`) are not the state table's (`want`): a list of reasons, empty
    when every read equals its expected state."""
    reasons = []
    if len(want) < 2 or want[0] != START or want[1] != AFTER:
        reasons.append(f"the state table gives {' -> '.join(want)}: {START} does not go to "
                       f"{AFTER} on the first edge")
    if len(got) != len(want):
        reasons.append(f"{len(got)} states read, not {len(want)}")
    pairs = list(zip(got, want))
    if pairs and pairs[0][0] != pairs[0][1]:
        reasons.append(f"before the first edge the state is {pairs[0][0]}, not {pairs[0][1]} "
                       f"(the .ic did not take or hold)")
    if len(pairs) > 1 and pairs[1][0] != pairs[1][1]:
        reasons.append(f"by the end of the first clock cycle the state is {pairs[1][0]}, "
                       f"not {pairs[1][1]}")
    later = [k for k, (g, w) in enumerate(pairs) if k >= 2 and g != w]
    if later:
        k = later[0]
        reasons.append(f"after rising edge {k} the state is {pairs[k][0]}, not {pairs[k][1]} "
                       f"(read {' -> '.join(got)}; state table {' -> '.join(want)})")
    return reasons


def one(cell, netlist, corner, rundir, inv_net, freq_hz=FREQ_HZ):
    t0 = time.time()
    vdd, period = corner["voltage"], 1.0 / freq_hz
    mode = cellinfo.mode(cell, 0)
    ic = {f"xdut.{n.lower()}": v * vdd for n, v in IC_10.items()}
    ic["q"] = Q_IC * vdd
    fall = lambda k: period / 2 + k * period         # the source's falling edges (high first)
    tstop = fall(READS - 1) + period / 4
    w = bench.run(cell, netlist, corner, period, mc=0, rundir=rundir, inv_net=inv_net,
                  probes=list(IC_10), ic=ic, tstop=tstop, high_first=True,
                  title=f"forbidden state 10 of {cell}: {corner['name']}, MC low")
    t = w["t"]
    falls = judge.crossings(t, w["clk"], judge.MID * vdd, rising=False)
    if len(falls) < READS or abs(falls[0] - fall(0)) > period / 4:
        common.fail(f"{w['facts']['deck']}: the clock at the cell's pin has falling edges at "
                    f"{[round(x * 1e9, 4) for x in falls]} ns, not one near each source edge")
    states = []
    for k in range(READS):
        s = falls[k] - SAMPLE_BEFORE * period
        v = {n: judge.at(t, w[n], s) for n in ("Q1B", "Q2B")}
        states.append({"after_rising_edges": k, "at_ns": round(s * 1e9, 4),
                       "Q1B_pct_vdd": round(100 * v["Q1B"] / vdd, 2),
                       "Q2B_pct_vdd": round(100 * v["Q2B"] / vdd, 2),
                       "state": "".join(str(judge.state_level(v[n], vdd)) for n in ("Q1B", "Q2B"))})
    reasons = judge_states([s["state"] for s in states], expected(cell))
    return {"corner": corner["name"], "process": corner["process"], "vdd": vdd,
            "temperature": corner["temperature"], "freq_ghz": freq_hz / 1e9, "mode": mode["name"],
            "mc": 0, "ic": {k: round(v, 4) for k, v in ic.items()}, "states": states,
            "expected_states": expected(cell),
            "clk_pin_slew_ps": {"rise": round(judge.slew(t, w["clk"], vdd, 0.0) * 1e12, 2)},
            "deck": w["facts"]["deck"], "reasons": reasons, "ok": not reasons,
            "runtime_s": round(time.time() - t0, 2)}


def prove(cell, netlist, out, inv_net=None, processes=PROCESSES, freq_hz=FREQ_HZ):
    if cellinfo.state_nodes(cell) != ["Q1B", "Q2B"]:
        common.fail(f"{cell}: the forbidden-state proof is for the divide-by-2/3 cell "
                    f"(state nodes Q1B, Q2B)")
    t0 = time.time()
    cs = corners.by_process(processes)
    recs = bench.run_all(lambda c: one(cell, netlist, c, store.run_dir(out, "forbidden", c["name"]),
                                       inv_net, freq_hz), cs)
    fails = [f"{r['corner']}: {x}" for r in recs for x in r["reasons"]]
    return {"ok": not fails, "failures": fails, "runs": recs, "freq_ghz": freq_hz / 1e9,
            "runtime_s": round(time.time() - t0, 2)}


def summary(res):
    return [f"{r['corner']} MC low, forced 10: " + " -> ".join(s["state"] for s in r["states"])
            for r in res["runs"]]
