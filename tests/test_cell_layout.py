"""Layout of stqa_tspc_dff_1 (cells/layout/stqa_tspc_dff_1.py, make target `cells`).

Checks on the built GDS: one flat cell named as in the specification, one prBoundary box from
the origin, height = the row height and width a multiple of the site width (both from the stqa
rule table, stqa/rules.yaml), a label on Metal1 text (8/25) for every pin of the specification
(and no other), each inside a Metal1 pin shape (8/2) that holds no other pin's label and is
covered by Metal1 drawing, no PCell or library reference, and the same geometry from two runs.
Pin shapes are drawn as rectangles; a pin shape is the merged 8/2 region (rectangles that abut
or overlap form one shape), as the LEF generator and stqa read it, and every such shape holds
exactly one label.
The hand schematic's .SUBCKT line follows the specification's declared pin order.
The built stqa_tspc_div2_1 (cells/layout/stqa_tspc_div2_1.py, on the same drawing module) gets
the same checks of its cell, script determinism and schematic header, and one planted fault;
so does the built stqa_div2_1 (cells/layout/stqa_div2_1.py), whose nets F and C run on Metal2:
its Metal2 lies inside the boundary and no layer above Via1 is drawn.

Each check is also run on planted faults (copies edited here) that must fail, with cases just
past each limit on both sides.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from stqa import spec as stqa_spec

ROOT = Path(__file__).resolve().parent.parent
CELL = "stqa_tspc_dff_1"
SCRIPT = ROOT / "cells" / "layout" / f"{CELL}.py"
CDL = ROOT / "cells" / "netlist" / f"{CELL}.cdl"
RULES = ROOT / "stqa" / "rules.yaml"
BUILT = ROOT / "build" / "cells" / f"{CELL}.gds"
PY = os.environ.get("PYTHON_EXE") or sys.executable

L_BOUNDARY = (189, 4)
L_M1 = (8, 0)
L_M1_PIN = (8, 2)
L_M1_TEXT = (8, 25)


# ----------------------------------------------------------------------------------------
# figures from the specification and the rule table
# ----------------------------------------------------------------------------------------
def rule_values(path=RULES, ids=("ROW_HEIGHT", "SITE_WIDTH", "MFG_GRID")):
    """Values of the named rows of the stqa rule table; a missing row is an error."""
    with open(path) as f:
        table = yaml.safe_load(f)
    rows = {r.get("id"): r for r in (table or {}).get("rules", []) if isinstance(r, dict)}
    out = {}
    for rid in ids:
        if rid not in rows or not isinstance(rows[rid].get("value"), (int, float)):
            raise KeyError(f"{path}: rule table has no numeric row '{rid}'")
        out[rid] = float(rows[rid]["value"])
    return out


def cell_pins(spec=None):
    spec = spec or stqa_spec.load()
    try:
        return list(spec["cells"][CELL]["pins"])
    except (KeyError, TypeError):
        raise KeyError(f"spec/spec.yaml: no cells: {CELL}: pins")


# ----------------------------------------------------------------------------------------
# the checker
# ----------------------------------------------------------------------------------------
def check_layout(gds, cell_name, pins, row_h, site_w):
    """Problems found in the GDS (an empty list is a pass)."""
    gds = Path(gds)
    if not gds.is_file():
        return [f"no GDS file {gds}"]
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # an unreadable file is a failure, never a skip
        return [f"cannot read {gds}: {e}"]
    problems = []
    dbu = ly.dbu
    cells = list(ly.each_cell())
    for c in cells:
        if c.is_pcell_variant() or c.is_library_cell() or c.is_proxy():
            problems.append(f"cell {c.name} is a PCell or library reference")
    tops = list(ly.top_cells())
    if len(cells) != 1 or len(tops) != 1:
        problems.append(f"expected one flat cell, found {[c.name for c in cells]}")
    top = ly.cell(cell_name)
    if top is None:
        return problems + [f"no cell named {cell_name}"]
    if top.child_instances() != 0:
        problems.append(f"{cell_name} holds {top.child_instances()} instance(s)")

    def shapes(layer):
        li = ly.find_layer(*layer)
        return [] if li is None else list(top.shapes(li).each())

    # boundary
    bnd = shapes(L_BOUNDARY)
    if len(bnd) != 1 or not (bnd[0].is_box() or (bnd[0].is_polygon() and bnd[0].polygon.is_box())):
        problems.append(f"expected one box on {L_BOUNDARY}, found {len(bnd)} shape(s)")
    else:
        b = bnd[0].bbox()
        if (b.left, b.bottom) != (0, 0):
            problems.append(f"boundary origin {b.left * dbu:.3f},{b.bottom * dbu:.3f} is not 0,0")
        h_db = round(row_h / dbu)
        s_db = round(site_w / dbu)
        if b.height() != h_db:
            problems.append(f"height {b.height() * dbu:.3f} is not the row height {row_h}")
        if b.width() <= 0 or b.width() % s_db != 0:
            problems.append(f"width {b.width() * dbu:.3f} is not a multiple of the site {site_w}")

    # pins and labels: each drawn pin shape a rectangle; rectangles that abut or overlap form
    # one pin shape (the merged region)
    if any(not (s.is_box() or (s.is_polygon() and s.polygon.is_box())) for s in shapes(L_M1_PIN)):
        problems.append(f"a pin shape on {L_M1_PIN} is not a rectangle")
    pin_region = db.Region()
    for s in shapes(L_M1_PIN):
        if not s.is_text():
            pin_region.insert(s.polygon)
    pin_polys = sorted(pin_region.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(*L_M1))) if ly.find_layer(*L_M1) is not None else db.Region()
    m1.merge()
    texts = [s for s in shapes(L_M1_TEXT) if s.is_text()]
    names = [t.text_string for t in texts]
    for p in pins:
        if names.count(p) != 1:
            problems.append(f"pin {p}: {names.count(p)} label(s) on {L_M1_TEXT}, expected 1")
    for n in sorted(set(names) - set(pins)):
        problems.append(f"label {n} on {L_M1_TEXT} is not a pin of the specification")
    owner = {}
    for t in texts:
        pos = db.Point(t.text.x, t.text.y)
        inside = [i for i, p in enumerate(pin_polys) if p.inside(pos)]
        if not inside:
            problems.append(f"label {t.text_string} at {pos.x * dbu:.3f},{pos.y * dbu:.3f} "
                            f"is in no pin shape on {L_M1_PIN}")
        for i in inside:
            owner.setdefault(i, set()).add(t.text_string)
    for i, p in enumerate(pin_polys):
        got = owner.get(i, set())
        if len(got) != 1:
            problems.append(f"pin shape {p} holds labels {sorted(got)}, expected exactly one")
        if not (db.Region(p) - m1).is_empty():
            problems.append(f"pin shape {p} is not covered by Metal1 drawing {L_M1}")
    return problems


def geometry(gds):
    """Canonical geometry of a GDS: sorted (cell, layer, datatype, shape) strings."""
    ly = db.Layout()
    ly.read(str(gds))
    out = []
    for c in ly.each_cell():
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for s in c.shapes(li).each():
                if s.is_text():
                    txt = f"text {s.text_string} {s.text.x},{s.text.y}"
                else:
                    txt = str(db.Region(s.polygon if not s.is_box() else s.box).merged())
                out.append((c.name, info.layer, info.datatype, txt))
        for inst in c.each_inst():
            out.append((c.name, -1, -1, f"inst {inst.cell.name} {inst.cell_inst}"))
    return sorted(out)


def geometry_diff(a, b):
    """Entries of geometry(a) not in geometry(b) and the reverse (empty when identical)."""
    ga, gb = geometry(a), geometry(b)
    sa, sb = set(ga), set(gb)
    return sorted(sa - sb) + sorted(sb - sa) + ([] if len(ga) == len(gb) else ["count differs"])


def subckt_problems(cdl_text, cell_name, pins, directions):
    """The .SUBCKT line must list the declared pins in order; *.PININFO must give each pin."""
    lines = [l.strip() for l in cdl_text.splitlines()]
    sub = [l for l in lines if l.upper().startswith(".SUBCKT ") and l.split()[1] == cell_name]
    if len(sub) != 1:
        return [f"{len(sub)} .SUBCKT lines for {cell_name}"]
    problems = []
    ports = sub[0].split()[2:]
    if ports != pins:
        problems.append(f".SUBCKT ports {ports} differ from the declared pin order {pins}")
    i = lines.index(sub[0])
    info = lines[i + 1] if i + 1 < len(lines) else ""
    if not info.upper().startswith("*.PININFO"):
        return problems + ["no *.PININFO line after the .SUBCKT line"]
    code = {"input": "I", "output": "O", "inout": "B"}
    got = dict(tok.split(":", 1) for tok in info.split()[1:] if ":" in tok)
    want = {p: code[directions[p]] for p in pins}
    if got != want:
        problems.append(f"*.PININFO {got} differs from the specification {want}")
    return problems


# ----------------------------------------------------------------------------------------
# fixtures
# ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def figures():
    r = rule_values()
    return {"pins": cell_pins(), "row_h": r["ROW_HEIGHT"], "site_w": r["SITE_WIDTH"],
            "grid": r["MFG_GRID"]}


@pytest.fixture(scope="module")
def built():
    """Build through the project's make target (as a fresh clone would)."""
    res = subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    assert BUILT.is_file(), f"make cells did not write {BUILT}"
    return BUILT


