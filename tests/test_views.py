"""Committed views and reports are judged, never rewritten.

Each make step writes what it makes under build/ (`make lef`, `make char`, `make verilog`,
`make report`); tools/views.py compares the committed file with the fresh one: the LEF and the
Verilog model to the character, each Liberty within the specification's
tolerances.liberty_vs_fresh, reports/figures.md to the character but for its one stamp line.

Here: the committed files match fresh runs; in a scratch copy of the project whose committed
LEF, Liberty, Verilog model or report is made stale (each a deliberate test bug applied to the
copy), the comparison run in that copy fails for that file alone; garbled and missing files
fail; and a fresh git clone whose committed LEF has one RECT moved fails the LEF test as CI runs
it. The scratch copies reuse the fresh files already built here (no second characterisation).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import report  # noqa: E402
import views  # noqa: E402
from stqa import spec as speclib  # noqa: E402

SPEC = speclib.load()
TOL = SPEC["tolerances"]["liberty_vs_fresh"]
CORNERS = list(SPEC["corners"])
KINDS = ["lef", "lib", "verilog", "report"]


def env():
    e = dict(os.environ)
    e.setdefault("PYTHON_EXE", sys.executable)
    e.pop("PYTHONPATH", None)   # each project copy finds its own modules
    return e


def make(*targets, cwd=ROOT, timeout=5400):
    p = subprocess.run(["make", "--no-print-directory", *targets], cwd=cwd, env=env(),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    assert p.returncode == 0, f"make {' '.join(targets)} failed:\n{p.stdout[-4000:]}"
    return p.stdout


def tracked(root=ROOT):
    p = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True, check=True)
    return [f for f in p.stdout.split("\0") if f]


def snapshot(paths):
    return {p: (p.read_bytes() if p.is_file() else None) for p in paths}


def committed_paths(root=ROOT):
    return [c for k in KINDS for _, c in views.pairs(root, k, SPEC)]


@pytest.fixture(scope="module")
def fresh(fresh_liberty):
    """Every fresh file under build/: `make lef`, `make char` (the session's fresh_liberty),
    `make verilog`, `make report`; none of these steps may change a committed file."""
    before = snapshot(committed_paths())
    for k in ("lef", "verilog", "report"):
        for f, _ in views.pairs(ROOT, k, SPEC):
            f.unlink(missing_ok=True)
    make("lef")
    make("verilog")
    make("report")
    for k in KINDS:
        for f, _ in views.pairs(ROOT, k, SPEC):
            assert f.is_file(), f"{f} not made"
    return before, snapshot(committed_paths())


# ----------------------------------------------------------------- the committed files are fresh
@pytest.mark.parametrize("kind", KINDS)
def test_committed_matches_fresh(fresh, kind):
    lines = []
    rc, found = views.check(ROOT, [kind], out=lines.append)
    assert rc == 0, "\n".join(lines)
    assert found and all(v == [] for v in found.values()), found


def test_make_steps_leave_committed_files(fresh):
    """`make lef`, `make char`, `make verilog` and `make report` wrote their files under build/
    (the fixture removed those first and found them made) and left every committed view and
    report byte for byte as it was."""
    before, after = fresh
    changed = [str(p.relative_to(ROOT)) for p in before if before[p] != after[p]]
    assert not changed, f"a make step wrote committed files: {changed}"


# ----------------------------------------------------------------- scratch copies, stale views
def scratch_copy(dest):
    """The project's tracked files as they are on disk, plus the fresh files under build/."""
    for rel in tracked():
        src = ROOT / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)
    for k in KINDS:
        for f, _ in views.pairs(ROOT, k, SPEC):
            d = dest / f.relative_to(ROOT)
            d.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(f, d)
    return dest


def check_in(root, kinds):
    """The comparison as the copy itself runs it (its own tools/views.py)."""
    p = subprocess.run([sys.executable, str(root / "tools" / "views.py"), "check", *kinds],
                       cwd=root, env=env(), capture_output=True, text=True, timeout=600)
    return p.returncode, p.stdout + p.stderr


