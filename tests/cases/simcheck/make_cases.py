#!/usr/bin/env python3
"""Damaged copies of the extraction and simulation-check inputs, made at test time.

Each function reads a good input and writes a copy with one planted fault; the good input
is never changed. Used by tests/test_pex_sim.py; also runnable by hand:

    $PYTHON_EXE tests/cases/simcheck/make_cases.py cut-gate IN.spice CELL OUTPUT_PIN OUT.spice
    $PYTHON_EXE tests/cases/simcheck/make_cases.py swap-ports IN.spice CELL A B OUT.spice
    $PYTHON_EXE tests/cases/simcheck/make_cases.py lengthen IN.spice CELL OUTPUT_PIN MODEL \
        FACTOR OUT.spice

Every damaged netlist starts with a comment line saying it is a deliberate test damage.
"""
import re
import sys
from pathlib import Path

CUT_NODE = "stqa_cut_gate"


def _mark(text, what):
    """text with a first comment line saying it is a deliberately damaged test copy."""
    return f"* DELIBERATE TEST DAMAGE (tests/cases/simcheck/make_cases.py): {what}\n" + text


def _subckt_span(lines, cell):
    start = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            start = i
        elif start is not None and tok and tok[0].lower() == ".ends":
            return start, i
    raise ValueError(f"no .subckt {cell} ... .ends in the netlist")


def cut_gate(text, cell, output_pin, nmos_model):
    """Rename the gate of the first NMOS whose drain or source is `output_pin` to a node
    connected to nothing else: the inner node driving the output stage is cut from it.
    Returns (new text, the device name, the gate net that was cut)."""
    lines = text.splitlines()
    s, e = _subckt_span(lines, cell)
    for i in range(s + 1, e):
        tok = lines[i].split()
        if not tok or tok[0][0] not in "XxMm":
            continue
        pos = [t for t in tok if "=" not in t]
        if len(pos) == 6 and pos[5] == nmos_model and output_pin in (pos[1], pos[3]):
            gate = pos[2]
            if gate == output_pin:
                continue
            tok[2] = CUT_NODE
            lines[i] = " ".join(tok)
            return (_mark("\n".join(lines) + "\n", f"gate of {pos[0]} cut from {gate}"),
                    pos[0], gate)
    raise ValueError(f"no {nmos_model} with drain or source on {output_pin} in {cell}")


def swap_ports(text, cell, a, b):
    """Swap ports a and b on the .subckt line of cell (the body is unchanged)."""
    lines = text.splitlines()
    s, _ = _subckt_span(lines, cell)
    tok = lines[s].split()
    if lines[s + 1].lstrip().startswith("+"):
        raise ValueError("continued .subckt line not handled")
    ia, ib = tok.index(a), tok.index(b)
    tok[ia], tok[ib] = tok[ib], tok[ia]
    lines[s] = " ".join(tok)
    return _mark("\n".join(lines) + "\n", f"ports {a} and {b} of {cell} swapped")


def lengthen_output_device(text, cell, output_pin, model, factor):
    """Multiply the channel length l= of the one `model` device whose drain or source is
    `output_pin` by factor (> 1: a weaker device; everything else unchanged). Returns
    (new text, device name, old l, new l)."""
    lines = text.splitlines()
    s, e = _subckt_span(lines, cell)
    found = []
    for i in range(s + 1, e):
        tok = lines[i].split()
        if not tok or tok[0][0] not in "XxMm":
            continue
        pos = [t for t in tok if "=" not in t]
        if len(pos) == 6 and pos[5] == model and output_pin in (pos[1], pos[3]):
            found.append(i)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {model} devices with drain or source on {output_pin} "
                         f"in {cell}, one expected")
    i = found[0]
    tok = lines[i].split()
    ls = [j for j, t in enumerate(tok) if t.lower().startswith("l=")]
    if len(ls) != 1:
        raise ValueError(f"device {tok[0]} has {len(ls)} l= parameters, one expected")
    m = re.fullmatch(r"l=([0-9.eE+-]+)u", tok[ls[0]], flags=re.I)
    if not m:
        raise ValueError(f"cannot read {tok[ls[0]]} of {tok[0]}")
    old = float(m.group(1))
    new = old * factor
    tok[ls[0]] = f"l={new:.6g}u"
    lines[i] = " ".join(tok)
    what = f"l of {tok[0]} ({model} on {output_pin}) {old:g}u -> {new:.6g}u (x{factor:g})"
    return _mark("\n".join(lines) + "\n", what), tok[0], old, new


