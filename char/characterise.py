"""Characterise the cells of spec/spec.yaml in ngspice and write one Liberty file a corner.

Usage (the Makefile target `char` runs this; see mk/char.mk):
  $PYTHON_EXE -m char.characterise --netlist NETLIST --netlist-made-by "make pex" \
      [--gds build/cells/stqa_tspc_dff_1.gds | --area UM2] [--corners typ slow] \
      [--out-dir build/views/lib] [--jobs 3] [--work build/char/work] [--cells CELL ...] [--dry-run]
      [--toggle-report reports/toggle.md]

Every cell of the specification (or of --cells) is characterised, its arcs chosen by its kind
(ARCS below; a kind without benches stops the run before any simulation, naming the kind);
with several cells --netlist and --gds are patterns holding {cell}, and each corner's Liberty
holds every cell.

Every clock pin's min_period and min_pulse_width_high/low come from the toggle table
(--toggle-report, default reports/toggle.md; clock_limits() below): read before any simulation,
and a cell or corner without its row stops the run.

Liberty files go to --out-dir (default build/views/lib), named by the base names of the spec's
corners.<c>.liberty; without --out-dir it writes build/views/lib, never the committed views/lib
(`make views` copies the fresh files there).

All figures (corners, waveform convention, indices, tran step) come from spec/spec.yaml.

Waveforms: every input is an ideal voltage source with a linear rail-to-rail ramp whose full
0-100 % time is slew * full_ramp_per_slew (the 20-80 % slew index / 0.6). Delays 50 %-50 %,
output slews 20 %-80 % (spec `waveform`). The CLK reference time of an edge is the ramp's 50 %
point, known exactly from the source.

Runs: each task (one delay point, one bisection, one capacitance or leakage state) gets its own
interactive ngspice session (char/spice.py, Session; one thread), which loads the models once;
the task's runs change the sources and the load with `alter`. CHAR_JOBS tasks at a time.

Benches of kind dff (class Bench; the divider kinds' Div2Bench and Div2ResetBench are described
at their classes and in char/README.md, 'Dividers'):
  delay     one run a (CLK slew, load): a preconditioning edge captures D=0, then an edge
            captures D=1 (Q rises: cell_rise, rise_transition), then an edge captures D=0 (Q
            falls: cell_fall, fall_transition). D moves right after each CLK fall, with the
            smallest index slew.
  setup / hold
            bisection on the D-to-CLK offset (setup: CLK 50 % time minus D 50 % time; hold: D 50 %
            time minus CLK 50 % time) at the constraint load (the first load index value),
            fixed iteration count BISECT_ITER after both bracket ends are simulated and found
            fail (low end) and pass (high end); a bracket that does not is an error. The table
            value is the smallest passing offset found. Pass criterion (PASS_RULE below):
            before the tested edge Q holds the old value; its first 50 % crossing after the
            edge goes to the captured value with a CLK->Q delay of at most
            (1 + DELAY_PUSHOUT) times the reference delay (same bench, D moved far from the
            edge); Q does not cross 50 % again before the end, and ends within 10 % of the
            rail. rise_constraint is for a rising D transition, fall_constraint for a falling.
  capacitance
            charge delivered by the pin's source over its ramp plus CAP_SETTLE_NS, divided by
            the supply voltage, at the first slew index. D: with CLK held low and held high;
            CLK: with D low and D high. rise/fall_capacitance is the greatest over those
            states, *_capacitance_range (least, greatest), capacitance the mean of rise and fall.
  leakage   for each (CLK, D, Q) state: two clock cycles with D = Q, then the state's inputs
            (Bench.leakage gives the sequence), held for leakage_settle_us; the power delivered
            by the supply and the two input sources is averaged over the last
            leakage_window_us and over the window before it (gear integration, maximum step
            leakage_max_step_ps); the two must agree within leakage_settle_rel, else the run
            is an error. With the clock stopped the TSPC's floating nodes drift for up to
            about 1.5 ms at typ (about 0.1 ms at slow; char/README.md, 'Leakage'), and in some
            states Q is lost on the way: the value written is still the settled power with
            the state's inputs held, and the first time Q is 10 % of the supply away from its
            value goes into the Liberty header. The two preconditioning cycles keep the
            start of the run from setting the floating nodes' charge. cell_leakage_power is
            the mean over the eight states.

Constraint runs use a maximum internal time step of characterisation.constraint_max_step_ps
(5 ps) instead of tran_step_ps (1 ps). char/step_compare.py bisects six points (three a
corner) at both steps; its report, reports/step_compare.md, gives both values and their
difference. Delay and capacitance runs use the spec's tran_step_ps as the maximum step;
leakage runs leakage_max_step_ps.

Limits written to the Liberty: max_transition of CLK and D is the largest slew of their
tables; Q's min_capacitance the smallest table load; Q's max_capacitance the largest load, at
most the tables' last, at which Q's worst transition stays within the inputs' smallest
max_transition (max_capacitance() below).
"""
import argparse
import datetime
import itertools
import threading
import json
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
from stqa import provenance  # noqa: E402
from char import spice  # noqa: E402
from char import measure as M  # noqa: E402
from char import liberty  # noqa: E402

CELL = "stqa_tspc_dff_1"   # the default cell of the benches (Bench(cell=...))
STEP = "characterisation (char/characterise.py)"
# The arcs and figures characterised, by the cell's kind (spec/spec.yaml cells.<cell>.kind).
# A cell whose kind is not here stops the run (stqa.spec.KindNotImplemented), never skipped.
ARCS = {
    "dff": ("CLK->Q cell_rise/cell_fall/rise_transition/fall_transition",
            "setup_rising and hold_rising of D to CLK (D rise and fall)",
            "pin capacitance of CLK and D", "leakage of the 8 (CLK, D, Q) states"),
    "div2": ("CLK->Q cell_rise/cell_fall/rise_transition/fall_transition (Q toggles)",
             "pin capacitance of CLK (Q 0 and 1 before the edge)",
             "leakage of the 4 (CLK, Q) states"),
    "div2_reset": ("CLK->Q cell_rise/cell_fall/rise_transition/fall_transition (Q toggles)",
                   "RESET_B->Q clear (Q falls; the greater over CLK low and CLK high)",
                   "recovery_rising and removal_rising of RESET_B (its rising edge) to CLK",
                   "pin capacitance of CLK and RESET_B",
                   "leakage of the 6 (CLK, RESET_B, Q) states"),
}
BISECT_ITER = 12
DELAY_PUSHOUT = 0.10
REF_EXTRA_NS = 0.5      # the reference run puts D this much beyond the bracket's pass end
CAP_SETTLE_NS = 0.3
LEAK_STATE_SET_NS = 5.0  # leakage bench: every input is at its state value by then (ns)
PASS_RULE = ("Q holds the old value before the edge, its first 50 % crossing after the edge "
             "goes to the captured value with CLK->Q <= 1.10 x the reference delay (D far from "
             "the edge), no later 50 % crossing, and Q ends within 10 % of the rail")

STOP_NUDGES = (0.0, 0.31, 0.67)
# fractions of the maximum step by which the delay bench lengthens its quiet stretches when
# ngspice aborts at a corner of the sources (Bench._delay)
QUIET_NUDGES = (0.0, 0.31, 0.67)
_RUN_IDS = itertools.count(1)   # next() is atomic: unique run names across threads
NS = 1e-9
PF = 1e-12


class CharError(RuntimeError):
    pass


class CornerAbort(CharError):
    """ngspice stopped with 'Timestep too small' at a corner of the sources (Bench._delay)."""


def default_jobs():
    return int(os.environ.get("CHAR_JOBS", "3"))


class Pwl:
    """Rail-to-rail linear-ramp source: start level then transitions (t50_ns, full_ns)."""

    def __init__(self, start_high, vdd):
        self.level = 1 if start_high else 0
        self.vdd = vdd
        self.pts = [(0.0, self.level * vdd)]

    def toggle(self, t50, full):
        t0 = t50 - full / 2.0
        t1 = t50 + full / 2.0
        if t0 <= self.pts[-1][0]:
            raise CharError(f"PWL transitions overlap at {t0} ns")
        self.pts.append((t0, self.level * self.vdd))
        self.level ^= 1
        self.pts.append((t1, self.level * self.vdd))
        return t1

    def text(self):
        return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in self.pts) + ")"

    def vector(self):
        """The same points as an ngspice `alter` vector (seconds, volts)."""
        return "[ " + " ".join(f"{t * 1e-9:.9e} {v:.6g}" for t, v in self.pts) + " ]"


class Corner:
    def __init__(self, name, cfg, kit):
        self.name = name
        self.section = cfg["section"]
        self.models = kit / stqa_spec.load()["kit"]["models_dir"] / cfg["models"]
        self.vdd = float(cfg["vdd_v"])
        self.temp = float(cfg["temp_c"])
        self.liberty = cfg["liberty"]
        if not self.models.is_file():
            raise CharError(f"model file missing: {self.models}")


