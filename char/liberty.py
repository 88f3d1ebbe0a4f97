"""Liberty writing (the kit's units and header style) and a strict Liberty reader.

The reader accepts the subset the kit's and this project's files use: groups
`name (args) { ... }`, simple attributes `name : value ;` and complex attributes
`name (args) ;`, /* */ comments, strings and backslash line continuations. Anything else is a
LibertyError, so a garbled file fails loudly.
"""
import re
from pathlib import Path

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
UNCOMPARED_STRINGS = ("comment", "date", "revision")


class LibertyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------ reader
class Group:
    def __init__(self, name, args, line):
        self.name = name
        self.args = args
        self.line = line
        self.attrs = []      # (name, value) simple; value is str
        self.complex = []    # (name, [args])
        self.groups = []

    def attr(self, name, default=None):
        vals = [v for k, v in self.attrs if k == name]
        if len(vals) > 1:
            raise LibertyError(f"line {self.line}: attribute {name} given {len(vals)} times "
                               f"in {self.name}({','.join(self.args)})")
        return vals[0] if vals else default

    def req(self, name):
        v = self.attr(name)
        if v is None:
            raise LibertyError(f"{self.name}({','.join(self.args)}) line {self.line}: "
                               f"no attribute {name}")
        return v

    def cx(self, name):
        vals = [v for k, v in self.complex if k == name]
        if len(vals) != 1:
            raise LibertyError(f"{self.name}({','.join(self.args)}) line {self.line}: "
                               f"{len(vals)} '{name}' complex attributes, expected 1")
        return vals[0]

    def sub(self, name, arg=None):
        return [g for g in self.groups if g.name == name and (arg is None or g.args == [arg])]

    def one(self, name, arg=None):
        gs = self.sub(name, arg)
        if len(gs) != 1:
            raise LibertyError(f"{self.name}({','.join(self.args)}): {len(gs)} groups "
                               f"{name}({arg or ''}), expected 1")
        return gs[0]


_TOKEN = re.compile(r'''
    (?P<ws>[ \t\r\n]+|\\\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|*'\[\]<>=^~$]+)
''', re.X | re.S)


def _tokens(text):
    pos = 0
    line = 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        val = m.group(kind)
        if kind not in ("ws", "comment"):
            if kind == "string":
                val = ("str", val[1:-1])
            else:
                val = ("sym" if kind == "punct" else "word", val)
            yield val[0], val[1], line
        line += m.group(0).count("\n")
        pos = m.end()


def parse(text):
    """Parse Liberty text. Returns the top `library` Group."""
    if not text or not text.strip():
        raise LibertyError("empty Liberty text")
    toks = list(_tokens(text))
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else (None, None, toks[-1][2] if toks else 0)

    def expect(sym):
        nonlocal i
        kind, val, line = peek()
        if kind != "sym" or val != sym:
            raise LibertyError(f"line {line}: expected '{sym}', found {val!r}")
        i += 1

    def body(group, top=False):
        nonlocal i
        while True:
            kind, val, line = peek()
            if kind is None:
                if top:
                    return
                raise LibertyError(f"unexpected end of file inside {group.name}")
            if kind == "sym" and val == "}":
                if top:
                    raise LibertyError(f"line {line}: unmatched '}}'")
                i += 1
                return
            if kind != "word":
                raise LibertyError(f"line {line}: expected a name, found {val!r}")
            name = val
            i += 1
            k2, v2, l2 = peek()
            if k2 == "sym" and v2 == ":":
                i += 1
                kv, vv, lv = peek()
                if kv not in ("word", "str"):
                    raise LibertyError(f"line {lv}: attribute {name} has no value")
                i += 1
                expect(";")
                group.attrs.append((name, vv))
            elif k2 == "sym" and v2 == "(":
                i += 1
                args = []
                while True:
                    ka, va, la = peek()
                    if ka == "sym" and va == ")":
                        i += 1
                        break
                    if ka in ("word", "str"):
                        args.append(va)
                        i += 1
                        ka, va, la = peek()
                        if ka == "sym" and va == ",":
                            i += 1
                        continue
                    raise LibertyError(f"line {la}: bad argument {va!r} to {name}")
                kb, vb, lb = peek()
                if kb == "sym" and vb == "{":
                    i += 1
                    g = Group(name, args, l2)
                    body(g)
                    group.groups.append(g)
                elif kb == "sym" and vb == ";":
                    i += 1
                    group.complex.append((name, args))
                else:
                    raise LibertyError(f"line {lb}: expected '{{' or ';' after {name}(...)")
            else:
                raise LibertyError(f"line {l2}: expected ':' or '(' after {name}")

    root = Group("<file>", [], 0)
    body(root, top=True)
    libs = root.sub("library")
    if len(libs) != 1 or len(root.groups) != 1 or root.attrs or root.complex:
        raise LibertyError("a Liberty file must hold exactly one library group")
    return libs[0]


