"""Retention and lowest clock frequency of each spec cell, by its kind (SEARCHES), on the
characteriser's bench (char/characterise.py, Bench: ideal linear-ramp sources, one ngspice
session a task). Every figure comes from the specification's `lowfreq` section.

Kind dff, a dynamic flip-flop (internal nodes float for part of each clock phase):

Clock stopped: for each (CLK, D, Q) state, the leakage bench's sequence (two clock cycles,
then the state's inputs) is followed by a hold of retention.hold_us with the inputs still; the
retention time is the time from the last input change until Q first moves swing_fraction x
VDD from its rail (or the whole hold when it never does).

Clocked: a 50 % duty clock of period T = 1/f (maximum step T / steps_per_period), `cycles`
rising edges; a run passes when after every edge (50 % point) Q stays within swing_fraction x
VDD of the expected rail over the whole window from settle_ns to sample_phase x T after it.
The cases (spec lowfreq.cases) hold every combination of Q, D through the high phase and D
through the low phase (D moves d_delay_ns after a clock edge):
  divide_by_2     Q -> the kit inverter (lowfreq.divider_inverter) -> D; Q starts at 0
  d_eq_q_0/1      D = Q through both phases, Q = 0 / 1
  d_ne_q_high_0/1 D != Q through the high phase, D = Q through the low phase, Q = 0 / 1
  d_ne_q_low      D = Q through the high phase, D != Q through the low phase (Q toggles)
For each case the lowest passing frequency is searched by bisection in log(f) between the
spec's floor and ceiling (the ceiling must pass; search_steps bisections). The lowest clock
frequency of a corner is the greatest of the cases' lowest passing frequencies (the limiting
case is named); every case is then run at that frequency and must pass.

Kinds div2 (dynamic) and div2_reset (static; RESET_B held high), spec lowfreq.dividers: one
clocked case, self_divide, the cell dividing by itself (no D, no kit inverter). The start state
is not set: settle_edges rising edges open each run unjudged; after each of the `cycles` judged
edges Q must stay in its band of one rail, the rail opposite to the judged edge before. Clock
stopped: each (CLK, Q) state, reached by settle_edges + 1 rising edges set_period_ns apart, or
one more when that leaves Q at the other value; the time counts from the last clock edge. div2:
bisection as above. div2_reset (static): after the ceiling the floor must pass (no lowest
frequency above it) and every state must hold to the end of the run, else the run fails.

With several cells and one --out file, the report holds each cell's part in the spec's order,
each under its own '# Retention and lowest clock frequency of <cell>' heading, the stamp line
in the first part only.

Usage: $PYTHON_EXE char/retention.py --netlist NETLIST [--corners typ slow] [--jobs N]
       [--out FILE.md] [--work DIR] [--command "make lowfreq"]
(`make lowfreq` writes build/reports/lowfreq.md with a stamp line naming the command and the
commit; `make views` copies it to reports/lowfreq.md, which CI re-checks with the independent
bench char/indep/run_lowfreq.py at the figure x (1 +- lowfreq.check_margin).)
"""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from stqa.provenance import commit  # noqa: E402
from char import characterise as C  # noqa: E402
from char import measure as M  # noqa: E402
from char import spice  # noqa: E402

# (D before the first edge, D through the high phase, D through the low phase) as functions
# of the Q captured at that cycle's rising edge; None: D comes from the kit inverter.
CASES = {
    "divide_by_2": None,
    "d_eq_q_0": (0, lambda q: q, lambda q: q),
    "d_eq_q_1": (1, lambda q: q, lambda q: q),
    "d_ne_q_high_0": (0, lambda q: 1 - q, lambda q: q),
    "d_ne_q_high_1": (1, lambda q: 1 - q, lambda q: q),
    "d_ne_q_low": (0, lambda q: q, lambda q: 1 - q),
}
DESCRIBE = {
    "divide_by_2": "Q -> {inv} -> D, Q toggles at every edge",
    "d_eq_q_0": "D = Q = 0 through both phases",
    "d_eq_q_1": "D = Q = 1 through both phases",
    "d_ne_q_high_0": "Q = 0, D = 1 through the high phase",
    "d_ne_q_high_1": "Q = 1, D = 0 through the high phase",
    "d_ne_q_low": "D != Q through the low phase, Q toggles",
}
KEYS = ("cases", "corners", "divider_inverter", "cycles", "steps_per_period", "method",
        "swing_fraction", "sample_phase", "settle_ns", "first_edge_ns", "d_delay_ns", "load_pf", "slew_ns",
        "floor_hz", "ceiling_hz", "search_steps", "check_margin", "retention")


class RetentionError(RuntimeError):
    pass


def settings(sp):
    """The specification's lowfreq section, every key present."""
    if "lowfreq" not in sp:
        raise RetentionError("spec/spec.yaml has no lowfreq section")
    lf = sp["lowfreq"]
    missing = [k for k in KEYS if k not in lf]
    missing += [f"retention.{k}" for k in ("hold_us", "steps", "tolerance_rel")
                if k not in lf.get("retention", {})]
    if missing:
        raise RetentionError(f"spec lowfreq section lacks {missing}")
    if sorted(lf["cases"]) != sorted(CASES):
        raise RetentionError(f"spec lowfreq.cases {lf['cases']} are not {sorted(CASES)}")
    if lf["method"] not in ("trap", "gear"):
        raise RetentionError(f"spec lowfreq.method {lf['method']} is neither trap nor gear")
    odd = [c for c in lf["corners"] if c not in sp.get("corners", {})]
    if not lf["corners"] or odd:
        raise RetentionError(f"spec lowfreq.corners {lf['corners']}: empty or not in corners ({odd})")
    return lf


