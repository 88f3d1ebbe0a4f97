"""Where the kit's cells differ from the kit's own documents: statements of the Layout Rules
(stqa/kit_docs.yaml, its layer table stqa/layout_rules_layers.txt) set against what the kit's
standard-cell GDS holds. Every count and length is computed here from the GDS; the documents'
layer numbers and values come from those two files. The latch-up tie distances (LU.a, LU.b) are
Euclidean, measured as the rules TAPS_NWELL_DIST and TAPS_SUBSTRATE_DIST measure them
(stqa/families/taps.py greatest(), each rule's method of the rule table).

lines(layout, names, ctx) returns the Markdown lines of the kit report's section.
"""
from collections import Counter
from pathlib import Path

import yaml
import klayout.db as db

from . import check
from .families import taps

HERE = Path(__file__).resolve().parent
DOCS_FILE = HERE / "kit_docs.yaml"
# the rule whose Euclidean measure (its method) gives each latch-up tie distance
LU_RULES = {"a": "TAPS_NWELL_DIST", "b": "TAPS_SUBSTRATE_DIST"}


def load(path=DOCS_FILE):
    """(statements dict, {(name, purpose): (layer, datatype)}, {(layer, datatype): (name, purpose)})."""
    try:
        docs = yaml.safe_load(Path(path).read_text())
        rows = []
        for ln in (Path(path).parent / docs["layer_table"]["file"]).read_text().splitlines():
            if ln.strip() and not ln.startswith("#"):
                n, p, lay, dt = ln.split()
                rows.append(((n, p), (int(lay), int(dt))))
    except (OSError, KeyError, ValueError, TypeError, yaml.YAMLError) as e:
        raise check.InputError(f"cannot read the kit documents' statements {path}: {e}") from None
    by_name = dict(rows)
    by_num = {}
    for k, v in rows:
        by_num.setdefault(v, k)
    return docs, by_name, by_num


def _num(by_name, key):
    k = tuple(key)
    if k not in by_name:
        raise check.InputError(f"the Layout Rules' layer table has no {k[0]} {k[1]}")
    return by_name[k]


def _ln(lnum):
    return f"{lnum[0]}/{lnum[1]}"


def _region(ly, cell, lnum):
    return check._region(ly, cell, lnum).merged()


def _used(ly, cell):
    out = set()
    for li in ly.layer_indexes():
        if not cell.bbox_per_layer(li).empty():
            info = ly.get_info(li)
            out.add((info.layer, info.datatype))
    return out


def _n(n, word="cell"):
    return f"{n} {word}{'' if n == 1 else 's'}"


def _cells(names, limit=6):
    names = sorted(names)
    return ", ".join(names[:limit]) + (f" and {len(names) - limit} more" if len(names) > limit else "")