# The damages: each is a DELIBERATE TEST BUG applied to the committed file of a scratch copy.
def stale_lef(text):
    """DELIBERATE TEST BUG: the first RECT of the LEF moved right by one 0.005 um grid step."""
    m = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text)
    x1, y1, x2, y2 = map(float, m.groups())
    new = f"RECT {x1 + 0.005:.3f} {y1:g} {x2 + 0.005:.3f} {y2:g} ;"
    assert new != m.group(0)
    return text[:m.start()] + new + text[m.end():]


def _first_cell_rise(text):
    i = text.index("cell_rise")
    m = re.compile(r'values\s*\([\s\\]*"\s*([-+0-9.eE]+)').search(text, i)
    return m, float(m.group(1))


def stale_lib(text, fresh_text):
    """DELIBERATE TEST BUG: the first cell_rise value set to the fresh run's value plus 1.5 times
    the tolerance (the larger of tolerances.liberty_vs_fresh rel and abs_ns at that value)."""
    m, _ = _first_cell_rise(text)
    _, vf = _first_cell_rise(fresh_text)
    v = vf + 1.5 * max(TOL["rel"] * abs(vf), TOL["abs_ns"])
    return text[:m.start(1)] + f"{v:.6g}" + text[m.end(1):]


def stale_verilog(text):
    """DELIBERATE TEST BUG: the first specparam tCLK_Q_rise of the file (the first cell's) made
    1 ps longer."""
    new, n = re.subn(r"(specparam tCLK_Q_rise = )([-+0-9.eE]+);",
                     lambda m: f"{m.group(1)}{float(m.group(2)) + 0.001:.6g};", text, count=1)
    assert n == 1
    return new


def stale_report(text):
    """DELIBERATE TEST BUG: one figure of the report (the first CLK->Q rise of our cell) changed
    in its last digit."""
    m = re.search(r"^\| CLK->Q rise [^|]*\| ([0-9.]+) \|", text, re.M)
    v = m.group(1)
    last = int(v[-1])
    new = v[:-1] + str((last + 1) % 10)
    return text[:m.start(1)] + new + text[m.end(1):]


def test_scratch_copy_without_damage_passes(fresh, tmp_path):
    s = scratch_copy(tmp_path / "s")
    rc, out = check_in(s, KINDS)
    assert rc == 0, out
    assert out.count("views: ok ") == 3 + len(CORNERS), out


@pytest.mark.parametrize("kind", KINDS)
def test_stale_committed_view_is_caught(fresh, tmp_path, kind):
    """One committed file made stale in a scratch copy: that file fails, every other passes."""
    s = scratch_copy(tmp_path / "s")
    pairs = views.pairs(s, kind, SPEC)
    fresh_f, target = pairs[0]
    text = target.read_text()
    bad = {"lef": lambda: stale_lef(text),
           "lib": lambda: stale_lib(text, fresh_f.read_text()),
           "verilog": lambda: stale_verilog(text),
           "report": lambda: stale_report(text)}[kind]()
    assert bad != text
    target.write_text(bad)
    rc, out = check_in(s, [kind])
    assert rc == 1, out
    rel = str(target.relative_to(s))
    assert f"views: FAIL {rel} differs" in out, out
    # every other file, this kind's other corners included, still passes in the same copy
    rc_all, out_all = check_in(s, KINDS)
    assert rc_all == 1 and out_all.count("views: FAIL ") == 1, out_all


