"""A netlist-level copy of div23_1 with the pMOS switch's drain open, for the `switch` proof
until the layout's own damaged copy (cells/ondivra__div23_1/layout.py --damage switch_drain,
extracted) is built.

Run: python3 -m ondivra.proof.damage <cell> <in.spice> <out.spice>
The switch is the one pfet inside `.subckt <cell>` whose gate is on net MC; its drain is the
terminal on net B1 (it passes Q1B's high level into B1, so B1 is the drain; the layout's
damaged copy leaves out the contact on B1's side too; in an extracted netlist a terminal `B1.t2`
counts as net B1).  That terminal is renamed to a new node OPEN_NODE, which nothing else
touches."""
import os
import re
import sys

from ondivra import common

OPEN_NODE = "SWITCH_DRAIN_OPEN"
GATE_NET, DRAIN_NET = "MC", "B1"


def net(token):
    return re.sub(r"\.[a-z]+\d+$", "", token, flags=re.I)


def open_switch_drain(src, cell, out, command=None):
    common.need_file(src, f"netlist of {cell}")
    lines = open(src).read().splitlines()
    inside, hits = False, []
    for k, ln in enumerate(lines):
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside = True
        elif w[0].lower() == ".ends":
            inside = False
        elif (inside and w[0][:1] in "Xx" and len(w) > 5 and "pfet" in w[5].lower()
              and net(w[2]) == GATE_NET):
            hits.append(k)
    if len(hits) != 1:
        common.fail(f"{src}: {len(hits)} pfets with gate on {GATE_NET} in .subckt {cell}, "
                    f"not exactly one switch")
    w = lines[hits[0]].split()
    ends = [i for i in (1, 3) if net(w[i]) == DRAIN_NET]
    if len(ends) != 1:
        common.fail(f"{src}: the switch `{lines[hits[0]]}` has no single terminal on {DRAIN_NET}")
    w[ends[0]] = OPEN_NODE
    lines[hits[0]] = " ".join(w)
    command = command or f"python3 -m ondivra.proof.damage {cell} {src} {out}"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(common.header(command, "*"))
        f.write(f"* {src} with the pMOS switch's drain ({DRAIN_NET} side) open\n")
        f.write("\n".join(lines) + "\n")
    return out


def main(argv):
    if len(argv) != 3:
        common.fail("usage: python3 -m ondivra.proof.damage <cell> <in.spice> <out.spice>")
    print(open_switch_drain(argv[1], argv[0], argv[2]))


if __name__ == "__main__":
    sys.argv[0] = "ondivra.proof.damage"
    common.cli(main)
