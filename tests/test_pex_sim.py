"""Parasitic extraction (signoff/pex.py) and the extracted-netlist simulation check
(signoff/simcheck.py) of stqa_tspc_dff_1, and the check's benches of the dividers (kinds div2
and div2_reset).

Builds the extracted netlist with `make pex` (which needs the cell GDS of `make cells`), runs
`make simcheck` (every corner of the specification) on it, and runs the check on damaged copies made by
tests/cases/simcheck/make_cases.py: every damaged or garbled input must fail. Copies of the
specification without its simcheck section, without one key of it, or with one value garbled
must fail before any simulation. Cases where one corner fails while the other passes, on each
side of the undecided band, run on the extracted netlist (damaged copies and stimulus copies)
and on the judging function with synthetic waveforms. At most two ngspice processes at once.

Dividers: `make simcheck` checks every spec cell's extracted netlist at every corner (the
dividers' pass is judged from its log); the hand schematic of each divider passes at every
corner, and copies of it with a planted fault (tests/cases/simcheck/make_cases.py: the clock
held inside the cell, so it never toggles; clocked by a pulse at each CLK edge, so it toggles on
both; replaced by a divide-by-3 of kit cells; for div2_reset, RESET_B held inactive inside the
cell) fail at typ by their simulated Q. The stimulus (the RESET_B sequence and what it must
cover), the div2 bench's alignment on the first sample and the judging run on synthetic
waveforms.
"""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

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
sys.path.insert(0, str(ROOT / "tests" / "cases" / "char"))
from div_cells import dividers  # noqa: E402

SPEC = stqa_spec.load()
JOBS = int(os.environ.get("CHAR_JOBS", "2"))   # simulation checks at a time
CORNERS = list(SPEC["corners"])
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
    """The real cell at every corner (make simcheck), then three damaged copies at typ,
    two at once (two ngspice processes)."""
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
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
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
def test_real_cell_passes_every_corner(sims):
    rc, log = sims["real"]
    assert rc == 0, log
    assert "simcheck: PASS" in log
    for c in CORNERS:
        assert f"simcheck: {c}: {SPEC['simcheck']['cycles']} samples equal the Verilog" \
            in log, log
    assert f"simcheck: corners passed: {', '.join(CORNERS)}; failed: none" in log, log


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


BAND = tuple(SPEC["simcheck"]["undecided_band"])


@pytest.mark.parametrize("band", [BAND, (0.2, 0.9)], ids=["spec", "other"])
@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_classify_band_edges(band, vdd):
    """A sample just inside either edge of the undecided band fails (None), just outside
    passes, ends included; a band other than the specification's is honoured too."""
    lo, hi = band
    eps = 1e-6
    assert simcheck.classify(lo * vdd - eps, vdd, band) == 0      # just below the low edge
    assert simcheck.classify(lo * vdd, vdd, band) is None
    assert simcheck.classify(lo * vdd + eps, vdd, band) is None   # just inside the low edge
    assert simcheck.classify(0.5 * (lo + hi) * vdd, vdd, band) is None
    assert simcheck.classify(hi * vdd - eps, vdd, band) is None   # just inside the high edge
    assert simcheck.classify(hi * vdd, vdd, band) is None
    assert simcheck.classify(hi * vdd + eps, vdd, band) == 1      # just above the high edge
    assert simcheck.classify(0.0, vdd, band) == 0 and simcheck.classify(vdd, vdd, band) == 1


def test_classify_takes_the_band_it_is_given():
    """The same voltage is read by the band given: 0.25 VDD is 0 with [0.3, 0.7] and
    undecided with [0.2, 0.8]; 0.75 VDD is 1 with [0.3, 0.7] and undecided with [0.2, 0.8]."""
    assert simcheck.classify(0.25, 1.0, (0.3, 0.7)) == 0
    assert simcheck.classify(0.25, 1.0, (0.2, 0.8)) is None
    assert simcheck.classify(0.75, 1.0, (0.3, 0.7)) == 1
    assert simcheck.classify(0.75, 1.0, (0.2, 0.8)) is None


def test_worst_margin_both_orders():
    """The sample nearest the band is found whatever its place, and on either side."""
    vdd, band = 1.0, (0.3, 0.7)
    assert simcheck.worst_margin([0.0, 0.8, 1.0], vdd, band) == (1, pytest.approx(0.1))
    assert simcheck.worst_margin([1.0, 0.8, 0.0], vdd, band) == (1, pytest.approx(0.1))
    assert simcheck.worst_margin([0.95, 0.25], vdd, band) == (1, pytest.approx(0.05))
    assert simcheck.worst_margin([0.25, 0.95], vdd, band) == (0, pytest.approx(0.05))
    assert simcheck.worst_margin([0.9, 0.5], vdd, band) == (1, pytest.approx(-0.2))
    assert simcheck.worst_margin([0.5, 0.9], vdd, band) == (0, pytest.approx(-0.2))