def test_stale_lib_just_inside_tolerance_passes(fresh, tmp_path):
    """The same Liberty value 0.5 times the tolerance from the fresh run passes."""
    s = scratch_copy(tmp_path / "s")
    fresh_f, target = views.pairs(s, "lib", SPEC)[0]
    text = target.read_text()
    m, _ = _first_cell_rise(text)
    _, vf = _first_cell_rise(fresh_f.read_text())
    v = vf + 0.5 * max(TOL["rel"] * abs(vf), TOL["abs_ns"])
    target.write_text(text[:m.start(1)] + f"{v:.6g}" + text[m.end(1):])
    rc, out = check_in(s, ["lib"])
    assert rc == 0, out


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_missing_file_fails(fresh, tmp_path, kind, side):
    s = scratch_copy(tmp_path / "s")
    f, c = views.pairs(s, kind, SPEC)[0]
    (c if side == "committed" else f).unlink()
    rc, out = check_in(s, [kind])
    assert rc == 2, out
    assert f"{side} file" in out and "is missing" in out, out


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("how", ["truncated", "empty"])
def test_garbled_committed_file_fails(fresh, tmp_path, kind, how):
    s = scratch_copy(tmp_path / "s")
    _, c = views.pairs(s, kind, SPEC)[0]
    t = c.read_text()
    c.write_text(t[: len(t) // 2] if how == "truncated" else "")
    rc, out = check_in(s, [kind])
    assert rc in (1, 2), out
    assert f"views: ok {c.relative_to(s)} " not in out, out


# ----------------------------------------------------------------- the report's stamp line
def _report_pair(tmp_path):
    s = scratch_copy(tmp_path / "s")
    f, c = views.pairs(s, "report", SPEC)[0]
    return s, f, c


def test_report_other_stamp_passes(fresh, tmp_path):
    """Another command and commit in the stamp line: the one difference allowed."""
    s, f, c = _report_pair(tmp_path)
    lines = c.read_text().splitlines()
    i = next(n for n, ln in enumerate(lines) if report.STAMP_RE.match(ln))
    other = "Made by `make views` (tools/report.py) at commit 0123456789ab with uncommitted changes."
    assert other != lines[i] and report.STAMP_RE.match(other)
    lines[i] = other
    c.write_text("\n".join(lines) + "\n")
    rc, out = check_in(s, ["report"])
    assert rc == 0, out


@pytest.mark.parametrize("how", ["no_stamp", "stamp_moved", "two_stamps", "line_after_stamp",
                                 "final_newline"])
def test_report_stamp_damage_fails(fresh, tmp_path, how):
    s, f, c = _report_pair(tmp_path)
    lines = c.read_text().splitlines()
    i = next(n for n, ln in enumerate(lines) if report.STAMP_RE.match(ln))
    if how == "no_stamp":
        lines[i] = lines[i].replace("Made by", "Made with")
    elif how == "stamp_moved":
        lines.insert(i, "")
    elif how == "two_stamps":
        lines.insert(i + 1, lines[i])
    elif how == "line_after_stamp":
        lines[i + 1] = lines[i + 1] + " "
    text = "\n".join(lines) + ("" if how == "final_newline" else "\n")
    c.write_text(text)
    rc, out = check_in(s, ["report"])
    assert rc == 1, out


# ----------------------------------------------------------------- a fresh clone, as CI runs it
def _git(cwd, *a):
    return subprocess.run(["git", "-c", "user.name=stqa test", "-c", "user.email=stqa-test@localhost", *a],
                          cwd=cwd, capture_output=True, text=True, check=True)


def test_fresh_clone_with_moved_rect_fails_lef_test(tmp_path):
    """git clone of this project's HEAD; the LEF comparison test, run with pytest in the clone as
    CI runs it, passes; then one RECT of the clone's committed LEF is moved (committed there) and
    the same test fails."""
    clone = tmp_path / "clone"
    _git(tmp_path, "clone", "--quiet", "--no-hardlinks", str(ROOT), str(clone))
    test_id = "tests/test_lef.py::test_committed_lef_is_generated_from_layout"

    def pytest_in_clone():
        return subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", test_id],
                              cwd=clone, env=env(), capture_output=True, text=True, timeout=1200)

    ok = pytest_in_clone()
    assert ok.returncode == 0, ok.stdout[-3000:] + ok.stderr[-2000:]
    lef = clone / "views" / "lef" / "stqa.lef"
    lef.write_text(stale_lef(lef.read_text()))
    _git(clone, "commit", "--quiet", "-am", "deliberate test bug: one RECT of the LEF moved")
    assert _git(clone, "status", "--porcelain", "--untracked-files=no").stdout == ""
    bad = pytest_in_clone()
    assert bad.returncode == 1, bad.stdout[-3000:] + bad.stderr[-2000:]
    assert "1 failed" in bad.stdout and "differs from `make lef`'s output" in bad.stdout, bad.stdout[-3000:]


# ----------------------------------------------------------------- reports that repeat
def report_inputs(dest):
    """A build folder for tools/report.py: the inputs of this run's build/ copied."""
    b = ROOT / "build"
    for rel in ["char/kit_compare.md", "block/report.md",
                *[f"cells/{c}.gds" for c in SPEC["cells"]]]:
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(b / rel, dest / rel)
    shutil.copy2(ROOT / "reports" / "lowfreq.md", dest / "lowfreq.md")   # the committed one
    return dest


def run_report(build, out):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "report.py"), "--build", str(build),
                           "--lowfreq", str(build / "lowfreq.md"), "--out", str(out)], cwd=ROOT, env=env(), capture_output=True, text=True,
                          timeout=600)


