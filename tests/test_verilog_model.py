"""Behavioural Verilog model views/verilog/stqa_cells.v (written by `make verilog` from the
typ Liberty): specify delays equal the Liberty values at the generator's documented table point,
the committed file is what the generator writes, and Icarus runs a bench of the model (Q starts
X, D sampled at rising CLK edges, value held between edges, CLK->Q equal to the specify delays).
"""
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


def specparams(text):
    got = dict(re.findall(r"specparam (\w+) = ([-+0-9.eE]+);", text))
    return {k: float(v) for k, v in got.items()}


def delays_match(vtext, libtext):
    """Problems (list) between a model's specparams and the Liberty at the generator's point."""
    sp = specparams(vtext)
    want = gen_verilog.point_values(libtext)
    probs = []
    for n in NAMES:
        if n not in sp:
            probs.append(f"specparam {n} missing")
        elif sp[n] != float(f"{want[n]:.6g}"):
            probs.append(f"{n}: model {sp[n]} vs Liberty {want[n]}")
    if not re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(tCLK_Q_rise, tCLK_Q_fall\);", vtext):
        probs.append("CLK->Q path does not use the rise/fall specparams")
    for e, s, h in (("posedge", "tsetup_D_rise", "thold_D_rise"),
                    ("negedge", "tsetup_D_fall", "thold_D_fall")):
        if not re.search(rf"\$setuphold\(posedge CLK, {e} D, {s}, {h}, notifier\);", vtext):
            probs.append(f"$setuphold for {e} D missing")
    return probs


def test_model_delays_equal_liberty():
    assert VFILE.is_file(), "views/verilog/stqa_cells.v missing (make verilog)"
    assert LIB.is_file(), f"{LIB} missing (make char)"
    probs = delays_match(VFILE.read_text(), LIB.read_text())
    assert not probs, probs


def test_model_is_the_generator_output(tmp_path):
    out = tmp_path / "stqa_cells.v"
    gen_verilog.main(["--liberty", str(LIB), "--out", str(out)])
    assert out.read_text() == VFILE.read_text(), "committed model differs from `make verilog`"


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


def test_generator_refuses_garbled_liberty():
    text = LIB.read_text()
    with pytest.raises(liberty.LibertyError):
        gen_verilog.point_values(text[: len(text) // 3])
    with pytest.raises(liberty.LibertyError):
        gen_verilog.point_values(text.replace("timing_type : setup_rising;",
                                              "timing_type : nokit_rising;"))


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
