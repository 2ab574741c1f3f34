"""Prove the routed block's netlist equals the pre-mapped input, and that every power pin
of every instance is connected.

  compare(input.v, final_pwr.v)  the same ports; the same logic instances with the same
                                 masters and the same pin-to-net connections; the only
                                 added instances are tap and fill cells, which have no
                                 signal pin
  power_pins(final_pwr.v)        every instance connects VPWR and VPB to the power net and
                                 VGND and VNB to the ground net (global_connect skips
                                 dont_touch instances: a missed one shows here)
  def_count(def, final_pwr.v)    the DEF holds exactly the instances of the netlist

Run: python3 -m ondivra.block.netcheck INPUT.v FINAL_PWR.v FINAL.def
"""
import sys

from ondivra import common
from ondivra.block import gds as block_gds, netlist as block_netlist

POWER_NET, GROUND_NET = "VPWR", "VGND"
POWER_PINS = {"VPWR": POWER_NET, "VPB": POWER_NET, "VGND": GROUND_NET, "VNB": GROUND_NET}


def physical_masters():
    return {common.TAP_CELL, *common.FILL_CELLS}


def compare(input_v, final_v):
    """Raise on any difference; return the counts."""
    a = block_netlist.read_verilog(input_v)
    b = block_netlist.read_verilog(final_v)
    if a["module"] != b["module"]:
        common.fail(f"module {b['module']} in {final_v}, {a['module']} in {input_v}")
    sig_ports_b = {p: d for p, d in b["ports"].items() if p not in (POWER_NET, GROUND_NET)}
    if a["ports"] != sig_ports_b:
        common.fail(f"ports differ: input {sorted(a['ports'].items())}, "
                    f"final {sorted(sig_ports_b.items())}")
    if b["assigns"]:
        common.fail(f"{final_v}: assign statements {b['assigns'][:3]} (a net was rewired)")
    phys = physical_masters()
    logic_b = {i: v for i, v in b["insts"].items() if v[0] not in phys}
    extra = sorted(set(logic_b) - set(a["insts"]))
    missing = sorted(set(a["insts"]) - set(logic_b))
    if extra or missing:
        common.fail(f"instances differ: added {extra[:5]}, removed {missing[:5]} "
                    f"({final_v} vs {input_v})")
    for inst, (master, pins) in a["insts"].items():
        mb, pb = logic_b[inst]
        if mb != master:
            common.fail(f"{inst}: master {mb} in {final_v}, {master} in {input_v}")
        sig_b = {p: n for p, n in pb.items() if p not in POWER_PINS}
        if sig_b != pins:
            common.fail(f"{inst}: connections {sorted(sig_b.items())} in {final_v}, "
                        f"{sorted(pins.items())} in {input_v}")
    for inst, (master, pins) in b["insts"].items():
        if master in phys:
            sig = {p: n for p, n in pins.items() if p not in POWER_PINS}
            if sig:
                common.fail(f"{inst} ({master}) has signal connections {sig}")
    counts = {}
    for _, (master, _) in b["insts"].items():
        counts[master] = counts.get(master, 0) + 1
    return counts


def power_pins(final_v):
    """Every instance: VPWR/VPB on the power net, VGND/VNB on the ground net."""
    b = block_netlist.read_verilog(final_v)
    bad = []
    for inst, (master, pins) in b["insts"].items():
        for pin, net in POWER_PINS.items():
            if pins.get(pin) != net:
                bad.append(f"{inst}/{pin} -> {pins.get(pin)}")
    if bad:
        common.fail(f"{len(bad)} power pins not on their net in {final_v}: {', '.join(bad[:6])}")
    return len(b["insts"]) * len(POWER_PINS)


def def_count(def_path, final_v):
    comps = block_gds.def_components(def_path)
    b = block_netlist.read_verilog(final_v)
    counts = {}
    for _, (master, _) in b["insts"].items():
        counts[master] = counts.get(master, 0) + 1
    if comps != counts:
        common.fail(f"instances per master: DEF {comps} ({def_path}), netlist {counts} ({final_v})")
    return comps


def check(input_v, final_v, def_path):
    counts = compare(input_v, final_v)
    n_pins = power_pins(final_v)
    def_count(def_path, final_v)
    return {"instances": counts, "power_pins_checked": n_pins}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m ondivra.block.netcheck INPUT.v FINAL_PWR.v FINAL.def")
    r = check(*argv)
    print(f"ok: final netlist equals the input; {r}")


if __name__ == "__main__":
    common.cli(main)
