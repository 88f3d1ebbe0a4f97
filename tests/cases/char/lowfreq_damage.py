"""Deliberate test bugs: damages that tests/test_lowfreq.py applies to a COPY of a retention
and lowest-clock-frequency report (the text char/retention.py writes). Nothing else uses them.

Each function takes the report text and returns a damaged copy; it raises ValueError when the
text does not have the line or row it damages.
"""
import re

NUM = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"


def _one(pattern, text, what):
    found = list(re.finditer(pattern, text, re.M))
    if len(found) != 1:
        raise ValueError(f"{len(found)} x {what} in the report, expected 1")
    return found[0]


def figure(text, corner):
    """(kHz, limiting case) of the corner's lowest-clock-frequency line."""
    m = _one(rf"^{corner}: lowest clock frequency \(50 % duty\) ({NUM}) kHz, limited by (\w+)",
             text, f"{corner} lowest-frequency line")
    return float(m.group(1)), m.group(2)


def cases(text, corner):
    """{case: (lowest passing kHz, highest failing kHz or None)} of the corner's case table."""
    out = {}
    for m in re.finditer(rf"^\| {corner} \| ([a-z][a-z0-9_]*) \| [^|]* \| ({NUM}) \| ([^|]*) \|$",
                         text, re.M):
        fail = m.group(3).strip()
        out[m.group(1)] = (float(m.group(2)),
                           float(fail) if re.fullmatch(NUM, fail) else None)
    if not out:
        raise ValueError(f"no case rows for {corner}")
    return out


def set_figure(text, corner, khz, limit=None):
    """The corner's lowest clock frequency replaced by khz (and its limiting case by limit)."""
    m = _one(rf"^({corner}: lowest clock frequency \(50 % duty\) )({NUM})( kHz, limited by )"
             rf"(\w+)", text, f"{corner} lowest-frequency line")
    new = m.group(1) + f"{khz:.6g}" + m.group(3) + (limit or m.group(4))
    return text[:m.start()] + new + text[m.end():]


def scale_figure(text, corner, factor):
    khz, _ = figure(text, corner)
    return set_figure(text, corner, khz * factor)


def best_for_worst(text, corner):
    """The figure and limiting case of the case with the LEAST lowest passing frequency put
    in place of the greatest (min for max)."""
    rows = cases(text, corner)
    best = min(rows, key=lambda c: rows[c][0])
    return set_figure(text, corner, rows[best][0], best)


def just_above(text, corner, margin):
    """A figure so high that figure x (1 - margin) is 1 % above the limiting case's lowest
    passing frequency."""
    khz, lim = figure(text, corner)
    return set_figure(text, corner, cases(text, corner)[lim][0] * 1.01 / (1 - margin))


def just_below(text, corner, margin):
    """A figure so low that figure x (1 + margin) is 1 % below the limiting case's highest
    failing frequency."""
    _, lim = figure(text, corner)
    return set_figure(text, corner, cases(text, corner)[lim][1] / 1.01 / (1 + margin))


def inside_high(text, corner, margin):
    """Just inside the upper limit: figure x (1 - margin) is 1 % below the highest failing
    frequency (this copy must still pass)."""
    _, lim = figure(text, corner)
    return set_figure(text, corner, cases(text, corner)[lim][1] * 0.99 / (1 - margin))


def inside_low(text, corner, margin):
    """Just inside the lower limit: figure x (1 + margin) is 1 % above the lowest passing
    frequency (this copy must still pass)."""
    khz, lim = figure(text, corner)
    return set_figure(text, corner, cases(text, corner)[lim][0] * 1.01 / (1 + margin))


def scale_state(text, corner, state, factor):
    """One clock-stopped table entry (CLK, D, Q) multiplied by factor."""
    ck, dv, qv = state
    m = _one(rf"^(\| {corner} \| {ck} \| {dv} \| {qv} \| )({NUM})(.*)$", text,
             f"{corner} state {state} row")
    return text[:m.start()] + m.group(1) + f"{float(m.group(2)) * factor:.6g}" + m.group(3) \
        + text[m.end():]


def state_lost(text, corner, state, us):
    """A state held through the whole run reported as lost after us microseconds."""
    ck, dv, qv = state
    m = _one(rf"^(\| {corner} \| {ck} \| {dv} \| {qv} \| ){NUM} \(held to the end of the run\)"
             rf"( \|)$", text, f"{corner} held state {state} row")
    return text[:m.start()] + m.group(1) + f"{us:.6g}" + m.group(2) + text[m.end():]


def scale_phase(text, corner, word, factor):
    """A corner's 'CLK <word> phase holds Q for at least' figure multiplied by factor."""
    m = _one(rf"^({corner}: CLK {word} phase holds Q for at least )({NUM})( us.*)$", text,
             f"{corner} {word} phase line")
    return text[:m.start()] + m.group(1) + f"{float(m.group(2)) * factor:.6g}" + m.group(3) \
        + text[m.end():]


def drop_line(text, prefix):
    """Every line starting with prefix removed."""
    lines = text.splitlines(keepends=True)
    kept = [ln for ln in lines if not ln.startswith(prefix)]
    if len(kept) == len(lines):
        raise ValueError(f"no line starts with {prefix!r}")
    return "".join(kept)


def garble_figure(text, corner):
    """The corner's lowest-frequency number made unreadable."""
    m = _one(rf"^({corner}: lowest clock frequency \(50 % duty\) )({NUM})( kHz)", text,
             f"{corner} lowest-frequency line")
    return text[:m.start()] + m.group(1) + "2l.7" + m.group(3) + text[m.end():]
