"""Liberty of the divider cells (kinds div2 and div2_reset) and the clock limits of every cell.

(1) the writer: each kind's groups, arcs, senses and tables (orientation and values) from a
    results dict; the clear arc's table is the greater of the two CLK phases (unequal inputs in
    both orders); the area is written exactly; no Liberty without clock limits;
(2) the clock limits (CLK min_period, min_pulse_width_high/low) of every cell and Liberty corner
    come from the toggle table's row at the corner's own process and temperature (typ = tt 27 C,
    slow = ss 125 C, fast = ff -40 C), read here by this test's own parser; a table without a
    cell's rows or without a corner's row is an error. Test input: tests/cases/char/
    toggle_three.md (the flip-flop's committed rows and planted divider rows, written by
    tests/cases/char/make_toggle_three.py);
(3) a Liberty's divider entries against the netlist, re-simulated by this file's own decks
    (PULSE/PWL sources, its own crossing and charge measurements; only the ngspice runner and the
    netlist conversion of char/spice.py are shared): CLK->Q (four tables) and the clear arc (each
    CLK phase: the table holds the greater) at every table's four corners and centre, recovery
    and removal there by trials at T + tol (must pass) and T - tol (must fail), the pin
    capacitances, the settled leakage of every state, the limits, the function; tolerance
    tolerances.independent_vs_table. Checked: the case Liberty tests/cases/char/
    dividers_schematic_typ.lib (made from the hand schematics at typ by char/characterise.py
    with the planted toggle table; its header says so) and, at every corner, the committed
    views/lib files' dividers against the Makefile's netlists;
(4) each planted damage of a copy of the case Liberty (a factor of 2, swapped edges, a swapped
    sense or timing type, the lesser clear phase for the greater, recovery and removal
    exchanged, another corner's min_period, ...) fails (3), naming the damaged entry;
(5) OpenSTA (`sta`) reads every committed Liberty and the case Liberty with no error or
    warning.
"""
import copy
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "char"))

from stqa import spec as stqa_spec  # noqa: E402
from char import characterise, liberty, spice, toggle  # noqa: E402
import make_toggle_three  # noqa: E402

SPEC = stqa_spec.load()
CORNERS = list(SPEC["corners"])
TOL = SPEC["tolerances"]["independent_vs_table"]
CASES = ROOT / "tests" / "cases" / "char"
TABLE3 = CASES / "toggle_three.md"
CASE_LIB = CASES / "dividers_schematic_typ.lib"
# the specification's dividers (the committed Liberty's), and those of the case Liberty
DIVIDERS = [c for c in stqa_spec.cells(SPEC) if stqa_spec.cell_kind(c, SPEC) != "dff"]
CASE_CELLS = ["stqa_tspc_div2_1", "stqa_div2_1"]
KIND = {c: stqa_spec.cell_kind(c, SPEC) for c in stqa_spec.cells(SPEC)}
ALL_CELLS = stqa_spec.cells(SPEC)
PY = os.environ.get("PYTHON_EXE", sys.executable)
JOBS = characterise.default_jobs()
# each Liberty corner's toggle row, written out here (not derived by char/toggle.py)
CORNER_ROW = {"typ": ("tt", 27.0), "slow": ("ss", 125.0), "fast": ("ff", -40.0)}


def within(x, ref, tol=TOL):
    return abs(x - ref) <= max(tol["rel"] * abs(ref), tol["abs_ns"])


# ------------------------------------------------------------------ (2) the toggle rows, own reader
ROW = re.compile(r"^\| (\S+) \| (\S+) \| (\w+) \| (-?[0-9.]+) \| [0-9.]+ \| ([0-9.eE+]+) \|")


def own_rows(text):
    """{(cell, process, temperature): highest rate in MHz} of a toggle table."""
    out = {}
    for ln in text.splitlines():
        m = ROW.match(ln)
        if m:
            out[(m.group(1), m.group(3), float(m.group(4)))] = float(m.group(5))
    return out


def expected_clock(rows, cell, corner):
    per = 1e3 / rows[(cell, *CORNER_ROW[corner])]
    duty = float(SPEC["toggle"]["duty"])
    return {"min_period": per, "min_pulse_width_high": duty * per,
            "min_pulse_width_low": (1 - duty) * per}


def clock_problems(text, rows, cells=None):
    """Problems of the clock limits of every cell of a Liberty text against the toggle rows."""
    lib = liberty.parse(text)
    corner = next(c for c in CORNERS if liberty.library_name(SPEC, c) == lib.args[0])
    probs = []
    for g in lib.sub("cell"):
        cell = g.args[0]
        if cells is not None and cell not in cells:
            continue
        clk = g.one("pin", "CLK")
        for k, v in expected_clock(rows, cell, corner).items():
            got = clk.attr(k)
            if got is None or abs(float(got) - v) > 1e-5 * v:
                probs.append(f"{cell} {corner} CLK {k}: {got} vs the table's {v:.6g}")
    return probs


def test_case_table_is_up_to_date():
    """The committed test table is what its generator writes (but for its stamp line)."""
    strip = lambda t: [ln for ln in t.splitlines() if not ln.startswith("Made by")]  # noqa: E731
    assert strip(TABLE3.read_text()) == strip(make_toggle_three.text())


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_clock_limits_from_each_corners_row(cell):
    """characterise.clock_limits gives, at each Liberty corner, 1 / the highest rate of the
    row at that corner's process and temperature, the pulse widths duty x and (1 - duty) x that
    period; every row of the table differs, so another row, cell or corner is caught."""
    rows = own_rows(TABLE3.read_text())
    assert len(set(rows.values())) == len(rows), "the test table's rows must all differ"
    got = characterise.clock_limits(TABLE3, [cell], CORNERS, SPEC)[cell]
    for c in CORNERS:
        want = expected_clock(rows, cell, c)
        for k, v in want.items():
            assert abs(got[c][f"{k}_ns"] - v) <= 1e-9 * v, (c, k, got[c], v)
        others = [expected_clock(rows, x, c2)["min_period"] for (x, _, _) in rows
                  for c2 in CORNERS if (x, c2) != (cell, c)]
        assert all(abs(got[c]["min_period_ns"] - o) > 1e-6 for o in others
                   if o != want["min_period"])


def test_clock_limits_missing_cell_or_corner_fail(tmp_path):
    text = TABLE3.read_text()
    # a cell the table has no rows of (one the specification does not hold)
    with pytest.raises(characterise.CharError, match="nokit_div2: no row"):
        characterise.clock_limits(ROOT / "reports" / "toggle.md", ["nokit_div2"], CORNERS, SPEC)
    # every row of one cell cut out
    allcut = tmp_path / "allcut.md"
    allcut.write_text("\n".join(ln for ln in text.splitlines()
                                if not ln.startswith("| stqa_div2_1 |")) + "\n")
    with pytest.raises(toggle.ToggleError, match="stqa_div2_1 has no row"):
        characterise.clock_limits(allcut, ["stqa_div2_1"], CORNERS, SPEC)
    # one row missing (stqa_div2_1 at ss 125 C, the slow corner's)
    cut = tmp_path / "cut.md"
    cut.write_text("\n".join(ln for ln in text.splitlines()
                             if not ln.startswith("| stqa_div2_1 | div2 | ss | 125 |")) + "\n")
    assert cut.read_text() != text
    with pytest.raises(toggle.ToggleError, match="no row"):
        characterise.clock_limits(cut, ["stqa_div2_1"], CORNERS, SPEC)
    with pytest.raises(characterise.CharError, match="does not exist"):
        characterise.clock_limits(tmp_path / "none.md", ["stqa_div2_1"], CORNERS, SPEC)
    # a corner of the specification with no toggle process of its section and supply
    sp = copy.deepcopy(SPEC)
    sp["corners"]["slow"]["vdd_v"] = 0.99
    with pytest.raises(toggle.ToggleError, match="slow"):
        characterise.clock_limits(TABLE3, ["stqa_div2_1"], CORNERS, sp)


