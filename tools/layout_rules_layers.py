#!/usr/bin/env python3
"""Write the layer table of "SG13G2 Layout Rules, Rev. 0.4", section "2 Layer Table", as
stqa/layout_rules_layers.txt (one row a line: name, purpose, GDS number, GDS datatype).

    $PYTHON_EXE tools/layout_rules_layers.py --doc TEXT [--out stqa/layout_rules_layers.txt]

TEXT is the path of a plain-text rendering of the document (pdftotext -layout of its PDF). The
document is cited by its title and section, here and in the written file. The rows are read between
the heading "2 Layer Table" and the heading "3 General Requirements"; a row is a line that starts
with a name, a purpose and two integers. The kit report (stqa --kit-lib) reads the written file
to name the layers the kit's cells use; nothing reads the document itself at run time.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\d+)\s+(\d+)(\s|$)")
HEADER = """# Layer table of "SG13G2 Layout Rules, Rev. 0.4", section "2 Layer Table": name, purpose,
# GDS number, GDS datatype, one row a line, in the document's order. Written by
# tools/layout_rules_layers.py from the document's text rendering; read by stqa/kitdocs.py.
"""


def rows(text):
    lines = text.split("\n")
    start = end = None
    for i, ln in enumerate(lines):
        if ln.strip() == "2 Layer Table" and not re.search(r"\.\s*\.", ln):
            start = i
        elif start is not None and ln.strip() == "3 General Requirements":
            end = i
            break
    if start is None or end is None:
        raise SystemExit("layout_rules_layers: no section '2 Layer Table' ... '3 General Requirements' in the text")
    out = [m.groups()[:4] for m in map(ROW.match, lines[start:end]) if m]
    if not out:
        raise SystemExit("layout_rules_layers: no rows read")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--doc", required=True, metavar="TEXT", help="path of the document's plain-text rendering")
    ap.add_argument("--out", default=str(ROOT / "stqa" / "layout_rules_layers.txt"))
    a = ap.parse_args(argv)
    r = rows(Path(a.doc).read_text())
    Path(a.out).write_text(HEADER + "".join(f"{n} {p} {l} {d}\n" for n, p, l, d in r))
    print(f"layout_rules_layers: {len(r)} rows -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
