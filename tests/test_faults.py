"""The fixed list of planted faults (faults/list.yaml), run on every cell of spec/spec.yaml:
each cell gets every fault whose applies_to names the cell's kind (faults.applicable).

Each fault damages a COPY of one view under build/faults/ and must be caught by the gate the
list names. The undamaged views pass the same gates (baseline tests below), so a catch is the
fault's doing.

A damaged schematic is also run through every other gate of the project that reads the cell's
schematic (SCHEMATIC_GATES), and each must give the outcome the list's other_gates names: so
"caught by LVS alone" is shown, not assumed, and a gate that also catches a fault is listed.
The block's LVS (block/prbs7/scripts/lvs_block.py) reads the same schematic; it is an LVS gate
and needs the routed block, and is not run on these copies.

Test ids read `<fault>-<gate>-<cell>`.
"""
import importlib
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import faults as fault_list
from stqa import spec

ROOT = Path(__file__).resolve().parent.parent
FAULTS = fault_list.load()
CELLS = spec.cells()
WORK = ROOT / "build" / "faults"


def make(*targets):
    r = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 0, f"make {' '.join(targets)} failed:\n{r.stdout[-3000:]}"


@pytest.fixture(scope="module")
def views():
    """The layout is built (make cells); the LEF, Liberty and schematic are the committed ones."""
    make("cells")
    return True


def source(kind, cell):
    return {
        "layout": ROOT / "build" / "cells" / f"{cell}.gds",
        "schematic": ROOT / "cells" / "netlist" / f"{cell}.cdl",
        "lef": ROOT / "views" / "lef" / "stqa.lef",
        "liberty": ROOT / spec.load()["corners"]["typ"]["liberty"],
    }[kind]


def damage(fault, cell, out_dir):
    mod = importlib.import_module(fault["script"].replace("/", ".").removesuffix(".py"))
    src = source(fault["damages"], cell)
    assert src.is_file(), f"no view to damage: {src}"
    dst = out_dir / f"damaged{src.suffix}"
    head = (ROOT / fault["script"]).read_text().splitlines()[0]
    assert "DELIBERATE TEST BUG" in head, f"{fault['script']} must say first that it is a test bug"
    args = fault.get("args") or {}
    info = mod.damage(str(src), str(dst), cell, **args)
    assert dst.is_file()
    return dst, info


def gate_drc(cell, gds, run_dir):
    from signoff import drc
    s = drc.run(gds, cell, run_dir)
    return s["verdict"] == "PASS", s, sorted(s["counts"])


def gate_lvs(cell, gds, cdl, run_dir):
    from signoff import lvs
    s = lvs.run(gds, cdl, cell, run_dir)
    failed = [n for n, t in s["terms"].items() if not t["pass"]]
    return s["verdict"] == "PASS", s, failed


def gate_lef(cell, gds, lef):
    """stqa on the layout with the LEF: findings are the gate's failures."""
    from stqa import check
    _, findings = check.check_files(str(gds), str(lef), [cell])
    for f in findings:
        print("  " + f.line())
    return not findings, {}, sorted({f.rule for f in findings})


def gate_liberty(damaged, fresh_text):
    """The committed-against-fresh comparison of the Liberty tests, on the damaged copy."""
    from char import liberty
    tol = spec.load()["tolerances"]["liberty_vs_fresh"]
    probs = liberty.compare(liberty.parse(Path(damaged).read_text()), liberty.parse(fresh_text),
                            tol["rel"], tol["abs_ns"])
    for p in probs[:5]:
        print("  " + p)
    return not probs, {}, probs


def run_gate(fault, cell, dst, run_dir, fresh=None):
    g = fault["gate"]
    if g == "liberty":
        return gate_liberty(dst, fresh["typ"])
    if g == "lef":
        return gate_lef(cell, source("layout", cell), dst)
    if g == "drc":
        return gate_drc(cell, dst, run_dir)
    if g == "lvs":
        gds = dst if fault["damages"] == "layout" else source("layout", cell)
        cdl = dst if fault["damages"] == "schematic" else source("schematic", cell)
        return gate_lvs(cell, gds, cdl, run_dir)
    raise AssertionError(f"gate '{g}' of fault {fault['id']} is not wired in this test")


