"""Abutment array DRC: our cells in placed rows beside themselves, beside each other and beside
kit cells, then signoff.drc.

    $PYTHON_EXE -m signoff.abut --gds X.gds --cell NAME --run-dir DIR [--kit NAME]
                                [--with Y.gds:OTHER ...]
                                [--neighbours sg13g2_inv_1,sg13g2_dfrbp_1,...]

Builds DIR/NAME_abut.gds (top cell NAME_abut) the way a placer fills rows, boundaries touching:
  row 0 (R0, y 0 .. H)      cells in orientations N (R0) and FN (MY)
  row 1 (MX, y H .. 2H)     the same sequence flipped: FS (MX) and S (R180), placed at y = 2H
                            mirrored, so it shares its power rail with row 0
  row 2 (R0, y 2H .. 3H)    a shifted sequence in N / FN, sharing the ground rail with row 1
Our cells are NAME and every --with cell. Each row holds every ordered pair of our cells (a
cell beside itself, and each beside each other in both orders) in all four edge pairings
(R0|R0, R0|MY, MY|MY, MY|R0): one walk through all of them (an Euler circuit of the complete
graph on (cell, orientation)), then each kit neighbour with each of our cells on both sides;
row 1 repeats row 0's columns (the cells above themselves across the shared rail) and row 2 is
shifted (our cells above kit cells and above each other).
Kit cells are read in place from the kit's standard-cell GDS; the array is written at run time
under the run dir only. The row height H, the site width and the boundary layer come from the
stqa rule table (stqa/rules.yaml: ROW_HEIGHT, SITE_WIDTH, layers.boundary); every cell's
prBoundary must be H high and a whole number of sites wide, or the gate FAILs.
The array is then judged by signoff.drc (same rules, same verdict and exit codes).
"""
import argparse
import json
import sys
from pathlib import Path

import yaml

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from signoff import GateError, ROOT, kit_root, read_layout  # noqa: E402
from signoff import drc  # noqa: E402

RULES_FILE = ROOT / "stqa" / "rules.yaml"
DEFAULT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_fill_1", "sg13g2_xor2_1")
KIT_GDS_REL = "libs.ref/{lib}/gds/{lib}.gds"


def row_geometry(path=RULES_FILE):
    """(row height um, site width um, boundary (layer, datatype)) from the stqa rule table."""
    try:
        table = yaml.safe_load(Path(path).read_text())
        rules = {r["id"]: r for r in table["rules"]}
        h = float(rules["ROW_HEIGHT"]["value"])
        site = float(rules["SITE_WIDTH"]["value"])
        layer = tuple(int(v) for v in table["layers"]["boundary"]["layer"])
    except (OSError, KeyError, TypeError, ValueError, yaml.YAMLError) as e:
        raise GateError(f"row geometry not readable from {path} (needs rules ROW_HEIGHT, "
                        f"SITE_WIDTH and layers.boundary.layer): {e!r}") from None
    return h, site, layer


def _boundary(ly, cell, layer):
    import klayout.db as kdb
    li = ly.find_layer(*layer)
    if li is None:
        raise GateError(f"{cell.name}: no boundary layer {layer[0]}/{layer[1]} in its layout")
    r = kdb.Region(cell.begin_shapes_rec(li)).merged()
    if r.count() != 1 or not r.is_box():
        raise GateError(f"{cell.name}: boundary on {layer[0]}/{layer[1]} is not one rectangle")
    return r.bbox()


