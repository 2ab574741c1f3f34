"""Place and route the test block with OpenROAD-flow-scripts on the run-time platform.

Writes <block dir>/config.mk from flow/config.mk.in and runs the flow once, to the end
(the default `make` target: with SYNTH_NETLIST_FILES every `make <stage>` would re-run
the stages before it).  Results: <block dir>/orfs/{results,logs,reports}/ondivra/<design>/base/
(block dir: block_paths.block_dir, build/block/ for the spine).

Run: python3 -m ondivra.block.flow PLATFORM_DIR NETLIST.v [BLOCK]
"""
import os
import re
import shutil
import sys
import time

from ondivra import common
from ondivra.block import paths as block_paths

# results the rest of the sign-off reads
RESULTS = ["6_final.odb", "6_final.def", "6_final.v", "6_final_pwr.v", "6_final.gds",
           "6_final.sdc", "1_synth.sdc"]


def config_text(platform, netlist, facts, num_cores, sdc=None):
    with open(common.need_file(block_paths.CONFIG_TEMPLATE, "flow config template")) as f:
        text = f.read()
    values = {
        "PLATFORM_DIR": platform,
        "DESIGN_NAME": facts["design"],
        "NETLIST": os.path.abspath(netlist),
        "SDC": sdc or block_paths.SDC,
        "DIE_AREA": " ".join(f"{v:g}" for v in facts["die_area"]),
        "CORE_AREA": " ".join(f"{v:g}" for v in facts["core_area"]),
        "PLACE_DENSITY": f"{facts['place_density']:g}",
        "FLOW_DIR": block_paths.FLOW_DIR,
        "NUM_CORES": str(num_cores),
    }
    for k, v in values.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        common.fail(f"{block_paths.CONFIG_TEMPLATE}: unfilled fields {left}")
    return common.header("python3 -m ondivra.block.flow") + text


def run(platform, netlist, name="spine"):
    facts = block_paths.facts(name)
    fh = common.flow_home()
    common.tool("openroad")
    common.tool("yosys")
    common.tool("klayout")
    bdir = block_paths.block_dir(name)
    work = block_paths.orfs_dir(name)
    if os.path.isdir(work):          # a fresh run every time: no stale stage is reused
        shutil.rmtree(work)
    os.makedirs(work)
    cfg = os.path.join(bdir, "config.mk")
    with open(cfg, "w") as f:
        f.write(config_text(platform, netlist, facts, block_paths.num_cores(),
                            block_paths.sdc(name)))
    log = os.path.join(bdir, "flow.log")
    t0 = time.time()
    common.run(["make", "-C", fh, f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}"],
               log=log, env={"TMPDIR": "/tmp", "MAKEFLAGS": "", "MFLAGS": "", "MAKELEVEL": ""})
    # the flow's Makefile is run serially: an outer `make -j` must not hand it its jobserver
    dt = time.time() - t0
    res = block_paths.results_dir(facts["design"], name)
    for r in RESULTS:
        common.need_file(os.path.join(res, r), f"flow result {r} (log {log})")
    return res, dt


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m ondivra.block.flow PLATFORM_DIR NETLIST.v [BLOCK]")
    res, dt = run(*argv)
    print(f"flow done in {dt:.0f} s: {res}")


if __name__ == "__main__":
    common.cli(main)