def parse_file(path):
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"Liberty file {p} does not exist")
    return parse(p.read_text())


def numbers(s):
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError as e:
        raise LibertyError(f"not a list of numbers: {s!r}") from e


def table(g):
    """(index_1, index_2 or None, rows) of a table group, shape-checked."""
    i1 = numbers(g.cx("index_1")[0])
    i2s = [v for k, v in g.complex if k == "index_2"]
    i2 = numbers(i2s[0][0]) if i2s else None
    rows = [numbers(r) for r in g.cx("values")]
    if len(rows) != len(i1) or any(len(r) != (len(i2) if i2 else 1) for r in rows):
        if not (i2 is None and len(rows) == 1 and len(rows[0]) == len(i1)):
            raise LibertyError(f"table {g.name} line {g.line}: shape does not match indices")
    return i1, i2, rows


def cell(lib, name):
    return lib.one("cell", name)


def timing(pin_group, related_pin, timing_type):
    gs = [g for g in pin_group.sub("timing")
          if g.attr("related_pin") == related_pin and g.attr("timing_type") == timing_type]
    if len(gs) != 1:
        raise LibertyError(f"pin {pin_group.args}: {len(gs)} timing groups "
                           f"{related_pin}/{timing_type}, expected 1")
    return gs[0]


def _group_key(g):
    extra = [g.attr(k) for k in ("related_pin", "timing_type", "when") if g.attr(k) is not None]
    return f"{g.name}({','.join(g.args)})" + (f"[{'|'.join(extra)}]" if extra else "")


def flatten(lib):
    """{path: ('num', [floats]) | ('str', value)} for every attribute of the library."""
    out = {}

    def put(key, val):
        if key in out:
            raise LibertyError(f"two entries at {key}")
        out[key] = val

    def walk(g, prefix):
        for k, v in g.attrs:
            key = f"{prefix}/{k}"
            try:
                put(key, ("num", [float(v)]))
            except ValueError:
                put(key, ("str", v))
        for k, args in g.complex:
            key = f"{prefix}/{k}"
            try:
                put(key, ("num", [x for a in args for x in numbers(a)]))
            except LibertyError:
                put(key, ("str", ",".join(args)))
        for sg in g.groups:
            walk(sg, f"{prefix}/{_group_key(sg)}")

    walk(lib, _group_key(lib))
    return out


def compare(committed, fresh, rel, abs_ns):
    """Differences between two Liberty trees (list of strings; empty = within tolerance).

    Numbers of time tables (TIME_TABLES values) may differ by the larger of rel and abs_ns;
    every other number by rel; strings must be equal (except UNCOMPARED_STRINGS)."""
    a = flatten(committed)
    b = flatten(fresh)
    probs = []
    for k in sorted(set(a) | set(b)):
        if k not in a:
            probs.append(f"{k}: missing from the committed file")
            continue
        if k not in b:
            probs.append(f"{k}: not in the fresh run")
            continue
        (ta, va), (tb, vb) = a[k], b[k]
        if ta != tb:
            probs.append(f"{k}: {va} vs {vb}")
            continue
        if ta == "str":
            if va != vb and k.rsplit("/", 1)[-1] not in UNCOMPARED_STRINGS:
                probs.append(f"{k}: '{va}' vs fresh '{vb}'")
            continue
        if len(va) != len(vb):
            probs.append(f"{k}: {len(va)} numbers vs fresh {len(vb)}")
            continue
        is_time = any(f"/{t}(" in k for t in TIME_TABLES) and k.endswith("/values")
        for j, (x, y) in enumerate(zip(va, vb)):
            tol = max(rel * abs(y), abs_ns if is_time else 0.0)
            if abs(x - y) > tol:
                probs.append(f"{k}[{j}]: committed {x:.6g} vs fresh {y:.6g} (tolerance {tol:.3g})")
    return probs