def options(lf):
    # the session bench runs trap unless the options name gear
    return ".option method=gear" if lf["method"] == "gear" else ""


# ------------------------------------------------------------------------ the /2 bench
def kit_cell_file(kit, sp, cell):
    lib = sp["kit"]["stdcell_lib"]
    path = kit / "libs.ref" / lib / "spice" / f"{lib}.spice"
    if not path.is_file():
        raise RetentionError(f"kit standard-cell netlist {path} is missing")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not m or m.group(1).split() != ["Y", "A", "VDD", "VSS"]:
        raise RetentionError(f"{path}: no subcircuit {cell} with ports Y A VDD VSS")
    return path


class DividerBench(C.Bench):
    """The characteriser's bench with D driven from Q through the kit inverter (sessions
    only). The source VD stays in the deck on a node nothing else uses; Q starts at 0."""

    def __init__(self, corner, netlist_file, work, spec, inv_file, inv_cell, cell=C.CELL):
        super().__init__(corner, netlist_file, work, spec, cell)
        self.inv_file = Path(inv_file)
        self.inv_cell = inv_cell

    def session_deck(self, name):
        return super().session_deck(
            name, title=f"divide-by-two session (Q -> {self.inv_cell} -> D)",
            includes=[self.inv_file], d_node="DN",
            extra=[f"XINV DN Q VDD VSS {self.inv_cell}", ".ic v(q)=0"])

    def deck(self, *args, **kwargs):
        raise RetentionError("the divide-by-two bench runs in sessions only")


# ------------------------------------------------------------------------ clocked runs
def expected(case, cycles):
    """Q expected after each rising edge."""
    rule = CASES[case]
    if rule is None:
        return [(k + 1) % 2 for k in range(cycles)]
    d0, _, low = rule
    out, q = [], d0
    for _ in range(cycles):
        out.append(q)
        q = low(q)
    return out


def waves(bench, case, per_ns, lf):
    """(CLK, D, rising-edge 50 % times, sample times, stop) for one clocked run (ns)."""
    vdd = bench.c.vdd
    f = bench.full(float(lf["slew_ns"]))
    n = int(lf["cycles"])
    t1 = float(lf["first_edge_ns"])
    dd = float(lf["d_delay_ns"])
    edges = [t1 + k * per_ns for k in range(n)]
    clk = C.Pwl(False, vdd)
    for te in edges:
        clk.toggle(te, f)
        clk.toggle(te + per_ns / 2, f)
    rule = CASES[case]
    d = C.Pwl(bool(rule[0]) if rule else False, vdd)
    if rule:
        level = rule[0]
        for te, q in zip(edges, expected(case, n)):
            for t, want in ((te + dd, rule[1](q)), (te + per_ns / 2 + dd, rule[2](q))):
                if want != level:
                    d.toggle(t, f)
                    level = want
    samples = [te + float(lf["sample_phase"]) * per_ns for te in edges]
    return clk, d, edges, samples, samples[-1] + 1.0


def windows(bench, case, per_ns, lf):
    """(from, to) in ns of each rising edge's window in which Q must stay in its band."""
    _, _, edges, _, _ = waves(bench, case, per_ns, lf)
    ph = float(lf["sample_phase"])
    return [(te + float(lf["settle_ns"]), te + ph * per_ns) for te in edges]


def band_extremes(t, q, t0, t1):
    """(least, greatest) of q over [t0, t1] (s), end points interpolated."""
    t = np.asarray(t)
    q = np.asarray(q)
    inside = q[(t > t0) & (t < t1)]
    ends = [M.value_at(t, q, t0), M.value_at(t, q, t1)]
    vals = np.concatenate((inside, ends))
    return float(vals.min()), float(vals.max())


def clocked(bench, case, f_hz, lf):
    """(passes, worst Q of each window) of one case at f_hz; call inside bench.task()."""
    per_ns = 1e9 / f_hz
    clk, d, _, _, stop = waves(bench, case, per_ns, lf)
    wins = windows(bench, case, per_ns, lf)
    tmax_ps = per_ns * 1e3 / float(lf["steps_per_period"])
    want = expected(case, int(lf["cycles"]))
    vdd = bench.c.vdd
    tol = float(lf["swing_fraction"]) * vdd

    def judge(w, upto_ns):
        worst, good = [], []
        for (a, b), e in zip(wins, want):
            if a >= upto_ns:
                break
            lo, hi = band_extremes(w["time"], w["v(q)"], a * C.NS, min(b, upto_ns) * C.NS)
            worst.append(lo if e else hi)
            good.append(lo >= vdd - tol if e else hi <= tol)
        return good, worst

    try:
        w = bench.run(clk, d, float(lf["load_pf"]), stop, tmax_ps, f"lowf_{case}",
                      options=options(lf))
    except spice.TimestepTooSmall as e:
        # ngspice stopped early (seen once Q had left its rail in a long phase). The same run
        # up to just before that stop is judged: a window where Q left its band decides;
        # otherwise the run is undecided, an error.
        upto = e.at / C.NS - 2 * tmax_ps * 1e-3
        if upto > wins[0][0]:
            w = bench.run(clk, d, float(lf["load_pf"]), upto, tmax_ps, f"lowf_{case}",
                          options=options(lf))
            good, worst = judge(w, upto)
            if not all(good):
                return False, worst
        raise RetentionError(f"{bench.c.name} {case} at {f_hz:.6g} Hz: ngspice stopped at "
                             f"{e.at:.4g} s with Q in its band so far (undecided)") from e
    good, worst = judge(w, stop)
    if len(good) != len(want):
        raise RetentionError(f"{bench.c.name} {case} at {f_hz:.6g} Hz: {len(good)} windows")
    return all(good), worst


