# DELIBERATE TEST BUGS: the functions here damage COPIES of schematic netlists on purpose.
"""Damages of a schematic netlist (CDL text), each written to a copy; the source is only read.

  scale_mos_param    multiply the W or the L of one MOS line of a subcircuit by a factor
  scale_mos_w        the same for W
  lone_mos_index     the first MOS line of a subcircuit with no device in parallel with it
  swap_subckt_ports  exchange two ports on a .SUBCKT line
  insert_line        put a line into a subcircuit's body

Each raises ValueError when the text it edits is not there, so that a damage is never a silent
no-op. The fault scripts of faults/list.yaml and the gate tests use them.
"""
import re
from pathlib import Path

_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS_RE = re.compile(r"^\s*\.ends\b", re.I)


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
    """The lines .SUBCKT cell ... .ENDS of a netlist file."""
    text = Path(cdl).read_text()
    s, e = subckt_span(text, cell)
    return "\n".join(text.splitlines()[s:e + 1]) + "\n"


def scale_mos_param(src_cdl, cell, dst_cdl, param, factor, index=0):
    """Multiply the parameter `param` ('w' or 'l') of the index-th M line of the subcircuit by
    `factor`; keeps the unit suffix and writes 12 significant digits, enough to show a change
    of a part in 10^8. Returns (old, new) text of the parameter."""
    if param.lower() not in ("w", "l"):
        raise ValueError(f"parameter {param!r}: want w or l")
    text = Path(src_cdl).read_text()
    s, e = subckt_span(text, cell)
    lines = text.splitlines()
    k = -1
    for i in range(s + 1, e):
        if lines[i].lstrip()[:1].upper() != "M":
            continue
        k += 1
        if k != index:
            continue
        m = re.search(rf"(?<=\s)({param})\s*=\s*([0-9.eE+-]+?)([fpnum]?)(?=\s|$)", lines[i],
                      re.I)
        if not m:
            raise ValueError(f"no {param}= on line: {lines[i]}")
        val = float(m.group(2)) * factor
        new = f"{m.group(1)}={val:.12g}{m.group(3)}"
        old = m.group(0)
        if float(new.split("=")[1].rstrip("fpnum")) == float(m.group(2)) and factor != 1:
            raise ValueError(f"{old} * {factor!r} does not change in 12 digits")
        lines[i] = lines[i][:m.start()] + new + lines[i][m.end():]
        Path(dst_cdl).write_text("\n".join(lines) + "\n")
        return old, new
    raise ValueError(f"MOS line {index} of {cell} not found")


def lone_mos_index(src_cdl, cell):
    """Index (among the subcircuit's M lines) of the first MOS device that no other device of
    the same model parallels (same gate and bulk, same drain/source pair). LVS adds the W of
    parallel devices before it compares them, which would dilute a change made to one of them.
    ValueError if every device has a parallel twin."""
    text = Path(src_cdl).read_text()
    s, e = subckt_span(text, cell)
    mos = []
    for ln in text.splitlines()[s + 1:e]:
        toks = ln.split()
        if toks and toks[0][:1].upper() == "M":
            if len(toks) < 6:
                raise ValueError(f"MOS line with too few fields: {ln}")
            d, g, src, b, model = toks[1:6]
            mos.append((frozenset((d, src)), g, b, model.lower()))
    for i, key in enumerate(mos):
        if mos.count(key) == 1:
            return i
    raise ValueError(f"every MOS device of {cell} has a parallel twin")


def scale_mos_w(src_cdl, cell, dst_cdl, factor, index=0):
    """Multiply W of the index-th M line in the subcircuit by `factor` (scale_mos_param)."""
    return scale_mos_param(src_cdl, cell, dst_cdl, "w", factor, index)


def swap_subckt_ports(src_cdl, cell, dst_cdl, a, b):
    """Exchange the ports `a` and `b` on the cell's .SUBCKT line; returns the new line."""
    text = Path(src_cdl).read_text()
    s, _ = subckt_span(text, cell)
    lines = text.splitlines()
    toks = lines[s].split()
    if a == b or a not in toks[2:] or b not in toks[2:]:
        raise ValueError(f"ports {a} and {b} not both on the line: {lines[s]}")
    ia, ib = toks.index(a, 2), toks.index(b, 2)
    toks[ia], toks[ib] = toks[ib], toks[ia]
    lines[s] = " ".join(toks)
    Path(dst_cdl).write_text("\n".join(lines) + "\n")
    return lines[s]


def insert_line(src_cdl, cell, dst_cdl, line, after=1):
    """Put `line` into the subcircuit, `after` lines below its .SUBCKT line."""
    text = Path(src_cdl).read_text()
    s, _ = subckt_span(text, cell)
    lines = text.splitlines()
    lines.insert(s + after, line)
    Path(dst_cdl).write_text("\n".join(lines) + "\n")
