"""stqa rule family "views agree": a cell's LEF, CDL, Liberty and Verilog views name the same
cells and pins, with the same directions, the same area and the same port order.

Not a per-layout family: it reads view files, not the GDS. check_files(cells, lef, cdl, lib,
verilog) runs the VIEWS_* rules of stqa/rules.yaml over the checked cells (per-cell rules) and
over the files' whole cell lists (VIEWS_CELLS); kit_views() does the same for the kit's library.

Readers: the LEF by stqa/lef.py, the CDL by signoff/lvs.py read_cdl (the project's strict CDL
reader, with each .SUBCKT's *.PININFO), Liberty by char/liberty.py, and the Verilog module
headers and port directions by read_verilog() below (the project had no reader of directions).
A file that is missing or that a reader cannot read raises check.InputError (exit 2).

How a disagreement is reported: for one item (a cell in a list, a pin of a cell, a pin's
direction) each view holds a value. The reference value is the one held by most view kinds
(LEF, CDL, Liberty, Verilog: one vote each; the Liberty files vote as one kind by their own
majority, and abstain when they are split evenly); a tie between kinds goes to the kind first
in KINDS. Every view whose value differs from the reference is one finding naming that view,
so one pin wrong in one Liberty file while the rest agree is one finding, of that file.
"""
import re
from collections import Counter
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import check

KINDS = ("LEF", "CDL", "Liberty", "Verilog")
RULES = ("VIEWS_CELLS", "VIEWS_PINS", "VIEWS_DIRECTION", "VIEWS_AREA", "VIEWS_PORT_ORDER", "VIEWS_SUPPLY")
# the views each rule needs besides the LEF (a rule whose views are not given is not run, and
# the run says so)
NEEDS = {"VIEWS_CELLS": None, "VIEWS_PINS": None, "VIEWS_DIRECTION": None, "VIEWS_AREA": ("Liberty",),
         "VIEWS_PORT_ORDER": ("CDL", "Verilog"), "VIEWS_SUPPLY": None}
# each language's words for a port direction, as one word: input, output, inout
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
CDL_DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
# Liberty: a pin of direction internal is not a port of the cell (the kit's clock-gate cells
# hold one), so it is left out of the comparison
LIBERTY_NOT_A_PORT = "internal"


class VerilogError(ValueError):
    pass


# ---------------------------------------------------------------------------- Verilog reader

_VTOK = re.compile(r'''
    (?P<ws>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<lined>`(?:timescale|default_nettype)\b[^\n]*)
  | (?P<cond>`(?:ifdef|ifndef|elsif)[ \t]+[A-Za-z_][\w$]*)
  | (?P<directive>`(?:else|endif|celldefine|endcelldefine|resetall)\b)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<number>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)
  | (?P<ident>[A-Za-z_][\w$]*)
  | (?P<system>\$[A-Za-z_][\w$]*)
  | (?P<escaped>\\\S+)
  | (?P<punct>[(){}\[\];,.:#@=<>!~&|^+\-*/%?])
''', re.X | re.S)

_DIRS = ("input", "output", "inout")
_NET = ("wire", "reg")
# a port declaration in a module body starts a statement: it follows one of these tokens
_STATEMENT_END = (";", "end", "endspecify", "endcase", "endgenerate")


def _vtokens(text):
    out = []
    pos, line, n = 0, 1, len(text)
    while pos < n:
        m = _VTOK.match(text, pos)
        if not m or m.lastgroup == "open_comment":
            rest = text[pos:].split("\n", 1)[0]
            raise VerilogError(f"line {line}: cannot read {rest!r}")
        kind = m.lastgroup
        if kind not in ("ws", "comment", "lined"):
            out.append((kind, m.group(kind), line))
        line += m.group(0).count("\n")
        pos = m.end()
    return out


