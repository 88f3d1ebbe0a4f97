"""stqa row-fit checks: does a cell drop into a sg13g2_stdcell row beside the kit's cells?

Every figure judged comes from the rule table stqa/rules.yaml (load_rules()); the GDS layers
too. Net names come from spec/spec.yaml (supply.power_net / supply.ground_net).

check_cell(layout, cell_name, macro, ctx, entry) returns a list of Finding. A rule that cannot
be measured (no prBoundary, no rail) is reported as a finding with the reason as its measured
value: it never passes silently. The row, rail and LEF rules are here; each further rule family
is a module of stqa/families/ (FAMILIES below) with a function check(cv, ctx, find).
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml
import klayout.db as db

from . import lef as leflib
from . import spec as speclib

RULES_FILE = Path(__file__).resolve().parent / "rules.yaml"


class InputError(RuntimeError):
    """An input the checker cannot read (exit 2)."""


@dataclass
class Finding:
    rule: str
    cell: str
    item: str
    measured: str
    limit: str
    # where the finding is, in um in the cell's coordinates: [(x1, y1, x2, y2), ...]; empty when
    # the finding has no place (a LEF keyword); the marker database then marks the prBoundary
    boxes: list = field(default_factory=list)

    def line(self):
        return f"FINDING {self.rule} {self.cell} [{self.item}] measured {self.measured} limit {self.limit}"


def load_rules(path=RULES_FILE):
    with open(path) as f:
        table = yaml.safe_load(f)
    rules = {}
    for row in table["rules"]:
        for key in ("id", "value", "unit", "checks", "source"):
            if key not in row:
                raise InputError(f"{path}: rule {row.get('id', '?')} has no '{key}'")
        if row["id"] in rules:
            raise InputError(f"{path}: rule {row['id']} twice")
        rules[row["id"]] = row
    return table, rules


class Context:
    """Rule values, layers and net names, converted once for a layout's database unit."""

    def __init__(self, dbu, rules_path=RULES_FILE, spec=None):
        self.table, self.rules = load_rules(rules_path)
        spec = spec if spec is not None else speclib.load()
        try:
            self.power = spec["supply"]["power_net"]
            self.ground = spec["supply"]["ground_net"]
        except (KeyError, TypeError):
            raise InputError("spec/spec.yaml has no supply.power_net / supply.ground_net") from None
        self.dbu = dbu
        lay = self.table["layers"]
        self.l_boundary = tuple(lay["boundary"]["layer"])
        self.l_m1 = tuple(lay["metal1"]["layer"])
        self.l_pin = tuple(lay["metal1_pin"]["layer"])
        self.l_text = tuple(lay["metal1_text"]["layer"])
        self.lef_m1 = self.table["lef_metal1"]
        self.lef_m2 = self.table["lef_metal2"]

    def layer(self, key):
        """(layer, datatype) of a layers: entry of the rule table; an unknown key is an error."""
        try:
            return tuple(self.table["layers"][key]["layer"])
        except KeyError:
            raise InputError(f"rule table has no layer '{key}'") from None

    def value(self, rid):
        return self.rules[rid]["value"]

    def to_dbu(self, um):
        """Rule or LEF length in um -> integer database units; None if not on the unit."""
        q = um / self.dbu
        n = round(q)
        if abs(q - n) > 1e-6:
            return None
        return n

    def rule_dbu(self, rid, key=None):
        """A length of the rule table in database units: the row's value, or (key) one named
        value of a row whose value is a mapping. A value that is not a length on the database
        unit is an input error."""
        v = self.value(rid)
        if key is not None:
            if not isinstance(v, dict) or key not in v:
                raise InputError(f"rule {rid} value has no '{key}'")
            v = v[key]
        try:
            n = self.to_dbu(float(v))
        except (TypeError, ValueError):
            n = None
        if n is None:
            raise InputError(f"rule {rid} value {v} is not on the layout's database unit {self.dbu}")
        return n

    def um(self, n):
        """A length in database units (int or float) as um text: at most 4 decimals, no
        trailing zeros; None as n/a."""
        return f"{n * self.dbu:.4f}".rstrip("0").rstrip(".") if n is not None else "n/a"

    def um_point(self, pt):
        """A point in database units as '(x, y)' in um."""
        return f"({self.um(pt.x)}, {self.um(pt.y)})"

    def um_box(self, box):
        """A box in database units as '(left,bottom;right,top)' in um."""
        return f"({self.um(box.left)},{self.um(box.bottom)};{self.um(box.right)},{self.um(box.top)})"


