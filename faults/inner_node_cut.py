# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It cuts a slot 0.18 um wide across the Metal1 of one inner node (a Metal1 polygon with no
# label: no pin, no rail) between two of its contacts, so that the node falls apart into two
# nets (the cut is kept only when the conductors' net count grows by one). This is the damage
# of a cell with one input, where no two inputs can be swapped; it is run on every cell. LVS
# must report the mismatch on the copy.
import sys

from faults.damage_layout import cut_inner_node


def damage(src, dst, cell):
    return cut_inner_node(src, cell, dst)


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
