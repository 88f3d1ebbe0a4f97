"""stqa rule family: NWell and pSD at the cell boundary, and the layers that cross a side edge.

The kit's row template at a side edge (stqa/rules.yaml, rows TEMPLATE_*): NWell reaches past each
side edge over its band (lower edge at the sides, top at the template's), covers the cell's whole
width above the band's bottom and dips no lower than the template's lowest point; pSD crosses a
side edge only in the substrate-tie band and in the PMOS band, each filled from the band's bottom
to its top, past the edge within the table's range and inside the edge as deep as a neighbour's
pSD may reach, never in the NMOS half between the bands; pSD that does not cross keeps the
table's distance inside the edge; no other layer crosses a side edge. Each side edge is measured
on its own (items "left" / "right"). Every figure comes from the rule table.
"""
import klayout.db as db

from ..check import InputError, not_measured

RULES = ("TEMPLATE_NWELL_EXT_MIN", "TEMPLATE_NWELL_EXT_MAX", "TEMPLATE_NWELL_LOWER",
         "TEMPLATE_NWELL_LOWEST", "TEMPLATE_NWELL_TOP", "TEMPLATE_NWELL_SPAN",
         "TEMPLATE_PSD_PTAP_BAND", "TEMPLATE_PSD_PMOS_BAND", "TEMPLATE_PSD_EXT_MIN",
         "TEMPLATE_PSD_EXT_MAX", "TEMPLATE_PSD_INSIDE", "TEMPLATE_PSD_NMOS_HALF",
         "TEMPLATE_PSD_KEEPOUT", "TEMPLATE_EDGE_LAYERS")


def _limit_text(ctx, rid):
    v = ctx.value(rid)
    if isinstance(v, dict):
        return " ".join(f"{k} {x}" for k, x in v.items())
    return str(v)


class _Side:
    """One side edge of the prBoundary: its x and boxes measured from it."""

    def __init__(self, name, bnd, big):
        self.name = name
        self.left = name == "left"
        self.x = bnd.left if self.left else bnd.right
        self.big = big

    def outside(self, y0=None, y1=None, reach=None):
        """Box outside the cell beyond this edge, `reach` deep (default: far), rows y0..y1."""
        y0 = -self.big if y0 is None else y0
        y1 = self.big if y1 is None else y1
        r = self.big if reach is None else reach
        return db.Box(self.x - r, y0, self.x, y1) if self.left else db.Box(self.x, y0, self.x + r, y1)

    def strip(self, out, inside, y0=None, y1=None):
        """Box from `out` outside the edge to `inside` inside it, rows y0..y1."""
        y0 = -self.big if y0 is None else y0
        y1 = self.big if y1 is None else y1
        if self.left:
            return db.Box(self.x - out, y0, self.x + inside, y1)
        return db.Box(self.x - inside, y0, self.x + out, y1)

    def reach(self, box):
        """How far a box reaches past the edge (negative: it stays inside)."""
        return self.x - box.left if self.left else box.right - self.x

    def gap(self, box):
        """Distance of a box inside the cell from this edge."""
        return box.left - self.x if self.left else self.x - box.right

    def least_reach(self, covered, y0, y1):
        """Least reach of `covered` past the edge over the rows y0..y1: the distance from the edge
        to the nearest point outside the cell, in those rows, that `covered` leaves open."""
        gaps = db.Region(self.outside(y0, y1)) - covered
        near = [g.bbox() for g in gaps.each()]
        return min((self.x - b.right) if self.left else (b.left - self.x) for b in near)


def check(cv, ctx, find):
    if cv.bnd is None:
        not_measured(find, ctx, RULES, limit=lambda rid: _limit_text(ctx, rid))
        return
    bnd = cv.bnd
    big = (bnd.width() + bnd.height()) * 2 + 1
    sides = (_Side("left", bnd, big), _Side("right", bnd, big))
    _check_nwell(ctx, find, bnd, sides, cv.region(ctx.layer("nwell")))
    _check_psd(ctx, find, sides, cv.region(ctx.layer("psd")))
    _check_keepout(cv, ctx, find, sides)
    _check_edge_layers(cv, ctx, find, sides)


# ---------------------------------------------------------------------------- NWell

