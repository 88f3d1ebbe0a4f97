# DELIBERATE TEST BUG: this script damages a copy of a schematic netlist on purpose.
# It exchanges two ports on the cell's .SUBCKT line, chosen by role from spec/spec.yaml: the
# first two inputs (pair=inputs), the first output with the first input (pair=output_input),
# or the power and ground nets (pair=supplies). The kit's LVS ignores the port order on that
# line; the port-order term of the LVS gate must catch it.
import sys

from faults.damage_netlist import swap_subckt_ports
from stqa import spec


def ports_of(cell, pair):
    s = spec.load()
    pins = list(s["cells"][cell]["pins"])
    dirs = s["cells"][cell]["directions"]
    ins = [p for p in pins if dirs[p] == "input"]
    outs = [p for p in pins if dirs[p] == "output"]
    if pair == "inputs":
        chosen = ins[:2]
    elif pair == "output_input":
        chosen = outs[:1] + ins[:1]
    elif pair == "supplies":
        chosen = [s["supply"]["power_net"], s["supply"]["ground_net"]]
    else:
        raise ValueError(f"pair {pair!r}: want inputs, output_input or supplies")
    if len(chosen) != 2:
        raise ValueError(f"{cell} has no two ports for pair {pair}: {chosen}")
    return chosen


def damage(src, dst, cell, pair="inputs"):
    a, b = ports_of(cell, pair)
    return {"swapped": [a, b], "subckt_line": swap_subckt_ports(src, cell, dst, a, b)}


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
