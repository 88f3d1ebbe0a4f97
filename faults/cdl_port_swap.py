# DELIBERATE TEST BUG: this script damages a copy of a schematic netlist on purpose.
# It swaps two ports (by default CLK and D) in the .SUBCKT line of one cell. The kit's LVS
# ignores port order there; the port-order term of the LVS gate must catch it.
import re
import sys


def damage(src, dst, cell, a="CLK", b="D"):
    lines = open(src).read().splitlines(keepends=True)
    for i, line in enumerate(lines):
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            if a not in t or b not in t:
                raise SystemExit(f"cdl_port_swap: {a} or {b} not a port of {cell}")
            ia, ib = t.index(a), t.index(b)
            t[ia], t[ib] = t[ib], t[ia]
            lines[i] = " ".join(t) + "\n"
            open(dst, "w").writelines(lines)
            return {"ports": " ".join(t[2:])}
    raise SystemExit(f"cdl_port_swap: no .SUBCKT {cell}")


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
