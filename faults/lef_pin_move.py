# DELIBERATE TEST BUG: this script damages a copy of a LEF view on purpose.
# It moves every RECT of one signal pin (by default D) 0.96 um (two sites) to the right, off the
# pin shape drawn in the layout. stqa's check of the LEF against the layout (the gate lef of
# faults/list.yaml) must catch it.
import re
import sys

SHIFT_UM = 0.96


def damage(src, dst, pin="D"):
    text = open(src).read().splitlines(keepends=True)
    out, inside, moved = [], False, 0
    for line in text:
        if re.match(rf"\s*PIN\s+{re.escape(pin)}\s*$", line):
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
        raise SystemExit(f"lef_pin_move: no RECT of pin {pin} found")
    open(dst, "w").writelines(out)
    return {"pin": pin, "rects_moved": moved}


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
