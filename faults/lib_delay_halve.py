# DELIBERATE TEST BUG: this script damages a copy of a Liberty view on purpose.
# It halves every value of the CLK->Q cell_rise table of pin Q of one cell (the Liberty file
# holds every cell; the others are left as they are). The comparison of the committed Liberty
# with a fresh characterisation must catch it.
import sys
from pathlib import Path

from faults.damage_liberty import halve_delay


def damage(src, dst, cell):
    Path(dst).write_text(halve_delay(Path(src).read_text(), cell))
    return {"cell": cell, "table": "pin Q, rising_edge, cell_rise", "factor": 0.5}


if __name__ == "__main__":
    print(damage(*sys.argv[1:4]))
