"""The CI job's own gates and the progress lines of `make all`.

.ci/run fails when a tracked file changed during the run (tools/ci_check.py tree) and when its
wall time is over the specification's ci.wall_limit_min (tools/ci_check.py time); `make all`
runs tools/steps.py, which prints a line as each step starts, while it runs and when it ends.
"""
import os
import shutil
import stat
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import ci_check  # noqa: E402
from stqa import spec as speclib  # noqa: E402

SPEC = speclib.load()
LIMIT = SPEC["ci"]["wall_limit_min"]


def py(*args, cwd=ROOT, timeout=300):
    return subprocess.run([sys.executable, *map(str, args)], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


# ----------------------------------------------------------------- wall time against the limit
def test_limit_is_the_specifications():
    assert LIMIT == 60


@pytest.mark.parametrize("elapsed,ok", [(LIMIT * 60 - 1, True), (LIMIT * 60, True),
                                        (LIMIT * 60 + 1, False), (0, True)])
def test_wall_time_edges(elapsed, ok):
    got, line = ci_check.judge_time(elapsed, LIMIT)
    assert got is ok, line
    assert f"limit of {LIMIT:g} min" in line
    assert ("FAIL" in line) is (not ok)


@pytest.mark.parametrize("elapsed,ok", [(LIMIT * 60 - 1, 0), (LIMIT * 60 + 2, 1)])
def test_wall_time_cli(elapsed, ok):
    now = 1_000_000_000
    r = py(ROOT / "tools" / "ci_check.py", "time", "--started", now - elapsed, "--now", now)
    assert r.returncode == ok, r.stdout + r.stderr
    assert "ci: wall time" in r.stdout


@pytest.mark.parametrize("how", ["no_section", "no_key", "text", "zero", "negative", "missing_file"])
def test_wall_limit_unreadable_fails(tmp_path, how):
    spec = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    if how == "no_section":
        del spec["ci"]
    elif how == "no_key":
        del spec["ci"]["wall_limit_min"]
    elif how == "text":
        spec["ci"]["wall_limit_min"] = "sixty"
    elif how == "zero":
        spec["ci"]["wall_limit_min"] = 0
    elif how == "negative":
        spec["ci"]["wall_limit_min"] = -60
    f = tmp_path / "spec.yaml"
    if how != "missing_file":
        f.write_text(yaml.safe_dump(spec))
    r = py(ROOT / "tools" / "ci_check.py", "time", "--started", 0, "--now", 10, "--spec", f)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "ci: error" in r.stdout


# ----------------------------------------------------------------- the tracked tree
def test_tree_judge():
    assert ci_check.judge_tree("")[0] is True
    ok, lines = ci_check.judge_tree(" M views/lef/stqa.lef\n")
    assert ok is False and any("views/lef/stqa.lef" in ln for ln in lines)


def _git(cwd, *a):
    return subprocess.run(["git", "-c", "user.name=stqa test", "-c", "user.email=stqa-test@localhost", *a],
                          cwd=cwd, capture_output=True, text=True, check=True)


@pytest.fixture
def repo(tmp_path):
    r = tmp_path / "repo"
    r.mkdir()
    _git(r, "init", "-q")
    (r / "a.txt").write_text("a\n")
    (r / "b.txt").write_text("b\n")
    _git(r, "add", "a.txt", "b.txt")
    _git(r, "commit", "-qm", "start")
    return r


@pytest.mark.parametrize("change,rc", [("none", 0), ("untracked", 0), ("modified", 1), ("deleted", 1),
                                       ("staged", 1)])
def test_tree_cli(repo, change, rc):
    if change == "untracked":
        (repo / "build").mkdir()
        (repo / "build" / "x.lef").write_text("x\n")
    elif change == "modified":
        (repo / "a.txt").write_text("changed\n")
    elif change == "deleted":
        (repo / "b.txt").unlink()
    elif change == "staged":
        (repo / "a.txt").write_text("changed\n")
        _git(repo, "add", "a.txt")
    r = py(ROOT / "tools" / "ci_check.py", "tree", "--root", repo)
    assert r.returncode == rc, r.stdout + r.stderr
    if rc:
        assert {"modified": "a.txt", "staged": "a.txt", "deleted": "b.txt"}[change] in r.stdout


def test_tree_outside_git_fails(tmp_path):
    d = tmp_path / "plain"
    d.mkdir()
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))
    r = subprocess.run([sys.executable, ROOT / "tools" / "ci_check.py", "tree", "--root", d],
                       capture_output=True, text=True, env=env, timeout=60)
    assert r.returncode == 2, r.stdout + r.stderr


# ----------------------------------------------------------------- .ci/run end to end
def ci_copy(tmp_path, make_body, limit=None):
    """A git copy of .ci/run, tools/ and the spec, and a stand-in `make` first on PATH whose
    body is make_body (the project's test run itself is not what is judged here)."""
    c = tmp_path / "proj"
    for rel in [".ci/run", "tools/setup.sh", "tools/ci_check.py", "spec/spec.yaml",
                "stqa/__init__.py", "stqa/spec.py", "views/lef/stqa.lef"]:
        (c / rel).parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / rel).is_file():
            shutil.copy2(ROOT / rel, c / rel)
        else:
            (c / rel).write_text("")
    if limit is not None:
        spec = yaml.safe_load((c / "spec/spec.yaml").read_text())
        spec["ci"]["wall_limit_min"] = limit
        (c / "spec/spec.yaml").write_text(yaml.safe_dump(spec))
    _git(c, "init", "-q")
    _git(c, "add", "-A")
    _git(c, "commit", "-qm", "start")
    b = tmp_path / "bin"
    b.mkdir()
    (b / "make").write_text("#!/usr/bin/env bash\n" + make_body + "\n")
    (b / "make").chmod((b / "make").stat().st_mode | stat.S_IXUSR)
    return c, b