def euler_walk(nodes):
    """A walk through every ordered pair (a, b) of `nodes`, a == b included, each once
    (Hierholzer's algorithm on the complete directed graph with loops; in-degree equals
    out-degree at every node, so the circuit exists). Deterministic: successors are taken in
    the nodes' order."""
    if not nodes:
        return []
    out_edges = {n: list(nodes) for n in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def sequences(ours, neighbours):
    """Row contents as lists of (cell name, mirrored-in-x-within-row). `ours` is one cell name
    or a list of them; every ordered pair of ours in every edge pairing comes first, then each
    kit neighbour between two of ours, for each of ours."""
    own = [ours] if isinstance(ours, str) else list(ours)
    n = list(neighbours)
    base = euler_walk([(c, m) for c in own for m in (False, True)])
    for c in own:
        base.append((c, False))
        for i, k in enumerate(n):  # each neighbour between two of this cell, alternating sides
            base += [(k, False), (c, i % 2 == 0)]
    shifted = [(n[-1], False)] + base[3:] + base[:3] if n else base[2:] + base[:2]
    return [base, list(base), shifted]


def pairings(seq):
    """The set of ((left cell, orient), (right cell, orient)) side by side in one row, with
    orient R0 or MY."""
    o = {False: "R0", True: "MY"}
    return {((a, o[ma]), (b, o[mb])) for (a, ma), (b, mb) in zip(seq, seq[1:])}


def build_array(gds, cell, out_gds, kit=None, neighbours=DEFAULT_NEIGHBOURS, rules=RULES_FILE,
                others=()):
    """Write the abutment array of `cell` (in `gds`) and the cells `others` [(gds, name)];
    returns a description dict (placements in um)."""
    import klayout.db as kdb

    h_um, site_um, blayer = row_geometry(rules)
    own = [(gds, cell)] + [(g, n) for g, n in others]
    names = [n for _, n in own]
    if len(set(names)) != len(names):
        raise GateError(f"a cell is given twice: {names}")
    srcs = [read_layout(g, n) for g, n in own]
    src, c = srcs[0]
    spec_lib = "sg13g2_stdcell"
    try:
        from stqa import spec as _spec
        spec_lib = _spec.load()["kit"]["stdcell_lib"]
    except Exception as e:
        raise GateError(f"spec.yaml kit.stdcell_lib not readable: {e!r}") from None
    kgds = kit_root(kit) / KIT_GDS_REL.format(lib=spec_lib)
    if not kgds.is_file():
        raise GateError(f"kit standard-cell GDS not found: {kgds}")
    kly = kdb.Layout()
    kly.read(str(kgds))
    neighbours = [n for n in neighbours if n not in names]
    if len(neighbours) < 1:
        raise GateError("no kit neighbour left to place")

    out = kdb.Layout()
    out.dbu = kly.dbu
    top_name = f"{cell}_abut"
    masters, bounds = {}, {}
    for (g, n), (ly, oc) in zip(own, srcs):
        if abs(ly.dbu - kly.dbu) > 1e-12:
            raise GateError(f"{g}: database unit {ly.dbu} differs from the kit's {kly.dbu}")
        mc = out.create_cell(n)
        mc.copy_tree(oc)
        masters[n], bounds[n] = mc, _boundary(out, mc, blayer)
    for n in neighbours:
        kc = kly.cell(n)
        if kc is None:
            raise GateError(f"kit cell {n} not in {kgds}")
        if out.cell(n) is not None:
            raise GateError(f"name clash: {n} is already a cell of {gds}")
        nc = out.create_cell(n)
        nc.copy_tree(kc)
        masters[n], bounds[n] = nc, _boundary(out, nc, blayer)

    H = round(h_um / out.dbu)
    S = round(site_um / out.dbu)
    for n, b in bounds.items():
        if b.height() != H:
            raise GateError(f"{n}: boundary height {b.height() * out.dbu:.3f} um, "
                            f"row height {h_um} um")
        if b.width() <= 0 or b.width() % S:
            raise GateError(f"{n}: boundary width {b.width() * out.dbu:.3f} um is not a whole "
                            f"number of {site_um} um sites")

    top = out.create_cell(top_name)
    placements = []
    rows = sequences(names, neighbours)
    for r, seq in enumerate(rows):
        flipped = r % 2 == 1                      # row 1: MX, sharing rails with rows 0 and 2
        x = 0
        for name, my in seq:
            b = bounds[name]
            # orientation as (rotation in 90 degree steps, mirror at the x axis first):
            # R0, MY = mirror at the y axis (M90), MX = mirror at the x axis (M0), R180
            orient = {(False, False): "R0", (True, False): "MY",
                      (False, True): "MX", (True, True): "R180"}[(my, flipped)]
            rot, mirr = {"R0": (0, False), "MY": (2, True), "MX": (0, True),
                         "R180": (2, False)}[orient]
            tb = b.transformed(kdb.Trans(rot, mirr, 0, 0))
            t = kdb.Trans(rot, mirr, x - tb.left, r * H - tb.bottom)
            top.insert(kdb.CellInstArray(masters[name].cell_index(), t))
            placements.append({"row": r, "cell": name, "x_um": round(x * out.dbu, 4),
                               "orient": orient})
            x += b.width()
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return {"top": top_name, "gds": str(out_gds), "rows": len(rows), "row_height_um": h_um,
            "site_um": site_um, "ours": names, "neighbours": neighbours,
            "placements": placements}


def run(gds, cell, run_dir, kit=None, neighbours=DEFAULT_NEIGHBOURS, timeout=900,
        script=None, others=()):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out_gds = run_dir / f"{cell}_abut.gds"
    if out_gds.exists():
        out_gds.unlink()
    try:
        desc = build_array(gds, cell, out_gds, kit=kit, neighbours=neighbours, others=others)
    except Exception as e:  # GateError or a klayout error: the array was not built, a FAIL
        s = {"gate": "abut", "cell": f"{cell}_abut", "gds": str(out_gds), "verdict": "FAIL",
             "total": None, "counts": {}, "reasons": [f"array not built: {e}"], "norun": True,
             "seconds": 0.0}
        (run_dir / drc.SUMMARY).write_text(json.dumps(s, indent=1) + "\n")
        return s
    (run_dir / "abut_array.json").write_text(json.dumps(desc, indent=1) + "\n")
    s = drc.run(out_gds, desc["top"], run_dir, kit=kit, script=script, timeout=timeout)
    s["array"] = {k: desc[k] for k in ("rows", "row_height_um", "ours", "neighbours")}
    s["array"]["instances"] = len(desc["placements"])
    (run_dir / drc.SUMMARY).write_text(json.dumps(s, indent=1) + "\n")
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--kit", default=None)
    ap.add_argument("--neighbours", default=",".join(DEFAULT_NEIGHBOURS),
                    help="kit cells to place beside the cell, comma separated")
    ap.add_argument("--with", dest="others", action="append", default=[],
                    metavar="GDS:CELL", help="another of our cells placed beside the cell and "
                    "itself (repeat for each)")
    ap.add_argument("--timeout", type=float, default=900, help="safety net, seconds")
    a = ap.parse_args(argv)
    nb = [n for n in a.neighbours.split(",") if n]
    others = []
    for w in a.others:
        g, sep, n = w.rpartition(":")
        if not sep or not g or not n:
            ap.error(f"--with {w!r}: want GDS:CELL")
        others.append((g, n))
    s = run(a.gds, a.cell, a.run_dir, kit=a.kit, neighbours=nb, timeout=a.timeout,
            others=others)
    if "array" in s:
        print(f"array: {s['array']['rows']} rows, {s['array']['instances']} instances, "
              f"our cells {', '.join(s['array']['ours'])}, "
              f"neighbours {', '.join(s['array']['neighbours'])}")
    drc.report(s)
    return drc.exit_code(s)


if __name__ == "__main__":
    sys.exit(main())