# ------------------------------------------------------------------ (1) the writer
def fake_results(kind, corner="typ"):
    """A results dict of the characteriser's form with distinct made-up numbers (rise and fall,
    the two clear phases, recovery and removal all differ)."""
    ch = SPEC["characterisation"]
    s, ld, cs = ch["slew_index_ns"], ch["load_index_pf"], ch["constraint_index_ns"]

    def tab(base, step_i, step_j):
        return [[base + step_i * i + step_j * j for j in range(len(ld))] for i in range(len(s))]

    def ctab(base):
        return [[base + 0.01 * i + 0.001 * j for j in range(len(cs))] for i in range(len(cs))]
    cv = SPEC["corners"][corner]
    r = {"corner": corner, "vdd": cv["vdd_v"], "temp": cv["temp_c"], "section": cv["section"],
         "slews": s, "loads": ld, "cslews": cs, "constraint_load_pf": ld[0], "bisect_iter": 12,
         "leakage_settle_us": 3000, "leakage_window_us": 500, "min_capacitance": ld[0],
         "max_capacitance": 0.0871,
         "cell_rise": tab(0.10, 0.011, 0.003), "cell_fall": tab(0.20, 0.013, 0.004),
         "rise_transition": tab(0.02, 0.005, 0.006), "fall_transition": tab(0.03, 0.007, 0.002)}

    def cap(a):
        return characterise.cap_summary([a, a * 1.1], [a * 0.9, a * 1.2])
    r["caps"] = {"CLK": cap(0.002)}
    r["max_transition"] = {"CLK": s[-1]}
    if kind == "dff":
        r["caps"]["D"] = cap(0.0015)
        r["max_transition"]["D"] = cs[-1]
        for k, b in (("setup", 0.05), ("hold", -0.02)):
            r[f"{k}_rise"], r[f"{k}_fall"] = ctab(b), ctab(b + 0.004)
        states = [f"{'' if a else '!'}CLK&{'' if b else '!'}D&{'' if c else '!'}Q"
                  for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    elif kind == "div2":
        states = [f"{'' if a else '!'}CLK&{'' if c else '!'}Q" for a in (0, 1) for c in (0, 1)]
    else:
        r["caps"]["RESET_B"] = cap(0.003)
        r["max_transition"]["RESET_B"] = cs[-1]
        r["clear_fall"], r["clear_fall_transition"] = tab(0.15, 0.012, 0.005), tab(0.04, 0.006, 0.003)
        r["recovery_rise"], r["removal_rise"] = ctab(0.031), ctab(0.077)
        states = ["!CLK&RESET_B&!Q", "!CLK&RESET_B&Q", "CLK&RESET_B&!Q", "CLK&RESET_B&Q",
                  "!CLK&!RESET_B&!Q", "CLK&!RESET_B&!Q"]
    r["leakage_states"] = {w: 100.0 + 7 * k for k, w in enumerate(states)}
    r["leakage_q_lost_us"] = {}
    r["cell_leakage_power"] = float(np.mean(list(r["leakage_states"].values())))
    return r


PROV = {"netlist": "cells/netlist/x.cdl", "netlist_title": "* x", "netlist_sha256": "0" * 64,
        "netlist_made_by": "test", "git": "test", "command": "test", "area_source": "test",
        "date": "test"}
CLOCK = {"min_period_ns": 0.3, "min_pulse_width_high_ns": 0.15, "min_pulse_width_low_ns": 0.15,
         "source": "test"}


def written(cell, r=None, area=18.144, clock=CLOCK):
    r = r or fake_results(KIND[cell])
    return r, liberty.parse(liberty.write_liberty(r, area, PROV, SPEC, cell, clock))


def _tables_equal(g, idx1, idx2, rows):
    i1, i2, vals = liberty.table(g)
    assert np.allclose(i1, idx1, rtol=1e-5) and np.allclose(i2, idx2, rtol=1e-5)
    assert np.allclose(vals, rows, rtol=2e-6), (g.name, vals, rows)


@pytest.mark.parametrize("cell", CASE_CELLS)
def test_writer_divider_groups_and_tables(cell):
    r, lib = written(cell)
    g = liberty.cell(lib, cell)
    ff = g.one("ff")
    assert ff.args == ["IQ", "IQN"] and ff.attr("clocked_on") == "CLK"
    assert ff.attr("next_state") == "IQN"
    assert ff.attr("clear") == ("!RESET_B" if KIND[cell] == "div2_reset" else None)
    pins = sorted(p.args[0] for p in g.sub("pin"))
    sup = {SPEC["supply"]["power_net"], SPEC["supply"]["ground_net"]}
    assert pins == sorted(p for p in SPEC["cells"][cell]["pins"] if p not in sup)
    q = g.one("pin", "Q")
    assert q.attr("function") == "IQ" and q.attr("direction") == "output"
    arc = liberty.timing(q, "CLK", "rising_edge")
    assert arc.attr("timing_sense") == "non_unate"
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        _tables_equal(arc.one(k), r["slews"], r["loads"], r[k])
    clk = g.one("pin", "CLK")
    assert clk.attr("clock") == "true"
    assert float(clk.attr("min_period")) == 0.3 and float(clk.attr("min_pulse_width_low")) == 0.15
    assert float(clk.attr("capacitance")) == pytest.approx(r["caps"]["CLK"]["capacitance"], 1e-5)
    assert float(clk.attr("rise_capacitance")) == pytest.approx(0.0022, 1e-5)   # the greatest
    assert float(clk.attr("fall_capacitance")) == pytest.approx(0.0024, 1e-5)
    when = [lp.attr("when") for lp in g.sub("leakage_power")]
    assert when == list(r["leakage_states"])
    assert float(g.attr("cell_leakage_power")) == pytest.approx(r["cell_leakage_power"], 1e-5)
    if KIND[cell] == "div2":
        assert len(q.sub("timing")) == 1
        return
    clr = liberty.timing(q, "RESET_B", "clear")
    assert clr.attr("timing_sense") == "positive_unate"
    assert [t.name for t in clr.groups] == ["cell_fall", "fall_transition"]
    _tables_equal(clr.one("cell_fall"), r["slews"], r["loads"], r["clear_fall"])
    _tables_equal(clr.one("fall_transition"), r["slews"], r["loads"], r["clear_fall_transition"])
    rb = g.one("pin", "RESET_B")
    assert rb.attr("direction") == "input" and rb.attr("clock") is None
    assert float(rb.attr("max_transition")) == r["max_transition"]["RESET_B"]
    for kind in ("recovery", "removal"):
        t = liberty.timing(rb, "CLK", f"{kind}_rising")
        assert [x.name for x in t.groups] == ["rise_constraint"]
        _tables_equal(t.one("rise_constraint"), r["cslews"], r["cslews"], r[f"{kind}_rise"])


def test_writer_flip_flop_keeps_its_groups():
    r, lib = written("stqa_tspc_dff_1")
    g = liberty.cell(lib, "stqa_tspc_dff_1")
    assert g.one("ff").attr("next_state") == "D" and g.one("ff").attr("clear") is None
    assert sorted(p.args[0] for p in g.sub("pin")) == ["CLK", "D", "Q"]
    d = g.one("pin", "D")
    for kind in ("setup", "hold"):
        t = liberty.timing(d, "CLK", f"{kind}_rising")
        _tables_equal(t.one("rise_constraint"), r["cslews"], r["cslews"], r[f"{kind}_rise"])
        _tables_equal(t.one("fall_constraint"), r["cslews"], r["cslews"], r[f"{kind}_fall"])
    assert float(g.one("pin", "CLK").attr("min_pulse_width_high")) == 0.15


def test_merge_adds_each_kinds_template():
    """A kind with its own CLK slews (spec characterisation.slew_index_ns_by_kind) has its own
    table template: the merged library defines every template its cells use, once."""
    texts = []
    for cell in ALL_CELLS:
        r = fake_results(KIND[cell])
        by_kind = SPEC["characterisation"].get("slew_index_ns_by_kind", {})
        if KIND[cell] in by_kind:
            n = len(by_kind[KIND[cell]])
            r["slews"] = by_kind[KIND[cell]]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "clear_fall", "clear_fall_transition"):
                if k in r:
                    r[k] = r[k][:n]
        texts.append(liberty.write_liberty(r, 1.0, PROV, SPEC, cell, CLOCK))
    lib = liberty.parse(characterise.merge_liberty(texts))
    names = [g.args[0] for g in lib.sub("lu_table_template")]
    assert len(names) == len(set(names))
    used = {t.args[0] for c in lib.sub("cell") for p in c.sub("pin") for tm in p.sub("timing")
            for t in tm.groups}
    assert used <= set(names), (used, names)
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for tm in p.sub("timing"):
                for t in tm.groups:
                    tpl = lib.one("lu_table_template", t.args[0])
                    i1, i2, _ = liberty.table(t)
                    assert i1 == liberty.numbers(tpl.cx("index_1")[0]), (c.args, t.name)
                    assert i2 == liberty.numbers(tpl.cx("index_2")[0]), (c.args, t.name)
    bad = [texts[0], texts[1].replace('index_2 ("0.0186,', 'index_2 ("0.0187,', 1)]
    with pytest.raises(characterise.CharError, match="differs"):
        characterise.merge_liberty(bad)


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_writer_refuses_without_clock_limits(cell):
    r = fake_results(KIND[cell])
    with pytest.raises(liberty.LibertyError, match="no clock limit"):
        liberty.write_liberty(r, 1.0, PROV, SPEC, cell, None)
    for k in ("min_period_ns", "min_pulse_width_high_ns", "min_pulse_width_low_ns"):
        bad = dict(CLOCK)
        del bad[k]
        with pytest.raises(liberty.LibertyError, match=k):
            liberty.write_liberty(r, 1.0, PROV, SPEC, cell, bad)


