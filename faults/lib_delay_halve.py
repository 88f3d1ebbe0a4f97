# DELIBERATE TEST BUG: this script damages a copy of a Liberty view on purpose.
# It halves every value of the first cell_rise table in the file. The comparison of the
# committed Liberty with a fresh characterisation must catch it.
import re
import sys


def damage(src, dst, table="cell_rise"):
    text = open(src).read()
    m = re.search(rf"{table}\s*\([^)]*\)\s*{{(.*?)}}", text, re.S)
    if not m:
        raise SystemExit(f"lib_delay_halve: no {table} table")
    body = m.group(1)
    vm = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not vm:
        raise SystemExit("lib_delay_halve: table has no values")

    def half(n):
        return f"{float(n.group(0)) / 2:.6g}"

    new_vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", half, vm.group(1))
    start = m.start(1) + vm.start(1)
    end = m.start(1) + vm.end(1)
    open(dst, "w").write(text[:start] + new_vals + text[end:])
    return {"table": table}


if __name__ == "__main__":
    print(damage(*sys.argv[1:]))
