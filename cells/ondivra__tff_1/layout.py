"""Layout source of ondivra__tff_1: the E-TSPC flip-flop of ondivra/etspc.py with its D taken
from its own S3 (a toggle) and the output inverter Q = !S3, on nine sites (4.32 x 3.33 um).
Pins: CLK on li1 between the flip-flop's islands (track x 2.16; met1 track y 0.555 free above
it), joined to the CLK met1 line by an mcon; Q on its strap (track x 4.08).  Run: python layout.py OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ondivra import etspc  # noqa: E402
from ondivra.layout import Cell, main  # noqa: E402

SITES = 9
CLK_X = 2160                    # CLK pin: li1 on track x 2.16, joined to the CLK met1 line
Q_TRACK = 4080                  # Q pin covers track x 4.08


def build():
    c = Cell("ondivra__tff_1", sites=SITES)
    c.logic_frame()
    ff = etspc.draw_ff(c, 0, {"S1": "S1", "S2": "S2", "S3": "S3"}, out="Q", s3_on_d=True)
    x0, y0, x1, y1 = ff["q_strap"]
    c.pin("li1", "Q", min(x0, Q_TRACK - 85), y0, max(x1, Q_TRACK + 85), y1)
    etspc.clk_line(c, ff["pad"]["g1"] - 145, ff["pad"]["g4"] + 145)
    etspc.d_line(c, *ff["d_span"])
    etspc.mcon(c, CLK_X, etspc.Y_CLK_PIN)
    c.pin("li1", "CLK", CLK_X - 85, 470, CLK_X + 85, etspc.Y_CLK_PIN + 85)
    return c


if __name__ == "__main__":
    main(build)
