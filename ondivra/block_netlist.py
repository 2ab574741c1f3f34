"""Write the pre-mapped netlist of the routed test block (flow/spine.yaml): chains of
ondivra__inv_1 between ports.  No synthesis touches it; the flow must keep it as is.

Also a small reader of structural Verilog (the flow's write_verilog output) that
block_netcheck uses to compare netlists.

Run: python3 -m ondivra.block_netlist [OUT.v]
"""
import os
import re

from ondivra import block_paths, common


def netlist_text(f, cmd="python3 -m ondivra.block_netlist"):
    design, cell, chains, length = f["design"], f["cell"], int(f["chains"]), int(f["length"])
    if chains < 1 or length < 1:
        common.fail(f"{block_paths.BLOCK_YAML}: chains and length must be >= 1")
    ins = [f"in{c}" for c in range(chains)]
    outs = [f"out{c}" for c in range(chains)]
    lines = [common.header(cmd, "//").rstrip("\n"),
             f"module {design} ({', '.join(ins + outs)});"]
    lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    for c in range(chains):
        lines += [f"  wire c{c}_n{k};" for k in range(1, length)]
    for c in range(chains):
        for k in range(length):
            a = ins[c] if k == 0 else f"c{c}_n{k}"
            y = outs[c] if k == length - 1 else f"c{c}_n{k + 1}"
            lines.append(f"  {cell} c{c}_u{k} (.A({a}), .Y({y}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(out=None):
    f = block_paths.facts()
    out = out or os.path.join(block_paths.block_dir(), f"{f['design']}.v")
    with open(out, "w") as fh:
        fh.write(netlist_text(f))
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
    out = write(argv[0] if argv else None)
    print(out)


if __name__ == "__main__":
    common.cli(main)