def test_stimulus_covers_all_transitions_and_length():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st)
    assert len(sch["d"]) == st["cycles"] >= st["min_cycles"]
    assert simcheck.transitions(sch["d"]) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert len(sch["samples"]) == len(sch["edges"]) == st["cycles"]


def test_schedule_limits():
    st = simcheck.stimulus(SPEC)
    n = st["min_cycles"]
    simcheck.schedule(dict(st, cycles=n))
    with pytest.raises(simcheck.SimCheckError, match=f"at least simcheck.min_cycles = {n}"):
        simcheck.schedule(dict(st, cycles=n - 1))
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
    # one sample at VDD/2, and one just inside each end of the undecided band: failures
    lo, hi = st["undecided_band"]
    for volts in (0.6, lo * vdd + 1e-3, hi * vdd - 1e-3):
        w2 = _ideal_wave(sch, vdd, level={7: volts})
        bits, _, probs = simcheck.spice_sequence(w2, vdd, sch, st, "t")
        assert bits[7] == "x" and any(f"cycle 7 is {volts:.3f} V" in p for p in probs)
    # just outside each end: read as 0 and 1, no problem
    for volts, bit in ((lo * vdd - 1e-3, 0), (hi * vdd + 1e-3, 1)):
        w2 = _ideal_wave(sch, vdd, level={7: volts})
        bits, _, probs = simcheck.spice_sequence(w2, vdd, sch, st, "t")
        assert probs == [] and bits[7] == bit
    # the band of the stimulus is the one applied: 0.25 VDD passes with the specification's
    # band and fails with a wider one
    w2 = _ideal_wave(sch, vdd, level={7: 0.25 * vdd})
    assert simcheck.spice_sequence(w2, vdd, sch, dict(st, undecided_band=(0.3, 0.7)), "t")[2] == []
    bits, _, probs = simcheck.spice_sequence(w2, vdd, sch, dict(st, undecided_band=(0.2, 0.8)), "t")
    assert bits[7] == "x" and probs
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


# ------------------------------------------------------------------ the specification's figures
SC_KEYS = list(SPEC["simcheck"])


def _check_spec(spec, work, netlist=NETLIST):
    """signoff/simcheck.py check() with a specification copy, every corner."""
    return simcheck.check(CELL, netlist, [VERILOG], CORNERS, work, spec=spec,
                          report=lambda line: None)


def _without(path):
    sp = yaml.safe_load(cases.spec_variant(SPEC, "test", drop=[path]))
    return sp


def test_simcheck_keys_are_the_specifications():
    """The check requires exactly the keys the specification's simcheck section holds, and the
    slew and load there are the characterisation index points their comments name."""
    assert set(SC_KEYS) == set(simcheck.SIMCHECK_KEYS)
    st = simcheck.stimulus(SPEC)
    for k in SC_KEYS:
        want = SPEC["simcheck"][k]
        assert st[k] == (tuple(want) if k == "undecided_band" else want), k
    assert SPEC["simcheck"]["slew_ns"] == SPEC["characterisation"]["slew_index_ns"][3]
    assert SPEC["simcheck"]["load_pf"] == SPEC["characterisation"]["load_index_pf"][4]


def test_spec_without_simcheck_section_fails(netlist, out):
    with pytest.raises(simcheck.SimCheckError, match="no simcheck section"):
        _check_spec(_without(("simcheck",)), out / "spec_nosection")


def test_spec_without_simcheck_section_fails_cli(netlist, out):
    f = out / "spec_nosection.yaml"
    f.write_text(cases.spec_variant(SPEC, "simcheck section removed", drop=[("simcheck",)]))
    rc, log = run(simcheck_cmd(netlist, out / "sim_spec_nosection") + ["--spec", f])
    assert rc != 0 and "simcheck: FAIL: the specification has no simcheck section" in log, log
    assert not (out / "sim_spec_nosection").exists(), "no simulation may start"


@pytest.mark.parametrize("key", SC_KEYS)
def test_spec_without_key_fails(netlist, out, key):
    with pytest.raises(simcheck.SimCheckError, match=f"lacks simcheck\\.{key},"):
        _check_spec(_without(("simcheck", key)), out / f"spec_no_{key}")


