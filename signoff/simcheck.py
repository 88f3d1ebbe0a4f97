#!/usr/bin/env python3
"""Functional check of a cell's extracted netlist against its Verilog model, by the cell's kind
(BENCHES below: dff, div2, div2_reset; a spec cell of another kind is refused, naming it).

    $PYTHON_EXE signoff/simcheck.py --cell stqa_tspc_dff_1 \
        --netlist build/pex/stqa_tspc_dff_1.spice --verilog views/verilog/stqa_cells.v \
        [--corner typ --corner slow] [--work build/pex/simcheck/stqa_tspc_dff_1] [--spec FILE]

One fixed stimulus is run in ngspice on the netlist at each corner of the specification (model
section, VDD, .temp; characterisation.ngspice_threads threads a run) and in Icarus Verilog
(iverilog -g2005) on the Verilog model. Every figure of the stimulus and of the judging comes
from the specification's `simcheck:` section (spec/spec.yaml unless --spec names another file);
a missing section, a missing or unknown key, or a value of the wrong type or range is an error.
The first rising clock edge is one period after t=0. The one driven input besides the clock
(D of a dff: a fixed-seed pseudo-random sequence, one value a rising edge; RESET_B of a
div2_reset: low from t=0 through reset_first_cycles edges, then low at each edge with
reset_low_probability, from the same seed; none for a div2) changes d_phase of a period after a
rising edge; in Icarus its first value is applied 1 ps after t=0, once the model's processes
wait for their events. Q is sampled once a cycle, sample_phase of a period after each rising
edge (before the next edge's ramp starts); schedule() refuses figures that put two ramps
together or a sample inside a ramp, and a RESET_B sequence that misses a release, an assertion
while Q is 1 or 0, a reset held across an edge or three free edges in a row. With
undecided_band [lo, hi], a SPICE sample is read as 0 below lo*VDD, as 1 above hi*VDD, and is a
failure from lo*VDD to hi*VDD, ends included. The Verilog samples must be 0 or 1. The Verilog
sequence must equal the kind's expected one (dff: D at each edge; div2: a toggle at each edge
from Q = 0; div2_reset: a toggle at each edge, 0 while RESET_B is low), and each corner's SPICE
sequence the Verilog one, bit by bit from the first rising edge on. A div2 has no reset and its
power-up phase is unknown: its SPICE sequence is aligned on the first sample (compared with the
Verilog one when the first samples agree, else with it inverted; the corner's line says which).

The verdict is given a corner at a time ("simcheck: FAIL slow: ..." or "simcheck: typ: 48
samples equal ..."), then "simcheck: corners passed: ...; failed: ...". Exit 0 only when every
corner's sequence equals the Verilog one and the expected one, with the expected length. Exit 1
on any difference, a missing or failing simulator, a missing or malformed input, an undecided
sample, a sequence of another length, or a time-out (SIM_TIMEOUT_S, a safety net only).
"""
import argparse
import bisect
import os
import random
import re
import shutil
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

TEMPLATES = ROOT / "signoff" / "simcheck"
SIM_TIMEOUT_S = 600   # safety net only; a time-out is a failure
MAX_PARALLEL = 3      # simulator processes at once (Icarus and the corners' ngspice runs)

# Keys of the specification's `simcheck:` section, every one required, none other allowed.
# kind: int (a whole number), num (a number), band (a list [lo, hi] of two numbers).
SIMCHECK_KEYS = {
    "cycles": "int",          # rising clock edges sampled
    "min_cycles": "int",      # fewest cycles the check accepts
    "seed": "int",            # random.Random seed of the D sequence
    "period_ns": "num",       # clock period
    "d_phase": "num",         # D's 50 % point, as a fraction of a period after a rising edge
    "sample_phase": "num",    # Q sample point, as a fraction of a period after a rising edge
    "tran_step_ps": "num",    # ngspice .tran step
    "slew_ns": "num",         # clock and D slew (20 %-80 %)
    "load_pf": "num",         # capacitance on Q
    "undecided_band": "band",  # a Q sample within [lo, hi] of VDD is a failure
    "reset_first_cycles": "int",     # div2_reset: RESET_B low from t=0 through this many edges
    "reset_low_probability": "num",  # div2_reset: then low at each further edge with this odds
}


class SimCheckError(RuntimeError):
    pass


# ---------------------------------------------------------------- stimulus
def _is_num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _typed(where, v, kind):
    """v checked against kind (see SIMCHECK_KEYS); SimCheckError naming `where` otherwise."""
    if kind == "int":
        if not (isinstance(v, int) and not isinstance(v, bool)):
            raise SimCheckError(f"{where} is {v!r}: a whole number is required")
        return v
    if kind == "num":
        if not _is_num(v):
            raise SimCheckError(f"{where} is {v!r}: a number is required")
        return float(v)
    if kind == "band":
        if not (isinstance(v, (list, tuple)) and len(v) == 2 and all(_is_num(x) for x in v)):
            raise SimCheckError(f"{where} is {v!r}: a list [lo, hi] of two numbers is required")
        lo, hi = float(v[0]), float(v[1])
        if not 0.0 < lo < hi < 1.0:
            raise SimCheckError(f"{where} is {v!r}: 0 < lo < hi < 1 is required")
        return (lo, hi)
    raise SimCheckError(f"{where}: unknown kind {kind}")


