"""What the stqa tests share: running bin/stqa (and other commands) from the project root, making
the planted cases (make_cases.py, make_views_cases.py), reading the FINDING lines of a run, and
judging the findings of the planted cases against what each case must and must not give."""
import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
STQA = ROOT / "bin" / "stqa"
CASES = ROOT / "build" / "stqa_cases"
VIEWS_CASES = ROOT / "build" / "stqa_views_cases"
# one line a finding of bin/stqa: rule, cell, item, measured, limit
LINE = re.compile(r"^FINDING (\S+) (\S+) \[([^\]]*)\] measured (.*) limit (.*)$")


def run(cmd, env=None, timeout=300):
    """A command (its words str()-ed) run in the project root with PYTHON_EXE set to this
    Python, env added to the environment."""
    e = dict(os.environ, PYTHON_EXE=sys.executable, **(env or {}))
    return subprocess.run([str(c) for c in cmd], cwd=ROOT, env=e, capture_output=True, text=True, timeout=timeout)


def run_stqa(*args, env=None, timeout=300):
    return run([STQA, *args], env=env, timeout=timeout)


def make_cases(out=CASES, script="make_cases.py"):
    """Write the planted cases of a case maker of this folder under out; their cases.json."""
    r = run([sys.executable, HERE / script, "--out", out])
    assert r.returncode == 0, r.stderr
    return json.loads((Path(out) / "cases.json").read_text())


def findings(stdout):
    """({cell: {(rule, item)}} of the FINDING lines, [other lines but the 'stqa: ' ones])."""
    found = defaultdict(set)
    other = []
    for ln in stdout.splitlines():
        m = LINE.match(ln)
        if m:
            found[m.group(2)].add((m.group(1), m.group(3)))
        elif not ln.startswith("stqa: "):
            other.append(ln)
    return found, other


def planted_errors(cases, found, exact_items=False):
    """What the findings {cell: {(rule, item)}} of the planted cases get wrong, one line each: a
    (rule, item) a case must give and did not, one it must not give and did, and for an exact
    case a set of rule ids (exact_items: of (rule, item) pairs) other than the expected one."""
    errors = []
    for name, c in sorted(cases.items()):
        got = found.get(name, set())
        for rule, item in c["must"]:
            if (rule, item) not in got:
                errors.append(f"{name}: {rule} [{item}] not reported (got {sorted(got)})")
        for rule, item in c["must_not"]:
            if (rule, item) in got:
                errors.append(f"{name}: {rule} [{item}] reported but must not be")
        if c["exact"]:
            key = tuple if exact_items else (lambda m: m[0])
            want, have = {key(m) for m in c["must"]}, {key(g) for g in got}
            if have != want:
                what = "findings" if exact_items else "rules"
                errors.append(f"{name}: {what} {sorted(have)}, expected exactly {sorted(want)}")
    return errors
