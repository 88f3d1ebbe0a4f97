# DELIBERATE TEST BUG: this script damages a copy of a LEF view on purpose.
# It moves every RECT of one signal pin of one cell's MACRO (by default the cell's first input
# in the declared pin order of spec/spec.yaml) 0.96 um (two sites) to the right, off the pin
# shape drawn in the layout; the other macros of the file are left as they are. stqa's check of
# the LEF against the layout (the gate lef of faults/list.yaml) must catch it.
import re
import sys

from stqa import spec

SHIFT_UM = 0.96


def first_input(cell):
    c = spec.load()["cells"][cell]
    ins = [p for p in c["pins"] if c["directions"][p] == "input"]
    if not ins:
        raise ValueError(f"{cell} has no input pin")
    return ins[0]


def damage(src, dst, cell, pin=None):
    pin = pin or first_input(cell)
    text = open(src).read().splitlines(keepends=True)
    out, in_macro, inside, moved = [], False, False, 0
    for line in text:
        if re.match(rf"\s*MACRO\s+{re.escape(cell)}\s*$", line):
            in_macro = True
        elif in_macro and re.match(rf"\s*END\s+{re.escape(cell)}\s*$", line):
            in_macro = False
        if in_macro and re.match(rf"\s*PIN\s+{re.escape(pin)}\s*$", line):
            inside = True
        elif inside and re.match(rf"\s*END\s+{re.escape(pin)}\s*$", line):
            inside = False
        m = re.match(r"(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s*;.*)$", line.rstrip("\n"))
        if inside and m:
            x0, y0, x1, y1 = (float(v) for v in m.group(2, 3, 4, 5))
            line = f"{m.group(1)}{x0 + SHIFT_UM:.3f} {y0:.3f} {x1 + SHIFT_UM:.3f} {y1:.3f}{m.group(6)}\n"
            moved += 1
        out.append(line)
    if not moved:
        raise ValueError(f"lef_pin_move: no RECT of pin {pin} in MACRO {cell}")
    open(dst, "w").writelines(out)
    return {"cell": cell, "pin": pin, "rects_moved": moved}


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