@pytest.mark.parametrize("area,text", [(18.144000000000002, "18.144"), (123.4567, "123.4567"),
                                       (1234.5678, "1234.5678"), (100.0001, "100.0001"),
                                       (99999.123456, "99999.123456"), (7.0, "7")])
def test_area_written_exactly(area, text):
    _, lib = written("stqa_tspc_div2_1", area=area)
    g = liberty.cell(lib, "stqa_tspc_div2_1")
    assert g.attr("area") == text and float(g.attr("area")) == pytest.approx(area, abs=1e-7)


@pytest.mark.parametrize("order", ["low_phase_slower", "high_phase_slower"])
def test_clear_table_is_the_greater_phase(order, tmp_path):
    """Div2ResetBench.assemble: each clear table point is the greater of its two CLK phases,
    with either phase the slower, point by point."""
    cell = "stqa_div2_1"
    b = characterise.Div2ResetBench(
        characterise.Corner("typ", SPEC["corners"]["typ"], stqa_spec.kit_root()),
        tmp_path / "dut.sp", tmp_path, SPEC, cell)
    res = {}
    for i, s in enumerate(b.slews):
        for j, ld in enumerate(b.loads):
            res[("delay", s, ld)] = {k: 0.1 for k in ("cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition")}
            slow, fast = 0.3 + i + j, 0.2 + i + j
            swap = (i + j) % 2 == (order == "high_phase_slower")
            res[("clear", s, ld)] = {0: {"cell_fall": fast if swap else slow,
                                         "fall_transition": 0.05 if swap else 0.06},
                                     1: {"cell_fall": slow if swap else fast,
                                         "fall_transition": 0.06 if swap else 0.05}}
    for kind in ("recovery", "removal"):
        for rs in b.cslews:
            for cs in b.cslews:
                res[(kind, rs, cs)] = {"value": 0.01, "ref_delay": 0.1}
    for n, rh in b.CLK_CAP_STATES:
        res[("capCLK", n, rh)] = (0.002, 0.002, n if rh else 0)
    for ck in (0, 1):
        for qv in (0, 1):
            res[("capRESET_B", ck, qv)] = (0.003, 0.003)
    for ck, qv, rb in b.LEAK_STATES:
        res[("leak", ck, qv, rb)] = {"power_pw": 1.0, "q_lost_us": None}
    r = b.assemble(res)
    for i in range(len(b.slews)):
        for j in range(len(b.loads)):
            assert r["clear_fall"][i][j] == 0.3 + i + j
            assert r["clear_fall_transition"][i][j] == 0.06
    assert r["max_transition"]["RESET_B"] == min(b.slews[-1], b.cslews[-1])


def test_divider_bench_refuses_wrong_pins(tmp_path):
    sp = copy.deepcopy(SPEC)
    sp["cells"]["stqa_div2_1"]["pins"] = ["Q", "RESET_B", "CLK", "VDD", "VSS"]
    corner = characterise.Corner("typ", SPEC["corners"]["typ"], stqa_spec.kit_root())
    with pytest.raises(characterise.CharError, match="not those of kind"):
        characterise.Div2ResetBench(corner, tmp_path / "dut.sp", tmp_path, sp, "stqa_div2_1")


