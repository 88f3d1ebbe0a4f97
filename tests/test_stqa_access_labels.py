"""stqa rule families ACCESS_POINTS (stqa/families/access.py) and LABELS_* (stqa/families/labels.py)
beyond the planted cases of tests/test_stqa_rules.py: the kit's technology LEF as an input that
must be there and readable, the access-point count a pin, the label names without a LEF, and
the least distance of a label from the pin shapes in both orders."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "stqa"))

import klayout.db as db  # noqa: E402

from stqa import check, spec as speclib  # noqa: E402
from stqa.families import access, labels  # noqa: E402
from stqa_harness import CASES, make_cases, run, run_stqa  # noqa: E402

SPEC = speclib.load()


@pytest.fixture(scope="module")
def cases():
    make_cases(CASES)
    return CASES


def cell_args(cases, *cells):
    return ["--gds", cases / "cases.gds", "--lef", cases / "cases.lef", "--spec", cases / "cases_spec.yaml",
            "--cell", *cells]


# ---- the kit's technology LEF: found through kit_root, and an input error when it is not usable

def tech_lef():
    return access.tech_lef_path(check.Context(0.001))


def fake_kit(tmp_path, text):
    """A $PDK_ROOT holding only the kit's technology LEF (text None: no file at all)."""
    real = tech_lef()
    rel = real.relative_to(speclib.kit_root(SPEC["kit"]["name"]).parent)
    p = tmp_path / rel
    p.parent.mkdir(parents=True)
    if text is not None:
        p.write_text(text)
    return tmp_path


def drop_layer(text, name):
    i = text.index(f"\nLAYER {name}\n")
    j = text.index(f"\nEND {name}\n") + len(f"\nEND {name}")
    return text[:i] + text[j:]


def no_statement(text, layer, kw):
    i = text.index(f"\nLAYER {layer}\n")
    j = text.index(f"\nEND {layer}\n")
    body = "\n".join(ln for ln in text[i:j].split("\n") if not ln.strip().startswith(kw))
    return text[:i] + body + text[j:]


@pytest.mark.parametrize("how,msg", [
    ("missing", "technology LEF is missing"),
    ("garbled_pitch", "not a number"),
    ("binary", "cannot read the kit's technology LEF"),
    ("truncated", "cannot read the kit's technology LEF"),
    ("no_metal1", "has no LAYER Metal1"),
    ("no_metal2", "has no LAYER Metal2"),
    ("no_pitch", "has no PITCH"),
    ("no_direction", "has no DIRECTION"),
    ("both_horizontal", "do not cross"),
    ("pitch_off_grid", "not a positive length on the database unit"),
])
def test_tech_lef_unusable_exit_2(cases, tmp_path, how, msg):
    text = tech_lef().read_text()
    bad = {
        "missing": None,
        "garbled_pitch": text.replace("PITCH\t\t0.48 ;", "PITCH\t\tx0.48 ;", 1),
        "binary": "\x00\x01LAYER\x00" * 40,
        "truncated": text[: text.index("END Metal2")],
        "no_metal1": drop_layer(text, "Metal1"),
        "no_metal2": drop_layer(text, "Metal2"),
        "no_pitch": no_statement(text, "Metal2", "PITCH"),
        "no_direction": no_statement(text, "Metal1", "DIRECTION"),
        "both_horizontal": text.replace("DIRECTION\tVERTICAL ;\n  PITCH\t\t0.48", "DIRECTION\tHORIZONTAL ;\n  PITCH\t\t0.48", 1),
        "pitch_off_grid": text.replace("PITCH\t\t0.48 ;", "PITCH\t\t0.4801 ;", 1),
    }[how]
    if bad is not None:
        assert bad != text, how
    root = fake_kit(tmp_path, bad)
    r = run_stqa(*cell_args(cases, "pass_base"), env={"PDK_ROOT": str(root)})
    assert r.returncode == 2, r.stdout + r.stderr
    assert "stqa: error:" in r.stderr and msg in r.stderr, r.stderr
    assert "FINDING" not in r.stdout


def test_tech_lef_copy_passes(cases, tmp_path):
    """The same run with an unchanged copy of the technology LEF in the stand-in kit passes: the
    failures above are the changed file's."""
    root = fake_kit(tmp_path, tech_lef().read_text())
    r = run_stqa(*cell_args(cases, "pass_base"), env={"PDK_ROOT": str(root)})
    assert r.returncode == 0, r.stdout + r.stderr


def test_tracks_of_the_kit():
    ctx = check.Context(0.001)
    assert access.tracks(ctx) == {"HORIZONTAL": (420, 0), "VERTICAL": (480, 0)}
    assert sorted(access.landings(ctx)) == [(105, 145), (145, 105)]


# ---- the number of access points a pin

