"""A cell is its layout script, its schematic and its specification entry, nothing else.

A copy of the tree (its tracked files, under tmp) gets a scratch cell, stqa_scratch_dff_1: the
flip-flop's layout script, schematic and spec entry copied under the new name (kind dff). No
Makefile, step or gate is edited, and every one picks the cell up from spec/spec.yaml cells:.

Run in full on the copy: make cells (both GDS), make lef and `tools/views.py update lef` (the
LEF holds both macros), make verilog (a module a cell), make stqa-check and make kitxor (each
cell's report), make signoff-drc and make signoff-lvs (each cell's summary, PASS), the fault
list (faults.main(): the scratch cell gets the flip-flop's whole list), make char-cells
(characterisation's and the lowest-frequency search's dry run name the cell, kind and netlist).
The Liberty views of the copy hold the scratch cell as the flip-flop's cell group under the new
name, and the copy's toggle table its rows and toggle entry (the same netlist, so the same
figures; made here, not characterised or searched), as stqa-check's views rules, the Verilog
model and characterisation's clock limits need them.
Checked by their command lines only (make -n, or the Makefile's lists printed): signoff-abut,
pex, simcheck, pex-clkq, char, lowfreq, pictures, the block's GDS list (mk/block.mk and the
flow's ADDITIONAL_GDS of block/prbs7/config.mk): each names the scratch cell.
The specification's own cells (the flip-flop and the dividers) go through the same steps beside
it. Then the copy's spec is changed: an entry of a kind no step implements yet (div23) makes the
kind-keyed steps fail naming the kind, and a spec without cells makes make cells fail, never loop
over nothing.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from char import characterise, toggle  # noqa: E402
from faults.damage_liberty import cell_span  # noqa: E402
from stqa import spec as stqa_spec  # noqa: E402

PY = os.environ.get("PYTHON_EXE") or sys.executable
FLOP = "stqa_tspc_dff_1"
NEW = "stqa_scratch_dff_1"
SPEC_CELLS = stqa_spec.cells()
CELLS = [*SPEC_CELLS, NEW]
KIND = {**{c: stqa_spec.cell_kind(c) for c in SPEC_CELLS}, NEW: "dff"}
FAULTS_MAIN = "import faults; faults.main()"


def tracked_files():
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return [p for p in r.stdout.split("\0") if p]


def run(tree, *args, ok=True, timeout=1200):
    env = dict(os.environ, PYTHON_EXE=PY)
    env.pop("MAKEFLAGS", None)
    r = subprocess.run(list(args), cwd=tree, env=env, capture_output=True, text=True,
                       timeout=timeout)
    out = r.stdout + r.stderr
    if ok is not None:
        assert (r.returncode == 0) == ok, f"{' '.join(args)} (rc {r.returncode}):\n{out[-4000:]}"
    return r.returncode, out


def make(tree, *targets, ok=True):
    return run(tree, "make", "--no-print-directory", *targets, ok=ok)[1]


def var(tree, name, makefile=None, *extra):
    """A make variable's value as the tree's Makefile (or `makefile`) sets it."""
    f = ["-f", makefile] if makefile else []
    out = make(tree, *f, *extra, f"--eval=stqa-print-var: ; @echo '<<$({name})>>'",
               "stqa-print-var")
    m = re.search(r"<<(.*)>>", out)
    assert m, out
    return m.group(1).split()


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    t = tmp_path_factory.mktemp("scratch_tree")
    for rel in tracked_files():
        src = ROOT / rel
        if not src.is_file():          # deleted in the working tree
            continue
        dst = t / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst)
    # the three things a cell is
    for rel in (f"cells/layout/{FLOP}.py", f"cells/netlist/{FLOP}.cdl"):
        text = (t / rel).read_text()
        assert FLOP in text
        (t / rel.replace(FLOP, NEW)).write_text(text.replace(FLOP, NEW))
    sp_file = t / "spec" / "spec.yaml"
    sp = yaml.safe_load(sp_file.read_text())
    before = toggle.wiring_line(toggle.settings(sp))
    sp["cells"][NEW] = dict(sp["cells"][FLOP])
    flop_entry = next(e for e in sp["toggle"]["entries"] if e["cell"] == FLOP)
    sp["toggle"]["entries"].append(dict(flop_entry, cell=NEW))
    sp_file.write_text(yaml.safe_dump(sp, sort_keys=False))
    # the toggle table: the flip-flop's rows and worst line also under the scratch name (the
    # same netlist, so the same figures; made here, not searched), read by characterisation for
    # the clock limits
    tg_file = t / "reports" / "toggle.md"
    text = tg_file.read_text()
    assert before in text
    lines = text.replace(before, toggle.wiring_line(toggle.settings(sp))).rstrip("\n").split("\n")
    last_row = max(k for k, ln in enumerate(lines) if ln.startswith("| "))
    lines[last_row + 1:last_row + 1] = [ln.replace(FLOP, NEW, 1) for ln in lines
                                        if ln.startswith(f"| {FLOP} |")]
    lines += [ln.replace(FLOP, NEW, 1) for ln in lines if ln.startswith(f"{FLOP}: worst")]
    tg_file.write_text("\n".join(lines) + "\n")
    # the Liberty views: the flip-flop's cell group also under the scratch name
    for c in sp["corners"].values():
        lib = t / c["liberty"]
        text = lib.read_text()
        cs, ce = cell_span(text, FLOP)
        head = text[:text.index("\n  cell (") + 1]
        cell_text = head + "  " + text[cs:ce].rstrip() + "\n}\n"
        lib.write_text(characterise.merge_liberty([text, cell_text.replace(
            f"cell ({FLOP})", f"cell ({NEW})")]))
    return t


def test_cell_list(tree):
    assert run(tree, PY, "-m", "stqa.spec", "cells")[1].split() == CELLS
    for v in ("SPEC_CELLS", "SIGNOFF_CELLS", "PEX_CELLS", "CHAR_CELLS", "STQA_CELLS",
              "PICTURES_CELLS"):
        assert var(tree, v) == CELLS, v
    gds = [f"build/cells/{c}.gds" for c in CELLS]
    assert var(tree, "CELLS_GDS") == gds
    assert var(tree, "BLOCK_CELL_GDS") == gds


def test_block_flow_gds_list(tree):
    cfg = "block/prbs7/config.mk"
    got = var(tree, "ADDITIONAL_GDS", cfg, f"DESIGN_CONFIG={tree / cfg}")
    assert got == [str(tree / "build" / "cells" / f"{c}.gds") for c in CELLS]


@pytest.fixture(scope="module")
def views(tree):
    """make cells, make lef and make verilog on the copy, the fresh LEF and Verilog model copied
    over the copy's committed views (tools/views.py update, as `make views` does)."""
    make(tree, "cells")
    make(tree, "lef")
    run(tree, PY, "tools/views.py", "update", "lef")
    make(tree, "verilog")
    run(tree, PY, "tools/views.py", "update", "verilog")
    return tree


