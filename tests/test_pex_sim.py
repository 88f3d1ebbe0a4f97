"""Parasitic extraction (signoff/pex.py) and the extracted-netlist simulation check
(signoff/simcheck.py) of stqa_tspc_dff_1.

Builds the extracted netlist with `make pex` (which needs the cell GDS of `make cells`), runs
`make simcheck` (typ and slow) on it, and runs the check on damaged copies made by
tests/cases/simcheck/make_cases.py: every damaged or garbled input must fail.
"""
import importlib.util
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "stqa_tspc_dff_1"
PY = os.environ.get("PYTHON_EXE") or sys.executable
OUT = ROOT / "build" / "pex" / "tests"
NETLIST = ROOT / "build" / "pex" / f"{CELL}.spice"
GDS = ROOT / "build" / "cells" / f"{CELL}.gds"
VERILOG = ROOT / "views" / "verilog" / "stqa_cells.v"
SIMCHECK = ROOT / "signoff" / "simcheck.py"
PEX = ROOT / "signoff" / "pex.py"
RUN_TIMEOUT_S = 600  # safety net; a time-out fails the test


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


pex = _load("stqa_pex", PEX)
simcheck = _load("stqa_simcheck", SIMCHECK)
cases = _load("stqa_simcheck_cases", ROOT / "tests" / "cases" / "simcheck" / "make_cases.py")
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

SPEC = stqa_spec.load()
PINS = SPEC["cells"][CELL]["pins"]
NMOS, PMOS = SPEC["kit"]["nmos"], SPEC["kit"]["pmos"]


