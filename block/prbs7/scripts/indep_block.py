#!/usr/bin/env python3
"""Independent check of the Liberty points the block's STA reads (flip-flop CLK->Q arcs).

For every corner of spec/spec.yaml, each CLK->Q arc of stqa_tspc_dff_1 that starts a worst setup
or hold path of the block's STA (sta_block.py, result.json `clkq_arcs`: the input slew at CLK,
the load as the effective capacitance of OpenSTA's delay calculation, and the delay before
derating, which is the Liberty table's value at that slew and load) is simulated by the
independent bench of char/indep/run_indep.py (Bench.delay: its own ngspice decks on the
extracted netlist, a linear CLK ramp of that slew, a lumped load of that capacitance, at the
arc's CLK edge). The bench's figure for the arc's Q edge (cell_rise for Q rising, cell_fall for
Q falling) is the reference:

    pass  when |STA - bench| <= max(rel x |bench|, abs_ns)   (spec tolerances.independent_vs_table)

Fails when a corner of the spec has no STA result or no such arc, an arc is not of
stqa_tspc_dff_1, the STA result is missing or did not pass its own parse, or the bench cannot
measure a point. The verdict is given per arc (corner, path kind, instance, Q edge).

  indep_block.py --sta build/block/sta/result.json --netlist build/pex/stqa_tspc_dff_1.spice \\
                 --out build/block/indep
Writes OUT/result.json and the bench's runs under OUT/bench; exit 0 only on a pass.
"""
import argparse
import importlib.util
import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

CELL = "stqa_tspc_dff_1"
Q_FIGURE = {"rise": "cell_rise", "fall": "cell_fall"}


class IndepBlockError(Exception):
    pass


def _bench_module():
    spec = importlib.util.spec_from_file_location("stqa_block_indep_bench",
                                                  ROOT / "char" / "indep" / "run_indep.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def tolerance(spec):
    t = spec["tolerances"]["independent_vs_table"]
    return float(t["rel"]), float(t["abs_ns"])


def limit_ns(bench_ns, rel, abs_ns):
    """The allowed |STA - bench| at a bench figure: the larger of the two tolerances."""
    a, b = rel * abs(bench_ns), abs_ns
    return a if a >= b else b


def arcs_by_corner(sta, spec):
    """{corner: [arc]} for every corner of the spec; a corner without an STA result or
    without an arc of our flip-flop is an error."""
    per = sta.get("corners") if isinstance(sta, dict) else None
    if not isinstance(per, dict):
        raise IndepBlockError("STA result has no corners")
    out = {}
    for c in spec["corners"]:
        if c not in per:
            raise IndepBlockError(f"corner '{c}': no STA result")
        arcs = per[c].get("clkq_arcs")
        if not arcs:
            raise IndepBlockError(f"corner '{c}': no flip-flop CLK->Q arc on the worst paths")
        for a in arcs:
            if a.get("cell") != CELL:
                raise IndepBlockError(f"corner '{c}': arc of cell {a.get('cell')}, not {CELL}")
            if a.get("q_edge") not in Q_FIGURE or a.get("clk_edge") not in ("rise", "fall"):
                raise IndepBlockError(f"corner '{c}': arc edges {a.get('clk_edge')}/{a.get('q_edge')}")
        out[c] = arcs
    return out


def judge(arcs, measure, rel, abs_ns):
    """(rows, failures): one row an arc. measure(corner, slew_ns, load_pf, clk_edge) returns the
    bench's dict with cell_rise and cell_fall (ns); an exception there fails that arc."""
    rows, fails = [], []
    for c, lst in arcs.items():
        for a in lst:
            fig = Q_FIGURE[a["q_edge"]]
            row = {"corner": c, "path": a["path"], "instance": a["instance"], "clk_edge": a["clk_edge"],
                   "q_edge": a["q_edge"], "figure": fig, "slew_ns": a["slew_ns"], "load_pf": a["load_pf"],
                   "sta_ns": a["delay_ns"], "bench_ns": None, "limit_ns": None, "verdict": "FAIL"}
            name = f"{c} {a['path']} path {a['instance']} CLK {a['clk_edge']} -> Q {a['q_edge']}"
            try:
                b = float(measure(c, a["slew_ns"], a["load_pf"], a["clk_edge"])[fig])
            except Exception as e:   # the bench could not measure: the arc fails
                row["reason"] = f"bench: {type(e).__name__}: {e}"
                fails.append(f"{name}: {row['reason']}")
                rows.append(row)
                continue
            lim = limit_ns(b, rel, abs_ns)
            row.update(bench_ns=b, limit_ns=lim, diff_ns=a["delay_ns"] - b)
            if abs(a["delay_ns"] - b) <= lim:
                row["verdict"] = "PASS"
            else:
                fails.append(f"{name} at ({a['slew_ns']} ns, {a['load_pf']} pF): STA {a['delay_ns']:.5f} "
                             f"ns, bench {b:.5f} ns, difference {a['delay_ns'] - b:+.5f} ns beyond "
                             f"{lim:.5f} ns")
            rows.append(row)
    return rows, fails


def bench_measure(netlist, work):
    """measure() of judge() by the independent bench, one Bench a corner."""
    mod = _bench_module()
    benches = {}

    def measure(corner, slew_ns, load_pf, clk_edge):
        if corner not in benches:
            benches[corner] = mod.Bench(netlist, corner, work)
        return benches[corner].delay(slew_ns, load_pf, clk_edge)
    return measure


def run(sta_json, netlist, out, spec=None, measure=None):
    spec = spec if spec is not None else stqa_spec.load()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if not Path(sta_json).is_file():
        raise IndepBlockError(f"missing STA result {sta_json}")
    if not Path(netlist).is_file():
        raise IndepBlockError(f"missing netlist {netlist}")
    try:
        sta = json.loads(Path(sta_json).read_text())
    except json.JSONDecodeError as e:
        raise IndepBlockError(f"STA result {sta_json} does not parse: {e}")
    arcs = arcs_by_corner(sta, spec)
    rel, abs_ns = tolerance(spec)
    if measure is None:
        shutil.rmtree(out / "bench", ignore_errors=True)
        measure = bench_measure(netlist, out / "bench")
    rows, fails = judge(arcs, measure, rel, abs_ns)
    res = {"sta": str(sta_json), "netlist": str(netlist), "tolerance": {"rel": rel, "abs_ns": abs_ns},
           "arcs": rows, "status": "FAIL" if fails else "PASS", "failures": fails}
    (out / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sta", type=Path, required=True)
    ap.add_argument("--netlist", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    try:
        res = run(a.sta, a.netlist, a.out)
    except (IndepBlockError, OSError, KeyError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    for r in res["arcs"]:
        b = f"{r['bench_ns']:.5f}" if r["bench_ns"] is not None else "-"
        print(f"{r['corner']} {r['path']} {r['instance']} CLK {r['clk_edge']} -> Q {r['q_edge']} at "
              f"({r['slew_ns']} ns, {r['load_pf']} pF): STA {r['sta_ns']:.5f} ns, bench {b} ns: "
              f"{r['verdict']}")
    print(res["status"], *res["failures"], sep="\n  ")
    return 0 if res["status"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
