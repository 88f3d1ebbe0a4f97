"""Setup/hold bisection at the constraint runs' maximum step (characterisation.
constraint_max_step_ps) against the same bisection at tran_step_ps, at six fixed points (three
a corner), written as a short Markdown report (no wall times).

Points (indices into characterisation.constraint_index_ns, D slew then CLK slew):
  setup, rising D, (first, first); hold, falling D, (last, last); setup, falling D, (middle,
  middle). Each bisection is char/characterise.py's (Bench.bisect); only the bench's maximum
  step differs. The report gives both table values, their difference, the bisection's
  resolution and both reference CLK->Q delays.
Usage: $PYTHON_EXE char/step_compare.py --netlist NETLIST [--jobs 2] [--out reports/step_compare.md]
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from char import characterise as C  # noqa: E402
from char import spice  # noqa: E402

POINTS = (("setup", True, 0, 0), ("hold", False, -1, -1), ("setup", False, 1, 1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--jobs", type=int, default=C.default_jobs())
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "step_compare"))
    ap.add_argument("--out", default=str(ROOT / "reports" / "step_compare.md"))
    a = ap.parse_args(argv)
    spec = stqa_spec.load()
    ch = spec["characterisation"]
    steps = (float(ch["constraint_max_step_ps"]), float(ch["tran_step_ps"]))
    kit = stqa_spec.kit_root()
    benches = {}
    for cn, cfg in spec["corners"].items():
        for st in steps:
            d = Path(a.work) / f"{cn}_{st:g}ps"
            d.mkdir(parents=True, exist_ok=True)
            dut = d / "dut.sp"
            dut.write_text(spice.load_cell_netlist(a.netlist, C.CELL,
                                                   spec["cells"][C.CELL]["pins"],
                                                   [spec["kit"]["nmos"], spec["kit"]["pmos"]]))
            b = C.Bench(C.Corner(cn, cfg, kit), dut, d, spec)
            b.constraint_tmax_ps = st
            benches[(cn, st)] = b
    cs = [float(x) for x in ch["constraint_index_ns"]]
    jobs = [(cn, st, p) for cn in spec["corners"] for p in POINTS for st in steps]
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        res = list(ex.map(lambda j: benches[(j[0], j[1])].bisect(j[2][0], j[2][1], cs[j[2][2]],
                                                                  cs[j[2][3]]), jobs))
    got = {(cn, st, p): r for (cn, st, p), r in zip(jobs, res)}
    nl = os.path.relpath(Path(a.netlist).resolve(), ROOT)
    lines = [
        "# Setup/hold bisection: maximum step "
        f"{steps[0]:g} ps against {steps[1]:g} ps",
        "",
        f"Made by `char/step_compare.py --netlist {nl}` (netlist content sha256 "
        f"{spice.netlist_digest(a.netlist)[:16]}...). Same bisection (char/characterise.py, "
        f"{C.BISECT_ITER} iterations, load {ch['load_index_pf'][0]} pF); only the maximum "
        "internal step differs. Values in ns.",
        "",
        f"| corner | table | D slew | CLK slew | value @{steps[0]:g} ps | value @{steps[1]:g} ps "
        f"| difference | resolution | ref CLK->Q @{steps[0]:g} ps | ref CLK->Q @{steps[1]:g} ps |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    worst_v = worst_r = 0.0
    for cn in spec["corners"]:
        for p in POINTS:
            r0, r1 = got[(cn, steps[0], p)], got[(cn, steps[1], p)]
            dv = r0["value"] - r1["value"]
            dr = r0["ref_delay"] - r1["ref_delay"]
            worst_v = max(worst_v, abs(dv))
            worst_r = max(worst_r, abs(dr))
            res_ = max(r0["resolution"], r1["resolution"])
            lines.append(f"| {cn} | {p[0]} {'rise' if p[1] else 'fall'}_constraint | "
                         f"{cs[p[2]]:g} | {cs[p[3]]:g} | {r0['value']:.5f} | {r1['value']:.5f} | "
                         f"{dv:+.5f} | {res_:.5f} | {r0['ref_delay']:.5f} | {r1['ref_delay']:.5f} |")
    lines += ["", f"Largest difference: table value {worst_v:.5f} ns, reference CLK->Q "
              f"{worst_r:.5f} ns.", ""]
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
