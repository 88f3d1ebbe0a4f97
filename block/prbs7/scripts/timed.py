#!/usr/bin/env python3
"""Run a command, record its wall time under a step name in a JSON file, pass its exit code.

  timed.py --times build/block/times.json --step flow [--log FILE] -- CMD ARGS...
With --log the command's output goes to FILE and its last 40 lines are shown on a failure.
"""
import argparse
import json
import subprocess
import sys
import time
from pathlib import Path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--" not in argv:
        print("usage: timed.py --times F --step S [--log L] -- CMD...", file=sys.stderr)
        return 2
    i = argv.index("--")
    ap = argparse.ArgumentParser()
    ap.add_argument("--times", type=Path, required=True)
    ap.add_argument("--step", required=True)
    ap.add_argument("--log", type=Path)
    a = ap.parse_args(argv[:i])
    cmd = argv[i + 1:]
    t0 = time.monotonic()
    if a.log:
        a.log.parent.mkdir(parents=True, exist_ok=True)
        with open(a.log, "w") as f:
            rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
    else:
        rc = subprocess.run(cmd).returncode
    dt = time.monotonic() - t0
    a.times.parent.mkdir(parents=True, exist_ok=True)
    d = json.loads(a.times.read_text()) if a.times.is_file() else {}
    d[a.step] = {"seconds": round(dt, 1), "exit": rc}
    a.times.write_text(json.dumps(d, indent=1) + "\n")
    if rc != 0 and a.log:
        lines = a.log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-40:]), file=sys.stderr)
        print(f"{a.step}: exit {rc}, log {a.log}", file=sys.stderr)
    return rc


if __name__ == "__main__":
    sys.exit(main())
