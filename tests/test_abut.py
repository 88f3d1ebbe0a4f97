"""Abutment array gate (signoff/abut.py): the cell in three placed rows (R0, MX sharing a rail,
R0) beside itself and kit cells passes the kit DRC; every cell of the specification in one
array (each beside itself, beside each other in both orders and every mirror pairing, and
beside kit cells) passes it; on copies, a Metal2 bar that is clean in the lone cell but sits
just past M2.b from its mirrored neighbour fails with M2.b, the same bar just at M2.b passes,
and in a two-cell array where only the second cell carries the bar, M2.b is found there alone;
missing or malformed inputs fail. Kit runs go in parallel (two at a time)."""
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import harness  # noqa: E402
import make_cases  # noqa: E402

from faults.damage_layout import add_edge_metal2  # noqa: E402
from signoff import abut, drc  # noqa: E402

M2_B = 0.21  # SG13G2 Layout Rules, Rev. 0.4, section 5.17, M2.b (Metal2 space): 0.21 um
GRID = 0.005  # the drawing grid (same document, section 3.1)


def subject(work):
    """The project's cell, built by `make cells`."""
    return harness.our_subject()


@pytest.fixture(scope="module")
def runs():
    work = harness.workdir("abut")
    shutil.rmtree(work)
    work.mkdir(parents=True)
    sub = subject(work)
    # the bar's distance d from the right boundary: beside the MY copy the bars are 2*d apart.
    # d moves on the drawing grid, so the nearest space below M2.b is M2.b - 2 grid steps.
    past, at = work / "m2_past.gds", work / "m2_at.gds"
    add_edge_metal2(sub.gds, sub.cell, past, M2_B / 2 - GRID)
    add_edge_metal2(sub.gds, sub.cell, at, M2_B / 2)

    def job(name, gds, gate="signoff.abut"):
        rd = work / name
        return lambda: harness.run_gate([gate, "--gds", str(gds), "--cell", sub.cell,
                                         "--run-dir", str(rd)], rd, drc.SUMMARY)

    # a second cell of ours: a renamed copy of the cell carrying the bar (the first cell stays
    # clean), placed with the first by --with
    pair_past, pair_at = work / "pair_past.gds", work / "pair_at.gds"
    renamed_copy(past, sub.cell, pair_past, PAIR)
    renamed_copy(at, sub.cell, pair_at, PAIR)

    def pair(name, gds):
        rd = work / name
        return lambda: harness.run_gate(["signoff.abut", "--gds", str(sub.gds), "--cell",
                                         sub.cell, "--with", f"{gds}:{PAIR}",
                                         "--run-dir", str(rd)], rd, drc.SUMMARY)

    jobs = {"clean": job("clean", sub.gds), "m2_past": job("m2_past", past),
            "m2_at": job("m2_at", at), "m2_past_lone": job("m2_past_lone", past, "signoff.drc"),
            "pair_past": pair("pair_past", pair_past), "pair_at": pair("pair_at", pair_at)}
    res = harness.run_parallel(jobs)
    res["_subject"], res["_work"] = sub, work
    res["_pair"] = pair_at
    return res


PAIR = "stqa_abut_pair"


