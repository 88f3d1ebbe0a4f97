#!/usr/bin/env python3
"""Make the planted stqa cases under build/stqa_cases/ (never committed).

    $PYTHON_EXE tests/cases/stqa/make_cases.py [--out build/stqa_cases]

Writes
  cases.gds, cases.lef : one cell (and MACRO) a case: a small self-drawn cell at every rule's
                         limit (passes) and, for every rule, copies just past the limit on each
                         side (one grid step, 0.005 um), and cases where only one item of a
                         multi-item rule fails
  cases.json           : per cell, the (rule, item) findings it must give, the ones it must not
                         give, whether the set of rule ids must be exactly the expected one, and
                         its specification entry (tap policy)
  cases_spec.yaml      : a copy of the specification whose cells: section holds the cases'
                         entries (bin/stqa --spec)
  garbled.gds, truncated.gds, garbled_*.lef : unreadable inputs (exit 2 expected)
Every value is derived from the rule table (stqa/rules.yaml) and the spec (net names).
"""
import argparse
import copy
import json
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

import gen_lef  # noqa: E402
from stqa import check  # noqa: E402
from stqa import spec as speclib  # noqa: E402

# the planted cases of each further rule family: a module a family, each with
# add(case, b, ctx) (tests/cases/stqa/cases_<family>.py)
FAMILY_CASES = ("cases_template", "cases_access", "cases_labels", "cases_taps", "cases_views")

DBU = 0.001


class Base:
    """Geometry of the base cell in dbu, derived from the rule table."""

    def __init__(self, ctx):
        d = ctx.rule_dbu
        self.ctx = ctx
        self.step = d("MFG_GRID")
        self.site = d("SITE_WIDTH")
        self.H = d("ROW_HEIGHT")
        self.W = 4 * self.site
        self.vdd = (d("RAIL_VDD_YMIN"), d("RAIL_VDD_YMAX"))
        self.vss = (d("RAIL_VSS_YMIN"), d("RAIL_VSS_YMAX"))
        g = self.step
        # a signal pin A (pin shape = its metal) and a piece of internal metal (OBS);
        # coordinates are grid multiples that are not 10 nm multiples (0.365 um, 0.505 um).
        # Pin A holds one Via1 access point (PIN_ACCESS): at x 0.48, y 1.68, endcaps up and down
        self.sig = db.Box(73 * g, 300 * g, 160 * g, 440 * g)
        self.internal = db.Box(220 * g, 200 * g, 280 * g, 500 * g)
        self.directions = {"A": "input", ctx.power: "inout", ctx.ground: "inout"}
        # pin A's net reaches a gate (GatPoly over Activ, 26 x 120 steps) through a Cont on the
        # GatPoly, and a diffusion (56 x 50 steps) through a Cont on the Activ (LEF_ANTENNA)
        lay = ctx.table["layers"]
        self.l_activ, self.l_poly, self.l_cont = (tuple(lay[k]["layer"]) for k in ("activ", "gatpoly", "cont"))
        self.activ_gate = db.Box(60 * g, 120 * g, 200 * g, 240 * g)
        self.poly = db.Box(120 * g, 100 * g, 146 * g, 340 * g)
        self.cont_poly = db.Box(122 * g, 310 * g, 144 * g, 330 * g)
        self.activ_diff = db.Box(102 * g, 380 * g, 158 * g, 430 * g)
        self.cont_diff = db.Box(120 * g, 390 * g, 140 * g, 410 * g)
        self.gate_area = (146 - 120) * (240 - 120) * g * g
        self.diff_area = (158 - 102) * (430 - 380) * g * g
        self.l_nwell, self.l_psd = ctx.layer("nwell"), ctx.layer("psd")
        # the row template as the kit's cells draw it (stqa/rules.yaml kit_measured), in steps:
        # NWell 0.24 past each side from y 1.75 to 4.17; pSD 0.07 past each side over the
        # substrate tie (y -0.18 .. 0.18) and over the PMOS row (y 1.76 .. 3.60); tie Activ
        # strips under the rails (y -0.15 .. 0.15 and 3.63 .. 3.93) with 0.16 um Cont on them
        # every 0.48 um from x 0.16
        self.template = self.template_shapes(self.W)

    def template_shapes(self, W):
        """{key: [(layer, Box)]} of the row template for a cell W database units wide."""
        g = self.step
        H = self.H
        conts_vss, conts_vdd = [], []
        x = 32 * g
        while x + 32 * g <= W:
            conts_vss.append((self.l_cont, db.Box(x, -16 * g, x + 32 * g, 16 * g)))
            conts_vdd.append((self.l_cont, db.Box(x, H - 16 * g, x + 32 * g, H + 16 * g)))
            x += self.site
        return {
            "nwell": [(self.l_nwell, db.Box(-48 * g, 350 * g, W + 48 * g, 834 * g))],
            "psd_pmos": [(self.l_psd, db.Box(-14 * g, 352 * g, W + 14 * g, 720 * g))],
            "psd_ptap": [(self.l_psd, db.Box(-14 * g, -36 * g, W + 14 * g, 36 * g))],
            "ntap": [(self.l_activ, db.Box(0, H - 30 * g, W, H + 30 * g))],
            "ptap": [(self.l_activ, db.Box(0, -30 * g, W, 30 * g))],
            "cont_ntap": conts_vdd,
            "cont_ptap": conts_vss,
        }


