"""Retention and lowest clock frequency of stqa_tspc_dff_1 (char/retention.py), judged by the
independent bench (char/indep/run_lowfreq.py); every setting from spec/spec.yaml, lowfreq.

(1) the committed report reports/lowfreq.md (written by char/retention.py through `make
    lowfreq`, the corners of spec lowfreq.corners, and copied by `make views`; the search takes about 8 minutes on two
    jobs and is not re-run here) passes the independent bench at each corner: every case
    passes at figure x (1 + margin), the named limiting case fails at figure x (1 - margin),
    each clock-stopped retention time within the tolerance;
(2) copies of that report with one corner's figure doubled, halved, the best case in place of
    the worst, or just past the margin on each side fail, while the other corner still passes;
    copies just inside the margin on each side pass; a retention time just past the tolerance
    on each side, a held state reported as lost and a phase figure doubled fail;
(3) a missing, garbled or incomplete report, a failed ngspice run, an undecided run and a
    missing spec section fail loudly;
(4) the least/greatest functions on unequal inputs in both orders.
"""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stqa import spec as stqa_spec  # noqa: E402
from char import measure  # noqa: E402
from char import retention  # noqa: E402

SPEC = stqa_spec.load()
LF = SPEC["lowfreq"]
CORNERS = list(LF["corners"])   # the corners the report covers (spec lowfreq.corners)
MARGIN = float(LF["check_margin"])
TOL = float(LF["retention"]["tolerance_rel"])
BUILD = ROOT / "build" / "char" / "test_lowfreq"
PY = os.environ.get("PYTHON_EXE", sys.executable)
JOBS = int(os.environ.get("CHAR_JOBS", "2"))


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


indep = _load("stqa_lowfreq_indep", ROOT / "char" / "indep" / "run_lowfreq.py")
damage = _load("stqa_lowfreq_damage", ROOT / "tests" / "cases" / "char" / "lowfreq_damage.py")