def test_spec_without_key_fails_cli(netlist, out):
    f = out / "spec_no_band.yaml"
    f.write_text(cases.spec_variant(SPEC, "simcheck.undecided_band removed",
                                    drop=[("simcheck", "undecided_band")]))
    rc, log = run(simcheck_cmd(netlist, out / "sim_spec_noband") + ["--spec", f])
    assert rc != 0 and "lacks simcheck.undecided_band" in log, log


@pytest.mark.parametrize("path", [("waveform", "full_ramp_per_slew"),
                                  ("waveform", "delay_threshold_pct"),
                                  ("characterisation", "ngspice_threads")])
def test_spec_without_other_needed_key_fails(netlist, out, path):
    with pytest.raises(simcheck.SimCheckError, match=f"lacks {path[0]}\\.{path[1]},"):
        _check_spec(_without(path), out / f"spec_no_{path[1]}")


GARBLED = [
    ("cycles", "48"), ("cycles", 48.0), ("cycles", True), ("min_cycles", "40"),
    ("seed", 2.5), ("seed", None), ("period_ns", "2.0"), ("period_ns", [2.0]),
    ("d_phase", "0.25"), ("sample_phase", None), ("tran_step_ps", "10p"),
    ("slew_ns", True), ("load_pf", "39f"),
    ("undecided_band", 0.3), ("undecided_band", [0.3]), ("undecided_band", [0.3, 0.7, 0.9]),
    ("undecided_band", ["0.3", "0.7"]), ("undecided_band", {"lo": 0.3, "hi": 0.7}),
    ("reset_first_cycles", 2.0), ("reset_first_cycles", "2"), ("reset_low_probability", "0.25"),
    ("reset_low_probability", None),
]


@pytest.mark.parametrize("key,value", GARBLED, ids=[f"{k}={v!r}" for k, v in GARBLED])
def test_spec_garbled_type_fails(netlist, out, key, value):
    sp = yaml.safe_load(cases.spec_variant(SPEC, "garbled", changes={("simcheck", key): value}))
    with pytest.raises(simcheck.SimCheckError, match=f"simcheck\\.{key} is "):
        _check_spec(sp, out / "spec_garbled")


OUT_OF_RANGE = [
    ("undecided_band", [0.7, 0.3]), ("undecided_band", [0.5, 0.5]), ("undecided_band", [0.0, 0.7]),
    ("undecided_band", [0.3, 1.0]), ("period_ns", 0.0), ("tran_step_ps", -10),
    ("slew_ns", 0), ("load_pf", -0.039), ("d_phase", 1.0), ("sample_phase", 0.0),
    ("min_cycles", 1), ("reset_first_cycles", 0), ("reset_first_cycles", 40),
    ("reset_low_probability", 0.0), ("reset_low_probability", 1.0),
]


@pytest.mark.parametrize("key,value", OUT_OF_RANGE, ids=[f"{k}={v!r}" for k, v in OUT_OF_RANGE])
def test_spec_value_out_of_range_fails(netlist, out, key, value):
    sp = yaml.safe_load(cases.spec_variant(SPEC, "out of range",
                                           changes={("simcheck", key): value}))
    with pytest.raises(simcheck.SimCheckError, match=f"simcheck\\.{key} is "):
        _check_spec(sp, out / "spec_range")


def test_spec_unknown_key_and_non_mapping_fail(netlist, out):
    sp = yaml.safe_load(cases.spec_variant(SPEC, "misspelt key",
                                           changes={("simcheck", "cyles"): 48}))
    with pytest.raises(simcheck.SimCheckError, match="unknown keys \\['cyles'\\]"):
        _check_spec(sp, out / "spec_unknown")
    sp = yaml.safe_load(cases.spec_variant(SPEC, "section garbled", changes={("simcheck",): [48]}))
    with pytest.raises(simcheck.SimCheckError, match="simcheck section is \\[48\\], not a mapping"):
        _check_spec(sp, out / "spec_list")


def test_cycles_below_min_cycles_fails(netlist, out):
    sp = yaml.safe_load(cases.spec_variant(SPEC, "cycles below min_cycles", changes={
        ("simcheck", "cycles"): SPEC["simcheck"]["min_cycles"] - 1}))
    with pytest.raises(simcheck.SimCheckError, match="at least simcheck.min_cycles"):
        _check_spec(sp, out / "spec_fewcycles")


# ------------------------------------------------------------------ one corner fails
VDD = {c: float(SPEC["corners"][c]["vdd_v"]) for c in CORNERS}


def _judge(levels, corners=CORNERS):
    """judge() over `corners` (default: every corner) on ideal waveforms; levels {corner:
    {cycle: volts}}."""
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st)
    sres = {c: (_ideal_wave(sch, VDD[c], level=levels.get(c)), VDD[c], None) for c in corners}
    lines = []
    ok, res = simcheck.judge(list(corners), sres, list(sch["d"]), sch, st, report=lines.append)
    return ok, res, "\n".join(lines), sch


