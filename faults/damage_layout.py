# DELIBERATE TEST BUGS: the functions here damage COPIES of layouts on purpose.
"""Damages of a cell layout (GDS, through klayout.db), each written to a copy; the source is only
read. cut_metal1_gap, remove_only_contact and swap_labels flatten the copy first, so that the
top cell's shapes are all its shapes.

  cut_metal1_gap       cut a slot of a given width across the VSS Metal1 rail, away from contacts
  remove_only_contact  delete the one Cont that alone joins a GatPoly island to Metal1
  swap_labels          exchange the strings of two pin labels
  cut_inner_node       cut a slot across the Metal1 of an unlabelled (inner) node, so that the
                       node falls apart into two nets
  add_edge_metal2      add an isolated Metal2 bar at a given distance inside the right boundary

Each raises ValueError when it finds no place to apply its damage, so that a damage is never a
silent no-op. The fault scripts of faults/list.yaml and the gate tests use them.
"""
import klayout.db as kdb

# GDS layer numbers of the kit (sg13g2.map / sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
VIA1 = (19, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PR_BOUNDARY = (189, 4)
GRID_NM = 5  # drawing grid (SG13G2 Layout Rules, Rev. 0.4, section 3.1): faults stay on it


def _on_grid(um, what):
    nm = um * 1000.0
    if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
        raise ValueError(f"{what} {um} um is off the {GRID_NM} nm drawing grid")


def _load(gds, cell):
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"no cell {cell} in {gds}")
    return ly, c


def _region(ly, c, lp):
    li = ly.find_layer(*lp)
    if li is None:
        return kdb.Region()
    return kdb.Region(c.begin_shapes_rec(li))


def cut_metal1_gap(src_gds, cell, out_gds, gap_um, clearance_um=0.4):
    """Cut a vertical slot `gap_um` wide across the Metal1 rail that crosses y=0 (VSS), where
    the rail is a plain bar for `clearance_um` on each side and no Cont is near the cut.
    The two rail pieces are then `gap_um` apart. Returns (x_left_um, gap_um)."""
    _on_grid(gap_um, "gap")
    ly, c = _load(src_gds, cell)
    c.flatten(-1, True)  # a copy: flat, so the top cell's Metal1 is all the Metal1
    dbu = ly.dbu
    g = round(gap_um / dbu)
    cl = round(clearance_um / dbu)
    m1 = _region(ly, c, METAL1).merged()
    cont = _region(ly, c, CONT)
    # the rail crossing y=0
    rail = [p for p in m1.each() if p.bbox().bottom <= 0 <= p.bbox().top]
    if not rail:
        raise ValueError("no Metal1 crossing y=0")
    bb = c.bbox()
    ylo = min(p.bbox().bottom for p in rail)
    step = 10
    for x in range(bb.left + cl, bb.right - cl - g, step):
        win = kdb.Box(x - cl, ylo - 200, x + g + cl, ylo + 1200)
        local = (m1 & kdb.Region(win)).merged()
        bars = [p for p in local.each() if p.bbox().bottom <= 0 <= p.bbox().top]
        if len(bars) != 1 or not bars[0].is_box():
            continue
        lb = bars[0].bbox()
        # a plain bar over the whole window, nothing else within 0.2 um of it
        if lb.left != win.left or lb.right != win.right or lb.top > win.top - 400:
            continue
        if any(p.bbox().bottom < lb.top + 200 for p in local.each() if p != bars[0]):
            continue
        near = kdb.Box(x - 60, lb.bottom - 60, x + g + 60, lb.top + 60)
        if not (cont & kdb.Region(near)).is_empty():
            continue
        slot = kdb.Region(kdb.Box(x, lb.bottom - 10, x + g, lb.top + 10))
        for lp in (METAL1, METAL1_PIN):  # the pin shape is cut too (Pin.e: pin inside Metal1)
            li = ly.find_layer(*lp)
            if li is None:
                continue
            texts = [s.text for s in c.shapes(li).each() if s.is_text()]
            new = (_region(ly, c, lp) - slot).merged()
            c.shapes(li).clear()
            c.shapes(li).insert(new)
            for t in texts:
                c.shapes(li).insert(t)
        ly.write(str(out_gds))
        return round(x * dbu, 4), round(g * dbu, 4)
    raise ValueError("no place on the VSS rail to cut a gap")


def remove_only_contact(src_gds, cell, out_gds):
    """Delete a Cont that is the only contact on its GatPoly island (a gate input contact).
    Returns the contact's box (um) and the number of Cont shapes left."""
    ly, c = _load(src_gds, cell)
    c.flatten(-1, True)
    poly = _region(ly, c, GATPOLY).merged()
    li = ly.find_layer(*CONT)
    conts = [s for s in c.shapes(li).each()]
    for island in poly.each():
        ir = kdb.Region(island)
        on = [s for s in conts if not (ir & kdb.Region(s.bbox())).is_empty()]
        if len(on) == 1:
            box = on[0].bbox()
            c.shapes(li).erase(on[0])
            ly.write(str(out_gds))
            return box.to_dtype(ly.dbu), c.shapes(li).size()
    raise ValueError("no GatPoly island with exactly one contact")