# the file name extension of a view of the kit's standard-cell library (libs.ref/<lib>/<view>/)
_VIEW_EXT = {"gds": "gds", "lef": "lef", "cdl": "cdl", "verilog": "v"}


@dataclass
class KitLibrary:
    """The rule table's standard-cell library (kit_stdcell) in the process kit, read in place."""
    root: Path       # the process kit under $PDK_ROOT
    name: str        # the library's name
    table: dict      # the rule table

    @property
    def dir(self):
        return self.root / "libs.ref" / self.name

    def file(self, view, name=None):
        """A file of one view folder of the library (gds, lef, cdl, lib, verilog): `name`, or
        the library's own file of that view (<lib>.gds, <lib>.lef, <lib>.cdl, <lib>.v)."""
        return self.dir / view / (name or f"{self.name}.{_VIEW_EXT[view]}")


def kit_library(kit=None, table=None):
    """The rule table's (default stqa/rules.yaml) standard-cell library in the process kit named
    `kit` (default: the specification's kit.name) under $PDK_ROOT. An unknown kit, or one that
    is not the rule table's, is an input error."""
    if table is None:
        table, _ = load_rules()
    name = kit or speclib.load()["kit"]["name"]
    try:
        root = speclib.kit_root(name)
    except speclib.KitError as e:
        raise InputError(f"unknown kit '{name}': {e}") from None
    if name != table["kit"]:
        raise InputError(f"the stqa rule table is for kit '{table['kit']}', not '{name}'")
    return KitLibrary(root, table["kit_stdcell"], table)


def read_gds(path):
    p = Path(path)
    if not p.is_file():
        raise InputError(f"GDS file not found: {path}")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as e:  # KLayout raises RuntimeError on a garbled stream
        raise InputError(f"cannot read GDS {path}: {e}") from None
    if not list(ly.each_cell()):
        raise InputError(f"GDS {path} holds no cell")
    return ly


def read_lef(path):
    if not Path(path).is_file():
        raise InputError(f"LEF file not found: {path}")
    try:
        return leflib.read(path)
    except leflib.LefError as e:
        raise InputError(f"cannot read LEF {e}") from None


# ---------------------------------------------------------------------------- geometry functions

def _region(layout, cell, lnum):
    li = layout.find_layer(*lnum)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _shapes(layout, cell, lnum):
    """(shape, transformation into the cell's coordinates) of every shape on a layer, the cell's
    subcells included."""
    li = layout.find_layer(*lnum)
    if li is None:
        return
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        yield it.shape(), it.trans()
        it.next()


def _texts(layout, cell, lnum):
    """[(string, Point)] of the text objects on a layer, in the cell's coordinates."""
    out = []
    for sh, tr in _shapes(layout, cell, lnum):
        if sh.is_text():
            t = sh.text.transformed(tr)
            out.append((t.string, t.trans.disp.to_p()))
    return out


def _polys_raw(layout, cell, lnum):
    return [sh.polygon.transformed(tr) for sh, tr in _shapes(layout, cell, lnum)
            if sh.is_box() or sh.is_polygon() or sh.is_path() or sh.is_simple_polygon()]


def boundary(layout, cell, ctx):
    """(prBoundary db.Box or None, [shapes on the boundary layer]) of a cell: the box when the
    cell holds exactly one shape there and that shape is a rectangle."""
    li = layout.find_layer(*ctx.l_boundary)
    shapes = [] if li is None else list(cell.shapes(li).each())
    if len(shapes) == 1 and (shapes[0].is_box() or (shapes[0].is_polygon() and shapes[0].polygon.is_box())):
        return shapes[0].bbox(), shapes
    return None, shapes


def dot(pt):
    """The box of one database unit each side of a point: where a finding at a point is."""
    return db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)


