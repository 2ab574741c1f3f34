"""Build the OpenROAD-flow-scripts platform `ondivra` at run time, outside the repository.

Start from $FLOW_HOME/platforms/sky130hs (track, global-route and layer-RC scripts,
which match our pitches) and put in our own pieces: our technology LEF (SITE
ondivra_site), our cell LEF, our Liberty files (tt for the flow, ss/ff kept for
sign-off), our GDS only (no kit GDS), tap cell ondivra__tap_1, fill cell ondivra__fill_1,
our pdn.tcl and tapcell.tcl (flow/).  The KLayout technology (.lyt/.lyp) is based on
sky130hd's: the sky130hs .lyt uses element names that KLayout 0.30 ignores, so routing
would land on made-up layers.

Run: python -m ondivra.block_platform [--views DIR] [--out DIR]
"""
import argparse
import os
import re
import shutil

from ondivra import block_paths, common

FROM_HS = ["make_tracks.tcl", "fastroute.tcl", "setRC.tcl", "rcx_patterns.rules"]
FROM_FLOW = {"pdn.tcl": "pdn.tcl", "tapcell.tcl": "tapcell.tcl"}
TT = "tt_025C_1v80"

CONFIG = """\
# Platform `ondivra`, built at run time from sky130hs with the ondivra library.
export PROCESS = 130

export TECH_LEF  = $(PLATFORM_DIR)/lef/ondivra_tech.tlef
export SC_LEF    = $(PLATFORM_DIR)/lef/ondivra.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/ondivra__{tt}.lib $(ADDITIONAL_LIBS)
export GDS_FILES = {gds} $(ADDITIONAL_GDS)
# the sign-off corners (ondivra/block_sta.py reads these; the flow itself times at tt)
export ONDIVRA_SIGNOFF_LIBS = {signoff_libs}

export DONT_USE_CELLS +=
export FILL_CELLS ?= {fill}

export PLACE_SITE = ondivra_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = {tap}
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/ondivra.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
"""


def lyt_from_hd(text):
    """The sky130hd .lyt with the platform's own name, base path and layer properties."""
    text, n1 = re.subn(r"<base-path>[^<]*</base-path>", "<base-path>.</base-path>", text)
    text, n2 = re.subn(r"<layer-properties_file>[^<]*</layer-properties_file>",
                       "<layer-properties_file>ondivra.lyp</layer-properties_file>", text)
    if n1 != 1 or n2 != 1:
        common.fail("sky130hd .lyt has no single <base-path> / <layer-properties_file>")
    # the element names KLayout 0.30 reads for routing, vias and pins
    for tag in ("special-routing-datatype-string", "routing-datatype-string",
                "special-via_geometry-datatype-string", "special-pins-datatype-string"):
        if f"<{tag}>" not in text:
            common.fail(f"sky130hd .lyt lacks <{tag}>: routing would land on made-up layers")
    return text


def build(out=None, views_folder=None):
    fh = common.flow_home()
    hs = os.path.join(fh, "platforms", "sky130hs")
    hd = os.path.join(fh, "platforms", "sky130hd")
    for d in (hs, hd):
        if not os.path.isdir(d):
            common.fail(f"OpenROAD-flow-scripts platform missing: {d}")
    out = out or block_paths.platform_dir()
    if os.path.abspath(out).startswith(common.REPO + os.sep):
        common.fail(f"the platform must be built outside the repository, not in {out}")
    views = block_paths.views(views_folder)
    if os.path.isdir(out):
        shutil.rmtree(out)
    for sub in ("lef", "lib", "gds"):
        os.makedirs(os.path.join(out, sub))

    for f in FROM_HS:
        shutil.copy(common.need_file(os.path.join(hs, f), "sky130hs platform file"), out)
    for src, dst in FROM_FLOW.items():
        shutil.copy(common.need_file(os.path.join(block_paths.FLOW_DIR, src), "flow file"),
                    os.path.join(out, dst))
    with open(common.need_file(os.path.join(hd, "sky130hd.lyt"), "sky130hd KLayout tech")) as f:
        lyt = lyt_from_hd(f.read())
    with open(os.path.join(out, "ondivra.lyt"), "w") as f:
        f.write(lyt)
    shutil.copy(common.need_file(os.path.join(hd, "sky130hd.lyp"), "sky130hd layer properties"),
                os.path.join(out, "ondivra.lyp"))

    # OpenROAD names a LEF library after its file's base name: ondivra.tlef and
    # ondivra.lef would both be "ondivra" and the second would be dropped
    shutil.copy(views["ondivra.tlef"], os.path.join(out, "lef", "ondivra_tech.tlef"))
    shutil.copy(views["ondivra.lef"], os.path.join(out, "lef", "ondivra.lef"))
    libs = []
    for c in common.corners():
        name = f"ondivra__{c['name']}.lib"
        shutil.copy(views[name], os.path.join(out, "lib", name))
        libs.append(os.path.join(out, "lib", name))
    gds = []
    for cell in common.CELLS:
        src = common.need_file(common.gds_path(cell), f"GDS of {cell}")
        dst = os.path.join(out, "gds", f"{cell}.gds")
        shutil.copy(src, dst)
        gds.append(dst)

    with open(os.path.join(out, "config.mk"), "w") as f:
        f.write(common.header("python -m ondivra.block_platform"))
        f.write(CONFIG.format(tt=TT, gds=" ".join(gds), signoff_libs=" ".join(libs),
                              fill=" ".join(common.FILL_CELLS), tap=common.TAP_CELL))
    return out, views


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m ondivra.block_platform")
    ap.add_argument("--views", help="folder of the library views (default: lib/ or build/lib/)")
    ap.add_argument("--out", help="platform folder (default: outside the repository)")
    a = ap.parse_args(argv)
    out, _ = build(a.out, a.views)
    print(f"platform ondivra: {out}")


if __name__ == "__main__":
    common.cli(main)