def _check_nwell(ctx, find, bnd, sides, nw):
    um = ctx.um
    lim = lambda rid: _limit_text(ctx, rid)  # noqa: E731
    e_min, e_max = ctx.rule_dbu("TEMPLATE_NWELL_EXT_MIN"), ctx.rule_dbu("TEMPLATE_NWELL_EXT_MAX")
    low, depth = ctx.rule_dbu("TEMPLATE_NWELL_LOWER", "y"), ctx.rule_dbu("TEMPLATE_NWELL_LOWER", "depth")
    lowest = ctx.rule_dbu("TEMPLATE_NWELL_LOWEST")
    top = ctx.rule_dbu("TEMPLATE_NWELL_TOP")
    band_lo = ctx.rule_dbu("TEMPLATE_NWELL_SPAN")
    if nw.is_empty():
        for rid in ("TEMPLATE_NWELL_EXT_MIN", "TEMPLATE_NWELL_LOWER", "TEMPLATE_NWELL_TOP"):
            for s in sides:
                find(rid, s.name, "not measured: no NWell", lim(rid), boxes=bnd)
        find("TEMPLATE_NWELL_SPAN", "band", "no NWell", lim("TEMPLATE_NWELL_SPAN"),
             boxes=db.Box(bnd.left, band_lo, bnd.right, top))
        return
    for s in sides:
        out = nw & db.Region(s.outside())
        if out.is_empty():
            where = s.outside(low, top, e_min)
            find("TEMPLATE_NWELL_EXT_MIN", s.name, f"0 (no NWell past the {s.name} edge)",
                 lim("TEMPLATE_NWELL_EXT_MIN"), boxes=where)
            for rid in ("TEMPLATE_NWELL_LOWER", "TEMPLATE_NWELL_TOP"):
                find(rid, s.name, f"not measured: no NWell past the {s.name} edge", lim(rid), boxes=where)
            continue
        ob = out.bbox()
        # extension: the least reach over the rows the NWell spans past the edge, the greatest
        least = s.least_reach(out, ob.bottom, ob.top)
        if least < e_min:
            find("TEMPLATE_NWELL_EXT_MIN", s.name, f"{um(least)} (NWell past the edge at y {um(ob.bottom)}..{um(ob.top)})",
                 lim("TEMPLATE_NWELL_EXT_MIN"), boxes=db.Region(s.outside(ob.bottom, ob.top, e_min)) - out)
        most = s.reach(ob)
        if most > e_max:
            find("TEMPLATE_NWELL_EXT_MAX", s.name, um(most), lim("TEMPLATE_NWELL_EXT_MAX"),
                 boxes=out - db.Region(s.outside(reach=e_max)))
        # lower edge at the side: no NWell below it from far outside to `depth` inside the edge,
        # and NWell from it up to the band over the same strip (outside: as far as the extension
        # reaches everywhere, so that a short extension is EXT_MIN's finding alone)
        near = nw & db.Region(s.strip(s.big, depth))
        parts, boxes = [], []
        if near.bbox().bottom < low:
            parts.append(f"lowest {um(near.bbox().bottom)}")
            boxes.append(near & db.Region(s.strip(s.big, depth, None, low)))
        open_ = db.Region(s.strip(max(0, min(least, e_min)), depth, low, band_lo)) - nw
        if not open_.is_empty():
            parts.append(f"no NWell up to y {um(open_.bbox().top)}")
            boxes.append(open_)
        if parts:
            find("TEMPLATE_NWELL_LOWER", s.name, ", ".join(parts) + f" (from outside to {um(depth)} inside the edge)",
                 lim("TEMPLATE_NWELL_LOWER"), boxes=boxes)
        if ob.top != top:
            find("TEMPLATE_NWELL_TOP", s.name, f"{um(ob.top)} (NWell past the {s.name} edge)",
                 lim("TEMPLATE_NWELL_TOP"), boxes=out)
    inside = nw & db.Region(db.Box(bnd.left, -sides[0].big, bnd.right, sides[0].big))
    if not inside.is_empty() and inside.bbox().top > top:
        find("TEMPLATE_NWELL_TOP", "inside", um(inside.bbox().top), lim("TEMPLATE_NWELL_TOP"),
             boxes=inside & db.Region(db.Box(bnd.left, top, bnd.right, inside.bbox().top)))
    nb = nw.bbox()
    if nb.bottom < lowest:
        find("TEMPLATE_NWELL_LOWEST", "lowest", um(nb.bottom), lim("TEMPLATE_NWELL_LOWEST"),
             boxes=nw & db.Region(db.Box(nb.left, nb.bottom, nb.right, lowest)))
    gaps = db.Region(db.Box(bnd.left, band_lo, bnd.right, top)) - nw
    if not gaps.is_empty():
        gb = gaps.bbox()
        find("TEMPLATE_NWELL_SPAN", "band", f"no NWell in x {um(gb.left)}..{um(gb.right)}, y {um(gb.bottom)}..{um(gb.top)}",
             f"NWell over the whole width from y {lim('TEMPLATE_NWELL_SPAN')} to {lim('TEMPLATE_NWELL_TOP')}", boxes=gaps)


