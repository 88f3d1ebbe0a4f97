"""stqa's KLayout marker database (stqa/rdb.py): the planted cases' database read back item for
item against the checker's findings, damaged copies that must fail, the kit library's database,
and the benchmark target's failures (stqa/bench.py, without the real DRC)."""
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE_DRC = ROOT / "tests" / "cases" / "stqa" / "fake_run_drc.py"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "stqa"))

from stqa import check, rdb  # noqa: E402
from stqa_harness import CASES, LINE, STQA, make_cases, run  # noqa: E402

BOX = re.compile(r"box: \(([-0-9.e]+),([-0-9.e]+);([-0-9.e]+),([-0-9.e]+)\)")
ITEM = re.compile(r"  <item>\n.*?  </item>\n", re.S)


@pytest.fixture(scope="module")
def planted():
    """(database path, text findings [(rule, cell, item, measured, limit)], checker findings,
    checked cells, where findings without a box are marked) of the planted cases."""
    cells = sorted(make_cases(CASES))
    path = CASES / "cases.lyrdb"
    if path.exists():
        path.unlink()
    args = ["--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef", "--spec", CASES / "cases_spec.yaml"]
    r = run([STQA, *args, "--rdb", path])
    assert r.returncode == 1, r.stdout + r.stderr
    text = [LINE.match(ln).groups() for ln in r.stdout.splitlines() if ln.startswith("FINDING ")]
    assert text and all(text)
    names, found = check.check_files(CASES / "cases.gds", CASES / "cases.lef", spec_path=CASES / "cases_spec.yaml")
    assert sorted(names) == cells
    ly = check.read_gds(CASES / "cases.gds")
    marks = rdb.expected_marks(ly, check.Context(ly.dbu), cells)
    return path, text, found, cells, marks


def verdict(path, planted):
    """Problems (an empty list: the database holds exactly the checker's findings)."""
    _, text, found, cells, marks = planted
    try:
        got = rdb.read_findings(path)
    except rdb.RdbError as e:
        return [f"unreadable: {e}"]
    out = rdb.compare(got, found, cells, marks)
    keys = Counter((f.rule, f.cell, f.item, f.measured, f.limit) for f in got["findings"])
    if keys != Counter(text):
        out.append("the database's findings differ from the text findings")
    return out


def test_database_equals_findings(planted):
    path, text, found, cells, _ = planted
    assert verdict(path, planted) == []
    assert any(f.boxes for f in found) and any(not f.boxes for f in found)
    got = rdb.read_findings(path)
    assert len(got["findings"]) == len(text) == len(found)
    assert got["original_file"] == str((CASES / "cases.gds").resolve())
    assert got["top_cell"] in cells


def test_database_categories_are_the_rules(planted):
    import klayout.rdb as krdb
    _, rules = check.load_rules()
    db = krdb.ReportDatabase("x")
    db.load(str(planted[0]))
    cats = {c.name(): c.description for c in db.each_category()}
    assert list(cats) == list(rules)
    for rid, row in rules.items():
        d = cats[rid]
        assert d.startswith(f"{rid}: ") and row["source"]["title"] in d and row["source"]["section"] in d
        assert " ".join(str(row["checks"]).split()) in d


def test_findings_without_a_box_mark_the_boundary(planted):
    path, _, found, _, _ = planted
    text = path.read_text()
    assert rdb.NO_PLACE in text, "no finding without a box among the planted cases"
    assert rdb.NO_PLACE_BBOX in text, "the case without a prBoundary marks no bounding box"
    got = rdb.read_findings(path)
    boxless = [f for f in found if not f.boxes]
    assert boxless and sum(1 for f in got["findings"] if not f.boxes) == len(boxless)


def test_text_round_trip():
    for item, measured, limit in (("VSS right", "0.005 (rail ends at x=4.325)", "0"),
                                  ("A gate", "LEF 0.1 um2, layout 0", "absent when zero"),
                                  ("x", "(a) (b)", "n x (0.48)")):
        f = check.Finding("R", "c", item, measured, limit)
        assert rdb.parse_text(rdb.text_of(f))[:3] == (item, measured, limit)
    for bad in ("no colon (x)", "a: no limit", "a: b (unbalanced", "a: b)"):
        with pytest.raises(rdb.RdbError):
            rdb.parse_text(bad)


def _first_box_item(text, noted=False):
    """The first item with boxes of its own (noted: the first that marks its cell)."""
    return next(m for m in ITEM.finditer(text) if BOX.search(m.group(0))
                and noted == (rdb.NO_PLACE in m.group(0) or rdb.NO_PLACE_BBOX in m.group(0)))


def _move_box(text, noted=False):
    m = _first_box_item(text, noted)
    b = BOX.search(m.group(0))
    x1, y1, x2, y2 = (float(v) for v in b.groups())
    moved = m.group(0).replace(b.group(0), f"box: ({x1 + 0.001:g},{y1:g};{x2 + 0.001:g},{y2:g})", 1)
    return text[:m.start()] + moved + text[m.end():]


def _change_category(text, to=None):
    m = re.search(r"<category>([A-Z_0-9]+)</category>", text)
    _, rules = check.load_rules()
    new = to or next(r for r in rules if r != m.group(1))
    return text[:m.start(1)] + new + text[m.end(1):]