def search(bench, case, lf):
    """{"pass_hz": lowest passing frequency found, "fail_hz": greatest failing one found
    (None when every tried frequency passed), "runs": n}."""
    lo, hi = float(lf["floor_hz"]), float(lf["ceiling_hz"])
    runs = 0
    with bench.task(f"lowf_{case}"):
        ok, vals = clocked(bench, case, hi, lf)
        runs += 1
        if not ok:
            raise RetentionError(f"{bench.c.name} {case} fails at the search ceiling "
                                 f"{hi:.6g} Hz (worst Q a window {vals})")
        fail = None
        for _ in range(int(lf["search_steps"])):
            mid = math.sqrt(lo * hi)
            ok, _ = clocked(bench, case, mid, lf)
            runs += 1
            if ok:
                hi = mid
            else:
                lo = fail = mid
    return {"pass_hz": hi, "fail_hz": fail, "runs": runs}


def limiting_case(per_case, order):
    """The case whose lowest passing frequency is the greatest (the first in `order` on a
    tie) and that frequency."""
    top = M.greatest(per_case[c]["pass_hz"] for c in order)
    return next(c for c in order if per_case[c]["pass_hz"] == top), top


# ------------------------------------------------------------------------ clock stopped
def hold(bench, clk_v, d_v, q_v, lf):
    """(microseconds Q holds, lost flag) with the clock stopped in state (CLK, D, Q)."""
    vdd = bench.c.vdd
    f = bench.full(float(lf["slew_ns"]))
    frac = float(lf["swing_fraction"])
    hold_ns = float(lf["retention"]["hold_us"]) * 1e3
    clk = C.Pwl(False, vdd)
    d = C.Pwl(bool(q_v), vdd)
    for te in (0.5, 1.5, 2.5):
        clk.toggle(te, f)
    last = 2.5
    if clk_v:
        if d_v != q_v:
            d.toggle(3.0, f)
            last = 3.0
    else:
        clk.toggle(3.5, f)
        last = 3.5
        if d_v != q_v:
            d.toggle(4.0, f)
            last = 4.0
    with bench.task("hold"):
        w = bench.run(clk, d, float(lf["load_pf"]), last + hold_ns,
                      hold_ns * 1e3 / float(lf["retention"]["steps"]), "hold",
                      options=options(lf))
    t, q = w["time"], w["v(q)"]
    start = (last + 1.0) * C.NS
    target = q_v * vdd
    if abs(M.value_at(t, q, start) - target) > frac * vdd:
        raise RetentionError(f"{bench.c.name} state CLK={clk_v} D={d_v} Q={q_v} not reached")
    level = target - frac * vdd if q_v else target + frac * vdd
    try:
        tc = M.cross_after(t, q, level, -1 if q_v else +1, start)
        return (tc / C.NS - last) / 1e3, True
    except M.MeasureError:
        return hold_ns / 1e3, False


def phase_least(rows):
    """(least retention over the rows, whether that least is a loss) for [(us, lost)]: a
    state never lost counts as its whole hold."""
    least = M.least(us for us, _ in rows)
    return least, any(lost and us == least for us, lost in rows)


# ------------------------------------------------------------------------ report
# the stamp line of a report written with --command: the only line that names a commit
STAMP_RE = re.compile(r"^Made by `[^`]+` \(char/retention\.py\) at commit "
                      r"(?:[0-9a-f]{12}|unknown)(?: with uncommitted changes)?\.$")


def _part_head(cell, command):
    """A cell's part's title, and the stamp line naming `command` and the commit when given."""
    out = [f"# Retention and lowest clock frequency of {cell} (char/retention.py)", ""]
    if command:
        stamp = f"Made by `{command}` (char/retention.py) at commit {commit()}."
        if not STAMP_RE.match(stamp):
            raise RetentionError(f"stamp line not of the stamp form: {stamp!r}")
        out += [stamp, ""]
    return out


