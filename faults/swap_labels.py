# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It exchanges the pin labels D and CLK (text on Metal1 label and pin layers), which is the
# same as wiring each input of the flip-flop to the other's pin. LVS must catch it.
import sys

from faults.damage_layout import swap_labels


def damage(src, dst, cell, a="D", b="CLK"):
    return {"swapped": [a, b], "labels": swap_labels(src, cell, dst, a, b)}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