@pytest.mark.parametrize("order", ["spec", "reversed"])
@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("side", ["inside", "outside"])
def test_judge_one_corner_at_the_band(bad, edge, side, order):
    """One corner's sample sits 0.1 % of VDD inside (fails) or outside (passes) the low or the
    high edge of the undecided band while the other corners are at the rails; the verdict names
    the failing corner and shows the others passing, in either order of the corners."""
    corners = CORNERS if order == "spec" else CORNERS[::-1]
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st)
    lo, hi = st["undecided_band"]
    want = 0 if edge == "low" else 1
    k = next(i for i in range(3, len(sch["d"])) if sch["d"][i] == want)
    frac = {("low", "inside"): lo + 1e-3, ("low", "outside"): lo - 1e-3,
            ("high", "inside"): hi - 1e-3, ("high", "outside"): hi + 1e-3}[(edge, side)]
    good = [c for c in corners if c != bad]
    ok, res, log, _ = _judge({bad: {k: frac * VDD[bad]}}, corners)
    n = len(sch["d"])
    for g in good:
        assert f"simcheck: {g}: {n} samples equal the Verilog model" in log, log
    if side == "inside":
        assert not ok and res["failed"] == [bad] and res["passed"] == good
        assert f"simcheck: FAIL {bad}: {bad}: Q sample at cycle {k} is {frac * VDD[bad]:.3f} V" \
            in log, log
        assert f"simcheck: corners passed: {', '.join(good)}; failed: {bad}" in log, log
    else:
        assert ok and res["failed"] == [] and res["passed"] == list(corners), log
        assert res[bad]["worst"][0] == k
        assert res[bad]["worst"][1] == pytest.approx(1e-3, abs=1e-9)


@pytest.mark.parametrize("bad", CORNERS)
def test_judge_one_corner_wrong_bit(bad):
    """One corner's sample at the wrong rail (a decided but wrong value) fails that corner
    only."""
    ok, res, log, sch = _judge({bad: {9: (1 - simcheck.schedule(simcheck.stimulus(SPEC))["d"][9])
                                       * VDD[bad]}})
    good = [c for c in CORNERS if c != bad]
    assert not ok and res["failed"] == [bad] and res["passed"] == good
    assert f"simcheck: FAIL {bad}: cycle 9: spice[{bad}] Q=" in log, log