# ---------------------------------------------------------------------------- pSD

def _check_psd(ctx, find, sides, psd):
    um = ctx.um
    lim = lambda rid: _limit_text(ctx, rid)  # noqa: E731
    e_min, e_max = ctx.rule_dbu("TEMPLATE_PSD_EXT_MIN"), ctx.rule_dbu("TEMPLATE_PSD_EXT_MAX")
    d_in = ctx.rule_dbu("TEMPLATE_PSD_INSIDE")
    reach_in = ctx.rule_dbu("TEMPLATE_PSD_NMOS_HALF")
    bands = (("ptap band", "TEMPLATE_PSD_PTAP_BAND"), ("PMOS band", "TEMPLATE_PSD_PMOS_BAND"))
    rows = {rid: (ctx.rule_dbu(rid, "ymin"), ctx.rule_dbu(rid, "ymax")) for _, rid in bands}
    p_lo, p_hi = rows["TEMPLATE_PSD_PTAP_BAND"]
    m_lo, m_hi = rows["TEMPLATE_PSD_PMOS_BAND"]
    if not (p_lo < p_hi < m_lo < m_hi):
        raise InputError("rule table: TEMPLATE_PSD_PTAP_BAND must lie below TEMPLATE_PSD_PMOS_BAND, each ymin < ymax")
    for s in sides:
        out = psd & db.Region(s.outside())
        # past the edge outside both bands: below the ptap band, above the PMOS band
        below = out & db.Region(s.outside(None, p_lo))
        if not below.is_empty():
            find("TEMPLATE_PSD_PTAP_BAND", f"{s.name} ptap band", f"pSD past the edge down to y {um(below.bbox().bottom)}",
                 lim("TEMPLATE_PSD_PTAP_BAND"), boxes=below)
        above = out & db.Region(s.outside(m_hi, None))
        if not above.is_empty():
            find("TEMPLATE_PSD_PMOS_BAND", f"{s.name} PMOS band", f"pSD past the edge up to y {um(above.bbox().top)}",
                 lim("TEMPLATE_PSD_PMOS_BAND"), boxes=above)
        # the NMOS half between the bands: no pSD past the edge nor `reach_in` inside it
        half = psd & db.Region(s.strip(s.big, reach_in, p_hi, m_lo))
        if not half.is_empty():
            hb = half.bbox()
            find("TEMPLATE_PSD_NMOS_HALF", s.name,
                 f"pSD at y {um(hb.bottom)}..{um(hb.top)}, reaching {um(s.reach(hb))} past the edge",
                 f"no pSD between y {um(p_hi)} and {um(m_lo)} past the edge or within {lim('TEMPLATE_PSD_NMOS_HALF')} inside it",
                 boxes=half)
        # a band crossed: filled from its bottom to its top past the edge and `e_max` inside it,
        # reaching past the edge between e_min and e_max
        for tag, rid in bands:
            y0, y1 = rows[rid]
            inb = out & db.Region(s.outside(y0, y1))
            if inb.is_empty():
                continue
            ib = inb.bbox()
            item = f"{s.name} {tag}"
            least = s.least_reach(inb, ib.bottom, ib.top)
            if least < e_min:
                find("TEMPLATE_PSD_EXT_MIN", item, f"{um(least)} (pSD past the edge at y {um(ib.bottom)}..{um(ib.top)})",
                     lim("TEMPLATE_PSD_EXT_MIN"), boxes=db.Region(s.outside(ib.bottom, ib.top, e_min)) - inb)
            most = s.reach(ib)
            if most > e_max:
                find("TEMPLATE_PSD_EXT_MAX", item, um(most), lim("TEMPLATE_PSD_EXT_MAX"),
                     boxes=inb - db.Region(s.outside(reach=e_max)))
            parts = []
            if ib.bottom != y0 or ib.top != y1:
                parts.append(f"crosses the edge at y {um(ib.bottom)}..{um(ib.top)}")
            inner = db.Region(s.strip(0, e_max, y0, y1)) - psd
            if not inner.is_empty():
                parts.append(f"no pSD within {um(e_max)} inside the edge at y {um(inner.bbox().bottom)}..{um(inner.bbox().top)}")
            if parts:
                open_ = db.Region(s.strip(max(0, min(least, e_min)), e_max, y0, y1)) - psd
                find(rid, item, "; ".join(parts), lim(rid), boxes=open_ if not open_.is_empty() else inb)
        # pSD that does not cross this edge keeps the table's distance inside it
        for p in psd.each():
            if not (db.Region(p) & db.Region(s.outside())).is_empty():
                continue
            g = s.gap(p.bbox())
            if g < d_in:
                find("TEMPLATE_PSD_INSIDE", s.name, f"{um(g)} (pSD at y {um(p.bbox().bottom)}..{um(p.bbox().top)})",
                     lim("TEMPLATE_PSD_INSIDE"), boxes=p)


