"""Toggle rates (char/toggle.py, spec/spec.yaml section toggle; reports/toggle.md).

(1) the committed table passes `make toggle-check` (each cell's worst highest and worst lowest
    rate re-simulated at figure x (1 -+ check_margin), one point inside that must divide and
    one outside that must fail); the search itself (`make toggle`) is not re-run here;
(2) the whole table's highest rate moved up 10 % fails the check (its inside point does not
    divide) and moved down 10 % fails it with only the inside point passing; the same for the
    lowest rate, mirrored;
(3) a missing, garbled or incomplete table, a worst line that is not the worst of its rows, a
    failed ngspice run (a run ngspice stops: no verdict) and a missing spec section fail loudly;
(4) the judge of one run on hand-made waveforms just past each limit on each side;
(5) the worst over the corners (least highest, greatest lowest) on unequal inputs in both
    orders, and the Liberty figures (min_period, min_pulse_width) from the table.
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
sys.path.insert(0, str(ROOT / "tools"))

from stqa import spec as stqa_spec  # noqa: E402
from char import spice  # noqa: E402
from char import toggle  # noqa: E402
import views  # noqa: E402

SPEC = stqa_spec.load()
TG = toggle.settings(SPEC)
MARGIN = float(TG["check_margin"])
PY = os.environ.get("PYTHON_EXE", sys.executable)
JOBS = int(os.environ.get("TOGGLE_JOBS", "2"))
BUILD = ROOT / "build" / "char" / "test_toggle"
COMMITTED = ROOT / "reports" / "toggle.md"
PEX = ROOT / "build" / "pex"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


damage = _load("stqa_toggle_damage", ROOT / "tests" / "cases" / "char" / "toggle_damage.py")


def env():
    return dict(os.environ, PYTHON_EXE=PY, TOGGLE_JOBS=str(JOBS))


@pytest.fixture(scope="module")
def netlists():
    """The extracted netlist of every toggle cell (make toggle-netlists)."""
    p = subprocess.run(["make", "--no-print-directory", "-s", "toggle-netlists"], cwd=ROOT,
                       env=env(), capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return PEX


@pytest.fixture(scope="module")
def committed():
    assert COMMITTED.is_file(), f"{COMMITTED} is missing (make toggle, then make views-toggle)"
    return COMMITTED.read_text()


# ---------------------------------------------------------------------------- (1)
def test_committed_table_reads(committed):
    table = toggle.read_report(committed, TG)
    assert sorted(table) == sorted(e["cell"] for e in TG["entries"])
    stamps = [ln for ln in committed.splitlines() if toggle.STAMP_RE.match(ln)]
    assert "`make toggle`" in stamps[0]
    for t in table.values():
        assert len(t["rows"]) == len(TG["processes"]) * len(TG["temps_c"])
    # no run-to-run noise (wall times, dates) in the report
    assert not re.search(r"\b(UTC|seconds|wall|20[0-9]{2}-[0-9]{2}-[0-9]{2})\b|[0-9] s\b",
                         committed)


def test_make_toggle_check_passes_committed(netlists, committed):
    p = subprocess.run(["make", "--no-print-directory", "toggle-check"], cwd=ROOT, env=env(),
                       capture_output=True, text=True, timeout=3600)
    print(p.stdout[-3000:])
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert "toggle-check: ok" in p.stdout


# ---------------------------------------------------------------------------- (2)
def _check(text, side, tmp_path):
    """The check of one side; on the low side only the cells with a lowest rate (a cell static
    down to the floor has no figure the damage moves: its floor points are re-simulated by
    test_make_toggle_check_passes_committed)."""
    notes = []
    table = toggle.read_report(COMMITTED.read_text(), TG)
    cells = [c for c, t in table.items() if side == "high" or t["worst_low"][1] is not None]
    probs = toggle.check(text, PEX, JOBS, tmp_path / "w", log=notes.append, sides=(side,),
                         cells=cells)
    print("\n".join(notes))
    return probs, notes


def _one_problem_a_cell(probs, side, want):
    """Each cell with a figure on `side` gives exactly one problem, of the kind `want`; a cell
    static down to the floor (no lowest rate) gives none on the low side (its floor points
    still divide)."""
    table = toggle.read_report(COMMITTED.read_text(), TG)
    for cell, t in table.items():
        mine = [p for p in probs if p.startswith(f"{cell} ")]
        if side == "low" and t["worst_low"][1] is None:
            assert mine == [], (cell, probs)   # not re-simulated (see _check)
        else:
            assert len(mine) == 1 and want in mine[0], (cell, probs)


@pytest.mark.parametrize("side", ["high", "low"])
def test_figure_too_high_fails(netlists, committed, tmp_path, side):
    """DELIBERATE TEST BUG: every row's figure x 1.10. The highest rate's inside point (x 0.97)
    then lies above the true limit and does not divide; the lowest rate's outside point (x 0.97)
    lies above the true limit and divides."""
    probs, _ = _check(damage.scale(committed, TG, side, 1.10), side, tmp_path)
    want = "must divide" if side == "high" else "must fail"
    _one_problem_a_cell(probs, side, want)


@pytest.mark.parametrize("side", ["high", "low"])
def test_figure_too_low_fails(netlists, committed, tmp_path, side):
    """DELIBERATE TEST BUG: every row's figure x 0.90. The highest rate's outside point (x 1.03)
    still divides (only the inside point passes); the lowest rate's inside point (x 1.03)
    does not divide."""
    probs, notes = _check(damage.scale(committed, TG, side, 0.90), side, tmp_path)
    want = "must fail" if side == "high" else "must divide"
    _one_problem_a_cell(probs, side, want)


# ---------------------------------------------------------------------------- (3)
def _cli_check(report, tmp_path, netlist_dir=PEX):
    return subprocess.run([PY, str(ROOT / "char" / "toggle.py"), "check", "--netlist-dir",
                           str(netlist_dir), "--report", str(report), "--jobs", "1", "--work",
                           str(tmp_path / "w")], cwd=ROOT, env=env(), capture_output=True,
                          text=True, timeout=1800)


def test_missing_table_fails(tmp_path):
    p = _cli_check(tmp_path / "none.md", tmp_path)
    assert p.returncode == 2 and "is missing" in p.stderr, p.stderr


GARBLES = {
    "empty": lambda t: "",
    "truncated": lambda t: t[: len(t) // 2],
    "no_stamp": lambda t: t.replace("Made by", "Made with"),
    "two_stamps": lambda t: t + next(ln for ln in t.splitlines()
                                     if toggle.STAMP_RE.match(ln)) + "\n",
    "missing_row": lambda t: damage.drop_row(t, "ss 125"),
    **{f"missing_row_{e['cell']}": (lambda c: lambda t: damage.drop_row(t, "tt 27", c))(e["cell"])
       for e in TG["entries"]},
    **{f"missing_cell_{e['cell']}": (lambda c: lambda t: damage.drop_cell(t, c))(e["cell"])
       for e in TG["entries"]},
    "wiring_line_missing": lambda t: "\n".join(ln for ln in t.splitlines()
                                               if not ln.startswith("Wiring: ")) + "\n",
    "wiring_not_spec": lambda t: t.replace("stqa_tspc_div2_1 div2", "stqa_tspc_div2_1 div2 "
                                           "(CLK held high)"),
    **{f"static_cell_shows_a_lowest_rate_{e['cell']}":
       (lambda c: lambda t: damage.static_with_a_lowest_rate(t, TG, c))(e["cell"])
       for e in TG["entries"] if e.get("static")},
    "row_twice": lambda t: t.replace(_row(t, "tt 27"), _row(t, "tt 27") + "\n" + _row(t, "tt 27")),
    "figure_garbled": lambda t: t.replace(_row(t, "ff -40"),
                                          _row(t, "ff -40").replace(".", ",", 1)),
    "worst_line_missing": lambda t: "\n".join(ln for ln in t.splitlines()
                                              if ": worst highest" not in ln) + "\n",
    "worst_not_worst": lambda t: damage.worst_swapped(t, TG),
    "vdd_not_spec": lambda t: t.replace(_row(t, "tt 27"),
                                        _row(t, "tt 27").replace("| 1.20 |", "| 1.10 |")),
    "figure_past_its_failing": lambda t: _swap_high_cols(t, "tt 27"),
}


def _row(text, corner, cell=None):
    """The one row of `cell` (default: the first entry's) at `corner`."""
    cell = cell or TG["entries"][0]["cell"]
    proc, temp = corner.split()
    rows = [ln for ln in text.splitlines() if ln.startswith(f"| {cell} | ")
            and f" | {proc} | {temp} | " in ln]
    assert len(rows) == 1
    return rows[0]


def _swap_high_cols(text, corner):
    r = _row(text, corner)
    c = r.split(" | ")
    c[5], c[6] = c[6], c[5]
    return text.replace(r, " | ".join(c))


@pytest.mark.parametrize("how", sorted(GARBLES))
def test_garbled_table_fails(committed, tmp_path, how):
    bad = GARBLES[how](committed)
    assert bad != committed
    with pytest.raises(toggle.ToggleError):
        toggle.read_report(bad, TG)
    f = tmp_path / "bad.md"
    f.write_text(bad)
    p = _cli_check(f, tmp_path)
    assert p.returncode == 2, p.stdout + p.stderr


def test_failed_ngspice_run_fails(netlists, committed, tmp_path):
    """DELIBERATE TEST BUG: the extracted netlist with an instance of a subcircuit that does
    not exist: ngspice fails, and so does the check (exit 2, no verdict)."""
    d = tmp_path / "pex"
    d.mkdir()
    for e in TG["entries"]:
        text = (PEX / f"{e['cell']}.spice").read_text()
        text = re.sub(r"^(\.ends)", "Xnokit Q VSS nokit_missing_cell\n\\1", text,
                      count=1, flags=re.M | re.I)
        (d / f"{e['cell']}.spice").write_text(text)
    p = _cli_check(COMMITTED, tmp_path, d)
    assert p.returncode == 2, p.stdout + p.stderr


def test_missing_netlist_fails(committed, tmp_path):
    p = _cli_check(COMMITTED, tmp_path, tmp_path / "nothing")
    assert p.returncode == 2 and "is missing" in p.stderr, p.stderr


def _bench(netlists):
    e = TG["entries"][0]
    return toggle.make_bench(e, "tt", 27.0, netlists / f"{e['cell']}.spice",
                             BUILD / "undecided", SPEC, TG, stqa_spec.kit_root())


def _wave(edges, levels, vdd, tail=None):
    """A piecewise-linear output: at each edge k (s) a 20 ps ramp to levels[k] x vdd."""
    t, v = [0.0], [0.0]
    for te, lv in zip(edges, levels):
        t += [te + 10e-12, te + 30e-12]
        v += [v[-1], lv * vdd]
    end = edges[-1] + (edges[-1] - edges[-2])
    t.append(end)
    v.append(v[-1] if tail is None else tail * vdd)
    return np.array(t), np.array(v)


def test_stopped_run(netlists, monkeypatch):
    """A run ngspice stops early: the search counts it as not dividing (and records it), the
    check has no verdict (an error)."""
    b = _bench(netlists)

    def stops(*a, **k):
        raise spice.TimestepTooSmall("stopped", 1e-6)

    monkeypatch.setattr(b, "run", stops)
    seen = []
    with b.task("stopped"):
        assert toggle.divides(b, 1e6, "low", TG, seen) is False
        assert seen == [1e-6]
        with pytest.raises(toggle.ToggleError, match="no verdict"):
            toggle.divides(b, 1e6, "low", TG)


def test_check_points():
    """Inside and outside points of each worst figure; a cell static down to the floor at every
    corner is checked at the floor at every corner."""
    rows = _rows([("tt 27", 4.0e9, 2.0e4), ("ss 125", 2.0e9, 2.0e5), ("ff -40", 6.0e9, None)])
    t = {"c": {"rows": rows, "worst_high": toggle.worst_highest(rows),
               "worst_low": toggle.worst_lowest(rows)}}
    m = MARGIN
    assert toggle.check_points(t, TG) == [
        ("c", "ss 125", 2.0e9 * (1 - m), "high", True), ("c", "ss 125", 2.0e9 * (1 + m), "high", False),
        ("c", "ss 125", 2.0e5 * (1 + m), "low", True), ("c", "ss 125", 2.0e5 * (1 - m), "low", False)]
    static = _rows([("tt 27", 4.0e9, None), ("ss 125", 2.0e9, None)])
    t = {"c": {"rows": static, "worst_high": toggle.worst_highest(static),
               "worst_low": toggle.worst_lowest(static)}}
    floor = float(TG["low"]["floor_hz"])
    assert [p for p in toggle.check_points(t, TG) if p[3] == "low"] == [
        ("c", "tt 27", floor, "low", True), ("c", "ss 125", floor, "low", True)]


def test_missing_spec_section_fails():
    sp = {k: v for k, v in SPEC.items() if k != "toggle"}
    with pytest.raises(toggle.ToggleError):
        toggle.settings(sp)
    for key in ("settle_cycles", "check_margin", "high"):
        sp = copy.deepcopy(SPEC)
        del sp["toggle"][key]
        with pytest.raises(toggle.ToggleError):
            toggle.settings(sp)
    for side in ("high", "low"):
        sp = copy.deepcopy(SPEC)
        del sp["toggle"][side]["judged_cycles"]
        with pytest.raises(toggle.ToggleError, match=f"{side}.judged_cycles"):
            toggle.settings(sp)
        for bad in (5, 0, 6.0, True):
            sp = copy.deepcopy(SPEC)
            sp["toggle"][side]["judged_cycles"] = bad
            with pytest.raises(toggle.ToggleError, match=f"{side}.judged_cycles"):
                toggle.settings(sp)
    sp = copy.deepcopy(SPEC)
    sp["toggle"]["entries"] = [{"cell": "stqa_tspc_dff_1", "wiring": "nokit_wiring"}]
    with pytest.raises(toggle.ToggleError):
        toggle.settings(sp)


# ---------------------------------------------------------------------------- (4)
VDD = 1.2
# the judge of the highest-rate runs (high.judged_cycles); test_judge_counts_its_sides_cycles
# shows the low side's count is the one taken there
EDGES = [(k + 0.5) * 1e-9
         for k in range(int(TG["settle_cycles"]) + int(TG["high"]["judged_cycles"]) + 1)]
NJ = len(EDGES) - 1


def _judge(levels, tail=None):
    t, v = _wave(EDGES, levels, VDD, tail)
    return toggle.judge(t, v, EDGES, VDD, TG, "high")


def _div2(hi=1.0, lo=0.0):
    return [hi if k % 2 == 0 else lo for k in range(len(EDGES))]


def test_judge_divider_passes():
    assert _judge(_div2()) == []


@pytest.mark.parametrize("side", ["high", "low"])
def test_judge_full_swing_limit(side):
    """The output's high level just below / above high_fraction x VDD (and the low level just
    above / below low_fraction x VDD) in one judged cycle."""
    hf, lf = float(TG["high_fraction"]), float(TG["low_fraction"])
    s = int(TG["settle_cycles"])
    for delta, fails in ((-0.002, True), (+0.002, False)):
        lv = _div2()
        k = s + 2 if side == "high" else s + 1
        lv[k] = hf + delta if side == "high" else lf - delta
        got = _judge(lv)
        assert bool(got) == fails, (side, delta, got)
        if fails:
            assert [c for c, _ in got] == [k]


def test_judge_droop_fails():
    """The output reaches its high level, then sags to 85 % of VDD before the cycle ends."""
    s = int(TG["settle_cycles"])
    k = s + 2
    t, v = _wave(EDGES, _div2(), VDD)
    i = int(np.searchsorted(t, EDGES[k + 1] + 10e-12))
    assert t[i] == pytest.approx(EDGES[k + 1] + 10e-12) and v[i] == VDD
    v = v.copy()
    v[i] = 0.85 * VDD
    t = np.insert(t, i, EDGES[k + 1] - 0.1e-9)
    v = np.insert(v, i, VDD)
    t = np.insert(t, i + 1, EDGES[k + 1] - 0.05e-9)
    v = np.insert(v, i + 1, 0.85 * VDD)
    assert [c for c, _ in toggle.judge(t, v, EDGES, VDD, TG, "high")] == [k]


def test_judge_missed_and_extra_transitions_fail():
    s = int(TG["settle_cycles"])
    lv = _div2()
    lv[s + 1] = lv[s]                          # no transition in one cycle
    assert [c for c, _ in _judge(lv)] == [s + 1, s + 2]
    # a static output fails every judged cycle
    assert len(_judge([1.0] * len(EDGES))) == int(TG["high"]["judged_cycles"])
    # a settle-cycle fault alone is not judged
    lv = _div2()
    lv[0] = 0.6
    assert _judge(lv) == []


# ---------------------------------------------------------------------------- (5)
def _rows(pairs):
    return {k: {"high": h, "high_fail": h * 1.01, "low": lo,
                "low_fail": None if lo is None else lo * 0.99} for k, h, lo in pairs}


def test_worst_over_corners_in_both_orders():
    a = ("tt 27", 4.0e9, 2.0e4)
    b = ("ss 125", 2.0e9, 2.0e5)
    c = ("ff -40", 6.0e9, None)
    for order in ((a, b, c), (c, b, a), (b, a, c), (c, a, b)):
        rows = _rows(order)
        assert toggle.worst_highest(rows) == ("ss 125", 2.0e9)
        assert toggle.worst_lowest(rows) == ("ss 125", 2.0e5)
    for order in ((a, c), (c, a)):
        rows = _rows(order)
        assert toggle.worst_highest(rows) == ("tt 27", 4.0e9)
        assert toggle.worst_lowest(rows) == ("tt 27", 2.0e4)
    assert toggle.worst_lowest(_rows([c])) == (None, None)


def _spec_with_fast():
    sp = copy.deepcopy(SPEC)
    sp["corners"]["fast"] = {"models": "cornerMOSlv.lib", "section": "mos_ff", "vdd_v": 1.32,
                             "temp_c": -40, "liberty": "views/lib/stqa_fast_1p32V_m40C.lib"}
    return sp


def test_liberty_clock_limits():
    sp = _spec_with_fast()
    rows = _rows([(toggle.corner_key(p, t), 1e9 * (1 + i), 1e4)
                  for i, (p, t) in enumerate((p, t) for p in TG["processes"]
                                             for t in TG["temps_c"])])
    got = toggle.liberty_clock_limits(rows, sp)
    duty = float(TG["duty"])
    want = {"typ": rows["tt 27"]["high"], "slow": rows["ss 125"]["high"],
            "fast": rows["ff -40"]["high"]}
    assert sorted(got) == sorted(sp["corners"])
    for name, hz in want.items():
        assert got[name]["min_period_ns"] == pytest.approx(1e9 / hz)
        assert got[name]["min_pulse_width_high_ns"] == pytest.approx(duty * 1e9 / hz)
        assert got[name]["min_pulse_width_low_ns"] == pytest.approx((1 - duty) * 1e9 / hz)
    # typ and slow differ: a swapped corner would show
    assert got["typ"]["min_period_ns"] != got["slow"]["min_period_ns"]
    del rows["ff -40"]
    with pytest.raises(toggle.ToggleError):
        toggle.liberty_clock_limits(rows, sp)


def test_liberty_clock_limits_of_the_committed_table(committed):
    table = toggle.read_report(committed, TG)
    for t in table.values():
        got = toggle.liberty_clock_limits(t["rows"], SPEC)
        assert sorted(got) == sorted(SPEC["corners"])


# ---------------------------------------------------------------------------- views
def test_toggle_report_compare(committed, tmp_path):
    """reports/toggle.md against a fresh one: equal but for the stamp line passes; a figure
    changed or a stamp missing fails; a missing fresh file is exit 2."""
    other = re.sub(r"at commit [0-9a-f]{12}", "at commit 0123456789ab", committed)
    assert views.compare_report(committed, other, stamp_re=toggle.STAMP_RE) == []
    stale = damage.scale(committed, TG, "high", 1.01)
    assert views.compare_report(stale, committed, stamp_re=toggle.STAMP_RE)
    no_stamp = "\n".join(ln for ln in committed.splitlines()
                         if not toggle.STAMP_RE.match(ln)) + "\n"
    assert views.compare_report(no_stamp, committed, stamp_re=toggle.STAMP_RE)
    r = tmp_path / "r"
    (r / "spec").mkdir(parents=True)
    (r / "spec" / "spec.yaml").write_text((ROOT / "spec" / "spec.yaml").read_text())
    (r / "reports").mkdir()
    (r / "reports" / "toggle.md").write_text(committed)
    assert views.check(r, ["toggle"], out=lambda s: None)[0] == 2
    (r / "build" / "reports").mkdir(parents=True)
    (r / "build" / "reports" / "toggle.md").write_text(other)
    assert views.check(r, ["toggle"], out=lambda s: None)[0] == 0
    (r / "build" / "reports" / "toggle.md").write_text(stale)
    assert views.check(r, ["toggle"], out=lambda s: None)[0] == 1


# ---------------------------------------------------------------------------- div2 wiring
def _div2_spec(tmp_path, netlists):
    """A specification copy with a divider cell nokit_div2 (Q, CLK, VDD, VSS) and its netlist:
    the flip-flop's extracted netlist with D from Q through the kit inverter, wrapped."""
    from char import retention
    sp = copy.deepcopy(SPEC)
    sp["cells"]["nokit_div2"] = {"pins": ["Q", "CLK", "VDD", "VSS"], "clock_pin": "CLK",
                                 "directions": {"Q": "output", "CLK": "input", "VDD": "inout",
                                                "VSS": "inout"}}
    inv = TG["divider_inverter"]
    inv_file = retention.kit_cell_file(stqa_spec.kit_root(), sp, inv)
    nl = tmp_path / "nokit_div2.spice"
    nl.write_text((netlists / "stqa_tspc_dff_1.spice").read_text()
                  + f".include '{inv_file}'\n"
                  + ".subckt nokit_div2 Q CLK VDD VSS\n"
                  + "X1 Q CLK DN VDD VSS stqa_tspc_dff_1\n"
                  + f"X2 DN Q VDD VSS {inv}\n.ends\n")
    return sp, nl


def test_div2_wiring_divides(netlists, tmp_path):
    """The div2 wiring on a divider cell (here the flip-flop and the kit inverter wrapped as
    one cell): the deck drives its clock pin and loads its output; it divides inside the dff's
    highest rate at tt 27 C of the committed table and fails above it, as the dff_as_div2
    wiring does."""
    sp, nl = _div2_spec(tmp_path, netlists)
    b = toggle.make_bench({"cell": "nokit_div2", "wiring": "div2"}, "tt", 27.0, nl,
                          tmp_path / "w", sp, TG, stqa_spec.kit_root())
    deck = b.session_deck("x")
    assert "XDUT Q CLK VDD VSS nokit_div2" in deck and ".ic v(q)=0" in deck
    hz = toggle.read_report(COMMITTED.read_text(), TG)["stqa_tspc_dff_1"]["rows"]["tt 27"]["high"]
    with b.task("div2"):
        assert toggle.divides(b, hz * (1 - MARGIN), "high", TG) is True
        assert toggle.divides(b, hz * (1 + MARGIN), "high", TG) is False


def test_div2_wiring_refuses_other_inputs(netlists, tmp_path):
    sp, nl = _div2_spec(tmp_path, netlists)
    sp["cells"]["nokit_div2"]["pins"] = ["Q", "CLK", "EN", "VDD", "VSS"]
    sp["cells"]["nokit_div2"]["directions"]["EN"] = "input"
    with pytest.raises(toggle.ToggleError):
        toggle.make_bench({"cell": "nokit_div2", "wiring": "div2"}, "tt", 27.0, nl,
                          tmp_path / "w", sp, TG, stqa_spec.kit_root())


# ---------------------------------------------------------------------------- every cell
def test_every_spec_cell_has_one_entry():
    """The table covers every cell of the specification: a cell without an entry, a second
    entry of a cell, an unknown entry key, a tie that is not 0 or 1, a tie on the dff_as_div2
    wiring or a static flag that is not a boolean is an error. The specification holds a
    divider with reset (kind div2_reset), whose entry has ties and is static."""
    assert [e["cell"] for e in TG["entries"]] == list(SPEC["cells"])
    assert any(e.get("ties") and e.get("static") for e in TG["entries"]), TG["entries"]
    for e in TG["entries"]:
        sp = copy.deepcopy(SPEC)
        sp["toggle"]["entries"] = [x for x in sp["toggle"]["entries"] if x["cell"] != e["cell"]]
        with pytest.raises(toggle.ToggleError,
                           match=f"no entry of the cells \\['{e['cell']}'\\]"):
            toggle.settings(sp)
    bad = {
        "second_entry": lambda es: es + [dict(es[0])],
        "unknown_key": lambda es: [dict(es[0], nokit=1)] + es[1:],
        "tie_2": lambda es: [dict(x, ties={"RESET_B": 2}) if x.get("ties") else x for x in es],
        "tie_true": lambda es: [dict(x, ties={"RESET_B": True}) if x.get("ties") else x
                                for x in es],
        "tie_on_dff_as_div2": lambda es: [dict(es[0], ties={"D": 1})] + es[1:],
        "static_yes": lambda es: [dict(x, static="yes") if x.get("static") else x for x in es],
    }
    for name, f in bad.items():
        sp = copy.deepcopy(SPEC)
        sp["toggle"]["entries"] = f(copy.deepcopy(sp["toggle"]["entries"]))
        assert repr(sp["toggle"]["entries"]) != repr(SPEC["toggle"]["entries"]), name
        with pytest.raises(toggle.ToggleError):
            toggle.settings(sp)


def test_div2_wiring_ties_the_reset_high(tmp_path):
    """stqa_div2_1 on the div2 bench (its deck written on the cell's hand schematic): RESET_B
    on VDD (the entry's ties), its clock on CLK; without the tie its RESET_B would be an input
    with no role: an error before any run."""
    e = next(x for x in TG["entries"] if x.get("ties"))
    cell = e["cell"]
    assert e["ties"] == {"RESET_B": 1} and e["wiring"] == "div2"
    nets = toggle.div2_nets(SPEC, cell, e["ties"])
    pins = SPEC["cells"][cell]["pins"]
    assert dict(zip(pins, nets)) == {"Q": "Q", "CLK": "CLK", "RESET_B": "VDD", "VDD": "VDD",
                                     "VSS": "VSS"}
    with pytest.raises(toggle.ToggleError, match="inputs not tied \\['CLK', 'RESET_B'\\]"):
        toggle.div2_nets(SPEC, cell)
    with pytest.raises(toggle.ToggleError):
        toggle.div2_nets(SPEC, cell, {"CLK": 1, "RESET_B": 1})
    nl = tmp_path / f"{cell}.spice"
    nl.write_text((ROOT / "cells" / "netlist" / f"{cell}.cdl").read_text())
    b = toggle.make_bench(e, "tt", 27.0, nl, tmp_path / "w", SPEC, TG,
                          stqa_spec.kit_root())
    assert f"XDUT Q CLK VDD VDD VSS {cell}" in b.session_deck("x")
    assert "Wiring: stqa_tspc_dff_1 dff_as_div2; stqa_tspc_div2_1 div2; stqa_div2_1 div2 " \
           "(RESET_B held high); specified static (no lowest rate above the floor)." == \
        toggle.wiring_line(TG)


def test_report_of_a_static_cell():
    """A table of the specification's three cells (synthetic figures): read back when the
    static cell divides at the floor at every corner; a lowest rate of it at one corner, or a
    row of it missing, is an error of the table."""
    keys = [k for k, _, _ in toggle.corners(TG)]
    res = {e["cell"]: {"wiring": e["wiring"], "rows": {
        k: {"high": 1e9 * (1 + i / 10), "high_fail": 1e9 * (1 + i / 10) * 1.01,
            "low": None if e.get("static") else 1e4 * (1 + i), "low_fail":
            None if e.get("static") else 1e4 * (1 + i) * 0.99, "high_stopped": 0,
            "low_stopped": 0} for i, k in enumerate(keys)}} for e in TG["entries"]}
    text = toggle.report(res, TG, {c: "x" for c in res}, "make toggle")
    t = toggle.read_report(text, TG)
    assert t["stqa_div2_1"]["worst_low"] == (None, None)
    bad = damage.static_with_a_lowest_rate(text, TG, "stqa_div2_1")
    with pytest.raises(toggle.ToggleError, match="specified static shows a lowest rate"):
        toggle.read_report(bad, TG)
    with pytest.raises(toggle.ToggleError, match="stqa_div2_1 has no row"):
        toggle.read_report(damage.drop_row(text, "ss 125", "stqa_div2_1"), TG)
    with pytest.raises(toggle.ToggleError):
        toggle.read_report(damage.drop_cell(text, "stqa_div2_1"), TG)


def test_static_violations():
    rows_static = _rows([("tt 27", 4.0e9, None), ("ss 125", 2.0e9, None)])
    rows_low = _rows([("tt 27", 4.0e9, None), ("ss 125", 2.0e9, 3.0e3)])
    tg = dict(TG, entries=[{"cell": "a", "wiring": "div2", "static": True},
                           {"cell": "b", "wiring": "div2"}])
    assert toggle.static_violations({"a": {"rows": rows_static}, "b": {"rows": rows_low}},
                                    tg) == []
    assert toggle.static_violations({"a": {"rows": rows_low}, "b": {"rows": rows_low}},
                                    tg) == [("a", "ss 125", 3.0e3)]


def test_committed_table_covers_every_cell(committed):
    """One row a corner of each spec cell, the static cell with no lowest rate above the floor
    at any corner, and each cell's Liberty clock limits (the figures char/toggle.py
    liberty_clock_limits gives)."""
    table = toggle.read_report(committed, TG)
    assert list(table) == list(SPEC["cells"])
    for e in TG["entries"]:
        t = table[e["cell"]]
        assert len(t["rows"]) == len(toggle.corners(TG))
        if e.get("static"):
            assert t["worst_low"] == (None, None)
        lim = toggle.liberty_clock_limits(t["rows"], SPEC)
        for name, v in lim.items():
            assert v["min_period_ns"] > 0 and v["min_pulse_width_high_ns"] > 0, (name, v)


def test_judge_counts_its_sides_cycles():
    """The high and low sides judge their own number of cycles: a toggle missed in the last
    cycle of the high side's window fails there and is not judged by the (shorter) low side;
    a run of the low side's length is judged in full by it."""
    s = int(TG["settle_cycles"])
    jh, jl = int(TG["high"]["judged_cycles"]), int(TG["low"]["judged_cycles"])
    assert jh > jl
    lv = _div2()
    k = s + jh - 1
    lv[k] = lv[k - 1]                      # no transition in the high side's last cycle
    t, v = _wave(EDGES, lv, VDD)
    assert [c for c, _ in toggle.judge(t, v, EDGES, VDD, TG, "high")] == [k]
    assert toggle.judge(t, v, EDGES, VDD, TG, "low") == []
    short = EDGES[: s + jl + 1]
    t, v = _wave(short, [1.0] * len(short), VDD)
    assert len(toggle.judge(t, v, short, VDD, TG, "low")) == jl
    _, edges, _ = toggle.stimulus(VDD, 1e9, TG, 0.03, "high")
    assert len(edges) == s + jh + 1
    _, edges, _ = toggle.stimulus(VDD, 1e9, TG, 0.03, "low")
    assert len(edges) == s + jl + 1
