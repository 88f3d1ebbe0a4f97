"""DRC gate (signoff/drc.py): clean cell passes, a Metal1 gap cut just below M1.b fails with M1.b
and one cut exactly at M1.b passes, and every missing, garbled or misbehaving input fails.
The kit runs go in parallel (harness.WORKERS at once)."""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import harness  # noqa: E402
import make_cases  # noqa: E402

from faults.damage_layout import cut_metal1_gap  # noqa: E402
from signoff import drc  # noqa: E402

M1_B = 0.18  # SG13G2 Layout Rules, Rev. 0.4, section 5.16, M1.b (Metal1 space): 0.18 um
GRID = 0.005  # the drawing grid (same document, section 3.1)


def subject(work):
    """The project's cell, built by `make cells`."""
    return harness.our_subject()


@pytest.fixture(scope="module")
def runs():
    work = harness.workdir("drc")
    shutil.rmtree(work)
    work.mkdir(parents=True)
    sub = subject(work)
    below, at = work / "gap_below.gds", work / "gap_at.gds"
    cut_metal1_gap(sub.gds, sub.cell, below, M1_B - GRID)
    cut_metal1_gap(sub.gds, sub.cell, at, M1_B)

    def job(name, gds, cell=sub.cell, extra=()):
        rd = work / name
        return lambda: harness.run_gate(
            ["signoff.drc", "--gds", str(gds), "--cell", cell, "--run-dir", str(rd), *extra],
            rd, drc.SUMMARY)

    jobs = {"clean": job("clean", sub.gds), "gap_below": job("gap_below", below),
            "gap_at": job("gap_at", at)}
    res = harness.run_parallel(jobs)
    res["_subject"] = sub
    res["_work"] = work
    return res


def test_clean_cell_passes(runs):
    rc, s, out = runs["clean"]
    assert rc == 0, out
    assert s["verdict"] == "PASS" and s["total"] == 0 and s["counts"] == {}
    assert s["rules_checked"] > 100  # main and maximal decks' categories
    assert "DRC PASS" in out.splitlines()[-1]


def test_gap_below_m1b_fails_with_m1b(runs):
    rc, s, out = runs["gap_below"]
    assert rc == 1, out
    assert s["verdict"] == "FAIL"
    assert set(s["counts"]) == {"M1.b"}, s["counts"]
    assert s["counts"]["M1.b"] >= 1
    assert "M1.b" in out and "DRC FAIL" in out.splitlines()[-1]


def test_gap_at_m1b_passes(runs):
    rc, s, out = runs["gap_at"]
    assert rc == 0, out
    assert s["verdict"] == "PASS" and s["total"] == 0


def _fast(runs, name, *extra, gds=None, cell=None):
    sub = runs["_subject"]
    rd = runs["_work"] / name
    return harness.run_gate(["signoff.drc", "--gds", str(gds or sub.gds), "--cell",
                             cell or sub.cell, "--run-dir", str(rd), *extra], rd, drc.SUMMARY)


def test_missing_gds_fails(runs):
    rc, s, out = _fast(runs, "missing", gds=runs["_work"] / "nothing_here.gds")
    assert rc == 2 and s["verdict"] == "FAIL"
    assert "not found" in " ".join(s["reasons"])


def test_truncated_gds_fails(runs):
    t = make_cases.truncate_file(runs["_subject"].gds, runs["_work"] / "truncated.gds", 0.5)
    rc, s, out = _fast(runs, "truncated", gds=t)
    assert rc == 2 and s["verdict"] == "FAIL"
    assert "cannot read layout" in " ".join(s["reasons"])


def test_wrong_cell_name_fails(runs):
    rc, s, out = _fast(runs, "wrongcell", cell="no_such_cell")
    assert rc == 2 and s["verdict"] == "FAIL"


def test_empty_cell_fails(runs):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell("empty_cell")
    p = runs["_work"] / "empty.gds"
    ly.write(str(p))
    rc, s, out = _fast(runs, "empty", gds=p, cell="empty_cell")
    assert rc == 2 and "no shapes" in " ".join(s["reasons"])


def test_wrong_kit_name_fails(runs):
    rc, s, out = _fast(runs, "nokit", "--kit", "nokit")
    assert rc == 2 and s["verdict"] == "FAIL"
    assert "nokit" in " ".join(s["reasons"])


def test_missing_kit_script_fails(runs):
    rc, s, out = _fast(runs, "noscript", "--drc-script", str(runs["_work"] / "no_run_drc.py"))
    assert rc == 2 and s["verdict"] == "FAIL"


@pytest.mark.parametrize("mode,why", [
    ("no_db", "result database not written"),
    ("garbled_db", "does not parse"),
    ("crash", "raised an exception"),
    ("exit0_with_items", "exited 0 despite violations"),
    ("no_maximal", "maximal deck"),
    ("no_verdict_line", "'DRC Check Passed' line"),
    ("items_no_violated_line", "'Violated rules are' line"),
])
def test_misbehaving_kit_script_fails(runs, mode, why):
    fake = harness.fake_script("drc", mode, runs["_work"])
    rc, s, out = _fast(runs, f"fake_{mode}", "--drc-script", str(fake))
    assert rc != 0 and s["verdict"] == "FAIL", out
    assert why in " ".join(s["reasons"]), s["reasons"]


def test_time_out_fails(runs):
    fake = harness.fake_script("drc", "hang", runs["_work"])
    rc, s, out = _fast(runs, "fake_hang", "--drc-script", str(fake), "--timeout", "2")
    assert rc == 2 and s["verdict"] == "FAIL" and "timed out" in " ".join(s["reasons"])