class _VReader:
    def __init__(self, text):
        self.toks = _vtokens(text)
        self.i = 0

    def tok(self):
        if self.i < len(self.toks):
            return self.toks[self.i]
        return (None, None, self.toks[-1][2] if self.toks else 0)

    def adv(self):
        self.i += 1

    def name(self, what):
        kind, val, line = self.tok()
        if kind == "escaped":
            raise VerilogError(f"line {line}: escaped name {val} as {what} (not read)")
        if kind != "ident" or val in _DIRS + _NET:
            raise VerilogError(f"line {line}: expected {what}, found {val!r}")
        self.adv()
        return val

    def sep(self, end, where):
        """Read the ',' or `end` after an item of a list; True at `end`."""
        kind, val, line = self.tok()
        self.adv()
        if val == end:
            return True
        if val != ",":
            raise VerilogError(f"line {line}: expected ',' or '{end}' {where}, found {val!r}")
        return False

    def scalar(self, module):
        kind, val, line = self.tok()
        if val == "[":
            raise VerilogError(f"line {line}: ranged (bus) port in module {module} (not read)")
        if val == "signed":
            raise VerilogError(f"line {line}: signed port in module {module} (not read)")


def read_verilog(text):
    """{module: {"ports": [names in header order], "dirs": {name: input|output|inout},
    "line": n}} of a file of cell models. Read: modules (ANSI or plain port lists of scalar
    ports) and the compiler directives `timescale, `celldefine, `endcelldefine,
    `default_nettype, `resetall; conditional compilation only inside a module body and never
    around a port declaration. VerilogError on anything else at the top level (a primitive, a
    `define), a parameter list, a ranged (bus) or signed port, a task or function, a port with
    no direction or two, a direction for a name that is not a port, a module without
    endmodule, a module name given twice."""
    r = _VReader(text)
    mods = {}
    while r.i < len(r.toks):
        kind, val, line = r.tok()
        if kind == "directive" and val in ("`celldefine", "`endcelldefine", "`resetall"):
            r.adv()
            continue
        if kind in ("cond", "directive"):
            raise VerilogError(f"line {line}: {val.split()[0]} outside a module (not read)")
        if kind == "ident" and val == "module":
            r.adv()
            name = r.name("a module name")
            if name in mods:
                raise VerilogError(f"line {line}: module {name} twice")
            mods[name] = _module(r, name, line)
            continue
        raise VerilogError(f"line {line}: {val!r} at the top level (only modules and compiler directives are read)")
    return mods


def _header(r, name, ports, dirs):
    """The port list of a module header; returns whether it is ANSI (directions in it)."""
    kind, val, line = r.tok()
    if val == "#":
        raise VerilogError(f"line {line}: parameter list of module {name} (not read)")
    ansi = False
    if val == "(":
        r.adv()
        if r.tok()[1] == ")":
            r.adv()
        else:
            ansi = None
            cur = None
            while True:
                kind, val, line = r.tok()
                has_dir = kind == "ident" and val in _DIRS
                if ansi is None:
                    ansi = has_dir
                elif has_dir and not ansi:
                    raise VerilogError(f"line {line}: module {name} mixes plain and ANSI port items")
                if has_dir:
                    cur = val
                    r.adv()
                    if r.tok()[1] in _NET:
                        r.adv()
                r.scalar(name)
                p = r.name(f"a port name of module {name}")
                if p in ports:
                    raise VerilogError(f"line {line}: port {p} twice in module {name}")
                ports.append(p)
                if ansi:
                    dirs[p] = cur
                if r.sep(")", f"in the ports of module {name}"):
                    break
    kind, val, line = r.tok()
    if val != ";":
        raise VerilogError(f"line {line}: expected ';' after the header of module {name}, found {val!r}")
    r.adv()
    return ansi