def run_script(out, script=SCRIPT):
    res = subprocess.run([PY, str(script), str(out)], capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    # the script warns when a relation its drawing relies on does not hold: none may
    assert "warning" not in res.stderr, res.stderr
    return out


def assert_two_runs_same_geometry(script, built_gds, tmp_path):
    """Two runs of a cell's drawing script give the same non-empty geometry, that of the built
    cell."""
    a = run_script(tmp_path / "a.gds", script)
    b = run_script(tmp_path / "b.gds", script)
    assert geometry(a), "empty geometry"
    assert geometry_diff(a, b) == []
    assert geometry_diff(a, built_gds) == []


def edit_copy(src, dst, fn):
    ly = db.Layout()
    ly.read(str(src))
    fn(ly, ly.cell(CELL))
    ly.write(str(dst))
    return dst


def check(gds, f):
    return check_layout(gds, CELL, f["pins"], f["row_h"], f["site_w"])


def um(ly, v):
    return int(round(v / ly.dbu))


# ----------------------------------------------------------------------------------------
# the built cell
# ----------------------------------------------------------------------------------------
def test_built_cell_passes(built, figures):
    assert check(built, figures) == []


def test_two_runs_same_geometry(built, tmp_path):
    assert_two_runs_same_geometry(SCRIPT, built, tmp_path)


def test_schematic_port_order():
    spec = stqa_spec.load()
    c = spec["cells"][CELL]
    assert subckt_problems(CDL.read_text(), CELL, list(c["pins"]), c["directions"]) == []


# ----------------------------------------------------------------------------------------
# planted faults: inputs removed or garbled
# ----------------------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path, figures):
    assert check(tmp_path / "none.gds", figures)


def test_garbled_gds_fails(tmp_path, figures, built):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(built.read_bytes()[:200] + b"\x00garbage" * 10)
    assert check(bad, figures)


def test_rule_table_without_row_fails(tmp_path):
    t = yaml.safe_load(RULES.read_text())
    t["rules"] = [r for r in t["rules"] if r.get("id") != "ROW_HEIGHT"]
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(t))
    with pytest.raises(KeyError):
        rule_values(p)
    with pytest.raises(KeyError):
        cell_pins({"cells": {}})


