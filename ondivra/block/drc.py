"""DRC of the routed block's merged GDS.

The flow writes pins on datatype 16 only: a copy gets them on 20 too (ondivra.drc.
copy_pins_to_drawing) before the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid
on; ondivra.drc.klayout_drc fails when fewer rules ran than the deck defines) and Magic
drc(full) (ondivra.drc.magic_drc, on a flat copy).  Before that, block_gds.check_layers
makes sure every layer is the kit's and the routing is on the kit's drawn layers: a GDS on
made-up layers leaves the decks nothing to find.

Run: python3 -m ondivra.block.drc MERGED.gds TOP [RUNDIR]
"""
import os
import sys
import time

from ondivra import common, drc
from ondivra.block import gds as block_gds, paths as block_paths


def check(gds, top, rundir, library_cells=()):
    os.makedirs(rundir, exist_ok=True)
    t0 = time.time()
    layers = block_gds.check_layers(gds, top, library_cells)
    pins20 = drc.copy_pins_to_drawing(gds, top, os.path.join(rundir, f"{top}.pins20.gds"))
    t1 = time.time()
    mr = drc.klayout_drc(pins20, top, rundir, threads=block_paths.num_cores())
    t2 = time.time()
    mg = drc.magic_drc(pins20, top, rundir)
    t3 = time.time()
    r = {"gds": gds, "checked_gds": pins20, "routing_shapes": layers,
         "klayout_mr": {k: mr[k] for k in ("violations", "rules_run", "rules_defined", "per_rule",
                                           "report")},
         "magic_full": {k: mg[k] for k in ("count", "checked_area_um2", "checked_box_um",
                                           "errors", "log")},
         "seconds": {"layers_and_pins": round(t1 - t0, 2), "klayout_mr": round(t2 - t1, 2),
                     "magic_full": round(t3 - t2, 2)}}
    r["errors"] = mr["violations"] + mg["count"]
    r["ok"] = r["errors"] == 0
    return r


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m ondivra.block.drc MERGED.gds TOP [RUNDIR]")
    rundir = argv[2] if len(argv) == 3 else os.path.join(block_paths.block_dir(), "drc")
    r = check(argv[0], argv[1], rundir, common.CELLS)
    print(f"KLayout sky130A_mr.drc {r['klayout_mr']['violations']} "
          f"({r['klayout_mr']['rules_run']}/{r['klayout_mr']['rules_defined']} rules), "
          f"Magic drc(full) {r['magic_full']['count']} on {r['magic_full']['checked_area_um2']} um2")
    if not r["ok"]:
        common.fail(f"DRC errors on {argv[0]}: {r['errors']}")


if __name__ == "__main__":
    common.cli(main)
