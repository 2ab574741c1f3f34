"""What the proofs need to know of a divider cell, read from its cell.yaml: its modes (the
level of MC and the ratio N each gives, from `divide`) and its state nodes (the keys of
`behaviour.next_state`: the stage-3 node of each flip-flop, which the library Verilog names its
state regs after)."""
from ondivra import common
from ondivra.characterize import cell_facts, fn_eval, parse_function

def dividers():
    """The library's divider cells: those whose cell.yaml has a `divide` entry."""
    return [c for c in common.CELLS if "divide" in cell_facts(c)]


def facts(cell):
    if cell not in common.CELLS:
        common.fail(f"{cell}: not a cell of the library ({', '.join(common.CELLS)})")
    f = cell_facts(cell)
    where = f"cells/{cell}/cell.yaml"
    if "divide" not in f:
        common.fail(f"{where}: no 'divide' entry: the proof bench knows the divider cells "
                    f"{', '.join(dividers())} only")
    nxt = (f.get("behaviour") or {}).get("next_state")
    if not nxt:
        common.fail(f"{where}: no behaviour.next_state (the state nodes)")
    missing = [n for n in nxt if n not in (f.get("nodes") or {})]
    if missing:
        common.fail(f"{where}: state nodes {', '.join(missing)} not listed under nodes")
    return f


def modes(cell):
    """[{'name', 'mc' (None, 0 or 1), 'ratio'}] from cell.yaml's divide entry."""
    d = facts(cell)["divide"]
    if "ratio" in d:
        return [{"name": f"div{d['ratio']}", "mc": None, "ratio": int(d["ratio"])}]
    if "ratio_mc_high" in d and "ratio_mc_low" in d:
        return [{"name": f"mc1_div{d['ratio_mc_high']}", "mc": 1, "ratio": int(d["ratio_mc_high"])},
                {"name": f"mc0_div{d['ratio_mc_low']}", "mc": 0, "ratio": int(d["ratio_mc_low"])}]
    common.fail(f"cells/{cell}/cell.yaml: divide needs 'ratio' or 'ratio_mc_high' and "
                f"'ratio_mc_low'")


def mode(cell, mc):
    m = [x for x in modes(cell) if x["mc"] == mc]
    if not m:
        common.fail(f"{cell}: no mode with MC={mc}")
    return m[0]


def state_nodes(cell):
    return list(facts(cell)["behaviour"]["next_state"])


def next_state(cell, state, inputs):
    """The state after one rising clock edge, from cell.yaml's behaviour.next_state: `state`
    and the result are strings of the state nodes' levels in state_nodes() order ('10' is
    Q1B = 1, Q2B = 0); `inputs` gives the data inputs' levels ({'MC': 0})."""
    nodes = state_nodes(cell)
    if len(state) != len(nodes) or set(state) - set("01"):
        common.fail(f"{cell}: state {state!r} is not one level per state node {nodes}")
    env = dict(zip(nodes, (int(x) for x in state)), **inputs)
    fns = facts(cell)["behaviour"]["next_state"]
    return "".join(str(fn_eval(parse_function(str(fns[n])), env)) for n in nodes)


def state_sequence(cell, start, inputs, edges):
    """[start, the state after edge 1, ..., after edge `edges`] (next_state() repeated)."""
    seq = [start]
    for _ in range(edges):
        seq.append(next_state(cell, seq[-1], inputs))
    return seq
