# DELIBERATE TEST BUG: this script damages a copy of a schematic netlist on purpose.
# It scales the W of the cell's first MOS device by 1 + 1.5e-6, just past the relative
# tolerance of 1e-6 with which the kit's KLayout LVS deck compares MOS widths (the deck sets
# none of its own), and far too small for a simulation to notice. LVS must report it.
import sys

from tests.cases.signoff.make_cases import scale_mos_w

FACTOR = 1 + 1.5e-6


def damage(src, dst, cell):
    old, new = scale_mos_w(src, cell, dst, FACTOR)
    return {"from": old, "to": new}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
