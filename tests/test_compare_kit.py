"""The dividers' kit comparison (char/compare_kit.py, `make char-report`): each divider of the
specification next to the kit's divide-by-two from kit cells, one stimulus for all.

- a run at typ (the specification's dividers, kinds div2 and div2_reset, on their hand
  schematics) gives every circuit its area, CLK->Q at every report point and energy per input
  cycle; the kit cells' netlists are extracted (signoff/pex.py on the kit GDS read in place)
  and the report says for each of our cells whether its netlist is extracted or the schematic;
- the kit's areas equal the kit LEF's SIZE (dfrbp_1 + inv_1, dfrbp_1);
- a circuit that does not divide at the energy frequency stops the comparison (planted: the
  TSPC divider's schematic with its feedback device's gate moved to VSS);
- a missing or malformed kit_compare section of the specification stops it.
"""
import copy
import os
import re
from pathlib import Path

import pytest

from char import compare_kit as K
from stqa import spec

ROOT = Path(__file__).resolve().parent.parent

SPEC = spec.load()
WORK = ROOT / "build" / "test_compare_kit"
NETLIST = str(ROOT / "cells" / "netlist" / "{cell}.cdl")


@pytest.fixture(scope="module")
def typ_run():
    return K.divider_rows(["typ"], NETLIST, WORK, SPEC, jobs=int(os.environ.get("CHAR_JOBS", "2")))


def lef_area(cell):
    lef = (spec.kit_root() / "libs.ref" / SPEC["kit"]["stdcell_lib"] / "lef"
           / f"{SPEC['kit']['stdcell_lib']}.lef").read_text()
    m = re.search(rf"MACRO {cell}\n(?:.*\n)*?\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", lef)
    return float(m.group(1)) * float(m.group(2))


def test_typ_run_gives_every_figure(typ_run):
    res, circs, kc = typ_run
    names = [c.name for c in circs]
    divs = K.cells_by_kind(SPEC)[1]
    assert {spec.cell_kind(c, SPEC) for c in divs} == {"div2", "div2_reset"}
    assert names == divs + list(kc["kit_dividers"])
    for n in names:
        f = res["typ"][n]
        assert f["vdd_fj"] > 0 and f["clk_fj"] > 0, (n, f)
        for p in K.delay_points(SPEC):
            assert 0 < f[p]["rise"] < 2 and 0 < f[p]["fall"] < 2, (n, p, f[p])
    for c in circs:
        if c.name in kc["kit_dividers"]:
            assert "extracted from the kit GDS" in c.made and "SCHEMATIC" not in c.made, c.made
        else:
            gds = ROOT / "build" / "cells" / f"{c.name}.gds"
            assert ("SCHEMATIC" in c.made) == ("Magic extraction" not in Path(
                NETLIST.replace("{cell}", c.name)).read_text()), c.made
            assert (res["typ"][c.name]["area"] is None) == (not gds.is_file())
    t = K.divider_table(res, circs, kc, SPEC)
    assert "## Dividers against the kit's" in t and t.count("| energy/input cycle total fJ |") == 1
    assert str(ROOT) not in t


def test_kit_areas_are_the_lef_sizes(typ_run):
    res, _, _ = typ_run
    a = res["typ"]
    assert abs(a["kit_dfrbp_inv"]["area"] - lef_area("sg13g2_dfrbp_1")
               - lef_area("sg13g2_inv_1")) < 1e-6
    assert abs(a["kit_dfrbp_qn"]["area"] - lef_area("sg13g2_dfrbp_1")) < 1e-6