def _module(r, name, line0):
    """One module from its header to endmodule."""
    ports, dirs = [], {}
    ansi = _header(r, name, ports, dirs)
    prev = ";"
    depth = 0
    while True:
        kind, val, line = r.tok()
        if kind is None:
            raise VerilogError(f"module {name} has no endmodule")
        if kind == "ident" and val == "endmodule":
            r.adv()
            break
        if kind == "ident" and val in ("module", "macromodule", "primitive"):
            raise VerilogError(f"line {line}: {val} inside module {name}")
        if kind == "ident" and val in ("task", "function"):
            raise VerilogError(f"line {line}: {val} in module {name} (not read)")
        if kind == "cond":
            depth += 1
            r.adv()
            continue
        if kind == "directive":
            if val == "`endif":
                depth -= 1
            if depth < 0 or (val == "`else" and depth == 0):
                raise VerilogError(f"line {line}: {val} without `ifdef in module {name}")
            if val in ("`celldefine", "`endcelldefine"):
                raise VerilogError(f"line {line}: {val} inside module {name}")
            r.adv()
            continue
        if kind == "ident" and val in _DIRS:
            if ansi:
                raise VerilogError(f"line {line}: module {name} has an ANSI port list and a body declaration '{val}'")
            if prev not in _STATEMENT_END:
                raise VerilogError(f"line {line}: '{val}' inside a statement of module {name}")
            if depth:
                raise VerilogError(f"line {line}: port declaration inside `ifdef in module {name} (not read)")
            r.adv()
            if r.tok()[1] in _NET:
                r.adv()
            while True:
                r.scalar(name)
                p = r.name(f"a port name after '{val}'")
                if p not in ports:
                    raise VerilogError(f"line {line}: {val} {p}: not a port of module {name}")
                if p in dirs:
                    raise VerilogError(f"line {line}: {p} given a direction twice in module {name}")
                dirs[p] = val
                if r.sep(";", "after a port name"):
                    break
            prev = ";"
            continue
        prev = val
        r.adv()
    if depth:
        raise VerilogError(f"module {name}: `ifdef without `endif")
    missing = [p for p in ports if p not in dirs]
    if missing:
        raise VerilogError(f"module {name}: port(s) {', '.join(missing)} have no direction")
    return {"ports": ports, "dirs": dirs, "line": line0}


# ---------------------------------------------------------------------------- views

@dataclass
class ViewCell:
    file: str            # the file holding the cell (label)
    pins: dict           # port name -> direction (input/output/inout, or what the view says)
    raw: dict            # port name -> the view's own word for its direction (None: none given)
    order: list = None   # port order (CDL .SUBCKT line, Verilog header)
    area: object = None  # Liberty: the area attribute as written; LEF: (w, h) of SIZE
    notes: list = field(default_factory=list)   # (pin, what): CDL *.PININFO names not on the line


@dataclass
class View:
    kind: str
    label: str                    # e.g. "Liberty:stqa_typ_1p20V_27C.lib" or "CDL:a.cdl,b.cdl"
    cells: dict                   # name -> ViewCell

    def at(self, cell):
        """The view's label for a cell: the file that holds it (CDL, Verilog: one of several)."""
        vc = self.cells.get(cell)
        return f"{self.kind}:{vc.file}" if vc is not None else self.label


def _labels(paths):
    """File names for labels: the base name, or the path where two base names are equal."""
    names = [Path(p).name for p in paths]
    return [n if names.count(n) == 1 else str(p) for n, p in zip(names, paths)]


def _files_label(kind, names):
    if len(names) <= 2:
        return f"{kind}:{','.join(names)}"
    return f"{kind}:{len(names)} files"


def _read_file(path, kind, read, error):
    """read(text) of a view file; a missing file or one read cannot read (it raises error) is an
    input error."""
    if not Path(path).is_file():
        raise check.InputError(f"{kind} file not found: {path}")
    try:
        return read(Path(path).read_text())
    except (error, UnicodeDecodeError) as e:
        raise check.InputError(f"cannot read {kind} {path}: {e}") from None


def lef_view(path, lib=None):
    lib = lib if lib is not None else check.read_lef(path)
    name = _labels([path])[0]
    cells = {}
    for m in lib.macros.values():
        raw = {p.name: p.direction for p in m.pins.values()}
        pins = {p: (LEF_DIRECTIONS.get(d, d) if d else "no DIRECTION") for p, d in raw.items()}
        cells[m.name] = ViewCell(name, pins, raw, area=m.size)
    return View("LEF", f"LEF:{name}", cells)