class Bench:
    """Decks for one corner and one netlist."""

    def __init__(self, corner, netlist_file, work, spec, cell=CELL):
        self.c = corner
        self.cell = cell
        self.spec = spec
        self.work = Path(work)
        self.run_dir = spice.prepare_run_dir(self.work)
        self.dut = Path(netlist_file).resolve()
        w = spec["waveform"]
        self.kfull = float(w["full_ramp_per_slew"])
        self.th_delay = float(w["delay_threshold_pct"]) / 100.0
        self.sl_lo = float(w["slew_lower_pct"])
        self.sl_hi = float(w["slew_upper_pct"])
        ch = spec["characterisation"]
        self.tstep_ps = float(ch["tran_step_ps"])
        self.constraint_tmax_ps = float(ch["constraint_max_step_ps"])
        self.leak_tmax_ps = float(ch["leakage_max_step_ps"])
        self.leak_settle_us = float(ch["leakage_settle_us"])
        self.leak_window_us = float(ch["leakage_window_us"])
        self.leak_settle_rel = float(ch["leakage_settle_rel"])
        if not 0 < 2 * self.leak_window_us < self.leak_settle_us:
            raise CharError("spec: 2 x leakage_window_us must fit in leakage_settle_us")
        # the kind's own CLK slews when the spec gives them (slew_index_ns_by_kind), else the
        # library's
        kind = spec["cells"][cell].get("kind")
        self.slews = [float(x) for x in
                      ch.get("slew_index_ns_by_kind", {}).get(kind, ch["slew_index_ns"])]
        self.loads = [float(x) for x in ch["load_index_pf"]]
        self.cslews = [float(x) for x in ch["constraint_index_ns"]]
        self.pins = spec["cells"][cell]["pins"]
        self._tl = threading.local()

    def full(self, slew):
        return slew * self.kfull

    def dut_nets(self):
        """The bench net of each of the cell's pins, in its pin order (the flip-flop: its pins'
        own names; a divider bench puts RESET_B on the net D of the source VD)."""
        return list(self.pins)

    def deck(self, clk, d, load_pf, tstop_ns, tmax_ps, name, options=""):
        c = self.c
        inst = "XDUT " + " ".join(self.dut_nets()) + f" {self.cell}"
        return f"""* stqa characterisation run {name}
.lib '{c.models}' {c.section}
.include '{self.dut}'
.temp {c.temp}
VVDD VDD 0 {c.vdd}
VVSS VSS 0 0
VCLK CLK 0 {clk.text()}
VD D 0 {d.text()}
{inst}
CLOAD Q 0 {load_pf}p
{options}
.control
tran {self.tstep_ps}p {tstop_ns:.6f}n 0 {tmax_ps}p
write {name}.raw v(clk) v(d) v(q) i(vvdd) i(vd) i(vclk)
quit
.endc
.end
"""

    def session_deck(self, name, title="characterisation session", includes=(), d_node="D",
                     extra=()):
        """The session's deck. A subclass may add include files, put the cell's D pin on
        another node (d_node) and add lines after the load (extra)."""
        c = self.c
        pins = [d_node if p == "D" else p for p in self.dut_nets()]
        inc = "".join(f".include '{f}'\n" for f in includes)
        more = "".join(f"{ln}\n" for ln in extra)
        return f"""* stqa {title} {name}
.lib '{c.models}' {c.section}
.include '{self.dut}'
{inc}.temp {c.temp}
VVDD VDD 0 {c.vdd}
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 1n 0)
VD D 0 PWL(0 0 1n 0)
XDUT {' '.join(pins)} {self.cell}
CLOAD Q 0 1f
{more}.end
"""

    class _Task:
        def __init__(self, bench, tag):
            self.b, self.tag = bench, tag

        def __enter__(self):
            name = f"{self.tag}_{next(_RUN_IDS)}"
            self.s = spice.Session(self.b.session_deck(name), self.b.run_dir, name)
            self.b._tl.session = self.s
            return self.s

        def __exit__(self, *exc):
            self.b._tl.session = None
            self.s.close()
            return False

    def task(self, tag):
        """Context: the runs of one task share one ngspice session."""
        return Bench._Task(self, f"{tag}_{self.c.name}")

    def run(self, clk, d, load_pf, tstop_ns, tmax_ps, tag, options=""):
        sess = getattr(self._tl, "session", None)
        if sess is not None:
            return self._run_session(sess, clk, d, load_pf, tstop_ns, tmax_ps, tag, options)
        return self._run_batch(clk, d, load_pf, tstop_ns, tmax_ps, tag, options)

    def _run_session(self, sess, clk, d, load_pf, tstop_ns, tmax_ps, tag, options):
        method = "gear" if "method=gear" in options else "trap"
        alters = [f"alter @vclk[pwl] = {clk.vector()}", f"alter @vd[pwl] = {d.vector()}",
                  f"alter cload = {load_pf * 1e-12:.6e}", f"option method={method}"]
        for extra in STOP_NUDGES:
            name = f"{tag}_{next(_RUN_IDS)}"
            stop = tstop_ns + extra * tmax_ps * 1e-3
            try:
                return sess.tran(alters, f"tran {self.tstep_ps}p {stop:.6f}n 0 {tmax_ps}p",
                                 ["time", "v(q)", "v(clk)", "v(d)", "i(vvdd)", "i(vd)",
                                  "i(vclk)"], name)
            except spice.TimestepTooSmall as e:
                if abs(e.at - stop * NS) > 2 * tmax_ps * 1e-12:
                    raise
                last = e
        raise last

    def _run_batch(self, clk, d, load_pf, tstop_ns, tmax_ps, tag, options=""):
        # ngspice 45 can stop with "Timestep too small" exactly at the stop time when the
        # time grid lands within rounding of it (seen on quiet tails). Only that case is run
        # again, with the stop time moved by a fraction of the maximum step (fixed sequence).
        for extra in STOP_NUDGES:
            name = f"{tag}_{next(_RUN_IDS)}"
            stop = tstop_ns + extra * tmax_ps * 1e-3
            try:
                return spice.run_deck(
                    self.deck(clk, d, load_pf, stop, tmax_ps, name, options), self.run_dir,
                    ["time", "v(q)", "v(clk)", "v(d)", "i(vvdd)", "i(vd)", "i(vclk)"], name=name)
            except spice.TimestepTooSmall as e:
                if abs(e.at - stop * NS) > 2 * tmax_ps * 1e-12:
                    raise
                last = e
        raise last

    # ---------------------------------------------------------------- level checks
    def _require_level(self, t, q, time_ns, level, what):
        v = M.value_at(t, q, time_ns * NS)
        target = level * self.c.vdd
        if abs(v - target) > 0.1 * self.c.vdd:
            raise CharError(f"{self.c.name} {what}: Q = {v:.3f} V at {time_ns:.3f} ns, "
                            f"expected {target:.2f} V")

    # ---------------------------------------------------------------- delay
    def delay(self, slew, load):
        with self.task("dly"):
            return self._delay(slew, load)

    def _delay(self, slew, load):
        # A quiet stretch between two source corners can end in ngspice 45 aborting with
        # "Timestep too small" at the second corner: the 1 ps steps over the stretch add up,
        # with rounding, to a few 1e-22 s short of it, and a step that short does not
        # converge (seen at CLK slew 1.263 ns, load 0.0073 pF). Only that abort, at a corner of
        # the sources, is run again with the stretches longer by a fraction of the step
        # (QUIET_NUDGES, a fixed sequence); Q is settled there, so the figures do not change.
        aborts = []
        for extra in QUIET_NUDGES:
            try:
                return self._delay_run(slew, load, extra * self.tstep_ps * 1e-3)
            except CornerAbort as e:
                aborts.append(str(e))
        raise CharError(f"{self.c.name} delay at slew {slew}, load {load}: ngspice aborted at "
                        f"a source corner with every quiet-stretch nudge: " + "; ".join(aborts))

    def _delay_run(self, slew, load, nudge_ns):
        vdd = self.c.vdd
        cf = self.full(slew)
        df = self.full(self.slews[0])
        settle = 0.5 + 15.0 * load + nudge_ns   # ns: generous; Q is checked settled below
        period = cf + settle
        clk = Pwl(False, vdd)
        d = Pwl(False, vdd)
        e = [0.05 + cf / 2 + k * period for k in range(5)]   # rise, fall, rise, fall, rise
        for te in e:
            clk.toggle(te, cf)
        d.toggle(e[1] + cf / 2 + 0.05 + df / 2, df)           # D rises after 1st fall
        d.toggle(e[3] + cf / 2 + 0.05 + df / 2, df)           # D falls after 2nd fall
        tstop = e[4] + period
        try:
            w = self.run(clk, d, load, tstop, self.tstep_ps, f"dly_{self.c.name}")
        except spice.TimestepTooSmall as err:
            if any(abs(err.at - p[0] * NS) <= 2 * self.tstep_ps * 1e-12
                   for p in clk.pts + d.pts):
                raise CornerAbort(str(err)) from err
            raise
        t, q = w["time"], w["v(q)"]
        self._require_level(t, q, e[2] - cf / 2, 0, "delay bench before the rising-Q edge")
        self._require_level(t, q, e[3] - cf / 2, 1, "delay bench after the rising-Q edge")
        self._require_level(t, q, tstop, 0, "delay bench after the falling-Q edge")
        half = self.th_delay * vdd
        tr = M.cross_after(t, q, half, +1, (e[2] - cf / 2) * NS, what="Q rise")
        tf = M.cross_after(t, q, half, -1, (e[4] - cf / 2) * NS, what="Q fall")
        out = {
            "cell_rise": tr / NS - e[2],
            "cell_fall": tf / NS - e[4],
            "rise_transition": M.transition(t, q, vdd, +1, (e[2] - cf / 2) * NS,
                                            self.sl_lo, self.sl_hi, "Q rise") / NS,
            "fall_transition": M.transition(t, q, vdd, -1, (e[4] - cf / 2) * NS,
                                            self.sl_lo, self.sl_hi, "Q fall") / NS,
        }
        for k, v in out.items():
            if not v > 0:
                raise CharError(f"{self.c.name} {k} = {v} ns at slew {slew}, load {load}")
        return out

    # ---------------------------------------------------------------- constraints
    def _constraint_timeline(self, kind, d_rise, dslew, cslew):
        cf = self.full(cslew)
        df = self.full(dslew)
        pre = self.full(self.slews[0])
        t_low = 0.45 + pre / 2            # CLK low again after the preconditioning pulse
        if kind == "setup":
            lo = -(cf / 2 + df / 2 + 0.1)
            hi = cf / 2 + df / 2 + 0.4
            t_c = max(t_low + 0.1 + df / 2 + hi + REF_EXTRA_NS, t_low + 0.3 + cf / 2)
        else:
            lo = -(cf / 2 + df / 2 + 0.3)
            hi = cf / 2 + df / 2 + 0.4
            t_c = t_low + 0.1 + df / 2 + (0.4 + df - lo)
        # captured value B; old value A = not B
        b = (1 if d_rise else 0) if kind == "setup" else (0 if d_rise else 1)
        return dict(cf=cf, df=df, pre=pre, lo=lo, hi=hi, t_c=t_c, b=b)

    def constraint_run(self, kind, d_rise, dslew, cslew, offset, tl=None):
        """One constraint run. Returns (delay_ns or None, ok_flag_without_delay_limit)."""
        tl = tl or self._constraint_timeline(kind, d_rise, dslew, cslew)
        vdd = self.c.vdd
        b = tl["b"]
        a = 1 - b
        clk = Pwl(False, vdd)
        clk.toggle(0.05 + tl["pre"] / 2, tl["pre"])
        clk.toggle(0.45, tl["pre"])
        clk.toggle(tl["t_c"], tl["cf"])
        d = Pwl(bool(a), vdd)
        if kind == "setup":
            t_d = tl["t_c"] - offset
            d.toggle(t_d, tl["df"])
            end = max(tl["t_c"] + tl["cf"] / 2, t_d + tl["df"] / 2)
        else:
            t_d1 = tl["t_c"] + tl["lo"] - tl["df"] - 0.4
            d.toggle(t_d1, tl["df"])
            t_d2 = tl["t_c"] + offset
            d.toggle(t_d2, tl["df"])
            end = max(tl["t_c"] + tl["cf"] / 2, t_d2 + tl["df"] / 2)
        tstop = end + 0.8
        w = self.run(clk, d, self.loads[0], tstop, self.constraint_tmax_ps,
                     f"{kind}_{self.c.name}")
        t, q = w["time"], w["v(q)"]
        self._require_level(t, q, tl["t_c"] - tl["cf"] / 2, a,
                            f"{kind} bench precondition (offset {offset:.4f} ns)")
        half = self.th_delay * vdd
        xs = [(tc, s) for tc, s in M.crossings(t, q, half) if tc >= (tl["t_c"] - tl["cf"] / 2) * NS]
        if not xs:
            return None, False
        tc, s = xs[0]
        if s != (1 if b else -1):
            return None, False
        if len(xs) > 1:
            return tc / NS - tl["t_c"], False
        vend = M.value_at(t, q, tstop * NS)
        if abs(vend - b * vdd) > 0.1 * vdd:
            return tc / NS - tl["t_c"], False
        return tc / NS - tl["t_c"], True

    def bisect(self, kind, d_rise, dslew, cslew):
        with self.task(kind):
            return self._bisect(kind, d_rise, dslew, cslew)

    def _bisect(self, kind, d_rise, dslew, cslew):
        tl = self._constraint_timeline(kind, d_rise, dslew, cslew)
        ref, ok = self.constraint_run(kind, d_rise, dslew, cslew, tl["hi"] + REF_EXTRA_NS, tl)
        if not ok or ref is None:
            raise CharError(f"{self.c.name} {kind} {'rise' if d_rise else 'fall'} "
                            f"({dslew}, {cslew}): reference run does not capture")
        limit = ref * (1.0 + DELAY_PUSHOUT)

        def passes(off):
            dl, good = self.constraint_run(kind, d_rise, dslew, cslew, off, tl)
            return bool(good and dl is not None and dl <= limit)

        return dict(self._bisect_bracket(kind, passes, tl, f"d_rise={d_rise}, {dslew}, {cslew}"),
                    ref_delay=ref)

    def _bisect_bracket(self, kind, passes, tl, where):
        """Smallest passing offset of a constraint: the bracket's low end must fail and its high
        end pass, then BISECT_ITER halvings; {'value', 'resolution'} (ns)."""
        lo, hi = tl["lo"], tl["hi"]
        if passes(lo):
            raise CharError(f"{self.c.name} {kind} bracket low end {lo:.4f} ns passes ({where})")
        if not passes(hi):
            raise CharError(f"{self.c.name} {kind} bracket high end {hi:.4f} ns fails ({where})")
        for _ in range(BISECT_ITER):
            mid = 0.5 * (lo + hi)
            if passes(mid):
                hi = mid
            else:
                lo = mid
        return {"value": hi, "resolution": hi - lo}

    # ---------------------------------------------------------------- capacitance
    def cap(self, pin, other_high):
        with self.task(f"cap{pin}"):
            return self._cap(pin, other_high)

    def _cap(self, pin, other_high):
        """Charge-based capacitance of pin (D or CLK), other input held at other_high.
        Returns (rise_pf, fall_pf)."""
        vdd = self.c.vdd
        f = self.full(self.slews[0])
        pre = f
        clk = Pwl(False, vdd)
        d = Pwl(False, vdd)
        if pin == "D":
            if other_high:
                clk.toggle(0.1, pre)      # CLK rises and stays high
            t1 = 0.6
        else:
            if other_high:
                d.toggle(0.1, pre)        # D high before CLK moves
            t1 = 0.6
        t2 = t1 + f + 1.0
        src = d if pin == "D" else clk
        src.toggle(t1, f)
        src.toggle(t2, f)
        tstop = t2 + f / 2 + CAP_SETTLE_NS + 0.05
        w = self.run(clk, d, self.loads[0], tstop, self.tstep_ps, f"cap{pin}_{self.c.name}")
        i = w["i(vd)"] if pin == "D" else w["i(vclk)"]
        t = w["time"]
        q_r = -M.integral(t, i, (t1 - f / 2) * NS, (t1 + f / 2 + CAP_SETTLE_NS) * NS)
        q_f = M.integral(t, i, (t2 - f / 2) * NS, (t2 + f / 2 + CAP_SETTLE_NS) * NS)
        if not (q_r > 0 and q_f > 0):
            raise CharError(f"{self.c.name} {pin} capacitance charge has the wrong sign "
                            f"({q_r}, {q_f})")
        return q_r / vdd / PF, q_f / vdd / PF

    # ---------------------------------------------------------------- leakage
    def leakage(self, clk_v, d_v, q_v, shift_ns=0.0):
        with self.task("leak"):
            return self._leakage(clk_v, d_v, q_v, shift_ns)

    def _leakage(self, clk_v, d_v, q_v, shift_ns=0.0):
        """Settled static power of the stopped cell in state (CLK, D, Q).
        Sequence (50 % times, ns, + shift_ns): D = Q from the start; CLK rises at 0.5, falls at
        1.5, rises at 2.5 (captures Q); CLK = 1 states: D moves to its value at 3.0; CLK = 0
        states: CLK falls at 3.5 and D moves at 4.0. All ramps: the first slew index. Then the
        inputs are held until leakage_settle_us; the power is averaged over the last
        leakage_window_us and the window before it, which must agree within
        leakage_settle_rel (else CharError). Returns {'power_pw', 'q_lost_us'}: q_lost_us is
        the first time after the state is set at which Q is more than 10 % of the supply away
        from q_v (None when it never is); the power is the settled one either way."""
        vdd = self.c.vdd
        f = self.full(self.slews[0])
        s = shift_ns
        clk = Pwl(False, vdd)
        d = Pwl(bool(q_v), vdd)
        for te in (0.5, 1.5, 2.5):
            clk.toggle(te + s, f)
        if clk_v:
            if d_v != q_v:
                d.toggle(3.0 + s, f)
        else:
            clk.toggle(3.5 + s, f)
            if d_v != q_v:
                d.toggle(4.0 + s, f)
        return self._settled_power(clk, d, LEAK_STATE_SET_NS + s, q_v,
                                   f"leakage state CLK={clk_v} D={d_v} Q={q_v}")

    def _settled_power(self, clk, d, t_set, q_v, what):
        """The leakage run of one state: the sources clk and d (every input at its state value
        by t_set, ns) held to leakage_settle_us; Q must be q_v at t_set. Returns
        {'power_pw', 'q_lost_us'} (see _leakage)."""
        vdd = self.c.vdd
        t_end = self.leak_settle_us * 1e3
        win = self.leak_window_us * 1e3
        w = self.run(clk, d, self.loads[0], t_end + 1.0, self.leak_tmax_ps, f"leak_{self.c.name}",
                     options=".option method=gear")
        t, q = w["time"], w["v(q)"]
        self._require_level(t, q, t_set, q_v, what + " (when set)")
        away = np.abs(q - q_v * vdd) > 0.1 * vdd
        after = t >= t_set * NS
        lost = np.nonzero(away & after)[0]
        q_lost_us = float(t[lost[0]]) * 1e6 if lost.size else None

        def power(t0, t1):
            # power delivered by every source: the supply and the two input sources (their
            # gate leakage is static power of this cell too, and charge that crosses from an
            # input through the cell into VDD would otherwise count as negative supply power)
            return -(vdd * M.average(t, w["i(vvdd)"], t0 * NS, t1 * NS)
                     + M.average(t, w["v(d)"] * w["i(vd)"], t0 * NS, t1 * NS)
                     + M.average(t, w["v(clk)"] * w["i(vclk)"], t0 * NS, t1 * NS)) * 1e12
        p_pw = power(t_end - win, t_end)
        p_prev = power(t_end - 2 * win, t_end - win)
        if not abs(p_pw - p_prev) <= self.leak_settle_rel * abs(p_pw):
            raise CharError(f"{self.c.name} {what}: not settled by {self.leak_settle_us} us "
                            f"({p_prev:.5g} pW then {p_pw:.5g} pW)")
        if not p_pw > 0:
            raise CharError(f"{self.c.name} leakage power {p_pw} pW is not positive ({what})")
        return {"power_pw": p_pw, "q_lost_us": q_lost_us}

    # ---------------------------------------------------------------- the kind's tasks
    def tasks(self):
        """[(cost, key, fn)] of every task of this corner (key[0] = the corner's name)."""
        cn, out = self.c.name, []
        for s in self.slews:
            for ld in self.loads:
                out.append((2, (cn, "delay", s, ld), (lambda s=s, ld=ld: self.delay(s, ld))))
        for kind in ("setup", "hold"):
            for d_rise in (True, False):
                for ds in self.cslews:
                    for cs in self.cslews:
                        out.append((10 + ds + cs, (cn, kind, d_rise, ds, cs),
                                    (lambda k=kind, r=d_rise, ds=ds, cs=cs:
                                     self.bisect(k, r, ds, cs))))
        for pin in ("D", "CLK"):
            for oh in (False, True):
                out.append((1, (cn, "cap", pin, oh), (lambda p=pin, o=oh: self.cap(p, o))))
        for ck in (0, 1):
            for dv in (0, 1):
                for qv in (0, 1):
                    out.append((5, (cn, "leak", ck, dv, qv),
                                (lambda ck=ck, dv=dv, qv=qv: self.leakage(ck, dv, qv))))
        return out

    def assemble(self, res):
        """The corner's results dict from {task key without the corner: task result}."""
        r = base_results(self)
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            r[k] = [[res[("delay", s, ld)][k] for ld in self.loads] for s in self.slews]
        for kind in ("setup", "hold"):
            for d_rise, tag in ((True, "rise"), (False, "fall")):
                r[f"{kind}_{tag}"] = [[res[(kind, d_rise, ds, cs)]["value"]
                                       for cs in self.cslews] for ds in self.cslews]
                r[f"{kind}_{tag}_ref_delay"] = [[res[(kind, d_rise, ds, cs)]["ref_delay"]
                                                 for cs in self.cslews] for ds in self.cslews]
        r["caps"] = {pin: cap_summary([res[("cap", pin, oh)][0] for oh in (False, True)],
                                      [res[("cap", pin, oh)][1] for oh in (False, True)])
                     for pin in ("D", "CLK")}
        leakage_summary(r, {f"{'' if ck else '!'}CLK&{'' if dv else '!'}D&{'' if qv else '!'}Q":
                            res[("leak", ck, dv, qv)]
                            for ck in (0, 1) for dv in (0, 1) for qv in (0, 1)})
        r["max_transition"] = {"CLK": self.slews[-1], "D": self.cslews[-1]}
        r["max_capacitance"] = max_capacitance(self.loads, r["rise_transition"],
                                               r["fall_transition"],
                                               M.least(r["max_transition"].values()))
        return r



