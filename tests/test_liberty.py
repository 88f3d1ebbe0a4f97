"""Liberty views of the library's cells (views/lib/*.lib: `make char` writes fresh ones into
build/views/lib, and `make views` copies them over the committed ones). The compare with a
fresh run covers every cell and every entry; the flip-flop's figures are checked by the
independent bench below, the dividers' by tests/test_liberty_dividers.py.

(1) every committed figure within tolerances.liberty_vs_fresh of a fresh characterisation run
    (`make char-fresh`, run here), and the committed header names the Makefile's netlist;
(2) the independent bench (char/indep/) within tolerances.independent_vs_table at the four
    corners and the centre of every table and the figures report's CLK->Q points, the limits
    (max_transition, min_capacitance, max_capacitance), the pin capacitances and the settled
    leakage; each planted damage
    (tests/cases/char/damage.py) on a COPY fails it;
(3) a copy with a delay halved fails (1); values just past the tolerance on each side fail;
    over every corner, a copy of one corner damaged just past the tolerance (either side) fails
    naming that corner alone while the other corner passes, for (1) and for (2);
(4) garbled or missing Liberty text, a failing ngspice measurement, an unsettled leakage run
    and a bad netlist fail loudly;
(5) the greatest/least/mean/within functions and the max_capacitance rule on unequal inputs in
    both orders.
"""
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stqa import spec as stqa_spec  # noqa: E402
from char import liberty, measure, spice  # noqa: E402
from char import characterise  # noqa: E402
from char import compare_kit  # noqa: E402

SPEC = stqa_spec.load()
CORNERS = list(SPEC["corners"])
TOL = SPEC["tolerances"]["liberty_vs_fresh"]
BUILD = ROOT / "build" / "char" / "test"
PY = os.environ.get("PYTHON_EXE", sys.executable)


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


indep = _load("stqa_char_indep", ROOT / "char" / "indep" / "run_indep.py")
damage = _load("stqa_char_damage", ROOT / "tests" / "cases" / "char" / "damage.py")


def char_bench(netlist, work, spec=SPEC, corner="typ"):
    """The characteriser's bench (char/characterise.py) on the cell of `netlist` at one corner."""
    pins = spec["cells"]["stqa_tspc_dff_1"]["pins"]
    dut = Path(work) / "dut.sp"
    dut.parent.mkdir(parents=True, exist_ok=True)
    dut.write_text(spice.load_cell_netlist(netlist, "stqa_tspc_dff_1", pins,
                                           [spec["kit"]["nmos"], spec["kit"]["pmos"]]))
    c = characterise.Corner(corner, spec["corners"][corner], stqa_spec.kit_root())
    return characterise.Bench(c, dut, Path(work) / "char", spec)


def committed_path(corner):
    return ROOT / SPEC["corners"][corner]["liberty"]


def committed_text(corner):
    p = committed_path(corner)
    assert p.is_file(), (f"committed Liberty {p} is missing: the fresh file comes from `make char` "
                         f"(build/views/lib), and `make views` updates the committed one")
    return p.read_text()


