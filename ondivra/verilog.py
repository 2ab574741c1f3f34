"""Write the library's Verilog models, with specify delays read from the tt Liberty.

Run: python3 -m ondivra.verilog <tt.lib> <out.v>
One module per cell of common.CELLS: ports outputs, inputs (cell.yaml order), then the power
pins under `ifdef USE_POWER_PINS`; the function from cell.yaml as a continuous assignment;
a specify block with one path per Liberty timing arc, `(IN => OUT) = (rise, fall);`.

Sequential cells (kind: sequential) are written from their cell.yaml `behaviour` block, with
no Liberty: one reg per key of `next_state` (named after the cell's node, e.g. S3, or Q1B and
Q2B: the proof bench deposits initial states into these regs by name), all updated with
non-blocking assignments at `always @(posedge <clocked_on>)`, and each output assigned from
`outputs` (a function of the state, the data inputs and the clock level).  No reset (the cells have none: the state powers up unknown), and no specify block
yet: the timing views of sequential cells (Liberty arcs, then specify paths) come in a later
issue.

Delay point: each path's rise/fall delays are the Liberty's cell_rise/cell_fall values AT a
table point (no interpolation): the input slew index point nearest 0.05 ns and the load index
point nearest FO4, 4 x the input capacitance of ondivra__inv_1 in the same Liberty.
For inv_1 that is slew 0.0531329 ns and load 0.01 pF.  Tap and fill modules have power pins only.
"""
import argparse
import os

from ondivra import common
from ondivra.characterize import (cell_facts, fn_vars, fn_verilog, in_liberty, inputs_of,
                                  outputs_of, parse_function)
from ondivra.liberty import num, read_liberty, table_values

TARGET_SLEW_NS = 0.05
FO4_OF = "ondivra__inv_1"


