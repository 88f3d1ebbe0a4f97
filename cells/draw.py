"""Drawing module of the stqa cell library: what every cell of the 3.78 um sg13g2_stdcell row
repeats, drawn with klayout.db (no PCells, no kit cell). Each cell has one short script,
cells/layout/<cell>.py, that describes its device rows, gate pads, Metal1 routes and pins with
this module and writes the cell's GDS.

Every coordinate comes from the named constants below: the kit's design rules (SG13G2 Layout
Rules, Rev. 0.4, section 5; each constant names its rule id), the row template measured from the
kit's own cells (sg13g2_inv_1, sg13g2_fill_1 in libs.ref/sg13g2_stdcell/gds) and the routing
tracks of the kit's technology LEF (sg13g2_tech.lef). Lengths are in micrometres; shapes are
written on the 5 nm grid (SG13G2 Layout Rules, Rev. 0.4, section 3.1: 0.005 um).

What it draws
- The row template (Cell.template): prBoundary (189/4) from the origin, 3.78 high, the width a
  multiple of the 0.48 site; Metal1 VSS and VDD rails 0.44 wide centred on y = 0 and y = 3.78
  (pins VSS and VDD); tie Activ strips 0.30 high under the rails with Cont every 0.48 from
  x = 0.16; NWell 0.24 past the sides from y = 1.75 to 4.17 (NW.e over the NWell tie); pSD 0.07
  past the sides over the substrate tie (y -0.18..0.18, pSD.c1) and over the PMOS row
  (y 1.76..3.60, pSD.d1 to the NWell tie).
- The device rows (Cell.rows, Rows): an N row of Activ stripes from N_Y0 up (pSD.j to the tie's
  pSD, Act.b to the tie) and a P row of stripes down from P_Y1 (pSD.i, Act.b); GatPoly gates of
  L = 0.13 (Gat.a1) with Gat.c endcaps over the rows they cross; source/drain Cont columns at
  Cnt.f from the gates and Cnt.c inside the Activ, Cnt.b apart; an Activ break is Act.b wide
  (Cnt.c on both sides). A row is written like a floor plan, left to right:
      "X:xa0 [D:c1] VSS:xa1 [CLK:c2] n2 [X:c3] Y:xa3 | QB:xa4 [CLK:g1] ..."
  "[net:col]" is a gate on column col, "net:col" a contacted diffusion on column col, a bare
  "net" an uncontacted diffusion between two gates (a series node), "|" a break in the Activ.
  A column named in both rows is one x (a gate crossing both rows is one GatPoly stripe). Each
  column is placed as far left as the rules between neighbours allow: contact to gate CH
  (Cnt.f), gate to gate over an uncontacted node UNC (Gat.b), contact to contact across a break
  BRK (Cnt.c, Act.b), the first contact EDGE_ACT + ACT_END from the left boundary (half of
  Act.b for self-abutment, pSD.c with the pSD edge); a cell script adds its own minimums (room
  for a pad or a Metal1 wire) and may centre a contact between its two gates.
  A stripe whose devices differ in width is stepped (Cell._stepped): one Activ rectangle a
  gate, the wider device's ending Gat.d from the narrower gate (Act.c over an uncontacted node).
- Gate contact pads (Cell.gate_pad): GatPoly PAD square around a Cont (Cnt.d), reaching the gate.
- Gate straps (Cell.gate_strap): GatPoly joining gate stripes of one net above the P row or
  below the N row, Gat.d from the row's and the tie's Activ.
- Source/drain contacts (Cell.contacts) and supply straps to the rails (Cell.to_rail), with the
  M1.c1 endcap over the outer contacts.
- Metal1 wires (Cell.m1, Cell.vwire, Cell.hwire; one contact wide unless drawn wider).
- Pins (Cell.pin; VDD and VSS by Cell.template): Metal1 pin rectangles (8/2) drawn on Metal1
  (8/0), the label on Metal1 text (8/25) at the centre of the pin's first rectangle, signal pins
  in the order drawn, then VDD and VSS. A pin may be several rectangles that abut; each is
  written as drawn (Magic makes a port only of a rectangle on the pin layer holding the
  label). Access points (Cell.access): a router reaches a Metal1 pin with a Via1 centred on a
  crossing of the Metal2 tracks (x = k * 0.48) and the Metal1 tracks (y = j * 0.42); its landing
  (Via1 0.19 square, V1.a, plus V1.c1 0.05 on two opposite sides and V1.c 0.01 on the other two)
  must lie inside the pin shape.
- expect(): relations between the constants that a drawing relies on. When one does not hold
  (a constant was edited), the cell is still written and a warning naming the rule goes to
  stderr: the kit DRC and LVS decide.
"""
import math
import sys
import types

