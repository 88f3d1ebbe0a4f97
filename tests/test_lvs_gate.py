"""LVS gate (signoff/lvs.py): the clean cell matches; on copies, the W or the L of one MOS
device scaled up or down just past KLayout's relative tolerance of 1e-6 fails and just inside
it passes (on every cell of the specification), two ports swapped on the .SUBCKT line fail the
port-order term (the kit's LVS alone passes them), a node's only contact removed fails, two
input labels swapped fail; missing, garbled or misbehaving inputs fail. Kit runs go in
parallel (harness.WORKERS at once)."""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import harness  # noqa: E402
import make_cases  # noqa: E402

from faults import cdl_mos_nudge  # noqa: E402
from faults.damage_layout import remove_only_contact, swap_labels  # noqa: E402
from faults.damage_netlist import (cell_subckt_text, insert_line,  # noqa: E402
                                    swap_subckt_ports)
from signoff import lvs  # noqa: E402

KIT_TERMS = ("kit_exit", "match_line", "no_mismatch", "lvsdb")
# W or L, up or down, just past or just inside the tolerance (faults/cdl_mos_nudge.py REL)
NUDGES = [(p, d, w) for p in ("w", "l") for d in ("up", "down") for w in ("past", "inside")]
CELLS = harness.spec_cells()


def nudge_name(cell, param, direction, where):
    return f"nudge_{param}_{direction}_{where}_{cell}"


def subject(work):
    """The project's cell, built by `make cells`."""
    return harness.our_subject()


@pytest.fixture(scope="module")
def runs():
    work = harness.workdir("lvs")
    shutil.rmtree(work)
    work.mkdir(parents=True)
    sub = subject(work)
    c = sub.cell
    ports = lvs.parse_cdl(sub.cdl.read_text())[c]
    swap_subckt_ports(sub.cdl, c, work / "ports.cdl", ports[0], ports[1])
    insert_line(sub.cdl, c, work / "unparsed.cdl", "this line is not a netlist line")
    remove_only_contact(sub.gds, c, work / "nocont.gds")
    swap_labels(sub.gds, c, work / "labels.gds", *sub.inputs)
    make_cases.wrap_with_decoy(sub.cdl, c, work / "several.cdl", make_cases.kit_stdcell_cdl(),
                               ["sg13g2_inv_1", "sg13g2_nand2_1"])
    (work / "decoy_only.cdl").write_text(
        cell_subckt_text(make_cases.kit_stdcell_cdl(), "sg13g2_inv_1"))

    def job(name, gds=None, cdl=None, s=sub):
        rd = work / name
        argv = ["signoff.lvs", "--gds", str(gds or s.gds), "--cdl", str(cdl or s.cdl),
                "--cell", s.cell, "--run-dir", str(rd)]
        if s.pins:
            argv += ["--pins", ",".join(s.pins)]
        return lambda: harness.run_gate(argv, rd, lvs.SUMMARY)

    jobs = {
        "clean": job("clean"),
        "ports": job("ports", cdl=work / "ports.cdl"),
        "unparsed": job("unparsed", cdl=work / "unparsed.cdl"),
        "nocont": job("nocont", gds=work / "nocont.gds"),
        "labels": job("labels", gds=work / "labels.gds"),
        "several": job("several", cdl=work / "several.cdl"),
        "decoy_only": job("decoy_only", cdl=work / "decoy_only.cdl"),
    }
    infos = {}
    for cell in CELLS:
        cs = harness.cell_subject(cell)
        for n in NUDGES:
            name = nudge_name(cell, *n)
            info = cdl_mos_nudge.damage(cs.cdl, work / f"{name}.cdl", cell, *n)
            jobs[name] = job(name, cdl=work / f"{name}.cdl", s=cs)
            infos[name] = info
    # a kit cell against the kit's whole library CDL (84 subcircuits), its pin order the kit's
    kit = harness.kit_subject("sg13g2_dfrbp_1", work / "kit")
    rd = work / "kit_library"
    jobs["kit_library"] = lambda: harness.run_gate(
        ["signoff.lvs", "--gds", str(kit.gds), "--cdl", str(make_cases.kit_stdcell_cdl()),
         "--cell", kit.cell, "--run-dir", str(rd), "--pins", ",".join(kit.pins)], rd, lvs.SUMMARY)
    res = harness.run_parallel(jobs)
    res["_subject"], res["_work"], res["_info"] = sub, work, infos
    return res


def failed_terms(s):
    return {k for k, t in s["terms"].items() if not t["pass"]}


def test_clean_matches(runs):
    rc, s, out = runs["clean"]
    assert rc == 0 and s["verdict"] == "PASS", out
    assert not failed_terms(s)
    assert "LVS PASS" in out.splitlines()[-1]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("param,direction,where", NUDGES)
