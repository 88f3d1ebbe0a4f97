"""Independent check of the stqa Liberty files against hand-written ngspice decks, for every
cell of the specification (by its kind: dff, div2, div2_reset).

This file and the decks beside it (dff_delay.sp, dff_constraint.sp, dff_cap.sp, dff_leak.sp;
div_delay.sp, div_clear.sp, div_recovery.sp for the dividers) share no code with the
characteriser (char/characterise.py, char/spice.py, char/measure.py, char/liberty.py): own
netlist conversion, own stimulus (PULSE/PWL with parameters), ngspice .meas measurements, own
Liberty reading. Only the spec loader (stqa/spec.py) is shared.

Divider cells (kinds div2 and div2_reset): check_divider() below says what is checked (the ff
group's toggle and clear, CLK->Q at each table's corners and centre, the RESET_B->Q clear, one
recovery and one removal point). For kind dff (stqa_tspc_dff_1):
Checked, with indices read from the Liberty being checked (tolerance: the spec's
tolerances.independent_vs_table, the larger of rel and abs_ns for times, rel otherwise):
  cell_rise, cell_fall, rise_transition, fall_transition at the four corners and the centre of
      each table (so a transposed table or one corner point off fails) and at the points the
      figures report reads (spec characterisation.report_delay_points, each on the index)
  setup_rising / hold_rising rise_constraint and fall_constraint at the same five points:
      trials at T + tol must pass and at T - tol must fail (so the bench's boundary is within
      tol of the table value T); pass = Q reaches the captured value with CLK->Q <= 1.10 x a
      reference trial with D far from the edge, Q stays on that side of 50 % from
      tc + 1.10 x reference to the end, and ends within 10 % of the rail
  pin capacitance (D, CLK): rise/fall capacitance vs the greatest over the other input's two
      levels, the ranges vs (least, greatest), capacitance vs the mean of rise and fall
  limits (check_limits): max_transition of CLK and D, min_capacitance and max_capacitance of Q
  leakage (check_leakage): every leakage_power state and cell_leakage_power (the mean of the
      states) against the settled power of the stopped cell (dff_leak.sp; hold, window and
      settle rule from the spec), and the header's list of states that lose Q
  function: ff next_state / clocked_on and pin Q function against the captured value
Bench(netlist, corner, work, cell).delay(slew_ns, load_pf, edge) gives a flip-flop's CLK->Q and
Q's transitions at one point (div_delay() a divider's); check_corners() checks one cell at every
corner, check_cells() every (cell, corner), each problem named by them.
Usage: $PYTHON_EXE char/indep/run_indep.py --netlist NETLIST_WITH_{cell} [--cells CELL ...]
       [--liberty FILE ...] [--corner c ...] [--only PART ...] [--jobs N] [--report]
Exit status 1 when any check fails or any measurement is missing.
"""
import argparse
import itertools
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

CELL = "stqa_tspc_dff_1"
PUSHOUT = 1.10
QUIET_NUDGES_PS = (0.0, 0.31, 0.67)   # added to the delay deck's clock period on a step abort
TIMEOUT_S = 300          # safety net; a time-out is a failure


class IndepError(RuntimeError):
    pass


class StepAbort(IndepError):
    """ngspice stopped with 'Timestep too small' at simulated time `at` (s)."""

    def __init__(self, msg, at):
        super().__init__(msg)
        self.at = at


def lesser(a, b):
    return a if a <= b else b


def larger(a, b):
    return a if a >= b else b


