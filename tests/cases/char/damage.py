"""Planted faults for the Liberty checks, applied to a COPY of a Liberty text (never to the
product files). Each damage raises DamageNotApplied when the text it edits is not there, so a
damage can never be a silent no-op.

Usage (writes every damaged copy for inspection):
  $PYTHON_EXE tests/cases/char/damage.py views/lib/stqa_typ_1p20V_27C.lib build/char/cases/
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
# the damages the planted-fault list shares live in faults/ (faults/ never imports from tests/)
from faults.damage_liberty import (DamageNotApplied, group_span as _group_span,  # noqa: E402,F401
                                   cell_span, halve_delay, scale_table,
                                   timing_span as _timing_span)


def swap_tables(text, pin, timing_type, a, b):
    ts, te = _timing_span(text, pin, timing_type)
    blk = text[ts:te]
    if f"{a} (" not in blk or f"{b} (" not in blk:
        raise DamageNotApplied(f"{a}/{b} not both in {pin}/{timing_type}")
    blk = blk.replace(f"{a} (", "@@A@@ (").replace(f"{b} (", f"{a} (").replace("@@A@@ (", f"{b} (")
    return text[:ts] + blk + text[te:]


def set_point(text, pin, timing_type, table, i, j, value):
    ts, te = _timing_span(text, pin, timing_type)
    gs, ge = _group_span(text, rf"\b{table} \(\w+\) \{{", ts, te)
    g = text[gs:ge]
    rows = re.findall(r'"([^"]*)"', g[g.index("values ("):])
    r = [x.strip() for x in rows[i].split(",")]
    r[j] = f"{value:.6g}"
    new_row = ", ".join(r)
    v = g.index("values (")
    g2 = g[:v] + g[v:].replace(f'"{rows[i]}"', f'"{new_row}"', 1)
    return text[:gs] + g2 + text[ge:]


def transpose_table(text, pin, timing_type, table):
    """values[i][j] becomes values[j][i] for i, j below min(n1, n2) (the whole table when it is
    square, its leading square part otherwise); the shape and the indices are left as they are."""
    rows = table_values(text, pin, timing_type, table)
    n = min(len(rows), len(rows[0]))
    new = [[rows[j][i] if i < n and j < n else rows[i][j] for j in range(len(rows[0]))]
           for i in range(len(rows))]
    ts, te = _timing_span(text, pin, timing_type)
    gs, ge = _group_span(text, rf"\b{table} \(\w+\) \{{", ts, te)
    g = text[gs:ge]
    v = g.index("values (")
    old = re.findall(r'"([^"]*)"', g[v:])
    body = g[v:]
    for k, r in enumerate(old):
        body = body.replace(f'"{r}"', f'"@@{k}@@"', 1)
    for k in range(len(old)):
        body = body.replace(f'"@@{k}@@"', '"' + ", ".join(f"{x:.6g}" for x in new[k]) + '"', 1)
    g2 = g[:v] + body
    if g2 == g:
        raise DamageNotApplied(f"{table}: transposing changed nothing")
    return text[:gs] + g2 + text[ge:]


def table_index(text, pin, timing_type, table):
    """(index_1, index_2) of a table, as floats."""
    ts, te = _timing_span(text, pin, timing_type)
    gs, ge = _group_span(text, rf"\b{table} \(\w+\) \{{", ts, te)
    g = text[gs:ge]
    out = []
    for k in ("index_1", "index_2"):
        m = re.search(rf'{k} \("([^"]*)"\);', g)
        if not m:
            raise DamageNotApplied(f"{table}: no {k}")
        out.append([float(x) for x in m.group(1).split(",")])
    return out[0], out[1]


def point_at(text, pin, timing_type, table, x, y):
    """(i, j) of the index values (x, y) of a table."""
    i1, i2 = table_index(text, pin, timing_type, table)
    try:
        return ([round(v, 9) for v in i1].index(round(x, 9)),
                [round(v, 9) for v in i2].index(round(y, 9)))
    except ValueError as e:
        raise DamageNotApplied(f"{table}: ({x}, {y}) is not on the index") from e


def centre(text, pin, timing_type, table):
    """(i, j) of a table's centre as the independent bench takes it (n1 // 2, n2 // 2)."""
    rows = table_values(text, pin, timing_type, table)
    return len(rows) // 2, len(rows[0]) // 2


