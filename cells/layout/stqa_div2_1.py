#!/usr/bin/env python3
"""Layout of stqa_div2_1: static master-slave divide-by-two with an active-low asynchronous
reset (Q = 0) for the IHP SG13G2 kit, drawn with klayout.db (no PCells, no kit cell).

Usage: stqa_div2_1.py OUT.gds

Drawn on the library's drawing module cells/draw.py (row template, design rules, device rows,
contacts, rails, pins). This script holds the device widths (those of the hand-written
schematic cells/netlist/stqa_div2_1.cdl), the floor plan and the clock distribution.

Floor plan (x grows to the right; N row at the bottom, P row at the top). Every gate column
carries one N and one P device of the same gate net (13 columns, 26 transistors):
  k0 CLK (MN1/MP1)  k1 CKB (MN2/MP2)  | k2 CKB (MN3/MP8)  k3 CKP (MN6/MP12)  k4 B (MN7/MP6)
  | k5 CKB (MN12/MP7)  k6 CKP (MN8/MP3)  k7 A (MN4/MP4)  k8 RB (MN5/MP5)  k9 RB (MN11/MP11)
  k10 E (MN10/MP10)  | k11 C (MN9/MP9)  k12 C (MN13/MP13)
The two local clocks run in GatPoly, not in Metal1: CKB on a GatPoly rail under the N row
joining the CKB gate columns k1, k2 and k5, CKP on a GatPoly rail over the P row joining the
CKP gate columns k3 and k6. Over a rail the rows of the other gates keep Gat.b to it (N row
raised, P row lowered there).

Routing. Metal1 and GatPoly carry every net but F and C; those two run on Metal2 (with Via1 on
a Metal1 landing over each of their contacts), as the kit's own sg13g2_sdfbbp_1 routes an
internal net on Metal2. F has seven source/drain terminals spread over both rows and no gate, and
C joins the two latches across the master's nets: on this floor plan neither fits in the plane
of Metal1 with the others. F runs on a Metal2 trunk along the top of the cell (inside the
boundary by half of Mn.b), C on one along the bottom, each with a vertical branch to every one of
its contacts (and C to a pad of its gate k11); the LEF carries this Metal2 as OBS LAYER Metal2
(tools/gen_lef.py). In Metal1, on the channel between the rows:
  CKB: the drains a0 joined, a wire to a pad on k1 (the CKB rail). CLK: pin on a pad of k0
  (Via1 access point on (0.96, 2.10)). CKP: the drains a2 joined, a wire to a pad on k3 (the CKP
  rail). A: N b1 and P c1 to a pad left of k7. B: P b0 to a pad on k4, and from a second pad on
  k4 under A's wire to N c2 and P pd1. E: d0 joined, a wire to a pad on k10. RESET_B: k8 and k9
  joined by GatPoly over the P row, pin on a pad of k9 (access point on (7.20, 2.10)). C: k11 and
  k12 joined over the P row. Q: the pin over the d2 contacts.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
import draw  # noqa: E402
from draw import (CNT_ACT_ENC, CNT_PITCH, CNT_W, GAT_ACT_SPACE, GAT_SPACE, GAT_W,  # noqa: E402
                  GRID, L_GATPOLY, M1_AREA, M1_ENDCAP, N_Y0, NTIE_Y0, P_Y1, TIE_Y1)

CELL = "stqa_div2_1"

N_ROW = ("CKB:a0 [CLK:k0] VSS:a1 [CKB:k1] CKP:a2 "
         "| F:b0 [CKB:k2] A:b1 [CKP:k3] n3 [B:k4] VSS:b2 "
         "| F:c0 [CKB:k5] C:c1 [CKP:k6] B:c2 [A:k7] n1 [RB:k8] VSS:c4 [RB:k9] n4 [E:k10] F:c6 "
         "| E:d0 [C:k11] VSS:d1 [C:k12] Q:d2")
P_ROW = ("CKB:a0 [CLK:k0] VDD:a1 [CKB:k1] CKP:a2 "
         "| B:b0 [CKB:k2] C:b1 [CKP:k3] F:pb2 "
         "| VDD:pc0 [B:k4] n2 [CKB:k5] A:c1 [CKP:k6] F:c2 "
         "| VDD:pd0 [A:k7] B:pd1 [RB:k8] VDD:c4 [RB:k9] F:pd3 [E:k10] VDD:c6 "
         "| E:d0 [C:k11] VDD:d1 [C:k12] Q:d2")
# device widths (um) a stripe, or a gate of the stripe (the schematic's W; L = GAT_W)
N_W = (0.42,                                   # MN1 MN2
       0.42,                                   # MN3 MN6 MN7
       (0.42, 0.52, 0.64, 0.64, 0.42, 0.42),   # MN12 MN8 MN4 MN5 MN11 MN10
       (0.42, 0.74))                           # MN9 MN13
P_W = (0.64,                                   # MP1 MP2
       (0.64, 0.42),                           # MP8 MP12
       0.42,                                   # MP6 MP7 MP3
       (0.64, 0.42, 0.42, 0.42),               # MP4 MP5 MP11 MP10
       (0.42, 1.12))                           # MP9 MP13

# GatPoly rails: under the N row (Gat.d to the substrate tie) and over the P row (Gat.d to the
# NWell tie), one gate length high
RAIL_B = (TIE_Y1 + GAT_ACT_SPACE, TIE_Y1 + GAT_ACT_SPACE + GAT_W)
RAIL_T = (NTIE_Y0 - GAT_ACT_SPACE - GAT_W, NTIE_Y0 - GAT_ACT_SPACE)
# rows of the other gates over a rail: their end caps Gat.b from it
N_Y0_RAIL = RAIL_B[1] + GAT_SPACE + draw.GAT_ENDCAP
P_Y1_RAIL = RAIL_T[0] - GAT_SPACE - draw.GAT_ENDCAP
N_EDGE = (N_Y0, N_Y0_RAIL, N_Y0, N_Y0)
P_EDGE = (P_Y1, P_Y1, P_Y1_RAIL, P_Y1, P_Y1)


def fit(rows, row, col):
    """Contacts that fit a contact column of a stepped stripe: in the narrower neighbouring
    device's span (Cell._stepped), from the row's outer edge; None for a plain stripe."""
    for i, (s, _) in enumerate(rows.stripes[row]):
        if (row, i) not in rows.gate_w:
            continue
        gates = [t[2] for t in s if t[0] == "g"]
        for j, t in enumerate(s):
            if t[0] == "c" and t[2] == col:
                near = [rows.gate_w[row, i][gates.index(s[k][2])]
                        for k in (j - 1, j + 1) if 0 <= k < len(s)]
                w = min(near)
                return max(1, int((w - 2 * CNT_ACT_ENC - CNT_W) / CNT_PITCH + 1e-6) + 1)
    return None


L_VIA1 = (19, 0)
L_METAL2 = (10, 0)
M2_W = 0.20              # M2.a (Mn.a)
V1_HALF = draw.V1_W / 2
M2_END = 0.05            # Mn.c1 endcap enclosure of Via1


def build():
    c = draw.Cell(CELL)
    hm, hg = draw.HALF_CNT, GAT_W / 2
    # room: the CKP riser a2 clear of the CKB pad on k1 (M1.b); k7's A pad left of the B riser
    rows = c.rows(N_ROW, P_ROW, N_W, P_W, n_y0=N_EDGE, p_y1=P_EDGE, at_least={
        "a2": lambda x: x.k1 + 0.40,
        "k12": lambda x: x.k11 + 0.62,
    })
    x = rows.x
    c.template(right=x.d2 + 0.145 + draw.M1_SPACE / 2)
    # ---- clock rails and the gate columns that join them
    c.box(L_GATPOLY, x.k1 - hg, RAIL_B[0], x.k5 + hg, RAIL_B[1])
    for k in (x.k1, x.k2, x.k5):
        c.box(L_GATPOLY, k - hg, RAIL_B[0], k + hg, N_Y0_RAIL)
    c.box(L_GATPOLY, x.k3 - hg, RAIL_T[0], x.k6 + hg, RAIL_T[1])
    for k in (x.k3, x.k6):
        c.box(L_GATPOLY, k - hg, P_Y1_RAIL, k + hg, RAIL_T[1])
    # ---- supplies
    for col in ("a1", "b2", "c4", "d1"):
        c.to_rail("N", col, max_n=fit(rows, "N", col))
    for col in ("a1", "pc0", "pd0", "c4", "c6", "d1"):
        c.to_rail("P", col, max_n=fit(rows, "P", col))

    def cnt(row, col, low=True):
        """one contact of a signal column, at the row's outer side (N: bottom, P: top)"""
        lo, hi = c.contacts(row, col, from_top=(row == "P") if low else (row == "N"), max_n=1)
        return (lo + hi) / 2

    def via(xc, yc):
        """Via1 with its Metal1 landing (endcaps up and down) and Metal2 (endcaps up and down)"""
        c.box(L_VIA1, xc - V1_HALF, yc - V1_HALF, xc + V1_HALF, yc + V1_HALF)
        c.m1(xc - V1_HALF - draw.V1_ENC, yc - V1_HALF - draw.V1_ENDCAP,
             xc + V1_HALF + draw.V1_ENC, yc + V1_HALF + draw.V1_ENDCAP)
        c.box(L_METAL2, xc - M2_W / 2, yc - V1_HALF - M2_END, xc + M2_W / 2, yc + V1_HALF + M2_END)

    def island(row, xc, yv, yk):
        """Metal1 over a contact (centre yk) and the landing of a Via1 (centre yv), at least
        M1_AREA (M1.d), grown towards the row's rail"""
        hx = V1_HALF + draw.V1_ENC
        lo = min(yv - V1_HALF - draw.V1_ENDCAP, yk - ext)
        hi = max(yv + V1_HALF + draw.V1_ENDCAP, yk + ext)
        need = M1_AREA / (2 * hx) + GRID
        if hi - lo < need:     # towards the rail, M1.b from it, then towards the channel
            if row == "N":
                lo = max(draw.RAIL_W / 2 + draw.M1_SPACE, hi - need)
                hi = max(hi, lo + need)
            else:
                hi = min(draw.CELL_H - draw.RAIL_W / 2 - draw.M1_SPACE, lo + need)
                lo = min(lo, hi - need)
        c.m1(xc - hx, lo, xc + hx, hi)

    def m2v(xc, y0, y1):
        c.box(L_METAL2, xc - M2_W / 2, min(y0, y1), xc + M2_W / 2, max(y0, y1))

    ext = hm + M1_ENDCAP     # a wire's end past the centre of the contact it covers (M1.c1)

    def ends(a, b, ja, jb):
        """wire ends past a and b: ext over a contact, half a wire where it meets a wire (j)"""
        ea, eb = (hm if ja else ext), (hm if jb else ext)
        return (a - ea, b + eb) if a <= b else (b - eb, a + ea)

    def vw(xc, y0, y1, j0=False, j1=False):
        c.vwire(xc, *ends(y0, y1, j0, j1))

    def hw(yc, x0, x1, j0=False, j1=False):
        c.hwire(yc, *ends(x0, x1, j0, j1))

    # ---- channel levels (um)
    Y_CKB, Y_A1, Y_CKP, Y_BRE, Y_A, Y_B1 = 1.25, 1.25, 1.59, 1.35, 1.69, 2.03
    # ---- CKB: drains a0 (N, P) joined; pad on k1
    yn, yp = cnt("N", "a0"), cnt("P", "a0")
    vw(x.a0, yn, yp)
    c.gate_pad(x.k1, x.k1, Y_CKB)
    hw(Y_CKB, x.a0, x.k1, j0=True)
    # ---- CLK: pin on a pad right of k0, Via1 landing on (0.96, 2.10)
    clk_x, clk_y = x.a0 + hm + draw.M1_SPACE + hm + 0.005, 2.10
    c.gate_pad(x.k0, clk_x, clk_y)
    land = draw.landing(0.96, clk_y, "y")
    c.pin("CLK", (clk_x - hm, land[1], land[2], land[3]))
    c.access("CLK", 0.96, clk_y, "y")
    # ---- CKP: drains a2 joined; wire to a pad on k3
    yn, yp = cnt("N", "a2"), cnt("P", "a2")
    vw(x.a2, yn, yp)
    c.gate_pad(x.k3, x.k3, Y_CKP)
    hw(Y_CKP, x.a2, x.k3, j0=True)
    # ---- A: N b1 up to Y_A1, right, up to Y_A; P c1 down to Y_A; pad left of k7
    yn = cnt("N", "b1")
    vw(x.b1, yn, Y_A1, j1=True)
    jog = x.k3 + hm + 0.05 + draw.M1_SPACE + hm + 0.1
    hw(Y_A1, x.b1, jog, j0=True, j1=True)
    vw(jog, Y_A1, Y_A, j0=True, j1=True)
    a_pad = x.pd1 - hm - draw.M1_SPACE - ext
    hw(Y_A, jog, a_pad, j0=True)
    c.gate_pad(x.k7, a_pad, Y_A)
    yp = cnt("P", "c1")
    vw(x.c1, Y_A, yp, j0=True)
    # ---- B: P b0 down to Y_B1, pad on k4; second pad on k4 at Y_BRE to N c2 and P pd1
    yp = cnt("P", "b0")
    vw(x.b0, yp, Y_B1, j1=True)
    hw(Y_B1, x.b0, x.k4, j0=True)
    c.gate_pad(x.k4, x.k4, Y_B1)
    c.gate_pad(x.k4, x.k4, Y_BRE)
    hw(Y_BRE, x.k4, x.pd1, j1=True)
    yn = cnt("N", "c2")
    vw(x.c2, yn, Y_BRE, j1=True)
    yp = cnt("P", "pd1")
    vw(x.pd1, Y_BRE, yp, j0=True)
    # ---- RB: k8 and k9 joined above the P row; pin on a pad of k9 (Via1 landing on 7.20, 2.10)
    c.gate_strap((x.k8, x.k9), "top")
    rb_y = 2.10
    rb_ax = draw.m2_track(x.k9)
    c.gate_pad(x.k9, x.k9, rb_y)
    land = draw.landing(rb_ax, rb_y, "y")
    c.pin("RESET_B", (min(land[0], x.k9 - hm - M1_ENDCAP, land[2] - 0.37), land[1],
                      max(land[2], x.k9 + hm), land[3] + 0.06))
    c.access("RESET_B", rb_ax, rb_y, "y")
    # ---- E: d0 N and P joined; wire to a pad on k10
    Y_E = 1.69
    yn, yp = cnt("N", "d0"), cnt("P", "d0")
    vw(x.d0, yn, yp)
    c.gate_pad(x.k10, x.k10, Y_E)
    hw(Y_E, x.k10, x.d0, j1=True)
    # ---- C: k11 and k12 joined above the P row; a pad right of k11 with a Via1 (Metal2)
    c.gate_strap((x.k11, x.k12), "top")
    c_x, c_y, c_vy = x.d0 + hm + draw.M1_SPACE + 0.105 + 0.005, 1.90, 1.50
    c.gate_pad(x.k11, c_x, c_y)
    c.m1(c_x - 0.105, c_vy - 0.145, c_x + 0.105, c_y + hm + M1_ENDCAP)
    via(c_x, c_vy)
    # ---- Q: N and P d2 joined, the pin
    lo, _ = c.contacts("N", "d2")
    _, phi = c.contacts("P", "d2")
    qh = 0.145
    qt = draw.m2_track(x.d2)
    c.pin("Q", (min(x.d2 - qh, qt - 0.105), lo - M1_ENDCAP, max(x.d2 + qh, qt + 0.105),
                phi + M1_ENDCAP))
    c.access("Q", qt, draw.m1_track_above(lo - M1_ENDCAP + draw.LAND_LONG), "y")
    # ---- F (Metal2): a trunk along the top inside the boundary, a branch to every F contact
    f_trunk = (3.475, 3.675)
    f_cols = (("N", "b0"), ("P", "pb2"), ("N", "c0"), ("P", "c2"), ("P", "pd3"), ("N", "c6"))
    xs = []
    for row, col in f_cols:
        xc = getattr(x, col)
        yk = cnt(row, col)
        yc = max(yk, 0.305 + 0.21 + V1_HALF + M2_END) if row == "N" else yk
        via(xc, yc)
        m2v(xc, yc, f_trunk[1])
        island(row, xc, yc, yk)
        xs.append(xc)
    c.box(L_METAL2, min(xs) - M2_W / 2, f_trunk[0], max(xs) + M2_W / 2, f_trunk[1])
    # ---- C (Metal2): a trunk along the bottom, branches to P b1, N c1 and the k11 pad
    c_trunk = (0.105, 0.305)
    xs = []
    for row, col, yv in (("P", "b1", 3.10), ("N", "c1", None)):
        xc = getattr(x, col)
        yc = cnt(row, col)
        yv = yv if yv is not None else max(yc, 0.305 + 0.21 + V1_HALF + M2_END)
        via(xc, yv)
        island(row, xc, yv, yc)
        m2v(xc, yv, c_trunk[0])
        xs.append(xc)
    m2v(c_x, c_vy, c_trunk[0])
    xs.append(c_x)
    c.box(L_METAL2, min(xs) - M2_W / 2, c_trunk[0], max(xs) + M2_W / 2, c_trunk[1])
    return c


if __name__ == "__main__":
    sys.exit(draw.main(build, __doc__))
