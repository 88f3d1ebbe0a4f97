#!/usr/bin/env python3
"""Check that every hand-instantiated cell of the structural netlist survives, with its
master, in the flow's 6_final.v, and collect the block's size figures.

  check_final.py --results build/block/results/ihp-sg13g2/prbs7/base \
                 --logs build/block/logs/ihp-sg13g2/prbs7/base --out build/block/final

Figures: die and core size (core from the DEF's ROW statements), standard-cell instance
count and area without fill cells (the flow's finish metrics, 6_report.json), cells by master.
Writes OUT/result.json; exit 0 only if every source instance is found with its master.
"""
import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

HERE = Path(__file__).resolve().parent
BLOCK = HERE.parent
SRC = BLOCK / "rtl" / "prbs7_par.v"
_INST = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


class FinalError(Exception):
    pass


def instances(verilog_text):
    """{instance name: master} of a flat structural netlist."""
    out = {}
    for ln in verilog_text.splitlines():
        m = _INST.match(ln)
        if m and m.group(1) not in _KEYWORDS:
            out[m.group(2)] = m.group(1)
    return out


def core_from_def(def_text):
    """(die w, die h, core w, core h) in um from DIEAREA and the ROW statements."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M)
    if not (units and die):
        raise FinalError("DEF: UNITS or DIEAREA not found")
    u = float(units.group(1))
    sites = {}
    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+) ;",
                      def_text, re.M)
    if not rows:
        raise FinalError("DEF: no ROW statements")
    xs0 = min(int(r[1]) for r in rows)
    xs1 = max(int(r[1]) + int(r[3]) * int(r[5]) for r in rows)
    ys0 = min(int(r[2]) for r in rows)
    ys1 = max(int(r[2]) for r in rows)
    # row height: step between consecutive rows
    ys = sorted({int(r[2]) for r in rows})
    h = min(b - a for a, b in zip(ys, ys[1:])) if len(ys) > 1 else 0
    d = [int(die.group(i)) for i in range(1, 5)]
    return ((d[2] - d[0]) / u, (d[3] - d[1]) / u, (xs1 - xs0) / u, (ys1 + h - ys0) / u)


def check(src_text, final_text):
    src, fin = instances(src_text), instances(final_text)
    if not src:
        raise FinalError("no instances in the source netlist")
    missing = [f"{i} ({m})" for i, m in src.items() if i not in fin]
    changed = [f"{i}: {m} -> {fin[i]}" for i, m in src.items() if i in fin and fin[i] != m]
    return src, fin, missing, changed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", type=Path, required=True)
    ap.add_argument("--logs", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--src", type=Path, default=SRC)
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    try:
        files = [a.src, a.results / "6_final.v", a.results / "6_final.def", a.logs / "6_report.json"]
        for f in files:
            if not f.is_file():
                raise FinalError(f"missing {f}")
        src, fin, missing, changed = check(a.src.read_text(), (a.results / "6_final.v").read_text())
        dw, dh, cw, ch = core_from_def((a.results / "6_final.def").read_text())
        met = json.loads((a.logs / "6_report.json").read_text())
        keys = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                "finish__design__die__area", "finish__design__core__area"]
        if any(k not in met for k in keys):
            raise FinalError(f"6_report.json lacks {[k for k in keys if k not in met]}")
    except (FinalError, json.JSONDecodeError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    fails = [f"missing in 6_final.v: {m}" for m in missing] + [f"master changed: {c}" for c in changed]
    res = {"status": "FAIL" if fails else "PASS", "failures": fails,
           "source_instances": len(src), "final_instances": len(fin),
           "masters": dict(sorted(Counter(fin.values()).items())),
           "die_um": [dw, dh], "core_um": [cw, ch],
           "stdcell_count": met["finish__design__instance__count__stdcell"],
           "stdcell_area_um2": met["finish__design__instance__area__stdcell"],
           "die_area_um2": met["finish__design__die__area"],
           "core_area_um2": met["finish__design__core__area"]}
    rf.write_text(json.dumps(res, indent=1) + "\n")
    print(res["status"], f"{len(src)} source instances kept; die {dw:g} x {dh:g} um, core {cw:g} x {ch:g} um; "
          f"{res['stdcell_count']} cells, {res['stdcell_area_um2']} um2 (no fill)", *fails)
    return 0 if not fails else 1


if __name__ == "__main__":
    sys.exit(main())
