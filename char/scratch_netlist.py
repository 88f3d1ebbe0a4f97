"""Write the SCRATCH schematic of stqa_tspc_dff_1 used until cells/netlist/stqa_tspc_dff_1.cdl
exists. Topology: an 11-transistor positive-edge TSPC flip-flop; widths (0.42-1.12 um, L 0.13 um)
chosen here.
Usage: $PYTHON_EXE char/scratch_netlist.py OUT.cdl
"""
import sys
from pathlib import Path

DEVICES = [
    # name, drain, gate, source, bulk, type, W (um)
    ("MP1", "n1", "D", "VDD", "VDD", "p", 0.84),
    ("MP2", "X", "CLK", "n1", "VDD", "p", 0.84),
    ("MN1", "X", "D", "VSS", "VSS", "n", 0.42),
    ("MP3", "Y", "CLK", "VDD", "VDD", "p", 0.42),
    ("MN2", "Y", "X", "n2", "VSS", "n", 0.64),
    ("MN3", "n2", "CLK", "VSS", "VSS", "n", 0.64),
    ("MP4", "QB", "Y", "VDD", "VDD", "p", 0.84),
    ("MN4", "QB", "CLK", "n3", "VSS", "n", 0.64),
    ("MN5", "n3", "Y", "VSS", "VSS", "n", 0.64),
    ("MP5", "Q", "QB", "VDD", "VDD", "p", 1.12),
    ("MN6", "Q", "QB", "VSS", "VSS", "n", 0.74),
]


def text():
    lines = ["* SCRATCH netlist of stqa_tspc_dff_1 written by char/scratch_netlist.py;",
             "* used only until the hand schematic cells/netlist/stqa_tspc_dff_1.cdl exists.",
             ".SUBCKT stqa_tspc_dff_1 Q CLK D VDD VSS",
             "*.PININFO Q:O CLK:I D:I VDD:B VSS:B"]
    for n, d, g, s, b, t, w in DEVICES:
        model = "sg13_lv_pmos" if t == "p" else "sg13_lv_nmos"
        lines.append(f"{n} {d} {g} {s} {b} {model} m=1 w={w:.2f}u l=0.13u ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text())