def test_stand_in_script_control_passes(runs):
    """The stand-in kit script, behaving, passes: the failures above come from their faults."""
    fake = harness.fake_script("drc", "all_good", runs["_work"])
    rc, s, out = _fast(runs, "fake_all_good", "--drc-script", str(fake))
    assert rc == 0 and s["verdict"] == "PASS", out


def test_stale_database_is_not_reused(runs):
    """A database left by an earlier run is removed before the kit script runs."""
    rd = runs["_work"] / "stale"
    rd.mkdir(exist_ok=True)
    shutil.copy(runs["_work"] / "clean" / f"{runs['_subject'].gds.stem}_"
                f"{runs['_subject'].cell}_full.lyrdb", rd)
    fake = harness.fake_script("drc", "no_db", runs["_work"])
    rc, s, out = _fast(runs, "stale", "--drc-script", str(fake))
    assert rc != 0 and "result database not written" in " ".join(s["reasons"])


def _lyrdb(path, cats):
    items = "".join(f"<item><category>'{c}'</category><cell>X</cell></item>" for c in cats)
    path.write_text("<?xml version='1.0'?><report-database><top-cell>X</top-cell><categories>"
                    "<category><name>A.a</name></category><category><name>B.b</name></category>"
                    f"</categories><cells/><items>{items}</items></report-database>")
    return path


@pytest.mark.parametrize("order", [["A.a"] * 3 + ["B.b"], ["B.b"] + ["A.a"] * 3])
def test_counts_grouped_by_rule_in_either_order(tmp_path, order):
    top, counts, checked, _ = drc.parse_lyrdb(_lyrdb(tmp_path / "x.lyrdb", order))
    assert counts == {"A.a": 3, "B.b": 1} and checked == {"A.a", "B.b"}
    import io
    buf = io.StringIO()
    drc.report({"counts": dict(counts), "total": 4, "reasons": ["4"], "verdict": "FAIL",
                "cell": "X", "gds": "x", "seconds": 0}, out=buf)
    rows = [ln.split()[0] for ln in buf.getvalue().splitlines()[1:3]]
    assert rows == ["A.a", "B.b"]  # most frequent first, whatever the file order


def test_expected_decks_by_mp():
    """--mp=1: the 'main' tables and the maximal set, judged from the console; --mp>1: every table
    the kit script derives from its rule_decks folders and the maximal set, each with its log."""
    one = drc.expected_decks(1)
    assert set(one) == {"main", "maximal"} and all(s is None for s, _ in one.values())
    three = drc.expected_decks(3)
    tables = drc.expected_tables()
    assert len(tables) >= 10 and "metal1" in tables and "main" not in tables
    assert list(three) == tables + ["maximal"]
    assert three["metal1"] == ("metal1", "KLayout DRC run for tables 'metal1' completed")
    assert three["maximal"][0] == drc.MAXIMAL
    with pytest.raises(drc.GateError):
        drc.expected_decks(0)
    with pytest.raises(drc.GateError):
        drc.expected_tables(drc_dir="/nonexistent_nokit_dir")


def _mp_run(d, tables=("activ", "metal1"), skip_log=(), skip_console=(), stop_log=()):
    """A finished --mp>1 run's files in `d` (clean database), as the kit script writes them."""
    d.mkdir(parents=True, exist_ok=True)
    _lyrdb(d / "s_X_full.lyrdb", [])
    decks = {t: (t, drc.TABLE_DONE.format(t)) for t in tables}
    decks["maximal"] = (drc.MAXIMAL, drc.MAXIMAL_DONE)
    console = []
    for name, (suffix, line) in decks.items():
        if name not in skip_log:
            (d / f"s_X_{suffix}.log").write_text(
                f"start\n{'stopped' if name in stop_log else line + ' in 1 seconds'}\n")
        if name not in skip_console:
            console.append(line + " in 1 seconds")
    console.append(drc.PASS_LINE + ": No DRC violations detected in the layout.")
    return decks, "\n".join(console)


@pytest.mark.parametrize("fault,why", [
    (None, None),
    ({"skip_log": ("metal1",)}, "table metal1: no log"),
    ({"stop_log": ("activ",)}, "table activ: run did not complete"),
    ({"skip_console": ("metal1",)}, "no completion line of the metal1 deck"),
    ({"skip_log": ("maximal",)}, "table maximal: no log"),
    ({"skip_console": ("maximal",)}, "no completion line of the maximal deck"),
])
def test_judge_mp_tables(tmp_path, fault, why):
    """With --mp>1 a table that throws is only logged: a table without its completion line, in
    its own log or in the console, fails; the run with every line passes."""
    decks, console = _mp_run(tmp_path / "r", **(fault or {}))
    j = drc.judge(tmp_path / "r", console, "s", "X", 0, decks)
    if why is None:
        assert j["reasons"] == [] and j["total"] == 0, j
    else:
        assert why in " ".join(j["reasons"]), j["reasons"]


@pytest.mark.parametrize("edit,why", [
    ("partial", "result databases other than s_X_full.lyrdb"),
    ("exception", "raised an exception"),
    ("no_db", "result database not written"),
    ("exit1", "exited 1 with zero items"),
])
def test_judge_mp_run_faults(tmp_path, edit, why):
    decks, console = _mp_run(tmp_path / "r")
    kit_exit = 0
    if edit == "partial":   # a partial database left: the merge did not happen
        _lyrdb(tmp_path / "r" / "s_X_metal1.lyrdb", [])
    elif edit == "exception":
        console += "\nmetal1 generated an exception: boom"
    elif edit == "no_db":
        (tmp_path / "r" / "s_X_full.lyrdb").unlink()
    elif edit == "exit1":
        kit_exit = 1
    j = drc.judge(tmp_path / "r", console, "s", "X", kit_exit, decks)
    assert why in " ".join(j["reasons"]), j["reasons"]
