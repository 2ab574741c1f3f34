"""The proof section of a divider cell's datasheet, read from its proofs' json files.

section(cell, proof_dir=None) -> markdown (no top heading: the datasheet puts it under
"## Proofs").  Each table states the corner in its rows and, in its caption, the load
(4 x ondivra__inv_1), the clock (source slew, shaped by 2 x ondivra__inv_1; the slew measured
at the CLK pin is in the rows) and the netlist it was measured on.  A proof whose json is
missing is a clear error naming the file and the command that makes it."""
from ondivra.proof import cellinfo, judge, speed, store

MODE_TEXT = {None: "", 0: "MC low", 1: "MC high"}


def proofs_of(cell):
    mcs = [m["mc"] for m in cellinfo.modes(cell)]
    return ["waves", "forbidden", "speed"] if 0 in mcs else ["waves", "speed"]


def verdict(ok):
    return "pass" if ok else "**FAIL**"


def mode_name(r):
    return f"{MODE_TEXT[r['mc']]} /{r['ratio']}".strip() if "ratio" in r else MODE_TEXT[r["mc"]]


def caption(res, what):
    return (f"{what}; load {res['load']}; clock {res['clock']}; netlist `{res['netlist']}`.")


def waves_lines(res):
    L = [f"### Division at {res['freq_ghz']:g} GHz (`waves`): {verdict(res['ok'])}", "",
         caption(res, f"Every margin corner, 6 warm-up cycles then 8 output cycles; Verilog "
                      f"model `{res['verilog']}` compared just before every clock edge; CLK pin "
                      f"slew: the median 20-80 % time of the clock's rising and of its falling "
                      f"edges at the cell's pin"), "",
         "| corner | mode | Q rise spacing (clock periods) | Q high / low, worst cycle (% VDD) "
         "| CLK pin slew rise / fall (ps) | VPWR energy per clock (fJ) | VPWR power (uW) "
         "| Verilog samples equal | result |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in res["runs"]:
        d, v = r["divides"], r["verilog"]
        iv = d["intervals_periods"]
        spacing = f"{min(iv):.4g} .. {max(iv):.4g}" if iv else "none"
        lv = (f"{judge.worst_high(d):.1f} / {judge.worst_low(d):.1f}"
              if d["cycle_max_pct_vdd"] else "-")
        s = r["clk_pin_slew_ps"]
        L.append(f"| {r['corner']} | {mode_name(r)} | {spacing} | {lv} | {s['rise']} / {s['fall']} "
                 f"| {r['energy_per_clock_fj']:.1f} | {r['power_uw']:.1f} "
                 f"| {v['samples_compared'] - len(v['mismatches'])} / {v['samples_compared']} "
                 f"| {verdict(r['ok'])} |")
    return L + [""] + [f"- {f}" for f in res["failures"][:10]] + ([""] if res["failures"] else [])


def forbidden_lines(res):
    L = [f"### Unused state 10 (`forbidden`): {verdict(res['ok'])}", "",
         caption(res, f"(Q1B, Q2B) forced to 10 by .ic with CLK high, MC low, "
                      f"{res['freq_ghz']:g} GHz; state read just before each falling edge and "
                      f"judged, read by read, against the state table (cell.yaml next_state)"), "",
         "| corner | states read: forced, then after rising edges 1, 2, ... | state table "
         "| Q1B / Q2B after edge 1 (% VDD) | result |", "|---|---|---|---|---|"]
    for r in res["runs"]:
        s1 = r["states"][1]
        L.append(f"| {r['corner']} | {' -> '.join(s['state'] for s in r['states'])} "
                 f"| {' -> '.join(r['expected_states'])} "
                 f"| {s1['Q1B_pct_vdd']:.1f} / {s1['Q2B_pct_vdd']:.1f} | {verdict(r['ok'])} |")
    return L + [""]


def transition_range(t):
    """The CLK transitions a speed figure holds for, as the datasheet states it."""
    lo, hi = t["clk_transition_ps"]
    return f"{lo:.7g} to {hi:.7g} ps, at most T/{1 / t['clk_transition_max_period']:g}"


def speed_lines(res):
    grid = res["grid_ghz"]
    L = [f"### Speed grid (`speed`): {verdict(res['ok'])}", "",
         f"One short run per grid point and CLK transition (6 warm-up + 8 output cycles); the "
         f"clock is an ideal source straight on the cell's CLK pin with linear edges, each grid "
         f"point run at every CLK transition (20-80 %, at the pin) of the specification's "
         f"divider envelope: {transition_range(res)} (T the clock period), at the envelope's "
         f"ends, the library's slew index points between them and the geometric mean of each "
         f"two neighbours.  P: divides at every "
         f"transition; F: fails at the transitions listed (ps); -: not run (above a row's first "
         f"failing point); figure: the highest grid clock at and below which every point "
         f"divides, at every transition of the range beside it.  Judged as every proof: Q "
         f"rises N clock periods apart within 5 % and reaches 90 % and 10 % of VDD in every "
         f"output cycle; load {res['load']}; netlist `{res['netlist']}`.", "",
         "| corner | mode | " + " | ".join(f"{f:g}" for f in grid)
         + " | figure (GHz) | for CLK transitions (20-80 %, at the pin) |",
         "|---|---|" + "---|" * len(grid) + "---|---|"]
    for t in res["table"]:
        L.append(f"| {t['corner']} | {mode_name(t)} | "
                 + " | ".join(speed.point_text(p) for p in t["points"])
                 + f" | {t['speed_ghz'] if t['speed_ghz'] is not None else 'none'} "
                 f"| {transition_range(t)} |")
    L += ["", f"Speed figure of the cell (lowest of the rows): "
              f"{res['speed_ghz'] if res['speed_ghz'] is not None else 'none'} GHz, for CLK "
              f"transitions of {transition_range(res)} at the pin and Q into the load above; "
              f"grid points only (0.5 GHz apart).", ""]
    return L


WRITERS = {"waves": waves_lines, "forbidden": forbidden_lines, "speed": speed_lines}


def section(cell, proof_dir=None):
    out = []
    for p in proofs_of(cell):
        out += WRITERS[p](store.load(cell, p, proof_dir))
    return "\n".join(out).rstrip() + "\n"
