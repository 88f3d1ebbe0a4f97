#!/usr/bin/env python3
"""Layout of stqa_tspc_dff_1: positive-edge TSPC D flip-flop (Yuan-Svensson, 11 transistors,
buffered output) for the IHP SG13G2 kit, drawn with klayout.db (no PCells, no kit cell).

Usage: stqa_tspc_dff_1.py OUT.gds

Every coordinate below is computed from the named constants of this file: the kit's design rules
(SG13G2 Layout Rules, Rev. 0.4; each constant names its rule id), the row template measured from
the kit's own cells (sg13g2_inv_1, sg13g2_fill_1 in libs.ref/sg13g2_stdcell/gds), and the device
widths. Lengths are in micrometres; shapes are written on the 5 nm grid (rule 3.1 of the layout
rules: 0.005 um).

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
import sys

import klayout.db as db

CELL = "stqa_tspc_dff_1"
DBU = 0.001  # um per database unit (the kit's GDS uses 1 nm)
GRID = 0.005  # manufacturing grid, SG13G2 Layout Rules, Rev. 0.4, section 3.1

# ---- layers: (layer, datatype), SG13G2 Layout Rules, Rev. 0.4, section 2 (layer table);
# prBoundary uses datatype 4 ("prBoundary.boundary" in the kit's sg13g2.lyp) as the kit cells do.
L_ACTIV = (1, 0)
L_GATPOLY = (5, 0)
L_CONT = (6, 0)
L_METAL1 = (8, 0)
L_METAL1_PIN = (8, 2)
L_METAL1_TEXT = (8, 25)
L_PSD = (14, 0)
L_NWELL = (31, 0)
L_PRBOUNDARY = (189, 4)

# ---- design rules (um), SG13G2 Layout Rules, Rev. 0.4, section 5
NW_ENC_PACT = 0.31       # NW.c   NWell enclosure of P+Activ
NW_SPACE_NACT = 0.31     # NW.d   NWell space to external N+Activ
NW_ENC_NTIE = 0.24       # NW.e   NWell enclosure of NWell tie (N+Activ)
NW_SPACE_PTIE = 0.24     # NW.f   NWell space to substrate tie (P+Activ)
ACT_SPACE = 0.21         # Act.b  Activ space
GAT_W = 0.13             # Gat.a1/Gat.a2  gate length of 1.2 V FETs (L = 0.13 um)
GAT_SPACE = 0.18         # Gat.b  GatPoly space
GAT_ENDCAP = 0.18        # Gat.c  GatPoly extension over Activ
GAT_ACT_SPACE = 0.07     # Gat.d  GatPoly space to Activ
PSD_ENC_PACT = 0.18      # pSD.c  pSD enclosure of P+Activ in NWell
PSD_ENC_PTIE = 0.03      # pSD.c1 pSD enclosure of P+Activ in PWell (substrate tie)
PSD_SPACE_NACT = 0.18    # pSD.d  pSD space to N+Activ in PWell
PSD_SPACE_NTIE = 0.03    # pSD.d1 pSD space to N+Activ in NWell (NWell tie)
PSD_ENC_PGATE = 0.30     # pSD.i  pSD enclosure of PFET gate
PSD_SPACE_NGATE = 0.30   # pSD.j  pSD space to NFET gate
CNT_W = 0.16             # Cnt.a  Cont width
CNT_SPACE = 0.18         # Cnt.b  Cont space
CNT_ACT_ENC = 0.07       # Cnt.c  Activ enclosure of Cont
CNT_GAT_ENC = 0.07       # Cnt.d  GatPoly enclosure of Cont
CNT_GAT_ACT_SPACE = 0.14  # Cnt.e  Cont on GatPoly space to Activ
CNT_ACT_GAT_SPACE = 0.11  # Cnt.f  Cont on Activ space to GatPoly
M1_W = 0.16              # M1.a   Metal1 width
M1_SPACE = 0.18          # M1.b   Metal1 space
M1_ENDCAP = 0.05         # M1.c1  Metal1 endcap enclosure of Cont
M1_AREA = 0.09           # M1.d   Metal1 area (um2)
V1_W = 0.19              # V1.a   Via1 width (pins are sized to land a Via1)
V1_ENC = 0.01            # V1.c   Metal1 enclosure of Via1
V1_ENDCAP = 0.05         # V1.c1  Metal1 endcap enclosure of Via1

# ---- routing tracks, the kit's technology LEF (sg13g2_tech.lef): LAYER Metal1 DIRECTION
# HORIZONTAL PITCH 0.42 OFFSET 0, LAYER Metal2 DIRECTION VERTICAL PITCH 0.48 OFFSET 0. A router
# reaches a Metal1 pin with a Via1 centred on a crossing (x = k * M2_PITCH, y = j * M1_PITCH);
# its Metal1 landing (Via1 plus V1.c1 on two opposite sides, V1.c on the other two) must lie
# inside the pin shape: an access point.
M1_PITCH = 0.42          # Metal1 track pitch (y = j * M1_PITCH in cell coordinates)
M2_PITCH = 0.48          # Metal2 track pitch (x = k * M2_PITCH in cell coordinates)

# ---- row template, measured from the kit's cells (sg13g2_inv_1, sg13g2_fill_1)
CELL_H = 3.78            # row height (prBoundary 189/4)
SITE_W = 0.48            # site width: cell widths are multiples of it
RAIL_W = 0.44            # Metal1 VDD/VSS rails, centred on y = CELL_H and y = 0
TIE_ACT_H = 0.30         # tie Activ strips under the rails, centred on the rail axes
TIE_CNT_X0 = 0.16        # first tie contact's left edge
TIE_CNT_PITCH = 0.48     # tie contact pitch along the rails
NWELL_Y0 = 1.75          # NWell lower edge
NWELL_EXT_X = 0.24       # NWell extension beyond the left/right boundary
PSD_Y0 = 1.76            # lower edge of the PMOS pSD region
PSD_EXT_X = 0.07         # pSD extension beyond the left/right boundary

# ---- devices (um); L = GAT_W for all
W_N = 0.74               # MN1..MN6
W_P_STAGE1 = 1.12        # MP1, MP2 (series pair)
W_P_STAGE23 = 0.84       # MP3 (precharge), MP4
W_P_OUT = 1.12           # MP5 (output inverter)

# ---- derived row geometry ---------------------------------------------------------------
TIE_Y1 = TIE_ACT_H / 2                       # top of the substrate tie Activ
NTIE_Y0 = CELL_H - TIE_ACT_H / 2             # bottom of the NWell tie Activ
PSD_Y1 = NTIE_Y0 - PSD_SPACE_NTIE            # top of the PMOS pSD region (pSD.d1)
NWELL_Y1 = CELL_H + TIE_ACT_H / 2 + NW_ENC_NTIE   # NWell top (NW.e)
N_Y0 = max(TIE_Y1 + PSD_ENC_PTIE + PSD_SPACE_NGATE,   # pSD.j (tie pSD to NFET gate)
           TIE_Y1 + ACT_SPACE)                        # Act.b
N_Y1 = N_Y0 + W_N
P_Y1 = min(PSD_Y1 - PSD_ENC_PGATE, NTIE_Y0 - ACT_SPACE)  # pSD.i, Act.b
HALF_CNT = CNT_W / 2
ACT_END = HALF_CNT + CNT_ACT_ENC                 # contact centre to Activ end (Cnt.c)
CH = GAT_W / 2 + CNT_ACT_GAT_SPACE + HALF_CNT    # gate centre to S/D contact centre (Cnt.f)
UNC = GAT_W + GAT_SPACE                          # gate pitch without a contact between (Gat.b)
BRK = 2 * ACT_END + ACT_SPACE                    # contact to contact across an Activ gap
CNT_PITCH = CNT_W + CNT_SPACE
# Activ to boundary: half the Activ space (self-abutment, Act.b) and pSD.c with the pSD edge
EDGE_ACT = max(ACT_SPACE / 2, PSD_ENC_PACT - PSD_EXT_X)
PAD = CNT_W + 2 * CNT_GAT_ENC                    # GatPoly contact pad (Cnt.d)
# channel track between the rows: gate contacts as low as Cnt.e allows
T1 = N_Y1 + CNT_GAT_ACT_SPACE + HALF_CNT
# signal contacts on the N row sit at its top; the horizontal wires over the N row use them
N_TOP_CNT = N_Y1 - CNT_ACT_ENC - HALF_CNT
# Via1 landing half sizes (access points): along its endcap sides, across them
LAND_LONG = V1_W / 2 + V1_ENDCAP                 # V1.a, V1.c1
LAND_SHORT = V1_W / 2 + V1_ENC                   # V1.a, V1.c


WARNINGS = []


def expect(cond, rule):
    """A relation between the constants that the drawing relies on. When it does not hold (a
    constant was edited), the cell is still written and a warning naming the rule goes to
    stderr: the kit DRC and LVS decide."""
    if not cond:
        WARNINGS.append(rule)


def snap(v):
    """um -> database units on the manufacturing grid."""
    g = round(v / GRID)
    return int(round(g * GRID / DBU))


class Drawer:
    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.regions = {}

    def box(self, layer, x0, y0, x1, y1):
        r = self.regions.setdefault(layer, db.Region())
        r.insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))
        return (x0, y0, x1, y1)

    def cont(self, xc, yc):
        self.box(L_CONT, xc - HALF_CNT, yc - HALF_CNT, xc + HALF_CNT, yc + HALF_CNT)

    def flush(self):
        for layer in sorted(self.regions):
            li = self.ly.layer(*layer)
            merged = self.regions[layer] if layer == L_CONT else self.regions[layer].merged()
            polys = sorted(merged.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.to_s()))
            for p in polys:
                self.cell.shapes(li).insert(p)


def m2_track(x):
    """The Metal2 track (x = k * M2_PITCH) nearest to x."""
    return round(x / M2_PITCH) * M2_PITCH


def m1_track_above(y):
    """The lowest Metal1 track (y = j * M1_PITCH) at or above y."""
    return math.ceil(y / M1_PITCH - 1e-9) * M1_PITCH


def sd_contacts(d, xc, y0, y1, from_top=True, max_n=None):
    """Contacts in a column at x = xc inside an Activ stripe [y0, y1]; returns (ylo, yhi) of
    the contacts placed (their outer edges)."""
    lo = y0 + CNT_ACT_ENC
    hi = y1 - CNT_ACT_ENC
    n = max(1, int(math.floor((hi - lo - CNT_W) / CNT_PITCH + 1e-9)) + 1)
    if max_n is not None:
        n = min(n, max_n)
    ys = []
    for i in range(n):
        if from_top:
            yc = hi - HALF_CNT - i * CNT_PITCH
        else:
            yc = lo + HALF_CNT + i * CNT_PITCH
        d.cont(xc, yc)
        ys.append(yc)
    return min(ys) - HALF_CNT, max(ys) + HALF_CNT


def build(layout):
    cell = layout.create_cell(CELL)
    d = Drawer(layout, cell)

    # ---------------- x positions of gates (c*, g*) and S/D contact columns -------------
    xa0 = EDGE_ACT + ACT_END          # X (N) / VDD (P) contacts, left end
    c1 = xa0 + CH                     # D
    xa1 = c1 + CH                     # VSS (N); n1 uncontacted in P
    c2 = xa1 + CH                     # CLK (MP2, MN3)
    xp2 = c2 + CH                     # X (P)
    # X gate pad right of c2 (Gat.b to the c2 stripe), contact centred on the pad
    c3 = max(c2 + UNC, c2 + GAT_W / 2 + GAT_SPACE + PAD / 2)
    x_riser_x1 = c3 + HALF_CNT        # right edge of the X riser (covers p2 and c3 contacts)
    x_riser_x0 = xp2 - HALF_CNT
    xa3 = max(c3 + CH, x_riser_x1 + M1_SPACE + HALF_CNT)   # Y (N), riser clear of X (M1.b)
    xa4 = xa3 + BRK                   # QB (N) and Y (P), group 2 starts
    g1 = xa4 + CH                     # CLK (MP3, MN4)
    xp4 = g1 + CH                     # VDD (P); n3 uncontacted in N
    g2 = xp4 + CH                     # Y (MP4, MN5)
    # Y contact on a pad left of g2 (Gat.b to the g1 stripe)
    y_cnt_x = g1 + GAT_W / 2 + GAT_SPACE + PAD / 2
    y_wire_x1 = y_cnt_x + HALF_CNT + M1_ENDCAP
    xp5 = max(g2 + CH, y_wire_x1 + M1_SPACE + HALF_CNT)     # QB (P) riser clear of Y wire
    xp5b = xp5 + BRK                  # VDD (P) after the P-row gap
    g3 = xp5b + CH                    # QB (MP5, MN6)
    xq = g3 + CH                      # Q (N and P)
    q_half = max(HALF_CNT, (V1_W + 2 * V1_ENDCAP) / 2)  # Q strap half width (Via1 landing)
    qb_cnt_x = xq - q_half - M1_SPACE - M1_ENDCAP - HALF_CNT  # QB contact left of g3
    # VSS (N) between MN5 and MN6: right of the QB riser (M1.b), so it can hold two contacts
    xa6 = max((g2 + g3) / 2, xp5 + HALF_CNT + M1_SPACE + HALF_CNT)
    expect(xa6 <= g3 - CH + 1e-9, "Cnt.f (VSS contact of MN6)")
    x_end_act = xq + ACT_END
    width = math.ceil((max(x_end_act + EDGE_ACT, xq + q_half + M1_SPACE / 2) - 1e-9) / SITE_W) * SITE_W

    # ---------------- y positions --------------------------------------------------------
    p1_y0 = P_Y1 - W_P_STAGE1
    p2_y0 = P_Y1 - W_P_STAGE23
    p3_y0 = P_Y1 - W_P_OUT
    for py0 in (p1_y0, p2_y0, p3_y0):
        expect(py0 >= NWELL_Y0 + NW_ENC_PACT - 1e-9, "NW.c")
        expect(py0 >= PSD_Y0 + PSD_ENC_PGATE - 1e-9, "pSD.i")
    expect(NWELL_Y0 - N_Y1 >= NW_SPACE_NACT - 1e-9, "NW.d")
    expect(PSD_Y0 - N_Y1 >= max(PSD_SPACE_NGATE, PSD_SPACE_NACT) - 1e-9, "pSD.j")
    expect(NWELL_Y0 - TIE_Y1 >= NW_SPACE_PTIE - 1e-9, "NW.f")
    t1 = T1                            # D pad, X pad, Y pad, QB pad; Y and QB wires
    clk_y = t1 + PAD / 2 + GAT_SPACE + PAD / 2   # CLK pad above the D pad (Gat.b)
    bridge_y0 = clk_y - PAD / 2
    bridge_y1 = bridge_y0 + GAT_W
    expect(p1_y0 - (clk_y + HALF_CNT) >= CNT_GAT_ACT_SPACE - 1e-9, "Cnt.e (CLK pad)")
    expect(p1_y0 - (clk_y + PAD / 2) >= GAT_ACT_SPACE - 1e-9, "Gat.d (CLK pad)")
    wire_lo = (N_TOP_CNT - HALF_CNT, N_TOP_CNT + HALF_CNT)   # X, QB over the N row
    wire_t1 = (t1 - HALF_CNT, t1 + HALF_CNT)                 # Y, QB in the channel

    # ---------------- wells, implant, boundary -------------------------------------------
    d.box(L_PRBOUNDARY, 0, 0, width, CELL_H)
    d.box(L_NWELL, -NWELL_EXT_X, NWELL_Y0, width + NWELL_EXT_X, NWELL_Y1)
    d.box(L_PSD, -PSD_EXT_X, PSD_Y0, width + PSD_EXT_X, PSD_Y1)
    d.box(L_PSD, -PSD_EXT_X, -TIE_Y1 - PSD_ENC_PTIE, width + PSD_EXT_X, TIE_Y1 + PSD_ENC_PTIE)

    # ---------------- ties and rails ------------------------------------------------------
    d.box(L_ACTIV, 0, -TIE_Y1, width, TIE_Y1)
    d.box(L_ACTIV, 0, NTIE_Y0, width, CELL_H + TIE_ACT_H / 2)
    vss = d.box(L_METAL1, 0, -RAIL_W / 2, width, RAIL_W / 2)
    vdd = d.box(L_METAL1, 0, CELL_H - RAIL_W / 2, width, CELL_H + RAIL_W / 2)
    x = TIE_CNT_X0
    while x + CNT_W <= width - TIE_CNT_X0 + 1e-9:
        d.cont(x + HALF_CNT, 0)
        d.cont(x + HALF_CNT, CELL_H)
        x += TIE_CNT_PITCH

    # ---------------- Activ ----------------------------------------------------------------
    d.box(L_ACTIV, xa0 - ACT_END, N_Y0, xa3 + ACT_END, N_Y1)       # MN1 MN3 MN2
    d.box(L_ACTIV, xa4 - ACT_END, N_Y0, xq + ACT_END, N_Y1)        # MN4 MN5 MN6
    d.box(L_ACTIV, xa0 - ACT_END, p1_y0, xp2 + ACT_END, P_Y1)      # MP1 MP2
    d.box(L_ACTIV, xa4 - ACT_END, p2_y0, xp5 + ACT_END, P_Y1)      # MP3 MP4
    d.box(L_ACTIV, xp5b - ACT_END, p3_y0, xq + ACT_END, P_Y1)      # MP5

    # ---------------- GatPoly ----------------------------------------------------------------
    gy0 = N_Y0 - GAT_ENDCAP
    gy1 = P_Y1 + GAT_ENDCAP
    expect(gy0 - TIE_Y1 >= GAT_ACT_SPACE - 1e-9 and NTIE_Y0 - gy1 >= GAT_ACT_SPACE - 1e-9, "Gat.d")
    hg = GAT_W / 2
    for xc in (c1, c2, g1, g2, g3):
        d.box(L_GATPOLY, xc - hg, gy0, xc + hg, gy1)
    d.box(L_GATPOLY, c3 - hg, gy0, c3 + hg, t1 + PAD / 2)           # MN2 (N only)
    # pads
    d.box(L_GATPOLY, c1 - PAD / 2, t1 - PAD / 2, c1 + PAD / 2, t1 + PAD / 2)        # D
    d.box(L_GATPOLY, c3 - PAD / 2, t1 - PAD / 2, c3 + PAD / 2, t1 + PAD / 2)        # X
    clk_cnt_x = x_riser_x0 - M1_SPACE - HALF_CNT                                    # CLK
    d.box(L_GATPOLY, clk_cnt_x - PAD / 2, clk_y - PAD / 2, c2 + hg, clk_y + PAD / 2)
    d.box(L_GATPOLY, c2 - hg, bridge_y0, g1 + hg, bridge_y1)                        # CLK bridge
    d.box(L_GATPOLY, y_cnt_x - PAD / 2, t1 - PAD / 2, g2 + hg, t1 + PAD / 2)        # Y
    d.box(L_GATPOLY, qb_cnt_x - PAD / 2, t1 - PAD / 2, g3 + hg, t1 + PAD / 2)       # QB
    expect(bridge_y0 - (t1 + PAD / 2) >= GAT_SPACE - 1e-9, "Gat.b (bridge over X pad)")
    expect((clk_cnt_x - PAD / 2) - (c1 + hg) >= GAT_SPACE - 1e-9, "Gat.b (CLK pad to c1)")
    expect((c3 - PAD / 2) - (c2 + hg) >= GAT_SPACE - 1e-9, "Gat.b (X pad to c2)")
    expect((y_cnt_x - PAD / 2) - (g1 + hg) >= GAT_SPACE - 1e-9, "Gat.b (Y pad to g1)")
    expect((qb_cnt_x - PAD / 2) - (g2 + hg) >= GAT_SPACE - 1e-9, "Gat.b (QB pad to g2)")
    # gate contacts
    d.cont(c1, t1)
    d.cont(c3, t1)
    d.cont(clk_cnt_x, clk_y)
    d.cont(y_cnt_x, t1)
    d.cont(qb_cnt_x, t1)

    # ---------------- S/D contacts and Metal1 --------------------------------------------
    hm = HALF_CNT
    # VSS: contacts from the bottom of the N row, strap down to the rail. Under the X wire
    # (xa1) only as many as keep M1.b to that wire; at xa6 nothing runs above on the N row.
    lo, hi = sd_contacts(d, xa1, N_Y0, N_Y1, from_top=False, max_n=1)
    d.box(L_METAL1, xa1 - hm, 0, xa1 + hm, hi + M1_ENDCAP)
    expect(wire_lo[0] - (hi + M1_ENDCAP) >= M1_SPACE - 1e-9, "M1.b (VSS strap to X wire)")
    lo, hi = sd_contacts(d, xa6, N_Y0, N_Y1, from_top=False)
    d.box(L_METAL1, xa6 - hm, 0, xa6 + hm, hi + M1_ENDCAP)
    expect(wire_t1[0] - (hi + M1_ENDCAP) >= M1_SPACE - 1e-9, "M1.b (VSS strap to QB wire)")
    # VDD: contacts on the P row, strap up to the rail. At xa0 the strap takes its endcap on
    # the left and right (M1.c1 on two opposite sides, M1.c below), so its bottom edge is the
    # lowest contact's and the CLK pin's upper arm passes below it (M1.b).
    for xc, py0 in ((xp4, p2_y0), (xp5b, p3_y0)):
        lo, hi = sd_contacts(d, xc, py0, P_Y1)
        d.box(L_METAL1, xc - hm, lo - M1_ENDCAP, xc + hm, CELL_H)
    vdd_a_lo, _ = sd_contacts(d, xa0, p1_y0, P_Y1)
    d.box(L_METAL1, xa0 - hm - M1_ENDCAP, vdd_a_lo, xa0 + hm + M1_ENDCAP, CELL_H)

    # X: N contacts at xa0, wire over the N row, riser at xp2 over the X gate contact
    lo, hi = sd_contacts(d, xa0, N_Y0, N_Y1)
    d.box(L_METAL1, xa0 - hm, lo - M1_ENDCAP, xa0 + hm, hi)
    d.box(L_METAL1, xa0 - hm - M1_ENDCAP, wire_lo[0], x_riser_x1, wire_lo[1])
    # the riser is full width (xp2 and c3 contacts) only over the P row; below it, from the
    # wire up past the X gate contact, it is one contact wide at c3 and leaves the CLK pin
    # room on the Metal2 track left of it (M1.b)
    plo, phi = sd_contacts(d, xp2, p1_y0, P_Y1)
    x_riser_y0 = plo - M1_ENDCAP
    d.box(L_METAL1, x_riser_x0, x_riser_y0, x_riser_x1, phi + M1_ENDCAP)
    d.box(L_METAL1, c3 - hm, wire_lo[0], x_riser_x1, x_riser_y0)

    # Y: N contacts at xa3, P contacts at xa4 (group 2 P row), wire on T1 to the Y pad
    lo, hi = sd_contacts(d, xa3, N_Y0, N_Y1)
    d.box(L_METAL1, xa3 - hm, lo - M1_ENDCAP, xa3 + hm, wire_t1[1])
    d.box(L_METAL1, xa3 - hm, wire_t1[0], y_wire_x1, wire_t1[1])
    plo, phi = sd_contacts(d, xa4, p2_y0, P_Y1)
    d.box(L_METAL1, xa4 - hm, wire_t1[0], xa4 + hm, phi + M1_ENDCAP)

    # QB: N contacts at xa4, wire over the N row, riser at xp5, wire on T1 to the QB pad
    lo, hi = sd_contacts(d, xa4, N_Y0, N_Y1)
    d.box(L_METAL1, xa4 - hm, lo - M1_ENDCAP, xa4 + hm, hi)
    d.box(L_METAL1, xa4 - hm - M1_ENDCAP, wire_lo[0], xp5 + hm, wire_lo[1])
    plo, phi = sd_contacts(d, xp5, p2_y0, P_Y1)
    d.box(L_METAL1, xp5 - hm, wire_lo[0], xp5 + hm, phi + M1_ENDCAP)
    d.box(L_METAL1, xp5 - hm, wire_t1[0], qb_cnt_x + hm + M1_ENDCAP, wire_t1[1])

    # Q: strap over the N and P contacts at xq (pin)
    lo, _ = sd_contacts(d, xq, N_Y0, N_Y1)
    _, phi = sd_contacts(d, xq, p3_y0, P_Y1)
    q_pin = d.box(L_METAL1, xq - q_half, lo - M1_ENDCAP, xq + q_half, phi + M1_ENDCAP)

    # Input pins with Via1 access points (see M1_PITCH, M2_PITCH). The channel between the rows
    # holds one Metal1 track (ch_y, above the D pad); D takes it on the Metal2 track at its gate
    # (d_ax), CLK on the track at its pad (clk_ax), and CLK also the next Metal1 track up on
    # D's Metal2 track, under the VDD strap at xa0.
    d_ax = m2_track(c1)
    clk_ax = m2_track(clk_cnt_x)
    ch_y = m1_track_above(t1)
    clk_ay = ch_y + M1_PITCH
    # CLK column: the landing on (clk_ax, ch_y) endcaps up and down (LAND_SHORT across), up over
    # the CLK contact (M1.c1 endcap above it) to the top of the arm
    clk_arm_y0 = clk_ay - LAND_SHORT
    clk_arm_y1 = clk_ay + LAND_SHORT
    clk_col = d.box(L_METAL1, clk_ax - LAND_SHORT, ch_y - LAND_LONG, clk_ax + LAND_SHORT,
                    clk_arm_y1)
    expect(clk_col[0] <= clk_cnt_x - hm + 1e-9 and clk_col[2] >= clk_cnt_x + hm - 1e-9
           and clk_col[3] >= clk_y + hm + M1_ENDCAP - 1e-9, "M1.c1 (CLK column over the CLK contact)")
    expect((c3 - hm) - clk_col[2] >= M1_SPACE - 1e-9, "M1.b (CLK column to the X riser)")
    expect(math.hypot(x_riser_x0 - clk_col[2], x_riser_y0 - clk_col[3]) >= M1_SPACE - 1e-9,
           "M1.b (CLK column to the X riser over the P row)")
    # CLK arm: the landing on (d_ax, clk_ay) endcaps left and right, abutting the column
    clk_arm = d.box(L_METAL1, d_ax - LAND_LONG, clk_arm_y0, clk_col[0], clk_arm_y1)
    expect(clk_arm[2] >= d_ax + LAND_LONG - 1e-9, "V1.c1 (CLK arm's landing)")
    expect(vdd_a_lo - clk_arm[3] >= M1_SPACE - 1e-9, "M1.b (CLK arm to the VDD strap)")
    # D pin: the D contact (endcaps left and right, M1.c1) and the landing on (d_ax, ch_y)
    # endcaps left and right; clear of the X wire below, the CLK column right and the CLK arm
    # above (M1.b); area M1.d
    d_y0 = wire_lo[1] + M1_SPACE
    d_y1 = ch_y + LAND_SHORT
    d_x0 = min(d_ax - LAND_LONG, c1 - hm - M1_ENDCAP)
    d_x1 = clk_col[0] - M1_SPACE
    expect(d_x1 >= max(d_ax + LAND_LONG, c1 + hm + M1_ENDCAP) - 1e-9, "M1.b (D to the CLK column)")
    expect(d_y0 <= min(ch_y - LAND_SHORT, t1 - hm) + 1e-9, "M1.b (D to the X wire)")
    expect(clk_arm[1] - d_y1 >= M1_SPACE - 1e-9, "M1.b (D to the CLK arm)")
    expect((d_x1 - d_x0) * (d_y1 - d_y0) >= M1_AREA - 1e-9, "M1.d (D pin)")
    d_pin = d.box(L_METAL1, d_x0, d_y0, d_x1, d_y1)
    d.flush()

    # ---------------- pins and labels ----------------------------------------------------
    pin_li = layout.layer(*L_METAL1_PIN)
    txt_li = layout.layer(*L_METAL1_TEXT)
    # a pin's shape is written as rectangles that abut (CLK: the column and the arm; Magic makes
    # a port only of a rectangle on the pin layer holding the label); the label at the centre
    # of the pin's first rectangle
    for name, boxes in (("D", [d_pin]), ("CLK", [clk_col, clk_arm]), ("Q", [q_pin]),
                        ("VDD", [vdd]), ("VSS", [vss])):
        for (x0, y0, x1, y1) in boxes:
            cell.shapes(pin_li).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))
        x0, y0, x1, y1 = boxes[0]
        t = db.Text(name, db.Trans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        t.size = snap(0.1)
        cell.shapes(txt_li).insert(t)
    return cell


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(__doc__.split("\n\n")[1] + "\n")
        return 2
    layout = db.Layout()
    layout.dbu = DBU
    build(layout)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    layout.write(argv[1], opt)
    for w in WARNINGS:
        sys.stderr.write(f"{CELL}: warning: drawing relation not met: {w}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
