"""Layout source of ondivra__inv_1: one nfet_01v8 (W 0.74) and one pfet_01v8 (W 1.12),
L 0.15, on two sites (0.96 x 3.33 um).  Run: python layout.py OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ondivra.layout import Cell, main  # noqa: E402

# device geometry (nm); checked against the schematic by LVS (W, L properties)
DIFF_X = (140, 820)
NDIFF_Y = (290, 1030)          # nfet W = 0.74
PDIFF_Y = (1975, 3095)         # pfet W = 1.12
GATE_X = (405, 555)            # L = 0.15
SRC_X, DRN_X = (180, 350), (610, 780)
N_CONTACTS_Y = (350, 690)
P_CONTACTS_Y = (2035, 2375, 2715)


def build():
    c = Cell("ondivra__inv_1", sites=2)
    c.logic_frame()
    # diffusion
    c.rect("diff", DIFF_X[0], NDIFF_Y[0], DIFF_X[1], NDIFF_Y[1])
    c.rect("diff", DIFF_X[0], PDIFF_Y[0], DIFF_X[1], PDIFF_Y[1])
    # gate and its contact pad (licon on poly centred near track x=0.24, y=1.665)
    c.rect("poly", GATE_X[0], NDIFF_Y[0] - 130, GATE_X[1], PDIFF_Y[1] + 130)
    c.rect("poly", 115, 1490, GATE_X[1], 1820)
    c.rect("licon1", 165, 1570, 335, 1740)
    c.pin("li1", "A", 85, 1560, 415, 1760)
    # source/drain contacts
    for y in N_CONTACTS_Y + P_CONTACTS_Y:
        for x0, _ in (SRC_X, DRN_X):
            c.rect("licon1", x0, y, x0 + 170, y + 170)
    # sources to the rails on li1
    c.rect("li1", SRC_X[0], 0, SRC_X[1], N_CONTACTS_Y[-1] + 170 + 80)
    c.rect("li1", SRC_X[0], P_CONTACTS_Y[0] - 80, SRC_X[1], 3330)
    # output: both drains on one li1 strip (covers track x=0.72)
    c.pin("li1", "Y", DRN_X[0], N_CONTACTS_Y[0] - 80, 805, P_CONTACTS_Y[-1] + 170 + 80)
    return c


if __name__ == "__main__":
    main(build)