def test_a_circuit_that_does_not_divide_stops_the_comparison(tmp_path):
    """DELIBERATE TEST BUG: the TSPC divider's stage-1 pull-down gate (MN1, gate QB) tied to
    VSS in a copy of its schematic: X can no longer follow QB, the loop stops toggling."""
    cell = "stqa_tspc_div2_1"
    src = (ROOT / "cells" / "netlist" / f"{cell}.cdl").read_text()
    bad = src.replace("MN1 X QB VSS VSS", "MN1 X VSS VSS VSS")
    bad = bad.replace("MP1 n1 QB VDD VDD", "MP1 n1 VSS VDD VDD")
    assert bad != src
    p = tmp_path / f"{cell}.cdl"
    p.write_text(bad)
    circ = K.our_circuit(cell, str(p), SPEC)
    b = K.Bench("typ", tmp_path / "work", SPEC)
    (b.work / f"{circ.name}.inc").write_text(circ.text)
    with pytest.raises(K.CompareError, match="does not divide"):
        b.energy(circ, K.kit_compare_spec(SPEC))


@pytest.mark.parametrize("garble", ["no_section", "no_energy_cycles", "odd_cycles",
                                    "bad_feedback", "no_delay"])
def test_garbled_kit_compare_spec_is_refused(garble):
    sp = copy.deepcopy(SPEC)
    kc = sp["kit_compare"]
    if garble == "no_section":
        del sp["kit_compare"]
    elif garble == "no_energy_cycles":
        del kc["energy"]["cycles"]
    elif garble == "odd_cycles":
        kc["energy"]["cycles"] = 7
    elif garble == "bad_feedback":
        kc["kit_dividers"]["kit_dfrbp_qn"]["feedback"] = "Q_D"
    else:
        del kc["delay"]
    with pytest.raises(K.CompareError):
        K.kit_compare_spec(sp)


def test_a_kind_the_comparison_does_not_implement_stops_it():
    sp = copy.deepcopy(SPEC)
    sp["cells"]["stqa_div23_x"] = {"kind": "div23", "pins": ["Q", "CLK", "MODE", "VDD", "VSS"],
                                   "directions": {"Q": "output", "CLK": "input",
                                                  "MODE": "input", "VDD": "inout",
                                                  "VSS": "inout"}}
    with pytest.raises(spec.KindNotImplemented, match="div23"):
        K.cells_by_kind(sp)


def test_netlist_for_a_cell_that_is_no_divider_is_refused(tmp_path):
    with pytest.raises(K.CompareError, match="not dividers"):
        K.divider_rows(["typ"], NETLIST, tmp_path, SPEC, netlist_for={"stqa_tspc_dff_1": "x"})


def _report_build(tmp_path, kit_text):
    """A build folder for tools/report.py with a stand-in GDS (a prBoundary only) for every
    spec cell, a block report and the given kit comparison."""
    import klayout.db as kdb
    b = tmp_path / "build"
    (b / "cells").mkdir(parents=True)
    for c in SPEC["cells"]:
        ly = kdb.Layout()
        cell = ly.create_cell(c)
        cell.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, 4800, 3780))
        ly.write(str(b / "cells" / f"{c}.gds"))
    (b / "char").mkdir()
    (b / "char" / "kit_compare.md").write_text(kit_text)
    (b / "block").mkdir()
    (b / "block" / "report.md").write_text("# block\n\n| step | status |\n|---|---|\n| drc | PASS |\n")
    return b


def test_figures_report_quotes_the_divider_comparison(tmp_path):
    """tools/report.py quotes the kit comparison's sections; a comparison without the
    dividers' section (while the specification has dividers) stops it."""
    from tools import report
    ff = "## Flip-flops against the kit's (from the Liberty files)\n\n| figure | x |\n|---|---|\n"
    dv = "## Dividers against the kit's divide-by-two from kit cells (simulated)\n\n| a | b |\n"
    b = _report_build(tmp_path, ff + "\n" + dv)
    lines = report.build_lines(b, "make report", "0123456789ab",
                               ROOT / "reports" / "lowfreq.md")
    assert any(ln.startswith("## Dividers against the kit's") for ln in lines)
    b2 = _report_build(tmp_path / "2", ff)
    with pytest.raises(report.ReportError, match="Dividers"):
        report.build_lines(b2, "make report", "0123456789ab", ROOT / "reports" / "lowfreq.md")
