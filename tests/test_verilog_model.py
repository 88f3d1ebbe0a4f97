"""Behavioural Verilog model views/verilog/stqa_cells.v (`make verilog` writes a fresh one from
the committed typ Liberty into build/views/verilog, and `make views` updates the committed one): specify delays equal the Liberty values at the smallest-slew, smallest-load
point (the first index of each table), read here by the test's own Liberty reader (regular
expressions and brace matching, neither char/liberty.py nor char/gen_verilog.py); the committed
file is what the generator writes; copies of the generator with a wrong point or table planted
fail; and Icarus runs a bench of the model (Q starts X, D sampled at rising CLK edges, value
held between edges, CLK->Q equal to the specify delays).

The dividers (kinds div2 and div2_reset, the specification's cells): each has its module;
Icarus runs tests/cases/char/tb_div2.v (Q = 0 at power-up, never X; a toggle at each rising
CLK edge, none at a falling one) and tb_div2_reset.v (Q unknown before the first reset; RESET_B
low clears Q at once with CLK low or high and holds it through rising edges; toggles after the
release) on the committed model, and copies of the model with a planted bug (dividing on the
falling edge, on both edges, ignoring the reset, a reset that waits for a clock edge, starting
at X) fail them. The divider's specify delays come from the typ Liberty when it holds the cell
(the committed one holds every divider; a copy of it lacking one is given the flip-flop's tables
under its name, the reset arc a scaled copy): the generator writes the values the test's own
reader reads, and Icarus shows them.
"""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stqa import spec as stqa_spec  # noqa: E402
from char import gen_verilog, liberty  # noqa: E402
sys.path.insert(0, str(ROOT / "tests" / "cases" / "char"))
from div_cells import dividers  # noqa: E402

SPEC = stqa_spec.load()
VFILE = ROOT / "views" / "verilog" / "stqa_cells.v"
LIB = ROOT / SPEC["corners"]["typ"]["liberty"]
TB = ROOT / "tests" / "cases" / "char" / "tb_stqa_tspc_dff_1.v"
NAMES = ["tCLK_Q_rise", "tCLK_Q_fall", "tsetup_D_rise", "tsetup_D_fall", "thold_D_rise",
         "thold_D_fall"]
# specparam -> (pin, timing_type, table) of the Liberty
SOURCES = {"tCLK_Q_rise": ("Q", "rising_edge", "cell_rise"),
           "tCLK_Q_fall": ("Q", "rising_edge", "cell_fall"),
           "tsetup_D_rise": ("D", "setup_rising", "rise_constraint"),
           "tsetup_D_fall": ("D", "setup_rising", "fall_constraint"),
           "thold_D_rise": ("D", "hold_rising", "rise_constraint"),
           "thold_D_fall": ("D", "hold_rising", "fall_constraint")}
POINT = (0, 0)   # first index_1 (slew), first index_2 (load / CLK slew)


# ------------------------------------------------------------------ the test's own reader
def _block(text, header, start=0, end=None):
    """(start, end) of each group whose header matches `header` in text[start:end]."""
    end = len(text) if end is None else end
    out = []
    for m in re.finditer(header, text[start:end]):
        i = start + m.end() - 1
        assert text[i] == "{", f"header {header!r} does not end in a brace"
        depth = 0
        for k in range(i, end):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                out.append((start + m.start(), k + 1))
                break
        else:
            raise AssertionError(f"unbalanced group {header!r}")
    return out


