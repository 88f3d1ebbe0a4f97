"""Planted stqa cases of the tap-policy family (stqa/families/taps.py), called by
tests/cases/stqa/make_cases.py.

add(case, b, ctx): case(name, must=[(rule, item)], must_not=[...], exact=..., entry=..., **draw
overrides) draws one case cell; b is make_cases.Base (geometry derived from the rule table).

Every case lists the family's other items as must_not, so one item can fail while the others
pass. The base cell's template draws an ntap strip under the VDD rail and a ptap strip under the
VSS rail (y 3.63 .. 3.93 and -0.15 .. 0.15) with Cont every site; its P+Activ in NWell and its
N+Activ in the substrate lie within 2 um of them. The latch-up distances come from the rule
table (TAPS_NWELL_DIST, TAPS_SUBSTRATE_DIST); the wide cases put the ties at the left end of a
cell wider than that distance (W, a case parameter) and the judged Activ at it and one grid step
past it, straight along the rail and diagonally (dx, dy on the grid with the Euclidean distance
just inside and just outside the limit, where the larger of dx and dy is inside it).
"""
import math

import klayout.db as db

# the family's items: each case must not report those it does not plant
ITEMS = [("TAPS_POLICY", "taps"), ("TAPS_NTAP", "ntap"), ("TAPS_PTAP", "ptap"), ("TAPS_NWELL_DIST", "NWell"),
         ("TAPS_SUBSTRATE_DIST", "substrate"), ("TAPS_TAPLESS", "VDD rail"), ("TAPS_TAPLESS", "VSS rail")]
NOT_MEASURED = [("TAPS_NTAP", "all"), ("TAPS_PTAP", "all"), ("TAPS_NWELL_DIST", "all"),
                ("TAPS_SUBSTRATE_DIST", "all"), ("TAPS_TAPLESS", "all")]
TAPLESS = {"taps": "tapless"}


def diagonal(r, g, dy):
    """(dx inside, dx outside): the grid multiples dx around sqrt(r^2 - dy^2) (all in database
    units), the first with hypot(dx, dy) <= r, the next one grid step farther with it > r."""
    dx = int(math.sqrt(r * r - dy * dy)) // g * g
    while math.hypot(dx + g, dy) <= r:
        dx += g
    while math.hypot(dx, dy) > r:
        dx -= g
    return dx, dx + g


