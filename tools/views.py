#!/usr/bin/env python3
"""The committed views and reports against the fresh files the make steps write under build/.

    $PYTHON_EXE tools/views.py check KIND [KIND ...]    committed file against the fresh one
    $PYTHON_EXE tools/views.py update KIND [KIND ...]   copy the fresh files over the committed ones

Every make step writes what it makes under build/ and never touches a tracked file; `make views`
(through `update`) is the one way a fresh file becomes the committed one, to be read over and
committed by hand. `check` judges each committed file against the fresh one of the same kind:

  lef       build/views/lef/stqa.lef (`make lef`) against views/lef/stqa.lef: exact text
  lib       build/views/lib/<name> (`make char`) against each corner's spec `corners.*.liberty`:
            char.liberty.compare within the specification's tolerances.liberty_vs_fresh
  verilog   build/views/verilog/stqa_cells.v (`make verilog`, from the committed typ Liberty)
            against views/verilog/stqa_cells.v: exact text
  report    build/reports/figures.md (`make report`) against reports/figures.md: exact text but
            for the one stamp line (tools/report.py STAMP_RE), which both must have in the same place
  stqa-kit  build/reports/stqa_kit.md (`make stqa-kit-report`) against reports/stqa_kit.md: exact
  lowfreq   build/reports/lowfreq.md (`make lowfreq`, the long lowest-clock-frequency search)
            against reports/lowfreq.md: exact text but for its one stamp line
            (char/retention.py STAMP_RE). `make all` and CI do not run the search; CI re-checks
            the committed report with the independent bench instead (tests/test_lowfreq.py)
  toggle    build/reports/toggle.md (`make toggle`, the long toggle-rate search) against
            reports/toggle.md: exact text but for its one stamp line (char/toggle.py STAMP_RE).
            CI re-simulates the committed table's worst figures instead (`make toggle-check`,
            tests/test_toggle.py)
  pictures  build/reports/*.png (`make pictures`): copied by `update`, not compared

A missing or unreadable file on either side is exit 2; a difference is exit 1; --root names the
project copy to judge (default: the one holding this script).
"""
import argparse
import difflib
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
TOOLS = Path(__file__).resolve().parent
if str(TOOLS) not in sys.path:
    sys.path.insert(0, str(TOOLS))

KINDS = ("lef", "lib", "verilog", "report", "stqa-kit", "lowfreq", "toggle", "pictures")
CHECKED = ("lef", "lib", "verilog", "report", "stqa-kit", "lowfreq", "toggle")


class ViewError(RuntimeError):
    """A file missing or unreadable: the comparison cannot be made."""


def pairs(root, kind, spec=None):
    """[(fresh path, committed path)] of one kind under project copy root."""
    root = Path(root)
    b = root / "build"
    if kind == "lef":
        return [(b / "views/lef/stqa.lef", root / "views/lef/stqa.lef")]
    if kind == "lib":
        if spec is None:
            from stqa import spec as speclib
            spec = speclib.load(root / "spec" / "spec.yaml")
        out = []
        for _, c in spec["corners"].items():
            rel = Path(c["liberty"])
            out.append((b / "views/lib" / rel.name, root / rel))
        return out
    if kind == "verilog":
        return [(b / "views/verilog/stqa_cells.v", root / "views/verilog/stqa_cells.v")]
    if kind == "report":
        return [(b / "reports/figures.md", root / "reports/figures.md")]
    if kind == "stqa-kit":
        return [(b / "reports/stqa_kit.md", root / "reports/stqa_kit.md")]
    if kind == "lowfreq":
        return [(b / "reports/lowfreq.md", root / "reports/lowfreq.md")]
    if kind == "toggle":
        return [(b / "reports/toggle.md", root / "reports/toggle.md")]
    if kind == "pictures":
        return [(p, root / "reports" / p.name) for p in sorted((b / "reports").glob("*.png"))]
    raise ViewError(f"unknown kind '{kind}' (one of {', '.join(KINDS)})")


def _read(p, what):
    p = Path(p)
    if not p.is_file():
        raise ViewError(f"{what} file {p} is missing")
    try:
        return p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ViewError(f"{what} file {p} is unreadable: {e}")


def _diff(a, b, na, nb, n=12):
    d = list(difflib.unified_diff(a, b, na, nb, lineterm="", n=0))
    return d[:n] + ([f"... {len(d) - n} more diff lines"] if len(d) > n else [])


def compare_text(committed, fresh, name_c="committed", name_f="fresh"):
    """Exact text: [] or the first diff lines."""
    if committed == fresh:
        return []
    return _diff(committed.splitlines(), fresh.splitlines(), name_c, name_f) or \
        ["the files differ only in line endings or a final newline"]