def draw(ly, name, b, ctx, **kw):
    """Draw a case cell. kw overrides: bnd (Box or None), bnd_layer, extra_bnd, vdd (x0,x1,y0,y1),
    vss (...), vdd_gap, labels [(text, x, y)], sig, sig_pin, extra_m1 [Box], no_cont_poly;
    template {key: [(layer, shape)]} replaces entries of the row template (b.template_shapes(W));
    extra [(layer, shape)] adds shapes; extra_text [(layer, text, x, y)] adds texts."""
    c = ly.create_cell(name)
    L = lambda t: ly.layer(*t)  # noqa: E731
    W, H = kw.get("W", b.W), kw.get("H", b.H)
    bnd = kw.get("bnd", db.Box(0, 0, W, H))
    if bnd is not None:
        c.shapes(L(kw.get("bnd_layer", ctx.l_boundary))).insert(bnd)
    for e in kw.get("extra_bnd", []):
        c.shapes(L(ctx.l_boundary)).insert(e)
    vx0, vx1, vy0, vy1 = kw.get("vdd", (0, W, b.vdd[0], b.vdd[1]))
    sx0, sx1, sy0, sy1 = kw.get("vss", (0, W, b.vss[0], b.vss[1]))
    rails = []
    if kw.get("vdd_gap"):
        g0, g1 = kw["vdd_gap"]
        rails += [db.Box(vx0, vy0, g0, vy1), db.Box(g1, vy0, vx1, vy1)]
    else:
        rails.append(db.Box(vx0, vy0, vx1, vy1))
    rails.append(db.Box(sx0, sy0, sx1, sy1))
    for r in rails:  # rails: drawing and pin shape alike
        c.shapes(L(ctx.l_m1)).insert(r)
        c.shapes(L(ctx.l_pin)).insert(r)
    sig = kw.get("sig", b.sig)
    c.shapes(L(ctx.l_m1)).insert(sig)
    c.shapes(L(ctx.l_pin)).insert(kw.get("sig_pin", sig))
    c.shapes(L(ctx.l_m1)).insert(kw.get("internal", b.internal))
    for lnum, bx in ((b.l_activ, b.activ_gate), (b.l_activ, b.activ_diff), (b.l_poly, b.poly),
                     (b.l_cont, b.cont_diff)) + (() if kw.get("no_cont_poly") else ((b.l_cont, b.cont_poly),)):
        c.shapes(L(lnum)).insert(bx)
    for e in kw.get("extra_m1", []):
        c.shapes(L(ctx.l_m1)).insert(e)
    tmpl = b.template_shapes(W)
    tmpl.update(kw.get("template", {}))
    for key in sorted(tmpl):
        for lnum, shape in tmpl[key]:
            c.shapes(L(lnum)).insert(shape)
    for lnum, shape in kw.get("extra", []):
        c.shapes(L(lnum)).insert(shape)
    for lnum, text, x, y in kw.get("extra_text", []):
        c.shapes(L(lnum)).insert(db.Text(text, db.Trans(db.Point(x, y))))
    xm = W // 2 - (W // 2) % b.step
    labels = kw.get("labels", [(ctx.power, xm, H), (ctx.ground, xm, 0),
                               ("A", sig.center().x - sig.center().x % b.step, sig.center().y - sig.center().y % b.step)])
    for t, x, y in labels:
        c.shapes(L(ctx.l_text)).insert(db.Text(t, db.Trans(db.Point(x, y))))
    return c