def test_report_is_repeatable(fresh, tmp_path):
    """Two reports from the same build folder are equal to the character, and hold no wall
    time and no date but in the stamp line."""
    b = report_inputs(tmp_path / "b")
    r1, r2 = run_report(b, tmp_path / "1.md"), run_report(b, tmp_path / "2.md")
    assert r1.returncode == 0 and r2.returncode == 0, r1.stderr + r2.stderr
    t = (tmp_path / "1.md").read_text()
    assert t == (tmp_path / "2.md").read_text()
    report.check_noise(t.splitlines())
    assert "wall" not in t.lower()


def test_report_leaves_out_wall_time_column(fresh, tmp_path):
    """A block report with a 'wall s' column: the figures report leaves the column out and is
    otherwise the same as without it."""
    b = report_inputs(tmp_path / "b")
    blk = b / "block" / "report.md"
    lines = blk.read_text().splitlines()
    plain = report.drop_columns(lines)
    assert plain == report.drop_columns(plain)
    planted, in_table = [], False
    for ln in plain:   # DELIBERATE TEST BUG: a wall-time column added to the step table
        if ln.startswith("| step |"):
            planted.append(ln + " wall s |")
            in_table = True
        elif in_table and ln.startswith("|---"):
            planted.append(ln + "---|")
        elif in_table and ln.startswith("|"):
            planted.append(ln + " 12.3 |")
        else:
            in_table = False
            planted.append(ln)
    assert planted != plain
    blk.write_text("\n".join(planted) + "\n")
    assert run_report(b, tmp_path / "with.md").returncode == 0
    blk.write_text("\n".join(plain) + "\n")
    assert run_report(b, tmp_path / "without.md").returncode == 0
    w = (tmp_path / "with.md").read_text()
    assert w == (tmp_path / "without.md").read_text()
    assert "wall" not in w and "12.3" not in w


@pytest.mark.parametrize("noise", ["made 2026-12-17", "at 20:02", "flow took 91.8 s wall time",
                                   "42 s elapsed", "Generated 2026-12-17 20:02 UTC"])
def test_report_refuses_noise(fresh, tmp_path, noise):
    """DELIBERATE TEST BUG per case: a line of run-to-run noise planted in the lowest clock
    frequency summary stops the report (exit 2), nothing written."""
    b = report_inputs(tmp_path / "b")
    ret = b / "lowfreq.md"
    ret.write_text(ret.read_text() + f"typ: {noise}\n")
    out = tmp_path / "r.md"
    r = run_report(b, out)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "run-to-run noise" in r.stderr and not out.exists()


@pytest.mark.parametrize("part", ["char/kit_compare.md", "lowfreq.md", "block/report.md"])
def test_report_missing_input_fails(fresh, tmp_path, part):
    b = report_inputs(tmp_path / "b")
    (b / part).unlink()
    out = tmp_path / "r.md"
    r = run_report(b, out)
    assert r.returncode == 2 and "missing inputs" in r.stderr and not out.exists(), r.stderr


def test_report_stamp_form():
    assert report.STAMP_RE.match(report.stamp_line("make report", "0123456789ab"))
    assert report.STAMP_RE.match(report.stamp_line("make report", "0123456789ab with uncommitted changes"))
    for bad in ["0123456789a", "0123456789abc", "XYZ3456789ab"]:
        with pytest.raises(report.ReportError):
            report.stamp_line("make report", bad)


