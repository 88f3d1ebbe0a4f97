#!/usr/bin/env python3
"""Summarise the PRBS block's step results (build/block/*/result.json) into report.md.

  block_report.py --work build/block
A step whose result file is missing is listed as NOT RUN and makes the exit code 1.
"""
import argparse
import json
import sys
from pathlib import Path

STEPS = [("rtl_sim", "sim_rtl"), ("netlist_sim", "sim_netlist"), ("flow/final netlist", "final"), ("sta", "sta"), ("drc", "drc"),
         ("lvs", "lvs"), ("gl_sim", "sim_final")]


def load(p):
    try:
        return json.loads(Path(p).read_text())
    except (OSError, json.JSONDecodeError):
        return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", type=Path, required=True)
    a = ap.parse_args(argv)
    w = a.work
    times = load(w / "times.json") or {}
    out, ok = ["# PRBS block (prbs7_par): step results", ""], True
    out += ["| step | status | wall s |", "|---|---|---|"]
    for name, d in STEPS:
        r = load(w / d / "result.json")
        st = r.get("status", "?") if r else "NOT RUN"
        ok &= st == "PASS"
        key = {"flow/final netlist": "flow"}.get(name, name)
        out.append(f"| {name} | {st} | {times.get(key, {}).get('seconds', '-')} |")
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
    kf, ks = load(w / "kitff" / "final" / "result.json"), load(w / "kitff" / "sta" / "result.json")
    if kf and ks:
        out += ["", "Scratch comparison, kit flip-flop sg13g2_dfrbpq_1 in place of ours (same flow):",
                f"{kf['stdcell_count']} cells, {kf['stdcell_area_um2']:.1f} um2 without fill; typ setup WS "
                f"{ks['corners']['typ']['setup_ws_ns']:.4f} ns, slow setup WS "
                f"{ks['corners']['slow']['setup_ws_ns']:.4f} ns"]
    text = "\n".join(out) + "\n"
    (w / "report.md").write_text(text)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
