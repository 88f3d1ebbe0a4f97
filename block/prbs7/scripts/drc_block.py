#!/usr/bin/env python3
"""Kit DRC (KLayout, the kit's run_drc.py) of the routed block's GDS; zero items required.

  drc_block.py --gds build/block/results/ihp-sg13g2/prbs7/base/6_final.gds --out build/block/drc

The run and its verdict are signoff.drc's (signoff/drc.py), on the GDS's only top cell with
--mp=3 (extra rule set on, no density): with --mp>1 every table the kit's script runs (the rule
decks under feol, beol, forbidden, geometry, pin, plus sg13g2_maximal) must log its completion in
the console and in its own log, the one merged result database must parse, list checked rules
and hold no <item>, and the kit script's exit code and verdict lines must agree. Kit files go to
OUT/run; writes OUT/result.json once the kit script has run; exit 0 only on a pass.
"""
import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from signoff import drc as signoff_drc  # noqa: E402

MP = 3


def run(gds, out, timeout=900):
    """signoff.drc's summary of the block's run (see signoff.drc.run)."""
    return signoff_drc.run(gds, None, Path(out).resolve() / "run", timeout=timeout, mp=MP)


def result(s):
    """The block's result.json from signoff.drc's summary."""
    return {"gds": s["gds"], "top": s["cell"], "exit": s["kit_exit"], "status": s["verdict"],
            "failures": s["reasons"], "items": s["total"], "by_category": s["counts"],
            "categories_checked": s.get("rules_checked"), "lyrdb": s.get("lyrdb"),
            "mp": s["mp"], "seconds": s["seconds"]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    s = run(a.gds, a.out)
    if s["kit_exit"] is None:  # the kit script did not run: no result
        print(f"FAIL: {'; '.join(s['reasons'])}", file=sys.stderr)
        return 1
    res = result(s)
    rf.write_text(json.dumps(res, indent=1) + "\n")
    print(res["status"], f"{res['items']} DRC items, {res['categories_checked']} rules checked",
          *res["failures"])
    return 0 if res["status"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
