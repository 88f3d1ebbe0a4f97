"""Planted stqa cases of one rule family (called by tests/cases/stqa/make_cases.py).

add(case, b, ctx): case(name, must=[(rule, item)], must_not=[...], exact=..., entry=..., **draw
overrides) draws one case cell; b is make_cases.Base (geometry derived from the rule table).

Pins on routing tracks (ACCESS_POINTS). The Via1 landing is derived from the rule's value (Via1
width, endcap, enclosure) and the crossing from the kit's technology LEF tracks (Metal2 x track
one pitch from the origin, the Metal1 y track four pitches up: x 0.48, y 1.68, inside pin A's
Metal1 of the base cell). A pin shape that is exactly one landing passes; the same shape one grid
step (0.005 um) to either side in x or y misses it (the landing sticks out on the other side),
for the landing with its endcaps up and down (V) and with its endcaps left and right (H): each
shape admits the landing in one orientation only.
"""
import klayout.db as db

from stqa.families import access


def add(case, b, ctx):
    s = b.step
    P, G = ctx.power, ctx.ground
    tr = access.tracks(ctx)
    px, ox = tr["VERTICAL"]          # Metal2 tracks: x = ox + k px
    py, oy = tr["HORIZONTAL"]        # Metal1 tracks: y = oy + k py
    d = lambda k: ctx.rule_dbu("ACCESS_POINTS", k)  # noqa: E731
    h, enc, cap = d("via1_width") // 2, d("via1_enclosure"), d("via1_endcap")
    x0, y0 = ox + px, oy + 4 * py
    assert b.sig.left < x0 < b.sig.right and b.sig.bottom < y0 < b.sig.top, "crossing not in pin A's metal"
    land = {"V": db.Box(x0 - h - enc, y0 - h - cap, x0 + h + enc, y0 + h + cap),
            "H": db.Box(x0 - h - cap, y0 - h - enc, x0 + h + cap, y0 + h + enc)}
    W, H = b.W, b.H
    xm = W // 2 - (W // 2) % s

    def labels(ax=x0, ay=y0, extra=()):
        return [(P, xm, H), (G, xm, 0), ("A", ax, ay)] + list(extra)

    for o, lb in land.items():
        # the Metal1 drawing of pin A holds every shifted landing (the LEF PORT is the pin shape)
        sig = db.Box(min(b.sig.left, lb.left - s), b.sig.bottom, b.sig.right, b.sig.top)
        case(f"pass_access_{o.lower()}_at_limit", sig=sig, sig_pin=lb, labels=labels())
        # pin shape moved right: the landing misses it by one step on the left, and so on
        for miss, dx, dy in (("left", s, 0), ("right", -s, 0), ("down", 0, s), ("up", 0, -s)):
            case(f"access_{o.lower()}_miss_{miss}", must=[("ACCESS_POINTS", "A")],
                 sig=sig, sig_pin=lb.moved(dx, dy), labels=labels())

    # a pin shape wide and high enough for a landing but between the Metal2 tracks, and one
    # between the Metal1 tracks
    wide = 2 * (h + cap)
    xl = x0 + (px - wide) // 2
    off_x = db.Box(xl, b.sig.bottom, xl + wide, b.sig.top)
    case("access_off_x_tracks", must=[("ACCESS_POINTS", "A")],
         sig=db.Box(b.sig.left, b.sig.bottom, off_x.right, b.sig.top), sig_pin=off_x,
         labels=labels(off_x.center().x - off_x.center().x % s, off_x.center().y - off_x.center().y % s))
    yl = y0 + (py - wide) // 2
    off_y = db.Box(b.sig.left, yl, b.sig.right, yl + wide)
    case("access_off_y_tracks", must=[("ACCESS_POINTS", "A")], sig_pin=off_y,
         labels=labels(off_y.center().x - off_y.center().x % s, off_y.center().y - off_y.center().y % s))

    # two signal pins, A and B (B on the Metal2 track four pitches right of A's, its shape
    # holding one V landing): one fails while the other passes, each way round
    W2 = W + 2 * b.site
    xb = x0 + 3 * px
    b_land = db.Box(xb - h - enc, y0 - h - cap, xb + h + enc, y0 + h + cap)
    b_metal = db.Box(b_land.left - s, b.sig.bottom, b_land.right + s, b.sig.top)
    dirs = dict(b.directions, B="input")
    xm2 = W2 // 2 - (W2 // 2) % s

    def two(name, a_pin, b_pin, must=(), must_not=()):
        case(name, must=must, must_not=must_not, W=W2, directions=dirs, sig_pin=a_pin,
             extra=[(ctx.l_m1, b_metal), (ctx.l_pin, b_pin)],
             labels=[(P, xm2, H), (G, xm2, 0), ("A", x0, y0), ("B", xb, y0)])

    two("pass_access_two_pins", land["V"], b_land)
    two("access_two_a_fails", land["V"].moved(s, 0), b_land, must=[("ACCESS_POINTS", "A")],
        must_not=[("ACCESS_POINTS", "B")])
    two("access_two_b_fails", land["V"], b_land.moved(0, -s), must=[("ACCESS_POINTS", "B")],
        must_not=[("ACCESS_POINTS", "A")])