# Damaged copies of the extracted netlist and stimulus copies of the specification where one
# corner fails while the others pass, each just past the undecided band, with a neighbour just
# short of it that passes. Figures measured on this extracted netlist (make pex of this
# commit's layout; ngspice with the kit's models; typ VDD 1.2 V, slow VDD 1.08 V, fast VDD
# 1.32 V), in V and as a fraction of VDD. The damages weaken one device (a longer channel); the
# cell is unchanged. `corners`: the corners a case runs at; `fails`: the one that fails.
ALL = tuple(CORNERS)
CORNER_CASES = {
    # l of the sg13_lv_pmos driving Q (0.13 um) x6.4 = 0.832 um: Q rises late. slow: the
    # samples that follow a rise of Q (cycles 1, 4, 8, ...) read 0.740 V (68.5 %), just past
    # the high edge; typ's sample nearest the band: 1.080 V (90.0 %, cycle 8); fast's 1.293 V
    # (98.0 %, cycle 8).
    "slow_high_fail": dict(kind="lengthen", model="pmos", factor=6.4, corners=ALL, fails="slow",
                           edge="high"),
    # x6.0 = 0.78 um: slow's sample nearest the band 0.780 V (72.2 %, cycle 8), passes; typ
    # 1.105 V (92.1 %); fast 1.301 V (98.6 %).
    "slow_high_pass": dict(kind="lengthen", model="pmos", factor=6.0, corners=ALL, fails=None,
                           near="slow", edge="high"),
    # l of the sg13_lv_nmos driving Q x15 = 1.95 um: Q falls late. slow: the samples that follow
    # a fall of Q (cycles 3, 6, 9, ...) read 0.339 to 0.341 V (31.4 to 31.6 %), just past the
    # low edge; typ's sample nearest the band: 0.057 V (4.7 %, cycle 15); fast's 0.004 V (0.3 %).
    "slow_low_fail": dict(kind="lengthen", model="nmos", factor=15.0, corners=ALL, fails="slow",
                          edge="low"),
    # x14 = 1.82 um: slow's sample nearest the band 0.299 V (27.7 %, cycle 15), passes; typ
    # 0.041 V (3.4 %); fast 0.003 V (0.2 %).
    "slow_low_pass": dict(kind="lengthen", model="nmos", factor=14.0, corners=ALL, fails=None,
                          near="slow", edge="low"),
    # The real netlist under slow clock and D ramps: period 24 ns, step 50 ps. The faster the
    # devices, the lower the slew at which Q, holding 0, leaves 0 V while the clock falls.
    # Slew 1.28 ns (full ramp 2.13 ns): fast's samples where Q holds 0 (cycles 44, 46) read
    # 0.411 V (31.1 %), just past the low edge; typ and slow read 0.000 V there and pass.
    "fast_low_fail": dict(kind="stimulus", slew_ns=1.28, corners=ALL, fails="fast", edge="low"),
    # slew 1.27 ns: fast's sample nearest the band 0.356 V (27.0 %, cycle 44), passes.
    "fast_low_pass": dict(kind="stimulus", slew_ns=1.27, corners=ALL, fails=None, near="fast",
                          edge="low"),
    # Slew 2.9 ns (full ramp 4.83 ns): typ's samples where Q holds 0 (cycles 0, 3, 7, ...) read
    # 0.366 to 0.372 V (30.5 to 31.0 %), just past the low edge; in cycle 44, whose waveform was
    # read, Q leaves 0 V while the clock falls and settles at 0.372 V. slow reads 0.000 V there
    # and passes. Run at typ and slow only: fast fails this stimulus too (at 2.88 and 2.9 ns its
    # samples read 0.56 to 0.68 V, inside the band), so typ failing while both others pass is
    # planted at the judging function (test_judge_one_corner_at_the_band).
    "typ_low_fail": dict(kind="stimulus", slew_ns=2.9, corners=("typ", "slow"), fails="typ",
                         edge="low"),
    # slew 2.88 ns: typ's sample nearest the band 0.335 V (27.9 %, cycle 3), passes; slow
    # 0.000 V.
    "typ_low_pass": dict(kind="stimulus", slew_ns=2.88, corners=("typ", "slow"), fails=None,
                         near="typ", edge="low"),
}
# No damage or stimulus was found where typ alone fails at the high edge (a 1 read too low):
# each device's channel lengthened x4, x10 and x25 in turn, and clock and D slews up to 5.8 ns,
# gave none (several failed at slow alone or at both). That case is planted on the judging
# function instead (test_judge_one_corner_at_the_band, bad=typ, edge=high).


@pytest.fixture(scope="module")
def corner_runs(netlist, out):
    """Every CORNER_CASES run through the command line at its corners, one run at a time
    (up to three simulator processes)."""
    text = netlist.read_text()
    res = {}
    for name, c in CORNER_CASES.items():
        net, extra = netlist, []
        if c["kind"] == "lengthen":
            model = NMOS if c["model"] == "nmos" else PMOS
            t, dev, old, new = cases.lengthen_output_device(text, CELL, "Q", model, c["factor"])
            net = out / f"{name}.spice"
            net.write_text(t)
        else:
            f = out / f"{name}.yaml"
            f.write_text(cases.spec_variant(
                SPEC, f"slow clock and D ramps, slew {c['slew_ns']} ns", changes={
                    ("simcheck", "period_ns"): 24.0, ("simcheck", "slew_ns"): c["slew_ns"],
                    ("simcheck", "tran_step_ps"): 50}))
            extra = ["--spec", f]
        res[name] = run(simcheck_cmd(net, out / f"sim_{name}", corners=c["corners"]) + extra)
    return res


def _worst_line(log, corner):
    for ln in log.splitlines():
        if ln.startswith(f"simcheck: {corner}: ") and "undecided band" in ln:
            return ln
    return None