CASES = [pytest.param(f, c, id=f"{f['id']}-{f['gate']}-{c}")
         for c in CELLS for f in fault_list.applicable(c, FAULTS)]


def test_every_cell_gets_its_applicable_faults():
    """Every spec cell is run with every fault whose applies_to holds its kind (none left out
    unsaid), at least one; and every kind of the closed set is named by some fault."""
    for c in CELLS:
        want = [f["id"] for f in FAULTS if spec.cell_kind(c) in f["applies_to"]]
        got = [p.values[0]["id"] for p in CASES if p.values[1] == c]
        assert got == want and got, (c, got, want)
        sch = [p.values[0]["id"] for p in SCH_CASES if p.values[2] == c]
        assert sch == [i for i in want for _ in SCHEMATIC_GATES
                       if next(f for f in FAULTS if f["id"] == i)["damages"] == "schematic"], c
    for k in spec.KINDS:
        assert any(k in f["applies_to"] for f in FAULTS), f"no fault applies to kind {k}"


# the fixed list's damages every cell gets, whatever its kind (an id here is a fault of
# faults/list.yaml), and the one a cell gets by its number of inputs
EVERY_CELL = ("m1_space_cut", "cont_remove", "inner_node_cut", "lef_pin_move",
              "lib_delay_halve", "cdl_w_nudge_up", "cdl_w_nudge_down", "cdl_l_nudge_up",
              "cdl_l_nudge_down", "cdl_port_swap_out_in", "cdl_port_swap_supplies")
TWO_INPUTS = ("swap_inputs", "cdl_port_swap")


@pytest.mark.parametrize("cell", CELLS)
def test_fixed_list_runs_on_every_cell(cell):
    """Every spec cell gets the fixed list: a spacing cut, a lone contact removed, an inner
    node cut, a LEF pin moved, a Liberty delay halved, W and L nudged past the LVS tolerance
    and ports swapped on the subcircuit line; a cell with two inputs besides gets them swapped
    (in the layout and on the subcircuit line)."""
    got = {f["id"] for f in fault_list.applicable(cell, FAULTS)}
    assert set(EVERY_CELL) <= got, sorted(set(EVERY_CELL) - got)
    c = spec.load()["cells"][cell]
    n_in = sum(1 for p in c["pins"] if c["directions"][p] == "input")
    assert (set(TWO_INPUTS) <= got) == (n_in >= 2), (cell, n_in, sorted(got))


def test_fixed_list_of_a_reset_divider():
    """stqa_div2_1 (kind div2_reset, two inputs CLK and RESET_B): the whole fixed list, the
    two-input faults included. Only the list is judged here."""
    sp = spec.load()
    assert spec.cell_kind("stqa_div2_1", sp) == "div2_reset"
    got = {f["id"] for f in fault_list.applicable("stqa_div2_1", FAULTS, sp)}
    assert set(EVERY_CELL) | set(TWO_INPUTS) <= got, sorted(got)


def test_two_input_faults_refuse_a_one_input_cell(tmp_path):
    """swap_inputs and the inputs port swap on a cell with one input are an error, not a
    no-op."""
    from faults import cdl_port_swap, swap_labels
    one = [c for c in CELLS
           if sum(1 for p in spec.load()["cells"][c]["pins"]
                  if spec.load()["cells"][c]["directions"][p] == "input") == 1]
    assert one, "no one-input cell in the specification"   # stqa_tspc_div2_1
    with pytest.raises(ValueError):
        swap_labels.inputs_of(one[0])
    with pytest.raises(ValueError):
        cdl_port_swap.ports_of(one[0], "inputs")


@pytest.mark.parametrize("garble", ["no_applies_to", "unknown_kind", "empty", "twice"])
def test_fault_list_without_applicability_is_refused(tmp_path, garble):
    """A fault that does not say which kinds it applies to (or names a kind outside the closed
    set) makes the list unreadable, never a fault run on no cell."""
    data = yaml.safe_load((ROOT / "faults" / "list.yaml").read_text())
    f = data[2]
    if garble == "no_applies_to":
        del f["applies_to"]
    elif garble == "unknown_kind":
        f["applies_to"] = ["dff", "latch"]
    elif garble == "empty":
        f["applies_to"] = []
    else:
        f["applies_to"] = ["dff", "dff"]
    p = tmp_path / "list.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(fault_list.FaultListError):
        fault_list.load(p)


