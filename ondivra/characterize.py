"""Characterize one cell at one corner with ngspice on its extracted RC netlist.

Run: python3 -m ondivra.characterize <cell> <corner> [--netlist N.spice] [--out OUT.json]
Makes build/<cell>/char/<corner>.json (and the deck and ngspice log beside it).

Logic cells, one ngspice process for the whole sweep (one thread, fixed seed):
  * every arc (input -> output, its sense found from cell.yaml's function) at every point of the
    7 x 7 grid input slew (spec input_slew_index_ns, 20-80 %) x output load (LOAD INDEX below)
    gets its own instance of the subckt in ONE deck, with its own ramp source, load capacitor and
    supply source (VPWR and VPB joined, as in a row).  The input ramp runs 0-100 % in slew / 0.6,
    so its 20-80 % time is the index slew.  The input rises at T_A and falls at T_A + W.
  * cell_rise/cell_fall: input 50 % to output 50 %; rise/fall_transition: output 20-80 % time
    (slew_derate_from_library 1.0, so the table holds the measured 20-80 % time).
  * internal power (energy per output edge, Liberty unit = capacitive_load_unit * voltage_unit^2
    = 1 pF * 1 V^2 = 1 pJ):
        E_supply = -VDD * integral_{T_edge}^{T_edge+W} (i(Vdd) - i_static) dt
        rise_power = E_supply(output rise) - C_load * VDD^2 / 2
        fall_power = E_supply(output fall) - C_load * VDD^2 / 2
    i(Vdd) is the current of the instance's supply (VPWR + VPB), i_static its value at the end of
    the window (the settled state's leakage).  The tool adds C_load * VDD^2 / 2 per output edge
    as switching power, so table + C_load * VDD^2 / 2 is the energy the supply gives in that
    edge (the kit's sky130_fd_sc_hd libraries use the same split: fall_power < 0 at large loads).
  * input pin capacitance: the charge the input source delivers over the whole edge window,
    divided by VDD (rise_capacitance on the input's rising edge, fall_capacitance on its falling
    edge), on the instance at slew index 2 (0.053 ns) and load index 0.  The total charge moved by
    an edge is set by the start and end states, so it barely depends on slew and load.
  * leakage: VDD * the supply current of a static instance per input vector (same deck), in nW
    (0 below LEAK_RESOLUTION_NW);
    cell_leakage_power is the mean over all vectors.
  * max_capacitance: the load at which the output transition (rise or fall, at any index slew)
    reaches default_max_transition_ns, by log-log interpolation of the tables; the top load index
    point if no transition reaches it (so no table is ever extrapolated).
Tap and fill cells: leakage only (one static instance), so the Liberty can list them.

LOAD INDEX (pF) for drive d: 7 points, geometric from 0.0005 to 0.2 * d (ratio 400^(1/6) = 2.714);
for inv_1 0.0005, 0.001357, 0.003684, 0.01, 0.02714, 0.07368, 0.2.  The top point lies above inv_1's
max_capacitance at every corner (extracted netlist: 0.173 pF tt, 0.136 pF ss, 0.194 pF ff), so the
tables cover every load the cell may legally drive.

The netlist is copied once into the run folder (<corner>.netlist.spice) and that copy is simulated,
so a netlist rewritten during the run cannot mix two versions; its sha256 goes into the json.
"""
import argparse
import hashlib
import itertools
import json
import os
import re
import time

import yaml

from ondivra import common

SEED = 1
T_A = 0.1e-9            # first input edge starts here (s)
W_START = 20e-9         # edge window (s); doubled while some output has not settled
W_TRIES = 3             # limit by count
SETTLE_FRAC = 1e-3      # an output counts as settled within 0.1 % of VDD of its rail
CAP_SLEW_I, CAP_LOAD_J = 2, 0
# Accuracy: against single-instance runs at reltol 1e-5 and 0.05 ps steps these settings keep
# delays and transitions of inv_1 (an unextracted two-device netlist, tt) within 0.15 ps at
# the grid's corner points.
# gmin 1e-19 S: SPICE's gmin sits across every junction and its current adds to the leakage.
# The default 1e-12 S puts ~2 pA across each junction at 1.8 V, the order of the off-state
# leakage itself; 1e-15 S still added 37 % to inv_1's A-low leakage at ff (7.24 fA of supply
# current against 5.29 fA at 1e-17 and 1e-19 S, measured by the bench's DC deck); at 1e-19 S
# the leakage changes by < 0.5 % against 1e-17 S and the delays and transitions not at all.
SPICE_OPTIONS = "reltol=1e-4 trtol=1 gmin=1e-19"
# Leakage resolution (nW): a cell without devices (tap, fill) shows ~1e-9 nW of numerical
# noise of either sign; anything under 1e-6 nW (1 fW) is written as 0.  inv_1's smallest
# state leaks 1.4e-5 nW (ff, A low).
LEAK_RESOLUTION_NW = 1e-6
TRAN_STEP = 2e-12       # also ngspice's largest time step (tmax)