def lib_point(lib_text, pin, timing_type, table, i, j, cell="stqa_tspc_dff_1",
              related="CLK"):
    """(value, index_1[i], index_2[j]) of one table entry of `cell`, read with regular
    expressions."""
    text = re.sub(r"/\*.*?\*/", "", lib_text, flags=re.S).replace("\\\n", " ")
    cells = _block(text, rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{")
    assert len(cells) == 1, f"{len(cells)} cell({cell}) groups"
    pins = _block(text, rf"\bpin\s*\(\s*{pin}\s*\)\s*\{{", *cells[0])
    assert len(pins) == 1, f"{len(pins)} pin({pin}) groups"
    tims = [b for b in _block(text, r"\btiming\s*\(\s*\)\s*\{", *pins[0])
            if re.search(rf"timing_type\s*:\s*{timing_type}\s*;", text[b[0]:b[1]])
            and re.search(rf"related_pin\s*:\s*\"?{related}\"?\s*;", text[b[0]:b[1]])]
    assert len(tims) == 1, f"{len(tims)} {timing_type} groups in pin {pin}"
    tabs = _block(text, rf"\b{table}\s*\(\s*\w+\s*\)\s*\{{", *tims[0])
    assert len(tabs) == 1, f"{len(tabs)} {table} tables in {pin}/{timing_type}"
    g = text[tabs[0][0]:tabs[0][1]]

    def nums(s):
        return [float(x) for x in s.replace('"', " ").replace(",", " ").split()]
    i1 = nums(re.search(r"index_1\s*\(([^)]*)\)", g).group(1))
    i2 = nums(re.search(r"index_2\s*\(([^)]*)\)", g).group(1))
    rows = [nums(r) for r in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", g,
                                                                   re.S).group(1))]
    assert len(rows) == len(i1) and all(len(r) == len(i2) for r in rows), "table shape"
    return rows[i][j], i1[i], i2[j]


def module_text(vtext, cell):
    """The text of `module cell ... endmodule` in a model file (AssertionError if not once)."""
    ms = re.findall(rf"^module {cell} \(.*?^endmodule$", vtext, re.S | re.M)
    assert len(ms) == 1, f"{len(ms)} modules {cell}"
    return ms[0]


def specparams(text):
    got = re.findall(r"specparam (\w+) = ([-+0-9.eE]+);", text)
    names = [k for k, _ in got]
    assert len(names) == len(set(names)), f"a specparam given twice in one text: {names}"
    return {k: float(v) for k, v in got}


def delays_match(vtext, libtext):
    """Problems (list) between the flip-flop's specparams and the Liberty at POINT."""
    head = vtext.split("`celldefine")[0]
    vtext = module_text(vtext, "stqa_tspc_dff_1")
    sp = specparams(vtext)
    probs = []
    for n in NAMES:
        want = lib_point(libtext, *SOURCES[n], *POINT)[0]
        if n not in sp:
            probs.append(f"specparam {n} missing")
        elif sp[n] != float(f"{want:.6g}"):
            probs.append(f"{n}: model {sp[n]} vs Liberty {want}")
    if not re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(tCLK_Q_rise, tCLK_Q_fall\);", vtext):
        probs.append("CLK->Q path does not use the rise/fall specparams")
    for e, s, h in (("posedge", "tsetup_D_rise", "thold_D_rise"),
                    ("negedge", "tsetup_D_fall", "thold_D_fall")):
        if not re.search(rf"\$setuphold\(posedge CLK, {e} D, {s}, {h}, notifier\);", vtext):
            probs.append(f"$setuphold for {e} D missing")
    # the comment names the point's slews and load: they must be the Liberty's first indices
    _, s_clk, ld = lib_point(libtext, "Q", "rising_edge", "cell_rise", *POINT)
    _, s_d, s_c = lib_point(libtext, "D", "setup_rising", "rise_constraint", *POINT)
    want_c = (f"CLK->Q at CLK slew {s_clk:.6g} ns and load {ld:.6g} pF; setup/hold at D slew\n"
              f"// {s_d:.6g} ns and CLK slew {s_c:.6g} ns")
    if want_c not in head:
        probs.append(f"the model's comment does not name the point ({want_c!r})")
    return probs


def test_model_delays_equal_liberty():
    assert VFILE.is_file(), ("views/verilog/stqa_cells.v missing: the fresh file comes from "
                             "`make verilog` (build/views/verilog), and `make views` updates "
                             "the committed one")
    assert LIB.is_file(), (f"{LIB} missing: the fresh file comes from `make char` "
                           f"(build/views/lib), and `make views` updates the committed one")
    probs = delays_match(VFILE.read_text(), LIB.read_text())
    assert not probs, probs


def test_model_is_the_generator_output(tmp_path):
    out = tmp_path / "stqa_cells.v"
    gen_verilog.main(["--liberty", str(LIB), "--out", str(out)])
    assert out.read_text() == VFILE.read_text(), (
        "committed model differs from the generator's output: the fresh file comes from "
        "`make verilog` (build/views/verilog), and `make views` updates the committed one")