def report(corners, holds, clocked_res, lf, netlist_rel, inv, command=None, cell=C.CELL):
    n = int(lf["cycles"])
    r = lf["retention"]
    hold_us = float(r["hold_us"])
    out = _part_head(cell, command)
    out += [
        f"Netlist {netlist_rel}; every setting from spec/spec.yaml, section lowfreq. Load "
        f"{lf['load_pf']} pF on Q, input slew {lf['slew_ns']} ns, Q counts as lost or not "
        f"reached {float(lf['swing_fraction']) * 100:g} % of VDD from its rail, "
        f"{lf['method']} integration.",
        "",
        f"## Clock stopped: how long each state holds Q (hold {hold_us:g} us after the last "
        f"input change, maximum step {hold_us * 1e3 / float(r['steps']):g} ns)",
        "",
        "| corner | CLK | D | Q | Q held for (us) |",
        "|---|---|---|---|---|",
    ]
    for cn in corners:
        for (ck, dv, qv), (us, lost) in sorted(holds[cn].items()):
            out.append(f"| {cn} | {ck} | {dv} | {qv} | "
                       f"{us:.4g}{'' if lost else ' (held to the end of the run)'} |")
    out += [
        "",
        f"## Clocked, 50 % duty: lowest passing frequency of each case ({n} rising edges, Q "
        f"in its band from {lf['settle_ns']} ns to {lf['sample_phase']} x T after each, "
        f"maximum step T / "
        f"{lf['steps_per_period']}; bisection in log f between {float(lf['floor_hz']):g} and "
        f"{float(lf['ceiling_hz']):g} Hz, {lf['search_steps']} steps)",
        "",
        "| corner | case | D | lowest passing (kHz) | highest failing (kHz) |",
        "|---|---|---|---|---|",
    ]
    for cn in corners:
        for c in lf["cases"]:
            x = clocked_res[cn]["cases"][c]
            fail = (f"{x['fail_hz'] / 1e3:.4g}" if x["fail_hz"] is not None
                    else "none tried (passes down to the search floor)")
            out.append(f"| {cn} | {c} | {DESCRIBE[c].format(inv=inv)} | "
                       f"{x['pass_hz'] / 1e3:.4g} | {fail} |")
    out.append("")
    for cn in corners:
        for ph, word in ((0, "low"), (1, "high")):
            rows = [v for (ck, _, _), v in holds[cn].items() if ck == ph]
            least, lost = phase_least(rows)
            out.append(f"{cn}: CLK {word} phase holds Q for at least {least:.4g} us over its "
                       f"four states{'' if lost else ' (held to the end of the run)'}")
        lc, f = clocked_res[cn]["limit"]
        out.append(f"{cn}: lowest clock frequency (50 % duty) {f / 1e3:.4g} kHz, limited by "
                   f"{lc} ({DESCRIBE[lc].format(inv=inv)}); every case passes there")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------ the dividers
# A divider (kinds div2, div2_reset) has no data input: its one clocked case is the cell
# dividing by itself, CLK driven, Q loaded, any other input of its kind held at VDD on its own
# source. Its start state is not set: `settle_edges` rising edges come before the judged ones,
# and a clock-stopped state (CLK, Q) is reached by rising edges `set_period_ns` apart (first
# settle_edges + 1, then one more when that leaves Q at the other value).
DIV_CASE = "self_divide"
DIV_KEYS = ("cases", "settle_edges", "set_period_ns")


def divider_settings(lf):
    """The lowfreq.dividers subsection, every key present."""
    dv = lf.get("dividers")
    if not isinstance(dv, dict):
        raise RetentionError("spec lowfreq section has no dividers subsection")
    missing = [f"dividers.{k}" for k in DIV_KEYS if k not in dv]
    if missing:
        raise RetentionError(f"spec lowfreq section lacks {missing}")
    if list(dv["cases"]) != [DIV_CASE]:
        raise RetentionError(f"spec lowfreq.dividers.cases {dv['cases']} are not [{DIV_CASE}]")
    if int(dv["settle_edges"]) < 1 or not float(dv["set_period_ns"]) > 0:
        raise RetentionError("spec lowfreq.dividers: settle_edges < 1 or set_period_ns <= 0")
    return dv


class SelfDividerBench(C.Bench):
    """The characteriser's bench with the divider alone (sessions only): CLK driven, Q
    loaded, each pin of `tie_high` on its own source at VDD. The source VD stays in the deck
    on node D, which the cell does not have."""

    def __init__(self, corner, netlist_file, work, spec, cell, tie_high):
        super().__init__(corner, netlist_file, work, spec, cell)
        if "D" in self.pins:
            raise RetentionError(f"{cell}: the self-dividing bench drives no D pin")
        self.tie_high = tuple(tie_high)

    def session_deck(self, name):
        held = f", {', '.join(self.tie_high)} held high" if self.tie_high else ""
        return super().session_deck(
            name, title=f"self-dividing session{held}",
            extra=[f"VTIE{p} {p} 0 {self.c.vdd}" for p in self.tie_high])

    def deck(self, *args, **kwargs):
        raise RetentionError("the self-dividing bench runs in sessions only")


def div_waves(bench, per_ns, lf):
    """(CLK, D (still), judged windows [(from, to)] ns, stop ns) of one self-dividing run:
    settle_edges + cycles rising edges, the last `cycles` judged."""
    vdd = bench.c.vdd
    f = bench.full(float(lf["slew_ns"]))
    dv = lf["dividers"]
    settle = int(dv["settle_edges"])
    n = int(lf["cycles"])
    t1 = float(lf["first_edge_ns"])
    edges = [t1 + k * per_ns for k in range(settle + n)]
    clk = C.Pwl(False, vdd)
    for te in edges:
        clk.toggle(te, f)
        clk.toggle(te + per_ns / 2, f)
    ph = float(lf["sample_phase"])
    wins = [(te + float(lf["settle_ns"]), te + ph * per_ns) for te in edges[settle:]]
    return clk, C.Pwl(False, vdd), wins, wins[-1][1] + 1.0


