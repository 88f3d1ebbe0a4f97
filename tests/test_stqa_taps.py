"""stqa tap-policy family (stqa/families/taps.py): the Euclidean distance measure, the worst value
on unequal inputs in both orders, its planted cases' measured values, its inputs removed or
garbled, and the policy entries of the specification and of the rule table."""
import math
import re
import sys
from pathlib import Path

import pytest
import yaml
import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "stqa"))

from stqa import check, spec as speclib  # noqa: E402
from stqa.families import taps  # noqa: E402
from stqa_harness import make_cases  # noqa: E402

TABLE, RULES = check.load_rules()
METHOD = RULES["TAPS_NWELL_DIST"]["method"]
R = round(RULES["TAPS_NWELL_DIST"]["value"] / 0.001)          # the limit in 1 nm units
K = METHOD["subunits"]


def boxes(*bs):
    r = db.Region()
    for b in bs:
        r.insert(db.Box(*b))
    return r.merged()


# ---------------------------------------------------------------------------- distance measure

def test_convex_sum_equals_klayout_minkowski():
    circle = taps.inscribed_circle(20000, 64)
    for poly in ([(0, 0), (3000, 0), (3000, 700), (0, 700)], [(0, 0), (5000, 0), (1000, 4000)]):
        mine = db.Polygon([db.Point(x, y) for x, y in taps.convex_sum(taps._ccw(poly), circle)])
        ref = db.Polygon([db.Point(x, y) for x, y in poly]).minkowski_sum(
            db.Polygon([db.Point(x, y) for x, y in circle]), False)
        assert (db.Region(mine) ^ db.Region(ref)).is_empty()


def test_inscribed_circle_inside_the_circle():
    rho = R * K
    pts = taps.inscribed_circle(rho, METHOD["circle_vertices"])
    assert len(pts) == METHOD["circle_vertices"]
    assert max(math.hypot(x, y) for x, y in pts) <= rho
    assert (rho, 0) in pts and (0, rho) in pts and (-rho, 0) in pts and (0, -rho) in pts


def test_straight_distance_at_and_past_the_limit():
    tie = boxes((0, 0, 870, 300))
    assert taps.farthest(boxes((870 + R - 500, 0, 870 + R, 300)), tie, R, METHOD) is None
    d, beyond, (x, y) = taps.farthest(boxes((870 + R - 500, 0, 870 + R + 1, 300)), tie, R, METHOD)
    assert d == R + 1 and abs(x - (870 + R + 1)) < 1 and abs(y - 150) < 1
    assert beyond.bbox() == db.Box(870 + R, 0, 870 + R + 1, 300)


def _pairs(lo, hi, count=6):
    """Integer (dx, dy), dy from 1000 nm up, with lo < hypot(dx, dy) <= hi."""
    out = []
    for dy in range(1000, 12000, 7):
        dx = math.isqrt(int(hi * hi) - dy * dy)
        if lo < math.hypot(dx, dy) <= hi:
            out.append((dx, dy))
        if len(out) == count:
            break
    return out


def test_diagonal_distance_within_the_stated_accuracy():
    """Euclidean, diagonal to a tie corner: a point nearer than the limit less 0.00001 um is
    never flagged, a point farther than the limit always is (the row's stated accuracy)."""
    tie = boxes((-1000, -1000, 0, 0))
    inside = _pairs(R - 0.05, R - 0.01)
    outside = [(dx + 1, dy) for dx, dy in _pairs(R - 1, R) if math.hypot(dx + 1, dy) > R]
    assert inside and outside
    for dx, dy in inside:
        assert taps.farthest(boxes((dx - 100, dy - 100, dx, dy)), tie, R, METHOD) is None, (dx, dy)
    for dx, dy in outside:
        res = taps.farthest(boxes((dx - 100, dy - 100, dx, dy)), tie, R, METHOD)
        assert res is not None, (dx, dy)
        assert abs(res[0] - math.hypot(dx, dy)) < 0.02, (res[0], dx, dy)