class Div2Bench(Bench):
    """Kind div2 (a divide-by-two with no data input and no reset: Q toggles at every rising
    CLK edge). The bench's nets: the cell's pins by name (Q, CLK, VDD, VSS); the source VD
    stays in the deck on the net D, which no pin uses (RESET_B's net for kind div2_reset).
    The power-up state is whatever ngspice's operating point gives: every bench clocks the
    cell first and reads Q's state from the waveform (never assumed)."""

    RESET_PIN = None   # the cell pin on the net D of the source VD (kind div2_reset: RESET_B)
    N_EDGES = 7        # CLK edges of the delay bench: rise, fall, ... rise (4 rising edges)

    def __init__(self, corner, netlist_file, work, spec, cell):
        super().__init__(corner, netlist_file, work, spec, cell)
        kind = stqa_spec.cell_kind(cell, spec)
        want = stqa_spec.KINDS[kind]
        dirs = spec["cells"][cell]["directions"]
        outs = [p for p in self.pins if dirs.get(p) == "output"]
        ins = [p for p in self.pins if dirs.get(p) == "input"]
        if outs != want["outputs"] or ins != want["inputs"]:
            raise CharError(f"{cell}: pins {self.pins} are not those of kind {kind} "
                            f"(outputs {want['outputs']}, inputs {want['inputs']})")

    def dut_nets(self):
        return ["D" if p == self.RESET_PIN else p for p in self.pins]

    # ---------------------------------------------------------------- helpers
    def _level(self, t, q, time_ns, what):
        """Q's logic level (0 or 1) at time_ns; Q more than 10 % of VDD from both rails is an
        error."""
        v = M.value_at(t, q, time_ns * NS)
        for lv in (0, 1):
            if abs(v - lv * self.c.vdd) <= 0.1 * self.c.vdd:
                return lv
        raise CharError(f"{self.c.name} {what}: Q = {v:.3f} V at {time_ns:.3f} ns is at no rail")

    def _start(self):
        """(the source VD, the time from which CLK may move). div2: VD stays low (no pin)."""
        return Pwl(False, self.c.vdd), 0.05

    def _checked_run(self, clk, d, load, tstop, tmax_ps, tag):
        """A run; ngspice's 'Timestep too small' at a corner of the sources is a CornerAbort
        (the caller lengthens its quiet stretches, _nudged), elsewhere it is raised."""
        try:
            return self.run(clk, d, load, tstop, tmax_ps, f"{tag}_{self.c.name}")
        except spice.TimestepTooSmall as err:
            if any(abs(err.at - p[0] * NS) <= 2 * tmax_ps * 1e-12 for p in clk.pts + d.pts):
                raise CornerAbort(str(err)) from err
            raise

    def _nudged(self, fn, what):
        """fn(nudge_ns) again with the quiet stretches longer by QUIET_NUDGES of a step, only
        when ngspice aborted at a corner of the sources (as the flip-flop's delay bench)."""
        aborts = []
        for extra in QUIET_NUDGES:
            try:
                return fn(extra * self.tstep_ps * 1e-3)
            except CornerAbort as e:
                aborts.append(str(e))
        raise CharError(f"{self.c.name} {what}: ngspice aborted at a source corner with every "
                        f"quiet-stretch nudge: " + "; ".join(aborts))

    @staticmethod
    def _pulses(clk, t, n_rises, end_high, f, gap=1.0):
        """n_rises CLK pulses from t (50 % times t, t + gap, t + 2 gap, ...); the last stays
        high when end_high. Returns the time of the last edge (t - 2 gap when n_rises is 0)."""
        last = t - 2 * gap
        for k in range(n_rises):
            clk.toggle(t + 2 * gap * k, f)
            last = t + 2 * gap * k
            if k < n_rises - 1 or not end_high:
                clk.toggle(last + gap, f)
                last += gap
        return last

    # ---------------------------------------------------------------- CLK -> Q
    def _delay(self, slew, load):
        return self._nudged(lambda x: self._delay_run(slew, load, x),
                            f"delay at slew {slew}, load {load}")

    def _delay_run(self, slew, load, nudge_ns):
        """CLK edges rise, fall, ... rise (N_EDGES, CLK slew `slew`): the first two rising
        edges bring the cell to a known state; at the third and the fourth Q goes one way and
        back. The edge where Q goes 0 -> 1 gives cell_rise and rise_transition, the other
        cell_fall and fall_transition (which one is which is read from Q before the third)."""
        vdd = self.c.vdd
        cf = self.full(slew)
        settle = 0.5 + 15.0 * load + nudge_ns
        period = cf + settle
        d, t0 = self._start()
        clk = Pwl(False, vdd)
        e = [t0 + cf / 2 + k * period for k in range(self.N_EDGES)]
        for te in e:
            clk.toggle(te, cf)
        tstop = e[-1] + period
        w = self._checked_run(clk, d, load, tstop, self.tstep_ps, "dly")
        t, q = w["time"], w["v(q)"]
        r3, r4 = e[-3], e[-1]
        a = self._level(t, q, r3 - cf / 2, "delay bench before the third rising edge")
        self._require_level(t, q, e[-2] - cf / 2, 1 - a, "delay bench after the third rising edge")
        self._require_level(t, q, tstop, a, "delay bench after the fourth rising edge")
        t_rise, t_fall = (r3, r4) if a == 0 else (r4, r3)
        half = self.th_delay * vdd
        tr = M.cross_after(t, q, half, +1, (t_rise - cf / 2) * NS, what="Q rise")
        tf = M.cross_after(t, q, half, -1, (t_fall - cf / 2) * NS, what="Q fall")
        out = {
            "cell_rise": tr / NS - t_rise,
            "cell_fall": tf / NS - t_fall,
            "rise_transition": M.transition(t, q, vdd, +1, (t_rise - cf / 2) * NS,
                                            self.sl_lo, self.sl_hi, "Q rise") / NS,
            "fall_transition": M.transition(t, q, vdd, -1, (t_fall - cf / 2) * NS,
                                            self.sl_lo, self.sl_hi, "Q fall") / NS,
        }
        for k, v in out.items():
            if not v > 0:
                raise CharError(f"{self.c.name} {k} = {v} ns at slew {slew}, load {load}")
        return out

    # ---------------------------------------------------------------- capacitance
    def cap_clk(self, pre_rises, reset_high=True):
        with self.task("capCLK"):
            return self._cap_clk(pre_rises, reset_high)

    def _cap_clk(self, pre_rises, reset_high=True):
        """CLK's charge-based capacitance (as the flip-flop's, at the first slew index): after
        pre_rises CLK pulses, CLK rises at t1 and falls at t2. Returns (rise_pf, fall_pf, Q
        before the rise)."""
        vdd = self.c.vdd
        f = self.full(self.slews[0])
        d, t0 = self._start() if reset_high else (Pwl(False, vdd), 0.05)
        clk = Pwl(False, vdd)
        last = self._pulses(clk, t0 + 0.3, pre_rises, False, f, 0.5)
        t1 = max(last, t0) + 0.6
        t2 = t1 + f + 1.0
        clk.toggle(t1, f)
        clk.toggle(t2, f)
        tstop = t2 + f / 2 + CAP_SETTLE_NS + 0.05
        w = self.run(clk, d, self.loads[0], tstop, self.tstep_ps, f"capCLK_{self.c.name}")
        t, i = w["time"], w["i(vclk)"]
        q_before = self._level(t, w["v(q)"], t1 - f / 2, "CLK capacitance bench")
        q_r = -M.integral(t, i, (t1 - f / 2) * NS, (t1 + f / 2 + CAP_SETTLE_NS) * NS)
        q_f = M.integral(t, i, (t2 - f / 2) * NS, (t2 + f / 2 + CAP_SETTLE_NS) * NS)
        if not (q_r > 0 and q_f > 0):
            raise CharError(f"{self.c.name} CLK capacitance charge has the wrong sign "
                            f"({q_r}, {q_f})")
        return q_r / vdd / PF, q_f / vdd / PF, q_before

    # ---------------------------------------------------------------- leakage
    def _probe_first_q(self):
        """Q after the first rising CLK edge from the power-up state (a short run; the
        leakage run that follows starts the same way)."""
        f = self.full(self.slews[0])
        clk = Pwl(False, self.c.vdd)
        clk.toggle(0.5, f)
        w = self.run(clk, Pwl(False, self.c.vdd), self.loads[0], 1.5, self.tstep_ps,
                     f"probe_{self.c.name}")
        return self._level(w["time"], w["v(q)"], 1.45, "probe after the first rising edge")

    def leakage(self, clk_v, q_v):
        with self.task("leak"):
            return self._leakage(clk_v, q_v)

    def _leakage(self, clk_v, q_v):
        """Settled static power in state (CLK, Q): two or three CLK pulses from 0.5 ns (1 ns
        apart; the count that leaves Q = q_v, from a probe of the first edge), the last left
        high for CLK = 1; then held (Bench._settled_power: the spec's settle rule)."""
        f = self.full(self.slews[0])
        first = self._probe_first_q()
        n = 3 if q_v == first else 2
        clk = Pwl(False, self.c.vdd)
        last = self._pulses(clk, 0.5, n, bool(clk_v), f)
        return self._settled_power(clk, Pwl(False, self.c.vdd), last + 1.0 + f, q_v,
                                   f"leakage state CLK={clk_v} Q={q_v}")

    # ---------------------------------------------------------------- the kind's tasks
    def tasks(self):
        cn, out = self.c.name, []
        for s in self.slews:
            for ld in self.loads:
                out.append((2, (cn, "delay", s, ld), (lambda s=s, ld=ld: self.delay(s, ld))))
        for n in (1, 2):
            out.append((1, (cn, "capCLK", n), (lambda n=n: self.cap_clk(n))))
        for ck in (0, 1):
            for qv in (0, 1):
                out.append((5, (cn, "leak", ck, qv),
                            (lambda ck=ck, qv=qv: self.leakage(ck, qv))))
        return out

    def _clk_caps(self, res, keys):
        """CLK's capacitance over the states of `keys` (task keys); the states must hold Q = 0
        and Q = 1 before the rise (else the bench did not reach both)."""
        got = [res[k] for k in keys]
        if sorted({g[2] for g in got}) != [0, 1]:
            raise CharError(f"{self.c.name} CLK capacitance: Q before the rise was "
                            f"{[g[2] for g in got]}, not both 0 and 1")
        return cap_summary([g[0] for g in got], [g[1] for g in got],
                           states=[list(k[1:]) + [g[2]] for k, g in zip(keys, got)])

    def _common(self, res):
        r = base_results(self)
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            r[k] = [[res[("delay", s, ld)][k] for ld in self.loads] for s in self.slews]
        return r

    def assemble(self, res):
        r = self._common(res)
        r["caps"] = {"CLK": self._clk_caps(res, [("capCLK", 1), ("capCLK", 2)])}
        leakage_summary(r, {f"{'' if ck else '!'}CLK&{'' if qv else '!'}Q": res[("leak", ck, qv)]
                            for ck in (0, 1) for qv in (0, 1)})
        r["max_transition"] = {"CLK": self.slews[-1]}
        r["max_capacitance"] = max_capacitance(self.loads, r["rise_transition"],
                                               r["fall_transition"],
                                               M.least(r["max_transition"].values()))
        return r


