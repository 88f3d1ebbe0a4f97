#!/usr/bin/env python3
"""Kit LVS (KLayout, the kit's run_lvs.py, deep mode) of the routed block.

  lvs_block.py --results build/block/results/ihp-sg13g2/prbs7/base --out build/block/lvs

Schematic: OpenROAD `write_cdl -include_fillers -masters {kit CDL, our CDL}` of 6_final.odb,
then the subcircuits of the kit CDL and of our cell's CDL appended. Layout: 6_final.gds.
The kit script exits 0 on a mismatch, so a match needs exit 0 AND "Congratulations! Netlists
match." in the run's log, and neither "Netlists don't match" nor "Port mismatch" anywhere.
Our cell's .SUBCKT pin order is checked against spec cells.<cell>.pins (write_cdl instantiates
by position). --kit-flop: comparison run without our cell. Exit 0 only on a match.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

CELL = "stqa_tspc_dff_1"
OWN_CDL = ROOT / "cells" / "netlist" / f"{CELL}.cdl"


class LvsError(Exception):
    pass


def kit_cdl():
    s = stqa_spec.load()
    return stqa_spec.kit_root() / "libs.ref" / s["kit"]["stdcell_lib"] / "cdl" / f"{s['kit']['stdcell_lib']}.cdl"


def subckt_pins(cdl_text, cell):
    """Pins of `.SUBCKT cell ...` (with + continuation lines)."""
    lines = cdl_text.splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            pins = t[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                pins += lines[j][1:].split()
                j += 1
            return [p for p in pins if "=" not in p]
    raise LvsError(f"no .SUBCKT {cell} in the CDL")


def judge(exit_code, log_text, lvsdb_text):
    fails = []
    if exit_code != 0:
        fails.append(f"run_lvs.py exit {exit_code}")
    if "Congratulations! Netlists match." not in log_text:
        fails.append("no 'Congratulations! Netlists match.' in the LVS log")
    if "Netlists don't match" in log_text:
        fails.append("'Netlists don't match' in the LVS log")
    if lvsdb_text is None:
        fails.append("no lvsdb written")
    elif "Port mismatch" in lvsdb_text:
        fails.append("'Port mismatch' in the lvsdb")
    return fails


def run(results, out, own_cell=True, timeout=300):
    results, out = Path(results).resolve(), Path(out).resolve()
    odb, gds = results / "6_final.odb", results / "6_final.gds"
    masters = [kit_cdl()] + ([OWN_CDL] if own_cell else [])
    for f in [odb, gds] + masters:
        if not f.is_file():
            raise LvsError(f"missing input {f}")
    if own_cell:
        want = stqa_spec.load()["cells"][CELL]["pins"]
        got = subckt_pins(OWN_CDL.read_text(), CELL)
        if got != want:
            raise LvsError(f"{OWN_CDL.name}: .SUBCKT pins {got} != spec pin order {want}")
    out.mkdir(parents=True, exist_ok=True)
    top_cdl, block_cdl, run_dir = out / "top.cdl", out / "block.cdl", out / "run"
    for f in (top_cdl, block_cdl):
        if f.exists():
            f.unlink()
    if run_dir.exists():
        for f in run_dir.iterdir():
            f.unlink()
    tcl = out / "write_cdl.tcl"
    tcl.write_text(f"read_db {{{odb}}}\n"
                   f"write_cdl -include_fillers -masters {{{' '.join(str(m) for m in masters)}}} {{{top_cdl}}}\n"
                   "exit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=timeout)
    (out / "write_cdl.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not top_cdl.is_file() or re.search(r"\[ERROR", p.stdout + p.stderr):
        raise LvsError(f"write_cdl failed (exit {p.returncode}), see {out / 'write_cdl.log'}")
    block_cdl.write_text(top_cdl.read_text() + "\n" + "\n".join(m.read_text() for m in masters) + "\n")
    lvs = stqa_spec.kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    cmd = [sys.executable, str(lvs), f"--layout={gds}", f"--netlist={block_cdl}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    (out / "lvs.out").write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    log = run_dir / f"{gds.stem}.log"
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    fails = judge(p.returncode, log_text, lvsdb.read_text(errors="replace") if lvsdb.is_file() else None)
    insts = [ln.split()[-1] for ln in top_cdl.read_text().splitlines() if ln.startswith("X")]
    return {"status": "FAIL" if fails else "PASS", "failures": fails, "exit": p.returncode,
            "instances": len(insts), "log": str(log), "schematic": str(block_cdl)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--kit-flop", action="store_true")
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    try:
        res = run(a.results, a.out, own_cell=not a.kit_flop)
    except (LvsError, subprocess.TimeoutExpired) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    rf.write_text(json.dumps(res, indent=1) + "\n")
    print(res["status"], f"{res['instances']} instances in the schematic", *res["failures"])
    return 0 if res["status"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