DAMAGE = {
    "truncated": lambda t: t[: len(t) // 2],
    "garbled": lambda t: "this is no marker database\n" * 20,
    "empty": lambda t: "",
    "one item dropped": lambda t: t[:_first_box_item(t).start()] + t[_first_box_item(t).end():],
    "one box moved": _move_box,
    "one cell mark moved": lambda t: _move_box(t, noted=True),
    "one category changed": _change_category,
    "category not a rule": lambda t: t.replace(
        "<name>MFG_GRID</name>", "<name>NO_SUCH_RULE</name>").replace(
        "<category>MFG_GRID</category>", "<category>NO_SUCH_RULE</category>"),
    "item without category": lambda t: re.sub(r"   <category>[A-Z_0-9]+</category>\n", "", t, count=1),
    "unparsable value": lambda t: BOX.sub("box: (0.1,zz;1,2)", t, count=1),
    "value of another kind": lambda t: BOX.sub("edge: (0,0;1,1)", t, count=1),
    "text without its limit": lambda t: re.sub(r"\)'</value>", "'</value>", t, count=1),
    "a second text value": lambda t: t.replace("</values>", " <value>text: 'x: y (z)'</value>\n   </values>", 1),
    "a rule's category dropped": lambda t: re.sub(
        r"  <category>\n   <name>LEF_OBS</name>.*?  </category>\n", "", t, count=1, flags=re.S),
}


@pytest.mark.parametrize("name", sorted(DAMAGE))
def test_damaged_copy_fails(planted, tmp_path, name):
    text = planted[0].read_text()
    new = DAMAGE[name](text)
    assert new != text, f"{name}: the damage changed nothing"
    p = tmp_path / "damaged.lyrdb"
    p.write_text(new)
    assert verdict(p, planted), f"{name}: the damaged copy passed the comparison"


def test_missing_copy_fails(planted, tmp_path):
    assert verdict(tmp_path / "none.lyrdb", planted)


def test_kit_library_database(tmp_path):
    md, db = tmp_path / "kit.md", tmp_path / "kit.lyrdb"
    r = run([STQA, "--kit-lib", "--report", md, "--rdb", db])
    assert r.returncode == 0, r.stderr
    got = rdb.read_findings(db)
    assert len(got["cells"]) == 84
    n = int(re.search(r"findings: (\d+)", md.read_text()).group(1))
    assert len(got["findings"]) == n
    report = md.read_text()
    for f in got["findings"]:
        assert f"| {f.cell} | {f.item} | {f.measured} | {f.limit} |" in report.replace("\\|", "|"), f.line()
    assert got["original_file"].endswith("sg13g2_stdcell.gds")


# ---- the benchmark (stqa/bench.py, make stqa-bench): failures, never the real DRC

def test_bench_target_fails_on_a_garbled_gds(planted):
    r = run(["make", "-s", "--no-print-directory", "stqa-bench", f"PY={sys.executable}",
             f"STQA_BENCH_GDS={CASES / 'garbled.gds'}", f"STQA_BENCH_LEF={CASES / 'cases.lef'}",
             "BUILD=build/test_stqa_bench"], timeout=120)
    assert r.returncode != 0, r.stdout + r.stderr
    assert "cannot read GDS" in r.stderr
    assert not (ROOT / "build/test_stqa_bench/stqa_bench/drc").exists()
    assert not (ROOT / "build/test_stqa_bench/reports/stqa_bench.md").exists()


@pytest.mark.parametrize("gds,lef,text", [
    ("missing.gds", "cases.lef", "GDS file not found"),
    ("cases.gds", "missing.lef", "LEF file not found"),
    ("truncated.gds", "cases.lef", "cannot read GDS"),
    ("cases.gds", "garbled_binary.lef", "stqa exited 2"),
])
def test_bench_fails_on_bad_input(planted, tmp_path, gds, lef, text):
    r = run([sys.executable, "-m", "stqa.bench", "--gds", CASES / gds, "--lef", CASES / lef, "--cell", "pass_base",
             "--drc-script", FAKE_DRC, "--run-dir", tmp_path / "run", "--out", tmp_path / "bench.md"],
            env={"FAKE_DRC_MODE": "clean"}, timeout=120)
    assert r.returncode == 2, r.stdout + r.stderr
    assert text in r.stderr
    assert not (tmp_path / "bench.md").exists()


def test_bench_fails_when_the_drc_crashes(planted, tmp_path):
    r = run([sys.executable, "-m", "stqa.bench", "--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef",
             "--cell", "pass_base", "pass_wide", "--drc-script", FAKE_DRC,
             "--run-dir", tmp_path / "run", "--out", tmp_path / "bench.md"],
            env={"FAKE_DRC_MODE": "crash"}, timeout=120)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "did not complete" in r.stderr
    assert "pass_base: " in (tmp_path / "bench.md").read_text()


def test_bench_prints_both_times_and_their_ratio(planted, tmp_path):
    r = run([sys.executable, "-m", "stqa.bench", "--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef",
             "--cell", "pass_base", "pass_wide", "--drc-script", FAKE_DRC, "--drc-jobs", "2",
             "--run-dir", tmp_path / "run", "--out", tmp_path / "bench.md"],
            env={"FAKE_DRC_MODE": "clean"}, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    text = (tmp_path / "bench.md").read_text()
    assert re.search(r"stqa: one process .*: \d+\.\d s wall, 0 finding", text), text
    assert re.search(r"kit DRC .*: 2 runs, 2 at a time: \d+\.\d s wall", text), text
    assert re.search(r"ratio DRC / stqa: \d+\.\d \(wall\)", text), text
    assert text in r.stdout + "\n"
