"""Write views/verilog/stqa_cells.v: the behavioural model of every cell of spec/spec.yaml (one
module a cell, written by its kind: MODELS below; a kind without a model stops the generator,
naming the kind), whose specify delays come from the typ Liberty at one fixed table point.

Function of each kind:
  dff         positive-edge D flip-flop; Q unknown (X) until the first rising CLK edge.
  div2        Q toggles at every rising CLK edge. Power-up assumption: Q = 0 at time 0
              (`initial`): the cell has no reset and its phase at power-up is unknown (either
              phase divides), so the model takes one, and no simulation stays at X.
  div2_reset  Q = 0 while RESET_B is low (asynchronous: at once, whatever CLK does); while
              RESET_B is high Q toggles at every rising CLK edge; Q unknown (X) until the first
              reset; an unknown RESET_B makes Q unknown.
Specify delays of a divider: CLK->Q (rising_edge arc of Q, cell_rise/cell_fall) and, for
div2_reset, RESET_B->Q (clear arc of Q, cell_fall), at POINT. A divider the typ Liberty does not
hold at all gets its function without a specify block, and its module and the file's header
say so (the Liberty of the dividers is written by the characterisation step); a divider the
Liberty holds with an arc missing or garbled stops the generator.

Table point (POINT below): the first slew index (CLK slew for CLK->Q; D and CLK slew for the
constraints) and the first load index (the smallest table load). The numbers are copied as
the Liberty prints them (ns; `timescale 1ns/1ps).
Setup and hold go into one $setuphold a D edge, because the Liberty values may be negative
(IEEE 1364-2005 allows negative limits only in $setuphold).
Usage: $PYTHON_EXE char/gen_verilog.py --liberty views/lib/stqa_typ_1p20V_27C.lib --out FILE
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from char import liberty  # noqa: E402
from stqa import spec as stqa_spec  # noqa: E402

STEP = "Verilog model (char/gen_verilog.py)"
POINT = (0, 0)   # (slew index, load index) / (D slew index, CLK slew index)


def point_values(lib_text, cell):
    """{specparam name: (value_string, float)} of a dff cell read from the Liberty at POINT."""
    lib = liberty.parse(lib_text)
    c = liberty.cell(lib, cell)
    q = c.one("pin", "Q")
    arc = liberty.timing(q, "CLK", "rising_edge")
    d = c.one("pin", "D")
    su = liberty.timing(d, "CLK", "setup_rising")
    ho = liberty.timing(d, "CLK", "hold_rising")
    i, j = POINT
    out = {}
    for name, grp, tab in (("tCLK_Q_rise", arc, "cell_rise"), ("tCLK_Q_fall", arc, "cell_fall"),
                           ("tsetup_D_rise", su, "rise_constraint"),
                           ("tsetup_D_fall", su, "fall_constraint"),
                           ("thold_D_rise", ho, "rise_constraint"),
                           ("thold_D_fall", ho, "fall_constraint")):
        i1, i2, rows = liberty.table(grp.one(tab))
        out[name] = rows[i][j]
        out[name + "@"] = (i1[i], i2[j])
    return out


def divider_values(lib_text, cell, reset=False):
    """{specparam name: value, name + '@': (slew, load)} of a divider read from the Liberty at
    POINT; {} when the Liberty holds no cell of that name (the model then has no specify)."""
    lib = liberty.parse(lib_text)
    if not lib.sub("cell", cell):
        return {}
    c = liberty.cell(lib, cell)
    q = c.one("pin", "Q")
    i, j = POINT
    arcs = [("tCLK_Q_rise", liberty.timing(q, "CLK", "rising_edge"), "cell_rise"),
            ("tCLK_Q_fall", liberty.timing(q, "CLK", "rising_edge"), "cell_fall")]
    if reset:
        arcs.append(("tRESET_B_Q_fall", liberty.timing(q, "RESET_B", "clear"), "cell_fall"))
    out = {}
    for name, grp, tab in arcs:
        i1, i2, rows = liberty.table(grp.one(tab))
        row = rows[i]
        out[name] = row[j]
        out[name + "@"] = (i1[i], i2[j])
    return out


def div2_values(lib_text, cell):
    return divider_values(lib_text, cell)


def div2_reset_values(lib_text, cell):
    return divider_values(lib_text, cell, reset=True)


def fmt(x):
    return f"{x:.6g}"


def dff_module(cell, v):
    """The model of a cell of kind dff from its point values v."""
    return f"""`celldefine
module {cell} (Q, CLK, D);
  output Q;
  input CLK, D;
  reg IQ;
  reg notifier;

  // positive-edge D flip-flop; Q is unknown until the first rising CLK edge
  initial IQ = 1'bx;
  always @(posedge CLK) IQ <= D;
  // a timing-check violation makes the state unknown
  always @(notifier) IQ <= 1'bx;
  buf (Q, IQ);

  specify
    specparam tCLK_Q_rise = {fmt(v['tCLK_Q_rise'])};
    specparam tCLK_Q_fall = {fmt(v['tCLK_Q_fall'])};
    specparam tsetup_D_rise = {fmt(v['tsetup_D_rise'])};
    specparam tsetup_D_fall = {fmt(v['tsetup_D_fall'])};
    specparam thold_D_rise = {fmt(v['thold_D_rise'])};
    specparam thold_D_fall = {fmt(v['thold_D_fall'])};
    (posedge CLK => (Q +: D)) = (tCLK_Q_rise, tCLK_Q_fall);
    $setuphold(posedge CLK, posedge D, tsetup_D_rise, thold_D_rise, notifier);
    $setuphold(posedge CLK, negedge D, tsetup_D_fall, thold_D_fall, notifier);
  endspecify
endmodule
`endcelldefine
"""


def _no_liberty(cell):
    return (f"  // no specify block: the typ Liberty holds no cell {cell}, so no delay is "
            f"modelled\n")


def div2_module(cell, v):
    """The model of a cell of kind div2 (pins Q, CLK) from its point values v ({}: none)."""
    spec = (f"""  specify
    specparam tCLK_Q_rise = {fmt(v['tCLK_Q_rise'])};
    specparam tCLK_Q_fall = {fmt(v['tCLK_Q_fall'])};
    (posedge CLK => (Q +: 1'b1)) = (tCLK_Q_rise, tCLK_Q_fall);
  endspecify
""" if v else _no_liberty(cell))
    return f"""`celldefine
module {cell} (Q, CLK);
  output Q;
  input CLK;
  reg IQ;

  // divide-by-2: Q toggles at every rising CLK edge.
  // Power-up assumption: Q = 0 at time 0. The cell has no reset and its phase at power-up is
  // unknown (either phase divides); the model starts at 0, so no simulation stays at X.
  initial IQ = 1'b0;
  always @(posedge CLK) IQ <= ~IQ;
  buf (Q, IQ);

{spec}endmodule
`endcelldefine
"""


def div2_reset_module(cell, v):
    """The model of a cell of kind div2_reset (pins Q, CLK, RESET_B) from its point values v
    ({}: none)."""
    spec = (f"""  specify
    specparam tCLK_Q_rise = {fmt(v['tCLK_Q_rise'])};
    specparam tCLK_Q_fall = {fmt(v['tCLK_Q_fall'])};
    specparam tRESET_B_Q_fall = {fmt(v['tRESET_B_Q_fall'])};
    (posedge CLK => (Q +: 1'b1)) = (tCLK_Q_rise, tCLK_Q_fall);
    (negedge RESET_B => (Q +: 1'b0)) = (tRESET_B_Q_fall, tRESET_B_Q_fall);
  endspecify
""" if v else _no_liberty(cell))
    return f"""`celldefine
module {cell} (Q, CLK, RESET_B);
  output Q;
  input CLK, RESET_B;
  reg IQ;

  // divide-by-2 with an active-low asynchronous reset: while RESET_B is low Q is 0 at once,
  // whatever CLK does; while RESET_B is high Q toggles at every rising CLK edge.
  // Q is unknown until the first reset (the cell's state at power-up is unknown). RESET_B
  // falling from 1 to x, or x at a rising CLK edge, makes Q unknown.
  initial IQ = 1'bx;
  always @(posedge CLK or negedge RESET_B)
    if (RESET_B === 1'b0) IQ <= 1'b0;
    else if (RESET_B === 1'b1) IQ <= ~IQ;
    else IQ <= 1'bx;
  buf (Q, IQ);

{spec}endmodule
`endcelldefine
"""


# the model of each kind (spec/spec.yaml cells.<cell>.kind): (Liberty reader, module writer).
# A cell whose kind is not here stops the generator (stqa.spec.KindNotImplemented).
MODELS = {"dff": (point_values, dff_module), "div2": (div2_values, div2_module),
          "div2_reset": (div2_reset_values, div2_reset_module)}


def verilog_text(lib_text, lib_name, cells=None, sp=None):
    """The model file of every spec cell (or of `cells`), in the specification's order."""
    sp = stqa_spec.load() if sp is None else sp
    cells = cells or stqa_spec.cells(sp)
    kinds = {c: stqa_spec.require_kind(STEP, c, MODELS, sp) for c in cells}
    vals = {c: MODELS[kinds[c]][0](lib_text, c) for c in cells}
    firsts = [c for c in cells if "tsetup_D_rise@" in vals[c]]
    if not firsts:
        raise liberty.LibertyError("no cell of kind dff among the cells: the header's table "
                                   "point is read from one")
    v = vals[firsts[0]]
    s_clk, ld = v["tCLK_Q_rise@"]
    s_d, s_c = v["tsetup_D_rise@"]
    for c in cells:
        for k, at in vals[c].items():
            if k.startswith("tCLK_Q") and k.endswith("@") and at != (s_clk, ld):
                raise liberty.LibertyError(f"{c}: {k[:-1]} read at {at}, not at the point "
                                           f"{(s_clk, ld)} the header names")
    absent = [c for c in cells if not vals[c]]
    note = ("" if not absent else
            f"// Without specify delays (no cell of that name in the typ Liberty): "
            f"{', '.join(absent)}.\n")
    head = f"""// stqa cell models (behavioural). Generated by char/gen_verilog.py from {lib_name}:
// do not edit by hand (`make views` rewrites it).
// Specify delays: CLK->Q at CLK slew {fmt(s_clk)} ns and load {fmt(ld)} pF; setup/hold at D slew
// {fmt(s_d)} ns and CLK slew {fmt(s_c)} ns (the first index of each Liberty table), in ns.
{note}`timescale 1ns/1ps

"""
    return head + "\n".join(MODELS[kinds[c]][1](c, vals[c]) for c in cells)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    lib_path = Path(a.liberty)
    text = lib_path.read_text()
    try:
        name = os.path.relpath(lib_path.resolve(), ROOT)
    except ValueError:
        name = str(lib_path)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog_text(text, name))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