# ------------------------------------------------------------------ (3) own decks
class Check:
    """This file's own benches for one divider cell at one corner (netlist: the cell's
    schematic or extracted netlist). Measurements are cached by their parameters."""

    def __init__(self, cell, corner, netlist, work):
        self.cell, self.corner = cell, corner
        self.kind = KIND[cell]
        cv = SPEC["corners"][corner]
        self.vdd, self.temp = float(cv["vdd_v"]), float(cv["temp_c"])
        kit = stqa_spec.kit_root()
        self.models = kit / SPEC["kit"]["models_dir"] / cv["models"]
        self.section = cv["section"]
        self.work = Path(work).resolve() / cell / corner
        self.run_dir = spice.prepare_run_dir(self.work)
        self.dut = self.work / "dut.sp"
        self.dut.write_text(spice.load_cell_netlist(netlist, cell, SPEC["cells"][cell]["pins"],
                                                    [SPEC["kit"]["nmos"], SPEC["kit"]["pmos"]]))
        self.k = float(SPEC["waveform"]["full_ramp_per_slew"])
        self.cache = {}
        self.n = 0

    def nets(self):
        return {"Q": "q", "CLK": "clk", "RESET_B": "rb", "VDD": "vdd", "VSS": "vss"}

    def sim(self, sources, load_pf, tstop_ns, step_ps, gear=False):
        self.n += 1
        name = f"chk{self.n}_{os.getpid()}"
        pins = " ".join(self.nets()[p] for p in SPEC["cells"][self.cell]["pins"])
        src = "\n".join(sources)
        if not any(x.startswith("VRB ") for x in sources):
            src += "\nVRB rb 0 0"   # RESET_B held low, or (div2) a node no pin uses
        deck = f"""* divider check {self.cell} {self.corner}
.lib '{self.models}' {self.section}
.include '{self.dut}'
.temp {self.temp}
VVDD vdd 0 {self.vdd}
VVSS vss 0 0
{src}
XDUT {pins} {self.cell}
CL q 0 {load_pf}p
{".option method=gear" if gear else ""}
.control
tran {min(step_ps, 1)}p {tstop_ns}n 0 {step_ps}p
write {name}.raw v(q) v(clk) v(rb) i(vvdd) i(vclk) i(vrb)
quit
.endc
.end
"""
        w = spice.run_deck(deck, self.run_dir, ["time", "v(q)", "v(clk)", "v(rb)", "i(vvdd)",
                                                "i(vclk)", "i(vrb)"], name=name)
        return {k: np.asarray(v) for k, v in w.items()}

    # -------- own measurements
    @staticmethod
    def xings(t, v, level):
        """[(time, +1/-1)] of v crossing level (linear interpolation)."""
        s = v - level
        out = []
        for i in np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]:
            f = s[i] / (s[i] - s[i + 1])
            out.append((t[i] + f * (t[i + 1] - t[i]), 1 if s[i + 1] > s[i] else -1))
        return out

    def first(self, t, v, level, sense, after):
        for tc, d in self.xings(t, v, level):
            if tc >= after and d == sense:
                return tc
        raise AssertionError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level} "
                             f"after {after}")

    def slew(self, t, v, sense, after):
        a = self.first(t, v, (0.2 if sense > 0 else 0.8) * self.vdd, sense, after)
        b = self.first(t, v, (0.8 if sense > 0 else 0.2) * self.vdd, sense, a)
        return b - a

    @staticmethod
    def at(t, v, time):
        return float(np.interp(time, t, v))

    def pwl(self, name, node, start, edges):
        """PWL source: start level, then [(t50_ns, full_ns)] toggles."""
        if not edges:
            return f"V{name} {node} 0 {start * self.vdd:g}"
        lv, pts = start, [(0.0, start)]
        for t50, full in edges:
            pts += [(t50 - full / 2, lv), (t50 + full / 2, 1 - lv)]
            lv = 1 - lv
        return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6f}n {v * self.vdd:g}" for t, v in pts) + ")"

    # -------- CLK -> Q
    def clock_arc(self, slew, load):
        key = ("clk", slew, load)
        if key not in self.cache:
            tr = slew * self.k
            half = tr + 0.6 + 15 * load
            per = 2 * half
            td = 0.3
            src = [f"VCLK clk 0 PULSE(0 {self.vdd} {td}n {tr}n {tr}n {half - tr}n {per}n)"]
            if self.kind == "div2_reset":
                src.append(self.pwl("RB", "rb", 0, [(0.1, 0.03)]))
            w = self.sim(src, load, td + 5 * per, 1)
            t, q = w["time"] * 1e9, w["v(q)"]
            out = {}
            for k in (3, 4):   # the fourth and fifth rising edges
                te = td + k * per + tr / 2
                tq, d = next((tc, d) for tc, d in self.xings(t, q, self.vdd / 2) if tc > te - tr / 2)
                tag = "rise" if d > 0 else "fall"
                out[f"cell_{tag}"] = tq - te
                out[f"{tag}_transition"] = self.slew(t, q, d, te - tr / 2)
            assert set(out) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}, \
                f"the two edges did not move Q both ways ({out})"
            self.cache[key] = out
        return self.cache[key]

    # -------- RESET_B -> Q
    def clear_arc(self, slew, load, clk_high):
        key = ("clear", slew, load, clk_high)
        if key not in self.cache:
            rf = slew * self.k
            s = 1.0 + 15 * load
            clk = [(0.5, 0.03)] + ([] if clk_high else [(0.5 + s, 0.03)])
            t_r = 0.5 + 2 * s + rf / 2
            src = [self.pwl("CLK", "clk", 0, clk), self.pwl("RB", "rb", 0, [(0.1, 0.03), (t_r, rf)])]
            w = self.sim(src, load, t_r + rf / 2 + s, 1)
            t, q = w["time"] * 1e9, w["v(q)"]
            assert self.at(t, q, t_r - rf / 2) > 0.9 * self.vdd, "Q not set before the reset"
            tq = self.first(t, q, self.vdd / 2, -1, t_r - rf / 2)
            self.cache[key] = {"cell_fall": tq - t_r,
                               "fall_transition": self.slew(t, q, -1, t_r - rf / 2)}
        return self.cache[key]

    # -------- recovery / removal trials
    def rr_trial(self, kind, rslew, cslew, offset):
        """True when the run at `offset` passes: recovery (offset = CLK 50 % - RESET_B 50 %):
        Q rises once after the edge, within 1.1 x the delay with RESET_B released 1 ns before,
        and ends high; removal (offset = RESET_B 50 % - CLK 50 %): Q stays below half VDD after
        the edge and ends low."""
        key = ("rr", kind, rslew, cslew, round(offset, 7))
        if key in self.cache:
            return self.cache[key]
        cf, rf = cslew * self.k, rslew * self.k
        t_c = 2.0 + cf / 2 + rf
        t_rb = t_c - offset if kind == "recovery" else t_c + offset
        src = [self.pwl("CLK", "clk", 0, [(0.3, 0.03), (0.8, 0.03), (t_c, cf)]),
               self.pwl("RB", "rb", 0, [(t_rb, rf)])]
        w = self.sim(src, SPEC["characterisation"]["load_index_pf"][0],
                     max(t_c + cf / 2, t_rb + rf / 2) + 1.0, 5)
        t, q = w["time"] * 1e9, w["v(q)"]
        assert self.at(t, q, t_c - cf / 2) < 0.1 * self.vdd, "Q not 0 before the edge"
        xs = [(tc, d) for tc, d in self.xings(t, q, self.vdd / 2) if tc >= t_c - cf / 2]
        end = q[-1]
        if kind == "removal":
            ok = not xs and end < 0.1 * self.vdd
        else:
            ok = len(xs) == 1 and xs[0][1] > 0 and end > 0.9 * self.vdd
            if ok:
                ref = self.rr_ref(rslew, cslew)
                ok = xs[0][0] - t_c <= 1.1 * ref
        self.cache[key] = ok
        return ok

    def rr_ref(self, rslew, cslew):
        key = ("rr_ref", rslew, cslew)
        if key not in self.cache:
            cf, rf = cslew * self.k, rslew * self.k
            t_c = 2.0 + cf / 2 + rf
            src = [self.pwl("CLK", "clk", 0, [(0.3, 0.03), (0.8, 0.03), (t_c, cf)]),
                   self.pwl("RB", "rb", 0, [(t_c - 1.0, rf)])]
            w = self.sim(src, SPEC["characterisation"]["load_index_pf"][0], t_c + cf / 2 + 1.0, 5)
            t, q = w["time"] * 1e9, w["v(q)"]
            self.cache[key] = self.first(t, q, self.vdd / 2, 1, t_c - cf / 2) - t_c
        return self.cache[key]

    # -------- pin capacitance: charge of the pin's source over its ramp + 0.3 ns, / VDD
    def cap(self, pin, state):
        key = ("cap", pin, state)
        if key in self.cache:
            return self.cache[key]
        f = SPEC["characterisation"]["slew_index_ns"][0] * self.k
        if pin == "CLK":
            pulses, rb_high = state
            clk = [e for k in range(pulses) for e in ((0.5 + k, f), (1.0 + k, f))]
            t1 = 0.5 + pulses + 0.6
            clk += [(t1, f), (t1 + 1.0, f)]
            rb = [(0.1, 0.03)] if rb_high else []
            src = [self.pwl("CLK", "clk", 0, clk), self.pwl("RB", "rb", 0, rb)]
            cur = "i(vclk)"
        else:
            clk_v, q_v = state
            n = 1 if q_v else (2 if clk_v else 0)
            clk = [e for k in range(n) for e in ((0.5 + k, f), (1.0 + k, f))]
            if clk_v:
                clk = clk[:-1]
            t1 = 0.5 + n + 0.6
            src = [self.pwl("CLK", "clk", 0, clk),
                   self.pwl("RB", "rb", 0, [(0.1, 0.03), (t1, f), (t1 + 1.0, f)])]
            cur = "i(vrb)"
        w = self.sim(src, SPEC["characterisation"]["load_index_pf"][0], t1 + 1.0 + f + 0.4, 1)
        t, i = w["time"] * 1e9, w[cur]

        def charge(a, b):
            m = (t >= a) & (t <= b)
            return float(np.trapezoid(i[m], t[m] * 1e-9))
        first = -charge(t1 - f / 2, t1 + f / 2 + 0.3) / self.vdd * 1e12
        second = charge(t1 + 1.0 - f / 2, t1 + 1.0 + f / 2 + 0.3) / self.vdd * 1e12
        # CLK rises first; RESET_B falls first
        self.cache[key] = (first, second) if pin == "CLK" else (-second, -first)
        return self.cache[key]

    def cap_states(self, pin):
        if pin == "RESET_B":
            return [(c, q) for c in (0, 1) for q in (0, 1)]
        if self.kind == "div2":
            return [(1, False), (2, False)]
        return [(0, True), (1, True), (1, False)]

    # -------- settled leakage
    def leak(self, when):
        key = ("leak", when)
        if key in self.cache:
            return self.cache[key]
        st = {}
        for term in when.split("&"):
            st[term.lstrip("!")] = 0 if term.startswith("!") else 1
        ch = SPEC["characterisation"]
        f = ch["slew_index_ns"][0] * self.k
        rb_v = st.get("RESET_B", 1)
        start = 0.5
        rb = []
        if self.kind == "div2_reset" and rb_v:
            rb = [(0.1, 0.03)]
        if self.kind == "div2":
            # Q after the first rising edge from the power-up state (same start, short run)
            w = self.sim([self.pwl("CLK", "clk", 0, [(start, f)])], ch["load_index_pf"][0], 1.5, 1)
            first = int(self.at(w["time"] * 1e9, w["v(q)"], 1.45) > self.vdd / 2)
            n = 3 if st["Q"] == first else 2
        else:
            n = (3 if st["Q"] else 2) if rb_v else 2
        clk = [e for k in range(n) for e in ((start + 2 * k, f), (start + 2 * k + 1, f))]
        if st["CLK"]:
            clk = clk[:-1]
        hold = float(ch["leakage_settle_us"]) * 1e3
        win = float(ch["leakage_window_us"]) * 1e3
        src = [self.pwl("CLK", "clk", 0, clk), self.pwl("RB", "rb", 0, rb)]
        w = self.sim(src, ch["load_index_pf"][0], hold + 1.0, float(ch["leakage_max_step_ps"]),
                     gear=True)
        t = w["time"] * 1e9
        set_at = clk[-1][0] + 1.0 + f
        assert abs(self.at(t, w["v(q)"], set_at) - st["Q"] * self.vdd) < 0.1 * self.vdd, \
            f"leakage state {when} not reached"
        p = -(self.vdd * w["i(vvdd)"] + w["v(clk)"] * w["i(vclk)"] + w["v(rb)"] * w["i(vrb)"])

        def mean(a, b):
            m = (t >= a) & (t <= b)
            return float(np.trapezoid(p[m], t[m]) / (t[m][-1] - t[m][0])) * 1e12
        last, before = mean(hold - win, hold), mean(hold - 2 * win, hold - win)
        assert abs(last - before) <= float(ch["leakage_settle_rel"]) * abs(last), \
            f"leakage state {when} not settled ({before} then {last} pW)"
        self.cache[key] = last
        return last


