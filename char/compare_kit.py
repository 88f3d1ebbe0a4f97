"""CLK->Q, setup and hold of stqa_tspc_dff_1 next to the kit's sg13g2_dfrbp_1 and
sg13g2_dfrbpq_1 at the same table points, read from the Liberty files (ours: the spec's
corners.<c>.liberty; the kit's: corners.<c>.kit_liberty in the kit's sg13g2_stdcell/lib).

Points: CLK->Q at the spec's characterisation.report_delay_points (CLK slew ns, load pF; today
(0.0186, 0.001) and (0.174, 0.039)), values that are in both libraries' indices; setup/hold at
D slew = CLK slew = 0.0186 ns (the only constraint index value both share). A point missing
from either index is an error.
Usage: $PYTHON_EXE char/compare_kit.py [--out FILE.md]
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from char import liberty  # noqa: E402
from char import measure as M  # noqa: E402

CELL = "stqa_tspc_dff_1"
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")
CONSTRAINT_POINT = (0.0186, 0.0186)


def lookup(group, x1, x2):
    i1, i2, rows = liberty.table(group)
    try:
        i = [round(v, 6) for v in i1].index(round(x1, 6))
        j = [round(v, 6) for v in i2].index(round(x2, 6))
    except ValueError as e:
        raise liberty.LibertyError(f"point ({x1}, {x2}) not in the index of {group.name}") from e
    return rows[i][j]


def delay_points(sp=None):
    """The spec's characterisation.report_delay_points as ((slew_ns, load_pf), ...)."""
    sp = sp if sp is not None else stqa_spec.load()
    pts = sp["characterisation"]["report_delay_points"]
    if not pts or any(len(p) != 2 for p in pts):
        raise liberty.LibertyError(f"spec characterisation.report_delay_points {pts!r}: "
                                   f"expected a list of (slew, load) pairs")
    return tuple((float(s), float(ld)) for s, ld in pts)


def figures(lib, cell):
    c = liberty.cell(lib, cell)
    arc = liberty.timing(c.one("pin", "Q"), "CLK", "rising_edge")
    d = c.one("pin", "D")
    su = liberty.timing(d, "CLK", "setup_rising")
    ho = liberty.timing(d, "CLK", "hold_rising")
    out = {}
    for s, ld in delay_points():
        out[f"CLK->Q rise @({s} ns, {ld} pF)"] = lookup(arc.one("cell_rise"), s, ld)
        out[f"CLK->Q fall @({s} ns, {ld} pF)"] = lookup(arc.one("cell_fall"), s, ld)
    ds, cs = CONSTRAINT_POINT
    for name, g in (("setup", su), ("hold", ho)):
        r = lookup(g.one("rise_constraint"), ds, cs)
        f = lookup(g.one("fall_constraint"), ds, cs)
        out[f"{name} D rise @({ds}, {cs} ns)"] = r
        out[f"{name} D fall @({ds}, {cs} ns)"] = f
        out[f"{name} worst @({ds}, {cs} ns)"] = M.greatest([r, f])
    return out


def table(corners=None):
    sp = stqa_spec.load()
    kitlib = stqa_spec.kit_root() / "libs.ref" / sp["kit"]["stdcell_lib"] / "lib"
    corners = corners or list(sp["corners"])
    lines = []
    for cn in corners:
        ours = liberty.parse_file(ROOT / sp["corners"][cn]["liberty"])
        kit = liberty.parse_file(kitlib / sp["corners"][cn]["kit_liberty"])
        cols = [(CELL, figures(ours, CELL))] + [(k, figures(kit, k)) for k in KIT_CELLS]
        lines += [f"### {cn}: {sp['corners'][cn]['liberty']} vs kit "
                  f"{sp['corners'][cn]['kit_liberty']} (ns)", "",
                  "| figure | " + " | ".join(n for n, _ in cols) + " |",
                  "|---|" + "---|" * len(cols)]
        for key in cols[0][1]:
            lines.append(f"| {key} | " + " | ".join(f"{f[key]:.4f}" for _, f in cols) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    stqa_spec.require_single("kit comparison (char/compare_kit.py)", CELL, {"dff"})
    t = table()
    print(t)
    if a.out:
        Path(a.out).write_text(t + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
