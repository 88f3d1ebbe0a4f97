"""The cell list and the per-cell kind of spec/spec.yaml (stqa/spec.py): every spec cell has a
kind of the closed set KINDS, and each step keyed by the kind (characterisation arcs, Verilog
model, simulation check, planted faults, lowest-frequency search) refuses a kind it does not
implement, naming it (stqa.spec.KindNotImplemented), and never skips the cell.

The specifications here are edited copies (dicts or files under tmp_path) of spec/spec.yaml;
the entries named nokit_* are written here, not cells of the library: one of each divider kind
the steps implement (div2, div2_reset), which they accept, and one of the kind not implemented
yet (div23), which they refuse.
"""
import copy
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import faults as fault_list  # noqa: E402
from char import characterise, gen_verilog, retention  # noqa: E402
from signoff import simcheck  # noqa: E402
from stqa import spec  # noqa: E402

PY = os.environ.get("PYTHON_EXE") or sys.executable
FLOP = "stqa_tspc_dff_1"
LIB = ROOT / spec.load()["corners"]["typ"]["liberty"]

# entries of the divider kinds, as the specification would hold them
DIVIDERS = {
    "nokit_div2": {"kind": "div2", "pins": ["Q", "CLK", "VDD", "VSS"],
                   "directions": {"Q": "output", "CLK": "input", "VDD": "inout",
                                  "VSS": "inout"}, "clock_pin": "CLK", "taps": "own"},
    "nokit_div2r": {"kind": "div2_reset", "pins": ["Q", "CLK", "RESET_B", "VDD", "VSS"],
                    "directions": {"Q": "output", "CLK": "input", "RESET_B": "input",
                                   "VDD": "inout", "VSS": "inout"}, "clock_pin": "CLK",
                    "taps": "own"},
    "nokit_div23": {"kind": "div23", "pins": ["Q", "CLK", "MODE", "VDD", "VSS"],
                    "directions": {"Q": "output", "CLK": "input", "MODE": "input",
                                   "VDD": "inout", "VSS": "inout"}, "clock_pin": "CLK",
                    "taps": "own"},
}
IMPLEMENTED = ["nokit_div2", "nokit_div2r"]
UNIMPLEMENTED = ["nokit_div23"]


def one_cell(text, cell):
    """A Liberty library text cut down to the one cell group `cell` (header and templates kept)."""
    first = text.index("\n  cell (") + 1
    start = text.index(f"  cell ({cell})")
    nxt = text.find("\n  cell (", start + 1)
    end = nxt + 1 if nxt >= 0 else text.rstrip().rindex("}")
    return text[:first] + text[start:end] + "}\n"


def spec_with(**cells):
    sp = copy.deepcopy(spec.load())
    sp["cells"].update(copy.deepcopy(cells))
    return sp


def test_every_spec_cell_has_a_kind_of_the_closed_set():
    sp = spec.load()
    assert spec.cells(sp) == list(sp["cells"])
    for c in spec.cells(sp):
        assert spec.cell_kind(c, sp) in spec.KINDS
    assert spec.cell_kind(FLOP) == "dff"
    sp = spec_with(**DIVIDERS)
    assert [spec.cell_kind(c, sp) for c in DIVIDERS] == ["div2", "div2_reset", "div23"]


@pytest.mark.parametrize("garble", ["missing", "unknown", "pin_missing", "pin_direction"])
def test_bad_kind_is_refused(garble):
    sp = copy.deepcopy(spec.load())
    e = sp["cells"][FLOP]
    if garble == "missing":
        del e["kind"]
    elif garble == "unknown":
        e["kind"] = "latch"
    elif garble == "pin_missing":     # a dff bench drives D by name
        e["pins"] = [p for p in e["pins"] if p != "D"]
    else:
        e["directions"]["D"] = "output"
    with pytest.raises(spec.SpecError):
        spec.cell_kind(FLOP, sp)


@pytest.mark.parametrize("garble", ["no_section", "empty", "not_a_mapping"])
def test_no_cell_list_is_an_error(garble):
    sp = copy.deepcopy(spec.load())
    if garble == "no_section":
        del sp["cells"]
    elif garble == "empty":
        sp["cells"] = {}
    else:
        sp["cells"] = ["stqa_tspc_dff_1"]
    with pytest.raises(spec.SpecError):
        spec.cells(sp)


def _cli(tmp_path, text):
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    return subprocess.run([PY, "-m", "stqa.spec", "cells"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, STQA_SPEC=str(p)))


def test_cell_list_command(tmp_path):
    """What the Makefile reads: the names on one line; a spec without cells, garbled, missing or
    with a cell of no kind makes it exit 2 with a message and print nothing."""
    text = (ROOT / "spec" / "spec.yaml").read_text()
    r = _cli(tmp_path, text)
    assert r.returncode == 0 and r.stdout.split() == spec.cells(), r.stderr
    sp = spec_with(**DIVIDERS)
    r = _cli(tmp_path, yaml.safe_dump(sp, sort_keys=False))
    assert r.returncode == 0 and r.stdout.split() == [*spec.cells(), *DIVIDERS], r.stderr
    for bad in (text.replace("\ncells:", "\nnocells:"), text[: len(text) // 3] + "\n  : [",
                text.replace("    kind: dff\n", "")):
        r = _cli(tmp_path, bad)
        assert r.returncode == 2 and r.stdout == "" and "stqa.spec:" in r.stderr, r
    r = subprocess.run([PY, "-m", "stqa.spec", "cells"], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, STQA_SPEC=str(tmp_path / "absent.yaml")))
    assert r.returncode == 2 and r.stdout == ""