def points(n1, n2):
    """The four corners and the centre of an n1 x n2 table."""
    return [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2)]


def check(text, cell, ck, rows=None, parts=("function", "limits", "clock", "delay", "clear",
                                           "constraint", "capacitance", "leakage")):
    """Problems of a divider's Liberty entries against the bench `ck` (empty: agrees)."""
    lib = liberty.parse(text)
    g = liberty.cell(lib, cell)
    probs = []
    reset = ck.kind == "div2_reset"
    q = g.one("pin", "Q")
    if "function" in parts:
        ff = g.one("ff")
        want = {"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B" if reset else None}
        for k, v in want.items():
            if ff.attr(k) != v:
                probs.append(f"function: ff {k} is {ff.attr(k)}, not {v}")
        if q.attr("function") != "IQ":
            probs.append(f"function: Q is {q.attr('function')}")
        arcs = sorted((t.attr("related_pin"), t.attr("timing_type"), t.attr("timing_sense"))
                      for t in q.sub("timing"))
        want_arcs = [("CLK", "rising_edge", "non_unate")] + (
            [("RESET_B", "clear", "positive_unate")] if reset else [])
        if arcs != sorted(want_arcs):
            probs.append(f"function: Q's arcs {arcs}, not {want_arcs}")
        if reset:
            rb_arcs = sorted((t.attr("related_pin"), t.attr("timing_type"),
                              tuple(x.name for x in t.groups)) for t in g.one("pin", "RESET_B").sub("timing"))
            want_rb = [("CLK", "recovery_rising", ("rise_constraint",)),
                       ("CLK", "removal_rising", ("rise_constraint",))]
            if rb_arcs != want_rb:
                probs.append(f"function: RESET_B's arcs {rb_arcs}, not {want_rb}")
    clk_arc = liberty.timing(q, "CLK", "rising_edge")
    i1, i2, _ = liberty.table(clk_arc.one("cell_rise"))
    if "clock" in parts and rows is not None:
        probs += [f"clock: {p}" for p in clock_problems(text, rows, [cell])]
    if "limits" in parts:
        clk = g.one("pin", "CLK")
        if float(clk.attr("max_transition")) != i1[-1]:
            probs.append(f"limits: CLK max_transition {clk.attr('max_transition')} vs {i1[-1]}")
        if float(q.attr("min_capacitance")) != i2[0]:
            probs.append(f"limits: Q min_capacitance {q.attr('min_capacitance')} vs {i2[0]}")
        trs = [liberty.table(clk_arc.one(k))[2] for k in ("rise_transition", "fall_transition")]
        if reset:
            trs.append(liberty.table(liberty.timing(q, "RESET_B", "clear").one("fall_transition"))[2])
            rb = g.one("pin", "RESET_B")
            rmax = liberty.table(liberty.timing(rb, "CLK", "recovery_rising").one("rise_constraint"))[0][-1]
            if float(rb.attr("max_transition")) != min(i1[-1], rmax):
                probs.append(f"limits: RESET_B max_transition {rb.attr('max_transition')}")
        limit = min(float(p.attr("max_transition")) for p in g.sub("pin")
                    if p.attr("direction") == "input")
        worst = [max(tab[i][j] for tab in trs for i in range(len(i1))) for j in range(len(i2))]
        mc = i2[-1]
        for j in range(1, len(i2)):
            if worst[j] > limit:
                mc = i2[j - 1] + (limit - worst[j - 1]) / (worst[j] - worst[j - 1]) * (i2[j] - i2[j - 1])
                break
        if abs(float(q.attr("max_capacitance")) - mc) > 1e-5 * mc:
            probs.append(f"limits: Q max_capacitance {q.attr('max_capacitance')} vs {mc:.6g}")
    # (name, table value, bench value, the bench value of the other edge or phase, or None):
    # the table must be within the tolerance of its own figure and, where the two figures
    # differ, nearer to its own than to the other's (a swapped edge, or the lesser clear phase
    # for the greater, is caught even where the two are closer than the tolerance)
    jobs = []
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    if "delay" in parts:
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            _, _, vals = liberty.table(clk_arc.one(k))
            for i, j in points(len(i1), len(i2)):
                jobs.append((lambda k=k, i=i, j=j, v=vals[i][j]:
                             (f"{k} at ({i1[i]:g}, {i2[j]:g})", v, ck.clock_arc(i1[i], i2[j])[k],
                              ck.clock_arc(i1[i], i2[j])[other[k]])))
    if "clear" in parts and reset:
        clr = liberty.timing(q, "RESET_B", "clear")
        for k in ("cell_fall", "fall_transition"):
            _, _, vals = liberty.table(clr.one(k))
            for i, j in points(len(i1), len(i2)):
                jobs.append((lambda k=k, i=i, j=j, v=vals[i][j]: (
                    f"clear {k} at ({i1[i]:g}, {i2[j]:g})", v,
                    max(ck.clear_arc(i1[i], i2[j], h)[k] for h in (False, True)),
                    min(ck.clear_arc(i1[i], i2[j], h)[k] for h in (False, True)))))
    for name, v, m, o in _pool(jobs):
        if not within(v, m):
            probs.append(f"{name}: table {v:.6g} vs bench {m:.6g}")
        elif o != m and not abs(v - m) < abs(v - o):
            probs.append(f"{name}: table {v:.6g} nearer the bench's other figure {o:.6g} than "
                         f"its own {m:.6g}")
    if "constraint" in parts and reset:
        rb = g.one("pin", "RESET_B")
        tj = []
        for kind in ("recovery", "removal"):
            c1, c2, vals = liberty.table(liberty.timing(rb, "CLK", f"{kind}_rising").one("rise_constraint"))
            for i, j in points(len(c1), len(c2)):
                v = vals[i][j]
                tol = max(TOL["rel"] * abs(v), TOL["abs_ns"])
                tj.append((lambda kind=kind, i=i, j=j, v=v, tol=tol:
                           (f"{kind} at ({c1[i]:g}, {c2[j]:g}) = {v:.6g}",
                            ck.rr_trial(kind, c1[i], c2[j], v + tol),
                            ck.rr_trial(kind, c1[i], c2[j], v - tol))))
        for name, above, below in _pool(tj):
            if not above:
                probs.append(f"{name}: fails at the value + tol")
            if below:
                probs.append(f"{name}: passes at the value - tol")
    if "capacitance" in parts:
        for pin in (["CLK", "RESET_B"] if reset else ["CLK"]):
            pg = g.one("pin", pin)
            got = _pool([(lambda s=s, pin=pin: ck.cap(pin, s)) for s in ck.cap_states(pin)])
            rise, fall = [x[0] for x in got], [x[1] for x in got]
            # the greatest over the states, nearer it than the least where they differ; the
            # ranges (least, greatest)
            for k, vals in (("rise_capacitance", rise), ("fall_capacitance", fall)):
                v, m, o = float(pg.attr(k)), max(vals), min(vals)
                if not within(v, m, {"rel": TOL["rel"], "abs_ns": 0}):
                    probs.append(f"capacitance: {pin} {k} {pg.attr(k)} vs bench {m:.6g}")
                elif o != m and not abs(v - m) < abs(v - o):
                    probs.append(f"capacitance: {pin} {k} {pg.attr(k)} nearer the least state "
                                 f"{o:.6g} than the greatest {m:.6g}")
                rng = [float(x) for x in liberty.numbers(pg.cx(f"{k}_range")[0]
                                                         + " " + pg.cx(f"{k}_range")[1])]
                for x, y, what in ((rng[0], o, "least"), (rng[1], m, "greatest")):
                    if not within(x, y, {"rel": TOL["rel"], "abs_ns": 0}):
                        probs.append(f"capacitance: {pin} {k}_range {what} {x:.6g} vs bench {y:.6g}")
    if "leakage" in parts:
        states = [(lp.attr("when"), float(lp.attr("value"))) for lp in g.sub("leakage_power")]
        want = (["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"] if not reset else
                ["!CLK&!RESET_B&!Q", "!CLK&RESET_B&!Q", "!CLK&RESET_B&Q", "CLK&!RESET_B&!Q",
                 "CLK&RESET_B&!Q", "CLK&RESET_B&Q"])
        if sorted(w for w, _ in states) != want:
            probs.append(f"leakage: states {sorted(w for w, _ in states)}, not {want}")
        else:
            got = _pool([(lambda w=w: ck.leak(w)) for w, _ in states])
            for (w, v), m in zip(states, got):
                if not within(v, m, {"rel": TOL["rel"], "abs_ns": 0}):
                    probs.append(f"leakage: {w} {v:.6g} vs bench {m:.6g} pW")
            mean = float(g.attr("cell_leakage_power"))
            if not within(mean, float(np.mean(got)), {"rel": TOL["rel"], "abs_ns": 0}):
                probs.append(f"leakage: cell_leakage_power {mean:.6g} vs bench {np.mean(got):.6g}")
    return probs