def test_wrong_cell_name_fails(built, figures):
    assert check_layout(built, "nokit_cell", figures["pins"], figures["row_h"], figures["site_w"])


# ----------------------------------------------------------------------------------------
# planted faults: boundary just past its limits on each side
# ----------------------------------------------------------------------------------------
def _set_boundary(dx0=0.0, dy0=0.0, dx1=0.0, dy1=0.0):
    def fn(ly, c):
        li = ly.find_layer(*L_BOUNDARY)
        b = db.Region(c.shapes(li)).bbox()
        c.shapes(li).clear()
        c.shapes(li).insert(db.Box(b.left + um(ly, dx0), b.bottom + um(ly, dy0),
                                   b.right + um(ly, dx1), b.top + um(ly, dy1)))
    return fn


@pytest.mark.parametrize("sign", [-1, 1])
def test_height_off_by_one_grid_fails(built, tmp_path, figures, sign):
    bad = edit_copy(built, tmp_path / "h.gds", _set_boundary(dy1=sign * figures["grid"]))
    assert any("height" in p for p in check(bad, figures))


@pytest.mark.parametrize("sign", [-1, 1])
def test_width_off_by_one_grid_fails(built, tmp_path, figures, sign):
    bad = edit_copy(built, tmp_path / "w.gds", _set_boundary(dx1=sign * figures["grid"]))
    assert any("width" in p for p in check(bad, figures))