def run(cmd, env=None, timeout=RUN_TIMEOUT_S):
    p = subprocess.run([str(c) for c in cmd], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def simcheck_cmd(netlist, work, corners=("typ",), verilog=(VERILOG,)):
    cmd = [PY, SIMCHECK, "--cell", CELL, "--netlist", netlist, "--work", work]
    for v in verilog:
        cmd += ["--verilog", v]
    for c in corners:
        cmd += ["--corner", c]
    return cmd


@pytest.fixture(scope="module")
def out():
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    return OUT


@pytest.fixture(scope="module")
def netlist(out):
    rc, log = run(["make", "--no-print-directory", "pex"])
    assert rc == 0, f"make pex failed:\n{log}"
    assert NETLIST.is_file()
    return NETLIST


@pytest.fixture(scope="module")
def sims(netlist, out):
    """The real cell at both corners (make simcheck), then three damaged copies at typ,
    at most three simulators at once."""
    res = {}
    res["real"] = run(["make", "--no-print-directory", "simcheck"])
    text = netlist.read_text()
    cut, dev, gate = cases.cut_gate(text, CELL, "Q", NMOS)
    (out / "cut.spice").write_text(cut)
    (out / "swap.spice").write_text(cases.swap_ports(text, CELL, "D", "CLK"))
    (out / "inverted.v").write_text(cases.inverted_model(VERILOG.read_text(), CELL, "Q"))
    jobs = {
        "cut": simcheck_cmd(out / "cut.spice", out / "sim_cut"),
        "swap": simcheck_cmd(out / "swap.spice", out / "sim_swap"),
        "inverted": simcheck_cmd(netlist, out / "sim_inv", verilog=(out / "inverted.v",)),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        fut = {k: pool.submit(run, c) for k, c in jobs.items()}
        res.update({k: f.result() for k, f in fut.items()})
    res["cut_info"] = (dev, gate)
    return res


# ------------------------------------------------------------------ extraction
def test_pex_netlist_form(netlist):
    subs = pex.parse_subckts(netlist.read_text())
    assert subs[CELL]["ports"] == PINS, "the .subckt line must follow the declared pin order"
    st = pex.check_cell(subs, CELL, PINS, [NMOS, PMOS])
    assert st["devices"][NMOS] > 0 and st["devices"][PMOS] > 0
    assert st["caps"] > 0 and st["c_total_f"] > 0
    assert set(subs) == {None, CELL} and not subs[None]["body"]


def test_pex_missing_gds_fails(out):
    rc, log = run([PY, PEX, "--cell", CELL, "--gds", out / "absent.gds",
                   "--out", out / "absent.spice"])
    assert rc != 0 and "GDS not found" in log
    assert not (out / "absent.spice").exists()


def test_pex_cell_not_in_gds_fails(netlist, out):
    rc, log = run([PY, PEX, "--cell", "nokit_cell", "--gds", GDS, "--pins", ",".join(PINS),
                   "--out", out / "nocell.spice", "--work", out / "nocell.work"])
    assert rc != 0 and "not found" in log, log


def test_pex_missing_label_fails(netlist, out):
    cases.gds_variant(GDS, CELL, out / "nolabel.gds", drop_label="D")
    rc, log = run([PY, PEX, "--cell", CELL, "--gds", out / "nolabel.gds",
                   "--out", out / "nolabel.spice", "--work", out / "nolabel.work"])
    assert rc != 0 and "missing from the extracted ports: ['D']" in log, log
    assert not (out / "nolabel.spice").exists()


def test_pex_no_transistors_fails(netlist, out):
    cases.gds_variant(GDS, CELL, out / "nopoly.gds", drop_layer=(5, 0))  # GatPoly
    rc, log = run([PY, PEX, "--cell", CELL, "--gds", out / "nopoly.gds",
                   "--out", out / "nopoly.spice", "--work", out / "nopoly.work"])
    assert rc != 0 and "no transistors extracted" in log, log


def test_pex_magic_not_found_fails(netlist, out):
    env = dict(os.environ, PATH=str(out / "emptybin"))
    (out / "emptybin").mkdir(exist_ok=True)
    rc, log = run([PY, PEX, "--cell", CELL, "--gds", GDS, "--out", out / "nomagic.spice",
                   "--work", out / "nomagic.work"], env=env)
    assert rc != 0 and "magic not found" in log, log


def test_pex_check_rejects_no_caps_and_foreign_ports(netlist):
    text = netlist.read_text()
    nocap = "\n".join(ln for ln in text.splitlines() if not ln.startswith("C"))
    with pytest.raises(pex.PexError, match="no \\(non-zero\\) capacitors"):
        pex.check_cell(pex.parse_subckts(nocap), CELL, PINS, [NMOS, PMOS])
    zero = "\n".join(" ".join(ln.split()[:3] + ["0"]) if ln.startswith("C") else ln
                     for ln in text.splitlines())
    with pytest.raises(pex.PexError, match="capacitors"):
        pex.check_cell(pex.parse_subckts(zero), CELL, PINS, [NMOS, PMOS])
    extra = text.replace(f".subckt {CELL} ", f".subckt {CELL} EXTRA ", 1)
    with pytest.raises(pex.PexError, match="not declared pins: \\['EXTRA'\\]"):
        pex.check_cell(pex.parse_subckts(extra), CELL, PINS, [NMOS, PMOS])
    with pytest.raises(pex.PexError, match="not a kit MOS model"):
        pex.check_cell(pex.parse_subckts(text.replace(f" {NMOS} ", " nokit_nmos ", 1)),
                       CELL, PINS, [NMOS, PMOS])
    with pytest.raises(pex.PexError, match=f"no .subckt {CELL}"):
        pex.check_cell(pex.parse_subckts(cases.strip_subckt(text)), CELL, PINS, [NMOS, PMOS])


def test_pex_reorder_header():
    text = ".subckt c B A\n+ D\nX1 A B D D m\n.ends\n"
    out = pex.reorder_header(text, "c", ["A", "B", "D"])
    assert pex.parse_subckts(out)["c"]["ports"] == ["A", "B", "D"]
    assert "X1 A B D D m" in out
    with pytest.raises(pex.PexError):
        pex.reorder_header(text, "other", ["A"])


# ------------------------------------------------------------------ simulation check
def test_real_cell_passes_typ_and_slow(sims):
    rc, log = sims["real"]
    assert rc == 0, log
    assert "simcheck: PASS" in log
    for c in ("typ", "slow"):
        assert f"simcheck: {c}: {simcheck.stimulus(SPEC)['cycles']} samples equal the Verilog" \
            in log, log


def test_cut_inner_node_fails(sims):
    rc, log = sims["cut"]
    assert rc != 0, log
    assert "simcheck: FAIL typ:" in log, log  # failed by the simulated Q, not by a crash


def test_swapped_d_clk_fails(sims):
    rc, log = sims["swap"]
    assert rc != 0, log
    assert "simcheck: FAIL typ:" in log and "spice[typ] Q=" in log, log


def test_inverted_model_fails(sims):
    rc, log = sims["inverted"]
    assert rc != 0, log
    assert "FAIL verilog vs expected" in log and "spice[typ] Q=" in log, log


def test_missing_netlist_fails(out):
    rc, log = run(simcheck_cmd(out / "absent.spice", out / "sim_absent"))
    assert rc != 0 and "netlist missing" in log, log


def test_netlist_without_subckt_fails(netlist, out):
    (out / "nosub.spice").write_text(cases.strip_subckt(netlist.read_text()))
    rc, log = run(simcheck_cmd(out / "nosub.spice", out / "sim_nosub"))
    assert rc != 0 and f"no .subckt {CELL}" in log, log


def test_port_missing_from_netlist_fails(netlist, out):
    t = netlist.read_text().replace(f".subckt {CELL} Q CLK D", f".subckt {CELL} Q CLK", 1)
    (out / "noport.spice").write_text(t)
    rc, log = run(simcheck_cmd(out / "noport.spice", out / "sim_noport"))
    assert rc != 0 and "are not the pins" in log, log


def _bin_without(out, name, missing):
    d = out / name
    d.mkdir(exist_ok=True)
    for t in ("ngspice", "iverilog", "vvp", "make"):
        if t != missing and not (d / t).exists():
            (d / t).symlink_to(shutil.which(t))
    return dict(os.environ, PATH=str(d))


@pytest.mark.parametrize("missing", ["ngspice", "iverilog", "vvp"])
def test_simulator_not_found_fails(netlist, out, missing):
    env = _bin_without(out, f"bin_no_{missing}", missing)
    rc, log = run(simcheck_cmd(netlist, out / f"sim_no_{missing}"), env=env)
    assert rc != 0 and f"{missing} not found on PATH" in log, log


def test_verilog_model_missing_fails(netlist, out):
    rc, log = run(simcheck_cmd(netlist, out / "sim_nov", verilog=(out / "absent.v",)))
    assert rc != 0 and "Verilog model missing" in log, log


def test_verilog_without_module_fails(netlist, out):
    (out / "nomodule.v").write_text("module nokit_other (Q); output Q; endmodule\n")
    rc, log = run(simcheck_cmd(netlist, out / "sim_nomod", verilog=(out / "nomodule.v",)))
    assert rc != 0 and f"no module {CELL}" in log, log


def test_unknown_corner_fails(netlist, out):
    rc, log = run(simcheck_cmd(netlist, out / "sim_nocorner", corners=("nokit",)))
    assert rc != 0 and "corner nokit not in" in log, log


# ------------------------------------------------------------------ judging functions
def test_compare_sequences_unequal_both_orders():
    a, b = [0, 1, 1, 0], [0, 1, 0, 0]
    p_ab = simcheck.compare_sequences(a, b, 4, "a", "b")
    p_ba = simcheck.compare_sequences(b, a, 4, "b", "a")
    assert p_ab == ["cycle 2: a Q=1, b Q=0"]
    assert p_ba == ["cycle 2: b Q=0, a Q=1"]
    assert simcheck.compare_sequences(a, list(a), 4) == []


def test_compare_sequences_length_both_sides():
    a = [0, 1, 1, 0]
    for n in (3, 5):  # one sample fewer and one more than the sequences hold
        assert simcheck.compare_sequences(a, list(a), n)
    short = a[:3]
    assert any("3 samples, 4 expected" in p for p in simcheck.compare_sequences(a, short, 4))
    assert any("3 samples, 4 expected" in p for p in simcheck.compare_sequences(short, a, 4))
    assert simcheck.compare_sequences([0, "x", 1, 0], a, 4)
    assert simcheck.compare_sequences(a, [0, "z", 1, 0], 4)


def test_classify_band_edges():
    vdd = 1.2
    eps = 1e-6
    assert simcheck.classify(0.30 * vdd - eps, vdd) == 0
    assert simcheck.classify(0.30 * vdd, vdd) is None
    assert simcheck.classify(0.30 * vdd + eps, vdd) is None
    assert simcheck.classify(0.50 * vdd, vdd) is None
    assert simcheck.classify(0.70 * vdd - eps, vdd) is None
    assert simcheck.classify(0.70 * vdd, vdd) is None
    assert simcheck.classify(0.70 * vdd + eps, vdd) == 1
    assert simcheck.classify(0.0, vdd) == 0 and simcheck.classify(vdd, vdd) == 1


def test_worst_margin_both_orders():
    vdd = 1.0
    assert simcheck.worst_margin([0.0, 0.8, 1.0], vdd) == (1, pytest.approx(0.3))
    assert simcheck.worst_margin([1.0, 0.8, 0.0], vdd) == (1, pytest.approx(0.3))
    assert simcheck.worst_margin([0.9, 0.05], vdd) == (0, pytest.approx(0.4))
    assert simcheck.worst_margin([0.05, 0.9], vdd) == (1, pytest.approx(0.4))


def test_stimulus_covers_all_transitions_and_length():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st)
    assert len(sch["d"]) == st["cycles"] >= 40
    assert simcheck.transitions(sch["d"]) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert len(sch["samples"]) == len(sch["edges"]) == st["cycles"]


def test_schedule_limits():
    st = simcheck.stimulus(SPEC)
    simcheck.schedule(dict(st, cycles=40))
    with pytest.raises(simcheck.SimCheckError, match="at least 40"):
        simcheck.schedule(dict(st, cycles=39))
    with pytest.raises(simcheck.SimCheckError, match="overlaps"):
        simcheck.schedule(dict(st, d_phase=0.5))          # D ramp on the falling clock ramp
    with pytest.raises(simcheck.SimCheckError, match="overlaps"):
        simcheck.schedule(dict(st, d_phase=0.0))          # D ramp on the rising clock ramp
    ramp_frac = st["ramp_ns"] / st["period_ns"]
    with pytest.raises(simcheck.SimCheckError):
        simcheck.schedule(dict(st, sample_phase=1.0 - ramp_frac / 4))  # in the next clock ramp
    with pytest.raises(simcheck.SimCheckError, match="inside"):
        simcheck.schedule(dict(st, sample_phase=st["d_phase"]))       # in the D ramp


def _ideal_wave(sch, vdd, delay_ns=0.1, level=None):
    """Waveform of an ideal flip-flop: Q steps to D(edge k) delay_ns after edge k; level
    {k: volts} holds Q at that voltage through cycle k instead."""
    level = level or {}
    ts, vq = [0.0], [vdd]
    for k, (t, b) in enumerate(zip(sch["edges"], sch["d"])):
        ts += [(t + delay_ns) * 1e-9, (t + delay_ns + 0.01) * 1e-9]
        vq += [vq[-1], level.get(k, b * vdd)]
    ts.append(sch["tstop"] * 1e-9)
    vq.append(vq[-1])
    vd = []
    for t in ts:
        v = sch["d"][0]
        for tc, b in sch["dchg"]:
            if tc * 1e-9 <= t:
                v = b
        vd.append(v * vdd)
    return {"time": ts, "v(clk)": [0.0] * len(ts), "v(d)": vd, "v(q)": vq}


def test_spice_sequence_judging():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st)
    vdd = 1.2
    w = _ideal_wave(sch, vdd)
    bits, volts, probs = simcheck.spice_sequence(w, vdd, sch, st, "t")
    assert probs == [] and bits == sch["d"]
    # transient shorter than the stimulus
    short = {k: v[:-1] for k, v in w.items()}
    bits, _, probs = simcheck.spice_sequence(short, vdd, sch, st, "t")
    assert bits is None and any("before" in p for p in probs)
    # one sample at VDD/2, and one just inside each end of the ambiguous band
    for volts in (0.6, 0.3 * vdd + 1e-3, 0.7 * vdd - 1e-3):
        w2 = _ideal_wave(sch, vdd, level={7: volts})
        bits, _, probs = simcheck.spice_sequence(w2, vdd, sch, st, "t")
        assert bits[7] == "x" and any(f"cycle 7 is {volts:.3f} V" in p for p in probs)
    # one wrong bit at a rail is not ambiguous but differs from the expected sequence
    flip = {9: (1 - sch["d"][9]) * vdd}
    bits, _, probs = simcheck.spice_sequence(_ideal_wave(sch, vdd, level=flip), vdd, sch, st, "t")
    assert probs == []
    assert simcheck.compare_sequences(bits, sch["d"], len(sch["d"])) == [
        f"cycle 9: a Q={1 - sch['d'][9]}, b Q={sch['d'][9]}"]