@pytest.mark.parametrize("name", list(CORNER_CASES))
def test_one_corner_fails_the_other_passes(corner_runs, name):
    """See CORNER_CASES for the damage or stimulus and the voltages measured."""
    c = CORNER_CASES[name]
    rc, log = corner_runs[name]
    lo, hi = SPEC["simcheck"]["undecided_band"]
    if c["fails"] is None:
        assert rc == 0 and "simcheck: PASS" in log, log
        assert f"simcheck: corners passed: {', '.join(c['corners'])}; failed: none" in log, log
        # just short of the band: the nearest sample of the corner that fails in the
        # neighbouring case is within 5 % of VDD of the band edge of this case
        near = c["near"]
        ln = _worst_line(log, near)
        m = re.search(r": cycle \d+, ([0-9.]+) V, ([0-9.]+)% of VDD outside it$", ln or "")
        assert m, log
        x = float(m.group(1)) / VDD[near]
        out_by = (x - hi) if c["edge"] == "high" else (lo - x)
        assert 0 < out_by < 0.05 and out_by == pytest.approx(float(m.group(2)) / 100, abs=1e-3), ln
        return
    bad = c["fails"]
    good = [k for k in c["corners"] if k != bad]
    assert rc != 0 and "simcheck: FAIL" in log, log
    assert f"simcheck: FAIL {bad}: {bad}: Q sample at cycle" in log, log
    for g in good:
        assert _worst_line(log, g) is not None, log
    assert f"simcheck: corners passed: {', '.join(good)}; failed: {bad}" in log, log
    # just past the band: the failing sample lies within 5 % of VDD inside the named edge
    vdd = VDD[bad]
    fails = [ln for ln in log.splitlines() if ln.startswith(f"simcheck: FAIL {bad}:")]
    vals = [float(v) for v in re.findall(r"Q sample at cycle \d+ is ([0-9.]+) V", fails[0])]
    assert vals, fails
    edge = lo if c["edge"] == "low" else hi
    assert any(abs(v / vdd - edge) < 0.05 for v in vals), (vals, vdd)


# ------------------------------------------------------------------ the dividers
# The specification's divider cells, a cell of each kind: each is checked on its extracted
# netlist by `make simcheck`, and on its hand schematic (and damaged copies of it) here.
DIVIDERS = dividers(SPEC)
KIT_SPICE = (stqa_spec.kit_root() / "libs.ref" / SPEC["kit"]["stdcell_lib"] / "spice"
             / f"{SPEC['kit']['stdcell_lib']}.spice")


def _div_cmd(cell, netlist, work, corners=("typ",), kind="cdl"):
    """The check of a divider against the committed model and specification."""
    cmd = [PY, SIMCHECK, "--cell", cell, "--netlist", netlist, "--netlist-kind", kind,
           "--verilog", VERILOG, "--work", work]
    for c in corners:
        cmd += ["--corner", c]
    return cmd


def _div_damages(cell):
    """{case: damaged netlist text} of a divider's hand schematic."""
    pins = SPEC["cells"][cell]["pins"]
    text = (ROOT / "cells" / "netlist" / f"{cell}.cdl").read_text()
    reset = "RESET_B" if DIVIDERS[cell] == "div2_reset" else None
    out = {"never_toggles": cases.divider_never_toggles(text, cell, pins),
           "both_edges": cases.divider_both_edges(text, cell, pins, KIT_SPICE),
           "divides_by_3": cases.divide_by_3(text, cell, pins, KIT_SPICE, reset=reset)}
    if reset:
        out["ignores_reset"] = cases.divider_ignores_reset(text, cell, pins)
    return out


DIV_CASES = [(c, k) for c in sorted(DIVIDERS)
             for k in (["never_toggles", "both_edges", "divides_by_3"]
                       + (["ignores_reset"] if DIVIDERS[c] == "div2_reset" else []))]


@pytest.fixture(scope="module")
def div_sims(out):
    """Each divider's hand schematic at every corner (three ngspice runs at once, one cell at a
    time), then every planted case at typ, two at once."""
    res = {}
    for cell in sorted(DIVIDERS):
        res[(cell, "schematic")] = run(_div_cmd(cell, ROOT / "cells" / "netlist" / f"{cell}.cdl",
                                                out / f"div_{cell}_sch", CORNERS))
    jobs = {}
    for cell, case in DIV_CASES:
        f = out / f"div_{cell}_{case}.cdl"
        f.write_text(_div_damages(cell)[case])
        jobs[(cell, case)] = _div_cmd(cell, f, out / f"div_{cell}_{case}")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        fut = {k: pool.submit(run, c) for k, c in jobs.items()}
        res.update({k: f.result() for k, f in fut.items()})
    return res


def test_every_divider_kind_has_a_bench():
    assert set(DIVIDERS.values()) == {"div2", "div2_reset"}
    for kind in DIVIDERS.values():
        assert kind in simcheck.BENCHES


@pytest.mark.parametrize("cell", sorted(DIVIDERS))
def test_divider_schematic_passes_every_corner(div_sims, cell):
    rc, log = div_sims[(cell, "schematic")]
    assert rc == 0 and "simcheck: PASS" in log, log
    for c in CORNERS:
        assert f"simcheck: {c}: {SPEC['simcheck']['cycles']} samples equal the Verilog" in log
    assert f"simcheck: corners passed: {', '.join(CORNERS)}; failed: none" in log, log


@pytest.mark.parametrize("cell,case", DIV_CASES)
def test_divider_planted_case_fails(div_sims, cell, case):
    """Failed by the simulated Q (a sample differing from the model), not by a crash."""
    rc, log = div_sims[(cell, case)]
    assert rc != 0 and "simcheck: FAIL typ:" in log and "spice[typ] Q=" in log, log
    assert "simcheck: corners passed: none; failed: typ" in log, log