def alternates(t, q, wins, vdd, tol, upto_ns):
    """(good, worst) of the windows before upto_ns: the first window's rail is the one Q ends
    it nearer to, each later window's the other rail of the window before; good: Q within tol
    of that rail over the whole window; worst: the least (rail 1) or greatest (rail 0) Q."""
    good, worst = [], []
    rail = None
    for a, b in wins:
        if a >= upto_ns:
            break
        b = min(b, upto_ns)
        lo, hi = band_extremes(t, q, a * C.NS, b * C.NS)
        rail = (1 if M.value_at(t, q, b * C.NS) > vdd / 2 else 0) if rail is None else 1 - rail
        worst.append(lo if rail else hi)
        good.append(lo >= vdd - tol if rail else hi <= tol)
    return good, worst


def div_clocked(bench, f_hz, lf):
    """(passes, worst Q of each judged window) of the self-dividing case at f_hz; call inside
    bench.task()."""
    per_ns = 1e9 / f_hz
    clk, d, wins, stop = div_waves(bench, per_ns, lf)
    tmax_ps = per_ns * 1e3 / float(lf["steps_per_period"])
    vdd = bench.c.vdd
    tol = float(lf["swing_fraction"]) * vdd
    try:
        w = bench.run(clk, d, float(lf["load_pf"]), stop, tmax_ps, f"lowf_{DIV_CASE}",
                      options=options(lf))
    except spice.TimestepTooSmall as e:
        # as in clocked(): the run up to just before the stop is judged; a window where Q left
        # its band decides, otherwise the run is undecided, an error
        upto = e.at / C.NS - 2 * tmax_ps * 1e-3
        if upto > wins[0][0]:
            w = bench.run(clk, d, float(lf["load_pf"]), upto, tmax_ps, f"lowf_{DIV_CASE}",
                          options=options(lf))
            good, worst = alternates(w["time"], w["v(q)"], wins, vdd, tol, upto)
            if not all(good):
                return False, worst
        raise RetentionError(f"{bench.c.name} {bench.cell} {DIV_CASE} at {f_hz:.6g} Hz: "
                             f"ngspice stopped at {e.at:.4g} s with Q in its band so far "
                             f"(undecided)") from e
    good, worst = alternates(w["time"], w["v(q)"], wins, vdd, tol, stop)
    if len(good) != len(wins):
        raise RetentionError(f"{bench.c.name} {bench.cell} {DIV_CASE} at {f_hz:.6g} Hz: "
                             f"{len(good)} windows")
    return all(good), worst


def div_search(bench, lf, static):
    """As search(), for the self-dividing case. static: the floor is tried after the ceiling
    and must pass ({"pass_hz": floor, "fail_hz": None}); a failure there is an error (the
    kind claims no lowest frequency). Otherwise the same bisection as search()."""
    lo, hi = float(lf["floor_hz"]), float(lf["ceiling_hz"])
    runs = 0
    with bench.task(f"lowf_{DIV_CASE}"):
        ok, vals = div_clocked(bench, hi, lf)
        runs += 1
        if not ok:
            raise RetentionError(f"{bench.c.name} {bench.cell} {DIV_CASE} fails at the search "
                                 f"ceiling {hi:.6g} Hz (worst Q a window {vals})")
        if static:
            ok, vals = div_clocked(bench, lo, lf)
            runs += 1
            if not ok:
                raise RetentionError(f"{bench.c.name} {bench.cell} (static) does not divide at "
                                     f"the search floor {lo:.6g} Hz (worst Q a window {vals})")
            return {"pass_hz": lo, "fail_hz": None, "runs": runs}
        fail = None
        for _ in range(int(lf["search_steps"])):
            mid = math.sqrt(lo * hi)
            ok, _ = div_clocked(bench, mid, lf)
            runs += 1
            if ok:
                hi = mid
            else:
                lo = fail = mid
    return {"pass_hz": hi, "fail_hz": fail, "runs": runs}