def test_euclidean_not_chebyshev():
    """dx and dy each inside the limit, their Euclidean sum past it: flagged."""
    tie = boxes((-1000, -1000, 0, 0))
    dx = dy = int(R / math.sqrt(2)) + 1
    res = taps.farthest(boxes((dx - 100, dy - 100, dx, dy)), tie, R, METHOD)
    assert res is not None and abs(res[0] - math.hypot(dx, dy)) < 0.02


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_two_activ_both_orders(swap):
    """Two Activ pieces past the limit by 5 and 10 nm from their nearer tie (ties at both ends):
    the worst (10 nm) is reported, wherever it lies."""
    W = 2 * R + 4000
    ties = boxes((0, 0, 500, 300), (W - 500, 0, W, 300))
    dl, dr = (10, 5) if not swap else (5, 10)
    left = (500 + R + dl - 300, 0, 500 + R + dl, 300)
    right = (W - 500 - R - dr, 0, W - 500 - R - dr + 300, 300)
    d, beyond, (x, y) = taps.farthest(boxes(left, right), ties, R, METHOD)
    assert d == R + 10
    assert abs(x - (500 + R + 10 if not swap else W - 500 - R - 10)) < 1
    assert beyond.count() == 2


@pytest.mark.parametrize("swap", [False, True])
def test_nearest_of_two_ties_both_orders(swap):
    """One Activ point between two ties at unequal distances: its distance is the nearer one's."""
    near, far = R - 100, R + 100
    a = (0, 0, 10, 10)
    t1 = (-near - 300, 0, -near, 10)
    t2 = (10 + far, 0, 10 + far + 300, 10)
    ties = boxes(t1, t2) if not swap else boxes(*[(-x2 + 10, y1, -x1 + 10, y2) for x1, y1, x2, y2 in (t1, t2)])
    assert taps.farthest(boxes(a), ties, R, METHOD) is None
    d, _, _ = taps.farthest(boxes(a), ties, near - 50, METHOD)
    assert d == near + 10


# ---------------------------------------------------------------------------- planted cases

@pytest.fixture(scope="module")
def case_findings(tmp_path_factory):
    out = tmp_path_factory.mktemp("stqa_cases")
    cases = make_cases(out)
    names = [n for n in cases if n.startswith(("taps_", "pass_taps"))]
    _, found = check.check_files(out / "cases.gds", out / "cases.lef", names, spec_path=out / "cases_spec.yaml")
    return out, {(f.cell, f.rule): f for f in found}


@pytest.mark.parametrize("kind,rule,tie", [("nwell", "TAPS_NWELL_DIST", "ntap"),
                                           ("substrate", "TAPS_SUBSTRATE_DIST", "ptap")])
def test_planted_distances_measured(case_findings, kind, rule, tie):
    _, f = case_findings
    assert (f"taps_{kind}_dist_at_limit", rule) not in f
    assert (f"taps_{kind}_dist_diag_in", rule) not in f
    assert f[(f"taps_{kind}_dist_past_limit", rule)].measured.startswith(f"20.005 from the nearest {tie}, at (20.875, ")
    assert f[(f"taps_{kind}_dist_diag_out", rule)].measured.startswith("20.0043 ")
    # the worst of two in both orders: 20.01, at the left Activ's right edge or the right's left
    left = f[(f"taps_{kind}_dist_two_left_worse", rule)]
    right = f[(f"taps_{kind}_dist_two_right_worse", rule)]
    assert left.measured.startswith("20.01 ") and "at (20.88, " in left.measured
    assert right.measured.startswith("20.01 ") and "at (22.8, " in right.measured
    for x in (left, right):
        assert len(x.boxes) == 2


def test_planted_tie_reasons(case_findings):
    _, f = case_findings
    want = {
        ("taps_ntap_missing", "TAPS_NTAP"): "no Activ under the VDD rail",
        ("taps_ntap_in_psd", "TAPS_NTAP"): "Activ under the VDD rail is in pSD",
        ("taps_ntap_not_under", "TAPS_NTAP"): "ntap not under the VDD rail",
        ("taps_ntap_no_cont", "TAPS_NTAP"): "ntap under the VDD rail has no Cont",
        ("taps_ntap_cont_off_rail", "TAPS_NTAP"): "ntap's Cont not inside the VDD rail's Metal1",
        ("taps_ptap_missing", "TAPS_PTAP"): "no Activ under the VSS rail",
        ("taps_ptap_no_psd", "TAPS_PTAP"): "Activ under the VSS rail is not in pSD",
        ("taps_ptap_not_under", "TAPS_PTAP"): "ptap not under the VSS rail",
        ("taps_ptap_no_cont", "TAPS_PTAP"): "ptap under the VSS rail has no Cont",
        ("taps_ptap_cont_off_rail", "TAPS_PTAP"): "ptap's Cont not inside the VSS rail's Metal1",
        ("taps_tapless_strapped", "TAPS_TAPLESS"): "1 tie Activ joined to it through Cont",
        ("taps_tapless_activ_under", "TAPS_TAPLESS"): "1 Activ under the rail",
        ("taps_policy_unknown", "TAPS_POLICY"): "'shared'",
        ("taps_policy_missing", "TAPS_POLICY"): "missing",
    }
    for key, text in want.items():
        assert text in f[key].measured, (key, f[key].measured)
        if key[1] != "TAPS_POLICY":
            assert f[key].boxes, key       # the finding says where