def test_width_one_site_more_passes(built, tmp_path, figures):
    ok = edit_copy(built, tmp_path / "w2.gds", _set_boundary(dx1=figures["site_w"]))
    assert check(ok, figures) == []


@pytest.mark.parametrize("d", [(-1, 0), (1, 0), (0, -1), (0, 1)])
def test_origin_moved_fails(built, tmp_path, figures, d):
    dx, dy = d[0] * figures["grid"], d[1] * figures["grid"]
    bad = edit_copy(built, tmp_path / "o.gds", _set_boundary(dx, dy, dx, dy))
    assert any("origin" in p for p in check(bad, figures))


def test_no_boundary_fails(built, tmp_path, figures):
    bad = edit_copy(built, tmp_path / "nb.gds",
                    lambda ly, c: c.shapes(ly.find_layer(*L_BOUNDARY)).clear())
    assert check(bad, figures)


def test_two_boundaries_fail(built, tmp_path, figures):
    def fn(ly, c):
        li = ly.find_layer(*L_BOUNDARY)
        c.shapes(li).insert(db.Region(c.shapes(li)).bbox())
    bad = edit_copy(built, tmp_path / "b2.gds", fn)
    assert check(bad, figures)


# ----------------------------------------------------------------------------------------
# planted faults: pins and labels
# ----------------------------------------------------------------------------------------
def _texts(ly, c):
    return [s for s in c.shapes(ly.find_layer(*L_M1_TEXT)).each() if s.is_text()]


def _pin_box_of(ly, c, name):
    t = [s for s in _texts(ly, c) if s.text_string == name][0]
    pos = db.Point(t.text.x, t.text.y)
    return [s.bbox() for s in c.shapes(ly.find_layer(*L_M1_PIN)).each() if s.bbox().contains(pos)][0]


@pytest.mark.parametrize("pin", ["D", "CLK", "Q", "VDD", "VSS"])
def test_missing_label_fails(built, tmp_path, figures, pin):
    assert pin in figures["pins"]

    def fn(ly, c):
        for s in _texts(ly, c):
            if s.text_string == pin:
                s.delete()
    bad = edit_copy(built, tmp_path / "nl.gds", fn)
    assert any(pin in p for p in check(bad, figures))