def div_hold(bench, clk_v, q_v, lf):
    """(microseconds Q holds, lost flag, runs) with the clock stopped in state (CLK, Q),
    reached by settle_edges + 1 rising edges set_period_ns apart, or one more when those
    leave Q at the other value (the start state is not set); then a hold of
    retention.hold_us. The time counts from the last clock edge."""
    vdd = bench.c.vdd
    f = bench.full(float(lf["slew_ns"]))
    frac = float(lf["swing_fraction"])
    hold_ns = float(lf["retention"]["hold_us"]) * 1e3
    dv = lf["dividers"]
    per = float(dv["set_period_ns"])
    t1 = float(lf["first_edge_ns"])
    first = int(dv["settle_edges"]) + 1
    seen = []
    with bench.task("hold"):
        for n_rise in (first, first + 1):
            clk = C.Pwl(False, vdd)
            for k in range(n_rise):
                last = t1 + k * per
                clk.toggle(last, f)
                if k < n_rise - 1 or not clk_v:
                    last = t1 + (k + 0.5) * per
                    clk.toggle(last, f)
            w = bench.run(clk, C.Pwl(False, vdd), float(lf["load_pf"]), last + hold_ns,
                          hold_ns * 1e3 / float(lf["retention"]["steps"]), "hold",
                          options=options(lf))
            t, q = w["time"], w["v(q)"]
            start = (last + float(lf["settle_ns"])) * C.NS
            v0 = M.value_at(t, q, start)
            seen.append(f"{v0:.3f} V after {n_rise} rising edges")
            if abs(v0 - q_v * vdd) <= frac * vdd:
                break
            if abs(v0 - (1 - q_v) * vdd) > frac * vdd:
                raise RetentionError(f"{bench.c.name} {bench.cell} state CLK={clk_v} Q={q_v}: Q "
                                     f"on neither rail ({', '.join(seen)})")
        else:
            raise RetentionError(f"{bench.c.name} {bench.cell} state CLK={clk_v} Q={q_v} not "
                                 f"reached: Q {', '.join(seen)} (it does not toggle)")
    level = q_v * vdd - frac * vdd if q_v else frac * vdd
    try:
        tc = M.cross_after(t, q, level, -1 if q_v else +1, start)
        return (tc / C.NS - last) / 1e3, True, len(seen)
    except M.MeasureError:
        return hold_ns / 1e3, False, len(seen)


def div_describe(tie_high):
    held = f", {' and '.join(tie_high)} held high" if tie_high else ""
    return f"Q toggles at every edge, the cell alone: no D, no kit inverter{held}"


def div_report(cell, kind, corners, holds, res, lf, netlist_rel, static, tie_high,
               command=None):
    """The divider's part of the report (the stamp line only with command: the file's first
    part holds it)."""
    n = int(lf["cycles"])
    r = lf["retention"]
    dv = lf["dividers"]
    hold_us = float(r["hold_us"])
    settle = int(dv["settle_edges"])
    what = div_describe(tie_high)
    out = _part_head(cell, command)
    out += [
        f"Netlist {netlist_rel}; kind {kind}, the cell dividing by itself ({what}); every "
        f"setting from spec/spec.yaml, section lowfreq. Load "
        f"{lf['load_pf']} pF on Q, input slew {lf['slew_ns']} ns, Q counts as lost or not "
        f"reached {float(lf['swing_fraction']) * 100:g} % of VDD from its rail, "
        f"{lf['method']} integration. The start state is not set: each run begins with "
        f"{settle} rising edge(s) not judged.",
        "",
        f"## Clock stopped: how long each state holds Q (hold {hold_us:g} us after the last "
        f"clock edge, maximum step {hold_us * 1e3 / float(r['steps']):g} ns; each state "
        f"reached by {settle + 1} or {settle + 2} rising edges {float(dv['set_period_ns']):g} "
        f"ns apart, whichever leaves Q at its value)",
        "",
        "| corner | CLK | Q | Q held for (us) |",
        "|---|---|---|---|",
    ]
    for cn in corners:
        for (ck, qv), (us, lost) in sorted(holds[cn].items()):
            out.append(f"| {cn} | {ck} | {qv} | "
                       f"{us:.4g}{'' if lost else ' (held to the end of the run)'} |")
    search = (f"the ceiling {float(lf['ceiling_hz']):g} Hz, then the floor "
              f"{float(lf['floor_hz']):g} Hz (the kind is static: it must divide there)"
              if static else
              f"bisection in log f between {float(lf['floor_hz']):g} and "
              f"{float(lf['ceiling_hz']):g} Hz, {lf['search_steps']} steps")
    out += [
        "",
        f"## Clocked, 50 % duty: lowest passing frequency ({settle} + {n} rising edges, the "
        f"last {n} judged: Q in its band from {lf['settle_ns']} ns to {lf['sample_phase']} x T "
        f"after each, on the rail opposite to the judged edge before; maximum step T / "
        f"{lf['steps_per_period']}; {search})",
        "",
        "| corner | case | input | lowest passing (kHz) | highest failing (kHz) |",
        "|---|---|---|---|---|",
    ]
    for cn in corners:
        x = res[cn]
        fail = (f"{x['fail_hz'] / 1e3:.4g}" if x["fail_hz"] is not None
                else "none tried (passes down to the search floor)")
        out.append(f"| {cn} | {DIV_CASE} | {what} | {x['pass_hz'] / 1e3:.4g} | {fail} |")
    out.append("")
    for cn in corners:
        for ph, word in ((0, "low"), (1, "high")):
            rows = [v for (ck, _), v in holds[cn].items() if ck == ph]
            least, lost = phase_least(rows)
            out.append(f"{cn}: {cell}: CLK {word} phase holds Q for at least {least:.4g} us over "
                       f"its two states{'' if lost else ' (held to the end of the run)'}")
        if static:
            out.append(f"{cn}: {cell}: no lowest clock frequency above the search floor: divides "
                       f"at {res[cn]['pass_hz'] / 1e3:.4g} kHz (50 % duty) and holds every "
                       f"clock-stopped state to the end of the run ({hold_us:g} us)")
        else:
            out.append(f"{cn}: {cell}: lowest clock frequency (50 % duty) "
                       f"{res[cn]['pass_hz'] / 1e3:.4g} kHz, limited by {DIV_CASE} ({what})")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------ the searches by kind
