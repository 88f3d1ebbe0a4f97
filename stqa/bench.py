"""Benchmark: stqa and the kit's DRC over the same standard-cell GDS, in one run, with wall times.

    $PYTHON_EXE -m stqa.bench [--gds G.gds --lef G.lef] [--cell NAME ...] [--drc-jobs N]
                              [--drc-script run_drc.py] [--run-dir build/stqa_bench]
                              [--out build/reports/stqa_bench.md] [--command "make stqa-bench"]

Default input: the kit's own sg13g2_stdcell GDS and LEF (read in place under $PDK_ROOT), every
top cell of the GDS. Runs, one after the other:
  1. stqa (bin/stqa --gds --lef --spec --rdb) over the cells, as one process; the cells' entry is
     the rule table's kit_cell_entry, as for `stqa --kit-lib`;
  2. the kit's DRC (run_drc.py through signoff/drc.py: --no_density --density_thr=1 --mp=1, the
     extra rule set on, as the sign-off gate runs it) on each cell of the same GDS (--topcell),
     N cells at a time (--drc-jobs, default 1).
and prints and writes (--out) both wall times, the sum of the per-cell DRC times, and the ratios.
This is a benchmark, not a gate: the kit cells' DRC violations are counted, not judged. Every
failure to run fails it: a missing or unreadable GDS or LEF, stqa exiting 2 or 3, a DRC run that
could not complete or whose result does not agree with itself (signoff/drc.py's terms other
than the violation count). Exit 0: both ran; 1: a DRC run failed; 2: an input or stqa failed.
The written report holds wall times and is never committed.
"""
import argparse
import copy
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from stqa import check  # noqa: E402
from stqa import spec as speclib  # noqa: E402
from stqa.provenance import commit  # noqa: E402


class BenchError(RuntimeError):
    """An input the benchmark cannot use, or a step that did not run (exit 2)."""


def kit_files():
    table, _ = check.load_rules()
    try:
        kl = check.kit_library(table["kit"], table)
    except check.InputError as e:
        raise BenchError(str(e)) from None
    return kl.file("gds"), kl.file("lef")


def run_stqa(gds, lef, cells, run_dir):
    """(wall seconds, number of findings, exit code); BenchError when stqa could not check."""
    table, _ = check.load_rules()
    spec = copy.deepcopy(speclib.load())
    spec["cells"] = {n: dict(table.get("kit_cell_entry", {})) for n in cells}
    spec_path = run_dir / "kit_spec.yaml"
    spec_path.write_text(yaml.safe_dump(spec, sort_keys=False))
    cmd = [str(ROOT / "bin" / "stqa"), "--gds", str(gds), "--lef", str(lef), "--spec", str(spec_path),
           "--rdb", str(run_dir / "stqa.lyrdb"), "--cell", *cells]
    env = dict(os.environ, PYTHON_EXE=os.environ.get("PYTHON_EXE") or sys.executable)
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    wall = time.monotonic() - t0
    (run_dir / "stqa.out").write_text(p.stdout + p.stderr)
    if p.returncode not in (0, 1):
        raise BenchError(f"stqa exited {p.returncode}: {(p.stderr.strip().splitlines() or ['?'])[-1]}")
    n = sum(1 for ln in p.stdout.splitlines() if ln.startswith("FINDING "))
    summary = [ln for ln in p.stdout.splitlines() if ln.startswith(f"stqa: {len(cells)} cell(s) checked")]
    if not summary:
        raise BenchError(f"stqa printed no summary line for {len(cells)} cells (see {run_dir / 'stqa.out'})")
    return wall, n, p.returncode


def _violation_reason(s):
    return f"{s.get('total')} DRC violation(s)"


def run_drc(gds, cells, run_dir, jobs, script=None):
    """(wall seconds, [summary a cell]) of the kit DRC on each cell, jobs at a time."""
    from signoff import drc

    def one(c):
        return drc.run(gds, c, run_dir / "drc" / c, script=script, mp=1)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        sums = list(ex.map(one, cells))
    return time.monotonic() - t0, sums


def drc_failures(sums):
    """Cells whose DRC did not run to a result that agrees with itself: [(cell, reasons)]."""
    bad = []
    for s in sums:
        other = [r for r in s["reasons"] if r != _violation_reason(s)]
        if s.get("norun") or other or s.get("total") is None:
            bad.append((s["cell"], other or s["reasons"] or ["no result"]))
    return bad