def segment_distance(x, y, x1, y1, x2, y2):
    """Euclidean distance (float) of the point (x, y) from the segment (x1, y1)-(x2, y2)."""
    dx, dy = x2 - x1, y2 - y1
    ll = dx * dx + dy * dy
    t = 0 if ll == 0 else max(0, min(1, ((x - x1) * dx + (y - y1) * dy) / ll))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def _runs(m1, y, xlo, xhi):
    """x-runs [(xl, xr)] where Metal1 covers the line y (a band of one database unit each side)."""
    band = db.Box(xlo, y - 1, xhi, y + 1)
    runs = []
    for p in (m1 & db.Region(band)).merged().each():
        b = p.bbox()
        if p.is_box() and b.bottom == y - 1 and b.top == y + 1:
            runs.append((b.left, b.right))
    return sorted(runs)


def _full_box_extent(m1, xl, xr, y, ys):
    """Largest [y_lo, y_hi] containing y with box [xl, xr] x [y_lo, y_hi] inside Metal1."""
    y_lo = y_hi = None
    for yc in sorted((v for v in ys if v < y), reverse=True):
        if (db.Region(db.Box(xl, yc, xr, y)) - m1).is_empty():
            y_lo = yc
        else:
            break
    for yc in sorted(v for v in ys if v > y):
        if (db.Region(db.Box(xl, y, xr, yc)) - m1).is_empty():
            y_hi = yc
        else:
            break
    return y_lo, y_hi


def antenna_areas(layout, cell, ctx, labels=None):
    """{label: (gate area, diffusion area)} in database units squared, for each Metal1 text label:
    the gate (GatPoly over Activ) and diffusion (Activ minus GatPoly) connected to the Metal1
    polygon holding the label, through the conductors and cuts of the table's antenna: section."""
    ant = ctx.table["antenna"]
    lay = ctx.table["layers"]
    reg = {k: _region(layout, cell, tuple(lay[k]["layer"])).merged()
           for k in {"activ", "gatpoly"} | {c[0] for c in ant["cuts"]} | set(ant["conductors"]) - {"diffusion"}}
    reg["diffusion"] = (reg["activ"] - reg["gatpoly"]).merged()
    for k in ant["conductors"]:
        if k not in reg:
            raise InputError(f"rule table antenna conductor {k} has no layer")
    labels = labels if labels is not None else _texts(layout, cell, ctx.l_text)
    points = {}
    for text, pt in labels:
        points.setdefault(text, []).append(pt)
    out = {}
    for text, pts in points.items():
        net = {k: db.Region() for k in ant["conductors"]}
        net["metal1"] = db.Region([p for p in reg["metal1"].each() if any(p.inside(pt) for pt in pts)])
        size = -1
        while size != sum(r.count() for r in net.values()):
            size = sum(r.count() for r in net.values())
            for cut, a, b in ant["cuts"]:
                ca, cb = reg[cut].interacting(net[a]), reg[cut].interacting(net[b])
                net[b] = (net[b] + reg[b].interacting(ca)).merged()
                net[a] = (net[a] + reg[a].interacting(cb)).merged()
        out[text] = ((net["gatpoly"] & reg["activ"]).area(), net["diffusion"].area())
    return out


# ---------------------------------------------------------------------------- the checks

@dataclass
class CellView:
    """What the family checks share about one cell (database units, the cell's coordinates)."""
    layout: object
    cell: object
    name: str
    bnd: object          # prBoundary db.Box, or None when BOUNDARY_LAYER failed
    macro: object        # the LEF Macro, or None when no LEF is given
    m1: object           # merged Metal1 drawing Region
    pins: object         # merged Metal1 pin Region
    labels: list         # [(text, db.Point)] of the Metal1 text layer
    entry: dict          # the cell's entry of the specification's cells: section ({} if none)
    _regions: dict = field(default_factory=dict)

    def region(self, lnum):
        """Merged Region of a (layer, datatype), read once."""
        if lnum not in self._regions:
            self._regions[lnum] = _region(self.layout, self.cell, lnum).merged()
        return self._regions[lnum]

    def texts(self, lnum):
        return _texts(self.layout, self.cell, lnum)


