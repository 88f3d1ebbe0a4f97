# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It deletes the one Cont that alone joins a GatPoly island to Metal1, so that the gates on
# that island float. LVS must report the mismatch on the copy.
import sys

from faults.damage_layout import remove_only_contact


def damage(src, dst, cell):
    box, left = remove_only_contact(src, cell, dst)
    return {"removed_um": str(box), "cont_left": left}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
