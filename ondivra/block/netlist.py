"""Write the pre-mapped netlist of a routed test block: chains of cells between ports
(flow/<block>.yaml).  No synthesis touches it; the flow must keep it as is.

A block yaml gives either `cell` and `length` (a chain of one cell, pins A -> Y) or
`chain`, a list of [master, count] from port in<k> to port out<k>, with `pins`
{master: [input, output]} for every master in it.

Also a small reader of structural Verilog (the flow's write_verilog output) that
block_netcheck uses to compare netlists.

Run: python3 -m ondivra.block.netlist [BLOCK] [OUT.v]
"""
import os
import re
import sys

from ondivra import common
from ondivra.block import paths as block_paths


def chain_of(f, where="block yaml"):
    """[(master, input pin, output pin)] of one chain, from port to port."""
    chain = _chain_of(f, where)
    for master, _, _ in chain:
        no_liberty_refused(master, where)
    return chain


def no_liberty_refused(master, where):
    """A block may use only cells that have Liberty: the routed blocks are timed.  Sequential
    cells have none yet (UNMET.md, view.liberty) (ondivra.characterize.in_liberty); until then no block
    uses them."""
    from ondivra.characterize import cell_facts, in_liberty
    if master in common.CELLS and not in_liberty(master):
        common.fail(f"{where}: {master} is a {cell_facts(master)['kind']} cell without a "
                    "Liberty view yet (its timing arcs are not built: UNMET.md, view.liberty); no routed "
                    "block may use it")


def _chain_of(f, where):
    if "chain" in f:
        pins = f.get("pins") or {}
        out = []
        for item in f["chain"]:
            if len(item) != 2 or int(item[1]) < 1:
                common.fail(f"{where}: chain entry {item} is not [master, count >= 1]")
            master, n = item[0], int(item[1])
            if len(pins.get(master) or []) != 2:
                common.fail(f"{where}: no [input, output] pins for {master}")
            out += [(master, *pins[master])] * n
        return out
    if int(f["length"]) < 1:
        common.fail(f"{where}: chains and length must be >= 1")
    return [(f["cell"], "A", "Y")] * int(f["length"])


def netlist_text(f, cmd="python3 -m ondivra.block.netlist", where="block yaml"):
    design, chains = f["design"], int(f["chains"])
    if chains < 1:
        common.fail(f"{where}: chains and length must be >= 1")
    chain = chain_of(f, where)
    length = len(chain)
    ins = [f"in{c}" for c in range(chains)]
    outs = [f"out{c}" for c in range(chains)]
    lines = [common.header(cmd, "//").rstrip("\n"),
             f"module {design} ({', '.join(ins + outs)});"]
    lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    for c in range(chains):
        lines += [f"  wire c{c}_n{k};" for k in range(1, length)]
    for c in range(chains):
        for k, (cell, a_pin, y_pin) in enumerate(chain):
            a = ins[c] if k == 0 else f"c{c}_n{k}"
            y = outs[c] if k == length - 1 else f"c{c}_n{k + 1}"
            lines.append(f"  {cell} c{c}_u{k} (.{a_pin}({a}), .{y_pin}({y}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(out=None, name="spine"):
    f = block_paths.facts(name)
    out = out or os.path.join(block_paths.block_dir(name), f"{f['design']}.v")
    with open(out, "w") as fh:
        fh.write(netlist_text(f, f"python3 -m ondivra.block.netlist {name}",
                              block_paths.block_yaml(name)))
    return out


# ---------------------------------------------------------------- reading
_INST = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$", re.S)
_CONN = re.compile(r"\.\s*(\\\S+\s|[A-Za-z_][\w$]*)\s*\(\s*([^()]*?)\s*\)")
_KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "supply0", "supply1"}


def _name(s):
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def read_verilog(path):
    """Parse a flat structural Verilog netlist.

    Returns {"module": name, "ports": {name: direction}, "insts": {inst: (master,
    {pin: net})}, "assigns": [(lhs, rhs)]}.  Anything it cannot read is an error.
    """
    text = open(common.need_file(path, "Verilog netlist")).read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1:
        common.fail(f"{path}: expected one module, found {len(mods)}")
    body = mods[0]
    stmts = [s.strip() for s in body.split(";")]
    head = stmts.pop(0)
    mname = _name(head.split("(")[0])
    ports, insts, assigns = {}, {}, []
    for s in stmts:
        if not s:
            continue
        word = s.split()[0]
        if word in ("input", "output", "inout"):
            for n in s[len(word):].split(","):
                ports[_name(re.sub(r"\[.*?\]", "", n))] = word
            continue
        if word in ("wire", "supply0", "supply1"):
            continue
        if word == "assign":
            lhs, rhs = s[len("assign"):].split("=")
            assigns.append((_name(lhs), _name(rhs)))
            continue
        m = _INST.match(s)
        if not m or m.group(1) in _KEYWORDS:
            common.fail(f"{path}: cannot read statement: {s[:120]}")
        master, inst, conns = _name(m.group(1)), _name(m.group(2)), m.group(3)
        pins = {}
        for pm in _CONN.finditer(conns):
            net = _name(pm.group(2)) if pm.group(2).strip() else None
            pins[_name(pm.group(1))] = net
        if inst in insts:
            common.fail(f"{path}: instance {inst} twice")
        insts[inst] = (master, pins)
    return {"module": mname, "ports": ports, "insts": insts, "assigns": assigns}


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: python3 -m ondivra.block.netlist [BLOCK] [OUT.v]")
    name = argv[0] if argv else "spine"
    print(write(argv[1] if len(argv) > 1 else None, name))


if __name__ == "__main__":
    common.cli(main)
