"""stqa rule checker: planted cases (tests/cases/stqa/make_cases.py), unreadable inputs, the rule
table as the one source of values, and the kit-library report."""
import ast
import re
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "stqa"))

from stqa import check  # noqa: E402
from stqa_harness import CASES, VIEWS_CASES, findings, make_cases, planted_errors, run_stqa  # noqa: E402


@pytest.fixture(scope="module")
def cases():
    return make_cases(CASES)


@pytest.fixture(scope="module")
def result(cases):
    r = run_stqa("--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef", "--spec", CASES / "cases_spec.yaml")
    found, other = findings(r.stdout)
    return r, found, other


def test_run_reports_findings_and_summary(result, cases):
    r, found, other = result
    assert r.returncode == 1, r.stderr
    assert not other, f"unparsed output lines: {other}"
    summary = r.stdout.strip().splitlines()[-1]
    assert summary.startswith(f"stqa: {len(cases)} cell(s) checked"), summary


def test_every_rule_has_planted_cases(cases):
    _, rules = check.load_rules()
    planted = {m[0] for c in cases.values() for m in c["must"]}
    # the views rules' cases are view files of their own (tests/test_stqa_views.py)
    planted |= {m[0] for c in make_cases(VIEWS_CASES, "make_views_cases.py").values() for m in c["must"]}
    assert set(rules) <= planted, f"rules without a planted failing case: {set(rules) - planted}"
    assert any(not c["must"] for c in cases.values()), "no passing case"


def test_planted_cases(result, cases):
    _, found, _ = result
    errors = planted_errors(cases, found)
    assert not errors, "\n".join(errors)


def test_passing_cases_exit_0(cases):
    passing = [n for n, c in cases.items() if not c["must"]]
    r = run_stqa("--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef", "--spec", CASES / "cases_spec.yaml", "--cell", *passing)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f"stqa: {len(passing)} cell(s) checked, 0 finding(s)" in r.stdout


def test_one_failing_case_exit_1(cases):
    r = run_stqa("--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef", "--spec", CASES / "cases_spec.yaml", "--cell", "height_plus")
    assert r.returncode == 1
    assert "FINDING ROW_HEIGHT height_plus [height] measured 3.785 limit 3.78" in r.stdout


@pytest.mark.parametrize("gds,lef,cell,text", [
    ("missing.gds", "cases.lef", None, "not found"),
    ("cases.gds", "missing.lef", None, "not found"),
    ("garbled.gds", "cases.lef", None, "cannot read GDS"),
    ("truncated.gds", "cases.lef", None, "cannot read GDS"),
    ("cases.gds", "garbled_rect.lef", None, "not a number"),
    ("cases.gds", "garbled_end.lef", None, "cannot read LEF"),
    ("cases.gds", "garbled_semicolon.lef", None, "without ';'"),
    ("cases.gds", "garbled_binary.lef", None, "cannot read LEF"),
    ("cases.gds", "cases.lef", "no_such_cell", "not in the GDS"),
])
def test_unreadable_inputs_exit_2(cases, gds, lef, cell, text):
    args = ["--gds", CASES / gds, "--lef", CASES / lef, "--spec", CASES / "cases_spec.yaml"]
    if cell:
        args += ["--cell", cell]
    r = run_stqa(*args)
    assert r.returncode == 2, r.stdout + r.stderr
    assert text in r.stderr
    assert "FINDING" not in r.stdout


def test_cell_absent_from_lef_exit_2(cases, tmp_path):
    text = (CASES / "cases.lef").read_text()
    i = text.index("MACRO pass_wide")
    j = text.index("END pass_wide") + len("END pass_wide")
    lef = CASES / "no_pass_wide.lef"
    lef.write_text(text[:i] + text[j:])
    r = run_stqa("--gds", CASES / "cases.gds", "--lef", lef, "--spec", CASES / "cases_spec.yaml", "--cell", "pass_wide")
    assert r.returncode == 2
    assert "no MACRO" in r.stderr


def test_unknown_kit_exit_2(cases):
    r = run_stqa("--gds", CASES / "cases.gds", "--lef", CASES / "cases.lef", "--spec", CASES / "cases_spec.yaml", "--kit", "nokit")
    assert r.returncode == 2
    assert "unknown kit 'nokit'" in r.stderr
    r = run_stqa("--kit-lib", "--kit", "nokit", "--report", CASES / "nokit.md")
    assert r.returncode == 2
    assert "unknown kit 'nokit'" in r.stderr
    assert not (CASES / "nokit.md").exists()


def test_missing_arguments_exit_2():
    r = run_stqa("--gds", "x.gds")
    assert r.returncode == 2


def test_values_come_from_the_rule_table(cases, tmp_path):
    """A changed table value changes the verdict: the checker has no figures of its own."""
    table = yaml.safe_load(check.RULES_FILE.read_text())
    for row in table["rules"]:
        if row["id"] == "ROW_HEIGHT":
            row["value"] = round(row["value"] + 0.005, 3)
        if row["id"] == "RAIL_WIDTH":
            row["value"] = round(row["value"] - 0.005, 3)
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(table))
    _, f = check.check_files(CASES / "cases.gds", CASES / "cases.lef", ["pass_base"], rules_path=p,
                             spec_path=CASES / "cases_spec.yaml")
    assert {x.rule for x in f} == {"ROW_HEIGHT", "RAIL_WIDTH"}, [x.line() for x in f]


# the checker files: the row, rail and LEF rules, each rule family, the views rules
CHECKER_FILES = ([ROOT / "stqa" / "check.py"] + sorted((ROOT / "stqa" / "families").glob("*.py"))
                 + [ROOT / "stqa" / "views.py"])


@pytest.mark.parametrize("path", CHECKER_FILES, ids=lambda p: p.name)
def test_checker_has_no_rule_figures(path):
    """No number literal in the checker other than 0, 1, 2 (database-unit steps, halves) and the
    float comparison tolerance: rule figures live in stqa/rules.yaml."""
    tree = ast.parse(path.read_text())
    nums = {n.value for n in ast.walk(tree) if isinstance(n, ast.Constant)
            and isinstance(n.value, (int, float)) and not isinstance(n.value, bool)}
    assert nums <= {0, 1, 2, 1e-6}, nums


def test_rule_table_rows():
    table, rules = check.load_rules()
    for rid, row in rules.items():
        src = row["source"]
        assert src.get("title") and src.get("section"), rid
        assert "/" not in src["title"] or "sg13g2.lyp" in src["title"], f"{rid}: cite a title, not a path"
        assert row.get("kit_measured"), f"{rid}: where the kit's value came from"


def test_kit_lib_report(tmp_path):
    out = tmp_path / "kit.md"
    r = run_stqa("--kit-lib", "--report", out)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    _, rules = check.load_rules()
    for rid in rules:
        assert re.search(rf"^\| {rid} \|", text, re.M), rid
    assert "cells checked: 84" in text
    assert "table SITE_WIDTH 0.48, ROW_HEIGHT 3.78: equal" in text
    committed = (ROOT / "reports" / "stqa_kit.md").read_text()
    assert committed == text, "reports/stqa_kit.md is not the current --kit-lib output: run `make stqa-kit-report`, then `make views`"