class Div2ResetBench(Div2Bench):
    """Kind div2_reset (a divide-by-two with an active-low asynchronous reset to Q = 0). The
    source VD drives RESET_B (its waveform is v(d), its current i(vd)). Every run starts in
    reset (RESET_B low from t = 0), so the state is known; RESET_B is released before the
    clocking (ramp of the first slew index)."""

    RESET_PIN = "RESET_B"
    N_EDGES = 5        # rise, fall, rise, fall, rise: Q 0 -> 1 -> 0 -> 1

    def _start(self):
        f = self.full(self.slews[0])
        rb = Pwl(False, self.c.vdd)
        rb.toggle(0.05 + f / 2, f)
        return rb, 0.15 + f

    # ---------------------------------------------------------------- RESET_B -> Q (clear)
    def clear(self, slew, load):
        """{0: figures with CLK low, 1: with CLK high} of the clear arc at RESET_B slew `slew`."""
        with self.task("clr"):
            return {ck: self._nudged(lambda x, ck=ck: self._clear_run(slew, load, ck, x),
                                     f"clear at slew {slew}, load {load}, CLK={ck}")
                    for ck in (0, 1)}

    def _clear_run(self, slew, load, clk_v, nudge_ns):
        """Q = 1 (release, one rising CLK edge; for CLK = 0 CLK falls again), then RESET_B
        falls with slew `slew`: cell_fall = RESET_B 50 % to Q 50 %, fall_transition Q's."""
        vdd = self.c.vdd
        rf = self.full(slew)
        pre = self.full(self.slews[0])
        settle = 0.5 + 15.0 * load + nudge_ns
        rb, t0 = self._start()
        clk = Pwl(False, vdd)
        last = self._pulses(clk, t0 + pre / 2 + 0.1, 1, bool(clk_v), pre, pre + settle)
        t_r = last + pre / 2 + settle + rf / 2
        rb.toggle(t_r, rf)
        tstop = t_r + rf / 2 + settle
        w = self._checked_run(clk, rb, load, tstop, self.tstep_ps, "clr")
        t, q = w["time"], w["v(q)"]
        self._require_level(t, q, t_r - rf / 2, 1, f"clear bench (CLK={clk_v}) before reset")
        self._require_level(t, q, tstop, 0, f"clear bench (CLK={clk_v}) after reset")
        tf = M.cross_after(t, q, self.th_delay * vdd, -1, (t_r - rf / 2) * NS, what="Q fall")
        out = {"cell_fall": tf / NS - t_r,
               "fall_transition": M.transition(t, q, vdd, -1, (t_r - rf / 2) * NS,
                                               self.sl_lo, self.sl_hi, "Q fall") / NS}
        for k, v in out.items():
            if not v > 0:
                raise CharError(f"{self.c.name} clear {k} = {v} ns at slew {slew}, load {load}")
        return out

    # ---------------------------------------------------------------- recovery / removal
    def _rr_timeline(self, kind, rslew, cslew):
        """recovery: offset = CLK 50 % time minus RESET_B's (rising) 50 % time; removal:
        RESET_B's minus CLK's. lo must fail, hi pass."""
        cf = self.full(cslew)
        rf = self.full(rslew)
        pre = self.full(self.slews[0])
        t_low = 0.45 + pre / 2            # CLK low again after the pulse in reset
        lo = -(cf / 2 + rf / 2 + (0.1 if kind == "recovery" else 0.3))
        hi = cf / 2 + rf / 2 + 0.4
        if kind == "recovery":
            t_c = max(t_low + 0.1 + rf / 2 + hi + REF_EXTRA_NS, t_low + 0.3 + cf / 2)
        else:
            t_c = max(t_low + 0.1 + rf / 2 - lo, t_low + 0.3 + cf / 2)
        return dict(cf=cf, rf=rf, pre=pre, lo=lo, hi=hi, t_c=t_c)

    def rr_run(self, kind, rslew, cslew, offset, tl=None):
        """One recovery or removal run: RESET_B low from t = 0 (one CLK pulse in reset), CLK
        rises at t_c, RESET_B rises `offset` before (recovery) or after (removal) it. Returns
        (CLK->Q delay or None, the run's verdict without the delay limit): recovery passes when
        the edge toggles Q (one rising crossing, ends high), removal when the reset holds Q
        (no crossing after the edge, ends low)."""
        tl = tl or self._rr_timeline(kind, rslew, cslew)
        vdd = self.c.vdd
        clk = Pwl(False, vdd)
        clk.toggle(0.05 + tl["pre"] / 2, tl["pre"])
        clk.toggle(0.45, tl["pre"])
        clk.toggle(tl["t_c"], tl["cf"])
        rb = Pwl(False, vdd)
        t_rb = tl["t_c"] - offset if kind == "recovery" else tl["t_c"] + offset
        rb.toggle(t_rb, tl["rf"])
        tstop = max(tl["t_c"] + tl["cf"] / 2, t_rb + tl["rf"] / 2) + 0.8
        w = self.run(clk, rb, self.loads[0], tstop, self.constraint_tmax_ps,
                     f"{kind}_{self.c.name}")
        t, q = w["time"], w["v(q)"]
        t_edge = tl["t_c"] - tl["cf"] / 2
        self._require_level(t, q, t_edge, 0, f"{kind} bench before the edge (offset "
                                             f"{offset:.4f} ns)")
        xs = [(tc, s) for tc, s in M.crossings(t, q, self.th_delay * vdd) if tc >= t_edge * NS]
        vend = M.value_at(t, q, tstop * NS)
        if kind == "removal":
            return None, not xs and vend <= 0.1 * vdd
        if not xs or xs[0][1] != 1:
            return None, False
        dl = xs[0][0] / NS - tl["t_c"]
        return dl, len(xs) == 1 and vend >= 0.9 * vdd

    def rr_bisect(self, kind, rslew, cslew):
        with self.task(kind):
            return self._rr_bisect(kind, rslew, cslew)

    def _rr_bisect(self, kind, rslew, cslew):
        """As the flip-flop's setup/hold bisection (BISECT_ITER after both bracket ends are
        simulated; the value is the smallest passing offset). Recovery also needs CLK->Q at
        most (1 + DELAY_PUSHOUT) x the reference run's (RESET_B released REF_EXTRA_NS beyond
        the bracket); removal's pass is the reset holding Q through the edge."""
        tl = self._rr_timeline(kind, rslew, cslew)
        ref = None
        if kind == "recovery":
            ref, ok = self.rr_run(kind, rslew, cslew, tl["hi"] + REF_EXTRA_NS, tl)
            if not ok or ref is None:
                raise CharError(f"{self.c.name} recovery ({rslew}, {cslew}): the reference run "
                                f"does not toggle Q")
        limit = None if ref is None else ref * (1.0 + DELAY_PUSHOUT)

        def passes(off):
            dl, good = self.rr_run(kind, rslew, cslew, off, tl)
            return bool(good and (limit is None or (dl is not None and dl <= limit)))

        return dict(self._bisect_bracket(kind, passes, tl, f"{rslew}, {cslew}"), ref_delay=ref)

    # ---------------------------------------------------------------- capacitance
    def cap_reset(self, clk_v, q_v):
        with self.task("capRESET_B"):
            return self._cap_reset(clk_v, q_v)

    def _cap_reset(self, clk_v, q_v):
        """RESET_B's charge-based capacitance in state (CLK, Q): released, clocked to the state
        (one rising edge for Q = 1, two for CLK = 1 and Q = 0), then RESET_B falls at t1 (Q
        resets) and rises at t2. Returns (rise_pf, fall_pf)."""
        vdd = self.c.vdd
        f = self.full(self.slews[0])
        rb, t0 = self._start()
        clk = Pwl(False, vdd)
        n = 1 if q_v else (2 if clk_v else 0)
        last = self._pulses(clk, t0 + 0.3, n, bool(clk_v), f, 0.5)
        t1 = max(last, t0) + 0.6
        t2 = t1 + f + 1.0
        rb.toggle(t1, f)
        rb.toggle(t2, f)
        tstop = t2 + f / 2 + CAP_SETTLE_NS + 0.05
        w = self.run(clk, rb, self.loads[0], tstop, self.tstep_ps, f"capRESET_B_{self.c.name}")
        t, i = w["time"], w["i(vd)"]
        self._require_level(t, w["v(q)"], t1 - f / 2, q_v,
                            f"RESET_B capacitance bench (CLK={clk_v}, Q={q_v})")
        q_f = M.integral(t, i, (t1 - f / 2) * NS, (t1 + f / 2 + CAP_SETTLE_NS) * NS)
        q_r = -M.integral(t, i, (t2 - f / 2) * NS, (t2 + f / 2 + CAP_SETTLE_NS) * NS)
        if not (q_r > 0 and q_f > 0):
            raise CharError(f"{self.c.name} RESET_B capacitance charge has the wrong sign "
                            f"({q_r}, {q_f})")
        return q_r / vdd / PF, q_f / vdd / PF

    # ---------------------------------------------------------------- leakage
    def leakage(self, clk_v, q_v, rb_v=1):
        with self.task("leak"):
            return self._leakage(clk_v, q_v, rb_v)

    def _leakage(self, clk_v, q_v, rb_v=1):
        """Settled static power in state (CLK, RESET_B, Q). RESET_B = 1: released, then two
        CLK pulses (Q = 0) or three (Q = 1) from 0.5 ns past the release, the last left high for
        CLK = 1. RESET_B = 0 (Q = 0): never released, two CLK pulses in reset."""
        f = self.full(self.slews[0])
        if rb_v:
            rb, t0 = self._start()
            n = 3 if q_v else 2
        else:
            if q_v:
                raise CharError("no leakage state RESET_B = 0 with Q = 1")
            rb, t0 = Pwl(False, self.c.vdd), 0.05
            n = 2
        clk = Pwl(False, self.c.vdd)
        last = self._pulses(clk, t0 + 0.5, n, bool(clk_v), f)
        return self._settled_power(clk, rb, last + 1.0 + f, q_v,
                                   f"leakage state CLK={clk_v} RESET_B={rb_v} Q={q_v}")

    # ---------------------------------------------------------------- the kind's tasks
    LEAK_STATES = ((0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 1), (0, 0, 0), (1, 0, 0))  # CLK Q RB
    CLK_CAP_STATES = ((0, True), (1, True), (1, False))   # (pulses before, RESET_B high)

    def tasks(self):
        cn, out = self.c.name, []
        for s in self.slews:
            for ld in self.loads:
                out.append((2, (cn, "delay", s, ld), (lambda s=s, ld=ld: self.delay(s, ld))))
                out.append((2, (cn, "clear", s, ld), (lambda s=s, ld=ld: self.clear(s, ld))))
        for kind in ("recovery", "removal"):
            for rs in self.cslews:
                for cs in self.cslews:
                    out.append((10 + rs + cs, (cn, kind, rs, cs),
                                (lambda k=kind, rs=rs, cs=cs: self.rr_bisect(k, rs, cs))))
        for n, rh in self.CLK_CAP_STATES:
            out.append((1, (cn, "capCLK", n, rh), (lambda n=n, rh=rh: self.cap_clk(n, rh))))
        for ck in (0, 1):
            for qv in (0, 1):
                out.append((1, (cn, "capRESET_B", ck, qv),
                            (lambda ck=ck, qv=qv: self.cap_reset(ck, qv))))
        for ck, qv, rb in self.LEAK_STATES:
            out.append((5, (cn, "leak", ck, qv, rb),
                        (lambda ck=ck, qv=qv, rb=rb: self.leakage(ck, qv, rb))))
        return out

    def assemble(self, res):
        r = self._common(res)
        # the clear arc: each CLK phase measured; the table is the greater (slower) of the two
        for k, tab in (("cell_fall", "clear_fall"), ("fall_transition", "clear_fall_transition")):
            for ck in (0, 1):
                r[f"{tab}_clk{ck}"] = [[res[("clear", s, ld)][ck][k] for ld in self.loads]
                                       for s in self.slews]
            r[tab] = [[M.greatest([r[f"{tab}_clk0"][i][j], r[f"{tab}_clk1"][i][j]])
                       for j in range(len(self.loads))] for i in range(len(self.slews))]
        for kind in ("recovery", "removal"):
            r[f"{kind}_rise"] = [[res[(kind, rs, cs)]["value"] for cs in self.cslews]
                                 for rs in self.cslews]
        r["recovery_rise_ref_delay"] = [[res[("recovery", rs, cs)]["ref_delay"]
                                         for cs in self.cslews] for rs in self.cslews]
        clk_q0 = [k for k in res if k[0] == "capCLK"]
        r["caps"] = {"CLK": self._clk_caps(res, sorted(clk_q0)),
                     "RESET_B": cap_summary(
                         [res[("capRESET_B", ck, qv)][0] for ck in (0, 1) for qv in (0, 1)],
                         [res[("capRESET_B", ck, qv)][1] for ck in (0, 1) for qv in (0, 1)],
                         states=[[ck, qv] for ck in (0, 1) for qv in (0, 1)])}
        leakage_summary(r, {f"{'' if ck else '!'}CLK&{'' if rb else '!'}RESET_B&"
                            f"{'' if qv else '!'}Q": res[("leak", ck, qv, rb)]
                            for ck, qv, rb in self.LEAK_STATES})
        # RESET_B's slews index both its clear table and its recovery/removal tables
        r["max_transition"] = {"CLK": self.slews[-1],
                               "RESET_B": M.least([self.slews[-1], self.cslews[-1]])}
        r["max_capacitance"] = max_capacitance(
            self.loads, r["rise_transition"] + r["clear_fall_transition"],
            r["fall_transition"] + r["clear_fall_transition"],
            M.least(r["max_transition"].values()))
        return r


