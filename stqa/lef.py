"""Reading of cell-library LEF (the subset the kit's sg13g2_stdcell.lef and stqa.lef use).

parse(text) / read(path) return a Library with .macros {name: Macro}, .sites {name: (w, h)} and
.layers {name: Layer} (the LAYER statements of a technology LEF: TYPE, DIRECTION, PITCH, OFFSET,
WIDTH; its other statements are read up to their ';' and not kept).
Anything it cannot read raises LefError: an unterminated block, an END with the wrong name, a
statement without its ';', a number that is not a number, a statement it does not know inside a
MACRO, PIN, PORT or OBS, a LAYER statement it keeps given twice or with the wrong number of words.
Top-level blocks that a cell LEF does not need (VIA, VIARULE, SPACING, NONDEFAULTRULE, UNITS,
PROPERTYDEFINITIONS) are read up to their END and ignored; the keywords VIA and VIARULE are
matched in any case (the kit's technology LEF writes "Via" and "ViaRULE").
"""
from dataclasses import dataclass, field


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    shape: str = None
    antenna_gate: dict = field(default_factory=dict)   # ANTENNAGATEAREA: {LEF layer: um2}
    antenna_diff: dict = field(default_factory=dict)   # ANTENNADIFFAREA: {LEF layer: um2}
    # list of (layer, (x1, y1, x2, y2)) in um, as written
    rects: list = field(default_factory=list)
    polygons: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    cls: list = None
    origin: tuple = None
    foreign: tuple = None          # (name, x, y)
    size: tuple = None             # (w, h)
    symmetry: list = None
    site: str = None
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)   # (layer, rect)
    obs_polygons: list = field(default_factory=list)


@dataclass
class Layer:
    name: str
    type: str = None
    direction: str = None          # HORIZONTAL, VERTICAL, DIAG45 or DIAG135
    pitch: tuple = None            # (x, y) in um; a single PITCH value gives (v, v)
    offset: tuple = None           # (x, y) in um; a single OFFSET value gives (v, v)
    width: float = None


@dataclass
class Library:
    macros: dict = field(default_factory=dict)
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)


def _tokens(text):
    toks = []
    for lineno, line in enumerate(text.splitlines(), 1):
        i, n = 0, len(line)
        while i < n:
            c = line[i]
            if c.isspace():
                i += 1
            elif c == "#":
                break
            elif c == '"':
                j = line.find('"', i + 1)
                if j < 0:
                    raise LefError(f"line {lineno}: unterminated string")
                toks.append((line[i:j + 1], lineno))
                i = j + 1
            else:
                j = i
                while j < n and not line[j].isspace():
                    j += 1
                tok = line[i:j]
                # a ';' glued to a word is a separate token
                if tok.endswith(";") and len(tok) > 1:
                    toks.append((tok[:-1], lineno))
                    toks.append((";", lineno))
                else:
                    toks.append((tok, lineno))
                i = j
    return toks


class _Reader:
    def __init__(self, text):
        self.toks = _tokens(text)
        self.i = 0

    def eof(self):
        return self.i >= len(self.toks)

    def peek(self):
        if self.eof():
            raise LefError("unexpected end of file")
        return self.toks[self.i][0]

    def line(self):
        if self.eof():
            return self.toks[-1][1] if self.toks else 0
        return self.toks[self.i][1]

    def next(self):
        t = self.peek()
        self.i += 1
        return t

    def statement(self):
        """Tokens up to ';' (consumed, not returned)."""
        out = []
        start = self.line()
        while True:
            if self.eof():
                raise LefError(f"line {start}: statement without ';'")
            t = self.next()
            if t == ";":
                return out
            if t in ("END", "MACRO", "PIN", "PORT", "OBS") and out:
                raise LefError(f"line {self.line()}: statement without ';' before {t}")
            out.append(t)

    def number(self, t):
        try:
            return float(t)
        except ValueError:
            raise LefError(f"line {self.line()}: '{t}' is not a number") from None

    def end(self, name):
        start = self.line()
        t = self.next()
        if t != "END":
            raise LefError(f"line {start}: expected END {name}, found '{t}'")
        if name is not None:
            got = self.next()
            if got != name:
                raise LefError(f"line {start}: END {got} closes block {name}")

    def skip_block(self, name):
        """Skip a top-level block up to 'END name'."""
        start = self.line()
        while True:
            if self.eof():
                raise LefError(f"line {start}: block {name} has no END")
            t = self.next()
            if t == "END" and not self.eof() and self.peek() == name:
                self.next()
                return


