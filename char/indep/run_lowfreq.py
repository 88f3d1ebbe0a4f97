"""Independent check of the reported retention times and lowest clock frequency of every spec
cell (reports/lowfreq.md, made by `make lowfreq`: one part a cell, each under its own heading),
with a bench by the cell's kind (CHECKS).

This file and its decks (dff_lowfreq.sp, dff_lowfreq_div.sp, dff_hold.sp, div_lowfreq.sp,
div_hold.sp) share no code with the characteriser (char/characterise.py, char/retention.py,
char/spice.py, char/measure.py): the independent benches' own netlist conversion
(run_indep.py, ngspice_cell_text), own stimulus (PULSE/PWL with parameters), ngspice
measurements, own report reading. Besides that reader only the spec loader and kit-path
accessor (stqa/spec.py) are shared. Every figure (cases, cycle count, step, sample phase, swing,
margin, load, slew, hold, tolerance, the dividers' settle edges and set period) comes from the
specification's `lowfreq` section.

Kind dff (stqa_tspc_dff_1). Clocked cases (50 % duty clock of period T = 1/f, maximum step
T / steps_per_period, `cycles` rising edges; after each edge Q must be within swing_fraction x
VDD of the expected rail over the whole window from settle_ns to sample_phase x T after the
edge's 50 % point):
  divide_by_2     Q -> the kit inverter -> D: Q toggles at every edge (D moves right after it)
  d_eq_q_0/1      D = Q through the high and the low phase, Q = 0 / 1
  d_ne_q_high_0/1 D != Q through the high phase (D moves d_delay_ns after the rising edge and
                  back d_delay_ns after the falling edge), Q held at 0 / 1
  d_ne_q_low      D = Q through the high phase, D != Q through the low phase (D moves
                  d_delay_ns after the falling edge), Q toggles
With f the reported lowest clock frequency of a corner: at f x (1 + check_margin) every case
must pass, at f x (1 - check_margin) the case the report names as limiting must fail.
Clock stopped (dff_hold.sp): for each (CLK, D, Q) state the time from the last input change
until Q first moves swing_fraction x VDD from its rail, within retention.hold_us; compared with
the report's table (and its per-phase least lines) within retention.tolerance_rel, and a state
held through the whole hold must be reported as held.

Kinds div2 and div2_reset (the dividers; every input besides CLK tied to VDD in a wrapper
subcircuit). Clocked (div_lowfreq.sp): the cell dividing by itself, settle_edges rising edges
unjudged, then `cycles` judged windows as above, the first on the rail Q ends it nearer to,
each later one on the other rail of the one before. div2: at the reported figure x (1 +
check_margin) it divides, at x (1 - check_margin) it does not. div2_reset (static): the
report's figure must be the search floor and the cell must divide there. Clock stopped
(div_hold.sp): each (CLK, Q) state, reached by settle_edges + 1 rising edges set_period_ns
apart or one more, the time from the last clock edge until Q is lost, compared as above; the
static cell must hold every state.

Usage: $PYTHON_EXE char/indep/run_lowfreq.py --netlist NETLIST --report FILE [--cells c ..]
       [--corners c ..] [--no-table] [--jobs N] [--work DIR]
       (NETLIST holds {cell} where the cell's name goes when several cells are checked; the
       default cells are the spec's)
Exit status 1 when any check fails, any figure is missing or unreadable, or a run fails.
"""
import argparse
import itertools
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
from stqa import spec as stqa_spec  # noqa: E402
import run_indep as _indep_reader  # noqa: E402  (the independent benches' netlist reader)

CELL = "stqa_tspc_dff_1"
TIMEOUT_S = 600          # safety net; a time-out is a failure
CASES = ("divide_by_2", "d_eq_q_0", "d_eq_q_1", "d_ne_q_high_0", "d_ne_q_high_1", "d_ne_q_low")
DIV_CASE = "self_divide"           # the dividers' one clocked case (spec lowfreq.dividers)
DIV_KEYS = ("cases", "settle_edges", "set_period_ns")


class LowFreqError(RuntimeError):
    pass


def smaller(a, b):
    return a if a <= b else b


def bigger(a, b):
    return a if a >= b else b


def smallest(values):
    vals = list(values)
    if not vals:
        raise LowFreqError("smallest() of nothing")
    out = vals[0]
    for v in vals[1:]:
        out = smaller(out, v)
    return out