# The benches by the cell's kind (stqa.spec KINDS); ARCS says what each makes.
BENCHES = {"dff": Bench, "div2": Div2Bench, "div2_reset": Div2ResetBench}
if set(BENCHES) != set(ARCS):
    raise CharError(f"ARCS {sorted(ARCS)} and BENCHES {sorted(BENCHES)} name different kinds")


def max_capacitance(loads, rise_tr, fall_tr, limit_ns):
    """Q's max_capacitance: the largest load, at most the last load index, at which Q's worst
    20-80 % transition (the greater of rise and fall, over every input slew of the table) is
    at most limit_ns (the smallest max_transition of the cell's inputs), so that Q may drive
    this library's inputs within their characterised range. Between two load indices the
    worst transition is interpolated linearly. A worst transition above the limit already at
    the first load is an error."""
    worst = [M.greatest([M.greatest([rise_tr[i][j], fall_tr[i][j]]) for i in range(len(rise_tr))])
             for j in range(len(loads))]
    if worst[0] > limit_ns:
        raise CharError(f"Q's transition {worst[0]:.4g} ns at the smallest load exceeds the "
                        f"inputs' max_transition {limit_ns:.4g} ns")
    for j in range(1, len(loads)):
        if worst[j] > limit_ns:
            f = (limit_ns - worst[j - 1]) / (worst[j] - worst[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1])
    return loads[-1]


