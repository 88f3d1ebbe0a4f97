"""Make small test inputs for the sign-off gate tests, always as COPIES under a build directory.

Layout faults (klayout.db):
  extract_kit_cell   copy one kit standard cell into its own GDS (run time only, never committed)
  cut_metal1_gap     cut a slot of a given width across the VSS Metal1 rail, away from contacts
  remove_only_contact  delete the one Cont that alone joins a GatPoly island to Metal1
  swap_labels        exchange the strings of two pin labels
  add_edge_metal2    add an isolated Metal2 bar at a given distance inside the right boundary
  truncate_file      keep only the first part of a file
Netlist faults (text):
  scale_mos_w        multiply the W of one MOS line of a subcircuit by a factor
  swap_subckt_ports  exchange two ports on a .SUBCKT line
  insert_line        put a line into a subcircuit's body
  wrap_with_decoy    write a schematic with another subcircuit before and after the cell's
"""
import os
import re
from pathlib import Path

import klayout.db as kdb

# GDS layer numbers of the kit (sg13g2.map / sg13g2.lyp)
GATPOLY = (5, 0)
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


def kit_dir():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def kit_stdcell_gds():
    return kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_stdcell_cdl():
    return kit_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def _load(gds, cell):
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"no cell {cell} in {gds}")
    return ly, c


def extract_kit_cell(cell, out_gds):
    """One kit cell (with its hierarchy) in a GDS of its own, for development runs only."""
    src, c = _load(kit_stdcell_gds(), cell)
    out = kdb.Layout()
    out.dbu = src.dbu
    out.create_cell(cell).copy_tree(c)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return Path(out_gds)


def truncate_file(src, dst, fraction=0.5):
    data = Path(src).read_bytes()
    Path(dst).write_bytes(data[: int(len(data) * fraction)])
    return Path(dst)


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


# ---------------------------------------------------------------- netlists (text)

_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS_RE = re.compile(r"^\s*\.ends\b", re.I)
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _logical_lines(text):
    """Physical lines joined with their '+' continuations: list of (first_index, last_index)."""
    lines = text.splitlines()
    out, i = [], 0
    while i < len(lines):
        j = i
        while j + 1 < len(lines) and lines[j + 1].lstrip().startswith("+"):
            j += 1
        out.append((i, j))
        i = j + 1
    return lines, out


def subckt_span(text, cell):
    """(start, end) physical line indices of .SUBCKT cell ... .ENDS"""
    lines = text.splitlines()
    start = None
    for i, ln in enumerate(lines):
        m = _SUBCKT_RE.match(ln)
        if m and m.group(1).lower() == cell.lower():
            start = i
        elif start is not None and _ENDS_RE.match(ln):
            return start, i
    raise ValueError(f"no subcircuit {cell}")


def cell_subckt_text(cdl, cell):
    text = Path(cdl).read_text()
    s, e = subckt_span(text, cell)
    return "\n".join(text.splitlines()[s:e + 1]) + "\n"


def scale_mos_w(src_cdl, cell, dst_cdl, factor, index=0):
    """Multiply W of the index-th M line in the subcircuit by `factor`; keeps the unit suffix
    and writes enough digits to show a change of a part per million. Returns (old, new) text."""
    text = Path(src_cdl).read_text()
    s, e = subckt_span(text, cell)
    lines = text.splitlines()
    k = -1
    for i in range(s + 1, e):
        if lines[i].lstrip()[:1].upper() == "M":
            k += 1
            if k != index:
                continue
            m = re.search(r"\b([wW])\s*=\s*([0-9.eE+-]+?)([fpnum]?)(?=\s|$)", lines[i])
            if not m:
                raise ValueError(f"no w= on line: {lines[i]}")
            val = float(m.group(2)) * factor
            new = f"{m.group(1)}={val:.12g}{m.group(3)}"
            old = m.group(0)
            lines[i] = lines[i][:m.start()] + new + lines[i][m.end():]
            Path(dst_cdl).write_text("\n".join(lines) + "\n")
            return old, new
    raise ValueError("MOS line not found")


def swap_subckt_ports(src_cdl, cell, dst_cdl, a, b):
    text = Path(src_cdl).read_text()
    s, _ = subckt_span(text, cell)
    lines = text.splitlines()
    toks = lines[s].split()
    ia, ib = toks.index(a), toks.index(b)
    toks[ia], toks[ib] = toks[ib], toks[ia]
    lines[s] = " ".join(toks)
    Path(dst_cdl).write_text("\n".join(lines) + "\n")
    return lines[s]


def insert_line(src_cdl, cell, dst_cdl, line, after=1):
    text = Path(src_cdl).read_text()
    s, _ = subckt_span(text, cell)
    lines = text.splitlines()
    lines.insert(s + after, line)
    Path(dst_cdl).write_text("\n".join(lines) + "\n")


def wrap_with_decoy(src_cdl, cell, dst_cdl, decoy_cdl, decoys):
    """The cell's subcircuit between kit subcircuits `decoys` (first before, rest after)."""
    parts = [cell_subckt_text(decoy_cdl, decoys[0]), cell_subckt_text(src_cdl, cell)]
    parts += [cell_subckt_text(decoy_cdl, d) for d in decoys[1:]]
    Path(dst_cdl).write_text("* schematic with several subcircuits\n\n" + "\n".join(parts)
                             + ".END\n")
