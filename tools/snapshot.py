#!/usr/bin/env python3
"""Draw a small PNG of one cell of a GDS file with KLayout's LayoutView in batch.

  snapshot.py --gds build/cells/stqa_tspc_dff_1.gds --cell stqa_tspc_dff_1 --out build/reports/stqa_tspc_dff_1.png

The layer colours are the kit's: its layer properties file, found under the kit's directory
(stqa.spec.kit_root) at spec/spec.yaml `pictures.layer_properties`. Every hierarchy level is
shown. The box drawn is the cell's bounding box joined with its prBoundary (the layer of
stqa/rules.yaml `layers.boundary`), grown by `pictures.margin`; the picture is
`pictures.width_px` wide and as high as the box's aspect ratio makes it. Labels are drawn in
`pictures.text_color` at a fixed pixel size; a layer that holds texts alone is drawn at the top
level only, so a block shows its ports and not every placed cell's pin names.

Fails (exit 2, a message on stderr, no picture written) when the GDS, the cell, its prBoundary
or the layer properties file is missing or unreadable, when a layer holding shapes in the cell
has no visible entry in the layer properties, or when the picture comes out blank (fewer
non-background pixels than `pictures.min_drawn_fraction`, fewer colours than
`pictures.min_colours`).
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

KEYS = ("layer_properties", "width_px", "margin", "background", "text_color", "font_size",
        "oversampling", "min_drawn_fraction", "min_colours", "max_bytes", "max_differing_pixels")


class SnapshotError(RuntimeError):
    pass


def settings(spec=None):
    """The specification's `pictures` section; a missing section or key is an error."""
    spec = spec if spec is not None else stqa_spec.load()
    p = spec.get("pictures")
    if not isinstance(p, dict):
        raise SnapshotError("spec/spec.yaml has no 'pictures' section")
    missing = [k for k in KEYS if k not in p]
    if missing:
        raise SnapshotError("spec/spec.yaml pictures: missing " + ", ".join(missing))
    return p


def layer_properties_file(p):
    """The kit's layer properties file (a missing kit or file is an error)."""
    try:
        kit = stqa_spec.kit_root()
    except stqa_spec.KitError as e:
        raise SnapshotError(str(e)) from e
    lyp = kit / p["layer_properties"]
    if not lyp.is_file():
        raise SnapshotError(f"no layer properties file {lyp}")
    return lyp


def boundary_layer():
    from stqa.check import load_rules
    table, _ = load_rules()
    ln, dt = table["layers"]["boundary"]["layer"]
    return int(ln), int(dt)


def picture_box(layout, cell, boundary, margin):
    """Cell bbox joined with its prBoundary's bbox, grown by margin x the larger side (um)."""
    import klayout.db as db
    li = layout.find_layer(*boundary)
    bnd = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if bnd.empty():
        raise SnapshotError(f"cell {cell.name} has no prBoundary ({boundary[0]}/{boundary[1]})")
    box = (cell.bbox() + bnd).to_dtype(layout.dbu)
    g = margin * max(box.width(), box.height())
    return box.enlarged(g, g)


def picture_size(box, width):
    return width, max(1, round(width * box.height() / box.width()))


def _layers_with_shapes(layout, cell):
    return {li for li in layout.layer_indexes() if not cell.bbox(li).empty()}


def _text_only_layers(layout, cell):
    """Layers whose shapes under the cell (its own and its children's) are all texts."""
    out = set()
    for li in _layers_with_shapes(layout, cell):
        it = cell.begin_shapes_rec(li)
        kinds = set()
        while not it.at_end():
            kinds.add(it.shape().is_text())
            it.next()
        if kinds == {True}:
            out.add(li)
    return out


def render(gds, cell_name, spec=None):
    """Draw the cell; returns (klayout.lay.PixelBuffer, width, height, background ARGB)."""
    p = settings(spec)
    lyp = layer_properties_file(p)
    gds = Path(gds)
    if not gds.is_file():
        raise SnapshotError(f"no GDS file {gds}")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as e:
        raise SnapshotError(f"KLayout's Python module has no LayoutView ({e})") from e

    lv = lay.LayoutView()
    for k, v in (("background-color", p["background"]), ("grid-visible", "false"),
                 ("text-visible", "true"), ("text-color", p["text_color"]),
                 ("apply-text-trans", "false"), ("default-font-size", str(p["font_size"])),
                 ("bitmap-oversampling", str(p["oversampling"])), ("drawing-workers", "1"),
                 ("full-hierarchy-new-cell", "true")):
        lv.set_config(k, v)
    try:
        cv = lv.load_layout(str(gds), True)
    except RuntimeError as e:
        raise SnapshotError(f"cannot read {gds}: {e}") from e
    layout = lv.cellview(cv).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.top_cells())
        raise SnapshotError(f"no cell {cell_name} in {gds} (top cells: {', '.join(names) or 'none'})")
    lv.select_cell(cell.cell_index(), cv)
    try:
        lv.load_layer_props(str(lyp), False)
    except RuntimeError as e:
        raise SnapshotError(f"cannot read layer properties {lyp}: {e}") from e
    # labels only of the cell drawn: a layer that holds texts alone is shown at the top level
    # (in a block, each placed cell would repeat its VDD, VSS and pin names)
    labels = _text_only_layers(layout, cell)
    drawn = set()
    it = lv.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.valid and lp.visible and lp.layer_index() >= 0:
            drawn.add(lp.layer_index())
            if lp.layer_index() in labels:
                lp.set_upper_hier_level(1, False, 0)
        it.next()
    undrawn = _layers_with_shapes(layout, cell) - drawn
    if undrawn:
        names = sorted(f"{layout.get_info(li).layer}/{layout.get_info(li).datatype}" for li in undrawn)
        raise SnapshotError(f"{lyp} draws no visible layer for {', '.join(names)} of {cell_name}")
    lv.max_hier()

    box = picture_box(layout, cell, boundary_layer(), float(p["margin"]))
    w, h = picture_size(box, int(p["width_px"]))
    pb = lv.get_pixels_with_options(w, h, 0, int(p["oversampling"]), 0, box)
    bg = int(p["background"].lstrip("#"), 16) | 0xFF000000
    return pb, w, h, bg


def judge(pixels, w, h, bg, p):
    """Raise when the picture is blank: too few non-background pixels or colours."""
    n = sum(1 for v in pixels if v != bg)
    colours = len(set(pixels))
    if n < p["min_drawn_fraction"] * w * h:
        raise SnapshotError(f"picture nearly blank: {n} of {w * h} pixels drawn "
                            f"(at least {p['min_drawn_fraction']} of them)")
    if colours < p["min_colours"]:
        raise SnapshotError(f"picture has {colours} colours (at least {p['min_colours']})")
    return n, colours


def snapshot(gds, cell_name, out, spec=None):
    p = settings(spec)
    pb, w, h, bg = render(gds, cell_name, spec)
    pixels = [pb.pixel(x, y) | 0xFF000000 for y in range(h) for x in range(w)]
    n, colours = judge(pixels, w, h, bg, p)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    pb.write_png(str(tmp))
    os.replace(tmp, out)
    print(f"snapshot: {out} {w} x {h} px, {n} of {w * h} pixels drawn, {colours} colours, "
          f"{out.stat().st_size} bytes")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        snapshot(a.gds, a.cell, a.out)
    except SnapshotError as e:
        print(f"snapshot: ERROR {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