def gds_area(gds, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise CharError(f"{gds}: no cell {cell}")
    # prBoundary of the kit: layer 189, datatype 4 (kit layer map)
    li = ly.find_layer(189, 4)
    if li is None:
        raise CharError(f"{gds}: no prBoundary (189/4) layer")
    box = c.dbbox_per_layer(li)
    if box.empty():
        raise CharError(f"{gds}: cell {cell} has no prBoundary shape")
    return box.width() * box.height()


def git_describe():
    """The source tree's commit for the Liberty header (one word: '+uncommitted-changes')."""
    return provenance.commit().replace(provenance.DIRTY, "+uncommitted-changes")


def arcs(cell, spec=None):
    """What characterisation makes for a spec cell, by its kind; KindNotImplemented for a kind
    without benches here."""
    return ARCS[stqa_spec.require_kind(STEP, cell, ARCS, spec)]


def characterise_corners(netlist, corners, jobs, work, log=print, cell=CELL):
    """Run every bench of every corner of one cell in one pool. Returns {corner: results}.
    The benches, their tasks and the results are those of the cell's kind (BENCHES)."""
    spec = stqa_spec.load()
    arcs(cell, spec)
    bench_class = BENCHES[stqa_spec.cell_kind(cell, spec)]
    kit = stqa_spec.kit_root()
    cfgs = spec["corners"]
    work = Path(work)
    benches = {}
    for cn in corners:
        if cn not in cfgs:
            raise CharError(f"corner {cn} not in spec (have {list(cfgs)})")
        corner = Corner(cn, cfgs[cn], kit)
        cdir = work / cn
        cdir.mkdir(parents=True, exist_ok=True)
        dut = cdir / "dut.sp"
        dut.write_text(spice.load_cell_netlist(netlist, cell, spec["cells"][cell]["pins"],
                                               [spec["kit"]["nmos"], spec["kit"]["pmos"]]))
        benches[cn] = bench_class(corner, dut, cdir, spec, cell)

    tasks = []   # (cost, key, fn); every key starts with its corner's name
    for b in benches.values():
        tasks += b.tasks()
    tasks.sort(key=lambda x: -x[0])
    results = {}
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(fn): key for _, key, fn in tasks}
        errors = []
        for fut, key in futs.items():
            try:
                results[key] = fut.result()
            except Exception as e:  # noqa: BLE001  collected and re-raised below
                errors.append(f"{key}: {e}")
        if errors:
            raise CharError("characterisation failed:\n" + "\n".join(errors))
    log(f"characterisation of {cell} at {', '.join(corners)}: {len(tasks)} tasks, "
        f"{time.time() - t0:.1f} s with {jobs} jobs")
    return {cn: b.assemble({k[1:]: v for k, v in results.items() if k[0] == cn})
            for cn, b in benches.items()}