def test_delay_summary_both_orders():
    assert simcheck.delay_summary([30.0, 10.0, 20.0]) == (20.0, 10.0, 30.0)
    assert simcheck.delay_summary([10.0, 30.0, 20.0]) == (20.0, 10.0, 30.0)
    assert simcheck.delay_summary([20.0, 30.0, 10.0]) == (20.0, 10.0, 30.0)
    with pytest.raises(simcheck.SimCheckError):
        simcheck.delay_summary([])


def test_clk_to_q_measured_on_ideal_wave():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st)
    q = simcheck.clk_to_q(_ideal_wave(sch, 1.2, delay_ns=0.1), 1.2, sch, st)
    n_changes = sum(1 for a, b in zip(sch["d"], sch["d"][1:]) if a != b)
    assert len(q["rise"]) + len(q["fall"]) == n_changes
    for v in q["rise"] + q["fall"]:
        assert v == pytest.approx(105.0, abs=0.01)  # step from 100 ps to 110 ps, 50 % at 105


def test_ngspice_failure_fails(netlist, out):
    t = netlist.read_text().replace(f" {NMOS} ", " nokit_nmos ")
    (out / "badmodel.spice").write_text(t)
    rc, log = run(simcheck_cmd(out / "badmodel.spice", out / "sim_badmodel"))
    assert rc != 0 and "ngspice failed" in log, log


def test_iverilog_failure_fails(netlist, out):
    (out / "syntax.v").write_text(f"module {CELL} (Q, CLK, D);\n  output Q\nendmodule\n")
    rc, log = run(simcheck_cmd(netlist, out / "sim_syntax", verilog=(out / "syntax.v",)))
    assert rc != 0 and "iverilog failed" in log, log
