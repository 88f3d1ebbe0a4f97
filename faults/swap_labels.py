# DELIBERATE TEST BUG: this script damages a copy of a layout on purpose.
# It swaps the text of two pin labels (by default D and CLK) on the Metal1 label layer, which
# is the same as wiring the two inputs of the flip-flop to each other's pins. LVS must catch it.
import sys

import klayout.db as db

LABEL = (8, 25)


def damage(src, dst, cell_name, a="D", b="CLK"):
    ly = db.Layout()
    ly.read(src)
    top = ly.cell(cell_name)
    li = ly.layer(*LABEL)
    found = {a: 0, b: 0}
    for s in top.shapes(li).each():
        if s.is_text() and s.text_string in found:
            found[s.text_string] += 1
            s.text_string = b if s.text_string == a else a
    if found[a] != 1 or found[b] != 1:
        raise SystemExit(f"swap_labels: expected one label each of {a} and {b}, found {found}")
    ly.write(dst)
    return {"swapped": [a, b]}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