def base_results(b):
    """The results every kind shares: the corner and the indices."""
    return {"corner": b.c.name, "vdd": b.c.vdd, "temp": b.c.temp, "section": b.c.section,
            "slews": b.slews, "loads": b.loads, "cslews": b.cslews,
            "constraint_load_pf": b.loads[0], "bisect_iter": BISECT_ITER,
            "leakage_settle_us": b.leak_settle_us, "leakage_window_us": b.leak_window_us,
            "min_capacitance": b.loads[0]}


def cap_summary(rises, falls, states=None):
    """A pin's capacitances from its states' (rise, fall) pairs: rise/fall = the greatest over
    the states, the ranges (least, greatest), capacitance = the mean of rise and fall."""
    c = {"rise_states": rises, "fall_states": falls,
         "rise": M.greatest(rises), "fall": M.greatest(falls),
         "rise_range": [M.least(rises), M.greatest(rises)],
         "fall_range": [M.least(falls), M.greatest(falls)]}
    c["capacitance"] = M.mean([c["rise"], c["fall"]])
    if states is not None:
        c["states"] = states
    return c


def leakage_summary(r, per_state):
    """r's leakage entries from {when: leakage result}: each state's settled power, the states
    that lose Q (first time, us) and cell_leakage_power = the mean over the states."""
    r["leakage_states"] = {w: v["power_pw"] for w, v in per_state.items()}
    r["leakage_q_lost_us"] = {w: v["q_lost_us"] for w, v in per_state.items()
                              if v["q_lost_us"] is not None}
    r["cell_leakage_power"] = M.mean(r["leakage_states"].values())
    return r