def not_measured(find, ctx, rules, why="no prBoundary", limit=None):
    """One finding "not measured: <why>" (item all) a rule, with the rule's value as its limit
    (limit: a function of the rule id giving the limit text instead): a rule that cannot be
    measured never passes silently."""
    for rid in rules:
        find(rid, "all", f"not measured: {why}", ctx.value(rid) if limit is None else limit(rid))


def _families():
    from .families import FAMILIES
    return FAMILIES


def check_cell(layout, name, macro, ctx, entry=None):
    """All rules on one cell. macro: the LEF Macro of the same name (None if no LEF is given);
    entry: the cell's entry of the specification's cells: section (tap policy), None if none."""
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"cell {name} is not in the GDS")
    F = []

    def find(rule, item, measured, limit, boxes=()):
        """boxes: db.Box / db.Polygon / db.Region in database units, where the finding is."""
        F.append(Finding(rule, name, item, str(measured), str(limit), _um_boxes(boxes, ctx.dbu)))

    m1 = _region(layout, cell, ctx.l_m1).merged()
    pins = _region(layout, cell, ctx.l_pin).merged()
    labels = _texts(layout, cell, ctx.l_text)

    # -- BOUNDARY_LAYER
    bnd, bshapes = boundary(layout, cell, ctx)
    if bnd is None:
        kinds = ",".join(sorted({"box" if s.is_box() else "other" for s in bshapes})) or "none"
        find("BOUNDARY_LAYER", "prBoundary", f"{len(bshapes)} shape(s) ({kinds}) on {ctx.l_boundary[0]}/{ctx.l_boundary[1]}",
             f"one rectangle on {ctx.value('BOUNDARY_LAYER')}", boxes=[sh.bbox() for sh in bshapes])

    # -- MFG_GRID
    g = ctx.rule_dbu("MFG_GRID")
    for what, lnum in (("prBoundary", ctx.l_boundary), ("Metal1", ctx.l_m1), ("Metal1 pin", ctx.l_pin)):
        polys = _polys_raw(layout, cell, lnum)
        bad = [pt for poly in polys for pt in poly.each_point_hull() if pt.x % g or pt.y % g]
        if bad:
            find("MFG_GRID", what, f"{len(bad)} vertices off grid, first {ctx.um_point(bad[0])}",
                 f"multiples of {ctx.value('MFG_GRID')}",
                 boxes=[q for q in polys if any(pt.x % g or pt.y % g for pt in q.each_point_hull())])

    geo_rules = ("CELL_ORIGIN", "ROW_HEIGHT", "SITE_WIDTH", "RAIL_NET", "RAIL_SPAN", "RAIL_WIDTH",
                 "RAIL_VDD_YMIN", "RAIL_VDD_YMAX", "RAIL_VSS_YMIN", "RAIL_VSS_YMAX")
    if bnd is None:
        not_measured(find, ctx, geo_rules)
    else:
        _check_boundary(bnd, ctx, find)
        _check_rails(bnd, m1, labels, ctx, find)

    if macro is not None:
        _check_lef(layout, cell, bnd, m1, pins, labels, macro, name, ctx, find)
    cv = CellView(layout, cell, name, bnd, macro, m1, pins, labels, dict(entry or {}))
    for fam in _families():
        fam.check(cv, ctx, find)
    return F


def _um_boxes(boxes, dbu):
    """[(x1, y1, x2, y2)] in um from db.Box, db.Polygon or db.Region objects (or a list of them)."""
    if isinstance(boxes, (db.Box, db.Polygon, db.Region)):
        boxes = [boxes]
    out = []
    for b in boxes:
        if isinstance(b, db.Region):
            out += [(q.bbox().left * dbu, q.bbox().bottom * dbu, q.bbox().right * dbu, q.bbox().top * dbu)
                    for q in b.each()]
        else:
            bb = b.bbox() if isinstance(b, db.Polygon) else b
            out.append((bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu))
    return out


