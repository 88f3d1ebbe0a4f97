#!/usr/bin/env python3
"""Write reports/figures.md: the library's figures from the build folder, stamped with the
command and the commit that made them. Inputs (each must exist, or the report is not written):
  build/cells/<cell>.gds        cell size (prBoundary)
  build/char/kit_compare.md     `make char-report`: CLK->Q, setup, hold next to the kit's
  build/char/retention.md       `make char-report`: hold time with the clock stopped
  build/block/report.md         `make block-ci`: the PRBS block's steps, size and slacks
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec  # noqa: E402


def commit():
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    h = git("rev-parse", "--short=12", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return h + (" with uncommitted changes" if dirty else "")


def cell_size(gds, cell):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(189, 4)
    if c is None or li is None:
        raise SystemExit(f"report: no cell {cell} or no prBoundary in {gds}")
    b = db.Region(c.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    return b.width(), b.height()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--out", default=str(ROOT / "reports" / "figures.md"))
    ap.add_argument("--command", default="make report")
    a = ap.parse_args(argv)
    build = Path(a.build)
    parts = {
        "kit": build / "char" / "kit_compare.md",
        "ret": build / "char" / "retention.md",
        "block": build / "block" / "report.md",
    }
    missing = [str(p) for p in parts.values() if not p.is_file()]
    if missing:
        print("report: missing inputs: " + ", ".join(missing), file=sys.stderr)
        return 2
    out = [
        "# stqa figures",
        "",
        f"Made by `{a.command}` (tools/report.py) at commit {commit()}. Every figure below comes",
        "from that run's build folder; none is typed in by hand.",
        "",
        "## Cells",
        "",
        "| cell | width um | height um | area um2 |",
        "|---|---|---|---|",
    ]
    for cell in spec.load()["cells"]:
        w, h = cell_size(build / "cells" / f"{cell}.gds", cell)
        out.append(f"| {cell} | {w:.2f} | {h:.2f} | {w * h:.3f} |")
    out += ["", "## Timing against the kit's flip-flops (from the Liberty files)", ""]
    out += [l for l in parts["kit"].read_text().splitlines() if not l.startswith("# ")]
    ret = parts["ret"].read_text().splitlines()
    out += ["", "## Hold with the clock stopped (lowest clock frequency)", ""]
    out += [l for l in ret if l.startswith(("typ:", "slow:"))]
    out += ["", "## Demonstrator block", ""]
    out += [l for l in parts["block"].read_text().splitlines() if not l.startswith("# ")]
    Path(a.out).write_text("\n".join(out).rstrip() + "\n")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
