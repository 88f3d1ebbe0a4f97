#!/usr/bin/env python3
"""Layout of stqa_tspc_div2_1: TSPC divide-by-two, the flip-flop of stqa_tspc_dff_1 with its
stage-3 node QB driving the stage-1 gate (no D pin) and the output inverter in two fingers
(11 transistors), for the IHP SG13G2 kit, drawn with klayout.db (no PCells, no kit cell).

Usage: stqa_tspc_div2_1.py OUT.gds

Drawn on the library's drawing module cells/draw.py as the flip-flop is, on its floor plan.
The device widths are the schematic's (cells/netlist/stqa_tspc_div2_1.cdl); where two devices
of one Activ stripe differ in width the stripe is stepped (draw.Cell._stepped).

Floor plan (x grows to the right; N row at the bottom, P row at the top):
  columns  c1=QB  c2=CLK  c3=X(N only)  |  g1=CLK  g2=Y  |  g3=g4=QB
  N row:   X [QB] VSS [CLK] n2 [X] Y    |  QB [CLK] n3 [Y] VSS [QB] Q [QB] VSS
  P row:   VDD [QB] n1 [CLK] X          |  Y [CLK] VDD [Y] QB  |  VDD [QB] Q [QB] VDD
  CLK: c2 and g1 joined by a GatPoly strap above the P row; pin on a pad left of c2.
  QB reaches its stage-1 gate c1 on a Metal1 track over the P row, between the bottom
  contact of X (P) and the top contacts of Y (P) and VDD; Y crosses that track as a GatPoly
  stripe in the Activ break of the P row (a pad at each end). The output gates g3 and g4 are
  joined by a GatPoly strap above the P row.
  X runs on Metal1 over the top of the N row, Y and QB reach their gate pads g2 and g3 on the
  channel track between the rows, as in the flip-flop.
  CLK offers Via1 access points at (0.48, 1.68) and (0.96, 1.68); Q on its Metal2 track.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
import draw  # noqa: E402
from draw import (ACT_END, CNT_GAT_ACT_SPACE, EPS, GAT_ACT_SPACE, GAT_SPACE, GAT_W,  # noqa: E402
                  HALF_CNT, L_GATPOLY, LAND_LONG, LAND_SHORT, M1_ENDCAP, M1_PITCH, M1_SPACE,
                  P_Y1, PAD, V1_ENDCAP, V1_W, landing, m1_track_above, m2_track)

CELL = "stqa_tspc_div2_1"

# ---- devices (um), the schematic's; L = GAT_W for all. One width a gate where a stripe steps.
W_N = ((0.33, 0.83, 0.83),   # MN1, MN3, MN2
       0.90)                 # MN4, MN5, MN6 (two fingers)
W_P = ((0.41, 1.12),         # MP1, MP2 (series pair)
       (0.48, 1.12),         # MP3 (precharge), MP4
       1.12)                 # MP5 (two fingers)
W_MP1 = W_P[0][0]

N_ROW = ("X:xa0 [QB:c1] VSS:xa1 [CLK:c2] n2 [X:c3] Y:xa3 "
         "| QB:xa4 [CLK:g1] n3 [Y:g2] VSS:xa6 [QB:g3] Q:xq [QB:g4] VSS:xe")
P_ROW = ("VDD:xa0 [QB:c1] n1 [CLK:c2] X:xp2 "
         "| Y:xa4 [CLK:g1] VDD:xp4 [Y:g2] QB:xp5 | VDD:xp5b [QB:g3] Q:xq [QB:g4] VDD:xe")
# Q strap half width: a Via1 landing with its V1.c1 endcaps across the strap
Q_HALF = max(HALF_CNT, (V1_W + 2 * V1_ENDCAP) / 2)


def pad_right_of(xg):
    """Centre of a gate contact pad right of the gate on xg (Gat.b to that gate)."""
    return xg + GAT_W / 2 + GAT_SPACE + PAD / 2


def build():
    c = draw.Cell(CELL)
    hm, hg = HALF_CNT, GAT_W / 2
    rows = c.rows(N_ROW, P_ROW, W_N, W_P, at_least={
        # X gate pad right of c2 (Gat.b); Y (N) riser clear of the X riser (M1.b)
        "c3": lambda x: pad_right_of(x.c2),
        "xa3": lambda x: x.c3 + HALF_CNT + M1_SPACE + HALF_CNT,
        # QB (P) riser clear of the Y wire to the Y pad (M1.b)
        "xp5": lambda x: pad_right_of(x.g1) + HALF_CNT + M1_ENDCAP + M1_SPACE + HALF_CNT,
        # VSS (N) between MN5 and MN6: right of the QB riser (M1.b), so it holds two contacts
        "xa6": lambda x: x.xp5 + HALF_CNT + M1_SPACE + HALF_CNT}, centred=("xa6",))
    x = rows.x
    c.template(right=max(x.xq + Q_HALF, x.xe + HALF_CNT) + M1_SPACE / 2)
    y_cnt_x = pad_right_of(x.g1)                                 # Y contact left of g2
    y_wire_x1 = y_cnt_x + HALF_CNT + M1_ENDCAP
    qb_cnt_x = x.xq - Q_HALF - M1_SPACE - M1_ENDCAP - HALF_CNT   # QB contact left of g3
    clk_cnt_x = x.c2 + hg - PAD / 2                              # CLK contact left of c2
    c1_cnt_x = x.c1 + hg - PAD / 2                               # QB contact left of c1

    # ---------------- y positions -------------------------------------------------------
    t1 = rows.channel_y                # X pad, Y pad, QB pad (g3); Y and QB wires
    n_top = rows.n_top_cnt             # X and QB wires over the N row
    # QB track over the P row: the c1 pad as high as MP1's Activ allows (Cnt.e, Gat.d)
    y_q = P_Y1 - W_MP1 - CNT_GAT_ACT_SPACE - HALF_CNT
    c.expect(P_Y1 - W_MP1 - (y_q + PAD / 2) >= GAT_ACT_SPACE - EPS, "Gat.d (c1 pad)")
    y_yh = y_q + hm + M1_SPACE + hm                    # Y pads: above and below the QB track
    y_yl = y_q - hm - M1_SPACE - hm - M1_ENDCAP
    clk_y = m1_track_above(n_top + hm + M1_SPACE + LAND_SHORT)   # CLK pad and pin track

    # ---------------- gate pads, straps and the Y crossing --------------------------------
    c.gate_pad(x.c1, c1_cnt_x, y_q)                              # QB (stage 1)
    c.gate_pad(x.c2, clk_cnt_x, clk_y)                           # CLK
    c.gate_pad(x.c3, x.c3, t1)                                   # X
    c.gate_pad(x.g2, y_cnt_x, t1)                                # Y
    c.gate_pad(x.g3, qb_cnt_x, t1)                               # QB (output)
    c.gate_pad(x.xa3, x.xa3, y_yl)                               # Y crossing, its two pads
    c.gate_pad(x.xa3, x.xa3, y_yh)
    c.box(L_GATPOLY, x.xa3 - hg, y_yl, x.xa3 + hg, y_yh)
    c.gate_strap((x.c2, x.g1), "top")                            # CLK
    strap = c.gate_strap((x.g3, x.g4), "top")                    # QB (output fingers)
    c.expect((x.c2 + hg - PAD) - (x.c1 + hg) >= GAT_SPACE - EPS, "Gat.b (CLK pad to c1)")
    c.expect(clk_y - PAD / 2 - rows.n_y1 >= GAT_ACT_SPACE - EPS, "Gat.d (CLK pad)")
    c.expect((x.c3 - PAD / 2) - (x.c2 + hg) >= GAT_SPACE - EPS, "Gat.b (X pad to c2)")
    c.expect((y_cnt_x - PAD / 2) - (x.g1 + hg) >= GAT_SPACE - EPS, "Gat.b (Y pad to g1)")
    c.expect((qb_cnt_x - PAD / 2) - (x.g2 + hg) >= GAT_SPACE - EPS, "Gat.b (QB pad to g2)")
    c.expect((x.xa3 - PAD / 2) - (x.xp2 + ACT_END) >= GAT_ACT_SPACE - EPS
             and (x.xa4 - ACT_END) - (x.xa3 + PAD / 2) >= GAT_ACT_SPACE - EPS,
             "Gat.d (Y crossing in the P row's Activ break)")
    c.expect(strap[1] - (y_yh + PAD / 2) >= GAT_SPACE - EPS, "Gat.b (Y pad to the CLK strap)")

    # ---------------- supplies -------------------------------------------------------------
    # VSS at xa1 (a step of the N row) under the X wire: one contact, in MN1's span
    _, hi = c.to_rail("N", "xa1", max_n=1)
    c.expect(n_top - hm - (hi + M1_ENDCAP) >= M1_SPACE - EPS, "M1.b (VSS strap to X wire)")
    _, hi = c.to_rail("N", "xa6")
    c.expect(t1 - hm - (hi + M1_ENDCAP) >= M1_SPACE - EPS, "M1.b (VSS strap to QB wire)")
    c.to_rail("N", "xe")
    c.to_rail("P", "xp5b")
    c.to_rail("P", "xe")
    # VDD at xa0 (MP1) and xp4 (a step of the P row): one contact each, above the QB track
    for col in ("xa0", "xp4"):
        lo, _ = c.to_rail("P", col, max_n=1)
        c.expect(lo - M1_ENDCAP - (y_q + hm) >= M1_SPACE - EPS, f"M1.b (VDD at {col} to QB track)")

    # ---------------- signal routes --------------------------------------------------------
    # X: N contact at xa0 (MN1), wire over the N row, riser at c3 over the X gate contact up
    # to the one P contact at xp2, at the P row's bottom (endcaps left and right), below the
    # QB track
    lo, _ = c.contacts("N", "xa0", from_top=False, max_n=1)
    c.vwire(x.xa0, lo - M1_ENDCAP, n_top + hm)
    c.hwire(n_top, x.xa0 - hm, x.c3 + hm)
    plo, phi = c.contacts("P", "xp2", from_top=False, max_n=1)
    c.m1(x.xp2 - hm - M1_ENDCAP, plo, x.xp2 + hm + M1_ENDCAP, phi)
    c.vwire(x.c3, n_top - hm, phi)
    c.expect(x.c3 - hm <= x.xp2 + hm + M1_ENDCAP + EPS, "M1 (X riser meets the P contact)")
    c.expect(y_q - hm - phi >= M1_SPACE - EPS, "M1.b (X to QB track)")
    # Y: N contacts at xa3, riser up to the lower pad of the crossing, wire on t1 to the Y pad;
    # the P contact at xa4 (MP3, at the P row's top) joined to the upper pad
    lo, hi = c.contacts("N", "xa3")
    c.vwire(x.xa3, lo - M1_ENDCAP, y_yl + hm + M1_ENDCAP)
    c.hwire(t1, x.xa3 - hm, y_wire_x1)
    plo, phi = c.contacts("P", "xa4", max_n=1)
    c.m1(x.xa3 - hm - M1_ENDCAP, y_yh - hm, x.xa4 + hm + M1_ENDCAP, max(phi, y_yh + hm))
    c.expect(plo >= y_yh - hm - EPS, "M1.c1 (Y P contact in its bar)")
    c.expect((x.xa3 - hm) - (x.c3 + hm) >= M1_SPACE - EPS, "M1.b (Y riser to X riser)")
    # QB: N contacts at xa4, wire over the N row, riser at xp5 over its P contacts, wire on
    # t1 to the output gates' pad, and the track y_q over the P row to the c1 pad
    lo, hi = c.contacts("N", "xa4")
    c.vwire(x.xa4, lo - M1_ENDCAP, hi)
    c.hwire(n_top, x.xa4 - hm - M1_ENDCAP, x.xp5 + hm)
    plo, phi = c.contacts("P", "xp5")
    c.vwire(x.xp5, n_top - hm, phi + M1_ENDCAP)
    c.hwire(t1, x.xp5 - hm, qb_cnt_x + hm + M1_ENDCAP)
    c.hwire(y_q, c1_cnt_x - hm - M1_ENDCAP, x.xp5 + hm)

    # ---------------- pins -------------------------------------------------------------------
    # CLK: one rectangle over the CLK contact (M1.c1 above and below), holding Via1 landings
    # on (clk_ax0, clk_y) and (clk_ax1, clk_y); clear of the X wires (M1.b)
    clk_ax1 = m2_track(clk_cnt_x)
    clk_ax0 = clk_ax1 - draw.M2_PITCH
    l0, l1 = landing(clk_ax0, clk_y, "x"), landing(clk_ax1, clk_y, "y")
    clk_pin = (l0[0], min(l1[1], clk_y - hm - M1_ENDCAP), max(l1[2], clk_cnt_x + hm),
               max(l1[3], clk_y + hm + M1_ENDCAP))
    c.expect(clk_pin[1] - (n_top + hm) >= M1_SPACE - EPS, "M1.b (CLK pin to the X wire)")
    c.expect((x.c3 - hm) - clk_pin[2] >= M1_SPACE - EPS, "M1.b (CLK pin to the X riser)")
    c.expect(clk_pin[0] >= x.xa0 + hm - EPS or clk_pin[1] - (n_top + hm) >= M1_SPACE - EPS,
             "M1.b (CLK pin to the X contact)")
    c.expect(clk_pin[0] >= M1_SPACE / 2 - EPS, "M1.b (CLK pin to the left edge)")
    c.pin("CLK", clk_pin)
    c.access("CLK", clk_ax0, clk_y, "x")
    c.access("CLK", clk_ax1, clk_y, "y")
    # Q: strap over the N and P contacts at xq, wide enough to land a Via1 on the Metal2 track
    # nearest xq (its lowest landing is checked)
    lo, _ = c.contacts("N", "xq")
    _, phi = c.contacts("P", "xq")
    c.pin("Q", (x.xq - Q_HALF, lo - M1_ENDCAP, x.xq + Q_HALF, phi + M1_ENDCAP))
    c.access("Q", m2_track(x.xq), m1_track_above(lo - M1_ENDCAP + LAND_LONG), "y")
    return c


if __name__ == "__main__":
    sys.exit(draw.main(build, __doc__))