# --------------------------------------------------------------------------- cell facts
def rel(path):
    r = os.path.relpath(os.path.abspath(path), common.REPO)
    return path if r.startswith("..") else r


def cell_facts(cell):
    p = os.path.join(common.cell_dir(cell), "cell.yaml")
    common.need_file(p, f"cell facts of {cell}")
    with open(p) as f:
        facts = yaml.safe_load(f)
    for key in ("kind", "pins", "power"):
        if key not in facts:
            common.fail(f"{p}: no '{key}' entry")
    facts["pins"] = facts.get("pins") or {}
    return facts


# Sequential cells (kind: sequential, the E-TSPC dividers) have no Liberty view yet: their
# timing arcs (CLK -> Q, MC setup and hold) and power are not built yet (UNMET.md, view.liberty).  Until then the
# characterizer refuses them, and the Liberty files, the specify blocks and the routed blocks
# leave them out (ondivra/liberty.py, ondivra/verilog.py, ondivra/block/netlist.py); their
# functional proof is ondivra/proof on the extracted netlist.
NO_LIBERTY_KINDS = ("sequential",)


def in_liberty(cell):
    """True when the cell has a Liberty view (and so a characterization): not sequential."""
    return cell_facts(cell)["kind"] not in NO_LIBERTY_KINDS


def liberty_cells():
    """The cells of common.CELLS that the Liberty files hold, in that order."""
    return [c for c in common.CELLS if in_liberty(c)]


def drive(cell):
    m = re.search(r"_(\d+)$", cell)
    if not m:
        common.fail(f"cell name {cell} does not end in _<drive>")
    return int(m.group(1))


def load_index(cell):
    top = 0.2 * drive(cell)
    lo = 0.0005
    r = (top / lo) ** (1.0 / 6)
    return [float(f"{lo * r ** k:.4g}") for k in range(7)]


