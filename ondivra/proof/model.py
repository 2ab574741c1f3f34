"""The cell's behavioural Verilog model (the library Verilog, build/lib/ondivra.v) under the
bench's clock, run by iverilog, and where the two are compared.

The clock edges are the analog run's own: the 50 % crossings of the cell's CLK pin (judge.
pin_edges), so the model sees the clock the cell sees (same period, same cycles; the two shaping
inverters delay it by 0.1-0.2 ns from the source, more at ss).  The testbench sets CLK at those
times and MC at the run's level.  Halfway between the warm-up's last rising edge and the falling
edge after it, it sets the model's state regs (dut.<node>) to the levels the analog state nodes
have SAMPLE_BEFORE * T before that falling edge.  Q is compared SAMPLE_BEFORE * T before every
rising edge and before every falling edge from the first output edge on.

Why the state is read while CLK is high: the stage-3 nodes of these E-TSPC flip-flops hold the
flip-flop's state only while CLK is high (a 1 is the ratioed level, 69-82 % of VDD on the
schematic netlists); while CLK is low a stage-3 node is pulled high whenever its flip-flop's D is
low (the state then lives in the stage-1 and stage-2 nodes), so just before a rising edge every
state node of tff_1 reads 1 whatever the state.  Why Q is compared in both phases: before rising
edges alone a model whose Q is low while CLK is low would agree with any cell whose Q is too.
"""
import os
import re

from ondivra import common
from ondivra.characterize import rel

SAMPLE_BEFORE = 0.05    # of a period, before a CLK edge at the pin: Q and the state are read


def plan(rises, falls, period, warmup):
    """The comparison plan from the pin's edges (rises[k], and falls[k] the falling edge after
    rises[k]): {'state_at', 'init_at', 'samples': [(label, time)]} with labels 'r<k>' (before
    rising edge k) and 'f<k>' (before the falling edge after it), k >= warmup, time order."""
    n = min(len(rises), len(falls))
    if n <= warmup:
        common.fail(f"the clock at the cell's pin has {n} whole cycles, not more than the "
                    f"{warmup} of the warm-up")
    d = SAMPLE_BEFORE * period
    samples = []
    for k in range(warmup, n):
        samples += [(f"r{k}", rises[k] - d), (f"f{k}", falls[k] - d)]
    return {"state_at": falls[warmup - 1] - d,
            "init_at": (rises[warmup - 1] + falls[warmup - 1]) / 2,
            "samples": samples}


def testbench(cell, rises, falls, mc, state, p):
    ev = [(t, "    CLK = 1'b1;\n") for t in rises] + [(t, "    CLK = 1'b0;\n") for t in falls]
    ev.append((p["init_at"], "".join(f"    dut.{n} = 1'b{v};\n" for n, v in state.items())))
    ev += [(t, f'    $display("sample {lab} Q=%b", Q);\n') for lab, t in p["samples"]]
    ev.sort(key=lambda e: e[0])
    L = ["`timescale 1ns / 1fs\n", "module tb;\n", "  reg CLK = 1'b0;\n", "  wire Q;\n"]
    conn = [".CLK(CLK)", ".Q(Q)"]
    if mc is not None:
        L.append(f"  reg MC = 1'b{mc};\n")
        conn.insert(1, ".MC(MC)")
    L.append(f"  {cell} dut ({', '.join(conn)});\n  initial begin\n")
    now = 0.0
    for t, what in ev:
        L.append(f"    #{(t - now) * 1e9:.6f};\n" + what)
        now = t
    L.append("    $finish;\n  end\nendmodule\n")
    return "".join(L)


def samples(cell, vfile, rises, falls, mc, state, p, rundir):
    """{label: Q (0, 1 or 'X')} of the model at p['samples']."""
    common.need_file(vfile, "library Verilog (make build/lib/ondivra.v)")
    tb = os.path.join(rundir, "tb.v")
    with open(tb, "w") as f:
        f.write(testbench(cell, rises, falls, mc, state, p))
    vvp = os.path.join(rundir, "tb.vvp")
    log = os.path.join(rundir, "iverilog.log")
    try:
        common.run([common.tool("iverilog"), "-o", vvp, tb, vfile], log=log)
    except common.SetupError as e:
        common.fail(f"iverilog cannot build {cell} of {rel(vfile)} with its state regs "
                    f"{', '.join(state)} (log {log}): {e}")
    out = common.run([common.tool("vvp"), "-n", vvp], log=os.path.join(rundir, "vvp.log"))
    got = {m.group(1): m.group(2) for m in re.finditer(r"^sample (\S+) Q=(\S+)$", out, re.M)}
    want = [lab for lab, _ in p["samples"]]
    if sorted(got) != sorted(want):
        common.fail(f"{tb}: the model printed {len(got)} samples, not the {len(want)} asked")
    return {k: (int(v) if v in ("0", "1") else "X") for k, v in got.items()}
