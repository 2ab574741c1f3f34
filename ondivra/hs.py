"""The kit's sky130_fd_sc_hs cells as neighbours of ours, read at run time from
OpenROAD-flow-scripts' platforms/sky130hs (GDS, LEF, Liberty; nothing of them is committed).

  gds(cells, out)   a GDS holding just these hs cells, each as the kit drew it plus a
                    prBoundary (235/4) of its LEF SIZE: the kit's hs cells carry none, and
                    our tools place cells by that outline
  lef(cells, out)   their MACROs from the platform's merged LEF, re-sited from the kit's SITE
                    `unit` to our ondivra_site (the same 0.48 x 3.33), so that one row site
                    takes both libraries
  liberty(corner)   the platform's Liberty of a corner (hs has tt_025C_1v80 and tt_100C_1v80)

Run: python3 -m ondivra.hs gds|lef OUT CELL...
"""
import os
import re
import sys

import klayout.db as db

from ondivra import common, layout

PREFIX = "sky130_fd_sc_hs__"
PLATFORM = ("platforms", "sky130hs")
GDS = PLATFORM + ("gds", "sky130_fd_sc_hs.gds")
LEF = PLATFORM + ("lef", "sky130_fd_sc_hs_merged.lef")
KIT_SITE = "unit"
# the hs cells of the mixed abutment array: logic of several npc shapes, a flip-flop, the
# tie cell, the kit's tap and its fills
ARRAY_CELLS = [PREFIX + c for c in ("inv_1", "clkbuf_4", "dfxtp_1", "conb_1", "tapvpwrvgnd_1",
                                    "fill_1", "fill_2", "fill_4", "fill_8")]
TAP = PREFIX + "tapvpwrvgnd_1"


def platform_file(parts, what):
    return common.need_file(os.path.join(common.flow_home(), *parts), what)


def liberty(corner):
    return platform_file(PLATFORM + ("lib", f"sky130_fd_sc_hs__{corner}.lib"),
                         f"sky130hs Liberty of {corner}")


def _macros(text, path):
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1[ \t]*\n", text, re.M | re.S):
        out[m.group(1)] = m.group(0)
    if not out:
        common.fail(f"{path}: no MACRO found (is this the sky130hs cell LEF?)")
    return out


def sizes(cells):
    """{cell: (width, height)} in nm from the platform's LEF SIZE."""
    from ondivra.block.gds import lef_sizes
    path = platform_file(LEF, "sky130hs cell LEF")
    um = lef_sizes(path)
    for c in cells:
        if c not in um:
            common.fail(f"{path}: no MACRO {c}")
    return {c: (int(round(um[c][0] * 1000)), int(round(um[c][1] * 1000))) for c in cells}


def gds(cells, out):
    """Write the hs cells with a prBoundary of their LEF SIZE into `out`; return
    {cell: out}.  A cell whose nwell does not run 0.19 past both sides of that outline is
    refused (the LEF and the GDS would disagree)."""
    src = platform_file(GDS, "sky130hs GDS")
    size = sizes(cells)
    kit = layout.read_gds(src)
    ly = db.Layout()
    ly.dbu = 0.001
    pb = ly.layer(*layout.L["prBoundary"])
    nwell = kit.find_layer(*layout.L["nwell"])
    for c in cells:
        if not kit.has_cell(c):
            common.fail(f"{src}: no cell {c}")
        w, h = size[c]
        nb = kit.cell(c).bbox_per_layer(nwell) if nwell is not None else db.Box()
        if nb.empty() or (nb.left, nb.right) != (-layout.NWELL_OVERHANG, w + layout.NWELL_OVERHANG):
            common.fail(f"{src}: {c} nwell {nb} does not overhang its LEF SIZE width {w} nm by "
                        f"{layout.NWELL_OVERHANG} nm")
        target = ly.create_cell(c)
        target.copy_tree(kit.cell(c))
        target.shapes(pb).insert(db.Box(0, 0, w, h))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out, opt)
    return {c: out for c in cells}


def lef(cells, out, site):
    """The hs MACROs of `cells`, re-sited to `site`, into `out` (a run-time copy)."""
    path = platform_file(LEF, "sky130hs cell LEF")
    text = open(path).read()
    macros = _macros(text, path)
    body = []
    for c in cells:
        if c not in macros:
            common.fail(f"{path}: no MACRO {c}")
        m, n = re.subn(rf"^(\s*SITE\s+){KIT_SITE}(\s*;)", rf"\g<1>{site}\g<2>", macros[c],
                       flags=re.M)
        if n != 1:
            common.fail(f"{path}: MACRO {c} has {n} 'SITE {KIT_SITE}' lines, expected one")
        body.append(m)
    head = text[:text.index("MACRO ")]
    with open(out, "w") as f:
        f.write(common.header(f"python3 -m ondivra.hs lef {out} {' '.join(cells)}"))
        f.write(f"# MACROs of {path}, SITE {KIT_SITE} replaced by {site}.\n")
        f.write(head + "\n".join(body) + "\nEND LIBRARY\n")
    return out


def main(argv):
    if len(argv) < 3 or argv[0] not in ("gds", "lef"):
        common.fail("usage: python3 -m ondivra.hs gds|lef OUT CELL...")
    if argv[0] == "gds":
        gds(argv[2:], argv[1])
    else:
        from ondivra.lef import SITE_NAME
        lef(argv[2:], argv[1], SITE_NAME)
    print(argv[1])


if __name__ == "__main__":
    common.cli(main)