def renamed_copy(src, cell, dst, name):
    """A copy of our cell under another name (a second cell of ours for the array tests)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    ly.cell(cell).name = name
    ly.write(str(dst))
    return dst


@pytest.fixture(scope="module")
def spec_array():
    """Every cell of the specification (built by `make cells`) in one array, kit DRC."""
    subs = [harness.cell_subject(c) for c in harness.spec_cells()]
    rd = harness.workdir("abut_spec")
    args = ["signoff.abut", "--gds", str(subs[0].gds), "--cell", subs[0].cell]
    for s in subs[1:]:
        args += ["--with", f"{s.gds}:{s.cell}"]
    return subs, harness.run_gate(args + ["--run-dir", str(rd)], rd, drc.SUMMARY)


def test_every_spec_cell_in_one_array_passes(spec_array):
    subs, (rc, s, out) = spec_array
    assert rc == 0 and s["verdict"] == "PASS" and s["total"] == 0, out
    assert s["array"]["ours"] == [x.cell for x in subs]


def test_clean_array_passes(runs):
    rc, s, out = runs["clean"]
    assert rc == 0 and s["verdict"] == "PASS" and s["total"] == 0, out
    assert s["array"]["rows"] >= 3


def test_m2_just_past_rule_across_boundary_fails(runs):
    rc, s, out = runs["m2_past"]
    assert rc == 1 and s["verdict"] == "FAIL", out
    assert set(s["counts"]) == {"M2.b"}, s["counts"]


def test_m2_at_rule_across_boundary_passes(runs):
    rc, s, out = runs["m2_at"]
    assert rc == 0 and s["verdict"] == "PASS", out


def test_lone_cell_with_the_bar_is_clean(runs):
    """The bar alone breaks no rule: only the array shows the abutment fault."""
    rc, s, out = runs["m2_past_lone"]
    assert rc == 0 and s["verdict"] == "PASS", out


def test_array_structure(runs, tmp_path):
    sub = runs["_subject"]
    d = abut.build_array(sub.gds, sub.cell, tmp_path / "a.gds")
    h = d["row_height_um"]
    pl = d["placements"]
    rows = sorted({p["row"] for p in pl})
    assert rows == [0, 1, 2]
    orient = {r: Counter(p["orient"] for p in pl if p["row"] == r and p["cell"] == sub.cell)
              for r in rows}
    assert orient[0]["R0"] and orient[0]["MY"] and orient[2]["R0"] and orient[2]["MY"]
    assert orient[1]["MX"] and orient[1]["R180"] and not orient[1]["R0"]
    # neighbours in a row touch: each x is the previous x plus the previous width
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(tmp_path / "a.gds"))
    top = ly.cell(d["top"])
    bl = ly.find_layer(189, 4)
    boxes = sorted((round(i.bbox(bl).bottom * ly.dbu, 3),
                    round(i.bbox(bl).left * ly.dbu, 3),
                    round(i.bbox(bl).right * ly.dbu, 3), i.cell.name)
                   for i in top.each_inst())
    for r in rows:
        row = [b for b in boxes if abs(b[0] - r * h) < 1e-6]
        assert len(row) == sum(1 for p in pl if p["row"] == r)
        for a, b in zip(row, row[1:]):
            assert abs(a[2] - b[1]) < 1e-6, (a, b)
    # pairings of the cell with itself and with each neighbour, in row 0
    seq = [(p["cell"], p["orient"]) for p in pl if p["row"] == 0]
    pairs = set(zip(seq, seq[1:]))
    me = sub.cell
    for a in ("R0", "MY"):
        for b in ("R0", "MY"):
            assert ((me, a), (me, b)) in pairs
    for n in d["neighbours"]:
        assert any(x == (n, "R0") and y[0] == me for x, y in pairs)
        assert any(y == (n, "R0") and x[0] == me for x, y in pairs)


def test_two_cells_one_failing_pairing(runs):
    """Two cells of ours, only the second with the bar: M2.b is found (where the second meets
    its own mirror), and with the bar at M2.b the array passes."""
    rc, s, out = runs["pair_past"]
    assert rc == 1 and s["verdict"] == "FAIL" and set(s["counts"]) == {"M2.b"}, out
    rc, s, out = runs["pair_at"]
    assert rc == 0 and s["verdict"] == "PASS", out


def test_array_of_several_cells_has_every_pairing(runs, tmp_path):
    """Each ordered pair of our cells (a cell with itself included) side by side in all four
    edge pairings, and each kit neighbour with each of our cells on both sides, in row 0 (row 1
    repeats it mirrored, row 2 is the same row shifted)."""
    sub = runs["_subject"]
    d = abut.build_array(sub.gds, sub.cell, tmp_path / "a.gds", others=[(runs["_pair"], PAIR)])
    ours = [sub.cell, PAIR]
    assert d["ours"] == ours
    for r in (0,):
        seq = [(p["cell"], p["orient"]) for p in d["placements"] if p["row"] == r]
        pairs = set(zip(seq, seq[1:]))
        for a in ours:
            for b in ours:
                for oa in ("R0", "MY"):
                    for ob in ("R0", "MY"):
                        assert ((a, oa), (b, ob)) in pairs, (r, a, oa, b, ob)
        for n in d["neighbours"]:
            for me in ours:
                assert any(x == (n, "R0") and y[0] == me for x, y in pairs), (r, n, me)
                assert any(y == (n, "R0") and x[0] == me for x, y in pairs), (r, n, me)


def test_euler_walk_covers_each_pair_once():
    nodes = ["a", "b", "c"]
    w = abut.euler_walk(nodes)
    pairs = list(zip(w, w[1:]))
    assert len(pairs) == len(nodes) ** 2 and set(pairs) == {(x, y) for x in nodes for y in nodes}


def test_a_cell_given_twice_fails(runs):
    sub = runs["_subject"]
    rc, s, out = _fast(runs, "twice", extra=("--with", f"{sub.gds}:{sub.cell}"))
    assert rc == 2 and "twice" in " ".join(s["reasons"])


def test_missing_second_cell_fails(runs):
    rc, s, out = _fast(runs, "nosecond", extra=("--with", f"{runs['_pair']}:stqa_no_such_cell"))
    assert rc == 2 and s["verdict"] == "FAIL"


def _fast(runs, name, gds=None, extra=()):
    sub = runs["_subject"]
    rd = runs["_work"] / name
    return harness.run_gate(["signoff.abut", "--gds", str(gds or sub.gds), "--cell", sub.cell,
                             "--run-dir", str(rd), *extra], rd, drc.SUMMARY)


def _boundary_copy(runs, name, dw, dh, remove=False):
    import klayout.db as kdb
    sub = runs["_subject"]
    ly = kdb.Layout()
    ly.read(str(sub.gds))
    c = ly.cell(sub.cell)
    li = ly.find_layer(189, 4)
    boxes = [s.bbox() for s in c.shapes(li).each()]
    c.shapes(li).clear()
    if not remove:
        b = boxes[0]
        c.shapes(li).insert(kdb.Box(b.left, b.bottom, b.right + dw, b.top + dh))
    p = runs["_work"] / f"{name}.gds"
    ly.write(str(p))
    return p


def test_missing_gds_fails(runs):
    rc, s, out = _fast(runs, "nogds", gds=runs["_work"] / "nothing.gds")
    assert rc == 2 and s["verdict"] == "FAIL"


def test_truncated_gds_fails(runs):
    t = make_cases.truncate_file(runs["_subject"].gds, runs["_work"] / "truncated.gds", 0.5)
    rc, s, out = _fast(runs, "truncated", gds=t)
    assert rc == 2 and s["verdict"] == "FAIL"


def test_wrong_kit_name_fails(runs):
    rc, s, out = _fast(runs, "nokit", extra=("--kit", "nokit"))
    assert rc == 2 and "nokit" in " ".join(s["reasons"])


def test_unknown_neighbour_fails(runs):
    rc, s, out = _fast(runs, "noneighbour", extra=("--neighbours", "sg13g2_no_such_cell"))
    assert rc == 2 and s["verdict"] == "FAIL"


def test_cell_without_boundary_fails(runs):
    p = _boundary_copy(runs, "nobound", 0, 0, remove=True)
    rc, s, out = _fast(runs, "nobound", gds=p)
    assert rc == 2 and "boundary" in " ".join(s["reasons"])


@pytest.mark.parametrize("dh", [-5, 5])
def test_boundary_height_off_by_a_grid_step_fails(runs, dh):
    p = _boundary_copy(runs, f"height{dh}", 0, dh)
    rc, s, out = _fast(runs, f"height{dh}", gds=p)
    assert rc == 2 and "row height" in " ".join(s["reasons"])


@pytest.mark.parametrize("dw", [-5, 5])
def test_boundary_width_off_the_site_grid_fails(runs, dw):
    p = _boundary_copy(runs, f"width{dw}", dw, 0)
    rc, s, out = _fast(runs, f"width{dw}", gds=p)
    assert rc == 2 and "sites" in " ".join(s["reasons"])
