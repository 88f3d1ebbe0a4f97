"""A stand-in Liberty of the divider cells (kinds div2 and div2_reset) for the independent
bench's tests, written by the project from its own simulation: tests/cases/char/div2_cells_typ.lib.

Its cells: the specification's dividers (kinds div2 and div2_reset). It has the
groups and arcs the library's Liberty gives a divider: ff (IQ,IQN) with next_state
IQN, clocked_on CLK (and clear !RESET_B); pin Q function IQ with the CLK->Q rising_edge tables
cell_rise, cell_fall, rise_transition, fall_transition on the spec's characterisation indices;
for a cell with reset the RESET_B->Q clear arc (cell_fall, fall_transition: the greater of
RESET_B falling in the CLK high and in the CLK low phase) and recovery_rising / removal_rising
of RESET_B to CLK (rise_constraint, 3 x 3 on constraint_index_ns, load load_index_pf[0]).
No capacitance, power or limits: the bench does not check those for a divider.

The figures come from the characterisation's simulation code (char/spice.py run_deck, waveforms
read back and measured by char/measure.py), not from the independent bench's decks, so that
the bench's agreement with this file is a comparison of two codes. Schematic netlist
(cells/netlist/<cell>.cdl), corner typ. Recovery and removal: RESET_B low from the start, one
CLK pulse in reset, then the tested edge. Recovery: bisection of RESET_B's release before the
CLK edge, pass = Q rises with CLK->Q at most 1.10 x that of a release far before, stays above
50 % and ends within 10 % of VDD. Removal: release after the edge, pass = Q stays below 50 %
and ends within 10 % of 0. 10 bisection steps between -0.5 and +0.5 ns.

Usage: $PYTHON_EXE tests/cases/char/div_liberty.py [--out FILE] [--jobs 2]
"""
import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from char import measure as M  # noqa: E402
from char import spice  # noqa: E402
from char.characterise import Pwl  # noqa: E402
from stqa import spec as stqa_spec  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
from div_cells import dividers  # noqa: E402

OUT = Path(__file__).resolve().parent / "div2_cells_typ.lib"
CORNER = "typ"
PUSHOUT = 1.10
BISECT = (-0.5, 0.5, 10)
NS = 1e-9
STOP_NUDGES_NS = (0.0137, 0.0291, 0.0533)
TMAX_PS = (None, 5, 2)