def add(case, b, ctx):
    g, H, site = b.step, b.H, b.site
    ACT, CONT, PSD = b.l_activ, b.l_cont, b.l_psd
    W = b.W

    def tcase(name, must=(), cross=(), **kw):
        """cross: findings of the template family (stqa/families/template.py) that the case's
        drawing makes true as well (a tie moved into pSD puts pSD past the side edges ...)."""
        must = list(must)
        kw.setdefault("must_extra", list(cross))
        extra_must = kw.pop("must_extra")
        case(name, must=must + extra_must, must_not=[m for m in ITEMS + NOT_MEASURED if m not in must],
             exact=True, **kw)

    def rail_conts(width, key, boxes):
        """The template's Cont on a rail (key cont_ntap / cont_ptap) that lie inside one of boxes."""
        return [(lay, c) for lay, c in b.template_shapes(width)[key]
                if any(bx.contains(c.p1) and bx.contains(c.p2) for bx in boxes)]

    ntap_box = b.template["ntap"][0][1]     # (0, 3.63; W, 3.93)
    ptap_box = b.template["ptap"][0][1]     # (0, -0.15; W, 0.15)
    nt_lo, nt_hi = ntap_box.bottom, ntap_box.top
    pt_lo, pt_hi = ptap_box.bottom, ptap_box.top
    psd_pmos = b.template["psd_pmos"][0][1]  # (-0.07, 1.76; W + 0.07, 3.60)
    psd_ptap = b.template["psd_ptap"][0][1]  # (-0.07, -0.18; W + 0.07, 0.18)
    ov = -psd_pmos.left                      # pSD past each side edge (0.07)

    # ---- TAPS_NTAP: missing; in pSD (a P+ strip); not under the rail (tied by a Metal1 strap);
    # with no Cont; with its Cont outside the rail's Metal1. No ntap joined: TAPS_NWELL_DIST
    # cannot be measured for the base cell's P+Activ and is reported (not measured)
    lost_n = [("TAPS_NTAP", "ntap"), ("TAPS_NWELL_DIST", "NWell")]
    tcase("taps_ntap_missing", lost_n, template={"ntap": [], "cont_ntap": []})
    tcase("taps_ntap_in_psd", lost_n, extra=[(PSD, db.Box(0, nt_lo, W, nt_hi))],
          cross=[("TEMPLATE_PSD_INSIDE", "left"), ("TEMPLATE_PSD_INSIDE", "right")])
    # the ntap moved into the PMOS row, in a hole of the pSD, Cont to a Metal1 strap that joins
    # the VDD rail: joined to the rail through Cont and Metal1, but not under the rail
    nt = db.Box(200 * g, 530 * g, 320 * g, 590 * g)                   # x 1.0 .. 1.6, y 2.65 .. 2.95
    hole = db.Box(nt.left - 14 * g, 500 * g, nt.right + 14 * g, 620 * g)
    psd_holed = [(PSD, db.Box(psd_pmos.left, psd_pmos.bottom, psd_pmos.right, hole.bottom)),
                 (PSD, db.Box(psd_pmos.left, hole.top, psd_pmos.right, psd_pmos.top)),
                 (PSD, db.Box(psd_pmos.left, hole.bottom, hole.left, hole.top)),
                 (PSD, db.Box(hole.right, hole.bottom, psd_pmos.right, hole.top))]
    strap_n = db.Box(nt.center().x - 30 * g, nt.bottom, nt.center().x + 30 * g, b.vdd[0] + 8 * g)
    cont_n = db.Box(nt.center().x - 16 * g, nt.center().y - 16 * g, nt.center().x + 16 * g, nt.center().y + 16 * g)
    # (8 sites wide, so that the hole in the pSD keeps the template's distances from the edges)
    W8 = 2 * W
    psd_holed = [(lay, db.Box(bx.left, bx.bottom, W8 + ov if bx.right == psd_pmos.right else bx.right, bx.top))
                 for lay, bx in psd_holed]
    tcase("taps_ntap_not_under", lost_n, W=W8,
          template={"ntap": [(ACT, nt)], "cont_ntap": [(CONT, cont_n)], "psd_pmos": psd_holed}, extra_m1=[strap_n])
    tcase("taps_ntap_no_cont", lost_n, template={"cont_ntap": []})
    # the ntap reaches down below the rail (pSD lowered to keep clear of it); its Cont sits there
    nt_tall = db.Box(0, 660 * g, W, nt_hi)                             # y 3.30 .. 3.93
    conts_low = [(CONT, db.Box(c.left, 670 * g, c.right, 702 * g)) for _, c in b.template["cont_ntap"]]
    tcase("taps_ntap_cont_off_rail", lost_n,
          template={"ntap": [(ACT, nt_tall)], "cont_ntap": conts_low,
                    "psd_pmos": [(PSD, db.Box(psd_pmos.left, psd_pmos.bottom, psd_pmos.right, 640 * g))]},
          cross=[("TEMPLATE_PSD_PMOS_BAND", "left PMOS band"), ("TEMPLATE_PSD_PMOS_BAND", "right PMOS band")])

    # ---- TAPS_PTAP: the same four
    lost_p = [("TAPS_PTAP", "ptap"), ("TAPS_SUBSTRATE_DIST", "substrate")]
    tcase("taps_ptap_missing", lost_p, template={"ptap": [], "cont_ptap": []})
    tcase("taps_ptap_no_psd", lost_p, template={"psd_ptap": []},
          cross=[("TEMPLATE_PSD_KEEPOUT", "left ptap band N+ Activ"), ("TEMPLATE_PSD_KEEPOUT", "right ptap band N+ Activ")])
    pt = db.Box(240 * g, 70 * g, 360 * g, 120 * g)                    # x 1.2 .. 1.8, y 0.35 .. 0.60
    strap_p = db.Box(pt.center().x - 30 * g, b.vss[1] - 8 * g, pt.center().x + 30 * g, pt.top)
    cont_p = db.Box(pt.center().x - 16 * g, pt.center().y - 16 * g, pt.center().x + 16 * g, pt.center().y + 16 * g)
    psd_p = (PSD, db.Box(pt.left - 14 * g, pt.bottom - 14 * g, pt.right + 14 * g, pt.top + 14 * g))
    tcase("taps_ptap_not_under", lost_p, W=W8,
          template={"ptap": [(ACT, pt)], "cont_ptap": [(CONT, cont_p)]}, extra=[psd_p], extra_m1=[strap_p])
    tcase("taps_ptap_no_cont", lost_p, template={"cont_ptap": []})
    pt_tall = db.Box(0, pt_lo, W, 110 * g)                             # y -0.15 .. 0.55
    conts_high = [(CONT, db.Box(c.left, 60 * g, c.right, 92 * g)) for _, c in b.template["cont_ptap"]]
    tcase("taps_ptap_cont_off_rail", lost_p,
          template={"ptap": [(ACT, pt_tall)], "cont_ptap": conts_high,
                    "psd_ptap": [(PSD, db.Box(psd_ptap.left, psd_ptap.bottom, psd_ptap.right, 116 * g))]},
          cross=[("TEMPLATE_PSD_NMOS_HALF", "left"), ("TEMPLATE_PSD_NMOS_HALF", "right")])

    # ---- TAPS_NWELL_DIST, TAPS_SUBSTRATE_DIST: wide cells, ties at the left end only
    rn, rp = ctx.rule_dbu("TAPS_NWELL_DIST"), ctx.rule_dbu("TAPS_SUBSTRATE_DIST")
    Wd = (max(rn, rp) // site + 8) * site                              # 48 sites, 23.04 um
    tie_end = 174 * g                                                  # ties from x 0 to 0.87
    act_w = 100 * g                                                    # judged Activ 0.5 wide
    ntap_l = db.Box(0, nt_lo, tie_end, nt_hi)
    ptap_l = db.Box(0, pt_lo, tie_end, pt_hi)
    left_ties = {"ntap": [(ACT, ntap_l)], "cont_ntap": rail_conts(Wd, "cont_ntap", [ntap_l]),
                 "ptap": [(ACT, ptap_l)], "cont_ptap": rail_conts(Wd, "cont_ptap", [ptap_l])}

    def pplus_rail(x1):
        """P+Activ beside the ntap (its rows), far edge at x1, with its own pSD."""
        a = db.Box(x1 - act_w, nt_lo, x1, nt_hi)
        return [(ACT, a), (PSD, db.Box(a.left - 14 * g, a.bottom - 6 * g, a.right + 14 * g, a.top + 6 * g))]

    def psd_ptap_holed(width, boxes):
        """The template's pSD over the ptap, with a hole around each of boxes (N+Activ)."""
        r = db.Region(db.Box(psd_ptap.left, psd_ptap.bottom, width + ov, psd_ptap.top))
        for bx in boxes:
            r -= db.Region(db.Box(bx.left - 40 * g, psd_ptap.bottom, bx.right + 40 * g, psd_ptap.top))
        return [(PSD, p.bbox()) for p in r.each()]

    def nplus_rail(x1):
        return db.Box(x1 - act_w, pt_lo, x1, pt_hi)

    for tag, d in (("at_limit", 0), ("past_limit", g)):
        must_n = [("TAPS_NWELL_DIST", "NWell")] if d else []
        must_p = [("TAPS_SUBSTRATE_DIST", "substrate")] if d else []
        tcase(f"taps_nwell_dist_{tag}", must_n, W=Wd, template=dict(left_ties),
              extra=pplus_rail(tie_end + rn + d))
        nb = nplus_rail(tie_end + rp + d)
        tcase(f"taps_substrate_dist_{tag}", must_p, W=Wd, template=dict(left_ties, psd_ptap=psd_ptap_holed(Wd, [nb])),
              extra=[(ACT, nb)])
    # diagonal: P+Activ in the PMOS row, its lower far corner dy below the ntap's lower edge;
    # N+Activ in the NMOS row, its upper far corner dy above the ptap's upper edge
    dy = 266 * g                                                        # 1.33 um
    for tag, k in (("diag_in", 0), ("diag_out", 1)):
        dxn = diagonal(rn, g, dy)[k]
        a = db.Box(tie_end + dxn - act_w, nt_lo - dy, tie_end + dxn, nt_lo - dy + 60 * g)
        tcase(f"taps_nwell_dist_{tag}", [("TAPS_NWELL_DIST", "NWell")] if k else [], W=Wd,
              template=dict(left_ties), extra=[(ACT, a)])
        dxp = diagonal(rp, g, dy)[k]
        a = db.Box(tie_end + dxp - act_w, pt_hi + dy - 60 * g, tie_end + dxp, pt_hi + dy)
        tcase(f"taps_substrate_dist_{tag}", [("TAPS_SUBSTRATE_DIST", "substrate")] if k else [], W=Wd,
              template=dict(left_ties), extra=[(ACT, a)])
    # worst of two: ties at both ends, an Activ near each, one 1 grid step and one 2 grid steps
    # past the limit from its nearer tie, in both orders: the worst (2 steps) is reported
    W2 = (2 * max(rn, rp) // site + 8) * site                          # 91 sites, 43.68 um
    ntap_r = db.Box(W2 - tie_end, nt_lo, W2, nt_hi)
    ptap_r = db.Box(W2 - tie_end, pt_lo, W2, pt_hi)
    both_ties = {"ntap": [(ACT, ntap_l), (ACT, ntap_r)],
                 "cont_ntap": rail_conts(W2, "cont_ntap", [ntap_l, ntap_r]),
                 "ptap": [(ACT, ptap_l), (ACT, ptap_r)],
                 "cont_ptap": rail_conts(W2, "cont_ptap", [ptap_l, ptap_r])}
    for tag, dl, dr in (("left_worse", 2 * g, g), ("right_worse", g, 2 * g)):
        # far edges: the left Activ's right edge, the right Activ's left edge
        pl = pplus_rail(tie_end + rn + dl)
        pr = pplus_rail(W2 - tie_end - rn - dr + act_w)
        tcase(f"taps_nwell_dist_two_{tag}", [("TAPS_NWELL_DIST", "NWell")], W=W2, template=dict(both_ties),
              extra=pl + pr)
        nl, nr = nplus_rail(tie_end + rp + dl), nplus_rail(W2 - tie_end - rp - dr + act_w)
        tcase(f"taps_substrate_dist_two_{tag}", [("TAPS_SUBSTRATE_DIST", "substrate")], W=W2,
              template=dict(both_ties, psd_ptap=psd_ptap_holed(W2, [nl, nr])), extra=[(ACT, nl), (ACT, nr)])

    # an ntap ties its own NWell only: P+Activ in a second NWell (an island in the NMOS row,
    # 2.5 um from the ntap in a straight line) has no ntap to be judged against
    island = db.Box(240 * g, 80 * g, 370 * g, 260 * g)                 # x 1.2 .. 1.85, y 0.4 .. 1.3
    pa = db.Box(280 * g, 120 * g, 330 * g, 220 * g)
    tcase("taps_nwell_dist_other_well", [("TAPS_NWELL_DIST", "NWell")], W=2 * W,
          cross=[("TEMPLATE_NWELL_LOWEST", "lowest")],
          extra=[(b.l_nwell, island), (ACT, pa), (PSD, db.Box(pa.left - 14 * g, pa.bottom - 14 * g,
                                                              pa.right + 14 * g, pa.top + 14 * g))])

    # ---- TAPS_TAPLESS: no ties (passes); a tie under one rail (the other rail passes); Activ
    # under the rail with no Cont; a tie off the rail joined to it by a Metal1 strap
    no_ties = {"ntap": [], "cont_ntap": [], "ptap": [], "cont_ptap": []}
    tcase("pass_taps_tapless", [], entry=TAPLESS, template=dict(no_ties))
    tcase("taps_tapless_ntap", [("TAPS_TAPLESS", "VDD rail")], entry=TAPLESS,
          template={"ptap": [], "cont_ptap": []})
    tcase("taps_tapless_ptap", [("TAPS_TAPLESS", "VSS rail")], entry=TAPLESS,
          template={"ntap": [], "cont_ntap": []})
    tcase("taps_tapless_activ_under", [("TAPS_TAPLESS", "VDD rail")], entry=TAPLESS,
          template=dict(no_ties, ntap=[(ACT, ntap_box)]))
    tcase("taps_tapless_strapped", [("TAPS_TAPLESS", "VSS rail")], entry=TAPLESS, W=2 * W,
          template=dict(no_ties, ptap=[(ACT, pt)], cont_ptap=[(CONT, cont_p)]), extra=[psd_p], extra_m1=[strap_p])

    # ---- TAPS_POLICY: none, unknown, not a word; the other rules are then not measured
    lost = [("TAPS_POLICY", "taps")] + NOT_MEASURED
    tcase("taps_policy_missing", lost, entry={})
    tcase("taps_policy_unknown", lost, entry={"taps": "shared"})
    tcase("taps_policy_not_a_word", lost, entry={"taps": True})