def report_lines(a, gds, lef, cells, st, drc_wall, sums, failures):
    stqa_wall, n_find, _ = st
    drc_sum = sum(s["seconds"] or 0 for s in sums)
    viol = sum(s["total"] or 0 for s in sums)
    out = ["# stqa against the kit's DRC: wall times over one standard-cell GDS", "",
           f"Made by `{a.command}` (stqa/bench.py) at commit {commit()}; {os.cpu_count()} cores seen, "
           f"load average at the end {os.getloadavg()[0]:.2f}. A benchmark, not a gate: not committed.", "",
           f"- GDS: {gds} ({len(cells)} cells); LEF: {lef}",
           f"- stqa: one process (`bin/stqa --gds --lef --spec --rdb`), every rule on every cell: "
           f"{stqa_wall:.1f} s wall, {n_find} finding(s)",
           f"- kit DRC (run_drc.py, --no_density --density_thr=1 --mp=1, extra rules on, --topcell a cell): "
           f"{len(sums)} runs, {a.drc_jobs} at a time: {drc_wall:.1f} s wall; per-cell runs add up to "
           f"{drc_sum:.1f} s; {viol} violation item(s) in {sum(1 for s in sums if s['total'])} cell(s)",
           f"- ratio DRC / stqa: {drc_wall / stqa_wall:.1f} (wall), {drc_sum / stqa_wall:.1f} (per-cell DRC "
           "times added up, as if one process)", ""]
    if failures:
        out += ["DRC runs that failed:", ""] + [f"- {c}: {'; '.join(r)}" for c, r in failures] + [""]
    hits = [f"{s['cell']} ({', '.join(f'{r} {n}' for r, n in sorted(s['counts'].items()))})"
            for s in sums if s["total"]]
    if hits:
        out += ["DRC violation items of the lone cells (rule, items): " + "; ".join(hits) + ".", ""]
    slow = sorted(sums, key=lambda s: -(s["seconds"] or 0))[:5]
    out.append("Slowest DRC runs: " + ", ".join(f"{s['cell']} {s['seconds']} s" for s in slow) + ".")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds")
    ap.add_argument("--lef")
    ap.add_argument("--cell", nargs="+", action="extend", help="cells to run (default: every top cell)")
    ap.add_argument("--drc-jobs", type=int, default=1)
    ap.add_argument("--drc-script", help="the DRC runner (default: the kit's run_drc.py)")
    ap.add_argument("--run-dir", default=str(ROOT / "build" / "stqa_bench"))
    ap.add_argument("--out", default=str(ROOT / "build" / "reports" / "stqa_bench.md"))
    ap.add_argument("--command", default="python -m stqa.bench")
    a = ap.parse_args(argv)
    out = Path(a.out)
    if out.exists():
        out.unlink()  # a failed run leaves no report of an earlier one
    try:
        if a.drc_jobs < 1:
            raise BenchError(f"--drc-jobs {a.drc_jobs}: want 1 or more")
        if bool(a.gds) != bool(a.lef):
            raise BenchError("give both --gds and --lef, or neither (the kit's library)")
        gds, lef = (Path(a.gds), Path(a.lef)) if a.gds else kit_files()
        for what, p in (("GDS", gds), ("LEF", lef)):
            if not p.is_file():
                raise BenchError(f"{what} file not found: {p}")
        try:
            ly = check.read_gds(gds)
        except check.InputError as e:
            raise BenchError(str(e)) from None
        cells = list(a.cell) if a.cell else sorted(c.name for c in ly.top_cells())
        missing = [c for c in cells if ly.cell(c) is None]
        if missing:
            raise BenchError(f"cells not in {gds}: {missing}")
        run_dir = Path(a.run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        print(f"stqa-bench: stqa over {len(cells)} cells of {gds}", flush=True)
        st = run_stqa(gds.resolve(), lef.resolve(), cells, run_dir)
        print(f"stqa-bench: stqa {st[0]:.1f} s wall, {st[1]} finding(s); the kit DRC on each cell, "
              f"{a.drc_jobs} at a time", flush=True)
        drc_wall, sums = run_drc(gds.resolve(), cells, run_dir, a.drc_jobs, a.drc_script)
    except BenchError as e:
        print(f"stqa-bench: error: {e}", file=sys.stderr)
        return 2
    failures = drc_failures(sums)
    lines = report_lines(a, gds, lef, cells, st, drc_wall, sums, failures)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"stqa-bench: FAIL: the DRC of {len(failures)} cell(s) did not complete", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
