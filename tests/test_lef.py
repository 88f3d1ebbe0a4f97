"""The cell LEF: the committed views/lef/stqa.lef is, to the character, what `make lef` makes from the
layout (build/views/lef/stqa.lef; `make lef` never writes the committed file), it passes stqa, and
a planted LEF fault (a pin rectangle moved off its shape, a garbled file) is caught."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import gen_lef  # noqa: E402
import views  # noqa: E402
from stqa import check, lef as leflib, spec as speclib  # noqa: E402

COMMITTED = ROOT / "views" / "lef" / "stqa.lef"
FRESH = ROOT / "build" / "views" / "lef" / "stqa.lef"
WORK = ROOT / "build" / "stqa_lef"
CASES = ROOT / "build" / "stqa_cases"
SPEC = speclib.load()
CELLS = list(SPEC["cells"])


def run(cmd, timeout=600):
    env = dict(os.environ, PYTHON_EXE=sys.executable)
    return subprocess.run([str(c) for c in cmd], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=timeout)


@pytest.fixture(scope="module")
def layout():
    """The cells' layout, built by the project's `make cells`."""
    r = run(["make", "--no-print-directory", "cells"])
    assert r.returncode == 0, f"make cells failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    files = [ROOT / "build" / "cells" / f"{c}.gds" for c in CELLS]
    for f in files:
        assert f.is_file(), f"{f} not made by `make cells`"
    return files


@pytest.fixture(scope="module")
def fresh(layout):
    """The LEF of the current layout, made by `make lef` into build/views/lef/stqa.lef; the
    committed file must be left as it was."""
    before = COMMITTED.read_bytes() if COMMITTED.is_file() else None
    FRESH.unlink(missing_ok=True)
    r = run(["make", "--no-print-directory", "lef"])
    assert r.returncode == 0, f"make lef failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    assert FRESH.is_file(), f"{FRESH} not made by `make lef`"
    after = COMMITTED.read_bytes() if COMMITTED.is_file() else None
    assert after == before, "`make lef` wrote the committed views/lef/stqa.lef"
    return FRESH


@pytest.fixture(scope="module")
def cases():
    r = run([sys.executable, ROOT / "tests/cases/stqa/make_cases.py", "--out", CASES])
    assert r.returncode == 0, r.stderr
    return CASES


def test_committed_lef_is_generated_from_layout(fresh):
    assert COMMITTED.is_file(), "views/lef/stqa.lef missing"
    probs = views.compare_text(COMMITTED.read_text(), fresh.read_text(), "views/lef/stqa.lef",
                               "build/views/lef/stqa.lef")
    assert not probs, ("the committed views/lef/stqa.lef differs from `make lef`'s output for the "
                       "current layout (if that is right: `make views`, review, commit):\n"
                       + "\n".join(probs))


def test_committed_lef_passes_stqa(layout):
    for gds, cell in zip(layout, CELLS):
        r = run([ROOT / "bin" / "stqa", "--gds", gds, "--lef", COMMITTED, "--cell", cell])
        assert r.returncode == 0, r.stdout + r.stderr


def test_lef_content(fresh):
    lib = leflib.read(fresh)
    assert set(lib.macros) == set(CELLS)
    for cell in CELLS:
        m = lib.macros[cell]
        assert m.cls == ["CORE"] and m.site == "CoreSite" and sorted(m.symmetry) == ["X", "Y"]
        assert m.origin == (0.0, 0.0) and m.foreign == (cell, 0.0, 0.0)
        dirs = SPEC["cells"][cell]["directions"]
        assert set(m.pins) == set(dirs)
        for p, d in dirs.items():
            assert m.pins[p].direction == d.upper(), p
            assert m.pins[p].rects, f"{p}: no PORT"
        pw, gd = SPEC["supply"]["power_net"], SPEC["supply"]["ground_net"]
        assert (m.pins[pw].use, m.pins[pw].shape) == ("POWER", "ABUTMENT")
        assert (m.pins[gd].use, m.pins[gd].shape) == ("GROUND", "ABUTMENT")
        for p, d in dirs.items():
            if p not in (pw, gd):
                assert m.pins[p].use == "SIGNAL"
                # an input drives gates, an output is driven from diffusion (kit LEF style)
                if d == "input":
                    assert m.pins[p].antenna_gate.get("Metal1", 0) > 0, p
                if d == "output":
                    assert m.pins[p].antenna_diff.get("Metal1", 0) > 0, p


def _move_rect(text, cell, pin):
    """Move the first PORT RECT of pin in cell's MACRO right by its own width plus one grid step."""
    start = text.index(f"MACRO {cell}\n")
    i = text.index(f"  PIN {pin}\n", start)
    m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, i)
    x1, y1, x2, y2 = map(float, m.groups())
    d = round(x2 - x1 + 0.005, 3)
    new = f"RECT {x1 + d:.3f} {y1:g} {x2 + d:.3f} {y2:g} ;"
    return text[:m.start()] + new + text[m.end():]


