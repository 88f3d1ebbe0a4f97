"""Reference model of the parallel 2^7-1 PRBS generator and checker of the bench's output.

The reference is the serial generator of A 60 mW per Lane, 4 x 23-Gb/s 2^7-1 PRBS Generator
(E. Laskin, S. P. Voinigescu), section PRBS Generator Design (x^7 + x^6 + 1): it is
independent of the taps, which come from derive_taps.py. The bench (tb/tb_prbs7.v) prints
"C <cycle> <load> <q[7]..q[0]>" once a cycle; every printed line must parse.
"""
import json
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
TAPS = HERE / "taps.json"
PERIOD = 127

_C = re.compile(r"^C (\d+) ([01xz]) ([01xz]{8})$")
_BEGIN = re.compile(r"^BEGIN PRE=(\d+) RUN=(\d+)$")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


class BenchError(Exception):
    """The bench's output is missing, garbled or fails a check."""


def serial_sequence(length=PERIOD, seed=(1, 1, 1, 1, 1, 1, 1)):
    """s[n] = s[n-6] ^ s[n-7] from a 7-bit seed (the serial LFSR of the paper)."""
    s = list(seed)
    while len(s) < length:
        n = len(s)
        s.append(s[n - 6] ^ s[n - 7])
    return s[:length]


def parse(text):
    """Return (pre, run, records); records = [(cycle, load, [q0..q7] as '0'/'1'/'x'/'z')]."""
    lines = [ln.rstrip() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise BenchError("empty bench output")
    m = _BEGIN.match(lines[0])
    if not m:
        raise BenchError(f"first line is not BEGIN: {lines[0]!r}")
    pre, run = int(m.group(1)), int(m.group(2))
    recs, ended = [], False
    for ln in lines[1:]:
        if ended:
            if not _FINISH.match(ln):
                raise BenchError(f"unparsed line after END: {ln!r}")
            continue
        if ln == "END":
            ended = True
            continue
        c = _C.match(ln)
        if not c:
            raise BenchError(f"unparsed bench line: {ln!r}")
        q = c.group(3)
        recs.append((int(c.group(1)), c.group(2), [q[7 - k] for k in range(8)]))
    if not ended:
        raise BenchError("no END line: the bench did not finish")
    if [r[0] for r in recs] != list(range(pre + 1 + run)):
        raise BenchError("cycle numbers are not 0..PRE+RUN in order")
    return pre, run, recs


def smallest_period(bits, limit=PERIOD):
    """Smallest p <= limit with bits[i] == bits[i + p] for every i in the window, else None."""
    for p in range(1, limit + 1):
        if all(bits[i] == bits[i + p] for i in range(len(bits) - p)):
            return p
    return None


def check(text, taps_file=TAPS):
    """Check bench output; return a result dict. Raises BenchError on any failure."""
    t = json.loads(Path(taps_file).read_text())
    n, spacing, load_state = t["lanes"], t["lane_spacing_bits"], t["load_state"]
    pre, run, recs = parse(text)
    if run < 3 * PERIOD:
        raise BenchError(f"RUN={run} is shorter than 3 periods: period check not meaningful")
    loads = [r[1] for r in recs]
    if loads != ["0"] * pre + ["1"] + ["0"] * run:
        raise BenchError(f"load is not a single pulse at cycle {pre}: {''.join(loads)}")
    pre_unknown = all(any(b not in "01" for b in r[2]) for r in recs[:pre])
    after = recs[pre:]
    for cyc, _, q in after:
        if any(b not in "01" for b in q):
            raise BenchError(f"cycle {cyc}: output not known after load: {q}")
    lanes = [[int(r[2][k]) for r in after] for k in range(n)]
    got_load = [lanes[k][0] for k in range(n)]
    if got_load != load_state:
        raise BenchError(f"state after the load pulse {got_load} != {load_state}")
    periods = [smallest_period(lanes[k]) for k in range(n)]
    for k, p in enumerate(periods):
        if p != PERIOD:
            raise BenchError(f"lane {k}: smallest period {p}, not {PERIOD}")
        if sum(lanes[k][:PERIOD]) != (PERIOD + 1) // 2:
            raise BenchError(f"lane {k}: {sum(lanes[k][:PERIOD])} ones in a period, not 64")
    # lane k at cycle j is lane 0 at cycle j + 16 k (the paper's 8 equally spaced phases)
    for k in range(1, n):
        for j in range(len(lanes[0]) - spacing * k):
            if lanes[k][j] != lanes[0][j + spacing * k]:
                raise BenchError(f"lane {k} at cycle {j} is not lane 0 at cycle {j + spacing * k}")
    # against the serial reference: find the phase p0 of the load state, compare everything
    s = serial_sequence()
    p0s = [p for p in range(PERIOD)
           if all(s[(p + spacing * k) % PERIOD] == load_state[k] for k in range(n))]
    if len(p0s) != 1:
        raise BenchError(f"load state matches {len(p0s)} phases of the reference, not 1")
    p0 = p0s[0]
    for k in range(n):
        for j, b in enumerate(lanes[k]):
            if b != s[(p0 + j + spacing * k) % PERIOD]:
                raise BenchError(f"lane {k} cycle {j}: {b} != reference {s[(p0 + j + spacing * k) % PERIOD]}")
    return {"cycles_checked": len(lanes[0]), "lane_periods": periods, "reference_phase": p0,
            "pre_load_outputs_unknown": pre_unknown, "load_state": got_load}