def _check_boundary(bnd, ctx, find):
    um = ctx.um
    o = ctx.rule_dbu("CELL_ORIGIN")
    for item, v in (("x", bnd.left), ("y", bnd.bottom)):
        if v != o:
            find("CELL_ORIGIN", item, um(v), ctx.value("CELL_ORIGIN"), boxes=bnd)
    h = ctx.rule_dbu("ROW_HEIGHT")
    if bnd.height() != h:
        find("ROW_HEIGHT", "height", um(bnd.height()), ctx.value("ROW_HEIGHT"), boxes=bnd)
    s = ctx.rule_dbu("SITE_WIDTH")
    if bnd.width() <= 0 or bnd.width() % s:
        find("SITE_WIDTH", "width", f"{um(bnd.width())} ({bnd.width() / s:.4f} sites)",
             f"n x {ctx.value('SITE_WIDTH')}", boxes=bnd)


def _check_rails(bnd, m1, labels, ctx, find):
    um = ctx.um
    big = bnd.width() + bnd.height() + 1
    ys = {pt.y for p in m1.each() for pt in p.each_point_hull()}
    m1bb = m1.bbox()
    rails = (("VDD", bnd.top, "top", ctx.power, "RAIL_VDD_YMIN", "RAIL_VDD_YMAX"),
             ("VSS", bnd.bottom, "bottom", ctx.ground, "RAIL_VSS_YMIN", "RAIL_VSS_YMAX"))
    for rail, y, side, net, rmin, rmax in rails:
        runs = _runs(m1, y, bnd.left - big, bnd.right + big)
        line = db.Box(bnd.left, y - 1, bnd.right, y + 1)  # the boundary line, where a rail is looked for
        if not runs:
            for rid in ("RAIL_SPAN", "RAIL_WIDTH", "RAIL_NET", rmin, rmax):
                find(rid, rail, f"not measured: no Metal1 across the {side} boundary line", ctx.value(rid), boxes=line)
            continue
        band = db.Region()
        for xl, xr in runs:
            band.insert(db.Box(xl, y - 1, xr, y + 1))
        rail_m1 = m1.interacting(band)
        # RAIL_SPAN: one run from the left boundary to the right boundary
        off = ctx.rule_dbu("RAIL_SPAN")
        left, right = runs[0][0] - bnd.left, runs[-1][1] - bnd.right
        if left != off:
            find("RAIL_SPAN", f"{rail} left", f"{um(left)} (rail starts at x={um(runs[0][0])})", ctx.value("RAIL_SPAN"),
                 boxes=rail_m1)
        if right != off:
            find("RAIL_SPAN", f"{rail} right", f"{um(right)} (rail ends at x={um(runs[-1][1])})", ctx.value("RAIL_SPAN"),
                 boxes=rail_m1)
        covered = sum(max(0, min(r, bnd.right) - max(l, bnd.left)) for l, r in runs)
        gap = bnd.width() - covered
        if len(runs) > 1 or gap != off:
            uncovered = db.Region(line) - m1
            find("RAIL_SPAN", f"{rail} gap", f"{um(gap)} uncovered in {len(runs)} runs", ctx.value("RAIL_SPAN"),
                 boxes=uncovered if not uncovered.is_empty() else rail_m1)
        # rail rectangle over each run (clipped to the boundary): every run is judged
        lo_lim, hi_lim = ctx.rule_dbu(rmin), ctx.rule_dbu(rmax)
        for xl, xr in runs:
            where = f" run x={um(xl)}..{um(xr)}" if len(runs) > 1 else ""
            if min(xr, bnd.right) > max(xl, bnd.left):
                xl, xr = max(xl, bnd.left), min(xr, bnd.right)
            y_lo, y_hi = _full_box_extent(m1, xl, xr, y, ys)
            w = (y_hi - y_lo) if y_lo is not None and y_hi is not None else None
            rect = db.Box(xl, y - 1 if y_lo is None else y_lo, xr, y + 1 if y_hi is None else y_hi)
            if w != ctx.rule_dbu("RAIL_WIDTH"):
                find("RAIL_WIDTH", rail + where, um(w) if w is not None else "rail does not cross its line",
                     ctx.value("RAIL_WIDTH"), boxes=rect)
            if y_lo != lo_lim:
                find(rmin, f"{rail} rail bottom{where}", um(y_lo), ctx.value(rmin), boxes=rect)
            if y_hi != hi_lim:
                find(rmax, f"{rail} rail top{where}", um(y_hi), ctx.value(rmax), boxes=rect)
        if side == "top" and m1bb.top > hi_lim:
            find(rmax, "topmost Metal1", um(m1bb.top), ctx.value(rmax),
                 boxes=[p for p in m1.each() if p.bbox().top > hi_lim])
        if side == "bottom" and m1bb.bottom < lo_lim:
            find(rmin, "lowest Metal1", um(m1bb.bottom), ctx.value(rmin),
                 boxes=[p for p in m1.each() if p.bbox().bottom < lo_lim])
        # RAIL_NET: labels inside the Metal1 polygons that form the rail
        railpolys = list(rail_m1.each())
        names = sorted({s for s, pt in labels if any(p.inside(pt) for p in railpolys)})
        if names != [net]:
            find("RAIL_NET", side, ",".join(names) or "no label", net, boxes=railpolys)