# --------------------------------------------------------------------------- netlist
def ngspice_cell_text(path, cell, pins):
    """The file's text with CDL M lines of kit devices turned into X lines (own code)."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    out = []
    seen = False
    for line in joined.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            if [x for x in w[2:] if "=" not in x] != list(pins):
                raise IndepError(f"{path}: port order {w[2:]} is not {pins}")
            seen = True
        if w and w[0][0] in "Mm" and len(w) > 5 and w[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            line = "X" + line.lstrip()
        if w and w[0].lower() == ".end":
            continue
        out.append(line)
    if not seen:
        raise IndepError(f"{path}: no subcircuit {cell}")
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------- Liberty (own)
class LG:
    def __init__(self, kind, args):
        self.kind, self.args, self.kv, self.cx, self.kids = kind, args, {}, {}, []


def read_liberty(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group_body(g):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            nxt = toks[pos + 1] if pos + 1 < len(toks) else None
            if nxt == ":":
                if pos + 3 >= len(toks) or toks[pos + 3] != ";":
                    raise IndepError(f"Liberty: bad attribute near '{name}'")
                g.kv[name] = toks[pos + 2].strip('"')
                pos += 4
            elif nxt == "(":
                if ")" not in toks[pos:]:
                    raise IndepError(f"Liberty: '{name}(' is never closed")
                end = toks.index(")", pos)
                args = [a.strip('"') for a in toks[pos + 2:end] if a != ","]
                pos = end + 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.kids.append(group_body(LG(name, args)))
                elif pos < len(toks) and toks[pos] == ";":
                    pos += 1
                    g.cx.setdefault(name, []).append(args)
                else:
                    raise IndepError(f"Liberty: '{name}(...)' is followed by neither {{ nor ;")
            else:
                raise IndepError(f"Liberty: unexpected token '{t}' ({nxt!r} follows)")
        raise IndepError("Liberty: missing '}'")

    if len(toks) < 5 or toks[0] != "library" or toks[1] != "(" or ")" not in toks:
        raise IndepError("Liberty: the text does not start with a library group")
    end = toks.index(")")
    if toks[end + 1] != "{":
        raise IndepError("Liberty: library group has no body")
    pos = end + 2
    lib = group_body(LG("library", toks[2:end]))
    if pos != len(toks):
        raise IndepError(f"Liberty: text after the library group ('{toks[pos]}')")
    return lib


def kids(g, kind, arg=None):
    return [k for k in g.kids if k.kind == kind and (arg is None or k.args[:1] == [arg])]


def only(lst, what):
    if len(lst) != 1:
        raise IndepError(f"Liberty: {len(lst)} x {what}, expected 1")
    return lst[0]


def nums(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table_rows(g):
    idx1 = nums(only(g.cx.get("index_1", []), "index_1")[0])
    idx2 = nums(only(g.cx.get("index_2", []), "index_2")[0])
    rows = [nums(r) for r in only(g.cx.get("values", []), "values")]
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
        raise IndepError(f"Liberty: table {g.kind} shape does not match its indices")
    return idx1, idx2, rows


def table_point(g, i, j):
    idx1, idx2, rows = table_rows(g)
    return idx1[i], idx2[j], rows[i][j]


def largest_magnitude_point(g):
    """(i, j) of the entry with the largest |value| (the first one on a tie)."""
    _, _, rows = table_rows(g)
    best = (0, 0)
    for i, r in enumerate(rows):
        for j, v in enumerate(r):
            if abs(v) > abs(rows[best[0]][best[1]]):
                best = (i, j)
    return best


# --------------------------------------------------------------------------- bench
DIV_WRAPPER = "stqa_div_dut"          # the divider decks' wrapper: ports Q CLK RB VDD VSS
DIV_ROLES = {"Q": "Q", "CLK": "CLK", "RESET_B": "RB", "VDD": "VDD", "VSS": "VSS"}
DIV_KINDS = ("div2", "div2_reset")


def divider_wrapper(cell, pins):
    """A subcircuit stqa_div_dut (Q CLK RB VDD VSS) holding the cell, its pins connected by
    name (RESET_B to RB; RB left open inside when the cell has no RESET_B). A pin the decks do
    not drive is an IndepError."""
    odd = [p for p in pins if p not in DIV_ROLES]
    if odd:
        raise IndepError(f"{cell}: pin(s) {odd} are not driven by the divider decks")
    return (f".subckt {DIV_WRAPPER} Q CLK RB VDD VSS\n"
            f"X0 {' '.join(DIV_ROLES[p] for p in pins)} {cell}\n.ends\n")


class Bench:
    def __init__(self, netlist, corner, work, cell=CELL, sp=None):
        """`sp`: the specification (a test may give a copy holding a cell of another kind);
        the spec file by default."""
        sp = stqa_spec.load() if sp is None else sp
        self.sp = sp
        self.cell = cell
        self.kind = stqa_spec.require_kind("independent Liberty check (char/indep/run_indep.py)",
                                           cell, ("dff",) + DIV_KINDS, sp)
        pins = sp["cells"][cell]["pins"]
        cfg = sp["corners"][corner]
        kit = stqa_spec.kit_root()
        self.corner = corner
        self.vdd = float(cfg["vdd_v"])
        self.lib = kit / sp["kit"]["models_dir"] / cfg["models"]
        self.section = cfg["section"]
        self.temp = cfg["temp_c"]
        self.k = float(sp["waveform"]["full_ramp_per_slew"])
        self.work = Path(work) / cell / corner
        self.work.mkdir(parents=True, exist_ok=True)
        dut = ngspice_cell_text(netlist, cell, pins)
        if self.kind in DIV_KINDS:
            dut += divider_wrapper(cell, pins)
        (self.work / "dut.sp").write_text(dut)
        init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        self.spiceinit = init + "\nset num_threads=1\n"
        self.env = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
        self.cache = {}
        self.ids = itertools.count(1)      # run directories; next() is atomic across threads
        self.lock = threading.Lock()
        self.runs = 0

    def run(self, deck, params, want, optional=()):
        """Run a deck; every name in `want` must be measured, `optional` ones may fail."""
        key = (deck, tuple(sorted(params.items())), tuple(want), tuple(optional))
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        d = self.work / f"r{next(self.ids):04d}"
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_text(self.spiceinit)
        (d / "dut.sp").write_text((self.work / "dut.sp").read_text())
        inc = [f".lib '{self.lib}' {self.section}", f".temp {self.temp}"]
        inc += [f".param {k}={v!r}" for k, v in params.items()]
        (d / "params.inc").write_text("\n".join(inc) + "\n")
        (d / deck).write_text((HERE / deck).read_text())
        try:
            p = subprocess.run(["ngspice", "-b", deck], cwd=d, env=self.env, capture_output=True,
                               text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as e:
            raise IndepError(f"ngspice timed out in {d}") from e
        with self.lock:
            self.runs += 1
        (d / "ngspice.out").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            m = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", p.stdout + p.stderr)
            if m:
                raise StepAbort(f"ngspice: timestep too small at {m.group(1)} s in {d}",
                                float(m.group(1)))
            raise IndepError(f"ngspice exit {p.returncode} in {d}")
        got = {}
        for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", p.stdout, re.M):
            got[m.group(1).lower()] = float(m.group(2))
        missing = [w for w in want if w not in got]
        if missing:
            raise IndepError(f"measurement(s) {missing} missing (failed) in {d}/{deck}")
        res = {w: got[w] for w in want}
        res.update({w: got[w] for w in optional if w in got})
        with self.lock:
            self.cache[key] = res
        return res

    # -- CLK->Q
    def delay(self, slew, load_pf, edge):
        """CLK->Q and Q's transitions at (CLK slew, load). The quiet part of each half period
        is tper/2 - tck = 0.6 ns + 15 ns/pF x load. ngspice 45 can abort with "Timestep too
        small" at the CLK edge that ends such a stretch: its 1 ps steps add up, with rounding,
        to a few 1e-22 s short of the edge, and a step that short does not converge (seen at
        slow, slew 0.11332 ns, load 0.0073 pF, where the stretch is 709.5 ps). Only that abort
        (at a CLK edge's start or the stop time) is run again with the period longer by QUIET_NUDGES_PS (a fixed sequence); every
        measurement is taken relative to the period and Q has settled before each edge, so
        the figures do not change. An abort at every nudge is an IndepError."""
        tck = slew * self.k * 1e-9
        want = (["dly_rise", "dly_fall", "tr_rise", "tr_fall"] if edge == "rise"
                else ["dly_rise_fe", "dly_fall_fe"])
        aborts = []
        for extra in QUIET_NUDGES_PS:
            tper = 2 * tck + 1.2e-9 + 30e-9 * load_pf + extra * 1e-12
            try:
                r = self.run("dff_delay.sp", dict(vdd=self.vdd, tck=tck, tper=tper,
                                                   tdd=0.0186 * self.k * 1e-9,
                                                   cl=load_pf * 1e-12),
                             want + ["q_hi", "q_lo"])
                break
            except StepAbort as e:
                # a CLK corner that ends a quiet stretch: a multiple of tper/2, or the stop
                k = round(e.at / (tper / 2))
                if not (abs(e.at - k * tper / 2) <= 2e-12
                        or abs(e.at - (4.5 * tper + 50e-12)) <= 2e-12):
                    raise
                aborts.append(str(e))
        else:
            raise IndepError(f"delay at slew {slew} ns, load {load_pf} pF: every run aborted: "
                             + "; ".join(aborts))
        if edge == "rise":
            return {"cell_rise": r["dly_rise"] * 1e9, "cell_fall": r["dly_fall"] * 1e9,
                    "rise_transition": r["tr_rise"] * 1e9, "fall_transition": r["tr_fall"] * 1e9,
                    "q_after_d1": r["q_hi"], "q_after_d0": r["q_lo"]}
        return {"cell_rise": r["dly_rise_fe"] * 1e9, "cell_fall": r["dly_fall_fe"] * 1e9}

    # -- setup / hold trial
    def trial(self, kind, d_rise, dslew, cslew, offset_ns, load_pf, ref_ns=None):
        tck = cslew * self.k * 1e-9
        tdd = dslew * self.k * 1e-9
        far = tck / 2 + tdd / 2 + 0.9e-9
        off = offset_ns * 1e-9 if offset_ns is not None else far
        if kind == "setup":
            va, vb = (0.0, self.vdd) if d_rise else (self.vdd, 0.0)
            tc = 0.8e-9 + tdd / 2 + far
            td1 = tc - off
            if td1 - tdd / 2 < 0.7e-9:
                raise IndepError(f"setup offset {offset_ns} ns outside the bench's range")
            tend = max(tc + tck / 2, td1 + tdd / 2) + 1.0e-9
            td2 = tend + 1e-9
        else:
            va, vb = (self.vdd, 0.0) if d_rise else (0.0, self.vdd)
            td1 = 0.8e-9 + tdd / 2
            tc = td1 + tdd + 0.6e-9 + tck / 2 + 0.6e-9
            td2 = tc + off
            if td2 - tdd / 2 < td1 + tdd / 2 + 0.05e-9:
                raise IndepError(f"hold offset {offset_ns} ns outside the bench's range")
            tend = max(tc + tck / 2, td2 + tdd / 2) + 1.0e-9
        tgl = tc + PUSHOUT * ref_ns * 1e-9 if ref_ns is not None else tend - 0.1e-9
        up = vb > 0
        dname = "dly_to_hi" if up else "dly_to_lo"
        r = self.run("dff_constraint.sp",
                     dict(vdd=self.vdd, tck=tck, tdd=tdd, cl=load_pf * 1e-12, va=va, vb=vb,
                          tc=tc, td1=td1, td2=td2, tend=tend, tglitch=tgl),
                     ["q_before", "q_min_after", "q_max_after", "q_end"], optional=[dname])
        if abs(r["q_before"] - va) > 0.1 * self.vdd:
            raise IndepError(f"{kind} trial: Q={r['q_before']:.3f} V before the edge, not {va}")
        # no crossing of 50 % towards the captured value = the edge did not capture it
        delay = r[dname] * 1e9 if dname in r else None
        stays = r["q_min_after"] > self.vdd / 2 if up else r["q_max_after"] < self.vdd / 2
        ends = abs(r["q_end"] - vb) < 0.1 * self.vdd
        if ref_ns is None:
            if delay is None or not ends:
                raise IndepError(f"{kind} reference trial does not capture")
            return delay
        return delay is not None and delay <= PUSHOUT * ref_ns and stays and ends

    # -- capacitance (pF)
    def cap(self, pin, other_high, slew):
        which = 1 if pin == "D" else 0
        r = self.run("dff_cap.sp", dict(vdd=self.vdd, tr=slew * self.k * 1e-9, cl=1e-15,
                                         dclk=1 if (which and other_high) else 0,
                                         dd=1 if (not which and other_high) else 0, which=which),
                     ["qd_rise", "qd_fall", "qc_rise", "qc_fall"])
        qr, qf = (r["qd_rise"], r["qd_fall"]) if which else (r["qc_rise"], r["qc_fall"])
        return -qr / self.vdd * 1e12, qf / self.vdd * 1e12

    # -- leakage (pW)
    def leak(self, sclk, sd, sq, slew):
        """Settled static power (pW) delivered by the supply and both input sources with the
        inputs held at rails: {'power', 'power_prev', 'q_lost_us' (None when Q holds),
        'q_end'}. A window that has not settled is an IndepError."""
        ch = self.sp["characterisation"]
        tset = float(ch["leakage_settle_us"]) * 1e-6
        twin = float(ch["leakage_window_us"]) * 1e-6
        tmax = float(ch["leakage_max_step_ps"]) * 1e-12
        rel = float(ch["leakage_settle_rel"])
        r = self.run("dff_leak.sp", dict(vdd=self.vdd, cl=1e-15, tr=slew * self.k * 1e-9,
                                          sclk=sclk, sd=sd, sq=sq, tset=tset, twin=twin,
                                          tmax=tmax),
                     ["i_vdd", "i_d", "i_clk", "i_vdd_prev", "i_d_prev", "i_clk_prev", "q_set",
                      "q_end"], optional=["t_qloss"])
        if abs(r["q_set"] - sq * self.vdd) > 0.1 * self.vdd:
            raise IndepError(f"leakage state CLK={sclk} D={sd} Q={sq}: Q={r['q_set']:.3f} V "
                             f"when the state is set")

        def power(suffix):
            return -(self.vdd * r["i_vdd" + suffix] + sd * self.vdd * r["i_d" + suffix]
                     + sclk * self.vdd * r["i_clk" + suffix]) * 1e12
        p, pp = power(""), power("_prev")
        if abs(p - pp) > rel * abs(p):
            raise IndepError(f"leakage state CLK={sclk} D={sd} Q={sq}: not settled ({pp:.5g} pW "
                             f"then {p:.5g} pW in the last two windows)")
        lost = r.get("t_qloss")
        if lost is None and abs(r["q_end"] - sq * self.vdd) > 0.1 * self.vdd:
            raise IndepError(f"leakage state CLK={sclk} D={sd} Q={sq}: Q moved without a "
                             f"measured crossing")
        return {"power": p, "power_prev": pp, "q_end": r["q_end"],
                "q_lost_us": None if lost is None else lost * 1e6}


    # -- divide-by-two cells (kinds div2, div2_reset)
    def _div_run(self, deck, params_of, want, optional=(), what="run"):
        """(measurements, the period's extra length in s): a divider deck run again with a
        longer period (QUIET_NUDGES_PS) only when ngspice stops with 'Timestep too small' (see
        delay())."""
        aborts = []
        for extra in QUIET_NUDGES_PS:
            try:
                return self.run(deck, params_of(extra * 1e-12), want, optional), extra * 1e-12
            except StepAbort as e:
                aborts.append(str(e))
        raise IndepError(f"{what}: every run aborted: " + "; ".join(aborts))

    def div_delay(self, slew, load_pf):
        """CLK->Q of a divider at (CLK slew, load): Q's first rise and first fall after rising
        edge 2 (50 %-50 % from the CLK edge before it), Q's transitions, which CLK edge each Q
        edge followed ('rise' or 'fall'), and Q sampled at the end of every CLK phase."""
        if self.kind not in DIV_KINDS:
            raise IndepError(f"{self.cell} is of kind {self.kind}, not a divider")
        tck = slew * self.k * 1e-9
        trb = 0.0186 * self.k * 1e-9
        samples = [f"q{ph}{k}" for k in range(5) for ph in "hl"]

        def params(extra):
            tper = 2 * tck + 1.2e-9 + 30e-9 * load_pf + extra
            return dict(vdd=self.vdd, tck=tck, tper=tper, trb=trb, cl=load_pf * 1e-12,
                        t0=2.5 * tper)
        r, extra = self._div_run("div_delay.sp", params,
                                 ["tq_rise", "tq_fall", "tr_rise", "tr_fall", "q_reset"]
                                 + samples,
                                 what=f"{self.cell} CLK->Q at slew {slew} ns, load {load_pf} pF")
        tper = params(extra)["tper"]

        def after(tq):
            """(delay s, 'rise' or 'fall'): the CLK 50 % point last before tq."""
            best = None
            for k in range(6):
                for edge, tc in (("rise", tper / 2 + tck / 2 + k * tper),
                                 ("fall", tper + tck / 2 + k * tper)):
                    if tc <= tq and (best is None or tc > best[1]):
                        best = (edge, tc)
            if best is None:
                raise IndepError(f"{self.cell}: Q edge at {tq:.4g} s before any CLK edge")
            return tq - best[1], best[0]
        dr, er = after(r["tq_rise"])
        df, ef = after(r["tq_fall"])
        return {"cell_rise": dr * 1e9, "cell_fall": df * 1e9,
                "rise_transition": r["tr_rise"] * 1e9, "fall_transition": r["tr_fall"] * 1e9,
                "edge_rise": er, "edge_fall": ef, "q_reset": r["q_reset"],
                "samples": [(k, r[f"qh{k}"], r[f"ql{k}"]) for k in range(5)]}

    def div_clear(self, slew, load_pf, phase):
        """RESET_B->Q clear of a div2_reset cell with Q = 1 before it: RESET_B falling with
        `slew` in the CLK high (phase 'high') or low ('low') phase; {'cell_fall',
        'fall_transition'} in ns."""
        if self.kind != "div2_reset":
            raise IndepError(f"{self.cell} is of kind {self.kind}, which has no clear")
        tck = 0.0186 * self.k * 1e-9
        trb = slew * self.k * 1e-9
        settle = 1.2e-9 + 30e-9 * load_pf + trb

        def params(extra):
            tc = 0.8e-9 + tck
            th = 2 * settle + trb + extra
            tclr = tc + settle if phase == "high" else tc + th + settle
            return dict(vdd=self.vdd, tck=tck, trb=trb, cl=load_pf * 1e-12, tc=tc, th=th,
                        tclr=tclr, tend=tclr + settle + trb)
        if phase not in ("high", "low"):
            raise IndepError(f"clear phase {phase!r}: want high or low")
        r, _ = self._div_run("div_clear.sp", params, ["q_set", "dly_clr", "tf_clr", "q_end"],
                          what=f"{self.cell} clear at slew {slew} ns, load {load_pf} pF")
        if r["q_set"] < 0.9 * self.vdd:
            raise IndepError(f"{self.cell} clear ({phase} phase): Q = {r['q_set']:.3f} V before "
                             f"RESET_B falls, not 1 (the CLK edge did not set it)")
        if r["q_end"] > 0.1 * self.vdd:
            raise IndepError(f"{self.cell} clear ({phase} phase): Q = {r['q_end']:.3f} V at the "
                             f"end with RESET_B low")
        return {"cell_fall": r["dly_clr"] * 1e9, "fall_transition": r["tf_clr"] * 1e9}

    def rb_trial(self, kind, rb_slew, clk_slew, offset_ns, load_pf, ref_ns=None):
        """One recovery or removal trial of a div2_reset cell (div_recovery.sp; one CLK pulse
        in reset before the tested edge). recovery: RESET_B released offset_ns before the CLK
        edge, pass = Q rises with CLK->Q at most
        PUSHOUT x the reference (RESET_B released far before), stays above 50 % from then to
        the end and ends within 10 % of VDD. removal: released offset_ns after the edge, pass =
        Q stays below 50 % through the edge and ends within 10 % of 0. With offset_ns None:
        the recovery reference trial, returning its CLK->Q (ns)."""
        if self.kind != "div2_reset":
            raise IndepError(f"{self.cell} is of kind {self.kind}, which has no reset")
        if kind not in ("recovery", "removal"):
            raise IndepError(f"trial kind {kind!r}: want recovery or removal")
        tck = clk_slew * self.k * 1e-9
        trb = rb_slew * self.k * 1e-9
        far = tck / 2 + trb / 2 + 0.9e-9
        off = offset_ns * 1e-9 if offset_ns is not None else far
        if offset_ns is None and kind != "recovery":
            raise IndepError("the reference trial is a recovery trial")
        tp, tpw = 0.1e-9, 0.3e-9                 # the CLK pulse in reset
        tc = tp + 2 * tck + tpw + 0.4e-9 + trb + tck + abs(off)
        th = 1.2e-9 + 30e-9 * load_pf + tck
        tr = tc - off if kind == "recovery" else tc + off
        tend = max(tc + th + tck, tr + trb) + 1.0e-9
        if kind == "recovery":
            tgl = tc + PUSHOUT * ref_ns * 1e-9 if ref_ns is not None else tend - 0.1e-9
        else:
            tgl = tc - tck / 2
        r, _ = self._div_run("div_recovery.sp",
                          lambda extra: dict(vdd=self.vdd, tck=tck, trb=trb,
                                             cl=load_pf * 1e-12, tc=tc, th=th + extra, tr=tr,
                                             tp=tp, tpw=tpw, tend=tend + extra, tglitch=tgl),
                          ["q_before", "q_min_after", "q_max_after", "q_end"],
                          optional=["dly_to_hi"],
                          what=f"{self.cell} {kind} trial at offset {offset_ns} ns")
        if r["q_before"] > 0.1 * self.vdd:
            raise IndepError(f"{kind} trial: Q = {r['q_before']:.3f} V before the edge, not 0")
        delay = r["dly_to_hi"] * 1e9 if "dly_to_hi" in r else None
        if kind == "removal":
            return r["q_max_after"] < self.vdd / 2 and r["q_end"] < 0.1 * self.vdd
        ends = r["q_end"] > 0.9 * self.vdd
        if ref_ns is None:
            if delay is None or not ends:
                raise IndepError(f"{self.cell}: recovery reference trial does not toggle Q")
            return delay
        return (delay is not None and delay <= PUSHOUT * ref_ns
                and r["q_min_after"] > self.vdd / 2 and ends)


# --------------------------------------------------------------------------- comparison
PARTS = ("function", "delay", "constraint", "capacitance", "limits", "leakage")


def within(x, ref, rel, abs_tol):
    return abs(x - ref) <= larger(rel * abs(ref), abs_tol)


def check_points(g):
    """(i, j) of the four corners and the centre of a table (each once)."""
    idx1, idx2, _ = table_rows(g)
    n1, n2 = len(idx1), len(idx2)
    pts = []
    for p in ((0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2)):
        if p not in pts:
            pts.append(p)
    return pts


def delay_points(g, sp):
    """The points a CLK->Q table is checked at: its four corners and centre (check_points), then
    the figures report's points (report_points) that are not among them."""
    pts = check_points(g)
    return pts + [p for p in index_points(g, report_points(sp)) if p not in pts]


def report_points(sp):
    """The spec's characterisation.report_delay_points as [(slew_ns, load_pf)]."""
    pts = sp["characterisation"]["report_delay_points"]
    if not pts or any(len(p) != 2 for p in pts):
        raise IndepError(f"spec characterisation.report_delay_points {pts!r}: expected "
                         f"(slew, load) pairs")
    return [(float(a), float(b)) for a, b in pts]


def index_points(g, points):
    """(i, j) of each (index_1 value, index_2 value) of `points` in table g; a value that is not
    on the table's index is an IndepError."""
    idx1, idx2, _ = table_rows(g)
    out = []
    for x, y in points:
        i = [k for k, v in enumerate(idx1) if abs(v - x) <= 1e-9 * larger(abs(x), 1.0)]
        j = [k for k, v in enumerate(idx2) if abs(v - y) <= 1e-9 * larger(abs(y), 1.0)]
        if len(i) != 1 or len(j) != 1:
            raise IndepError(f"{g.kind}: point ({x:g}, {y:g}) is not on the table's index")
        out.append((i[0], j[0]))
    return out


def lookup(g, x, y):
    """Bilinear interpolation of table g at (index_1 = x, index_2 = y); a point outside the
    table's indices is an IndepError (the Liberty holds no data there)."""
    idx1, idx2, rows = table_rows(g)

    def seg(idx, v, what):
        if not idx[0] - 1e-12 <= v <= idx[-1] + 1e-12:
            raise IndepError(f"{g.kind}: {what} {v:g} outside the table's index "
                             f"{idx[0]:g}..{idx[-1]:g}")
        for k in range(len(idx) - 1):
            if v <= idx[k + 1] + 1e-12:
                return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        return len(idx) - 2, 1.0
    i, fx = seg(idx1, x, "index_1 value")
    j, fy = seg(idx2, y, "index_2 value")
    a = rows[i][j] * (1 - fy) + rows[i][j + 1] * fy
    b = rows[i + 1][j] * (1 - fy) + rows[i + 1][j + 1] * fy
    return a * (1 - fx) + b * fx


def leak_loss_claims(lib_text):
    """{when: microseconds} of the header line 'Q lost with the clock stopped ...: ...'
    (None when the Liberty has no such line)."""
    m = re.search(r"Q lost with the clock stopped[^:]*: ([^\n]*)", lib_text)
    if not m:
        return None
    body = m.group(1).strip().rstrip(".")
    if body == "none":
        return {}
    out = {}
    for part in body.split(";"):
        mm = re.fullmatch(r"\s*([!&A-Za-z]+) at ([0-9.eE+-]+) us\s*", part)
        if not mm:
            raise IndepError(f"Liberty header: cannot read Q-loss entry '{part}'")
        out[mm.group(1)] = float(mm.group(2))
    return out


def check(lib_text, bench, notes=None, parts=PARTS):
    """Problems found comparing a Liberty text with the bench (empty list = all checks pass).
    `notes`, when a list, receives one line a comparison made (Liberty value, bench value).
    `parts` selects the groups of checks (all by default)."""
    notes = notes if notes is not None else []
    unknown = set(parts) - set(PARTS) - set(DIV_PARTS)
    if unknown:
        raise IndepError(f"unknown check parts {sorted(unknown)}")
    lib = read_liberty(lib_text)
    sp = bench.sp if bench is not None else stqa_spec.load()
    tol = sp["tolerances"]["independent_vs_table"]
    rel, abs_ns = float(tol["rel"]), float(tol["abs_ns"])
    if bench is not None and bench.kind in DIV_KINDS:
        return check_divider(lib, bench, sp, rel, abs_ns, notes,
                             DIV_PARTS if parts is PARTS else parts)
    name = bench.cell if bench is not None else CELL
    probs = []
    cell = only(kids(lib, "cell", name), f"cell {name}")

    # function and clocking
    ff = only(kids(cell, "ff"), "ff group")
    qpin = only(kids(cell, "pin", "Q"), "pin Q")
    ns, con, fn = ff.kv.get("next_state"), ff.kv.get("clocked_on"), qpin.kv.get("function")
    if fn not in (ff.args[0], ff.args[1] if len(ff.args) > 1 else None):
        probs.append(f"pin Q function '{fn}' is neither of the ff state variables {ff.args}")
    if con != "CLK":
        probs.append(f"ff clocked_on '{con}': the bench clocks on CLK rising edges")
    inv_ns = {"D": False, "!D": True, "D'": True}.get(ns)
    if inv_ns is None:
        probs.append(f"ff next_state '{ns}' not understood")
    timings = [t for t in kids(qpin, "timing") if t.kv.get("related_pin") == "CLK"]
    tq = only(timings, "CLK->Q timing group")
    ttype = tq.kv.get("timing_type")
    edge = {"rising_edge": "rise", "falling_edge": "fall"}.get(ttype)
    if edge is None:
        probs.append(f"CLK->Q timing_type '{ttype}' is not an edge arc")
        edge = "rise"
    dtabs = {}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        try:
            dtabs[k] = only(kids(tq, k), k)
        except IndepError as e:
            probs.append(f"CLK->Q: {e}")
    if "function" in parts and "cell_rise" in dtabs:
        try:
            s, ld, _ = table_point(dtabs["cell_rise"], 0, 0)
            meas = bench.delay(s, ld, edge)
            if edge == "rise" and inv_ns is not None and fn in ff.args:
                q_is_iq = fn == ff.args[0]
                pred_hi = (not inv_ns) == q_is_iq          # Q after capturing D=1
                got_hi = meas["q_after_d1"] > bench.vdd / 2
                if pred_hi != got_hi:
                    probs.append(f"Liberty predicts Q={int(pred_hi)} after capturing D=1, "
                                 f"bench has Q={int(got_hi)}")
        except IndepError as e:
            probs.append(f"CLK->Q ({ttype}): {e}")

    # CLK->Q tables: the four corners and the centre of each, and the points the figures
    # report reads (the spec's characterisation.report_delay_points; one off the index fails)
    if "delay" in parts:
        for k, g in dtabs.items():
            try:
                pts = delay_points(g, sp)
                for i, j in pts:
                    s, ld, v = table_point(g, i, j)
                    m = bench.delay(s, ld, edge)[k]
                    notes.append(f"{k} @({s}, {ld}): Liberty {v:.5g} ns, bench {m:.5g} ns")
                    if not within(v, m, rel, abs_ns):
                        probs.append(f"{k} at ({s}, {ld}): Liberty {v:.5g} ns, bench {m:.5g} ns")
            except IndepError as e:
                probs.append(f"{k}: {e}")

    # constraints: the four corners and the centre of each table
    dpin = only(kids(cell, "pin", "D"), "pin D")
    ctabs = {}
    seen = set()
    for t in kids(dpin, "timing"):
        tt = t.kv.get("timing_type")
        if t.kv.get("related_pin") != "CLK" or tt not in ("setup_rising", "hold_rising"):
            probs.append(f"pin D timing group {t.kv.get('related_pin')}/{tt}: the bench checks "
                         f"only setup_rising and hold_rising to CLK")
            continue
        kind = tt.split("_")[0]
        seen.add(kind)
        for cname, d_rise in (("rise_constraint", True), ("fall_constraint", False)):
            try:
                ctabs[(kind, d_rise)] = (tt, cname, only(kids(t, cname), cname))
            except IndepError as e:
                probs.append(f"{tt} {cname}: {e}")
    for kind in ("setup", "hold"):
        if kind not in seen:
            probs.append(f"pin D has no {kind}_rising group")
    cload = float(sp["characterisation"]["load_index_pf"][0])   # the constraint load

    def constraint_point(kind, d_rise, ds, cs, T, tt, cname):
        ref = bench.trial(kind, d_rise, ds, cs, None, cload)
        tl = larger(rel * abs(T), abs_ns)
        notes.append(f"{tt} {cname} @({ds:g}, {cs:g}): Liberty {T:.5g} ns; bench trials at "
                     f"{T + tl:.5g} (must pass) and {T - tl:.5g} (must fail), "
                     f"reference CLK->Q {ref:.5g} ns")
        out = []
        if not bench.trial(kind, d_rise, ds, cs, T + tl, cload, ref):
            out.append(f"{tt} {cname} at ({ds:g}, {cs:g}): Liberty {T:.5g} ns, the bench fails "
                       f"at {T + tl:.5g} ns (boundary above T + tol)")
        if bench.trial(kind, d_rise, ds, cs, T - tl, cload, ref):
            out.append(f"{tt} {cname} at ({ds:g}, {cs:g}): Liberty {T:.5g} ns, the bench passes "
                       f"at {T - tl:.5g} ns (boundary below T - tol)")
        return out

    if "constraint" in parts:
        for (kind, d_rise), (tt, cname, g) in ctabs.items():
            try:
                for i, j in check_points(g):
                    ds, cs, T = table_point(g, i, j)
                    probs += constraint_point(kind, d_rise, ds, cs, T, tt, cname)
            except IndepError as e:
                probs.append(f"{tt} {cname}: {e}")

    # capacitance
    slew0 = float(sp["characterisation"]["slew_index_ns"][0])
    if "capacitance" in parts:
        for pin in ("D", "CLK"):
            pg = only(kids(cell, "pin", pin), f"pin {pin}")
            try:
                lo_o = bench.cap(pin, False, slew0)
                hi_o = bench.cap(pin, True, slew0)
                bench_vals = {}
                for n, (a, b) in (("rise", (lo_o[0], hi_o[0])), ("fall", (lo_o[1], hi_o[1]))):
                    bench_vals[n] = larger(a, b)
                    v = float(pg.kv.get(f"{n}_capacitance", "nan"))
                    notes.append(f"pin {pin} {n}_capacitance: Liberty {v:.5g} pF, bench "
                                 f"{a:.5g} / {b:.5g} pF (other input low / high)")
                    if not within(v, larger(a, b), rel, 0.0):
                        probs.append(f"pin {pin} {n}_capacitance: Liberty {v:.5g} pF, bench worst "
                                     f"{larger(a, b):.5g} pF")
                    rng = pg.cx.get(f"{n}_capacitance_range")
                    if not rng:
                        probs.append(f"pin {pin}: no {n}_capacitance_range")
                    else:
                        r0, r1 = nums(",".join(rng[0]))
                        if not (within(r0, lesser(a, b), rel, 0.0)
                                and within(r1, larger(a, b), rel, 0.0)):
                            probs.append(f"pin {pin} {n}_capacitance_range ({r0:.5g}, {r1:.5g}) "
                                         f"vs bench ({lesser(a, b):.5g}, {larger(a, b):.5g})")
                c = float(pg.kv.get("capacitance", "nan"))
                m = (bench_vals["rise"] + bench_vals["fall"]) / 2
                if not within(c, m, rel, 0.0):
                    probs.append(f"pin {pin} capacitance: Liberty {c:.5g} pF, bench mean {m:.5g} pF")
            except IndepError as e:
                probs.append(f"pin {pin} capacitance: {e}")

    # limits: max_transition of CLK and D, min_capacitance and max_capacitance of Q
    if "limits" in parts:
        probs += check_limits(cell, qpin, dpin, dtabs, ctabs, bench, edge, rel, abs_ns, notes,
                              constraint_point)

    # leakage: the settled power of the stopped cell in each state
    if "leakage" in parts:
        probs += check_leakage(lib_text, cell, bench, slew0, rel, notes)
    return probs


# --------------------------------------------------------------------------- dividers
DIV_PARTS = ("function", "delay", "clear", "recovery", "removal")


def template_vars(lib, g):
    """(variable_1, variable_2) of the lu_table_template a table names (None, None when the
    library has no such template)."""
    ts = [t for t in kids(lib, "lu_table_template") if t.args[:1] == g.args[:1]]
    if len(ts) != 1:
        return None, None
    return ts[0].kv.get("variable_1"), ts[0].kv.get("variable_2")


def axes_point(lib, g, i, j, first, second):
    """(value of variable `first`, value of variable `second`, table value) at (i, j); the
    table's template says which index is which (index_1 = `first` when it names none)."""
    v1, v2 = template_vars(lib, g)
    a, b, v = table_point(g, i, j)
    if (v1, v2) == (second, first):
        return b, a, v
    if v1 not in (None, first) or v2 not in (None, second):
        raise IndepError(f"{g.kind} ({g.args[0] if g.args else ''}): template variables "
                         f"({v1}, {v2}), expected {first} and {second}")
    return a, b, v


def negation_of(expr, name):
    e = (expr or "").replace(" ", "").strip('"')
    return e in (f"!{name}", f"{name}'", f"!({name})", f"({name})'")


def check_divider(lib, bench, sp, rel, abs_ns, notes, parts):
    """Problems found comparing a divider cell's Liberty groups with the bench (kinds div2,
    div2_reset). Checked:
      function  ff (IQ, IQN): clocked_on CLK, next_state the negation of the state (toggle),
                pin Q function the state variable; with reset: clear = !RESET_B and the bench's
                Q = 0 while RESET_B is low (without: no clear); the bench's Q changes at every
                rising CLK edge and at no falling one, and swings to within 10 % of the rails
                (without reset from rising edge 1 on: edge 0 settles the power-up state)
      delay     CLK->Q (timing_type rising_edge) cell_rise, cell_fall, rise_transition,
                fall_transition at each table's four corners and centre and the figures
                report's points; each Q edge must follow a rising CLK edge
      clear     (div2_reset) RESET_B->Q timing_type clear, timing_sense positive_unate,
                cell_fall and fall_transition only, at the four corners and the centre; the
                bench value is the greater of RESET_B falling in the CLK high and low phase
      recovery  (div2_reset) recovery_rising of RESET_B to CLK, rise_constraint at the
                table's centre: a trial at T + tol must pass and one at T - tol fail
      removal   (div2_reset) removal_rising likewise (pass = the CLK edge leaves Q at 0)"""
    probs = []
    name = bench.cell
    reset = bench.kind == "div2_reset"
    cell = only(kids(lib, "cell", name), f"cell {name}")
    qpin = only(kids(cell, "pin", "Q"), "pin Q")
    try:
        ff = only(kids(cell, "ff"), "ff group")
    except IndepError as e:
        probs.append(str(e))
        ff = None
    if ff is not None and "function" in parts:
        fn = qpin.kv.get("function", "").strip('"')
        st = ff.args[0] if ff.args else None
        if fn != st:
            probs.append(f"pin Q function '{fn}' is not the ff state variable {st} (the bench's "
                         f"Q is 0 after reset and toggles)")
        if ff.kv.get("clocked_on") != "CLK":
            probs.append(f"ff clocked_on '{ff.kv.get('clocked_on')}': the bench clocks on CLK "
                         f"rising edges")
        ns = ff.kv.get("next_state", "")
        if not (len(ff.args) > 1 and ns == ff.args[1]) and not negation_of(ns, st):
            probs.append(f"ff next_state '{ns}': the bench's Q toggles at every rising edge "
                         f"(next_state {ff.args[1] if len(ff.args) > 1 else '!' + str(st)})")
        clr = ff.kv.get("clear")
        if reset and not negation_of(clr, "RESET_B"):
            probs.append(f"ff clear '{clr}': the bench's Q is 0 while RESET_B is low (!RESET_B)")
        if not reset and clr is not None:
            probs.append(f"ff clear '{clr}' on a cell without a reset pin")
        if ff.kv.get("preset") is not None:
            probs.append(f"ff preset '{ff.kv.get('preset')}': the bench sets Q by no pin")
    arcs = [t for t in kids(qpin, "timing") if t.kv.get("related_pin") == "CLK"]
    try:
        tq = only(arcs, "CLK->Q timing group")
    except IndepError as e:
        return probs + [str(e)]
    ttype = tq.kv.get("timing_type")
    if ttype != "rising_edge":
        probs.append(f"CLK->Q timing_type '{ttype}': the bench's Q moves after rising CLK edges")
    dtabs = {}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        try:
            dtabs[k] = only(kids(tq, k), k)
        except IndepError as e:
            probs.append(f"CLK->Q: {e}")
    first = ("input_net_transition", "total_output_net_capacitance")
    if "function" in parts and "cell_rise" in dtabs:
        try:
            s0, l0, _ = axes_point(lib, dtabs["cell_rise"], 0, 0, *first)
            m = bench.div_delay(s0, l0)
            vdd = bench.vdd
            # without a reset the state after power-up is unknown: rising edge 0 settles it
            samples = m["samples"] if reset else m["samples"][1:]
            for k, qh, ql in samples:
                if not ((qh > 0.9 * vdd and ql > 0.9 * vdd) or (qh < 0.1 * vdd and ql < 0.1 * vdd)):
                    probs.append(f"bench: Q moves at falling CLK edge {k} or leaves the rails "
                                 f"({qh:.3f} V / {ql:.3f} V)")
            levels = [qh > vdd / 2 for _, qh, _ in samples]
            if any(a == b for a, b in zip(levels, levels[1:])):
                probs.append(f"bench: Q does not toggle at every rising CLK edge ({levels})")
            if reset and (m["q_reset"] > 0.1 * vdd or not levels[0]):
                probs.append(f"bench: Q = {m['q_reset']:.3f} V under reset and "
                             f"{'1' if levels[0] else '0'} after the first edge (want 0, 1)")
            notes.append(f"function @({s0}, {l0}): Q after each rising edge {levels}"
                         + (f", under reset {m['q_reset']:.3f} V" if reset else ""))
        except IndepError as e:
            probs.append(f"function: {e}")
    if "delay" in parts:
        for k, g in dtabs.items():
            try:
                pts = delay_points(g, sp)
                for i, j in pts:
                    s, ld, v = axes_point(lib, g, i, j, *first)
                    m = bench.div_delay(s, ld)
                    edge = m["edge_rise"] if k in ("cell_rise", "rise_transition") else m["edge_fall"]
                    notes.append(f"{k} @({s}, {ld}): Liberty {v:.5g} ns, bench {m[k]:.5g} ns "
                                 f"(after a {edge} CLK edge)")
                    if edge != "rise":
                        probs.append(f"{k} at ({s}, {ld}): the bench's Q edge follows a falling "
                                     f"CLK edge")
                    if not within(v, m[k], rel, abs_ns):
                        probs.append(f"{k} at ({s}, {ld}): Liberty {v:.5g} ns, bench {m[k]:.5g} ns")
            except IndepError as e:
                probs.append(f"{k}: {e}")
    clears = [t for t in kids(qpin, "timing") if t.kv.get("related_pin") == "RESET_B"]
    rbpins = kids(cell, "pin", "RESET_B")
    if not reset:
        if clears or rbpins:
            probs.append(f"{name} has no reset, yet its Liberty has a RESET_B pin or arc")
        return probs
    if "clear" in parts:
        try:
            tcl = only(clears, "RESET_B->Q timing group")
            if tcl.kv.get("timing_type") != "clear":
                probs.append(f"RESET_B->Q timing_type '{tcl.kv.get('timing_type')}', not clear")
            if tcl.kv.get("timing_sense") != "positive_unate":
                probs.append(f"RESET_B->Q timing_sense '{tcl.kv.get('timing_sense')}': RESET_B "
                             f"falling makes Q fall (positive_unate)")
            for k in ("cell_rise", "rise_transition"):
                if kids(tcl, k):
                    probs.append(f"RESET_B->Q clear has a {k} table: a clear only makes Q fall")
            for k in ("cell_fall", "fall_transition"):
                g = only(kids(tcl, k), f"clear {k}")
                for i, j in check_points(g):
                    s, ld, v = axes_point(lib, g, i, j, *first)
                    hi, lo = bench.div_clear(s, ld, "high"), bench.div_clear(s, ld, "low")
                    b = larger(hi[k], lo[k])
                    notes.append(f"clear {k} @({s}, {ld}): Liberty {v:.5g} ns, bench {b:.5g} ns "
                                 f"(CLK high {hi[k]:.5g}, low {lo[k]:.5g})")
                    if not within(v, b, rel, abs_ns):
                        probs.append(f"clear {k} at ({s}, {ld}): Liberty {v:.5g} ns, bench "
                                     f"{b:.5g} ns (the greater of the CLK high {hi[k]:.5g} and "
                                     f"low {lo[k]:.5g} phase)")
        except IndepError as e:
            probs.append(f"clear: {e}")
    cload = float(sp["characterisation"]["load_index_pf"][0])
    for kind in ("recovery", "removal"):
        if kind not in parts:
            continue
        try:
            rb = only(rbpins, "pin RESET_B")
            grp = only([t for t in kids(rb, "timing") if t.kv.get("related_pin") == "CLK"
                        and t.kv.get("timing_type") == f"{kind}_rising"],
                       f"RESET_B {kind}_rising group")
            g = only(kids(grp, "rise_constraint"), f"{kind}_rising rise_constraint")
            if kids(grp, "fall_constraint"):
                probs.append(f"{kind}_rising has a fall_constraint: RESET_B is released rising")
            idx1, idx2, _ = table_rows(g)
            i, j = len(idx1) // 2, len(idx2) // 2
            rs, cs, T = axes_point(lib, g, i, j, "constrained_pin_transition",
                                   "related_pin_transition")
            tl = larger(rel * abs(T), abs_ns)
            ref = bench.rb_trial("recovery", rs, cs, None, cload) if kind == "recovery" else None
            notes.append(f"{kind}_rising @(RESET_B {rs:g}, CLK {cs:g} ns): Liberty {T:.5g} ns; "
                         f"trials at {T + tl:.5g} (must pass) and {T - tl:.5g} (must fail)"
                         + (f", reference CLK->Q {ref:.5g} ns" if ref is not None else ""))
            if not bench.rb_trial(kind, rs, cs, T + tl, cload, ref):
                probs.append(f"{kind}_rising at ({rs:g}, {cs:g}): Liberty {T:.5g} ns, the bench "
                             f"fails at {T + tl:.5g} ns (boundary above T + tol)")
            if bench.rb_trial(kind, rs, cs, T - tl, cload, ref):
                probs.append(f"{kind}_rising at ({rs:g}, {cs:g}): Liberty {T:.5g} ns, the bench "
                             f"passes at {T - tl:.5g} ns (boundary below T - tol)")
        except IndepError as e:
            probs.append(f"{kind}: {e}")
    return probs


def _limit(pg, name):
    v = pg.kv.get(name)
    if v is None:
        raise IndepError(f"pin {pg.args[0]} has no {name}")
    return float(v)


def check_limits(cell, qpin, dpin, dtabs, ctabs, bench, edge, rel, abs_ns, notes,
                 constraint_point):
    """max_transition of an input pin: the largest slew of that pin the tables cover (so it
    equals the last index of every table indexed by that pin's slew), and the cell works at
    it: CLK->Q and Q's transitions at (CLK max_transition, each load end) and setup/hold at
    (D max_transition, each CLK slew end) agree with the tables looked up there.
    min_capacitance of Q: the smallest load the CLK->Q tables cover (their first index_2); from
    the fastest CLK (first slew index) at that load the bench agrees with the tables and Q
    swings to within 10 % of both rails.
    max_capacitance of Q: the largest load, within the tables, at which Q's worst 20-80 %
    transition stays within the smallest max_transition X of the cell's inputs (so Q may drive
    this library's inputs). Driven from the slowest CLK (its max_transition) at that load, the
    bench's Q swings to within 10 % of both rails, agrees with the tables there, its greater
    transition is at most X (1 + rel), and unless the load is the tables' last index that
    transition is at least X (1 - rel) (the limit is where the transition reaches X, not below)."""
    probs = []
    if not dtabs or "cell_rise" not in dtabs:
        return ["limits: no CLK->Q tables to check against"]
    try:
        mt = {p: _limit(only(kids(cell, "pin", p), f"pin {p}"), "max_transition")
              for p in ("CLK", "D")}
        cmin, cmax = _limit(qpin, "min_capacitance"), _limit(qpin, "max_capacitance")
    except IndepError as e:
        return [f"limits: {e}"]
    # the indices each limit must close
    ends = {("CLK", "max_transition"): [(k, table_rows(g)[0][-1]) for k, g in dtabs.items()]
            + [(f"{tt} {cn}", table_rows(g)[1][-1]) for tt, cn, g in ctabs.values()],
            ("D", "max_transition"): [(f"{tt} {cn}", table_rows(g)[0][-1])
                                      for tt, cn, g in ctabs.values()],
            ("Q", "min_capacitance"): [(k, table_rows(g)[1][0]) for k, g in dtabs.items()]}
    val = {("CLK", "max_transition"): mt["CLK"], ("D", "max_transition"): mt["D"],
           ("Q", "min_capacitance"): cmin}
    for (pin, name), lst in ends.items():
        for tab, e in lst:
            if abs(val[(pin, name)] - e) > 1e-9 * larger(abs(e), 1.0):
                probs.append(f"pin {pin} {name} {val[(pin, name)]:g}: {tab} ends at {e:g}")
    x_lim = lesser(mt["CLK"], mt["D"])
    last_load = table_rows(dtabs["cell_rise"])[1][-1]
    # simulation at the limits (runs shared with the table points when the limits are ends)
    s_fast = table_rows(dtabs["cell_rise"])[0][0]
    loads = table_rows(dtabs["cell_rise"])[1]
    for s, ld, what in ((mt["CLK"], loads[0], "CLK at max_transition, smallest load"),
                        (mt["CLK"], cmax, "CLK at max_transition, Q at max_capacitance"),
                        (s_fast, cmin, "fastest CLK, Q at min_capacitance")):
        try:
            m = bench.delay(s, ld, edge)
            for k, g in dtabs.items():
                v = lookup(g, s, ld)
                notes.append(f"limits ({what}) {k} @({s:g}, {ld:g}): Liberty {v:.5g} ns, "
                             f"bench {m[k]:.5g} ns")
                if not within(v, m[k], rel, abs_ns):
                    probs.append(f"{what}: {k} at ({s:g}, {ld:g}): Liberty {v:.5g} ns, bench "
                                 f"{m[k]:.5g} ns")
            if edge != "rise":
                continue
            if not (m["q_after_d1"] >= 0.9 * bench.vdd and m["q_after_d0"] <= 0.1 * bench.vdd):
                probs.append(f"{what}: Q does not swing to within 10 % of the rails "
                             f"({m['q_after_d1']:.3f} V / {m['q_after_d0']:.3f} V)")
            if ld == cmax:
                worst = larger(m["rise_transition"], m["fall_transition"])
                notes.append(f"max_capacitance {cmax:g} pF: Q's greater transition {worst:.5g} ns "
                             f"from the slowest CLK; inputs' max_transition {x_lim:g} ns")
                if worst > x_lim * (1 + rel):
                    probs.append(f"{what}: Q's transition {worst:.5g} ns exceeds the inputs' "
                                 f"max_transition {x_lim:g} ns")
                at_end = abs(cmax - last_load) <= 1e-9 * larger(last_load, 1.0)
                if not at_end and worst < x_lim * (1 - rel):
                    probs.append(f"{what}: max_capacitance {cmax:g} pF is below the tables' "
                                 f"last load {last_load:g} pF, yet Q's transition there is "
                                 f"{worst:.5g} ns, under the inputs' max_transition {x_lim:g} ns")
        except IndepError as e:
            probs.append(f"{what}: {e}")
    for (kind, d_rise), (tt, cname, g) in ctabs.items():
        try:
            cs_idx = table_rows(g)[1]
            for cs in (cs_idx[0], cs_idx[-1]):
                T = lookup(g, mt["D"], cs)
                probs += [f"D at max_transition: {p}" for p in
                          constraint_point(kind, d_rise, mt["D"], cs, T, tt, cname)]
        except IndepError as e:
            probs.append(f"D at max_transition: {tt} {cname}: {e}")
    return probs


def check_leakage(lib_text, cell, bench, slew0, rel, notes):
    """Every leakage_power state and cell_leakage_power (the mean of the states) against the
    settled power of the stopped cell (dff_leak.sp), and the header's list of states that lose
    Q against the bench's (same states, times within rel)."""
    probs = []
    vals = []
    lost = {}
    lps = kids(cell, "leakage_power")
    if len(lps) != 8:
        probs.append(f"{len(lps)} leakage_power states, expected 8")
    for lp in lps:
        when = lp.kv.get("when", "")
        lits = dict((x.lstrip("!"), 0 if x.startswith("!") else 1) for x in when.split("&"))
        if set(lits) != {"CLK", "D", "Q"} or len(when.split("&")) != 3:
            probs.append(f"leakage_power when '{when}' does not name CLK, D and Q")
            continue
        try:
            r = bench.leak(lits["CLK"], lits["D"], lits["Q"], slew0)
        except IndepError as e:
            probs.append(f"leakage_power {when}: {e}")
            continue
        b = r["power"]
        vals.append(b)
        if r["q_lost_us"] is not None:
            lost[when] = r["q_lost_us"]
        v = float(lp.kv.get("value", "nan"))
        notes.append(f"leakage_power {when}: Liberty {v:.5g} pW, bench {b:.5g} pW (settled; "
                     f"previous window {r['power_prev']:.5g} pW"
                     + (f"; Q lost at {r['q_lost_us']:.4g} us)" if r["q_lost_us"] else ")"))
        if not within(v, b, rel, 0.0):
            probs.append(f"leakage_power {when}: Liberty {v:.5g} pW, bench {b:.5g} pW")
    if vals and len(vals) == len(lps):
        cl = float(cell.kv.get("cell_leakage_power", "nan"))
        m = sum(vals) / len(vals)
        if not within(cl, m, rel, 0.0):
            probs.append(f"cell_leakage_power: Liberty {cl:.5g} pW, bench mean {m:.5g} pW")
        try:
            claims = leak_loss_claims(lib_text)
        except IndepError as e:
            return probs + [str(e)]
        if claims is None:
            probs.append("the Liberty header does not list the states that lose Q with the "
                         "clock stopped")
        else:
            for w in sorted(set(claims) | set(lost)):
                if w not in lost:
                    probs.append(f"header says {w} loses Q at {claims[w]:g} us; the bench's Q "
                                 f"holds")
                elif w not in claims:
                    probs.append(f"the bench's {w} loses Q at {lost[w]:.4g} us; the header does "
                                 f"not list it")
                elif not within(claims[w], lost[w], rel, 0.0):
                    probs.append(f"{w} loses Q at {claims[w]:g} us (header), bench "
                                 f"{lost[w]:.4g} us")
    return probs


def check_corners(texts, benches, jobs=1, notes=None, parts=PARTS):
    """{corner: problems} for {corner: Liberty text} against {corner: Bench}; every problem is
    prefixed with its corner's name. `jobs` corners are checked at a time."""
    from concurrent.futures import ThreadPoolExecutor
    notes = notes if notes is not None else {}

    def one(c):
        n = notes.setdefault(c, [])
        return c, [f"{c}: {p}" for p in check(texts[c], benches[c], notes=n, parts=parts)]
    if set(texts) != set(benches):
        raise IndepError(f"corners {sorted(texts)} vs benches {sorted(benches)}")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, sorted(texts)))