# --------------------------------------------------------------------------- boolean functions
# Liberty function syntax: ! and postfix ' (not), & * and juxtaposition (and), ^ (xor),
# | + (or), parentheses, 0 and 1.
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([!'&*^|+()01]))")


def parse_function(text):
    toks = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            common.fail(f"function '{text}': cannot read at '{text[pos:]}'")
        toks.append(m.group(1) and ("var", m.group(1)) or ("op", m.group(2)))
        pos = m.end()
    i = [0]

    def peek():
        return toks[i[0]] if i[0] < len(toks) else None

    def take():
        t = peek()
        i[0] += 1
        return t

    def p_or():
        a = p_xor()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            a = ("or", a, p_xor())
        return a

    def p_xor():
        a = p_and()
        while peek() == ("op", "^"):
            take()
            a = ("xor", a, p_and())
        return a

    def p_and():
        a = p_not()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
                a = ("and", a, p_not())
            elif t is not None and (t[0] == "var" or t in (("op", "!"), ("op", "("),
                                                         ("op", "0"), ("op", "1"))):
                a = ("and", a, p_not())
            else:
                return a

    def p_not():
        t = peek()
        if t == ("op", "!"):
            take()
            a = ("not", p_not())
        else:
            a = p_atom()
        while peek() == ("op", "'"):
            take()
            a = ("not", a)
        return a

    def p_atom():
        t = take()
        if t is None:
            common.fail(f"function '{text}': ends too early")
        if t[0] == "var":
            return ("var", t[1])
        if t[1] in "01":
            return ("const", int(t[1]))
        if t[1] == "(":
            a = p_or()
            if take() != ("op", ")"):
                common.fail(f"function '{text}': missing ')'")
            return a
        common.fail(f"function '{text}': unexpected '{t[1]}'")

    ast = p_or()
    if peek() is not None:
        common.fail(f"function '{text}': unexpected '{peek()[1]}'")
    return ast


def fn_eval(ast, env):
    k = ast[0]
    if k == "var":
        return int(env[ast[1]])
    if k == "const":
        return ast[1]
    if k == "not":
        return 1 - fn_eval(ast[1], env)
    a, b = fn_eval(ast[1], env), fn_eval(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def fn_vars(ast, acc=None):
    acc = [] if acc is None else acc
    if ast[0] == "var":
        if ast[1] not in acc:
            acc.append(ast[1])
    else:
        for a in ast[1:]:
            if isinstance(a, tuple):
                fn_vars(a, acc)
    return acc


def fn_verilog(ast):
    k = ast[0]
    if k == "var":
        return ast[1]
    if k == "const":
        return f"1'b{ast[1]}"
    if k == "not":
        return f"~{fn_verilog(ast[1])}"
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    return f"({fn_verilog(ast[1])} {op} {fn_verilog(ast[2])})"


def inputs_of(facts):
    return [p for p, d in facts["pins"].items() if d.get("direction") == "input"]


def outputs_of(facts):
    return [p for p, d in facts["pins"].items() if d.get("direction") == "output"]


def arcs(facts):
    """Every combinational arc: (input, output, sense, side-input state that sensitizes it)."""
    ins = inputs_of(facts)
    out = []
    for o in outputs_of(facts):
        fn = facts["pins"][o].get("function")
        if not fn:
            common.fail(f"{facts['name']}: output {o} has no function in cell.yaml")
        ast = parse_function(fn)
        for v in fn_vars(ast):
            if v not in ins:
                common.fail(f"{facts['name']}: function of {o} uses {v}, not an input pin")
        for a in ins:
            side = [p for p in ins if p != a]
            senses, first = set(), None
            for vals in itertools.product((0, 1), repeat=len(side)):
                env = dict(zip(side, vals))
                y0 = fn_eval(ast, {**env, a: 0})
                y1 = fn_eval(ast, {**env, a: 1})
                if y0 != y1:
                    senses.add("positive_unate" if y1 > y0 else "negative_unate")
                    if first is None:
                        first = env
            if first is None:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            out.append({"input": a, "output": o, "sense": sense, "side": first})
    return out


# --------------------------------------------------------------------------- netlist
def netlist_path(cell):
    return os.path.join(common.BUILD, cell, "extract", f"{cell}.rc.spice")


def subckt_ports(path, cell):
    """Port names, in order, of `.subckt <cell>` in the netlist (continuation lines joined)."""
    common.need_file(path, f"extracted netlist of {cell} (run `python3 -m ondivra.extract {cell}`)")
    with open(path) as f:
        lines = f.read().splitlines()
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    for ln in joined:
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [x for x in w[2:] if "=" not in x]
    common.fail(f"{path}: no '.subckt {cell}' line")


def snapshot(path, cell, copy):
    """Copy the netlist once, so a run never sees it half-rewritten; the copy is simulated."""
    common.need_file(path, f"extracted netlist of {cell} (run `python3 -m ondivra.extract {cell}`)")
    with open(path) as f:
        text = f.read()
    with open(copy, "w") as f:
        f.write(text)
    return copy


def check_ports(ports, facts, path):
    known = set(facts["pins"]) | set(facts["power"])
    extra = [p for p in ports if p not in known]
    missing = [p for p in known if p not in ports]
    if extra or missing:
        common.fail(f"{path}: ports {ports} do not match cell.yaml (unknown {extra}, missing {missing})")


def power_node(facts, supply, ground):
    """Node a power pin connects to: VPWR and VPB to `supply`, VGND and VNB to ground."""
    return {p: (supply if t in ("primary_power", "nwell") else ground)
            for p, t in facts["power"].items()}


def corner_model(cname):
    c = common.corner(cname)
    return c["process"], float(c["voltage"]), float(c["temperature"])


def deck_head(title, process, vdd, temp, netlist):
    return (f"* {title}\n"
            f".lib {common.models_lib(process, netlist)} {process}\n"
            f".include {netlist}\n"
            f".option seed={SEED} {SPICE_OPTIONS}\n"
            f".temp {temp:g}\n"
            f".param vdd={vdd:g}\n")


def inst_line(name, ports, conn, cell):
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}\n"


# --------------------------------------------------------------------------- the sweep deck
def build_deck(cell, facts, ports, process, vdd, temp, netlist, w):
    slews = common.spec()["library"]["input_slew_index_ns"]
    loads = load_index(cell)
    ins = inputs_of(facts)
    lines = [deck_head(f"characterization of {cell}", process, vdd, temp, netlist)]
    lines.append(f"Vhi vhi 0 {vdd:g}\n")
    meas = []
    if facts["kind"] != "logic":
        w = 1e-9                # static instances only: a short run is enough
    t_b = T_A + w
    tstop = T_A + 2 * w
    v50, v20, v80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    plan = {"arcs": [], "leak": []}
    for ai, arc in enumerate(arcs(facts) if facts["kind"] == "logic" else []):
        out_first = "fall" if arc["sense"] == "negative_unate" else "rise"
        if arc["sense"] == "non_unate":
            common.fail(f"{cell}: non-unate arc {arc['input']}->{arc['output']} not supported yet")
        plan["arcs"].append({"arc": arc, "first": out_first})
        for i, s in enumerate(slews):
            ramp = s * 1e-9 / 0.6
            for j, c in enumerate(loads):
                k = f"{ai}_{i}_{j}"
                conn = power_node(facts, f"vdd_{k}", "0")
                for p in ins:
                    conn[p] = f"in_{k}" if p == arc["input"] else ("vhi" if arc["side"][p] else "0")
                for p in outputs_of(facts):
                    conn[p] = f"out_{k}" if p == arc["output"] else f"nc_{k}_{p}"
                lines.append(inst_line(k, ports, conn, cell))
                lines.append(f"Vdd_{k} vdd_{k} 0 {vdd:g}\n")
                lines.append(f"Vin_{k} in_{k} 0 pwl(0 0 {T_A:.6g} 0 {T_A + ramp:.6g} {vdd:g} "
                             f"{t_b:.6g} {vdd:g} {t_b + ramp:.6g} 0)\n")
                lines.append(f"Cl_{k} out_{k} 0 {c:g}p\n")
                for e, (t0, t1, ine) in enumerate(((T_A, t_b, "rise"), (t_b, tstop, "fall")), 1):
                    oe = out_first if e == 1 else ("rise" if out_first == "fall" else "fall")
                    td = f"td={t0 * 0.999:.6g}"
                    meas.append(f".meas tran d{e}_{k} trig v(in_{k}) val={v50:g} {td} {ine}=1 "
                                f"targ v(out_{k}) val={v50:g} {td} {oe}=1\n")
                    lo, hi = (v20, v80) if oe == "rise" else (v80, v20)
                    meas.append(f".meas tran t{e}_{k} trig v(out_{k}) val={lo:g} {td} {oe}=1 "
                                f"targ v(out_{k}) val={hi:g} {td} {oe}=1\n")
                    meas.append(f".meas tran e{e}_{k} integ i(Vdd_{k}) from={t0:.6g} to={t1:.6g}\n")
                    tq = t1 - 0.001 * w
                    meas.append(f".meas tran i{e}_{k} find i(Vdd_{k}) at={tq:.6g}\n")
                    meas.append(f".meas tran s{e}_{k} find v(out_{k}) at={tq:.6g}\n")
                    if i == CAP_SLEW_I and j == CAP_LOAD_J:
                        meas.append(f".meas tran q{e}_{k} integ i(Vin_{k}) from={t0:.6g} to={t1:.6g}\n")
    # static instances, one per input vector
    vectors = list(itertools.product((0, 1), repeat=len(ins)))
    for vi, vec in enumerate(vectors):
        k = f"lk{vi}"
        conn = power_node(facts, f"vdd_{k}", "0")
        for p, v in zip(ins, vec):
            conn[p] = "vhi" if v else "0"
        for p in outputs_of(facts):
            conn[p] = f"nc_{k}_{p}"
        lines.append(inst_line(k, ports, conn, cell))
        lines.append(f"Vdd_{k} vdd_{k} 0 {vdd:g}\n")
        meas.append(f".meas tran lk_{vi} find i(Vdd_{k}) at={tstop * 0.999:.6g}\n")
        plan["leak"].append(dict(zip(ins, vec)))
    lines += meas
    lines.append(f".control\nset num_threads=1\noption noinit\n"
                 f"tran {TRAN_STEP:.6g} {tstop:.6g}\n.endc\n.end\n")
    return "".join(lines), plan, slews, loads


_MEAS = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_ngspice(deck_text, deck_path, log_path):
    with open(deck_path, "w") as f:
        f.write(deck_text)
    out = common.run([common.tool("ngspice"), "-b", deck_path], log=log_path,
                     cwd=os.path.dirname(os.path.abspath(deck_path)), env={"OMP_NUM_THREADS": "1"})
    bad = [ln for ln in out.splitlines()
           if re.search(r"\berror\b|failed|no such vector|out of interval", ln, re.I)]
    if bad:
        common.fail(f"ngspice on {deck_path} reported (log {log_path}):\n" + "\n".join(bad[:10]))
    return {m.group(1): float(m.group(2)) for m in _MEAS.finditer(out)}


def need(vals, key, deck):
    if key not in vals:
        common.fail(f"measurement {key} missing from the ngspice run of {deck}")
    return vals[key]


# --------------------------------------------------------------------------- max capacitance
def max_capacitance(loads, tables, limit):
    """Smallest load at which any transition row reaches `limit`, interpolated linearly in
    load between the two table loads around the crossing.  Past the first few loads an output
    transition grows linearly with load and slightly faster (convex), so the chord crosses the
    limit at or below the true load: the value never exceeds what a simulation finds (the
    bench measures it at every corner: 0.2 to 2.5 % below; log-log interpolation gave 0.6 to
    4.6 % below)."""
    best = loads[-1]
    for t in tables:
        for row in t:
            for j in range(1, len(loads)):
                if row[j] >= limit:
                    if row[j - 1] >= limit:
                        c = loads[j - 1]
                    else:
                        f = (limit - row[j - 1]) / (row[j] - row[j - 1])
                        c = loads[j - 1] + f * (loads[j] - loads[j - 1])
                    best = min(best, c)
                    break
    return float(f"{best:.5g}")


# --------------------------------------------------------------------------- main job
def characterize(cell, cname, netlist=None, out=None):
    t0 = time.time()
    facts = cell_facts(cell)
    if not in_liberty(cell):
        common.fail(f"{cell} is a {facts['kind']} cell: it has no Liberty view yet (its timing "
                    "arcs are not built yet: UNMET.md, view.liberty), so there is nothing to "
                    "characterize")
    netlist = os.path.abspath(netlist or netlist_path(cell))
    process, vdd, temp = corner_model(cname)
    spec = common.spec()
    out = out or os.path.join(common.run_dir(cell, "char"), f"{cname}.json")
    work = os.path.dirname(os.path.abspath(out))
    os.makedirs(work, exist_ok=True)
    netlist_src = netlist
    netlist = snapshot(netlist, cell, os.path.join(work, f"{cname}.netlist.spice"))
    ports = subckt_ports(netlist, cell)
    check_ports(ports, facts, netlist_src)
    deck = os.path.join(work, f"{cname}.sp")
    log = os.path.join(work, f"{cname}.ngspice.log")

    w = W_START
    for attempt in range(W_TRIES):
        text, plan, slews, loads = build_deck(cell, facts, ports, process, vdd, temp, netlist, w)
        vals = run_ngspice(text, deck, log)
        unsettled = []
        for ai, a in enumerate(plan["arcs"]):
            for i in range(7):
                for j in range(7):
                    k = f"{ai}_{i}_{j}"
                    for e in (1, 2):
                        oe_rise = (a["first"] == "rise") == (e == 1)
                        target = vdd if oe_rise else 0.0
                        if abs(need(vals, f"s{e}_{k}", deck) - target) > SETTLE_FRAC * vdd:
                            unsettled.append(k)
        if not unsettled:
            break
        w *= 2
    else:
        common.fail(f"{cell} {cname}: outputs {unsettled[:5]} not settled within {w / 2 * 1e9:g} ns "
                    f"after {W_TRIES} tries (deck {deck})")

    pins = {}
    for p in inputs_of(facts):
        pins[p] = {"direction": "input"}
    for p in outputs_of(facts):
        pins[p] = {"direction": "output", "function": facts["pins"][p]["function"],
                   "timing": [], "internal_power": []}
    for ai, a in enumerate(plan["arcs"]):
        arc = a["arc"]
        tab = {n: [[0.0] * 7 for _ in range(7)] for n in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power", "fall_power")}
        for i in range(7):
            for j in range(7):
                k = f"{ai}_{i}_{j}"
                for e in (1, 2):
                    rise = (a["first"] == "rise") == (e == 1)
                    edge = "rise" if rise else "fall"
                    d = need(vals, f"d{e}_{k}", deck) * 1e9
                    tr = need(vals, f"t{e}_{k}", deck) * 1e9
                    q = need(vals, f"e{e}_{k}", deck)
                    ist = need(vals, f"i{e}_{k}", deck)
                    e_supply = -vdd * (q - ist * w) * 1e12          # pJ
                    e_int = e_supply - 0.5 * loads[j] * vdd * vdd   # pF * V^2 = pJ
                    tab[f"cell_{edge}"][i][j] = d
                    tab[f"{edge}_transition"][i][j] = tr
                    tab[f"{edge}_power"][i][j] = e_int
        k = f"{ai}_{CAP_SLEW_I}_{CAP_LOAD_J}"
        # input rises in window 1 (source delivers charge: integral of i(Vin) < 0)
        c_rise = -need(vals, f"q1_{k}", deck) / vdd * 1e12
        c_fall = need(vals, f"q2_{k}", deck) / vdd * 1e12
        ip = pins[arc["input"]]
        if "rise_capacitance" not in ip:
            ip.update(rise_capacitance=c_rise, fall_capacitance=c_fall,
                      capacitance=0.5 * (c_rise + c_fall))
        when = "&".join(p if v else f"!{p}" for p, v in arc["side"].items())
        op = pins[arc["output"]]
        op["timing"].append({"related_pin": arc["input"], "timing_sense": arc["sense"],
                             "timing_type": "combinational", "when": when,
                             **{n: tab[n] for n in ("cell_rise", "cell_fall",
                                                    "rise_transition", "fall_transition")}})
        op["internal_power"].append({"related_pin": arc["input"], "when": when,
                                     "rise_power": tab["rise_power"], "fall_power": tab["fall_power"]})
    limit = spec["library"]["default_max_transition_ns"]
    for p in outputs_of(facts):
        trs = [t[n] for t in pins[p]["timing"] for n in ("rise_transition", "fall_transition")]
        pins[p]["max_capacitance"] = max_capacitance(loads, trs, limit)
    leak = []
    for vi, vec in enumerate(plan["leak"]):
        i_lk = need(vals, f"lk_{vi}", deck)
        when = "&".join(p if v else f"!{p}" for p, v in vec.items())
        value = -vdd * i_lk * 1e9
        if abs(value) < LEAK_RESOLUTION_NW:     # below what the deck resolves: no device leaks
            value = 0.0
        leak.append({"when": when, "value_nw": value + 0.0})
    with open(netlist, "rb") as f:
        sha = hashlib.sha256(f.read()).hexdigest()
    netlist = netlist_src
    res = {
        "cell": cell, "corner": cname, "kind": facts["kind"],
        "process": process, "voltage": vdd, "temperature": temp,
        "netlist": rel(netlist), "netlist_sha256": sha,
        "index_1_slew_ns": slews if plan["arcs"] else [],
        "index_2_load_pf": loads if plan["arcs"] else [],
        "window_ns": w * 1e9 if plan["arcs"] else None,
        "pins": pins,
        "leakage": leak,
        "cell_leakage_power_nw": sum(x["value_nw"] for x in leak) / len(leak),
        "runtime_s": round(time.time() - t0, 2),
        "method": "see ondivra/characterize.py docstring",
    }
    with open(out, "w") as f:
        json.dump(res, f, indent=1)
    return res


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.characterize")
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--netlist", help="netlist to use instead of build/<cell>/extract/<cell>.rc.spice")
    ap.add_argument("--out", help="json to write instead of build/<cell>/char/<corner>.json")
    a = ap.parse_args(argv)
    if a.netlist and not a.out:
        common.fail("--netlist needs --out: build/<cell>/char/<corner>.json is only for the "
                    "build's own extracted netlist")
    common.corner(a.corner)
    r = characterize(a.cell, a.corner, a.netlist, a.out)
    print(f"{a.cell} {a.corner}: {r['runtime_s']} s, netlist {r['netlist']}")


if __name__ == "__main__":
    common.cli(main)