def _lef_region(ctx, rects, polys, layer):
    r = db.Region()
    off = []
    for lay, (x1, y1, x2, y2) in rects:
        if lay != layer:
            continue
        c = [ctx.to_dbu(v) for v in (x1, y1, x2, y2)]
        if None in c:
            off.append((x1, y1, x2, y2))
            c = [round(v / ctx.dbu) for v in (x1, y1, x2, y2)]
        r.insert(db.Box(*c))
    for lay, pts in polys:
        if lay != layer:
            continue
        r.insert(db.Polygon([db.Point(round(x / ctx.dbu), round(y / ctx.dbu)) for x, y in pts]))
    return r.merged(), off


def _dbu2_um2(ctx, n):
    return f"{n * ctx.dbu * ctx.dbu:.6f}".rstrip("0").rstrip(".")


def _area_um2(ctx, region):
    return _dbu2_um2(ctx, region.area())


def _check_lef(layout, cell, bnd, m1, pins, labels, m, name, ctx, find):
    um = ctx.um
    # LEF_CLASS / LEF_SITE / LEF_SYMMETRY
    if not m.cls or m.cls[0] != ctx.value("LEF_CLASS"):
        find("LEF_CLASS", "CLASS", " ".join(m.cls or []) or "missing", ctx.value("LEF_CLASS"))
    if m.site != ctx.value("LEF_SITE"):
        find("LEF_SITE", "SITE", m.site or "missing", ctx.value("LEF_SITE"))
    want_sym = sorted(str(ctx.value("LEF_SYMMETRY")).split())
    if sorted(m.symmetry or []) != want_sym:
        find("LEF_SYMMETRY", "SYMMETRY", " ".join(m.symmetry or []) or "missing", ctx.value("LEF_SYMMETRY"))
    # LEF_ORIGIN
    o = ctx.rule_dbu("LEF_ORIGIN")
    if m.origin is None:
        find("LEF_ORIGIN", "ORIGIN", "missing", ctx.value("LEF_ORIGIN"))
    else:
        for item, v in zip(("x", "y"), m.origin):
            if ctx.to_dbu(v) != o:
                find("LEF_ORIGIN", item, v, ctx.value("LEF_ORIGIN"))
    # LEF_FOREIGN
    fo = ctx.rule_dbu("LEF_FOREIGN")
    if m.foreign is None:
        find("LEF_FOREIGN", "FOREIGN", "missing", f"{name} {ctx.value('LEF_FOREIGN')}")
    else:
        if m.foreign[0] != name:
            find("LEF_FOREIGN", "name", m.foreign[0], name)
        for item, v in zip(("x", "y"), m.foreign[1:]):
            if ctx.to_dbu(v) != fo:
                find("LEF_FOREIGN", item, v, ctx.value("LEF_FOREIGN"))
    # LEF_SIZE against the prBoundary
    d0 = ctx.rule_dbu("LEF_SIZE")
    if m.size is None:
        find("LEF_SIZE", "SIZE", "missing", ctx.value("LEF_SIZE"))
    elif bnd is None:
        find("LEF_SIZE", "SIZE", "not measured: no prBoundary", ctx.value("LEF_SIZE"))
    else:
        for item, v, g in (("width", m.size[0], bnd.width()), ("height", m.size[1], bnd.height())):
            n = ctx.to_dbu(v)
            if n is None or n - g != d0:
                diff = f"{v - g * ctx.dbu:+.4f}"
                find("LEF_SIZE", item, f"LEF {v} - GDS {um(g)} = {diff}", ctx.value("LEF_SIZE"), boxes=bnd)
    # LEF_SUPPLY_PIN
    sp = ctx.value("LEF_SUPPLY_PIN")
    for item, net, use in (("power", ctx.power, sp["power_use"]), ("ground", ctx.ground, sp["ground_use"])):
        want = (sp["direction"], use, sp["shape"])
        p = m.pins.get(net)
        got = (p.direction, p.use, p.shape) if p else None
        if got != want:
            find("LEF_SUPPLY_PIN", f"{item} {net}", " ".join(str(x) for x in got) if got else "no PIN",
                 " ".join(want))
    # LEF_ANTENNA: signal pins' gate and diffusion areas against the layout's
    tol = round(float(ctx.value("LEF_ANTENNA")) / (ctx.dbu * ctx.dbu))
    areas = antenna_areas(layout, cell, ctx, labels)
    for text in sorted(areas):
        p = m.pins.get(text)
        if p is None or text in (ctx.power, ctx.ground):
            continue
        at = [q for q in m1.each() if any(q.inside(pt) for t, pt in labels if t == text)]  # the pin's Metal1
        for item, lay_a, lef_d in (("gate", areas[text][0], p.antenna_gate), ("diff", areas[text][1], p.antenna_diff)):
            v = lef_d.get(ctx.lef_m1, lef_d.get(None))
            lef_a = None if v is None else round(v / (ctx.dbu * ctx.dbu))
            lay_um2 = _dbu2_um2(ctx, lay_a)
            if lay_a == 0 and lef_a is not None:
                find("LEF_ANTENNA", f"{text} {item}", f"LEF {v} um2, layout 0", "absent when zero", boxes=at)
            elif lay_a and lef_a is None:
                find("LEF_ANTENNA", f"{text} {item}", f"LEF absent, layout {lay_um2} um2", f"+-{ctx.value('LEF_ANTENNA')}",
                     boxes=at)
            elif lay_a and abs(lef_a - lay_a) > tol:
                find("LEF_ANTENNA", f"{text} {item}", f"LEF {v} um2, layout {lay_um2} um2",
                     f"+-{ctx.value('LEF_ANTENNA')}", boxes=at)
    # LEF_PIN
    allowed = ctx.rule_dbu("LEF_PIN")
    lab_names = set()
    for text, pt in labels:
        lab_names.add(text)
        holder = [p for p in pins.each() if p.inside(pt)]
        if not holder:
            find("LEF_PIN", text, f"label at {ctx.um_point(pt)} on no Metal1 pin shape", "label inside a pin shape",
                 boxes=dot(pt))
            continue
        p = m.pins.get(text)
        if p is None:
            find("LEF_PIN", text, "no LEF PIN of this name", "a PIN per layout label", boxes=holder)
            continue
        port, off = _lef_region(ctx, p.rects, p.polygons, ctx.lef_m1)
        if off:
            find("LEF_PIN", text, f"PORT RECT off the database unit {off[0]}", "on the database unit", boxes=holder)
        if port.is_empty():
            find("LEF_PIN", text, f"no {ctx.lef_m1} PORT", "a Metal1 PORT", boxes=holder)
            continue
        if not any(q.inside(pt) for q in port.each()):
            find("LEF_PIN", text, f"label at {ctx.um_point(pt)} outside the LEF PORT", "label inside the PORT",
                 boxes=dot(pt))
        pin_shape = db.Region()
        for h in holder:
            pin_shape.insert(h)
        uncovered = pin_shape - port
        if uncovered.area() > allowed:
            find("LEF_PIN", text, f"layout pin shape outside the LEF PORT: {_area_um2(ctx, uncovered)} um2",
                 ctx.value("LEF_PIN"), boxes=uncovered)
        net_metal = m1.interacting(pin_shape)
        outside = port - net_metal
        if outside.area() > allowed:
            find("LEF_PIN", text, f"LEF PORT off the net's Metal1: {_area_um2(ctx, outside)} um2 at "
                 f"{ctx.um_box(outside.bbox())}", ctx.value("LEF_PIN"), boxes=outside)
    for pname in m.pins:
        if pname not in lab_names:
            find("LEF_PIN", pname, "LEF PIN without a layout label", "a layout label per PIN",
                 boxes=_lef_region(ctx, m.pins[pname].rects, m.pins[pname].polygons, ctx.lef_m1)[0])
    # LEF_OBS
    allowed = ctx.rule_dbu("LEF_OBS")
    cover = db.Region()
    for p in m.pins.values():
        cover += _lef_region(ctx, p.rects, p.polygons, ctx.lef_m1)[0]
    obs, off = _lef_region(ctx, m.obs, m.obs_polygons, ctx.lef_m1)
    if off:
        find("LEF_OBS", "OBS", f"RECT off the database unit {off[0]}", "on the database unit", boxes=obs)
    cover = (cover + obs).merged()
    bare = m1 - cover
    if bare.area() > allowed:
        find("LEF_OBS", "Metal1 not in LEF", f"{_area_um2(ctx, bare)} um2 at {ctx.um_box(bare.bbox())}",
             ctx.value("LEF_OBS"), boxes=bare)
    stray = obs - m1
    if stray.area() > allowed:
        find("LEF_OBS", "OBS off Metal1", f"{_area_um2(ctx, stray)} um2 at {ctx.um_box(stray.bbox())}",
             ctx.value("LEF_OBS"), boxes=stray)
    # Metal2: PORT (a kit cell's pin may reach Metal2) and OBS rectangles cover the drawing,
    # and the OBS lies on it
    m2 = _region(layout, cell, ctx.layer("metal2")).merged()
    obs2, off = _lef_region(ctx, m.obs, m.obs_polygons, ctx.lef_m2)
    if off:
        find("LEF_OBS", "OBS Metal2", f"RECT off the database unit {off[0]}", "on the database unit", boxes=obs2)
    cover2 = db.Region()
    for p in m.pins.values():
        cover2 += _lef_region(ctx, p.rects, p.polygons, ctx.lef_m2)[0]
    bare = m2 - (cover2 + obs2).merged()
    if bare.area() > allowed:
        find("LEF_OBS", "Metal2 not in LEF", f"{_area_um2(ctx, bare)} um2 at {ctx.um_box(bare.bbox())}",
             ctx.value("LEF_OBS"), boxes=bare)
    stray = obs2 - m2
    if stray.area() > allowed:
        find("LEF_OBS", "OBS off Metal2", f"{_area_um2(ctx, stray)} um2 at {ctx.um_box(stray.bbox())}",
             ctx.value("LEF_OBS"), boxes=stray)