def test_cells_lef_verilog(views):
    for c in CELLS:
        assert (views / "build" / "cells" / f"{c}.gds").is_file()
    lef = (views / "views" / "lef" / "stqa.lef").read_text()
    assert re.findall(r"^MACRO (\S+)", lef, re.M) == CELLS
    v = (views / "views" / "verilog" / "stqa_cells.v").read_text()
    assert re.findall(r"^module (\S+)", v, re.M) == CELLS


def test_stqa_check_and_kitxor(views):
    out = make(views, "stqa-check")
    for c in CELLS:
        assert (views / "build" / "stqa" / f"{c}.lyrdb").is_file(), out
    assert "stqa: 1 cell(s) checked, 0 finding(s)" in out, out
    assert out.count("stqa: 1 cell(s) checked, 0 finding(s)") == len(CELLS), out
    out = make(views, "kitxor")
    for c in CELLS:
        assert f"kitxor: PASS: no kit cell equals {c}" in out, out
        assert (views / "build" / "stqa_kitxor" / f"{c}.txt").is_file()


def test_signoff_drc_lvs_run_on_each_cell(views):
    tree = views
    drc = make(tree, "signoff-drc")
    lvs = make(tree, "signoff-lvs")
    for c in CELLS:
        assert f"DRC PASS: {c} " in drc, drc[-3000:]
        assert f"LVS PASS: {c} " in lvs, lvs[-3000:]
        for g, s in (("drc", "drc_summary.json"), ("lvs", "lvs_summary.json")):
            assert (tree / "build" / "signoff" / g / c / s).is_file()