def swap_labels(src_gds, cell, out_gds, a, b, layers=(METAL1_TEXT, METAL1_PIN)):
    """Exchange the strings of the text labels `a` and `b` on the given layers."""
    ly, c = _load(src_gds, cell)
    c.flatten(-1, True)
    n = {a: 0, b: 0}
    for lp in layers:
        li = ly.find_layer(*lp)
        if li is None:
            continue
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text_string in (a, b):
                old = s.text_string
                n[old] += 1
                t = s.text
                t.string = b if old == a else a
                s.text = t
    if not n[a] or not n[b]:
        raise ValueError(f"labels not found: {n}")
    ly.write(str(out_gds))
    return n


def add_edge_metal2(src_gds, cell, out_gds, dist_um, width_um=0.2, height_um=1.0):
    """Add an isolated Metal2 bar whose right edge lies `dist_um` inside the cell's right
    prBoundary edge, centred on the row's mid-height. Beside its MY mirror the two bars are
    2*dist_um apart. Refuses if the cell has Metal2 within 0.5 um of the bar."""
    for v, what in ((dist_um, "distance"), (width_um, "width"), (height_um, "height")):
        _on_grid(v, what)
    ly, c = _load(src_gds, cell)
    dbu = ly.dbu
    pb = _region(ly, c, PR_BOUNDARY).bbox()
    if pb.empty():
        raise ValueError("cell has no prBoundary")
    d, w, h = (round(v / dbu) for v in (dist_um, width_um, height_um))
    ymid = (pb.bottom + pb.top) // 2
    bar = kdb.Box(pb.right - d - w, ymid - h // 2, pb.right - d, ymid + h // 2)
    if not (_region(ly, c, METAL2) & kdb.Region(bar.enlarged(500, 500))).is_empty():
        raise ValueError("Metal2 already near the bar position")
    c.shapes(ly.layer(*METAL2)).insert(bar)
    ly.write(str(out_gds))
    return bar.to_dtype(dbu)


def net_count(ly, c):
    """The number of nets of a cell's conductors: diffusion (Activ minus GatPoly), GatPoly,
    Metal1, Metal2 and the cuts Cont and Via1 joining them (KLayout's LayoutToNetlist; no
    devices are extracted, so a transistor's channel joins nothing)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, c, []))

    def layer(lp, name):
        li = ly.find_layer(*lp)
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    act, poly, cont = layer(ACTIV, "act"), layer(GATPOLY, "poly"), layer(CONT, "cont")
    m1, v1, m2 = layer(METAL1, "m1"), layer(VIA1, "v1"), layer(METAL2, "m2")
    diff = act - poly
    l2n.register(diff, "diff")
    for a in (diff, poly, cont, m1, v1, m2):
        l2n.connect(a)
    for a, b in ((diff, cont), (poly, cont), (cont, m1), (m1, v1), (v1, m2)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    top = l2n.netlist().circuit_by_name(c.name)
    return sum(1 for _ in top.each_net())


def cut_inner_node(src_gds, cell, out_gds, slot_um=0.18, layers=(METAL1_TEXT, METAL1_PIN)):
    """Cut a slot `slot_um` wide across one Metal1 polygon that carries no label (an inner
    node: no pin, no rail), between two of the contacts on it, so that the cell's conductors
    fall into one net more than before (checked by net_count, not assumed). Candidates are
    tried in a fixed order (polygons by their lower left corner, cuts left to right, then
    bottom to top). Returns the slot (um) and the net counts before and after."""
    _on_grid(slot_um, "slot")
    ly, c = _load(src_gds, cell)
    c.flatten(-1, True)
    dbu = ly.dbu
    w = round(slot_um / dbu)
    m1 = _region(ly, c, METAL1).merged()
    cuts = _region(ly, c, CONT) + _region(ly, c, VIA1)
    labels = []
    for lp in layers:
        li = ly.find_layer(*lp)
        if li is not None:
            labels += [s.text.position() for s in c.shapes(li).each() if s.is_text()]
    before = net_count(ly, c)
    li_m1 = ly.find_layer(*METAL1)
    polys = sorted(m1.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    for poly in polys:
        pr = kdb.Region(poly)
        if any(poly.inside(pt) for pt in labels):
            continue
        on = [b.bbox() for b in (cuts & pr).each()]
        if len(on) < 2:
            continue
        bb = poly.bbox()
        xs = sorted({(a.right + b.left) // 2 for a in on for b in on if b.left - a.right > w})
        ys = sorted({(a.top + b.bottom) // 2 for a in on for b in on if b.bottom - a.top > w})
        slots = [kdb.Box(x - w // 2, bb.bottom - 10, x - w // 2 + w, bb.top + 10) for x in xs]
        slots += [kdb.Box(bb.left - 10, y - w // 2, bb.right + 10, y - w // 2 + w) for y in ys]
        for slot in slots:
            cut = pr & kdb.Region(slot)
            pieces = (pr - cut).merged()
            if pieces.count() < 2 or any((cuts & kdb.Region(q)).is_empty()
                                         for q in pieces.each()):
                continue
            trial = kdb.Layout()
            trial.dbu = dbu
            tc = trial.create_cell(cell)
            tc.copy_tree(c)
            tm1 = trial.layer(*METAL1)
            new = (kdb.Region(tc.begin_shapes_rec(tm1)) - cut).merged()
            tc.shapes(tm1).clear()
            tc.shapes(tm1).insert(new)
            if net_count(trial, tc) != before + 1:
                continue
            c.shapes(li_m1).clear()
            c.shapes(li_m1).insert((m1 - cut).merged())
            ly.write(str(out_gds))
            return {"slot_um": str(slot.to_dtype(dbu)), "nets_before": before,
                    "nets_after": before + 1}
    raise ValueError(f"{cell}: no unlabelled Metal1 node with a cut that splits it")
