"""Layout of the E-TSPC flip-flop that ondivra__tff_1 and ondivra__div23_1 share (KLayout Python).

The flip-flop (its circuit in cells/ondivra__tff_1/ondivra__tff_1.sch) is drawn as two diffusion
islands in each row, gates vertical, drains joined n to p by full-height li1 straps:

  p row:  [S1 | P1 (D, L 0.25) | VPWR | P2 (CLK) | S2]  [VPWR | P3a (S2) | S3 | P3b (S2) | VPWR ( | PO (S3) | Q)]
  n row:  [S1 | N1 (CLK)       | VGND | N2 (S1)  | S2]                    [S3 | N3 (CLK) | VGND ( | NO (S3) | Q)]

(the output inverter PO/NO is drawn when `out` is given).  Gate contacts sit between the rows;
the nets that must cross the straps run on met1 at fixed heights, so the two cells route alike:
  S1   met1 at y 0.70 from its strap to N2's gate,
  CLK  met1 from y 1.00 to 1.29 (one line through every flip-flop of a cell; P2's gate joins it
       by a met1 riser),
  D    met1 from y 2.29 to 2.52 (P1's gate by an li1 stub; in tff_1 also S3's strap and, by a
       met1 riser, the output inverter's gate),
  S2   li1 at y 1.395..1.565 from its strap to P3a's gate; P3a and P3b share a poly bar.
Every coordinate is in nm relative to the flip-flop's x0; the numbers come from the kit's
rules (poly 0.15/0.21, licon 0.17 with diff enclosure 0.04/0.06 and poly 0.05/0.08, li1
0.17/0.17 with 0.08 on two adjacent edges, met1 0.14/0.14 with mcon enclosure 0.03/0.06,
licon on poly 0.19 from diff) and docs/conventions.md (rows, wells, npc band, tracks).
"""
from ondivra.layout import CONTACT, NPC_BAND, ROW_H

H = CONTACT // 2                 # 85: half a contact
N_BOT, P_TOP = 290, 3095         # n diffusions start at y 0.29, p diffusions end at 3.095
N_CONT_Y = 350                   # one contact row in the n devices (0.35 .. 0.52)
GATE_BOT, GATE_TOP = N_BOT - 130, P_TOP + 130
MET1_CLK = (970, 1290)
Y_CLK_PIN = 1085                 # the CLK pin's mcon on that line
MET1_D = (2290, 2520)
Y_D = 2405                       # D line centre (mcons)
Y_S1 = 700                       # S1's met1 line (centre)
Y_PAD_N = 1115                   # gate contacts of N1 and N2 (centres)
Y_PAD_N4 = 1175                  # gate contact of N3
Y_PAD_P2 = 1655                  # gate contact of P2 (CLK)
Y_PAD_P1 = 1995                  # gate contact of P1 (D): 0.235 under P1's diffusion
Y_PAD_S2 = 1505                  # gate contact of P3a/P3b (S2)
Y_PAD_OUT = 1695                 # gate contact of the output inverter (S3)
BAR = (1615, 1765)               # poly bar joining P3a and P3b (0.075 under P3's diffusion)
NPC_LOW = (930, NPC_BAND[0])     # npc under the band for the n-side gate contacts

# x of contacts (c*) and gates (g*), relative to x0
X = dict(c0=265, g1=530, c1=890, g2=1360, c2=1575,
         c3=2095, g3=2310, c4=2525, g4=2740, c5=3100, g5=3845, c6=4060)
PAD_X = dict(g1=620, g2=1230, g3=2185, g4=2865, g5=3700)
STEP_P = STEP_N = 3300           # island B: P3b/N3 widths step down to PO/NO's (0.25 from each gate)
STEP_P1 = 970                    # island A: P1's width steps down to P2's (0.25 from each gate)
P3_CONT_Y = 1930                 # P3's contacts start 0.09 above the npc band (licon.4)
WIDTH = {"P1": 760, "N1": 550, "P2": 420, "N2": 550, "P3": 1255, "N3": 610, "PO": 1080, "NO": 560}
L_P1 = 250
RIGHT_B, RIGHT_B_OUT = X["c5"] + 125, X["c6"] + 125   # island B's right edge without / with PO|NO
SPAN = RIGHT_B_OUT                # width of a flip-flop with its output inverter


def contact_column(c, x, y0, y1, y_first=None):
    """licons centred on x, 0.17 apart, from y_first (else y0 + 60) while they fit under y1 - 60."""
    y = y0 + 60 if y_first is None else y_first
    ys = []
    while y + CONTACT <= y1 - 60:
        c.rect("licon1", x - H, y, x + H, y + CONTACT)
        ys.append(y)
        y += 2 * CONTACT
    return ys