def test_mos_nudge_at_tolerance(runs, cell, param, direction, where):
    """W or L of one device scaled by 1 +/- 1.2e-6 fails (only the kit's match terms; the kit
    script itself exits 0), by 1 +/- 0.95e-6 passes."""
    name = nudge_name(cell, param, direction, where)
    rc, s, out = runs[name]
    info = runs["_info"][name]
    print(info)
    old, new = (float(v.split("=")[1].rstrip("fpnum")) for v in (info["from"], info["to"]))
    want = cdl_mos_nudge.REL[where] * (1 if direction == "up" else -1)
    assert info["from"].lower().startswith(param + "=")
    assert abs(new / old - 1 - want) < 1e-9, (info, want)
    if where == "past":
        assert rc == 1 and s["verdict"] == "FAIL", out
        assert failed_terms(s) == {"match_line", "no_mismatch"}, s["terms"]
        assert s["terms"]["kit_exit"]["pass"]  # the kit script exits 0 on a mismatch
    else:
        assert rc == 0 and s["verdict"] == "PASS", out


def test_swapped_ports_fail_port_order_only(runs):
    rc, s, out = runs["ports"]
    assert rc == 1 and s["verdict"] == "FAIL", out
    assert failed_terms(s) == {"port_order"}  # the kit's LVS itself ignores port order
    assert "declared order" in s["terms"]["port_order"]["detail"]


def test_unparsed_netlist_line_fails(runs):
    rc, s, out = runs["unparsed"]
    assert rc == 1 and s["verdict"] == "FAIL", out
    assert "schematic" in failed_terms(s)
    assert "unparsed line" in s["terms"]["schematic"]["detail"]


def test_only_contact_removed_fails(runs):
    rc, s, out = runs["nocont"]
    assert rc == 1 and s["verdict"] == "FAIL", out
    assert {"match_line", "no_mismatch"} <= failed_terms(s)


def test_swapped_input_labels_fail(runs):
    rc, s, out = runs["labels"]
    assert rc == 1 and s["verdict"] == "FAIL", out
    assert failed_terms(s) & {"match_line", "no_mismatch", "lvsdb"}


def test_schematic_with_several_subckts_uses_the_cells(runs):
    rc, s, out = runs["several"]
    assert rc == 0 and s["verdict"] == "PASS", out
    assert "3 subcircuit(s)" in s["terms"]["schematic"]["detail"]


def test_kit_cell_against_kit_library_matches(runs):
    rc, s, out = runs["kit_library"]
    assert rc == 0 and s["verdict"] == "PASS", out
    assert "84 subcircuit(s)" in s["terms"]["schematic"]["detail"]


def test_schematic_without_the_cell_fails(runs):
    rc, s, out = runs["decoy_only"]
    assert rc != 0 and s["verdict"] == "FAIL"
    assert "schematic" in failed_terms(s)


def _fast(runs, name, gds=None, cdl=None, extra=()):
    sub = runs["_subject"]
    rd = runs["_work"] / name
    argv = ["signoff.lvs", "--gds", str(gds or sub.gds), "--cdl", str(cdl or sub.cdl),
            "--cell", sub.cell, "--run-dir", str(rd), *extra]
    if sub.pins:
        argv += ["--pins", ",".join(sub.pins)]
    return harness.run_gate(argv, rd, lvs.SUMMARY)


def test_missing_netlist_fails(runs):
    rc, s, out = _fast(runs, "nonetlist", cdl=runs["_work"] / "nothing.cdl")
    assert rc == 2 and s["verdict"] == "FAIL"
    assert not s["terms"]["schematic"]["pass"]


def test_missing_gds_fails(runs):
    rc, s, out = _fast(runs, "nogds", gds=runs["_work"] / "nothing.gds")
    assert rc == 2 and s["verdict"] == "FAIL"


def test_truncated_gds_fails(runs):
    t = make_cases.truncate_file(runs["_subject"].gds, runs["_work"] / "truncated.gds", 0.5)
    rc, s, out = _fast(runs, "truncated", gds=t)
    assert rc == 2 and s["verdict"] == "FAIL"


def test_wrong_kit_name_fails(runs):
    rc, s, out = _fast(runs, "nokit", extra=("--kit", "nokit"))
    assert rc == 2 and s["verdict"] == "FAIL"
    assert "nokit" in s["terms"]["kit_exit"]["detail"]


def test_missing_kit_script_fails(runs):
    rc, s, out = _fast(runs, "noscript", extra=("--lvs-script", str(runs["_work"] / "no.py")))
    assert rc == 2 and s["verdict"] == "FAIL"