def _check_keepout(cv, ctx, find, sides):
    """N+ Activ in PWell and NFET gates against the part of each band, from a side edge to
    TEMPLATE_PSD_EXT_MAX inside it, that the cell's own pSD leaves open to a neighbour's pSD."""
    um = ctx.um
    e_max = ctx.rule_dbu("TEMPLATE_PSD_EXT_MAX")
    d_act = ctx.rule_dbu("TEMPLATE_PSD_KEEPOUT", "nactiv")
    d_gate = ctx.rule_dbu("TEMPLATE_PSD_KEEPOUT", "nfet_gate")
    psd = cv.region(ctx.layer("psd"))
    activ = cv.region(ctx.layer("activ"))
    nact = (activ - psd) - cv.region(ctx.layer("nwell"))
    ngate = (cv.region(ctx.layer("gatpoly")) & activ) - psd
    for s in sides:
        for tag, rid in (("ptap band", "TEMPLATE_PSD_PTAP_BAND"), ("PMOS band", "TEMPLATE_PSD_PMOS_BAND")):
            open_ = db.Region(s.strip(0, e_max, ctx.rule_dbu(rid, "ymin"), ctx.rule_dbu(rid, "ymax"))) - psd
            if open_.is_empty():
                continue
            for what, reg, d in (("N+ Activ", nact, d_act), ("NFET gate", ngate, d_gate)):
                pairs = open_.separation_check(reg, d)
                touch = open_ & reg
                if pairs.is_empty() and touch.is_empty():
                    continue
                dist = 0 if not touch.is_empty() else min(ep.distance() for ep in pairs.each())
                find("TEMPLATE_PSD_KEEPOUT", f"{s.name} {tag} {what}",
                     f"{um(dist)} from the band's open part within {um(e_max)} inside the edge",
                     f"{what}: {um(d)}", boxes=[ep.bbox() for ep in pairs.each()] + [touch])


# ---------------------------------------------------------------------------- other layers

def _check_edge_layers(cv, ctx, find, sides):
    allowed = ctx.value("TEMPLATE_EDGE_LAYERS")
    if not isinstance(allowed, str) or not allowed.split():
        raise InputError("rule TEMPLATE_EDGE_LAYERS value must name keys of the table's layers:")
    keep = {ctx.layer(k) for k in allowed.split()} | {ctx.l_boundary}
    names = {tuple(v["layer"]): k for k, v in ctx.table["layers"].items()}
    ly = cv.layout
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        lnum = (info.layer, info.datatype)
        if lnum in keep:
            continue
        it = cv.cell.begin_shapes_rec(li)
        it.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths  # texts have no area
        reg = db.Region(it).merged()
        if reg.is_empty():
            continue
        name = names.get(lnum, f"{lnum[0]}/{lnum[1]}")
        for s in sides:
            out = reg & db.Region(s.outside())
            if not out.is_empty():
                find("TEMPLATE_EDGE_LAYERS", f"{s.name} {name}", f"{ctx.um(s.reach(out.bbox()))} past the {s.name} edge",
                     f"only {_limit_text(ctx, 'TEMPLATE_EDGE_LAYERS')} cross a side edge", boxes=out)