def gate_contact(c, x, y, li_ext=(0, 80, 0, 80)):
    """A poly contact centred at (x, y): licon, poly pad (0.05 / 0.08 enclosure) and an li1
    pad extending li_ext (left, bottom, right, top) past the licon (0.08 on two adjacent
    edges at least).  The npc around it is the caller's."""
    c.rect("licon1", x - H, y - H, x + H, y + H)
    c.rect("poly", x - H - 50, y - H - 80, x + H + 50, y + H + 80)
    l, b, r, t = li_ext
    c.rect("li1", x - H - l, y - H - b, x + H + r, y + H + t)


def mcon(c, x, y):
    c.contact("mcon", x, y)


def gate(c, x, length, y0, y1):
    c.rect("poly", x - length // 2, y0, x + length // 2, y1)


def draw_ff(c, x0, nets, out=None, s3_on_d=True, omit=()):
    """Draw one flip-flop at x0.  nets: the names of its S1, S2 and S3 (li1 labels on the straps),
    `out`: draw the output inverter (S3 -> Q strap) and return its strap x; s3_on_d: join S3's
    strap to the D line (tff_1, and FF2 of div23_1).  `omit`: names of shapes to leave out (a
    damaged copy).  Returns the x of the points other parts connect to."""
    x = {k: x0 + v for k, v in X.items()}
    px = {k: x0 + v for k, v in PAD_X.items()}
    right_b = x0 + (RIGHT_B_OUT if out else RIGHT_B)

    # ---- diffusions
    n_top_a = N_BOT + WIDTH["N1"]
    c.rect("diff", x["c0"] - 125, N_BOT, x["c2"] + 125, n_top_a)
    c.rect("diff", x["c0"] - 125, P_TOP - WIDTH["P1"], x0 + STEP_P1, P_TOP)
    c.rect("diff", x0 + STEP_P1, P_TOP - WIDTH["P2"], x["c2"] + 125, P_TOP)
    c.rect("diff", x["c3"] - 125, P_TOP - WIDTH["P3"], (x0 + STEP_P) if out else right_b, P_TOP)
    c.rect("diff", x["c4"] - 125, N_BOT, (x0 + STEP_N) if out else right_b, N_BOT + WIDTH["N3"])
    if out:
        c.rect("diff", x0 + STEP_P, P_TOP - WIDTH["PO"], right_b, P_TOP)
        c.rect("diff", x0 + STEP_N, N_BOT, right_b, N_BOT + WIDTH["NO"])

    # ---- gates
    gate(c, x["g1"], 150, GATE_BOT, Y_PAD_N)                 # N1 (CLK)
    gate(c, x["g1"], L_P1, Y_PAD_P1, GATE_TOP)                # P1 (D), L 0.25
    gate(c, x["g2"], 150, GATE_BOT, Y_PAD_N)                 # N2 (S1)
    gate(c, x["g2"], 150, Y_PAD_P2, GATE_TOP)                # P2 (CLK)
    gate(c, x["g3"], 150, BAR[0], GATE_TOP)                  # P3a (S2)
    gate(c, x["g4"], 150, BAR[0], GATE_TOP)                  # P3b (S2)
    c.rect("poly", x["g3"] - 75, BAR[0], x["g4"] + 75, BAR[1])
    gate(c, x["g4"], 150, GATE_BOT, Y_PAD_N4)                # N3 (CLK)
    gate_contact(c, px["g1"], Y_PAD_N)
    gate_contact(c, px["g1"], Y_PAD_P1)
    gate_contact(c, px["g2"], Y_PAD_N)
    gate_contact(c, px["g2"], Y_PAD_P2)
    gate_contact(c, px["g3"], Y_PAD_S2, li_ext=(80, 80, 0, 80))
    c.rect("poly", px["g3"] - H - 50, Y_PAD_S2, px["g3"] + H + 50, BAR[1])
    gate_contact(c, px["g4"], Y_PAD_N4)
    if out:
        gate(c, x["g5"], 150, GATE_BOT, GATE_TOP)            # PO / NO (S3)
        gate_contact(c, px["g5"], Y_PAD_OUT)

    # ---- npc: under the band for the n-side gate contacts, above it for P1's and the output's
    c.rect("npc", px["g1"] - 185, NPC_LOW[0], px["g2"] + 185, NPC_LOW[1])
    c.rect("npc", px["g4"] - 185, NPC_LOW[0] + 60, px["g4"] + 185, NPC_LOW[1])
    c.rect("npc", px["g1"] - 185, NPC_BAND[1] - 40, px["g1"] + 185, Y_PAD_P1 + H + 100)
    if out:
        c.rect("npc", px["g5"] - 185, NPC_BAND[1] - 40, px["g5"] + 185, Y_PAD_OUT + H + 100)

    # ---- source/drain contacts and their li1
    def n_contact(k):
        contact_column(c, x[k], N_BOT, N_BOT + 300, y_first=N_CONT_Y)

    def p_contacts(k, bottom, first=None):
        return contact_column(c, x[k], bottom, P_TOP, y_first=first)

    for k in ("c0", "c1", "c2", "c4", "c5"):
        n_contact(k)
    p0 = p_contacts("c0", P_TOP - WIDTH["P1"])
    p1 = p_contacts("c1", P_TOP - WIDTH["P2"])
    p2 = p_contacts("c2", P_TOP - WIDTH["P2"])
    p3 = p_contacts("c3", P_TOP - WIDTH["P3"], first=P3_CONT_Y)
    p4 = p_contacts("c4", P_TOP - WIDTH["P3"], first=P3_CONT_Y)
    p5 = p_contacts("c5", P_TOP - WIDTH["P3"], first=2240)
    n_top = N_CONT_Y + CONTACT + 80
    # drains: full straps, n contact to top p contact
    for k, ps in (("c0", p0), ("c2", p2), ("c4", p4)):
        c.rect("li1", x[k] - H, N_CONT_Y - 80, x[k] + H, ps[-1] + CONTACT + 80)
    # sources: to the rails
    for k in ("c1", "c5"):
        c.rect("li1", x[k] - H, 0, x[k] + H, n_top)
    for k, ps in (("c1", p1), ("c3", p3), ("c5", p5)):
        c.rect("li1", x[k] - H, ps[0] - 80, x[k] + H, ROW_H)
    q_strap = None
    if out:
        n_contact("c6")
        p6 = p_contacts("c6", P_TOP - WIDTH["PO"])
        q_strap = (x["c6"] - H, N_CONT_Y - 80, x["c6"] + H, p6[-1] + CONTACT + 80)

    # inner nets are named by li1 labels (no pin shape: they stay inner nets in extraction)
    for k, net in (("c0", "S1"), ("c2", "S2"), ("c4", "S3")):
        c.label("li1.label", nets[net], x[k], Y_PAD_P2)
    # ---- S1: strap -> met1 -> N2's gate (li1 stub down from its pad)
    c.rect("li1", px["g2"] - H, Y_S1 - H, px["g2"] + H, Y_PAD_N)
    mcon(c, x["c0"], Y_S1)
    mcon(c, px["g2"], Y_S1)
    c.rect("met1", x["c0"] - H - 60, Y_S1 - H - 30, px["g2"] + H + 60, Y_S1 + H + 30)
    # ---- S2: li1 from its strap to P3a's gate
    c.rect("li1", x["c2"] - H, Y_PAD_S2 - H, px["g3"] + H, Y_PAD_S2 + H)
    # ---- CLK: mcons on N1's, N3's and P2's gate contacts; riser for P2
    mcon(c, px["g1"], Y_PAD_N)
    mcon(c, px["g4"], Y_PAD_N4)
    mcon(c, px["g2"], Y_PAD_P2)
    c.rect("met1", px["g2"] - H - 30, MET1_CLK[0], px["g2"] + H + 30, Y_PAD_P2 + H + 60)
    # ---- D: P1's gate contact on the D line
    c.rect("li1", px["g1"] - H, Y_PAD_P1, px["g1"] + H, Y_D + H)
    mcon(c, px["g1"], Y_D)
    if s3_on_d:
        mcon(c, x["c4"], Y_D)
    if out:
        mcon(c, px["g5"], Y_PAD_OUT)
        c.rect("met1", px["g5"] - H - 30, Y_PAD_OUT - H - 60, px["g5"] + H + 30, MET1_D[1])
    return dict(x=x, pad=px, right=right_b, q_strap=q_strap,
                d_span=(px["g1"] - H - 60, (px["g5"] if out else px["g1"]) + H + 60))


def clk_line(c, x_from, x_to):
    c.rect("met1", x_from, MET1_CLK[0], x_to, MET1_CLK[1])


def d_line(c, x_from, x_to):
    c.rect("met1", x_from, MET1_D[0], x_to, MET1_D[1])