# ---------------------------------------------------------------------------- inputs removed or garbled

def _table_copy(tmp_path, edit):
    t = yaml.safe_load(check.RULES_FILE.read_text())
    edit(t)
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(t))
    return p


def _wide_case(case_findings):
    out, _ = case_findings
    return [out / "cases.gds", out / "cases.lef", ["taps_nwell_dist_at_limit"]], out / "cases_spec.yaml"


@pytest.mark.parametrize("edit", ["no_row", "no_method", "no_nwell_layer", "other_policy"])
def test_garbled_table_fails(case_findings, tmp_path, edit):
    def f(t):
        rows = {r["id"]: r for r in t["rules"]}
        if edit == "no_row":
            t["rules"] = [r for r in t["rules"] if r["id"] != "TAPS_NWELL_DIST"]
        elif edit == "no_method":
            del rows["TAPS_NWELL_DIST"]["method"]
        elif edit == "no_nwell_layer":
            del t["layers"]["nwell"]
        else:
            rows["TAPS_POLICY"]["value"] = "own tapless shared"
    p = _table_copy(tmp_path, f)
    args, spec = _wide_case(case_findings)
    match = {"no_row": "TAPS_NWELL_DIST", "no_method": "method", "no_nwell_layer": "nwell",
             "other_policy": "TAPS_POLICY"}[edit]
    with pytest.raises((KeyError, check.InputError), match=match):
        check.check_files(*args, rules_path=p, spec_path=spec)


def test_changed_limit_changes_the_verdict(case_findings, tmp_path):
    """The limit is the table's: one grid step less fails the case at the limit."""
    def f(t):
        for r in t["rules"]:
            if r["id"] == "TAPS_NWELL_DIST":
                r["value"] = round(r["value"] - 0.005, 3)
    args, spec = _wide_case(case_findings)
    _, found = check.check_files(*args, rules_path=_table_copy(tmp_path, f), spec_path=spec)
    assert [x.rule for x in found] == ["TAPS_NWELL_DIST"], [x.line() for x in found]
    assert found[0].measured.startswith("20 from")


def test_kit_cell_without_entry_is_a_finding():
    ly = check.read_gds(check.kit_library().file("gds"))
    ctx = check.Context(ly.dbu)
    rules = {f.rule for f in check.check_cell(ly, "sg13g2_inv_1", None, ctx, {})}
    assert "TAPS_POLICY" in rules
    rules = {f.rule for f in check.check_cell(ly, "sg13g2_inv_1", None, ctx, TABLE["kit_cell_entry"])}
    assert not {r for r in rules if r.startswith("TAPS_")}


# ---------------------------------------------------------------------------- policy entries

def test_specification_cells_declare_a_policy():
    allowed = RULES["TAPS_POLICY"]["value"].split()
    cells = check.spec_entries(speclib.load())
    assert cells
    for name, entry in cells.items():
        assert entry.get("taps") in allowed, name


def test_kit_cell_entry_and_report():
    assert TABLE["kit_cell_entry"]["taps"] == "own"
    text = (ROOT / "reports" / "stqa_kit.md").read_text()
    assert "tap policy of the kit's cells: taps: own" in text
    for rid in ("TAPS_POLICY", "TAPS_NTAP", "TAPS_PTAP", "TAPS_NWELL_DIST", "TAPS_SUBSTRATE_DIST"):
        assert re.search(rf"^\| {rid} \| .* \| 84 \| 0 \| 0 \|$", text, re.M), rid
    assert re.search(r"^\| TAPS_TAPLESS \| .* \| - \| - \| not applied: tap policy own \|$", text, re.M)