def compare_corners(committed, fresh, rel, abs_ns):
    """compare() for every corner: {corner: differences}, each difference prefixed with its
    corner's name. committed and fresh are {corner: Liberty text} with the same corners."""
    if set(committed) != set(fresh):
        raise LibertyError(f"corners {sorted(committed)} vs fresh {sorted(fresh)}")
    return {c: [f"{c}: {p}" for p in compare(parse(committed[c]), parse(fresh[c]), rel, abs_ns)]
            for c in sorted(committed)}


# ------------------------------------------------------------------------------------ writer
def _f(x):
    return f"{x:.6g}"


def _row(vals):
    return '"' + ", ".join(_f(v) for v in vals) + '"'


def _table(name, template, idx1, idx2, rows, ind):
    p = " " * ind
    lines = [f"{p}{name} ({template}) {{",
             f'{p}  index_1 ("{", ".join(_f(x) for x in idx1)}");',
             f'{p}  index_2 ("{", ".join(_f(x) for x in idx2)}");',
             f"{p}  values ( \\"]
    for k, r in enumerate(rows):
        lines.append(f"{p}    {_row(r)}" + (", \\" if k < len(rows) - 1 else " \\"))
    lines += [f"{p}  );", f"{p}}}"]
    return lines


def library_name(spec, corner):
    return Path(spec["corners"][corner]["liberty"]).stem


def _area(x):
    """The area as written: exact to 1e-6 um2 (the GDS grid's square is 1e-6 um2), never cut
    to a number of significant digits (a cell of 100 um2 or more keeps its decimals)."""
    t = f"{round(float(x), 6):.6f}".rstrip("0").rstrip(".")
    return t if t not in ("", "-0") else "0"


def _cap_lines(c, ind=6):
    p = " " * ind
    return [f"{p}capacitance : {_f(c['capacitance'])};",
            f"{p}rise_capacitance : {_f(c['rise'])};",
            f"{p}rise_capacitance_range ({_f(c['rise_range'][0])}, {_f(c['rise_range'][1])});",
            f"{p}fall_capacitance : {_f(c['fall'])};",
            f"{p}fall_capacitance_range ({_f(c['fall_range'][0])}, {_f(c['fall_range'][1])});"]


def _clock_pin(r, clock):
    """The clock pin CLK: its limits and capacitances, and the clock limits of the toggle
    table (min_period and the pulse widths; required)."""
    for k in ("min_period_ns", "min_pulse_width_high_ns", "min_pulse_width_low_ns"):
        if not (clock and clock.get(k, 0) > 0):
            raise LibertyError(f"no clock limit {k}: the Liberty is never written without it")
    return (["    pin (CLK) {", "      clock : true;", '      direction : "input";',
             f"      max_transition : {_f(r['max_transition']['CLK'])};"]
            + _cap_lines(r["caps"]["CLK"])
            + [f"      min_period : {_f(clock['min_period_ns'])};",
               f"      min_pulse_width_high : {_f(clock['min_pulse_width_high_ns'])};",
               f"      min_pulse_width_low : {_f(clock['min_pulse_width_low_ns'])};",
               "    }"])


def _q_clock_arc(r, dtemp):
    L = ["      timing () {", '        related_pin : "CLK";', "        timing_sense : non_unate;",
         "        timing_type : rising_edge;"]
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(k, dtemp, r["slews"], r["loads"], r[k], 8)
    return L + ["      }"]


def _q_pin_head(r):
    return ["    pin (Q) {", '      direction : "output";', '      function : "IQ";',
            f"      min_capacitance : {_f(r['min_capacitance'])};",
            f"      max_capacitance : {_f(r['max_capacitance'])};"]


def _leakage_groups(r):
    L = []
    for when, val in r["leakage_states"].items():
        L += ["    leakage_power () {", f"      value : {_f(val)};", f'      when : "{when}";',
              "    }"]
    return L


def _cell_dff(r, clock, dtemp, ctemp):
    L = ["    ff (IQ,IQN) {", '      clocked_on : "CLK";', '      next_state : "D";', "    }"]
    L += _q_pin_head(r) + _q_clock_arc(r, dtemp) + ["    }"]
    L += _clock_pin(r, clock)
    L += ["    pin (D) {", '      direction : "input";', '      nextstate_type : "data";',
          f"      max_transition : {_f(r['max_transition']['D'])};"] + _cap_lines(r["caps"]["D"])
    for kind in ("hold", "setup"):
        L += ["      timing () {", '        related_pin : "CLK";',
              f"        timing_type : {kind}_rising;"]
        L += _table("rise_constraint", ctemp, r["cslews"], r["cslews"], r[f"{kind}_rise"], 8)
        L += _table("fall_constraint", ctemp, r["cslews"], r["cslews"], r[f"{kind}_fall"], 8)
        L += ["      }"]
    return L + ["    }"]


