"""stqa rule family: labels and pin shapes, from the layout side.

LEF_PIN (stqa/check.py) starts from the LEF; these rules start from the layout's texts and pin
shapes (stqa/rules.yaml):
  LABELS_OFF_PIN         a Metal1 text label on no Metal1 pin shape (distance to the nearest one)
  LABELS_NAME            a Metal1 text label naming no PIN of the LEF MACRO (no LEF: no pin of the
                         cell's specification entry)
  LABELS_LAYER           a pin name as a text on a layer other than the rule's (Metal1 text)
  LABELS_PIN_UNLABELLED  a merged Metal1 pin shape holding fewer labels than the rule's number
  LABELS_TWO_NAMES       a merged Metal1 pin shape holding more distinct label names than allowed
A fault may be reported by LEF_PIN and by one of these rules alike.
"""
from .. import check as checklib


def distance(pt, region):
    """Euclidean distance (database units, float) of a point from a Region: 0 inside or on an
    edge, None when the region is empty. The least distance over all edges of all polygons."""
    best = None
    for poly in region.each():
        if poly.inside(pt):
            return 0
        for e in poly.each_edge():
            d = checklib.segment_distance(pt.x, pt.y, e.p1.x, e.p1.y, e.p2.x, e.p2.y)
            if best is None or d < best:
                best = d
    return best


def _bbox_item(ctx, poly):
    return f"pin shape {ctx.um_box(poly.bbox())}"


def _all_texts(cv):
    """{(layer, datatype): [(text, Point)]} of every layer of the layout holding a text."""
    out = {}
    for li in cv.layout.layer_indexes():
        info = cv.layout.get_info(li)
        lnum = (info.layer, info.datatype)
        t = cv.texts(lnum)
        if t:
            out.setdefault(lnum, []).extend(t)
    return out


def check(cv, ctx, find):
    um = ctx.um
    rules = ("LABELS_OFF_PIN", "LABELS_NAME", "LABELS_LAYER", "LABELS_PIN_UNLABELLED", "LABELS_TWO_NAMES")
    if cv.bnd is None:
        checklib.not_measured(find, ctx, rules)
        return
    pins = list(cv.pins.each())

    # -- LABELS_OFF_PIN: each Metal1 text label on a Metal1 pin shape
    limit = ctx.rule_dbu("LABELS_OFF_PIN")
    for text, pt in cv.labels:
        d = distance(pt, cv.pins)
        if d is None:
            find("LABELS_OFF_PIN", text, f"label at {ctx.um_point(pt)}: the cell has no Metal1 pin shape",
                 ctx.value("LABELS_OFF_PIN"), boxes=checklib.dot(pt))
        elif d > limit + 1e-6:
            find("LABELS_OFF_PIN", text, f"{um(d)} um: label at {ctx.um_point(pt)} off the nearest Metal1 "
                 "pin shape", ctx.value("LABELS_OFF_PIN"), boxes=checklib.dot(pt))

    # -- LABELS_NAME: each label names a LEF PIN (no LEF: a specification pin)
    allowed = ctx.value("LABELS_NAME")
    if cv.macro is not None:
        known, where = set(cv.macro.pins), "PIN of the LEF MACRO"
    elif cv.entry.get("pins"):
        known, where = set(cv.entry["pins"]), "pin of the specification entry"
    else:
        known, where = None, None
    if known is None:
        if cv.labels:
            find("LABELS_NAME", "all", "not measured: no LEF MACRO and no specification pins to compare with",
                 f"at most {allowed} labels naming no pin", boxes=cv.bnd)
    else:
        bad = [(t, pt) for t, pt in cv.labels if t not in known]
        if len(bad) > allowed:
            for t, pt in bad:
                find("LABELS_NAME", t, f"label at {ctx.um_point(pt)} names no {where} "
                     f"({', '.join(sorted(known))})", f"at most {allowed} labels naming no pin", boxes=checklib.dot(pt))

    # -- LABELS_LAYER: a pin name as text only on the rule's layer
    good = ctx.layer(ctx.value("LABELS_LAYER"))
    names = {t for t, _ in cv.labels} | set(cv.macro.pins if cv.macro is not None else ()) | \
        set(cv.entry.get("pins") or ())
    for lnum, texts in sorted(_all_texts(cv).items()):
        if lnum == good:
            continue
        for t, pt in texts:
            if t in names:
                find("LABELS_LAYER", t, f"text on {lnum[0]}/{lnum[1]} at {ctx.um_point(pt)}",
                     f"{good[0]}/{good[1]}", boxes=checklib.dot(pt))

    # -- LABELS_PIN_UNLABELLED / LABELS_TWO_NAMES: per merged Metal1 pin shape
    least = ctx.value("LABELS_PIN_UNLABELLED")
    most = ctx.value("LABELS_TWO_NAMES")
    for poly in pins:
        on = [t for t, pt in cv.labels if poly.inside(pt)]
        if len(on) < least:
            find("LABELS_PIN_UNLABELLED", _bbox_item(ctx, poly), f"{len(on)} labels", f"at least {least}",
                 boxes=poly)
        distinct = sorted(set(on))
        if len(distinct) > most:
            find("LABELS_TWO_NAMES", ",".join(distinct), f"{len(distinct)} names on one pin shape",
                 f"at most {most}", boxes=poly)
