#!/usr/bin/env python3
"""Generate the stqa cell LEF from the cells' layout (`make lef`: build/views/lef/stqa.lef, which
`make views` copies over the committed views/lef/stqa.lef).

    $PYTHON_EXE tools/gen_lef.py [--gds build/cells/*.gds] [--cell NAME ...] [--out build/views/lef/stqa.lef]

Per cell, in the style of the kit's sg13g2_stdcell.lef:
  MACRO <cell>: CLASS CORE; ORIGIN 0 0; FOREIGN <cell> 0 0; SIZE from the prBoundary;
  SYMMETRY X Y; SITE CoreSite (site name from the stqa rule table).
  PIN <label>: the Metal1 pin shapes (datatype 2) that hold the Metal1 text label (datatype 25) of
  that name; DIRECTION from spec/spec.yaml cells.<cell>.directions; USE POWER / GROUND with
  SHAPE ABUTMENT for the spec's supply nets (USE SIGNAL for the rest). Signal pins get
  ANTENNADIFFAREA / ANTENNAGATEAREA (LAYER Metal1) from the diffusion and gate area connected to
  the pin's net (stqa.check.antenna_areas), as the kit's LEF has them.
  OBS: the remaining Metal1 drawing (Metal1 drawing minus the pin shapes), and the whole Metal2
  drawing of a cell that routes an internal net on Metal2 (no pin is on Metal2).
Layers come from stqa/rules.yaml (layers:), net names from spec/spec.yaml (supply:).
Exit 2 (GenLefError) on anything it cannot map: a pin shape without a label or with two, a label
not in the spec's directions, a spec pin without a layout pin, no prBoundary, a prBoundary not at
the origin.
"""
import argparse
import glob
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from stqa import check, spec as speclib  # noqa: E402


class GenLefError(RuntimeError):
    pass


def _fmt(v_dbu, dbu):
    digits = max(0, len(f"{dbu:.10f}".rstrip("0").split(".")[1]))
    s = f"{v_dbu * dbu:.{digits}f}"
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _fmt_area(a_dbu2, dbu, decimals):
    s = f"{a_dbu2 * dbu * dbu:.{decimals}f}"
    return s.rstrip("0").rstrip(".") if "." in s else s


def _pieces(region):
    """Region -> sorted list of ('RECT', box) / ('POLYGON', points), horizontal slabs."""
    out = []
    for p in region.merged().each():
        for t in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            poly = db.Polygon(t) if not isinstance(t, db.Polygon) else t
            if poly.is_box():
                out.append(("RECT", poly.bbox()))
            else:
                out.append(("POLYGON", list(poly.each_point_hull())))
    # merge vertically adjacent slabs of equal x-extent into one rectangle
    rects = sorted((b for k, b in out if k == "RECT"), key=lambda b: (b.left, b.right, b.bottom))
    merged = []
    for b in rects:
        if merged and merged[-1].left == b.left and merged[-1].right == b.right and merged[-1].top == b.bottom:
            merged[-1] = db.Box(b.left, merged[-1].bottom, b.right, b.top)
        else:
            merged.append(b)
    res = [("RECT", b) for b in sorted(merged, key=lambda b: (b.bottom, b.left, b.top, b.right))]
    res += sorted((("POLYGON", pts) for k, pts in out if k == "POLYGON"),
                  key=lambda kp: [(q.y, q.x) for q in kp[1]])
    return res


def _geom_lines(pieces, dbu, indent):
    lines = []
    for kind, g in pieces:
        if kind == "RECT":
            lines.append(f"{indent}RECT {_fmt(g.left, dbu)} {_fmt(g.bottom, dbu)} "
                         f"{_fmt(g.right, dbu)} {_fmt(g.top, dbu)} ;")
        else:
            pts = " ".join(f"{_fmt(q.x, dbu)} {_fmt(q.y, dbu)}" for q in g)
            lines.append(f"{indent}POLYGON {pts} ;")
    return lines