def corner_duts(cell, netlist, corners, work, sp):
    """{corner: (Corner, dut file, run folder)}: the cell's netlist as ngspice text in each
    corner's folder."""
    kit = stqa_spec.kit_root()
    out = {}
    for cn in corners:
        if cn not in sp["corners"]:
            raise RetentionError(f"corner {cn} is not in the specification")
        cdir = Path(work) / cn
        spice.prepare_run_dir(cdir)
        dut = cdir / "dut.sp"
        dut.write_text(spice.load_cell_netlist(netlist, cell, sp["cells"][cell]["pins"],
                                               [sp["kit"]["nmos"], sp["kit"]["pmos"]]))
        out[cn] = (C.Corner(cn, sp["corners"][cn], kit), dut, cdir)
    return out


def rel(netlist):
    try:
        return os.path.relpath(netlist, ROOT)
    except ValueError:
        return str(netlist)


class FlopSearch:
    """Kind dff: the lowfreq cases (the kit-inverter divider among them) and the eight
    (CLK, D, Q) clock-stopped states."""
    what = ("lowfreq cases (Q, D high phase, D low phase) and the 8 (CLK, D, Q) clock-stopped "
            "states")

    def study(self, cell, kind, netlist, corners, work, jobs, sp, command):
        return run_cell(cell, netlist, corners, work, jobs, None, command, sp)


class DividerSearch:
    """Kinds div2 and div2_reset: the cell dividing by itself, and the four (CLK, Q)
    clock-stopped states. static: the kind claims no lowest frequency, so the cell must
    divide at the search floor and hold every state to the end of the run (an error
    otherwise); tie_high: the kind's inputs besides CLK, held at VDD."""

    def __init__(self, static, tie_high=()):
        self.static = static
        self.tie_high = tuple(tie_high)
        self.what = (f"{DIV_CASE} ({div_describe(self.tie_high)}) and the 4 (CLK, Q) "
                     f"clock-stopped states" + ("; static: must divide at the floor and hold "
                                                "every state" if self.static else ""))

    def study(self, cell, kind, netlist, corners, work, jobs, sp, command):
        lf = settings(sp)
        divider_settings(lf)
        inputs = [p for p in stqa_spec.KINDS[kind]["inputs"] if p != "CLK"]
        if sorted(inputs) != sorted(self.tie_high):
            raise RetentionError(f"{cell} ({kind}): inputs besides CLK {inputs}, held high "
                                 f"{list(self.tie_high)}")
        corners = corners or list(lf["corners"])
        netlist = Path(netlist).resolve()
        benches = {cn: SelfDividerBench(c, dut, cdir, sp, cell, self.tie_high)
                   for cn, (c, dut, cdir) in corner_duts(cell, netlist, corners, work,
                                                         sp).items()}
        t0 = time.time()
        tasks = [("search", cn, None) for cn in corners]
        tasks += [("hold", cn, s) for cn in corners for s in [(ck, qv) for ck in (0, 1)
                                                                for qv in (0, 1)]]

        def run(task):
            what, cn, x = task
            if what == "search":
                return div_search(benches[cn], lf, self.static)
            return div_hold(benches[cn], *x, lf)

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            done = dict(zip(tasks, ex.map(run, tasks)))
        res, holds = {}, {}
        runs = 0
        for cn in corners:
            res[cn] = done[("search", cn, None)]
            runs += res[cn]["runs"]
            holds[cn] = {}
            for k, v in done.items():
                if k[0] == "hold" and k[1] == cn:
                    holds[cn][k[2]] = v[:2]
                    runs += v[2]
            if self.static:
                lost = [s for s, (_, l) in holds[cn].items() if l]
                if lost:
                    raise RetentionError(f"{cn}: {cell} (static) loses Q with the clock stopped "
                                         f"in state(s) (CLK, Q) {lost}: "
                                         + ", ".join(f"{holds[cn][s][0]:.4g} us" for s in lost))
            elif res[cn]["fail_hz"] is None:
                raise RetentionError(f"{cn}: {cell} divides down to the search floor "
                                     f"{float(lf['floor_hz']):g} Hz")
        text = div_report(cell, kind, corners, holds, res, lf, rel(netlist), self.static,
                          self.tie_high, command)
        print(f"retention: {cell}: {runs} ngspice runs (and any re-runs of stopped ones), "
              f"{time.time() - t0:.0f} s with {jobs} jobs", file=sys.stderr)
        return text


STEP = "lowest-frequency search (char/retention.py)"
# the searches this script makes, by the cell's kind (spec/spec.yaml cells.<cell>.kind). Any
# other kind stops the run (stqa.spec.KindNotImplemented), never skipped.
SEARCHES = {
    "dff": FlopSearch(),
    "div2": DividerSearch(static=False),
    "div2_reset": DividerSearch(static=True, tie_high=("RESET_B",)),
}