class Sim:
    def __init__(self, cell, work, sp=None):
        sp = stqa_spec.load() if sp is None else sp
        self.sp, self.cell = sp, cell
        self.kind = stqa_spec.cell_kind(cell, sp)
        cfg = sp["corners"][CORNER]
        kit = stqa_spec.kit_root()
        self.models = kit / sp["kit"]["models_dir"] / cfg["models"]
        self.section, self.temp, self.vdd = cfg["section"], cfg["temp_c"], float(cfg["vdd_v"])
        self.kfull = float(sp["waveform"]["full_ramp_per_slew"])
        self.pins = sp["cells"][cell]["pins"]
        self.work = spice.prepare_run_dir((Path(work) / cell).resolve())
        self.dut = self.work / "dut.sp"
        self.dut.write_text(spice.load_cell_netlist(ROOT / "cells" / "netlist" / f"{cell}.cdl",
                                                    cell, self.pins,
                                                    [sp["kit"]["nmos"], sp["kit"]["pmos"]]))
        self.ids = itertools.count(1)   # run names; next() is atomic across threads

    def tran(self, clk, rb, load_pf, stop_ns, tag):
        """ngspice can stop with 'Timestep too small' (at the stop time, or at a source's
        corner): such a run is run again with the stop time moved on (STOP_NUDGES_NS) and a
        maximum step (TMAX_PS), in that fixed order."""
        for nudge, tmax in zip(STOP_NUDGES_NS, TMAX_PS):
            try:
                return self._tran(clk, rb, load_pf, stop_ns + nudge, tag, tmax)
            except spice.TimestepTooSmall as e:
                last = e
        raise last

    def _tran(self, clk, rb, load_pf, stop_ns, tag, tmax):
        name = f"{tag}_{next(self.ids)}"
        src = f"VRB RESET_B 0 {rb.text()}\n" if "RESET_B" in self.pins else ""
        deck = f"""* {self.cell} {tag}
.lib '{self.models}' {self.section}
.include '{self.dut}'
.temp {self.temp}
VVDD VDD 0 {self.vdd}
VVSS VSS 0 0
VCLK CLK 0 {clk.text()}
{src}XDUT {' '.join(self.pins)} {self.cell}
CLOAD Q 0 {load_pf}p
.control
tran 1p {stop_ns:.6f}n{f' 0 {tmax}p' if tmax else ''}
write {name}.raw v(q) v(clk)
quit
.endc
.end
"""
        w = spice.run_deck(deck, self.work, ["time", "v(q)", "v(clk)"], name)
        return w["time"], w["v(q)"]

    # CLK->Q: six rising edges, Q's edges after the third and fourth are measured
    def clkq(self, slew, load):
        full = slew * self.kfull
        per = 2 * full + 1.4 + 30 * load
        edges = [per * (k + 1) for k in range(6)]
        clk = Pwl(False, self.vdd)
        for e in edges:
            clk.toggle(e, full)
            clk.toggle(e + per / 2, full)
        rb = Pwl(False, self.vdd)
        rb.toggle(per / 2, 0.0186 * self.kfull)
        t, q = self.tran(clk, rb, load, edges[-1] + per, "clkq")
        out = {}
        for e in edges[2:4]:
            v0 = M.value_at(t, q, (e - full) * NS)
            d = -1 if v0 > self.vdd / 2 else 1
            tq = M.cross_after(t, q, self.vdd / 2, d, e * NS, (e + per / 2) * NS, "Q")
            tr = M.transition(t, q, self.vdd, d, e * NS, 20, 80, "Q")
            key = "rise" if d > 0 else "fall"
            out[f"cell_{key}"] = (tq - e * NS) / NS
            out[f"{key}_transition"] = tr / NS
        return out

    # clear: Q = 1 by one CLK edge, RESET_B falls in the CLK high or low phase
    def clear(self, slew, load):
        full = slew * self.kfull
        settle = 1.4 + 30 * load + full
        res = {}
        for phase in ("high", "low"):
            tc = 1.0
            th = 2 * settle + full
            tclr = tc + settle if phase == "high" else tc + th + settle
            clk = Pwl(False, self.vdd)
            clk.toggle(tc, 0.0186 * self.kfull)
            clk.toggle(tc + th, 0.0186 * self.kfull)
            rb = Pwl(False, self.vdd)
            rb.toggle(0.3, 0.0186 * self.kfull)
            rb.toggle(tclr, full)
            t, q = self.tran(clk, rb, load, tclr + settle + full, "clear")
            if M.value_at(t, q, (tclr - full) * NS) < 0.9 * self.vdd:
                raise RuntimeError(f"{self.cell}: Q not set before the clear")
            tq = M.cross_after(t, q, self.vdd / 2, -1, (tclr - full) * NS, what="Q")
            res[phase] = ((tq - tclr * NS) / NS,
                          M.transition(t, q, self.vdd, -1, (tclr - full) * NS, 20, 80, "Q") / NS)
        return {"cell_fall": max(res["high"][0], res["low"][0]),
                "fall_transition": max(res["high"][1], res["low"][1])}

    def rb_trial(self, kind, rb_slew, clk_slew, off, load, ref=None):
        cf, rf = clk_slew * self.kfull, rb_slew * self.kfull
        pre = 0.2 + cf / 2                       # a CLK pulse in reset first (0.4 ns high)
        tc = pre + 0.4 + cf + 1.0 + rf + cf + abs(off)
        th = 1.4 + 30 * load + cf
        tr = tc - off if kind == "recovery" else tc + off
        tend = max(tc + th + cf, tr + rf) + 1.0
        clk = Pwl(False, self.vdd)
        clk.toggle(pre, cf)
        clk.toggle(pre + 0.4 + cf, cf)
        clk.toggle(tc, cf)
        clk.toggle(tc + th, cf)
        rb = Pwl(False, self.vdd)
        rb.toggle(tr, rf)
        t, q = self.tran(clk, rb, load, tend, kind)
        cr = [c for c in M.crossings(t, q, self.vdd / 2) if c[0] > (tc - cf) * NS]
        qend = M.value_at(t, q, tend * NS)
        if kind == "removal":
            return not cr and qend < 0.1 * self.vdd
        if not cr or cr[0][1] != 1:
            return None if ref is None else False
        d = (cr[0][0] - tc * NS) / NS
        if ref is None:
            return d
        return d <= PUSHOUT * ref and len(cr) == 1 and qend > 0.9 * self.vdd

    def constraint(self, kind, rb_slew, clk_slew, load):
        ref = None
        if kind == "recovery":
            ref = self.rb_trial("recovery", rb_slew, clk_slew, 1.0 + rb_slew * self.kfull, load)
        lo, hi, n = BISECT   # lo fails, hi passes
        if self.rb_trial(kind, rb_slew, clk_slew, lo, load, ref) or \
                not self.rb_trial(kind, rb_slew, clk_slew, hi, load, ref):
            raise RuntimeError(f"{self.cell} {kind}: bracket ({lo}, {hi}) does not hold")
        for _ in range(n):
            mid = (lo + hi) / 2
            if self.rb_trial(kind, rb_slew, clk_slew, mid, load, ref):
                hi = mid
            else:
                lo = mid
        return hi


