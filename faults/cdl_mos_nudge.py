# DELIBERATE TEST BUG: this script damages a copy of a schematic netlist on purpose.
# It scales the W or the L of one MOS device of the cell (the first one that no other device
# parallels) by 1 + rel or 1 - rel. KLayout compares MOS W and L with a relative tolerance of
# 1e-6 by default, and the kit's LVS deck sets tolerances for its inductors and diodes but none
# for MOS devices, so rel = 1.2e-6 is just past the tolerance (LVS must report the copy) and
# rel = 0.95e-6 just inside it (LVS must pass it). A change of a part per million leaves the
# cell's function as it was.
import sys

from faults.damage_netlist import lone_mos_index, scale_mos_param

KIT_LVS_REL_TOL = 1e-6          # KLayout's default relative tolerance on MOS W and L
REL = {"past": 1.2 * KIT_LVS_REL_TOL, "inside": 0.95 * KIT_LVS_REL_TOL}


def damage(src, dst, cell, param="w", direction="up", where="past"):
    if direction not in ("up", "down"):
        raise ValueError(f"direction {direction!r}: want up or down")
    rel = REL[where] if direction == "up" else -REL[where]
    index = lone_mos_index(src, cell)
    old, new = scale_mos_param(src, cell, dst, param, 1 + rel, index)
    return {"device": index, "from": old, "to": new, "rel": rel}


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