def _pool(fns):
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as ex:
        return list(ex.map(lambda f: f(), fns))


# ------------------------------------------------------------------ the case Liberty and its damages
CASE_NETLIST = {c: ROOT / "cells" / "netlist" / f"{c}.cdl" for c in CASE_CELLS}


@pytest.fixture(scope="module")
def case_checks(tmp_path_factory):
    w = tmp_path_factory.mktemp("divcheck")
    return {c: Check(c, "typ", CASE_NETLIST[c], w) for c in CASE_CELLS}


@pytest.fixture(scope="module")
def case_results(case_checks):
    text = CASE_LIB.read_text()
    rows = own_rows(TABLE3.read_text())
    return {c: check(text, c, case_checks[c], rows) for c in CASE_CELLS}


def test_case_liberty_is_of_the_schematics():
    text = CASE_LIB.read_text()
    for c in CASE_CELLS:
        m = re.search(rf"cell {c}, characterised.*?Netlist: (\S+) \(content sha256 ([0-9a-f]{{16}})",
                      text, re.S)
        assert m and m.group(1) == f"cells/netlist/{c}.cdl", c
        assert spice.netlist_digest(CASE_NETLIST[c]).startswith(m.group(2)), \
            f"{c}'s schematic changed since the case Liberty was made"


@pytest.mark.parametrize("cell", CASE_CELLS)
def test_case_liberty_agrees_with_the_schematic(cell, case_results):
    assert not case_results[cell], "\n".join(case_results[cell])


# ---- damages: text edits scoped to one cell, pin, timing group and table
def _span(text, start_pat, at=0):
    """(start, end) of the group whose header matches start_pat at or after index at."""
    m = re.compile(start_pat).search(text, at)
    assert m, start_pat
    depth, i = 0, text.index("{", m.start())
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return m.start(), k + 1
    raise AssertionError("unbalanced")


def _timing_span(text, cell, pin, related, ttype):
    c0, c1 = _span(text, rf"  cell \({cell}\) \{{")
    p0, p1 = _span(text, rf"    pin \({pin}\) \{{", c0)
    k = p0
    while True:
        t0, t1 = _span(text, r"      timing \(\) \{", k)
        assert t1 <= p1, (cell, pin, related, ttype)
        body = text[t0:t1]
        if f'related_pin : "{related}";' in body and f"timing_type : {ttype};" in body:
            return t0, t1
        k = t1


def edit_table(text, cell, pin, related, ttype, table, fn):
    t0, t1 = _timing_span(text, cell, pin, related, ttype)
    g0, g1 = _span(text, rf"        {table} \(", t0)
    grp = text[g0:g1]
    lib = liberty.parse("library (x) {\n" + grp + "\n}\n")
    _, _, rows = liberty.table(lib.groups[0])
    new = fn([list(r) for r in rows])
    body = "\n".join("          \"" + ", ".join(f"{v:.6g}" for v in r) + "\"" +
                     (", \\" if k < len(new) - 1 else " \\") for k, r in enumerate(new))
    grp2 = re.sub(r"values \( \\\n.*?\n\s*\);", lambda m: "values ( \\\n" + body + "\n        );",
                  grp, flags=re.S)
    assert grp2 != grp
    return text[:g0] + grp2 + text[g1:]


def set_points(rows, pts, fn):
    for i, j in pts:
        rows[i][j] = fn(rows[i][j], i, j)
    return rows


def swap_tables(text, cell, pin, related, ttype, a, b):
    t0, t1 = _timing_span(text, cell, pin, related, ttype)
    seg = text[t0:t1]
    seg2 = seg.replace(f" {a} (", " @A@ (").replace(f" {b} (", f" {a} (").replace(" @A@ (", f" {b} (")
    assert seg2 != seg
    return text[:t0] + seg2 + text[t1:]


def edit_in(text, cell, pin, old, new):
    c0, c1 = _span(text, rf"  cell \({cell}\) \{{")
    if pin:
        c0, c1 = _span(text, rf"    pin \({pin}\) \{{", c0)
    seg = text[c0:c1]
    assert old in seg, (cell, pin, old)
    return text[:c0] + seg.replace(old, new, 1) + text[c1:]


def scale_attr(text, cell, pin, attr, k):
    c0, c1 = _span(text, rf"  cell \({cell}\) \{{")
    if pin:
        c0, c1 = _span(text, rf"    pin \({pin}\) \{{", c0)
    seg = text[c0:c1]
    seg2 = re.sub(rf"(\n\s*{attr} : )([-0-9.eE+]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g};",
                  seg, count=1)
    assert seg2 != seg
    return text[:c0] + seg2 + text[c1:]