def test_fault_list_covers_the_cell(tree):
    out = run(tree, PY, "-c", FAULTS_MAIN)[1].splitlines()
    assert [ln.split()[0] for ln in out] == CELLS
    lists = {ln.split()[0]: ln.split(":", 1)[1] for ln in out}
    assert lists[NEW] == lists[FLOP]   # the flip-flop's whole list


def test_char_cell_list(tree):
    out = make(tree, "char-cells")
    for c in CELLS:
        assert re.search(rf"^{c}: kind {KIND[c]}; netlist \S*{c}\.spice; corners ", out,
                         re.M), out
        assert re.search(rf"^{c}: kind {KIND[c]}; netlist \S*{c}\.spice; report \S*lowfreq\.md;",
                         out, re.M), out


def test_expensive_steps_name_the_cell(tree):
    """make -n: the command lines of the steps too long to run here hold the scratch cell."""
    dry = {t: make(tree, "-n", t) for t in ("signoff-abut", "pex", "simcheck", "pex-clkq",
                                            "char", "lowfreq", "pictures")}
    for t in ("signoff-abut", "simcheck", "pex-clkq"):
        assert f"for c in {' '.join(CELLS)}; do" in dry[t], dry[t]
    for c in CELLS:
        assert f"signoff/pex.py --cell {c} --gds build/cells/{c}.gds" in dry["pex"]
        assert f"tools/snapshot.py --gds build/cells/{c}.gds --cell {c}" in dry["pictures"]
    for t in ("char", "lowfreq"):
        assert f"--cells {' '.join(CELLS)} --netlist build/pex/{{cell}}.spice" in dry[t], dry[t]


def test_unimplemented_kind_and_no_cells_fail(tree):
    """Last (it edits the copy's spec): an entry of kind div23 (no step implements it yet) stops
    every kind-keyed step, naming its kind; a spec without cells stops make cells. Both never run
    over fewer cells."""
    sp_file = tree / "spec" / "spec.yaml"
    orig = sp_file.read_text()
    try:
        sp = yaml.safe_load(orig)
        sp["cells"]["stqa_scratch_div23_1"] = {
            "kind": "div23", "pins": ["Q", "CLK", "MODE", "VDD", "VSS"],
            "directions": {"Q": "output", "CLK": "input", "MODE": "input", "VDD": "inout",
                           "VSS": "inout"},
            "clock_pin": "CLK", "taps": "own"}
        sp_file.write_text(yaml.safe_dump(sp, sort_keys=False))
        out = make(tree, "char-cells", ok=False)
        assert "stqa_scratch_div23_1 is of kind 'div23'" in out, out
        out = make(tree, "verilog", ok=False)
        assert "stqa_scratch_div23_1 is of kind 'div23'" in out, out
        rc, out = run(tree, PY, "signoff/simcheck.py", "--cell", "stqa_scratch_div23_1",
                      "--netlist", "none.spice", "--verilog", "none.v", ok=False)
        assert rc == 1 and "kind 'div23'" in out, out
        # no layout script: make cells stops, it does not leave the cell out
        out = make(tree, "cells", ok=False)
        assert "stqa_scratch_div23_1" in out, out
        assert "no fault" not in run(tree, PY, "-c", FAULTS_MAIN)[1]
        sp_file.write_text(orig.replace("\ncells:", "\nnocells:"))
        out = make(tree, "cells", ok=False)
        assert "no cells read from spec/spec.yaml" in out, out
        for t in ("signoff-drc", "kitxor", "char", "pex"):
            out = make(tree, t, ok=False)
            assert "no cells read from spec/spec.yaml" in out, (t, out)
    finally:
        sp_file.write_text(orig)