def _cell_div2(r, clock, dtemp, ctemp):
    L = ["    ff (IQ,IQN) {", '      clocked_on : "CLK";', '      next_state : "IQN";', "    }"]
    L += _q_pin_head(r) + _q_clock_arc(r, dtemp) + ["    }"]
    return L + _clock_pin(r, clock)


def _cell_div2_reset(r, clock, dtemp, ctemp):
    L = ["    ff (IQ,IQN) {", '      clear : "!RESET_B";', '      clocked_on : "CLK";',
         '      next_state : "IQN";', "    }"]
    L += _q_pin_head(r) + _q_clock_arc(r, dtemp)
    # RESET_B falling clears Q (Q falls): positive unate, one table the greater of the phases
    L += ["      timing () {", '        related_pin : "RESET_B";',
          "        timing_sense : positive_unate;", "        timing_type : clear;"]
    L += _table("cell_fall", dtemp, r["slews"], r["loads"], r["clear_fall"], 8)
    L += _table("fall_transition", dtemp, r["slews"], r["loads"], r["clear_fall_transition"], 8)
    L += ["      }", "    }"]
    L += _clock_pin(r, clock)
    L += ["    pin (RESET_B) {", '      direction : "input";',
          f"      max_transition : {_f(r['max_transition']['RESET_B'])};"]
    L += _cap_lines(r["caps"]["RESET_B"])
    for kind in ("recovery", "removal"):
        L += ["      timing () {", '        related_pin : "CLK";',
              f"        timing_type : {kind}_rising;"]
        L += _table("rise_constraint", ctemp, r["cslews"], r["cslews"], r[f"{kind}_rise"], 8)
        L += ["      }"]
    return L + ["    }"]


# The cell group's body by the cell's kind (stqa.spec KINDS), and the footprint.
CELL_WRITERS = {"dff": _cell_dff, "div2": _cell_div2, "div2_reset": _cell_div2_reset}
FOOTPRINTS = {"dff": "tspc_dff", "div2": "tspc_div2", "div2_reset": "div2_reset"}


def _kind_notes(kind, r):
    """The header lines that say how the kind's arcs were made."""
    if kind == "dff":
        return [
            f" Setup/hold: bisection on the D-to-CLK offset, {r['bisect_iter']} iterations after "
            f"the bracket ends, load {r['constraint_load_pf']} pF;",
            "   pass = Q reaches the captured value with CLK->Q at most 1.10 x the reference delay,",
            "   no later 50 % crossing, final value within 10 % of the rail; value = smallest passing offset.",
            " TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dynamic operation'."]
    toggle = [" CLK->Q: Q toggles at every rising CLK edge; the bench clocks the cell to a known state "
              "first, and",
              "   cell_rise/rise_transition are from the edge where Q goes 0 -> 1, cell_fall/fall_transition"
              " from the one where it goes 1 -> 0."]
    if kind == "div2":
        return toggle + [
            " No reset: the power-up state is not known; the benches read Q's state from the waveform.",
            " TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dividers'."]
    return toggle + [
        " RESET_B->Q (clear, Q falls): measured with CLK low and with CLK high; each table point is "
        "the greater of the two.",
        f" Recovery/removal of RESET_B's rising edge to CLK: bisection on the offset, {r['bisect_iter']}"
        f" iterations after the bracket ends, load {r['constraint_load_pf']} pF;",
        "   recovery pass = the edge toggles Q (0 -> 1) with CLK->Q at most 1.10 x the reference delay,"
        " no later crossing;",
        "   removal pass = Q stays 0 through the edge (no 50 % crossing, final value within 10 % of 0);"
        " value = smallest passing offset."]