_SKIP_NAMED = {"VIA", "VIARULE", "NONDEFAULTRULE"}
_DIRECTIONS = ("HORIZONTAL", "VERTICAL", "DIAG45", "DIAG135")
_SKIP_PLAIN = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
_PIN_SKIP = ("ANTENNA", "NETEXPR", "TAPERRULE", "MUSTJOIN", "SUPPLYSENSITIVITY",
             "GROUNDSENSITIVITY", "PROPERTY", "CAPACITANCE")


def _geometry(r, what):
    """PORT/OBS body up to its END: returns ([(layer, rect)], [(layer, pts)])."""
    rects, polys = [], []
    layer = None
    while True:
        t = r.peek()
        if t == "END":
            r.next()
            return rects, polys
        st = r.statement()
        kw = st[0]
        if kw == "LAYER":
            if len(st) < 2:
                raise LefError(f"line {r.line()}: LAYER without a name in {what}")
            layer = st[1]
        elif kw in ("RECT", "POLYGON"):
            if layer is None:
                raise LefError(f"line {r.line()}: {kw} before LAYER in {what}")
            args = st[1:]
            if args and args[0] == "MASK":
                args = args[2:]
            nums = [r.number(a) for a in args]
            if kw == "RECT":
                if len(nums) != 4:
                    raise LefError(f"line {r.line()}: RECT needs 4 numbers in {what}")
                x1, y1, x2, y2 = nums
                rects.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            else:
                if len(nums) < 6 or len(nums) % 2:
                    raise LefError(f"line {r.line()}: POLYGON needs pairs of numbers in {what}")
                polys.append((layer, list(zip(nums[0::2], nums[1::2]))))
        else:
            raise LefError(f"line {r.line()}: '{kw}' not understood in {what}")


def _pin(r, name):
    pin = Pin(name)
    while True:
        t = r.peek()
        if t == "END":
            r.end(name)
            return pin
        if t == "PORT":
            r.next()
            rects, polys = _geometry(r, f"PIN {name} PORT")
            pin.rects += rects
            pin.polygons += polys
            continue
        st = r.statement()
        kw = st[0]
        if kw in ("DIRECTION", "USE", "SHAPE"):
            if len(st) != 2:
                raise LefError(f"line {r.line()}: {kw} takes one word in PIN {name}")
            setattr(pin, kw.lower(), st[1])
        elif kw in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            if len(st) not in (2, 4) or (len(st) == 4 and st[2] != "LAYER"):
                raise LefError(f"line {r.line()}: {kw} needs 'value [LAYER name]' in PIN {name}")
            d = pin.antenna_gate if kw == "ANTENNAGATEAREA" else pin.antenna_diff
            lay = st[3] if len(st) == 4 else None
            if lay in d:
                raise LefError(f"line {r.line()}: {kw} twice for layer {lay} in PIN {name}")
            d[lay] = r.number(st[1])
        elif kw.startswith(_PIN_SKIP):
            pass
        else:
            raise LefError(f"line {r.line()}: '{kw}' not understood in PIN {name}")


def _macro(r, name):
    m = Macro(name)
    while True:
        t = r.peek()
        if t == "END":
            r.end(name)
            return m
        if t == "PIN":
            r.next()
            pname = r.next()
            if pname in m.pins:
                raise LefError(f"line {r.line()}: PIN {pname} twice in MACRO {name}")
            m.pins[pname] = _pin(r, pname)
            continue
        if t == "OBS":
            r.next()
            rects, polys = _geometry(r, f"MACRO {name} OBS")
            m.obs += rects
            m.obs_polygons += polys
            continue
        st = r.statement()
        kw, args = st[0], st[1:]
        if kw == "CLASS":
            m.cls = args
        elif kw == "ORIGIN":
            if len(args) != 2:
                raise LefError(f"line {r.line()}: ORIGIN needs x y in MACRO {name}")
            m.origin = tuple(r.number(a) for a in args)
        elif kw == "FOREIGN":
            if len(args) not in (1, 3, 4):
                raise LefError(f"line {r.line()}: FOREIGN needs a name [x y] in MACRO {name}")
            xy = tuple(r.number(a) for a in args[1:3]) if len(args) >= 3 else (0.0, 0.0)
            m.foreign = (args[0],) + xy
        elif kw == "SIZE":
            if len(args) != 3 or args[1] != "BY":
                raise LefError(f"line {r.line()}: SIZE needs 'w BY h' in MACRO {name}")
            m.size = (r.number(args[0]), r.number(args[2]))
        elif kw == "SYMMETRY":
            m.symmetry = args
        elif kw == "SITE":
            if len(args) < 1:
                raise LefError(f"line {r.line()}: SITE needs a name in MACRO {name}")
            m.site = args[0]
        elif kw in ("PROPERTY", "SOURCE", "EEQ", "LEQ", "FIXEDMASK", "DENSITY"):
            pass
        else:
            raise LefError(f"line {r.line()}: '{kw}' not understood in MACRO {name}")


