#!/usr/bin/env python3
"""Write build/reports/figures.md: the library's figures from the build folder, stamped with the
command and the commit that made them (`make views` copies it to reports/figures.md, the
committed copy that CI compares with a fresh one). Inputs (each must exist, or nothing is written):
  build/cells/<cell>.gds        cell size (prBoundary)
  build/char/kit_compare.md     `make char-report`: the flip-flop's CLK->Q, setup, hold next to
                                the kit's flip-flops (Liberty), and each divider's area, CLK->Q
                                and energy per input cycle next to the kit's divide-by-two from
                                kit cells (simulated); quoted with its own section headings
  reports/lowfreq.md            the committed retention and lowest-clock-frequency report
                                (`make lowfreq`, copied by `make views`; it names its own run;
                                CI re-checks it with the independent bench, `make lowfreq-check`)
  build/block/report.md         `make block-ci`: the PRBS block's steps, size and slacks
The report repeats from run to run: the one stamp line (STAMP_RE) is the only line that names a
commit, and no line holds a wall time or a date (a table column headed "wall s" is left out,
wall times stay in the build logs; any other such line stops the report with exit 2).
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec  # noqa: E402
from stqa.provenance import commit  # noqa: E402

# the stamp line: the only line of the report that may differ between two runs
STAMP_RE = re.compile(r"^Made by `[^`]+` \(tools/report\.py\) at commit "
                      r"(?:[0-9a-f]{12}|unknown)(?: with uncommitted changes)?\.$")
# table columns that hold run-to-run noise (wall times go to the build logs)
NOISE_COLUMNS = ("wall s",)
# what a line of run-to-run noise looks like: a date, a time of day, a wall or elapsed time
NOISE_RE = re.compile(r"\b(?:19|20)\d\d-\d\d-\d\d\b|\b\d{1,2}:\d\d\b|\bwall\b|\belapsed\b|\bUTC\b",
                      re.I)


class ReportError(RuntimeError):
    pass


def stamp_line(command, commit_text):
    line = f"Made by `{command}` (tools/report.py) at commit {commit_text}."
    if not STAMP_RE.match(line):
        raise ReportError(f"stamp line not of the stamp form: {line!r}")
    return line

def cell_size(gds, cell):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(189, 4)
    if c is None or li is None:
        raise ReportError(f"no cell {cell} or no prBoundary in {gds}")
    b = db.Region(c.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    return b.width(), b.height()

def _cells(row):
    return [c.strip() for c in row.strip().strip("|").split("|")]

def drop_columns(lines, names=NOISE_COLUMNS):
    """Markdown tables without the columns headed by one of names (other lines as they are)."""
    out, drop, header = [], None, False
    for ln in lines:
        if not ln.lstrip().startswith("|"):
            out.append(ln)
            drop, header = None, False
            continue
        cells = _cells(ln)
        if drop is None:
            drop, header = {i for i, c in enumerate(cells) if c in names}, True
        if not drop:
            out.append(ln)
            continue
        keep = [c for i, c in enumerate(cells) if i not in drop]
        if not header and all(set(c) <= set("-:") and c for c in keep):
            out.append("|" + "|".join(keep) + "|")
        else:
            out.append("| " + " | ".join(keep) + " |")
        header = False
    return out

def check_noise(lines):
    """Raise ReportError on a line (the stamp line apart) that looks like run-to-run noise."""
    for n, ln in enumerate(lines, 1):
        if STAMP_RE.match(ln):
            continue
        m = NOISE_RE.search(ln)
        if m:
            raise ReportError(f"line {n} holds run-to-run noise ({m.group(0)!r}): {ln}")

def build_lines(build, command, commit_text, lowfreq=None):
    parts = {
        "kit": build / "char" / "kit_compare.md",
        "ret": Path(lowfreq) if lowfreq else ROOT / "reports" / "lowfreq.md",
        "block": build / "block" / "report.md",
    }
    missing = [str(p) for p in parts.values() if not p.is_file()]
    if missing:
        raise ReportError("missing inputs: " + ", ".join(missing))
    out = [
        "# stqa figures",
        "",
        stamp_line(command, commit_text),
        "Every figure below comes from that run's build folder, but for the lowest clock frequency,",
        "which is quoted from reports/lowfreq.md (whose stamp names its own run); none is typed in",
        "by hand.",
        "",
        "## Cells",
        "",
        "| cell | width um | height um | area um2 |",
        "|---|---|---|---|",
    ]
    for cell in spec.load()["cells"]:
        w, h = cell_size(build / "cells" / f"{cell}.gds", cell)
        out.append(f"| {cell} | {w:.2f} | {h:.2f} | {w * h:.3f} |")
    kit = [ln for ln in parts["kit"].read_text().splitlines() if not ln.startswith("# ")]
    kinds = {spec.cell_kind(c) for c in spec.load()["cells"]}
    for kind, heading in (("dff", "## Flip-flops against the kit's"),
                          ("div2", "## Dividers against the kit's"),
                          ("div2_reset", "## Dividers against the kit's")):
        if kind in kinds and not any(ln.startswith(heading) for ln in kit):
            raise ReportError(f"{parts['kit']}: no section '{heading}...' for the cells of "
                              f"kind {kind}")
    out += [""] + kit
    corners = list(spec.load()["lowfreq"]["corners"])   # the corners lowfreq.md covers
    ret = [ln for ln in parts["ret"].read_text().splitlines()
           if ln.split(":")[0] in corners and ":" in ln]
    lacking = [c for c in corners if not any(ln.startswith(f"{c}: lowest clock frequency")
                                             for ln in ret)]
    if lacking:
        raise ReportError(f"{parts['ret']}: no lowest clock frequency line for {', '.join(lacking)}")
    out += ["", "## Hold with the clock stopped (lowest clock frequency)", ""] + ret
    out += ["", "## Demonstrator block", ""]
    out += drop_columns([ln for ln in parts["block"].read_text().splitlines()
                         if not ln.startswith("# ")])
    check_noise(out)
    return out

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--out", default=str(ROOT / "build" / "reports" / "figures.md"))
    ap.add_argument("--command", default="make report")
    ap.add_argument("--lowfreq", default=str(ROOT / "reports" / "lowfreq.md"),
                    help="the retention and lowest-clock-frequency report to quote")
    a = ap.parse_args(argv)
    try:
        out = build_lines(Path(a.build), a.command, commit(), a.lowfreq)
    except ReportError as e:
        print(f"report: error: {e}", file=sys.stderr)
        return 2
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(out).rstrip() + "\n")
    print(f"wrote {a.out}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
