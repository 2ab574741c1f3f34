"""Run one proof of a cell and write its json and .ok (store.py): the inputs' defaults (the
build's extracted netlists, build/lib/ondivra.v) and the facts every json carries beside its
numbers (netlist and its sha256, load, clock, supply)."""
import os

from ondivra import common
from ondivra.characterize import netlist_path, rel
from ondivra.proof import PROOFS, bench, cellinfo, forbidden, speed, store, waves

MODULES = {"waves": waves, "forbidden": forbidden, "speed": speed}


def context(cell, proof, netlist, inv_net):
    clock = (f"source {bench.CLOCK_SLEW_S * 1e12:g} ps 20-80 % edges through 2 x "
             f"{bench.INV} ({rel(inv_net)})")
    if proof == "speed":
        clock = "ideal source straight on CLK, every transition of the divider envelope"
    return {"netlist": rel(netlist), "netlist_sha256": store.sha256(netlist),
            "inv_netlist": rel(inv_net),
            "load": f"{bench.LOAD_INVERTERS} x {bench.INV} ({rel(inv_net)})",
            "clock": clock,
            "supply": "the cell's VPWR on its own source (VPB on another), energy per clock from "
                      "i(VPWR) over 8 output cycles"}


def prove(cell, proof, netlist=None, inv_net=None, vfile=None, out=None, command=None):
    """Run one proof; returns (ok, json path, result)."""
    cellinfo.facts(cell)
    if proof not in PROOFS:
        common.fail(f"unknown proof {proof} (proofs: {', '.join(PROOFS)})")
    out = store.out_dir(cell, out)
    netlist = os.path.abspath(netlist or netlist_path(cell))
    inv_net = os.path.abspath(inv_net or bench.inv_netlist_path())
    common.need_file(netlist, f"netlist of {cell} (python3 -m ondivra.extract {cell})")
    common.need_file(inv_net, f"extracted netlist of {bench.INV} "
                              f"(make {rel(bench.inv_netlist_path())})")
    store.begin(out, proof)
    if proof == "waves":
        vfile = os.path.abspath(vfile or os.path.join(common.BUILD, "lib", "ondivra.v"))
        res = waves.prove(cell, netlist, vfile, out, inv_net)
        res["verilog"] = rel(vfile)
        mod = waves
    elif proof == "forbidden":
        res, mod = forbidden.prove(cell, netlist, out, inv_net), forbidden
    else:
        res, mod = speed.prove(cell, netlist, out, inv_net), speed
    ctx = context(cell, proof, netlist, inv_net)
    res = dict(ctx, **res)
    command = command or f"python3 -m ondivra.proof {cell} {proof}"
    path = store.finish(out, cell, proof, res, command, mod.summary(res))
    return res["ok"], path, res
