"""Toggle rates: the highest and the lowest input frequency at which a divider (or a flip-flop
wired as a divide-by-two) divides correctly with full swing, on the extracted netlist, at every
process corner x temperature of the specification's `toggle` section (every figure comes from
there).

Bench: the characteriser's (char/characterise.py, Bench: ideal linear-ramp sources, one
interactive ngspice session a task, sources and load changed with `alter`). Wirings (spec
toggle.entries[].wiring):
  dff_as_div2  char/retention.py's DividerBench: D from Q through the kit inverter, Q starts at 0
  div2         DivBench below: the cell's clock pin driven, its one output loaded, Q starts at 0;
               every other input of the cell is held at a rail by the entry's `ties` ({pin: 0
               or 1}; a reset held inactive), and an input neither the clock nor tied is an error
Each spec cell has exactly one entry (a cell without one, or an entry of a cell not in the spec,
is an error): the table covers every cell. An entry with `static: true` is a cell specified to
have no lowest rate: a row of it with a lowest rate above the floor is an error of the table.

Divides correctly (judge()): the input's rising 50 % points t_0, t_1, ... cut the run into input
cycles [t_k, t_k+1). After settle_cycles cycles, each of the next judged_cycles cycles (high.
judged_cycles in the highest-rate search and its check, low.judged_cycles in the lowest's) holds
exactly one crossing of the output through 50 % of VDD, and after that crossing the output
reaches high_fraction x VDD (rising) or low_fraction x VDD (falling) and stays beyond it up to
t_k+1. A run lasts settle_cycles + judged_cycles input cycles (and a low phase before the first
edge), whatever the frequency.

Search (counts, never seconds):
  highest  the spec's high.lower_hz must divide and high.upper_hz must fail; then search_steps
           bisections in log f. The figure is the highest frequency found to divide.
  lowest   low.floor_hz is tried first: a cell that divides there has no lowest rate above the
           floor (static down to it). Otherwise low.ceiling_hz must divide, then search_steps
           bisections in log f; the figure is the lowest frequency found to divide.
A run ngspice stops early ("Timestep too small") is not shown to divide: in the search it counts
as not dividing (the report gives the number of such runs of each search), in the check it is an
error (divides()).

Usage: $PYTHON_EXE char/toggle.py run --netlist-dir build/pex [--jobs N] [--out FILE.md]
           [--work DIR] [--command "make toggle"] [--cells C ...] [--corners "tt 27" ...]
       $PYTHON_EXE char/toggle.py check --netlist-dir build/pex --report reports/toggle.md
           [--jobs N]   (exit 0 when every cell's worst figures hold, 1 otherwise, 2 when the
           check cannot be made)
"""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from stqa.provenance import commit  # noqa: E402
from char import characterise as C  # noqa: E402
from char import measure as M  # noqa: E402
from char import retention as R  # noqa: E402
from char import spice  # noqa: E402

KEYS = ("entries", "divider_inverter", "processes", "temps_c", "slew_ns", "duty", "load_pf",
        "high_fraction", "low_fraction", "settle_cycles", "high", "low",
        "search_steps", "check_margin")
WIRINGS = ("dff_as_div2", "div2")
ENTRY_KEYS = ("cell", "wiring", "ties", "static")


class ToggleError(RuntimeError):
    """The search or the check cannot be made (never a pass)."""


