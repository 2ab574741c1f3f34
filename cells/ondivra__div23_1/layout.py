"""Layout source of ondivra__div23_1: two E-TSPC flip-flops of ondivra/etspc.py (FF1 at x 0,
FF2 at x 4.80, both with D = Q2B on one met1 line), the pMOS switch between them (Q1B to B1,
gate MC, W 0.42 L 0.30, an island of its own so that its drain contact is its own) and FF2's
output inverter Q = !Q2B, on 19 sites (9.12 x 3.33 um).
Pins: CLK on li1 at track x 2.16 (as tff_1), MC on li1 at the switch's gate contact (track x
4.08, y 0.555), Q on FF2's output strap (track x 8.88).

Run: python layout.py OUT.gds
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ondivra import etspc  # noqa: E402
from ondivra.etspc import H  # noqa: E402
from ondivra.layout import Cell  # noqa: E402

SITES = 19
FF2_X0 = 4800                   # puts FF2's output strap on track x 8.88
CLK_X = 2160                    # CLK pin (track), as tff_1
Q_TRACK = 8880
# the switch island (p row, top-aligned): source contact on Q1B, gate MC, drain contact on B1
SW_W, SW_L = 420, 300
SW_CS = etspc.RIGHT_B + 270 + 125           # 0.27 from FF1's island B
SW_G = SW_CS + 85 + 55 + SW_L // 2
SW_CD = SW_G + SW_L // 2 + 55 + 85
MC_X, MC_Y = 4080, 555          # MC's gate contact and pin (track crossing x 4.08, y 0.555)
Y_Q1B = 1700                    # Q1B's met1, between the CLK and D lines


def build():
    c = Cell("ondivra__div23_1", sites=SITES)
    c.logic_frame()
    ff1 = etspc.draw_ff(c, 0, {"S1": "A1", "S2": "A2", "S3": "Q1B"}, out=None, s3_on_d=False)
    ff2 = etspc.draw_ff(c, FF2_X0, {"S1": "B1", "S2": "B2", "S3": "Q2B"}, out="Q", s3_on_d=True)
    # one CLK line and one D (= Q2B) line through both flip-flops
    etspc.clk_line(c, ff1["pad"]["g1"] - 145, ff2["pad"]["g4"] + 145)
    etspc.d_line(c, ff1["d_span"][0], ff2["d_span"][1])
    etspc.mcon(c, CLK_X, etspc.Y_CLK_PIN)
    c.pin("li1", "CLK", CLK_X - 85, 470, CLK_X + 85, etspc.Y_CLK_PIN + 85)
    x0, y0, x1, y1 = ff2["q_strap"]
    c.pin("li1", "Q", min(x0, Q_TRACK - 85), y0, max(x1, Q_TRACK + 85), y1)

    # ---- the switch
    top = etspc.P_TOP
    c.rect("diff", SW_CS - 125, top - SW_W, SW_CD + 125, top)
    etspc.gate(c, SW_G, SW_L, MC_Y - 165, etspc.GATE_TOP)
    etspc.gate_contact(c, MC_X, MC_Y)
    c.rect("npc", MC_X - 185, MC_Y - 185, MC_X + 185, MC_Y + 185)
    yc = top - SW_W + 60
    c.rect("licon1", SW_CS - H, yc, SW_CS + H, yc + 170)                 # source: Q1B
    c.rect("licon1", SW_CD - H, yc, SW_CD + H, yc + 170)                 # drain: B1
    c.pin("li1", "MC", MC_X - 85, MC_Y - 165, MC_X + 85, MC_Y + 165)
    # Q1B: FF1's S3 strap -> met1 -> li1 down from the switch's source contact
    c.rect("li1", SW_CS - H, Y_Q1B - H, SW_CS + H, yc + 170 + 80)
    etspc.mcon(c, ff1["x"]["c4"], Y_Q1B)
    etspc.mcon(c, SW_CS, Y_Q1B)
    c.rect("met1", ff1["x"]["c4"] - H - 60, Y_Q1B - H - 30, SW_CS + H + 60, Y_Q1B + H + 30)
    # B1: the switch's drain contact -> li1 -> FF2's S1 strap
    c.rect("li1", SW_CD - H, yc - 80, ff2["x"]["c0"] + H, yc + 170 + 80)
    return c


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    a = ap.parse_args(argv)
    build().write(a.out)


if __name__ == "__main__":
    main()