def _need(section, key, where=None):
    """section[key]; SimCheckError naming where.key when the key is missing."""
    name = f"{where}.{key}" if where else key
    if not isinstance(section, dict):
        raise SimCheckError(f"the specification's {where or 'top level'} is {section!r}, "
                            "not a mapping")
    if key not in section:
        raise SimCheckError(f"the specification lacks {name}, needed by the simcheck check")
    return section[key]


def stimulus(spec, source="spec/spec.yaml"):
    """Stimulus and judging figures, every one from the specification: its `simcheck:`
    section (SIMCHECK_KEYS), the waveform convention and characterisation.ngspice_threads.
    SimCheckError names the first missing, unknown or garbled key."""
    if not isinstance(spec, dict) or "simcheck" not in spec:
        raise SimCheckError("the specification has no simcheck section: every figure of this "
                            f"check comes from it (keys {', '.join(SIMCHECK_KEYS)})")
    sc = spec["simcheck"]
    if not isinstance(sc, dict):
        raise SimCheckError(f"the specification's simcheck section is {sc!r}, not a mapping")
    unknown = sorted(set(sc) - set(SIMCHECK_KEYS))
    if unknown:
        raise SimCheckError(f"the specification's simcheck section has unknown keys {unknown}")
    s = {k: _typed(f"simcheck.{k}", _need(sc, k, "simcheck"), kind)
         for k, kind in SIMCHECK_KEYS.items()}
    wf = _need(spec, "waveform")
    shape, driver = _need(wf, "shape", "waveform"), _need(wf, "driver", "waveform")
    if shape != "linear_ramp" or driver != "ideal_source":
        raise SimCheckError(f"waveform convention {shape}/{driver} "
                            "is not the linear ramp from an ideal source this bench draws")
    full_ramp_per_slew = _typed("waveform.full_ramp_per_slew",
                                _need(wf, "full_ramp_per_slew", "waveform"), "num")
    thr = _typed("waveform.delay_threshold_pct",
                 _need(wf, "delay_threshold_pct", "waveform"), "num") / 100.0
    ch = _need(spec, "characterisation")
    threads = _typed("characterisation.ngspice_threads",
                     _need(ch, "ngspice_threads", "characterisation"), "int")
    for k in ("period_ns", "tran_step_ps", "slew_ns", "load_pf"):
        if not s[k] > 0:
            raise SimCheckError(f"simcheck.{k} is {s[k]!r}: a positive number is required")
    for k in ("d_phase", "sample_phase"):
        if not 0.0 < s[k] < 1.0:
            raise SimCheckError(f"simcheck.{k} is {s[k]!r}: a fraction of a period, "
                                "0 < value < 1, is required")
    if not 0.0 < s["reset_low_probability"] < 1.0:
        raise SimCheckError(f"simcheck.reset_low_probability is {s['reset_low_probability']!r}: "
                            "a probability, 0 < value < 1, is required")
    if s["min_cycles"] < 2:
        raise SimCheckError(f"simcheck.min_cycles is {s['min_cycles']}: at least 2 is required")
    if not 1 <= s["reset_first_cycles"] < s["min_cycles"]:
        raise SimCheckError(f"simcheck.reset_first_cycles is {s['reset_first_cycles']}: "
                            "1 to simcheck.min_cycles - 1 is required")
    if not full_ramp_per_slew >= 1.0 or threads < 1:
        raise SimCheckError(f"waveform.full_ramp_per_slew {full_ramp_per_slew} (>= 1) or "
                            f"characterisation.ngspice_threads {threads} (>= 1) out of range")
    s.update(ramp_ns=s["slew_ns"] * full_ramp_per_slew, threshold=thr, threads=threads,
             source=source)
    return s


def d_sequence(n, seed):
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(n)]


def transitions(seq):
    return {(a, b) for a, b in zip(seq, seq[1:])}


def reset_sequence(n, seed, first, p_low):
    """RESET_B at each of n rising edges: 0 (asserted) at the first `first` edges (and from
    t=0), then 0 with probability p_low at each edge, from random.Random(seed)."""
    rng = random.Random(seed)
    return [0 if k < first or rng.random() < p_low else 1 for k in range(n)]


def div2_expected(n):
    """Q of a divide-by-2 that starts at Q = 0 (the model's power-up assumption), sampled after
    each of n rising edges: it toggles at every edge."""
    return [(k + 1) % 2 for k in range(n)]


def div2_reset_expected(r):
    """Q of a divide-by-2 with an active-low asynchronous reset, sampled after each rising edge
    k, where r[k] is RESET_B at edge k (r[k+1] is applied d_phase of a period after edge k,
    before sample k). RESET_B is low from t=0 (r[0] = 0): Q = 0 before the first edge."""
    q, out = 0, []
    for k, rk in enumerate(r):
        q = 1 - q if rk else 0            # the rising edge: toggles unless reset is low
        if k + 1 < len(r) and not r[k + 1]:
            q = 0                         # reset asserted (or held) after the edge
        out.append(q)
    return out