def section(sp=None):
    """(specification, its lowfreq section); sp: a specification already loaded (default: the
    project's)."""
    sp = stqa_spec.load() if sp is None else sp
    if "lowfreq" not in sp:
        raise LowFreqError("spec/spec.yaml has no lowfreq section")
    lf = sp["lowfreq"]
    need = ("cases", "corners", "cycles", "steps_per_period", "method", "swing_fraction", "sample_phase",
            "settle_ns", "d_delay_ns", "first_edge_ns", "load_pf", "slew_ns", "check_margin",
            "divider_inverter", "retention")
    missing = [k for k in need if k not in lf]
    if missing:
        raise LowFreqError(f"spec lowfreq section lacks {missing}")
    rmiss = [k for k in ("hold_us", "steps", "tolerance_rel") if k not in lf["retention"]]
    if rmiss:
        raise LowFreqError(f"spec lowfreq.retention lacks {rmiss}")
    if list(lf["cases"]) != list(CASES):
        raise LowFreqError(f"spec lowfreq.cases {lf['cases']} are not this bench's {list(CASES)}")
    odd = [c for c in lf["corners"] if c not in sp.get("corners", {})]
    if not lf["corners"] or odd:
        raise LowFreqError(f"spec lowfreq.corners {lf['corners']}: empty or not in corners ({odd})")
    return sp, lf


# --------------------------------------------------------------------------- netlists
def cell_text(path, cell, pins):
    """The file's text with CDL M lines of kit devices turned into X lines: the independent
    benches' one netlist reader (char/indep/run_indep.py, ngspice_cell_text)."""
    path = Path(path)
    if not path.is_file():
        raise LowFreqError(f"netlist {path} does not exist")
    try:
        return _indep_reader.ngspice_cell_text(path, cell, pins)
    except _indep_reader.IndepError as e:
        raise LowFreqError(str(e)) from e


def kit_inverter(kit, lib, cell):
    """Path of the kit's standard-cell SPICE netlist and a check of the inverter's ports."""
    p = kit / "libs.ref" / lib / "spice" / f"{lib}.spice"
    if not p.is_file():
        raise LowFreqError(f"kit standard-cell netlist {p} is missing")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", p.read_text(), re.M | re.I)
    if not m:
        raise LowFreqError(f"{p}: no subcircuit {cell}")
    if m.group(1).split() != ["Y", "A", "VDD", "VSS"]:
        raise LowFreqError(f"{p}: {cell} ports {m.group(1).split()} are not Y A VDD VSS")
    return p


