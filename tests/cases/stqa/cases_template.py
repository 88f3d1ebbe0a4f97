"""Planted stqa cases of one rule family (called by tests/cases/stqa/make_cases.py).

add(case, b, ctx): case(name, must=[(rule, item)], must_not=[...], exact=..., entry=..., **draw
overrides) draws one case cell; b is make_cases.Base (geometry derived from the rule table).

Family: NWell and pSD at the cell boundary (stqa/families/template.py, rules TEMPLATE_*). Every
limit of the rule table is drawn at the limit (passes) and one grid step past it on each side of
the limit, at the left and at the right side edge separately (the other side at the template's
value), with the row template of the base cell (b.template_shapes) changed only where the case
says. Greatest / least values judged over several parts are drawn in both orders.
"""
import klayout.db as db


def add(case, b, ctx):
    s, W, H = b.step, b.W, b.H
    Bx = db.Box

    d = ctx.rule_dbu

    NW, PSD, ACT, POLY, M1 = b.l_nwell, b.l_psd, b.l_activ, b.l_poly, ctx.l_m1
    e_min, e_max = d("TEMPLATE_NWELL_EXT_MIN"), d("TEMPLATE_NWELL_EXT_MAX")
    low, depth = d("TEMPLATE_NWELL_LOWER", "y"), d("TEMPLATE_NWELL_LOWER", "depth")
    lowest, top, band = d("TEMPLATE_NWELL_LOWEST"), d("TEMPLATE_NWELL_TOP"), d("TEMPLATE_NWELL_SPAN")
    p0, p1 = d("TEMPLATE_PSD_PTAP_BAND", "ymin"), d("TEMPLATE_PSD_PTAP_BAND", "ymax")
    m0, m1 = d("TEMPLATE_PSD_PMOS_BAND", "ymin"), d("TEMPLATE_PSD_PMOS_BAND", "ymax")
    pe_min, pe_max = d("TEMPLATE_PSD_EXT_MIN"), d("TEMPLATE_PSD_EXT_MAX")
    d_in, half_in = d("TEMPLATE_PSD_INSIDE"), d("TEMPLATE_PSD_NMOS_HALF")
    k_act, k_gate = d("TEMPLATE_PSD_KEEPOUT", "nactiv"), d("TEMPLATE_PSD_KEEPOUT", "nfet_gate")
    T = b.template_shapes(W)
    nw_l, nw_r = -T["nwell"][0][1].left, T["nwell"][0][1].right - W     # the template's reach
    ps_r = T["psd_pmos"][0][1].right - W
    assert T["nwell"][0][1].bottom == low and T["nwell"][0][1].top == top
    assert T["psd_ptap"][0][1].bottom == p0 and T["psd_pmos"][0][1].top == m1
    R = "TEMPLATE_"
    sides = ("left", "right")

    def other(side):
        return "right" if side == "left" else "left"

    def nw(*boxes):
        return {"nwell": [(NW, bx) for bx in boxes]}

    def ptap(*boxes):
        return {"psd_ptap": [(PSD, bx) for bx in boxes]}

    def pmos(*boxes):
        return {"psd_pmos": [(PSD, bx) for bx in boxes]}

    def mirror(bx):
        """A box mirrored about the cell's vertical centre line (left side drawing -> right)."""
        return Bx(W - bx.right, bx.bottom, W - bx.left, bx.top)

    def sided(side, boxes):
        return boxes if side == "left" else [mirror(bx) for bx in boxes]

    # ---- passes at the limits
    case("pass_template_ext_max", template={**nw(Bx(-e_max, low, W + e_max, top)),
                                            **ptap(Bx(-pe_max, p0, W + pe_max, p1)),
                                            **pmos(Bx(-pe_max, m0, W + pe_max, m1))})
    case("pass_template_ext_min", template={**nw(Bx(-e_min, low, W + e_min, top)),
                                            **ptap(Bx(-pe_min, p0, W + pe_min, p1)),
                                            **pmos(Bx(-pe_min, m0, W + pe_min, m1))})

    # ---- TEMPLATE_NWELL_EXT_MIN / EXT_MAX: each side one step short / long, the other at the
    # template's; a side whose reach differs between its lower and upper half (both orders)
    mid = (low + top) // 2 - ((low + top) // 2) % s
    for side in sides:
        def nwell_reach(r_low, r_high, r_other=nw_r, side=side):
            """NWell with the given reach at `side` in its lower and upper half, r_other at the
            other side."""
            inner = Bx(0, low, W + r_other, top) if side == "left" else Bx(-r_other, low, W, top)
            return sided(side, [Bx(-r_low, low, 0, mid), Bx(-r_high, mid, 0, top)]) + [inner]
        o = other(side)
        # one side one step short of the least reach, the other at it; likewise the greatest
        case(f"nw_ext_{side}_short", must=[(R + "NWELL_EXT_MIN", side)], must_not=[(R + "NWELL_EXT_MIN", o)],
             template=nw(*nwell_reach(e_min - s, e_min - s, e_min)))
        case(f"nw_ext_{side}_long", must=[(R + "NWELL_EXT_MAX", side)], must_not=[(R + "NWELL_EXT_MAX", o)],
             template=nw(*nwell_reach(e_max + s, e_max + s, e_max)))
        case(f"pass_nw_ext_{side}_max", template=nw(*nwell_reach(e_max, e_max)))
        for tag, rl, rh in (("low", e_min - s, e_max), ("high", e_max, e_min - s)):
            case(f"nw_ext_{side}_short_{tag}", must=[(R + "NWELL_EXT_MIN", side)],
                 must_not=[(R + "NWELL_EXT_MAX", side), (R + "NWELL_EXT_MIN", o)], template=nw(*nwell_reach(rl, rh)))
        for tag, rl, rh in (("low", e_max + s, e_min), ("high", e_min, e_max + s)):
            case(f"nw_ext_{side}_long_{tag}", must=[(R + "NWELL_EXT_MAX", side)],
                 must_not=[(R + "NWELL_EXT_MIN", side), (R + "NWELL_EXT_MAX", o)], template=nw(*nwell_reach(rl, rh)))
        # a one-step gap in the extension: its least reach is 0
        case(f"nw_ext_{side}_gap", must=[(R + "NWELL_EXT_MIN", side)], must_not=[(R + "NWELL_EXT_MIN", o)],
             template=nw(*sided(side, [Bx(-nw_l, low, 0, mid), Bx(-nw_l, mid + s, 0, top),
                                       Bx(0, low, W + nw_r, top)])))
        # no NWell past the edge: the lower edge and the top there cannot be measured
        case(f"nw_ext_{side}_none", must=[(R + "NWELL_EXT_MIN", side), (R + "NWELL_LOWER", side),
                                          (R + "NWELL_TOP", side)],
             must_not=[(R + "NWELL_EXT_MIN", o)], template=nw(*sided(side, [Bx(0, low, W + nw_r, top)])))

    # ---- TEMPLATE_NWELL_LOWER: the side strip one step too low / too high, a dip or a rise one
    # step inside `depth` (fails) and at `depth` (passes)
    for side in sides:
        o = other(side)
        rest = Bx(depth, low, W + nw_r, top)
        case(f"nw_lower_{side}_low", must=[(R + "NWELL_LOWER", side)], must_not=[(R + "NWELL_LOWER", o)],
             template=nw(*sided(side, [Bx(-nw_l, low - s, depth, top), rest])))
        case(f"nw_lower_{side}_high", must=[(R + "NWELL_LOWER", side)], must_not=[(R + "NWELL_LOWER", o)],
             template=nw(*sided(side, [Bx(-nw_l, low + s, depth, top), rest])))
        # the extension alone one step lower / higher
        case(f"nw_lower_{side}_ext_low", must=[(R + "NWELL_LOWER", side)], must_not=[(R + "NWELL_LOWER", o)],
             template=nw(*sided(side, [Bx(-nw_l, low - s, 0, top), Bx(0, low, W + nw_r, top)])))
        case(f"nw_lower_{side}_ext_high", must=[(R + "NWELL_LOWER", side)], must_not=[(R + "NWELL_LOWER", o)],
             template=nw(*sided(side, [Bx(-nw_l, low + s, 0, top), Bx(0, low, W + nw_r, top)])))
        dip_w = 2 * depth
        for tag, x0, must in (("in", depth - s, [(R + "NWELL_LOWER", side)]), ("at", depth, [])):
            name = f"nw_dip_{side}_{tag}" if must else f"pass_nw_dip_{side}_at_depth"
            case(name, must=must, must_not=[(R + "NWELL_LOWER", o)],
                 template=nw(*sided(side, [Bx(-nw_l, low, W + nw_r, top), Bx(x0, lowest, x0 + dip_w, low)])))
            name = f"nw_rise_{side}_{tag}" if must else f"pass_nw_rise_{side}_at_depth"
            case(name, must=must, must_not=[(R + "NWELL_LOWER", o)],
                 template=nw(*sided(side, [Bx(-nw_l, low, x0, top), Bx(x0, band, x0 + dip_w, top),
                                           Bx(x0 + dip_w, low, W + nw_r, top)])))

    # ---- TEMPLATE_NWELL_LOWEST: a dip in the middle one step below the limit, at the limit
    xa, xb = 2 * depth, W - 2 * depth
    base_nw = Bx(-nw_l, low, W + nw_r, top)
    case("nw_lowest_low", must=[(R + "NWELL_LOWEST", "lowest")], template=nw(base_nw, Bx(xa, lowest - s, xb, low)))
    case("pass_nw_lowest_at", template=nw(base_nw, Bx(xa, lowest, xb, low)))
    # two dips, the deeper one on the left / on the right: the lowest of them is judged
    xm = W // 2 - (W // 2) % s
    case("nw_lowest_low_left", must=[(R + "NWELL_LOWEST", "lowest")],
         template=nw(base_nw, Bx(xa, lowest - s, xm - depth, low), Bx(xm + depth, lowest, xb, low)))
    case("nw_lowest_low_right", must=[(R + "NWELL_LOWEST", "lowest")],
         template=nw(base_nw, Bx(xa, lowest, xm - depth, low), Bx(xm + depth, lowest - s, xb, low)))

    # ---- TEMPLATE_NWELL_TOP: past each edge one step high / low, inside one step high
    for side in sides:
        o = other(side)
        for tag, t in (("high", top + s), ("low", top - s)):
            case(f"nw_top_{side}_{tag}", must=[(R + "NWELL_TOP", side)],
                 must_not=[(R + "NWELL_TOP", o), (R + "NWELL_TOP", "inside")],
                 template=nw(*sided(side, [Bx(-nw_l, low, 0, t), Bx(0, low, W + nw_r, top)])))
    case("nw_top_inside_high", must=[(R + "NWELL_TOP", "inside")],
         must_not=[(R + "NWELL_TOP", "left"), (R + "NWELL_TOP", "right")],
         template=nw(base_nw, Bx(xa, top - s, xb, top + s)))
    case("pass_nw_top_inside_bump_at", template=nw(base_nw, Bx(xa, top - s, xb, top)))
    case("nw_top_low_all", must=[(R + "NWELL_TOP", "left"), (R + "NWELL_TOP", "right"), (R + "NWELL_SPAN", "band")],
         template=nw(Bx(-nw_l, low, W + nw_r, top - s)))
    case("nw_top_high_all", must=[(R + "NWELL_TOP", "left"), (R + "NWELL_TOP", "right"), (R + "NWELL_TOP", "inside")],
         template=nw(Bx(-nw_l, low, W + nw_r, top + s)))

    # ---- TEMPLATE_NWELL_SPAN: notches from below reaching one step into the band (fails) and
    # to its bottom (passes), a notch from the top, a one-step gap, no NWell at all
    for tag, y, must in (("in", band + s, [(R + "NWELL_SPAN", "band")]), ("at", band, [])):
        name = "nw_notch_bottom_in" if must else "pass_nw_notch_bottom_at"
        case(name, must=must, template=nw(Bx(-nw_l, low, xa, top), Bx(xa, y, xb, top), Bx(xb, low, W + nw_r, top)))
    case("nw_notch_top", must=[(R + "NWELL_SPAN", "band")],
         template=nw(Bx(-nw_l, low, xm, top), Bx(xm, low, xm + s, top - s), Bx(xm + s, low, W + nw_r, top)))
    case("nw_gap", must=[(R + "NWELL_SPAN", "band")],
         template=nw(Bx(-nw_l, low, xm, top), Bx(xm + s, low, W + nw_r, top)))
    case("nw_none", must=[(R + "NWELL_EXT_MIN", "left"), (R + "NWELL_EXT_MIN", "right"),
                          (R + "NWELL_LOWER", "left"), (R + "NWELL_LOWER", "right"),
                          (R + "NWELL_TOP", "left"), (R + "NWELL_TOP", "right"), (R + "NWELL_SPAN", "band"),
                          # true as well: the tie under the VDD rail is not in NWell (tap policy)
                          ("TAPS_NTAP", "ntap")],
         template={"nwell": []})

    # ---- pSD bands: past each edge one step below / above each band's ends, one step short of
    # them, the band open one step inside TEMPLATE_PSD_EXT_MAX (fails) and open from it (passes)
    full_t, full_m = Bx(-ps_r, p0, W + ps_r, p1), Bx(-ps_r, m0, W + ps_r, m1)
    for side in sides:
        o = other(side)
        for key, rid, y0, y1 in (("ptap", "PSD_PTAP_BAND", p0, p1), ("pmos", "PSD_PMOS_BAND", m0, m1)):
            tag = "ptap band" if key == "ptap" else "PMOS band"
            item, oitem = f"{side} {tag}", f"{o} {tag}"
            put = ptap if key == "ptap" else pmos

            def crossing(c0, c1, side=side, y0=y0, y1=y1):
                """The band's pSD with its part past `side` at rows c0..c1."""
                inner = Bx(0, y0, W + ps_r, y1) if side == "left" else Bx(-ps_r, y0, W, y1)
                return put(*sided(side, [Bx(-ps_r, c0, 0, c1)]), inner)
            # past the band's outer end: the band's own finding; past its inner end: NMOS half
            outer_rid, outer_item = (R + rid, item)
            if key == "ptap":
                case(f"psd_ptap_{side}_below", must=[(outer_rid, outer_item)], must_not=[(R + rid, oitem)],
                     template=crossing(y0 - s, y1))
                case(f"psd_ptap_{side}_above", must=[(R + "PSD_NMOS_HALF", side)],
                     must_not=[(R + "PSD_NMOS_HALF", o), (R + rid, item)], template=crossing(y0, y1 + s))
            else:
                case(f"psd_pmos_{side}_above", must=[(outer_rid, outer_item)], must_not=[(R + rid, oitem)],
                     template=crossing(y0, y1 + s))
                case(f"psd_pmos_{side}_below", must=[(R + "PSD_NMOS_HALF", side)],
                     must_not=[(R + "PSD_NMOS_HALF", o), (R + rid, item)], template=crossing(y0 - s, y1))
            case(f"psd_{key}_{side}_short_bottom", must=[(R + rid, item)], must_not=[(R + rid, oitem)],
                 template=crossing(y0 + s, y1))
            case(f"psd_{key}_{side}_short_top", must=[(R + rid, item)], must_not=[(R + rid, oitem)],
                 template=crossing(y0, y1 - s))
            # the band open inside the edge: a notch from its inner end, one step inside the
            # depth a neighbour's pSD reaches (fails) and from that depth (passes); in the ptap
            # band the notch stays above the tie strip's Activ, which it would leave without pSD
            ymid = (y0 + y1) // 2 - ((y0 + y1) // 2) % s if key == "pmos" else T["ptap"][0][1].top
            for t, x0, must in (("in", pe_max - s, [(R + rid, item)]), ("at", pe_max, [])):
                shapes = [Bx(-ps_r, y0, x0, y1), Bx(x0 + depth, y0, W + ps_r, y1)]
                shapes += [Bx(x0, y0, x0 + depth, ymid)]
                name = f"psd_{key}_{side}_open_{t}" if must else f"pass_psd_{key}_{side}_open_at"
                case(name, must=must, must_not=[(R + rid, oitem)], template=put(*sided(side, shapes)))

    # ---- TEMPLATE_PSD_EXT_MIN / EXT_MAX: each band at each side one step short / long; a band
    # whose reach differs between its lower and upper half (both orders)
    for side in sides:
        o = other(side)
        for key, y0, y1 in (("ptap", p0, p1), ("pmos", m0, m1)):
            tag = "ptap band" if key == "ptap" else "PMOS band"
            item = f"{side} {tag}"
            put = ptap if key == "ptap" else pmos
            ymid = (y0 + y1) // 2 - ((y0 + y1) // 2) % s

            def band_reach(r_low, r_high, r_other=ps_r, side=side, y0=y0, y1=y1, ymid=ymid, put=put):
                inner = Bx(0, y0, W + r_other, y1) if side == "left" else Bx(-r_other, y0, W, y1)
                return put(*sided(side, [Bx(-r_low, y0, 0, ymid), Bx(-r_high, ymid, 0, y1)]), inner)
            nots = [(R + "PSD_EXT_MIN", f"{o} {tag}"), (R + "PSD_EXT_MAX", f"{o} {tag}")]
            case(f"psd_ext_{key}_{side}_short", must=[(R + "PSD_EXT_MIN", item)], must_not=nots,
                 template=band_reach(pe_min - s, pe_min - s, pe_min))
            case(f"psd_ext_{key}_{side}_long", must=[(R + "PSD_EXT_MAX", item)], must_not=nots,
                 template=band_reach(pe_max + s, pe_max + s, pe_max))
            for t, rl, rh in (("low", pe_min - s, pe_max), ("high", pe_max, pe_min - s)):
                case(f"psd_ext_{key}_{side}_short_{t}", must=[(R + "PSD_EXT_MIN", item)],
                     must_not=nots + [(R + "PSD_EXT_MAX", item)], template=band_reach(rl, rh))
            for t, rl, rh in (("low", pe_max + s, pe_min), ("high", pe_min, pe_max + s)):
                case(f"psd_ext_{key}_{side}_long_{t}", must=[(R + "PSD_EXT_MAX", item)],
                     must_not=nots + [(R + "PSD_EXT_MIN", item)], template=band_reach(rl, rh))

    # ---- TEMPLATE_PSD_INSIDE: a band's pSD stopping inside an edge one step too close (fails),
    # at the distance (passes), flush with the edge (0); the ptap band's tie Activ is kept off
    # the edge by as much, so that it stays under pSD
    for side in sides:
        o = other(side)
        for t, gap in (("close", d_in - s), ("at", d_in), ("flush", 0)):
            must = [(R + "PSD_INSIDE", side)] if t != "at" else []
            shapes = sided(side, [Bx(gap, m0, W + ps_r, m1)])
            name = f"psd_inside_{side}_{t}" if must else f"pass_psd_inside_{side}_at"
            case(name, must=must, must_not=[(R + "PSD_INSIDE", o)], template=pmos(*shapes))
        case(f"psd_inside_{side}_ptap_close", must=[(R + "PSD_INSIDE", side)], must_not=[(R + "PSD_INSIDE", o)],
             template={**ptap(*sided(side, [Bx(d_in - s, p0, W + ps_r, p1)])),
                       "ptap": [(ACT, bx) for bx in sided(side, [Bx(d_in - s, -30 * s, W, 30 * s)])],
                       "cont_ptap": [c for c in T["cont_ptap"] if (c[1].left >= d_in if side == "left"
                                                                    else c[1].right <= W - d_in)]})

    # ---- TEMPLATE_PSD_NMOS_HALF: pSD crossing an edge in the NMOS half; a protrusion of the
    # PMOS band's pSD down into it one step inside the depth (fails) and from the depth (passes)
    hm = (p1 + m0) // 2 - ((p1 + m0) // 2) % s
    for side in sides:
        o = other(side)
        case(f"psd_nmos_{side}_cross", must=[(R + "PSD_NMOS_HALF", side)], must_not=[(R + "PSD_NMOS_HALF", o)],
             extra=[(PSD, bx) for bx in sided(side, [Bx(-ps_r, hm, depth, hm + 2 * depth)])])
        for t, x0, must in (("in", half_in - s, [(R + "PSD_NMOS_HALF", side)]), ("at", half_in, [])):
            name = f"psd_nmos_{side}_dip_in" if must else f"pass_psd_nmos_{side}_dip_at"
            case(name, must=must, must_not=[(R + "PSD_NMOS_HALF", o)],
                 template=pmos(full_m, *sided(side, [Bx(x0, m0 - 2 * depth, x0 + depth, m0)])))

    # ---- TEMPLATE_PSD_KEEPOUT: with a band's pSD kept off an edge by TEMPLATE_PSD_INSIDE, N+
    # Activ one step inside the keep-out from the band's open part (fails) and at it (passes);
    # an NFET gate likewise below the open PMOS band
    for side in sides:
        o = other(side)
        # ptap band open at `side`: the tie strip and its Cont kept under the pSD that remains
        open_ptap = {**ptap(*sided(side, [Bx(d_in, p0, W + ps_r, p1)])),
                     "ptap": [(ACT, bx) for bx in sided(side, [Bx(d_in, -30 * s, W, 30 * s)])],
                     "cont_ptap": [c for c in T["cont_ptap"] if (c[1].left >= d_in if side == "left"
                                                                 else c[1].right <= W - d_in)]}
        for t, y, must in (("in", p1 + k_act - s, [(R + "PSD_KEEPOUT", f"{side} ptap band N+ Activ")]),
                           ("at", p1 + k_act, [])):
            name = f"keepout_{side}_ptap_nactiv_in" if must else f"pass_keepout_{side}_ptap_nactiv_at"
            case(name, must=must, must_not=[(R + "PSD_KEEPOUT", f"{o} ptap band N+ Activ")], template=open_ptap,
                 extra=[(ACT, bx) for bx in sided(side, [Bx(0, y, pe_max, y + 2 * depth)])])
        open_pmos = pmos(*sided(side, [Bx(d_in, m0, W + ps_r, m1)]))
        for t, y, must in (("in", m0 - k_gate + s, [(R + "PSD_KEEPOUT", f"{side} PMOS band NFET gate")]),
                           ("at", m0 - k_gate, [])):
            name = f"keepout_{side}_pmos_gate_in" if must else f"pass_keepout_{side}_pmos_gate_at"
            gate_x = sided(side, [Bx(pe_max // 2, 0, pe_max, 1)])[0]
            case(name, must=must, must_not=[(R + "PSD_KEEPOUT", f"{o} PMOS band NFET gate"),
                                            (R + "PSD_KEEPOUT", f"{side} PMOS band N+ Activ")],
                 template=open_pmos,
                 extra=[(ACT, bx) for bx in sided(side, [Bx(0, y - 2 * depth, pe_max + depth, y)])]
                 + [(POLY, Bx(gate_x.left, y - 3 * depth, gate_x.right, y + depth))])

    # no pSD at all: the tie strip's Activ is then N+ Activ where a neighbour's pSD may lie
    case("psd_none", must=[(R + "PSD_KEEPOUT", "left ptap band N+ Activ"), (R + "PSD_KEEPOUT", "right ptap band N+ Activ"),
                           # true as well: the tie under the VSS rail is not in pSD (tap policy)
                           ("TAPS_PTAP", "ptap"), ("TAPS_SUBSTRATE_DIST", "substrate")],
         template={"psd_ptap": [], "psd_pmos": []})

    # ---- TEMPLATE_EDGE_LAYERS: Activ, GatPoly, Metal1 and a layer the table does not name one
    # step past the left edge only / the right edge only; flush with the edge passes
    y_act = (p1 + m0) // 2 - ((p1 + m0) // 2) % s
    for key, lnum in (("activ", ACT), ("gatpoly", POLY), ("metal1", M1)):
        for side in sides:
            o = other(side)
            bx = sided(side, [Bx(-s, y_act, depth, y_act + 2 * depth)])[0]
            case(f"edge_{key}_{side}", must=[(R + "EDGE_LAYERS", f"{side} {key}")],
                 must_not=[(R + "EDGE_LAYERS", f"{o} {key}")], extra=[(lnum, bx)])
        case(f"pass_edge_{key}_flush", extra=[(lnum, Bx(0, y_act, depth, y_act + 2 * depth)),
                                              (lnum, Bx(W - depth, y_act, W, y_act + 2 * depth))])
    unnamed = (63, 0)
    assert unnamed not in {tuple(v["layer"]) for v in ctx.table["layers"].values()}
    case("edge_unnamed_left", must=[(R + "EDGE_LAYERS", f"left {unnamed[0]}/{unnamed[1]}")],
         extra=[(unnamed, Bx(-s, y_act, depth, y_act + 2 * depth))])
