#!/usr/bin/env python3
"""Layout of stqa_tspc_dff_1: positive-edge TSPC D flip-flop (Yuan-Svensson, 11 transistors,
buffered output) for the IHP SG13G2 kit, drawn with klayout.db (no PCells, no kit cell).

Usage: stqa_tspc_dff_1.py OUT.gds

Drawn on the library's drawing module cells/draw.py: the row template, the design rules (SG13G2
Layout Rules, Rev. 0.4, each constant naming its rule id), the device rows, contacts, rails,
pins and access points are its. This script holds the device widths, the floor plan, the gate
pads and the cell's own Metal1 routes, each placed from the module's named constants.

Floor plan (x grows to the right; N row at the bottom, P row at the top):
  columns  c1=D  c2=CLK  c3=X(N only)  |  g1=CLK  g2=Y  |  g3=QB
  N row:   X [D] VSS [CLK] n2 [X] Y    |  QB [CLK] n3 [Y] VSS ... [QB] Q
  P row:   VDD [D] n1 [CLK] X          |  Y [CLK] VDD [Y] QB  |  VDD [QB] Q
  CLK: poly bridge from c2 to g1 above the X gate pad; pin on a pad of c2.
  X and QB run on Metal1 over the top of the N row (the VSS contacts there sit at the row's
  bottom), Y and QB reach their gate pads on a Metal1 track in the channel between the rows.
  Pins D and CLK offer Via1 access points on the routing tracks of the kit's technology LEF:
  D at (0.48, 1.68), CLK at (0.96, 1.68) and (0.48, 2.10); Q on its Metal2 track x = 4.32.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
import draw  # noqa: E402
from draw import (CNT_GAT_ACT_SPACE, EPS, GAT_ACT_SPACE, GAT_SPACE, GAT_W, HALF_CNT,  # noqa: E402
                  L_GATPOLY, LAND_LONG, LAND_SHORT, M1_AREA, M1_ENDCAP, M1_PITCH, M1_SPACE, PAD,
                  V1_ENDCAP, V1_W, m1_track_above, m2_track)

CELL = "stqa_tspc_dff_1"

# ---- devices (um); L = GAT_W for all
W_N = 0.74               # MN1..MN6
W_P_STAGE1 = 1.12        # MP1, MP2 (series pair)
W_P_STAGE23 = 0.84       # MP3 (precharge), MP4
W_P_OUT = 1.12           # MP5 (output inverter)

N_ROW = ("X:xa0 [D:c1] VSS:xa1 [CLK:c2] n2 [X:c3] Y:xa3 "
         "| QB:xa4 [CLK:g1] n3 [Y:g2] VSS:xa6 [QB:g3] Q:xq")
P_ROW = ("VDD:xa0 [D:c1] n1 [CLK:c2] X:xp2 "
         "| Y:xa4 [CLK:g1] VDD:xp4 [Y:g2] QB:xp5 | VDD:xp5b [QB:g3] Q:xq")
# Q strap half width: a Via1 landing with its V1.c1 endcaps across the strap
Q_HALF = max(HALF_CNT, (V1_W + 2 * V1_ENDCAP) / 2)


def pad_right_of(xg):
    """Centre of a gate contact pad right of the gate on xg (Gat.b to that gate)."""
    return xg + GAT_W / 2 + GAT_SPACE + PAD / 2


def build():
    c = draw.Cell(CELL)
    hm, hg = HALF_CNT, GAT_W / 2
    rows = c.rows(N_ROW, P_ROW, W_N, (W_P_STAGE1, W_P_STAGE23, W_P_OUT), at_least={
        # X gate pad right of c2 (Gat.b); Y (N) riser clear of the X riser (M1.b)
        "c3": lambda x: pad_right_of(x.c2),
        "xa3": lambda x: x.c3 + HALF_CNT + M1_SPACE + HALF_CNT,
        # QB (P) riser clear of the Y wire to the Y pad (M1.b)
        "xp5": lambda x: pad_right_of(x.g1) + HALF_CNT + M1_ENDCAP + M1_SPACE + HALF_CNT,
        # VSS (N) between MN5 and MN6: right of the QB riser (M1.b), so it holds two contacts
        "xa6": lambda x: x.xp5 + HALF_CNT + M1_SPACE + HALF_CNT}, centred=("xa6",))
    x = rows.x
    c.template(right=x.xq + Q_HALF + M1_SPACE / 2)
    x_riser_x0, x_riser_x1 = x.xp2 - HALF_CNT, x.c3 + HALF_CNT   # X riser over the P row
    y_cnt_x = pad_right_of(x.g1)                                 # Y contact left of g2
    y_wire_x1 = y_cnt_x + HALF_CNT + M1_ENDCAP
    qb_cnt_x = x.xq - Q_HALF - M1_SPACE - M1_ENDCAP - HALF_CNT   # QB contact left of g3
    clk_cnt_x = x_riser_x0 - M1_SPACE - HALF_CNT                 # CLK contact left of c2

    # ---------------- y positions: the channel track between the rows ---------------------
    t1 = rows.channel_y                # D pad, X pad, Y pad, QB pad; Y and QB wires
    n_top = rows.n_top_cnt             # X and QB wires over the N row
    p1_y0 = rows.stripe_of("P", "xa0")[0]
    clk_y = t1 + PAD / 2 + GAT_SPACE + PAD / 2   # CLK pad above the D pad (Gat.b)
    bridge_y0 = clk_y - PAD / 2
    c.expect(p1_y0 - (clk_y + HALF_CNT) >= CNT_GAT_ACT_SPACE - EPS, "Cnt.e (CLK pad)")
    c.expect(p1_y0 - (clk_y + PAD / 2) >= GAT_ACT_SPACE - EPS, "Gat.d (CLK pad)")

    # ---------------- gate pads and the CLK bridge ----------------------------------------
    c.gate_pad(x.c1, x.c1, t1)                                   # D
    c.gate_pad(x.c3, x.c3, t1)                                   # X
    c.gate_pad(x.c2, clk_cnt_x, clk_y)                           # CLK
    c.box(L_GATPOLY, x.c2 - hg, bridge_y0, x.g1 + hg, bridge_y0 + GAT_W)
    c.gate_pad(x.g2, y_cnt_x, t1)                                # Y
    c.gate_pad(x.g3, qb_cnt_x, t1)                               # QB
    c.expect(bridge_y0 - (t1 + PAD / 2) >= GAT_SPACE - EPS, "Gat.b (bridge over X pad)")
    c.expect((clk_cnt_x - PAD / 2) - (x.c1 + hg) >= GAT_SPACE - EPS, "Gat.b (CLK pad to c1)")
    c.expect((x.c3 - PAD / 2) - (x.c2 + hg) >= GAT_SPACE - EPS, "Gat.b (X pad to c2)")
    c.expect((y_cnt_x - PAD / 2) - (x.g1 + hg) >= GAT_SPACE - EPS, "Gat.b (Y pad to g1)")
    c.expect((qb_cnt_x - PAD / 2) - (x.g2 + hg) >= GAT_SPACE - EPS, "Gat.b (QB pad to g2)")

    # ---------------- supplies -------------------------------------------------------------
    # VSS at xa1 under the X wire: only as many contacts as keep M1.b to that wire
    _, hi = c.to_rail("N", "xa1", max_n=1)
    c.expect(n_top - hm - (hi + M1_ENDCAP) >= M1_SPACE - EPS, "M1.b (VSS strap to X wire)")
    _, hi = c.to_rail("N", "xa6")
    c.expect(t1 - hm - (hi + M1_ENDCAP) >= M1_SPACE - EPS, "M1.b (VSS strap to QB wire)")
    c.to_rail("P", "xp4")
    c.to_rail("P", "xp5b")
    # VDD at xa0 takes its endcaps left and right: its bottom edge is the lowest contact's and
    # the CLK pin's upper arm passes below it (M1.b)
    vdd_a_lo, _ = c.to_rail("P", "xa0", endcaps="x")

    # ---------------- signal routes --------------------------------------------------------
    # X: N contacts at xa0, wire over the N row, riser at xp2 over the X gate contact. The
    # riser is full width (xp2 and c3 contacts) only over the P row; below it, from the wire
    # up past the X gate contact, it is one contact wide at c3 and leaves the CLK pin room on
    # the Metal2 track left of it (M1.b)
    lo, hi = c.contacts("N", "xa0")
    c.vwire(x.xa0, lo - M1_ENDCAP, hi)
    c.hwire(n_top, x.xa0 - hm - M1_ENDCAP, x_riser_x1)
    plo, phi = c.contacts("P", "xp2")
    x_riser_y0 = plo - M1_ENDCAP
    c.m1(x_riser_x0, x_riser_y0, x_riser_x1, phi + M1_ENDCAP)
    c.vwire(x.c3, n_top - hm, x_riser_y0)
    # Y: N contacts at xa3, P contacts at xa4 (group 2 P row), wire on t1 to the Y pad
    lo, hi = c.contacts("N", "xa3")
    c.vwire(x.xa3, lo - M1_ENDCAP, t1 + hm)
    c.hwire(t1, x.xa3 - hm, y_wire_x1)
    plo, phi = c.contacts("P", "xa4")
    c.vwire(x.xa4, t1 - hm, phi + M1_ENDCAP)
    # QB: N contacts at xa4, wire over the N row, riser at xp5, wire on t1 to the QB pad
    lo, hi = c.contacts("N", "xa4")
    c.vwire(x.xa4, lo - M1_ENDCAP, hi)
    c.hwire(n_top, x.xa4 - hm - M1_ENDCAP, x.xp5 + hm)
    plo, phi = c.contacts("P", "xp5")
    c.vwire(x.xp5, n_top - hm, phi + M1_ENDCAP)
    c.hwire(t1, x.xp5 - hm, qb_cnt_x + hm + M1_ENDCAP)

    # ---------------- pins -------------------------------------------------------------------
    # Input pins with Via1 access points. The channel between the rows holds one Metal1 track
    # (ch_y, above the D pad); D takes it on the Metal2 track at its gate (d_ax), CLK on the
    # track at its pad (clk_ax), and CLK also the next Metal1 track up on D's Metal2 track,
    # under the VDD strap at xa0.
    d_ax = m2_track(x.c1)
    clk_ax = m2_track(clk_cnt_x)
    ch_y = m1_track_above(t1)
    clk_ay = ch_y + M1_PITCH
    # CLK column: the landing on (clk_ax, ch_y) endcaps up and down (LAND_SHORT across), up over
    # the CLK contact (M1.c1 endcap above it) to the top of the arm
    clk_col = (clk_ax - LAND_SHORT, ch_y - LAND_LONG, clk_ax + LAND_SHORT, clk_ay + LAND_SHORT)
    c.expect(clk_col[0] <= clk_cnt_x - hm + EPS and clk_col[2] >= clk_cnt_x + hm - EPS
             and clk_col[3] >= clk_y + hm + M1_ENDCAP - EPS,
             "M1.c1 (CLK column over the CLK contact)")
    c.expect((x.c3 - hm) - clk_col[2] >= M1_SPACE - EPS, "M1.b (CLK column to the X riser)")
    c.expect(math.hypot(x_riser_x0 - clk_col[2], x_riser_y0 - clk_col[3]) >= M1_SPACE - EPS,
             "M1.b (CLK column to the X riser over the P row)")
    # CLK arm: the landing on (d_ax, clk_ay) endcaps left and right, abutting the column
    clk_arm = (d_ax - LAND_LONG, clk_ay - LAND_SHORT, clk_col[0], clk_ay + LAND_SHORT)
    c.expect(vdd_a_lo - clk_arm[3] >= M1_SPACE - EPS, "M1.b (CLK arm to the VDD strap)")
    # D pin: the D contact (endcaps left and right, M1.c1) and the landing on (d_ax, ch_y)
    # endcaps left and right; clear of the X wire below, the CLK column right and the CLK arm
    # above (M1.b); area M1.d
    d_pin = (min(d_ax - LAND_LONG, x.c1 - hm - M1_ENDCAP), n_top + hm + M1_SPACE,
             clk_col[0] - M1_SPACE, ch_y + LAND_SHORT)
    c.expect(d_pin[2] >= max(d_ax + LAND_LONG, x.c1 + hm + M1_ENDCAP) - EPS,
             "M1.b (D to the CLK column)")
    c.expect(d_pin[1] <= min(ch_y - LAND_SHORT, t1 - hm) + EPS, "M1.b (D to the X wire)")
    c.expect(clk_arm[1] - d_pin[3] >= M1_SPACE - EPS, "M1.b (D to the CLK arm)")
    c.expect((d_pin[2] - d_pin[0]) * (d_pin[3] - d_pin[1]) >= M1_AREA - EPS, "M1.d (D pin)")
    c.pin("D", d_pin)
    c.access("D", d_ax, ch_y, "x")
    # a pin's shape is written as rectangles that abut (CLK: the column and the arm)
    c.pin("CLK", clk_col, clk_arm)
    c.access("CLK", clk_ax, ch_y, "y")
    c.access("CLK", d_ax, clk_ay, "x")
    # Q: strap over the N and P contacts at xq, wide enough to land a Via1 on the Metal2 track
    # nearest xq (its lowest landing is checked)
    lo, _ = c.contacts("N", "xq")
    _, phi = c.contacts("P", "xq")
    c.pin("Q", (x.xq - Q_HALF, lo - M1_ENDCAP, x.xq + Q_HALF, phi + M1_ENDCAP))
    c.access("Q", m2_track(x.xq), m1_track_above(lo - M1_ENDCAP + LAND_LONG), "y")
    return c


if __name__ == "__main__":
    sys.exit(draw.main(build, __doc__))