@pytest.mark.parametrize("fault,cell", CASES)
def test_fault_caught(views, fault, cell, request):
    out = WORK / fault["id"] / cell
    out.mkdir(parents=True, exist_ok=True)
    dst, info = damage(fault, cell, out)
    fresh = request.getfixturevalue("fresh_liberty") if fault["gate"] == "liberty" else None
    ok, summary, detail = run_gate(fault, cell, dst, out / "gate", fresh)
    print(f"FAULT {fault['id']} on {cell} ({fault['what']}): {info}")
    shown = detail if len(detail) <= 4 else detail[:3] + [f"... {len(detail) - 3} more"]
    print(f"  gate {fault['gate']}: {'PASSED (fault missed)' if ok else 'FAIL (caught)'}: {shown}")
    assert not ok, f"fault {fault['id']} was not caught by {fault['gate']}"
    assert not summary.get("norun"), f"gate could not run: {summary}"
    if "expect" in fault:
        assert fault["expect"] in detail, f"expected {fault['expect']} among {detail}"
    if "expect_only" in fault:
        assert detail == fault["expect_only"], f"expected exactly {fault['expect_only']}"


@pytest.mark.parametrize("cell", CELLS)
def test_baseline_passes(views, cell):
    """The undamaged views pass the gates the faults are judged by."""
    ok, s, d = gate_drc(cell, source("layout", cell), WORK / "baseline" / cell / "drc")
    assert ok, s
    ok, s, d = gate_lvs(cell, source("layout", cell), source("schematic", cell),
                        WORK / "baseline" / cell / "lvs")
    assert ok, s
    ok, s, d = gate_lef(cell, source("layout", cell), source("lef", cell))
    assert ok, d


# ------------------------------------------------ other gates that read the cell's schematic

def _load(name, path):
    s = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


def sch_header(cell, cdl, run_dir):
    """The schematic header check of tests/test_cell_layout.py (port order, *.PININFO)."""
    layout_tests = _load("stqa_test_cell_layout", ROOT / "tests" / "test_cell_layout.py")
    c = spec.load()["cells"][cell]
    probs = layout_tests.subckt_problems(Path(cdl).read_text(), cell, list(c["pins"]),
                                         c["directions"])
    return not probs, probs


def sch_netlist_reader(cell, cdl, run_dir):
    """The characterisation's netlist reader (char/spice.py load_cell_netlist)."""
    from char import spice
    s = spec.load()
    try:
        spice.load_cell_netlist(cdl, cell, s["cells"][cell]["pins"],
                                [s["kit"]["nmos"], s["kit"]["pmos"]])
    except spice.NetlistError as e:
        return False, [str(e)]
    return True, []


def sch_indep_reader(cell, cdl, run_dir):
    """The independent bench's netlist reader (char/indep/run_indep.py ngspice_cell_text)."""
    indep = _load("stqa_char_indep", ROOT / "char" / "indep" / "run_indep.py")
    try:
        indep.ngspice_cell_text(cdl, cell, spec.load()["cells"][cell]["pins"])
    except indep.IndepError as e:
        return False, [str(e)]
    return True, []


def sch_simcheck(cell, cdl, run_dir):
    """signoff/simcheck.py on the schematic (--netlist-kind cdl) at every corner of the
    specification against the committed Verilog model, as `make pex-clkq` runs it."""
    py = os.environ.get("PYTHON_EXE") or sys.executable
    r = subprocess.run([py, "signoff/simcheck.py", "--cell", cell, "--netlist", str(cdl),
                        "--netlist-kind", "cdl", "--verilog", str(VERILOG),
                        "--work", str(run_dir)], cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=1200)
    lines = r.stdout.strip().splitlines()
    ok = r.returncode == 0 and lines[-1:] == ["simcheck: PASS"]
    return ok, [ln[:200] for ln in lines if "FAIL" in ln][:4]


VERILOG = ROOT / "views" / "verilog" / "stqa_cells.v"
SCHEMATIC_GATES = {"schematic_header": sch_header, "netlist_reader": sch_netlist_reader,
                   "indep_reader": sch_indep_reader, "simcheck": sch_simcheck}