def write_liberty(r, area, prov, spec, cellname, clock):
    """Liberty text of one corner from the characteriser's results dict `r`, the cell's body
    by its kind (CELL_WRITERS). clock: this corner's clock limits {'min_period_ns',
    'min_pulse_width_high_ns', 'min_pulse_width_low_ns', 'source'} from the toggle table
    (char/toggle.py liberty_clock_limits); without them nothing is written."""
    from stqa import spec as stqa_spec
    kind = stqa_spec.require_kind("the Liberty writer (char/liberty.py)", cellname, CELL_WRITERS,
                                  spec)
    corner = r["corner"]
    libname = library_name(spec, corner)
    w = spec["waveform"]
    n_s, n_l = len(r["slews"]), len(r["loads"])
    n_c = len(r["cslews"])
    dtemp = f"stqa_delay_{n_s}x{n_l}"
    ctemp = f"stqa_constraint_{n_c}x{n_c}"
    body = CELL_WRITERS[kind](r, clock, dtemp, ctemp)   # raises before anything without limits
    n_leak = len(r["leakage_states"])
    hdr = [
        "/*",
        f" Library {libname}: cell {cellname}, characterised in ngspice by char/characterise.py.",
        f" Corner {corner}: models {spec['corners'][corner]['models']} section {r['section']}, "
        f"{r['vdd']} V, {r['temp']} C.",
        f" Netlist: {prov['netlist']} (content sha256 {prov['netlist_sha256'][:16]}..., "
        "char/spice.py netlist_digest),",
        f"   made by: {prov['netlist_made_by']}",
        f"   its first line: {prov['netlist_title'].replace('*/', '* /')}",
        f" Source tree: git {prov['git']}; command: {prov['command']}",
        f" Area: {prov['area_source']}.",
        f" Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x "
        f"{w['full_ramp_per_slew']}; delays {w['delay_threshold_pct']} %, slews "
        f"{w['slew_lower_pct']}-{w['slew_upper_pct']} %.",
    ] + _kind_notes(kind, r) + [
        f" Clock limits (CLK min_period, min_pulse_width_high/low): {clock.get('source', '?')}.",
        " Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =",
        "   the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at",
        "   which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).",
        f" Leakage (leakage_power, cell_leakage_power = mean of the {n_leak} states): static power of the",
        "   stopped cell once it has settled: the state's inputs held for "
        f"{_f(r['leakage_settle_us'])} us after it is set,",
        "   power of the supply and the input sources averaged over the last "
        f"{_f(r['leakage_window_us'])} us (char/README.md, 'Leakage').",
        "   Q lost with the clock stopped (Q 10 % of VDD away from its value): "
        + ("; ".join(f"{w} at {v:.4g} us" for w, v in r["leakage_q_lost_us"].items()) or "none")
        + ".",
        "   A state that loses Q keeps its name; its value is the settled power with its inputs held.",
        f" Generated {prov['date']}. Do not edit by hand: `make views` rewrites it.",
        "*/",
    ]
    L = hdr + [
        f"library ({libname}) {{",
        '  comment : "stqa characterisation (ngspice)";',
        f'  date : "{prov["date"]}";',
        '  revision : "1";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {_f(r['slews'][-1])};",
        f"  input_threshold_pct_fall : {w['delay_threshold_pct']};",
        f"  input_threshold_pct_rise : {w['delay_threshold_pct']};",
        "  nom_process : 1;",
        f"  nom_temperature : {_f(r['temp'])};",
        f"  nom_voltage : {_f(r['vdd'])};",
        f"  output_threshold_pct_fall : {w['delay_threshold_pct']};",
        f"  output_threshold_pct_rise : {w['delay_threshold_pct']};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {w['slew_lower_pct']};",
        f"  slew_lower_threshold_pct_rise : {w['slew_lower_pct']};",
        f"  slew_upper_threshold_pct_fall : {w['slew_upper_pct']};",
        f"  slew_upper_threshold_pct_rise : {w['slew_upper_pct']};",
        f"  operating_conditions ({libname}) {{",
        "    process : 1;",
        f"    temperature : {_f(r['temp'])};",
        f"    voltage : {_f(r['vdd'])};",
        "  }",
        f"  default_operating_conditions : {libname};",
        f"  lu_table_template ({ctemp}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{", ".join(_f(x) for x in r["cslews"])}");',
        f'    index_2 ("{", ".join(_f(x) for x in r["cslews"])}");',
        "  }",
        f"  lu_table_template ({dtemp}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(_f(x) for x in r["slews"])}");',
        f'    index_2 ("{", ".join(_f(x) for x in r["loads"])}");',
        "  }",
        f"  cell ({cellname}) {{",
        f"    area : {_area(area)};",
        f'    cell_footprint : "{FOOTPRINTS[kind]}";',
        f"    cell_leakage_power : {_f(r['cell_leakage_power'])};",
    ] + _leakage_groups(r) + body + ["  }", "}", ""]
    return "\n".join(L)