# --------------------------------------------------------------------------- bench
class Bench:
    """Kind dff: the flip-flop's cases, with D from an ideal source or the kit inverter."""

    def __init__(self, netlist, corner, work, cell=CELL, sp=None):
        sp, lf = section(sp)
        self.cell = cell
        self.lf = lf
        if corner not in sp["corners"]:
            raise LowFreqError(f"corner {corner} is not in the specification")
        cfg = sp["corners"][corner]
        kit = stqa_spec.kit_root()
        self.corner = corner
        self.vdd = float(cfg["vdd_v"])
        self.lib = kit / sp["kit"]["models_dir"] / cfg["models"]
        self.section = cfg["section"]
        self.temp = cfg["temp_c"]
        self.tr = float(lf["slew_ns"]) * float(sp["waveform"]["full_ramp_per_slew"]) * 1e-9
        self.cl = float(lf["load_pf"]) * 1e-12
        self.inv_lib = kit_inverter(kit, sp["kit"]["stdcell_lib"], lf["divider_inverter"])
        self.inv = lf["divider_inverter"]
        self.work = Path(work) / corner
        self.work.mkdir(parents=True, exist_ok=True)
        self.pins = list(sp["cells"][cell]["pins"])
        self.dut = cell_text(netlist, cell, self.pins)
        self.spiceinit = ((kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
                          + "\nset num_threads=1\n")
        self.env = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
        self.ids = itertools.count(1)      # next() is atomic across threads
        self.lock = threading.Lock()
        self.cache = {}
        self.runs = 0

    def _run(self, deck, params, extra="", allow=()):
        """ngspice output of one run. Any error line fails the run unless it matches one of
        the regular expressions in `allow` (the caller then judges what is missing)."""
        key = (deck, tuple(sorted(params.items())), extra, tuple(allow))
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        d = self.work / f"r{next(self.ids):04d}"
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_text(self.spiceinit)
        (d / "dut.sp").write_text(self.dut)
        inc = [f".lib '{self.lib}' {self.section}", f".temp {self.temp}",
               f".options method={self.lf['method']}", extra]
        inc += [f".param {k}={v!r}" for k, v in params.items()]
        (d / "params.inc").write_text("\n".join(inc) + "\n")
        (d / deck).write_text((HERE / deck).read_text())
        try:
            p = subprocess.run(["ngspice", "-b", deck], cwd=d, env=self.env, capture_output=True,
                               text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as e:
            raise LowFreqError(f"ngspice timed out in {d}") from e
        except FileNotFoundError as e:
            raise LowFreqError("ngspice not found on PATH") from e
        with self.lock:
            self.runs += 1
        out = p.stdout + p.stderr
        (d / "ngspice.out").write_text(out)
        if p.returncode != 0:
            raise LowFreqError(f"ngspice exit {p.returncode} in {d}")
        for m in re.finditer(r"^.*(timestep too small|singular matrix|fatal|error|aborted).*$",
                             out, re.M | re.I):
            if not any(re.search(a, m.group(0), re.I) for a in allow):
                raise LowFreqError(f"ngspice: '{m.group(0).strip()}' in {d}")
        with self.lock:
            self.cache[key] = (out, d)
        return out, d

    # -- clocked
    def stimulus(self, case, per):
        """(deck, D PULSE params or None, extra include, expected Q after each edge)."""
        n = int(self.lf["cycles"])
        t1 = float(self.lf["first_edge_ns"]) * 1e-9
        dd = float(self.lf["d_delay_ns"]) * 1e-9
        v = self.vdd
        if case == "divide_by_2":
            extra = (f".include '{self.inv_lib}'\n.subckt divinv Y A VDD VSS\n"
                     f"XI Y A VDD VSS {self.inv}\n.ends divinv")
            return "dff_lowfreq_div.sp", {}, extra, [(k + 1) % 2 for k in range(n)]
        if case in ("d_eq_q_0", "d_eq_q_1"):
            q = int(case[-1])
            d = dict(dv1=q * v, dv2=q * v, dtd=t1 + dd, dpw=per / 2, dper=per)
            return "dff_lowfreq.sp", d, "", [q] * n
        if case in ("d_ne_q_high_0", "d_ne_q_high_1"):
            q = int(case[-1])
            d = dict(dv1=q * v, dv2=(1 - q) * v, dtd=t1 + dd, dpw=per / 2, dper=per)
            return "dff_lowfreq.sp", d, "", [q] * n
        if case == "d_ne_q_low":
            d = dict(dv1=0.0, dv2=v, dtd=t1 + per / 2 + dd, dpw=per, dper=2 * per)
            return "dff_lowfreq.sp", d, "", [k % 2 for k in range(n)]
        raise LowFreqError(f"unknown case {case}")

    def clocked(self, case, f_hz):
        """(passes, [worst Q of each window]) for one case at clock frequency f_hz."""
        per = 1.0 / f_hz
        deck, dparams, extra, expect = self.stimulus(case, per)
        params = dict(vdd=self.vdd, per=per, tr=self.tr, cl=self.cl,
                      ncyc=int(self.lf["cycles"]), nstep=int(self.lf["steps_per_period"]),
                      ph=float(self.lf["sample_phase"]),
                      settle=float(self.lf["settle_ns"]) * 1e-9,
                      t1=float(self.lf["first_edge_ns"]) * 1e-9)
        params.update(dparams)
        # ngspice may stop a run early ("Timestep too small", seen once Q had left its rail
        # in a long phase); the windows up to the stop still count: one where Q left its band
        # decides the run, otherwise the run is undecided and that is an error
        out, d = self._run(deck, params, extra,
                           allow=(r"timestep too small", r"simulation\(s\) aborted"))
        stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", out)
        wins = {}
        for k, lo, hi, cut in re.findall(r"^qwin (\d+) (\S+) (\S+) (\S+)\s*$", out, re.M):
            wins[int(k)] = (float(lo), float(hi), float(cut) > 0.5)
        tol = float(self.lf["swing_fraction"]) * self.vdd
        worst, good = [], []
        for k, e in enumerate(expect):
            if k not in wins:
                continue
            lo, hi, _ = wins[k]
            worst.append(lo if e else hi)
            good.append(lo >= self.vdd - tol if e else hi <= tol)
        complete = (not stop and sorted(wins) == list(range(len(expect)))
                    and not any(w[2] for w in wins.values()))
        if not all(good):
            return False, worst
        if not complete:
            raise LowFreqError(f"{self.corner} {case} at {f_hz:.6g} Hz: run "
                               f"{'stopped by ngspice' if stop else 'incomplete'} with Q "
                               f"in its band so far (undecided; {d})")
        return True, worst

    # -- clock stopped
    def hold(self, sclk, sd, sq):
        """Microseconds from the last input change until Q is lost, or None when Q is held
        through the whole hold."""
        r = self.lf["retention"]
        frac = float(self.lf["swing_fraction"])
        lvl = (1 - frac) * self.vdd if sq else frac * self.vdd
        thold = float(r["hold_us"]) * 1e-6
        params = dict(vdd=self.vdd, cl=self.cl, tr=self.tr, sclk=sclk, sd=sd, sq=sq,
                      thold=thold, nstep=int(r["steps"]), lvl=lvl)
        out, d = self._run("dff_hold.sp", params, allow=(r"^Error: measure\s+t_lost\s",))
        vals = {m.group(1).lower(): float(m.group(2)) for m in
                re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", out, re.M)}
        for k in ("q_start", "q_end", "t_last"):
            if k not in vals:
                raise LowFreqError(f"{self.corner} hold CLK={sclk} D={sd} Q={sq}: no {k} ({d})")
        if abs(vals["q_start"] - sq * self.vdd) > frac * self.vdd:
            raise LowFreqError(f"{self.corner} hold CLK={sclk} D={sd} Q={sq}: Q = "
                               f"{vals['q_start']:.3f} V after the last input change")
        if "t_lost" in vals:
            return (vals["t_lost"] - vals["t_last"]) * 1e6
        if abs(vals["q_end"] - sq * self.vdd) > frac * self.vdd:
            raise LowFreqError(f"{self.corner} hold CLK={sclk} D={sd} Q={sq}: Q lost but no "
                               f"crossing measured")
        return None


    # -- the report
    def read(self, text, corners, table=True):
        return read_report(cell_part(text, self.cell), corners, table=table)

    def check_corner(self, rep, jobs=1, fail_fast=False, notes=None):
        return check_corner(rep, self, jobs=jobs, fail_fast=fail_fast, notes=notes)


class DivBench(Bench):
    """Kinds div2 and div2_reset: the cell dividing by itself (div_lowfreq.sp, div_hold.sp),
    every input besides CLK (tie_high) on VDD; static: the kind claims no lowest frequency."""

    def __init__(self, netlist, corner, work, cell, static, tie_high, sp=None):
        super().__init__(netlist, corner, work, cell, sp)
        sp, _ = section(sp)
        dv = self.lf.get("dividers")
        if not isinstance(dv, dict) or any(k not in dv for k in DIV_KEYS):
            raise LowFreqError(f"spec lowfreq.dividers lacks one of {list(DIV_KEYS)}")
        if list(dv["cases"]) != [DIV_CASE]:
            raise LowFreqError(f"spec lowfreq.dividers.cases {dv['cases']} are not "
                               f"[{DIV_CASE}]")
        self.dv = dv
        self.static = static
        self.floor = float(self.lf["floor_hz"])
        ins = [p for p, d in sp["cells"][cell]["directions"].items()
               if d == "input" and p != "CLK"]
        if sorted(ins) != sorted(tie_high) or "CLK" not in self.pins or "Q" not in self.pins:
            raise LowFreqError(f"{cell}: pins {self.pins}: inputs besides CLK {ins}, this "
                               f"bench ties {list(tie_high)} high")
        conn = ["VDD" if p in tie_high else p for p in self.pins]
        self.wrapper = (".subckt divdut Q CLK VDD VSS\n"
                        f"XC {' '.join(conn)} {cell}\n.ends divdut")

    def clocked(self, case, f_hz):
        """(passes, [worst Q of each judged window]) of the self-dividing run at f_hz: Q on
        one rail after the first judged edge (the one it ends that window nearer to), on the
        other after the next, and so on."""
        if case != DIV_CASE:
            raise LowFreqError(f"{self.cell}: unknown case {case}")
        per = 1.0 / f_hz
        n = int(self.lf["cycles"])
        params = dict(vdd=self.vdd, per=per, tr=self.tr, cl=self.cl, ncyc=n,
                      nset=int(self.dv["settle_edges"]),
                      nstep=int(self.lf["steps_per_period"]),
                      ph=float(self.lf["sample_phase"]),
                      settle=float(self.lf["settle_ns"]) * 1e-9,
                      t1=float(self.lf["first_edge_ns"]) * 1e-9)
        out, d = self._run("div_lowfreq.sp", params, self.wrapper,
                           allow=(r"timestep too small", r"simulation\(s\) aborted"))
        stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", out)
        wins = {}
        for k, lo, hi, end, cut in re.findall(r"^qwin (\d+) (\S+) (\S+) (\S+) (\S+)\s*$",
                                              out, re.M):
            wins[int(k)] = (float(lo), float(hi), float(end), float(cut) > 0.5)
        tol = float(self.lf["swing_fraction"]) * self.vdd
        worst, good = [], []
        rail = None
        for k in range(n):
            if k not in wins:
                break
            lo, hi, end, _ = wins[k]
            rail = (1 if end > self.vdd / 2 else 0) if rail is None else 1 - rail
            worst.append(lo if rail else hi)
            good.append(lo >= self.vdd - tol if rail else hi <= tol)
        complete = (not stop and sorted(wins) == list(range(n))
                    and not any(w[3] for w in wins.values()))
        if not all(good):
            return False, worst
        if not complete:
            raise LowFreqError(f"{self.corner} {self.cell} at {f_hz:.6g} Hz: run "
                               f"{'stopped by ngspice' if stop else 'incomplete'} with Q "
                               f"in its band so far (undecided; {d})")
        return True, worst

    def hold(self, sclk, sq):
        """Microseconds from the last clock edge until Q is lost in state (CLK, Q), or None
        when Q is held through the whole hold. The state is reached by settle_edges + 1
        rising edges, or one more when those leave Q at the other value."""
        r = self.lf["retention"]
        frac = float(self.lf["swing_fraction"])
        lvl = (1 - frac) * self.vdd if sq else frac * self.vdd
        first = int(self.dv["settle_edges"]) + 1
        seen = []
        for nrise in (first, first + 1):
            params = dict(vdd=self.vdd, cl=self.cl, tr=self.tr, sclk=sclk, nrise=nrise,
                          t1=float(self.lf["first_edge_ns"]) * 1e-9,
                          pset=float(self.dv["set_period_ns"]) * 1e-9,
                          settle=float(self.lf["settle_ns"]) * 1e-9,
                          thold=float(r["hold_us"]) * 1e-6, nstep=int(r["steps"]), lvl=lvl)
            out, d = self._run("div_hold.sp", params, self.wrapper,
                               allow=(r"^Error: measure\s+t_lost\s",))
            vals = {m.group(1).lower(): float(m.group(2)) for m in
                    re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", out, re.M)}
            for k in ("q_start", "q_end", "t_last"):
                if k not in vals:
                    raise LowFreqError(f"{self.corner} {self.cell} hold CLK={sclk} Q={sq}: no "
                                       f"{k} ({d})")
            seen.append(f"{vals['q_start']:.3f} V after {nrise} rising edges")
            if abs(vals["q_start"] - sq * self.vdd) <= frac * self.vdd:
                break
            if abs(vals["q_start"] - (1 - sq) * self.vdd) > frac * self.vdd:
                raise LowFreqError(f"{self.corner} {self.cell} hold CLK={sclk} Q={sq}: Q on "
                                   f"neither rail ({', '.join(seen)})")
        else:
            raise LowFreqError(f"{self.corner} {self.cell} hold CLK={sclk} Q={sq}: state not "
                               f"reached ({', '.join(seen)})")
        if "t_lost" in vals:
            return (vals["t_lost"] - vals["t_last"]) * 1e6
        if abs(vals["q_end"] - sq * self.vdd) > frac * self.vdd:
            raise LowFreqError(f"{self.corner} {self.cell} hold CLK={sclk} Q={sq}: Q lost but "
                               f"no crossing measured")
        return None

    def read(self, text, corners, table=True):
        return read_div_report(cell_part(text, self.cell), corners, self.cell, self.static,
                               table=table)

    def check_corner(self, rep, jobs=1, fail_fast=False, notes=None):
        return check_div_corner(rep, self, jobs=jobs, fail_fast=fail_fast, notes=notes)


# the benches by the cell's kind (spec/spec.yaml cells.<cell>.kind); any other kind stops the
# check (stqa.spec.KindNotImplemented), never skipped
STEP = "independent lowest-frequency check (char/indep/run_lowfreq.py)"
CHECKS = {
    "dff": (Bench, {}),
    "div2": (DivBench, {"static": False, "tie_high": ()}),
    "div2_reset": (DivBench, {"static": True, "tie_high": ("RESET_B",)}),
}


def bench_for(netlist, corner, work, cell, sp=None):
    """The bench of the cell's kind; sp: the specification (default: the project's), which
    names the cell and holds the lowfreq section."""
    kind = stqa_spec.require_kind(STEP, cell, CHECKS, sp)
    cls, args = CHECKS[kind]
    return cls(netlist, corner, work, cell=cell, sp=sp, **args)


# --------------------------------------------------------------------------- report (own)
NUM = r"([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"
HEAD_RE = re.compile(r"^# Retention and lowest clock frequency of (\S+) \(char/retention\.py\)\s*$",
                     re.M)


def cell_part(text, cell):
    """The cell's part of a report: from its heading to the next cell's. A text without any
    such heading (the corner lines quoted in reports/figures.md) is returned whole; one with
    headings but none (or two) for the cell is an error."""
    heads = list(HEAD_RE.finditer(text))
    if not heads:
        return text
    mine = [i for i, h in enumerate(heads) if h.group(1) == cell]
    if len(mine) != 1:
        raise LowFreqError(f"report: {len(mine)} parts for {cell}, expected 1")
    i = mine[0]
    end = heads[i + 1].start() if i + 1 < len(heads) else len(text)
    return text[heads[i].start():end]


def read_report(text, corners, table=True):
    """{corner: {"f_khz", "limit", "phase": {0: (us, held), 1: ...}, "states": {...}}}.
    Every corner needs its lowest-frequency line and both phase lines, and (table=True) its
    eight table rows; anything else missing or unreadable is an error."""
    out = {}
    for cn in corners:
        c = {"phase": {}, "states": {}, "limit": None}
        fl = re.findall(rf"^{cn}: lowest clock frequency \(50 % duty\) (?:about )?{NUM} kHz(.*)$",
                        text, re.M)
        if len(fl) != 1:
            raise LowFreqError(f"report: {len(fl)} lowest-clock-frequency lines for {cn}, "
                               f"expected 1")
        c["f_khz"] = float(fl[0][0])
        m = re.search(r"limited by ([a-z0-9_]+)", fl[0][1])
        if m:
            c["limit"] = m.group(1)
        for ph, word in ((0, "low"), (1, "high")):
            pl = re.findall(rf"^{cn}: CLK {word} phase holds (?:Q )?for at least {NUM} us(.*)$",
                            text, re.M)
            if len(pl) != 1:
                raise LowFreqError(f"report: {len(pl)} CLK {word} phase lines for {cn}")
            c["phase"][ph] = (float(pl[0][0]), "held to the end" in pl[0][1])
        if table:
            rows = re.findall(rf"^\| {cn} \| ([01]) \| ([01]) \| ([01]) \| (.*?) *\|\s*$",
                              text, re.M)
            for ck, dv, qv, cell in rows:
                m = re.match(rf"^(?:>= )?{NUM}( \(held to the end of the run\))?$", cell.strip())
                if not m:
                    raise LowFreqError(f"report: table cell '{cell}' ({cn} {ck}{dv}{qv}) "
                                       f"unreadable")
                key = (int(ck), int(dv), int(qv))
                if key in c["states"]:
                    raise LowFreqError(f"report: state {key} of {cn} twice in the table")
                c["states"][key] = (float(m.group(1)), bool(m.group(2)))
            if len(c["states"]) != 8:
                raise LowFreqError(f"report: {len(c['states'])} table rows for {cn}, expected 8")
        out[cn] = c
    return out


# --------------------------------------------------------------------------- check

def _judge_holds(head, names, states, got, rep, hold_us, tol, notes, probs):
    """Each clock-stopped state the report gives (rep['states'], keyed by the values of `names`,
    CLK first) against the bench's hold `got` (us, None = held), and each CLK phase's least hold
    (rep['phase']) against the least of the bench's states of that phase; a line a comparison
    into notes, one a disagreement into probs, each starting with `head`."""
    for s in states:
        if s in rep["states"]:
            ok, what = _hold_agrees(rep["states"][s], got[s], hold_us, tol)
            st = " ".join(f"{n}={v}" for n, v in zip(names, s))
            notes.append(f"{head} clock stopped {st}: report {rep['states'][s][0]:.4g} us"
                         f"{' (held)' if rep['states'][s][1] else ''}, bench {what}")
            if not ok:
                probs.append(f"{head} clock stopped {st}: report {rep['states'][s][0]:.4g} us"
                             f"{' (held to the end)' if rep['states'][s][1] else ''}, bench "
                             f"{what} (tolerance {tol:g})")
    for ph in (0, 1):
        lost = [got[s] for s in states if s[0] == ph and got[s] is not None]
        least = smallest(lost) if lost else None
        ok, what = _hold_agrees(rep["phase"][ph], least, hold_us, tol)
        notes.append(f"{head} CLK {'high' if ph else 'low'} phase least: report "
                     f"{rep['phase'][ph][0]:.4g} us, bench {what}")
        if not ok:
            probs.append(f"{head} CLK {'high' if ph else 'low'} phase holds for at least "
                         f"{rep['phase'][ph][0]:.4g} us in the report, bench {what}")

def _hold_agrees(rep, bench_us, hold_us, tol):
    """rep = (us, held flag) from the report; bench_us None = held through the hold."""
    us, held = rep
    if bench_us is None:
        return held or abs(us - hold_us) <= tol * hold_us, f"held through {hold_us:g} us"
    if held:
        return False, f"lost after {bench_us:.4g} us"
    return abs(us - bench_us) <= tol * bench_us, f"lost after {bench_us:.4g} us"


def check_corner(rep, bench, jobs=1, fail_fast=False, notes=None):
    """Problems (empty = pass) of one corner's reported figures against the bench."""
    notes = notes if notes is not None else []
    lf = bench.lf
    m = float(lf["check_margin"])
    cn = bench.corner
    probs = []
    f = rep["f_khz"] * 1e3
    if not f > 0:
        return [f"{cn}: reported lowest clock frequency {rep['f_khz']} kHz is not positive"]
    order = list(CASES)
    limit = rep["limit"]
    if limit not in CASES:
        probs.append(f"{cn}: the report names no known limiting case ({limit!r})")
        if fail_fast:
            return probs
    else:
        order.remove(limit)
        order.insert(0, limit)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        # just below the figure: the named case fails (others are tried only to say more)
        lo = f * (1 - m)
        if limit in CASES:
            ok, s = bench.clocked(limit, lo)
            notes.append(f"{cn}: {limit} at {lo / 1e3:.5g} kHz (figure x (1 - {m:g})): "
                         f"{'passes' if ok else 'fails'}, worst Q a window "
                         + " ".join(f"{x:.3f}" for x in s))
            if ok:
                others = [c for c in order if c != limit]
                failing = []
                if not fail_fast:
                    res = list(ex.map(lambda c: (c, bench.clocked(c, lo)[0]), others))
                    failing = [c for c, good in res if not good]
                probs.append(f"{cn}: {limit} passes at {lo / 1e3:.5g} kHz = reported "
                             f"{rep['f_khz']:.5g} kHz x (1 - {m:g})"
                             + (f"; failing there: {', '.join(failing)}" if failing else
                                "" if fail_fast else "; every case passes there"))
                if fail_fast:
                    return probs
        # just above the figure: every case passes (fail_fast: in order, to the first failure)
        hi = f * (1 + m)
        if fail_fast:
            res = []
            for c in order:
                res.append((c, bench.clocked(c, hi)))
                if not res[-1][1][0]:
                    break
        else:
            res = list(ex.map(lambda c: (c, bench.clocked(c, hi)), order))
        for c, (ok, s) in res:
            notes.append(f"{cn}: {c} at {hi / 1e3:.5g} kHz (figure x (1 + {m:g})): "
                         f"{'passes' if ok else 'fails'}, worst Q a window "
                         + " ".join(f"{x:.3f}" for x in s))
            if not ok:
                probs.append(f"{cn}: {c} fails at {hi / 1e3:.5g} kHz = reported "
                             f"{rep['f_khz']:.5g} kHz x (1 + {m:g})")
        if probs and fail_fast:
            return probs
        # clock stopped
        r = lf["retention"]
        hold_us, tol = float(r["hold_us"]), float(r["tolerance_rel"])
        states = [(ck, dv, qv) for ck in (0, 1) for dv in (0, 1) for qv in (0, 1)]
        got = dict(zip(states, ex.map(lambda s: bench.hold(*s), states)))
    _judge_holds(f"{cn}:", ("CLK", "D", "Q"), states, got, rep, hold_us, tol, notes, probs)
    return probs


def read_div_report(text, corners, cell, static, table=True):
    """{corner: {"f_khz", "phase": {0: (us, held), 1: ...}, "states": {(CLK, Q): (us, held)}}}
    of a divider's part. A dynamic cell needs one lowest-frequency line a corner, a static one
    one 'no lowest clock frequency above the search floor' line (and not the other form); both
    need the two phase lines and (table=True) the four table rows."""
    out = {}
    c0 = re.escape(cell)
    for cn in corners:
        c = {"phase": {}, "states": {}}
        fl = re.findall(rf"^{cn}: {c0}: lowest clock frequency \(50 % duty\) {NUM} kHz, "
                        rf"limited by ([a-z0-9_]+)", text, re.M)
        st = re.findall(rf"^{cn}: {c0}: no lowest clock frequency above the search floor: "
                        rf"divides at {NUM} kHz", text, re.M)
        want, other = (st, fl) if static else (fl, st)
        if len(want) != 1 or other:
            raise LowFreqError(f"report: {cell} {cn}: {len(fl)} lowest-frequency and {len(st)} "
                               f"static lines, expected one "
                               f"{'static' if static else 'lowest-frequency'} line")
        c["f_khz"] = float(want[0] if static else want[0][0])
        c["limit"] = None if static else want[0][1]
        for ph, word in ((0, "low"), (1, "high")):
            pl = re.findall(rf"^{cn}: {c0}: CLK {word} phase holds Q for at least {NUM} us(.*)$",
                            text, re.M)
            if len(pl) != 1:
                raise LowFreqError(f"report: {len(pl)} CLK {word} phase lines for {cell} {cn}")
            c["phase"][ph] = (float(pl[0][0]), "held to the end" in pl[0][1])
        if table:
            rows = re.findall(rf"^\| {cn} \| ([01]) \| ([01]) \| (.*?) *\|\s*$", text, re.M)
            for ck, qv, cell_txt in rows:
                m = re.match(rf"^{NUM}( \(held to the end of the run\))?$", cell_txt.strip())
                if not m:
                    raise LowFreqError(f"report: table cell '{cell_txt}' ({cell} {cn} {ck}{qv}) "
                                       f"unreadable")
                key = (int(ck), int(qv))
                if key in c["states"]:
                    raise LowFreqError(f"report: state {key} of {cell} {cn} twice in the table")
                c["states"][key] = (float(m.group(1)), bool(m.group(2)))
            if len(c["states"]) != 4:
                raise LowFreqError(f"report: {len(c['states'])} table rows for {cell} {cn}, "
                                   f"expected 4")
        out[cn] = c
    return out


def check_div_corner(rep, bench, jobs=1, fail_fast=False, notes=None):
    """Problems (empty = pass) of one corner's reported divider figures against the bench.
    Dynamic: the self-dividing run fails at figure x (1 - m) and passes at x (1 + m). Static:
    the reported figure is the search floor and the run passes there. Then each state's hold
    within tolerance (a static cell's every state held)."""
    notes = notes if notes is not None else []
    lf = bench.lf
    m = float(lf["check_margin"])
    cn, cell = bench.corner, bench.cell
    probs = []
    f = rep["f_khz"] * 1e3
    if not f > 0:
        return [f"{cn}: {cell}: reported frequency {rep['f_khz']} kHz is not positive"]
    if bench.static:
        floor = bench.floor
        if abs(f - floor) > 1e-3 * floor:
            probs.append(f"{cn}: {cell}: reported to divide at {rep['f_khz']:.5g} kHz, not at "
                         f"the search floor {floor / 1e3:g} kHz")
            if fail_fast:
                return probs
        points = [(floor, True, "the search floor")]
    else:
        if rep["limit"] != DIV_CASE:
            probs.append(f"{cn}: {cell}: the report names {rep['limit']!r}, not {DIV_CASE}")
            if fail_fast:
                return probs
        points = [(f * (1 - m), False, f"figure x (1 - {m:g})"),
                  (f * (1 + m), True, f"figure x (1 + {m:g})")]
    for fp, must, what in points:
        ok, vals = bench.clocked(DIV_CASE, fp)
        notes.append(f"{cn}: {cell}: {DIV_CASE} at {fp / 1e3:.5g} kHz ({what}): "
                     f"{'passes' if ok else 'fails'}, worst Q a window "
                     + " ".join(f"{x:.3f}" for x in vals))
        if ok != must:
            probs.append(f"{cn}: {cell}: {DIV_CASE} {'passes' if ok else 'fails'} at "
                         f"{fp / 1e3:.5g} kHz = {what} (reported {rep['f_khz']:.5g} kHz)")
            if fail_fast:
                return probs
    r = lf["retention"]
    hold_us, tol = float(r["hold_us"]), float(r["tolerance_rel"])
    states = [(ck, qv) for ck in (0, 1) for qv in (0, 1)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        got = dict(zip(states, ex.map(lambda s: bench.hold(*s), states)))
    for s in states:
        if bench.static and got[s] is not None:
            probs.append(f"{cn}: {cell} (static): clock stopped CLK={s[0]} Q={s[1]}: bench "
                         f"loses Q after {got[s]:.4g} us")
    _judge_holds(f"{cn}: {cell}:", ("CLK", "Q"), states, got, rep, hold_us, tol, notes, probs)
    return probs


def check(text, benches, table=True, jobs=1, fail_fast=False, notes=None):
    """Problems of a report text against {corner: bench} (one cell's benches; each bench
    reads its cell's part). Every corner's figures are read before anything runs."""
    reps = {cn: b.read(text, [cn], table=table)[cn] for cn, b in benches.items()}
    probs = []
    for cn, b in benches.items():
        probs += b.check_corner(reps[cn], jobs=jobs, fail_fast=fail_fast, notes=notes)
    return probs


def main(argv=None):
    ap = argparse.ArgumentParser(description="independent check of the lowest clock frequency "
                                 "and retention report")
    ap.add_argument("--netlist", required=True,
                    help="the cell's netlist; with several cells a pattern holding {cell}")
    ap.add_argument("--report", required=True)
    ap.add_argument("--cells", nargs="+", default=None,
                    help="cells to check (default: every cell of spec/spec.yaml)")
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--no-table", action="store_true",
                    help="the report carries only the corner lines (reports/figures.md)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("CHAR_JOBS", "2")))
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "indep_lowfreq"))
    a = ap.parse_args(argv)
    sp, lf = section()
    cells = a.cells or stqa_spec.cells(sp)
    for c in cells:
        stqa_spec.require_kind(STEP, c, CHECKS, sp)
    if len(cells) > 1 and "{cell}" not in a.netlist:
        print(f"--netlist {a.netlist} names one file for {len(cells)} cells: write {{cell}} "
              f"where the cell's name goes")
        return 1
    corners = a.corners or list(lf["corners"])
    rp = Path(a.report)
    if not rp.is_file():
        print(f"report {rp} does not exist")
        return 1
    text = rp.read_text()
    bad = 0
    for cell in cells:
        netlist = a.netlist.replace("{cell}", cell)
        work = Path(a.work) / cell if len(cells) > 1 else Path(a.work)
        for cn in corners:
            notes = []
            runs = 0
            try:
                b = bench_for(netlist, cn, work, cell, sp)
                probs = check(text, {cn: b}, table=not a.no_table, jobs=a.jobs, notes=notes)
                runs = b.runs
            except LowFreqError as e:
                probs = [str(e)]
            print(f"{cell} {cn}: {rp}: {'PASS' if not probs else 'FAIL'} ({runs} ngspice runs)")
            for n in notes:
                print("  " + n)
            for p in probs:
                print("  PROBLEM " + p)
            bad += len(probs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
