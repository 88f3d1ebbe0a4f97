"""The independent bench (char/indep/run_indep.py) on the divider cells (kinds div2 and
div2_reset), every such cell of spec/spec.yaml:

(1) against the stand-in Liberty tests/cases/char/div2_cells_typ.lib (written by
    tests/cases/char/div_liberty.py from the characterisation's simulation code, schematic
    netlists, typ), for the specification's dividers: the bench agrees, and every damage of
    tests/cases/char/damage.py divider_damages (a factor of 2, a swapped edge or sense, min for
    max, on CLK->Q and, for a cell with reset, on the clear, recovery and removal) applied to a
    COPY is caught;
(2) against the committed Liberty of every corner (spec corners.*.liberty) on the netlist the
    characterisation reads (`make char-netlist`): the bench agrees with each divider's groups.
The bench stops on a kind it does not implement (tests/test_cell_kinds.py names the kinds).
"""
import importlib.util
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from stqa import spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "indep_dividers"
CASE = ROOT / "tests" / "cases" / "char" / "div2_cells_typ.lib"
sys.path.insert(0, str(ROOT / "tests" / "cases" / "char"))
from div_cells import dividers  # noqa: E402

SPEC = spec.load()
# the specification's dividers (parts 1 and 2)
DIVIDERS = list(dividers(SPEC))
CORNERS = list(SPEC["corners"])
JOBS = int(os.environ.get("CHAR_JOBS", "2"))   # ngspice runs at a time


def _load(name, path):
    s = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


indep = _load("stqa_char_indep_div", ROOT / "char" / "indep" / "run_indep.py")
damage = _load("stqa_char_damage_div", ROOT / "tests" / "cases" / "char" / "damage.py")


def test_there_are_dividers_of_both_kinds():
    assert DIVIDERS, "spec/spec.yaml holds no divider cell"
    assert {spec.cell_kind(c, SPEC) for c in DIVIDERS} == {"div2", "div2_reset"}


@pytest.fixture(scope="module")
def case_benches():
    """One typ bench a divider on its hand schematic (the stand-in Liberty's netlist)."""
    return {c: indep.Bench(ROOT / "cells" / "netlist" / f"{c}.cdl", "typ", BUILD / "case", cell=c,
                           sp=SPEC)
            for c in DIVIDERS}


@pytest.fixture(scope="module")
def case_results(case_benches):
    text = CASE.read_text()

    def one(c):
        notes = []
        probs = indep.check(text, case_benches[c], notes=notes)
        print("\n".join([f"{c}:"] + ["  " + n for n in notes] + ["  PROBLEM " + p for p in probs]))
        return c, probs
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return dict(ex.map(one, DIVIDERS))


@pytest.mark.parametrize("cell", DIVIDERS)
def test_bench_agrees_with_case_liberty(cell, case_results):
    assert not case_results[cell], "\n".join(case_results[cell])


DAMAGES = [(c, n) for c in DIVIDERS
           for n in damage.divider_damages(c, spec.cell_kind(c, SPEC))]


@pytest.fixture(scope="module")
def damage_results(case_benches, case_results):
    text = CASE.read_text()

    def one(key):
        c, n = key
        bad = damage.divider_damages(c, spec.cell_kind(c, SPEC))[n](text)
        assert bad != text, f"damage {n} changed nothing"
        return key, indep.check(bad, case_benches[c])
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return dict(ex.map(one, DAMAGES))


@pytest.mark.parametrize("cell,name", DAMAGES, ids=[f"{c}-{n}" for c, n in DAMAGES])
def test_bench_catches_divider_damage(cell, name, damage_results):
    probs = damage_results[(cell, name)]
    print(f"{cell} {name}: " + "; ".join(probs[:3]))
    assert probs, f"damage {name} of {cell} was not caught by the independent bench"


def test_every_divider_kind_has_its_damages():
    """Each divider gets the three sorts of damage on each arc it has."""
    for c in DIVIDERS:
        names = set(damage.divider_damages(c, spec.cell_kind(c, SPEC)))
        assert {"cell_rise_x2", "swap_cell_rise_fall", "min_for_max_cell_rise"} <= names
        if spec.cell_kind(c, SPEC) == "div2_reset":
            assert {"clear_cell_fall_x2", "clear_edge_swapped", "clear_min_for_max",
                    "recovery_x2", "recovery_removal_swapped"} <= names


def test_damage_is_made_in_its_cell_only():
    """A divider damage changes the text inside that cell's group and nowhere else."""
    from faults.damage_liberty import cell_span
    text = CASE.read_text()
    for c in DIVIDERS:
        bad = damage.divider_damages(c, spec.cell_kind(c, SPEC))["cell_rise_x2"](text)
        cs, ce = cell_span(text, c)
        assert bad[:cs] == text[:cs] and bad[len(bad) - (len(text) - ce):] == text[ce:]


def test_damage_of_a_missing_cell_is_refused():
    with pytest.raises(damage.DamageNotApplied):
        damage.divider_damages("stqa_no_such_cell", "div2")["cell_rise_x2"](CASE.read_text())


def test_bench_refuses_a_kind_it_does_not_implement(tmp_path):
    """A cell of kind div23 stops the bench, naming the kind (never left unchecked)."""
    sp = spec.load()
    sp["cells"]["stqa_div23_x"] = {"kind": "div23", "pins": ["Q", "CLK", "MODE", "VDD", "VSS"],
                                   "directions": {"Q": "output", "CLK": "input",
                                                  "MODE": "input", "VDD": "inout",
                                                  "VSS": "inout"}}
    with pytest.raises(spec.KindNotImplemented, match="div23"):
        spec.require_kind("independent Liberty check (char/indep/run_indep.py)", "stqa_div23_x",
                          ("dff",) + indep.DIV_KINDS, sp)


def test_netlist_pattern_needs_cell_for_several_cells():
    with pytest.raises(indep.IndepError):
        indep.netlist_of("a.cdl", "x", ["x", "y"])
    assert indep.netlist_of("n/{cell}.cdl", "x", ["x", "y"]) == "n/x.cdl"


# ------------------------------------------------------------------ (2) committed Liberty
def char_netlists():
    r = subprocess.run(["make", "--no-print-directory", "-s", "char-netlist"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    lines = [ln for ln in r.stdout.splitlines() if ln.strip()]
    cells = spec.cells(SPEC)
    assert len(lines) == len(cells), lines
    return dict(zip(cells, lines))


@pytest.fixture(scope="module")
def committed_results():
    nets = char_netlists()
    texts = {cn: (ROOT / SPEC["corners"][cn]["liberty"]).read_text() for cn in CORNERS}
    benches = {(c, cn): indep.Bench(ROOT / nets[c], cn, BUILD / "committed", cell=c)
               for c in DIVIDERS for cn in CORNERS}
    return indep.check_cells(texts, benches, JOBS)


@pytest.mark.parametrize("cell,corner", [(c, cn) for c in DIVIDERS for cn in CORNERS])
def test_bench_agrees_with_committed_liberty(cell, corner, committed_results):
    probs = committed_results[(cell, corner)]
    assert not probs, "\n".join(probs)