def netlist_of(pattern, cell, cells):
    """The netlist file of a cell: `pattern` with {cell} replaced; a pattern without {cell}
    serves one cell only."""
    if "{cell}" in pattern:
        return pattern.replace("{cell}", cell)
    if len(cells) > 1:
        raise IndepError(f"--netlist {pattern} names one file for {len(cells)} cells; give a "
                         f"pattern with {{cell}}")
    return pattern


def check_cells(texts, benches, jobs=1, notes=None, parts=None):
    """{(cell, corner): problems} for {corner: Liberty text} against {(cell, corner): Bench};
    every problem is prefixed with its cell and corner. `jobs` checks at a time."""
    from concurrent.futures import ThreadPoolExecutor
    notes = notes if notes is not None else {}
    for (c, cn) in benches:
        if cn not in texts:
            raise IndepError(f"no Liberty text for corner {cn}")

    def one(key):
        c, cn = key
        n = notes.setdefault(key, [])
        b = benches[key]
        ps = parts if parts is not None else (DIV_PARTS if b.kind in DIV_KINDS else PARTS)
        return key, [f"{c} {cn}: {p}" for p in check(texts[cn], b, notes=n, parts=ps)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, list(benches)))


def main(argv=None):
    ap = argparse.ArgumentParser(description="independent Liberty check")
    ap.add_argument("--netlist", required=True,
                    help="the netlist file, or a pattern with {cell} for each cell's")
    ap.add_argument("--cells", nargs="*", default=None,
                    help="cells to check (default: every cell of the specification)")
    ap.add_argument("--liberty", nargs="*", default=None)
    ap.add_argument("--corner", nargs="*", default=None)
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "indep"))
    ap.add_argument("--only", nargs="*", default=None, choices=sorted(set(PARTS + DIV_PARTS)),
                    help="groups of checks to run (all of each cell's kind by default)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("CHAR_JOBS", "1")),
                    help="(cell, corner) checks at a time")
    ap.add_argument("--report", action="store_true")
    a = ap.parse_args(argv)
    sp = stqa_spec.load()
    cells = a.cells or stqa_spec.cells(sp)
    for c in cells:     # an unknown cell or a kind the bench does not implement stops here
        stqa_spec.require_kind("independent Liberty check (char/indep/run_indep.py)", c,
                               ("dff",) + DIV_KINDS, sp)
    corners = a.corner or list(sp["corners"])
    libs = a.liberty or [str(ROOT / sp["corners"][c]["liberty"]) for c in corners]
    if len(libs) != len(corners):
        raise IndepError("give one --liberty a --corner")
    benches = {(c, cn): Bench(netlist_of(a.netlist, c, cells), cn, a.work, cell=c)
               for c in cells for cn in corners}
    texts = {cn: Path(lf).read_text() for cn, lf in zip(corners, libs)}
    notes = {}
    res = check_cells(texts, benches, a.jobs, notes, tuple(a.only) if a.only else None)
    bad = 0
    for c in cells:
        for cn, lf in zip(corners, libs):
            probs = res[(c, cn)]
            print(f"{c} {cn}: {lf}: {'PASS' if not probs else 'FAIL'} "
                  f"({benches[(c, cn)].runs} ngspice runs)")
            if a.report:
                for n in notes[(c, cn)]:
                    print("  " + n)
            for pr in probs:
                print("  " + pr)
            bad += len(probs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
