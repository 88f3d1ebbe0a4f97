"""Deliberate test bugs: damages that tests/test_lowfreq.py applies to a COPY of a retention
and lowest-clock-frequency report (the text char/retention.py writes), or to a COPY of a
divider's netlist. Nothing else uses them.

Each report function takes the report text and returns a damaged copy; it raises ValueError
when the text does not have the line or row it damages. The flip-flop's functions work on its
part of the report (the report holds one part a cell, each under its own heading); the
divider's (div_*) take the cell's name.
"""
import re

NUM = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
FLOP = "stqa_tspc_dff_1"
HEAD = re.compile(r"^# Retention and lowest clock frequency of (\S+) \(char/retention\.py\)$",
                  re.M)


def part(text, cell):
    """(start, end) of the cell's part of the report (the whole text when it has no heading)."""
    heads = list(HEAD.finditer(text))
    if not heads:
        return 0, len(text)
    mine = [i for i, h in enumerate(heads) if h.group(1) == cell]
    if len(mine) != 1:
        raise ValueError(f"{len(mine)} parts for {cell} in the report, expected 1")
    i = mine[0]
    return heads[i].start(), heads[i + 1].start() if i + 1 < len(heads) else len(text)


def _in_part(text, cell, fn):
    a, b = part(text, cell)
    return text[:a] + fn(text[a:b]) + text[b:]


def drop_part(text, cell):
    """The cell's whole part removed."""
    a, b = part(text, cell)
    return text[:a] + text[b:]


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


def cases(text, corner, cell=FLOP):
    """{case: (lowest passing kHz, highest failing kHz or None)} of the corner's case table in
    the cell's part."""
    a, b = part(text, cell)
    text = text[a:b]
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


# ------------------------------------------------------------------ the dividers' parts
def div_figure(text, corner, cell):
    """kHz of a dynamic divider's lowest-clock-frequency line."""
    m = _one(rf"^{corner}: {cell}: lowest clock frequency \(50 % duty\) ({NUM}) kHz", text,
             f"{corner} {cell} lowest-frequency line")
    return float(m.group(1))


def div_set_figure(text, corner, cell, khz):
    m = _one(rf"^({corner}: {cell}: lowest clock frequency \(50 % duty\) )({NUM})( kHz)", text,
             f"{corner} {cell} lowest-frequency line")
    return text[:m.start()] + m.group(1) + f"{khz:.6g}" + m.group(3) + text[m.end():]


def div_scale_figure(text, corner, cell, factor):
    return div_set_figure(text, corner, cell, div_figure(text, corner, cell) * factor)


def div_just_above(text, corner, cell, margin):
    """figure x (1 - margin) 1 % above the case's lowest passing frequency (must fail)."""
    return div_set_figure(text, corner, cell,
                          cases(text, corner, cell)["self_divide"][0] * 1.01 / (1 - margin))


def div_just_below(text, corner, cell, margin):
    """figure x (1 + margin) 1 % below the case's highest failing frequency (must fail)."""
    return div_set_figure(text, corner, cell,
                          cases(text, corner, cell)["self_divide"][1] / 1.01 / (1 + margin))


def div_inside(text, corner, cell, margin, high):
    """Just inside the margin (must pass): high, figure x (1 - margin) 1 % below the highest
    failing frequency; else figure x (1 + margin) 1 % above the lowest passing one."""
    pas, fail = cases(text, corner, cell)["self_divide"]
    khz = fail * 0.99 / (1 - margin) if high else pas * 1.01 / (1 + margin)
    return div_set_figure(text, corner, cell, khz)


def div_garble_figure(text, corner, cell):
    m = _one(rf"^({corner}: {cell}: (?:lowest clock frequency \(50 % duty\) |no lowest clock "
             rf"frequency above the search floor: divides at ))({NUM})( kHz)", text,
             f"{corner} {cell} figure line")
    return text[:m.start()] + m.group(1) + "5.4O" + m.group(3) + text[m.end():]


def div_static_floor(text, corner, cell, khz):
    """A static divider's 'divides at' figure replaced by khz (not the search floor)."""
    m = _one(rf"^({corner}: {cell}: no lowest clock frequency above the search floor: divides "
             rf"at )({NUM})( kHz)", text, f"{corner} {cell} static line")
    return text[:m.start()] + m.group(1) + f"{khz:.6g}" + m.group(3) + text[m.end():]


def div_static_as_rate(text, corner, cell, khz):
    """A static divider's line turned into a lowest-clock-frequency line (the report then
    claims a lowest frequency for a static cell)."""
    m = _one(rf"^{corner}: {cell}: no lowest clock frequency above the search floor: .*$", text,
             f"{corner} {cell} static line")
    new = (f"{corner}: {cell}: lowest clock frequency (50 % duty) {khz:.6g} kHz, limited by "
           f"self_divide")
    return text[:m.start()] + new + text[m.end():]


