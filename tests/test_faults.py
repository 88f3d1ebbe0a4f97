"""The fixed list of planted faults (faults/list.yaml), run on every cell of spec/spec.yaml.

Each fault damages a COPY of one view under build/faults/ and must be caught by the gate the
list names. The undamaged views pass the same gates (baseline tests below), so a catch is the
fault's doing. Test ids read `<fault>-<gate>-<cell>`.
"""
import importlib
import subprocess
from pathlib import Path

import pytest
import yaml

from stqa import spec

ROOT = Path(__file__).resolve().parent.parent
FAULTS = yaml.safe_load((ROOT / "faults" / "list.yaml").read_text())
CELLS = list(spec.load()["cells"])
WORK = ROOT / "build" / "faults"


def make(*targets):
    r = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 0, f"make {' '.join(targets)} failed:\n{r.stdout[-3000:]}"


@pytest.fixture(scope="module")
def views():
    make("cells")
    make("lef")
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
    if fault["damages"] in ("layout", "schematic"):
        info = mod.damage(str(src), str(dst), cell)
    else:
        info = mod.damage(str(src), str(dst))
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


CASES = [pytest.param(f, c, id=f"{f['id']}-{f['gate']}-{c}") for f in FAULTS for c in CELLS]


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
    if fault["id"] == "cdl_port_swap":
        assert detail == ["port_order"], detail
    if fault["id"] == "cdl_w_nudge":
        assert "match_line" in detail, detail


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


def test_baseline_liberty_passes(fresh_liberty):
    ok, _, probs = gate_liberty(source("liberty", None), fresh_liberty["typ"])
    assert ok, probs[:10]