def clock_limits(report_path, cells, corners, spec):
    """{cell: {corner: clock limits}} from the committed toggle table (char/toggle.py
    read_report and liberty_clock_limits: min_period = 1 / the highest rate at the Liberty
    corner's own process, supply and temperature, the pulse widths the input's phases there).
    A missing table, a cell without rows or a corner without its row is an error: no Liberty
    is written without its clock limits."""
    from char import toggle
    path = Path(report_path)
    if not path.is_file():
        raise CharError(f"toggle table {path} does not exist (make toggle; make views-toggle)")
    try:
        rel = os.path.relpath(path.resolve(), ROOT)
    except ValueError:
        rel = str(path)
    text = path.read_text()
    tg = toggle.settings(spec)
    table = toggle.read_report(text, tg)
    stamp = next(ln for ln in text.splitlines() if toggle.STAMP_RE.match(ln))
    made = re.search(r"at commit (.*?)\.$", stamp).group(1)
    out = {}
    for cell in cells:
        if cell not in table:
            raise CharError(f"{cell}: no row in the toggle table {rel} (its clock's min_period "
                            f"and min_pulse_width come from there)")
        lim = toggle.liberty_clock_limits(table[cell]["rows"], spec, tg)
        for cn in corners:
            if cn not in lim:
                raise CharError(f"{cell}: no clock limits at corner {cn} in {rel}")
            lim[cn]["source"] = (f"{rel} (made at commit {made}), its {table[cell]['wiring']} row at "
                                 f"this corner's process and temperature, min_period = 1 / the "
                                 f"highest rate, pulse widths = the input's phases there")
        out[cell] = lim
    return out


def cell_path(pattern, cell, n_cells, what):
    """`pattern` with {cell} replaced by the cell's name; a pattern without {cell} serves one
    cell only (several cells reading one file is an error)."""
    if "{cell}" in pattern:
        return pattern.replace("{cell}", cell)
    if n_cells > 1:
        raise CharError(f"{what} {pattern} names one file for {n_cells} cells: write {{cell}} "
                        "where the cell's name goes")
    return pattern


def merge_liberty(texts):
    """One Liberty of several cells: the first text whole, each other text's cell group added
    before the library's closing brace, after its own header comment (its netlist, area source
    and command). The library attributes of the others, the same for every cell, are dropped;
    a table template of theirs that the first text lacks (a kind with its own index) is added
    after the first text's templates, and one of the same name must be the same."""
    out = texts[0].rstrip("\n")
    assert out.endswith("}"), "a Liberty text ends with the library's closing brace"
    out = out[:-1].rstrip("\n")
    templates = _templates(out)
    extra = []
    for t in texts[1:]:
        for name, body in _templates(t).items():
            if name not in templates:
                templates[name] = body
                extra.append(body)
            elif templates[name] != body:
                raise CharError(f"table template {name} differs between the cells' texts")
        lines = t.rstrip("\n").splitlines()
        start = next(k for k, ln in enumerate(lines) if ln.startswith("  cell ("))
        assert lines[-1] == "}", "a Liberty text ends with the library's closing brace"
        head = lines[:lines.index("*/") + 1] if lines[0] == "/*" else []
        out += "\n" + "\n".join(["  " + ln for ln in head] + lines[start:-1])
    if extra:
        first_cell = out.index("\n  cell (")
        out = out[:first_cell] + "\n" + "\n".join(extra) + out[first_cell:]
    return out + "\n}\n"


def _templates(text):
    """{name: text} of the lu_table_template groups of a Liberty text (one level of braces)."""
    return {m.group(1): m.group(0) for m in
            re.finditer(r"^  lu_table_template \((\w+)\) \{\n(?:    [^\n]*\n)*?  \}", text, re.M)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", required=True,
                    help="the cell's netlist; with several cells a pattern holding {cell}")
    ap.add_argument("--netlist-made-by", required=True,
                    help="command or file origin that made the netlist (goes in the header)")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--gds", help="GDS whose prBoundary gives the cell area (a pattern holding "
                                 "{cell} with several cells)")
    g.add_argument("--area", type=float,
                   help="cell area in um2 given by hand (marked as such in the Liberty)")
    ap.add_argument("--cells", nargs="+", default=None,
                    help="cells to characterise (default: every cell of spec/spec.yaml)")
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "views" / "lib"),
                    help="directory for the Liberty files (default build/views/lib; file "
                         "names: the base names of the spec's corners.<c>.liberty)")
    ap.add_argument("--jobs", type=int, default=default_jobs())
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "work"))
    ap.add_argument("--json", default=None, help="also write the raw results here")
    ap.add_argument("--toggle-report", default=str(ROOT / "reports" / "toggle.md"),
                    help="the toggle table whose highest rates give each clock pin's "
                         "min_period and min_pulse_width (default reports/toggle.md)")
    ap.add_argument("--dry-run", action="store_true",
                    help="print each cell, its kind, netlist and arcs, and run nothing")
    args = ap.parse_args(argv)

    spec = stqa_spec.load()
    corners = args.corners or list(spec["corners"])
    cells = args.cells or stqa_spec.cells(spec)
    # every cell's kind first: a kind without benches stops the run before any simulation
    plan = {c: arcs(c, spec) for c in cells}
    n = len(cells)
    # the clock limits of every cell and corner, before any simulation
    limits = clock_limits(args.toggle_report, cells, corners, spec)
    if args.dry_run:
        for c in cells:
            print(f"{c}: kind {stqa_spec.cell_kind(c, spec)}; netlist "
                  f"{cell_path(args.netlist, c, n, '--netlist')}; corners {' '.join(corners)}; "
                  f"arcs: {'; '.join(plan[c])}")
        return 0
    per_cell = {}
    for cell in cells:
        if args.gds:
            gds = cell_path(args.gds, cell, n, "--gds")
            if not Path(gds).is_file():
                raise CharError(f"GDS {gds} does not exist")
            area = gds_area(gds, cell)
            area_src = f"prBoundary of {os.path.relpath(gds, ROOT)}"
        else:
            area = args.area
            area_src = "PLACEHOLDER given on the command line (--area), not from a GDS"
        netlist = Path(cell_path(args.netlist, cell, n, "--netlist")).resolve()
        try:
            nl_rel = os.path.relpath(netlist, ROOT)
        except ValueError:
            nl_rel = str(netlist)
        first = next((ln.strip() for ln in netlist.read_text().splitlines() if ln.strip()), "")
        prov = {
            "netlist": nl_rel,
            "netlist_title": first[:150] if first.startswith("*") else "(no comment line)",
            "netlist_sha256": spice.netlist_digest(netlist),
            "netlist_made_by": args.netlist_made_by.replace("{cell}", cell),
            "git": git_describe(),
            "command": "char/characterise.py " + " ".join(
                a if not os.path.isabs(a) else os.path.relpath(a, ROOT)
                for a in (argv or sys.argv[1:])),
            "area_source": area_src,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        }
        work = args.work if n == 1 else str(Path(args.work) / cell)
        res = characterise_corners(netlist, corners, args.jobs, work, cell=cell)
        per_cell[cell] = (res, area, prov)
    for cn in corners:
        text = merge_liberty([liberty.write_liberty(res[cn], area, prov, spec, cell,
                                                    limits[cell][cn])
                              for cell, (res, area, prov) in per_cell.items()])
        dest = Path(args.out_dir) / Path(spec["corners"][cn]["liberty"]).name
        dest.parent.mkdir(parents=True, exist_ok=True)
        dest.write_text(text)
        liberty.parse(text)   # what was written must parse
        print(f"wrote {os.path.relpath(dest, ROOT)}")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        if n == 1:
            (res, area, prov), = per_cell.values()
            data = {"provenance": prov, "area": area, "results": res}
        else:
            data = {"cells": {c: {"provenance": p, "area": a, "results": r}
                              for c, (r, a, p) in per_cell.items()}}
        Path(args.json).write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