@pytest.mark.parametrize("pin", ["D", "CLK", "Q"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_label_just_outside_pin_fails_and_on_edge_passes(built, tmp_path, figures, pin, side):
    ly0 = db.Layout()
    ly0.read(str(built))
    b = _pin_box_of(ly0, ly0.cell(CELL), pin)
    g = um(ly0, figures["grid"])
    on_edge = {"left": (b.left, b.center().y), "right": (b.right, b.center().y),
               "bottom": (b.center().x, b.bottom), "top": (b.center().x, b.top)}[side]
    step = {"left": (-g, 0), "right": (g, 0), "bottom": (0, -g), "top": (0, g)}[side]

    def mover(x, y):
        def fn(ly, c):
            for s in _texts(ly, c):
                if s.text_string == pin:
                    t = s.text
                    t.trans = db.Trans(x, y)
                    s.text = t
        return fn
    ok = edit_copy(built, tmp_path / "edge.gds", mover(*on_edge))
    assert check(ok, figures) == []
    bad = edit_copy(built, tmp_path / "out.gds", mover(on_edge[0] + step[0], on_edge[1] + step[1]))
    assert any(pin in p for p in check(bad, figures))


def test_label_on_wrong_datatype_fails(built, tmp_path, figures):
    def fn(ly, c):
        for s in _texts(ly, c):
            if s.text_string == "D":
                c.shapes(ly.layer(*L_M1)).insert(s.text)
                s.delete()
    bad = edit_copy(built, tmp_path / "dt.gds", fn)
    assert any("D" in p for p in check(bad, figures))


def test_pin_shape_removed_fails(built, tmp_path, figures):
    def fn(ly, c):
        b = _pin_box_of(ly, c, "CLK")
        for s in c.shapes(ly.find_layer(*L_M1_PIN)).each():
            if s.bbox() == b:
                s.delete()
    bad = edit_copy(built, tmp_path / "np.gds", fn)
    assert any("CLK" in p for p in check(bad, figures))


def _pin_rects_of(ly, c, name):
    """The drawn pin rectangles of one pin: the one holding its label first, then those that
    abut or overlap it."""
    first = _pin_box_of(ly, c, name)
    boxes = [s.bbox() for s in c.shapes(ly.find_layer(*L_M1_PIN)).each()]
    return [first] + [b for b in boxes if b != first and b.touches(first)]


def test_clk_pin_has_two_abutting_rectangles(built):
    """The CLK pin is drawn as two rectangles that abut (the case the merged reading of pin
    shapes is for); the tests below damage the second one."""
    ly = db.Layout()
    ly.read(str(built))
    rects = _pin_rects_of(ly, ly.cell(CELL), "CLK")
    assert len(rects) == 2 and not rects[0].overlaps(rects[1]), rects


@pytest.mark.parametrize("gap_grid", [0, 1])
def test_unlabelled_pin_rectangle_abutting_passes_apart_fails(built, tmp_path, figures, gap_grid):
    """CLK's second pin rectangle (no label of its own) cut back from the labelled one by
    `gap_grid` grid steps on the side where they abut, its Metal1 left as drawn: abutting (0)
    it is part of the CLK pin shape and passes; one grid step apart it is a pin shape without
    a label and fails."""
    def fn(ly, c):
        first, second = _pin_rects_of(ly, c, "CLK")
        g = um(ly, figures["grid"]) * gap_grid
        cut = db.Box(second)
        if second.right == first.left:
            cut = db.Box(second.left, second.bottom, second.right - g, second.top)
        elif second.left == first.right:
            cut = db.Box(second.left + g, second.bottom, second.right, second.top)
        elif second.top == first.bottom:
            cut = db.Box(second.left, second.bottom, second.right, second.top - g)
        elif second.bottom == first.top:
            cut = db.Box(second.left, second.bottom + g, second.right, second.top)
        else:
            raise AssertionError(f"CLK pin rectangles {first} {second} do not abut")
        li = ly.find_layer(*L_M1_PIN)
        for s in c.shapes(li).each():
            if s.bbox() == second:
                s.delete()
        c.shapes(li).insert(cut)
    copy = edit_copy(built, tmp_path / f"gap{gap_grid}.gds", fn)
    problems = check(copy, figures)
    if gap_grid == 0:
        assert problems == []
    else:
        assert any("holds labels [], expected exactly one" in p for p in problems), problems


def test_two_labels_in_one_pin_fail(built, tmp_path, figures):
    def fn(ly, c):
        b = _pin_box_of(ly, c, "D")
        for s in _texts(ly, c):
            if s.text_string == "CLK":
                t = s.text
                t.trans = db.Trans(b.center().x, b.center().y)
                s.text = t
    bad = edit_copy(built, tmp_path / "two.gds", fn)
    assert check(bad, figures)


def test_extra_label_fails(built, tmp_path, figures):
    def fn(ly, c):
        b = _pin_box_of(ly, c, "Q")
        c.shapes(ly.find_layer(*L_M1_TEXT)).insert(db.Text("QN", db.Trans(b.center().x, b.center().y)))
    bad = edit_copy(built, tmp_path / "extra.gds", fn)
    assert any("QN" in p for p in check(bad, figures))


def test_pin_not_covered_by_metal_fails(built, tmp_path, figures):
    def fn(ly, c):
        b = _pin_box_of(ly, c, "D")
        li = ly.find_layer(*L_M1)
        r = db.Region(c.shapes(li)) - db.Region(db.Box(b.left, b.bottom, b.left + um(ly, 0.005), b.top))
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    bad = edit_copy(built, tmp_path / "cov.gds", fn)
    assert any("covered" in p for p in check(bad, figures))


# ----------------------------------------------------------------------------------------
# planted faults: PCell / library references and sub-cells
# ----------------------------------------------------------------------------------------
class _Square(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("s", self.TypeDouble, "side", default=0.2)

    def produce_impl(self):
        li = self.layout.layer(*L_M1)
        d = int(round(self.s / self.layout.dbu))
        self.cell.shapes(li).insert(db.Box(0, 0, d, d))


class _TestLib(db.Library):
    def __init__(self):
        self.description = "planted PCell library for tests"
        self.layout().register_pcell("SQUARE", _Square())
        self.register("stqa_test_pcells")


def test_pcell_reference_fails(built, tmp_path, figures):
    _TestLib()

    def fn(ly, c):
        v = ly.create_cell("SQUARE", "stqa_test_pcells", {"s": 0.2})
        c.insert(db.CellInstArray(v.cell_index(), db.Trans(0, 0)))
    bad = edit_copy(built, tmp_path / "pc.gds", fn)
    probs = check(bad, figures)
    assert any("PCell" in p or "instance" in p for p in probs)
    # read back in a fresh process (no such library there): still refused
    code = ("import sys; sys.path.insert(0, %r); import tests.test_cell_layout as t, stqa.spec;"
            "r=t.rule_values(); p=t.check_layout(%r, t.CELL, t.cell_pins(), r['ROW_HEIGHT'],"
            " r['SITE_WIDTH']); print(p); sys.exit(0 if p else 1)") % (str(ROOT), str(bad))
    res = subprocess.run([PY, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert res.returncode == 0, res.stdout + res.stderr


def test_subcell_instance_fails(built, tmp_path, figures):
    def fn(ly, c):
        sub = ly.create_cell("nokit_sub")
        sub.shapes(ly.layer(*L_M1)).insert(db.Box(0, 0, 200, 200))
        c.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, 0)))
    bad = edit_copy(built, tmp_path / "sub.gds", fn)
    assert any("instance" in p or "flat" in p for p in check(bad, figures))


# ----------------------------------------------------------------------------------------
# planted faults: determinism comparison and schematic header
# ----------------------------------------------------------------------------------------
def test_geometry_diff_sees_one_grid_step(built, tmp_path, figures):
    def fn(ly, c):
        li = ly.find_layer(*L_M1)
        r = db.Region(c.shapes(li)).moved(um(ly, figures["grid"]), 0)
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    moved = edit_copy(built, tmp_path / "mv.gds", fn)
    assert geometry_diff(built, moved)
    assert geometry_diff(moved, built)


@pytest.mark.parametrize("mutate", ["swap", "drop_pininfo", "wrong_dir", "missing"])
def test_schematic_header_faults_fail(mutate):
    spec = stqa_spec.load()
    c = spec["cells"][CELL]
    pins = list(c["pins"])
    text = CDL.read_text()
    line = next(l for l in text.splitlines() if l.upper().startswith(".SUBCKT "))
    if mutate == "swap":
        sw = pins[:]
        sw[0], sw[1] = sw[1], sw[0]
        text = text.replace(line, f".SUBCKT {CELL} " + " ".join(sw))
    elif mutate == "drop_pininfo":
        text = re.sub(r"(?m)^\*\.PININFO.*\n", "", text)
    elif mutate == "wrong_dir":
        text = re.sub(r"\bD:I\b", "D:O", text)
    else:
        text = text.replace(line, "")
    assert subckt_problems(text, CELL, pins, c["directions"])


# ----------------------------------------------------------------------------------------
# stqa_tspc_div2_1, drawn on the same drawing module (cells/layout/stqa_tspc_div2_1.py): the
# same checks of its built cell, its script's determinism and its schematic's header
# ----------------------------------------------------------------------------------------
DIV2 = "stqa_tspc_div2_1"
DIV2_SCRIPT = ROOT / "cells" / "layout" / f"{DIV2}.py"
DIV2_BUILT = ROOT / "build" / "cells" / f"{DIV2}.gds"


def div2_check(gds, f):
    pins = list(stqa_spec.load()["cells"][DIV2]["pins"])
    return check_layout(gds, DIV2, pins, f["row_h"], f["site_w"])


def test_div2_built_cell_passes(built, figures):
    assert DIV2_BUILT.is_file(), f"make cells did not write {DIV2_BUILT}"
    assert div2_check(DIV2_BUILT, figures) == []


def test_div2_two_runs_same_geometry(built, tmp_path):
    assert_two_runs_same_geometry(DIV2_SCRIPT, DIV2_BUILT, tmp_path)


def test_div2_label_removed_fails(built, tmp_path, figures):
    def fn(ly, c):
        li = ly.find_layer(*L_M1_TEXT)
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text_string == "CLK":
                c.shapes(li).erase(s)
    ly = db.Layout()
    ly.read(str(DIV2_BUILT))
    fn(ly, ly.cell(DIV2))
    ly.write(str(tmp_path / "nolabel.gds"))
    assert div2_check(tmp_path / "nolabel.gds", figures)


def test_div2_schematic_port_order():
    c = stqa_spec.load()["cells"][DIV2]
    cdl = ROOT / "cells" / "netlist" / f"{DIV2}.cdl"
    assert subckt_problems(cdl.read_text(), DIV2, list(c["pins"]), c["directions"]) == []


# ----------------------------------------------------------------------------------------
# stqa_div2_1 (cells/layout/stqa_div2_1.py): the same checks of its built cell, its script's
# determinism and its schematic's header; its Metal2 (nets F and C) inside the boundary, Mn.b/2
# from each edge, and nothing drawn above Via1
# ----------------------------------------------------------------------------------------
DIV2R = "stqa_div2_1"
DIV2R_SCRIPT = ROOT / "cells" / "layout" / f"{DIV2R}.py"
DIV2R_BUILT = ROOT / "build" / "cells" / f"{DIV2R}.gds"
L_VIA1, L_M2 = (19, 0), (10, 0)
M2_HALF_SPACE = 0.105          # half of Mn.b (0.21), SG13G2 Layout Rules, Rev. 0.4, section 5.17


def div2r_check(gds, f):
    pins = list(stqa_spec.load()["cells"][DIV2R]["pins"])
    return check_layout(gds, DIV2R, pins, f["row_h"], f["site_w"])


def metal2_problems(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = []
    bnd = top.bbox_per_layer(ly.find_layer(*L_BOUNDARY))
    li = ly.find_layer(*L_M2)
    if li is None or top.shapes(li).is_empty():
        return ["no Metal2 drawn"]
    inner = bnd.enlarged(-round(M2_HALF_SPACE / ly.dbu), -round(M2_HALF_SPACE / ly.dbu))
    m2 = db.Region(top.begin_shapes_rec(li))
    if not (m2 - db.Region(inner)).is_empty():
        out.append(f"Metal2 closer than {M2_HALF_SPACE} um to the boundary")
    for i in ly.layer_indexes():
        info = ly.get_info(i)
        if (info.layer, info.datatype) in {(29, 0), (30, 0), (49, 0), (50, 0)} and not top.shapes(i).is_empty():
            out.append(f"layer {info.layer}/{info.datatype} drawn above Via1")
    return out


def test_div2r_built_cell_passes(built, figures):
    assert DIV2R_BUILT.is_file(), f"make cells did not write {DIV2R_BUILT}"
    assert div2r_check(DIV2R_BUILT, figures) == []
    assert metal2_problems(DIV2R_BUILT) == []


def test_div2r_two_runs_same_geometry(built, tmp_path):
    assert_two_runs_same_geometry(DIV2R_SCRIPT, DIV2R_BUILT, tmp_path)


def test_div2r_label_removed_fails(built, tmp_path, figures):
    ly = db.Layout()
    ly.read(str(DIV2R_BUILT))
    c = ly.cell(DIV2R)
    li = ly.find_layer(*L_M1_TEXT)
    for s in list(c.shapes(li).each()):
        if s.is_text() and s.text_string == "RESET_B":
            c.shapes(li).erase(s)
    ly.write(str(tmp_path / "nolabel.gds"))
    assert div2r_check(tmp_path / "nolabel.gds", figures)


@pytest.mark.parametrize("dy", [0.005, 0.0])
def test_div2r_metal2_at_the_edge(built, tmp_path, dy):
    """Metal2 moved up to reach one grid step past Mn.b/2 from the top edge fails; the drawn
    cell (dy 0) passes."""
    ly = db.Layout()
    ly.read(str(DIV2R_BUILT))
    c = ly.cell(DIV2R)
    li = ly.find_layer(*L_M2)
    top = max(s.bbox().top for s in c.shapes(li).each())
    limit = round((3.78 - M2_HALF_SPACE) / ly.dbu)
    step = limit - top + round(dy / ly.dbu)
    c.shapes(li).transform(db.Trans(0, step))
    ly.write(str(tmp_path / "m2.gds"))
    assert bool(metal2_problems(tmp_path / "m2.gds")) == (dy > 0)


def test_div2r_schematic_port_order():
    c = stqa_spec.load()["cells"][DIV2R]
    cdl = ROOT / "cells" / "netlist" / f"{DIV2R}.cdl"
    assert subckt_problems(cdl.read_text(), DIV2R, list(c["pins"]), c["directions"]) == []