def settings(sp):
    """The specification's toggle section, every key present and of its kind."""
    if "toggle" not in sp:
        raise ToggleError("spec/spec.yaml has no toggle section")
    tg = sp["toggle"]
    missing = [k for k in KEYS if k not in tg]
    missing += [f"high.{k}" for k in ("lower_hz", "upper_hz", "steps_per_period", "method",
                                      "judged_cycles") if k not in tg.get("high", {})]
    missing += [f"low.{k}" for k in ("floor_hz", "ceiling_hz", "steps_per_period", "method",
                                     "judged_cycles") if k not in tg.get("low", {})]
    if missing:
        raise ToggleError(f"spec toggle section lacks {missing}")
    seen = []
    for e in tg["entries"]:
        if not isinstance(e, dict):
            raise ToggleError(f"toggle entry {e!r} is not a mapping")
        unknown = sorted(set(e) - set(ENTRY_KEYS))
        if unknown:
            raise ToggleError(f"toggle entry {e}: unknown keys {unknown} (known: "
                              f"{', '.join(ENTRY_KEYS)})")
        if e.get("wiring") not in WIRINGS:
            raise ToggleError(f"toggle entry {e}: wiring is not one of {WIRINGS}")
        if e.get("cell") not in sp["cells"]:
            raise ToggleError(f"toggle entry {e}: cell is not in the spec's cells")
        if e["cell"] in seen:
            raise ToggleError(f"toggle entry {e}: a second entry of {e['cell']}")
        seen.append(e["cell"])
        ties = e.get("ties", {})
        if not isinstance(ties, dict) or any(v not in (0, 1) or isinstance(v, bool)
                                             for v in ties.values()):
            raise ToggleError(f"toggle entry {e}: ties must map input pins to 0 or 1")
        if ties and e["wiring"] != "div2":
            raise ToggleError(f"toggle entry {e}: ties are taken by the div2 wiring only")
        if e.get("static", False) not in (True, False):
            raise ToggleError(f"toggle entry {e}: static must be true or false")
    lack = [c for c in sp["cells"] if c not in seen]
    if lack:
        raise ToggleError(f"spec toggle.entries has no entry of the cells {lack}: the table "
                          "covers every cell of the specification")
    for side in ("high", "low"):
        j = tg[side]["judged_cycles"]
        if not isinstance(j, int) or isinstance(j, bool) or j % 2 or j < 2:
            raise ToggleError(f"spec toggle.{side}.judged_cycles must be an even whole number, "
                              "at least 2")
    for side in ("high", "low"):
        if tg[side]["method"] not in ("trap", "gear"):
            raise ToggleError(f"spec toggle.{side}.method is neither trap nor gear")
    if not float(tg["high"]["lower_hz"]) < float(tg["high"]["upper_hz"]):
        raise ToggleError("spec toggle.high: lower_hz must be below upper_hz")
    if not float(tg["low"]["floor_hz"]) < float(tg["low"]["ceiling_hz"]):
        raise ToggleError("spec toggle.low: floor_hz must be below ceiling_hz")
    return tg


def corners(tg):
    """[(key 'tt 27', process, temperature)] in the spec's order: process by process."""
    return [(corner_key(p, t), p, float(t)) for p in tg["processes"] for t in tg["temps_c"]]


def corner_key(process, temp):
    return f"{process} {float(temp):g}"


# ------------------------------------------------------------------------ benches
def div2_nets(spec, cell, ties=None):
    """The bench net of each pin of a divider cell in its pin order (div2 wiring): its one
    output on Q, its clock pin on CLK, each input of `ties` ({pin: 0 or 1}) on VSS or VDD, its
    supplies on VDD and VSS. Any other input, or a tie of a pin that is not an input other than
    the clock, is an error."""
    ties = dict(ties or {})
    ent = spec["cells"][cell]
    dirs = ent["directions"]
    sup = spec["supply"]
    clk = ent.get("clock_pin")
    outs = [p for p in ent["pins"] if dirs.get(p) == "output"]
    ins = [p for p in ent["pins"] if dirs.get(p) == "input" and p not in ties]
    bad_ties = [p for p in ties if p == clk or dirs.get(p) != "input"]
    if len(outs) != 1 or ins != [clk] or bad_ties:
        raise ToggleError(f"{cell}: a div2 wiring needs one output and the clock pin as the "
                          f"one input not tied (outputs {outs}, inputs not tied {ins}, ties "
                          f"that are not other inputs {bad_ties})")
    nets = {outs[0]: "Q", ins[0]: "CLK", sup["power_net"]: "VDD", sup["ground_net"]: "VSS"}
    nets.update({p: "VDD" if v else "VSS" for p, v in ties.items()})
    if sorted(nets) != sorted(ent["pins"]):
        raise ToggleError(f"{cell}: pins {ent['pins']} are not output, clock and supplies")
    return [nets[p] for p in ent["pins"]]


class DivBench(C.Bench):
    """A divider cell on the characteriser's bench (sessions only): its clock pin on CLK, its one
    output on Q (loaded), its supplies on VDD/VSS; the source VD stays on a node nothing uses."""

    def __init__(self, corner, netlist_file, work, spec, cell, ties=None):
        super().__init__(corner, netlist_file, work, spec)
        self.cell = cell
        self.pins = list(spec["cells"][cell]["pins"])
        self.nets = div2_nets(spec, cell, ties)

    def session_deck(self, name):
        c = self.c
        return f"""* stqa divider session ({self.cell}) {name}
.lib '{c.models}' {c.section}
.include '{self.dut}'
.temp {c.temp}
VVDD VDD 0 {c.vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 1n 0)
VD D 0 PWL(0 0 1n 0)
XDUT {' '.join(self.nets)} {self.cell}
CLOAD Q 0 1f
.ic v(q)=0
.end
"""

    def deck(self, *args, **kwargs):
        raise ToggleError("the divider bench runs in sessions only")