def run_ci(c, b):
    env = dict(os.environ, PATH=f"{b}:{os.environ['PATH']}", PYTHON_EXE=sys.executable)
    return subprocess.run(["bash", str(c / ".ci" / "run")], cwd=c, env=env, capture_output=True,
                          text=True, timeout=600)


def test_ci_run_passes_when_tree_unchanged(tmp_path):
    c, b = ci_copy(tmp_path, 'echo "stand-in make $*"; mkdir -p build; echo x > build/out.txt')
    r = run_ci(c, b)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "ci: no tracked file changed" in r.stdout and "ci: wall time" in r.stdout
    assert f"limit of {LIMIT:g} min" in r.stdout and "ci: PASS" in r.stdout


def test_ci_run_fails_when_a_tracked_file_changes(tmp_path):
    """DELIBERATE TEST BUG: the stand-in test run rewrites a committed view."""
    c, b = ci_copy(tmp_path, 'echo "RECT 0 0 1 1 ;" >> views/lef/stqa.lef')
    r = run_ci(c, b)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "tracked files changed" in r.stdout and "views/lef/stqa.lef" in r.stdout
    assert "ci: wall time" in r.stdout and "ci: FAIL" in r.stdout


def test_ci_run_keeps_the_test_runs_failure(tmp_path):
    c, b = ci_copy(tmp_path, "exit 2")
    r = run_ci(c, b)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "ci: wall time" in r.stdout


def test_ci_run_fails_over_the_wall_limit(tmp_path):
    """A copy whose specification allows 0.001 min (60 ms); the stand-in run takes longer."""
    c, b = ci_copy(tmp_path, "sleep 0.5", limit=0.001)
    r = run_ci(c, b)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAIL, over" in r.stdout


# ----------------------------------------------------------------- make all's progress lines
def steps_dir(tmp_path, recipes):
    d = tmp_path / "steps"
    d.mkdir()
    mk = [".PHONY: " + " ".join(recipes)]
    for name, body in recipes.items():
        mk += [f"{name}:", f"\t@{body}"]
    (d / "Makefile").write_text("\n".join(mk) + "\n")
    return d


def run_steps(d, *steps, every=None):
    args = [ROOT / "tools" / "steps.py", *steps, "--dir", d]
    if every is not None:
        args += ["--every", every]
    return py(*args, cwd=d)


def test_steps_print_a_line_a_step(tmp_path):
    d = steps_dir(tmp_path, {"one": "echo out-one", "two": "echo out-two", "three": "echo out-three"})
    r = run_steps(d, "one", "two", "three")
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    for k, s in enumerate(["one", "two", "three"], 1):
        start = lines.index(next(ln for ln in lines if ln.startswith(f"[{k}/3] {s}: starts, ")))
        done = lines.index(next(ln for ln in lines if ln.startswith(f"[{k}/3] {s}: done, ")))
        assert start < lines.index(f"out-{s}") < done
        assert lines[done].endswith(" s elapsed")
    assert lines[-1].startswith("all 3 steps done, ")


def test_steps_stop_at_the_first_failure(tmp_path):
    d = steps_dir(tmp_path, {"one": "true", "two": "exit 3", "three": "echo never"})
    r = run_steps(d, "one", "two", "three")
    assert r.returncode != 0, r.stdout
    assert "[2/3] two: FAILED (make exit 2)" in r.stdout and "not run: three" in r.stdout
    assert "never" not in r.stdout and "[3/3]" not in r.stdout


def test_steps_say_which_step_runs(tmp_path):
    """A silent step longer than the interval: 'running' lines name it while it runs."""
    d = steps_dir(tmp_path, {"quiet": "sleep 2.2"})
    r = run_steps(d, "quiet", every=0.5)
    assert r.returncode == 0, r.stdout + r.stderr
    beats = [ln for ln in r.stdout.splitlines() if ln.startswith("[1/1] quiet: running, ")]
    assert len(beats) >= 2, r.stdout


def test_steps_interval_from_spec_and_refused_when_not_positive(tmp_path):
    assert SPEC["ci"]["progress_every_s"] > 0
    d = steps_dir(tmp_path, {"one": "true"})
    r = run_steps(d, "one", every=0)
    assert r.returncode == 2 and "not positive" in r.stderr


def test_make_all_runs_the_step_driver():
    """`make all` is the driver over ALL_STEPS (make -n prints the command, runs nothing)."""
    r = subprocess.run(["make", "--no-print-directory", "-n", "all"], cwd=ROOT, capture_output=True,
                       text=True, timeout=120, env=dict(os.environ, PYTHON_EXE=sys.executable))
    assert r.returncode == 0, r.stderr
    line = next(ln for ln in r.stdout.splitlines() if "tools/steps.py" in ln)
    steps = line.split("tools/steps.py", 1)[1].split()
    for s in ["cells", "signoff", "simcheck", "lef", "verilog", "stqa-check", "kitxor", "block-ci",
              "char-report", "block-kitff", "figures", "check-views"]:
        assert s in steps, (s, steps)
    assert steps.index("block-ci") < steps.index("figures") < steps.index("check-views")
