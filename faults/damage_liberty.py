# DELIBERATE TEST BUGS: the functions here damage COPIES of Liberty texts on purpose.
"""Damages of a Liberty text, returned as a new text; the caller writes it to a copy.

  scale_table   multiply every value of one table of one timing group of one pin by a factor
  halve_delay   the CLK->Q cell_rise table of pin Q (timing_type rising_edge) halved

Each takes an optional cell: the edit is then made inside that cell's group only (a Liberty
file holds every cell of the library); without one, in the first pin of that name.

Each raises DamageNotApplied when the group or table it edits is not there, or when nothing
changed, so that a damage is never a silent no-op.
"""
import re

Q, EDGE = "Q", "rising_edge"


class DamageNotApplied(RuntimeError):
    pass


def group_span(text, header_re, start=0, end=None):
    """(start, end) of the first group whose header matches header_re (braces matched)."""
    end = len(text) if end is None else end
    m = re.compile(header_re).search(text, start, end)
    if not m:
        raise DamageNotApplied(f"no group matching {header_re!r}")
    i = text.index("{", m.start())
    depth = 0
    for k in range(i, end):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return m.start(), k + 1
    raise DamageNotApplied(f"unbalanced group {header_re!r}")


def cell_span(text, cell):
    """(start, end) of the group of `cell`; the whole text when cell is None."""
    if cell is None:
        return 0, len(text)
    return group_span(text, rf'\bcell \("?{re.escape(cell)}"?\) \{{')


def pin_span(text, pin, cell=None):
    """(start, end) of the group of `pin` (of `cell`, when given)."""
    cs, ce = cell_span(text, cell)
    return group_span(text, rf'\bpin \("?{re.escape(pin)}"?\) \{{', cs, ce)


def timing_span(text, pin, timing_type, cell=None):
    """(start, end) of the timing group of `pin` whose timing_type is `timing_type`."""
    ps, pe = pin_span(text, pin, cell)
    pos = ps
    while True:
        ts, te = group_span(text, r"\btiming \(\) \{", pos, pe)
        if re.search(rf"timing_type : {re.escape(timing_type)};", text[ts:te]):
            return ts, te
        pos = te


def _scale_numbers(block, factor):
    return re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}",
                  block)


def scale_table(text, pin, timing_type, table, factor, cell=None):
    """Every number of the table's values (...) multiplied by `factor` (6 significant digits)."""
    ts, te = timing_span(text, pin, timing_type, cell)
    gs, ge = group_span(text, rf"\b{re.escape(table)} \(\w+\) \{{", ts, te)
    g = text[gs:ge]
    if "values (" not in g:
        raise DamageNotApplied(f"{pin}/{timing_type}/{table}: no values")
    v = g.index("values (")
    g2 = g[:v] + _scale_numbers(g[v:], factor)
    if g2 == g:
        raise DamageNotApplied(f"{table}: nothing scaled")
    return text[:gs] + g2 + text[ge:]


def halve_delay(text, cell=None):
    """Every value of the cell_rise table of pin Q's rising_edge timing group halved (of
    `cell`, when given)."""
    return scale_table(text, Q, EDGE, "cell_rise", 0.5, cell)