def lines(ly, names, ctx, path=DOCS_FILE):
    docs, by_name, by_num = load(path)
    title = docs["title"]
    um = ctx.um
    cells = [ly.cell(n) for n in names]
    N = len(cells)
    used = {c.name: _used(ly, c) for c in cells}
    per_pair = Counter(p for s in used.values() for p in s)
    out = ["## Where the kit's cells differ from the kit's own documents", ""]
    out.append(f"Each statement below is computed by `bin/stqa --kit-lib` (stqa/kitdocs.py) from the kit's GDS "
               f"({N} cells) against \"{title}\" (stqa/kit_docs.yaml; its layer table transcribed in "
               "stqa/layout_rules_layers.txt). \"differs\" marks where the cells and the document part.")
    out.append("")

    # -- section 2: the layer table
    lt = docs["layer_table"]
    unknown = sorted(p for p in per_pair if p not in by_num)
    out.append(f"- **{'differs' if unknown else 'agrees'}** ({title}, section \"{lt['section']}\": "
               f"{lt['says']}): the cells use {len(per_pair)} layer/datatype pairs; "
               + (", ".join(f"{_ln(p)} ({_n(per_pair[p])})" for p in unknown) + " not in the table"
                  if unknown else "all are in the table") + ".")
    out.append("")
    out.append("  | layer/datatype | Layout Rules name, purpose | kit cells using it |")
    out.append("  |---|---|---|")
    for p in sorted(per_pair):
        name = " ".join(by_num[p]) if p in by_num else "not in the table"
        out.append(f"  | {_ln(p)} | {name} | {per_pair[p]} |")
    out.append("")

    # -- prBoundary
    b = docs["boundary"]
    doc_b = _num(by_name, b["layer"])
    on_doc = sum(1 for s in used.values() if doc_b in s)
    on_kit = sum(1 for s in used.values() if ctx.l_boundary in s)
    out.append(f"- **{'agrees' if on_doc == N else 'differs'}** ({title}, section \"{b['section']}\": {b['says']}, "
               f"{' '.join(b['layer'])} {_ln(doc_b)}): {on_doc} of {N} cells hold a shape on {_ln(doc_b)}; "
               f"{on_kit} of {N} hold their boundary box on {_ln(ctx.l_boundary)} (the rule table's boundary layer"
               f"{', not in the layer table' if ctx.l_boundary not in by_num else ''}).")

    # -- nSD
    s = docs["nsd"]
    l_nsd, l_nsdb = _num(by_name, s["layer"]), _num(by_name, s["block"])
    la = docs["latchup"]
    l_act, l_psd = _num(by_name, la["activ"]), _num(by_name, la["psd"])
    with_nsd = [c.name for c in cells if l_nsd in used[c.name]]
    with_nsdb = [c.name for c in cells if l_nsdb in used[c.name]]
    n_plus = 0
    for c in cells:
        whole = db.Region(c.bbox())
        nsd = (whole - (_region(ly, c, l_psd) + _region(ly, c, l_nsdb))) + _region(ly, c, l_nsd)
        if not (_region(ly, c, l_act) & nsd).is_empty():
            n_plus += 1
    out.append(f"- **{'agrees' if not with_nsd else 'differs'}** ({title}, section \"{s['section']}\": {s['says']}): "
               f"{len(with_nsd)} of {N} cells draw nSD drawing {_ln(l_nsd)}"
               + (f" ({_cells(with_nsd)})" if with_nsd else "")
               + f", {len(with_nsdb)} draw nSD block {_ln(l_nsdb)}; the generated nSD gives N+Activ in {n_plus} of {N} cells.")

    # -- 7.4 pin layers
    pn = docs["pins"]
    allowed = set(pn["purposes"])
    odd = Counter()
    for p, n in per_pair.items():
        if p not in by_num or by_num[p][1] not in allowed:
            odd[p] = n
    uncovered = Counter()
    pin_rows = []
    for metal in pn["covered"]:
        d, pin = _num(by_name, (metal, "drawing")), _num(by_name, (metal, "pin"))
        n_pin = sum(1 for s_ in used.values() if pin in s_)
        if not n_pin:
            continue
        bad = [c.name for c in cells if not (_region(ly, c, pin) - _region(ly, c, d)).is_empty()]
        uncovered[metal] = len(bad)
        pin_rows.append(f"{metal} pin {_ln(pin)} in {_n(n_pin)}, outside {metal} drawing in {len(bad)}"
                        + (f" ({_cells(bad)})" if bad else ""))
    desc = ", ".join(f"{_ln(p)} {' '.join(by_num[p]) if p in by_num else '(not in the table)'} in {_n(n)}"
                     for p, n in sorted(odd.items()))
    out.append(f"- **{'differs' if odd else 'agrees'}** ({title}, section \"{pn['section']}\": {pn['says']}): "
               + (f"the cells use purposes other than {' and '.join(pn['purposes'])}: {desc}" if odd
                  else f"the cells use only the {' and '.join(pn['purposes'])} purposes")
               + ". " + ("; ".join(pin_rows) or "no pin layer used") + ".")

    # -- 7.2 latch-up ties
    l_nw = _num(by_name, la["nwell"])
    l_pwd, l_pwb = _num(by_name, la["pwell"]), _num(by_name, la["pwell_block"])
    res = {"a": [], "b": []}
    for c in cells:
        whole = db.Region(c.bbox())
        act, psd, nw = _region(ly, c, l_act), _region(ly, c, l_psd), _region(ly, c, l_nw)
        nsd = (whole - (psd + _region(ly, c, l_nsdb))) + _region(ly, c, l_nsd)
        pw = (whole - (nw + _region(ly, c, l_pwb))) + _region(ly, c, l_pwd)
        for key, src, tie in (("a", act & psd & nw, (act & nsd).merged().inside(nw)),
                              ("b", act & nsd & pw, (act & psd).merged().inside(pw))):
            if not src.is_empty():
                res[key].append((c.name, taps.greatest(src.merged(), tie, ctx.rules[LU_RULES[key]]["method"])))
    for key, what, tie in (("a", "P+Activ inside NWell", "an nSD-NWell tie"),
                           ("b", "N+Activ inside PWell", "a pSD-PWell tie")):
        lim = ctx.to_dbu(float(la[f"lu_{key}"]))
        rs = res[key]
        none = [n for n, d in rs if d is None]
        far = [n for n, d in rs if d is not None and d > lim]
        worst = max((d for _, d in rs if d is not None), default=None)
        ok = not none and not far
        out.append(f"- **{'agrees' if ok else 'differs'}** ({title}, section \"{la['section']}\": LU.{key}, "
                   f"{what} within {la[f'lu_{key}']} um of {tie}): {len(rs)} of {N} cells hold {what}; "
                   f"{len(rs) - len(none)} of them hold {tie} of their own"
                   + (f" ({len(none)} do not: {_cells(none)})" if none else "")
                   + (f"; the greatest distance from {what} to the cell's own tie is "
                      f"{'at most ' if 0 < worst <= 1 else ''}{um(worst)} um "
                      f"({_cells(n for n, d in rs if d == worst)}; Euclidean, as rule {LU_RULES[key]} measures it)"
                      if worst is not None else "")
                   + (f"; {_n(len(far))} beyond the value ({_cells(far)})" if far else "") + ".")

    # -- 8.1 DigiBnd and 8.1.2 Cnt.c
    dg = docs["digibnd"]
    l_dg = _num(by_name, dg["layer"])
    with_dg = [c.name for c in cells if l_dg in used[c.name]]
    out.append(f"- **{'agrees' if len(with_dg) == N else 'differs'}** ({title}, section \"{dg['section']}\": "
               f"{dg['says']}): {len(with_dg)} of {N} cells hold DigiBnd {_ln(l_dg)}; a design that places "
               "them draws DigiBnd itself.")
    ct = docs["cont"]
    l_ct, l_ca = _num(by_name, ct["layer"]), _num(by_name, ct["activ"])
    cnt_c = ctx.to_dbu(float(ct["cnt_c"]))
    least = None
    below = []
    for c in cells:
        act, cont = _region(ly, c, l_ca), _region(ly, c, l_ct)
        on = cont.interacting(act)
        if on.is_empty():
            continue
        eps = act.enclosing_check(on, cnt_c + cnt_c)
        ds = [e.distance() for e in eps.each()]
        if ds and (least is None or min(ds) < least[0]):
            least = (min(ds), c.name)
        if any(d < cnt_c for d in ds):
            below.append(c.name)
    out.append(f"- **{'agrees' if not below else 'differs'}** ({title}, sections \"{ct['cnt_c_section']}\", "
               f"minimum {ct['cnt_c']} um, and \"{ct['cnt_c_digibnd_section']}\", {ct['cnt_c_digibnd']} um inside "
               f"DigiBnd): {len(below)} of {N} cells enclose a Cont on Activ by less than {ct['cnt_c']} um"
               + (f" ({_cells(below)})" if below else "")
               + (f"; the least Activ enclosure of Cont measured is {um(least[0])} um ({least[1]})" if least else "")
               + "; the cells do " + ("not " if not below else "") + "rely on the DigiBnd value.")
    out.append("")
    return out
