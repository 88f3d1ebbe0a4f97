"""stqa views rules (VIEWS_*, stqa/views.py): planted cases (tests/cases/stqa/make_views_cases.py),
unreadable view files, the Verilog and CDL *.PININFO readers, our own cell's views and the kit's."""
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "stqa"))

from signoff import lvs  # noqa: E402
from stqa import check, spec as speclib, views  # noqa: E402
from stqa_harness import LINE, VIEWS_CASES as CASES, make_cases, planted_errors, run_stqa  # noqa: E402

VIEW_FILES = dict(cdl=[CASES / "cases.cdl"], lib=[CASES / "cases_a.lib", CASES / "cases_b.lib"],
                  verilog=[CASES / "cases.v"])


@pytest.fixture(scope="module")
def cases():
    return make_cases(CASES, "make_views_cases.py")


def run_views(rules_path=check.RULES_FILE, **files):
    f = dict(VIEW_FILES, **files)
    lef = check.read_lef(CASES / "cases.lef")
    return views.check_files(sorted(lef.macros), CASES / "cases.lef", f["cdl"], f["lib"], f["verilog"],
                             rules_path=rules_path)


@pytest.fixture(scope="module")
def result(cases):
    F, note = run_views()
    found = defaultdict(set)
    for x in F:
        found[x.cell].add((x.rule, x.item))
    return found, note


def test_planted_cases(result, cases):
    found, _ = result
    errors = planted_errors(cases, found, exact_items=True)
    stray = set(found) - set(cases)
    assert not stray, f"findings of cells that are no case: {stray}"
    assert not errors, "\n".join(errors)


def test_every_views_rule_has_planted_cases(cases):
    planted = {m[0] for c in cases.values() for m in c["must"]}
    assert set(views.RULES) <= planted, set(views.RULES) - planted
    _, rules = check.load_rules()
    assert set(views.RULES) == {r for r in rules if r.startswith("VIEWS_")}
    assert any(not c["must"] for c in cases.values())


def test_one_pin_in_one_liberty_file_is_one_finding(cases):
    F, _ = run_views()
    got = [x for x in F if x.cell == "v_dir_lib_b"]
    assert [(x.rule, x.item) for x in got] == [("VIEWS_DIRECTION", "A Liberty:cases_b.lib")]
    assert got[0].measured == "output in Liberty:cases_b.lib"
    assert got[0].limit == "input, as in LEF, CDL, Liberty:cases_a.lib, Verilog"


def test_values_come_from_the_rule_table(cases, tmp_path):
    """A changed table value changes the verdict: twice the area tolerance passes the cases one step
    past it; a supply table saying the Liberty holds the supply nets as pg_pin fails every cell's
    Liberty but the one that does."""
    table = yaml.safe_load(check.RULES_FILE.read_text())
    for row in table["rules"]:
        if row["id"] == "VIEWS_AREA":
            row["value"] = row["value"] * 2
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(table))
    F, _ = run_views(rules_path=p)
    assert not [x for x in F if x.rule == "VIEWS_AREA" and x.cell.startswith(("v_area_a_", "v_area_b_"))]
    for row in table["rules"]:
        if row["id"] == "VIEWS_SUPPLY":
            row["value"]["Liberty"] = "pg_pin"
    p.write_text(yaml.safe_dump(table))
    F, _ = run_views(rules_path=p)
    base = {(x.rule, x.item) for x in F if x.cell == "v_pass_base"}
    assert ("VIEWS_SUPPLY", "VDD Liberty:cases_a.lib") in base
    pg = {(x.rule, x.item) for x in F if x.cell == "v_supply_lib_pg_pin"}
    assert ("VIEWS_SUPPLY", "VDD Liberty:cases_b.lib") not in pg


def test_rules_not_run_are_named(cases):
    lef = CASES / "cases.lef"
    F, note = views.check_files(["v_pass_base"], lef, [], [CASES / "cases_a.lib"], [])
    assert "rules not run (their views not given): VIEWS_PORT_ORDER" in note
    assert not [x for x in F if x.cell == "v_pass_base"]


# ---------------------------------------------------------------------------- bin/stqa

def cli(*extra, cdl=("cli.cdl",), lib=("cli_a.lib", "cli_b.lib"), verilog=("cli.v",)):
    args = ["--gds", CASES / "cli.gds", "--lef", CASES / "cli.lef", "--spec", CASES / "cli_spec.yaml"]
    for opt, files in (("--cdl", cdl), ("--lib", lib), ("--verilog", verilog)):
        if files:
            args += [opt, *[CASES / f for f in files]]
    return run_stqa(*args, *extra)


