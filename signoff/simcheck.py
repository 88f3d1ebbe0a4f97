#!/usr/bin/env python3
"""Functional check of an extracted flip-flop netlist against its Verilog model.

    $PYTHON_EXE signoff/simcheck.py --cell stqa_tspc_dff_1 \
        --netlist build/pex/stqa_tspc_dff_1.spice --verilog views/verilog/stqa_cells.v \
        [--corner typ --corner slow] [--work build/pex/simcheck/stqa_tspc_dff_1]

One fixed stimulus (a fixed-seed pseudo-random D sequence, one value a rising clock edge) is
run in ngspice on the netlist at each corner of spec/spec.yaml (model section, VDD, .temp;
one thread a run) and in Icarus Verilog (iverilog -g2005) on the Verilog model. D changes
d_phase of a period after each rising clock edge; Q is sampled once a cycle, sample_phase of a
period after each rising edge (before the next edge's ramp starts); schedule() refuses figures
that put two ramps together or a sample inside a ramp. A SPICE sample is read as 1 above VDD/2 and 0 below, and is a failure inside the
ambiguous band (AMBIGUOUS_LOW..AMBIGUOUS_HIGH of VDD, ends included). The Verilog samples
must be 0 or 1. The two Q sequences are compared bit by bit from the first rising edge on,
and both with the D value at each edge (the function of a positive-edge D flip-flop).

Exit 0 only when every corner's sequence equals the Verilog one and the expected one, with
the expected length. Exit 1 on any difference, a missing or failing simulator, a missing or
malformed input, an ambiguous sample, or a sequence of another length.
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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

TEMPLATES = ROOT / "signoff" / "simcheck"
SIM_TIMEOUT_S = 600   # safety net only; a time-out is a failure
MAX_PARALLEL = 3      # at most three simulator processes at once

# Stimulus figures of this check. spec/spec.yaml has no `simcheck:` section yet; when it has
# one, its values are used instead (every key below required). Slew and load are taken from
# the specification's characterisation index (middle points).
AMBIGUOUS_LOW = 0.30
AMBIGUOUS_HIGH = 0.70
STIMULUS_DEFAULTS = {
    "cycles": 48,            # rising clock edges sampled
    "seed": 20261217,        # random.Random seed of the D sequence
    "period_ns": 2.0,        # clock period
    "d_phase": 0.25,         # D's 50 % point, as a fraction of a period after a rising edge
    "sample_phase": 0.875,   # Q sample point, as a fraction of a period after a rising edge
    "tran_step_ps": 10,      # ngspice .tran step
}


class SimCheckError(RuntimeError):
    pass


# ---------------------------------------------------------------- stimulus
def stimulus(spec):
    """Stimulus figures: spec `simcheck:` if present, else STIMULUS_DEFAULTS; plus the
    waveform convention, slew and load from the specification."""
    try:
        wf = spec["waveform"]
        ch = spec["characterisation"]
        if wf["shape"] != "linear_ramp" or wf["driver"] != "ideal_source":
            raise SimCheckError(f"waveform convention {wf['shape']}/{wf['driver']} "
                                "is not the linear ramp from an ideal source this bench draws")
        st = dict(spec["simcheck"]) if "simcheck" in spec else dict(STIMULUS_DEFAULTS)
        src = "spec/spec.yaml simcheck" if "simcheck" in spec else "signoff/simcheck.py"
        slew = float(st.get("slew_ns", ch["slew_index_ns"][1]))
        load = float(st.get("load_pf", ch["load_index_pf"][1]))
        full_ramp_per_slew = float(wf["full_ramp_per_slew"])
        thr = float(wf["delay_threshold_pct"]) / 100.0
        s = {k: st[k] for k in STIMULUS_DEFAULTS}
    except KeyError as e:
        raise SimCheckError(f"spec/spec.yaml lacks {e} needed by the simcheck stimulus")
    s.update(slew_ns=slew, load_pf=load, ramp_ns=slew * full_ramp_per_slew,
             threshold=thr, source=src)
    s["cycles"] = int(s["cycles"])
    return s


def d_sequence(n, seed):
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(n)]


def transitions(seq):
    return {(a, b) for a, b in zip(seq, seq[1:])}


def schedule(st):
    """Event times (ns, 50 % points) of the stimulus and the sample times."""
    n, T, ramp = st["cycles"], float(st["period_ns"]), st["ramp_ns"]
    if n < 40:
        raise SimCheckError(f"{n} cycles: at least 40 are required")
    d = d_sequence(n, st["seed"])
    missing = {(0, 1), (1, 0), (1, 1), (0, 0)} - transitions(d)
    if missing:
        raise SimCheckError(f"D sequence (seed {st['seed']}) lacks transitions {sorted(missing)}")
    t0 = T
    edges = [t0 + k * T for k in range(n)]
    falls = [e + T / 2 for e in edges]
    dchg = [(edges[k - 1] + st["d_phase"] * T, d[k]) for k in range(1, n) if d[k] != d[k - 1]]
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
    return {"d": d, "edges": edges, "falls": falls, "dchg": dchg, "samples": samples,
            "tstop": tstop}


def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def clk_pwl(sch, ramp, vdd):
    pts = [(0.0, 0.0)]
    for r, f in zip(sch["edges"], sch["falls"]):
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, vdd), (f - ramp / 2, vdd), (f + ramp / 2, 0.0)]
    return pwl(pts)


def d_pwl(sch, ramp, vdd):
    d0 = sch["d"][0]
    pts = [(0.0, d0 * vdd)]
    prev = d0
    for t, v in sch["dchg"]:
        pts += [(t - ramp / 2, prev * vdd), (t + ramp / 2, v * vdd)]
        prev = v
    return pwl(pts)


# ---------------------------------------------------------------- judging
def classify(v, vdd):
    """Logic value of a sampled voltage; None inside the ambiguous band (ends included)."""
    if AMBIGUOUS_LOW * vdd <= v <= AMBIGUOUS_HIGH * vdd:
        return None
    return 1 if v > 0.5 * vdd else 0


def worst_margin(volts, vdd):
    """(index, distance from VDD/2 as a fraction of VDD) of the sample nearest VDD/2."""
    if not volts:
        raise SimCheckError("no samples")
    best = None
    for i, v in enumerate(volts):
        m = abs(v - 0.5 * vdd) / vdd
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


class Roles:
    """Which pin is clock, data, output, supply or tied, for one cell."""

    def __init__(self, spec, cell, pins=None, ties=None, clock=None, data=None, output=None):
        cells = spec.get("cells") or {}
        cs = cells.get(cell)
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
            if data is None and len(ins) == 1:
                data = ins[0]
        if not (clock and data and output):
            raise SimCheckError(f"cannot tell clock/data/output pins of {cell} "
                                f"(clock={clock}, data={data}, output={output})")
        self.clock, self.data, self.output = clock, data, output
        for p in [clock, data, output, self.power, self.ground] + list(self.ties):
            if p not in self.pins:
                raise SimCheckError(f"pin {p} not among the pins {self.pins} of {cell}")

    def spice_node(self, pin):
        fixed = {self.clock: "clk", self.data: "d", self.output: "q",
                 self.power: "vdd", self.ground: "vss"}
        if pin in fixed:
            return fixed[pin]
        if pin in self.ties:
            return "vdd" if self.ties[pin] else "vss"
        raise SimCheckError(f"pin {pin} has no role in the bench")

    def verilog_expr(self, port):
        fixed = {self.clock: "clk", self.data: "d", self.output: "q",
                 self.power: "1'b1", self.ground: "1'b0"}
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
    (d / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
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
    run_env = dict(env, OMP_NUM_THREADS="1", PDK=spec["kit"]["name"], PDK_ROOT=str(kit.parent))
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
    for k, (te, dk) in enumerate(zip(sch["edges"], sch["d"])):
        vd = interp(ts, wave["v(d)"], te * 1e-9)
        if classify(vd, vdd) != dk:
            problems.append(f"{corner}: applied D at edge {k} is {vd:.3f} V, not {dk}")
    volts = [interp(ts, wave["v(q)"], t * 1e-9) for t in sch["samples"]]
    bits = []
    for k, v in enumerate(volts):
        b = classify(v, vdd)
        if b is None:
            problems.append(f"{corner}: Q sample at cycle {k} is {v:.3f} V "
                            f"({v / vdd:.0%} of VDD, inside {AMBIGUOUS_LOW:.0%}..{AMBIGUOUS_HIGH:.0%})")
            b = "x"
        bits.append(b)
    return bits, volts, problems


def clk_to_q(wave, vdd, sch, st):
    """CLK->Q delays (ps) at the edges where Q changes: {'rise': [...], 'fall': [...]}."""
    ts, vq = wave["time"], wave["v(q)"]
    lvl = st["threshold"] * vdd
    out = {"rise": [], "fall": []}
    d = sch["d"]
    for k in range(1, len(d)):
        if d[k] == d[k - 1]:
            continue
        te = sch["edges"][k] * 1e-9
        tc = crossing_after(ts, vq, te, lvl)
        if tc is None or tc > sch["samples"][k] * 1e-9:
            continue
        out["rise" if d[k] else "fall"].append((tc - te) * 1e12)
    return out


def run_iverilog(cell, vfiles, roles, sch, work, env):
    for f in vfiles:
        if not Path(f).is_file():
            raise SimCheckError(f"Verilog model missing: {f}")
    ports = verilog_ports(vfiles, cell)
    for p in (roles.clock, roles.data, roles.output):
        if p not in ports:
            raise SimCheckError(f"Verilog module {cell} has no port {p} (ports {ports})")
    conns = ", ".join(f".{p}({roles.verilog_expr(p)})" for p in ports)
    ev = []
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
        cell=cell, connections=conns, d0=sch["d"][0], events="\n".join(lines))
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
def check(cell, netlist, vfiles, corners, work, roles=None, netlist_kind="spice", env=None,
          measure=False, report=print):
    """Run the whole check; return (ok, results). Raises SimCheckError on unusable input."""
    env = dict(os.environ if env is None else env)
    spec = stqa_spec.load()
    kit = stqa_spec.kit_root()
    roles = roles or Roles(spec, cell)
    st = stimulus(spec)
    sch = schedule(st)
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
            raise SimCheckError(f"corner {c} not in spec/spec.yaml corners")
    if not corners:
        raise SimCheckError("no corner to run")
    for name in ("ngspice", "iverilog", "vvp"):
        tool(name, env)
    for f in vfiles:
        if not Path(f).is_file():
            raise SimCheckError(f"Verilog model missing: {f}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report(f"simcheck: {cell}: {st['cycles']} cycles, period {st['period_ns']:g} ns, slew "
           f"{st['slew_ns']:g} ns (ramp {st['ramp_ns']:.4g} ns), D at +{st['d_phase']:g} T, "
           f"Q sampled at +{st['sample_phase']:g} T, load {st['load_pf']:g} pF, seed "
           f"{st['seed']} (figures from {st['source']})")
    expected = list(sch["d"])
    n = len(expected)
    with ThreadPoolExecutor(max_workers=min(MAX_PARALLEL, len(corners) + 1)) as pool:
        vfut = pool.submit(run_iverilog, cell, vfiles, roles, sch, work, env)
        sfut = {c: pool.submit(run_ngspice, text, cell, c, roles, st, sch, work, kit, spec, env)
                for c in corners}
        vbits = vfut.result()
        sres = {c: f.result() for c, f in sfut.items()}
    ok = True
    results = {"verilog": vbits, "expected": expected}
    probs = compare_sequences(vbits, expected, n, "verilog", "expected")
    if probs:
        ok = False
        report(f"simcheck: FAIL verilog vs expected D: {'; '.join(probs[:6])}")
    for c in corners:
        wave, vdd, d = sres[c]
        bits, volts, probs = spice_sequence(wave, vdd, sch, st, c)
        if bits is not None:
            probs += compare_sequences(bits, vbits, n, f"spice[{c}]", "verilog")
        results[c] = {"bits": bits, "volts": volts}
        if volts:
            i, m = worst_margin(volts, vdd)
            results[c]["worst"] = (i, m)
        if measure and bits is not None:
            results[c]["clkq"] = clk_to_q(wave, vdd, sch, st)
        if probs:
            ok = False
            report(f"simcheck: FAIL {c}: {'; '.join(probs[:6])}"
                   + (f" (+{len(probs) - 6} more)" if len(probs) > 6 else ""))
        else:
            i, m = results[c]["worst"]
            report(f"simcheck: {c}: {n} samples equal the Verilog model; sample nearest "
                   f"VDD/2: cycle {i}, {m:.1%} of VDD away")
        if measure and "clkq" in results[c]:
            q = results[c]["clkq"]
            for e in ("rise", "fall"):
                if q[e]:
                    mean, lo, hi = delay_summary(q[e])
                    report(f"simcheck: {c}: CLK->Q {e}: mean {mean:.1f} ps, "
                           f"min {lo:.1f} ps, max {hi:.1f} ps over {len(q[e])} edges")
                else:
                    report(f"simcheck: {c}: CLK->Q {e}: no edge measured")
    return ok, results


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
    a = ap.parse_args(argv)
    try:
        spec = stqa_spec.load()
        ties = {}
        for t in a.tie:
            p, _, v = t.partition("=")
            if v not in ("0", "1"):
                raise SimCheckError(f"--tie {t}: value must be 0 or 1")
            ties[p] = int(v)
        pins = [p for p in a.pins.split(",") if p] if a.pins else None
        roles = Roles(spec, a.cell, pins, ties, a.clock, a.data, a.output)
        corners = a.corner or list(spec["corners"])
        work = a.work or str(ROOT / "build" / "pex" / "simcheck" / a.cell)
        ok, _ = check(a.cell, a.netlist, a.verilog, corners, work, roles, a.netlist_kind,
                      measure=a.measure)
    except (SimCheckError, stqa_spec.KitError, OSError, subprocess.SubprocessError) as e:
        print(f"simcheck: FAIL: {e}", file=sys.stderr)
        return 1
    print("simcheck: PASS" if ok else "simcheck: FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
