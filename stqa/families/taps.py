"""stqa rule family: tap policy: the cell carries its own ties under the rails, or it is tapless.

The policy is the cell's specification entry `taps:` (the kit's cells: the rule table's
kit_cell_entry). TAPS_POLICY judges the entry itself; with `own`, TAPS_NTAP, TAPS_PTAP,
TAPS_NWELL_DIST and TAPS_SUBSTRATE_DIST apply, with `tapless`, TAPS_TAPLESS. A missing or
unknown policy reports every other rule of the family as not measured (never a default).

Layers (rule table layers:): an ntap is Activ in NWell not in pSD, a ptap Activ in pSD outside
NWell; NWell Activ is P+Activ (Activ in pSD) inside NWell, substrate Activ N+Activ (Activ not in
pSD) outside NWell. A tie is joined to its rail when a Cont lies inside the tie's Activ and inside
the rail's Metal1 (the merged Metal1 polygon crossing the boundary line), and the tie lies under
the rail (overlaps that Metal1 within the rail's rows RAIL_*_YMIN .. RAIL_*_YMAX).

Distances (TAPS_NWELL_DIST, TAPS_SUBSTRATE_DIST) are Euclidean: every point of the Activ must lie
in the Minkowski sum of the joined ties and a regular polygon inscribed in the circle of the
rule's radius (the rule's method: circle_vertices vertices, coordinates on a grid `subunits`
times finer than the database unit, rounded towards the centre). The polygon lies inside the
circle, so no point farther than the value passes; it holds the circle of radius
value * cos(pi / circle_vertices) less two grid units, so no point nearer than that is flagged.
A failing distance is then bisected on the radius to one grid unit and reported with the worst
point and the part of the Activ beyond the value. An NWell polygon with P+Activ but no joined
ntap, or a substrate with N+Activ but no joined ptap, is a finding (no distance to measure).
greatest() gives the greatest distance itself by the same measure (the kit report's latch-up
tie distances, stqa/kitdocs.py).
"""
import math

import klayout.db as db

from ..check import InputError, not_measured, segment_distance

OWN = "own"
TAPLESS = "tapless"
OWN_RULES = ("TAPS_NTAP", "TAPS_PTAP", "TAPS_NWELL_DIST", "TAPS_SUBSTRATE_DIST")
TAPLESS_RULES = ("TAPS_TAPLESS",)


def check(cv, ctx, find):
    policies = str(ctx.value("TAPS_POLICY")).split()
    if sorted(policies) != sorted((OWN, TAPLESS)):
        raise InputError(f"rule TAPS_POLICY lists {policies}; the checker knows {OWN} and {TAPLESS}")
    policy = cv.entry.get("taps")
    if not isinstance(policy, str) or policy not in policies:
        find("TAPS_POLICY", "taps", "missing" if policy is None else repr(policy), " or ".join(policies))
        not_measured(find, ctx, OWN_RULES + TAPLESS_RULES, "no tap policy")
        return
    rules = OWN_RULES if policy == OWN else TAPLESS_RULES
    if cv.bnd is None:
        not_measured(find, ctx, rules)
        return
    g = _Geometry(cv, ctx)
    if policy == OWN:
        _check_own(g, ctx, find)
    else:
        _check_tapless(g, ctx, find)