def scale_point(text, pin, timing_type, table, i, j, factor):
    v = table_values(text, pin, timing_type, table)[i][j]
    return set_point(text, pin, timing_type, table, i, j, v * factor)


def scale_attr(pin, attr, factor):
    return lambda t: pin_attr(t, pin, attr, lambda v, b: f"{float(v) * factor:.6g}")


def swap_min_max_capacitance(text):
    ps, pe = _group_span(text, r"\bpin \(Q\) \{")
    blk = text[ps:pe]
    lo = re.search(r"\n\s*min_capacitance : ([^;]+);", blk)
    hi = re.search(r"\n\s*max_capacitance : ([^;]+);", blk)
    if not lo or not hi or lo.group(1) == hi.group(1):
        raise DamageNotApplied("pin Q: no distinct min_capacitance and max_capacitance")
    blk = (blk.replace(f"min_capacitance : {lo.group(1)};", "@@MIN@@")
           .replace(f"max_capacitance : {hi.group(1)};", f"max_capacitance : {lo.group(1)};")
           .replace("@@MIN@@", f"min_capacitance : {hi.group(1)};"))
    return text[:ps] + blk + text[pe:]


def table_values(text, pin, timing_type, table):
    ts, te = _timing_span(text, pin, timing_type)
    gs, ge = _group_span(text, rf"\b{table} \(\w+\) \{{", ts, te)
    g = text[gs:ge]
    rows = re.findall(r'"([^"]*)"', g[g.index("values ("):])
    return [[float(x) for x in r.split(",")] for r in rows]


def pin_attr(text, pin, attr, fn):
    ps, pe = _group_span(text, rf"\bpin \({pin}\) \{{")
    blk = text[ps:pe]
    m = re.search(rf"(\n\s*{attr} : )([^;]+);", blk)
    if not m:
        raise DamageNotApplied(f"pin {pin} has no {attr}")
    blk = blk[:m.start(2)] + fn(m.group(2), blk) + blk[m.end(2):]
    return text[:ps] + blk + text[pe:]


def _range(blk, name):
    m = re.search(rf"{name}_range \(([^,]+), ([^)]+)\);", blk)
    if not m:
        raise DamageNotApplied(f"no {name}_range")
    return float(m.group(1)), float(m.group(2))


def _sub_once(text, pattern, repl):
    out, n = re.subn(pattern, repl, text, count=1)
    if n != 1 or out == text:
        raise DamageNotApplied(f"pattern {pattern!r} not in the text (or nothing changed)")
    return out


def replace_once(text, old, new):
    if old not in text:
        raise DamageNotApplied(f"'{old}' not in the text")
    return text.replace(old, new, 1)


def swap_strings(text, a, b):
    if a not in text or b not in text:
        raise DamageNotApplied(f"'{a}' / '{b}' not both in the text")
    return text.replace(a, "@@S@@").replace(b, a).replace("@@S@@", b)


def scale_leakage(text, factor, cell="stqa_tspc_dff_1"):
    """Every leakage entry of the flip-flop's cell group (its 8 states and the cell value)
    scaled; the other cells of the library untouched."""
    cs, ce = cell_span(text, cell)
    out, n = re.subn(r"(\n\s*value : )([-0-9.e+]+);",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};", text[cs:ce])
    out, n2 = re.subn(r"(\n\s+cell_leakage_power : )([-0-9.e+]+);",
                      lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};", out)
    if n != 8 or n2 != 1:
        raise DamageNotApplied(f"{cell}: leakage entries found: {n} states, {n2} cell values")
    return text[:cs] + out + text[ce:]


Q, EDGE = "Q", "rising_edge"

