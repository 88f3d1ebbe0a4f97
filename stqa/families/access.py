"""stqa rule family: pins on routing tracks: Via1 access points at Metal1 / Metal2 track crossings of the kit's technology LEF.

ACCESS_POINTS (stqa/rules.yaml): every signal pin offers at least min_points access points. An
access point is a crossing of a Metal1 and a Metal2 routing track (DIRECTION, PITCH and OFFSET of
the row's tech_lef layers, read from the kit's technology LEF) where a square Via1 (via1_width)
centred on the crossing has a Metal1 landing (the Via1 enlarged by via1_endcap on two opposite
sides and by via1_enclosure on the other two, either way round) entirely inside the merged Metal1
pin shape holding the pin's Metal1 text label. Supply pins are not judged.

pin_access(layout, names, ctx) gives {(cell, pin): number of access points} for the report
lines `stqa: access <cell> <pin> <n>` and the kit report.
"""
import klayout.db as db

from .. import check as checklib
from .. import lef as leflib

RULE = "ACCESS_POINTS"


def _row(ctx):
    return ctx.rules[RULE]


def tech_lef_path(ctx):
    """The kit's technology LEF named by the rule's tech_lef row, beside the library's cell LEF."""
    try:
        kl = checklib.kit_library(ctx.table["kit"], ctx.table)
    except checklib.InputError as e:
        raise checklib.InputError(f"{RULE}: cannot find the kit for its technology LEF: {e}") from None
    return kl.file("lef", _row(ctx)["tech_lef"]["file"])


def tracks(ctx):
    """{'HORIZONTAL': (pitch, offset), 'VERTICAL': (pitch, offset)} in database units of the
    rule's two tech_lef layers, read from the kit's technology LEF once a Context. A missing or
    unreadable file, a missing layer, a layer without DIRECTION, PITCH or OFFSET, two layers of
    one direction or a value off the database unit is an input error."""
    got = getattr(ctx, "_access_tracks", None)
    if got is not None:
        return got
    path = tech_lef_path(ctx)
    if not path.is_file():
        raise checklib.InputError(f"{RULE}: the kit's technology LEF is missing: {path}")
    try:
        lib = leflib.read(path)
    except leflib.LefError as e:
        raise checklib.InputError(f"{RULE}: cannot read the kit's technology LEF {e}") from None
    out = {}
    for name in _row(ctx)["tech_lef"]["layers"]:
        lay = lib.layers.get(name)
        if lay is None:
            raise checklib.InputError(f"{RULE}: the technology LEF {path} has no LAYER {name}")
        for kw in ("direction", "pitch", "offset"):
            if getattr(lay, kw) is None:
                raise checklib.InputError(f"{RULE}: LAYER {name} of {path} has no {kw.upper()}")
        if lay.direction not in ("HORIZONTAL", "VERTICAL"):
            raise checklib.InputError(f"{RULE}: LAYER {name} of {path} runs {lay.direction}, not along x or y")
        if lay.direction in out:
            raise checklib.InputError(f"{RULE}: the tracks of {', '.join(_row(ctx)['tech_lef']['layers'])} "
                                   f"are all {lay.direction}: they do not cross")
        # a HORIZONTAL layer's tracks are y lines (the y pitch), a VERTICAL layer's x lines
        i = 1 if lay.direction == "HORIZONTAL" else 0
        pitch, offset = ctx.to_dbu(lay.pitch[i]), ctx.to_dbu(lay.offset[i])
        if pitch is None or offset is None or pitch <= 0:
            raise checklib.InputError(f"{RULE}: LAYER {name} PITCH {lay.pitch[i]} OFFSET {lay.offset[i]} "
                                   f"is not a positive length on the database unit {ctx.dbu}")
        out[lay.direction] = (pitch, offset)
    ctx._access_tracks = out
    return out


def landings(ctx):
    """[(half x, half y)] of the Metal1 landing boxes around a crossing, both orientations, in
    database units: the Via1 half width plus the endcap one way and the enclosure the other."""
    w, enc, cap = (ctx.rule_dbu(RULE, k) for k in ("via1_width", "via1_enclosure", "via1_endcap"))
    if w % 2:
        raise checklib.InputError(f"{RULE}: Via1 {_row(ctx)['value']} cannot be centred on a crossing on the "
                                  f"database unit {ctx.dbu}")
    h = w // 2
    return [(h + cap, h + enc), (h + enc, h + cap)]


def _lines(lo, hi, pitch, offset):
    """Track coordinates offset + k x pitch in [lo, hi]."""
    k = -((offset - lo) // pitch)
    out = []
    v = offset + k * pitch
    while v <= hi:
        out.append(v)
        v += pitch
    return out


def count_points(shape, ctx):
    """Number of access points (crossings with a landing inside shape, a merged Region)."""
    if shape.is_empty():
        return 0
    tr = tracks(ctx)
    land = landings(ctx)
    bb = shape.bbox()
    n = 0
    for x in _lines(bb.left, bb.right, *tr["VERTICAL"]):
        for y in _lines(bb.bottom, bb.top, *tr["HORIZONTAL"]):
            for hx, hy in land:
                if (db.Region(db.Box(x - hx, y - hy, x + hx, y + hy)) - shape).is_empty():
                    n += 1
                    break
    return n


def signal_pins(pins, labels, ctx):
    """{pin: merged Region of the Metal1 pin shapes holding its Metal1 text labels} of every signal
    pin: each Metal1 text label other than the supply nets. (A LEF PIN or specification pin with no
    Metal1 text label has no Metal1 pin shape to judge here: LEF_PIN and LABELS_LAYER report it.)"""
    out = {}
    for n in sorted({t for t, _ in labels} - {ctx.power, ctx.ground}):
        pts = [pt for t, pt in labels if t == n]
        out[n] = db.Region([p for p in pins.each() if any(p.inside(pt) for pt in pts)]).merged()
    return out


def check(cv, ctx, find):
    v = _row(ctx)["value"]
    need = v["min_points"]
    if cv.bnd is None:
        find(RULE, "all", "not measured: no prBoundary", f"at least {need}")
        return
    for pin, shape in signal_pins(cv.pins, cv.labels, ctx).items():
        n = count_points(shape, ctx)
        if n >= need:
            continue
        if shape.is_empty():
            pts = [pt for t, pt in cv.labels if t == pin]
            find(RULE, pin, f"{n} (no Metal1 pin shape holds its Metal1 text label)", f"at least {need}",
                 boxes=[checklib.dot(pt) for pt in pts])
        else:
            find(RULE, pin, n, f"at least {need}", boxes=shape)


def pin_access(layout, names, ctx):
    """{(cell, pin): number of access points} of every signal pin (Metal1 text label other than
    the supply nets) of the named cells."""
    out = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise checklib.InputError(f"cell {name} is not in the GDS")
        pins = checklib._region(layout, cell, ctx.l_pin).merged()
        labels = checklib._texts(layout, cell, ctx.l_text)
        for pin, shape in signal_pins(pins, labels, ctx).items():
            out[(name, pin)] = count_points(shape, ctx)
    return out