def compare_report(committed, fresh, name_c="committed", name_f="fresh", stamp_re=None):
    """Exact text but for the one stamp line, which each must hold once, at the same line
    (stamp_re: the stamp's form; default that of tools/report.py)."""
    if stamp_re is None:
        from report import STAMP_RE as stamp_re
    STAMP_RE = stamp_re
    a, b = committed.splitlines(), fresh.splitlines()
    probs = []
    sa = [i for i, ln in enumerate(a) if STAMP_RE.match(ln)]
    sb = [i for i, ln in enumerate(b) if STAMP_RE.match(ln)]
    if len(sa) != 1:
        probs.append(f"{name_c}: {len(sa)} stamp lines, not 1 (garbled, or not made by the report's own tool)")
    if len(sb) != 1:
        probs.append(f"{name_f}: {len(sb)} stamp lines, not 1 (garbled, or not made by the report's own tool)")
    if probs:
        return probs
    if sa != sb:
        return [f"the stamp line is line {sa[0] + 1} of {name_c} but line {sb[0] + 1} of {name_f}"]
    a[sa[0]] = b[sb[0]] = "<stamp>"
    if a == b and committed.endswith("\n") == fresh.endswith("\n"):
        return []
    return _diff(a, b, name_c, name_f) or ["the files differ only in a final newline"]


def compare_liberty(committed, fresh, spec):
    from char import liberty
    tol = spec["tolerances"]["liberty_vs_fresh"]
    try:
        ta, tb = liberty.parse(committed), liberty.parse(fresh)
    except Exception as e:  # an unparsed Liberty is a failed comparison, never a pass
        raise ViewError(f"Liberty not read: {e}")
    return liberty.compare(ta, tb, tol["rel"], tol["abs_ns"])


def check(root, kinds, out=print):
    """(exit code, {committed path: problems}). 0 all equal, 1 a difference, 2 a missing file."""
    from stqa import spec as speclib
    root = Path(root)
    spec = speclib.load(root / "spec" / "spec.yaml")
    rc, found = 0, {}
    for kind in kinds:
        if kind not in CHECKED:
            out(f"views: error: kind '{kind}' is not compared (one of {', '.join(CHECKED)})")
            rc = 2
            continue
        for fresh, committed in pairs(root, kind, spec):
            rel_c, rel_f = committed.relative_to(root), fresh.relative_to(root)
            try:
                c, f = _read(committed, "committed"), _read(fresh, "fresh")
                if kind == "lib":
                    probs = compare_liberty(c, f, spec)
                elif kind == "report":
                    probs = compare_report(c, f, str(rel_c), str(rel_f))
                elif kind == "lowfreq":
                    from char.retention import STAMP_RE as lowfreq_stamp
                    probs = compare_report(c, f, str(rel_c), str(rel_f), lowfreq_stamp)
                elif kind == "toggle":
                    from char.toggle import STAMP_RE as toggle_stamp
                    probs = compare_report(c, f, str(rel_c), str(rel_f), toggle_stamp)
                else:
                    probs = compare_text(c, f, str(rel_c), str(rel_f))
            except ViewError as e:
                out(f"views: error: {kind}: {e}")
                found[str(rel_c)] = [str(e)]
                rc = 2
                continue
            found[str(rel_c)] = probs
            if probs:
                out(f"views: FAIL {rel_c} differs from the fresh {rel_f}:")
                for p in probs[:40]:
                    out("  " + p)
                out("  (if the fresh file is right: `make views`, then review and commit)")
                rc = max(rc, 1)
            else:
                out(f"views: ok {rel_c} matches the fresh {rel_f}")
    return rc, found


def update(root, kinds, out=print):
    """Copy the fresh files over the committed ones; a missing fresh file is exit 2."""
    root = Path(root)
    todo = []
    for kind in kinds:
        ps = pairs(root, kind)
        for fresh, _ in ps:
            if not fresh.is_file():
                out(f"views: error: fresh file {fresh.relative_to(root)} is missing")
                return 2
        if not ps and kind != "pictures":
            out(f"views: error: no fresh file of kind {kind}")
            return 2
        todo += ps
    for fresh, committed in todo:
        committed.parent.mkdir(parents=True, exist_ok=True)
        same = committed.is_file() and committed.read_bytes() == fresh.read_bytes()
        if not same:  # an equal file is left alone, its time stamp too (make's dependencies)
            shutil.copyfile(fresh, committed)
        out(f"views: {'unchanged' if same else 'updated'} {committed.relative_to(root)} "
            f"from {fresh.relative_to(root)}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("action", choices=("check", "update"))
    ap.add_argument("kinds", nargs="+", choices=KINDS)
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    if a.action == "check":
        return check(a.root, a.kinds)[0]
    return update(a.root, a.kinds)


if __name__ == "__main__":
    sys.exit(main())