@pytest.mark.parametrize("name", NAMES)
def test_changed_delay_is_caught(name):
    text = VFILE.read_text()
    bad = re.sub(rf"(specparam {name} = )([-+0-9.eE]+);",
                 lambda m: f"{m.group(1)}{float(m.group(2)) * 2 + 0.001:.6g};", text)
    assert bad != text
    assert delays_match(bad, LIB.read_text())


def test_swapped_rise_fall_is_caught():
    text = VFILE.read_text()
    bad = text.replace("(tCLK_Q_rise, tCLK_Q_fall)", "(tCLK_Q_fall, tCLK_Q_rise)")
    assert bad != text
    assert delays_match(bad, LIB.read_text())


# Planted generator bugs: each edits a COPY of char/gen_verilog.py (loaded from tmp_path),
# never the product file; the model that copy writes must fail delays_match.
GEN_DAMAGES = {
    "point_second_load": ("POINT = (0, 0)", "POINT = (0, 1)"),
    "point_second_slew": ("POINT = (0, 0)", "POINT = (1, 0)"),
    "point_last_corner": ("POINT = (0, 0)", "POINT = (2, 2)"),
    "clkq_rise_reads_transition": ('("tCLK_Q_rise", arc, "cell_rise")',
                                   '("tCLK_Q_rise", arc, "rise_transition")'),
    "clkq_fall_reads_cell_rise": ('("tCLK_Q_fall", arc, "cell_fall")',
                                  '("tCLK_Q_fall", arc, "cell_rise")'),
    "setup_reads_hold": ('("tsetup_D_rise", su, "rise_constraint")',
                         '("tsetup_D_rise", ho, "rise_constraint")'),
    "hold_fall_reads_rise": ('("thold_D_fall", ho, "fall_constraint")',
                             '("thold_D_fall", ho, "rise_constraint")'),
    "reads_last_row": ("out[name] = rows[i][j]", "out[name] = rows[-1][j]"),
}


def _damaged_generator(tmp_path, name, damages=GEN_DAMAGES):
    """A copy of char/gen_verilog.py with damage `name` of `damages` ({name: (old, new)})."""
    old, new = damages[name]
    src = (ROOT / "char" / "gen_verilog.py").read_text()
    assert src.count(old) == 1, f"damage {name}: {old!r} not found once in the generator"
    p = tmp_path / f"gen_verilog_{name}.py"
    p.write_text("# DELIBERATE TEST BUG (tests/test_verilog_model.py, damage "
                 f"{name}): a copy of char/gen_verilog.py with {old!r} replaced by {new!r}.\n"
                 + src.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"gen_verilog_{name}", p)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("name", sorted(GEN_DAMAGES))
def test_planted_generator_bug_is_caught(tmp_path, name):
    text = LIB.read_text()
    mod = _damaged_generator(tmp_path, name)
    bad = mod.verilog_text(text, "x.lib")
    assert bad != gen_verilog.verilog_text(text, "x.lib"), f"damage {name} changed nothing"
    assert delays_match(bad, text), f"generator damage {name} was not caught"


def test_reader_reads_other_points():
    """The test's reader is not fixed to one point: other entries differ from POINT's and
    equal the documented corner of each table (a reader that always returned the first entry
    would pass delays_match with a generator that reads a wrong point)."""
    text = LIB.read_text()
    for pin, tt, tab in SOURCES.values():
        first = lib_point(text, pin, tt, tab, 0, 0)
        last = lib_point(text, pin, tt, tab, 2, 2)
        assert first[1] < last[1] and first[2] < last[2]
        assert first[0] != last[0]