def table(name, template, idx1, idx2, rows, ind):
    p = " " * ind
    out = [f"{p}{name} ({template}) {{",
           f'{p}  index_1 ("{", ".join(f"{v:g}" for v in idx1)}");',
           f'{p}  index_2 ("{", ".join(f"{v:g}" for v in idx2)}");',
           f"{p}  values ( \\"]
    out += [f'{p}    "{", ".join(f"{v:.5f}" for v in r)}"' + (", \\" if k < len(rows) - 1
                                                                else " \\")
            for k, r in enumerate(rows)]
    out += [f"{p}  );", f"{p}}}"]
    return out


def cell_text(sim, jobs):
    ch = sim.sp["characterisation"]
    S, L, C = ch["slew_index_ns"], ch["load_index_pf"], ch["constraint_index_ns"]
    pts = [(s, ld) for s in S for ld in L]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        dq = dict(zip(pts, ex.map(lambda p: sim.clkq(*p), pts)))
        reset = sim.kind == "div2_reset"
        if reset:
            cl = dict(zip(pts, ex.map(lambda p: sim.clear(*p), pts)))
            cpts = [(k, a, b) for k in ("recovery", "removal") for a in C for b in C]
            cons = dict(zip(cpts, ex.map(lambda p: sim.constraint(*p, L[0]), cpts)))
    out = [f"  cell ({sim.cell}) {{", "    ff (IQ,IQN) {", '      clocked_on : "CLK";',
           '      next_state : "IQN";']
    if reset:
        out.append('      clear : "!RESET_B";')
    out += ["    }", "    pin (Q) {", '      direction : "output";', '      function : "IQ";',
            "      timing () {", '        related_pin : "CLK";',
            "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out += table(k, "stqa_delay", S, L, [[dq[(s, ld)][k] for ld in L] for s in S], 8)
    out.append("      }")
    if reset:
        out += ["      timing () {", '        related_pin : "RESET_B";',
                "        timing_sense : positive_unate;", "        timing_type : clear;"]
        for k in ("cell_fall", "fall_transition"):
            out += table(k, "stqa_delay", S, L, [[cl[(s, ld)][k] for ld in L] for s in S], 8)
        out.append("      }")
    out += ["    }", "    pin (CLK) {", "      clock : true;", '      direction : "input";',
            "    }"]
    if reset:
        out += ["    pin (RESET_B) {", '      direction : "input";']
        for k in ("recovery", "removal"):
            out += ["      timing () {", '        related_pin : "CLK";',
                    f"        timing_type : {k}_rising;"]
            out += table("rise_constraint", "stqa_constraint", C, C,
                         [[cons[(k, a, b)] for b in C] for a in C], 8)
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "div_liberty_case"))
    a = ap.parse_args(argv)
    sp = stqa_spec.load()
    ch = sp["characterisation"]
    cells = list(dividers(sp))
    fmt = lambda v: ", ".join(f"{x:g}" for x in v)  # noqa: E731
    lines = ["/*",
             " Stand-in Liberty of the divider cells for the independent bench's tests, written by",
             " tests/cases/char/div_liberty.py (char/spice.py runs of the schematic netlists, corner",
             f" {CORNER}). Not a library view.",
             "*/",
             "library (stqa_div_case_typ) {", "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);", '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  lu_table_template (stqa_constraint) {",
             "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;",
             f'    index_1 ("{fmt(ch["constraint_index_ns"])}");',
             f'    index_2 ("{fmt(ch["constraint_index_ns"])}");', "  }",
             "  lu_table_template (stqa_delay) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{fmt(ch["slew_index_ns"])}");',
             f'    index_2 ("{fmt(ch["load_index_pf"])}");', "  }"]
    for c in cells:
        lines += cell_text(Sim(c, a.work, sp), a.jobs)
    lines.append("}")
    Path(a.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {a.out} ({', '.join(cells)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