def _cell_logs(log):
    """{cell: its part of a `make simcheck` log} (each run starts with its kind line)."""
    parts, cur = {}, None
    for ln in log.splitlines():
        m = re.match(r"^simcheck: (\S+) \(kind ", ln)
        if m:
            cur = m.group(1)
            parts[cur] = []
        if cur:
            parts[cur].append(ln)
    return {c: "\n".join(v) for c, v in parts.items()}


@pytest.mark.parametrize("cell", sorted(DIVIDERS))
def test_extracted_divider_passes_every_corner(sims, cell):
    """`make simcheck` (the sims fixture) ran the divider's extracted netlist at every corner."""
    _, log = sims["real"]
    part = _cell_logs(log).get(cell)
    assert part, log
    assert "simcheck: PASS" in part, part
    assert f"simcheck: corners passed: {', '.join(CORNERS)}; failed: none" in part, part


def test_div2_reset_sequence_covers_what_it_must():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st, "div2_reset")
    r, q = sch["d"], sch["expected"]
    first = st["reset_first_cycles"]
    assert r[:first] == [0] * first and r[first] == 1 or 1 in r
    assert simcheck.reset_coverage(r) == []
    assert len(r) == len(q) == st["cycles"]
    assert all(b == 0 for k, b in enumerate(q) if k + 1 < len(r) and r[k + 1] == 0)
    # each assertion and release lies d_phase after an edge, far from the next edge
    T = st["period_ns"]
    for t, _ in sch["dchg"]:
        k = max(i for i, e in enumerate(sch["edges"]) if e < t)
        assert t - sch["edges"][k] == pytest.approx(st["d_phase"] * T)


def test_div2_reset_expected_by_hand():
    #        edge: 0  1  2  3  4  5  6  7  8
    r = [0, 1, 1, 1, 0, 0, 1, 1, 1]
    # sample k: after edge k (toggle if r[k]) and the change to r[k+1] (0 clears)
    assert simcheck.div2_reset_expected(r) == [0, 1, 0, 0, 0, 0, 1, 0, 1]
    assert simcheck.div2_expected(4) == [1, 0, 1, 0]


@pytest.mark.parametrize("r,lacks", [
    ([0, 0, 0, 0], "a release of RESET_B"),
    ([0, 1, 0, 0, 1, 1, 1, 1], "an assertion of RESET_B while Q is 0"),
    ([0, 1, 1, 0, 0, 1, 1, 1], "an assertion of RESET_B while Q is 1"),
    ([0, 1, 0, 1, 1, 0, 1, 1, 1], "RESET_B held low across a rising edge"),
    ([0, 1, 0, 0, 1, 1, 0, 1, 1, 0], "three free edges in a row"),
])
def test_reset_coverage_names_what_is_missing(r, lacks):
    assert lacks in simcheck.reset_coverage(r), simcheck.reset_coverage(r)


def test_reset_sequence_without_coverage_stops_the_check():
    st = simcheck.stimulus(SPEC)
    with pytest.raises(simcheck.SimCheckError, match="RESET_B sequence .* lacks"):
        simcheck.schedule(dict(st, reset_low_probability=1e-6), "div2_reset")


def _div_wave(sch, vdd, bits, delay_ns=0.1):
    """An ideal divider output: Q steps to bits[k] delay_ns after rising edge k; RESET_B (v(d))
    as scheduled (0 V for div2)."""
    ts, vq = [0.0], [0.0]
    for t, b in zip(sch["edges"], bits):
        ts += [(t + delay_ns) * 1e-9, (t + delay_ns + 0.01) * 1e-9]
        vq += [vq[-1], b * vdd]
    ts.append(sch["tstop"] * 1e-9)
    vq.append(vq[-1])
    vd = []
    for t in ts:
        v = sch["d"][0] if sch["d"] else 0
        for tc, b in sch["dchg"]:
            if tc * 1e-9 <= t:
                v = b
        vd.append(v * vdd)
    return {"time": ts, "v(clk)": [0.0] * len(ts), "v(d)": vd, "v(q)": vq}


def _div_judge(kind, bits, vbits=None):
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st, kind)
    vbits = list(sch["expected"]) if vbits is None else vbits
    sres = {"typ": (_div_wave(sch, 1.2, bits), 1.2, None)}
    lines = []
    ok, res = simcheck.judge(["typ"], sres, vbits, sch, st, report=lines.append)
    return ok, res, "\n".join(lines), sch


