"""How long stqa_tspc_dff_1 holds each state with the clock stopped (TSPC is dynamic), and the
lowest clock frequency that follows from it.

For each (CLK, D, Q) state the sequence of the leakage bench (char/characterise.py,
Bench.leakage: two clock cycles, then the state's inputs) is followed by a hold of up to
HOLD_NS with the inputs still; the retention time is the first time after the last input
change at which Q is more than 10 % of the supply away from its value (or HOLD_NS when it
never is). A clock phase cannot be longer than the shortest retention of the states that
phase holds: f_min = 1 / (2 * min retention) for a 50 % duty clock.
Usage: $PYTHON_EXE char/retention.py --netlist NETLIST [--corners typ slow] [--out FILE.md]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from char import characterise as C  # noqa: E402
from char import measure as M  # noqa: E402
from char import spice  # noqa: E402

HOLD_NS = 100000.0          # 100 us
TMAX_PS = 20000.0           # 20 ns maximum step in the quiet hold (gear integration)


def retention(bench, clk_v, d_v, q_v):
    vdd = bench.c.vdd
    f = bench.full(bench.slews[0])
    clk = C.Pwl(False, vdd)
    d = C.Pwl(bool(q_v), vdd)
    for te in (0.5, 1.5, 2.5):
        clk.toggle(te, f)
    last = 2.5
    if clk_v:
        if d_v != q_v:
            d.toggle(3.0, f)
            last = 3.0
    else:
        clk.toggle(3.5, f)
        last = 3.5
        if d_v != q_v:
            d.toggle(4.0, f)
            last = 4.0
    with bench.task("ret"):
        w = bench.run(clk, d, bench.loads[0], last + HOLD_NS, TMAX_PS, "ret",
                      options=".option method=gear")
    t, q = w["time"], w["v(q)"]
    start = (last + 1.0) * C.NS
    target = q_v * vdd
    if abs(M.value_at(t, q, start) - target) > 0.1 * vdd:
        raise C.CharError(f"state CLK={clk_v} D={d_v} Q={q_v} not reached")
    level = target - 0.1 * vdd if q_v else target + 0.1 * vdd
    try:
        tc = M.cross_after(t, q, level, -1 if q_v else +1, start)
        return (tc - last * C.NS) / C.NS, True
    except M.MeasureError:
        return HOLD_NS, False


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "retention"))
    ap.add_argument("--jobs", type=int, default=C.default_jobs())
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    sp = stqa_spec.load()
    kit = stqa_spec.kit_root()
    corners = a.corners or list(sp["corners"])
    jobs = []
    for cn in corners:
        cdir = Path(a.work) / cn
        spice.prepare_run_dir(cdir)
        dut = cdir / "dut.sp"
        dut.write_text(spice.load_cell_netlist(a.netlist, C.CELL, sp["cells"][C.CELL]["pins"],
                                               [sp["kit"]["nmos"], sp["kit"]["pmos"]]))
        b = C.Bench(C.Corner(cn, sp["corners"][cn], kit), dut, cdir, sp)
        for ck in (0, 1):
            for dv in (0, 1):
                for qv in (0, 1):
                    jobs.append((cn, b, ck, dv, qv))
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        res = list(ex.map(lambda j: (j[0], j[2], j[3], j[4], retention(j[1], *j[2:])), jobs))
    lines = ["| corner | CLK | D | Q | Q held for (us) |", "|---|---|---|---|---|"]
    summary = []
    for cn in corners:
        rows = [r for r in res if r[0] == cn]
        for _, ck, dv, qv, (tr, lost) in rows:
            lines.append(f"| {cn} | {ck} | {dv} | {qv} | "
                         f"{tr / 1000:.3g}{'' if lost else ' (held to the end of the run)'} |")
        for ck in (0, 1):
            ph = [r[4][0] for r in rows if r[1] == ck]
            tmin = M.least(ph)
            summary.append(f"{cn}: CLK {'high' if ck else 'low'} phase holds for at least "
                           f"{tmin / 1000:.3g} us over its four states")
        tall = M.least([r[4][0] for r in rows])
        summary.append(f"{cn}: lowest clock frequency (50 % duty) about "
                       f"{1e6 / (2 * tall):.3g} kHz (1 / (2 x {tall / 1000:.3g} us))")
    text = "\n".join(lines + [""] + summary) + "\n"
    print(text)
    if a.out:
        Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