def macro_lines(layout, name, directions, ctx):
    """MACRO text lines of one cell. directions: {pin: input|output|inout}."""
    cell = layout.cell(name)
    if cell is None:
        raise GenLefError(f"cell {name} is not in the layout")
    dbu = layout.dbu
    bl = layout.find_layer(*ctx.l_boundary)
    bshapes = [] if bl is None else list(cell.shapes(bl).each())
    if len(bshapes) != 1:
        raise GenLefError(f"{name}: {len(bshapes)} prBoundary shapes on {ctx.l_boundary}, need one")
    bnd = bshapes[0].bbox()
    if bnd.left != 0 or bnd.bottom != 0:
        raise GenLefError(f"{name}: prBoundary lower-left is ({bnd.left}, {bnd.bottom}) dbu, not the origin")
    m1 = check._region(layout, cell, ctx.l_m1).merged()
    pin_shapes = list(check._region(layout, cell, ctx.l_pin).merged().each())
    labels = check._texts(layout, cell, ctx.l_text)

    by_net = {}
    for shp in pin_shapes:
        names = sorted({s for s, pt in labels if shp.inside(pt)})
        if len(names) != 1:
            bb = shp.bbox()
            raise GenLefError(f"{name}: Metal1 pin shape at {bb} holds labels {names or 'none'}, need one")
        by_net.setdefault(names[0], db.Region()).insert(shp)
    for s, pt in labels:
        if s not in by_net:
            raise GenLefError(f"{name}: label {s} at {pt} lies on no Metal1 pin shape")
    dirs = {k: str(v).upper() for k, v in directions.items()}
    extra = sorted(set(by_net) - set(dirs))
    lacking = sorted(set(dirs) - set(by_net))
    if extra or lacking:
        raise GenLefError(f"{name}: layout pins {sorted(by_net)} differ from the spec's directions "
                          f"{sorted(dirs)} (extra {extra}, lacking {lacking})")

    areas = check.antenna_areas(layout, cell, ctx, labels)
    model, dec = ctx.table["lef_antenna"]["model"], ctx.table["lef_antenna"]["decimals"]
    site = ctx.value("LEF_SITE")
    sym = ctx.value("LEF_SYMMETRY")
    cls = ctx.value("LEF_CLASS")
    sp = ctx.value("LEF_SUPPLY_PIN")
    L = [f"MACRO {name}",
         f"  CLASS {cls} ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {_fmt(bnd.width(), dbu)} BY {_fmt(bnd.height(), dbu)} ;",
         f"  SYMMETRY {sym} ;",
         f"  SITE {site} ;"]
    supply = {ctx.power: sp["power_use"], ctx.ground: sp["ground_use"]}
    # signal pins first in the spec's order, then power, then ground, as the kit's LEF does
    order = [p for p in directions if p not in supply] + [p for p in (ctx.power, ctx.ground) if p in directions]
    for pin in order:
        L.append(f"  PIN {pin}")
        if pin in supply:
            if dirs[pin] != sp["direction"]:
                raise GenLefError(f"{name}: spec direction of {pin} is {dirs[pin]}, the kit's supply pins are {sp['direction']}")
            L += [f"    DIRECTION {dirs[pin]} ;", f"    USE {supply[pin]} ;", f"    SHAPE {sp['shape']} ;",
                  f'    NETEXPR "{pin} {pin}!" ;']
        else:
            L += [f"    DIRECTION {dirs[pin]} ;", "    USE SIGNAL ;"]
            gate, diff = areas[pin]
            if diff:
                L.append(f"    ANTENNADIFFAREA {_fmt_area(diff, dbu, dec)} LAYER {ctx.lef_m1} ;")
            if gate:
                L += [f"    ANTENNAMODEL {model} ;",
                      f"      ANTENNAGATEAREA {_fmt_area(gate, dbu, dec)} LAYER {ctx.lef_m1} ;"]
        L += ["    PORT", f"      LAYER {ctx.lef_m1} ;"]
        L += _geom_lines(_pieces(by_net[pin]), dbu, "        ")
        L += ["    END", f"  END {pin}"]
    pins_all = db.Region()
    for r in by_net.values():
        pins_all += r
    obs = m1 - pins_all.merged()
    m2 = check._region(layout, cell, ctx.layer("metal2")).merged()
    if not obs.is_empty() or not m2.is_empty():
        L.append("  OBS")
        if not obs.is_empty():
            L.append(f"    LAYER {ctx.lef_m1} ;")
            L += _geom_lines(_pieces(obs), dbu, "      ")
        if not m2.is_empty():
            L.append(f"    LAYER {ctx.lef_m2} ;")
            L += _geom_lines(_pieces(m2), dbu, "      ")
        L.append("  END")
    L.append(f"END {name}")
    return L


HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def library_text(macro_blocks, comment=None):
    lines = []
    if comment:
        lines += [f"# {c}" if c else "#" for c in comment]
        lines.append("")
    lines += HEADER
    for blk in macro_blocks:
        lines += blk
        lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def generate(gds_files, cells=None, spec=None):
    """LEF text for the spec's cells found in the GDS files (cells: restrict to these names)."""
    spec = spec if spec is not None else speclib.load()
    spec_cells = spec.get("cells") or {}
    want = list(cells) if cells else list(spec_cells)
    if not want:
        raise GenLefError("no cells to write (spec/spec.yaml cells: is empty)")
    found = {}
    for f in gds_files:
        try:
            ly = check.read_gds(f)
        except check.InputError as e:
            raise GenLefError(str(e)) from None
        for n in want:
            if ly.cell(n) is not None and n not in found:
                found[n] = ly
    blocks = []
    for n in want:
        if n not in found:
            raise GenLefError(f"cell {n} is in none of the GDS files {list(map(str, gds_files))}")
        if n not in spec_cells or "directions" not in spec_cells[n]:
            raise GenLefError(f"spec/spec.yaml has no cells.{n}.directions")
        ly = found[n]
        ctx = check.Context(ly.dbu, spec=spec)
        blocks.append(macro_lines(ly, n, spec_cells[n]["directions"], ctx))
    comment = ["stqa cell library LEF, written by tools/gen_lef.py from the cells' layout (do not edit)."]
    return library_text(blocks, comment)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", nargs="+", help="layout files (default build/cells/*.gds)")
    ap.add_argument("--cell", nargs="+", help="cells to write (default: every cell of spec/spec.yaml)")
    ap.add_argument("--out", default=str(ROOT / "build" / "views" / "lef" / "stqa.lef"))
    a = ap.parse_args(argv)
    gds = a.gds or sorted(glob.glob(str(ROOT / "build" / "cells" / "*.gds")))
    try:
        if not gds:
            raise GenLefError("no layout: build/cells/*.gds is empty (run `make cells`)")
        text = generate(gds, a.cell)
    except GenLefError as e:
        print(f"gen_lef: error: {e}", file=sys.stderr)
        return 2
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"gen_lef: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