def make(*targets):
    env = dict(os.environ, PYTHON_EXE=PY)
    p = subprocess.run(["make", "--no-print-directory", "-s", *targets], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, f"make {' '.join(targets)} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return p.stdout


@pytest.fixture(scope="module")
def netlists():
    """{cell: the Makefile's netlist} (make char-netlist prints one a line, in the spec's order)."""
    cells = stqa_spec.cells(SPEC)
    out = make("char-netlist").strip().splitlines()
    paths = [ROOT / ln.strip() for ln in out[-len(cells):]]
    for path in paths:
        assert path.is_file(), f"the Makefile's netlist {path} does not exist"
    return dict(zip(cells, paths))


@pytest.fixture(scope="module")
def netlist(netlists):
    """The flip-flop's netlist (the independent bench's cell)."""
    return netlists["stqa_tspc_dff_1"]


@pytest.fixture(scope="module")
def fresh(netlist, fresh_liberty):
    return fresh_liberty


@pytest.fixture(scope="module")
def benches(netlist):
    return {c: indep.Bench(netlist, c, BUILD / "indep") for c in CORNERS}


# ------------------------------------------------------------------ (1) committed vs fresh
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_matches_fresh(corner, fresh):
    probs = liberty.compare(liberty.parse(committed_text(corner)), liberty.parse(fresh[corner]),
                            TOL["rel"], TOL["abs_ns"])
    assert not probs, "committed Liberty differs from a fresh run:\n" + "\n".join(probs[:40])


@pytest.mark.parametrize("cell", stqa_spec.cells(SPEC))
@pytest.mark.parametrize("corner", CORNERS)
def test_header_names_the_makefile_netlist(corner, cell, netlists):
    """Each cell's header (before its cell group) names the netlist the Makefile gives."""
    text = committed_text(corner)
    netlist = netlists[cell]
    rel = os.path.relpath(netlist, ROOT)
    head = re.search(rf"cell {cell}, characterised in ngspice.*?\*/", text, re.S)
    assert head, f"no header of {cell}"
    text = head.group(0)
    m = re.search(r"Netlist: (\S+) \(content sha256 ([0-9a-f]{16})\.\.\.", text)
    assert m, "the Liberty header does not name its netlist"
    assert m.group(1) == rel, f"Liberty made from {m.group(1)}, the Makefile gives {rel}"
    assert spice.netlist_digest(netlist).startswith(m.group(2)), \
        f"{rel} changed since the Liberty was made"
    assert re.search(r"made by: \S", text) and re.search(r"Source tree: git \S+; command: ", text)


# ------------------------------------------------------------------ (3) fresh-compare damage
def test_halved_delay_fails_fresh_compare(fresh):
    bad = damage.halve_delay(committed_text("typ"))
    probs = liberty.compare(liberty.parse(bad), liberty.parse(fresh["typ"]), TOL["rel"],
                            TOL["abs_ns"])
    assert probs and all("cell_rise" in p for p in probs), probs


def _centre(text):
    """(i, j) of the cell_fall table's centre (the point the independent bench checks)."""
    return damage.centre(text, "Q", "rising_edge", "cell_fall")


def _nudge_point(text, factor=None, delta=None):
    i, j = _centre(text)
    v = damage.table_values(text, "Q", "rising_edge", "cell_fall")[i][j]
    new = v * factor if factor is not None else v + delta
    return damage.set_point(text, "Q", "rising_edge", "cell_fall", i, j, new), v


@pytest.mark.parametrize("sign", [+1, -1])
def test_fresh_tolerance_edges(sign):
    """A value just past the larger of rel and abs_ns on either side fails; just inside passes."""
    text = committed_text("typ")
    ref = liberty.parse(text)
    i, j = _centre(text)
    v = damage.table_values(text, "Q", "rising_edge", "cell_fall")[i][j]
    tol = max(TOL["rel"] * abs(v), TOL["abs_ns"])
    outside, _ = _nudge_point(text, delta=sign * tol * 1.05)
    inside, _ = _nudge_point(text, delta=sign * tol * 0.9)
    assert liberty.compare(liberty.parse(outside), ref, TOL["rel"], TOL["abs_ns"])
    assert not liberty.compare(liberty.parse(inside), ref, TOL["rel"], TOL["abs_ns"])


def _corner_point_case(texts, corner, ref_value, tol, k):
    """Copies of texts where only `corner`'s cell_fall at its centre is ref_value + k * tol."""
    out = dict(texts)
    out[corner] = damage.set_point(texts[corner], "Q", "rising_edge", "cell_fall",
                                   *_centre(texts[corner]), ref_value + k * tol)
    return out


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("corner", CORNERS)
def test_fresh_compare_one_corner_fails(corner, sign, fresh):
    """Only `corner`'s committed copy has cell_fall's centre just past the tolerance from the fresh
    value (up or down): the check over every corner fails naming that corner alone; just inside
    the tolerance every corner passes."""
    committed = {c: committed_text(c) for c in CORNERS}
    i, j = _centre(fresh[corner])
    v = damage.table_values(fresh[corner], "Q", "rising_edge", "cell_fall")[i][j]
    tol = max(TOL["rel"] * abs(v), TOL["abs_ns"])
    bad = _corner_point_case(committed, corner, v, tol, sign * 1.05)
    res = liberty.compare_corners(bad, fresh, TOL["rel"], TOL["abs_ns"])
    assert res[corner] and all(p.startswith(f"{corner}: ") and "cell_fall" in p
                               for p in res[corner]), res[corner]
    for c in CORNERS:
        if c != corner:
            assert res[c] == [], res[c]
    ok = _corner_point_case(committed, corner, v, tol, sign * 0.9)
    assert all(p == [] for p in liberty.compare_corners(ok, fresh, TOL["rel"],
                                                        TOL["abs_ns"]).values())


@pytest.mark.parametrize("cell", stqa_spec.cells(SPEC))
def test_fresh_compare_covers_every_cell(cell):
    """The committed files hold every cell of the specification, and the compare judges each
    cell's entries: a copy with one number of that cell's clock pin (its min_period) moved by
    twice the tolerance fails, naming that cell alone."""
    for c in CORNERS:
        lib = liberty.parse(committed_text(c))
        assert [g.args[0] for g in lib.sub("cell")] == stqa_spec.cells(SPEC), c
    text = committed_text("typ")
    ref = liberty.parse(text)
    start = text.index(f"  cell ({cell}) {{")
    m = re.compile(r"(\n\s*min_period : )([-0-9.eE+]+);").search(text, start)
    assert m, f"{cell}: no min_period"
    bad = text[:m.start(2)] + f"{float(m.group(2)) * (1 + 2 * TOL['rel']):.6g}" + text[m.end(2):]
    probs = liberty.compare(liberty.parse(bad), ref, TOL["rel"], TOL["abs_ns"])
    assert probs and all(f"cell({cell})" in p and "min_period" in p for p in probs), probs


def test_fresh_compare_catches_missing_and_changed_entries():
    text = committed_text("typ")
    ref = liberty.parse(text)
    no_leak = re.sub(r"    leakage_power \(\) \{\n[^}]*\}\n", "", text, count=1)
    assert no_leak != text
    assert any("missing from the committed" in p for p in
               liberty.compare(liberty.parse(no_leak), ref, TOL["rel"], TOL["abs_ns"]))
    flipped = text.replace('function : "IQ";', 'function : "IQN";')
    assert liberty.compare(liberty.parse(flipped), ref, TOL["rel"], TOL["abs_ns"])


# ------------------------------------------------------------------ (2) independent bench
@pytest.fixture(scope="module")
def indep_results(benches):
    return indep.check_corners({c: committed_text(c) for c in CORNERS}, benches,
                               jobs=characterise.default_jobs())


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_agrees(corner, indep_results):
    probs = indep_results[corner]
    assert not probs, "independent bench disagrees:\n" + "\n".join(probs)


@pytest.fixture(scope="module")
def damage_results(benches, indep_results):
    """Each planted damage applied to a copy of the typ Liberty, checked by the independent
    bench (runs shared through the bench's cache; CHAR_JOBS checks at a time)."""
    text = committed_text("typ")

    def one(name):
        bad = damage.INDEP_DAMAGES[name](text)
        assert bad != text, f"damage {name} changed nothing"
        return name, indep.check(bad, benches["typ"])
    with ThreadPoolExecutor(max_workers=characterise.default_jobs()) as ex:
        return dict(ex.map(one, sorted(damage.INDEP_DAMAGES)))


@pytest.mark.parametrize("name", sorted(damage.INDEP_DAMAGES))
def test_independent_bench_catches_damage(name, damage_results):
    assert damage_results[name], f"damage {name} was not caught by the independent bench"


@pytest.mark.parametrize("sign", [+1, -1])
def test_independent_tolerance_edges(sign, benches, indep_results):
    """cell_fall set just past the tolerance from the bench's own value, on either side,
    fails; just inside passes."""
    text = committed_text("typ")
    tol = SPEC["tolerances"]["independent_vs_table"]
    lib = liberty.parse(text)
    arc = liberty.timing(liberty.cell(lib, "stqa_tspc_dff_1").one("pin", "Q"), "CLK",
                         "rising_edge")
    i1, i2, _ = liberty.table(arc.one("cell_fall"))
    i, j = _centre(text)
    m = benches["typ"].delay(i1[i], i2[j], "rise")["cell_fall"]
    t = max(tol["rel"] * abs(m), tol["abs_ns"])
    out = damage.set_point(text, "Q", "rising_edge", "cell_fall", i, j, m + sign * 1.05 * t)
    inside = damage.set_point(text, "Q", "rising_edge", "cell_fall", i, j, m + sign * 0.9 * t)
    assert any("cell_fall" in p for p in indep.check(out, benches["typ"]))
    assert not any("cell_fall" in p for p in indep.check(inside, benches["typ"]))


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("corner", CORNERS)
def test_independent_one_corner_fails(corner, sign, benches, indep_results):
    """Only `corner`'s copy has cell_fall's centre just past the tolerance from the bench's own
    value (up or down): the bench over every corner fails naming that corner alone (its
    problems are the cell_fall point only); just inside the tolerance every corner passes."""
    tol = SPEC["tolerances"]["independent_vs_table"]
    texts = {c: committed_text(c) for c in CORNERS}
    lib = liberty.parse(texts[corner])
    arc = liberty.timing(liberty.cell(lib, "stqa_tspc_dff_1").one("pin", "Q"), "CLK",
                         "rising_edge")
    i1, i2, _ = liberty.table(arc.one("cell_fall"))
    i, j = _centre(texts[corner])
    m = benches[corner].delay(i1[i], i2[j], "rise")["cell_fall"]
    t = max(tol["rel"] * abs(m), tol["abs_ns"])
    res = indep.check_corners(_corner_point_case(texts, corner, m, t, sign * 1.05), benches,
                              jobs=characterise.default_jobs())
    assert res[corner] and all(p.startswith(f"{corner}: cell_fall at ") for p in res[corner]), \
        res[corner]
    for c in CORNERS:
        if c != corner:
            assert res[c] == [], res[c]
    res = indep.check_corners(_corner_point_case(texts, corner, m, t, sign * 0.9), benches,
                              jobs=characterise.default_jobs())
    assert all(p == [] for p in res.values()), res


def test_unsettled_leakage_fails_loudly(netlist, tmp_path):
    """A hold too short for the floating nodes to settle is an error in the independent bench
    and in the characteriser, never a value (the spec copy here has a 40 us hold)."""
    import copy
    b = indep.Bench(netlist, "typ", tmp_path / "indep")
    b.sp = copy.deepcopy(b.sp)
    b.sp["characterisation"].update(leakage_settle_us=40, leakage_window_us=10)
    with pytest.raises(indep.IndepError, match="not settled"):
        b.leak(0, 0, 0, SPEC["characterisation"]["slew_index_ns"][0])
    spec = copy.deepcopy(SPEC)
    spec["characterisation"].update(leakage_settle_us=40, leakage_window_us=10)
    cb = char_bench(netlist, tmp_path, spec)
    with pytest.raises(characterise.CharError, match="not settled"):
        cb.leakage(0, 0, 0)


def test_leakage_loss_list_reader():
    text = committed_text("typ")
    claims = indep.leak_loss_claims(text)
    assert claims is not None, "the committed Liberty has no Q-loss line"
    assert indep.leak_loss_claims(text.replace("Q lost with the clock stopped", "Q held")) is None
    garbled = re.sub(r"(Q lost with the clock stopped[^:\n]*: )[^\n]*", r"\1CLK&D&Q after a while.",
                     text, count=1)
    with pytest.raises(indep.IndepError):
        indep.leak_loss_claims(garbled)
    none = re.sub(r"(Q lost with the clock stopped[^:\n]*: )[^\n]*", r"\1none.", text, count=1)
    assert indep.leak_loss_claims(none) == {}


def test_independent_reader_rejects_garbled():
    text = committed_text("typ")
    no_semi = text.replace("delay_model : table_lookup;", "delay_model : table_lookup")
    assert no_semi != text
    for bad in (text[: len(text) // 2], no_semi, text + "}\n", "cell (x) {}", ""):
        with pytest.raises(indep.IndepError):
            indep.check(bad, None)


# ------------------------------------------------------------------ (4) loud failures
@pytest.mark.parametrize("garble", ["truncated", "no_semicolon", "stray_brace", "empty",
                                    "bad_token", "two_libraries"])
def test_garbled_liberty_fails(garble):
    text = committed_text("typ")
    bad = {
        "truncated": text[: len(text) // 2],
        "no_semicolon": text.replace("area : ", "area  ", 1).replace(";\n    cell_footprint",
                                                                     "\n    cell_footprint", 1),
        "stray_brace": text + "}\n",
        "empty": "",
        "bad_token": text.replace("cell_leakage_power :", "cell_leakage_power @", 1),
        "two_libraries": text + text,
    }[garble]
    with pytest.raises(liberty.LibertyError):
        liberty.parse(bad)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.parse_file(tmp_path / "nothing.lib")


def test_bad_table_shape_fails():
    text = committed_text("typ")
    lib = liberty.parse(re.sub(r'(cell_rise \(\w+\) \{[^}]*?values \( \\\n\s*")([^,]*), ',
                               r"\1", text, count=1))
    arc = liberty.timing(liberty.cell(lib, "stqa_tspc_dff_1").one("pin", "Q"), "CLK",
                         "rising_edge")
    with pytest.raises(liberty.LibertyError):
        liberty.table(arc.one("cell_rise"))


def _run_dir(tmp_path):
    return spice.prepare_run_dir(tmp_path / "run")


def test_failed_meas_in_independent_bench_is_loud(benches, tmp_path):
    b = benches["typ"]
    with pytest.raises(indep.IndepError, match="missing"):
        # a falling-edge CLK->Q measurement finds no Q edge on this flip-flop
        b.run("dff_delay.sp", dict(vdd=b.vdd, tck=0.3e-9, tper=3e-9, tdd=0.03e-9, cl=1e-15),
              ["dly_rise_fe"])


# the point where ngspice 45 aborted the bench ("Timestep too small" at the fifth CLK edge)
STEP_ABORT_POINT = ("slow", 0.11332, 0.0073)


def test_independent_bench_runs_where_ngspice_aborted(netlist, tmp_path):
    """At slow, CLK slew 0.11332 ns, load 0.0073 pF (a point of the block's STA), where the
    delay deck's first run aborted with "Timestep too small" at the fifth CLK edge (ngspice
    45, this netlist), the bench measures every figure, in line with 0.0072 and 0.0074 pF on
    either side (each figure between its neighbours' within 1 %); an abort is a failure."""
    corner, slew, load = STEP_ABORT_POINT
    b = indep.Bench(netlist, corner, tmp_path / "indep")
    m = b.delay(slew, load, "rise")
    lo = b.delay(slew, load - 0.0001, "rise")
    hi = b.delay(slew, load + 0.0001, "rise")
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        a, c = sorted((lo[k], hi[k]))
        assert 0.99 * a <= m[k] <= 1.01 * c, (k, lo[k], m[k], hi[k])
    assert m["q_after_d1"] >= 0.9 * b.vdd and m["q_after_d0"] <= 0.1 * b.vdd


def _abort_at(at):
    def run(*a, **k):
        raise indep.StepAbort(f"ngspice: timestep too small at {at} s", at)
    return run


def test_independent_bench_step_abort_is_bounded(netlist, tmp_path):
    """An abort at a CLK edge is run again at most len(QUIET_NUDGES_PS) times and then fails;
    an abort anywhere else fails at once (never a value, never a skip)."""
    b = indep.Bench(netlist, "slow", tmp_path / "indep")
    slew, load = 0.11332, 0.0073
    calls = []

    def fifth_edge(deck, params, *a, **k):        # the start of the fifth CLK rise
        calls.append(params["tper"])
        return _abort_at(4.5 * params["tper"])()
    b.run = fifth_edge
    with pytest.raises(indep.IndepError, match="every run aborted"):
        b.delay(slew, load, "rise")
    assert len(calls) == len(indep.QUIET_NUDGES_PS) and len(set(calls)) == len(calls)

    def mid_half_period(deck, params, *a, **k):   # not the end of a quiet stretch
        return _abort_at(1.3 * params["tper"])()
    b.run = mid_half_period
    with pytest.raises(indep.StepAbort):
        b.delay(slew, load, "rise")


def test_characteriser_runs_where_ngspice_aborted(netlist, tmp_path):
    """The characteriser's delay bench at CLK slew 1.263 ns, load 0.0073 pF, where ngspice 45
    aborted at a CLK corner, measures every figure, in line with 0.0072 and 0.0074 pF."""
    b = char_bench(netlist, tmp_path)
    m, lo, hi = (b.delay(1.263, ld) for ld in (0.0073, 0.0072, 0.0074))
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        a, c = sorted((lo[k], hi[k]))
        assert 0.99 * a <= m[k] <= 1.01 * c, (k, lo[k], m[k], hi[k])


def test_characteriser_step_abort_is_bounded(netlist, tmp_path, monkeypatch):
    """A delay run that aborts at a source corner every time fails after len(QUIET_NUDGES)
    runs; an abort away from every corner fails at once."""
    b = char_bench(netlist, tmp_path)
    calls = []

    def at_corner(clk, d, *a, **k):
        calls.append(1)
        raise spice.TimestepTooSmall("timestep too small", clk.pts[3][0] * 1e-9)
    b.run = at_corner
    with pytest.raises(characterise.CharError, match="every quiet-stretch nudge"):
        b._delay(0.0186, 0.001)
    assert len(calls) == len(characterise.QUIET_NUDGES)

    def mid_ramp(clk, d, *a, **k):
        raise spice.TimestepTooSmall("timestep too small",
                                     (clk.pts[1][0] + clk.pts[2][0]) / 2 * 1e-9)
    b.run = mid_ramp
    with pytest.raises(spice.TimestepTooSmall):
        b._delay(0.0186, 0.001)


def test_independent_report_points_must_be_on_the_index():
    """The figures report's points are looked up on each CLK->Q table's index; a point off the
    index is an error, never an interpolated value."""
    lib = indep.read_liberty(committed_text("typ"))
    cell = indep.only(indep.kids(lib, "cell", "stqa_tspc_dff_1"), "cell")
    q = indep.only(indep.kids(cell, "pin", "Q"), "pin Q")
    g = indep.only(indep.kids(indep.only(indep.kids(q, "timing"), "timing"), "cell_rise"), "t")
    pts = indep.index_points(g, indep.report_points(SPEC))
    i1, i2, _ = indep.table_rows(g)
    assert [(i1[i], i2[j]) for i, j in pts] == [tuple(p) for p in
                                                SPEC["characterisation"]["report_delay_points"]]
    with pytest.raises(indep.IndepError, match="not on the table's index"):
        indep.index_points(g, [(0.0747, 0.039)])
    with pytest.raises(indep.IndepError, match="not on the table's index"):
        indep.index_points(g, [(0.174, 0.0076)])


def test_missing_vector_is_loud(tmp_path):
    deck = """* one resistor
V1 a 0 1
R1 a 0 1k
.control
tran 1p 10p
write t.raw v(a)
quit
.endc
.end
"""
    with pytest.raises(spice.SimError, match="missing"):
        spice.run_deck(deck, _run_dir(tmp_path), ["time", "v(a)", "v(b)"], name="t")


def test_ngspice_error_is_loud(tmp_path):
    deck = "* broken\nV1 a 0 1\nXU a 0 no_such_subckt\n.control\ntran 1p 10p\nwrite t.raw v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run_deck(deck, _run_dir(tmp_path), ["time", "v(a)"], name="t")


def test_session_error_is_loud(tmp_path):
    deck = "* broken\nV1 a 0 1\nXU a 0 no_such_subckt\n.end\n"
    with pytest.raises(spice.SimError):
        with spice.Session(deck, _run_dir(tmp_path), "broken") as s:
            s.tran([], "tran 1p 10p", ["time", "v(a)"], "t")


def test_characteriser_fails_loudly_when_q_never_rises(tmp_path, netlist):
    """A netlist whose output pull-up is missing: the delay bench must raise, not report."""
    pins = SPEC["cells"]["stqa_tspc_dff_1"]["pins"]
    text = spice.load_cell_netlist(netlist, "stqa_tspc_dff_1", pins,
                                   [SPEC["kit"]["nmos"], SPEC["kit"]["pmos"]])
    lines = text.splitlines()
    pull_ups = [k for k, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0][0] in "Xx"
                and "sg13_lv_pmos" in ln and ln.split()[1:4].count("Q") == 1
                and ln.split()[1] in ("Q", "VDD") and ln.split()[3] in ("Q", "VDD")]
    assert len(pull_ups) == 1, "expected one PMOS between Q and VDD"
    del lines[pull_ups[0]]
    bad = tmp_path / "dut.sp"
    bad.write_text("\n".join(lines) + "\n")
    corner = characterise.Corner("typ", SPEC["corners"]["typ"], stqa_spec.kit_root())
    b = characterise.Bench(corner, bad, tmp_path, SPEC)
    with pytest.raises((characterise.CharError, measure.MeasureError)):
        b.delay(SPEC["characterisation"]["slew_index_ns"][0],
                SPEC["characterisation"]["load_index_pf"][0])


def test_missing_crossing_is_loud():
    with pytest.raises(measure.MeasureError):
        measure.cross_after([0, 1, 2], [0, 0.1, 0.2], 0.6, +1, 0)


def test_netlist_port_order_and_presence(tmp_path, netlist):
    pins = SPEC["cells"]["stqa_tspc_dff_1"]["pins"]
    models = [SPEC["kit"]["nmos"], SPEC["kit"]["pmos"]]
    text = netlist.read_text()
    swapped = re.sub(r"(\.subckt stqa_tspc_dff_1) Q CLK D", r"\1 Q D CLK", text, flags=re.I)
    assert swapped != text
    p = tmp_path / "swapped.spice"
    p.write_text(swapped)
    with pytest.raises(spice.NetlistError):
        spice.load_cell_netlist(p, "stqa_tspc_dff_1", pins, models)
    with pytest.raises(indep.IndepError):
        indep.ngspice_cell_text(p, "stqa_tspc_dff_1", pins)
    with pytest.raises(spice.NetlistError):
        spice.load_cell_netlist(tmp_path / "none.spice", "stqa_tspc_dff_1", pins, models)
    other = tmp_path / "other.spice"
    other.write_text(text.replace("stqa_tspc_dff_1", "nokit_cell"))
    with pytest.raises(spice.NetlistError):
        spice.load_cell_netlist(other, "stqa_tspc_dff_1", pins, models)


def test_netlist_digest_ignores_order_and_names_only(tmp_path):
    base = ".subckt c A B\nX1 A B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nC0 A B 0.1f\nC1 A 0 0.2f\n.ends\n"
    same = "* other tool comment\n.subckt c A B\nX1 A B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n" \
           "C7 A 0 0.2f\nC3 B A 0.1f\n.ends\n"
    other = base.replace("0.2f", "0.21f")
    moved = base.replace("C1 A 0", "C1 B 0")
    digs = []
    for k, t in enumerate((base, same, other, moved)):
        p = tmp_path / f"n{k}.spice"
        p.write_text(t)
        digs.append(spice.netlist_digest(p))
    assert digs[0] == digs[1] and digs[0] != digs[2] and digs[0] != digs[3]


def test_characteriser_refuses_missing_netlist(tmp_path):
    with pytest.raises(spice.NetlistError):
        characterise.characterise_corners(tmp_path / "none.cdl", ["typ"], 1, tmp_path)


def test_characteriser_refuses_unknown_corner(tmp_path, netlist):
    with pytest.raises(characterise.CharError):
        characterise.characterise_corners(netlist, ["nokit_corner"], 1, tmp_path)


# ------------------------------------------------------------------ (5) least, greatest and mean functions
@pytest.mark.parametrize("vals", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_greatest_least_mean(vals):
    assert measure.greatest(vals) == 3.0
    assert measure.least(vals) == 1.0
    assert measure.greatest(list(reversed(vals))) == 3.0
    assert measure.least(list(reversed(vals))) == 1.0
    assert measure.mean(vals) == 2.0


@pytest.mark.parametrize("a,b", [(1.0, 2.0), (2.0, 1.0), (-1.0, -2.0), (-2.0, -1.0)])
def test_indep_lesser_larger(a, b):
    assert indep.larger(a, b) == max(a, b) and indep.larger(b, a) == max(a, b)
    assert indep.lesser(a, b) == min(a, b) and indep.lesser(b, a) == min(a, b)


@pytest.mark.parametrize("order", ["rise_worse", "fall_worse"])
@pytest.mark.parametrize("worst_row", [0, -1])
def test_max_capacitance_rule(order, worst_row):
    """The greater of rise and fall over every slew row decides where the limit falls, in
    either order of rise/fall and of the rows; a limit past the last load gives the last."""
    loads = [0.001, 0.04, 0.1]
    slow = [0.02, 0.30, 0.70]      # worst transition per load
    fast = [0.01, 0.10, 0.20]
    rows_a = [slow, fast] if worst_row == 0 else [fast, slow]
    rows_b = [[x * 0.5 for x in r] for r in rows_a]
    rise, fall = (rows_a, rows_b) if order == "rise_worse" else (rows_b, rows_a)
    got = characterise.max_capacitance(loads, rise, fall, 0.5)
    assert abs(got - (0.04 + (0.5 - 0.30) / (0.70 - 0.30) * 0.06)) < 1e-12
    assert characterise.max_capacitance(loads, rise, fall, 0.8) == 0.1
    with pytest.raises(characterise.CharError):
        characterise.max_capacitance(loads, rise, fall, 0.015)


def test_helpers_refuse_empty():
    for f in (measure.greatest, measure.least, measure.mean):
        with pytest.raises(ValueError):
            f([])


@pytest.mark.parametrize("ref", [0.1, -0.1, 0.01])
def test_within_edges(ref):
    rel, ab = 0.05, 0.002
    tol = max(rel * abs(ref), ab)
    for w in (measure.within, indep.within):
        assert w(ref + 0.99 * tol, ref, rel, ab) and w(ref - 0.99 * tol, ref, rel, ab)
        assert not w(ref + 1.01 * tol, ref, rel, ab) and not w(ref - 1.01 * tol, ref, rel, ab)


# ------------------------------------------------------------------ kit comparison (report)
def test_kit_comparison_reads_both_libraries():
    t = compare_kit.table()
    for name in ("stqa_tspc_dff_1",) + compare_kit.KIT_CELLS:
        assert name in t
    assert t.count("| CLK->Q rise @(0.0186 ns, 0.001 pF) |") == len(CORNERS)


def test_kit_comparison_refuses_a_point_off_the_index():
    lib = liberty.parse(committed_text("typ"))
    arc = liberty.timing(liberty.cell(lib, "stqa_tspc_dff_1").one("pin", "Q"), "CLK",
                         "rising_edge")
    with pytest.raises(liberty.LibertyError):
        compare_kit.lookup(arc.one("cell_rise"), 0.0747, 0.001)


# ------------------------------------------------------------------ corners against the kit's Liberty
# The kit's model file (cornerMOSlv.lib) names its corners "typical mean=tt, worst case=ss,
# best case=ff"; its Liberty files name the same corners typ, slow and fast.
KIT_CORNER_WORD = {"mos_tt": "typ", "mos_ss": "slow", "mos_ff": "fast"}
# the one corner characterised at another temperature than the kit's Liberty header gives:
# typ at 27 C (the Liberty file name stqa_typ_1p20V_27C) against the kit's 25 C
KIT_TEMP_ELSEWHERE = {"typ": (27, 25)}


def kit_header(text):
    """(library name, nom_voltage, nom_temperature) of a Liberty header; a missing one is an error."""
    out = []
    for rx in (r"^\s*library\s*\(\s*(\w+)\s*\)", r"^\s*nom_voltage\s*:\s*([-0-9.eE+]+)\s*;",
               r"^\s*nom_temperature\s*:\s*([-0-9.eE+]+)\s*;"):
        m = re.search(rx, text[:20000], re.M)
        if not m:
            raise ValueError(f"Liberty header lacks {rx!r}")
        out.append(m.group(1))
    return out[0], float(out[1]), float(out[2])


def kit_corner_problems(cname, cv, kit_text, models_text):
    """Problems of one spec corner (section, vdd_v, temp_c) against the kit Liberty's header and
    the kit's model file."""
    probs = []
    name, volt, temp = kit_header(kit_text)
    if not re.search(rf"^\.lib\s+{re.escape(cv['section'])}\s*$", models_text, re.M | re.I):
        probs.append(f"{cname}: section {cv['section']} not in {cv['models']}")
    word = KIT_CORNER_WORD.get(cv["section"])
    if word is None or not name.startswith(f"sg13g2_stdcell_{word}_"):
        probs.append(f"{cname}: section {cv['section']} against the kit Liberty {name}")
    if abs(volt - float(cv["vdd_v"])) > 1e-6:
        probs.append(f"{cname}: vdd_v {cv['vdd_v']} against the kit's nom_voltage {volt:g}")
    ours, kits = KIT_TEMP_ELSEWHERE.get(cname, (temp, temp))
    if float(cv["temp_c"]) != ours or temp != kits:
        probs.append(f"{cname}: temp_c {cv['temp_c']} against the kit's nom_temperature {temp:g}")
    return probs


def _kit_texts(cv):
    kit = stqa_spec.kit_root()
    lib = kit / "libs.ref" / SPEC["kit"]["stdcell_lib"] / "lib" / cv["kit_liberty"]
    models = kit / SPEC["kit"]["models_dir"] / cv["models"]
    return lib.read_text(), models.read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_matches_the_kit_liberty(corner):
    """Each spec corner's model section, supply and temperature are those of the kit Liberty it
    is paired with (its header's nom_voltage and nom_temperature, its corner word)."""
    cv = SPEC["corners"][corner]
    assert kit_corner_problems(corner, cv, *_kit_texts(cv)) == []


def test_fast_corner_is_the_kits_fast_liberty():
    cv = SPEC["corners"]["fast"]
    name, volt, temp = kit_header(_kit_texts(cv)[0])
    assert (cv["section"], cv["vdd_v"], cv["temp_c"]) == ("mos_ff", volt, temp)
    assert name == Path(cv["kit_liberty"]).stem == "sg13g2_stdcell_fast_1p32V_m40C"


@pytest.mark.parametrize("change", [
    {"section": "mos_ss"}, {"section": "mos_tt"}, {"section": "nokit_ff"},
    {"vdd_v": 1.2}, {"vdd_v": 1.65}, {"temp_c": 27}, {"temp_c": -39},
    {"kit_liberty": "sg13g2_stdcell_fast_1p65V_m40C.lib"},
    {"kit_liberty": "sg13g2_stdcell_slow_1p08V_125C.lib"},
    {"kit_liberty": "sg13g2_stdcell_typ_1p20V_25C.lib"}],
    ids=lambda c: "-".join(f"{k}={v}" for k, v in c.items()))
def test_wrong_corner_pair_is_caught(change):
    """A copy of the fast corner with one value of another corner (or another kit Liberty)
    fails, naming the fast corner."""
    cv = dict(SPEC["corners"]["fast"], **change)
    probs = kit_corner_problems("fast", cv, *_kit_texts(cv))
    assert probs and all(p.startswith("fast: ") for p in probs), probs


def test_kit_header_reader_fails_on_a_garbled_header():
    text, _ = _kit_texts(SPEC["corners"]["fast"])
    with pytest.raises(ValueError):
        kit_header(text.replace("nom_voltage", "nom_volts", 1))
    with pytest.raises(ValueError):
        kit_header(re.sub(r"nom_temperature\s*:\s*[-0-9.]+", "nom_temperature : cold", text, count=1))