@pytest.mark.parametrize("pin", sorted({p for c in CELLS for p in SPEC["cells"][c]["directions"]}))
def test_moved_pin_rect_is_caught(layout, pin):
    WORK.mkdir(parents=True, exist_ok=True)
    for gds, cell in zip(layout, CELLS):
        if pin not in SPEC["cells"][cell]["directions"]:
            continue
        bad = WORK / f"moved_{cell}_{pin}.lef"
        bad.write_text(_move_rect(COMMITTED.read_text(), cell, pin))
        r = run([ROOT / "bin" / "stqa", "--gds", gds, "--lef", bad, "--cell", cell])
        assert r.returncode == 1, r.stdout + r.stderr
        assert f"FINDING LEF_PIN {cell} [{pin}]" in r.stdout, r.stdout


@pytest.mark.parametrize("how", ["rect_word", "no_end", "no_semicolon", "truncated", "empty", "missing"])
def test_garbled_lef_exit_2(layout, how):
    WORK.mkdir(parents=True, exist_ok=True)
    text = COMMITTED.read_text()
    bad = WORK / f"garbled_{how}.lef"
    if how == "rect_word":
        bad.write_text(re.sub(r"RECT (\S+)", r"RECT x\1", text, count=1))
    elif how == "no_end":
        bad.write_text(text.replace(f"END {CELLS[0]}\n", "", 1))
    elif how == "no_semicolon":
        bad.write_text(text.replace("SITE CoreSite ;", "SITE CoreSite", 1))
    elif how == "truncated":
        bad.write_text(text[: len(text) // 2])
    elif how == "empty":
        bad.write_text("")
    elif how == "missing":
        bad.unlink(missing_ok=True)
    r = run([ROOT / "bin" / "stqa", "--gds", layout[0], "--lef", bad, "--cell", CELLS[0]])
    assert r.returncode == 2, r.stdout + r.stderr
    assert "stqa: error:" in r.stderr


# ---- the LEF reader on its own


def kit_file(kind):
    return check.kit_library().file(kind)


def test_reader_on_kit_lef():
    lib = leflib.read(kit_file("lef"))
    assert lib.sites["CoreSite"] == (0.48, 3.78)
    m = lib.macros["sg13g2_a21o_1"]
    assert m.size == (3.36, 3.78) and m.pins["VDD"].use == "POWER"
    assert ("Metal1", (0.0, 3.56, 3.36, 4.0)) in m.pins["VDD"].rects
    assert len(m.obs) == 9


def test_reader_on_kit_tech_lef():
    """The kit's technology LEF: its LAYER statements are read (DIRECTION, PITCH, OFFSET, TYPE,
    WIDTH), its Via / ViaRULE blocks skipped; it holds no MACRO."""
    lib = leflib.read(kit_file("lef").parent / "sg13g2_tech.lef")
    m1, m2 = lib.layers["Metal1"], lib.layers["Metal2"]
    assert (m1.type, m1.direction, m1.pitch, m1.offset, m1.width) == ("ROUTING", "HORIZONTAL", (0.42, 0.42), (0.0, 0.0), 0.16)
    assert (m2.type, m2.direction, m2.pitch, m2.offset, m2.width) == ("ROUTING", "VERTICAL", (0.48, 0.48), (0.0, 0.0), 0.2)
    assert lib.layers["Via1"].type == "CUT" and lib.layers["Via1"].pitch is None
    assert not lib.macros
    # the cell LEF has no LAYER statements
    assert not leflib.read(kit_file("lef")).layers


def test_reader_layer_statements():
    lib = leflib.parse("LAYER M\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  PITCH 0.4 0.5 ;\n"
                       "  OFFSET 0.1 ;\n  SPACINGTABLE\n  PARALLELRUNLENGTH 0 1\n  WIDTH 0 0.2 0.2 ;\nEND M\n"
                       "Via V1 DEFAULT\n  LAYER M ;\n    RECT -1 -1 1 1 ;\nEND V1\nEND LIBRARY\n")
    lay = lib.layers["M"]
    assert (lay.direction, lay.pitch, lay.offset, lay.width) == ("VERTICAL", (0.4, 0.5), (0.1, 0.1), None)


@pytest.mark.parametrize("text,msg", [
    ("MACRO a\n  CLASS CORE ;\n", "end of file"),
    ("MACRO a\n  CLASS CORE ;\nEND b\n", "closes block"),
    ("MACRO a\n  SIZE 1 BY ;\nEND a\n", "SIZE"),
    ("MACRO a\n  SIZE one BY 2 ;\nEND a\n", "not a number"),
    ("MACRO a\n  WIBBLE 3 ;\nEND a\n", "not understood"),
    ("MACRO a\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND a\n", "before LAYER"),
    ("MACRO a\n  PIN A\n    PORT\n      LAYER M ;\n      RECT 0 0 1 ;\n    END\n  END A\nEND a\n", "4 numbers"),
    ("MACRO a\n  CLASS CORE\nEND a\n", "without ';'"),
    ("", "empty"),
    ("GARBAGE here ;\n", "not understood"),
    ("LAYER M\n  PITCH x ;\nEND M\n", "not a number"),
    ("LAYER M\n  PITCH 0.4 0.5 0.6 ;\nEND M\n", "PITCH takes"),
    ("LAYER M\n  OFFSET ;\nEND M\n", "OFFSET takes"),
    ("LAYER M\n  PITCH 0.4 ;\n  PITCH 0.5 ;\nEND M\n", "PITCH twice"),
    ("LAYER M\n  DIRECTION SIDEWAYS ;\nEND M\n", "not one of"),
    ("LAYER M\n  DIRECTION HORIZONTAL VERTICAL ;\nEND M\n", "takes one word"),
    ("LAYER M\n  PITCH 0.4\nEND M\n", "without ';'"),
    ("LAYER M\n  PITCH 0.4 ;\nEND N\n", "closes block"),
    ("LAYER M\n  PITCH 0.4 ;\n", "end of file"),
    ("LAYER M\nEND M\nLAYER M\nEND M\n", "LAYER M twice"),
])
def test_reader_rejects(text, msg):
    with pytest.raises(leflib.LefError, match=msg):
        leflib.parse(text)


# ---- the generator's refusals and its output on the kit's own layouts

def test_generator_refuses_unmappable_layouts(cases):
    ly = check.read_gds(cases / "cases.gds")
    ctx = check.Context(ly.dbu)
    P, G = ctx.power, ctx.ground
    good = {"A": "input", P: "inout", G: "inout"}
    gen_lef.macro_lines(ly, "pass_base", good, ctx)
    with pytest.raises(gen_lef.GenLefError, match="differ from the spec"):
        gen_lef.macro_lines(ly, "pass_base", {P: "inout", G: "inout"}, ctx)
    with pytest.raises(gen_lef.GenLefError, match="differ from the spec"):
        gen_lef.macro_lines(ly, "pass_base", dict(good, B="input"), ctx)
    with pytest.raises(gen_lef.GenLefError, match="holds labels"):
        gen_lef.macro_lines(ly, "railnet_top_only", good, ctx)
    with pytest.raises(gen_lef.GenLefError, match="not the origin"):
        gen_lef.macro_lines(ly, "origin_x_plus", good, ctx)
    with pytest.raises(gen_lef.GenLefError, match="prBoundary shapes"):
        gen_lef.macro_lines(ly, "boundary_none", good, ctx)
    with pytest.raises(gen_lef.GenLefError, match="supply pins"):
        gen_lef.macro_lines(ly, "pass_base", dict(good, **{P: "input"}), ctx)


def test_generator_on_kit_layouts_passes_stqa():
    """gen_lef on each kit cell's layout (read in place), pin directions from the kit's LEF: the
    generated LEF agrees with the layout under every LEF rule. Kit cells whose layout the
    generator refuses are listed and must be exactly the known ones (reports/stqa_kit.md)."""
    ly = check.read_gds(kit_file("gds"))
    kit = leflib.read(kit_file("lef"))
    ctx = check.Context(ly.dbu)
    refused, blocks = {}, []
    for c in sorted(x.name for x in ly.top_cells()):
        dirs = {p.name: p.direction for p in kit.macros[c].pins.values()}
        try:
            blocks.append(gen_lef.macro_lines(ly, c, dirs, ctx))
        except gen_lef.GenLefError as e:
            refused[c] = str(e)
    # the kit's sdfbbp_1 layout has no D label although its LEF has a PIN D
    assert set(refused) == {"sg13g2_sdfbbp_1"}, refused
    lib = leflib.parse(gen_lef.library_text(blocks))
    lef_rules = {r for r in ctx.rules if r.startswith("LEF_")}
    bad = []
    for c, m in lib.macros.items():
        bad += [f.line() for f in check.check_cell(ly, c, m, ctx) if f.rule in lef_rules]
    assert not bad, "\n".join(bad)
    assert len(lib.macros) == len(kit.macros) - 1


def test_openroad_reads_lef(tmp_path):
    """OpenROAD (the block flow's reader) reads views/lef/stqa.lef after the kit's LEFs without a
    warning or error, with our SIZE, SITE and pins."""
    tcl = tmp_path / "read.tcl"
    # the kit's tech LEF, then its cell LEF (which defines SITE CoreSite), then ours
    kl = check.kit_library()
    lines = [f"read_lef {kl.file('lef', 'sg13g2_tech.lef')}", f"read_lef {kl.file('lef')}", f"read_lef {COMMITTED}"]
    for cell in CELLS:
        lines += [f"set m [[ord::get_db] findMaster {cell}]",
                  'puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]"',
                  'foreach t [$m getMTerms] { puts "MTERM [$t getName] [$t getSigType] [$t getIoType]" }']
    lines.append("exit")
    tcl.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert f"stqa.lef, created {len(CELLS)} library cells" in out, out
    bad = [ln for ln in out.splitlines() if "WARNING" in ln or "ERROR" in ln]
    assert not bad, bad
    lib = leflib.read(COMMITTED)
    for cell in CELLS:
        m = lib.macros[cell]
        dbu = 1000  # OpenROAD database units per um of the kit's tech LEF (UNITS DATABASE MICRONS 1000)
        assert f"MASTER {cell} {round(m.size[0] * dbu)} {round(m.size[1] * dbu)} CoreSite" in out, out
        for p, d in SPEC["cells"][cell]["directions"].items():
            assert re.search(rf"^MTERM {p} \w+ {d.upper()}$", out, re.M), (p, out)