def _each_cell(paths, kind, read, error, unit):
    """(file label, cell name, what read(text) gives for it) of every cell of the files of one
    view kind, in file order. A missing or unreadable file (read raises error), a file with no
    cell, or a cell in two files is an input error; unit names a cell in that language."""
    where = {}
    for path, fname in zip(paths, _labels(paths)):
        got = _read_file(path, kind, read, error)
        if not got:
            raise check.InputError(f"{kind} {path} holds no {unit}")
        for n, x in got.items():
            if n in where:
                raise check.InputError(f"{kind}: {unit} {n} in {where[n]} and in {fname}")
            where[n] = fname
            yield fname, n, x


def cdl_view(paths):
    from signoff import lvs
    cells = {}
    for fname, n, s in _each_cell(paths, "CDL", lvs.read_cdl, lvs.CdlError, ".SUBCKT"):
        info = s["pininfo"]
        if info is None:
            raw = {p: None for p in s["ports"]}
            pins = {p: "no *.PININFO line" for p in s["ports"]}
        else:
            raw = {p: info.get(p) for p in s["ports"]}
            pins = {p: CDL_DIRECTIONS[c] if c else "no *.PININFO entry" for p, c in raw.items()}
        notes = [p for p in (info or {}) if p not in s["ports"]]
        cells[n] = ViewCell(fname, pins, raw, order=list(s["ports"]), notes=notes)
    return View("CDL", _files_label("CDL", _labels(paths)), cells)


def liberty_view(path, label):
    from char import liberty
    lib = _read_file(path, "Liberty", liberty.parse, liberty.LibertyError)
    cells = {}
    try:
        for c in lib.sub("cell"):
            if len(c.args) != 1:
                raise check.InputError(f"Liberty {path}: cell group line {c.line} names {len(c.args)} cells")
            n = c.args[0]
            if n in cells:
                raise check.InputError(f"Liberty {path}: cell {n} twice")
            pins, raw = {}, {}
            for g in c.groups:
                if g.name in ("bus", "bundle"):
                    raise check.InputError(f"Liberty {path}: cell {n} has a {g.name} group (not read)")
                if g.name not in ("pin", "pg_pin"):
                    continue
                for p in g.args:
                    if p in raw:
                        raise check.InputError(f"Liberty {path}: cell {n} pin {p} twice")
                    if g.name == "pg_pin":
                        raw[p] = "pg_pin"
                        pins[p] = "pg_pin"
                        continue
                    d = g.attr("direction")
                    if d == LIBERTY_NOT_A_PORT:
                        continue
                    raw[p] = d
                    pins[p] = d if d is not None else "no direction"
            cells[n] = ViewCell(label, pins, raw, area=c.attr("area"))
    except liberty.LibertyError as e:
        raise check.InputError(f"cannot read Liberty {path}: {e}") from None
    if not cells:
        raise check.InputError(f"Liberty {path} holds no cell")
    return View("Liberty", f"Liberty:{label}", cells)


def verilog_view(paths):
    cells = {}
    for fname, n, m in _each_cell(paths, "Verilog", read_verilog, VerilogError, "module"):
        cells[n] = ViewCell(fname, dict(m["dirs"]), dict(m["dirs"]), order=list(m["ports"]))
    return View("Verilog", _files_label("Verilog", _labels(paths)), cells)


def read_views(lef, cdl=(), lib=(), verilog=(), lef_lib=None):
    """[View] in KINDS order: the LEF, the CDL files as one view, each Liberty file, the
    Verilog files as one view (none for a kind not given)."""
    views = [lef_view(lef, lef_lib)]
    if cdl:
        views.append(cdl_view(list(cdl)))
    for p, label in zip(lib, _labels(list(lib))):
        views.append(liberty_view(p, label))
    if verilog:
        views.append(verilog_view(list(verilog)))
    return views


# ---------------------------------------------------------------------------- judging

def reference(values):
    """values: [(View, value)]. The value most view kinds hold (see the module text)."""
    by_kind = {}
    for v, val in values:
        by_kind.setdefault(v.kind, Counter())[val] += 1
    votes = Counter()
    kind_vote = {}
    for kind, c in by_kind.items():
        top = c.most_common()
        if len(top) > 1 and top[0][1] == top[1][1]:
            continue   # the kind's own files are split evenly: it abstains
        votes[top[0][0]] += 1
        kind_vote[kind] = top[0][0]
    if not votes:
        return values[0][1]
    best = max(votes.values())
    tied = [val for val, n in votes.items() if n == best]
    if len(tied) == 1:
        return tied[0]
    for kind in KINDS:
        if kind_vote.get(kind) in tied:
            return kind_vote[kind]
    return tied[0]