class _Geometry:
    """Activ kinds, Cont and the two rails of one cell (database units)."""

    def __init__(self, cv, ctx):
        act = cv.region(ctx.layer("activ"))
        nw = cv.region(ctx.layer("nwell"))
        psd = cv.region(ctx.layer("psd"))
        self.act, self.nw, self.psd = act, nw, psd
        self.cont = cv.region(ctx.layer("cont"))
        self.ntap_kind = ((act & nw) - psd).merged()     # N+ Activ inside NWell
        self.ptap_kind = ((act & psd) - nw).merged()     # P+ Activ outside NWell
        self.nwell_act = (act & psd & nw).merged()       # P+Activ inside NWell
        self.sub_act = ((act - psd) - nw).merged()       # N+Activ outside NWell
        b = cv.bnd
        self.rails = {}
        for rail, y, lo, hi in (("VDD", b.top, "RAIL_VDD_YMIN", "RAIL_VDD_YMAX"),
                                ("VSS", b.bottom, "RAIL_VSS_YMIN", "RAIL_VSS_YMAX")):
            line = db.Region(db.Box(b.left, y - 1, b.right, y + 1))
            metal = cv.m1.interacting(line)
            rows = db.Box(b.left, b.bottom + ctx.rule_dbu(lo), b.right, b.bottom + ctx.rule_dbu(hi))
            self.rails[rail] = (metal, (metal & db.Region(rows)).merged(), y == b.top)

    def joined(self, kind, rail):
        """Pieces of `kind` under the rail with a Cont inside the piece and inside the rail's Metal1."""
        metal, band, _ = self.rails[rail]
        return self.tied(kind, metal, band)

    def tied(self, kind, metal, band=None):
        """Pieces of `kind` (overlapping `band`, when given) with a Cont inside the piece and
        inside `metal`."""
        out = db.Region()
        for p in kind.each():
            pr = db.Region(p)
            if band is not None and pr.overlapping(band).is_empty():
                continue
            if not self.cont.inside(pr).inside(metal).is_empty():
                out.insert(p)
        return out


def _no_rail(g, rail):
    side = "top" if g.rails[rail][2] else "bottom"
    return f"not measured: no Metal1 across the {side} boundary line"


def _check_own(g, ctx, find):
    ties = {}
    for rid, tie, rail, kind in (("TAPS_NTAP", "ntap", "VDD", g.ntap_kind),
                                 ("TAPS_PTAP", "ptap", "VSS", g.ptap_kind)):
        metal, band, _ = g.rails[rail]
        want = int(ctx.value(rid))
        if metal.is_empty():
            find(rid, tie, _no_rail(g, rail), f">= {want}")
            ties[tie] = None
            continue
        joined = g.joined(kind, rail)
        ties[tie] = joined
        if joined.count() < want:
            why, boxes = _why_not_joined(g, tie, rail, kind, metal, band)
            find(rid, tie, f"{joined.count()} joined: {why}", f">= {want}", boxes=boxes)
    _check_distance(ctx, find, "TAPS_NWELL_DIST", "NWell", g.nwell_act, ties["ntap"], "ntap", "VDD",
                    wells=g.nw)
    _check_distance(ctx, find, "TAPS_SUBSTRATE_DIST", "substrate", g.sub_act, ties["ptap"], "ptap", "VSS")


def _why_not_joined(g, tie, rail, kind, metal, band):
    """(reason, boxes) why no `tie` is joined to `rail`."""
    under = db.Region([p for p in kind.each() if not db.Region(p).overlapping(band).is_empty()])
    if not under.is_empty():
        conts = g.cont.inside(under)
        if conts.is_empty():
            return f"{tie} under the {rail} rail has no Cont", under
        return f"{tie}'s Cont not inside the {rail} rail's Metal1", conts
    act_under = (g.act & band).merged()
    if not act_under.is_empty():
        if tie == "ntap":
            if not (act_under & g.psd).is_empty():
                return f"Activ under the {rail} rail is in pSD (P+, not an ntap)", act_under & g.psd
            return f"Activ under the {rail} rail is outside NWell", act_under - g.nw
        if not (act_under - g.psd).is_empty():
            return f"Activ under the {rail} rail is not in pSD (N+, not a ptap)", act_under - g.psd
        return f"Activ under the {rail} rail is inside NWell", act_under & g.nw
    if not kind.is_empty():
        return f"{tie} not under the {rail} rail", kind
    return f"no Activ under the {rail} rail", band if not band.is_empty() else metal


