"""The kit report's section on the kit's documents (stqa/kitdocs.py) on self-drawn cells: each
statement is computed from the layout, the greatest and least values name the right cell in
either name order, and unreadable statements are an error. The committed report itself is
compared with a fresh one by tests/test_stqa_rules.py (test_kit_lib_report)."""
import math
import re
import shutil
import sys
from pathlib import Path

import pytest
import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stqa import check, kitdocs  # noqa: E402
from stqa.families import taps  # noqa: E402

G = 5  # one grid step in database units (0.005 um at 0.001 um)


def layer(ly, name, purpose):
    _, by_name, _ = kitdocs.load()
    return ly.layer(*by_name[(name, purpose)])


def draw(ly, name, tie_gap, enclosure, boundary=("prBoundary", "drawing"), extra=(), tie=True, tie_width=400):
    """A cell with a P+Activ inside NWell (x 40..120 steps, 100 steps high) tie_gap steps below an
    N+ NWell tie (x 0..tie_width steps), so with the full-width tie its farthest part lies
    tie_gap + 100 steps from the tie; an N+Activ in PWell touching a substrate tie; one Cont on
    Activ enclosed by `enclosure` steps on its left, 20 elsewhere."""
    c = ly.create_cell(name)
    L = lambda n, p: layer(ly, n, p)  # noqa: E731
    c.shapes(L(*boundary) if isinstance(boundary[0], str) else ly.layer(*boundary)).insert(db.Box(0, 0, 400 * G, 756 * G))
    nw = db.Box(0, 350 * G, 400 * G, 800 * G)
    c.shapes(L("NWell", "drawing")).insert(nw)
    tie_box = db.Box(0, 726 * G, tie_width * G, 786 * G)       # N+ (no pSD) inside NWell
    pplus = db.Box(40 * G, 726 * G - tie_gap * G - 100 * G, 120 * G, 726 * G - tie_gap * G)
    if tie:
        c.shapes(L("Activ", "drawing")).insert(tie_box)
    c.shapes(L("Activ", "drawing")).insert(pplus)
    c.shapes(L("pSD", "drawing")).insert(pplus.enlarged(14 * G, 0))
    sub = db.Box(0, -30 * G, 400 * G, 30 * G)                  # substrate tie: P+ in PWell
    c.shapes(L("Activ", "drawing")).insert(sub)
    c.shapes(L("pSD", "drawing")).insert(sub.enlarged(14 * G, 6 * G))
    nplus = db.Box(200 * G, 30 * G, 300 * G, 200 * G)          # N+ in PWell, touching the tie
    c.shapes(L("Activ", "drawing")).insert(nplus)
    cont = db.Box(340 * G, 220 * G, 372 * G, 252 * G)           # on an Activ island of its own
    c.shapes(L("Cont", "drawing")).insert(cont)
    act = db.Box(cont.left - enclosure * G, 200 * G, 392 * G, 272 * G)
    c.shapes(L("Activ", "drawing")).insert(act)
    for lnum, box in extra:
        c.shapes(ly.layer(*lnum)).insert(box)
    return c


def section(ly, names):
    ctx = check.Context(ly.dbu)
    return "\n".join(kitdocs.lines(ly, names, ctx))


def test_statements_are_computed_from_the_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    _, by_name, _ = kitdocs.load()
    nsd = by_name[("nSD", "drawing")]
    dig = by_name[("DigiBnd", "drawing")]
    draw(ly, "c_docs", 10, 14)                                          # prBoundary on the table's layer
    draw(ly, "c_kit", 10, 14, boundary=(189, 4),
         extra=[(nsd, db.Box(0, 0, 10, 10)), (dig, db.Box(0, 0, 2000, 3780)), ((255, 7), db.Box(0, 0, 5, 5))])
    text = section(ly, ["c_docs", "c_kit"])
    assert "Where the kit's cells differ from the kit's own documents" in text
    assert "SG13G2 Layout Rules, Rev. 0.4" in text
    assert "189/4 (1 cell), 255/7 (1 cell) not in the table" in text
    assert "1 of 2 cells hold a shape on 189/0" in text
    assert "1 of 2 cells draw nSD drawing 7/0 (c_kit)" in text
    assert "1 of 2 cells hold DigiBnd 16/0" in text
    # every statement cites the document by title and section
    for ln in text.splitlines():
        if ln.startswith("- **"):
            assert re.match(r"- \*\*(agrees|differs)\*\* \(SG13G2 Layout Rules, Rev\. 0\.4, sections? \"", ln), ln


