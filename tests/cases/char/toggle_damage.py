"""Deliberate test bugs: damages that tests/test_toggle.py applies to a COPY of a toggle-rate
report (the text char/toggle.py writes). Nothing else uses them.

Each function takes the report text (and the spec's toggle section) and returns a damaged copy;
it raises ValueError when the text does not have what it damages.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from char import toggle  # noqa: E402


def _rewrite(text, table, tg):
    """The report written again from `table` (read_report's form), the stamp line kept."""
    stamp = [ln for ln in text.splitlines() if toggle.STAMP_RE.match(ln)]
    if len(stamp) != 1:
        raise ValueError("no single stamp line")
    nls = {}
    for ln in text.splitlines():
        if ln.startswith("Netlists: "):
            for part in ln[len("Netlists: "):].split(". ")[0].split(", "):
                c, n = part.split(" ", 1)
                nls[c] = n
    res = {c: {"wiring": t["wiring"], "rows": t["rows"]} for c, t in table.items()}
    lines = toggle.report(res, tg, nls).splitlines()
    lines[1:1] = ["", stamp[0]]
    return "\n".join(lines) + "\n"


def scale(text, tg, side, factor):
    """Every row's figure of `side` ('high' or 'low') and its failing frequency x factor (the
    worst line follows): the whole table's highest or lowest rate moved."""
    table = toggle.read_report(text, tg)
    moved = 0
    for t in table.values():
        for r in t["rows"].values():
            if r[side] is not None:   # a corner static down to the floor stays so
                r[side] *= factor
                r[f"{side}_fail"] *= factor
                moved += 1
    if not moved:
        raise ValueError(f"no row has a {side} figure")
    return _rewrite(text, table, tg)


def drop_row(text, corner, cell=None):
    """The table without its first row at `corner` ('tt 27'), of `cell` if given."""
    proc, temp = corner.split()
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith(f"| {cell} | " if cell else "| ") and f" | {proc} | {temp} | " in ln:
            del lines[i]
            return "\n".join(lines) + "\n"
    raise ValueError(f"no row at {corner}")


def drop_cell(text, cell):
    """The table without any row or worst line of `cell`."""
    lines = [ln for ln in text.splitlines()
             if not ln.startswith(f"| {cell} | ") and not ln.startswith(f"{cell}: worst ")]
    if len(lines) == len(text.splitlines()):
        raise ValueError(f"no line of {cell}")
    return "\n".join(lines) + "\n"


def static_with_a_lowest_rate(text, tg, cell):
    """The table with a lowest rate (a tenth of the floor x 10, failing just below) at the first
    corner of a cell that divides at the floor there (the worst line follows)."""
    table = toggle.read_report(text, tg)
    rows = table[cell]["rows"]
    key = next((k for k, r in rows.items() if r["low"] is None), None)
    if key is None:
        raise ValueError(f"{cell} has a lowest rate at every corner")
    floor = float(tg["low"]["floor_hz"])
    rows[key]["low"], rows[key]["low_fail"] = floor * 10, floor * 9
    return _rewrite(text, table, tg)


def worst_swapped(text, tg):
    """The worst line naming the best highest rate over the corners (max for min)."""
    table = toggle.read_report(text, tg)
    out = text
    for cell, t in table.items():
        best = max(t["rows"], key=lambda k: t["rows"][k]["high"])
        ch, fh = t["worst_high"]
        old = f"worst highest rate {toggle.fmt(fh / 1e6)} MHz ({ch} C)"
        new = (f"worst highest rate {toggle.fmt(t['rows'][best]['high'] / 1e6)} MHz "
               f"({best} C)")
        if old not in out or best == ch:
            raise ValueError("no worst line to swap")
        out = out.replace(old, new)
    return out