import klayout.db as db

DBU = 0.001  # um per database unit (the kit's GDS uses 1 nm)
GRID = 0.005  # manufacturing grid, SG13G2 Layout Rules, Rev. 0.4, section 3.1
EPS = 1e-9  # float tolerance of the relation checks (um)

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
LABEL_SIZE = 0.1         # text height of the pin labels

# ---- design rules (um), SG13G2 Layout Rules, Rev. 0.4, section 5
NW_ENC_PACT = 0.31       # NW.c   NWell enclosure of P+Activ
NW_SPACE_NACT = 0.31     # NW.d   NWell space to external N+Activ
NW_ENC_NTIE = 0.24       # NW.e   NWell enclosure of NWell tie (N+Activ)
NW_SPACE_PTIE = 0.24     # NW.f   NWell space to substrate tie (P+Activ)
ACT_SPACE = 0.21         # Act.b  Activ space
ACT_EXT = 0.23           # Act.c  Activ drain/source extension beyond a gate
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
# HORIZONTAL PITCH 0.42 OFFSET 0, LAYER Metal2 DIRECTION VERTICAL PITCH 0.48 OFFSET 0.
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

# ---- derived row geometry ---------------------------------------------------------------
TIE_Y1 = TIE_ACT_H / 2                       # top of the substrate tie Activ
NTIE_Y0 = CELL_H - TIE_ACT_H / 2             # bottom of the NWell tie Activ
PSD_Y1 = NTIE_Y0 - PSD_SPACE_NTIE            # top of the PMOS pSD region (pSD.d1)
NWELL_Y1 = CELL_H + TIE_ACT_H / 2 + NW_ENC_NTIE   # NWell top (NW.e)
N_Y0 = max(TIE_Y1 + PSD_ENC_PTIE + PSD_SPACE_NGATE,   # pSD.j (tie pSD to NFET gate)
           TIE_Y1 + ACT_SPACE)                        # Act.b
P_Y1 = min(PSD_Y1 - PSD_ENC_PGATE, NTIE_Y0 - ACT_SPACE)  # pSD.i, Act.b
GATE_Y0 = N_Y0 - GAT_ENDCAP                      # bottom of a gate over the N row (Gat.c)
GATE_Y1 = P_Y1 + GAT_ENDCAP                      # top of a gate over the P row (Gat.c)
HALF_CNT = CNT_W / 2
HALF_GATE = GAT_W / 2
ACT_END = HALF_CNT + CNT_ACT_ENC                 # contact centre to Activ end (Cnt.c)
CH = GAT_W / 2 + CNT_ACT_GAT_SPACE + HALF_CNT    # gate centre to S/D contact centre (Cnt.f)
UNC = GAT_W + GAT_SPACE                          # gate pitch without a contact between (Gat.b)
BRK = 2 * ACT_END + ACT_SPACE                    # contact to contact across an Activ gap
CNT_PITCH = CNT_W + CNT_SPACE
# Activ to boundary: half the Activ space (self-abutment, Act.b) and pSD.c with the pSD edge
EDGE_ACT = max(ACT_SPACE / 2, PSD_ENC_PACT - PSD_EXT_X)
PAD = CNT_W + 2 * CNT_GAT_ENC                    # GatPoly contact pad (Cnt.d)
# Via1 landing half sizes (access points): along its endcap sides, across them
LAND_LONG = V1_W / 2 + V1_ENDCAP                 # V1.a, V1.c1
LAND_SHORT = V1_W / 2 + V1_ENC                   # V1.a, V1.c