def test_div2_alignment_on_the_first_sample():
    """A netlist in either phase passes (the log says which); a sequence that never toggles,
    toggles on both edges (constant samples), divides by 3 or starts undecided fails, in
    either phase."""
    n = SPEC["simcheck"]["cycles"]
    model = simcheck.div2_expected(n)
    ok, res, log, _ = _div_judge("div2", model)
    assert ok and not res["typ"]["aligned_inverted"] and "started with Q = 0" in log, log
    ok, res, log, _ = _div_judge("div2", [1 - b for b in model])
    assert ok and res["typ"]["aligned_inverted"] and "started with Q = 1" in log, log
    for name, bits in (("never_or_both_edges_1", [1] * n), ("never_or_both_edges_0", [0] * n),
                       ("div3", [1 if k % 3 == 2 else 0 for k in range(n)]),
                       ("div3_other_phase", [1 if k % 3 == 0 else 0 for k in range(n)]),
                       ("one_missed_toggle", model[:20] + [1 - b for b in model[20:]])):
        ok, _, log, _ = _div_judge("div2", bits)
        assert not ok and "simcheck: FAIL typ:" in log, (name, log)
    # a first sample inside the undecided band (0.6 V): no alignment, a failure, whichever
    # phase the rest is in
    for rest in (model, [1 - b for b in model]):
        ok, _, log, _ = _div_judge("div2", [0.5] + rest[1:])
        assert not ok and "Q sample at cycle 0 is 0.600 V" in log, log


def test_div2_model_must_start_at_zero():
    """The Verilog samples of a div2 model that started at Q = 1 differ from the expected
    sequence (Q = 0 at power-up): the check fails, whatever the netlist does."""
    n = SPEC["simcheck"]["cycles"]
    model = simcheck.div2_expected(n)
    ok, _, log, _ = _div_judge("div2", model, vbits=[1 - b for b in model])
    assert not ok and "FAIL verilog vs expected" in log, log
    ok, _, log, _ = _div_judge("div2", model, vbits=["x"] * n)
    assert not ok and "FAIL verilog vs expected" in log, log


def test_div2_reset_judging():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st, "div2_reset")
    q = sch["expected"]
    ok, _, log, _ = _div_judge("div2_reset", q)
    assert ok, log
    # the netlist ignoring the reset (a free-running divider from Q = 0) fails
    free = simcheck.div2_expected(len(q))
    ok, _, log, _ = _div_judge("div2_reset", free)
    assert not ok and "spice[typ] Q=" in log, log
    # no alignment for a cell with a reset: its inverse fails
    ok, _, log, _ = _div_judge("div2_reset", [1 - b for b in q])
    assert not ok, log
    # the RESET_B the netlist saw is checked: a wave with RESET_B held high fails
    w = _div_wave(sch, 1.2, q)
    w["v(d)"] = [1.2] * len(w["v(d)"])
    _, _, probs = simcheck.spice_sequence(w, 1.2, sch, st, "typ")
    assert any("applied RESET_B at edge 0" in p for p in probs), probs


def test_divider_clock_changes():
    st = simcheck.stimulus(SPEC)
    sch = simcheck.schedule(st, "div2")
    assert simcheck.clock_changes(sch) == [(k, sch["expected"][k]) for k in range(1, st["cycles"])]
    sch = simcheck.schedule(st, "div2_reset")
    ch = simcheck.clock_changes(sch)
    assert ch and all(sch["d"][k] == 1 for k, _ in ch)
    w = _div_wave(sch, 1.2, sch["expected"])
    q = simcheck.clk_to_q(w, 1.2, sch, st)
    # the ideal wave steps 100 ps after the edge only where the sample changes: each measured
    # delay is that step's 50 % point
    for v in q["rise"] + q["fall"]:
        assert v == pytest.approx(105.0, abs=0.01)


@pytest.mark.parametrize("kind,pins,dirs,match", [
    ("div2", ["Q", "CLK", "EN", "VDD", "VSS"], {"EN": "input"}, "have no role"),
    ("div2_reset", ["Q", "CLK", "VDD", "VSS"], {}, "not RESET_B"),
])
def test_divider_roles_refuse_other_pins(kind, pins, dirs, match):
    sp = yaml.safe_load(cases.spec_variant(SPEC, "roles", changes={("cells", "nokit_div"): {
        "kind": kind, "pins": pins, "clock_pin": "CLK",
        "directions": dict({"Q": "output", "CLK": "input", "VDD": "inout", "VSS": "inout"},
                           **dirs)}}))
    with pytest.raises(simcheck.SimCheckError, match=match):
        simcheck.Roles(sp, "nokit_div", kind=kind)
