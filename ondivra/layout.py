"""Shared geometry for Ondivra cell layouts (KLayout Python, klayout.db).

Every number here is fixed by docs/conventions.md; a cell's own layout source
(cells/<cell>/layout.py) draws its devices and calls these helpers for the
rails, wells, implants, boundary and pins.  Units are nanometres (dbu 1 nm).
"""
import os
import sys

import klayout.db as db

# sky130 GDS layer/datatype pairs (the kit's names)
L = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "prBoundary": (235, 4),
}

# conventions (nm) -- see docs/conventions.md
SITE_W = 480
ROW_H = 3330
RAIL_M1_HALF = 240          # met1 rails: y in [-240, 240] and [3090, 3570]
RAIL_LI_HALF = 85           # li1 rails: y in [-85, 85] and [3245, 3415]
NWELL_Y0 = 1660             # nwell from y=1660 to NWELL_Y1, as every sky130_fd_sc_hs cell
NWELL_Y1 = 3520             # 0.19 um over the top edge (the unshared VPWR rail of a last row)
NWELL_OVERHANG = 190       # nwell runs 0.19 um past the left and right edges
IMPLANT_Y = 1660            # nsdm below / psdm above in logic cells (hs's edge)
IMPLANT_OVERHANG = 190      # implants run 0.19 um past the bottom and top edges
TAP_IMPLANT_TOP = 1230      # tap cell: psdm y in [190, 1230], nsdm y in [2100, 3140]
NPC_BAND = (1230, 1840)     # full-width npc band in cells with a poly contact
WELL_PIN_H = 245            # well pins: VNB 122/16 over y 0..0.245, VPB 64/16 over 3.085..3.33
TRACK_X0, TRACK_PX = 240, 480     # li1 / met2 vertical tracks: x = 240 + 480k
TRACK_Y0, TRACK_PY = 185, 370     # met1 horizontal tracks: y = 185 + 370k
EDGE_KEEP = 85              # non-rail li1 stays this far inside the outline (other layers: boundary.KEEP)
CONTACT = 170


def read_gds(path, top=None):
    """Read a GDS (clear error naming it if missing or unreadable); with `top`, also check
    that the cell is there and return (layout, cell), else the layout."""
    from ondivra import common
    common.need_file(path, "GDS")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        common.fail(f"cannot read GDS {path}: {e}")
    if top is None:
        return ly
    if not ly.has_cell(top):
        names = sorted(c.name for c in ly.top_cells())
        common.fail(f"top cell '{top}' not found in {path} (top cells: {', '.join(names) or 'none'})")
    return ly, ly.cell(top)


def box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


class Cell:
    """A cell under construction: shapes by layer name, labels, pins."""

    def __init__(self, name, sites):
        self.name = name
        self.width = sites * SITE_W
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {k: self.layout.layer(*v) for k, v in L.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(int(x), int(y))))

    def pin(self, layer, name, x0, y0, x1, y1):
        """A pin: drawn shape, pin-purpose shape of the same extent, and a label."""
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer + ".pin", x0, y0, x1, y1)
        self.label(layer + ".label", name, (x0 + x1) // 2, (y0 + y1) // 2)

    # ---- pieces every cell shares -------------------------------------
    def boundary(self):
        self.rect("prBoundary", 0, 0, self.width, ROW_H)

    def rails(self):
        w = self.width
        self.pin("met1", "VGND", 0, -RAIL_M1_HALF, w, RAIL_M1_HALF)
        self.pin("met1", "VPWR", 0, ROW_H - RAIL_M1_HALF, w, ROW_H + RAIL_M1_HALF)
        self.rect("li1", 0, -RAIL_LI_HALF, w, RAIL_LI_HALF)
        self.rect("li1", 0, ROW_H - RAIL_LI_HALF, w, ROW_H + RAIL_LI_HALF)
        for k in range(self.width // SITE_W):
            xc = TRACK_X0 + k * SITE_W
            for yc in (0, ROW_H):
                self.contact("mcon", xc, yc)

    def nwell(self):
        self.rect("nwell", -NWELL_OVERHANG, NWELL_Y0, self.width + NWELL_OVERHANG, NWELL_Y1)

    def well_pins(self, vpb=None, vnb=None):
        """The body pins as the kit's cells draw them: VPB on the nwell pin purpose (64/16)
        under the VPWR rail, VNB on the pwell pin purpose (122/16) under the VGND rail, each
        0..W wide, WELL_PIN_H high, with its label (64/5, 64/59) at the centre.  A tap cell
        gives its own boxes (vpb, vnb): its well pins sit on its ties."""
        w, h = self.width, WELL_PIN_H
        for layer, name, b in (("nwell", "VPB", vpb or (0, ROW_H - h, w, ROW_H)),
                               ("pwell", "VNB", vnb or (0, 0, w, h))):
            self.rect(layer + ".pin", *b)
            # the centre, half a nanometre rounded up as the kit's cells do (3.208, 0.123)
            self.label(layer + ".label", name, (b[0] + b[2] + 1) // 2, (b[1] + b[3] + 1) // 2)

    def logic_frame(self):
        """What every logic or sequential cell (a cell with a poly contact) starts with:
        outline, rails, nwell, implants, well pins and the full-width npc band."""
        self.boundary()
        self.rails()
        self.nwell()
        self.implants()
        self.well_pins()
        self.rect("npc", 0, NPC_BAND[0], self.width, NPC_BAND[1])

    def implants(self):
        """Logic cells: nsdm below IMPLANT_Y, psdm above, each 0.19 um past the rail edge."""
        self.rect("nsdm", 0, -IMPLANT_OVERHANG, self.width, IMPLANT_Y)
        self.rect("psdm", 0, IMPLANT_Y, self.width, ROW_H + IMPLANT_OVERHANG)

    def tap_implants(self):
        """Tap cells: the rail bands keep the logic cells' implant (nsdm at VGND, psdm at
        VPWR) so no two implant corners meet; psdm around the p+ tap, nsdm around the n+ tap."""
        w, o = self.width, IMPLANT_OVERHANG
        self.rect("nsdm", 0, -o, w, o)
        self.rect("psdm", 0, o, w, TAP_IMPLANT_TOP)
        self.rect("nsdm", 0, ROW_H - TAP_IMPLANT_TOP, w, ROW_H - o)
        self.rect("psdm", 0, ROW_H - o, w, ROW_H + o)

    def contact(self, layer, xc, yc):
        h = CONTACT // 2
        self.rect(layer, xc - h, yc - h, xc + h, yc + h)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        self.layout.write(path, opt)


def main(build):
    """Entry point for a cell's layout.py: `python layout.py OUT.gds`."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    cell = build()
    cell.write(sys.argv[1])