def spec_entries(spec):
    """{cell: entry} of a specification's cells: section."""
    cells = spec.get("cells") if isinstance(spec, dict) else None
    if not isinstance(cells, dict):
        raise InputError("the specification has no cells: section")
    return cells


def check_files(gds, lef, cells=None, rules_path=RULES_FILE, spec_path=None):
    """Check cells of a GDS (and LEF). cells None: every top cell of the GDS. spec_path: the
    specification giving net names and each cell's entry (default spec/spec.yaml).
    Returns (checked cell names, findings). Raises InputError on unreadable input."""
    ly = read_gds(gds)
    lib = read_lef(lef) if lef is not None else None
    try:
        spec = speclib.load(spec_path) if spec_path else speclib.load()
    except (OSError, yaml.YAMLError) as e:
        raise InputError(f"cannot read the specification {spec_path}: {e}") from None
    entries = spec_entries(spec)
    ctx = Context(ly.dbu, rules_path, spec=spec)
    names = list(cells) if cells else sorted(c.name for c in ly.top_cells())
    findings = []
    for n in names:
        if ly.cell(n) is None:
            raise InputError(f"cell {n} is not in the GDS {gds}")
        macro = None
        if lib is not None:
            macro = lib.macros.get(n)
            if macro is None:
                raise InputError(f"cell {n} has no MACRO in the LEF {lef}")
        findings += check_cell(ly, n, macro, ctx, entries.get(n))
    return names, findings
