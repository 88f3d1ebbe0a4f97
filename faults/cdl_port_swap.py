# DELIBERATE TEST BUG: this script damages a copy of a schematic netlist on purpose.
# It exchanges the ports CLK and D on the cell's .SUBCKT line. The kit's LVS ignores the port
# order there; the port-order term of the LVS gate must catch it.
import sys

from tests.cases.signoff.make_cases import swap_subckt_ports


def damage(src, dst, cell, a="CLK", b="D"):
    return {"subckt_line": swap_subckt_ports(src, cell, dst, a, b)}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