def make_bench(entry, proc, temp, netlist, work, sp, tg, kit):
    """The bench of one entry at one corner; the cell's netlist is read (ports checked)."""
    cell, wiring = entry["cell"], entry["wiring"]
    if wiring == "div2":
        div2_nets(sp, cell, entry.get("ties"))   # the wiring fits the pins, before the netlist
    pcfg = tg["processes"][proc]
    cfg = {"models": pcfg["models"], "section": pcfg["section"], "vdd_v": pcfg["vdd_v"],
           "temp_c": temp, "liberty": None}
    corner = C.Corner(corner_key(proc, temp), cfg, kit)
    cdir = Path(work) / cell / f"{proc}_{'m' if temp < 0 else ''}{abs(temp):g}"
    spice.prepare_run_dir(cdir)
    dut = cdir / "dut.sp"
    dut.write_text(spice.load_cell_netlist(netlist, cell, sp["cells"][cell]["pins"],
                                           [sp["kit"]["nmos"], sp["kit"]["pmos"]]))
    if wiring == "dff_as_div2":
        if cell != C.CELL:
            raise ToggleError(f"{cell}: the dff_as_div2 bench wires {C.CELL} only")
        inv = tg["divider_inverter"]
        return R.DividerBench(corner, dut, cdir, sp, R.kit_cell_file(kit, sp, inv), inv)
    return DivBench(corner, dut, cdir, sp, cell, entry.get("ties"))


# ------------------------------------------------------------------------ one run
def stimulus(vdd, f_hz, tg, full_ns, side):
    """(CLK Pwl, rising 50 % times in ns, stop time in ns) of one run at f_hz of the search
    `side` ('high' or 'low': its judged_cycles)."""
    per = 1e9 / f_hz
    duty = float(tg["duty"])
    n = int(tg["settle_cycles"]) + int(tg[side]["judged_cycles"])
    t0 = (1 - duty) * per
    clk = C.Pwl(False, vdd)
    edges = [t0 + k * per for k in range(n + 1)]
    for te in edges[:-1]:
        clk.toggle(te, full_ns)
        clk.toggle(te + duty * per, full_ns)
    clk.toggle(edges[-1], full_ns)
    return clk, edges, edges[-1] + full_ns


def judge(t, q, edges_s, vdd, tg, side):
    """[(cycle, problem)] of the judged cycles (empty: divides correctly). edges_s: the input's
    rising 50 % times (s); side: the search ('high' or 'low') whose judged_cycles count."""
    hi = float(tg["high_fraction"]) * vdd
    lo = float(tg["low_fraction"]) * vdd
    eps = 1e-6 * vdd
    s, j = int(tg["settle_cycles"]), int(tg[side]["judged_cycles"])
    xs = M.crossings(t, q, vdd / 2)
    bad = []
    for k in range(s, s + j):
        a, b = edges_s[k], edges_s[k + 1]
        here = [(tc, d) for tc, d in xs if a <= tc < b]
        if len(here) != 1:
            bad.append((k, f"{len(here)} crossings of VDD/2"))
            continue
        tc, d = here[0]
        level = hi if d > 0 else lo
        try:
            ta = M.cross_after(t, q, level, d, tc, b)
        except M.MeasureError:
            bad.append((k, f"{'high' if d > 0 else 'low'} level not reached"))
            continue
        least, most = R.band_extremes(t, q, ta, b)
        if (d > 0 and least < level - eps) or (d < 0 and most > level + eps):
            bad.append((k, f"left the {'high' if d > 0 else 'low'} level "
                           f"({least if d > 0 else most:.3f} V)"))
    return bad