def test_cli_views_pass(cases):
    r = cli()
    assert r.returncode == 0, r.stdout + r.stderr
    assert "stqa: views compared: LEF:cli.lef; CDL:cli.cdl; Liberty:cli_a.lib; Liberty:cli_b.lib; Verilog:cli.v" in r.stdout
    assert "stqa: 1 cell(s) checked, 0 finding(s)" in r.stdout


def test_cli_views_finding_exit_1(cases):
    r = cli(verilog=("cli_dir.v",))
    assert r.returncode == 1, r.stdout + r.stderr
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("FINDING")]
    assert lines == ["FINDING VIEWS_DIRECTION views_cli [A Verilog:cli_dir.v] measured output in "
                     "Verilog:cli_dir.v limit input, as in LEF, CDL, Liberty (all 2)"], r.stdout
    for ln in r.stdout.splitlines():
        assert LINE.match(ln) or ln.startswith("stqa: "), ln


@pytest.mark.parametrize("kind,name,text", [
    ("cdl", "missing.cdl", "CDL file not found"),
    ("cdl", "garbled_unparsed.cdl", "unparsed line"),
    ("cdl", "garbled_pininfo.cdl", "*.PININFO entry"),
    ("cdl", "garbled_noends.cdl", "has no .ENDS"),
    ("cdl", "garbled_binary.cdl", "cannot read CDL"),
    ("cdl", "garbled_empty.cdl", "holds no .SUBCKT"),
    ("lib", "missing.lib", "Liberty file not found"),
    ("lib", "garbled_brace.lib", "unexpected end of file"),
    ("lib", "garbled_area.lib", "is not a number"),
    ("lib", "garbled_bus.lib", "bus group (not read)"),
    ("lib", "garbled_binary.lib", "cannot read Liberty"),
    ("lib", "garbled_nocell.lib", "holds no cell"),
    ("verilog", "missing.v", "Verilog file not found"),
    ("verilog", "garbled_header.v", "expected ',' or ')'"),
    ("verilog", "garbled_nodir.v", "have no direction"),
    ("verilog", "garbled_bus.v", "ranged (bus) port"),
    ("verilog", "garbled_noend.v", "has no endmodule"),
    ("verilog", "garbled_comment.v", "cannot read '/*"),
    ("verilog", "garbled_primitive.v", "'primitive' at the top level"),
    ("verilog", "garbled_binary.v", "cannot read Verilog"),
])
def test_unreadable_view_exit_2(cases, kind, name, text):
    files = dict(cdl=("cli.cdl",), lib=("cli_a.lib",), verilog=("cli.v",))
    files[kind] = (name,)
    r = cli(**files)
    assert r.returncode == 2, r.stdout + r.stderr
    assert text in r.stderr, r.stderr
    assert "FINDING" not in r.stdout


def test_cell_in_two_cdl_files_exit_2(cases):
    r = cli(cdl=("cli.cdl", "cli_copy.cdl"))
    assert r.returncode == 2
    assert ".SUBCKT views_cli in cli.cdl and in cli_copy.cdl" in r.stderr


# ---------------------------------------------------------------------------- readers

def test_verilog_reader_forms():
    t = ("`timescale 1ns/1ps\n`celldefine\nmodule m (Q, D, CLK); // c\n  output reg Q;\n  input D, CLK;\n"
         "  /* input X; */\n  always @(posedge CLK) Q <= D;\n  specify (CLK => Q) = (0.1, 0.1); endspecify\n"
         "endmodule\n`endcelldefine\nmodule n (output Y, input A, B);\n  `ifdef X\n  buf (Y, A);\n  `else\n"
         "  and (Y, A, B);\n  `endif\nendmodule\nmodule e ();\nendmodule\n")
    m = views.read_verilog(t)
    assert m["m"]["ports"] == ["Q", "D", "CLK"]
    assert m["m"]["dirs"] == {"Q": "output", "D": "input", "CLK": "input"}
    assert m["n"]["dirs"] == {"Y": "output", "A": "input", "B": "input"}
    assert m["e"]["ports"] == []


def test_cdl_reader_pininfo():
    t = ("* c\n.SUBCKT a Q D\n+ VDD VSS\n*.PININFO Q:O D:I\n*.PININFO VDD:B VSS:B\nMN0 Q D VSS VSS nmos\n.ENDS\n"
         ".SUBCKT b X\n.ENDS\n")
    s = lvs.read_cdl(t)
    assert s["a"]["ports"] == ["Q", "D", "VDD", "VSS"]
    assert s["a"]["pininfo"] == {"Q": "O", "D": "I", "VDD": "B", "VSS": "B"}
    assert s["b"]["pininfo"] is None
    # the LVS gate's reader is unchanged: *.PININFO stays a comment to it
    assert lvs.parse_cdl(t) == {"a": ["Q", "D", "VDD", "VSS"], "b": ["X"]}
    assert lvs.parse_cdl("*.PININFO A:Q\n.SUBCKT a A\n.ENDS\n") == {"a": ["A"]}