SCH_FAULTS = [f for f in FAULTS if f["damages"] == "schematic"]
SCH_CASES = [pytest.param(f, g, c, id=f"{f['id']}-{g}-{c}")
             for c in CELLS for f in fault_list.applicable(c, SCH_FAULTS) for g in SCHEMATIC_GATES]


def test_schematic_faults_name_every_other_gate():
    """Each schematic fault gives the outcome of every other gate that reads the schematic."""
    assert SCH_FAULTS
    for f in SCH_FAULTS:
        assert f["gate"] == "lvs", f["id"]
        assert set(f.get("other_gates") or {}) == set(SCHEMATIC_GATES), f["id"]
        assert set(f["other_gates"].values()) <= {"pass", "fail"}, f["id"]


@pytest.mark.parametrize("fault,gate,cell", SCH_CASES)
def test_schematic_fault_other_gate(fault, gate, cell):
    out = WORK / fault["id"] / cell / "other"
    out.mkdir(parents=True, exist_ok=True)
    dst, info = damage(fault, cell, out)
    ok, detail = SCHEMATIC_GATES[gate](cell, dst, out / gate)
    want = fault["other_gates"][gate]
    print(f"FAULT {fault['id']} on {cell}: {info}")
    print(f"  {gate}: {'pass' if ok else 'FAIL'} (the list says {want}): {detail}")
    assert ok == (want == "pass"), f"{gate} gave {'pass' if ok else 'fail'}, list says {want}"


@pytest.mark.parametrize("gate,cell", [pytest.param(g, c, id=f"{g}-{c}")
                                       for g in SCHEMATIC_GATES for c in CELLS])
def test_baseline_schematic_other_gate(gate, cell):
    """The undamaged schematic passes every other gate that reads it."""
    ok, detail = SCHEMATIC_GATES[gate](cell, source("schematic", cell),
                                       WORK / "baseline" / cell / gate)
    assert ok, detail


def test_baseline_liberty_passes(fresh_liberty):
    ok, _, probs = gate_liberty(source("liberty", None), fresh_liberty["typ"])
    assert ok, probs[:10]


# ------------------------------------------------ the fault modules themselves

def test_liberty_halving_stays_in_its_cell():
    """halve_delay with a cell changes that cell's group only."""
    from faults.damage_liberty import cell_span, halve_delay
    a = """library (x) {
  cell (a) { pin (Q) { timing () { timing_type : rising_edge; cell_rise (t) { values ("1, 2"); } } } }
  cell (b) { pin (Q) { timing () { timing_type : rising_edge; cell_rise (t) { values ("1, 2"); } } } }
}
"""
    out = halve_delay(a, "b")
    cs, ce = cell_span(a, "b")
    assert out[:cs] == a[:cs] and '"0.5, 1"' in out[cs:] and '"1, 2"' in out[:cs]


def test_lef_pin_move_stays_in_its_macro(tmp_path):
    from faults import lef_pin_move
    src, dst = tmp_path / "a.lef", tmp_path / "b.lef"
    body = ("MACRO {m}\n  PIN CLK\n    PORT\n      LAYER Metal1 ;\n        RECT 0.1 0.2 0.3 0.4 ;"
            "\n    END\n  END CLK\nEND {m}\n")
    src.write_text(body.format(m="stqa_tspc_dff_1") + body.format(m="other"))
    info = lef_pin_move.damage(src, dst, "stqa_tspc_dff_1")
    assert info["pin"] == "CLK" and info["rects_moved"] == 1
    out = dst.read_text()
    assert "RECT 1.060 0.200 1.260 0.400 ;" in out and out.count("RECT 0.1 0.2 0.3 0.4 ;") == 1
    with pytest.raises(ValueError):
        lef_pin_move.damage(src, dst, "stqa_tspc_dff_1", pin="NOPE")


def test_fault_modules_say_so_and_import_nothing_from_tests():
    """Every module of faults/ says in its first line that it is a deliberate test bug (the
    package's __init__ in its docstring), and none imports from tests/."""
    mods = sorted((ROOT / "faults").glob("*.py"))
    assert len(mods) > 5
    for m in mods:
        text = m.read_text()
        first = text.splitlines()[0]
        if m.name == "__init__.py":
            assert "deliberate test bugs" in text.split('"""')[1], m.name
        else:
            assert first.startswith("# DELIBERATE TEST BUG"), m.name
        assert not re.search(r"^\s*(from|import)\s+tests\b", text, re.M), m.name
    for f in FAULTS:
        assert (ROOT / f["script"]).is_file(), f["script"]