# Damages the independent bench must catch (it checks the four corners and the centre of
# every table, the limits, and the settled leakage).
INDEP_DAMAGES = {
    # factor of 2
    "cell_rise_x2": lambda t: scale_table(t, Q, EDGE, "cell_rise", 2.0),
    "cell_fall_x0.5": lambda t: scale_table(t, Q, EDGE, "cell_fall", 0.5),
    "rise_transition_x2": lambda t: scale_table(t, Q, EDGE, "rise_transition", 2.0),
    "fall_transition_x2": lambda t: scale_table(t, Q, EDGE, "fall_transition", 2.0),
    "setup_rise_x2": lambda t: scale_table(t, "D", "setup_rising", "rise_constraint", 2.0),
    "setup_fall_x2": lambda t: scale_table(t, "D", "setup_rising", "fall_constraint", 2.0),
    "hold_rise_x2": lambda t: scale_table(t, "D", "hold_rising", "rise_constraint", 2.0),
    "hold_fall_x2": lambda t: scale_table(t, "D", "hold_rising", "fall_constraint", 2.0),
    "D_rise_cap_x2": lambda t: pin_attr(t, "D", "rise_capacitance",
                                        lambda v, b: f"{float(v) * 2:.6g}"),
    "CLK_fall_cap_x2": lambda t: pin_attr(t, "CLK", "fall_capacitance",
                                          lambda v, b: f"{float(v) * 2:.6g}"),
    "leakage_x2": lambda t: scale_leakage(t, 2.0),
    # swapped rise/fall
    "swap_cell_rise_fall": lambda t: swap_tables(t, Q, EDGE, "cell_rise", "cell_fall"),
    "swap_transition_rise_fall": lambda t: swap_tables(t, Q, EDGE, "rise_transition",
                                                       "fall_transition"),
    "swap_setup_rise_fall": lambda t: swap_tables(t, "D", "setup_rising", "rise_constraint",
                                                  "fall_constraint"),
    "swap_hold_rise_fall": lambda t: swap_tables(t, "D", "hold_rising", "rise_constraint",
                                                 "fall_constraint"),
    # swapped sense
    "sense_falling_edge": lambda t: replace_once(t, "timing_type : rising_edge;",
                                                 "timing_type : falling_edge;"),
    "sense_setup_hold_swapped": lambda t: swap_strings(t, "timing_type : setup_rising;",
                                                       "timing_type : hold_rising;"),
    "sense_function_inverted": lambda t: replace_once(t, 'function : "IQ";',
                                                      'function : "IQN";'),
    # min for max
    "min_for_max_D_rise_cap": lambda t: pin_attr(
        t, "D", "rise_capacitance", lambda v, b: f"{_range(b, 'rise_capacitance')[0]:.6g}"),
    "min_for_max_CLK_fall_cap": lambda t: pin_attr(
        t, "CLK", "fall_capacitance", lambda v, b: f"{_range(b, 'fall_capacitance')[0]:.6g}"),
    "min_for_max_cell_rise": lambda t: set_point(
        t, Q, EDGE, "cell_rise", *centre(t, Q, EDGE, "cell_rise"),
        min(min(r) for r in table_values(t, Q, EDGE, "cell_rise"))),
    # a transposed table (values[i][j] <-> values[j][i])
    "transposed_cell_rise": lambda t: transpose_table(t, Q, EDGE, "cell_rise"),
    "transposed_fall_transition": lambda t: transpose_table(t, Q, EDGE, "fall_transition"),
    "transposed_setup_rise": lambda t: transpose_table(t, "D", "setup_rising", "rise_constraint"),
    "transposed_hold_fall": lambda t: transpose_table(t, "D", "hold_rising", "fall_constraint"),
    # one corner point changed by a factor of 2 (the rest of the table untouched; -1 = the
    # last index)
    "cell_rise_point_00_x2": lambda t: scale_point(t, Q, EDGE, "cell_rise", 0, 0, 2.0),
    "cell_fall_point_last_last_x0.5": lambda t: scale_point(t, Q, EDGE, "cell_fall", -1, -1, 0.5),
    "rise_transition_point_last_0_x2": lambda t: scale_point(t, Q, EDGE, "rise_transition", -1,
                                                             0, 2.0),
    "setup_fall_point_0_last_x2": lambda t: scale_point(t, "D", "setup_rising",
                                                        "fall_constraint", 0, -1, 2.0),
    "hold_rise_point_last_0_x0.5": lambda t: scale_point(t, "D", "hold_rising",
                                                         "rise_constraint", -1, 0, 0.5),
    # the centre point, and the figures report's (0.174 ns, 0.039 pF), changed alone
    "fall_transition_centre_x2": lambda t: scale_point(
        t, Q, EDGE, "fall_transition", *centre(t, Q, EDGE, "fall_transition"), 2.0),
    "cell_rise_report_point_x2": lambda t: scale_point(
        t, Q, EDGE, "cell_rise", *point_at(t, Q, EDGE, "cell_rise", 0.174, 0.039), 2.0),
    "cell_fall_report_point_x0.5": lambda t: scale_point(
        t, Q, EDGE, "cell_fall", *point_at(t, Q, EDGE, "cell_fall", 0.174, 0.039), 0.5),
    # limits
    "min_max_capacitance_swapped": swap_min_max_capacitance,
    "max_capacitance_x2": scale_attr("Q", "max_capacitance", 2.0),
    "max_capacitance_x0.5": scale_attr("Q", "max_capacitance", 0.5),
    "min_capacitance_x2": scale_attr("Q", "min_capacitance", 2.0),
    "CLK_max_transition_x0.5": scale_attr("CLK", "max_transition", 0.5),
    "CLK_max_transition_x2": scale_attr("CLK", "max_transition", 2.0),
    "D_max_transition_x0.5": scale_attr("D", "max_transition", 0.5),
    "D_max_transition_x2": scale_attr("D", "max_transition", 2.0),
    # leakage: one state x 2; the header's list of states that lose Q emptied
    "leakage_one_state_x2": lambda t: re.sub(r"(\n\s*value : )([-0-9.e+]+);",
                                             lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g};",
                                             t, count=1),
    "leakage_q_loss_list_none": lambda t: _sub_once(
        t, r"(Q lost with the clock stopped[^:\n]*: )[^\n]*", r"\1none."),
}


