"""Behavioural Verilog model views/verilog/stqa_cells.v (`make verilog` writes a fresh one from
the committed typ Liberty into build/views/verilog, and `make views` updates the committed one): specify delays equal the Liberty values at the smallest-slew, smallest-load
point (the first index of each table), read here by the test's own Liberty reader (regular
expressions and brace matching, neither char/liberty.py nor char/gen_verilog.py); the committed
file is what the generator writes; copies of the generator with a wrong point or table planted
fail; and Icarus runs a bench of the model (Q starts X, D sampled at rising CLK edges, value
held between edges, CLK->Q equal to the specify delays).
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


def lib_point(lib_text, pin, timing_type, table, i, j):
    """(value, index_1[i], index_2[j]) of one table entry, read with regular expressions."""
    text = re.sub(r"/\*.*?\*/", "", lib_text, flags=re.S).replace("\\\n", " ")
    pins = _block(text, rf"\bpin\s*\(\s*{pin}\s*\)\s*\{{")
    assert len(pins) == 1, f"{len(pins)} pin({pin}) groups"
    tims = [b for b in _block(text, r"\btiming\s*\(\s*\)\s*\{", *pins[0])
            if re.search(rf"timing_type\s*:\s*{timing_type}\s*;", text[b[0]:b[1]])]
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


def specparams(text):
    got = dict(re.findall(r"specparam (\w+) = ([-+0-9.eE]+);", text))
    return {k: float(v) for k, v in got.items()}


def delays_match(vtext, libtext):
    """Problems (list) between a model's specparams and the Liberty at POINT."""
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
    if want_c not in vtext:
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


def _damaged_generator(tmp_path, name):
    old, new = GEN_DAMAGES[name]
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


def _icarus(tmp_path, model_text):
    iv = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iv and vvp, "iverilog/vvp not on PATH"
    m = tmp_path / "stqa_cells.v"
    m.write_text(model_text)
    exe = tmp_path / "tb.vvp"
    p = subprocess.run([iv, "-g2005", "-gspecify", "-o", str(exe), str(TB), str(m)],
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
    sp = specparams(VFILE.read_text())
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