def fo4_load(lib):
    cell = lib.one("cell", FO4_OF)
    pins = [p for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    if not pins:
        common.fail(f"Liberty: {FO4_OF} has no input pin to define FO4")
    return 4 * float(pins[0].attrs["capacitance"])


def nearest(index, x):
    return min(range(len(index)), key=lambda k: abs(index[k] - x))


def specify_delays(lib, cell):
    """[(related_pin, output, rise_ns, fall_ns, slew, load)] read from the Liberty."""
    g = lib.one("cell", cell)
    load = fo4_load(lib)
    out = []
    for pin in g.find("pin"):
        for t in pin.find("timing"):
            rel = t.attrs["related_pin"]
            vals = {}
            for kind in ("cell_rise", "cell_fall"):
                i1, i2, rows = table_values(t.one(kind))
                i, j = nearest(i1, TARGET_SLEW_NS), nearest(i2, load)
                vals[kind] = rows[i][j]
                where = (i1[i], i2[j])
            if min(vals.values()) <= 0:
                common.fail(f"Liberty: {cell} {rel}->{pin.args[0]} delay <= 0 at {where}")
            out.append((rel, pin.args[0], vals["cell_rise"], vals["cell_fall"]) + where)
    return out


def expr(text):
    """A Liberty-syntax function as a Verilog expression, without outer parentheses."""
    ast = parse_function(text)
    s = fn_verilog(ast)
    return s[1:-1] if ast[0] in ("and", "or", "xor") else s


def behaviour(facts):
    """(clock pin, {reg: next-state function}, {output: function}) of a sequential cell,
    checked against its pins and nodes (cell.yaml)."""
    where = f"cells/{facts['name']}/cell.yaml"
    b = facts.get("behaviour")
    if not isinstance(b, dict):
        common.fail(f"{where}: a sequential cell needs a `behaviour` block "
                    "(clocked_on, next_state, outputs)")
    for key in ("clocked_on", "next_state", "outputs"):
        if not b.get(key):
            common.fail(f"{where}: behaviour has no `{key}`")
    clk, state, outs = b["clocked_on"], dict(b["next_state"]), dict(b["outputs"])
    pins = facts["pins"]
    if pins.get(clk, {}).get("direction") != "input" or not pins[clk].get("clock"):
        common.fail(f"{where}: behaviour.clocked_on {clk} is not an input pin with clock: true")
    nodes = facts.get("nodes") or {}
    for reg in state:
        if reg not in nodes:
            common.fail(f"{where}: state reg {reg} is not one of the cell's nodes "
                        f"{sorted(nodes)}")
        if reg in pins:
            common.fail(f"{where}: state reg {reg} has the name of a pin")
    if sorted(outs) != sorted(outputs_of(facts)):
        common.fail(f"{where}: behaviour.outputs {sorted(outs)} differ from the output pins "
                    f"{sorted(outputs_of(facts))}")
    data_ins = [p for p in inputs_of(facts) if p != clk]
    # a next state is a function of the state and the data inputs; an output may also follow
    # the clock level (an E-TSPC stage-3 node holds the state only while CLK is high)
    for what, fns, allowed in (("next_state", state, list(state) + data_ins),
                               ("outputs", outs, list(state) + data_ins + [clk])):
        for name, fn in fns.items():
            for v in fn_vars(parse_function(str(fn))):
                if v not in allowed:
                    common.fail(f"{where}: behaviour.{what} {name} = {fn!r} uses {v}, which "
                                f"is not one of {allowed}")
    return clk, {r: str(f) for r, f in state.items()}, {o: str(f) for o, f in outs.items()}


def sequential_body(facts):
    clk, state, outs = behaviour(facts)
    L = [f"    // No reset: the state powers up unknown (cells/{facts['name']}/cell.yaml power_up).",
         "    // No specify block yet: the timing views of sequential cells are not built yet (UNMET.md, view.verilog)."]
    L.append(f"    reg {', '.join(state)};")
    assigns = [f"{r} <= {expr(f)};" for r, f in state.items()]
    if len(assigns) == 1:
        L.append(f"    always @(posedge {clk}) {assigns[0]}")
    else:
        L.append(f"    always @(posedge {clk}) begin")
        L += [f"        {a}" for a in assigns]
        L.append("    end")
    for o, f in outs.items():
        L.append(f"    assign {o} = {expr(f)};")
    return L


def module(facts, delays):
    name = facts["name"]
    outs, ins = outputs_of(facts), inputs_of(facts)
    pwr = list(facts["power"])
    sig = outs + ins
    L = [f"module {name} ("]
    if sig:
        L.append("    " + ", ".join(sig))
        L.append("`ifdef USE_POWER_PINS")
        L.append("    , " + ", ".join(pwr))
    else:
        L.append("`ifdef USE_POWER_PINS")
        L.append("    " + ", ".join(pwr))
    L.append("`endif")
    L.append(");")
    for p in outs:
        L.append(f"    output {p};")
    for p in ins:
        L.append(f"    input {p};")
    L.append("`ifdef USE_POWER_PINS")
    for p in pwr:
        L.append(f"    inout {p};")
    L.append("`endif")
    if facts["kind"] == "sequential":
        L += sequential_body(facts)
    else:
        for p in outs:
            L.append(f"    assign {p} = {expr(facts['pins'][p]['function'])};")
    if delays:
        L.append("    specify")
        for rel, o, r, f, s, c in delays:
            L.append(f"        ({rel} => {o}) = ({num(r)}, {num(f)});"
                     f"  // cell_rise, cell_fall at slew {num(s)} ns, load {num(c)} pF")
        L.append("    endspecify")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def build(lib_path, out, cmd=None):
    lib = read_liberty(lib_path)
    name = lib.args[0] if lib.args else ""
    if not name.endswith("__tt_025C_1v80"):
        common.fail(f"{lib_path}: library {name} is not the tt corner (the specify delays come from tt)")
    cmd = cmd or f"python3 -m ondivra.verilog {lib_path} {out}"
    text = [common.header(cmd, "//"),
            f"// Models of the {common.spec()['library']['name']} cells; specify delays from {name}\n",
            "`timescale 1ns / 1ps\n"]
    for cell in common.CELLS:
        facts = cell_facts(cell)
        if not in_liberty(cell):            # sequential: no Liberty view yet (UNMET.md, view.liberty)
            if lib.find("cell", cell):
                common.fail(f"{lib_path}: sequential cell {cell} is in the Liberty, which "
                            "holds no sequential cell yet (ondivra.characterize.in_liberty)")
            text.append("\n`celldefine\n" + module(facts, []) + "`endcelldefine\n")
            continue
        g = lib.one("cell", cell)
        for p in outputs_of(facts):
            fn = g.one("pin", p).attrs.get("function")
            if fn != facts["pins"][p]["function"]:
                common.fail(f"{lib_path}: {cell}/{p} function {fn!r} differs from cell.yaml's "
                            f"{facts['pins'][p]['function']!r}")
        delays = specify_delays(lib, cell) if facts["kind"] == "logic" else []
        text.append("\n`celldefine\n" + module(facts, delays) + "`endcelldefine\n")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("".join(text))
    return out


def rel(p):
    r = os.path.relpath(os.path.abspath(p), common.REPO)
    return p if r.startswith("..") else r


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.verilog")
    ap.add_argument("lib")
    ap.add_argument("out")
    a = ap.parse_args(argv)
    build(a.lib, a.out, cmd=f"python3 -m ondivra.verilog {rel(a.lib)} {rel(a.out)}")
    print(f"wrote {a.out}")


if __name__ == "__main__":
    common.cli(main)