def in_cell(cell, fn):
    """fn applied to the group of `cell` only (a Liberty file holds every cell)."""
    def damaged(text):
        cs, ce = cell_span(text, cell)
        out = fn(text[cs:ce])
        if out == text[cs:ce]:
            raise DamageNotApplied(f"{cell}: the damage changed nothing")
        return text[:cs] + out + text[ce:]
    return damaged


def table_min_at_centre(pin, timing_type, table):
    """min-for-max: the table's centre (the point the independent bench checks) set to the
    table's least value."""
    return lambda t: set_point(t, pin, timing_type, table, *centre(t, pin, timing_type, table),
                               min(min(r) for r in table_values(t, pin, timing_type, table)))


def divider_damages(cell, kind):
    """{name: damage of the whole Liberty text} for a divider cell (kinds div2, div2_reset):
    the damages the independent bench must catch, each made inside the cell's group. A factor
    of 2, a swapped edge or sense, min for max, for the CLK->Q arc of both kinds and for the
    clear, recovery and removal of a cell with reset."""
    d = {
        # factor of 2
        "cell_rise_x2": lambda t: scale_table(t, Q, EDGE, "cell_rise", 2.0),
        "cell_fall_x0.5": lambda t: scale_table(t, Q, EDGE, "cell_fall", 0.5),
        "rise_transition_x2": lambda t: scale_table(t, Q, EDGE, "rise_transition", 2.0),
        "fall_transition_x0.5": lambda t: scale_table(t, Q, EDGE, "fall_transition", 0.5),
        "cell_rise_point_00_x2": lambda t: scale_point(t, Q, EDGE, "cell_rise", 0, 0, 2.0),
        "cell_fall_point_last_last_x0.5": lambda t: scale_point(t, Q, EDGE, "cell_fall", -1, -1,
                                                                0.5),
        "cell_rise_report_point_x2": lambda t: scale_point(
            t, Q, EDGE, "cell_rise", *point_at(t, Q, EDGE, "cell_rise", 0.174, 0.039), 2.0),
        # swapped edge
        "swap_cell_rise_fall": lambda t: swap_tables(t, Q, EDGE, "cell_rise", "cell_fall"),
        "swap_transition_rise_fall": lambda t: swap_tables(t, Q, EDGE, "rise_transition",
                                                           "fall_transition"),
        "clk_falling_edge": lambda t: replace_once(t, "timing_type : rising_edge;",
                                                   "timing_type : falling_edge;"),
        "next_state_holds": lambda t: replace_once(t, 'next_state : "IQN";',
                                                   'next_state : "IQ";'),
        "function_inverted": lambda t: replace_once(t, 'function : "IQ";', 'function : "IQN";'),
        # min for max
        "min_for_max_cell_rise": table_min_at_centre(Q, EDGE, "cell_rise"),
        "min_for_max_fall_transition": table_min_at_centre(Q, EDGE, "fall_transition"),
        # a transposed table (a transition table: on stqa_div2_1's CLK->Q delay tables the
        # values the bench checks, corners, centre and report points, move by under 3 % when
        # transposed, within the tolerance, so a transposed delay table there is not caught;
        # it does not matter at those points)
        "transposed_rise_transition": lambda t: transpose_table(t, Q, EDGE, "rise_transition"),
    }
    if kind == "div2_reset":
        d.update({
            "clear_cell_fall_x2": lambda t: scale_table(t, Q, "clear", "cell_fall", 2.0),
            "clear_fall_transition_x0.5": lambda t: scale_table(t, Q, "clear",
                                                                "fall_transition", 0.5),
            "clear_point_last_0_x2": lambda t: scale_point(t, Q, "clear", "cell_fall", -1, 0,
                                                           2.0),
            "clear_min_for_max": table_min_at_centre(Q, "clear", "cell_fall"),
            "clear_edge_swapped": lambda t: swap_strings_in(
                t, Q, "clear", "cell_fall (", "cell_rise ("),
            "clear_sense_negative": lambda t: swap_strings_in(
                t, Q, "clear", "timing_sense : positive_unate;", "timing_sense : negative_unate;"),
            "ff_clear_dropped": lambda t: _sub_once(t, r'\n\s*clear : "[^"]*";', ""),
            "recovery_x2": lambda t: scale_table(t, "RESET_B", "recovery_rising",
                                                 "rise_constraint", 2.0),
            "removal_x2": lambda t: scale_table(t, "RESET_B", "removal_rising",
                                                "rise_constraint", 2.0),
            "recovery_removal_swapped": lambda t: swap_strings(
                t, "timing_type : recovery_rising;", "timing_type : removal_rising;"),
            "recovery_for_removal": lambda t: copy_table(t, "RESET_B", "recovery_rising",
                                                         "removal_rising", "rise_constraint"),
        })
    return {k: in_cell(cell, fn) for k, fn in d.items()}