def _wrapped(text, cell, pins, body, what):
    """The netlist with `.subckt cell` renamed `cell__orig` and a new `.subckt cell <pins>`
    holding `body` (lines) after it: a damaged cell seen through the same ports."""
    lines = text.splitlines()
    s, _ = _subckt_span(lines, cell)
    tok = lines[s].split()
    tok[1] = f"{cell}__orig"
    lines[s] = " ".join(tok)
    wrap = [f".subckt {cell} {' '.join(pins)}"] + list(body) + [".ends"]
    return _mark("\n".join(lines + wrap) + "\n", what)


def _orig(cell, pins, **conn):
    """An instance line of cell__orig with each pin on its own net but those in conn."""
    return f"Xorig {' '.join(conn.get(p, p) for p in pins)} {cell}__orig"


def divider_never_toggles(text, cell, pins, clock="CLK", ground="VSS"):
    """The divider with its clock pin held at ground inside the cell: Q never toggles."""
    return _wrapped(text, cell, pins, [_orig(cell, pins, **{clock: ground})],
                    f"{cell}: clock pin held at {ground} inside the cell (never toggles)")


def divider_ignores_reset(text, cell, pins, reset="RESET_B", power="VDD"):
    """The divider with its reset pin held inactive (at power) inside the cell: RESET_B is
    ignored."""
    return _wrapped(text, cell, pins, [_orig(cell, pins, **{reset: power})],
                    f"{cell}: {reset} held at {power} inside the cell (ignores the reset)")


def divider_both_edges(text, cell, pins, kit_spice, clock="CLK", power="VDD", ground="VSS"):
    """The divider clocked by a pulse at each edge of CLK: CLK XOR CLK delayed by the kit's
    delay gate (kit_spice: the kit's standard-cell SPICE file), so Q toggles at both edges."""
    body = [f".include '{kit_spice}'",
            f"Xdly stqa_ckd {clock} {power} {ground} sg13g2_dlygate4sd3_1",
            f"Xxor stqa_ck2 {clock} stqa_ckd {power} {ground} sg13g2_xor2_1",
            _orig(cell, pins, **{clock: "stqa_ck2"})]
    # .include is not allowed inside a .subckt: put it before the wrapper
    t = _wrapped(text, cell, pins, body[1:], f"{cell}: clocked by a pulse at each CLK edge "
                 "(kit sg13g2_dlygate4sd3_1 and sg13g2_xor2_1): toggles at both edges")
    return t + body[0] + "\n"


def divide_by_3(text, cell, pins, kit_spice, clock="CLK", output="Q", reset=None,
                power="VDD", ground="VSS"):
    """A divide-by-3 in the divider's place, made of kit cells (two sg13g2_dfrbp_1 and a
    sg13g2_nor2_1: states 00 -> 10 -> 01 -> 00, Q high one input cycle in three), reset by
    `reset` (active low) or never (RESET_B of the flip-flops at power). The original cell stays
    in the file, unused."""
    rb = reset or power
    body = [f"Xff1 stqa_q1 stqa_q1n {clock} stqa_d1 {rb} {power} {ground} sg13g2_dfrbp_1",
            f"Xff2 stqa_q2 stqa_q2n {clock} stqa_q1 {rb} {power} {ground} sg13g2_dfrbp_1",
            f"Xnor stqa_d1 stqa_q1 stqa_q2 {power} {ground} sg13g2_nor2_1",
            f"Xbuf {output} stqa_q1 {power} {ground} sg13g2_buf_1"]
    t = _wrapped(text, cell, pins, body, f"{cell}: replaced by a divide-by-3 of kit cells")
    return t + f".include '{kit_spice}'\n"


