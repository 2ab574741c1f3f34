"""Layout source of ondivra__tap_1: a p+ tap to VGND and an n+ tap (nwell) to VPWR,
one site (0.48 x 3.33 um).  Run: python layout.py OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ondivra.layout import CONTACT, ROW_H, Cell, main  # noqa: E402

TAP_X = (155, 325)
PTAP_Y = (315, 1065)
CONTACTS_Y = (435, 775)


def build():
    c = Cell("ondivra__tap_1", sites=1)
    c.boundary()
    c.rails()
    c.nwell()
    c.tap_implants()
    # the well pins sit on the ties: a 0.17 x 0.17 box at the centre of the p+ tap (VNB)
    # and of the n+ tap (VPB), where the DC test measures each tie to its rail
    xc, yc, h = (TAP_X[0] + TAP_X[1]) // 2, (PTAP_Y[0] + PTAP_Y[1]) // 2, CONTACT // 2
    c.well_pins(vpb=(xc - h, ROW_H - yc - h, xc + h, ROW_H - yc + h),
                vnb=(xc - h, yc - h, xc + h, yc + h))
    for mirror in (False, True):
        def y(v):
            return ROW_H - v if mirror else v
        y0, y1 = sorted((y(PTAP_Y[0]), y(PTAP_Y[1])))
        c.rect("tap", TAP_X[0], y0, TAP_X[1], y1)
        for cy in CONTACTS_Y:
            a, b = sorted((y(cy), y(cy + 170)))
            c.rect("licon1", TAP_X[0], a, TAP_X[1], b)
        a, b = sorted((y(0), y(CONTACTS_Y[-1] + 170 + 80)))
        c.rect("li1", TAP_X[0], a, TAP_X[1], b)
    return c


if __name__ == "__main__":
    main(build)
