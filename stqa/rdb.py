"""stqa findings as a KLayout marker database (klayout.rdb, a .lyrdb file), and back.

write_findings(path, gds, layout, cells, findings, ctx, generator) writes
  - one category a rule of the rule table (stqa/rules.yaml), in its order; the category's
    description: "<rule id>: <checks> (<source title>, section <section>)";
  - one rdb cell a checked cell (checked cells with no finding included);
  - one item a finding, in its cell and its rule's category, with the finding's boxes as DBox
    values (um, in the cell's coordinates) and one text value "<item>: <measured> (<limit>)".
    A finding without a box (a LEF keyword, say) carries the cell's prBoundary as its box and
    its text ends in NO_PLACE; a cell without a single prBoundary box gives its bounding box.
The database's original file is the GDS (absolute path) and its top cell the checked cell (or
the GDS's only top cell), so `klayout X.gds -m X.lyrdb` opens it over the layout in the marker
browser; items are kept per cell, so each marks its own cell.

read_findings(path, rules) reads a database back strictly: a missing, empty, truncated or
garbled file, an item without a category or cell, a category that is not a rule of the table
(or a rule without its category), a value that is neither a box nor the one text value, or a
text that does not parse is an RdbError. compare(read, findings) lists the differences between
the database's findings and the checker's, item for item (an empty list: equal).
"""
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import check

NO_PLACE = " [no place of its own: marks the prBoundary of the cell]"
NO_PLACE_BBOX = " [no place of its own: marks the bounding box of the cell, which has no single prBoundary box]"
# two boxes are the same when each coordinate agrees within this (um); the layout's database
# unit is 0.001 um, so a box moved by one unit differs
BOX_TOL = 1e-6


class RdbError(RuntimeError):
    """A marker database that cannot be read back as stqa findings."""


def text_of(f):
    return f"{f.item}: {f.measured} ({f.limit})"


def parse_text(text):
    """(item, measured, limit, note) from an item's text value; RdbError if it does not parse.
    The limit is the last balanced parenthesis group; the item ends at the first ': '."""
    note = ""
    for n in (NO_PLACE, NO_PLACE_BBOX):
        if text.endswith(n):
            text, note = text[: -len(n)], n
    if ": " not in text or not text.endswith(")"):
        raise RdbError(f"item text does not read as 'item: measured (limit)': {text!r}")
    item, rest = text.split(": ", 1)
    depth = 0
    for i in range(len(rest) - 1, -1, -1):
        depth += {")": 1, "(": -1}.get(rest[i], 0)
        if depth == 0:
            break
    else:
        raise RdbError(f"item text has unbalanced parentheses: {text!r}")
    if depth or i == 0 or rest[i - 1] != " ":
        raise RdbError(f"item text does not read as 'item: measured (limit)': {text!r}")
    return item, rest[: i - 1], rest[i + 1: -1], note


def cell_mark(layout, cell, ctx):
    """(DBox, note) a finding without a box is drawn at: the cell's prBoundary when it holds
    exactly one box there, else the cell's bounding box."""
    bnd, _ = check.boundary(layout, cell, ctx)
    if bnd is not None:
        return bnd.to_dtype(layout.dbu), NO_PLACE
    return cell.bbox().to_dtype(layout.dbu), NO_PLACE_BBOX


def category_description(rid, row):
    src = row["source"]
    checks = " ".join(str(row["checks"]).split())
    return f"{rid}: {checks} ({src['title']}, section {src['section']})"