def test_generator_refuses_garbled_liberty():
    text = LIB.read_text()
    with pytest.raises(liberty.LibertyError):
        gen_verilog.point_values(text[: len(text) // 3], "stqa_tspc_dff_1")
    with pytest.raises(liberty.LibertyError):
        gen_verilog.point_values(text.replace("timing_type : setup_rising;",
                                              "timing_type : nokit_rising;"), "stqa_tspc_dff_1")


def _icarus(tmp_path, model_text, tb=TB, cell=None):
    """Icarus's output of bench `tb` on the model text (DUT defined as `cell` when given)."""
    iv = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iv and vvp, "iverilog/vvp not on PATH"
    m = tmp_path / "stqa_cells.v"
    m.write_text(model_text)
    exe = tmp_path / ("tb.vvp" if cell is None else f"tb_{cell}.vvp")
    dut = [] if cell is None else [f"-DDUT={cell}"]
    p = subprocess.run([iv, "-g2005", "-gspecify"] + dut + ["-o", str(exe), str(tb), str(m)],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    r = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


def _changes(out):
    return [(v, float(d)) for v, d in re.findall(r"^QCHANGE (\S) ([-0-9.]+)$", out, re.M)]


def test_icarus_bench_of_the_model(tmp_path):
    out = _icarus(tmp_path, VFILE.read_text())
    results = re.findall(r"^RESULT .*$", out, re.M)
    assert results == ["RESULT PASS"], out
    sp = specparams(module_text(VFILE.read_text(), "stqa_tspc_dff_1"))
    ch = _changes(out)
    assert [v for v, _ in ch] == ["1", "0", "1"], out
    # `timescale 1ns/1ps: delays are rounded to 1 ps
    for (v, dl) in ch:
        want = sp["tCLK_Q_rise"] if v == "1" else sp["tCLK_Q_fall"]
        assert abs(dl - want) <= 0.0011, f"Q->{v} after {dl} ns, specify says {want} ns"


def test_icarus_bench_catches_a_wrong_model(tmp_path):
    """The bench fails on a model that samples on the falling edge."""
    bad = VFILE.read_text().replace("always @(posedge CLK) IQ <= D;",
                                    "always @(negedge CLK) IQ <= D;")
    assert bad != VFILE.read_text()
    out = _icarus(tmp_path, bad)
    assert "RESULT FAIL" in out


# ------------------------------------------------------------------ the dividers
# The specification's divider cells, a cell of each kind.
DIVIDERS = dividers(SPEC)


def div_models():
    """The model file the generator writes for the specification from the committed typ
    Liberty."""
    return gen_verilog.verilog_text(LIB.read_text(), "x.lib", None, SPEC)


DIV_TB = {"div2": ROOT / "tests" / "cases" / "char" / "tb_div2.v",
          "div2_reset": ROOT / "tests" / "cases" / "char" / "tb_div2_reset.v"}


def _icarus_div(tmp_path, model_text, cell):
    return _icarus(tmp_path, model_text, DIV_TB[DIVIDERS[cell]], cell)


def _result(out):
    return re.findall(r"^RESULT .*$", out, re.M)


def test_every_divider_has_its_model():
    """Each divider has its module in the committed file with the entry's ports, the div2 model
    states its power-up assumption with an `initial` of 0; the generated file's modules of the
    spec's cells are the committed ones."""
    assert set(DIVIDERS.values()) == {"div2", "div2_reset"}, DIVIDERS
    committed, text = VFILE.read_text(), div_models()
    for cell in stqa_spec.cells(SPEC):
        assert module_text(text, cell) == module_text(committed, cell)
    for cell, kind in DIVIDERS.items():
        m = module_text(committed, cell)
        ports = [p for p in SPEC["cells"][cell]["pins"]
                 if p not in (SPEC["supply"]["power_net"], SPEC["supply"]["ground_net"])]
        assert m.startswith(f"module {cell} ({', '.join(ports)});"), m[:80]
        if kind == "div2":
            assert "initial IQ = 1'b0;" in m and "Power-up assumption: Q = 0 at time 0" in m
        else:
            assert "initial IQ = 1'bx;" in m


@pytest.mark.parametrize("cell", sorted(DIVIDERS))
def test_icarus_bench_of_the_divider_model(tmp_path, cell):
    out = _icarus_div(tmp_path, VFILE.read_text(), cell)
    assert _result(out) == ["RESULT PASS"], out


# Planted model bugs: each replaces one statement of a COPY of the committed model text (the
# divider's own module only); the bench must report RESULT FAIL.
DIV_BUGS = {
    "div2": {
        "falling_edge": ("always @(posedge CLK) IQ <= ~IQ;", "always @(negedge CLK) IQ <= ~IQ;"),
        "both_edges": ("always @(posedge CLK) IQ <= ~IQ;", "always @(CLK) IQ <= ~IQ;"),
        "starts_at_x": ("initial IQ = 1'b0;", "initial IQ = 1'bx;"),
        "never_toggles": ("always @(posedge CLK) IQ <= ~IQ;", "always @(posedge CLK) IQ <= IQ;"),
    },
    "div2_reset": {
        "falling_edge": ("always @(posedge CLK or negedge RESET_B)",
                         "always @(negedge CLK or negedge RESET_B)"),
        "ignores_reset": ("if (RESET_B === 1'b0) IQ <= 1'b0;", "if (1'b0) IQ <= 1'b0;"),
        "reset_waits_for_clock": ("always @(posedge CLK or negedge RESET_B)",
                                  "always @(posedge CLK)"),
        "reset_to_one": ("if (RESET_B === 1'b0) IQ <= 1'b0;", "if (RESET_B === 1'b0) IQ <= 1'b1;"),
        "starts_at_zero": ("initial IQ = 1'bx;", "initial IQ = 1'b0;"),
    },
}


@pytest.mark.parametrize("cell,bug", [(c, b) for c in sorted(DIVIDERS)
                                      for b in sorted(DIV_BUGS[DIVIDERS[c]])])
def test_icarus_bench_catches_a_wrong_divider_model(tmp_path, cell, bug):
    text = VFILE.read_text()
    old, new = DIV_BUGS[DIVIDERS[cell]][bug]
    mod = module_text(text, cell)
    assert mod.count(old) == 1, (bug, old)
    bad = text.replace(mod, mod.replace(old, new))
    out = _icarus_div(tmp_path, bad, cell)
    assert _result(out) and _result(out)[0].startswith("RESULT FAIL"), out


def _liberty_with_dividers(lib_text):
    """A copy of the typ Liberty with a cell group of each divider: a divider the Liberty holds
    keeps its own group; for one it lacks, the flip-flop's group renamed, and for div2_reset its
    pin Q also gets a RESET_B clear arc whose cell_fall table is the CLK->Q cell_fall table x 0.5
    (values differ from every other table)."""
    s, e = _block(lib_text, r"\bcell\s*\(\s*\"?stqa_tspc_dff_1\"?\s*\)\s*\{")[0]
    dff = lib_text[s:e]
    add = []
    for cell, kind in DIVIDERS.items():
        if re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", lib_text):
            continue
        g = re.sub(r"cell\s*\(\s*\"?stqa_tspc_dff_1\"?\s*\)", f"cell ({cell})", dff, count=1)
        if kind == "div2_reset":
            ps, pe = _block(g, r"\bpin\s*\(\s*Q\s*\)\s*\{")[0]
            ts, te = [b for b in _block(g, r"\btiming\s*\(\s*\)\s*\{", ps, pe)
                      if "rising_edge" in g[b[0]:b[1]]][0]
            arc = g[ts:te].replace("rising_edge", "clear")
            arc = re.sub(r'related_pin\s*:\s*"?CLK"?\s*;', 'related_pin : "RESET_B";', arc)
            fs, fe = _block(arc, r"\bcell_fall\s*\(\s*\w+\s*\)\s*\{")[0]
            vs = re.search(r"values\s*\((.*?)\)\s*;", arc[fs:fe], re.S)
            halved = re.sub(r"[0-9.]+(?:[eE][-+]?[0-9]+)?",
                            lambda m: f"{float(m.group(0)) * 0.5:.6g}", vs.group(1))
            arc = arc[:fs + vs.start(1)] + halved + arc[fs + vs.end(1):]
            g = g[:te] + "\n" + arc + g[te:]
        add.append(g)
    return lib_text[:e] + "\n" + "\n".join(add) + lib_text[e:]


def _divider_delays(lib, cell, kind):
    """{specparam: value} of a divider read by the test's reader from the Liberty at POINT:
    CLK->Q rise and fall, and for div2_reset RESET_B->Q fall (the clear arc)."""
    want = {"tCLK_Q_rise": lib_point(lib, "Q", "rising_edge", "cell_rise", *POINT, cell)[0],
            "tCLK_Q_fall": lib_point(lib, "Q", "rising_edge", "cell_fall", *POINT, cell)[0]}
    if kind == "div2_reset":
        want["tRESET_B_Q_fall"] = lib_point(lib, "Q", "clear", "cell_fall", *POINT, cell,
                                            related="RESET_B")[0]
    return want


def test_divider_delays_from_a_liberty_that_holds_them(tmp_path):
    """With divider cells in the Liberty the generator writes their specify delays, each equal
    to the test's own reading of the table at POINT (CLK->Q rise/fall, RESET_B->Q fall), and
    the header lists no cell without delays; Icarus shows the CLK->Q delays on Q."""
    lib = _liberty_with_dividers(LIB.read_text())
    text = gen_verilog.verilog_text(lib, "x.lib", None, SPEC)
    assert "Without specify delays" not in text
    for cell, kind in DIVIDERS.items():
        sp = specparams(module_text(text, cell))
        want = _divider_delays(lib, cell, kind)
        if kind == "div2_reset":
            assert want["tRESET_B_Q_fall"] != want["tCLK_Q_fall"]
        assert sp == {k: float(f"{v:.6g}") for k, v in want.items()}, (cell, sp, want)
        out = _icarus_div(tmp_path, text, cell)
        assert _result(out) == ["RESULT PASS"], out
        ch = _changes(out)
        assert ch, out
        for v, dl in ch:
            opts = [sp["tCLK_Q_rise"] if v == "1" else sp["tCLK_Q_fall"]]
            if kind == "div2_reset" and v == "0":
                opts.append(sp["tRESET_B_Q_fall"])
            assert any(abs(dl - o) <= 0.0011 for o in opts), (cell, v, dl, opts)
        if kind == "div2_reset":
            assert any(v == "0" and abs(dl - sp["tRESET_B_Q_fall"]) <= 0.0011
                       and abs(dl - sp["tCLK_Q_fall"]) > 0.0011 for v, dl in ch), ch


def test_divider_without_liberty_cell_says_so():
    """A divider the typ Liberty lacks (here the committed Liberty with every divider's cell
    group cut out) gets a module without a specify block that says why, and the header names
    every such cell; the committed model names none when the committed Liberty holds every
    spec cell. A divider the Liberty holds with its reset arc missing stops the generator."""
    from faults.damage_liberty import cell_span
    lib = LIB.read_text()
    held = [c for c in DIVIDERS if re.search(rf"\bcell\s*\(\s*\"?{c}\"?\s*\)", lib)]
    if all(c in held for c in DIVIDERS):
        assert "Without specify delays" not in VFILE.read_text()
    cut = lib
    for c in held:
        cs, ce = cell_span(cut, c)
        cut = cut[:cs] + cut[ce:]
    text = gen_verilog.verilog_text(cut, "x.lib", None, SPEC)
    for c in DIVIDERS:
        m = module_text(text, c)
        assert "endspecify" not in m
        assert f"no specify block: the typ Liberty holds no cell {c}" in m
    assert (f"// Without specify delays (no cell of that name in the typ Liberty): "
            f"{', '.join(DIVIDERS)}.") in text
    broken = _liberty_with_dividers(lib).replace("timing_type : clear;", "timing_type : nokit;")
    with pytest.raises(liberty.LibertyError):
        gen_verilog.verilog_text(broken, "x.lib", None, SPEC)


# Planted bugs of the divider reader, each in a COPY of char/gen_verilog.py: the model it writes
# from a Liberty holding the dividers must differ from the test's reading of that Liberty.
DIV_GEN_DAMAGES = {
    "fall_reads_cell_rise": ('("tCLK_Q_fall", liberty.timing(q, "CLK", "rising_edge"), "cell_fall")',
                             '("tCLK_Q_fall", liberty.timing(q, "CLK", "rising_edge"), "cell_rise")'),
    "reset_reads_clock_arc": ('liberty.timing(q, "RESET_B", "clear")',
                              'liberty.timing(q, "CLK", "rising_edge")'),
    "reads_last_column": ("out[name] = row[j]", "out[name] = row[-1]"),
}


def _divider_delays_problems(text, lib):
    probs = []
    for cell, kind in DIVIDERS.items():
        sp = specparams(module_text(text, cell))
        want = _divider_delays(lib, cell, kind)
        if sp != {k: float(f"{v:.6g}") for k, v in want.items()}:
            probs.append((cell, sp, want))
    return probs


@pytest.mark.parametrize("name", sorted(DIV_GEN_DAMAGES))
def test_planted_divider_reader_bug_is_caught(tmp_path, name):
    lib = _liberty_with_dividers(LIB.read_text())
    assert _divider_delays_problems(gen_verilog.verilog_text(lib, "x.lib", None, SPEC),
                                    lib) == []
    mod = _damaged_generator(tmp_path, name, DIV_GEN_DAMAGES)
    assert _divider_delays_problems(mod.verilog_text(lib, "x.lib", None, SPEC), lib), name