@pytest.fixture(scope="module")
def netlist():
    env = dict(os.environ, PYTHON_EXE=PY)
    p = subprocess.run(["make", "--no-print-directory", "-s", "char-netlist"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, f"make char-netlist failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}"
    path = ROOT / p.stdout.strip().splitlines()[-1].strip()
    assert path.is_file(), f"the Makefile's netlist {path} does not exist"
    return path


COMMITTED = ROOT / "reports" / "lowfreq.md"


@pytest.fixture(scope="module")
def fresh(netlist):
    """The committed report of every spec corner (made by char/retention.py, `make lowfreq`)."""
    assert COMMITTED.is_file(), f"{COMMITTED} is missing (make lowfreq, then make views)"
    return COMMITTED.read_text()


@pytest.fixture(scope="module")
def benches(netlist):
    return {c: indep.Bench(netlist, c, BUILD / "indep") for c in CORNERS}


# ---------------------------------------------------------------------------- (1)
def test_committed_report_shape(fresh):
    stamps = [ln for ln in fresh.splitlines() if retention.STAMP_RE.match(ln)]
    assert len(stamps) == 1 and "`make lowfreq`" in stamps[0], "the report names no run"
    for cn in CORNERS:
        khz, lim = damage.figure(fresh, cn)
        rows = damage.cases(fresh, cn)
        assert sorted(rows) == sorted(LF["cases"])
        # the figure is the greatest of the cases' lowest passing frequencies
        assert lim == max(rows, key=lambda c: rows[c][0])
        assert khz == pytest.approx(rows[lim][0], rel=1e-3)
        assert rows[lim][1] is not None and rows[lim][1] < rows[lim][0]
    # no run-to-run noise (wall times, dates) in the report
    assert not re.search(r"\b(UTC|seconds|wall|20[0-9]{2}-[0-9]{2}-[0-9]{2})\b|[0-9] s\b", fresh)
    rep = indep.read_report(fresh, CORNERS)
    assert all(len(rep[c]["states"]) == 8 for c in CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_check_passes_committed(corner, fresh, benches):
    notes = []
    probs = indep.check(fresh, {corner: benches[corner]}, jobs=JOBS, notes=notes)
    print("\n".join(notes))
    assert probs == [], "\n".join(probs)


# ---------------------------------------------------------------------------- (2)
PLANTS = {
    "doubled": lambda t, c: damage.scale_figure(t, c, 2.0),
    "halved": lambda t, c: damage.scale_figure(t, c, 0.5),
    "best_for_worst": damage.best_for_worst,
    "just_above": lambda t, c: damage.just_above(t, c, MARGIN),
    "just_below": lambda t, c: damage.just_below(t, c, MARGIN),
    "state_over_tol": lambda t, c: damage.scale_state(t, c, _lost_state(t, c), (1 + TOL) * 1.01),
    "state_under_tol": lambda t, c: damage.scale_state(t, c, _lost_state(t, c),
                                                       (1 - TOL) * 0.99),
    "held_as_lost": lambda t, c: damage.state_lost(t, c, _held_state(t, c), 50.0),
    "phase_doubled": lambda t, c: damage.scale_phase(t, c, "high", 2.0),
}


def _rows(text, corner):
    return indep.read_report(text, [corner])[corner]["states"]


def _lost_state(text, corner):
    rows = _rows(text, corner)
    return next(s for s in sorted(rows) if not rows[s][1])


def _held_state(text, corner):
    rows = _rows(text, corner)
    return next(s for s in sorted(rows) if rows[s][1])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("plant", list(PLANTS))
def test_planted_damage_fails_only_its_corner(plant, corner, fresh, benches):
    bad = PLANTS[plant](fresh, corner)
    assert bad != fresh
    probs = indep.check(bad, benches, jobs=JOBS, fail_fast=True)
    assert probs, f"{plant} on {corner} passed the independent bench"
    assert all(p.startswith(f"{corner}:") for p in probs), probs   # the other corner passes


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("plant", ["inside_high", "inside_low"])
def test_just_inside_the_margin_passes(plant, corner, fresh, benches):
    ok = getattr(damage, plant)(fresh, corner, MARGIN)
    assert ok != fresh
    probs = indep.check(ok, {corner: benches[corner]}, jobs=JOBS)
    assert probs == [], "\n".join(probs)


@pytest.mark.parametrize("corner", CORNERS)
def test_retention_just_inside_tolerance_passes(corner, fresh, benches):
    s = _lost_state(fresh, corner)
    for f in ((1 + TOL) * 0.99, (1 - TOL) * 1.01):
        probs = indep.check(damage.scale_state(fresh, corner, s, f), {corner: benches[corner]},
                            jobs=JOBS)
        assert probs == [], "\n".join(probs)


# ---------------------------------------------------------------------------- (3)
def test_missing_report_fails(netlist):
    p = subprocess.run([PY, str(ROOT / "char" / "indep" / "run_lowfreq.py"), "--netlist",
                        str(netlist), "--report", str(BUILD / "no_such_report.md")],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 1 and "does not exist" in p.stdout


@pytest.mark.parametrize("how", ["no_typ_figure", "no_slow_figure", "garbled_typ",
                                 "garbled_slow", "no_phase_line", "no_table_row", "twice"])
def test_garbled_report_fails(how, fresh):
    if how == "no_typ_figure":
        bad = damage.drop_line(fresh, "typ: lowest clock frequency")
    elif how == "no_slow_figure":
        bad = damage.drop_line(fresh, "slow: lowest clock frequency")
    elif how == "garbled_typ":
        bad = damage.garble_figure(fresh, "typ")
    elif how == "garbled_slow":
        bad = damage.garble_figure(fresh, "slow")
    elif how == "no_phase_line":
        bad = damage.drop_line(fresh, "slow: CLK high phase")
    elif how == "no_table_row":
        bad = damage.drop_line(fresh, "| typ | 1 | 0 | 1 |")
    else:
        line = next(ln for ln in fresh.splitlines() if ln.startswith("| slow | 0 | 0 | 0 |"))
        bad = fresh + line + "\n"
    with pytest.raises(indep.LowFreqError):
        indep.read_report(bad, CORNERS)


def test_failed_ngspice_run_fails(netlist):
    b = indep.Bench(netlist, CORNERS[0], BUILD / "broken")
    b.dut = b.dut.replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(indep.LowFreqError):
        b.clocked("d_eq_q_0", 1e5)
    with pytest.raises(indep.LowFreqError):
        b.hold(1, 0, 1)


def test_characteriser_fails_on_a_netlist_without_the_cell(tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text("* no cell here\n.end\n")
    p = subprocess.run([PY, str(ROOT / "char" / "retention.py"), "--netlist", str(bad),
                        "--corners", CORNERS[0], "--work", str(tmp_path / "w"),
                        "--out", str(tmp_path / "r.md")],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode != 0 and not (tmp_path / "r.md").exists()


def test_undecided_run_is_an_error(netlist, monkeypatch):
    """A run ngspice stopped early with Q still in its band is an error, not a pass; one
    whose windows so far show Q out of its band is a failure."""
    b = indep.Bench(netlist, CORNERS[0], BUILD / "undecided")
    stopped = ("doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-20\n"
               "qwin 0 {lo} 1.2 1\n")
    monkeypatch.setattr(b, "_run", lambda *a, **k: (stopped.format(lo=1.19), "fake"))
    with pytest.raises(indep.LowFreqError):
        b.clocked("d_eq_q_1", 1e3)
    monkeypatch.setattr(b, "_run", lambda *a, **k: (stopped.format(lo=0.5), "fake"))
    assert b.clocked("d_eq_q_1", 1e3)[0] is False
    # a complete run that lacks a window is an error too
    monkeypatch.setattr(b, "_run", lambda *a, **k: ("qwin 0 1.19 1.2 0\n", "fake"))
    with pytest.raises(indep.LowFreqError):
        b.clocked("d_eq_q_1", 1e3)


def test_missing_spec_section_fails(monkeypatch):
    sp = {k: v for k, v in SPEC.items() if k != "lowfreq"}
    with pytest.raises(retention.RetentionError):
        retention.settings(sp)
    for key in ("steps_per_period", "check_margin", "corners"):
        lf = {k: v for k, v in LF.items() if k != key}
        with pytest.raises(retention.RetentionError):
            retention.settings(dict(SPEC, lowfreq=lf))
    # lowfreq.corners empty, or naming a corner the specification does not have
    for corners in ([], list(LF["corners"]) + ["nocorner"]):
        with pytest.raises(retention.RetentionError):
            retention.settings(dict(SPEC, lowfreq=dict(LF, corners=corners)))
        monkeypatch.setattr(indep.stqa_spec, "load",
                            lambda *a, c=corners: dict(SPEC, lowfreq=dict(LF, corners=c)))
        with pytest.raises(indep.LowFreqError, match="lowfreq.corners"):
            indep.section()
    monkeypatch.setattr(indep.stqa_spec, "load", lambda *a: sp)
    with pytest.raises(indep.LowFreqError):
        indep.section()


# ---------------------------------------------------------------------------- (4)
def test_limiting_case_is_the_greatest_in_both_orders():
    a = {"divide_by_2": {"pass_hz": 2.0e4}, "d_eq_q_0": {"pass_hz": 1.0e3}}
    assert retention.limiting_case(a, ["divide_by_2", "d_eq_q_0"]) == ("divide_by_2", 2.0e4)
    assert retention.limiting_case(a, ["d_eq_q_0", "divide_by_2"]) == ("divide_by_2", 2.0e4)


def test_phase_least_in_both_orders():
    assert retention.phase_least([(3.0, True), (100.0, False)]) == (3.0, True)
    assert retention.phase_least([(100.0, False), (3.0, True)]) == (3.0, True)
    assert retention.phase_least([(100.0, False), (100.0, False)]) == (100.0, False)
    assert measure.least([5.0, 2.0]) == measure.least([2.0, 5.0]) == 2.0
    assert measure.greatest([5.0, 2.0]) == measure.greatest([2.0, 5.0]) == 5.0


def test_independent_helpers_in_both_orders():
    assert indep.smaller(1.0, 2.0) == indep.smaller(2.0, 1.0) == 1.0
    assert indep.bigger(1.0, 2.0) == indep.bigger(2.0, 1.0) == 2.0
    assert indep.smallest([3.0, 1.0, 2.0]) == indep.smallest([1.0, 3.0, 2.0]) == 1.0
    with pytest.raises(indep.LowFreqError):
        indep.smallest([])