def reset_coverage(r):
    """What a RESET_B sequence misses (empty list: none) for the check to catch a divider that
    ignores its reset, never toggles or divides by another number: a release; after the first
    release, an assertion while Q is 1 and one while Q is 0, a reset held low across a rising
    edge, and a run of three free edges (three toggles in a row)."""
    q = div2_reset_expected(r)
    first = r.index(1) if 1 in r else None
    lack = []
    if first is None:
        return ["a release of RESET_B"]
    starts = [k for k in range(first, len(r) - 1) if r[k] == 1 and r[k + 1] == 0]
    # Q just before the assertion applied after edge k is Q after edge k's toggle
    before = {k: 1 - (q[k - 1] if k else 0) for k in starts}
    if not any(v == 1 for v in before.values()):
        lack.append("an assertion of RESET_B while Q is 1")
    if not any(v == 0 for v in before.values()):
        lack.append("an assertion of RESET_B while Q is 0")
    if not any(r[k] == 0 and r[k + 1] == 0 for k in range(first, len(r) - 1)):
        lack.append("RESET_B held low across a rising edge")
    if not any(r[k:k + 3] == [1, 1, 1] for k in range(first, len(r) - 2)):
        lack.append("three free edges in a row")
    return lack


def schedule(st, kind="dff"):
    """Event times (ns, 50 % points) of the stimulus of a cell of `kind` (BENCHES) and the
    sample times. The driven input 'd' is D (dff), RESET_B (div2_reset) or none (div2: d is
    None); 'expected' is the model's Q at each sample."""
    n, T, ramp = st["cycles"], float(st["period_ns"]), st["ramp_ns"]
    if n < st["min_cycles"]:
        raise SimCheckError(f"{n} cycles: at least simcheck.min_cycles = {st['min_cycles']} "
                            "are required")
    if kind == "dff":
        d = d_sequence(n, st["seed"])
        missing = {(0, 1), (1, 0), (1, 1), (0, 0)} - transitions(d)
        if missing:
            raise SimCheckError(f"D sequence (seed {st['seed']}) lacks transitions "
                                f"{sorted(missing)}")
        expected = list(d)
    elif kind == "div2":
        d, expected = None, div2_expected(n)
    elif kind == "div2_reset":
        d = reset_sequence(n, st["seed"], st["reset_first_cycles"],
                           st["reset_low_probability"])
        lack = reset_coverage(d)
        if lack:
            raise SimCheckError(f"RESET_B sequence (seed {st['seed']}) lacks {'; '.join(lack)}")
        expected = div2_reset_expected(d)
    else:
        raise SimCheckError(f"no stimulus for kind {kind} (benches: {', '.join(BENCHES)})")
    t0 = T
    edges = [t0 + k * T for k in range(n)]
    falls = [e + T / 2 for e in edges]
    dchg = [] if d is None else [(edges[k - 1] + st["d_phase"] * T, d[k])
                                 for k in range(1, n) if d[k] != d[k - 1]]
    samples = [e + st["sample_phase"] * T for e in edges]
    tstop = edges[-1] + T
    # geometry: no two ramps overlap, samples fall outside every ramp and before the next edge
    windows = [(t - ramp / 2, t + ramp / 2, what) for ts, what in
               ((edges, "clock rise"), (falls, "clock fall"), ([t for t, _ in dchg], "D change"))
               for t in ts]
    windows.sort()
    if windows[0][0] < 0:
        raise SimCheckError("first ramp starts before t=0")
    for (a0, a1, wa), (b0, b1, wb) in zip(windows, windows[1:]):
        if b0 <= a1:
            raise SimCheckError(f"{wa} ramp at {a0:.3f} ns overlaps {wb} ramp at {b0:.3f} ns")
    for t in samples:
        for w0, w1, what in windows:
            if w0 <= t <= w1:
                raise SimCheckError(f"sample at {t:.3f} ns falls inside a {what} ramp")
    for k in range(n - 1):
        if not samples[k] < edges[k + 1] - ramp / 2:
            raise SimCheckError("a sample is not before the next rising clock ramp")
    if samples[-1] >= tstop:
        raise SimCheckError("last sample after the end of the transient")
    return {"kind": kind, "d": d, "expected": expected, "edges": edges, "falls": falls,
            "dchg": dchg, "samples": samples, "tstop": tstop}


def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def clk_pwl(sch, ramp, vdd):
    pts = [(0.0, 0.0)]
    for r, f in zip(sch["edges"], sch["falls"]):
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, vdd), (f - ramp / 2, vdd), (f + ramp / 2, 0.0)]
    return pwl(pts)


def d_pwl(sch, ramp, vdd):
    """The driven input's PWL (0 V throughout when the kind drives none: the source then sits
    on a node the cell does not use)."""
    d0 = 0 if sch["d"] is None else sch["d"][0]
    pts = [(0.0, d0 * vdd)]
    prev = d0
    for t, v in sch["dchg"]:
        pts += [(t - ramp / 2, prev * vdd), (t + ramp / 2, v * vdd)]
        prev = v
    return pwl(pts)


# ---------------------------------------------------------------- judging
def classify(v, vdd, band):
    """Logic value of a sampled voltage: 0 below band[0]*vdd, 1 above band[1]*vdd, None (a
    failure) within the undecided band, ends included."""
    lo, hi = band
    if v < lo * vdd:
        return 0
    if v > hi * vdd:
        return 1
    return None


def worst_margin(volts, vdd, band):
    """(index, margin) of the sample nearest the undecided band: margin is its distance
    outside the band as a fraction of VDD (below band[0] or above band[1]; <= 0 within)."""
    if not volts:
        raise SimCheckError("no samples")
    lo, hi = band
    best = None
    for i, v in enumerate(volts):
        x = v / vdd
        m = max(lo - x, x - hi)
        if best is None or m < best[1]:
            best = (i, m)
    return best