def strip_subckt(text):
    """The netlist without its .subckt and .ends lines (devices left at the top level)."""
    keep = [ln for ln in text.splitlines()
            if not (ln.split() and ln.split()[0].lower() in (".subckt", ".ends"))]
    return "\n".join(keep) + "\n"


def inverted_model(vtext, cell, output_pin):
    """A Verilog model whose output is the inverse of the original model's: the original
    module is renamed <cell>__orig and wrapped by a module <cell> with the same ports."""
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\((.*?)\)\s*;", vtext, flags=re.S)
    if not m:
        raise ValueError(f"no module {cell}")
    ports = [p.strip().split()[-1] for p in m.group(1).split(",")]
    renamed = vtext[:m.start()] + vtext[m.start():].replace(cell, cell + "__orig", 1)
    conns = ", ".join(f".{p}(q_orig)" if p == output_pin else f".{p}({p})" for p in ports)
    others = [p for p in ports if p != output_pin]
    wrap = (f"\nmodule {cell} ({', '.join(ports)});\n  output {output_pin};\n"
            f"  input {', '.join(others)};\n  wire q_orig;\n"
            f"  {cell}__orig u_orig ({conns});\n  assign {output_pin} = ~q_orig;\nendmodule\n")
    return (f"// DELIBERATE TEST DAMAGE (tests/cases/simcheck/make_cases.py): {output_pin} of "
            f"{cell} inverted\n" + renamed + wrap)


def spec_variant(spec, what, drop=None, changes=None):
    """YAML text of a copy of the specification (a dict, not changed) with key paths removed
    (drop: list of tuples) and values set (changes: {tuple path: value}); its first line says
    it is a deliberately changed test copy and what was changed."""
    import copy
    import yaml
    sp = copy.deepcopy(spec)
    for path in drop or []:
        node = sp
        for k in path[:-1]:
            node = node[k]
        del node[path[-1]]
    for path, v in (changes or {}).items():
        node = sp
        for k in path[:-1]:
            node = node[k]
        node[path[-1]] = v
    head = ("# DELIBERATE TEST COPY of spec/spec.yaml (tests/cases/simcheck/make_cases.py): "
            f"{what}\n")
    return head + yaml.safe_dump(sp, sort_keys=False)


def gds_variant(src, cell, out, drop_label=None, drop_layer=None):
    """Copy of a GDS with the text labels named drop_label removed (all layers), or every
    shape of the (layer, datatype) drop_layer removed from the cell tree."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell} in {src}")
    removed = 0
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for c in [top] + [ly.cell(i) for i in top.called_cells()]:
            sh = c.shapes(li)
            doomed = []
            for s in sh.each():
                if drop_label is not None and s.is_text() and s.text_string == drop_label:
                    doomed.append(s)
                elif drop_layer is not None and (info.layer, info.datatype) == tuple(drop_layer):
                    doomed.append(s)
            for s in doomed:
                sh.erase(s)
            removed += len(doomed)
    if removed == 0:
        raise ValueError("nothing removed: the variant would equal the original")
    ly.write(str(out))
    return removed


def main(argv):
    if argv[:1] == ["cut-gate"] and len(argv) == 5:
        t, dev, gate = cut_gate(Path(argv[1]).read_text(), argv[2], argv[3], "sg13_lv_nmos")
        Path(argv[4]).write_text(t)
        print(f"cut gate {gate} of {dev}")
    elif argv[:1] == ["swap-ports"] and len(argv) == 6:
        Path(argv[5]).write_text(swap_ports(Path(argv[1]).read_text(), argv[2], argv[3], argv[4]))
    elif argv[:1] == ["lengthen"] and len(argv) == 7:
        t, dev, old, new = lengthen_output_device(Path(argv[1]).read_text(), argv[2], argv[3],
                                                  argv[4], float(argv[5]))
        Path(argv[6]).write_text(t)
        print(f"l of {dev}: {old:g}u -> {new:.6g}u")
    else:
        print(__doc__)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
