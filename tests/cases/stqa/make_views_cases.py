#!/usr/bin/env python3
"""Make the planted cases of the views rules (VIEWS_*, stqa/views.py) under
build/stqa_views_cases/ (never committed).

    $PYTHON_EXE tests/cases/stqa/make_views_cases.py [--out build/stqa_views_cases]

Writes
  cases.lef, cases.cdl, cases_a.lib, cases_b.lib, cases.v : one cell a case, each view written
      from one description of the cell (signal pins Y output, A and B input; the spec's supply
      nets; 4 sites wide); a case changes one thing in one view (or, for a tie, in two)
  cases.json : per case cell, the (rule, item) findings it must give, the ones it must not
      give, and whether its set of findings (rule, item) must be exactly the expected one
  cli.gds, cli.lef, cli.cdl, cli_a.lib, cli_b.lib, cli.v : one drawn cell (views_cli, the
      planted layout cases' base cell) and its views, for runs of bin/stqa; cli_*.v/.lib/.cdl
      variants with one disagreement, and garbled_* view files of each kind (exit 2 expected)
Every figure (site width, row height, VIEWS_AREA) comes from the rule table, the net names from
the spec.
"""
import copy
import json
import sys
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(HERE))

import klayout.db as db  # noqa: E402
import yaml  # noqa: E402

import gen_lef  # noqa: E402
import make_cases  # noqa: E402
from stqa import check  # noqa: E402
from stqa import spec as speclib  # noqa: E402

LEF_DIR = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
CDL_CODE = {"input": "I", "output": "O", "inout": "B"}
LIBS = ("a", "b")


def dec(x):
    return Decimal(str(x))


def base_desc(ctx, area):
    """One cell's views as data: every writer below reads it."""
    P, G = ctx.power, ctx.ground
    sig = {"Y": "output", "A": "input", "B": "input"}
    lib = {"present": True, "pins": dict(sig), "pg": [], "area": str(area), "extra": []}
    return {
        "lef": {"present": True, "pins": {**{p: LEF_DIR[d] for p, d in sig.items()}, P: "INOUT", G: "INOUT"},
                "size": True},
        "cdl": {"present": True, "ports": ["Y", "A", "B", P, G],
                "pininfo": [{**{p: CDL_CODE[d] for p, d in sig.items()}, P: "B", G: "B"}]},
        "a": copy.deepcopy(lib),
        "b": copy.deepcopy(lib),
        "v": {"present": True, "ports": ["Y", "A", "B"], "dirs": dict(sig), "ansi": False},
    }


def lef_text(cells, w, h, ctx):
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for name, d in cells.items():
        v = d["lef"]
        if not v["present"]:
            continue
        L += [f"MACRO {name}", f"  CLASS {ctx.value('LEF_CLASS')} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;"]
        if v["size"]:
            L.append(f"  SIZE {w} BY {h} ;")
        L += [f"  SYMMETRY {ctx.value('LEF_SYMMETRY')} ;", f"  SITE {ctx.value('LEF_SITE')} ;"]
        for p, dr in v["pins"].items():
            L.append(f"  PIN {p}")
            if dr is not None:
                L.append(f"    DIRECTION {dr} ;")
            L += [f"  END {p}"]
        L += [f"END {name}", ""]
    L.append("END LIBRARY")
    return "\n".join(L) + "\n"


def cdl_text(cells):
    L = ["* planted views cases, written by tests/cases/stqa/make_views_cases.py"]
    for name, d in cells.items():
        v = d["cdl"]
        if not v["present"]:
            continue
        L.append(f".SUBCKT {name} {' '.join(v['ports'])}")
        for info in v["pininfo"]:
            L.append("*.PININFO " + " ".join(f"{p}:{c}" for p, c in info.items()))
        L += [".ENDS", ""]
    return "\n".join(L) + "\n"


def lib_text(cells, which):
    L = [f"library (cases_{which}) {{", '  comment : "planted views cases";']
    for name, d in cells.items():
        v = d[which]
        if not v["present"]:
            continue
        L.append(f"  cell ({name}) {{")
        if v["area"] is not None:
            L.append(f"    area : {v['area']} ;")
        for p in v["pg"]:
            L += [f"    pg_pin ({p}) {{", "      pg_type : primary_power ;", "    }"]
        for p, dr in list(v["pins"].items()) + v["extra"]:
            L.append(f"    pin ({p}) {{")
            if dr is not None:
                L.append(f'      direction : "{dr}" ;')
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def verilog_text(cells):
    L = ["// planted views cases, written by tests/cases/stqa/make_views_cases.py", "`timescale 1ns/1ps", ""]
    for name, d in cells.items():
        v = d["v"]
        if not v["present"]:
            continue
        L.append("`celldefine")
        if v["ansi"]:
            L.append(f"module {name} (" + ", ".join(f"{v['dirs'][p]} {p}" for p in v["ports"]) + ");")
        else:
            L.append(f"module {name} ({', '.join(v['ports'])});")
            for p in v["ports"]:
                L.append(f"  {v['dirs'][p]} {p};")
        L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L) + "\n"