def compare_sequences(a, b, expected_len, name_a="a", name_b="b"):
    """Problems found comparing two bit sequences (empty list when equal, full length)."""
    problems = []
    for name, s in ((name_a, a), (name_b, b)):
        if len(s) != expected_len:
            problems.append(f"{name} has {len(s)} samples, {expected_len} expected")
        bad = [i for i, x in enumerate(s) if x not in (0, 1)]
        if bad:
            problems.append(f"{name} has non-binary samples at cycles {bad[:10]}")
    for i, (x, y) in enumerate(zip(a, b)):
        if x != y:
            problems.append(f"cycle {i}: {name_a} Q={x}, {name_b} Q={y}")
    return problems


def delay_summary(values):
    """(mean, least, greatest) of a list of delays."""
    if not values:
        raise SimCheckError("no delays to summarise")
    lo = hi = values[0]
    for v in values[1:]:
        if v < lo:
            lo = v
        if v > hi:
            hi = v
    return sum(values) / len(values), lo, hi


def interp(ts, vs, t):
    i = bisect.bisect_left(ts, t)
    if i == 0:
        return vs[0]
    if i >= len(ts):
        return vs[-1]
    t0, t1 = ts[i - 1], ts[i]
    return vs[i - 1] + (vs[i] - vs[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else vs[i]


def crossing_after(ts, vs, t_from, level):
    """First time after t_from at which vs crosses level (linear interpolation)."""
    i = bisect.bisect_left(ts, t_from)
    for j in range(max(i, 1), len(ts)):
        a, b = vs[j - 1] - level, vs[j] - level
        if a == 0:
            if ts[j - 1] >= t_from:
                return ts[j - 1]
        elif a * b < 0 or b == 0:
            t = ts[j - 1] + (ts[j] - ts[j - 1]) * a / (a - b)
            if t >= t_from:
                return t
    return None


# ---------------------------------------------------------------- netlists and models
def cdl_to_spice(text):
    """Kit-style CDL (M devices of the kit's subcircuit MOS models) -> ngspice (X devices)."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if s[:1] in ("M", "m"):
            out.append("X" + s[1:])
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt_ports(text, cell):
    """Ports of `.subckt cell` in a SPICE text (continuations joined); SimCheckError if absent."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            toks = tok[2:]
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                toks += lines[j].lstrip()[1:].split()
                j += 1
            return [t for t in toks if "=" not in t]
    raise SimCheckError(f"no .subckt {cell} in the netlist")


def verilog_ports(files, cell):
    """Port names of `module cell` in the Verilog files; SimCheckError if absent."""
    for f in files:
        text = Path(f).read_text()
        text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
        m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;",
                      text, flags=re.S)
        if m:
            ports = []
            for item in m.group(1).split(","):
                words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", item.split("[")[0]
                                   if "]" not in item else item.split("]")[-1])
                if not words:
                    raise SimCheckError(f"cannot read port item {item!r} of module {cell}")
                ports.append(words[-1])
            return ports
    raise SimCheckError(f"no module {cell} in {[str(f) for f in files]}")


STEP = "simulation check (signoff/simcheck.py)"
# The bench of each kind of spec cell (spec/spec.yaml cells.<cell>.kind): what the clock and the
# one driven input (if any) do and what Q must be at each sample (schedule()). A spec cell of
# another kind is refused (stqa.spec.KindNotImplemented, naming the kind); a cell that is not in
# the specification (a kit cell) is run as a dff with the roles given on the command line.
BENCHES = {
    "dff": "D a fixed-seed random sequence; Q equals D at each rising clock edge",
    "div2": "no input but the clock; Q toggles at each rising clock edge. The cell has no "
            "reset and its phase at power-up is unknown: the check aligns on the first sampled "
            "Q (the model's sequence, Q = 0 at time 0, when the netlist's first sample equals "
            "it, else the model's sequence inverted, i.e. started one edge later) and judges "
            "every sample against that",
    "div2_reset": "RESET_B low from t=0 through reset_first_cycles rising edges, then low at "
                  "each edge with reset_low_probability (fixed seed), changing d_phase of a "
                  "period after an edge (never close to the next one); Q is 0 while RESET_B is "
                  "low, else toggles at each rising clock edge",
}


class Roles:
    """Which pin is clock, data, output, supply or tied, for one cell."""

    def __init__(self, spec, cell, pins=None, ties=None, clock=None, data=None, output=None,
                 kind="dff"):
        cells = spec.get("cells") or {}
        cs = cells.get(cell)
        self.kind = kind
        if pins is None:
            if not cs or "pins" not in cs:
                raise SimCheckError(f"spec/spec.yaml has no cells.{cell}.pins")
            pins = list(cs["pins"])
        self.pins = list(pins)
        self.power = spec["supply"]["power_net"]
        self.ground = spec["supply"]["ground_net"]
        self.ties = dict(ties or {})
        if cs and clock is None:
            clock = cs.get("clock_pin")
        if cs and (data is None or output is None):
            dirs = cs.get("directions") or {}
            outs = [p for p, d in dirs.items() if d == "output"]
            ins = [p for p, d in dirs.items() if d == "input" and p != clock and p not in self.ties]
            if output is None and len(outs) == 1:
                output = outs[0]
            if data is None and len(ins) == 1 and kind != "div2":
                data = ins[0]
            extra = [p for p in ins if p != data]
            if extra:
                raise SimCheckError(f"{cell}: inputs {extra} have no role in the {kind} bench "
                                    "(neither clock, driven input nor tied)")
        if kind == "div2":
            if data is not None:
                raise SimCheckError(f"{cell} (kind div2) has an input besides the clock: {data}")
        elif kind == "div2_reset":
            if data != "RESET_B":
                raise SimCheckError(f"{cell} (kind div2_reset): the driven input is {data}, "
                                    "not RESET_B")
        elif not data:
            raise SimCheckError(f"cannot tell the data pin of {cell} (clock={clock}, "
                                f"data={data}, output={output})")
        if not (clock and output):
            raise SimCheckError(f"cannot tell clock/data/output pins of {cell} "
                                f"(clock={clock}, data={data}, output={output})")
        self.clock, self.data, self.output = clock, data, output
        for p in [clock, output, self.power, self.ground] + ([data] if data else []) + \
                list(self.ties):
            if p not in self.pins:
                raise SimCheckError(f"pin {p} not among the pins {self.pins} of {cell}")

    def spice_node(self, pin):
        fixed = {self.clock: "clk", self.data: "d", self.output: "q",
                 self.power: "vdd", self.ground: "vss"}
        fixed.pop(None, None)
        if pin in fixed:
            return fixed[pin]
        if pin in self.ties:
            return "vdd" if self.ties[pin] else "vss"
        raise SimCheckError(f"pin {pin} has no role in the bench")

    def verilog_expr(self, port):
        fixed = {self.clock: "clk", self.data: "d", self.output: "q",
                 self.power: "1'b1", self.ground: "1'b0"}
        fixed.pop(None, None)
        if port in fixed:
            return fixed[port]
        if port in self.ties:
            return "1'b1" if self.ties[port] else "1'b0"
        raise SimCheckError(f"Verilog port {port} has no role in the bench")


# ---------------------------------------------------------------- simulators
def tool(name, env):
    path = shutil.which(name, path=env.get("PATH", ""))
    if not path:
        raise SimCheckError(f"{name} not found on PATH")
    return path


def run_ngspice(netlist_text, cell, corner, roles, st, sch, work, kit, spec, env):
    c = spec["corners"][corner]
    vdd = float(c["vdd_v"])
    models = kit / spec["kit"]["models_dir"] / c["models"]
    if not models.is_file():
        raise SimCheckError(f"model library missing: {models}")
    d = work / corner
    d.mkdir(parents=True, exist_ok=True)
    (d / "dut.spice").write_text(netlist_text)
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimCheckError(f"kit .spiceinit missing: {init}")
    (d / ".spiceinit").write_text(init.read_text() + f"\nset num_threads={st['threads']}\n")
    wave = d / "wave.txt"
    if wave.exists():
        wave.unlink()
    ramp = st["ramp_ns"]
    deck = string.Template((TEMPLATES / "bench.spice.tmpl").read_text()).substitute(
        cell=cell, corner=corner, section=c["section"], vdd=f"{vdd:g}", temp=f"{c['temp_c']:g}",
        cycles=st["cycles"], period_ns=f"{st['period_ns']:g}", ramp_ns=f"{ramp:.6g}",
        d_phase=f"{st['d_phase']:g}", models=models, netlist=d / "dut.spice",
        clk_pwl=clk_pwl(sch, ramp, vdd), d_pwl=d_pwl(sch, ramp, vdd),
        dut_nodes=" ".join(roles.spice_node(p) for p in roles.pins),
        load_f=f"{st['load_pf'] * 1000:g}", tstep_ps=f"{st['tran_step_ps']:g}",
        tstop_ns=f"{sch['tstop']:.6g}", wave=wave)
    (d / "bench.spice").write_text(deck)
    ngspice = tool("ngspice", env)
    run_env = dict(env, OMP_NUM_THREADS=str(st["threads"]), PDK=spec["kit"]["name"],
                   PDK_ROOT=str(kit.parent))
    try:
        p = subprocess.run([ngspice, "-b", "bench.spice"], cwd=d, env=run_env,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimCheckError(f"{corner}: ngspice did not finish within {SIM_TIMEOUT_S} s")
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    errs = [ln for ln in log.splitlines()
            if re.search(r"\berror\b|not found|unknown subckt|singular|aborted|"
                         r"timestep too small|can't find", ln, re.I)
            and "warning" not in ln.lower()]
    if p.returncode != 0 or errs or "SIMCHECK_NGSPICE_DONE" not in log:
        raise SimCheckError(f"{corner}: ngspice failed (exit {p.returncode}): "
                            f"{errs[:3] or log.strip().splitlines()[-3:]} (log {d / 'ngspice.log'})")
    if not wave.is_file():
        raise SimCheckError(f"{corner}: ngspice wrote no waveform {wave}")
    return read_wave(wave, ("v(clk)", "v(d)", "v(q)")), vdd, d


def read_wave(path, names):
    lines = path.read_text().splitlines()
    if not lines:
        raise SimCheckError(f"empty waveform file {path}")
    head = lines[0].split()
    want = ["time"] + list(names)
    if [h.lower() for h in head] != want:
        raise SimCheckError(f"waveform columns {head}, expected {want}")
    cols = [[] for _ in want]
    for ln in lines[1:]:
        f = ln.split()
        if len(f) != len(want):
            raise SimCheckError(f"malformed waveform line {ln!r}")
        for c, x in zip(cols, f):
            c.append(float(x))
    ts = cols[0]
    if any(b < a for a, b in zip(ts, ts[1:])):
        raise SimCheckError("waveform time not monotonic")
    return {"time": ts, **{n: c for n, c in zip(names, cols[1:])}}


def spice_sequence(wave, vdd, sch, st, corner):
    """Q bits at the sample points, after checking the applied stimulus; problems listed."""
    ts = wave["time"]
    problems = []
    if not ts or ts[-1] < sch["tstop"] * 1e-9 * (1 - 1e-9):
        problems.append(f"{corner}: transient ended at {ts[-1] if ts else 0:.4g} s, "
                        f"before {sch['tstop']:.4g} ns")
        return None, [], problems
    for k, (te, dk) in enumerate(zip(sch["edges"], sch["d"] or [])):
        vd = interp(ts, wave["v(d)"], te * 1e-9)
        if classify(vd, vdd, st["undecided_band"]) != dk:
            problems.append(f"{corner}: applied {'D' if sch['kind'] == 'dff' else 'RESET_B'} "
                            f"at edge {k} is {vd:.3f} V, not {dk}")
    volts = [interp(ts, wave["v(q)"], t * 1e-9) for t in sch["samples"]]
    bits = []
    for k, v in enumerate(volts):
        b = classify(v, vdd, st["undecided_band"])
        if b is None:
            lo, hi = st["undecided_band"]
            problems.append(f"{corner}: Q sample at cycle {k} is {v:.3f} V "
                            f"({v / vdd:.1%} of VDD, within the undecided band "
                            f"{lo:.1%}..{hi:.1%})")
            b = "x"
        bits.append(b)
    return bits, volts, problems


def clock_changes(sch, expected=None):
    """[(edge k, Q after it)] of the rising edges at which the clock changes Q, from the
    expected samples (sch['expected'] unless given: the div2 bench passes its aligned
    sequence): every edge k >= 1 whose Q differs from the sample before, except where RESET_B
    is low at the edge (Q then stays 0, or is cleared by the reset, not by the clock)."""
    e = sch["expected"] if expected is None else expected
    out = []
    for k in range(1, len(e)):
        if sch["kind"] == "div2_reset" and not sch["d"][k]:
            continue
        if sch["kind"] == "div2_reset":
            after = 1 - e[k - 1]   # the toggle at edge k, before a reset after it clears Q
        else:
            after = e[k]
        if after != e[k - 1]:
            out.append((k, after))
    return out


def clk_to_q(wave, vdd, sch, st, expected=None):
    """CLK->Q delays (ps) at the edges where the clock changes Q (clock_changes()):
    {'rise': [...], 'fall': [...]}."""
    ts, vq = wave["time"], wave["v(q)"]
    lvl = st["threshold"] * vdd
    out = {"rise": [], "fall": []}
    for k, after in clock_changes(sch, expected):
        te = sch["edges"][k] * 1e-9
        tc = crossing_after(ts, vq, te, lvl)
        limit = sch["samples"][k]
        if sch["kind"] == "div2_reset" and sch["dchg"]:
            # a reset asserted after the edge may move Q back: only the crossing before it
            nxt = [t for t, _ in sch["dchg"] if t > sch["edges"][k]]
            limit = min([limit] + nxt[:1])
        if tc is None or tc > limit * 1e-9:
            continue
        out["rise" if after else "fall"].append((tc - te) * 1e12)
    return out


def run_iverilog(cell, vfiles, roles, sch, work, env):
    for f in vfiles:
        if not Path(f).is_file():
            raise SimCheckError(f"Verilog model missing: {f}")
    ports = verilog_ports(vfiles, cell)
    for p in [roles.clock, roles.output] + ([roles.data] if roles.data else []):
        if p not in ports:
            raise SimCheckError(f"Verilog module {cell} has no port {p} (ports {ports})")
    conns = ", ".join(f".{p}({roles.verilog_expr(p)})" for p in ports)
    # the driven input's first value is applied 1 ps after t=0, once every process of the model
    # waits for its events (no time-0 race: an asynchronous reset asserted at 0 is seen)
    ev = [(0.001, 2, f"d = 1'b{sch['d'][0] if sch['d'] else 0};")]
    for k, t in enumerate(sch["edges"]):
        ev.append((t, 1, "clk = 1'b1;"))
    for t in sch["falls"]:
        ev.append((t, 0, "clk = 1'b0;"))
    for t, v in sch["dchg"]:
        ev.append((t, 2, f"d = 1'b{v};"))
    for k, t in enumerate(sch["samples"]):
        ev.append((t, 3, f'$display("SAMPLE %0d %b", {k}, q);'))
    ev.sort()
    lines, now = [], 0
    for t, _, stmt in ev:
        tp = round(t * 1000)
        if abs(tp - t * 1000) > 1e-6:
            raise SimCheckError(f"event time {t} ns is not a whole ps")
        lines.append(f"    #{tp - now} {stmt}")
        now = tp
    tb = string.Template((TEMPLATES / "bench.v.tmpl").read_text()).substitute(
        cell=cell, connections=conns, events="\n".join(lines))
    d = work / "iverilog"
    d.mkdir(parents=True, exist_ok=True)
    (d / "tb.v").write_text(tb)
    vvp_file = d / "tb.vvp"
    if vvp_file.exists():
        vvp_file.unlink()
    iverilog, vvp = tool("iverilog", env), tool("vvp", env)
    cmd = [iverilog, "-g2005", "-s", "stqa_simcheck_tb", "-o", str(vvp_file), str(d / "tb.v")]
    cmd += [str(Path(f).resolve()) for f in vfiles]
    p = subprocess.run(cmd, cwd=d, env=env, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    (d / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not vvp_file.is_file():
        raise SimCheckError(f"iverilog failed (exit {p.returncode}): "
                            f"{(p.stdout + p.stderr).strip().splitlines()[-3:]}")
    p = subprocess.run([vvp, "-n", str(vvp_file)], cwd=d, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    log = p.stdout + p.stderr
    (d / "vvp.log").write_text(log)
    if p.returncode != 0 or "SIMCHECK_IVERILOG_DONE" not in log:
        raise SimCheckError(f"vvp failed (exit {p.returncode}): {log.strip().splitlines()[-3:]}")
    bits = []
    for ln in log.splitlines():
        m = re.fullmatch(r"SAMPLE (\d+) (\S+)", ln.strip())
        if m:
            if int(m.group(1)) != len(bits):
                raise SimCheckError(f"Verilog sample {m.group(1)} out of order")
            v = m.group(2).lower()
            bits.append(int(v) if v in ("0", "1") else v)
    return bits


# ---------------------------------------------------------------- main
def judge(corners, sres, vbits, sch, st, measure=False, report=print):
    """Verdict of the check from the simulated results: sres {corner: (wave, vdd, dir)}, vbits
    the Verilog Q samples. One line a corner, FAIL naming the corner, then a line naming the
    corners that passed and those that failed. Returns (ok, results).

    Kind div2 (no reset): the netlist's phase at power-up is unknown, the model's is Q = 0. The
    netlist's samples are compared with the Verilog ones when their first samples agree, else
    with the Verilog ones inverted (the model's sequence one edge later, Q = 1 at time 0); the
    corner's line says which. A first sample within the undecided band fails as any other."""
    expected = list(sch["expected"])
    n = len(expected)
    ok = True
    results = {"verilog": vbits, "expected": expected, "passed": [], "failed": []}
    what = {"dff": "D", "div2": "a toggle at each edge from Q = 0",
            "div2_reset": "a toggle at each edge, 0 while RESET_B is low"}[sch["kind"]]
    probs = compare_sequences(vbits, expected, n, "verilog", "expected")
    if probs:
        ok = False
        report(f"simcheck: FAIL verilog vs expected {what}: {'; '.join(probs[:6])}")
    band = st["undecided_band"]
    for c in corners:
        wave, vdd, _ = sres[c]
        bits, volts, probs = spice_sequence(wave, vdd, sch, st, c)
        ref, ref_name, phase = vbits, "verilog", ""
        if sch["kind"] == "div2" and bits and bits[0] in (0, 1) and vbits \
                and vbits[0] in (0, 1) and bits[0] != vbits[0]:
            ref = [1 - b if b in (0, 1) else b for b in vbits]
            ref_name = "verilog inverted"
            phase = ("; phase: the netlist started with Q = 1 (aligned on its first sample: "
                     "compared with the model's sequence inverted)")
        elif sch["kind"] == "div2":
            phase = ("; phase: the netlist started with Q = 0 (aligned on its first sample: "
                     "compared with the model's sequence)")
        if bits is not None:
            probs += compare_sequences(bits, ref, n, f"spice[{c}]", ref_name)
        results[c] = {"bits": bits, "volts": volts, "aligned_inverted": ref is not vbits}
        if volts:
            results[c]["worst"] = worst_margin(volts, vdd, band)
        if measure and bits is not None:
            aligned = expected if ref is vbits else [1 - b for b in expected]
            results[c]["clkq"] = clk_to_q(wave, vdd, sch, st, aligned)
        if probs:
            ok = False
            results["failed"].append(c)
            report(f"simcheck: FAIL {c}: {'; '.join(probs[:6])}"
                   + (f" (+{len(probs) - 6} more)" if len(probs) > 6 else ""))
        else:
            results["passed"].append(c)
            i, m = results[c]["worst"]
            report(f"simcheck: {c}: {n} samples equal the Verilog model; sample nearest the "
                   f"undecided band {band[0]:.1%}..{band[1]:.1%}: cycle {i}, {volts[i]:.3f} V, "
                   f"{m:.1%} of VDD outside it{phase}")
        if measure and "clkq" in results[c]:
            q = results[c]["clkq"]
            for e in ("rise", "fall"):
                if q[e]:
                    mean, lo, hi = delay_summary(q[e])
                    report(f"simcheck: {c}: CLK->Q {e}: mean {mean:.1f} ps, "
                           f"min {lo:.1f} ps, max {hi:.1f} ps over {len(q[e])} edges")
                else:
                    report(f"simcheck: {c}: CLK->Q {e}: no edge measured")
    report(f"simcheck: corners passed: {', '.join(results['passed']) or 'none'}; "
           f"failed: {', '.join(results['failed']) or 'none'}")
    return ok, results


def check(cell, netlist, vfiles, corners, work, roles=None, netlist_kind="spice", env=None,
          measure=False, report=print, spec=None, spec_source="spec/spec.yaml"):
    """Run the whole check; return (ok, results). Raises SimCheckError on unusable input.
    spec: the specification (a dict); spec/spec.yaml when None."""
    env = dict(os.environ if env is None else env)
    spec = stqa_spec.load() if spec is None else spec
    kind = "dff"
    if cell in (spec.get("cells") or {}):
        kind = stqa_spec.require_kind(STEP, cell, BENCHES, spec)
    st = stimulus(spec, spec_source)
    sch = schedule(st, kind)
    kit = stqa_spec.kit_root(spec["kit"]["name"])
    roles = roles or Roles(spec, cell, kind=kind)
    if roles.kind != kind:
        raise SimCheckError(f"the bench's roles are for kind {roles.kind}, the cell is {kind}")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SimCheckError(f"netlist missing: {netlist}")
    text = netlist.read_text()
    if netlist_kind == "cdl":
        text = cdl_to_spice(text)
    ports = subckt_ports(text, cell)
    if sorted(ports) != sorted(roles.pins):
        raise SimCheckError(f".subckt {cell} ports {ports} are not the pins {roles.pins}")
    for c in corners:
        if c not in spec["corners"]:
            raise SimCheckError(f"corner {c} not in {spec_source} corners")
    if not corners:
        raise SimCheckError("no corner to run")
    if len(set(corners)) != len(corners):
        raise SimCheckError(f"a corner given twice: {list(corners)}")
    for name in ("ngspice", "iverilog", "vvp"):
        tool(name, env)
    for f in vfiles:
        if not Path(f).is_file():
            raise SimCheckError(f"Verilog model missing: {f}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report(f"simcheck: {cell} (kind {kind}: {BENCHES[kind]})")
    drv = {"dff": f"D at +{st['d_phase']:g} T", "div2": "no input but the clock",
           "div2_reset": f"RESET_B at +{st['d_phase']:g} T"}[kind]
    report(f"simcheck: {cell}: {st['cycles']} cycles, period {st['period_ns']:g} ns, slew "
           f"{st['slew_ns']:g} ns (ramp {st['ramp_ns']:.4g} ns), {drv}, "
           f"Q sampled at +{st['sample_phase']:g} T, load {st['load_pf']:g} pF, seed "
           f"{st['seed']}, undecided band {st['undecided_band'][0]:g}..{st['undecided_band'][1]:g}"
           f" of VDD (figures from {st['source']} simcheck)")
    with ThreadPoolExecutor(max_workers=min(MAX_PARALLEL, len(corners) + 1)) as pool:
        vfut = pool.submit(run_iverilog, cell, vfiles, roles, sch, work, env)
        sfut = {c: pool.submit(run_ngspice, text, cell, c, roles, st, sch, work, kit, spec, env)
                for c in corners}
        vbits = vfut.result()
        sres = {c: f.result() for c, f in sfut.items()}
    return judge(corners, sres, vbits, sch, st, measure, report)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--netlist-kind", choices=["spice", "cdl"], default="spice",
                    help="cdl: kit-style CDL, M devices run as the kit's X subcircuit models")
    ap.add_argument("--verilog", action="append", required=True, help="model file (repeatable)")
    ap.add_argument("--corner", action="append", help="corner of spec/spec.yaml (repeatable; "
                    "default: every corner)")
    ap.add_argument("--work")
    ap.add_argument("--pins", help="comma-separated pin order (default: spec cells.<cell>.pins)")
    ap.add_argument("--tie", action="append", default=[], help="PIN=0|1 (repeatable)")
    ap.add_argument("--clock"), ap.add_argument("--data"), ap.add_argument("--output")
    ap.add_argument("--measure", action="store_true", help="also report CLK->Q delays")
    ap.add_argument("--spec", help="specification file (default spec/spec.yaml)")
    a = ap.parse_args(argv)
    try:
        spec_source = a.spec or "spec/spec.yaml"
        spec = stqa_spec.load(a.spec) if a.spec else stqa_spec.load()
        if not isinstance(spec, dict):
            raise SimCheckError(f"{spec_source} is not a mapping")
        kind = "dff"
        if a.cell in (spec.get("cells") or {}):
            kind = stqa_spec.require_kind(STEP, a.cell, BENCHES, spec)
        ties = {}
        for t in a.tie:
            p, _, v = t.partition("=")
            if v not in ("0", "1"):
                raise SimCheckError(f"--tie {t}: value must be 0 or 1")
            ties[p] = int(v)
        pins = [p for p in a.pins.split(",") if p] if a.pins else None
        roles = Roles(spec, a.cell, pins, ties, a.clock, a.data, a.output, kind=kind)
        corners = a.corner or list(spec["corners"])
        work = a.work or str(ROOT / "build" / "pex" / "simcheck" / a.cell)
        ok, _ = check(a.cell, a.netlist, a.verilog, corners, work, roles, a.netlist_kind,
                      measure=a.measure, spec=spec, spec_source=spec_source)
    except (SimCheckError, stqa_spec.KitError, stqa_spec.SpecError, stqa_spec.KindNotImplemented,
            OSError, subprocess.SubprocessError, yaml.YAMLError) as e:
        print(f"simcheck: FAIL: {e}", file=sys.stderr)
        return 1
    print("simcheck: PASS" if ok else "simcheck: FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