def out_dir(argv, default):
    """The folder the cases are written to (--out, default `default`), made if need be."""
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(default))
    out = Path(ap.parse_args(argv).out)
    out.mkdir(parents=True, exist_ok=True)
    return out


def main(argv=None):
    out = out_dir(argv, ROOT / "build" / "stqa_cases")
    ctx = check.Context(DBU)
    b = Base(ctx)
    s, W, H = b.step, b.W, b.H
    P, G = ctx.power, ctx.ground
    ly = db.Layout()
    ly.dbu = DBU
    cases = {}      # name -> dict(must=[(rule,item)], must_not=[...], exact=bool)
    lef_from = {}   # name -> (('own' | 'base'), mutation function or None, pin directions)

    def case(name, must=(), must_not=(), exact=True, lef="own", mutate=None, entry=None, directions=None, **kw):
        """entry: the case's specification entry (default {'taps': 'own'}); directions: the pin
        directions its own LEF is written with (default b.directions: A and the supplies)."""
        if name in cases:
            raise SystemExit(f"make_cases: case {name} twice")
        draw(ly, name, b, ctx, **kw)
        cases[name] = {"must": [list(m) for m in must], "must_not": [list(m) for m in must_not], "exact": exact,
                       "entry": entry if entry is not None else {"taps": "own"}}
        lef_from[name] = (lef, mutate, directions or b.directions)

    vdd0, vdd1 = b.vdd
    fmt_um = ctx.um
    vss0, vss1 = b.vss
    # ---- at the limit: pass
    case("pass_base")
    case("pass_wide", W=W + b.site)     # another site multiple
    # ---- BOUNDARY_LAYER
    case("boundary_none", must=[("BOUNDARY_LAYER", "prBoundary")], exact=False, lef="base", bnd=None)
    case("boundary_dt0", must=[("BOUNDARY_LAYER", "prBoundary")], exact=False, lef="base",
         bnd_layer=(ctx.l_boundary[0], 0))
    case("boundary_two", must=[("BOUNDARY_LAYER", "prBoundary")], exact=False, lef="base",
         extra_bnd=[db.Box(0, 0, b.site, H)])
    # ---- MFG_GRID (one database unit off the grid, each way)
    one = 1
    case("grid_m1_plus", must=[("MFG_GRID", "Metal1")],
         internal=db.Box(b.internal.left + one, b.internal.bottom, b.internal.right, b.internal.top))
    case("grid_m1_minus", must=[("MFG_GRID", "Metal1")],
         internal=db.Box(b.internal.left - one, b.internal.bottom, b.internal.right, b.internal.top))
    case("grid_pin_plus", must=[("MFG_GRID", "Metal1 pin")], must_not=[("MFG_GRID", "Metal1")],
         sig_pin=db.Box(b.sig.left, b.sig.bottom + one, b.sig.right, b.sig.top))
    case("grid_bnd_plus", must=[("MFG_GRID", "prBoundary"), ("SITE_WIDTH", "width")], exact=False, lef="base",
         bnd=db.Box(0, 0, W + one, H))
    # ---- CELL_ORIGIN (whole cell moved; only one coordinate off in each case)
    for nm, dx, dy, item in (("origin_x_plus", s, 0, "x"), ("origin_x_minus", -s, 0, "x"),
                             ("origin_y_plus", 0, s, "y"), ("origin_y_minus", 0, -s, "y")):
        other = "y" if item == "x" else "x"
        case(nm, must=[("CELL_ORIGIN", item)], must_not=[("CELL_ORIGIN", other)], exact=False, lef="base",
             bnd=db.Box(dx, dy, W + dx, H + dy), vdd=(dx, W + dx, vdd0 + dy, vdd1 + dy),
             vss=(dx, W + dx, vss0 + dy, vss1 + dy))
    # ---- ROW_HEIGHT
    case("height_plus", must=[("ROW_HEIGHT", "height")], H=H + s)
    case("height_minus", must=[("ROW_HEIGHT", "height")], H=H - s)
    # ---- SITE_WIDTH
    case("width_plus", must=[("SITE_WIDTH", "width")], W=W + s)
    case("width_minus", must=[("SITE_WIDTH", "width")], W=W - s)
    # ---- rail edges and widths: each edge one step in and out, each rail alone
    for rail, (y0, y1), rmin, rmax in (("VDD", b.vdd, "RAIL_VDD_YMIN", "RAIL_VDD_YMAX"),
                                        ("VSS", b.vss, "RAIL_VSS_YMIN", "RAIL_VSS_YMAX")):
        other = "VSS" if rail == "VDD" else "VDD"
        key = rail.lower()
        for edge, rid, sign_name in ((0, rmin, "bottom"), (1, rmax, "top")):
            for d, tag in ((s, "up"), (-s, "down")):
                yy = [y0, y1]
                yy[edge] += d
                wider = (edge == 1 and d > 0) or (edge == 0 and d < 0)
                must = [(rid, f"{rail} rail {sign_name}"), ("RAIL_WIDTH", rail)]
                if wider and ((rail == "VDD" and edge == 1) or (rail == "VSS" and edge == 0)):
                    # outer edge out: the cell's extreme Metal1 is past the limit too
                    must.append((rid, "topmost Metal1" if rail == "VDD" else "lowest Metal1"))
                case(f"rail_{key}_{sign_name}_{tag}", must=must, must_not=[("RAIL_WIDTH", other)],
                     **{key: (0, W, yy[0], yy[1])})
        for d, tag in ((s, "up"), (-s, "down")):
            must = [(rmin, f"{rail} rail bottom"), (rmax, f"{rail} rail top")]
            if rail == "VDD" and d > 0:
                must.append((rmax, "topmost Metal1"))
            if rail == "VSS" and d < 0:
                must.append((rmin, "lowest Metal1"))
            case(f"rail_{key}_shift_{tag}", must=must, must_not=[("RAIL_WIDTH", rail), ("RAIL_WIDTH", other)],
                 **{key: (0, W, y0 + d, y1 + d)})
        # RAIL_SPAN: each end one step short and one step past
        for end, tag, x0, x1 in (("left", "short", s, W), ("left", "past", -s, W),
                                 ("right", "short", 0, W - s), ("right", "past", 0, W + s)):
            other_end = "right" if end == "left" else "left"
            # a rail past a side edge is Metal1 (drawing and pin) past it (TEMPLATE_EDGE_LAYERS)
            past = [("TEMPLATE_EDGE_LAYERS", f"{end} {k}") for k in ("metal1", "metal1_pin")] if tag == "past" else []
            case(f"span_{key}_{end}_{tag}", must=[("RAIL_SPAN", f"{rail} {end}")] + past,
                 must_not=[("RAIL_SPAN", f"{rail} {other_end}"), ("RAIL_SPAN", f"{other} left"),
                           ("RAIL_SPAN", f"{other} right")],
                 **{key: (x0, x1, y0, y1)})
    # a rail broken in the middle by one grid step
    case("span_vdd_gap", must=[("RAIL_SPAN", "VDD gap")], must_not=[("RAIL_SPAN", "VSS gap")], exact=False,
         lef="base", vdd_gap=(W // 2, W // 2 + s))
    # a broken rail whose outer ends are short: the leftmost and the rightmost run are judged
    # (one case each way, so the two ends cannot change places unnoticed)
    case("span_vdd_gap_left_short", must=[("RAIL_SPAN", "VDD left"), ("RAIL_SPAN", "VDD gap")],
         must_not=[("RAIL_SPAN", "VDD right")], exact=False, lef="base", vdd=(s, W, vdd0, vdd1),
         vdd_gap=(W // 2, W // 2 + s))
    case("span_vdd_gap_right_short", must=[("RAIL_SPAN", "VDD right"), ("RAIL_SPAN", "VDD gap")],
         must_not=[("RAIL_SPAN", "VDD left")], exact=False, lef="base", vdd=(0, W - s, vdd0, vdd1),
         vdd_gap=(W // 2, W // 2 + s))
    # a broken VDD rail whose right or left run is one step thin: each run is judged, whichever
    # of the two is the longer
    for tag, x_thin in (("right", (W // 2 + s, W)), ("left", (0, W // 2))):
        x_ok = (0, W // 2) if tag == "right" else (W // 2 + s, W)
        case(f"rail_vdd_gap_{tag}_thin", must=[("RAIL_WIDTH", f"VDD run x={fmt_um(x_thin[0])}..{fmt_um(x_thin[1])}"),
                                               ("RAIL_SPAN", "VDD gap")],
             must_not=[("RAIL_WIDTH", f"VDD run x={fmt_um(x_ok[0])}..{fmt_um(x_ok[1])}")], exact=False, lef="base",
             vdd=(0, 0, vdd0, vdd1),
             extra_m1=[db.Box(x_ok[0], vdd0, x_ok[1], vdd1), db.Box(x_thin[0], vdd0 + s, x_thin[1], vdd1)])
    # Metal1 bump one step past the VDD rail's outer edge (rail itself at the limit)
    case("vdd_bump_out", must=[("RAIL_VDD_YMAX", "topmost Metal1")], must_not=[("RAIL_VDD_YMAX", "VDD rail top")],
         extra_m1=[db.Box(b.sig.left, vdd1 - 4 * s, b.sig.right, vdd1 + s)])
    case("vss_bump_out", must=[("RAIL_VSS_YMIN", "lowest Metal1")], must_not=[("RAIL_VSS_YMIN", "VSS rail bottom")],
         extra_m1=[db.Box(b.sig.left, vss0 - s, b.sig.right, vss0 + 4 * s)])
    # ---- RAIL_NET
    xm = W // 2
    sigc = (b.sig.center().x - b.sig.center().x % s, b.sig.center().y - b.sig.center().y % s)
    case("railnet_swapped", must=[("RAIL_NET", "top"), ("RAIL_NET", "bottom")],
         labels=[(G, xm, H), (P, xm, 0), ("A", *sigc)])
    case("railnet_top_only", must=[("RAIL_NET", "top")], must_not=[("RAIL_NET", "bottom")], exact=False,
         lef="base", labels=[(P, xm, H), (G, xm + b.site, H), (G, xm, 0), ("A", *sigc)])

    # ---- LEF cases: base layout, LEF text changed
    def sub(old, new, count=1):
        def f(t):
            if old not in t:
                raise SystemExit(f"make_cases: '{old}' not in the base LEF text")
            return t.replace(old, new, count)
        return f

    def lef_case(name, must, must_not=(), exact=True, mutate=None):
        case(name, must=must, must_not=must_not, exact=exact, lef="own", mutate=mutate)

    fmt = lambda v: gen_lef._fmt(v, DBU)  # noqa: E731
    size = f"SIZE {fmt(W)} BY {fmt(H)} ;"
    lef_case("lef_size_w_plus", [("LEF_SIZE", "width")], [("LEF_SIZE", "height")],
             mutate=sub(size, f"SIZE {fmt(W + s)} BY {fmt(H)} ;"))
    lef_case("lef_size_w_minus", [("LEF_SIZE", "width")], [("LEF_SIZE", "height")],
             mutate=sub(size, f"SIZE {fmt(W - s)} BY {fmt(H)} ;"))
    lef_case("lef_size_h_plus", [("LEF_SIZE", "height")], [("LEF_SIZE", "width")],
             mutate=sub(size, f"SIZE {fmt(W)} BY {fmt(H + s)} ;"))
    lef_case("lef_size_h_minus", [("LEF_SIZE", "height")], [("LEF_SIZE", "width")],
             mutate=sub(size, f"SIZE {fmt(W)} BY {fmt(H - s)} ;"))
    site = ctx.value("LEF_SITE")
    lef_case("lef_site_other", [("LEF_SITE", "SITE")], mutate=sub(f"SITE {site} ;", f"SITE {site}X ;"))
    lef_case("lef_site_none", [("LEF_SITE", "SITE")], mutate=sub(f"  SITE {site} ;\n", ""))
    cls = ctx.value("LEF_CLASS")
    lef_case("lef_class_block", [("LEF_CLASS", "CLASS")], mutate=sub(f"CLASS {cls} ;", "CLASS BLOCK ;"))
    lef_case("pass_lef_class_sub", [], mutate=sub(f"CLASS {cls} ;", f"CLASS {cls} SPACER ;"))
    sym = ctx.value("LEF_SYMMETRY")
    lef_case("lef_sym_x", [("LEF_SYMMETRY", "SYMMETRY")], mutate=sub(f"SYMMETRY {sym} ;", "SYMMETRY X ;"))
    lef_case("lef_sym_r90", [("LEF_SYMMETRY", "SYMMETRY")], mutate=sub(f"SYMMETRY {sym} ;", f"SYMMETRY {sym} R90 ;"))
    lef_case("pass_lef_sym_order", [], mutate=sub(f"SYMMETRY {sym} ;", f"SYMMETRY {' '.join(reversed(sym.split()))} ;"))
    lef_case("lef_origin_x", [("LEF_ORIGIN", "x")], [("LEF_ORIGIN", "y")],
             mutate=sub("ORIGIN 0 0 ;", f"ORIGIN {fmt(s)} 0 ;"))
    lef_case("lef_origin_y", [("LEF_ORIGIN", "y")], [("LEF_ORIGIN", "x")],
             mutate=sub("ORIGIN 0 0 ;", f"ORIGIN 0 {fmt(-s)} ;"))

    def foreign(new):
        return lambda t: t.replace(f"FOREIGN {name_of(t)} 0 0 ;", new(name_of(t)))

    def name_of(t):
        return t.split("\n", 1)[0].split()[1]

    lef_case("lef_foreign_name", [("LEF_FOREIGN", "name")], mutate=foreign(lambda n: f"FOREIGN {n}_x 0 0 ;"))
    lef_case("lef_foreign_x", [("LEF_FOREIGN", "x")], [("LEF_FOREIGN", "y")],
             mutate=foreign(lambda n: f"FOREIGN {n} {fmt(-s)} 0 ;"))
    # LEF_PIN: PORT rect of pin A moved off its shape; one step past its metal; shrunk so the
    # layout pin shape is not covered; shrunk so the label is outside; extra PIN; missing PIN
    A = b.sig

    def rect(bx):
        return f"RECT {fmt(bx.left)} {fmt(bx.bottom)} {fmt(bx.right)} {fmt(bx.top)} ;"
    lef_case("lef_pin_moved", [("LEF_PIN", "A")], exact=False,
             mutate=sub(rect(A), rect(A.moved(0, -(A.bottom - b.vss[1]) // 2 - 20 * s))))
    lef_case("lef_pin_past_up", [("LEF_PIN", "A")],
             mutate=sub(rect(A), rect(db.Box(A.left, A.bottom, A.right, A.top + s))))
    lef_case("lef_pin_short_up", [("LEF_PIN", "A"), ("LEF_OBS", "Metal1 not in LEF")],
             mutate=sub(rect(A), rect(db.Box(A.left, A.bottom, A.right, A.top - s))))
    lab_y = sigc[1]
    lef_case("lef_pin_label_out", [("LEF_PIN", "A"), ("LEF_OBS", "Metal1 not in LEF")],
             mutate=sub(rect(A), rect(db.Box(A.left, lab_y + s, A.right, A.top))))
    lef_case("lef_pin_extra", [("LEF_PIN", "B")],
             mutate=sub(f"  PIN {P}\n", f"  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
                        f"      LAYER {ctx.lef_m1} ;\n        {rect(b.internal)}\n    END\n  END B\n  PIN {P}\n"))

    def drop_pin(pin):
        def f(t):
            i = t.index(f"  PIN {pin}\n")
            j = t.index(f"  END {pin}\n") + len(f"  END {pin}\n")
            return t[:i] + t[j:]
        return f
    lef_case("lef_pin_missing", [("LEF_PIN", "A")], exact=False, mutate=drop_pin("A"))
    # LEF_OBS: internal metal not in the LEF; OBS one step past the metal
    lef_case("lef_obs_missing", [("LEF_OBS", "Metal1 not in LEF")],
             mutate=sub(rect(b.internal), rect(db.Box(b.internal.left, b.internal.bottom, b.internal.right,
                                                      b.internal.top - s))))
    lef_case("lef_obs_past", [("LEF_OBS", "OBS off Metal1")], [("LEF_OBS", "Metal1 not in LEF")],
             mutate=sub(rect(b.internal), rect(db.Box(b.internal.left - s, b.internal.bottom, b.internal.right,
                                                      b.internal.top))))
    # LEF_SUPPLY_PIN: one supply pin wrong at a time
    lef_case("lef_supply_vdd_use", [("LEF_SUPPLY_PIN", f"power {P}")], [("LEF_SUPPLY_PIN", f"ground {G}")],
             mutate=sub("USE POWER ;", "USE SIGNAL ;"))
    lef_case("lef_supply_vss_shape", [("LEF_SUPPLY_PIN", f"ground {G}")], [("LEF_SUPPLY_PIN", f"power {P}")],
             mutate=lambda t: t.replace("USE GROUND ;\n    SHAPE ABUTMENT ;\n", "USE GROUND ;\n"))
    lef_case("lef_supply_vdd_dir", [("LEF_SUPPLY_PIN", f"power {P}")], [("LEF_SUPPLY_PIN", f"ground {G}")],
             mutate=lambda t: t.replace(f"  PIN {P}\n    DIRECTION INOUT ;", f"  PIN {P}\n    DIRECTION INPUT ;"))

    # LEF_ANTENNA: each area just past the tolerance each way, at the tolerance (passes), absent
    tol = float(ctx.value("LEF_ANTENNA"))
    a2 = DBU * DBU
    f_area = lambda v: f"{v:.8f}".rstrip("0").rstrip(".")  # noqa: E731
    gate_txt = f"ANTENNAGATEAREA {gen_lef._fmt_area(b.gate_area, DBU, ctx.table['lef_antenna']['decimals'])} "
    diff_txt = f"ANTENNADIFFAREA {gen_lef._fmt_area(b.diff_area, DBU, ctx.table['lef_antenna']['decimals'])} "
    for item, txt, area in (("gate", gate_txt, b.gate_area), ("diff", diff_txt, b.diff_area)):
        kwd = txt.split()[0]
        other = "diff" if item == "gate" else "gate"
        for tag, dv in (("plus", 1.2 * tol), ("minus", -1.2 * tol)):
            lef_case(f"lef_ant_{item}_{tag}", [("LEF_ANTENNA", f"A {item}")], [("LEF_ANTENNA", f"A {other}")],
                     mutate=sub(txt, f"{kwd} {f_area(area * a2 + dv)} "))
        lef_case(f"pass_lef_ant_{item}_at_tol", [], mutate=sub(txt, f"{kwd} {f_area(area * a2 + tol)} "))
        lef_case(f"lef_ant_{item}_absent", [("LEF_ANTENNA", f"A {item}")], [("LEF_ANTENNA", f"A {other}")],
                 mutate=lambda t, kwd=kwd: "\n".join(ln for ln in t.split("\n") if kwd not in ln) + "")
    # the layout's gate contact removed (gate area zero) while the LEF keeps its ANTENNAGATEAREA
    case("lef_ant_on_zero", must=[("LEF_ANTENNA", "A gate")], must_not=[("LEF_ANTENNA", "A diff")], lef="base",
         no_cont_poly=True)

    # ---- the further rule families' cases
    import importlib
    for mod in FAMILY_CASES:
        importlib.import_module(mod).add(case, b, ctx)

    # ---- LEF text per case
    base_lines = gen_lef.macro_lines(ly, "pass_base", b.directions, ctx)
    blocks = []
    for name, (src, mutate, dirs) in lef_from.items():
        if src == "own":
            lines = gen_lef.macro_lines(ly, name, dirs, ctx)
        else:  # the base cell's LEF under this name (layout not mappable by the generator)
            lines = [ln.replace("pass_base", name) for ln in base_lines]
        text = "\n".join(lines) + "\n"
        if mutate:
            new = mutate(text)
            if new == text:
                raise SystemExit(f"make_cases: mutation of {name} changed nothing")
            text = new
        blocks.append(text.rstrip("\n").split("\n"))
    lef_text = gen_lef.library_text(blocks, ["planted stqa cases, written by tests/cases/stqa/make_cases.py"])
    (out / "cases.lef").write_text(lef_text)
    ly.write(str(out / "cases.gds"))
    (out / "cases.json").write_text(json.dumps(cases, indent=1, sort_keys=True))
    spec = copy.deepcopy(speclib.load())
    spec["cells"] = {n: c["entry"] for n, c in cases.items()}
    (out / "cases_spec.yaml").write_text(yaml.safe_dump(spec, sort_keys=False))

    # ---- unreadable inputs
    good = (out / "cases.gds").read_bytes()
    (out / "truncated.gds").write_bytes(good[: len(good) // 2])
    (out / "garbled.gds").write_bytes(b"this is not a GDS stream\n" * 20)
    (out / "garbled_rect.lef").write_text(lef_text.replace("RECT 0 ", "RECT zero ", 1))
    i = lef_text.index("END pass_base")
    (out / "garbled_end.lef").write_text(lef_text[:i] + lef_text[i + len("END pass_base"):])
    (out / "garbled_semicolon.lef").write_text(lef_text.replace("SITE CoreSite ;", "SITE CoreSite", 1))
    (out / "garbled_binary.lef").write_bytes(b"\xff\xfe\x00MACRO\x00" * 50)
    print(f"make_cases: {len(cases)} cases in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