def divides(bench, f_hz, side, tg, stopped=None):
    """True when the output divides correctly at f_hz (side 'high' or 'low' names the spec's
    integration settings); call inside bench.task().

    A run ngspice stops early ("Timestep too small") is not shown to divide. In the search
    (stopped is a list) it counts as not dividing and its stop time is appended to `stopped`:
    such stops were seen only at low frequency, below the lowest rate, once a floating node of
    the flip-flop had leaked to its switching point in a long clock phase (node Y of the
    extracted netlist), even at a ten times smaller maximum step. In the check (stopped None)
    it is an error: no verdict."""
    st = tg[side]
    vdd = bench.c.vdd
    clk, edges, stop = stimulus(vdd, f_hz, tg, bench.full(float(tg["slew_ns"])), side)
    d = C.Pwl(False, vdd)
    tmax_ps = 1e12 / f_hz / float(st["steps_per_period"])
    opts = ".option method=gear" if st["method"] == "gear" else ""
    es = [e * C.NS for e in edges]
    try:
        w = bench.run(clk, d, float(tg["load_pf"]), stop, tmax_ps, f"tog_{side}", options=opts)
    except spice.TimestepTooSmall as e:
        if stopped is None:
            raise ToggleError(f"{bench.c.name} at {f_hz:.6g} Hz: ngspice stopped at "
                              f"{e.at:.4g} s (no verdict)") from e
        stopped.append(e.at)
        return False
    if w["time"][-1] < es[-1]:
        raise ToggleError(f"{bench.c.name} at {f_hz:.6g} Hz: the run ends before the last cycle")
    return not judge(w["time"], w["v(q)"], es, vdd, tg, side)


def search_high(bench, tg):
    """{'hz': highest frequency found to divide, 'fail_hz': lowest found to fail, 'runs'}."""
    lo, hi = float(tg["high"]["lower_hz"]), float(tg["high"]["upper_hz"])
    stopped = []
    with bench.task("tog_high"):
        if not divides(bench, lo, "high", tg, stopped):
            raise ToggleError(f"{bench.c.name}: does not divide at the highest-rate search's "
                              f"lower bound {lo:.6g} Hz")
        if divides(bench, hi, "high", tg, stopped):
            raise ToggleError(f"{bench.c.name}: still divides at the highest-rate search's "
                              f"upper bound {hi:.6g} Hz")
        for _ in range(int(tg["search_steps"])):
            mid = math.sqrt(lo * hi)
            if divides(bench, mid, "high", tg, stopped):
                lo = mid
            else:
                hi = mid
    return {"hz": lo, "fail_hz": hi, "runs": 2 + int(tg["search_steps"]), "stopped": stopped}


def search_low(bench, tg):
    """{'hz': lowest frequency found to divide (None: divides at the floor), 'fail_hz': highest
    found to fail (None likewise), 'runs'}."""
    lo, hi = float(tg["low"]["floor_hz"]), float(tg["low"]["ceiling_hz"])
    stopped = []
    with bench.task("tog_low"):
        if divides(bench, lo, "low", tg, stopped):
            return {"hz": None, "fail_hz": None, "runs": 1, "stopped": stopped}
        if not divides(bench, hi, "low", tg, stopped):
            raise ToggleError(f"{bench.c.name}: does not divide at the lowest-rate search's "
                              f"ceiling {hi:.6g} Hz")
        for _ in range(int(tg["search_steps"])):
            mid = math.sqrt(lo * hi)
            if divides(bench, mid, "low", tg, stopped):
                hi = mid
            else:
                lo = mid
    return {"hz": hi, "fail_hz": lo, "runs": 2 + int(tg["search_steps"]), "stopped": stopped}


# ------------------------------------------------------------------------ worst over corners
def worst_highest(rows):
    """(corner, Hz) of the least highest rate over rows {corner: {'high': Hz, ...}}; on a tie
    the first corner in the rows' order."""
    f = M.least(r["high"] for r in rows.values())
    return next(c for c, r in rows.items() if r["high"] == f), f


def worst_lowest(rows):
    """(corner, Hz) of the greatest lowest rate over rows {corner: {'low': Hz or None}} (None:
    divides down to the floor, below every figure); (None, None) when every corner is static
    down to the floor."""
    figs = [r["low"] for r in rows.values() if r["low"] is not None]
    if not figs:
        return None, None
    f = M.greatest(figs)
    return next(c for c, r in rows.items() if r["low"] == f), f


# ------------------------------------------------------------------------ report
STAMP_RE = re.compile(r"^Made by `[^`]+` \(char/toggle\.py\) at commit "
                      r"(?:[0-9a-f]{12}|unknown)(?: with uncommitted changes)?\.$")
NUM = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
ROW_RE = re.compile(rf"^\| (\S+) \| (\S+) \| (\w+) \| (-?{NUM}) \| ({NUM}) \| ({NUM}) \| "
                    rf"({NUM}) \| (?:({NUM})|(divides at the floor)) \| (?:({NUM})|-) \| ([0-9]+), "
                    rf"([0-9]+) \|$")