# ----------------------------------------------------------------- make views' copy
def test_update_copies_changed_files_only(tmp_path):
    """`tools/views.py update` (make views) copies a changed fresh file over the committed one,
    leaves an equal one untouched (its time stamp too), and copies nothing when a fresh file of
    a named kind is missing."""
    r = tmp_path / "r"
    (r / "spec").mkdir(parents=True)
    shutil.copy2(ROOT / "spec" / "spec.yaml", r / "spec" / "spec.yaml")
    files = {"build/views/lef/stqa.lef": "same\n", "views/lef/stqa.lef": "same\n",
             "build/views/verilog/stqa_cells.v": "new\n", "views/verilog/stqa_cells.v": "old\n",
             "reports/figures.md": "committed\n"}
    for rel, text in files.items():
        (r / rel).parent.mkdir(parents=True, exist_ok=True)
        (r / rel).write_text(text)
    old = (r / "views/lef/stqa.lef").stat().st_mtime_ns - 10**10
    os.utime(r / "views/lef/stqa.lef", ns=(old, old))
    tool = [sys.executable, str(ROOT / "tools" / "views.py")]
    p = subprocess.run(tool + ["update", "lef", "verilog", "--root", str(r)], capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    assert (r / "views/verilog/stqa_cells.v").read_text() == "new\n"
    assert (r / "views/lef/stqa.lef").stat().st_mtime_ns == old
    assert "updated views/verilog/stqa_cells.v" in p.stdout and "unchanged views/lef/stqa.lef" in p.stdout
    (r / "build/views/verilog/stqa_cells.v").write_text("newer\n")
    p = subprocess.run(tool + ["update", "verilog", "report", "--root", str(r)], capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 2 and "is missing" in p.stdout, p.stdout + p.stderr
    assert (r / "views/verilog/stqa_cells.v").read_text() == "new\n"
    assert (r / "reports/figures.md").read_text() == "committed\n"


# ----------------------------------------------------------------- the lowest-frequency report
def test_lowfreq_report_compare(tmp_path):
    """reports/lowfreq.md (`make lowfreq`, copied by `make views`) against a fresh one: equal but
    for the stamp line passes; one figure changed, a stamp missing or two stamps fail; a missing
    fresh file is exit 2."""
    from char.retention import STAMP_RE
    text = (ROOT / "reports" / "lowfreq.md").read_text()
    assert sum(1 for ln in text.splitlines() if STAMP_RE.match(ln)) == 1
    other = re.sub(r"at commit [0-9a-f]{12}", "at commit 0123456789ab", text)
    assert views.compare_report(text, other, stamp_re=STAMP_RE) == []
    line = next(ln for ln in text.splitlines() if ln.startswith("typ: lowest clock frequency"))
    num = re.search(r"([0-9.]+) kHz", line).group(1)
    stale = text.replace(line, line.replace(f"{num} kHz", f"{float(num) * 1.01:.4g} kHz"))
    assert stale != text and views.compare_report(stale, text, stamp_re=STAMP_RE)
    no_stamp = "\n".join(ln for ln in text.splitlines() if not STAMP_RE.match(ln)) + "\n"
    assert views.compare_report(no_stamp, text, stamp_re=STAMP_RE)
    stamp = next(ln for ln in text.splitlines() if STAMP_RE.match(ln))
    assert views.compare_report(text + stamp + "\n", text, stamp_re=STAMP_RE)
    r = tmp_path / "r"
    (r / "spec").mkdir(parents=True)
    shutil.copy2(ROOT / "spec" / "spec.yaml", r / "spec" / "spec.yaml")
    (r / "reports").mkdir()
    (r / "reports" / "lowfreq.md").write_text(text)
    rc, _ = views.check(r, ["lowfreq"], out=lambda s: None)
    assert rc == 2
    (r / "build" / "reports").mkdir(parents=True)
    (r / "build" / "reports" / "lowfreq.md").write_text(other)
    assert views.check(r, ["lowfreq"], out=lambda s: None)[0] == 0
    (r / "build" / "reports" / "lowfreq.md").write_text(stale)
    assert views.check(r, ["lowfreq"], out=lambda s: None)[0] == 1
