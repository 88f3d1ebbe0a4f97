"""Write the SCRATCH schematic of a cell of kind dff (default stqa_tspc_dff_1) used until its
cells/netlist/<cell>.cdl exists. Topology: an 11-transistor positive-edge TSPC flip-flop; widths
(0.42-1.12 um, L 0.13 um) chosen here. Another kind stops it (stqa.spec.KindNotImplemented).
Usage: $PYTHON_EXE char/scratch_netlist.py OUT.cdl [CELL]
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


def text(cell="stqa_tspc_dff_1"):
    lines = [f"* SCRATCH netlist of {cell} written by char/scratch_netlist.py;",
             f"* used only until the hand schematic cells/netlist/{cell}.cdl exists.",
             f".SUBCKT {cell} Q CLK D VDD VSS",
             "*.PININFO Q:O CLK:I D:I VDD:B VSS:B"]
    for n, d, g, s, b, t, w in DEVICES:
        model = "sg13_lv_pmos" if t == "p" else "sg13_lv_nmos"
        lines.append(f"{n} {d} {g} {s} {b} {model} m=1 w={w:.2f}u l=0.13u ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from stqa import spec
    cell = sys.argv[2] if len(sys.argv) > 2 else "stqa_tspc_dff_1"
    spec.require_kind("scratch netlist (char/scratch_netlist.py)", cell, {"dff"})
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(cell))
