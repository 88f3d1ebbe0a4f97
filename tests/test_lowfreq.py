"""Retention and lowest clock frequency of every spec cell (char/retention.py, `make lowfreq`,
one part a cell in reports/lowfreq.md), judged by the independent bench
(char/indep/run_lowfreq.py); every setting from spec/spec.yaml, lowfreq.

(1) the committed report reports/lowfreq.md (written by char/retention.py through `make
    lowfreq`, the corners of spec lowfreq.corners, and copied by `make views`; the search takes
    minutes and is not re-run here) passes the independent bench at each corner, cell by cell:
    the flip-flop's every case passes at figure x (1 + margin) and the named limiting case fails
    at figure x (1 - margin); the TSPC divider (kind div2) divides at its figure x (1 + margin)
    and not at x (1 - margin); the static divider (kind div2_reset, stqa_div2_1) divides at the
    search floor and holds every state; each clock-stopped retention time within the
    tolerance;
(2) copies of that report with one corner's figure doubled, halved, the best case in place of
    the worst, or just past the margin on each side fail, while the other corner still passes;
    copies just inside the margin on each side pass; a retention time just past the tolerance
    on each side, a held state reported as lost and a phase figure doubled fail; the same for
    the TSPC divider's part; the static divider reported at another frequency than the floor,
    or with a lowest frequency, fails;
(3) a missing, garbled or incomplete report (a cell's part missing among them), a missing
    netlist, a failed ngspice run, an undecided run and a missing spec section fail loudly;
    a divider's netlist damaged so that its figure moves (the TSPC divider's storage node
    leaking, the static divider's slave keeper cut) fails against the committed report;
(4) the least/greatest functions on unequal inputs in both orders, the dividers' alternating
    rail judged from either start;
(5) the searches and the benches are keyed by the cell's kind: every spec cell has one, an
    unimplemented kind stops both.
"""
import copy
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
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
FLOP = "stqa_tspc_dff_1"
CELLS = stqa_spec.cells(SPEC)          # the spec cells: the committed report holds their parts
KIND = {c: stqa_spec.cell_kind(c, SPEC) for c in CELLS}
DYNAMIC_DIVS = [c for c in CELLS if KIND[c] == "div2"]
STATIC_DIVS = [c for c in CELLS if KIND[c] == "div2_reset"]
DIVS = DYNAMIC_DIVS + STATIC_DIVS


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


indep = _load("stqa_lowfreq_indep", ROOT / "char" / "indep" / "run_lowfreq.py")
damage = _load("stqa_lowfreq_damage", ROOT / "tests" / "cases" / "char" / "lowfreq_damage.py")