WORST_RE = re.compile(rf"^(\S+): worst highest rate ({NUM}) MHz \((\w+ -?{NUM}) C\); worst "
                      rf"lowest rate (?:({NUM}) kHz \((\w+ -?{NUM}) C\)|none above the floor "
                      rf"\(every corner divides at {NUM} kHz\))$")


def fmt(x):
    return f"{x:.6g}"


def report(results, tg, netlists, command=None):
    """results: {cell: {'wiring', 'rows': {corner key: {'high', 'high_fail', 'low',
    'low_fail'}}}} (Hz; low None when static down to the floor)."""
    h, lw = tg["high"], tg["low"]
    steps = int(tg["search_steps"])
    out = ["# Toggle rates: highest and lowest input frequency that divides correctly "
           "(char/toggle.py)", ""]
    if command:
        stamp = f"Made by `{command}` (char/toggle.py) at commit {commit()}."
        if not STAMP_RE.match(stamp):
            raise ToggleError(f"stamp line not of the stamp form: {stamp!r}")
        out += [stamp, ""]
    out += [
        "Netlists: " + ", ".join(f"{c} {n}" for c, n in netlists.items()) + ". Every setting "
        "from spec/spec.yaml, section toggle.",
        "",
        wiring_line(tg),
        "",
        f"Input: linear rail-to-rail ramps, slew {tg['slew_ns']} ns (20-80 %), duty "
        f"{float(tg['duty']) * 100:g} %; output load {tg['load_pf']} pF. Divides correctly: "
        f"after {tg['settle_cycles']} input cycles, each of the next {h['judged_cycles']} "
        f"(highest-rate runs) or {lw['judged_cycles']} (lowest-rate runs) input cycles "
        f"(from one rising input 50 % point to the next) holds exactly one output crossing of "
        f"50 % of VDD, after which the output reaches {float(tg['high_fraction']) * 100:g} % "
        f"(rising) or {float(tg['low_fraction']) * 100:g} % (falling) of VDD and stays beyond "
        f"it to the cycle's end.",
        "",
        f"Highest: bisection in log f between {float(h['lower_hz']) / 1e6:g} and "
        f"{float(h['upper_hz']) / 1e6:g} MHz, {steps} steps, {h['method']}, maximum step "
        f"T / {h['steps_per_period']}. Lowest: the floor {float(lw['floor_hz']) / 1e3:g} kHz "
        f"first, then bisection in log f up to {float(lw['ceiling_hz']) / 1e3:g} kHz, {steps} "
        f"steps, {lw['method']}, maximum step T / {lw['steps_per_period']}. 'failing' is the "
        f"nearest frequency tried that does not divide. A run ngspice stopped early ('Timestep "
        f"too small') counts as not dividing; the last column counts them.",
        "",
        "| cell | wiring | process | temp (C) | VDD (V) | highest (MHz) | highest failing (MHz) "
        "| lowest (kHz) | lowest failing (kHz) | runs stopped by ngspice (highest, lowest) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, res in results.items():
        for key, r in res["rows"].items():
            proc, temp = key.split()
            low = "divides at the floor" if r["low"] is None else fmt(r["low"] / 1e3)
            lowf = "-" if r["low_fail"] is None else fmt(r["low_fail"] / 1e3)
            out.append(f"| {cell} | {res['wiring']} | {proc} | {temp} | "
                       f"{float(tg['processes'][proc]['vdd_v']):.2f} | {fmt(r['high'] / 1e6)} | "
                       f"{fmt(r['high_fail'] / 1e6)} | {low} | {lowf} | "
                       f"{r['high_stopped']}, {r['low_stopped']} |")
    out.append("")
    for cell, res in results.items():
        ch, fh = worst_highest(res["rows"])
        cl, fl = worst_lowest(res["rows"])
        low = (f"{fmt(fl / 1e3)} kHz ({cl} C)" if fl is not None else
               f"none above the floor (every corner divides at "
               f"{fmt(float(lw['floor_hz']) / 1e3)} kHz)")
        out.append(f"{cell}: worst highest rate {fmt(fh / 1e6)} MHz ({ch} C); worst lowest rate "
                   f"{low}")
    return "\n".join(out) + "\n"


def wiring_line(tg):
    """The report's line naming each entry's wiring, its inputs held at a rail and whether the
    specification calls it static."""
    parts = []
    for e in tg["entries"]:
        held = ", ".join(f"{p} held {'high' if v else 'low'}" for p, v in e.get("ties", {}).items())
        parts.append(f"{e['cell']} {e['wiring']}" + (f" ({held})" if held else "")
                     + ("; specified static (no lowest rate above the floor)"
                        if e.get("static") else ""))
    return "Wiring: " + "; ".join(parts) + "."


def static_violations(table, tg):
    """[(cell, corner, Hz)] of every row with a lowest rate above the floor of an entry the
    specification calls static (toggle.entries[].static)."""
    out = []
    for e in tg["entries"]:
        if e.get("static") and e["cell"] in table:
            out += [(e["cell"], k, r["low"]) for k, r in table[e["cell"]]["rows"].items()
                    if r["low"] is not None]
    return out


def read_report(text, tg):
    """{cell: {'wiring', 'rows': {corner: {...Hz}}, 'worst_high': (corner, Hz), 'worst_low':
    (corner or None, Hz or None)}} of a toggle report. Every spec entry must have a row at every
    corner and its worst line, the worst line must be the worst of its rows, and every line
    that looks like a row or a worst line must parse, the wiring line must be the spec's, and a
    cell the specification calls static may show no lowest rate: otherwise ToggleError."""
    stamps = [ln for ln in text.splitlines() if STAMP_RE.match(ln)]
    if len(stamps) != 1:
        raise ToggleError(f"toggle report: {len(stamps)} stamp lines, not 1")
    want = [k for k, _, _ in corners(tg)]
    cells = {e["cell"]: e["wiring"] for e in tg["entries"]}
    if wiring_line(tg) not in text.splitlines():
        raise ToggleError(f"toggle report: no line {wiring_line(tg)!r} (the spec's entries)")
    rows, worst = {c: {} for c in cells}, {}
    for ln in text.splitlines():
        if ln.startswith("| ") and not ln.startswith("| cell |"):
            m = ROW_RE.match(ln)
            if not m:
                raise ToggleError(f"toggle report: unparsed row {ln!r}")
            cell, wiring, proc, temp = m.group(1), m.group(2), m.group(3), float(m.group(4))
            if cell not in cells or wiring != cells[cell]:
                raise ToggleError(f"toggle report: row of {cell} ({wiring}) is no spec entry")
            key = corner_key(proc, temp)
            if key not in want or key in rows[cell]:
                raise ToggleError(f"toggle report: row {key} of {cell} unknown or repeated")
            if float(m.group(5)) != float(tg["processes"][proc]["vdd_v"]):
                raise ToggleError(f"toggle report: {cell} {key}: VDD is not the spec's")
            static = m.group(9) is not None
            if static != (m.group(10) is None):
                raise ToggleError(f"toggle report: {cell} {key}: lowest and its failing "
                                  f"frequency disagree")
            r = {"high": float(m.group(6)) * 1e6, "high_fail": float(m.group(7)) * 1e6,
                 "low": None if static else float(m.group(8)) * 1e3,
                 "low_fail": None if static else float(m.group(10)) * 1e3,
                 "high_stopped": int(m.group(11)), "low_stopped": int(m.group(12))}
            if not r["high"] < r["high_fail"] or (not static and not r["low_fail"] < r["low"]):
                raise ToggleError(f"toggle report: {cell} {key}: a figure is not on the right "
                                  f"side of its failing frequency")
            rows[cell][key] = r
        elif ": worst " in ln:
            m = WORST_RE.match(ln)
            if not m or m.group(1) in worst:
                raise ToggleError(f"toggle report: unparsed or repeated worst line {ln!r}")
            worst[m.group(1)] = m
    out = {}
    for cell, wiring in cells.items():
        lack = [k for k in want if k not in rows[cell]]
        if lack:
            raise ToggleError(f"toggle report: {cell} has no row at {lack}")
        ordered = {k: rows[cell][k] for k in want}
        if cell not in worst:
            raise ToggleError(f"toggle report: {cell} has no worst line")
        m = worst[cell]
        wh, wl = worst_highest(ordered), worst_lowest(ordered)
        said_low = (None, None) if m.group(4) is None else (
            m.group(5), float(m.group(4)) * 1e3)
        if (m.group(3) != f"{wh[0]}" or not math.isclose(float(m.group(2)) * 1e6, wh[1],
                                                          rel_tol=1e-5)
                or said_low[0] != wl[0]
                or (wl[1] is not None and not math.isclose(said_low[1], wl[1], rel_tol=1e-5))):
            raise ToggleError(f"toggle report: {cell}'s worst line is not the worst of its rows")
        out[cell] = {"wiring": wiring, "rows": ordered, "worst_high": wh, "worst_low": wl}
    bad = static_violations(out, tg)
    if bad:
        raise ToggleError("toggle report: a cell specified static shows a lowest rate: "
                          + "; ".join(f"{c} {k} C {f / 1e3:.6g} kHz" for c, k, f in bad))
    return out


# ------------------------------------------------------------------------ Liberty figures
def liberty_clock_limits(rows, sp, tg=None):
    """{Liberty corner: {'min_period_ns', 'min_pulse_width_high_ns', 'min_pulse_width_low_ns'}}
    of one cell from its toggle rows ({corner key: {'high': Hz, ...}}, as read_report gives).
    Each Liberty corner of the spec (corners.<name>: section, vdd_v, temp_c) takes the row of
    the toggle process with that section and supply at that temperature: min_period = 1 / the
    highest rate; the pulse widths are the high and low phases of the input at that rate
    (duty x period and (1 - duty) x period, 50 % to 50 %), the widths it was shown to divide
    with, not separately searched minima. A Liberty corner without its row is an error."""
    tg = tg or settings(sp)
    duty = float(tg["duty"])
    out = {}
    for name, c in sp["corners"].items():
        procs = [p for p, pc in tg["processes"].items() if pc["section"] == c["section"]
                 and float(pc["vdd_v"]) == float(c["vdd_v"])]
        if len(procs) != 1:
            raise ToggleError(f"Liberty corner {name}: no single toggle process with section "
                              f"{c['section']} at {c['vdd_v']} V")
        key = corner_key(procs[0], c["temp_c"])
        if key not in rows:
            raise ToggleError(f"Liberty corner {name}: no toggle row at {key} C")
        per = 1e9 / rows[key]["high"]
        out[name] = {"min_period_ns": per, "min_pulse_width_high_ns": duty * per,
                     "min_pulse_width_low_ns": (1 - duty) * per}
    return out


# ------------------------------------------------------------------------ run / check
def netlist_of(netlist_dir, cell):
    p = Path(netlist_dir) / f"{cell}.spice"
    if not p.is_file():
        raise ToggleError(f"extracted netlist {p} of {cell} is missing (make pex PEX_CELLS={cell})")
    return p


def rel(p):
    try:
        return os.path.relpath(Path(p).resolve(), ROOT)
    except ValueError:
        return str(p)


def run_table(netlist_dir, jobs, work, cells=None, only=None, log=print):
    sp = stqa_spec.load()
    tg = settings(sp)
    kit = stqa_spec.kit_root()
    entries = [e for e in tg["entries"] if cells is None or e["cell"] in cells]
    cs = [x for x in corners(tg) if only is None or x[0] in only]
    benches, netlists, tasks = {}, {}, []
    for e in entries:
        nl = netlist_of(netlist_dir, e["cell"])
        netlists[e["cell"]] = rel(nl)
        for key, proc, temp in cs:
            benches[(e["cell"], key)] = make_bench(e, proc, temp, nl, work, sp, tg, kit)
            tasks += [(e["cell"], key, "high"), (e["cell"], key, "low")]
    # the low searches are the long ones: first in the pool
    tasks.sort(key=lambda x: x[2] != "low")

    def one(task):
        b = benches[task[:2]]
        return search_low(b, tg) if task[2] == "low" else search_high(b, tg)

    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {t: ex.submit(one, t) for t in tasks}
        errors, done = [], {}
        for t, fu in futs.items():
            try:
                done[t] = fu.result()
            except Exception as e:  # noqa: BLE001  collected and raised below
                errors.append(f"{t}: {e}")
    if errors:
        raise ToggleError("toggle search failed:\n" + "\n".join(errors))
    results = {}
    for e in entries:
        rows = {}
        for key, _, _ in cs:
            hi, lo = done[(e["cell"], key, "high")], done[(e["cell"], key, "low")]
            rows[key] = {"high": hi["hz"], "high_fail": hi["fail_hz"], "low": lo["hz"],
                         "low_fail": lo["fail_hz"], "high_stopped": len(hi["stopped"]),
                         "low_stopped": len(lo["stopped"])}
        results[e["cell"]] = {"wiring": e["wiring"], "rows": rows}
    runs = sum(v["runs"] for v in done.values())
    log(f"toggle: {runs} ngspice runs in {len(tasks)} searches, {time.time() - t0:.0f} s with "
        f"{jobs} jobs")
    return results, netlists, tg


def check_points(table, tg):
    """[(cell, corner, Hz, side, must divide)] of the re-check: at the worst highest rate x
    (1 - m) divides and x (1 + m) fails; at the worst lowest rate x (1 + m) divides and
    x (1 - m) fails; a cell static down to the floor at every corner must divide at the floor
    at every corner."""
    m = float(tg["check_margin"])
    pts = []
    for cell, t in table.items():
        ch, fh = t["worst_high"]
        pts += [(cell, ch, fh * (1 - m), "high", True), (cell, ch, fh * (1 + m), "high", False)]
        cl, fl = t["worst_low"]
        if fl is None:
            pts += [(cell, k, float(tg["low"]["floor_hz"]), "low", True) for k in t["rows"]]
        else:
            pts += [(cell, cl, fl * (1 + m), "low", True), (cell, cl, fl * (1 - m), "low", False)]
    return pts


def check(report_text, netlist_dir, jobs, work, log=print, sides=("high", "low"), cells=None):
    """Problems (empty: the committed figures hold). A garbled or incomplete report, a missing
    netlist or a failed ngspice run raises ToggleError or SimError (the check cannot pass).
    sides and cells (None: every cell of the report) limit the points re-simulated."""
    sp = stqa_spec.load()
    tg = settings(sp)
    kit = stqa_spec.kit_root()
    table = read_report(report_text, tg)
    entries = {e["cell"]: e for e in tg["entries"]}
    by_key = {k: (p, t) for k, p, t in corners(tg)}
    pts = [p for p in check_points(table, tg) if p[3] in sides
           and (cells is None or p[0] in cells)]
    benches = {}
    for cell, key, _, _, _ in pts:
        if (cell, key) not in benches:
            proc, temp = by_key[key]
            benches[(cell, key)] = make_bench(entries[cell], proc, temp,
                                              netlist_of(netlist_dir, cell), work, sp, tg, kit)

    def one(pt):
        cell, key, f, side, _ = pt
        b = benches[(cell, key)]
        with b.task(f"togchk_{side}"):
            return divides(b, f, side, tg)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        got = list(ex.map(one, pts))
    probs = []
    for (cell, key, f, side, want), ok in zip(pts, got):
        fig = f"{f / 1e6:.6g} MHz" if side == "high" else f"{f / 1e3:.6g} kHz"
        line = f"{cell} {key} C, {side} rate: {fig} {'divides' if ok else 'does not divide'}"
        log(line)
        if ok != want:
            probs.append(line + f" (must {'divide' if want else 'fail'})")
    return probs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="action", required=True)
    r = sub.add_parser("run")
    r.add_argument("--netlist-dir", required=True)
    r.add_argument("--jobs", type=int, default=C.default_jobs())
    r.add_argument("--work", default=str(ROOT / "build" / "char" / "toggle"))
    r.add_argument("--out", default=None)
    r.add_argument("--command", default=None)
    r.add_argument("--cells", nargs="+", default=None)
    r.add_argument("--corners", nargs="+", default=None, help='corner keys such as "tt 27"')
    k = sub.add_parser("check")
    k.add_argument("--netlist-dir", required=True)
    k.add_argument("--report", required=True)
    k.add_argument("--jobs", type=int, default=C.default_jobs())
    k.add_argument("--work", default=str(ROOT / "build" / "char" / "toggle_check"))
    a = ap.parse_args(argv)
    if a.action == "run":
        res, nls, tg = run_table(a.netlist_dir, a.jobs, a.work, a.cells, a.corners,
                                 log=lambda s: print(s, file=sys.stderr))
        text = report(res, tg, nls, a.command)
        print(text)
        if a.out:
            Path(a.out).parent.mkdir(parents=True, exist_ok=True)
            Path(a.out).write_text(text)
        bad = static_violations(res, tg)
        for c, k, f in bad:
            print(f"toggle: FAIL {c} is specified static but shows a lowest rate of "
                  f"{f / 1e3:.6g} kHz at {k} C", file=sys.stderr)
        return 1 if bad else 0
    try:
        p = Path(a.report)
        if not p.is_file():
            raise ToggleError(f"toggle report {p} is missing")
        probs = check(p.read_text(), a.netlist_dir, a.jobs, a.work)
    except (ToggleError, spice.SimError, spice.NetlistError, C.CharError) as e:
        print(f"toggle-check: error: {e}", file=sys.stderr)
        return 2
    for pr in probs:
        print(f"toggle-check: FAIL {pr}")
    print("toggle-check: " + ("ok" if not probs else f"{len(probs)} problems"))
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
