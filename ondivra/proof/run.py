"""Run one proof of a cell and write its json and .ok (store.py): the inputs' defaults (the
build's extracted netlists, build/lib/ondivra.v, the build's damaged div23_1) and the facts every
json carries beside its numbers (netlist and its sha256, load, clock, supply)."""
import os

from ondivra import common
from ondivra.characterize import netlist_path, rel
from ondivra.proof import PROOFS, bench, cellinfo, forbidden, speed, store, switch, waves

MODULES = {"waves": waves, "forbidden": forbidden, "switch": switch, "speed": speed}


def damaged_path(cell):
    """The build's damaged copy (Makefile: layout.py --damage switch_drain, then extraction)."""
    return os.path.join(common.BUILD, cell, "switch", f"{cell}.rc.spice")


def context(cell, netlist, inv_net):
    return {"netlist": rel(netlist), "netlist_sha256": store.sha256(netlist),
            "inv_netlist": rel(inv_net),
            "load": f"{bench.LOAD_INVERTERS} x {bench.INV} ({rel(inv_net)})",
            "clock": f"source {bench.CLOCK_SLEW_S * 1e12:g} ps 20-80 % edges through 2 x "
                     f"{bench.INV} ({rel(inv_net)})",
            "supply": "the cell's VPWR on its own source (VPB on another), energy per clock from "
                      "i(VPWR) over 8 output cycles"}


def prove(cell, proof, netlist=None, inv_net=None, vfile=None, damaged=None, out=None,
          command=None):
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
    elif proof == "switch":
        damaged = os.path.abspath(damaged or damaged_path(cell))
        common.need_file(damaged, f"damaged netlist of {cell} (switch drain open: make "
                                  f"{rel(damaged_path(cell))}; or, opened in the netlist, "
                                  f"python3 -m ondivra.proof.damage {cell} {rel(netlist)} "
                                  f"OUT.spice and --damaged OUT.spice --run-dir DIR)")
        res, mod = switch.prove(cell, damaged, out, inv_net), switch
        res["damaged_netlist"] = rel(damaged)
        res["damaged_netlist_sha256"] = store.sha256(damaged)
    else:
        res, mod = speed.prove(cell, netlist, out, inv_net), speed
    ctx = context(cell, netlist, inv_net)
    if proof == "switch":
        ctx["intact_netlist"] = ctx["netlist"]
        ctx["netlist"] = res["damaged_netlist"]
        ctx["netlist_sha256"] = res["damaged_netlist_sha256"]
    res = dict(ctx, **res)
    command = command or f"python3 -m ondivra.proof {cell} {proof}"
    path = store.finish(out, cell, proof, res, command, mod.summary(res))
    return res["ok"], path, res
