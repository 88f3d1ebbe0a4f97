#!/usr/bin/env python3
"""Run make targets one after another with a progress line a step (what `make all` runs).

    $PYTHON_EXE tools/steps.py STEP [STEP ...] [--dir DIR] [--every SECONDS]

Each step is `make --no-print-directory STEP` in DIR (default: here), its output shown as it
comes. Around it the driver prints

    [3/13] simcheck: starts, 40 s elapsed
    [3/13] simcheck: running, 70 s elapsed        (at least every spec ci.progress_every_s)
    [3/13] simcheck: done, 85 s elapsed

([k/N]: step k of N; elapsed: seconds since the first step started). The first step that fails
stops the run: its line says FAILED with make's exit code and names the steps not run, and the
driver exits with that code. --every replaces the specification's interval (for tests).
"""
import argparse
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def say(line):
    print(line, flush=True)


def run(steps, cwd, every, make="make"):
    t0 = time.monotonic()
    n = len(steps)

    def el():
        return f"{time.monotonic() - t0:.0f} s elapsed"

    for k, step in enumerate(steps, 1):
        tag = f"[{k}/{n}] {step}"
        say(f"{tag}: starts, {el()}")
        stop = threading.Event()

        def beat():
            while not stop.wait(every):
                say(f"{tag}: running, {el()}")

        th = threading.Thread(target=beat, daemon=True)
        th.start()
        try:
            rc = subprocess.call([make, "--no-print-directory", step], cwd=cwd, close_fds=False)
        finally:
            stop.set()
            th.join()
        if rc != 0:
            rest = steps[k:]
            say(f"{tag}: FAILED (make exit {rc}), {el()}"
                + (f"; not run: {' '.join(rest)}" if rest else ""))
            return rc if rc > 0 else 1
        say(f"{tag}: done, {el()}")
    say(f"all {n} steps done, {el()}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("steps", nargs="+")
    ap.add_argument("--dir", default=".")
    ap.add_argument("--every", type=float, default=None,
                    help="seconds between 'running' lines (default: spec ci.progress_every_s)")
    a = ap.parse_args(argv)
    every = a.every
    if every is None:
        from stqa import spec
        every = float(spec.load()["ci"]["progress_every_s"])
    if not every > 0:
        print(f"steps: error: progress interval {every} s is not positive", file=sys.stderr)
        return 2
    return run(a.steps, a.dir, every)


if __name__ == "__main__":
    sys.exit(main())