def _check_distance(ctx, find, rid, item, act, ties, tie, rail, wells=None):
    value = ctx.value(rid)
    if act.is_empty():
        return
    if ties is None:
        find(rid, item, f"not measured: no {rail} rail", value, boxes=act)
        return
    groups = [(act, ties, "")]
    if wells is not None:  # an ntap ties its own NWell only: each NWell polygon is judged alone
        groups = []
        for w in wells.each():
            wr = db.Region(w)
            a = act & wr
            if not a.is_empty():
                groups.append((a, ties & wr, f" in the NWell at {ctx.um_box(w.bbox())}"))
        if len(groups) < 2:
            groups = [(a, t, "") for a, t, _ in groups]
    for a, t, where in groups:
        if t.is_empty():
            find(rid, item, f"no {tie} joined to the {rail} rail{where}: no distance to measure", value, boxes=a)
            continue
        res = farthest(a, t, ctx.rule_dbu(rid), ctx.rules[rid]["method"])
        if res is not None:
            d, beyond, (x, y) = res
            find(rid, item, f"{ctx.um(d)} from the nearest {tie}, at ({ctx.um(x)}, {ctx.um(y)}){where}", value,
                 boxes=beyond)


def _check_tapless(g, ctx, find):
    want = int(ctx.value("TAPS_TAPLESS"))
    for rail, kind in (("VDD", g.ntap_kind), ("VSS", g.ptap_kind)):
        metal, band, _ = g.rails[rail]
        item = f"{rail} rail"
        if metal.is_empty():
            find("TAPS_TAPLESS", item, _no_rail(g, rail), want)
            continue
        under = (g.act & band).merged()
        joined = g.tied(kind, metal)
        bad = (under + joined).merged()
        if bad.count() > want:
            what = []
            if not under.is_empty():
                what.append(f"{under.count()} Activ under the rail")
            if not joined.is_empty():
                what.append(f"{joined.count()} tie Activ joined to it through Cont")
            find("TAPS_TAPLESS", item, ", ".join(what), want, boxes=bad)


# ---------------------------------------------------------------------------- Euclidean distance

def _ccw(points):
    """[(x, y)] of a simple polygon, counter-clockwise."""
    n = len(points)
    area2 = sum(points[i][0] * points[(i + 1) % n][1] - points[(i + 1) % n][0] * points[i][1] for i in range(n))
    return points if area2 > 0 else points[::-1]


def _lowest_first(points):
    """The points from the lowest (least y, then least x; the first such) on, in their order."""
    keys = [(y, x) for x, y in points]
    i = keys.index(min(keys))
    return points[i:] + points[:i]


def _edges(points):
    """[(dx, dy)] from each point of a list to the next one."""
    return [(q[0] - p[0], q[1] - p[1]) for p, q in zip(points, points[1:])]


def convex_sum(a, b):
    """Minkowski sum of two convex polygons given as counter-clockwise [(x, y)] (integers)."""
    a, b = _lowest_first(a), _lowest_first(b)
    na, nb = len(a), len(b)
    a, b = a + a[:2], b + b[:2]
    ea, eb = _edges(a), _edges(b)
    i = j = 0
    out = []
    while i < na or j < nb:
        out.append((a[i][0] + b[j][0], a[i][1] + b[j][1]))
        ex, ey = ea[i]
        fx, fy = eb[j]
        cross = ex * fy - ey * fx
        if cross >= 0 and i < na:
            i += 1
        if cross <= 0 and j < nb:
            j += 1
    return out


_UNIT_CIRCLE = {}


def _unit_circle(n):
    """[(cos, sin)] of the n angles tau x k / n, computed once a vertex count."""
    if n not in _UNIT_CIRCLE:
        _UNIT_CIRCLE[n] = [(math.cos(math.tau * k / n), math.sin(math.tau * k / n)) for k in range(n)]
    return _UNIT_CIRCLE[n]


