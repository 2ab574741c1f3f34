"""Check the machine before a build: the kit, the flow and every tool, with clear errors.

Run: python -m ondivra.env   (make check-env)
"""
from ondivra import common

TOOLS = ["magic", "netgen", "klayout", "xschem", "ngspice", "openroad", "sta", "yosys", "iverilog"]


def check(kit_only=False):
    root, name = common.pdk()
    for part in (("libs.tech", "combined", "sky130.lib.spice"),
                 ("libs.tech", "magic", "sky130A.magicrc"),
                 ("libs.tech", "netgen", "sky130A_setup.tcl"),
                 ("libs.tech", "xschem", "xschemrc"),
                 ("libs.tech", "klayout", "drc", "sky130A_mr.drc")):
        common.pdk_path(*part)
    for t in TOOLS:
        common.tool(t)
    common.flow_home()
    if not kit_only:
        common.spec()
    return root, name


def main(argv):
    root, name = check(kit_only="--kit-only" in argv)
    print(f"ok: kit {name} in {root}, tools {' '.join(TOOLS)}")


if __name__ == "__main__":
    common.cli(main)