ALL = [(0, 0), (0, 6), (5, 0), (5, 6), (3, 3)]
TSPC, STAT = "stqa_tspc_div2_1", "stqa_div2_1"


def _lesser_clear(text, ck):
    """The clear table's checked points replaced by the lesser of the two CLK phases."""
    ch = SPEC["characterisation"]
    s, ld = ch["slew_index_ns"], ch["load_index_pf"]
    return edit_table(text, STAT, "Q", "RESET_B", "clear", "cell_fall", lambda rows: set_points(
        rows, ALL, lambda v, i, j: min(ck[STAT].clear_arc(s[i], ld[j], h)["cell_fall"]
                                       for h in (False, True))))


def _largest(text, cell, ttype):
    c0, c1 = _timing_span(text, cell, "RESET_B", "CLK", ttype)
    lib = liberty.parse("library (x) {\n" + text[c0:c1].replace("timing () {", "timing (t) {", 1) + "\n}\n")
    _, _, rows = liberty.table(lib.groups[0].one("rise_constraint"))
    return max(((i, j) for i in range(3) for j in range(3)), key=lambda p: rows[p[0]][p[1]])


def _other_corner_min_period(text):
    """stqa_div2_1's typ min_period replaced by the slow row's figure."""
    other = expected_clock(own_rows(TABLE3.read_text()), STAT, "slow")["min_period"]
    now = re.search(r"min_period : [-0-9.eE+]+;", text[text.index(f"cell ({STAT})"):]).group(0)
    return edit_in(text, STAT, "CLK", now, f"min_period : {other:.6g};")


DAMAGES = {
    # name: (function(text, checks) -> damaged text, part that must fail, words the problem names)
    # (the damaged cell: DAMAGED_CELL below)
    "cell_rise_x2": (lambda t, ck: edit_table(t, TSPC, "Q", "CLK", "rising_edge", "cell_rise",
                                              lambda r: set_points(r, [(0, 0)], lambda v, i, j: 2 * v)),
                     "delay", "cell_rise at (0.0186, 0.001)"),
    "cell_fall_half": (lambda t, ck: edit_table(t, STAT, "Q", "CLK", "rising_edge", "cell_fall",
                                                lambda r: set_points(r, [(3, 3)], lambda v, i, j: v / 2)),
                       "delay", "cell_fall at (0.174, 0.0234)"),
    "clock_edges_swapped": (lambda t, ck: swap_tables(t, TSPC, "Q", "CLK", "rising_edge",
                                                      "cell_rise", "cell_fall"), "delay", "cell_"),
    "clock_edges_swapped_static": (lambda t, ck: swap_tables(t, STAT, "Q", "CLK", "rising_edge",
                                                             "cell_rise", "cell_fall"),
                                   "delay", "nearer the bench's other figure"),
    "transitions_swapped": (lambda t, ck: swap_tables(t, STAT, "Q", "CLK", "rising_edge",
                                                      "rise_transition", "fall_transition"),
                            "delay", "_transition"),
    "clear_x2": (lambda t, ck: edit_table(t, STAT, "Q", "RESET_B", "clear", "cell_fall",
                                          lambda r: set_points(r, [(5, 6)], lambda v, i, j: 2 * v)),
                 "clear", "clear cell_fall"),
    "clear_lesser_phase": (lambda t, ck: _lesser_clear(t, ck), "clear", "clear cell_fall"),
    "clear_sense_negative": (lambda t, ck: edit_in(t, STAT, "Q", "timing_sense : positive_unate;",
                                                   "timing_sense : negative_unate;"),
                             "function", "Q's arcs"),
    "clear_as_preset": (lambda t, ck: edit_in(t, STAT, "Q", "timing_type : clear;",
                                              "timing_type : preset;"), "function", "Q's arcs"),
    "clock_sense_positive": (lambda t, ck: edit_in(t, TSPC, "Q", "timing_sense : non_unate;",
                                                   "timing_sense : positive_unate;"),
                             "function", "Q's arcs"),
    "recovery_x2": (lambda t, ck: edit_table(t, STAT, "RESET_B", "CLK", "recovery_rising",
                                             "rise_constraint", lambda r: set_points(
                                                 r, [_largest(t, STAT, "recovery_rising")],
                                                 lambda v, i, j: 2 * v)), "constraint", "recovery"),
    "removal_half": (lambda t, ck: edit_table(t, STAT, "RESET_B", "CLK", "removal_rising",
                                              "rise_constraint", lambda r: set_points(
                                                  r, [_largest(t, STAT, "removal_rising")],
                                                  lambda v, i, j: v / 2)), "constraint", "removal"),
    "recovery_removal_exchanged": (
        lambda t, ck: edit_in(edit_in(edit_in(t, STAT, "RESET_B", "timing_type : recovery_rising;",
                                              "timing_type : @R@;"), STAT, "RESET_B",
                                      "timing_type : removal_rising;", "timing_type : recovery_rising;"),
                              STAT, "RESET_B", "timing_type : @R@;", "timing_type : removal_rising;"),
        "constraint", "re"),
    "clk_cap_x2": (lambda t, ck: scale_attr(t, TSPC, "CLK", "rise_capacitance", 2), "capacitance",
                   "CLK rise_capacitance"),
    "reset_cap_half": (lambda t, ck: scale_attr(t, STAT, "RESET_B", "fall_capacitance", 0.5),
                       "capacitance", "RESET_B fall_capacitance"),
    "clk_fall_cap_least": (lambda t, ck: edit_in(
        t, TSPC, "CLK", re.search(r"fall_capacitance : [-0-9.eE+]+;", _cell_text(t, TSPC)).group(0),
        "fall_capacitance : " + re.search(r"fall_capacitance_range \(([-0-9.eE+]+),",
                                          _cell_text(t, TSPC)).group(1) + ";"),
        "capacitance", "CLK fall_capacitance"),
    "reset_fall_cap_least": (lambda t, ck: edit_in(
        t, STAT, "RESET_B", re.search(r"fall_capacitance : [-0-9.eE+]+;",
                                      _cell_text(t, STAT).split("pin (RESET_B)")[1]).group(0),
        "fall_capacitance : " + re.search(r"fall_capacitance_range \(([-0-9.eE+]+),",
                                          _cell_text(t, STAT).split("pin (RESET_B)")[1]).group(1)
        + ";"), "capacitance", "RESET_B fall_capacitance"),
    "leakage_x2": (lambda t, ck: scale_attr(t, STAT, None, "value", 2), "leakage", "leakage:"),
    "leakage_states_swapped": (
        lambda t, ck: edit_in(edit_in(edit_in(t, TSPC, None, 'when : "CLK&Q";', 'when : "@W@";'),
                                      TSPC, None, 'when : "!CLK&Q";', 'when : "CLK&Q";'),
                              TSPC, None, 'when : "@W@";', 'when : "!CLK&Q";'), "leakage", "CLK&Q"),
    "next_state_iq": (lambda t, ck: edit_in(t, TSPC, None, 'next_state : "IQN";', 'next_state : "IQ";'),
                      "function", "next_state"),
    "clear_missing": (lambda t, ck: edit_in(t, STAT, None, '      clear : "!RESET_B";\n', ""),
                      "function", "clear"),
    "min_period_of_another_corner": (lambda t, ck: _other_corner_min_period(t), "clock",
                                     "min_period"),
    "max_capacitance_x2": (lambda t, ck: scale_attr(t, STAT, "Q", "max_capacitance", 2), "limits",
                           "max_capacitance"),
}


def _cell_text(text, cell):
    a, b = _span(text, rf"  cell \({cell}\) \{{")
    return text[a:b]