def plan(cells, sp=None):
    """{cell: kind} of the cells to search; KindNotImplemented for a kind without searches."""
    return {c: stqa_spec.require_kind(STEP, c, SEARCHES, sp) for c in cells}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", required=True,
                    help="the cell's netlist; with several cells a pattern holding {cell}")
    ap.add_argument("--cells", nargs="+", default=None,
                    help="cells to search (default: every cell of spec/spec.yaml)")
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "retention"))
    ap.add_argument("--jobs", type=int, default=C.default_jobs())
    ap.add_argument("--out", default=None,
                    help="report file: one file holds every cell's part, in the cells' order "
                         "(the stamp line in the first); a pattern holding {cell} writes one "
                         "file a cell")
    ap.add_argument("--command", default=None,
                    help="the make command to name in the report's stamp line (with the commit)")
    ap.add_argument("--dry-run", action="store_true",
                    help="print each cell, its kind and netlist, and run nothing")
    a = ap.parse_args(argv)
    sp = stqa_spec.load()
    cells = a.cells or stqa_spec.cells(sp)
    kinds = plan(cells, sp)
    n = len(cells)
    per_cell = a.out is not None and "{cell}" in a.out
    parts = []
    for c in cells:
        netlist = C.cell_path(a.netlist, c, n, "--netlist")
        out = C.cell_path(a.out, c, n, "--out") if per_cell else a.out
        if a.dry_run:
            print(f"{c}: kind {kinds[c]}; netlist {netlist}; report {out}; "
                  f"{SEARCHES[kinds[c]].what}")
            continue
        work = a.work if n == 1 else str(Path(a.work) / c)
        text = SEARCHES[kinds[c]].study(c, kinds[c], netlist, a.corners, work, a.jobs, sp,
                                        a.command if per_cell or not parts else None)
        print(text)
        if per_cell:
            Path(out).parent.mkdir(parents=True, exist_ok=True)
            Path(out).write_text(text)
        parts.append(text)
    if a.out and not per_cell and not a.dry_run:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text("\n".join(parts))
    return 0


def run_cell(cell, netlist, corners, work, jobs, out, command, sp):
    lf = settings(sp)
    kit = stqa_spec.kit_root()
    inv = lf["divider_inverter"]
    inv_file = kit_cell_file(kit, sp, inv)
    corners = corners or list(lf["corners"])
    netlist = Path(netlist).resolve()
    benches, dividers = {}, {}
    for cn in corners:
        if cn not in sp["corners"]:
            raise RetentionError(f"corner {cn} is not in the specification")
        cdir = Path(work) / cn
        spice.prepare_run_dir(cdir)
        dut = cdir / "dut.sp"
        dut.write_text(spice.load_cell_netlist(netlist, cell, sp["cells"][cell]["pins"],
                                               [sp["kit"]["nmos"], sp["kit"]["pmos"]]))
        corner = C.Corner(cn, sp["corners"][cn], kit)
        benches[cn] = C.Bench(corner, dut, cdir, sp, cell)
        dividers[cn] = DividerBench(corner, dut, cdir, sp, inv_file, inv, cell)

    def bench_for(cn, case):
        return dividers[cn] if CASES[case] is None else benches[cn]

    t0 = time.time()
    tasks = [("search", cn, c) for cn in corners for c in lf["cases"]]
    tasks += [("hold", cn, s) for cn in corners
              for s in [(ck, dv, qv) for ck in (0, 1) for dv in (0, 1) for qv in (0, 1)]]

    def run(task):
        kind, cn, x = task
        if kind == "search":
            return search(bench_for(cn, x), x, lf)
        return hold(benches[cn], *x, lf)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = dict(zip(tasks, ex.map(run, tasks)))
        res, holds = {}, {}
        for cn in corners:
            per_case = {c: done[("search", cn, c)] for c in lf["cases"]}
            lc, f = limiting_case(per_case, list(lf["cases"]))
            if per_case[lc]["fail_hz"] is None:
                raise RetentionError(f"{cn}: every case passes down to the search floor "
                                     f"{float(lf['floor_hz']):g} Hz")
            res[cn] = {"cases": per_case, "limit": (lc, f)}
            holds[cn] = {k[2]: v for k, v in done.items() if k[0] == "hold" and k[1] == cn}

        # every case at the reported frequency (the limiting case passed there already)
        def confirm(job):
            cn, c = job
            b = bench_for(cn, c)
            with b.task(f"lowf_{c}"):
                return job, clocked(b, c, res[cn]["limit"][1], lf)
        jobs = [(cn, c) for cn in corners for c in lf["cases"] if c != res[cn]["limit"][0]]
        for (cn, c), (ok, vals) in ex.map(confirm, jobs):
            if not ok:
                raise RetentionError(f"{cn}: {c} fails at the reported lowest clock frequency "
                                     f"{res[cn]['limit'][1]:.6g} Hz (worst Q a window {vals}), "
                                     f"though its own search passed at "
                                     f"{res[cn]['cases'][c]['pass_hz']:.6g} Hz")
    runs = sum(v["runs"] for cn in corners for v in res[cn]["cases"].values())
    runs += len(jobs) + 8 * len(corners)
    try:
        nl_rel = os.path.relpath(netlist, ROOT)
    except ValueError:
        nl_rel = str(netlist)
    text = report(corners, holds, res, lf, nl_rel, inv, command, cell)
    print(f"retention: {cell}: {runs} ngspice runs (and any re-runs of stopped ones), "
          f"{time.time() - t0:.0f} s with {jobs} jobs", file=sys.stderr)
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    return text




if __name__ == "__main__":
    sys.exit(main())
