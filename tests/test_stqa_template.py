"""Evidence for the row-template rules (stqa/families/template.py, rules TEMPLATE_* of
stqa/rules.yaml): small template cells drawn here with klayout.db at the template's extreme
allowed values abut kit cells chosen for their own extreme template values, in R0, MY, MX and
R180, and the kit's DRC (one run, through signoff.drc, flat so that every item is placed in the
array's coordinates) finds no NWell, pSD or latch-up item at those abutments; a template cell one
grid step past a limit, beside the kit cell that limit was derived from, gives the DRC item the
limit guards against. The stqa rules pass the template cells at the extremes and report the ones
past a limit.

The kit DRC here is one KLayout process of about half a minute; the fixture prints its wall time.

Template cells (6 sites wide; every figure from the rule table unless a Layout Rules value is named):
  t_min   NWell and pSD reaching the table's least extension past both side edges
  t_max   the greatest extension; both carry NWell dipping to TEMPLATE_NWELL_LOWEST right at
          TEMPLATE_NWELL_LOWER's depth from the left edge and rising to TEMPLATE_NWELL_SPAN's band
          in the middle, a pSD dip into the NMOS half at TEMPLATE_PSD_NMOS_HALF's depth from the
          left edge, N+ Activ at the right edge as high as NW.d allows under the template's NWell,
          P+ Activ as near both edges as NW.c / pSD.c allow, and the template's tie strips
  t_in    the PMOS band's pSD stopping TEMPLATE_PSD_INSIDE inside both side edges (not crossing)
  past_nw its NWell's lower edge one step below TEMPLATE_NWELL_LOWER, beside sg13g2_xnor2_1's left
          edge (whose N+ Activ sets that limit): NW.d
  past_psd its PMOS band's pSD crossing one step below TEMPLATE_PSD_PMOS_BAND's ymin, reaching
          TEMPLATE_PSD_EXT_MAX, beside sg13g2_dfrbpq_1's right edge (pSD 0.40 inside it, down to
          y 1.66): pSD.b
"""
import re
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from signoff import drc  # noqa: E402
from stqa import check  # noqa: E402
from stqa.families import template as fam  # noqa: E402

# SG13G2 Layout Rules, Rev. 0.4: section 5.1 NWell (NW.c, NW.d, NW.e), 5.5 Activ (Act.b),
# 5.10 pSD (pSD.c, pSD.d), 5.14 Cont (Cnt.a 0.16, Cnt.c 0.07)
NW_C, NW_D, ACT_B, PSD_C, PSD_D, CNT_A = 0.31, 0.31, 0.21, 0.18, 0.18, 0.16
# the kit's tie strips under the rails (stqa/rules.yaml kit_measured; tests/cases/stqa/make_cases.py)
TIE_HALF, NTAP = 0.15, (3.63, 3.93)
SITES = 6
# kit neighbours, each chosen for an extreme template value (stqa/rules.yaml kit_measured):
KIT = ("sg13g2_xnor2_1",    # N+ Activ setting TEMPLATE_NWELL_LOWER (left edge); pSD 0.08
       "sg13g2_nor4_2",     # N+ Activ and NFET gates setting TEMPLATE_PSD_PMOS_BAND's lowest start
       "sg13g2_ebufn_2",    # pSD 0.30 past both edges (ptap band)
       "sg13g2_slgcp_1",    # NWell 0.30 both edges, pSD 0.30 / 0.16, NWell lowest 1.67
       "sg13g2_dlhq_1",     # NWell 0.25 / 0.30, lowest 1.595; N+ Activ from y 0.18 near its right edge
       "sg13g2_and2_2",     # pSD 0.03 (ptap band, right)
       "sg13g2_buf_1",      # pSD 0.065 (left)
       "sg13g2_dfrbpq_1",   # NWell rising to 2.215 inside; pSD in the NMOS half 0.40 inside its right edge
       "sg13g2_fill_1",     # one site
       "sg13g2_fill_2")     # two sites
CATEGORY = re.compile(r"^(NW|pSD|LU)\.")
RUN = ROOT / "build" / "stqa_template_drc"


def um(ly, v):
    return round(v / ly.dbu)


