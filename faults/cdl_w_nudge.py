# DELIBERATE TEST BUG: this script damages a copy of a schematic netlist on purpose.
# It scales the W of one device by 1 + 1.5e-6, just past the relative tolerance of 1e-6 with
# which the kit's KLayout LVS deck compares MOS widths (it sets no tolerance of its own), and
# small enough that no other check would notice. LVS must report the mismatch.
import re
import sys

FACTOR = 1 + 1.5e-6
UNITS = {"u": 1e-6, "n": 1e-9, "": 1.0}


def damage(src, dst, device=None):
    lines = open(src).read().splitlines(keepends=True)
    for i, line in enumerate(lines):
        if not re.match(r"\s*[MX]", line, re.I):
            continue
        name = line.split()[0]
        if device and name != device:
            continue
        m = re.search(r"\bw\s*=\s*([0-9.]+(?:e-?\d+)?)([un]?)", line, re.I)
        if not m:
            continue
        w = float(m.group(1)) * UNITS[m.group(2).lower()]
        new = f"w={w * FACTOR * 1e9:.6f}n"
        lines[i] = line[:m.start()] + new + line[m.end():]
        open(dst, "w").writelines(lines)
        return {"device": name, "w_from": w, "w_to": w * FACTOR}
    raise SystemExit("cdl_w_nudge: no device with a W found")


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