def _site(r, name):
    size = None
    while True:
        if r.peek() == "END":
            r.end(name)
            return size
        st = r.statement()
        if st[0] == "SIZE":
            if len(st) != 4 or st[2] != "BY":
                raise LefError(f"line {r.line()}: SIZE needs 'w BY h' in SITE {name}")
            size = (r.number(st[1]), r.number(st[3]))


def _layer(r, name):
    """LAYER body up to 'END name': TYPE, DIRECTION, PITCH, OFFSET and WIDTH are kept (each at
    most once, with its number of words checked); other statements are read to ';'."""
    lay = Layer(name)
    while True:
        if r.peek() == "END":
            r.end(name)
            return lay
        st = r.statement()
        if not st:
            raise LefError(f"line {r.line()}: empty statement in LAYER {name}")
        kw, args = st[0], st[1:]
        if kw not in ("TYPE", "DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            continue
        attr = kw.lower()
        if getattr(lay, attr) is not None:
            raise LefError(f"line {r.line()}: {kw} twice in LAYER {name}")
        if kw in ("TYPE", "DIRECTION"):
            if len(args) != 1:
                raise LefError(f"line {r.line()}: {kw} takes one word in LAYER {name}")
            if kw == "DIRECTION" and args[0] not in _DIRECTIONS:
                raise LefError(f"line {r.line()}: DIRECTION {args[0]} is not one of {', '.join(_DIRECTIONS)} "
                               f"in LAYER {name}")
            setattr(lay, attr, args[0])
        elif kw == "WIDTH":
            if len(args) != 1:
                raise LefError(f"line {r.line()}: WIDTH takes one number in LAYER {name}")
            lay.width = r.number(args[0])
        else:
            if len(args) not in (1, 2):
                raise LefError(f"line {r.line()}: {kw} takes one number or x y in LAYER {name}")
            v = [r.number(a) for a in args]
            setattr(lay, attr, (v[0], v[-1]))


def parse(text):
    r = _Reader(text)
    lib = Library()
    if not r.toks:
        raise LefError("empty LEF")
    while not r.eof():
        t = r.next()
        if t == "MACRO":
            name = r.next()
            if name in lib.macros:
                raise LefError(f"line {r.line()}: MACRO {name} twice")
            lib.macros[name] = _macro(r, name)
        elif t == "SITE":
            name = r.next()
            lib.sites[name] = _site(r, name)
        elif t == "LAYER":
            name = r.next()
            if name in lib.layers:
                raise LefError(f"line {r.line()}: LAYER {name} twice")
            lib.layers[name] = _layer(r, name)
        elif t.upper() in _SKIP_NAMED:
            r.skip_block(r.next())
        elif t in _SKIP_PLAIN:
            r.skip_block(t)
        elif t == "END":
            if r.eof() or r.next() != "LIBRARY":
                raise LefError(f"line {r.line()}: stray END")
            if not r.eof():
                raise LefError(f"line {r.line()}: text after END LIBRARY")
        elif t in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                   "MANUFACTURINGGRID", "CLEARANCEMEASURE", "USEMINSPACING", "FIXEDMASK"):
            r.i -= 1
            r.statement()
        else:
            raise LefError(f"line {r.line()}: '{t}' not understood at top level")
    return lib


def read(path):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except UnicodeDecodeError as e:
        raise LefError(f"{path}: not a text LEF ({e})") from None
    try:
        return parse(text)
    except LefError as e:
        raise LefError(f"{path}: {e}") from None
