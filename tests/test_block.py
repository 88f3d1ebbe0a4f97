"""Tests of the PRBS demonstrator block (block/prbs7, mk/block.mk).

Steps, each through its make target: derivation and generated sources, RTL simulation, the
OpenROAD flow (hand-instantiated cells kept), OpenSTA at every spec corner, the independent
check of the flip-flop CLK->Q figures STA reads, kit DRC, kit LVS, simulation of the routed
netlist, the block report. Each gate also gets inputs that are missing, garbled or just past its
limit, applied to copies under pytest's tmp_path (never to the product files).
"""
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "prbs7"
WORK = ROOT / "build" / "block"
RES = WORK / "results" / "ihp-sg13g2" / "prbs7" / "base"
PY = os.environ.get("PYTHON_EXE") or sys.executable
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BLOCK))
sys.path.insert(0, str(BLOCK / "scripts"))

from stqa import spec as stqa_spec  # noqa: E402
from signoff import GateError  # noqa: E402
from signoff import drc as signoff_drc  # noqa: E402
from signoff import lvs as signoff_lvs  # noqa: E402
import derive_taps  # noqa: E402
import gen_netlist  # noqa: E402
import prbs7ref  # noqa: E402
import gen_sdc  # noqa: E402
import sta_block  # noqa: E402
import drc_block  # noqa: E402
import lvs_block  # noqa: E402
import check_final  # noqa: E402
import indep_block  # noqa: E402
import block_report  # noqa: E402
import sim as sim_mod  # noqa: E402