def _names(views, n_lib):
    """Short text naming a set of views (the Liberty files counted when several)."""
    out = []
    for kind in KINDS:
        vs = [v for v in views if v.kind == kind]
        if not vs:
            continue
        if kind != "Liberty" or n_lib == 1:
            out.append(kind)
        elif len(vs) == n_lib:
            out.append(f"Liberty (all {n_lib})")
        elif len(vs) <= 2:
            out.append(", ".join(v.label for v in vs))
        else:
            out.append(f"{len(vs)} of {n_lib} Liberty")
    return ", ".join(out) or "no other view"


def _judge(values):
    """[(view, value, reference, agreeing views)] of the views that differ from the reference."""
    if not values:
        return []
    ref = reference(values)
    agree = [v for v, val in values if val == ref]
    return [(v, val, ref, agree) for v, val in values if val != ref]


def _dec(x):
    return Decimal(repr(x)) if isinstance(x, float) else Decimal(str(x))


def check_views(views, cells, ctx, find):
    """Run the VIEWS_* rules. views: read_views(); cells: the checked cell names (each must be a
    LEF MACRO); find(rule, cell, item, measured, limit). Returns the rule ids not run (their
    views not given)."""
    kinds = {v.kind for v in views}
    not_run = [r for r in RULES if NEEDS[r] and not set(NEEDS[r]) <= kinds]
    others = [v for v in views if v.kind != "LEF"]
    if not others:
        return list(RULES)
    n_lib = sum(1 for v in views if v.kind == "Liberty")
    supplies = (ctx.power, ctx.ground)
    lef = views[0]

    # VIEWS_CELLS: every file's cell list
    all_cells = []
    for v in views:
        all_cells += [n for n in v.cells if n not in all_cells]
    for n in all_cells:
        for v, val, ref, agree in _judge([(v, n in v.cells) for v in views]):
            have = [w for w in views if n in w.cells]
            lack = [w for w in views if n not in w.cells]
            find("VIEWS_CELLS", n, v.at(n),
                 f"not in {v.at(n)} (in {_names(have, n_lib)})" if not val
                 else f"in {v.at(n)}, not in {_names(lack, n_lib)}",
                 f"{'listed' if ref else 'not listed'}, as in {_names(agree, n_lib)}")

    for n in cells:
        if n not in lef.cells:
            raise check.InputError(f"cell {n} has no MACRO in the LEF {lef.label}")
        vs = [v for v in views if n in v.cells]
        # VIEWS_PINS: the signal pins
        pins = []
        for v in vs:
            pins += [p for p in v.cells[n].pins if p not in supplies and p not in pins]
        for p in pins:
            for v, val, ref, agree in _judge([(v, p in v.cells[n].pins) for v in vs]):
                find("VIEWS_PINS", n, f"{p} {v.at(n)}",
                     f"{'extra in' if val else 'missing from'} {v.at(n)}",
                     f"{'a pin' if ref else 'no pin'}, as in {_names(agree, n_lib)}")
        for v in vs:
            for p in v.cells[n].notes:
                find("VIEWS_PINS", n, f"{p} {v.at(n)} *.PININFO", "in *.PININFO, not a .SUBCKT port",
                     "*.PININFO names .SUBCKT ports only")
        # VIEWS_DIRECTION: each signal pin's direction in the views that hold it
        for p in pins:
            vals = [(v, v.cells[n].pins[p]) for v in vs if p in v.cells[n].pins]
            for v, val, ref, agree in _judge(vals):
                find("VIEWS_DIRECTION", n, f"{p} {v.at(n)}", f"{val} in {v.at(n)}",
                     f"{ref}, as in {_names(agree, n_lib)}")
        # VIEWS_AREA: each Liberty file's area against the LEF SIZE
        tol = _dec(ctx.value("VIEWS_AREA"))
        size = lef.cells[n].area
        for v in vs:
            if v.kind != "Liberty":
                continue
            a = v.cells[n].area
            if size is None:
                find("VIEWS_AREA", n, v.at(n), "not measured: the LEF MACRO has no SIZE", f"+-{tol}")
                continue
            if a is None:
                find("VIEWS_AREA", n, v.at(n), "no area attribute", f"+-{tol}")
                continue
            try:
                da = Decimal(a)
            except InvalidOperation:
                raise check.InputError(f"{v.label}: cell {n} area {a!r} is not a number") from None
            wh = _dec(size[0]) * _dec(size[1])
            d = da - wh
            if abs(d) > tol:
                find("VIEWS_AREA", n, v.at(n), f"Liberty {a} - LEF SIZE {size[0]} x {size[1]} = {d:+}",
                     f"+-{tol}")
        # VIEWS_PORT_ORDER: the CDL .SUBCKT order (supplies aside) against the Verilog header
        c = next((v for v in vs if v.kind == "CDL"), None)
        m = next((v for v in vs if v.kind == "Verilog"), None)
        if c is not None and m is not None:
            co, mo = c.cells[n].order, m.cells[n].order
            a = [p for p in co if p not in supplies and p in mo]
            b = [p for p in mo if p not in supplies and p in co]
            if a != b:
                find("VIEWS_PORT_ORDER", n, f"{c.at(n)} {m.at(n)}",
                     f"CDL {' '.join(a)}; Verilog {' '.join(b)}", "the same order")
        # VIEWS_SUPPLY: the supply nets in each view as the kit's views hold them
        want = ctx.value("VIEWS_SUPPLY")
        for net in supplies:
            for v in vs:
                w = want[v.kind]
                raw = v.cells[n].raw
                if w == "absent":
                    if net in raw:
                        how = "pg_pin" if raw[net] == "pg_pin" else f"a port ({raw[net]})"
                        find("VIEWS_SUPPLY", n, f"{net} {v.at(n)}", f"{how} in {v.at(n)}", "absent")
                elif net not in raw:
                    find("VIEWS_SUPPLY", n, f"{net} {v.at(n)}", f"absent from {v.at(n)}", f"a port, {w}")
                elif raw[net] != w:
                    find("VIEWS_SUPPLY", n, f"{net} {v.at(n)}", f"{raw[net] or 'no direction'} in {v.at(n)}",
                         f"a port, {w}")
    return not_run