def test_count_points_on_a_large_shape():
    """A 2 x 2 um pin shape at the origin: Metal2 tracks x 0.48, 0.96, 1.44 and Metal1 tracks y
    0.42 .. 1.68 hold a landing (x 0, 1.92 and y 0 do not: the landing would stick out)."""
    ctx = check.Context(0.001)
    assert access.count_points(db.Region(db.Box(0, 0, 2000, 2000)), ctx) == 3 * 4
    assert access.count_points(db.Region(), ctx) == 0
    # the crossing (0.48, 0.42) alone, each orientation
    assert access.count_points(db.Region(db.Box(335, 315, 625, 525)), ctx) == 1
    assert access.count_points(db.Region(db.Box(375, 275, 585, 565)), ctx) == 1
    assert access.count_points(db.Region(db.Box(340, 315, 625, 525)), ctx) == 0


def test_access_lines_and_counts(cases):
    r = run_stqa(*cell_args(cases, "pass_base", "access_two_a_fails", "access_two_b_fails", "labels_off_pin_left"))
    assert r.returncode == 1
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("stqa: access ")]
    assert lines == ["stqa: access access_two_a_fails A 0", "stqa: access access_two_a_fails B 1",
                     "stqa: access access_two_b_fails A 1", "stqa: access access_two_b_fails B 0",
                     "stqa: access labels_off_pin_left A 0", "stqa: access pass_base A 1"], r.stdout
    assert r.stdout.splitlines()[-1].startswith("stqa: 4 cell(s) checked")
    ly = check.read_gds(cases / "cases.gds")
    ctx = check.Context(ly.dbu)
    got = access.pin_access(ly, ["pass_base", "access_two_b_fails"], ctx)
    assert got == {("pass_base", "A"): 1, ("access_two_b_fails", "A"): 1, ("access_two_b_fails", "B"): 0}


def test_our_cells_access_lines():
    """Every signal pin of our cells gets its line (the numbers are the cell's, judged by
    ACCESS_POINTS; this test does not judge them)."""
    r = run(["make", "--no-print-directory", "cells"], timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    for cell, entry in SPEC["cells"].items():
        r = run_stqa("--gds", ROOT / "build" / "cells" / f"{cell}.gds", "--lef", ROOT / "views" / "lef" / "stqa.lef",
                     "--cell", cell)
        assert r.returncode in (0, 1), r.stdout + r.stderr
        pins = sorted(p for p in entry["pins"] if p not in (SPEC["supply"]["power_net"], SPEC["supply"]["ground_net"]))
        got = sorted(ln.split()[3] for ln in r.stdout.splitlines() if ln.startswith(f"stqa: access {cell} "))
        assert got == pins, r.stdout


# ---- label names without a LEF: the specification entry's pins

def test_label_names_without_lef(cases):
    ly = check.read_gds(cases / "cases.gds")
    ctx = check.Context(ly.dbu)
    P, G = ctx.power, ctx.ground

    def names(cell, entry):
        return sorted((f.rule, f.item) for f in check.check_cell(ly, cell, None, ctx, entry)
                      if f.rule == "LABELS_NAME")
    assert names("labels_renamed", {"pins": ["A", P, G]}) == [("LABELS_NAME", "AX")]
    assert names("labels_renamed", {"pins": ["AX", P, G]}) == []
    assert names("pass_base", {"pins": ["A", P, G]}) == []
    assert names("pass_base", {"pins": ["A", P]}) == [("LABELS_NAME", G)]
    # nothing to compare with: not measured, never a pass
    got = [f for f in check.check_cell(ly, "pass_base", None, ctx, {"taps": "own"}) if f.rule == "LABELS_NAME"]
    assert [(f.item, f.measured.startswith("not measured")) for f in got] == [("all", True)]


# ---- the least distance of a label from the pin shapes, both orders

@pytest.mark.parametrize("order", [1, -1])
def test_label_distance_is_the_least(order):
    near, far = db.Box(100, 0, 200, 100), db.Box(-500, 0, -300, 100)
    region = db.Region()
    for bx in [near, far][::order]:
        region.insert(bx)
    assert labels.distance(db.Point(205, 50), region) == pytest.approx(5)
    assert labels.distance(db.Point(200, 50), region) == 0
    assert labels.distance(db.Point(-250, 150), region) == pytest.approx((50 ** 2 + 50 ** 2) ** 0.5)
    assert labels.distance(db.Point(0, 0), db.Region()) is None


def test_kit_text_layers():
    """The kit_measured of LABELS_LAYER: the text layers of the kit's cells."""
    ly = check.read_gds(check.kit_library().file("gds"))
    seen = {}
    for c in ly.top_cells():
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for sh in c.shapes(li).each():
                if sh.is_text():
                    seen.setdefault((info.layer, info.datatype), []).append((c.name, sh.text.string))
    assert {k: len(v) for k, v in seen.items()} == {(8, 25): 452, (10, 25): 1, (63, 0): 2}
    assert seen[(10, 25)] == [("sg13g2_sdfbbp_1", "D")]
    assert sorted(t for _, t in seen[(63, 0)]) == ["dant", "dpant"]