# what each reader refuses, with a word of its message
VERILOG_REFUSED = [
    ("module m (A);\n  input A;\n  input A;\nendmodule\n", "direction twice"),
    ("module m (A);\n  input B;\nendmodule\n", "not a port"),
    ("module m (A, A);\n  input A;\nendmodule\n", "port A twice"),
    ("module m #(parameter W = 1) (A);\n  input A;\nendmodule\n", "parameter list"),
    ("module m (A);\n  `ifdef X\n  input A;\n  `endif\nendmodule\n", "inside `ifdef"),
    ("module m (A);\n  input A;\n  task t; input x; begin end endtask\nendmodule\n", "task"),
    ("module m (A);\n  input signed A;\nendmodule\n", "signed"),
    ("module m (output A, B, input C);\n  input D;\nendmodule\n", "ANSI port list and a body"),
    ("module m (A, input B);\nendmodule\n", "mixes plain and ANSI"),
    ("module m (\\A );\n  input \\A ;\nendmodule\n", "escaped name"),
    ("`define W 1\nmodule m (A);\n  input A;\nendmodule\n", "cannot read"),
    ("`ifdef X\nmodule m (A);\n  input A;\nendmodule\n`endif\n", "outside a module"),
    ("module m (A);\n  input A;\nendmodule\nmodule m (A);\n  input A;\nendmodule\n", "module m twice"),
    ("module m (A);\n  input A;\n  `endif\nendmodule\n", "without `ifdef"),
    ('module m (A);\n  input A;\n  initial $display("x);\nendmodule\n', "cannot read"),
]
CDL_REFUSED = [
    ("*.PININFO A:I\n.SUBCKT a A\n.ENDS\n", "outside a subcircuit"),
    (".SUBCKT a A\n*.PININFO A:Q\n.ENDS\n", "is not NAME:"),
    (".SUBCKT a A\n*.PININFO A\n.ENDS\n", "is not NAME:"),
    (".SUBCKT a A\n*.PININFO A:I A:O\n.ENDS\n", "gives A twice"),
    (".SUBCKT a A\n*.PININFO A:I\n+ B:I\n.ENDS\n", "continuation"),
]


@pytest.mark.parametrize("read,error,text,msg",
                         [(views.read_verilog, views.VerilogError, t, m) for t, m in VERILOG_REFUSED]
                         + [(lvs.read_cdl, lvs.CdlError, t, m) for t, m in CDL_REFUSED])
def test_reader_refuses(read, error, text, msg):
    with pytest.raises(error, match=re.escape(msg)):
        read(text)


# ---------------------------------------------------------------------------- our views, the kit's

def own_views():
    spec = speclib.load()
    cells = list(spec["cells"])
    return (cells, ROOT / "views" / "lef" / "stqa.lef", [ROOT / "cells" / "netlist" / f"{c}.cdl" for c in cells],
            [ROOT / c["liberty"] for c in spec["corners"].values()], [ROOT / "views" / "verilog" / "stqa_cells.v"])


def test_own_cells_views_agree():
    cells, lef, cdl, lib, v = own_views()
    F, note = views.check_files(cells, lef, cdl, lib, v)
    assert not F, "\n".join(x.line() for x in F)
    assert "rules not run" not in note


def test_own_views_garbled_fail(tmp_path):
    """Our own Liberty with one pin's direction changed gives that finding, of that file only."""
    cells, lef, cdl, lib, v = own_views()
    bad = tmp_path / lib[-1].name
    text = lib[-1].read_text()
    new = text.replace('pin (D) {\n      direction : "input";', 'pin (D) {\n      direction : "output";', 1)
    assert new != text
    bad.write_text(new)
    F, _ = views.check_files(cells, lef, cdl, lib[:-1] + [bad], v)
    assert [(x.rule, x.item) for x in F] == [("VIEWS_DIRECTION", f"D Liberty:{bad.name}")]


def test_kit_verilog_reader():
    kl = check.kit_library()
    mods = views.read_verilog(kl.file("verilog").read_text())
    assert len(mods) == 84
    assert mods["sg13g2_a21o_1"]["ports"] == ["X", "A1", "A2", "B1"]
    assert mods["sg13g2_sighold"]["dirs"] == {"SH": "inout"}
    # the UDP file holds primitives (and a `define), no cell module: refused, never read as an
    # empty cell list
    with pytest.raises(views.VerilogError, match="cannot read '`define|primitive"):
        views.read_verilog(kl.file("verilog", "sg13g2_udp.v").read_text())