# ------------------------------- each keyed step: dff, div2 and div2_reset run, div23 refused
def test_characterisation_accepts_the_divider_kinds():
    sp = spec_with(**DIVIDERS)
    for cell in [FLOP, *IMPLEMENTED]:
        assert characterise.arcs(cell, sp)


@pytest.mark.parametrize("cell", UNIMPLEMENTED)
def test_characterisation_refuses_unimplemented_kind(cell):
    sp = spec_with(**DIVIDERS)
    assert characterise.arcs(FLOP, sp)
    with pytest.raises(spec.KindNotImplemented, match=f"kind '{DIVIDERS[cell]['kind']}'"):
        characterise.arcs(cell, sp)


@pytest.mark.parametrize("cell", UNIMPLEMENTED)
def test_verilog_model_refuses_unimplemented_kind(cell):
    sp = spec_with(**DIVIDERS)
    text = LIB.read_text()
    assert "module stqa_tspc_dff_1 (Q, CLK, D);" in gen_verilog.verilog_text(text, "x", [FLOP], sp)
    with pytest.raises(spec.KindNotImplemented, match=f"kind '{DIVIDERS[cell]['kind']}'"):
        gen_verilog.verilog_text(text, "x", [FLOP, cell], sp)


def test_verilog_model_has_a_module_for_every_cell():
    """Two cells of kind dff: one module each, in the specification's order, each from its own
    Liberty cell (here the flip-flop's cell group copied under the other name)."""
    text = one_cell(LIB.read_text(), FLOP)
    sp = spec_with(nokit_dff_copy=copy.deepcopy(spec.load()["cells"][FLOP]))
    sp["cells"] = {c: sp["cells"][c] for c in (FLOP, "nokit_dff_copy")}
    end = text.rstrip().rindex("}")
    start = text.index(f"  cell ({FLOP})")
    two = text[:end] + text[start:end].replace(f"cell ({FLOP})", "cell (nokit_dff_copy)") + "}\n"
    v = gen_verilog.verilog_text(two, "x", None, sp)
    assert v.index(f"module {FLOP} ") < v.index("module nokit_dff_copy ")
    assert v.count("endmodule") == 2
    with pytest.raises(Exception):   # no Liberty cell of that name: an error, not a skip
        gen_verilog.verilog_text(text, "x", None, sp)


@pytest.mark.parametrize("cell", UNIMPLEMENTED)
def test_simcheck_refuses_unimplemented_kind(tmp_path, cell):
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(spec_with(**DIVIDERS), sort_keys=False))
    r = subprocess.run([PY, "signoff/simcheck.py", "--cell", cell, "--netlist",
                        str(tmp_path / "none.spice"), "--verilog", str(tmp_path / "none.v"),
                        "--spec", str(p), "--work", str(tmp_path / "w")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1
    assert f"kind '{DIVIDERS[cell]['kind']}'" in r.stderr and "simcheck: FAIL" in r.stderr, r
    with pytest.raises(spec.KindNotImplemented):
        simcheck.check(cell, tmp_path / "none.spice", [], ["typ"], tmp_path / "w",
                       spec=spec_with(**DIVIDERS))


@pytest.mark.parametrize("cell", UNIMPLEMENTED)
def test_lowfreq_search_refuses_unimplemented_kind(cell):
    sp = spec_with(**DIVIDERS)
    assert retention.plan([FLOP, *IMPLEMENTED], sp) == {FLOP: "dff", "nokit_div2": "div2",
                                                       "nokit_div2r": "div2_reset"}
    with pytest.raises(spec.KindNotImplemented, match=f"kind '{DIVIDERS[cell]['kind']}'"):
        retention.plan([FLOP, cell], sp)


def test_faults_by_kind():
    """A divide-by-2 (one input) gets no fault that swaps two inputs or names pin D; every
    kind gets at least one fault; the flip-flop gets the whole list."""
    sp = spec_with(**DIVIDERS)
    fl = fault_list.load()
    ids = {c: [f["id"] for f in fault_list.applicable(c, fl, sp)] for c in [FLOP, *DIVIDERS]}
    assert ids[FLOP] == [f["id"] for f in fl]
    assert "cdl_port_swap" not in ids["nokit_div2"] and "swap_inputs" not in ids["nokit_div2"]
    assert "cdl_port_swap" in ids["nokit_div2r"] and "cdl_port_swap" in ids["nokit_div23"]
    assert all(ids.values())


def test_liberty_merge_keeps_one_cell_as_is():
    """One cell: the merged Liberty is the cell's text unchanged; two: one library, both cells."""
    text = one_cell(LIB.read_text(), FLOP)
    assert characterise.merge_liberty([text]) == text
    other = text.replace(f"cell ({FLOP})", "cell (nokit_dff_copy)")
    two = characterise.merge_liberty([text, other])
    from char import liberty
    lib = liberty.parse(two)
    assert [g.args[0] for g in lib.sub("cell")] == [FLOP, "nokit_dff_copy"]
    assert two.count("library (") == 1