def swap_strings_in(text, pin, timing_type, a, b):
    """swap_strings inside one timing group (a string may be missing: it is then added)."""
    ts, te = _timing_span(text, pin, timing_type)
    blk = text[ts:te]
    if a not in blk and b not in blk:
        raise DamageNotApplied(f"neither '{a}' nor '{b}' in {pin}/{timing_type}")
    blk = blk.replace(a, "@@S@@").replace(b, a).replace("@@S@@", b)
    return text[:ts] + blk + text[te:]


def copy_table(text, pin, src_type, dst_type, table):
    """The values of `table` of the src_type timing group written over those of dst_type."""
    rows = table_values(text, pin, src_type, table)
    out = text
    for i, r in enumerate(rows):
        for j, v in enumerate(r):
            out = set_point(out, pin, dst_type, table, i, j, v)
    if out == text:
        raise DamageNotApplied(f"{pin}: {src_type} and {dst_type} {table} are equal")
    return out


if __name__ == "__main__":
    src = Path(sys.argv[1])
    out = Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    t = src.read_text()
    for name, fn in INDEP_DAMAGES.items():
        (out / f"{src.stem}.{name}.lib").write_text(fn(t))
    (out / f"{src.stem}.halve_delay.lib").write_text(halve_delay(t))
    print(f"wrote {len(INDEP_DAMAGES) + 1} damaged copies to {out}")
