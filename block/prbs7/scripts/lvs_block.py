#!/usr/bin/env python3
"""Kit LVS (KLayout, the kit's run_lvs.py, deep mode) of the routed block.

  lvs_block.py --results build/block/results/ihp-sg13g2/prbs7/base --out build/block/lvs

Schematic: OpenROAD `write_cdl -include_fillers -masters {kit CDL, our CDL}` of 6_final.odb,
then the subcircuits of the kit CDL and of our cell's CDL appended. Layout: 6_final.gds.
The kit run and its verdict are signoff.lvs's (signoff/lvs.py) on the GDS's only top cell: the
schematic parses strictly and holds the top cell; the kit script exits 0 (it also does on a
mismatch), "Congratulations! Netlists match." is in the run's log, "Netlists don't match" is in
neither log nor console, and the lvsdb cross-references the top cell without "Port mismatch".
Port order: our cell's .SUBCKT in the assembled schematic must have spec cells.<cell>.pins'
order (write_cdl instantiates by position). --kit-flop: comparison run without our cell (the kit
flip-flop's declared order is the kit CDL's). Exit 0 only on a match.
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
from signoff import lvs as signoff_lvs  # noqa: E402
from stqa import spec as stqa_spec  # noqa: E402

CELL = "stqa_tspc_dff_1"
OWN_CDL = ROOT / "cells" / "netlist" / f"{CELL}.cdl"
KIT_FLOP = "sg13g2_dfrbpq_1"  # the --flop kit variant's flip-flop (gen_netlist.py)


class LvsError(Exception):
    pass


def kit_cdl():
    s = stqa_spec.load()
    return stqa_spec.kit_root() / "libs.ref" / s["kit"]["stdcell_lib"] / "cdl" / f"{s['kit']['stdcell_lib']}.cdl"


def subckt_pins(cdl_text, cell):
    """Ports of `.SUBCKT cell ...` (with + continuation lines), read by signoff.lvs.parse_cdl
    (the whole text must parse)."""
    try:
        subs = signoff_lvs.parse_cdl(cdl_text)
    except signoff_lvs.CdlError as e:
        raise LvsError(f"CDL does not parse: {e}") from None
    if cell not in subs:
        raise LvsError(f"no .SUBCKT {cell} in the CDL")
    return subs[cell]


def declared_pins(own_cell):
    """{subcircuit: declared port order} checked in the assembled schematic."""
    if own_cell:
        return {CELL: list(stqa_spec.load()["cells"][CELL]["pins"])}
    return {KIT_FLOP: subckt_pins(kit_cdl().read_text(), KIT_FLOP)}


def run(results, out, own_cell=True, timeout=300):
    results, out = Path(results).resolve(), Path(out).resolve()
    odb, gds = results / "6_final.odb", results / "6_final.gds"
    masters = [kit_cdl()] + ([OWN_CDL] if own_cell else [])
    for f in [odb, gds] + masters:
        if not f.is_file():
            raise LvsError(f"missing input {f}")
    pins = declared_pins(own_cell)
    out.mkdir(parents=True, exist_ok=True)
    top_cdl, block_cdl = out / "top.cdl", out / "block.cdl"
    for f in (top_cdl, block_cdl):
        if f.exists():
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
    s = signoff_lvs.run(gds, block_cdl, None, out / "run", pins=pins, timeout=timeout)
    if s.get("norun"):
        raise LvsError("; ".join(signoff_lvs.failures(s["terms"])))
    insts = [ln.split()[-1] for ln in top_cdl.read_text().splitlines() if ln.startswith("X")]
    return {"status": s["verdict"], "failures": signoff_lvs.failures(s["terms"]),
            "exit": s["kit_exit"], "top": s["cell"], "instances": len(insts), "log": s["log"],
            "schematic": str(block_cdl), "terms": s["terms"]}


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