def div_scale_state(text, corner, cell, state, factor):
    """One clock-stopped table entry (CLK, Q) of the divider's part multiplied by factor."""
    ck, qv = state

    def fn(t):
        m = _one(rf"^(\| {corner} \| {ck} \| {qv} \| )({NUM})(.*)$", t,
                 f"{corner} {cell} state {state} row")
        return t[:m.start()] + m.group(1) + f"{float(m.group(2)) * factor:.6g}" + m.group(3) \
            + t[m.end():]
    return _in_part(text, cell, fn)


def div_state_lost(text, corner, cell, state, us):
    """A divider's state held through the whole run reported as lost after us."""
    ck, qv = state

    def fn(t):
        m = _one(rf"^(\| {corner} \| {ck} \| {qv} \| ){NUM} \(held to the end of the run\)"
                 rf"( \|)$", t, f"{corner} {cell} held state {state} row")
        return t[:m.start()] + m.group(1) + f"{us:.6g}" + m.group(2) + t[m.end():]
    return _in_part(text, cell, fn)


def div_phase_lost(text, corner, cell, word, us):
    """A divider's phase line that says Q is held to the end of the run made to say it is lost
    after us."""
    m = _one(rf"^({corner}: {cell}: CLK {word} phase holds Q for at least ){NUM}( us over its "
             rf"two states) \(held to the end of the run\)$", text,
             f"{corner} {cell} held {word} phase line")
    return text[:m.start()] + m.group(1) + f"{us:.6g}" + m.group(2) + text[m.end():]


def div_scale_phase(text, corner, cell, word, factor):
    m = _one(rf"^({corner}: {cell}: CLK {word} phase holds Q for at least )({NUM})( us.*)$", text,
             f"{corner} {cell} {word} phase line")
    return text[:m.start()] + m.group(1) + f"{float(m.group(2)) * factor:.6g}" + m.group(3) \
        + text[m.end():]


# ------------------------------------------------------------------ divider netlists
DEVICE = re.compile(r"^([MX]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b",
                    re.I | re.M)


def _subckt(text, cell):
    """(start, end) of the cell's .SUBCKT .. .ENDS block (end: the start of its .ENDS line)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no subcircuit {cell}")
    e = re.search(r"^\.ends\b.*$", text[m.end():], re.M | re.I)
    if not e:
        raise ValueError(f"subcircuit {cell} has no .ENDS")
    return m.start(), m.end() + e.start()


def _devices(body):
    """[(match, drain, gate, source, model)] of the kit MOS devices of a netlist body (continued
    lines joined beforehand)."""
    return [(m, m.group(2), m.group(3), m.group(4), m.group(6).lower())
            for m in DEVICE.finditer(body)]


def output_gate(text, cell, out="Q"):
    """The net driving the gates of the devices whose drain or source is the output: the
    cell's last storage node before its output inverter."""
    a, b = _subckt(text, cell)
    gates = {g for _, d, g, s, _ in _devices(text[a:b]) if out in (d, s)}
    if len(gates) != 1:
        raise ValueError(f"{cell}: the devices on {out} have gates {sorted(gates)}, expected one")
    return gates.pop()


def leak_output_gate(text, cell, ohms, to="VSS"):
    """A resistor of `ohms` from the output inverter's input net to `to` added in the cell
    (a leaking storage node: a dynamic cell then loses that state sooner)."""
    text = re.sub(r"\n\+", " ", text)
    net = output_gate(text, cell)
    a, b = _subckt(text, cell)
    return text[:b] + f"RDAMAGE {net} {to} {ohms:g}\n" + text[b:]


def cut_keeper(text, cell):
    """The static divider's slave keeper removed: of the two transmission gates on the output
    inverter's input net C, the one to the net F that C drives through two inversions (C -> E ->
    F). C then floats while the slave holds (a static cell turned dynamic)."""
    text = re.sub(r"\n\+", " ", text)
    a, b = _subckt(text, cell)
    devs = _devices(text[a:b])
    c = output_gate(text, cell)
    rails = {"VDD", "VSS"}
    es = {s2 for _, d, g, s, _ in devs if g == c for s2 in (d, s)} - rails - {"Q"}
    fs = {s2 for _, d, g, s, _ in devs if g in es for s2 in (d, s)} - rails
    keep = [(m, d, s) for m, d, g, s, _ in devs
            if c in (d, s) and ({d, s} - {c}) & fs]
    if len(keep) != 2:
        raise ValueError(f"{cell}: {len(keep)} keeper devices found on {c}, expected 2")
    body = text[a:b]
    for m, _, _ in sorted(keep, key=lambda x: -x[0].start()):
        line_end = body.index("\n", m.start())
        body = body[:m.start()] + "* removed: " + body[m.start():line_end] + body[line_end:]
    return text[:a] + body + text[b:]