def template_cell(ly, ctx, name, nw_ext, psd_ext, *, nw_low=None, pmos_lo=None, pmos_in=None,
                  devices=True):
    """A template cell SITES sites wide (see the module text)."""
    d = ctx.rule_dbu
    u = lambda x: um(ly, x)  # noqa: E731
    W = SITES * d("SITE_WIDTH")
    H = d("ROW_HEIGHT")
    low = d("TEMPLATE_NWELL_LOWER", "y") if nw_low is None else nw_low
    depth = d("TEMPLATE_NWELL_LOWER", "depth")
    top, band, lowest = d("TEMPLATE_NWELL_TOP"), d("TEMPLATE_NWELL_SPAN"), d("TEMPLATE_NWELL_LOWEST")
    p0, p1 = d("TEMPLATE_PSD_PTAP_BAND", "ymin"), d("TEMPLATE_PSD_PTAP_BAND", "ymax")
    m0, m1 = d("TEMPLATE_PSD_PMOS_BAND", "ymin"), d("TEMPLATE_PSD_PMOS_BAND", "ymax")
    half_in = d("TEMPLATE_PSD_NMOS_HALF")
    c = ly.create_cell(name)
    L = lambda key: ly.layer(*ctx.layer(key))  # noqa: E731
    c.shapes(ly.layer(*ctx.l_boundary)).insert(db.Box(0, 0, W, H))
    # rails (Metal1), tie strips (Activ flush with the side edges) with Cont every site
    vss0, vss1 = d("RAIL_VSS_YMIN"), d("RAIL_VSS_YMAX")
    vdd0, vdd1 = d("RAIL_VDD_YMIN"), d("RAIL_VDD_YMAX")
    c.shapes(L("metal1")).insert(db.Box(0, vss0, W, vss1))
    c.shapes(L("metal1")).insert(db.Box(0, vdd0, W, vdd1))
    th = u(TIE_HALF)
    c.shapes(L("activ")).insert(db.Box(0, -th, W, th))
    c.shapes(L("activ")).insert(db.Box(0, u(NTAP[0]), W, u(NTAP[1])))
    site, ca = d("SITE_WIDTH"), u(CNT_A)
    for k in range(SITES):
        x = k * site + (site - ca) // 2
        c.shapes(L("cont")).insert(db.Box(x, -ca // 2, x + ca, ca // 2))
        yc = (u(NTAP[0]) + u(NTAP[1])) // 2
        c.shapes(L("cont")).insert(db.Box(x, yc - ca // 2, x + ca, yc + ca // 2))
    # NWell: the band past both edges; a dip at the lower rule's depth from the left edge; a rise
    # to the span band's bottom in the middle, NW.c clear of the P+ Activ (each 2 * depth wide,
    # NW.a / NW.b)
    wd = 2 * depth
    pin = u(PSD_C)                                  # P+ Activ inset: pSD.c inside the side edge
    nin = u(ACT_B) // 2 + u(0.005)                  # N+ Activ inset: half of Act.b to a neighbour's
    nw = db.Region(db.Box(-nw_ext, low, W + nw_ext, top))
    if devices:
        nw += db.Region(db.Box(depth, lowest, depth + wd, low))
        xr = pin + wd + u(NW_C) + (W - 2 * (pin + wd + u(NW_C)) - wd) // 2
        nw -= db.Region(db.Box(xr, low, xr + wd, band))
    for p in nw.merged().each():
        c.shapes(L("nwell")).insert(p)
    # pSD: the ptap band and the PMOS band past both edges (t_in: PMOS band kept inside), a dip
    # into the NMOS half at the NMOS-half rule's depth from the left edge
    c.shapes(L("psd")).insert(db.Box(-psd_ext, p0, W + psd_ext, p1))
    lo = m0 if pmos_lo is None else pmos_lo
    if pmos_in is None:
        c.shapes(L("psd")).insert(db.Box(-psd_ext, lo, W + psd_ext, m1))
    else:
        c.shapes(L("psd")).insert(db.Box(pmos_in, lo, W - pmos_in, m1))
    if devices:
        # like sg13g2_dfrbpq_1's right side: down to 1.66 (0.10 below the band)
        c.shapes(L("psd")).insert(db.Box(half_in, m0 - u(0.10), half_in + wd, m0))
        # P+ Activ in NWell near both edges: pSD.c inside the side edge, NW.c above the lower
        # edge, Act.b below the NWell tie strip
        pb, pt = low + u(NW_C), u(NTAP[0]) - u(ACT_B)
        c.shapes(L("activ")).insert(db.Box(pin, pb, pin + wd, pt))
        c.shapes(L("activ")).insert(db.Box(W - pin - wd, pb, W - pin, pt))
        # N+ Activ near the right edge: NW.d below the template's NWell, pSD.d above the ptap band
        c.shapes(L("activ")).insert(db.Box(W - nin - wd, p1 + u(PSD_D), W - nin, low - u(NW_D)))
    return c


ORIENT = {"R0": (0, False), "MY": (2, True), "MX": (0, True), "R180": (2, False)}


def place(top, ly, cells, seq, x, row, H, flipped=False):
    """Place (name, mirrored-in-row) cells from x in row `row`; MX rows share their rails."""
    for name, my in seq:
        c = cells[name]
        b = bound(ly, c)
        orient = {(False, False): "R0", (True, False): "MY", (False, True): "MX", (True, True): "R180"}[(my, flipped)]
        rot, mirr = ORIENT[orient]
        tb = b.transformed(db.Trans(rot, mirr, 0, 0))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(rot, mirr, x - tb.left, row * H - tb.bottom)))
        x += b.width()
    return x


BOUNDARY = tuple(check.load_rules()[0]["layers"]["boundary"]["layer"])


def bound(ly, c):
    return db.Region(c.begin_shapes_rec(ly.find_layer(*BOUNDARY))).bbox()


def build(path):
    """Write the array GDS. Returns {'top': top cell name, 'clean': Box of the rows at the extremes,
    'past': [(DRC rule expected, Box around the abutment, its x)], 'layout', 'cells', 'ctx'}."""
    ctx = check.Context(0.001)
    ly = db.Layout()
    ly.dbu = 0.001
    d = ctx.rule_dbu
    cells = {
        "t_min": template_cell(ly, ctx, "t_min", d("TEMPLATE_NWELL_EXT_MIN"), d("TEMPLATE_PSD_EXT_MIN")),
        "t_max": template_cell(ly, ctx, "t_max", d("TEMPLATE_NWELL_EXT_MAX"), d("TEMPLATE_PSD_EXT_MAX")),
        "t_in": template_cell(ly, ctx, "t_in", d("TEMPLATE_NWELL_EXT_MIN"), d("TEMPLATE_PSD_EXT_MAX"),
                              pmos_in=d("TEMPLATE_PSD_INSIDE"), devices=False),
        "past_nw": template_cell(ly, ctx, "past_nw", d("TEMPLATE_NWELL_EXT_MIN"), d("TEMPLATE_PSD_EXT_MIN"),
                                 nw_low=d("TEMPLATE_NWELL_LOWER", "y") - d("MFG_GRID"), devices=False),
        "past_psd": template_cell(ly, ctx, "past_psd", d("TEMPLATE_NWELL_EXT_MIN"), d("TEMPLATE_PSD_EXT_MAX"),
                                  pmos_lo=d("TEMPLATE_PSD_PMOS_BAND", "ymin") - d("MFG_GRID"), devices=False),
    }
    kly = db.Layout()
    kly.read(str(check.kit_library().file("gds")))
    for k in KIT:
        nc = ly.create_cell(k)
        nc.copy_tree(kly.cell(k))
        cells[k] = nc
    H = d("ROW_HEIGHT")
    top = ly.create_cell("template_abut")
    # row: template cells beside themselves and each other (R0|R0, R0|MY, MY|MY, MY|R0), then
    # each kit cell k as  t_min | k | t_max | k(MY) | t_in , so that each side edge of k meets
    # t_min, t_max (both its edges) and t_in
    head = [("t_min", False), ("t_min", False), ("t_max", True), ("t_max", True), ("t_in", False),
            ("t_max", False), ("t_in", True), ("t_min", True), ("t_max", False)]
    row = list(head)
    for k in KIT:
        row += [("t_min", False), (k, False), ("t_max", False), (k, True), ("t_in", False)]
    shifted = row[5:] + row[:5]
    xmax = 0
    for r, (seq, flipped) in enumerate(((row, False), (row, True), (shifted, False))):
        xmax = max(xmax, place(top, ly, cells, seq, 0, r, H, flipped))
    clean = db.Box(-H, -H, xmax + H, 3 * H + H // 2)
    # past a limit, far above the array (rows 3 to 7 left empty): each template cell beside
    # the kit cell that the limit was derived from, alone in its group
    past = []
    r = 8
    gap = 4 * H
    x = 0
    x = place(top, ly, cells, [("past_nw", False)], x, r, H)
    past.append(("NW.d", db.Box(x - 2 * H // 3, r * H, x + 2 * H // 3, (r + 1) * H), x))
    x = place(top, ly, cells, [("sg13g2_xnor2_1", False)], x, r, H) + gap
    x = place(top, ly, cells, [("sg13g2_dfrbpq_1", False)], x, r, H)
    past.append(("pSD.b", db.Box(x - 2 * H // 3, r * H, x + 2 * H // 3, (r + 1) * H), x))
    place(top, ly, cells, [("past_psd", False)], x, r, H)
    ly.write(str(path))
    return {"top": "template_abut", "clean": clean, "past": past, "layout": ly, "cells": cells, "ctx": ctx}


def lyrdb_items(path, ly):
    """[(category, db.Box in dbu)] of a flat run's result database (values in um)."""
    root = ET.parse(path).getroot()
    out = []
    num = r"-?[0-9.]+(?:e-?[0-9]+)?"
    for it in root.find("items").findall("item"):
        cat = it.findtext("category").strip().strip("'")
        pts = []
        for v in it.find("values").findall("value"):
            for x, y in re.findall(rf"({num}),({num})", v.text or ""):
                pts.append((um(ly, float(x)), um(ly, float(y))))
        assert pts, f"item of {cat} without coordinates: {ET.tostring(it)[:200]}"
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        out.append((cat, db.Box(min(xs), min(ys), max(xs), max(ys))))
    return out


@pytest.fixture(scope="module")
def run():
    RUN.mkdir(parents=True, exist_ok=True)
    gds = RUN / "template_abut.gds"
    arr = build(gds)
    t0 = time.time()
    s = drc.run(gds, arr["top"], RUN / "drc", run_mode="flat")
    wall = time.time() - t0
    print(f"kit DRC on the template array: {wall:.0f} s wall, {s['total']} item(s): {s['counts']}")
    return arr, s, wall


def test_the_drc_ran_to_the_end(run):
    _, s, _ = run
    assert not s.get("norun"), s["reasons"]
    others = [r for r in s["reasons"] if not re.fullmatch(r"\d+ DRC violation\(s\)", r)]
    assert not others, others


def test_no_nwell_psd_latchup_item_at_the_extremes(run):
    arr, s, _ = run
    items = lyrdb_items(s["lyrdb"], arr["layout"])
    bad = [(c, b) for c, b in items if CATEGORY.match(c) and arr["clean"].overlaps(b)]
    assert not bad, f"NWell/pSD/latch-up items in the array of template cells at the extremes: {bad[:10]}"


def test_template_cells_drc_clean_in_the_array(run):
    """The template cells are drawn DRC-clean: no item of any category in the array."""
    arr, s, _ = run
    items = lyrdb_items(s["lyrdb"], arr["layout"])
    bad = [(c, b) for c, b in items if arr["clean"].overlaps(b)]
    assert not bad, bad[:10]


@pytest.mark.parametrize("k", [0, 1])
def test_one_step_past_a_limit_gives_its_drc_item(run, k):
    arr, s, _ = run
    items = lyrdb_items(s["lyrdb"], arr["layout"])
    rule, where, x = arr["past"][k]
    near = [(c, b) for c, b in items if CATEGORY.match(c) and where.overlaps(b)]
    assert rule in {c for c, _ in near}, f"{rule} expected at the abutment x={x}: {near}"
    # nothing of these categories anywhere else in the rows past a limit
    elsewhere = [(c, b) for c, b in items if CATEGORY.match(c) and not arr["clean"].overlaps(b)
                 and not any(w.overlaps(b) for _, w, _ in arr["past"])]
    assert not elsewhere, elsewhere


def test_stqa_rules_on_the_template_cells(run):
    arr, _, _ = run
    ly, ctx = arr["layout"], arr["ctx"]
    got = {}
    for name in ("t_min", "t_max", "t_in", "past_nw", "past_psd"):
        c = arr["cells"][name]
        F = []
        cv = check.CellView(ly, c, name, bound(ly, c), None, db.Region(), db.Region(), [], {})
        fam.check(cv, ctx, lambda rule, item, measured, limit, boxes=(): F.append((rule, item)))
        got[name] = set(F)
    assert got["t_min"] == got["t_max"] == got["t_in"] == set(), got
    assert got["past_nw"] == {("TEMPLATE_NWELL_LOWER", "left"), ("TEMPLATE_NWELL_LOWER", "right")}, got
    assert got["past_psd"] == {("TEMPLATE_PSD_NMOS_HALF", "left"), ("TEMPLATE_PSD_NMOS_HALF", "right")}, got


def test_rule_table_garbled_fails(tmp_path):
    """A template row whose value is missing a key, off the database unit, or names no layer
    stops the check with an input error, never a pass."""
    import yaml
    table = yaml.safe_load(check.RULES_FILE.read_text())
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("x")
    c.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 480, 3780))
    cv = check.CellView(ly, c, "x", db.Box(0, 0, 480, 3780), None, db.Region(), db.Region(), [], {})
    for rid, val in (("TEMPLATE_NWELL_LOWER", {"y": 1.75}), ("TEMPLATE_NWELL_EXT_MIN", 0.2401),
                     ("TEMPLATE_PSD_PMOS_BAND", {"ymin": 1.76}), ("TEMPLATE_EDGE_LAYERS", "nwell nosuchlayer"),
                     ("TEMPLATE_PSD_KEEPOUT", "x")):
        t = yaml.safe_load(yaml.safe_dump(table))
        for row in t["rules"]:
            if row["id"] == rid:
                row["value"] = val
        p = tmp_path / f"{rid}.yaml"
        p.write_text(yaml.safe_dump(t))
        ctx = check.Context(0.001, rules_path=p)
        with pytest.raises(check.InputError):
            fam.check(cv, ctx, lambda *a, **k: None)