@pytest.mark.parametrize("mode,term", [
    ("no_log", "match_line"),
    ("no_lvsdb", "lvsdb"),
    ("port_mismatch", "lvsdb"),
    ("exit1_match", "kit_exit"),
    ("mismatch_in_console", "no_mismatch"),
    ("crash", "no_mismatch"),
])
def test_misbehaving_kit_script_fails(runs, mode, term):
    fake = harness.fake_script("lvs", mode, runs["_work"])
    rc, s, out = _fast(runs, f"fake_{mode}", extra=("--lvs-script", str(fake)))
    assert rc != 0 and s["verdict"] == "FAIL", out
    assert term in failed_terms(s), s["terms"]


def test_time_out_fails(runs):
    fake = harness.fake_script("lvs", "hang", runs["_work"])
    rc, s, out = _fast(runs, "fake_hang", extra=("--lvs-script", str(fake), "--timeout", "2"))
    assert rc == 2 and s["verdict"] == "FAIL"
    assert "timed out" in s["terms"]["kit_exit"]["detail"]


def test_stand_in_script_control_passes(runs):
    fake = harness.fake_script("lvs", "all_good", runs["_work"])
    rc, s, out = _fast(runs, "fake_all_good", extra=("--lvs-script", str(fake)))
    assert rc == 0 and s["verdict"] == "PASS", out


def test_port_order_read_from_spec():
    """Without --pins the declared order is spec.yaml's cells.<name>.pins; a cell the spec does
    not declare fails the port-order term."""
    from stqa import spec
    pins = spec.load()["cells"][harness.OUR_CELL]["pins"]
    assert lvs.declared_pins(harness.OUR_CELL) == pins
    with pytest.raises(lvs.GateError):
        lvs.declared_pins("cell_not_in_spec")


@pytest.mark.parametrize("text,msg", [
    (".SUBCKT a X Y\nMN0 X Y\n.ENDS\n", "too few fields"),
    (".SUBCKT a X Y\n.ENDS\n.ENDS\n", "outside a subcircuit"),
    (".SUBCKT a X Y\nMN0 X Y X X nmos w=1u\n", "no .ENDS"),
    (".SUBCKT a X Y\n.model foo nmos\n.ENDS\n", "unknown command"),
    (".SUBCKT a X Y\nMN0 X Y X X nmos w=1u l\n.ENDS\n", "positional field after a parameter"),
    ("+ X Y\n", "continuation"),
])
def test_cdl_reader_rejects(text, msg):
    with pytest.raises(lvs.CdlError, match=msg):
        lvs.parse_cdl(text)


def test_cdl_reader_continuation_and_params():
    t = "* c\n.SUBCKT a Q\n+ D VDD VSS\n*.PININFO Q:O\nMN0 Q D VSS VSS nmos\n+ w=1u l=0.13u\n.ENDS\n"
    assert lvs.parse_cdl(t) == {"a": ["Q", "D", "VDD", "VSS"]}


@pytest.mark.parametrize("pins,ok,msg", [
    ({"a": ["Q", "D"]}, True, ".SUBCKT a Q D"),
    ({"a": ["D", "Q"]}, False, "declared order"),
    ({"a": ["Q", "D"], "b": ["X", "Y"]}, False, "no .SUBCKT b"),
    ({}, False, "no subcircuit with a declared pin order"),
])
def test_port_order_of_named_subcircuits(tmp_path, pins, ok, msg):
    """pins={subcircuit: order} (a block's own cells in its schematic): each must be there with
    its declared order; an empty mapping checks nothing and fails."""
    cdl = tmp_path / "t.cdl"
    cdl.write_text(".SUBCKT top A B VDD VSS\nX1 A B VDD VSS a\n.ENDS\n"
                   ".SUBCKT a Q\n+ D\nMN0 Q D VSS VSS nmos w=1u l=0.13u\n.ENDS\n")
    sch, po = lvs.check_schematic(cdl, "top", pins)
    assert sch["pass"] and po["pass"] is ok, po
    assert msg in po["detail"]


@pytest.mark.parametrize("args,term", [
    ((0, "INFO : Congratulations! Netlists match.", None), "lvsdb"),
    ((0, None, "#%lvsdb-klayout\n X(c C 1\n"), "match_line"),
    ((0, "INFO : Congratulations! Netlists match.", "#%lvsdb-klayout\n X(other O 1\n"), "lvsdb"),
    ((2, "INFO : Congratulations! Netlists match.", "#%lvsdb-klayout\n X(c C 1\n"), "kit_exit"),
])
def test_judge_terms(args, term):
    terms = lvs.judge(*args, cell="c")
    assert term in {k for k, t in terms.items() if not t["pass"]}
    assert lvs.failures(terms)
    good = lvs.judge(0, "INFO : Congratulations! Netlists match.", "#%lvsdb-klayout\n X(c C 1\n",
                     cell="c")
    assert lvs.failures(good) == []
    assert lvs.failures(lvs.judge(0, "INFO : Congratulations! Netlists match.",
                                  "#%lvsdb-klayout\n X(c C 1\n", cell="c",
                                  console="Traceback (most recent call last):"))