@pytest.mark.parametrize("name", sorted(DAMAGES))
def test_damage_is_caught(name, case_checks, case_results):
    """Each damage on a copy of the case Liberty fails the check of its part, naming the damaged
    entry; the undamaged case passed the same part (case_results)."""
    text = CASE_LIB.read_text()
    fn, part, words = DAMAGES[name]
    bad = fn(text, case_checks)
    assert bad != text
    rows = own_rows(TABLE3.read_text())
    # the damaged cell: the one whose group changed
    cell = next(c for c in CASE_CELLS if _cell_text(bad, c) != _cell_text(text, c))
    assert all(_cell_text(bad, c) == _cell_text(text, c) for c in CASE_CELLS if c != cell)
    probs = check(bad, cell, case_checks[cell], rows, parts=(part,))
    assert probs and any(words in p for p in probs), (name, probs)
    assert not case_results[cell], case_results[cell]


# ------------------------------------------------------------------ the committed Liberty
@pytest.fixture(scope="module")
def makefile_netlists():
    env = dict(os.environ, PYTHON_EXE=PY)
    p = subprocess.run(["make", "--no-print-directory", "-s", "char-netlist"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, f"make char-netlist failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"
    paths = [ROOT / ln.strip() for ln in p.stdout.strip().splitlines()[-len(KIND):]]
    return {c: paths[k] for k, c in enumerate(stqa_spec.cells(SPEC))}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_holds_every_cell_with_its_clock_limits(corner):
    text = (ROOT / SPEC["corners"][corner]["liberty"]).read_text()
    lib = liberty.parse(text)
    assert [g.args[0] for g in lib.sub("cell")] == stqa_spec.cells(SPEC)
    rows = own_rows((ROOT / "reports" / "toggle.md").read_text())
    assert not clock_problems(text, rows)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_dividers_agree_with_the_netlist(corner, makefile_netlists, tmp_path_factory):
    text = (ROOT / SPEC["corners"][corner]["liberty"]).read_text()
    rows = own_rows((ROOT / "reports" / "toggle.md").read_text())
    w = tmp_path_factory.mktemp(f"committed_{corner}")
    probs = []
    for c in DIVIDERS:
        # leakage is re-simulated at typ only (3 ms runs); every other part at every corner
        parts = ("function", "limits", "clock", "delay", "clear", "constraint", "capacitance") + \
            (("leakage",) if corner == "typ" else ())
        probs += [f"{c}: {p}" for p in check(text, c, Check(c, corner, makefile_netlists[c], w),
                                            rows, parts)]
    assert not probs, "\n".join(probs)


# ------------------------------------------------------------------ (5) OpenSTA reads the Liberty
def sta_read(path, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {{{path}}}\n"
                   "foreach c [get_lib_cells */*] { puts \"CELL [get_full_name $c]\" }\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=300)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("which", ["case"] + CORNERS)
def test_opensta_reads_the_liberty(which, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed: the read check cannot run"
    path = CASE_LIB if which == "case" else ROOT / SPEC["corners"][which]["liberty"]
    rc, out = sta_read(path, tmp_path)
    assert rc == 0 and not re.search(r"(?i)\b(error|warning)\b", out), out
    cells = [ln.split("/", 1)[1] for ln in out.splitlines() if ln.startswith("CELL ")]
    want = CASE_CELLS if which == "case" else stqa_spec.cells(SPEC)
    assert sorted(cells) == sorted(want), out


@pytest.mark.parametrize("garble", ["truncated", "unknown_timing_type"])
def test_opensta_read_check_fails_on_a_garbled_liberty(garble, tmp_path):
    """The read check above fails on a truncated file (OpenSTA: syntax error) and on an
    unknown timing type (OpenSTA: a warning, exit 0)."""
    assert shutil.which("sta"), "OpenSTA (sta) is not installed: the read check cannot run"
    text = CASE_LIB.read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text[: len(text) // 2] if garble == "truncated"
                   else text.replace("timing_type : clear;", "timing_type : nokit_clear;", 1))
    rc, out = sta_read(bad, tmp_path)
    assert rc != 0 or re.search(r"(?i)\b(error|warning)\b", out), out


def _sta_clock_checks(cell, per, tmp_path):
    """OpenSTA's min_period and min_pulse_width report lines of one instance u of `cell` with
    a 50 % duty clock of period `per` on CLK (the case Liberty)."""
    assert shutil.which("sta"), "OpenSTA (sta) is not installed: the check cannot run"
    ports = {"Q": "q", "CLK": "clk", "RESET_B": "rb"}
    pins = [p for p in SPEC["cells"][cell]["pins"] if p in ports]
    (tmp_path / "top.v").write_text(
        "module top (" + ", ".join(ports[p] for p in pins) + ");\n"
        + "".join(f"  {'output' if p == 'Q' else 'input'} {ports[p]};\n" for p in pins)
        + f"  {cell} u (" + ", ".join(f".{p}({ports[p]})" for p in pins) + ");\nendmodule\n")
    tcl = tmp_path / "mp.tcl"
    tcl.write_text(f"read_liberty {{{CASE_LIB}}}\nread_verilog {{{tmp_path / 'top.v'}}}\n"
                   f"link_design top\ncreate_clock -name c -period {per:.6f} [get_ports clk]\n"
                   "report_check_types -min_period -min_pulse_width -digits 4\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=300)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"(?i)\b(error|warning)\b", out), out
    lines = [ln.split() for ln in out.splitlines() if ln.startswith("u/CLK")]
    period = [ln for ln in lines if ln[1] not in ("(high)", "(low)")]
    width = [ln for ln in lines if ln[1] in ("(high)", "(low)")]
    assert len(period) == 1 and len(width) == 1, out
    return period[0], width[0], out


def _case_clock(cell, attr):
    g = liberty.cell(liberty.parse(CASE_LIB.read_text()), cell)
    return float(g.one("pin", "CLK").attr(attr))


@pytest.mark.parametrize("cell", CASE_CELLS)
@pytest.mark.parametrize("factor,violated", [(0.95, True), (1.05, False)])
def test_opensta_applies_min_period(cell, factor, violated, tmp_path):
    """OpenSTA reads the clock pin's min_period: a clock 5 % faster than it violates the
    period check on the divider's CLK, 5 % slower does not."""
    mp = _case_clock(cell, "min_period")
    period, _, out = _sta_clock_checks(cell, mp * factor, tmp_path)
    assert abs(float(period[2]) - mp) <= 1e-4 and ("(VIOLATED)" in period) == violated, out


@pytest.mark.parametrize("factor,violated", [(0.95, True), (1.05, False)])
def test_opensta_applies_min_pulse_width(factor, violated, tmp_path):
    """stqa_div2_1: a 50 % duty clock 5 % faster than min_period has phases shorter than
    min_pulse_width_high/low and violates the pulse-width check; 5 % slower does not.
    (stqa_tspc_div2_1, whose only input is its clock: this machine's OpenSTA reads the same
    attributes without a message but checks the pulse width against 0; see the next test.)"""
    cell = "stqa_div2_1"
    mp = _case_clock(cell, "min_period")
    _, width, out = _sta_clock_checks(cell, mp * factor, tmp_path)
    want = _case_clock(cell, "min_pulse_width_high")
    assert abs(float(width[2]) - want) <= 1e-4 and ("(VIOLATED)" in width) == violated, out


def test_opensta_pulse_width_of_a_clock_only_cell(tmp_path):
    """stqa_tspc_div2_1 (CLK its only input): OpenSTA builds the CLK width arcs from
    min_pulse_width_high/low (report_lib_cell) but its pulse-width check requires 0 for the
    instance. This test holds that finding: it fails once OpenSTA checks the Liberty's width
    (then the assertion moves to test_opensta_applies_min_pulse_width)."""
    cell = "stqa_tspc_div2_1"
    tcl = tmp_path / "lc.tcl"
    tcl.write_text(f"read_liberty {{{CASE_LIB}}}\n"
                   f"report_lib_cell {liberty.parse(CASE_LIB.read_text()).args[0]}/{cell}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=300)
    assert re.search(r"CLK -> CLK\n\s*width", p.stdout), p.stdout
    mp = _case_clock(cell, "min_period")
    _, width, out = _sta_clock_checks(cell, mp * 0.95, tmp_path)
    assert float(width[2]) == 0.0 and _case_clock(cell, "min_pulse_width_high") > 0, out