@pytest.mark.parametrize("near,far", [("a_near", "b_far"), ("b_near", "a_far")])
def test_greatest_tie_distance_names_the_far_cell(near, far):
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, near, 10, 14)
    draw(ly, far, 30, 14)
    text = section(ly, sorted([near, far]))
    m = re.search(r"LU\.a.*? own tie is ([0-9.]+) um \((\w+); Euclidean, as rule TAPS_NWELL_DIST measures it\)",
                  text)
    assert m and m.group(2) == far, text
    # the distance itself (straight down from the tie), as the tie-distance rule measures it
    assert m.group(1) == "0.65", text


def test_equal_greatest_tie_distances_name_every_cell():
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, "b_same", 30, 14)
    draw(ly, "a_same", 30, 14)
    draw(ly, "c_near", 10, 14)
    assert "own tie is 0.65 um (a_same, b_same; Euclidean" in section(ly, ["b_same", "c_near", "a_same"])


def test_tie_distance_is_the_tap_rules_measure():
    """The LU.a distance is taps.greatest() with the method of TAPS_NWELL_DIST: with a tie 20
    steps wide at the left, the P+Activ's farthest point (its lower right corner) lies diagonal to
    the tie's corner, 100 steps across and 110 down: sqrt(100^2 + 110^2) steps, to 0.0001 um."""
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, "diag", 10, 14, tie_width=20)
    text = section(ly, ["diag"])
    m = re.search(r"LU\.a.*? own tie is ([0-9.]+) um \(diag;", text)
    assert m, text
    ctx = check.Context(ly.dbu)
    assert m.group(1) == ctx.um(G * math.hypot(100, 110)) == "0.7433", text
    d = taps.greatest(db.Region(db.Box(40 * G, 616 * G, 120 * G, 716 * G)),
                      db.Region(db.Box(0, 726 * G, 20 * G, 786 * G)), ctx.rules["TAPS_NWELL_DIST"]["method"])
    assert m.group(1) == ctx.um(d)


@pytest.mark.parametrize("tight,loose", [("a_tight", "b_loose"), ("b_tight", "a_loose")])
def test_least_cont_enclosure_names_the_tight_cell(tight, loose):
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, tight, 10, 12)    # 0.06: below Cnt.c
    draw(ly, loose, 10, 16)    # 0.08
    text = section(ly, sorted([tight, loose]))
    m = re.search(r"least Activ enclosure of Cont measured is ([0-9.]+) um \((\w+)\)", text)
    assert m and m.group(2) == tight and m.group(1) == "0.06", text
    assert f"1 of 2 cells enclose a Cont on Activ by less than 0.07 um ({tight})" in text


def test_missing_tie_differs():
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, "no_tie", 10, 14, tie=False)
    draw(ly, "with_tie", 10, 14)
    text = section(ly, ["no_tie", "with_tie"])
    ln = next(x for x in text.splitlines() if "LU.a" in x)
    assert ln.startswith("- **differs**"), ln
    assert "2 of 2 cells hold P+Activ inside NWell; 1 of them hold an nSD-NWell tie of their own (1 do not: no_tie)" in ln


def test_unreadable_statements_are_an_error(tmp_path):
    shutil.copy(kitdocs.HERE / "layout_rules_layers.txt", tmp_path / "layout_rules_layers.txt")
    p = tmp_path / "kit_docs.yaml"
    p.write_text("title: [unclosed\n")
    with pytest.raises(check.InputError):
        kitdocs.load(p)
    text = kitdocs.DOCS_FILE.read_text()
    p.write_text(text.replace("[prBoundary, drawing]", "[prBoundary, nosuch]"))
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly, "c", 10, 14)
    with pytest.raises(check.InputError):
        kitdocs.lines(ly, ["c"], check.Context(ly.dbu), path=p)
    (tmp_path / "layout_rules_layers.txt").write_text("Activ drawing one 0\n")
    p.write_text(text)
    with pytest.raises(check.InputError):
        kitdocs.load(p)


def test_report_holds_no_wall_time():
    text = (ROOT / "reports" / "stqa_kit.md").read_text()
    assert not re.search(r"\b\d+(\.\d+)? ?s\b|\bwall\b|\bseconds?\b|\b(?:19|20)\d\d-\d\d-\d\d\b", text)
    assert "## Every finding, by rule" in text and "## Where the kit's cells differ" in text