CDL_TWO = """.SUBCKT a Q D VDD VSS
MP1 Q D VDD VDD sg13_lv_pmos w=1u l=130n
MN1 Q D VSS VSS sg13_lv_nmos w=1u l=130n
MN2 VSS D Q VSS sg13_lv_nmos w=1u l=130n
.ENDS
"""


def test_netlist_damages_refuse_what_is_not_there(tmp_path):
    from faults import damage_netlist as dn
    src, dst = tmp_path / "a.cdl", tmp_path / "b.cdl"
    src.write_text(CDL_TWO)
    with pytest.raises(ValueError):
        dn.scale_mos_param(src, "a", dst, "nf", 1.5)
    with pytest.raises(ValueError):
        dn.scale_mos_param(src, "a", dst, "w", 1.5, index=3)
    with pytest.raises(ValueError):
        dn.scale_mos_param(src, "no_such_cell", dst, "w", 1.5)
    with pytest.raises(ValueError):
        dn.swap_subckt_ports(src, "a", dst, "Q", "CLK")
    with pytest.raises(ValueError):
        dn.swap_subckt_ports(src, "a", dst, "a", "Q")  # the name is not a port
    assert not dst.exists()


def test_lone_device_skips_parallel_twins(tmp_path):
    """MN1 and MN2 are in parallel (drain and source exchanged): the lone device is MP1; with
    MP1 removed there is none; with MN2's bulk moved, MN1 is alone."""
    from faults import damage_netlist as dn
    src = tmp_path / "a.cdl"
    src.write_text(CDL_TWO)
    assert dn.lone_mos_index(src, "a") == 0
    src.write_text(CDL_TWO.replace("MP1 Q D VDD VDD sg13_lv_pmos w=1u l=130n\n", ""))
    with pytest.raises(ValueError):
        dn.lone_mos_index(src, "a")
    src.write_text(CDL_TWO.replace("MP1 Q D VDD VDD sg13_lv_pmos w=1u l=130n\n", "")
                   .replace("MN2 VSS D Q VSS", "MN2 VSS D Q VDD"))  # bulk differs: no twin
    assert dn.lone_mos_index(src, "a") == 0


def test_nudge_scales_w_and_l_each_way(tmp_path):
    from faults import cdl_mos_nudge, damage_netlist as dn
    src, dst = tmp_path / "a.cdl", tmp_path / "b.cdl"
    src.write_text(CDL_TWO)
    for param in ("w", "l"):
        for direction, sign in (("up", 1), ("down", -1)):
            for where in ("past", "inside"):
                info = cdl_mos_nudge.damage(src, dst, "a", param, direction, where)
                old, new = (float(v.split("=")[1].rstrip("fpnum"))
                            for v in (info["from"], info["to"]))
                assert info["from"].startswith(param + "=")
                assert abs(new / old - 1 - sign * cdl_mos_nudge.REL[where]) < 1e-9, info
                line = dst.read_text().splitlines()[1]
                assert info["to"] in line and line.startswith("MP1")
    assert cdl_mos_nudge.REL["past"] > cdl_mos_nudge.KIT_LVS_REL_TOL > cdl_mos_nudge.REL["inside"]
    with pytest.raises(ValueError):
        cdl_mos_nudge.damage(src, dst, "a", "w", "sideways")
    assert dn.subckt_span(dst.read_text(), "a") == (0, 4)


def test_liberty_damage_refuses_a_missing_table():
    from faults.damage_liberty import DamageNotApplied, halve_delay, scale_table
    with pytest.raises(DamageNotApplied):
        halve_delay("library (x) { cell (c) { pin (D) { direction : input; } } }")
    with pytest.raises(DamageNotApplied):
        halve_delay(source("liberty", None).read_text(), "stqa_no_such_cell")
    text = source("liberty", None).read_text()
    with pytest.raises(DamageNotApplied):
        scale_table(text, "Q", "rising_edge", "no_such_table", 0.5)
    assert halve_delay(text) != text