def make(*targets, check=True, timeout=1500):
    env = dict(os.environ, PYTHON_EXE=PY)
    p = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=timeout)
    if check and p.returncode != 0:
        pytest.fail(f"make {' '.join(targets)} exit {p.returncode}\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return p


def result(step):
    f = WORK / step / "result.json"
    assert f.is_file(), f"no {f}"
    return json.loads(f.read_text())


# ------------------------------------------------------------------ derivation and sources
def test_sources_match_fresh_derivation():
    make("block-sources")


def test_taps_are_the_only_xor2_solutions_and_all_ones_locks_up():
    d = derive_taps.derive()
    assert d["taps"] == [[1, 2], [2, 3], [3, 4], [4, 5], [5, 6], [6, 7], [0, 2], [1, 3]]
    assert all(len(v) == 1 for v in d["tap_solutions_per_lane"].values())
    # why the load is not an OR2 on every lane: all ones is no valid state and goes to all zeros
    assert d["all_ones_consistent"] is False and d["all_ones_next_state"] == [0] * 8
    assert d["load_state"] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_product_netlist_uses_our_flop_only():
    v = (BLOCK / "rtl" / "prbs7_par.v").read_text()
    inst = check_final.instances(v)
    masters = sorted(set(inst.values()))
    assert masters == ["sg13g2_nor2b_1", "sg13g2_or2_1", "sg13g2_xor2_1", "stqa_tspc_dff_1"]
    assert sum(m == "stqa_tspc_dff_1" for m in inst.values()) == 8
    assert sum(m == "sg13g2_xor2_1" for m in inst.values()) == 8
    assert "dfrbpq" not in v


@pytest.mark.parametrize("mod,gen", [
    ("taps.json", derive_taps), ("rtl/prbs7_par.v", gen_netlist), ("constraint.sdc", gen_sdc)])
def test_generated_source_edit_is_caught(tmp_path, mod, gen):
    f = tmp_path / Path(mod).name
    t = (BLOCK / mod).read_text()
    assert gen.main(["--check", "--out", str(BLOCK / mod)]) == 0
    f.write_text(t.replace("1", "2", 1))
    assert gen.main(["--check", "--out", str(f)]) == 1
    assert gen.main(["--check", "--out", str(tmp_path / "none")]) == 1


def test_comparison_variant_refused_outside_build(tmp_path):
    assert gen_netlist.main(["--flop", "kit", "--out", str(tmp_path / "x.v")]) == 2


# ------------------------------------------------------------------ bench checker
@pytest.fixture(scope="module")
def rtl_output():
    make("block-rtl-sim")
    return (WORK / "sim_rtl" / "sim.out").read_text()


def test_rtl_sim(rtl_output):
    r = result("sim_rtl")
    assert r["status"] == "PASS" and r["lane_periods"] == [127] * 8
    assert r["pre_load_outputs_unknown"] is True       # 4-state: unknown until the load pulse
    assert r["cycles_checked"] >= 3 * 127


def test_structural_netlist_sim():
    make("block-netlist-sim")
    r = result("sim_netlist")
    assert r["status"] == "PASS" and r["lane_periods"] == [127] * 8
    assert r["pre_load_outputs_unknown"] is True
    assert any(s.endswith("stqa_cells.v") for s in r["sources"])


def _edit_lane(text, cycle, lane, value=None):
    out = []
    for ln in text.splitlines():
        m = re.match(r"^C (\d+) (\S) (\S{8})$", ln)
        if m and int(m.group(1)) == cycle:
            q = list(m.group(3))
            i = 7 - lane
            q[i] = value if value is not None else ("1" if q[i] == "0" else "0")
            ln = f"C {m.group(1)} {m.group(2)} {''.join(q)}"
        out.append(ln)
    return "\n".join(out) + "\n"


def test_checker_accepts_real_output(rtl_output):
    prbs7ref.check(rtl_output)


@pytest.mark.parametrize("edit", ["flip", "x", "swap", "truncate", "garbage", "noload", "short"])
def test_checker_rejects_bad_output(rtl_output, edit):
    t = rtl_output
    if edit == "flip":
        t = _edit_lane(t, 200, 5)
    elif edit == "x":
        t = _edit_lane(t, 50, 0, "x")
    elif edit == "swap":   # lanes 1 and 2 exchanged everywhere
        t = re.sub(r"^(C \d+ \S )(\S{5})(\S)(\S)(\S)$", r"\1\2\4\3\5", t, flags=re.M)
    elif edit == "truncate":
        t = t.split("END")[0]
    elif edit == "garbage":
        t = t.replace("C 100 0", "C 100 0 junk", 1)
    elif edit == "noload":
        t = re.sub(r"^(C 3) 1 ", r"\1 0 ", t, flags=re.M)
    elif edit == "short":
        lines = t.splitlines()
        t = "\n".join(["BEGIN PRE=3 RUN=300"] + [ln for ln in lines[1:]
                                                  if not ln.startswith("C ") or int(ln.split()[1]) <= 303]) + "\n"
    with pytest.raises(prbs7ref.BenchError):
        prbs7ref.check(t)


@pytest.mark.parametrize("period,expect", [(126, 126), (127, 127), (128, 128), (1, 1)])
def test_smallest_period_each_side(period, expect):
    base = prbs7ref.serial_sequence(127) + [0]     # 128 bits, not a repeat of a shorter period
    bits = [base[i % period] for i in range(3 * 128)] if period > 1 else [1] * 400
    assert prbs7ref.smallest_period(bits, limit=200) == expect


def test_all_ones_load_fails_the_bench(tmp_path):
    """An OR2 on every lane would load all ones, which is no valid state: the bench catches it."""
    rtl = (BLOCK / "rtl" / "prbs7_par_rtl.v").read_text().replace("8'b0111_1111", "8'b1111_1111")
    assert "8'b1111_1111" in rtl
    (tmp_path / "ones.v").write_text(rtl)
    with pytest.raises(prbs7ref.BenchError, match="state after the load|period"):
        sim_mod.run(tmp_path / "o", [tmp_path / "ones.v"], kit=False)


def test_sim_missing_dut_fails(tmp_path):
    with pytest.raises(prbs7ref.BenchError, match="missing"):
        sim_mod.run(tmp_path / "o", [tmp_path / "none.v"], kit=False)


# ------------------------------------------------------------------ SDC and spec
SPEC = stqa_spec.load()
SDC_TEXT = (BLOCK / "constraint.sdc").read_text()


def test_sdc_equals_spec():
    assert sta_block.compare_sdc(SDC_TEXT, SPEC) == []
    assert SDC_TEXT == gen_sdc.generate()
    v = sta_block.sdc_values(SDC_TEXT)
    b = SPEC["block"]
    assert v["period_ns"] == b["clock"]["period_ns"]
    assert (v["derate_early"], v["derate_late"]) == (b["derates"]["early"], b["derates"]["late"])
    assert v["max_fanout"] == b["limits"]["max_fanout"]


@pytest.mark.parametrize("old,new", [
    ("set clk_period 1", "set clk_period 1.001"),
    ("set clk_period 1", "set clk_period 0.999"),
    ("-early 0.95", "-early 0.951"),
    ("-late 1.05", "-late 1.049"),
    ("set_max_fanout 8", "set_max_fanout 9"),
    ("set_max_transition 0.5", "set_max_transition 0.49"),
    ("set_clock_uncertainty 0.05", "set_clock_uncertainty 0.051"),
    ("set_input_delay 0.2", "set_input_delay 0.21"),
    ("-lib_cell sg13g2_buf_4", "-lib_cell sg13g2_buf_2"),
    ("set_load 0.005", "set_load 0.0051"),
])
def test_changed_sdc_is_caught(old, new):
    assert old in SDC_TEXT
    assert sta_block.compare_sdc(SDC_TEXT.replace(old, new, 1), SPEC)


@pytest.mark.parametrize("garble", ["drop_derate", "junk", "twice", "nan"])
def test_garbled_sdc_is_caught(garble):
    t = SDC_TEXT
    if garble == "drop_derate":
        t = "\n".join(l for l in t.splitlines() if "-late" not in l)
    elif garble == "junk":
        t += "set_false_path -from [get_ports load]\n"
    elif garble == "twice":
        t += "set_max_fanout 8 [current_design]\n"
    elif garble == "nan":
        t = t.replace("set clk_period 1", "set clk_period one")
    with pytest.raises(sta_block.StaError):
        sta_block.compare_sdc(t, SPEC)


def test_corner_rc_pairs_follow_spec(tmp_path):
    for f in ("6_final.v", "6_final.spef"):
        (tmp_path / f).write_text("")
    plan = sta_block.corner_plan(SPEC, tmp_path)
    assert [p[0] for p in plan] == list(SPEC["corners"])
    for c, rc, libs, spef in plan:
        assert rc == SPEC["block"]["corner_rc"][c]
        assert spef == tmp_path / sta_block.RC_SETS[rc]
        assert libs[-1] == ROOT / SPEC["corners"][c]["liberty"]
        assert libs[0].name == SPEC["corners"][c]["kit_liberty"]
    bad = json.loads(json.dumps(SPEC))
    bad["block"]["corner_rc"]["slow"] = "nokit_rc"
    with pytest.raises(sta_block.StaError, match="unknown"):
        sta_block.corner_plan(bad, tmp_path)
    del bad["block"]["corner_rc"]["slow"]
    with pytest.raises(sta_block.StaError, match="no entry"):
        sta_block.corner_plan(bad, tmp_path)


@pytest.mark.parametrize("order", list(itertools.permutations(SPEC["corners"])),
                         ids=lambda o: "-".join(o))
def test_worst_over_corners_is_the_least(order):
    """Each corner in turn holds the least slack (the others unequal and larger), in every order
    of the corners."""
    for least in order:
        vals = {c: 0.30 + 0.05 * i for i, c in enumerate(order)}
        vals[least] = -0.02
        per = {c: {"setup_ws_ns": vals[c]} for c in order}
        assert sta_block.worst_over_corners(per, "setup_ws_ns") == (least, -0.02)


def _corner(setup=0.1, hold=0.1, **kw):
    r = {"setup_ws_ns": setup, "hold_ws_ns": hold, "limit_violations": 0, "unannotated_drivers": 0,
         "flops": 8, "flops_on_clock_port": 8}
    r.update(kw)
    return r


@pytest.mark.parametrize("kw,ok", [
    ({"setup": -0.0001}, False), ({"setup": 0.0}, True), ({"setup": 0.0001}, True),
    ({"hold": -0.0001}, False), ({"hold": 0.0}, True), ({"hold": 0.0001}, True),
    ({"limit_violations": 1}, False), ({"unannotated_drivers": 1}, False),
    ({"flops_on_clock_port": 7}, False), ({"flops": 7, "flops_on_clock_port": 7}, False),
])
def test_sta_gate_limits(kw, ok):
    for bad in SPEC["corners"]:
        per = {c: (_corner(**kw) if c == bad else _corner()) for c in SPEC["corners"]}
        assert (sta_block.gate(per, 8) == []) is ok, bad


def _count_items(lyrdb):
    """(item count, counts by category, number of categories checked), by signoff.drc."""
    _, by, checked, _ = signoff_drc.parse_lyrdb(lyrdb)
    return sum(by.values()), by, len(checked)


def test_drc_item_counter(tmp_path):
    db = ('<?xml version="1.0"?><report-database><categories><category><name>M1.a</name></category>'
          '</categories><cells/><items>{}</items></report-database>')
    (tmp_path / "a.lyrdb").write_text(db.format(""))
    assert _count_items(tmp_path / "a.lyrdb")[0] == 0
    (tmp_path / "b.lyrdb").write_text(db.format("<item><category>'M1.a'</category></item>" * 2))
    n, by, ncat = _count_items(tmp_path / "b.lyrdb")
    assert (n, dict(by), ncat) == (2, {"M1.a": 2}, 1)
    (tmp_path / "c.lyrdb").write_text("<report-database><items>")
    with pytest.raises(GateError):
        _count_items(tmp_path / "c.lyrdb")


def _lvs_judge(exit_code, log_text, lvsdb_text, cell="prbs7_par"):
    """Failed kit terms of signoff.lvs.judge, as 'term: detail' lines."""
    return signoff_lvs.failures(signoff_lvs.judge(exit_code, log_text, lvsdb_text, cell))


def test_lvs_judge():
    ok = "x\nINFO : Congratulations! Netlists match.\n"
    db = "#%lvsdb-klayout\nZ(\n X(prbs7_par PRBS7_PAR 1\n )\n)\n"  # a matching lvsdb's shape
    assert _lvs_judge(0, ok, db) == []
    assert _lvs_judge(1, ok, db)
    assert _lvs_judge(0, "INFO : Netlists don't match", db)
    assert _lvs_judge(0, ok + "Netlists don't match", db)
    assert _lvs_judge(0, ok, db.replace(" 1\n", " 1 'Port mismatch'\n"))
    assert _lvs_judge(0, ok, "Port mismatch")
    assert _lvs_judge(0, ok, None)
    assert _lvs_judge(0, ok, "")                     # not a KLayout lvsdb
    assert _lvs_judge(0, ok, db, cell="nokit_cell")  # the top cell not cross-referenced


def test_own_cdl_pin_order_check():
    good = ".SUBCKT stqa_tspc_dff_1 Q CLK D VDD VSS\n.ENDS\n"
    assert lvs_block.subckt_pins(good, "stqa_tspc_dff_1") == ["Q", "CLK", "D", "VDD", "VSS"]
    split = ".SUBCKT stqa_tspc_dff_1 Q CLK\n+ D VDD VSS\n.ENDS\n"
    assert lvs_block.subckt_pins(split, "stqa_tspc_dff_1") == ["Q", "CLK", "D", "VDD", "VSS"]
    with pytest.raises(lvs_block.LvsError):
        lvs_block.subckt_pins(good, "nokit_cell")


# ------------------------------------------------------------------ the flow and sign-off
@pytest.fixture(scope="module")
def flow():
    make("block-flow")
    for f in ("6_final.v", "6_final.spef", "6_final.gds", "6_final.odb", "6_final.def"):
        assert (RES / f).is_file(), f
    return RES


def test_flow_keeps_hand_cells_and_core_size(flow):
    r = result("final")
    assert r["status"] == "PASS" and r["source_instances"] == 24
    assert r["masters"].get("stqa_tspc_dff_1") == 8
    assert r["masters"].get("sg13g2_xor2_1") == 8
    assert min(r["core_um"]) >= 54.0           # the platform's pdn.tcl needs about 54 um


def test_check_final_detects_lost_cell(flow):
    src = (BLOCK / "rtl" / "prbs7_par.v").read_text()
    fin = (flow / "6_final.v").read_text()
    assert check_final.check(src, fin)[2:] == ([], [])
    lost = re.sub(r"^\s*stqa_tspc_dff_1 u_ff_3 .*?;\n", "", fin, flags=re.M | re.S)
    assert check_final.check(src, lost)[2]
    swapped = fin.replace("sg13g2_xor2_1 u_xor_2 ", "sg13g2_xnor2_1 u_xor_2 ")
    assert check_final.check(src, swapped)[3]


@pytest.fixture(scope="module")
def sta(flow):
    make("block-sta")
    return result("sta")


def test_sta_every_corner(sta):
    assert sta["status"] == "PASS"
    assert set(sta["corners"]) == set(SPEC["corners"])
    for c, r in sta["corners"].items():
        assert r["setup_ws_ns"] >= 0 and r["hold_ws_ns"] >= 0
        assert r["flops_on_clock_port"] == r["flops"] == 8
        assert r["rc_set"] == SPEC["block"]["corner_rc"][c]
        assert r["derates"] == [SPEC["block"]["derates"]["early"], SPEC["block"]["derates"]["late"]]
        lim = SPEC["block"]["limits"]
        assert r["limits_used"] == {"max slew": lim["max_transition_ns"], "max fanout": lim["max_fanout"],
                                    "max capacitance": lim["max_capacitance_pf"]}
        assert r["clock_period_ns"] == SPEC["block"]["clock"]["period_ns"]


def _copy_results(src, dst, skip=()):
    dst.mkdir(parents=True, exist_ok=True)
    for f in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds", "6_final.def"):
        if f not in skip:
            shutil.copy(src / f, dst / f)
    return dst


def test_sta_missing_spef_fails(flow, tmp_path):
    r = _copy_results(flow, tmp_path / "r", skip=("6_final.spef",))
    assert sta_block.main(["--results", str(r), "--out", str(tmp_path / "o")]) == 1
    assert not (tmp_path / "o" / "result.json").exists()


def test_sta_garbled_spef_fails(flow, tmp_path):
    r = _copy_results(flow, tmp_path / "r")
    t = (r / "6_final.spef").read_text()
    (r / "6_final.spef").write_text(t[: len(t) // 2] + "\n*D_NET garbage\n")
    assert sta_block.main(["--results", str(r), "--out", str(tmp_path / "o")]) == 1


def test_sta_garbled_sdc_copy_fails(flow, tmp_path):
    sdc = tmp_path / "c.sdc"
    sdc.write_text(SDC_TEXT.replace("set clk_period 1", "set clk_period 1.1"))
    assert sta_block.main(["--results", str(flow), "--out", str(tmp_path / "o"), "--sdc", str(sdc)]) == 1


def test_sta_report_parser_is_strict(sta):
    text = (WORK / "sta" / "typ.log").read_text()
    sv = sta_block.sdc_values(SDC_TEXT)
    r = sta_block.parse_report(text, sv, 8)
    assert r["setup_ws_ns"] == sta["corners"]["typ"]["setup_ws_ns"]
    bad = [text.replace("STQA_SECTION worst\n", ""),                       # section missing
           re.sub(r"worst slack max (\S+)", r"worst slack max", text),     # value missing
           text.replace("STQA_SECTION end", "Warning: something\nSTQA_SECTION end"),
           text.replace("STQA_SECTION limits\n", "STQA_SECTION limits\nunexpected line\n"),
           text.replace("STQA_SECTION end", "There is 1 unconstrained endpoint.\nSTQA_SECTION end"),
           re.sub(r"^CLOCK_PERIOD .*\n", "", text, flags=re.M),            # exact period missing
           text.split("STQA_SECTION end")[0]]                              # truncated
    for b in bad:
        with pytest.raises(sta_block.StaError):
            sta_block.parse_report(b, sv, 8)


@pytest.fixture(scope="module")
def drc(flow):
    make("block-drc")
    return result("drc")


def test_drc_clean(drc):
    assert drc["status"] == "PASS" and drc["items"] == 0 and drc["categories_checked"] > 100


def test_drc_run_checker_on_copies(drc, tmp_path):
    run = Path(drc["lyrdb"]).parent
    c = tmp_path / "run"
    shutil.copytree(run, c)
    decks = signoff_drc.expected_decks(drc_block.MP)
    assert len(decks) == len(signoff_drc.expected_tables()) + 1  # every table and the maximal set
    console = (run / signoff_drc.KIT_OUT).read_text()

    def check_run(d, out=console):
        return signoff_drc.judge(d, out, "6_final", "prbs7_par", drc["exit"], decks)["reasons"]
    assert check_run(c) == []
    db = next(c.glob("*.lyrdb"))
    t = db.read_text()
    item = "<item><category>'M1.b'</category><cell>prbs7_par</cell><values/></item>"
    db.write_text(re.sub(r"<items\s*/>|<items>", "<items>" + item, t, count=1))
    assert check_run(c)
    db.write_text(t)
    log = c / "6_final_prbs7_par_metal1.log"
    log.write_text(log.read_text().replace("completed in", "stopped"))
    assert check_run(c)
    assert check_run(run, console + "\nmetal1 generated an exception")
    db.unlink()
    assert check_run(c)


def test_drc_missing_or_garbled_gds_fails(tmp_path):
    assert drc_block.main(["--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "o")]) == 1
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert drc_block.main(["--gds", str(tmp_path / "bad.gds"), "--out", str(tmp_path / "o2")]) == 1


@pytest.fixture(scope="module")
def lvs(flow):
    make("block-lvs")
    return result("lvs")


def test_lvs_match(lvs):
    assert lvs["status"] == "PASS" and lvs["exit"] == 0


def test_lvs_swapped_nets_fail(lvs, flow, tmp_path):
    """The outputs of two load gates exchanged in a copy of the schematic: no match."""
    cdl = Path(lvs["schematic"]).read_text()
    l0 = re.search(r"^Xu_ld_0 d\\\[0\\\] .*$", cdl, re.M)
    l1 = re.search(r"^Xu_ld_1 d\\\[1\\\] .*$", cdl, re.M)
    assert l0 and l1
    bad = cdl.replace(l0.group(0), l0.group(0).replace("d\\[0\\]", "d\\[1\\]"), 1)
    bad = bad.replace(l1.group(0), l1.group(0).replace("d\\[1\\]", "d\\[0\\]"), 1)
    assert bad != cdl and bad.count("d\\[0\\]") == cdl.count("d\\[0\\]")
    (tmp_path / "bad.cdl").write_text(bad)
    k = stqa_spec.kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    p = subprocess.run([PY, str(k), f"--layout={flow / '6_final.gds'}", f"--netlist={tmp_path / 'bad.cdl'}",
                        f"--run_dir={tmp_path / 'run'}", "--run_mode=deep"],
                       capture_output=True, text=True, timeout=300)
    log = tmp_path / "run" / "6_final.log"
    text = log.read_text() if log.is_file() else ""
    assert "Netlists don't match" in text          # a real mismatch, not a crash
    lvsdb = tmp_path / "run" / "6_final.lvsdb"
    assert _lvs_judge(p.returncode, text, lvsdb.read_text() if lvsdb.is_file() else None)


def test_lvs_missing_input_fails(flow, tmp_path):
    r = _copy_results(flow, tmp_path / "r", skip=("6_final.odb",))
    assert lvs_block.main(["--results", str(r), "--out", str(tmp_path / "o")]) == 1


@pytest.fixture(scope="module")
def gl_sim(flow):
    make("block-gl-sim")
    return result("sim_final")


def test_routed_netlist_sim(gl_sim):
    assert gl_sim["status"] == "PASS" and gl_sim["lane_periods"] == [127] * 8
    assert any(s.endswith("6_final.v") for s in gl_sim["sources"])
    assert any(s.endswith("stqa_cells.v") for s in gl_sim["sources"])


def test_routed_netlist_with_a_wrong_tap_fails(gl_sim, flow, tmp_path):
    v = (flow / "6_final.v").read_text()
    m = re.search(r"(sg13g2_xor2_1 u_xor_4 \([^;]*?\.A\()([^)]+)\)", v, re.S)
    assert m
    b = re.search(r"sg13g2_xor2_1 u_xor_4 \([^;]*?\.B\(([^)]+)\)", v, re.S).group(1)
    bad = v.replace(m.group(0), m.group(1) + b + ")", 1)      # A tied to B: x = 0
    (tmp_path / "bad.v").write_text(bad)
    with pytest.raises(prbs7ref.BenchError):
        sim_mod.run(tmp_path / "o", [tmp_path / "bad.v", ROOT / "views" / "verilog" / "stqa_cells.v"],
                    kit=True)


# ------------------------------------------------------------------ STA: one corner fails, the others pass
# How far past (or inside) a limit a planted case sits: 10 x the 0.1 ps resolution of the reports.
JUST_NS = 0.001
ALL_PASS = {c: {"setup": "PASS", "hold": "PASS"} for c in SPEC["corners"]}


def _spec_copy(tmp_path, period_ns=None, uncertainty_ns=None, liberty=None):
    """A copy of the specification with the block's clock or a corner's Liberty changed, written
    to tmp_path, and the SDC generated from it (the product's spec and SDC stay as they are)."""
    s = json.loads(json.dumps(SPEC))
    if period_ns is not None:
        s["block"]["clock"]["period_ns"] = round(period_ns, 6)
    if uncertainty_ns is not None:
        s["block"]["clock"]["uncertainty_ns"] = round(uncertainty_ns, 6)
    for c, f in (liberty or {}).items():
        s["corners"][c]["liberty"] = str(f)
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(s, sort_keys=False))
    (tmp_path / "constraint.sdc").write_text(gen_sdc.generate(s))
    return s, tmp_path / "spec.yaml", tmp_path / "constraint.sdc"


def _sta_on_copy(flow, tmp_path, capsys, **changes):
    _, spec_file, sdc = _spec_copy(tmp_path / "in", **changes)
    capsys.readouterr()
    rc = sta_block.main(["--results", str(flow), "--out", str(tmp_path / "o"), "--sdc", str(sdc),
                         "--spec", str(spec_file)])
    cap = capsys.readouterr()
    assert (tmp_path / "o" / "result.json").is_file(), cap.err
    return rc, json.loads((tmp_path / "o" / "result.json").read_text()), cap.out


# the corner with the least setup slack and the one with the least hold slack on the routed
# design (test_sta_corner_order)
SETUP_CRITICAL, HOLD_CRITICAL = "slow", "fast"


def test_sta_corner_order(sta):
    """On the routed design slow has the least setup slack and fast the least hold slack (then
    typ, then slow: the faster the corner, the less hold slack). One SDC serves every corner,
    and its period and uncertainty move a path's slack alike at each, so only 'slow setup fails,
    the others pass' and 'fast hold fails, the others pass' can be planted on the real design;
    the other corners and kinds are planted in the judging functions (test_sta_verdict_...)."""
    c = sta["corners"]
    assert all(c[SETUP_CRITICAL]["setup_ws_ns"] < c[k]["setup_ws_ns"] for k in c if k != SETUP_CRITICAL)
    assert c["fast"]["hold_ws_ns"] < c["typ"]["hold_ws_ns"] < c["slow"]["hold_ws_ns"]
    assert HOLD_CRITICAL == "fast"


def _others_pass(out, corner):
    for c in SPEC["corners"]:
        if c != corner:
            assert re.search(rf"^\s*{c}: setup PASS .*hold PASS", out, re.M), (c, out)


@pytest.mark.parametrize("side", ["past", "inside"])
def test_sta_only_slow_setup_fails(flow, sta, tmp_path, capsys, side):
    """The real STA on the routed design with a period shortened by slow's setup slack and
    JUST_NS more (past: slow setup fails, every other verdict passes) or JUST_NS less (inside:
    all pass). A flip-flop to flip-flop path's setup slack moves by exactly the period change."""
    p0, ws = SPEC["block"]["clock"]["period_ns"], sta["corners"][SETUP_CRITICAL]["setup_ws_ns"]
    assert sta["corners"][SETUP_CRITICAL]["setup_path_from"].split()[0].startswith("u_ff_")
    assert sta["corners"][SETUP_CRITICAL]["setup_path_to"].split()[0].startswith("u_ff_")
    period = p0 - ws - JUST_NS if side == "past" else p0 - ws + JUST_NS
    rc, res, out = _sta_on_copy(flow, tmp_path, capsys, period_ns=period)
    slow = res["corners"][SETUP_CRITICAL]["setup_ws_ns"]
    if side == "past":
        want = json.loads(json.dumps(ALL_PASS))
        want[SETUP_CRITICAL]["setup"] = "FAIL"
        assert rc == 1 and res["status"] == "FAIL" and res["verdicts"] == want
        assert abs(slow + JUST_NS) <= 2e-4
        assert len(res["failures"]) == 1 and res["failures"][0].startswith(f"{SETUP_CRITICAL}: setup worst slack")
        assert re.search(rf"^\s*{SETUP_CRITICAL}: setup FAIL .*hold PASS", out, re.M)
        _others_pass(out, SETUP_CRITICAL)
    else:
        assert rc == 0 and res["status"] == "PASS" and res["verdicts"] == ALL_PASS
        assert abs(slow - JUST_NS) <= 2e-4


@pytest.mark.parametrize("side", ["past", "inside"])
def test_sta_only_fast_hold_fails(flow, sta, tmp_path, capsys, side):
    """The real STA with the clock uncertainty raised by fast's hold slack and JUST_NS more
    (past: fast hold fails, every other verdict passes) or JUST_NS less (inside: all pass). The
    period grows by the uncertainty's rise over the I/O delay fraction, so the I/O delays
    (a fraction of the period) grow as much as the uncertainty and setup keeps its margin."""
    b = SPEC["block"]
    u0, p0, frac = b["clock"]["uncertainty_ns"], b["clock"]["period_ns"], b["io_delay_fraction"]
    ws = sta["corners"][HOLD_CRITICAL]["hold_ws_ns"]
    du = ws + JUST_NS if side == "past" else ws - JUST_NS
    rc, res, out = _sta_on_copy(flow, tmp_path, capsys, uncertainty_ns=u0 + du, period_ns=p0 + du / frac)
    hold = res["corners"][HOLD_CRITICAL]["hold_ws_ns"]
    if side == "past":
        want = json.loads(json.dumps(ALL_PASS))
        want[HOLD_CRITICAL]["hold"] = "FAIL"
        assert rc == 1 and res["status"] == "FAIL" and res["verdicts"] == want
        assert abs(hold + JUST_NS) <= 2e-4
        assert len(res["failures"]) == 1 and res["failures"][0].startswith(f"{HOLD_CRITICAL}: hold worst slack")
        assert re.search(rf"^\s*{HOLD_CRITICAL}: setup PASS .*hold FAIL", out, re.M)
        _others_pass(out, HOLD_CRITICAL)
    else:
        assert rc == 0 and res["status"] == "PASS" and res["verdicts"] == ALL_PASS
        assert abs(hold - JUST_NS) <= 2e-4


@pytest.mark.parametrize("corner", list(SPEC["corners"]))
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("ws,ok", [(-0.0001, False), (0.0, True)])
def test_sta_verdict_names_the_one_failing_corner_and_kind(corner, kind, ws, ok):
    """Judging functions fed crafted per-corner results: one corner's one kind just past (or at)
    the limit, everything else passing. This covers setup failing alone at typ or fast and hold
    failing alone at typ or slow, which one SDC cannot reach on the routed design
    (test_sta_corner_order)."""
    per = {c: _corner() for c in SPEC["corners"]}
    per[corner] = _corner(**{kind: ws})
    v = sta_block.verdicts(per)
    want = json.loads(json.dumps(ALL_PASS))
    want[corner][kind] = "PASS" if ok else "FAIL"
    assert v == want
    fails = sta_block.gate(per, 8)
    if ok:
        assert fails == []
    else:
        assert len(fails) == 1 and fails[0].startswith(f"{corner}: {kind} worst slack")
    lines = sta_block.verdict_lines(per)
    assert len(lines) == len(SPEC["corners"])
    for ln, c in zip(lines, per):
        for k in ("setup", "hold"):
            assert f"{k} {want[c][k]} " in ln and ln.startswith(f"{c}: ")


# ------------------------------------------------------------------ CLK->Q figures STA reads, against the bench
def test_sta_records_the_clkq_arcs_of_the_worst_paths(sta):
    der = SPEC["block"]["derates"]
    for c, r in sta["corners"].items():
        arcs = {a["path"]: a for a in r["clkq_arcs"]}
        assert set(arcs) == {"setup", "hold"}
        for kind, a in arcs.items():
            assert a["cell"] == "stqa_tspc_dff_1"
            assert a["library"] == Path(SPEC["corners"][c]["liberty"]).stem
            assert a["instance"] == r[f"{kind}_path_from"].split()[0]
            assert a["clk_edge"] == "rise" and a["q_edge"] in ("rise", "fall")
            assert a["derate"] == (der["late"] if kind == "setup" else der["early"])
            assert abs(a["path_delay_ns"] - a["derate"] * a["delay_ns"]) <= 2e-4
            assert 0 < a["slew_ns"] and 0 < a["load_pf"] and 0 < a["delay_ns"]


def test_sta_dcalc_parser_is_strict(sta):
    text = (WORK / "sta" / "slow.log").read_text()
    sv = sta_block.sdc_values(SDC_TEXT)
    assert sta_block.parse_report(text, sv, 8)["clkq_arcs"] == sta["corners"]["slow"]["clkq_arcs"]
    first_delay = re.search(r"^Delay = \S+$", text, re.M).group(0)
    bad = [text.replace("STQA_SECTION dcalc\n", ""),                         # section missing
           text.replace(first_delay + "\n", "", 1),                          # a delay missing
           text.replace("STQA_SECTION check_setup", "odd line\nSTQA_SECTION check_setup"),
           re.sub(r"^(CLK \^ -> Q) v$", r"\1 ^", text, count=1, flags=re.M),  # an arc twice
           text.replace("Arc type: Reg Clk to Q", "Arc type: combinational", 1)]
    for b in bad:
        with pytest.raises(sta_block.StaError):
            sta_block.parse_report(b, sv, 8)
    # early and late derates exchanged: the path's CLK->Q no longer equals derate x dcalc delay
    swapped = dict(sv, derate_early=sv["derate_late"], derate_late=sv["derate_early"])
    with pytest.raises(sta_block.StaError, match="derate"):
        sta_block.parse_report(text, swapped, 8)


@pytest.fixture(scope="module")
def pex_netlist():
    make("pex")
    f = ROOT / "build" / "pex" / "stqa_tspc_dff_1.spice"
    assert f.is_file()
    return f


@pytest.fixture(scope="module")
def bench(pex_netlist, tmp_path_factory):
    """The independent bench (one Bench a corner), shared by this module's tests."""
    return indep_block.bench_measure(pex_netlist, tmp_path_factory.mktemp("bench"))


@pytest.fixture(scope="module")
def indep(sta, pex_netlist):
    p = subprocess.run([PY, str(BLOCK / "scripts" / "indep_block.py"), "--sta", str(WORK / "sta" / "result.json"),
                        "--netlist", str(pex_netlist), "--out", str(WORK / "indep")],
                       capture_output=True, text=True, timeout=900)
    res = result("indep")
    res["exit"], res["output"] = p.returncode, p.stdout + p.stderr
    return res


def test_sta_clkq_figures_match_the_independent_bench(indep, sta):
    """Every CLK->Q figure STA read for the worst paths, at every corner, against the bench
    within the specification's tolerances.independent_vs_table."""
    n = sum(len(r["clkq_arcs"]) for r in sta["corners"].values())
    assert len(indep["arcs"]) == n and {a["corner"] for a in indep["arcs"]} == set(SPEC["corners"])
    assert indep["status"] == "PASS" and indep["exit"] == 0, "\n".join(indep["failures"])


def _scale_clkq_table(lib_text, figure, factor):
    """Deliberate test bug: the stqa_tspc_dff_1 CLK->Q `figure` table (cell_rise or cell_fall) of
    a Liberty text with every value multiplied by `factor`; the other tables are left alone."""
    from faults.damage_liberty import cell_span
    cs, ce = cell_span(lib_text, "stqa_tspc_dff_1")
    group = lib_text[cs:ce]
    rx = re.compile(rf"({figure} \(\w+\) \{{\s*index_1 \(\"[^\"]*\"\);\s*index_2 \(\"[^\"]*\"\);\s*values \()"
                    r"(.*?)(\);)", re.S)
    assert len(rx.findall(group)) == 1
    return lib_text[:cs] + rx.sub(lambda m: m.group(1) + re.sub(
        r"\d+\.\d+(?:e-?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}", m.group(2))
        + m.group(3), group) + lib_text[ce:]


def test_halved_liberty_arc_fails_the_independent_check(flow, sta, bench, tmp_path):
    """A Liberty copy with the CLK->Q arc's delay tables (cell_rise and cell_fall) halved at
    slow: STA, run on the routed design with a spec copy that names it, reads the halved figure
    on slow's worst setup path and the comparison with the bench fails by more than the
    tolerance; the arc STA read from the committed Liberty passes, and the other corners, whose
    Liberty is untouched, read the same figures as before."""
    base = next(a for a in sta["corners"]["slow"]["clkq_arcs"] if a["path"] == "setup")
    lib = ROOT / SPEC["corners"]["slow"]["liberty"]
    half = tmp_path / "half.lib"
    half.write_text(_scale_clkq_table(_scale_clkq_table(lib.read_text(), "cell_rise", 0.5), "cell_fall", 0.5))
    s, _, sdc = _spec_copy(tmp_path / "in", liberty={"slow": half})
    res = sta_block.run(flow, tmp_path / "o", sdc=sdc, spec=s)
    arc = next(a for a in res["corners"]["slow"]["clkq_arcs"] if a["path"] == "setup")
    for c in SPEC["corners"]:
        if c != "slow":
            assert res["corners"][c]["clkq_arcs"] == sta["corners"][c]["clkq_arcs"]
    rel, abs_ns = indep_block.tolerance(SPEC)
    rows, fails = indep_block.judge({"slow": [arc]}, bench, rel, abs_ns)
    assert rows[0]["verdict"] == "FAIL" and len(fails) == 1 and fails[0].startswith("slow setup path")
    assert rows[0]["sta_ns"] < 0.6 * rows[0]["bench_ns"]           # STA read the halved table
    rows, fails = indep_block.judge({"slow": [base]}, bench, rel, abs_ns)
    assert rows[0]["verdict"] == "PASS" and fails == []


def _arc(path="setup", q_edge="fall", delay=0.2, slew=0.08, load=0.02, clk_edge="rise"):
    return {"path": path, "instance": "u_ff_0", "cell": "stqa_tspc_dff_1", "clk_edge": clk_edge,
            "q_edge": q_edge, "slew_ns": slew, "load_pf": load, "delay_ns": delay}


def _fixed_bench(rise, fall, seen=None):
    def measure(corner, slew, load, clk_edge):
        if seen is not None:
            seen.append((corner, slew, load, clk_edge))
        return {"cell_rise": rise, "cell_fall": fall}
    return measure


REL, ABS_NS = indep_block.tolerance(SPEC)


@pytest.mark.parametrize("bench_ns", [0.2, 0.02])          # the relative and the absolute regime
@pytest.mark.parametrize("sign", [1, -1])                   # STA above and below the bench
@pytest.mark.parametrize("extra,ok", [(1e-6, False), (-1e-6, True)])
def test_indep_judge_limit_each_side(bench_ns, sign, extra, ok):
    lim = max(REL * bench_ns, ABS_NS)
    arc = _arc(delay=bench_ns + sign * (lim + extra))
    rows, fails = indep_block.judge({"typ": [arc]}, _fixed_bench(9.0, bench_ns), REL, ABS_NS)
    assert (rows[0]["verdict"] == "PASS") is ok and (fails == []) is ok


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_indep_judge_catches_a_factor_of_two(factor):
    for b in (0.02, 0.2, 0.4):
        rows, _ = indep_block.judge({"slow": [_arc(q_edge="rise", delay=b * factor)]},
                                    _fixed_bench(b, 9.0), REL, ABS_NS)
        assert rows[0]["verdict"] == "FAIL"


def test_indep_judge_takes_the_q_edge_and_passes_the_clk_edge():
    seen = []
    m = _fixed_bench(0.15, 0.20, seen)
    rows, _ = indep_block.judge({"typ": [_arc(q_edge="fall", delay=0.20), _arc(q_edge="rise", delay=0.15),
                                         _arc(q_edge="fall", delay=0.15), _arc(q_edge="rise", delay=0.20)]},
                                m, REL, ABS_NS)
    assert [r["verdict"] for r in rows] == ["PASS", "PASS", "FAIL", "FAIL"]   # swapped edges fail
    assert [r["figure"] for r in rows] == ["cell_fall", "cell_rise", "cell_fall", "cell_rise"]
    indep_block.judge({"typ": [_arc(clk_edge="fall", slew=0.1, load=0.03)]}, m, REL, ABS_NS)
    assert seen[-1] == ("typ", 0.1, 0.03, "fall")


@pytest.mark.parametrize("bad", list(SPEC["corners"]))
@pytest.mark.parametrize("side", [1, -1])
def test_indep_judge_one_corner_fails_the_other_passes(bad, side):
    b = 0.2
    lim = max(REL * b, ABS_NS)
    arcs = {c: [_arc(delay=b + (side * (lim + 1e-6) if c == bad else 0.0))] for c in SPEC["corners"]}
    rows, fails = indep_block.judge(arcs, _fixed_bench(9.0, b), REL, ABS_NS)
    assert {r["corner"]: r["verdict"] for r in rows} == {c: ("FAIL" if c == bad else "PASS") for c in arcs}
    assert len(fails) == 1 and fails[0].startswith(f"{bad} setup path")


def test_indep_bench_failure_fails_that_arc_only():
    def measure(corner, slew, load, clk_edge):
        if corner == "slow":
            raise RuntimeError("ngspice exit 1")
        return {"cell_rise": 0.1, "cell_fall": 0.2}
    rows, fails = indep_block.judge({"typ": [_arc()], "slow": [_arc()]}, measure, REL, ABS_NS)
    assert [r["verdict"] for r in rows] == ["PASS", "FAIL"] and rows[1]["bench_ns"] is None
    assert len(fails) == 1 and "ngspice exit 1" in fails[0]


def test_indep_missing_or_garbled_input_fails(sta, tmp_path):
    good = json.loads((WORK / "sta" / "result.json").read_text())
    arcs = indep_block.arcs_by_corner(good, SPEC)
    assert set(arcs) == set(SPEC["corners"])
    for damage in ("no_corner", "no_arcs", "kit_cell", "edge"):
        bad = json.loads(json.dumps(good))
        if damage == "no_corner":
            del bad["corners"]["slow"]
        elif damage == "no_arcs":
            bad["corners"]["typ"]["clkq_arcs"] = []
        elif damage == "kit_cell":
            bad["corners"]["typ"]["clkq_arcs"][0]["cell"] = "sg13g2_dfrbpq_1"
        else:
            bad["corners"]["slow"]["clkq_arcs"][0]["q_edge"] = "x"
        with pytest.raises(indep_block.IndepBlockError):
            indep_block.arcs_by_corner(bad, SPEC)
    (tmp_path / "bad.json").write_text('{"corners": ')
    nl = tmp_path / "n.spice"
    nl.write_text("")
    for sta_json in (tmp_path / "none.json", tmp_path / "bad.json"):
        assert indep_block.main(["--sta", str(sta_json), "--netlist", str(nl), "--out", str(tmp_path / "o")]) == 1
        assert not (tmp_path / "o" / "result.json").exists()
    assert indep_block.main(["--sta", str(WORK / "sta" / "result.json"), "--netlist", str(tmp_path / "none"),
                             "--out", str(tmp_path / "o")]) == 1


# ------------------------------------------------------------------ the block report
def _fake_work(w, kitff_setup_slow=-0.0331):
    """A build folder with crafted step results (report wording and layout only)."""
    for _, d, _ in block_report.STEPS:
        (w / d).mkdir(parents=True, exist_ok=True)
        (w / d / "result.json").write_text(json.dumps({"status": "PASS"}))
    fin = {"status": "PASS", "die_um": [100, 100], "core_um": [60, 57], "stdcell_count": 33,
           "stdcell_area_um2": 399.2, "masters": {"stqa_tspc_dff_1": 8}}
    (w / "final" / "result.json").write_text(json.dumps(fin))
    cor = {"setup_ws_ns": 0.1, "hold_ws_ns": 0.1, "setup_path_from": "u_ff_2 (x)", "setup_path_to": "u_ff_1 (x)",
           "hold_path_from": "u_ff_7 (x)", "hold_path_to": "u_ff_5 (x)"}
    (w / "sta" / "result.json").write_text(json.dumps({"status": "PASS",
                                                       "corners": {c: cor for c in SPEC["corners"]}}))
    (w / "indep" / "result.json").write_text(json.dumps({"status": "PASS", "arcs": []}))
    (w / "kitff" / "final").mkdir(parents=True)
    (w / "kitff" / "sta").mkdir(parents=True)
    (w / "kitff" / "final" / "result.json").write_text(json.dumps(dict(fin, stdcell_count=41)))
    kc = dict(cor)
    (w / "kitff" / "sta" / "result.json").write_text(json.dumps(
        {"status": "FAIL", "corners": {c: (dict(kc, setup_ws_ns=kitff_setup_slow) if c == "slow" else kc)
                                       for c in SPEC["corners"]}}))


def test_block_report_holds_no_wall_times(tmp_path):
    """report.md (copied into the tracked reports/figures.md) repeats when only the wall times
    change; the wall times go to times.md."""
    w = tmp_path / "w"
    _fake_work(w)
    texts = []
    for secs in (12.3, 98.7):
        (w / "times.json").write_text(json.dumps({"flow": {"seconds": secs, "exit": 0}}))
        assert block_report.main(["--work", str(w)]) == 0
        texts.append((w / "report.md").read_bytes())
        assert str(secs) in (w / "times.md").read_text()
        assert str(secs) not in (w / "report.md").read_text()
    assert texts[0] == texts[1]
    assert not re.search(r"wall|second", texts[0].decode(), re.I)


def test_block_report_says_the_kit_flop_slack_is_a_comparison(tmp_path):
    w = tmp_path / "w"
    _fake_work(w)
    assert block_report.main(["--work", str(w)]) == 0
    t = (w / "report.md").read_text()
    para = t[t.index("Comparison run"):]
    assert "sg13g2_dfrbpq_1" in para and "not to our block" in para and "-0.0331" in para
    (w / "indep" / "result.json").unlink()
    assert block_report.main(["--work", str(w)]) == 1             # a step not run fails
    assert "| independent CLK->Q | NOT RUN |" in (w / "report.md").read_text()


def test_comparison_sta_says_it_is_not_our_block(tmp_path, capsys):
    """`make block-kitff`'s STA states first that its slack is the kit flip-flop's (even when
    the run cannot start: here its inputs are missing, and the run fails)."""
    rc = sta_block.main(["--kit-flop", "--results", str(tmp_path / "none"), "--out", str(tmp_path / "o")])
    out = capsys.readouterr().out
    assert rc == 1
    assert out.startswith("COMPARISON RUN, not our block") and "sg13g2_dfrbpq_1" in out
    assert "not our block's" in out