def main(argv=None):
    out = make_cases.out_dir(argv, ROOT / "build" / "stqa_views_cases")
    ctx = check.Context(make_cases.DBU)
    P, G = ctx.power, ctx.ground
    w = dec(ctx.value("SITE_WIDTH")) * 4
    h = dec(ctx.value("ROW_HEIGHT"))
    area = w * h
    tol = dec(ctx.value("VIEWS_AREA"))
    step = Decimal(1).scaleb(tol.as_tuple().exponent)   # one unit of the table value's last decimal
    F = {"lef": "LEF:cases.lef", "cdl": "CDL:cases.cdl", "a": "Liberty:cases_a.lib",
         "b": "Liberty:cases_b.lib", "v": "Verilog:cases.v"}
    cells = {}
    expect = {}

    def case(name, change=None, must=(), must_not=(), exact=True):
        if name in cells:
            raise SystemExit(f"make_views_cases: case {name} twice")
        d = base_desc(ctx, area)
        if change:
            change(d)
        cells[name] = d
        expect[name] = {"must": [list(m) for m in must], "must_not": [list(m) for m in must_not], "exact": exact}

    def rename(view, old, new):
        def f(d):
            v = d[view]
            if view == "cdl":
                v["ports"] = [new if p == old else p for p in v["ports"]]
                v["pininfo"] = [{(new if p == old else p): c for p, c in i.items()} for i in v["pininfo"]]
            elif view == "v":
                v["ports"] = [new if p == old else p for p in v["ports"]]
                v["dirs"] = {(new if p == old else p): x for p, x in v["dirs"].items()}
            else:
                v["pins"] = {(new if p == old else p): x for p, x in v["pins"].items()}
        return f

    def drop(view, pin):
        def f(d):
            v = d[view]
            if view == "cdl":
                v["ports"].remove(pin)
                for i in v["pininfo"]:
                    i.pop(pin, None)
            elif view == "v":
                v["ports"].remove(pin)
                del v["dirs"][pin]
            else:
                del v["pins"][pin]
        return f

    def add(view, pin, dr):
        def f(d):
            v = d[view]
            if view == "cdl":
                v["ports"].insert(3, pin)
                v["pininfo"][0][pin] = CDL_CODE[dr]
            elif view == "v":
                v["ports"].append(pin)
                v["dirs"][pin] = dr
            elif view == "lef":
                v["pins"][pin] = LEF_DIR[dr]
            else:
                v["pins"][pin] = dr
        return f

    def direction(view, pin, dr):
        def f(d):
            v = d[view]
            if view == "cdl" and dr is None:
                del v["pininfo"][0][pin]
            elif view == "cdl":
                v["pininfo"][0][pin] = CDL_CODE[dr]
            elif view == "v":
                v["dirs"][pin] = dr
            elif view == "lef":
                v["pins"][pin] = LEF_DIR[dr] if dr else None
            else:
                v["pins"][pin] = dr
        return f

    def both(*fs):
        def f(d):
            for g in fs:
                g(d)
        return f

    def setv(view, key, value):
        def f(d):
            d[view][key] = value
        return f

    other = {"a": "b", "b": "a"}
    # ---- at the limit and accepted forms: pass
    case("v_pass_base")
    case("v_pass_area_plus_at_limit", setv("a", "area", str(area + tol)))
    case("v_pass_area_minus_at_limit", setv("b", "area", str(area - tol)))
    case("v_pass_verilog_ansi", setv("v", "ansi", True))
    case("v_pass_liberty_internal_pin", setv("a", "extra", [("int_A", "internal")]))
    case("v_pass_pininfo_two_lines", setv("cdl", "pininfo", [{"Y": "O", "A": "I"}, {"B": "I", P: "B", G: "B"}]))
    case("v_pass_cdl_supplies_first", setv("cdl", "ports", [P, G, "Y", "A", "B"]))
    # ---- VIEWS_DIRECTION: one view of each kind changed, each Liberty file alone
    case("v_dir_lef", direction("lef", "Y", "input"), must=[("VIEWS_DIRECTION", f"Y {F['lef']}")])
    case("v_dir_cdl", direction("cdl", "A", "output"), must=[("VIEWS_DIRECTION", f"A {F['cdl']}")])
    for lb in LIBS:
        case(f"v_dir_lib_{lb}", direction(lb, "A", "output"), must=[("VIEWS_DIRECTION", f"A {F[lb]}")],
             must_not=[("VIEWS_DIRECTION", f"A {F[other[lb]]}")])
    case("v_dir_verilog", direction("v", "A", "output"), must=[("VIEWS_DIRECTION", f"A {F['v']}")])
    case("v_dir_verilog_inout", direction("v", "B", "inout"), must=[("VIEWS_DIRECTION", f"B {F['v']}")])
    # two kinds against two: the LEF's side is the reference, whichever side it is on
    case("v_dir_tie_lef_cdl", both(direction("a", "A", "output"), direction("b", "A", "output"),
                                   direction("v", "A", "output")),
         must=[("VIEWS_DIRECTION", f"A {F['a']}"), ("VIEWS_DIRECTION", f"A {F['b']}"), ("VIEWS_DIRECTION", f"A {F['v']}")],
         must_not=[("VIEWS_DIRECTION", f"A {F['lef']}"), ("VIEWS_DIRECTION", f"A {F['cdl']}")])
    case("v_dir_tie_lef_lib", both(direction("cdl", "A", "output"), direction("v", "A", "output")),
         must=[("VIEWS_DIRECTION", f"A {F['cdl']}"), ("VIEWS_DIRECTION", f"A {F['v']}")],
         must_not=[("VIEWS_DIRECTION", f"A {F['lef']}"), ("VIEWS_DIRECTION", f"A {F['a']}"),
                   ("VIEWS_DIRECTION", f"A {F['b']}")])
    # the Liberty files split: they abstain, the other kinds decide
    case("v_dir_lib_split", both(direction("a", "A", "output"), direction("lef", "B", "output")),
         must=[("VIEWS_DIRECTION", f"A {F['a']}"), ("VIEWS_DIRECTION", f"B {F['lef']}")],
         must_not=[("VIEWS_DIRECTION", f"A {F['b']}")])
    # a direction not given
    case("v_dir_none_lef", direction("lef", "A", None), must=[("VIEWS_DIRECTION", f"A {F['lef']}")])
    case("v_dir_none_lib", direction("b", "B", None), must=[("VIEWS_DIRECTION", f"B {F['b']}")],
         must_not=[("VIEWS_DIRECTION", f"B {F['a']}")])
    case("v_dir_none_pininfo_entry", direction("cdl", "B", None), must=[("VIEWS_DIRECTION", f"B {F['cdl']}")])
    case("v_dir_no_pininfo_line", setv("cdl", "pininfo", []),
         must=[("VIEWS_DIRECTION", f"{p} {F['cdl']}") for p in ("Y", "A", "B")]
         + [("VIEWS_SUPPLY", f"{P} {F['cdl']}"), ("VIEWS_SUPPLY", f"{G} {F['cdl']}")])
    # ---- VIEWS_PINS: renamed, missing, extra, in each view kind
    for view in ("lef", "cdl", "a", "v"):
        case(f"v_rename_{view}", rename(view, "B", "B2"),
             must=[("VIEWS_PINS", f"B {F[view]}"), ("VIEWS_PINS", f"B2 {F[view]}")],
             must_not=[("VIEWS_PINS", f"B {F['b']}")])
        case(f"v_missing_{view}", drop(view, "A"), must=[("VIEWS_PINS", f"A {F[view]}")],
             must_not=[("VIEWS_PINS", f"A {F['b']}")])
        case(f"v_extra_{view}", add(view, "C", "input"), must=[("VIEWS_PINS", f"C {F[view]}")],
             must_not=[("VIEWS_PINS", f"C {F['b']}")])
    case("v_missing_b", drop("b", "Y"), must=[("VIEWS_PINS", f"Y {F['b']}")], must_not=[("VIEWS_PINS", f"Y {F['a']}")])
    case("v_pininfo_extra_name", lambda d: d["cdl"]["pininfo"][0].update({"Z": "I"}),
         must=[("VIEWS_PINS", f"Z {F['cdl']} *.PININFO")])
    # ---- VIEWS_AREA: one step past the limit each way in each Liberty file; no area; no SIZE
    for lb in LIBS:
        for tag, a_ in (("plus", area + tol + step), ("minus", area - tol - step)):
            case(f"v_area_{lb}_{tag}", setv(lb, "area", str(a_)), must=[("VIEWS_AREA", F[lb])],
                 must_not=[("VIEWS_AREA", F[other[lb]])])
    case("v_area_none", setv("b", "area", None), must=[("VIEWS_AREA", F["b"])], must_not=[("VIEWS_AREA", F["a"])])
    case("v_area_no_size", setv("lef", "size", False), must=[("VIEWS_AREA", F["a"]), ("VIEWS_AREA", F["b"])])
    # ---- VIEWS_CELLS: a cell missing from one view (each kind, each Liberty file alone), extra
    for view in ("lef", "cdl", "a", "b", "v"):
        must_not = [("VIEWS_CELLS", F[other[view]])] if view in other else []
        case(f"v_nocell_{view}", setv(view, "present", False), must=[("VIEWS_CELLS", F[view])], must_not=must_not)
    for view in ("cdl", "a", "v"):
        def only(d, view=view):
            for k in d:
                if k != view:
                    d[k]["present"] = False
        case(f"v_extracell_{view}", only, must=[("VIEWS_CELLS", F[view])],
             must_not=[("VIEWS_CELLS", F["b"])] if view == "a" else [])
    # ---- VIEWS_PORT_ORDER: two signal ports swapped in the CDL, in the Verilog
    case("v_order_cdl", setv("cdl", "ports", ["Y", "B", "A", P, G]), must=[("VIEWS_PORT_ORDER", f"{F['cdl']} {F['v']}")])
    case("v_order_verilog", setv("v", "ports", ["A", "Y", "B"]), must=[("VIEWS_PORT_ORDER", f"{F['cdl']} {F['v']}")])
    # ---- VIEWS_SUPPLY: each supply net in each view kind
    case("v_supply_lef_dir", lambda d: d["lef"]["pins"].update({P: "INPUT"}),
         must=[("VIEWS_SUPPLY", f"{P} {F['lef']}")], must_not=[("VIEWS_SUPPLY", f"{G} {F['lef']}")])
    case("v_supply_lef_missing", lambda d: d["lef"]["pins"].pop(G),
         must=[("VIEWS_SUPPLY", f"{G} {F['lef']}")], must_not=[("VIEWS_SUPPLY", f"{P} {F['lef']}")])
    case("v_supply_cdl_code", lambda d: d["cdl"]["pininfo"][0].update({G: "I"}),
         must=[("VIEWS_SUPPLY", f"{G} {F['cdl']}")], must_not=[("VIEWS_SUPPLY", f"{P} {F['cdl']}")])
    case("v_supply_cdl_missing", drop("cdl", P),
         must=[("VIEWS_SUPPLY", f"{P} {F['cdl']}")], must_not=[("VIEWS_SUPPLY", f"{G} {F['cdl']}")])
    case("v_supply_lib_pg_pin", setv("b", "pg", [P]),
         must=[("VIEWS_SUPPLY", f"{P} {F['b']}")], must_not=[("VIEWS_SUPPLY", f"{P} {F['a']}")])
    case("v_supply_lib_pin", setv("a", "extra", [(G, "inout")]),
         must=[("VIEWS_SUPPLY", f"{G} {F['a']}")], must_not=[("VIEWS_SUPPLY", f"{G} {F['b']}")])
    case("v_supply_verilog", add("v", P, "inout"),
         must=[("VIEWS_SUPPLY", f"{P} {F['v']}")], must_not=[("VIEWS_SUPPLY", f"{G} {F['v']}")])

    (out / "cases.lef").write_text(lef_text(cells, w, h, ctx))
    (out / "cases.cdl").write_text(cdl_text(cells))
    for lb in LIBS:
        (out / f"cases_{lb}.lib").write_text(lib_text(cells, lb))
    (out / "cases.v").write_text(verilog_text(cells))
    (out / "cases.json").write_text(json.dumps(expect, indent=1, sort_keys=True))

    # ---- a drawn cell for runs of bin/stqa: the planted layout cases' base cell
    b = make_cases.Base(ctx)
    ly = db.Layout()
    ly.dbu = make_cases.DBU
    cli = "views_cli"
    make_cases.draw(ly, cli, b, ctx)
    ly.write(str(out / "cli.gds"))
    lines = gen_lef.macro_lines(ly, cli, b.directions, ctx)
    (out / "cli.lef").write_text(gen_lef.library_text([lines], ["planted views cases (make_views_cases.py)"]))
    cw, ch = dec(ctx.um(b.W)), dec(ctx.um(b.H))
    d = base_desc(ctx, cw * ch)
    sig = {p: dr for p, dr in b.directions.items() if p not in (P, G)}
    d["cdl"] = {"present": True, "ports": list(sig) + [P, G],
                "pininfo": [{**{p: CDL_CODE[x] for p, x in sig.items()}, P: "B", G: "B"}]}
    for lb in LIBS:
        d[lb]["pins"] = dict(sig)
    d["v"] = {"present": True, "ports": list(sig), "dirs": dict(sig), "ansi": False}
    (out / "cli.cdl").write_text(cdl_text({cli: d}))
    for lb in LIBS:
        (out / f"cli_{lb}.lib").write_text(lib_text({cli: d}, lb))
    v_text = verilog_text({cli: d})
    (out / "cli.v").write_text(v_text)
    # the drawn cell's specification entry (its tap policy), for bin/stqa --spec
    spec = copy.deepcopy(speclib.load())
    spec["cells"] = {cli: {"taps": "own"}}
    (out / "cli_spec.yaml").write_text(yaml.safe_dump(spec, sort_keys=False))
    pin = next(iter(sig))
    flip = {"input": "output", "output": "input"}[sig[pin]]
    (out / "cli_dir.v").write_text(v_text.replace(f"  {sig[pin]} {pin};", f"  {flip} {pin};"))
    (out / "cli_copy.cdl").write_text(cdl_text({cli: d}))
    # ---- unreadable view files (exit 2 expected)
    cdl = (out / "cli.cdl").read_text()
    (out / "garbled_unparsed.cdl").write_text(cdl.replace(".ENDS", "this is not a netlist line\n.ENDS"))
    (out / "garbled_pininfo.cdl").write_text(cdl.replace(f"{pin}:", f"{pin}=", 1))
    (out / "garbled_noends.cdl").write_text(cdl.replace(".ENDS", ""))
    (out / "garbled_binary.cdl").write_bytes(b"\xff\xfe\x00.SUBCKT\x00" * 50)
    (out / "garbled_empty.cdl").write_text("* no subcircuit\n")
    lib = (out / "cli_a.lib").read_text()
    (out / "garbled_brace.lib").write_text(lib.rstrip().rstrip("}"))
    (out / "garbled_area.lib").write_text(lib.replace(f"area : {cw * ch}", "area : wide"))
    (out / "garbled_bus.lib").write_text(lib.replace(f"    pin ({pin}) {{", f"    bus ({pin}) {{"))
    (out / "garbled_binary.lib").write_bytes(b"\xff\xfe\x00library\x00" * 50)
    (out / "garbled_nocell.lib").write_text("library (empty) {\n}\n")
    (out / "garbled_header.v").write_text(v_text.replace(f"module {cli} ({pin});", f"module {cli} ({pin};"))
    (out / "garbled_nodir.v").write_text(v_text.replace(f"  {sig[pin]} {pin};\n", ""))
    (out / "garbled_bus.v").write_text(v_text.replace(f"  {sig[pin]} {pin};", f"  {sig[pin]} [1:0] {pin};"))
    (out / "garbled_noend.v").write_text(v_text.replace("endmodule\n`endcelldefine\n", ""))
    (out / "garbled_comment.v").write_text(v_text.replace("`timescale", "/* `timescale"))
    (out / "garbled_primitive.v").write_text(v_text + "primitive p (q, a);\n  output q;\n  input a;\n"
                                              "  table 0 : 1; 1 : 0; endtable\nendprimitive\n")
    (out / "garbled_binary.v").write_bytes(b"\xff\xfe\x00module\x00" * 50)
    for p in ("garbled_unparsed.cdl", "garbled_pininfo.cdl", "garbled_noends.cdl", "garbled_brace.lib",
              "garbled_area.lib", "garbled_bus.lib", "garbled_header.v", "garbled_nodir.v", "garbled_bus.v",
              "garbled_noend.v", "garbled_comment.v"):
        src = {"cdl": cdl, "lib": lib, "v": v_text}[p.rsplit(".", 1)[1]]
        if (out / p).read_text() == src:
            raise SystemExit(f"make_views_cases: {p} is not garbled")
    print(f"make_views_cases: {len(cells)} cases in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