def inscribed_circle(rho, n):
    """n vertices on the circle of radius rho about the origin, counter-clockwise, each coordinate
    rounded towards the centre (so every vertex lies on or inside the circle)."""
    pts = []
    for c, s in _unit_circle(n):
        v = (int(rho * c), int(rho * s))
        if not pts or v != pts[-1]:
            pts.append(v)
    if pts[-1] == pts[0]:
        pts.pop()
    return pts


def _convex_pieces(region, k):
    """Counter-clockwise convex pieces of a Region, coordinates times k."""
    out = []
    for p in region.each():
        for sp in p.decompose_convex():
            out.append(_ccw([(q.x * k, q.y * k) for q in sp.each_point()]))
    return out


def _to_edges(x, y, edges):
    """Least distance from the point (x, y) to the segments [(x1, y1, x2, y2)]."""
    return min(segment_distance(x, y, *e) for e in edges)


def farthest(act, ties, r, method):
    """None when every point of `act` lies within Euclidean distance r (database units) of `ties`
    (both Regions, database units); else (worst distance in database units, the Region of `act`
    beyond r, the worst point (x, y) in database units). method: {circle_vertices, subunits} of
    the rule table."""
    if act.is_empty():
        return None
    # points within r/2 of a tie in both axes are within r: left out before the exact cover
    rest = (act - ties.sized(r // 2)).merged()
    if rest.is_empty():
        return None
    n, k = int(method["circle_vertices"]), int(method["subunits"])
    pieces = _convex_pieces(ties, k)
    scaled = rest.transformed(db.ICplxTrans(float(k)))

    def beyond(region, rho):
        circle = inscribed_circle(rho, n)
        cover = db.Region()
        for pc in pieces:
            cover.insert(db.Polygon([db.Point(x, y) for x, y in convex_sum(pc, circle)]))
        return (region - cover).merged()

    lo = r * k
    far = beyond(scaled, lo)
    if far.is_empty():
        return None
    # the worst point lies in `far`. Start the bisection from the farthest vertex of `far` (its
    # exact distance to the ties' edges; `far` lies outside the ties): a cover radius just
    # above it usually holds already, else the radius is doubled until it does
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for pc in pieces for e in db.Polygon([db.Point(x, y) for x, y in pc]).each_edge()]
    v_far = max(_to_edges(q.x, q.y, edges) for p in far.each() for q in p.each_point_hull())
    guess = int(v_far) - 2
    if guess > lo and not beyond(far, guess).is_empty():
        lo = guess
    hi = max(lo + 1, int(v_far / math.cos(math.pi / n)) + 2 + 2)
    while not beyond(far, hi).is_empty():
        hi += hi - lo
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(far, mid).is_empty():
            hi = mid
        else:
            lo = mid
    out = db.Region()
    for p in far.each():
        b = p.bbox()
        out.insert(db.Box(b.left // k, b.bottom // k, -(-b.right // k), -(-b.top // k)))
    spot = beyond(far, lo).bbox().center()   # where the worst point is (within a grid unit)
    return hi / k, out, (spot.x / k, spot.y / k)


def greatest(act, ties, method):
    """The greatest Euclidean distance (database units) from a point of `act` to `ties` (both
    Regions, database units), measured as farthest() measures a failing distance: the least
    radius, on the grid `subunits` times finer than the database unit, whose cover holds. None
    when ties is empty; 0 when act lies inside ties; 1 (one database unit, the least radius
    searched) when every point lies within one database unit."""
    if ties.is_empty():
        return None
    if (act - ties).is_empty():
        return 0
    res = farthest(act, ties, 1, method)
    return 1 if res is None else res[0]


def not_applied(entry):
    """{rule id: reason} of this family's rules a cell with this specification entry is not
    judged by (the rules of the other tap policy); {} when its policy is missing or unknown."""
    policy = (entry or {}).get("taps")
    if policy == OWN:
        return {rid: f"tap policy {OWN}" for rid in TAPLESS_RULES}
    if policy == TAPLESS:
        return {rid: f"tap policy {TAPLESS}" for rid in OWN_RULES}
    return {}
