#!/usr/bin/env python3
"""Derive the XOR taps and the load pattern of the parallel 2^7-1 PRBS generator.

Source: A 60 mW per Lane, 4 x 23-Gb/s 2^7-1 PRBS Generator (E. Laskin, S. P. Voinigescu),
section PRBS Generator Design. The serial generator described there is a 7-stage shift
register whose first flip-flop takes the XOR of the sixth and seventh outputs (x^7 + x^6 + 1),
so the sequence obeys s[n] = s[n-6] XOR s[n-7]. The parallel generator holds, in one clock
cycle, 8 equally spaced phases: bits t, t+16, ..., t+112 (lane k holds s[t + 16 k]); in the
next cycle every lane has moved on by one bit. Each lane's flip-flop D is the XOR of two lane
outputs.

Method (a brute-force search, no algebra assumed): every bit s[n] is a GF(2)-linear function
of the first 7 bits, kept as a 7-bit mask. For lane k the wanted next value s[t + 1 + 16 k] is
compared with every XOR of two lanes' present values s[t + 16 a] ^ s[t + 16 b]; the pairs
that agree as linear functions (i.e. for every start state) are the taps.

Load: the 8 lanes span only 7 dimensions, so an 8-bit state is a set of phases of one
sequence only if it obeys the linear relation(s) found here. The load pattern is chosen
among those consistent, non-zero 8-bit states, most ones first (lane forced to 1: OR2 with
load; lane forced to 0: NOR2B, Y = !A & B_N, with A = load). Loading all ones is checked
and recorded: it is not consistent, and the next state after it is all zeros (lock-up).

Writes taps.json beside this script (committed); --check compares without writing.
"""
import argparse
import itertools
import json
import sys
from pathlib import Path

ORDER = 7
PERIOD = 2 ** ORDER - 1        # 127
LANES = 8
SPACING = 16                   # bits between lanes (the paper's 0, 16, 32, ... 112)
FEEDBACK = (6, 7)              # s[n] = s[n-6] ^ s[n-7]  (x^7 + x^6 + 1)

HERE = Path(__file__).resolve().parent
OUT = HERE / "taps.json"


def serial_sequence(seed_bits, length):
    """Bits of the paper's serial LFSR from 7 start bits s[0..6] (reference model)."""
    s = list(seed_bits)
    assert len(s) == ORDER
    while len(s) < length:
        n = len(s)
        s.append(s[n - FEEDBACK[0]] ^ s[n - FEEDBACK[1]])
    return s[:length]


def symbolic_sequence(length):
    """s[n] as a 7-bit mask over s[0..6]."""
    m = [1 << i for i in range(ORDER)]
    while len(m) < length:
        n = len(m)
        m.append(m[n - FEEDBACK[0]] ^ m[n - FEEDBACK[1]])
    return m


def rank(vectors):
    rows, r = list(vectors), 0
    for bit in range(ORDER):
        piv = next((i for i in range(r, len(rows)) if rows[i] >> bit & 1), None)
        if piv is None:
            continue
        rows[r], rows[piv] = rows[piv], rows[r]
        for i in range(len(rows)):
            if i != r and rows[i] >> bit & 1:
                rows[i] ^= rows[r]
        r += 1
    return r


def derive():
    m = symbolic_sequence(2 * PERIOD + SPACING * LANES + 2)
    # the sequence is periodic with 127: check symbolically
    assert all(m[n] == m[n + PERIOD] for n in range(PERIOD)), "period is not 127"
    # the masks evaluated on a start state give the serial generator's bits
    for seed in ((1,) * ORDER, (1, 0, 0, 0, 0, 0, 0), (0, 1, 1, 0, 1, 0, 1)):
        bits = serial_sequence(seed, len(m))
        assert all(bin(mk & sum(b << i for i, b in enumerate(seed))).count("1") % 2 == bits[n]
                   for n, mk in enumerate(m)), "symbolic and serial sequences differ"
    lane_now = [m[SPACING * k % PERIOD] for k in range(LANES)]
    lane_next = [m[(1 + SPACING * k) % PERIOD] for k in range(LANES)]
    taps, all_solutions = [], {}
    for k in range(LANES):
        sols = [(a, b) for a, b in itertools.combinations(range(LANES), 2)
                if lane_now[a] ^ lane_now[b] == lane_next[k]]
        singles = [a for a in range(LANES) if lane_now[a] == lane_next[k]]
        if singles:
            raise SystemExit(f"lane {k}: a plain delay from lane {singles} would do (unexpected)")
        if not sols:
            raise SystemExit(f"lane {k}: no XOR2 of two lanes gives the next bit")
        all_solutions[k] = sols
        taps.append(list(sols[0]))
    # linear relations among the lane values: subsets of lanes whose XOR is always 0
    relations = [list(c) for r in range(1, LANES + 1)
                 for c in itertools.combinations(range(LANES), r)
                 if _xor([lane_now[i] for i in c]) == 0]
    minimal = [c for c in relations if not any(set(d) < set(c) for d in relations)]
    assert rank(lane_now) == ORDER

    def next_state(v):
        return [v[a] ^ v[b] for a, b in taps]

    def consistent(v):  # every relation holds
        return all(sum(v[i] for i in c) % 2 == 0 for c in relations)

    cands = [v for v in itertools.product((0, 1), repeat=LANES) if any(v) and consistent(v)]
    assert len(cands) == PERIOD
    best = max(sum(v) for v in cands)
    # tie-break: of the states with most ones, the one whose 0s sit on the highest lanes
    load = min((v for v in cands if sum(v) == best), key=lambda v: v[::-1])
    ones = (1,) * LANES
    return {
        "source": "A 60 mW per Lane, 4 x 23-Gb/s 2^7-1 PRBS Generator (E. Laskin, "
                  "S. P. Voinigescu), section PRBS Generator Design",
        "polynomial": "x^7 + x^6 + 1 (s[n] = s[n-6] ^ s[n-7])",
        "period": PERIOD,
        "lanes": LANES,
        "lane_spacing_bits": SPACING,
        "lane_phase": "lane k at clock cycle t holds s[t + 16 k]",
        "taps": taps,
        "tap_solutions_per_lane": {str(k): [list(p) for p in v] for k, v in all_solutions.items()},
        "lane_relations": minimal,
        "load_state": list(load),
        "load_gate": ["or2" if b else "nor2b" for b in load],
        "all_ones_consistent": consistent(ones),
        "all_ones_next_state": next_state(ones),
    }


def _xor(vals):
    x = 0
    for v in vals:
        x ^= v
    return x


def dumps(d):
    """JSON with one key a line (lists kept on one line), stable for --check."""
    return "{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(v)}" for k, v in d.items()) + "\n}\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="compare with taps.json, write nothing")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    d = derive()
    text = dumps(d)
    if a.check:
        if not a.out.is_file() or a.out.read_text() != text:
            print(f"{a.out} differs from a fresh derivation", file=sys.stderr)
            return 1
        print(f"{a.out}: matches the derivation")
        return 0
    a.out.write_text(text)
    print(f"wrote {a.out}: taps {d['taps']} load {d['load_state']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
