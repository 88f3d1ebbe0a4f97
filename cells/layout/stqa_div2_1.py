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

State: devices, rails, ties, supply straps and a Metal1 cap over each signal contact are drawn
(kit DRC clean); the signal nets between the rows (A, B, C, E, F, RESET_B, the clock sources
and the pins CLK, RESET_B, Q) are not routed: the cell does not pass LVS yet. Routing them in
Metal1 and GatPoly alone was not achieved for this floor plan (see the unmet list).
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


def build():
    c = draw.Cell(CELL)
    rows = c.rows(N_ROW, P_ROW, N_W, P_W, n_y0=N_EDGE, p_y1=P_EDGE)
    x = rows.x
    c.template()
    hg = GAT_W / 2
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
    # ---- signal contacts, each under its own Metal1 (M1.c1 endcaps above and below)
    for row, cols in (("N", ("a0", "a2", "b0", "b1", "c0", "c1", "c2", "c6", "d0", "d2")),
                      ("P", ("a0", "a2", "b0", "b1", "pb2", "c1", "c2", "pd1", "pd3", "d0",
                             "d2"))):
        for col in cols:
            n = fit(rows, row, col)
            lo, hi = c.contacts(row, col, from_top=(row == "P") if n else True, max_n=n)
            # M1.d: at least M1_AREA, grown towards the channel
            if row == "N":
                c.vwire(getattr(x, col), lo - M1_ENDCAP, max(hi + M1_ENDCAP,
                                                              lo - M1_ENDCAP + M1_AREA / CNT_W + GRID))
            else:
                c.vwire(getattr(x, col), min(lo - M1_ENDCAP, hi + M1_ENDCAP - M1_AREA / CNT_W - GRID),
                        hi + M1_ENDCAP)
    return c


if __name__ == "__main__":
    sys.exit(draw.main(build, __doc__))