def check_files(cells, lef, cdl=(), lib=(), verilog=(), ctx=None, spec_path=None, rules_path=check.RULES_FILE):
    """The VIEWS_* rules over the given view files: (findings, a line saying what was compared
    and which rules were not run). cells: the checked cells (each a MACRO of the LEF)."""
    if ctx is None:
        from . import spec as speclib
        try:
            spec = speclib.load(spec_path) if spec_path else speclib.load()
        except OSError as e:
            raise check.InputError(f"cannot read the specification {spec_path}: {e}") from None
        ctx = check.Context(None, rules_path, spec=spec)   # the view rules use no database unit
    views = read_views(lef, cdl, lib, verilog)
    F = []

    def find(rule, cell, item, measured, limit):
        F.append(check.Finding(rule, cell, item, str(measured), str(limit)))
    not_run = check_views(views, cells, ctx, find)
    note = "views compared: " + "; ".join(v.label for v in views)
    if not_run:
        note += "; rules not run (their views not given): " + " ".join(not_run)
    return F, note


def kit_views(kl, cells, ctx):
    """The VIEWS_* rules over the kit's library kl (check.kit_library(): its LEF, CDL, Verilog
    and every Liberty file under libs.ref/<lib>): (findings, the list of files read)."""
    libs = sorted((kl.dir / "lib").glob("*.lib"))
    if not libs:
        raise check.InputError(f"no Liberty file under {kl.dir / 'lib'}")
    files = dict(lef=kl.file("lef"), cdl=[kl.file("cdl")], lib=libs, verilog=[kl.file("verilog")])
    F, note = check_files(cells, files["lef"], files["cdl"], files["lib"], files["verilog"], ctx=ctx)
    return F, files
