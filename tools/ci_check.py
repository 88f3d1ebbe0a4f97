#!/usr/bin/env python3
"""The CI job's own checks after `make test` (.ci/run).

    $PYTHON_EXE tools/ci_check.py tree                  no tracked file changed by the run
    $PYTHON_EXE tools/ci_check.py time --started EPOCH  the job's wall time against the
                                                        specification's limit (ci.wall_limit_min)

tree: `git status --porcelain --untracked-files=no` must print nothing; otherwise the changed
files are printed and the exit code is 1 (a step wrote a tracked file: only `make views` may).
A git that cannot run is exit 2. time: prints the wall time since EPOCH (seconds, `date +%s`)
against the limit; exit 1 when longer than the limit, 2 when the limit cannot be read.
"""
import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def judge_tree(porcelain):
    """(ok, lines) for the output of git status --porcelain --untracked-files=no."""
    changed = [ln for ln in porcelain.splitlines() if ln.strip()]
    if not changed:
        return True, ["ci: no tracked file changed by the run"]
    return False, ["ci: FAIL tracked files changed by the run (steps write under build/; "
                   "only `make views` writes tracked files):"] + ["  " + ln for ln in changed]


def judge_time(elapsed_s, limit_min):
    """(ok, line): elapsed_s seconds against limit_min minutes (equal to the limit passes)."""
    if not isinstance(limit_min, (int, float)) or isinstance(limit_min, bool) or limit_min <= 0:
        raise ValueError(f"spec ci.wall_limit_min is not a positive number: {limit_min!r}")
    e = int(round(elapsed_s))
    ok = e <= limit_min * 60
    line = (f"ci: wall time {e // 60} min {e % 60:02d} s against the specification's limit of "
            f"{limit_min:g} min (spec/spec.yaml ci.wall_limit_min): {'within' if ok else 'FAIL, over'}")
    return ok, line


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    t = sub.add_parser("tree")
    t.add_argument("--root", default=str(ROOT))
    w = sub.add_parser("time")
    w.add_argument("--started", type=float, required=True, help="start, seconds since the epoch")
    w.add_argument("--now", type=float, default=None, help="end (default: now)")
    w.add_argument("--spec", default=str(ROOT / "spec" / "spec.yaml"))
    a = ap.parse_args(argv)
    if a.what == "tree":
        try:
            p = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=a.root,
                               capture_output=True, text=True)
        except OSError as e:
            print(f"ci: error: git did not run: {e}")
            return 2
        if p.returncode != 0:
            print(f"ci: error: git status failed (exit {p.returncode}): {p.stderr.strip()}")
            return 2
        ok, lines = judge_tree(p.stdout)
        print("\n".join(lines))
        return 0 if ok else 1
    from stqa import spec
    try:
        limit = spec.load(a.spec)["ci"]["wall_limit_min"]
        now = time.time() if a.now is None else a.now
        ok, line = judge_time(now - a.started, limit)
    except (KeyError, TypeError, ValueError, OSError) as e:
        print(f"ci: error: the wall-time limit cannot be judged: {e!r}")
        return 2
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
