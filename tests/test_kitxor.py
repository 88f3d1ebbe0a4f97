"""stqa.kitxor: our cell equals no kit cell; a kit cell copied under a new name (made here, under
build/, never committed) is reported equal, mirrored or with a widened boundary too; one grid step
of difference is not equal; unreadable inputs exit 2."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stqa import check, kitxor, spec as speclib  # noqa: E402

WORK = ROOT / "build" / "stqa_kitxor"
SPEC = speclib.load()
CELLS = list(SPEC["cells"])
KIT_CELL = "sg13g2_mux2_1"      # same prBoundary size as the flip-flop (4.8 x 3.78)
KIT_CELL2 = "sg13g2_dfrbpq_1"
TABLE, RULES = check.load_rules()
LAYERS = {k: tuple(v["layer"]) for k, v in TABLE["layers"].items()}
STEP = round(RULES["MFG_GRID"]["value"] * 1000)     # database units (0.001 um) of one grid step
SITE = round(RULES["SITE_WIDTH"]["value"] * 1000)


def run_xor(gds, cell, *extra):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "stqa.kitxor", "--gds", str(gds), "--cell", cell, *extra],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def kit_layout():
    return check.read_gds(check.kit_library().file("gds"))


def copy_of_kit_cell(src_name, new_name, path, trans=None, edit=None):
    """A copy of a kit cell under a new name, written to path (under build/) for this test only."""
    kly = kit_layout()
    ly = db.Layout()
    ly.dbu = kly.dbu
    c = ly.create_cell(new_name)
    c.copy_tree(kly.cell(src_name))
    if trans is not None:
        c.transform(trans)
    if edit:
        edit(ly, c)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def layout():
    env = dict(os.environ, PYTHON_EXE=sys.executable)
    r = subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=600)
    assert r.returncode == 0, f"make cells failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    files = [ROOT / "build" / "cells" / f"{c}.gds" for c in CELLS]
    for f in files:
        assert f.is_file(), f"{f} not made by `make cells`"
    return files


def test_our_cells_equal_no_kit_cell(layout):
    for gds, cell in zip(layout, CELLS):
        r = run_xor(gds, cell, "--out", WORK / f"{cell}.txt")
        assert r.returncode == 0, r.stdout + r.stderr
        assert f"kitxor: PASS: no kit cell equals {cell}" in r.stdout
        assert "against 84 cells" in r.stdout


@pytest.mark.parametrize("src,tag", [(KIT_CELL, "r0"), (KIT_CELL, "my"), (KIT_CELL, "mx"), (KIT_CELL2, "r0")])
def test_kit_copy_is_equal(src, tag):
    """A copy, also mirrored in place about its boundary's vertical (MY) or horizontal (MX) axis."""
    kly = kit_layout()
    bb = next(iter(kly.cell(src).shapes(kly.layer(*LAYERS["boundary"])).each())).bbox()
    trans = {"r0": None,
             "my": db.Trans(db.Trans.M90, db.Vector(bb.right + bb.left, 0)),
             "mx": db.Trans(db.Trans.M0, db.Vector(0, bb.top + bb.bottom))}[tag]
    gds = copy_of_kit_cell(src, "stqa_kitcopy", WORK / f"kitcopy_{src}_{tag}.gds", trans)
    r = run_xor(gds, "stqa_kitcopy")
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"kitxor: FAIL: stqa_kitcopy equals kit cell(s) {src}" in r.stdout


def test_kit_copy_with_wider_boundary_is_equal():
    """A different prBoundary size does not hide a copy: the bounding-box comparison XORs it."""
    def widen(ly, c):
        li = ly.find_layer(*LAYERS["boundary"])
        b = next(iter(c.shapes(li).each()))
        bb = b.bbox()
        b.box = db.Box(bb.left, bb.bottom, bb.right + SITE, bb.top)
    gds = copy_of_kit_cell(KIT_CELL2, "stqa_kitcopy", WORK / "kitcopy_wide.gds", edit=widen)
    r = run_xor(gds, "stqa_kitcopy")
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"equals kit cell(s) {KIT_CELL2}" in r.stdout


@pytest.mark.parametrize("layer", TABLE["kitxor"]["layers"])
def test_one_grid_step_off_is_not_equal(layer):
    """One shape of one compared layer moved by one grid step (0.005 um): no longer equal."""
    def nudge(ly, c):
        li = ly.find_layer(*LAYERS[layer])
        sh = next(iter(c.shapes(li).each()))
        sh.transform(db.Trans(db.Vector(STEP, 0)))
    gds = copy_of_kit_cell(KIT_CELL, "stqa_kitnear", WORK / f"kitnear_{layer}.gds", edit=nudge)
    r = run_xor(gds, "stqa_kitnear")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "kitxor: PASS" in r.stdout
    assert f"closest kit cell: {KIT_CELL}," in r.stdout


def test_closest_in_both_orders():
    a = kitxor.Result("a", "same size", xor_um2={"activ": 1.0, "gatpoly": 0.0, "metal1": 0.0})
    b = kitxor.Result("b", "same size", xor_um2={"activ": 0.5, "gatpoly": 2.0, "metal1": 0.0})
    c = kitxor.Result("c", "bbox")
    assert kitxor.closest([a, b, c]).kit_cell == "a"
    assert kitxor.closest([c, b, a]).kit_cell == "a"
    assert kitxor.closest([c]) is None


def test_unreadable_inputs_exit_2(tmp_path):
    WORK.mkdir(parents=True, exist_ok=True)
    garbled = WORK / "garbled.gds"
    garbled.write_bytes(b"not a stream\n" * 30)
    assert run_xor(WORK / "missing.gds", "x").returncode == 2
    r = run_xor(garbled, "x")
    assert r.returncode == 2 and "cannot read GDS" in r.stderr
    gds = copy_of_kit_cell(KIT_CELL, "stqa_kitcopy", WORK / "kitcopy_for_errors.gds")
    r = run_xor(gds, "no_such_cell")
    assert r.returncode == 2 and "not in the GDS" in r.stderr
    r = run_xor(gds, "stqa_kitcopy", "--kit", "nokit")
    assert r.returncode == 2 and "unknown kit 'nokit'" in r.stderr

    def strip_activ(ly, c):
        c.shapes(ly.find_layer(*LAYERS["activ"])).clear()
    gds = copy_of_kit_cell(KIT_CELL, "stqa_noactiv", WORK / "noactiv.gds", edit=strip_activ)
    r = run_xor(gds, "stqa_noactiv")
    assert r.returncode == 2 and "no shapes on ['activ']" in r.stderr