def snap(v):
    """um -> database units on the manufacturing grid."""
    g = round(v / GRID)
    return int(round(g * GRID / DBU))


def m2_track(x):
    """The Metal2 track (x = k * M2_PITCH) nearest to x."""
    return round(x / M2_PITCH) * M2_PITCH


def m1_track_above(y):
    """The lowest Metal1 track (y = j * M1_PITCH) at or above y."""
    return math.ceil(y / M1_PITCH - EPS) * M1_PITCH


def landing(x, y, endcaps):
    """The Metal1 landing of a Via1 centred on (x, y): endcaps "x" (V1.c1 left and right, V1.c
    above and below) or "y" (V1.c1 above and below)."""
    hx, hy = (LAND_LONG, LAND_SHORT) if endcaps == "x" else (LAND_SHORT, LAND_LONG)
    return (x - hx, y - hy, x + hx, y + hy)


class Rows:
    """The N and P device rows of one cell, written as floor plans (see the module's
    docstring), placed: x.<col> is each column's x; stripes["N"] and stripes["P"] list each
    Activ stripe as (tokens, (y0, y1)), a token (kind, net, col) with kind "c" contact,
    "g" gate, "u" uncontacted node. n_w and p_w: the device width of every stripe of the row,
    or one a stripe, and a stripe's may be one a gate (a stepped stripe, see Cell._stepped);
    the N stripes start at N_Y0, the P stripes end at P_Y1.
    at_least: {col: f(x)}, a minimum x of col from the columns placed before it (x.<col>);
    centred: contacts, each between two gates of one row, placed after all other columns
    midway between their gates (and at least their at_least)."""

    def __init__(self, n, p, n_w, p_w, at_least=None, centred=(), n_y0=None, p_y1=None):
        self.items = {"N": self._parse("N", n), "P": self._parse("P", p)}
        widths = {"N": n_w, "P": p_w}
        # the N stripes' lower edge and the P stripes' upper edge: N_Y0 and P_Y1 unless given,
        # for the row or one a stripe (a row moved off a GatPoly strap, see Cell.gate_strap)
        edges = {"N": N_Y0 if n_y0 is None else n_y0, "P": P_Y1 if p_y1 is None else p_y1}
        self.edge = {}            # (row, stripe index) -> that edge
        self.stripes = {}
        self.gate_w = {}          # (row, stripe index) -> one width a gate (stepped stripes)
        for row, stripes in self.items.items():
            w = widths[row]
            w = list(w) if isinstance(w, (list, tuple)) else [w] * len(stripes)
            if len(w) != len(stripes):
                raise ValueError(f"{row} row: {len(stripes)} stripes, {len(w)} widths")
            # a stripe's width may be one a gate (a stepped stripe): its y span is the widest
            self.gate_w.update({(row, i): tuple(wi) for i, wi in enumerate(w)
                                if isinstance(wi, (list, tuple))})
            w = [max(wi) if isinstance(wi, (list, tuple)) else wi for wi in w]
            e = edges[row]
            e = list(e) if isinstance(e, (list, tuple)) else [e] * len(stripes)
            if len(e) != len(stripes):
                raise ValueError(f"{row} row: {len(stripes)} stripes, {len(e)} row edges")
            self.edge.update({(row, i): ei for i, ei in enumerate(e)})
            self.stripes[row] = [(s, (ei, ei + wi) if row == "N" else (ei - wi, ei))
                                 for s, wi, ei in zip(stripes, w, e)]
        self.centred = set(centred)
        self._place(at_least or {})
        self.n_y1 = max(y1 for _, (_, y1) in self.stripes["N"])   # top of the N row
        self.p_y0 = min(y0 for _, (y0, _) in self.stripes["P"])   # bottom of the P row
        # the lowest gate contact above the N row (Cnt.e) and the top contacts of the N row
        self.channel_y = self.n_y1 + CNT_GAT_ACT_SPACE + HALF_CNT
        self.n_top_cnt = self.n_y1 - CNT_ACT_ENC - HALF_CNT
        self.right = max(getattr(self.x, s[-1][2]) for r in self.stripes.values()
                         for s, _ in r) + ACT_END              # rightmost Activ edge

    @staticmethod
    def _parse(row, text):
        """[[(kind, net, col)]] a stripe: kind 'g' gate, 'c' contact, 'u' uncontacted node."""
        stripes = [[]]
        for tok in text.split():
            if tok == "|":
                stripes.append([])
                continue
            gate = tok.startswith("[") and tok.endswith("]")
            net, _, col = tok.strip("[]").partition(":")
            if gate and not col:
                raise ValueError(f"{row} row: gate {tok} names no column")
            stripes[-1].append(("g" if gate else "c" if col else "u", net, col))
        for s in stripes:
            kinds = "".join(k for k, _, _ in s)
            if (not s or kinds[0] != "c" or kinds[-1] != "c"
                    or any((k == "g") != (i % 2 == 1) for i, k in enumerate(kinds))):
                raise ValueError(f"{row} row: a stripe runs contact, gate, node, gate, ..., "
                                 f"contact: {' '.join(t[1] for t in s)}")
        return stripes

    def _place(self, at_least):
        """Each column as far left as its left neighbours in either row and its own minimum
        allow; centred contacts last, midway between their gates."""
        need = {}     # col -> [(left col or None, distance)]
        order = []

        def edge(a, b, d):
            for c in (a, b):
                if c is not None and c not in need:
                    need[c] = []
                    order.append(c)
            need[b].append((a, d))

        between = {}
        for row, stripes in self.items.items():
            prev_c = None
            for s in stripes:
                first = s[0][2]
                if prev_c is None:
                    edge(None, first, EDGE_ACT + ACT_END)
                else:
                    edge(prev_c, first, BRK)
                for i in range(1, len(s) - 1, 2):
                    a, g, b = s[i - 1], s[i], s[i + 1]
                    if i == 1:
                        edge(a[2], g[2], CH)
                    if i + 2 < len(s):
                        g2 = s[i + 2][2]
                        if b[0] == "u":
                            edge(g[2], g2, UNC)
                        elif b[2] in self.centred:
                            between[b[2]] = (g[2], g2)
                            edge(g[2], g2, CH + CH)
                        else:
                            edge(g[2], b[2], CH)
                            edge(b[2], g2, CH)
                    else:
                        edge(g[2], b[2], CH)
                prev_c = s[-1][2]
        for c in sorted(self.centred):
            if c not in between or c in need:
                raise ValueError(f"centred column {c} is not a contact between two gates "
                                 f"of one row only")
        placed = {}
        x = types.SimpleNamespace()
        pending = [c for c in order if c not in self.centred]
        while pending:
            ready = [c for c in pending if all(a is None or a in placed for a, _ in need[c])]
            if not ready:
                raise ValueError(f"columns {pending} are ordered differently in the two rows")
            c = ready[0]
            pending.remove(c)
            cands = [d if a is None else placed[a] + d for a, d in need[c]]
            if c in at_least:
                cands.append(at_least[c](x))
            placed[c] = max(cands)
            setattr(x, c, placed[c])
        self.warnings = []
        for c in between:
            g1, g2 = between[c]
            cands = [placed[g1] + CH, (placed[g1] + placed[g2]) / 2]
            if c in at_least:
                cands.append(at_least[c](x))
            placed[c] = max(cands)
            setattr(x, c, placed[c])
            if placed[c] > placed[g2] - CH + EPS:
                self.warnings.append(f"Cnt.f (contact {c} to the gate on {g2})")
        self.x = x

    def stripe_of(self, row, col):
        """(y0, y1) of the Activ stripe that holds contact column col in row."""
        for s, ys in self.stripes[row]:
            if any(k == "c" and c == col for k, _, c in s):
                return ys
        raise KeyError(f"{row} row has no contact column {col}")

    def net(self, row, col):
        for s, _ in self.stripes[row]:
            for k, net, c in s:
                if c == col and k == "c":
                    return net
        raise KeyError(f"{row} row has no contact column {col}")