@pytest.fixture(scope="module")
def netlists():
    """{cell: the Makefile's netlist} (`make char-netlist`: one line a cell, the spec's order)."""
    env = dict(os.environ, PYTHON_EXE=PY)
    p = subprocess.run(["make", "--no-print-directory", "-s", "char-netlist"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, f"make char-netlist failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}"
    lines = [ln.strip() for ln in p.stdout.strip().splitlines()][-len(CELLS):]
    out = dict(zip(CELLS, (ROOT / ln for ln in lines)))
    for c, path in out.items():
        assert c in path.name and path.is_file(), f"the Makefile's netlist {path} of {c}"
    return out


@pytest.fixture(scope="module")
def netlist(netlists):
    return netlists[FLOP]


COMMITTED = ROOT / "reports" / "lowfreq.md"


@pytest.fixture(scope="module")
def fresh(netlist):
    """The committed report of every spec corner (made by char/retention.py, `make lowfreq`)."""
    assert COMMITTED.is_file(), f"{COMMITTED} is missing (make lowfreq, then make views)"
    return COMMITTED.read_text()


@pytest.fixture(scope="module")
def benches(netlist):
    return {c: indep.Bench(netlist, c, BUILD / "indep") for c in CORNERS}


@pytest.fixture(scope="module")
def div_benches(netlists):
    """{cell: {corner: the bench of the cell's kind}} of the dividers."""
    return {d: {c: indep.bench_for(netlists[d], c, BUILD / "indep" / d, d, SPEC)
                for c in CORNERS} for d in DIVS}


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
    rep = indep.read_report(indep.cell_part(fresh, FLOP), CORNERS)
    assert all(len(rep[c]["states"]) == 8 for c in CORNERS)
    # one part a spec cell, in the spec's order, the flip-flop's first with the stamp line
    heads = re.findall(r"^# Retention and lowest clock frequency of (\S+) \(char/retention\.py\)$",
                       fresh, re.M)
    assert heads == CELLS
    a, b = damage.part(fresh, CELLS[0])
    assert _stamps(fresh[a:b]) == 1


def _stamps(text):
    """Stamp lines in text."""
    return sum(1 for ln in text.splitlines() if retention.STAMP_RE.match(ln))


@pytest.mark.parametrize("cell", DIVS)
def test_committed_divider_part_shape(cell, fresh):
    """Each divider's part: one self_divide row and four (CLK, Q) rows a corner; the dynamic
    divider's figure is its case's lowest passing frequency, above the highest failing one; the
    static divider divides at the floor and holds every state to the end of the run."""
    a, b = damage.part(fresh, cell)
    text = fresh[a:b]
    assert f"kind {KIND[cell]}" in text
    static = cell in STATIC_DIVS
    rep = indep.read_div_report(text, CORNERS, cell, static)
    for cn in CORNERS:
        rows = damage.cases(fresh, cn, cell)
        assert list(rows) == ["self_divide"]
        pas, fail = rows["self_divide"]
        assert len(rep[cn]["states"]) == 4
        if static:
            assert pas == pytest.approx(float(LF["floor_hz"]) / 1e3) and fail is None
            assert rep[cn]["f_khz"] == pytest.approx(float(LF["floor_hz"]) / 1e3)
            assert all(held for _, held in rep[cn]["states"].values())
        else:
            assert damage.div_figure(fresh, cn, cell) == pytest.approx(pas, rel=1e-3)
            assert fail is not None and fail < pas


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_check_passes_committed(corner, fresh, benches):
    notes = []
    probs = indep.check(fresh, {corner: benches[corner]}, jobs=JOBS, notes=notes)
    print("\n".join(notes))
    assert probs == [], "\n".join(probs)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVS)
def test_independent_check_passes_committed_divider(cell, corner, fresh, div_benches):
    notes = []
    probs = indep.check(fresh, {corner: div_benches[cell][corner]}, jobs=JOBS, notes=notes)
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
    return indep.read_report(indep.cell_part(text, FLOP), [corner])[corner]["states"]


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


def _div_rows(text, corner, cell):
    return indep.read_div_report(indep.cell_part(text, cell), [corner], cell,
                                 cell in STATIC_DIVS)[corner]["states"]


def _div_state(text, corner, cell, held):
    rows = _div_rows(text, corner, cell)
    found = [s for s in sorted(rows) if rows[s][1] == held]
    return found[0] if found else None


# damages of a divider's part. A plant that needs a lost (or a held) state is made only at the
# corners where the cell's part has one: read from the committed report when the cases are
# collected (PLANT_NEEDS), so no case is skipped; test_state_plants_reach_every_cell
# shows each such plant still reaches every dynamic divider at some corner.
DIV_PLANTS = {
    "doubled": (DYNAMIC_DIVS, lambda t, c, d: damage.div_scale_figure(t, c, d, 2.0)),
    "halved": (DYNAMIC_DIVS, lambda t, c, d: damage.div_scale_figure(t, c, d, 0.5)),
    "just_above": (DYNAMIC_DIVS, lambda t, c, d: damage.div_just_above(t, c, d, MARGIN)),
    "just_below": (DYNAMIC_DIVS, lambda t, c, d: damage.div_just_below(t, c, d, MARGIN)),
    "floor_doubled": (STATIC_DIVS, lambda t, c, d: damage.div_static_floor(
        t, c, d, 2 * float(LF["floor_hz"]) / 1e3)),
    "held_as_lost": (DIVS, lambda t, c, d: damage.div_state_lost(
        t, c, d, _div_state(t, c, d, True), 50.0)),
    "state_over_tol": (DYNAMIC_DIVS, lambda t, c, d: damage.div_scale_state(
        t, c, d, _div_state(t, c, d, False), (1 + TOL) * 1.01)),
    "state_under_tol": (DYNAMIC_DIVS, lambda t, c, d: damage.div_scale_state(
        t, c, d, _div_state(t, c, d, False), (1 - TOL) * 0.99)),
    "phase_damaged": (DIVS, lambda t, c, d: _phase_damaged(t, c, d)),
}


def _phase_damaged(text, corner, cell):
    """The CLK low phase line: a held phase reported as lost after half the hold, a lost one's
    figure doubled."""
    held = re.search(rf"^{corner}: {cell}: CLK low phase .*\(held to the end of the run\)$",
                     text, re.M)
    if held:
        return damage.div_phase_lost(text, corner, cell, "low",
                                     float(LF["retention"]["hold_us"]) / 2)
    return damage.div_scale_phase(text, corner, cell, "low", 2.0)
PLANT_NEEDS = {"held_as_lost": True, "state_over_tol": False, "state_under_tol": False}


def _plant_applies(plant, cell, corner):
    """False only where the committed report shows the spec cell has no state of the kind the
    plant needs at that corner (a missing or garbled report fails the collection, never drops a
    case)."""
    if plant not in PLANT_NEEDS:
        return True
    return _div_state(COMMITTED.read_text(), corner, cell, PLANT_NEEDS[plant]) is not None


DIV_PLANT_CASES = [(p, d, c) for p, (cells, _) in DIV_PLANTS.items() for d in cells
                   for c in CORNERS if _plant_applies(p, d, c)]


def test_state_plants_reach_every_cell():
    """Each plant that needs a lost or held state damages every divider it applies to at one
    corner at least."""
    for plant in PLANT_NEEDS:
        for cell in DIV_PLANTS[plant][0]:
            assert any(p == plant and d == cell for p, d, _ in DIV_PLANT_CASES), (plant, cell)


@pytest.mark.parametrize("plant,cell,corner", DIV_PLANT_CASES)
def test_planted_divider_damage_fails_only_its_corner(plant, cell, corner, fresh, div_benches):
    if plant in PLANT_NEEDS:
        assert _div_state(fresh, corner, cell, PLANT_NEEDS[plant]) is not None, \
            f"{cell} {corner}: no {'held' if PLANT_NEEDS[plant] else 'lost'} state to damage"
    bad = DIV_PLANTS[plant][1](fresh, corner, cell)
    assert bad != fresh
    probs = indep.check(bad, div_benches[cell], jobs=JOBS, fail_fast=True)
    assert probs, f"{plant} on {cell} {corner} passed the independent bench"
    assert all(p.startswith(f"{corner}:") for p in probs), probs   # the other corner passes


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("cell", DYNAMIC_DIVS)
def test_divider_just_inside_the_margin_passes(cell, high, corner, fresh, div_benches):
    ok = damage.div_inside(fresh, corner, cell, MARGIN, high)
    assert ok != fresh
    probs = indep.check(ok, {corner: div_benches[cell][corner]}, jobs=JOBS)
    assert probs == [], "\n".join(probs)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", STATIC_DIVS)
def test_static_divider_reported_with_a_rate_fails(cell, corner, fresh, div_benches):
    """A lowest frequency reported for the static divider (or its line missing) is an error."""
    bad = damage.div_static_as_rate(fresh, corner, cell, 20.0)
    with pytest.raises(indep.LowFreqError, match="static"):
        indep.check(bad, {corner: div_benches[cell][corner]})


# ---------------------------------------------------------------------------- (3)
def test_missing_report_fails(netlist):
    p = subprocess.run([PY, str(ROOT / "char" / "indep" / "run_lowfreq.py"), "--cells", FLOP,
                        "--netlist", str(netlist), "--report", str(BUILD / "no_such_report.md")],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 1 and "does not exist" in p.stdout


@pytest.mark.parametrize("cell", DIVS)
def test_report_without_a_cells_part_fails(cell, fresh, div_benches):
    """A report lacking one divider's part: an error naming it, before any run."""
    bad = damage.drop_part(fresh, cell)
    b = div_benches[cell][CORNERS[0]]
    runs = b.runs
    with pytest.raises(indep.LowFreqError, match=f"0 parts for {cell}"):
        indep.check(bad, {CORNERS[0]: b})
    assert b.runs == runs


@pytest.mark.parametrize("cell", DIVS)
def test_command_line_without_a_cells_part_fails(cell, netlists, fresh, tmp_path):
    """The command line on a report lacking one divider's part: exit 1, naming it, before any
    run; one file given for several cells is refused too."""
    bad = tmp_path / "lowfreq.md"
    bad.write_text(damage.drop_part(fresh, cell))
    p = subprocess.run([PY, str(ROOT / "char" / "indep" / "run_lowfreq.py"), "--cells", cell,
                        "--netlist", str(netlists[cell]), "--report", str(bad),
                        "--work", str(tmp_path / "w")],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 1 and f"0 parts for {cell}" in p.stdout, p.stdout + p.stderr
    assert "(0 ngspice runs)" in p.stdout
    p = subprocess.run([PY, str(ROOT / "char" / "indep" / "run_lowfreq.py"), "--cells", FLOP,
                        cell, "--netlist", str(netlists[cell]), "--report", str(bad)],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 1 and "names one file for 2 cells" in p.stdout


@pytest.mark.parametrize("how", ["no_figure", "garbled", "no_phase_line", "no_table_row",
                                 "twice", "part_twice"])
@pytest.mark.parametrize("cell", DIVS)
def test_garbled_divider_part_fails(cell, how, fresh):
    static = cell in STATIC_DIVS
    cn = CORNERS[-1]
    if how == "no_figure":
        bad = damage.drop_line(fresh, f"{cn}: {cell}: " + ("no lowest" if static else "lowest"))
    elif how == "garbled":
        bad = damage.div_garble_figure(fresh, cn, cell)
    elif how == "no_phase_line":
        bad = damage.drop_line(fresh, f"{cn}: {cell}: CLK high phase")
    elif how == "no_table_row":
        a, b = damage.part(fresh, cell)
        bad = fresh[:a] + damage.drop_line(fresh[a:b], f"| {cn} | 1 | 0 |") + fresh[b:]
    elif how == "twice":
        a, b = damage.part(fresh, cell)
        line = next(ln for ln in fresh[a:b].splitlines() if ln.startswith(f"| {cn} | 0 | 0 |"))
        bad = fresh[:a] + fresh[a:b].replace(line, line + "\n" + line) + fresh[b:]
    else:
        a, b = damage.part(fresh, cell)
        bad = fresh + "\n" + fresh[a:b]
    assert bad != fresh
    with pytest.raises(indep.LowFreqError):
        indep.read_div_report(indep.cell_part(bad, cell), CORNERS, cell, static)


@pytest.mark.parametrize("cell", DIVS)
def test_divider_missing_or_foreign_netlist_fails(cell, netlists, tmp_path):
    with pytest.raises(indep.LowFreqError, match="does not exist"):
        indep.bench_for(tmp_path / "none.spice", CORNERS[0], tmp_path / "w", cell, SPEC)
    other = next(c for c in CELLS if c != cell)
    with pytest.raises(indep.LowFreqError, match="no subcircuit"):
        indep.bench_for(netlists[other], CORNERS[0], tmp_path / "w", cell, SPEC)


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
        bad = fresh.replace(line, line + "\n" + line)
    with pytest.raises(indep.LowFreqError):
        indep.read_report(indep.cell_part(bad, FLOP), CORNERS)


def test_failed_ngspice_run_fails(netlist):
    b = indep.Bench(netlist, CORNERS[0], BUILD / "broken")
    b.dut = b.dut.replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(indep.LowFreqError):
        b.clocked("d_eq_q_0", 1e5)
    with pytest.raises(indep.LowFreqError):
        b.hold(1, 0, 1)


@pytest.mark.parametrize("cell", CELLS)
def test_characteriser_fails_on_a_netlist_without_the_cell(cell, tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text("* no cell here\n.end\n")
    p = subprocess.run([PY, str(ROOT / "char" / "retention.py"), "--cells", cell, "--netlist",
                        str(bad), "--corners", CORNERS[0], "--work", str(tmp_path / "w"),
                        "--out", str(tmp_path / "r.md")],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode != 0 and not (tmp_path / "r.md").exists()
    assert "NetlistError" in p.stderr or "no subcircuit" in p.stderr.lower(), p.stderr[-2000:]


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


# ---------------------------------------------------------------------------- (3) dividers
# a divider damaged so that its figure moves, checked against the committed report: the TSPC
# divider's storage node (the output inverter's input) leaking to VSS through LEAK_OHMS makes
# it lose that state far sooner, so it no longer divides at figure x (1 + margin); the static
# divider with its slave keeper cut (and the same leak) no longer divides at the floor or no
# longer holds its states
LEAK_OHMS = 1.0e9


def _damaged(netlists, cell, tmp_path, fn):
    path = tmp_path / f"{cell}.damaged.spice"
    path.write_text(fn(netlists[cell].read_text()))
    return path


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DIVS)
def test_damaged_divider_fails_the_committed_figure(cell, corner, netlists, fresh, tmp_path):
    def fn(text):
        if cell in STATIC_DIVS:
            text = damage.cut_keeper(text, cell)
        return damage.leak_output_gate(text, cell, LEAK_OHMS)
    b = indep.bench_for(_damaged(netlists, cell, tmp_path, fn), corner, tmp_path / "w", cell,
                        SPEC)
    notes = []
    probs = indep.check(fresh, {corner: b}, jobs=JOBS, fail_fast=True, notes=notes)
    print("\n".join(notes))
    assert probs, f"{cell} damaged passed its committed figures at {corner}"
    if cell in STATIC_DIVS:
        assert any("search floor" in p or "loses Q" in p for p in probs), probs
    else:
        assert any(f"x (1 + {MARGIN:g})" in p and "fails" in p for p in probs), probs


@pytest.mark.parametrize("cell", DIVS)
def test_divider_failed_ngspice_run_fails(cell, netlists):
    b = indep.bench_for(netlists[cell], CORNERS[0], BUILD / "broken" / cell, cell, SPEC)
    b.dut = b.dut.replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(indep.LowFreqError):
        b.clocked("self_divide", 1e5)
    with pytest.raises(indep.LowFreqError):
        b.hold(1, 0)


@pytest.mark.parametrize("cell", DIVS)
def test_divider_undecided_run_is_an_error(cell, netlists, monkeypatch):
    """As for the flip-flop: a stopped run with Q in its band so far is an error, one whose
    windows so far show Q out of its band a failure, a complete run lacking a window an error."""
    b = indep.bench_for(netlists[cell], CORNERS[0], BUILD / "undecided" / cell, cell,
                        SPEC)
    stopped = ("doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-20\n"
               "qwin 0 {lo} 1.2 1.2 0\nqwin 1 0.0 0.01 0.0 1\n")
    monkeypatch.setattr(b, "_run", lambda *a, **k: (stopped.format(lo=1.19), "fake"))
    with pytest.raises(indep.LowFreqError):
        b.clocked("self_divide", 1e3)
    monkeypatch.setattr(b, "_run", lambda *a, **k: (stopped.format(lo=0.5), "fake"))
    assert b.clocked("self_divide", 1e3)[0] is False
    monkeypatch.setattr(b, "_run", lambda *a, **k: ("qwin 0 1.19 1.2 1.2 0\n", "fake"))
    with pytest.raises(indep.LowFreqError):
        b.clocked("self_divide", 1e3)


def test_missing_dividers_section_fails(netlists, monkeypatch):
    lf = {k: v for k, v in LF.items() if k != "dividers"}
    with pytest.raises(retention.RetentionError, match="dividers"):
        retention.divider_settings(lf)
    for key in ("cases", "settle_edges", "set_period_ns"):
        dv = {k: v for k, v in LF["dividers"].items() if k != key}
        with pytest.raises(retention.RetentionError, match=key):
            retention.divider_settings(dict(LF, dividers=dv))
    with pytest.raises(retention.RetentionError):
        retention.divider_settings(dict(LF, dividers=dict(LF["dividers"], settle_edges=0)))
    for d in DIVS:
        with pytest.raises(indep.LowFreqError, match="dividers"):
            indep.bench_for(netlists[d], CORNERS[0], BUILD / "nospec", d,
                            dict(SPEC, lowfreq=lf))


# ---------------------------------------------------------------------------- (4) dividers
def test_alternating_rail_from_either_start():
    """retention.alternates: the first window's rail is the one Q ends it nearer to, then the
    rails alternate; Q leaving its band in one window fails that window only; a window where Q
    stays on the rail of the one before fails (no toggle)."""
    vdd, tol = 1.2, 0.12
    t = np.linspace(0, 30e-9, 301)
    wins = [(1.0, 9.0), (11.0, 19.0), (21.0, 29.0)]

    def wave(levels):
        return np.array([levels[min(int(x / 10e-9), 2)] for x in t])
    for start in (0, 1):
        lv = [start * vdd, (1 - start) * vdd, start * vdd]
        good, worst = retention.alternates(t, wave(lv), wins, vdd, tol, 30.0)
        assert good == [True, True, True]
        bad = list(lv)
        bad[1] = lv[0]
        good, _ = retention.alternates(t, wave(bad), wins, vdd, tol, 30.0)
        assert good == [True, False, True]
        sag = list(lv)
        sag[2] = 0.5 * vdd
        good, worst = retention.alternates(t, wave(sag), wins, vdd, tol, 30.0)
        assert good[:2] == [True, True] and not good[2]
    # windows after upto_ns are not judged
    assert len(retention.alternates(t, wave([0, vdd, 0]), wins, vdd, tol, 15.0)[0]) == 2


@pytest.mark.parametrize("cell", DIVS)
def test_independent_alternation_from_either_start(cell, netlists, monkeypatch):
    b = indep.bench_for(netlists[cell], CORNERS[0], BUILD / "alt" / cell, cell, SPEC)
    v = b.vdd
    hi, lo = f"{v * 0.99:.4f} {v:.4f} {v:.4f}", "0.0 0.01 0.0"
    for first, second in ((hi, lo), (lo, hi)):
        out = f"qwin 0 {first} 0\nqwin 1 {second} 0\nqwin 2 {first} 0\n"
        monkeypatch.setattr(b, "_run", lambda *a, o=out, **k: (o, "fake"))
        assert b.clocked("self_divide", 1e3)[0] is True
        out = f"qwin 0 {first} 0\nqwin 1 {first} 0\nqwin 2 {second} 0\n"
        monkeypatch.setattr(b, "_run", lambda *a, o=out, **k: (o, "fake"))
        assert b.clocked("self_divide", 1e3)[0] is False


# ---------------------------------------------------------------------------- (5)
def test_searches_and_benches_by_kind():
    """Every spec cell has a search and an independent bench of its kind; the dividers' are the
    self-dividing ones, the static kind's marked static; a kind with neither (div23) stops both,
    naming the kind."""
    assert retention.plan(CELLS, SPEC) == KIND
    assert {"div2", "div2_reset"} <= set(KIND.values())
    for c in CELLS:
        assert KIND[c] in indep.CHECKS
    assert set(retention.SEARCHES) == set(indep.CHECKS)
    assert retention.SEARCHES["div2_reset"].static and not retention.SEARCHES["div2"].static
    assert indep.CHECKS["div2_reset"][1]["static"] and not indep.CHECKS["div2"][1]["static"]
    sp = copy.deepcopy(SPEC)
    sp["cells"]["nokit_div23"] = {"kind": "div23", "pins": ["Q", "CLK", "MODE", "VDD", "VSS"],
                                  "directions": {"Q": "output", "CLK": "input",
                                                 "MODE": "input", "VDD": "inout",
                                                 "VSS": "inout"}}
    with pytest.raises(stqa_spec.KindNotImplemented, match="div23"):
        retention.plan(["nokit_div23"], sp)
    with pytest.raises(stqa_spec.KindNotImplemented, match="div23"):
        indep.bench_for("none.spice", CORNERS[0], BUILD / "k", "nokit_div23", sp)