def write_findings(path, gds, layout, cells, findings, ctx, generator):
    """Write the findings of the checked cells (names) of layout (read from gds) to path."""
    r = rdb.ReportDatabase("stqa")
    r.description = f"stqa findings: {len(findings)} in {len({f.cell for f in findings})} of {len(cells)} cell(s)"
    r.generator = generator
    r.original_file = str(Path(gds).resolve())
    tops = [c.name for c in layout.top_cells()]
    r.top_cell_name = cells[0] if len(cells) == 1 else (tops[0] if len(tops) == 1 else (cells[0] if cells else ""))
    cats = {}
    for rid, row in ctx.rules.items():
        c = r.create_category(rid)
        c.description = category_description(rid, row)
        cats[rid] = c
    rcells, marks = {}, {}
    for n in cells:
        cell = layout.cell(n)
        if cell is None:
            raise check.InputError(f"cell {n} is not in the GDS {gds}")
        rcells[n] = r.create_cell(n)
        marks[n] = cell_mark(layout, cell, ctx)
    for f in findings:
        if f.rule not in cats:
            raise check.InputError(f"finding of rule {f.rule}, which the rule table does not hold")
        if f.cell not in rcells:
            raise check.InputError(f"finding in cell {f.cell}, which was not checked")
        text = text_of(f)
        # the text must read back as this finding: the reader relies on it
        if parse_text(text)[:3] != (f.item, f.measured, f.limit):
            raise check.InputError(f"finding text does not read back unchanged: {text!r}")
        it = r.create_item(rcells[f.cell].rdb_id(), cats[f.rule].rdb_id())
        if f.boxes:
            for x1, y1, x2, y2 in f.boxes:
                it.add_value(db.DBox(x1, y1, x2, y2))
        else:
            box, note = marks[f.cell]
            it.add_value(box)
            text += note
        it.add_value(text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    r.save(str(path))
    return path


def read_findings(path, rules=None):
    """{'original_file', 'top_cell', 'generator', 'cells': [names], 'findings': [Finding]} of a
    database written by write_findings; RdbError on anything it cannot read as such.
    rules: {rule id: row} of the rule table (default stqa/rules.yaml)."""
    if rules is None:
        rules = check.load_rules()[1]
    p = Path(path)
    if not p.is_file():
        raise RdbError(f"marker database not found: {path}")
    if p.stat().st_size == 0:
        raise RdbError(f"marker database is empty: {path}")
    r = rdb.ReportDatabase("stqa")
    try:
        r.load(str(p))
    except Exception as e:  # KLayout raises RuntimeError on a garbled or truncated file
        raise RdbError(f"cannot read marker database {path}: {e}") from None
    cats = {}
    for c in r.each_category():
        if list(c.each_sub_category()):
            raise RdbError(f"{path}: category {c.name()} has sub-categories")
        if c.name() not in rules:
            raise RdbError(f"{path}: category {c.name()} is not a rule of the rule table")
        if c.name() in cats.values():
            raise RdbError(f"{path}: category {c.name()} twice")
        cats[c.rdb_id()] = c.name()
    missing = set(rules) - set(cats.values())
    if missing:
        raise RdbError(f"{path}: rules without a category: {sorted(missing)}")
    cells = {}
    for c in r.each_cell():
        if c.variant():
            raise RdbError(f"{path}: cell {c.name()} has a variant {c.variant()!r}")
        cells[c.rdb_id()] = c.name()
    if len(set(cells.values())) != len(cells):
        raise RdbError(f"{path}: a cell twice")
    findings = []
    marks = {}
    for n, it in enumerate(r.each_item()):
        rule = cats.get(it.category_id())
        if rule is None:
            raise RdbError(f"{path}: item {n + 1} has no category")
        cell = cells.get(it.cell_id())
        if cell is None:
            raise RdbError(f"{path}: item {n + 1} has no cell")
        boxes, texts = [], []
        for v in it.each_value():
            if v.tag_id:
                raise RdbError(f"{path}: item {n + 1} ({rule}, {cell}) has a tagged value {v.to_s()!r}")
            if v.is_box():
                b = v.box()
                boxes.append((b.left, b.bottom, b.right, b.top))
            elif v.is_string():
                texts.append(v.string())
            else:
                raise RdbError(f"{path}: item {n + 1} ({rule}, {cell}) has a value that is neither a box nor "
                               f"its text: {v.to_s()!r}")
        if len(texts) != 1:
            raise RdbError(f"{path}: item {n + 1} ({rule}, {cell}) has {len(texts)} text values, want one")
        if not boxes:
            raise RdbError(f"{path}: item {n + 1} ({rule}, {cell}) has no box")
        item, measured, limit, note = parse_text(texts[0])
        if note and len(boxes) != 1:
            raise RdbError(f"{path}: item {n + 1} ({rule}, {cell}) marks its cell with {len(boxes)} boxes, want one")
        if note:
            if marks.setdefault(cell, (boxes[0], note)) != (boxes[0], note):
                raise RdbError(f"{path}: item {n + 1} ({rule}, {cell}) marks its cell with {boxes[0]} {note.strip()}, "
                               f"another item with {marks[cell][0]} {marks[cell][1].strip()}")
        findings.append(check.Finding(rule, cell, item, measured, limit, [] if note else boxes))
    return {"original_file": r.original_file, "top_cell": r.top_cell_name, "generator": r.generator,
            "cells": sorted(cells.values()), "findings": findings, "marks": marks}


def expected_marks(layout, ctx, cells):
    """{cell: ((x1, y1, x2, y2), note)} where write_findings marks a finding without a box."""
    out = {}
    for n in cells:
        b, note = cell_mark(layout, layout.cell(n), ctx)
        out[n] = ((b.left, b.bottom, b.right, b.top), note)
    return out


def _key(f):
    return (f.rule, f.cell, f.item, f.measured, f.limit)


def _same_boxes(a, b):
    if len(a) != len(b):
        return False
    a, b = sorted(a), sorted(b)
    return all(abs(u - v) <= BOX_TOL for p, q in zip(a, b) for u, v in zip(p, q))


def compare(read, findings, cells=None, marks=None):
    """Differences (list of str) between a database read back (read_findings) and the checker's
    findings, item for item: the same (rule, cell, item, measured, limit) the same number of
    times, each with the same boxes; cells: the checked cells the database must list; marks
    (expected_marks): where the findings without a box must be marked."""
    out = []
    for c, (box, note) in sorted(read["marks"].items()):
        want = (marks or {}).get(c)
        if marks is not None and (want is None or want[1] != note or not _same_boxes([box], [want[0]])):
            out.append(f"{c}: findings without a box marked at {box}{note}, want {want}")
    if cells is not None and sorted(cells) != read["cells"]:
        out.append(f"cells {read['cells'][:5]}... differ from the checked cells {sorted(cells)[:5]}...")
    got, want = Counter(map(_key, read["findings"])), Counter(map(_key, findings))
    for k in sorted(set(got) | set(want)):
        if got[k] != want[k]:
            out.append(f"{k[0]} {k[1]} [{k[2]}] measured {k[3]} limit {k[4]}: {got[k]} in the database, "
                       f"{want[k]} from the checker")
    if not out:
        pool = {}
        for f in read["findings"]:
            pool.setdefault(_key(f), []).append(f.boxes)
        for f in findings:
            cands = pool[_key(f)]
            hit = next((i for i, bx in enumerate(cands) if _same_boxes(bx, f.boxes)), None)
            if hit is None:
                out.append(f"{f.rule} {f.cell} [{f.item}]: boxes {cands} in the database, {f.boxes} from the checker")
            else:
                cands.pop(hit)
    return out
