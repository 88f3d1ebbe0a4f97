"""No kit cell equals ours: KLayout XOR of Activ, GatPoly and Metal1 against the kit's cells.

    python -m stqa.kitxor --gds X.gds --cell NAME [--kit KIT] [--out REPORT]

Every cell of the kit's standard-cell GDS (read in place under $PDK_ROOT) is compared with ours
in each orientation of the table (stqa/rules.yaml kitxor.orientations: R0, MX, MY, R180):
  - a kit cell whose prBoundary has our size: aligned on the prBoundary, and separately on the
    bounding box of the compared layers, and XORed layer by layer;
  - every other kit cell: compared by the bounding box of the compared layers; where that box has
    our box's size it is aligned on it and XORed too.
A kit cell is EQUAL when, in one orientation and alignment, the XOR of every compared layer is
empty. exit 0: no kit cell equal; 1: a kit cell equal; 2: unreadable input (missing or garbled
GDS, cell absent, our cell without one of the compared layers, unknown kit); 3: crash.
"""
import argparse
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import check

_ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


@dataclass
class Result:
    kit_cell: str
    how: str                    # "same size" or "bbox"
    equal: bool = False
    orientation: str = None     # of the smallest XOR
    align: str = None
    xor_um2: dict = field(default_factory=dict)   # layer -> area of the smallest total XOR
    note: str = ""

    def total(self):
        return sum(self.xor_um2.values()) if self.xor_um2 else None


def closest(results):
    """The result with the smallest total XOR area (XORed results only); None if none."""
    xs = [r for r in results if r.xor_um2]
    return min(xs, key=lambda r: (r.total(), r.kit_cell)) if xs else None


class _Cell:
    def __init__(self, layout, cell, ctx, layer_keys):
        self.regions = {}
        for k in layer_keys:
            self.regions[k] = check._region(layout, cell, ctx.layer(k)).merged()
        allr = db.Region()
        for r in self.regions.values():
            allr += r
        self.bbox = allr.bbox()
        self.boundary, _ = check.boundary(layout, cell, ctx)


def compare(ours, kit, name, ctx, layer_keys, orientations):
    dbu2 = ctx.dbu * ctx.dbu
    same_size = (ours.boundary is not None and kit.boundary is not None
                 and (ours.boundary.width(), ours.boundary.height()) == (kit.boundary.width(), kit.boundary.height()))
    res = Result(name, "same size" if same_size else "bbox")
    best = None
    for o in orientations:
        t = _ORIENT[o]
        aligns = []
        if same_size:
            b = kit.boundary.transformed(t)
            aligns.append(("prBoundary", db.Trans(ours.boundary.p1 - b.p1) * t))
        kb = kit.bbox.transformed(t)
        if (kb.width(), kb.height()) == (ours.bbox.width(), ours.bbox.height()):
            aligns.append(("bbox", db.Trans(ours.bbox.p1 - kb.p1) * t))
        for aname, tt in aligns:
            areas = {k: (ours.regions[k] ^ kit.regions[k].transformed(tt)).area() * dbu2 for k in layer_keys}
            tot = sum(areas.values())
            if best is None or tot < best[0]:
                best = (tot, o, aname, areas)
            if all(a == 0 for a in areas.values()):
                res.equal = True
    if best is None:
        res.note = (f"bbox {kit.bbox.width() * ctx.dbu:.3f} x {kit.bbox.height() * ctx.dbu:.3f} um, ours "
                    f"{ours.bbox.width() * ctx.dbu:.3f} x {ours.bbox.height() * ctx.dbu:.3f} um")
    else:
        res.orientation, res.align, res.xor_um2 = best[1], best[2], best[3]
    return res


def run(gds, cell, kit=None):
    """Compare cell of gds with every kit cell. Returns (results, report text)."""
    kl = check.kit_library(kit)
    table, lib = kl.table, kl.name
    kit_gds = kl.file("gds")
    ly = check.read_gds(gds)
    if ly.cell(cell) is None:
        raise check.InputError(f"cell {cell} is not in the GDS {gds}")
    kly = check.read_gds(kit_gds)
    if abs(ly.dbu - kly.dbu) > 1e-12:
        raise check.InputError(f"database unit {ly.dbu} differs from the kit's {kly.dbu}")
    ctx = check.Context(ly.dbu)
    keys = table["kitxor"]["layers"]
    orients = table["kitxor"]["orientations"]
    for o in orients:
        if o not in _ORIENT:
            raise check.InputError(f"rule table kitxor orientation {o} unknown")
    ours = _Cell(ly, ly.cell(cell), ctx, keys)
    empty = [k for k in keys if ours.regions[k].is_empty()]
    if empty:
        raise check.InputError(f"cell {cell} has no shapes on {empty}: nothing to compare")
    results = []
    for kc in sorted(kly.top_cells(), key=lambda c: c.name):
        results.append(compare(ours, _Cell(kly, kc, ctx, keys), kc.name, ctx, keys, orients))
    return results, report(cell, results, keys, orients, lib)


def report(cell, results, keys, orients, lib):
    eq = [r for r in results if r.equal]
    same = [r for r in results if r.how == "same size"]
    other = [r for r in results if r.how != "same size"]
    bbox_xored = [r for r in other if r.xor_um2]
    lines = [f"kitxor: {cell} against {len(results)} cells of the kit's {lib}; layers {', '.join(keys)}; "
             f"orientations {', '.join(orients)}",
             f"same prBoundary size: {len(same)} cell(s), XORed; other sizes: {len(other)} cell(s) compared by "
             f"bounding box, {len(bbox_xored)} of them with our box's size and XORed"]
    for r in same + bbox_xored:
        areas = ", ".join(f"{k} {v:.6f}" for k, v in r.xor_um2.items())
        lines.append(f"  {r.kit_cell} ({r.how}): smallest XOR in {r.orientation} on {r.align}: {areas} um2"
                     + ("  EQUAL" if r.equal else ""))
    c = closest(results)
    if c:
        lines.append(f"closest kit cell: {c.kit_cell}, XOR total {c.total():.6f} um2 ({c.orientation}, {c.align})")
    if eq:
        lines.append(f"kitxor: FAIL: {cell} equals kit cell(s) {', '.join(r.kit_cell for r in eq)}")
    else:
        lines.append(f"kitxor: PASS: no kit cell equals {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="stqa.kitxor", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--kit")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        results, text = run(a.gds, a.cell, a.kit)
    except check.InputError as e:
        print(f"kitxor: error: {e}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("kitxor: internal error: the comparison did not complete", file=sys.stderr)
        return 3
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(text)
    print(text, end="")
    return 1 if any(r.equal for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
