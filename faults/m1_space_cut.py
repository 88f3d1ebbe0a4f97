# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It cuts a slot 0.175 um wide across the cell's VSS Metal1 rail, so that the two rail pieces
# stand one grid step closer than rule M1.b (SG13G2 Layout Rules, Rev. 0.4, section 5.16:
# Min. Metal1 space or notch 0.18 um). The kit DRC gate must report M1.b on the copy.
import sys

from faults.damage_layout import cut_metal1_gap

GAP_UM = 0.175


def damage(src, dst, cell):
    x, gap = cut_metal1_gap(src, cell, dst, GAP_UM)
    return {"slot_x_um": x, "gap_um": gap}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
