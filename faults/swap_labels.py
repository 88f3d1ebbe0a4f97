# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It exchanges the pin labels of the cell's first two inputs in the declared pin order of
# spec/spec.yaml (text on Metal1 label and pin layers): CLK and D of stqa_tspc_dff_1, CLK and
# RESET_B of stqa_div2_1. That is the same as wiring each of the two inputs to the other's pin,
# which an asymmetric cell notices. LVS must catch it. A cell with fewer than two inputs cannot
# take this damage (an error, not a skip: faults/list.yaml gives such a cell inner_node_cut).
import sys

from faults.damage_layout import swap_labels
from stqa import spec


def inputs_of(cell):
    c = spec.load()["cells"][cell]
    ins = [p for p in c["pins"] if c["directions"][p] == "input"]
    if len(ins) < 2:
        raise ValueError(f"{cell} has {len(ins)} input(s): no two inputs to swap")
    return ins[0], ins[1]


def damage(src, dst, cell, a=None, b=None):
    if a is None or b is None:
        a, b = inputs_of(cell)
    return {"swapped": [a, b], "labels": swap_labels(src, cell, dst, a, b)}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
