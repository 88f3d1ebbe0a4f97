#!/usr/bin/env python3
"""Summarise the PRBS block's step results (build/block/*/result.json) into report.md.

  block_report.py --work build/block
report.md holds only what repeats from run to run (statuses, sizes, slacks, the independent
CLK->Q check); the steps' wall times (times.json, written by timed.py) go to times.md beside
it, a build log that no tracked file copies. A step whose result file is missing is listed as
NOT RUN and makes the exit code 1.
"""
import argparse
import json
import sys
from pathlib import Path

# (name in the report, result folder, step name in times.json)
STEPS = [("rtl_sim", "sim_rtl", "rtl_sim"), ("netlist_sim", "sim_netlist", "netlist_sim"),
         ("flow/final netlist", "final", "flow"), ("sta", "sta", "sta"),
         ("independent CLK->Q", "indep", "indep"), ("drc", "drc", "drc"), ("lvs", "lvs", "lvs"),
         ("gl_sim", "sim_final", "gl_sim")]
KIT_FLOP = "sg13g2_dfrbpq_1"


def load(p):
    try:
        return json.loads(Path(p).read_text())
    except (OSError, json.JSONDecodeError):
        return None


def report(w):
    """(report.md text, all steps passed)."""
    out, ok = ["# PRBS block (prbs7_par): step results", ""], True
    out += ["| step | status |", "|---|---|"]
    for name, d, _ in STEPS:
        r = load(w / d / "result.json")
        st = r.get("status", "?") if r else "NOT RUN"
        ok &= st == "PASS"
        out.append(f"| {name} | {st} |")
    fin, sta = load(w / "final" / "result.json"), load(w / "sta" / "result.json")
    if fin:
        out += ["", f"Die {fin['die_um'][0]:g} x {fin['die_um'][1]:g} um, core {fin['core_um'][0]:g} x "
                f"{fin['core_um'][1]:g} um; {fin['stdcell_count']} standard cells, "
                f"{fin['stdcell_area_um2']:.1f} um2 without fill; masters {fin['masters']}"]
    if sta:
        out += ["", "| corner | setup WS ns | hold WS ns | setup path | hold path |", "|---|---|---|---|---|"]
        for c, r in sta["corners"].items():
            out.append(f"| {c} | {r['setup_ws_ns']:.4f} | {r['hold_ws_ns']:.4f} | "
                       f"{r['setup_path_from'].split()[0]} -> {r['setup_path_to'].split()[0]} | "
                       f"{r['hold_path_from'].split()[0]} -> {r['hold_path_to'].split()[0]} |")
    ind = load(w / "indep" / "result.json")
    if ind:
        out += ["", "CLK->Q of the flip-flop starting each worst path, as STA read it from the Liberty, "
                "against the independent bench (ns):", "",
                "| corner | path | arc | slew ns | load pF | STA | bench | verdict |",
                "|---|---|---|---|---|---|---|---|"]
        for r in ind["arcs"]:
            b = f"{r['bench_ns']:.4f}" if r["bench_ns"] is not None else "not measured"
            out.append(f"| {r['corner']} | {r['path']} | {r['instance']} CLK {r['clk_edge']} -> Q "
                       f"{r['q_edge']} | {r['slew_ns']:.4f} | {r['load_pf']:.4f} | {r['sta_ns']:.4f} | "
                       f"{b} | {r['verdict']} |")
    kf, ks = load(w / "kitff" / "final" / "result.json"), load(w / "kitff" / "sta" / "result.json")
    if kf and ks:
        out += ["", f"Comparison run with the kit's flip-flop {KIT_FLOP} in place of ours (same flow), "
                "not this block's sign-off: its slacks, negative ones included, belong to the kit "
                "flip-flop in that comparison run, not to our block.",
                f"{kf['stdcell_count']} cells, {kf['stdcell_area_um2']:.1f} um2 without fill; "
                f"{KIT_FLOP} " + ", ".join(f"{c} setup WS {r['setup_ws_ns']:.4f} ns"
                                            for c, r in ks["corners"].items())]
    return "\n".join(out) + "\n", ok


def times(w):
    """times.md: the steps' wall times (a build log; they change from run to run)."""
    t = load(w / "times.json") or {}
    out = ["# PRBS block: wall times of the last run of each step (seconds)", "",
           "| step | wall s | exit |", "|---|---|---|"]
    out += [f"| {k} | {v.get('seconds', '-')} | {v.get('exit', '-')} |" for k, v in sorted(t.items())]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", type=Path, required=True)
    a = ap.parse_args(argv)
    w = a.work
    text, ok = report(w)
    (w / "report.md").write_text(text)
    (w / "times.md").write_text(times(w))
    print(text)
    print(f"wall times: {w / 'times.md'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