class Cell:
    """One cell being drawn: shapes go into one region a layer, merged when written (Cont
    squares stay apart); pins and labels are written as drawn."""

    def __init__(self, name):
        self.name = name
        self.regions = {}
        self.pins = []            # (name, [boxes]) in the order drawn, then VDD and VSS
        self.rail_pins = []
        self.accesses = []        # (pin name, landing box, x, y)
        self.warnings = []
        self.rows_ = None
        self.contacted = set()    # (row, col) whose S/D contacts are drawn
        self.width = None
        self.vss = self.vdd = None

    # ---- relations ---------------------------------------------------------------------
    def expect(self, cond, rule):
        """A relation between the constants that the drawing relies on (see the module's
        docstring); rule names the rule id and the shapes."""
        if not cond:
            self.warnings.append(rule)

    # ---- shapes ------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        r = self.regions.setdefault(layer, db.Region())
        r.insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))
        return (x0, y0, x1, y1)

    def m1(self, x0, y0, x1, y1):
        return self.box(L_METAL1, x0, y0, x1, y1)

    def vwire(self, x, y0, y1):
        """Metal1 one contact wide centred on x."""
        return self.m1(x - HALF_CNT, y0, x + HALF_CNT, y1)

    def hwire(self, y, x0, x1):
        """Metal1 one contact high centred on y."""
        return self.m1(x0, y - HALF_CNT, x1, y + HALF_CNT)

    def cont(self, xc, yc):
        self.box(L_CONT, xc - HALF_CNT, yc - HALF_CNT, xc + HALF_CNT, yc + HALF_CNT)

    # ---- row template ------------------------------------------------------------------
    def template(self, right=0.0):
        """Boundary, NWell, pSD, ties, rails and their pins; the width is the least multiple
        of the site that holds the rows' Activ (EDGE_ACT to the boundary) and reaches `right`
        (the script's rightmost Metal1 and half of M1.b). Returns the width."""
        r = self.rows_.right if self.rows_ else 0.0
        width = math.ceil((max(r + EDGE_ACT, right) - EPS) / SITE_W) * SITE_W
        self.width = width
        self.box(L_PRBOUNDARY, 0, 0, width, CELL_H)
        self.box(L_NWELL, -NWELL_EXT_X, NWELL_Y0, width + NWELL_EXT_X, NWELL_Y1)
        self.box(L_PSD, -PSD_EXT_X, PSD_Y0, width + PSD_EXT_X, PSD_Y1)
        self.box(L_PSD, -PSD_EXT_X, -TIE_Y1 - PSD_ENC_PTIE,
                 width + PSD_EXT_X, TIE_Y1 + PSD_ENC_PTIE)
        self.expect(NWELL_Y0 - TIE_Y1 >= NW_SPACE_PTIE - EPS, "NW.f")
        self.box(L_ACTIV, 0, -TIE_Y1, width, TIE_Y1)
        self.box(L_ACTIV, 0, NTIE_Y0, width, CELL_H + TIE_ACT_H / 2)
        self.vss = self.m1(0, -RAIL_W / 2, width, RAIL_W / 2)
        self.vdd = self.m1(0, CELL_H - RAIL_W / 2, width, CELL_H + RAIL_W / 2)
        x = TIE_CNT_X0
        while x + CNT_W <= width - TIE_CNT_X0 + EPS:
            self.cont(x + HALF_CNT, 0)
            self.cont(x + HALF_CNT, CELL_H)
            x += TIE_CNT_PITCH
        self.rail_pins = [("VDD", [self.vdd]), ("VSS", [self.vss])]
        return width

    # ---- devices -----------------------------------------------------------------------
    def rows(self, n, p, n_w, p_w, at_least=None, centred=(), n_y0=None, p_y1=None):
        """Place the N and P rows (Rows, same arguments) and draw their Activ stripes and
        gates (a gate's GatPoly spans the rows it crosses, Gat.c beyond); returns the Rows,
        whose x holds the columns."""
        rows = Rows(n, p, n_w, p_w, at_least, centred, n_y0, p_y1)
        self.rows_ = rows
        self.warnings += rows.warnings
        x = vars(rows.x)
        gate_rows = {}
        for row, stripes in rows.stripes.items():
            for i, (s, (y0, y1)) in enumerate(stripes):
                if (row, i) in rows.gate_w:
                    self._stepped(row, s, rows.gate_w[row, i], x, rows.edge[row, i])
                else:
                    self.box(L_ACTIV, x[s[0][2]] - ACT_END, y0, x[s[-1][2]] + ACT_END, y1)
                for k, _, c in s:
                    if k == "g":
                        gate_rows.setdefault(c, []).append((y0, y1))
                if row == "N":
                    self.expect(NWELL_Y0 - y1 >= NW_SPACE_NACT - EPS, "NW.d")
                    self.expect(PSD_Y0 - y1 >= max(PSD_SPACE_NGATE, PSD_SPACE_NACT) - EPS, "pSD.j")
                else:
                    self.expect(y0 >= NWELL_Y0 + NW_ENC_PACT - EPS, "NW.c")
                    self.expect(y0 >= PSD_Y0 + PSD_ENC_PGATE - EPS, "pSD.i")
        self.expect(GATE_Y0 - TIE_Y1 >= GAT_ACT_SPACE - EPS
                    and NTIE_Y0 - GATE_Y1 >= GAT_ACT_SPACE - EPS, "Gat.d")
        for c, spans in gate_rows.items():
            y0 = min(a for a, _ in spans) - GAT_ENDCAP
            y1 = max(b for _, b in spans) + GAT_ENDCAP
            self.box(L_GATPOLY, x[c] - HALF_GATE, y0, x[c] + HALF_GATE, y1)
        return rows

    def _stepped(self, row, s, widths, x, edge=None):
        """Activ of a stepped stripe: one rectangle a gate, as wide as its device, from the N
        row's bottom (P row's top). Between two gates of one width the rectangles meet; a
        narrower device's rectangle runs on under its wider neighbour's gate, and the wider
        one's ends GAT_ACT_SPACE from the narrower gate (Gat.d) and, over an uncontacted
        node, ACT_EXT beyond its own gate (Act.c). A contact on a step column must lie in the
        narrower device's span (Cnt.c): the script limits those contacts."""
        gates = [j for j, t in enumerate(s) if t[0] == "g"]
        if len(widths) != len(gates):
            raise ValueError(f"{row} row: {len(gates)} gates, {len(widths)} widths")
        for k, j in enumerate(gates):
            xg, wk = x[s[j][2]], widths[k]
            ends = []
            for d in (-1, 1):
                n = k + d
                if not 0 <= n < len(gates):
                    ends.append(x[s[j + d][2]] + d * ACT_END)
                    continue
                xn, wn, t = x[s[gates[n]][2]], widths[n], s[j + d]
                if wn >= wk - EPS:
                    ends.append(xn)
                    continue
                near = xn - d * (HALF_GATE + GAT_ACT_SPACE)       # Gat.d to the narrower gate
                if t[0] == "c":
                    # over the contact column (Cnt.c), no nearer the narrower gate than Gat.d
                    cover = x[t[2]] + d * ACT_END
                    e = cover if d * (cover - near) <= EPS else near
                else:
                    e = xg + d * (HALF_GATE + ACT_EXT)
                    self.expect(d * (near - e) >= -EPS, f"Gat.d (step on {row} row by {t[1]})")
                self.expect(d * (e - xg) - HALF_GATE >= ACT_EXT - EPS,
                            f"Act.c (step on {row} row by {t[1]})")
                ends.append(e)
            e = (N_Y0 if row == "N" else P_Y1) if edge is None else edge
            y0, y1 = (e, e + wk) if row == "N" else (e - wk, e)
            self.box(L_ACTIV, ends[0], y0, ends[1], y1)

    def gate_strap(self, cols, side):
        """A GatPoly strap joining the ends of the gate stripes on the columns at x in cols,
        above the P row (side "top") or below the N row ("bottom"), GAT_ACT_SPACE from the row
        and from the tie's Activ (Gat.d). Only gates of one net may lie between the first and
        the last column in that row. Returns the strap box."""
        if side == "top":
            y0, y1 = P_Y1 + GAT_ACT_SPACE, NTIE_Y0 - GAT_ACT_SPACE
            self.expect(y0 - (P_Y1 - CNT_ACT_ENC) >= CNT_ACT_GAT_SPACE - EPS
                        and (CELL_H - HALF_CNT) - y1 >= CNT_ACT_GAT_SPACE - EPS, "Cnt.f (top strap)")
        else:
            y0, y1 = TIE_Y1 + GAT_ACT_SPACE, N_Y0 - GAT_ACT_SPACE
            self.expect((N_Y0 + CNT_ACT_ENC) - y1 >= CNT_ACT_GAT_SPACE - EPS
                        and y0 - HALF_CNT >= CNT_ACT_GAT_SPACE - EPS, "Cnt.f (bottom strap)")
        self.expect(y1 - y0 >= GAT_W - EPS, f"Gat.a ({side} strap)")
        return self.box(L_GATPOLY, min(cols) - HALF_GATE, y0, max(cols) + HALF_GATE, y1)

    def gate_pad(self, x_gate, x_cnt, y):
        """A gate contact: Cont at (x_cnt, y) in a GatPoly pad PAD high (Cnt.d) that reaches
        the gate stripe on x_gate. Returns the pad box. The script's Metal1 covers the Cont
        (M1.c, M1.c1)."""
        pad = self.box(L_GATPOLY, min(x_cnt - PAD / 2, x_gate - HALF_GATE), y - PAD / 2,
                       max(x_cnt + PAD / 2, x_gate + HALF_GATE), y + PAD / 2)
        self.cont(x_cnt, y)
        return pad

    def contacts(self, row, col, from_top=True, max_n=None):
        """Cont squares in the contact column col of row, Cnt.b apart and Cnt.c inside the
        Activ stripe, from its top (or bottom), at most max_n; returns (ylo, yhi), the outer
        edges of the contacts placed."""
        xc = getattr(self.rows_.x, col)
        y0, y1 = self.rows_.stripe_of(row, col)
        self.contacted.add((row, col))
        lo = y0 + CNT_ACT_ENC
        hi = y1 - CNT_ACT_ENC
        n = max(1, int(math.floor((hi - lo - CNT_W) / CNT_PITCH + EPS)) + 1)
        if max_n is not None:
            n = min(n, max_n)
        ys = []
        for i in range(n):
            yc = hi - HALF_CNT - i * CNT_PITCH if from_top else lo + HALF_CNT + i * CNT_PITCH
            self.cont(xc, yc)
            ys.append(yc)
        return min(ys) - HALF_CNT, max(ys) + HALF_CNT

    def to_rail(self, row, col, max_n=None, endcaps="y"):
        """A supply contact column (VSS in the N row, VDD in the P row): contacts from the
        rail's side and a Metal1 strap to the rail, with the M1.c1 endcap at its far end
        (endcaps "y") or on its left and right (endcaps "x"). Returns (ylo, yhi) of the
        contacts."""
        net = self.rows_.net(row, col)
        want = "VSS" if row == "N" else "VDD"
        if net != want:
            raise ValueError(f"{row} row column {col} is {net}, not {want}")
        xc = getattr(self.rows_.x, col)
        lo, hi = self.contacts(row, col, from_top=(row == "P"), max_n=max_n)
        e = M1_ENDCAP if endcaps == "x" else 0.0
        if row == "N":
            top = hi if endcaps == "x" else hi + M1_ENDCAP
            self.m1(xc - HALF_CNT - e, 0, xc + HALF_CNT + e, top)
        else:
            bot = lo if endcaps == "x" else lo - M1_ENDCAP
            self.m1(xc - HALF_CNT - e, bot, xc + HALF_CNT + e, CELL_H)
        return lo, hi

    # ---- pins --------------------------------------------------------------------------
    def pin(self, name, *boxes):
        """A pin: its rectangles (abutting) on Metal1 and the pin layer, the label at the
        centre of the first. Returns the first box."""
        for b in boxes:
            self.m1(*b)
        self.pins.append((name, list(boxes)))
        return boxes[0]

    def access(self, name, x, y, endcaps):
        """An access point of pin name: (x, y) on a Metal2 and a Metal1 track, its landing
        (see landing()) inside the pin's shape; checked when written."""
        self.accesses.append((name, landing(x, y, endcaps), x, y))

    def _check_access(self):
        shapes = {}
        for name, boxes in self.pins + self.rail_pins:
            r = shapes.setdefault(name, db.Region())
            for b in boxes:
                r.insert(db.Box(*[snap(v) for v in b]))
        for name, land, x, y in self.accesses:
            on_tracks = (abs(x / M2_PITCH - round(x / M2_PITCH)) < 1e-6
                         and abs(y / M1_PITCH - round(y / M1_PITCH)) < 1e-6)
            self.expect(on_tracks, f"tracks (access point of {name} at {x:.3f}, {y:.3f})")
            inside = name in shapes and (db.Region(db.Box(*[snap(v) for v in land]))
                                         - shapes[name].merged()).is_empty()
            self.expect(inside, f"V1.c1 (landing of {name} at {x:.3f}, {y:.3f} in the pin)")

    # ---- output ------------------------------------------------------------------------
    def write(self, path):
        """Write the cell, flat, as GDS (no time stamps)."""
        self._check_access()
        for row, stripes in (self.rows_.stripes.items() if self.rows_ else ()):
            for s, _ in stripes:
                for k, net, col in s:
                    self.expect(k != "c" or (row, col) in self.contacted,
                                f"Cnt (no contacts drawn in {row} row column {col}, {net})")
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(self.name)
        for layer in sorted(self.regions):
            li = layout.layer(*layer)
            merged = self.regions[layer] if layer == L_CONT else self.regions[layer].merged()
            polys = sorted(merged.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.to_s()))
            for p in polys:
                cell.shapes(li).insert(p)
        pin_li = layout.layer(*L_METAL1_PIN)
        txt_li = layout.layer(*L_METAL1_TEXT)
        for name, boxes in self.pins + self.rail_pins:
            for (x0, y0, x1, y1) in boxes:
                cell.shapes(pin_li).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))
            x0, y0, x1, y1 = boxes[0]
            t = db.Text(name, db.Trans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
            t.size = snap(LABEL_SIZE)
            cell.shapes(txt_li).insert(t)
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        layout.write(path, opt)


def main(build, doc, argv=None):
    """Command line of a cell script: `<script> OUT.gds`; build() returns the Cell. Warnings
    of relations not met go to stderr; the GDS is written in any case."""
    argv = sys.argv if argv is None else argv
    if len(argv) != 2:
        sys.stderr.write(doc.split("\n\n")[1] + "\n")
        return 2
    cell = build()
    cell.write(argv[1])
    for w in cell.warnings:
        sys.stderr.write(f"{cell.name}: warning: drawing relation not met: {w}\n")
    return 0
